# kaoda

kaoda is a second-order switched-capacitor sigma-delta modulator IP on IHP SG13G2 for the rail and current telemetry channel of a power-management chip. It samples at 1.024 MHz with an oversampling ratio of 128, so its band is 4 kHz, and full scale is ±0.6 V differential. A design-for-digital-testability (DfDT) input turns the first integrator's sampling capacitors into a one-bit digital-to-charge converter, so that the modulator's offset and gain can be measured at every power-up from digital bitstreams alone.

The whole modulator is hand-written SPICE on sg13_lv devices, cap_cmim and rsil, one block a file in `cells/`. The first integrator is also drawn (`layout/kaoda_int1.py`) and checked extracted.

```
            p1 p2 (two-phase clock)     test  tdata            y
               |                          |     |              ^
           +---v-----------------------------v--------+        |
           |             kaoda_clkgen                  |<------+
           +---+---------------+--------------+-------+        |
               | switch phases  |              | clkc          |
  inp,inn ->+--v------+   u1   +-v-------+  u2  +-v--------+   |
  refp,refn>|kaoda_int1|------>|kaoda_int2|---->|kaoda_comp|---+--> y
  vcm     ->| (DfDT)  |        |          |     +----------+
            +----^----+        +----^-----+
                 |  ib1, ib2, vcmi  |
                 +--- kaoda_bias ---+--> ready
```

The loop is the half-gain, full-scale-feedback loop of Boser and Wooley. int1 keeps its state at half scale (Cs1 = Cr1 = 2 pF, Cf1 = 8 pF a side), and so does int2, which reads int1 with a gain of 1/2 (Cs2 = 0.5 pF, Cr2 = 0.25 pF, Cf2 = 1 pF a side). int1 swings ±0.20 V a side at -6 dBFS and ±0.30 V in the test mode, and int2 about ±0.15 V a side at -6 dBFS. doc/design.rst describes the blocks, ports, levels and timing.

## Results

Every figure below comes from `signoff run` in CI's own run (`.ci/run` on a clean clone with an empty HOME) at commit aefc1b9, which gave SIGNOFF PASS for both configurations. int1 is simulated as its extracted layout in every bench of that run (signoff's Magic extraction with wiring capacitance, its split fingers merged again by `kaoda/reduce.py`), and the other blocks as schematics with estimated wire loads. The model's figures come from the real-number model with every parameter taken from those block runs at the same corner and, for the trim rows, the same mismatch sample (doc/notes/model.rst). The datasheet is doc/datasheet.rst.

