Comparator and clock generator
==============================

Comparator
----------

kaoda_comp is a StrongARM latch with an NMOS input pair, followed by a NAND set-reset latch. While clk is low, four small PMOS devices precharge the latch nodes (lat_p, lat_n) and the pair drains to vdd. When clk rises, the tail turns on, the pair discharges its drains at a rate set by inp and inn, and the cross-coupled inverters regenerate. With inp above inn, lat_p falls and y goes high. The SR latch keeps y and yb through the next reset, which is why y only changes a few ns after p2 falls and then stays put for the whole cycle.

Each latch node drives one minimum inverter, and a second inverter then drives the NAND latch. We added these buffers because the NAND inputs load the two latch nodes differently depending on the stored state (one NAND has its series NMOS on, the other off). Without them the comparator repeated its previous decision for a 1 mV input.

The input pair is 4u/0.2u. Its gates sit at vcm, 0.54 V at ss, 1.08 V, -40 C, which is close to threshold, but the pair only has to discharge a few fF and the regeneration is fast. The latch burns no static current once it has decided, so the supply current is only the switched charge and leakage.

Offset
~~~~~~

Each device of the input pair has 0.8 um2 of gate, so the kit's A_VT of 3.9 mV um alone gives 4.4 mV of threshold spread on each side, and the latch devices add to it. With the kit's mismatch drawn, the input offset has a sigma of 7.9 to 8.4 mV at the three corners.

In the loop the offset costs little. Referred to the modulator input it is divided by the DC gain of both integrators ahead of the comparator, each set by its OTA's DC gain, and the calibration trims what is left along with the rest of the offset. What it does cost is int2's swing. int2 holds 0.6·u2 volts differential, and in the loop's difference equations (see doc/design.rst) a -6 dBFS sine takes u2 to 1.0, so int2 already swings 0.30 V a side against the 0.32 V a side that the OTA is designed for at 1.08 V (doc/notes/integrators.rst). An offset of V moves int2's output by V/2 a side. The comp_offset row therefore asks that 3 sigma about the mean stay within 20 mV, which keeps 10 mV a side in hand. The next model will take offset_mv of each sample as its comparator offset.

Clock generator
---------------

kaoda_clkgen builds every switch control from the bench phases p1 and p2 with static CMOS gates written out as transistors. For each phase the chain is as follows.

1. A NAND gates the phase with the complement of the other delayed phase (p1 with p2d_b, p2 with p1d_b). A phase can therefore only start once the other bottom-plate phase has ended, so the controls cannot overlap even if the clock gap shrinks. In the bench the 10 ns gap is wider than this interlock needs, so it never delays an edge.
2. The top-plate pair (p1t, p1t_b) is driven straight from the gated phase through a pre-driver and a 2u/4u driver.
3. A chain of four 0.3u/0.6u inverters with L = 1.3u delays the gated phase. A NOR of the phase and its delayed copy gives p1d_core, which rises with the phase and falls one chain delay after it.
4. p1d_core goes into the decode NANDs (s1in with test_b, s1tp with test and tdata, s1tn with test and tdata_b, dy with y, dn with y_b), each followed by a pre-driver and a driver pair. p1d itself passes through a NAND with one input tied high, so it falls together with the decoded controls.

The true output of each pair is one inverter later than its complement. The p2 side is the same without the decode. clkc is p2t_b buffered twice, so the comparator starts to evaluate only after the p2 top-plate switches have opened, and it resets when p2 rises.

The delay chain uses long-channel inverters, whose delay moved little across our three corners (3.6 to 4.3 ns). We read this as the slower devices at ss being offset by the higher mobility at -40 C, and the faster devices at ff by the lower mobility at 125 C.

Benches
-------

benches/comp.sp drives inp and inn through 1 kOhm with 1 pF on each node, clocks clk at 1.024 MHz with about 500 ns of evaluation, and loads y and yb with 20 fF. Four cycles are run: a full-scale positive preset (vcm ± 0.35 V), -1 mV at vcm, a full-scale negative preset, and +1 mV at vcm. Each preset puts y on the opposite level, so both 1 mV decisions have to move y. The bench checks y before and after each 1 mV decision and withholds resolve_ns if either went the wrong way. resolve_ns is the worse of the two delays from clk crossing vdd/2 to y crossing vdd/2. idd_ua is the average supply current over the four periods.

benches/comp_offset.sp drives kaoda_comp alone as comp.sp does (inputs through 1 kOhm with 1 pF at vcm = vdd/2, clk from vddd through 50 ohm with 2 ns edges, 20 fF on y and yb). Each trial sets the differential input, starts afresh, precharges for 20 ns and reads y against yb 13 ns after clk rises. The bench checks that y is low at -40 mV and high at +40 mV, then halves that bracket 12 times and prints its middle as offset_mv, within 10 uV. A trial whose transient stops early, or whose y and yb are not at opposite rails, ends the run with no figure. Every trial follows the same precharge with no earlier decision held in the SR latch, unlike the loop. A run is 14 transients and takes about 14 s of CPU, so the row's 60 runs take about 14 CPU minutes.

benches/clkgen.sp drives p1, p2, test, tdata and y from vddd sources through 50 ohm with 2 ns edges, and loads every integrator control with 150 fF (p1t, p2t, p1d, p2d and complements), every decoded control with 100 fF and clkc with 20 fF. Six cycles cover these settings of (test, tdata, y): 001, 010, 111, 100, 110 and 101. test and tdata change just after p2 rises, and y changes 3 ns after p2 falls. The printed figures are the following.

