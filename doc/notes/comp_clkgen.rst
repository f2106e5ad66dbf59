Comparator and clock generator
==============================

Comparator
----------

kaoda_comp is a StrongARM latch with an NMOS input pair, followed by a NAND set-reset latch. While clk is low, four small PMOS devices precharge the latch nodes (lat_p, lat_n) and the pair drains to vdd. When clk rises, the tail turns on, the pair discharges its drains at a rate set by inp and inn, and the cross-coupled inverters regenerate. With inp above inn, lat_p falls and y goes high. The SR latch keeps y and yb through the next reset, which is why y only changes a few ns after p2 falls and then stays put for the whole cycle.

Each latch node drives one minimum inverter, and a second inverter then drives the NAND latch. We added these buffers because the NAND inputs load the two latch nodes differently depending on the stored state (one NAND has its series NMOS on, the other off). Without them the comparator repeated its previous decision for a 1 mV input.

The input pair is 8u/0.5u (see the comparator offset below). Its gates sit at vcm, 0.54 V at ss, 1.08 V, -40 C, which is close to threshold, but the pair only has to discharge a few fF and the regeneration is fast. The latch burns no static current once it has decided, so the supply current is only the switched charge and leakage.

Offset
~~~~~~

Each device of the input pair has 4 um2 of gate, so the kit's A_VT of 3.9 mV um alone gives 2.0 mV of threshold spread on each side, and the latch devices add to it. With the kit's mismatch drawn, the input offset has a sigma of 4.57 to 5.40 mV at the three corners (the table under the comparator offset failure below). The first pair, 4u/0.2u with 0.8 um2 a device, gave 7.9 to 8.4 mV.

In the loop the offset costs little. Referred to the modulator input it is divided by the DC gain of both integrators ahead of the comparator, each set by its OTA's DC gain, and the calibration trims what is left along with the rest of the offset. What it does cost is int2's swing. int2 holds 0.3·u2 volts differential, and in the loop's difference equations (see doc/design.rst) a -6 dBFS sine takes u2 to 1.0, so int2 swings about 0.15 V a side, against the 0.32 V a side that the OTA is designed for at 1.08 V (doc/notes/integrators.rst). An offset of V moves int2's output by V/2 a side, which is now twice as large a share of u2 as before int2 went to half scale. The comp_offset row asks that 3 sigma about the mean stay within 20 mV, so int2 moves by at most 10 mV a side. The next model will take offset_mv of each sample as its comparator offset.

Clock generator
---------------

kaoda_clkgen builds every switch control from the bench phases p1 and p2 with static CMOS gates written out as transistors, 81 MOSFETs in all. For each phase the chain is as follows.

1. A NAND gates the phase with a slow copy of the other delayed phase's complement (p1 with p2_late, p2 with p1_late). A phase can therefore only start once every control of the other phase has turned off, so the controls cannot overlap even if the clock gap shrinks. In the bench the 10 ns gap is wider than this interlock needs, so it never delays an edge.
2. An inverter of 2u/4u on the NAND output drives the top-plate phase (p1t), and a second one on p1t gives p1t_b.
3. The NAND output also starts the delay. While the phase is on, a PMOS holds the ramp node (p1_ramp) at vdd. When the phase ends, a current sink discharges it, and a sense inverter followed by the p1d driver turns the crossing into the falling edge of p1d. An inverter on p1d gives p1d_b, and a long-channel inverter on p1d gives p1_late for the other phase's gate. p1d rises one gate after the phase, because the PMOS recharges the ramp at once.
4. p1d and p1d_b go straight into the decode gates. NANDs with p1d give the complements s1tp_b (with test and tdata), s1tn_b (with test and tdata_b) and dy_b (with y), and the two NAND3 share their p1d and test devices. NORs with p1d_b give s1in (with test) and dn (with y) themselves, so tdata is the only select input that needs an inverter. Each gate drives its 100 fF load directly, and one inverter after it gives the other half of the pair.

