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

Every figure below comes from `signoff run` in CI's own run (`.ci/run` on a clean clone with an empty HOME) at commit e63ba62. That run gave SIGNOFF PASS for `signoff/kaoda_int1.toml`, and SIGNOFF OPEN for `signoff/kaoda.toml` and `signoff/kaoda_crossings.toml`, whose two failing rows stand in signoff/pending (overload_recovery at ff_1v32_125 and sndr at the crossing ss_1v08_125). int1 is simulated as its extracted layout in every bench of that run (signoff's Magic extraction with wiring capacitance, its split fingers merged again by `kaoda/reduce.py`), and the other blocks as schematics with estimated wire loads. The merge is close but not exact with the kit's PSP model: int1_loop at tt gives 91.67 deg of phase margin on the merged netlist against 90.59 deg on Magic's own, and a hold-phase unity-gain frequency 4.8% higher (doc/notes/layout.rst), so the locked int1 row stays on Magic's netlist. The model's figures come from the real-number model with every parameter taken from those block runs at the same corner and, for the trim rows, the same mismatch sample (doc/notes/model.rst). The datasheet is doc/datasheet.rst.

| row | limit | tt | ss_1v08_m40 | ff_1v32_125 |
| --- | --- | --- | --- | --- |
| ota1_dc_gain (dB), extracted int1 | ≥ 55 | 59.9 | 61.4 | 58.4 |
| ota1_phase_margin (deg), extracted int1 | ≥ 60 | 91.5 | 74.7 | 84.3 |
| int1_cm_phase_margin (deg), extracted int1 | ≥ 45 | 87.0 | 98.1 | 86.7 |
| ota2_phase_margin (deg) | ≥ 60 | 81.8 | 68.7 | 75.0 |
| int2_cm_phase_margin (deg) | ≥ 45 | 78.5 | 82.1 | 78.8 |
| bias_startup, worst of the 1 us and 1 ms ramps (us) | ≤ 20 | 1.36 | 1.83 | 0.44 |
| mean400 error, worst of +0.15 V / -0.15 V / test bitstream (% of full scale) | ≤ 2 | 0 | 0.5 | 0.5 |
| model_agreement, worst of the same three (% of full scale) | ≤ 1.5 | 0.5 | 0.5 | 0.5 |
| sine_amplitude (% of full scale) | ≤ 1 | 0.0082 | | |
| supply_current (uA) | ≤ 380 | 187.2 | | |
| sndr, lowest of seeds 1 to 5, model (dB) | ≥ 76 | 77.15 | 77.67 | 76.01 |
| sndr_typical, model (dB, stretch) | ≥ 80 | 77.15, missed | | |
| offset_residual, largest of 20 samples, model (mV) | ≤ 0.5 | 0.127 | 0.134 | 0.118 |
| gain_residual, largest of 20 samples, model (%) | ≤ 0.2 | 0.025 | 0.021 | 0.019 |
| offset_before_trim, mean ± 3 sigma of 20 samples, model (mV, stretch) | reported | -3.25 to 2.96 | -3.17 to 2.83 | -3.32 to 3.18 |
| offset_sigma, 20 samples, model (mV, stretch) | ≤ 3 | 1.04 | | |
| logic_bench failures / trim_words (counts) / reset_test unknown outputs | 0 / ≤ 3 / 0 | 0 / 2.20 / 0 | | |
| setup_slack / hold_slack (ns), worst of the kit's slow and fast corners with a 5% derate / route_violations | ≥ 0 / ≥ 0 / 0 | 390.80 / 0.109 / 0 | | |
| antenna_violations / limit_violations (project rows) | 0 / 0 | 0 / 0 | | |
| comp_offset, mean ± 3 sigma of 20 samples (mV, project row) | ±20 | -14.3 to 14.8 | -13.3 to 14.1 | -16.8 to 15.6 |
| ready_mismatch, lowest of 20 samples and two ramps (%, project row) | ≥ 3 | 6.39 | 5.72 | 7.01 |
| int1_offset_gap, 20 samples (mV, project row) | ±0.3 | 0.019 to 0.047 | 0.026 to 0.058 | -0.008 to 0.020 |
| int1_gain_gap, 20 samples (%, project row) | ±0.1 | 0.0008 to 0.0026 | 0.0001 to 0.0024 | 0.0000 to 0.0007 |
| overload_recovery, transistors / model (cycles, project row) | ≤ 64 | 54 / 46 | 48 / 45 | 65 / 47, missed |
| int1_cm_settle (mV, project row) | ≤ 10 | 4.86 | 5.21 | 5.26 |
| clkgen_fall_delay (ns, project row) | 3 to 6 | 4.65 | 5.23 | 4.38 |
| int1_extracted_phase_margin (deg), `signoff/kaoda_int1.toml` | ≥ 60 | 90.6 | 74.5 | 83.2 |