| row | limit | tt | ss_1v08_m40 | ff_1v32_125 |
| --- | --- | --- | --- | --- |
| ota1_dc_gain (dB), extracted int1 | ≥ 55 | 59.9 | 61.4 | 58.4 |
| ota1_phase_margin (deg), extracted int1 | ≥ 60 | 91.7 | 74.7 | 84.2 |
| int1_cm_phase_margin (deg), extracted int1 | ≥ 45 | 87.1 | 98.1 | 86.7 |
| ota2_phase_margin (deg) | ≥ 60 | 84.8 | 75.5 | 78.9 |
| int2_cm_phase_margin (deg) | ≥ 45 | 75.4 | 77.9 | 75.9 |
| bias_startup, worst of the 1 us and 1 ms ramps (us) | ≤ 20 | 1.06 | 1.59 | 0 |
| mean400 error, +0.15 V / -0.15 V / test bitstream (% of full scale) | ≤ 2 | 0 / 0 / 0 | 0 / 0.5 / 0 | 0.5 / 0 / 0 |
| model_agreement, +0.15 V / -0.15 V / test bitstream (% of full scale) | ≤ 1.5 | 0.5 / 0 / 0.5 | 0 / 0.5 / 0 | 0.5 / 0.5 / 0 |
| sine_amplitude (% of full scale) | ≤ 1 | 0.052 | | |
| supply_current (uA) | ≤ 380 | 187.9 | | |
| sndr, model (dB) | ≥ 76 | 77.31 | 77.81 | 76.15 |
| sndr_typical, model (dB, stretch) | ≥ 80 | 77.31, missed | | |
| offset_residual, largest of 20 samples, model (mV) | ≤ 0.5 | 0.222 | 0.210 | 0.239 |
| gain_residual, largest of 20 samples, model (%) | ≤ 0.2 | 0.051 | 0.042 | 0.040 |
| offset_before_trim, mean ± 3 sigma of 20 samples, model (mV, stretch) | reported | -2.09 to 1.59 | -2.16 to 1.75 | -2.21 to 1.64 |
| offset_sigma, 20 samples, model (mV, stretch) | ≤ 3 | 0.61 | | |
| logic_bench failures / trim_words (counts) / reset_test unknown outputs | 0 / ≤ 3 / 0 | 0 / 1.92 / 0 | | |
| setup_slack / hold_slack (ns), worst of the kit's slow and fast corners with a 5% derate / route_violations | ≥ 0 / ≥ 0 / 0 | 390.76 / 0.104 / 0 | | |
| comp_offset, mean ± 3 sigma of 20 samples (mV, project row) | ±20 | -14.3 to 14.8 | -13.3 to 14.1 | -16.8 to 15.6 |
| ready_mismatch, lowest of 20 samples and two ramps (%, project row) | ≥ 3 | 7.17 | 6.31 | 5.56 |
| int1_offset_gap, 20 samples (mV, project row) | ±0.3 | -0.143 to -0.109 | -0.133 to -0.079 | -0.173 to -0.155 |
| int1_gain_gap, 20 samples (%, project row) | ±0.1 | 0.026 to 0.028 | 0.023 to 0.026 | 0.029 to 0.030 |
| int1_cm_settle (mV, project row) | ≤ 10 | 4.84 | 5.28 | 5.25 |
| clkgen_fall_delay (ns, project row) | 3 to 6 | 4.65 | 5.23 | 4.38 |
| int1_extracted_phase_margin (deg), `signoff/kaoda_int1.toml` | ≥ 60 | 90.6 | 74.5 | 83.2 |

The mean400 error is |mean - ideal| of 400 counted bits, in steps of 0.5% of full scale (one bit in 400); the ideal means are +0.25, -0.25 and +0.5, and model_agreement compares the model's 400 bits over the same cycles in the same way. Every whole-modulator run checked each of its 397 to 406 decisions against u2. One run (ss_1v08_m40, +0.15 V) met one stall and two segments whose decisions failed the check mid-cycle, each run again from the same state (doc/notes/modulator.rst); the other eight met none. The same three mean400 cases at tt with the configuration's reltol of 1e-4, breakpoints every 50 ps across the windows and a 20 ns step (`make tolerance`, drawn int1, doc/notes/modulator.rst) read 0%, 0% and 0%.

The SNDR row holds at every corner but with only 0.15 dB to spare at ff_1v32_125, and the 80 dB stretch is missed: the flicker noise of int1's OTA, estimated from .noise, sets the floor, and without it the model reads 79.6 to 80.6 dB (doc/notes/model.rst). What the trim leaves is mostly the gap between the test mode and normal mode that the drawn test switches make (int1_offset_gap, -0.08 to -0.17 mV), with the counting error and the flicker noise on top.