Every complement is one inverter away from its true output, so the two cross mid-supply 0.2 to 0.5 ns apart (skew_ns below). The p2 side is the same without the decode. clkc is p2t inverted, so the comparator evaluates only after the p2 top-plate switches have opened, and it resets when p2 rises.

The first cut had a gate, a pre-driver and a driver for every output and a second pre-driver and driver for every complement. It held 150 of the modulator's 315 MOSFETs, and the modulator now holds 246. The table counts both by group.

=========================  ======  =====
group                      before  after
=========================  ======  =====
select inverters           6       2
phase gates                12      8
interlock copies           0       4
top-plate drivers          12      8
falling-edge delays        28      10
delay bias                 0       7
delayed-phase drivers      24      8
decode                     64      32
comparator clock           4       2
total                      150     81
=========================  ======  =====

Delayed fall
~~~~~~~~~~~~

The delay is a ramp discharged by a copy of a bias current. A beta multiplier in weak inversion (xm_bias_diode and xm_bias_wide, K = 8) sets a drop of n·kT/q·ln 8 across about 55 kOhm of rsil. That drop is proportional to absolute temperature, and the 3100 ppm/K of rsil nearly cancels it, so the core current moves by under 10% with temperature and by about 6% between 1.08 V and 1.32 V. It is 1.34 uA at tt and ranges from 1.06 uA (ss_1v08_m40) to 1.80 uA (ff_1v32_125). These currents come from operating points of the bias devices of commit 0fa370c in a deck of our own (schematic). A 1:1 PMOS copy feeds a long NMOS diode (sink_bias), and each ramp sink is five times that diode, about 6.6 uA at tt.

Two more choices pull the slow and fast corners together. The ramp capacitor is a 2u/1.5u PMOS with its gate on the ramp, which stays depleted, and holds little charge, until the ramp is |Vtp| below vdd. Where thresholds are high (ss, cold) more of the ramp runs on that small capacitance, which offsets the lower core current there. The sense inverter has its NMOS twice as wide as its PMOS, so its threshold leans towards Vtn and rises where Vtn is high, which helps the same corners once more. As an example, at ss_1v08_m40 the core current is 21% below tt, but the delayed fall is only 13% longer.

The core also has a state with no current. A PMOS of 0.15u/100u with its gate on vss leaks 30 to 100 nA into bias_n, which leaves only the working state and moves the current by about 2%. We checked the start with the cell of commit 0fa370c in a deck of our own (not in the repository), which ramps the supply over 2 us from zero with the bench clocks running, as the whole-modulator benches do. At tt, ss_1v08_m40, ff_1v32_125, ss_1v08_125 and ff_1v32_m40, p1d and p2d followed p1 and p2 with their normal delay from the first cycle after the ramp on.

The cost is static current. The core and its copy draw three times the core current, and the sink of the phase that is on draws its 6.6 uA through the PMOS that holds its ramp. idd_ua is therefore 15.1 uA at tt and 21.0 uA at ff_1v32_125, against 3.0 and 4.6 uA for the first cut and the 30 uA budget. A switch in series with each sink would save most of the sink current for two more MOSFETs.

Note that xm_bias_diode and xm_bias_wide must have the same finger width (ng = 2 and ng = 16 of 10 um), as they will be drawn. Written as one finger of 20 um and one of 160 um, the model gives them different thresholds, and the core current at tt rises by about half (an operating point in a deck of our own).

Benches
-------

benches/comp.sp drives inp and inn through 1 kOhm with 1 pF on each node, clocks clk at 1.024 MHz with about 500 ns of evaluation, and loads y and yb with 20 fF. Four cycles are run: a full-scale positive preset (vcm ± 0.35 V), -1 mV at vcm, a full-scale negative preset, and +1 mV at vcm. Each preset puts y on the opposite level, so both 1 mV decisions have to move y. The bench checks y before and after each 1 mV decision and withholds resolve_ns if either went the wrong way. resolve_ns is the worse of the two delays from clk crossing vdd/2 to y crossing vdd/2. idd_ua is the average supply current over the four periods.