The mean400 error is |mean - ideal| of 400 counted bits, in steps of 0.5% of full scale (one bit in 400); the ideal means are +0.25, -0.25 and +0.5, and model_agreement compares the model's 400 bits over the same cycles in the same way. Every whole-modulator run checked each of its decisions against u2 (393 to 404 in the mean400 runs, 201 to 205 in the overload runs), and one segment of one run was run again after a decision failed its check (discarded_wrong_decisions 1, overload at ss_1v08_m40); no run met a stall. The overload row drives +0.9 V differential (1.5 times full scale) for 40 cycles and counts the cycles until the 32-cycle running mean of y is back within one bit of 0.25 for good (doc/notes/modulator.rst).

The crossings that the specification's ranges allow beyond the three corners are corners of `signoff/kaoda_crossings.toml`, which holds rows of the project's own with short benches, in the same run:

| row | limit | ss_1v08_125 | ff_1v08_125 | ff_1v32_m40 | tt, passives bcs | tt, passives wcs |
| --- | --- | --- | --- | --- | --- | --- |
| ota1_dc_gain (dB), extracted int1 | ≥ 55 | 56.5 | 56.9 | 62.5 | 59.8 | 60.0 |
| ota1_phase_margin / int1_cm_phase_margin (deg) | ≥ 60 / ≥ 45 | 101.5 / 89.2 | 90.4 / 87.7 | 86.1 / 86.1 | 90.9 / 87.1 | 92.0 / 87.1 |
| ota2_phase_margin / int2_cm_phase_margin (deg) | ≥ 60 / ≥ 45 | 88.5 / 79.6 | 77.8 / 79.2 | 76.9 / 78.1 | 80.4 / 78.5 | 83.0 / 78.6 |
| bias_startup, worst of both ramps (us) | ≤ 20 | 1.26 | 0.30 | 0.86 | 1.28 | 1.45 |
| ready_mismatch, lowest of 20 samples and both ramps (%) | ≥ 3 | 6.44 | 6.41 | | | |
| int1_cm_settle (mV) | ≤ 10 | 1.72 | 3.94 | 6.98 | 5.30 | 4.53 |
| clkgen_fall_delay (ns) | 3 to 6 | 5.05 | 3.77 | 4.28 | 4.12 | 5.17 |
| sndr, lowest of seeds 1 to 5, model (dB) | ≥ 76 | 75.90, missed | 76.06 | 78.43 | 77.06 | 77.35 |
| offset_residual, largest of 4 samples, model (mV) | ≤ 0.5 | 0.075 | 0.083 | 0.056 | 0.082 | 0.070 |
| gain_residual, largest of 4 samples, model (%) | ≤ 0.2 | 0.018 | 0.017 | 0.026 | 0.026 | 0.013 |

The sndr row now judges the lowest of five noise seeds, so no verdict rests on one record. It holds at the three corners, with 0.01 dB to spare at ff_1v32_125, and misses at the hot 1.08 V crossing ss_1v08_125 by 0.10 dB. The 80 dB stretch is missed too. The flicker noise of int1's OTA, estimated from .noise, sets the floor, and without it the model reads about 80 dB (doc/notes/model.rst). The model now also sees each OTA's compression away from zero output, taken from a DC sweep out to where the OTA stops. The trim leaves at most 0.134 mV and 0.026% at every corner and crossing, so the aim of 0.05% is met everywhere and the aim of 0.1 mV is met at the crossings (4 samples each) but not at the three corners (0.118 to 0.134 mV over 20 samples). The gap between the test mode and normal mode is now small (int1_offset_gap -0.008 to +0.058 mV) since int1's coefficients are read where int1 holds its integrated value, so the counting error (about 0.07 mV) and the noise make up most of what the trim leaves.

The three planted faults of `signoff/kaoda.toml` each failed their row in that run (a start-up device that cannot turn on leaves bias_startup without a figure at ss_1v08_m40, a cascode bias diode ten times too wide in kaoda_ota brings sndr to 74.46 to 75.68 dB, swapped counts in the gain word fail the logic bench with 583 failures), and the layout fault of `signoff/kaoda_int1.toml` failed its row. kaoda_int1 is drawn and passes DRC and LVS (area 75153 um², its locked row on Magic's extraction finger by finger). `make crossings` runs the block benches, the comparator's among them, at the five crossings once outside CI (doc/crossings.rst, schematic).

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

`.ci/run` installs what CI needs and runs `make test` with an empty HOME. At commit f5bc1f2, with the three configurations one after the other as `make signoff` runs them, it took 33.4 minutes on this machine's 8 cores with nothing else running (its CPU time was not recorded). At commit e63ba62 the configurations ran side by side, which took 39.0 minutes and 15,898 s of CPU (265 CPU minutes) for the same figures: sharing the cores slowed every ngspice run (mean400 took about 1.6 s of CPU a cycle against 1.15 s alone), so `make signoff` runs them one after the other again. Both are over the 30 minutes and about 200 CPU minutes aimed at, and a machine of 2 cores would need about 110 minutes. In the side-by-side run the nine mean400 runs took 6,052 s of bench CPU, the 60 trim samples 3,260 s, the 20 trim samples of the crossings 1,226 s, the flow 883 s and the three overload runs 880 s. The levers are a shorter int1 transient in the trim bench, a leaner model comparison in mean400 (each run extracts the corner's parameters again) and the serial correction in the logic for the router's time.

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