=============== =============================================================================
figure          definition
=============== =============================================================================
fall_delay_ns   p1 falling to p1d falling, both at vdd/2, second cycle
gap_ns          smallest time, over all eleven hand-overs, between the last p1-side control
                leaving its active level and the first p2-side control reaching it (or the
                reverse), at vdd/2. A complement counts as active when low.
decode_errors   controls (and complements) more than 10% of vdd from the expected rail in the
                middle of p1 and of p2 in each cycle, plus clkc low in p1 or high in p2
idd_ua          average supply current over cycles 2 to 6
=============== =============================================================================

Both benches print their other findings (resolve time of each sign, p2 to p2d delay, top-plate to bottom-plate margin) as plain lines.

Results
-------

All figures come from the schematic, with junction areas and estimated wire loads, run through ``signoff sim``. CPU time is the user time of one ``signoff sim`` run, including ngspice start-up.

================ ============= ============================================== ============
bench            corner        figures                                        CPU time
================ ============= ============================================== ============
comp             tt            resolve_ns 0.86, idd_ua 0.11                   14.9 s
comp             ss_1v08_m40   resolve_ns 2.00, idd_ua 0.07                   14.8 s
comp             ff_1v32_125   resolve_ns 0.52, idd_ua 0.27                   14.8 s
clkgen           tt            fall_delay_ns 3.64, gap_ns 8.83,               27.9 s
                               decode_errors 0, idd_ua 3.00
clkgen           ss_1v08_m40   fall_delay_ns 4.30, gap_ns 8.52,               28.0 s
                               decode_errors 0, idd_ua 2.64
clkgen           ff_1v32_125   fall_delay_ns 3.65, gap_ns 8.70,               27.5 s
                               decode_errors 0, idd_ua 4.62
================ ============= ============================================== ============

The targets are 1 mV resolved within 100 ns and under 10 uA for the comparator, and a 3 to 6 ns delayed fall, no overlap and under 30 uA for the clock generator. The margin from p1t falling to p1d falling is 3.1 ns at tt, 3.4 ns at ss_1v08_m40 and 3.2 ns at ff_1v32_125.

comp_offset with 20 mismatch samples at each corner, from ``signoff sim signoff/kaoda.toml comp_offset`` at commit 0bcbc9f (schematic), in mV:

=============  =====  =====  ======  =======  ==============  ==============
corner         mean   sigma  lowest  highest  mean - 3 sigma  mean + 3 sigma
=============  =====  =====  ======  =======  ==============  ==============
tt             0.72   8.06   -13.19  14.44    -23.47          24.90
ss_1v08_m40    1.09   7.85   -12.90  15.22    -22.47          24.64
ff_1v32_125    -0.16  8.42   -14.21  11.55    -25.41          25.08
=============  =====  =====  ======  =======  ==============  ==============

Without mismatch the bench reads within 10 uV of zero at every corner. A sample keeps its draw from corner to corner, so each sample's offset is nearly the same at all three.

The comparator current is a fraction of a microamp and changes by up to a factor of two with the transient time step, so we read it only as being far below its budget.

Outside the three corners we ran the clkgen bench once in a private deck at two crossings. At ss, 1.08 V, 125 C it gave fall_delay_ns 5.72 and gap_ns 6.99. At ff, 1.32 V, -40 C it gave fall_delay_ns 2.52, below the 3 ns floor, with a p1t to p1d margin of 2.1 ns. The comparator gave resolve_ns 1.39 at ss, 1.08 V, 125 C. No other crossing has been run.

Design failures
---------------

**Comparator repeated its last decision.** With the NAND latch wired straight to the StrongARM latch nodes, -1 mV after a positive preset left y high, and +1 mV after a negative preset left it low. The two NAND inputs present different capacitance depending on the stored state, which is far more than a 1 mV imbalance. Two inverters per side now isolate the latch nodes, and both signs resolve.

**Delayed fall too long.** The first delay chain (L = 2u) gave 7.0 ns at tt, 7.7 ns at ss_1v08_m40 and 7.4 ns at ff_1v32_125. L = 1.5u gave 4.5 to 5.2 ns at the corners but 7.0 ns at ss, 1.08 V, 125 C. L = 1.3u keeps the three corners at 3.6 to 4.3 ns and that crossing at 5.7 ns.

**Delay spread wider than the window.** From ff, 1.32 V, -40 C (2.5 ns) to ss, 1.08 V, 125 C (5.7 ns) the chain spreads by 2.3 times, more than the 2 times of the 3 to 6 ns window, so no single L meets it at every crossing. This is still open. A delay element with a smaller temperature coefficient (for example a chain with part of its delay from a low-overdrive stage, which speeds up when hot) would be needed.

**Comparator offset over its bound.** With 20 samples, 3 sigma about the mean reaches 25 mV, over the 20 mV of the comp_offset row at every corner, so the row fails. The input pair's 0.8 um2 a device is the largest term. A private copy with an 8u/0.5u pair (4 um2 a device) gave a sigma of 4.84 mV and 3 sigma within 14.8 mV at tt with the same 20 samples. Its resolve time, kickback and supply current have not been checked, and kaoda_comp is unchanged.

**Measure output read as figures.** ngspice prints every ``meas`` result as ``name = value``, and sign-off judges every such line. Every ``meas`` in both benches now sends its output to /dev/null. We also left out ``rusage``, which prints its time in the same form.

Not yet done
------------

- The comparator's input-referred noise and its kickback into the int2 outputs have not been simulated. offset_mv comes from fresh decisions, so it leaves out any pull of the previous decision.
- The skew between each control and its complement has not been measured.
- The clkgen bench does not shorten the clock gap, so the p1d/p2d interlock has not been exercised.
- Only the crossings listed above were run.