benches/comp_offset.sp drives kaoda_comp alone as comp.sp does (inputs through 1 kOhm with 1 pF at vcm = vdd/2, clk from vddd through 50 ohm with 2 ns edges, 20 fF on y and yb). Each trial sets the differential input, starts afresh, precharges for 20 ns and reads y against yb 13 ns after clk rises. The bench checks that y is low at -40 mV and high at +40 mV, then halves that bracket 12 times and prints its middle as offset_mv, within 10 uV. A trial whose transient stops early, or whose y and yb are not at opposite rails, ends the run with no figure. Every trial follows the same precharge with no earlier decision held in the SR latch, unlike the loop. A run is 14 transients and takes about 14 s of CPU, so the row's 60 runs take about 14 CPU minutes.

benches/clkgen.sp drives p1, p2, test, tdata and y from vddd sources through 50 ohm with 2 ns edges, and loads every integrator control with 150 fF (p1t, p2t, p1d, p2d and complements), every decoded control with 100 fF and clkc with 20 fF. Six cycles cover these settings of (test, tdata, y): 001, 010, 111, 100, 110 and 101. test and tdata change just after p2 rises, and y changes 3 ns after p2 falls. The parameter gap (10 ns unless ``--at gap=2n`` is given) sets the time from one phase's falling edge to the other's rising edge. The printed figures are the following.

================ =============================================================================
figure           definition
================ =============================================================================
fall_delay_ns    p1 falling to p1d falling, both at vdd/2, second cycle
p2_fall_delay_ns p2 falling to p2d falling, the same way
margin_ns        the smaller of p1t falling to p1d falling and p2t falling to p2d falling
gap_ns           smallest time, over all eleven hand-overs, between the last p1-side control
                 leaving its active level and the first p2-side control reaching it (or the
                 reverse), at vdd/2. A complement counts as active when low.
edge_ns          slowest 10% to 90% edge of any integrator or decoded control or complement,
                 each taken in a cycle where it is active
skew_ns          largest time between a control and its complement crossing vdd/2
decode_errors    controls (and complements) more than 10% of vdd from the expected rail in the
                 middle of p1 and of p2 in each cycle, plus clkc low in p1 or high in p2
idd_ua           average supply current over cycles 2 to 6
================ =============================================================================

The clkgen bench fails, with an ``Error:`` line that voids the run, on a missing edge, an overlap (gap_ns at or below zero), a decode error, a delayed fall outside 3 to 6 ns, a bottom-plate phase falling before its top-plate phase, or clkc rising before p2t falls. Measures that find no edge keep a value of -1, which these checks catch.

Both benches print their other findings (resolve time of each sign, the edges and skew of each clkgen pair, the lag of clkc behind p2t) as plain lines.

Results
-------

All figures come from the schematic, with junction areas and estimated wire loads, run through ``signoff sim``. CPU time is the user time of one ``signoff sim`` run, including ngspice start-up.

================ ============= ============================================== ============
bench            corner        figures                                        CPU time
================ ============= ============================================== ============
comp             tt            resolve_ns 0.86, idd_ua 0.11                   14.9 s
comp             ss_1v08_m40   resolve_ns 2.00, idd_ua 0.07                   14.8 s
comp             ff_1v32_125   resolve_ns 0.52, idd_ua 0.27                   14.8 s
================ ============= ============================================== ============

The targets are 1 mV resolved within 100 ns and under 10 uA for the comparator, and a 3 to 6 ns delayed fall, no overlap and under 30 uA for the clock generator.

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

The comparator gave resolve_ns 1.39 at ss, 1.08 V, 125 C in a private deck. It has not been run at the other crossings.

