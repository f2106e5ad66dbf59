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

The loop is the half-gain, full-scale-feedback loop of Boser and Wooley. int1 keeps its state at half scale (Cs1 = Cr1 = 2 pF, Cf1 = 8 pF a side) and int2 reads it with a gain of 1 (Cs2 = Cf2 = 0.5 pF, Cr2 = 0.25 pF), so int1 swings ±0.20 V a side at -6 dBFS and ±0.30 V in the test mode. doc/design.rst describes the blocks, ports, levels and timing.

## Results

Every figure below comes from `signoff run` in CI's own run (`.ci/run` on a clean clone with an empty HOME) at commit 5f688b2. int1 is simulated as its extracted layout in every bench of that run (signoff's Magic extraction with wiring capacitance, its split fingers merged again by `kaoda/reduce.py`), and the other blocks as schematics with estimated wire loads. The calibration logic has a first cut with its own benches (doc/notes/logic.rst) that signoff does not run yet, its flow (doc/notes/flow.rst) was not in that run, and the real-number model (a first cut, doc/notes/model.rst) does not yet take its parameters from the block runs, so their rows print no figure.

| row | limit | tt | ss_1v08_m40 | ff_1v32_125 |
| --- | --- | --- | --- | --- |
| ota1_dc_gain (dB), extracted int1 | ≥ 55 | 59.9 | 61.4 | 58.4 |
| ota1_phase_margin (deg), extracted int1 | ≥ 60 | 91.7 | 74.7 | 84.2 |
| int1_cm_phase_margin (deg), extracted int1 | ≥ 45 | 87.1 | 98.1 | 86.7 |
| ota2_phase_margin (deg) | ≥ 60 | 84.8 | 75.5 | 78.9 |
| int2_cm_phase_margin (deg) | ≥ 45 | 75.4 | 77.9 | 75.9 |
| bias_startup, 1 us / 1 ms ramp (us) | ≤ 20 | 1.06 / 0 | 1.59 / 0 | 0 / 0 |
| mean400 error, +0.15 V / -0.15 V / test bitstream (% of full scale) | ≤ 2 | 0 / 0 / 0.5 | 0.5 / 0.5 / 0 | 0.5 / 0 / 0 |
| sine_amplitude (% of full scale) | ≤ 1 | 0.046 | | |
| supply_current (uA) | ≤ 380 | 188.0 | | |
| comp_offset, mean ± 3 sigma of 20 samples (mV, project row) | ±20 | -14.2 to 14.8 | -13.2 to 14.2 | -16.8 to 15.6 |
| ready_mismatch, lowest of 20 samples and two ramps (%, project row) | ≥ 3 | 7.17 | 6.31 | 5.56 |
| int1_offset_gap, 20 samples (mV, project row) | ±0.3 | -0.143 to -0.109 | -0.133 to -0.079 | -0.173 to -0.155 |
| int1_gain_gap, 20 samples (%, project row) | ±0.1 | 0.026 to 0.028 | 0.023 to 0.026 | 0.029 to 0.030 |
| int1_cm_settle (mV, project row) | ≤ 10 | 4.84 | 5.28 | 5.25 |
| clkgen_fall_delay (ns, project row) | 3 to 6 | 4.65 | 5.23 | 4.38 |
| int1_extracted_phase_margin (deg), `signoff/kaoda_int1.toml` | ≥ 60 | 90.6 | 74.5 | 83.2 |
| sndr, trim, model_agreement, logic and flow rows | | | | not built yet (signoff/pending) |

The mean400 error is |mean - ideal| of 400 counted bits, in steps of 0.5% of full scale (one bit in 400); the ideal means are +0.25, -0.25 and +0.5. Every whole-modulator run checked each of its 397 to 404 decisions against u2 and met no stall; one run (ss_1v08_m40, +0.15 V) ran three segments again after y left its level in mid-cycle, which the check caught (doc/notes/modulator.rst). The same three mean400 cases at tt with the configuration's reltol of 1e-4, breakpoints every 50 ps across the windows and a 20 ns step (`make tolerance` at commit 8b478b1, int1 as schematic) read 0%, 0% and 0%, and the sine 0.030%. With the drawn int1, and the step limiter in the normal runs, the three tight mean400 cases again read 0%, 0% and 0% (doc/notes/modulator.rst). The drawn int1 moves the test-mode offset against normal mode by about -0.13 mV and the input coefficient by about +0.027% against the schematic's ±0.02 mV and ±0.002% (doc/notes/layout.rst); both stay inside their rows.