The three planted faults of `signoff/kaoda.toml` each failed their row in that run (a start-up device that cannot turn on fails bias_startup, a cascode bias diode ten times too wide in kaoda_ota brings sndr to 71.5 to 74.5 dB, swapped counts in the gain word fail the logic bench with 412 failures), and the layout fault of `signoff/kaoda_int1.toml` failed its row. kaoda_int1 is drawn and passes DRC and LVS (SIGNOFF PASS, area 75153 um², its locked row on Magic's extraction finger by finger). `make crossings` ran the block benches at the five crossings beyond the corners (doc/crossings.rst, schematic); its three misses stand in signoff/pending.

## Tools

The project needs these tools on the machine, where the `chip` image puts them: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5 for the real-number model and the logic bench, Icarus Verilog 13 for the reset test, Yosys with read_slang for the logic's synthesis check, Python 3 with numpy and pytest (installed by `.ci/run`), and matplotlib for `make plots` only, KLayout's Python module in `$PYTHON_EXE` for the layout script, OpenROAD-flow-scripts in `$FLOW_HOME` with openroad, OpenSTA (`sta`) and KLayout for the logic's flow, GNU make and patch, and `signoff`, the sign-off command. `signoff` runs every bench of a configuration in `signoff/` at the corners of its locked limits (`signoff/kaoda.limits.toml`, `signoff/kaoda_int1.limits.toml`), runs DRC, LVS and extraction on drawn cells, and judges each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, which CI prints.

## Commands

| command | what it does |
| --- | --- |
| `make test` | the test command: builds (elaborates every cell with the kit's models, draws and extracts int1, builds the model and the trim testbench), runs the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make model` | builds the real-number model in its Verilator testbench (build/model), which `python3 -m kaoda.model` runs |
| `make trim` | builds the trim testbench, kaoda_digital around the model in one Verilator binary (build/trim), which the trim bench runs for each mismatch sample |
| `make logic` | the calibration logic's bench around the model (Verilator), its reset test (Icarus) and its synthesis check (Yosys); doc/notes/logic.rst |
| `make flow` | the calibration logic from RTL to a routed layout on the stock ihp-sg13g2 OpenROAD flow in build/flow, timed at the kit's slow and fast corners (bench flow); doc/notes/flow.rst |
| `make flow_plot` | draws the routed layout of `make flow` into doc/plots/flow_layout.png |
| `make tt` | the main job at the typical corner, after building what it needs: the whole modulator on transistors converting +0.15 V, -0.15 V and the half-scale test bitstream for 400 counted cycles (bench mean400) |
| `make layout` | draws int1 into build/gds/kaoda_int1.gds and writes the schematics that LVS compares with it |
| `make tolerance` | once: the whole-modulator rows and the trim bench (four samples) at tt again with tighter tolerances |
| `make crossings` | once: each block's shortest bench, the comparator's among them, at the crossings beyond the sign-off corners, tabled in doc/crossings.rst; the rows that CI holds there are in `signoff/kaoda_crossings.toml` |
| `make plots` | the datasheet plots in doc/plots: the waveform and int1 loop from runs at tt, and the model's spectrum, SNDR against amplitude and the trim residuals from the last `make signoff` (or `RUNS=`, another clone's build/signoff) |

`.ci/run` installs what CI needs and runs `make test` with an empty HOME. At commit aefc1b9 it took 25.0 minutes on this machine's 8 cores with nothing else running, and 9,243 s of CPU (154 CPU minutes, just over the 150 aimed at). The nine mean400 runs took 4,361 s of ngspice CPU (1.12 to 1.17 s a cycle, and 1.37 s in the run that repeated three segments), against 1.56 to 1.64 s a cycle before the step limiter (doc/notes/modulator.rst), and the model comparison adds about 36 s to each (timed by hand at tt). The 60 trim samples took 2,462 s of ngspice CPU, the flow 632 s and the three sndr runs 109 s. At commit 2102bb1 the same run gave the same figures in 26.2 minutes and 9,654 s of CPU (161 CPU minutes).

## Repository

| folder | contents |
| --- | --- |
| cells | one SPICE subcircuit a block, and the modulator top `kaoda_mod` |
| layout | the klayout.db script that draws kaoda_int1 |
| benches | ngspice decks, the fixtures that the whole-modulator and int1 command benches share, and the crossings configuration |
| kaoda | the Python package: the ngspice runner (kaoda/runner.py) and the bench clock (kaoda/fixture.py) at the bottom, bitstream measurements, SNDR, the whole-modulator and int1 command benches, the OTA saturation check, the finger merge of the extracted int1, the model's wrapper, its parameters from the block runs with the sndr bench (kaoda/params.py), the trim bench (kaoda/trim.py), the logic benches' runner and the flow's driver (kaoda/flow.py) |
| model, tb | the real-number model of the modulator and its Verilator testbench (doc/notes/model.rst), the logic's benches and the trim testbench |
| rtl | the calibration logic, sinc3 decimator and correction in SystemVerilog (doc/notes/logic.rst) |
| flow | the OpenROAD flow's configuration, constraints and timing script for kaoda_digital (doc/notes/flow.rst) |
| tests | Python tests, and in tests/faults the planted faults |
| signoff | the sign-off configurations (kaoda.toml with the locked rows, kaoda_int1.toml for the drawn int1, kaoda_crossings.toml with the project's rows at the crossings), the locked limits and the pending list |
| doc | datasheet, design description, design review, crossings table, block notes and plots |