The clkgen figures below come from the cell and bench of commit 0fa370c, at the three sign-off corners (``signoff sim signoff/kaoda.toml clkgen``) and at the five crossings of benches/crossings.toml (``signoff sim benches/crossings.toml clkgen``), with the 10 ns clock gap. decode_errors is 0 in every run, and no run printed an error.

================ ====== ====== ====== ===== ===== ===== ======
corner           fall   p2     margin gap   edge  skew  idd
                 (ns)   (ns)   (ns)   (ns)  (ns)  (ns)  (uA)
================ ====== ====== ====== ===== ===== ===== ======
tt               4.65   4.65   4.16   6.99  0.45  0.30  15.1
ss_1v08_m40      5.23   5.16   4.37   6.26  0.61  0.49  12.0
ff_1v32_125      4.38   4.39   4.02   7.36  0.42  0.21  21.0
ss_1v08_125      5.05   5.05   4.35   6.33  0.67  0.49  12.6
ff_1v08_125      3.77   3.78   3.32   7.88  0.45  0.30  18.5
ff_1v32_m40      4.28   4.28   3.93   7.51  0.36  0.19  18.9
tt_passives_bcs  4.12   4.12   3.63   7.53  0.44  0.30  16.9
tt_passives_wcs  5.17   5.17   4.69   6.46  0.48  0.30  13.8
================ ====== ====== ====== ===== ===== ===== ======

The columns are fall_delay_ns, p2_fall_delay_ns, margin_ns, gap_ns, edge_ns, skew_ns and idd_ua. The delayed fall stays between 3.77 and 5.23 ns, 0.77 ns inside either end of the window, and the top plate opens at least 3.3 ns before the bottom plate. For the first cut (commit f8420e1) the same crossings gave 5.72 ns at ss_1v08_125 and 2.52 ns at ff_1v32_m40, with a margin of 2.1 ns there.

With ``--at gap=2n`` the interlock sets the hand-overs, and gap_ns is 1.01 ns at tt, 1.08 ns at ss_1v08_m40, 1.09 ns at ff_1v32_125, 1.66 ns at ss_1v08_125, 1.31 ns at ff_1v08_125, 0.68 ns at ff_1v32_m40, 0.97 ns at tt_passives_bcs and 1.05 ns at tt_passives_wcs (commit 0fa370c). The first cut gave 0.84, 0.64 and 0.70 ns at tt, ss_1v08_m40 and ff_1v32_125 with the same bench.

Run one after the other on the shared machine with the bench of commit 0fa370c, the cell of that commit took 9.8 and 10.0 s at tt, 9.7 s at ss_1v08_m40 and 10.0 s at ff_1v32_125, and the first cut (commit f8420e1) took 20.3 and 19.6 s, 18.6 s and 19.1 s. Both cells take about 8,300 to 8,800 time points, so the saving is in the cost of each point.

Design failures
---------------

**Comparator repeated its last decision.** With the NAND latch wired straight to the StrongARM latch nodes, -1 mV after a positive preset left y high, and +1 mV after a negative preset left it low. The two NAND inputs present different capacitance depending on the stored state, which is far more than a 1 mV imbalance. Two inverters per side now isolate the latch nodes, and both signs resolve.

**Delayed fall too long.** The first delay chain (L = 2u) gave 7.0 ns at tt, 7.7 ns at ss_1v08_m40 and 7.4 ns at ff_1v32_125. L = 1.5u gave 4.5 to 5.2 ns at the corners but 7.0 ns at ss, 1.08 V, 125 C. L = 1.3u keeps the three corners at 3.6 to 4.3 ns and that crossing at 5.7 ns.

**Delay spread wider than the window.** From ff, 1.32 V, -40 C (2.5 ns) to ss, 1.08 V, 125 C (5.7 ns) the chain spread by 2.3 times, more than the 2 times of the 3 to 6 ns window, so no single L met it at every crossing. The long-channel inverters are slow when hot and fast at high supply, and nothing in the chain pulled the other way. The chain was replaced by the ramp on the beta-multiplier current described above, which spreads by 1.39 times (3.77 to 5.23 ns).