kaoda_int1 is drawn and passes DRC and LVS (`signoff run signoff/kaoda_int1.toml`: SIGNOFF PASS, area 75153 um², its locked row on Magic's extraction finger by finger). `make crossings` ran the block benches at the five crossings beyond the corners (doc/crossings.rst, schematic); its three misses stand in signoff/pending.

## Tools

The project needs these tools on the machine, where the `chip` image puts them: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator 5 for the real-number model and the logic bench, Icarus Verilog 13 for the reset test, Yosys with read_slang for the logic's synthesis check, Python 3 with numpy and pytest (installed by `.ci/run`), KLayout's Python module in `$PYTHON_EXE` for the layout script, OpenROAD-flow-scripts in `$FLOW_HOME` with openroad, OpenSTA (`sta`) and KLayout for the logic's flow, GNU make and patch, and `signoff`, the sign-off command. `signoff` runs every bench of a configuration in `signoff/` at the corners of its locked limits (`signoff/kaoda.limits.toml`, `signoff/kaoda_int1.limits.toml`), runs DRC, LVS and extraction on drawn cells, and judges each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, which CI prints.

## Commands

| command | what it does |
| --- | --- |
| `make test` | the test command: builds (elaborates every cell with the kit's models and draws int1), runs the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make model` | builds the real-number model in its Verilator testbench (build/model), which `python3 -m kaoda.model` runs |
| `make logic` | the calibration logic's bench around the model (Verilator), its reset test (Icarus) and its synthesis check (Yosys); doc/notes/logic.rst |
| `make flow` | the calibration logic from RTL to a routed layout on the stock ihp-sg13g2 OpenROAD flow in build/flow, timed at the kit's slow and fast corners (bench flow); doc/notes/flow.rst |
| `make flow_plot` | draws the routed layout of `make flow` into doc/plots/flow_layout.png |
| `make tt` | the main job at the typical corner: the whole modulator on transistors converting +0.15 V, -0.15 V and the half-scale test bitstream for 400 counted cycles (bench mean400) |
| `make layout` | draws int1 into build/gds/kaoda_int1.gds and writes the schematics that LVS compares with it |
| `make tolerance` | once: the whole-modulator rows and int1's coefficients at tt again with tighter tolerances |
| `make crossings` | once: each block's shortest bench at the crossings beyond the sign-off corners, tabled in doc/crossings.rst |
| `make plots` | the datasheet plots in doc/plots from the waveform and int1_loop benches at tt |

`.ci/run` installs what CI needs and runs `make test` with an empty HOME. At commit 5f688b2 it took 23 minutes on this machine's 8 cores, with other simulations sharing them for the first ten, and 9,524 s of CPU (159 CPU minutes, over the 150 aimed at); the nine mean400 runs took 651 to 849 s of CPU each, 1.56 to 1.64 s a cycle and 2.04 s in the run that repeated three segments. At commit f1bc233, with the model built and tested as well, it took 23.6 minutes and 9,513 s of CPU, and at commit 3389345, with the logic's tests too and the machine otherwise idle, 22.6 minutes and 9,242 s of CPU (154 CPU minutes); both gave the figures above.

## Repository

| folder | contents |
| --- | --- |
| cells | one SPICE subcircuit a block, and the modulator top `kaoda_mod` |
| layout | the klayout.db script that draws kaoda_int1 |
| benches | ngspice decks, the fixtures that the whole-modulator and int1 command benches share, and the crossings configuration |
| kaoda | the Python package: bitstream measurements, SNDR, the whole-modulator and int1 command benches, the OTA saturation check, the finger merge of the extracted int1, the model's wrapper, and its parameters from the block runs with the sndr bench (kaoda/params.py) |
| model, tb | the real-number model of the modulator and its Verilator testbench (doc/notes/model.rst), and the logic's benches |
| rtl | the calibration logic, sinc3 decimator and correction in SystemVerilog (doc/notes/logic.rst) |
| tests | Python tests, and in tests/faults the planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | design description, design review, crossings table, block notes and plots |