**Sense threshold at mid-supply.** With the sense inverter at the usual 1u/2u (a variant of commit 8c61a35), the delayed fall ran from 2.73 ns at ff_1v08_125 to 4.35 ns at ss_1v08_m40, 1.59 times. At ss, -40 C the PMOS of such an inverter barely conducts near mid-supply, so the ramp had to fall further, onto the part where the PMOS capacitor has turned on and the ramp is slow. The NMOS of the sense inverter is now twice the PMOS, which moves the threshold towards Vtn and brings the spread to 1.39 times.

**cap_cmim as the ramp capacitor.** A 5 um cap_cmim in place of the PMOS capacitor (another variant of commit 8c61a35) gave 4.37 to 7.89 ns, 1.81 times. Its value follows the cap corner, which moves with the rsil corner at every corner and crossing here, and it lacks the threshold-dependent charge of the PMOS.

**Short sink on the weak-inversion diode.** In a deck of our own, a ramp sink of L = 0.5u copied straight off bias_n, with its drain at mid-supply, carried several times the current of the diode, because drain-induced barrier lowering is strong in weak inversion. The sinks now copy a separate long NMOS diode (L = 4u) fed by a PMOS copy of the core current.

**Interlock too short.** The first version of the new cell (commit 8c61a35) gated each phase with the other phase's delayed complement itself, as the first cut did. With the phases 2 ns apart, p2t then rose while s1in_b or dn_b, which follow p1d_b by two gates, were still rising, and gap_ns was -0.21 ns at tt, -0.33 ns at ss_1v08_m40 and -0.15 ns at ff_1v32_125 (that cell with the bench of commit 0fa370c and ``--at gap=2n``). Slowing the NAND itself fixed the gap but stretched the p1t and p2t rising edges to about 1 ns. The gates now take p1_late and p2_late, long-channel inverters on p1d and p2d that rise about 1 ns after p1d_b and p2d_b, and only the interlock waits for them.

**Comparator offset over its bound.** With 20 samples, 3 sigma about the mean reached 25 mV, over the 20 mV of the comp_offset row at every corner (first attempt, table above). The input pair's 0.8 um2 a device was the largest term. The pair is now 8u/0.5u (4 um2 a device, W/L of 16 against 20), which holds most of its gm at the low overdrive of vcm = 0.54 V. With the same 20 samples, ``signoff sim signoff/kaoda.toml comp comp_offset`` on that cell (schematic, the cell as committed with this note) gave, in mV:

=============  =====  =====  ==============  ==============  ==========
corner         mean   sigma  mean - 3 sigma  mean + 3 sigma  resolve_ns
=============  =====  =====  ==============  ==============  ==========
tt             0.27   4.84   -14.24          14.78           0.96
ss_1v08_m40    0.45   4.57   -13.25          14.15           1.81
ff_1v32_125    -0.60  5.40   -16.80          15.60           0.60
=============  =====  =====  ==============  ==============  ==========

so the row is met at all three corners, with 3.2 mV in hand at ff. The 1 mV decision is 0.1 ns slower at tt and ff and 0.2 ns faster at ss_1v08_m40 than with the small pair; it still ends inside the breakpoint window across the fall of p2 (doc/notes/modulator.rst). Each input now loads u2 with about 40 fF of gate against 7 fF.

**Measure output read as figures.** ngspice prints every ``meas`` result as ``name = value``, and sign-off judges every such line. Every ``meas`` in both benches now sends its output to /dev/null. We also left out ``rusage``, which prints its time in the same form.

Not yet done
------------

- The comparator's input-referred noise and its kickback into the int2 outputs have not been simulated. offset_mv comes from fresh decisions, so it leaves out any pull of the previous decision.
- The clkgen delay has not been run with mismatch. The ramp sinks, the sense inverters and the beta-multiplier pair all move it.
- Only the crossings listed above were run.
