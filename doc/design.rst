kaoda design
============

kaoda is a second-order, single-bit, switched-capacitor sigma-delta modulator
on IHP SG13G2. It samples at 1.024 MHz with an oversampling ratio of 128, so
its band is 4 kHz, and full scale is ±0.6 V differential. The first integrator
has a design-for-digital-testability (DfDT) input: with test high, its
sampling capacitors take refp or refn, chosen by tdata, in place of the input,
and the modulator converts a digital bitstream. The calibration logic will use
this mode at power-up to measure offset and gain.

Loop
----

The loop is the half-gain, full-scale-feedback loop of Boser and Wooley. With
x and y normalized to the 0.6 V reference,

.. code-block:: text

   u1[n+1] = u1[n] + (x[n] - y[n]) / 2
   u2[n+1] = u2[n] + (u1[n] - y[n]) / 2
   y[n]    = sgn(u2[n])

int1 keeps u1 at half scale, so it holds 0.3·u1 volts differential
(Cs1/Cf1 = Cr1/Cf1 = 1/4). int2 keeps u2 at half scale too, reading int1 with
a gain of 1/2 (Cs2/Cf2 = 1/2, Cr2/Cf2 = 1/4) and holding 0.3·u2 volts. The
bitstream and the noise transfer function are those of the half-gain loop,
because the comparator sees only the sign of u2. int1 swings ±0.20 V a side
at -6 dBFS and ±0.30 V in the test mode, and int2 about ±0.15 V a side at
-6 dBFS, where a folded cascode at 1.08 V still has most of its gain. For example, with +0.15 V at the input and
y = 1, u1 moves by (0.15 - 0.6)/4 = -0.1125 V in one cycle.

Blocks
------

============  ==============================================================  =========================
cell          contents                                                        notes
============  ==============================================================  =========================
kaoda_ota     folded cascode, PMOS input pair, NMOS sinks on the CM control   doc/notes/integrators.rst
kaoda_int1    OTA, SC CMFB, Cs1 = Cr1 = 2 pF, Cf1 = 8 pF a side, input,       doc/notes/integrators.rst
              DfDT test and DAC transmission gates, NMOS top-plate switches
kaoda_int2    OTA, SC CMFB, Cs2 = 0.5 pF, Cr2 = 0.25 pF, Cf2 = 1 pF a side    doc/notes/integrators.rst
kaoda_comp    StrongARM latch and NAND SR latch                               doc/notes/comp_clkgen.rst
kaoda_bias    beta multiplier on rsil with start-up, OTA currents, vcmi,      doc/notes/bias.rst
              ready
kaoda_clkgen  delayed phases, complements, switch decode, comparator clock    doc/notes/comp_clkgen.rst
kaoda_mod     the top that joins them                                         cells/kaoda_mod.spice
============  ==============================================================  =========================

Every capacitor is a unit cap_cmim of 12.9 um square (about 252 fF), placed
as its own instance so that mismatch is drawn for each unit. Every MOSFET has
its junction areas and perimeters, and each block carries estimated wire
loads until it is drawn.

Ports
-----

==========  ======  =============================================================
port        dir     description
==========  ======  =============================================================
vdd, vss    supply  1.08 to 1.32 V
inp, inn    in      differential input around vcm, full scale ±0.6 V differential
refp, refn  in      reference from outside, refp - refn = 0.6 V, centred on vcm
vcm         in      vdd/2, from outside
p1, p2      in      non-overlapping phases at 1.024 MHz, gap of at least 10 ns
test        in      1 selects the DfDT mode of int1
tdata       in      test bitstream, 1 samples +0.6 V; stable while p1 is high
y           out     bitstream, 1 when u2 > 0; changes only after p2 falls
ready       out     the bias core is running near its final current
==========  ======  =============================================================

Clocking
--------

Both integrators are delaying and integrate in p2. In p1, Cs1 samples the
input (or, with test high, refp or refn by tdata), Cr1 samples refn or refp by
y, and int2's Cs2 samples u1 while int1 holds. In p2 the bottom plates go to
vcm and the charge moves into the feedback capacitors. The top-plate switches
open on the fall of p1t and p2t, and the bottom-plate switches 3 to 6 ns later
on the fall of p1d and p2d, so their charge injection does not reach the held
charge. The comparator evaluates from the fall of p2 and its SR latch holds y
for the rest of the cycle. The logic captures y and launches tdata on the
rising edge of p2.

Levels
------

====================  =========  =========  =========
node                  1.08 V     1.2 V      1.32 V
====================  =========  =========  =========
vcm                   0.54       0.60       0.66
refp / refn           0.84/0.24  0.90/0.30  0.96/0.36
====================  =========  =========  =========

vcmi, the OTA input common mode and top-plate level, comes from the bias block.
The bias_startup bench measures 0.297 V at tt, 0.290 V at ss_1v08_m40 and
0.324 V at ff_1v32_125 (schematic, ``signoff run`` at commit 301816b), inside the 0.25 V to 0.40 V that the OTA
is designed for. The OTA output common mode
is held at vcm by the SC CMFB.

Integration
-----------

ready reports only that the bias core is near its current. In the bias_startup
bench with a 1 ms supply ramp it rises 389, 323 and 431 us before the end of
the ramp, at 0.73 V of the ramp at tt and ss_1v08_m40 and 0.75 V at
ff_1v32_125 (schematic, ``signoff sim`` at commit 37a1793), below the 1.08 V
minimum supply. The chip must therefore hold rst_n of the
calibration logic until vdd, vddd and the reference are within range (the
power-management chip's own power-good), and the logic will restart
calibration whenever ready falls.

The whole-modulator benches start from zero with the supply, reference and
vcm ramping over 2 us, because the operating point of the switched circuit
with its beta multiplier does not converge.

Plots
-----

``doc/plots/waveform_tt.png`` shows the first 30 cycles of kaoda_mod at tt
converting +0.15 V (waveform bench, with int1's extraction and the other
blocks as schematics): the supply ramp, ready and vcmi, then u1 and u2
stepping by the loop's coefficients and the bitstream y.
``doc/plots/int1_loop_tt.png`` shows int1's differential and common-mode loop
gains in p2 at tt (int1_loop bench on int1's extraction). Both files are generated
by ``doc/plots.py`` (``make plots``) and committed with it.

Verification
------------

Every bench is a plain ngspice deck or a command bench listed in
``signoff/kaoda.toml``. ``signoff run`` runs the benches behind each row at
tt, ss_1v08_m40 and ff_1v32_125, with 20 mismatch samples where a row asks for
them, and holds their figures to the locked limits and the project's own
rows.

==================  ======================================================  ==========================
bench               what it does                                            figures
==================  ======================================================  ==========================
int1_gain           p1 held, int2 as the load, floating nodes set by DC     dc_gain_db, gain_020_db,
                    servos (cmc checked against vbn), output swept to the   gain_030_db
                    test-mode peak (±0.30 V a side)
int1_loop           p2 held, Tian's probe at the ota/out split in           phase_margin_deg,
                    differential and common mode, health checks on the      cm_phase_margin_deg,
                    operating point; then p1 held for the hold phase        hold_phase_margin_deg
int2_loop           the same for int2                                       phase_margin_deg,
                                                                            cm_phase_margin_deg,
                                                                            hold_phase_margin_deg
int1_cm_settle      int1 with int2, the bias and the clock generator,       cm_error_mv
                    clocked for 20 cycles from a supply ramp with its own
                    SC CMFB and no servo
bias_startup        supply ramps of 1 us and 1 ms, outputs into OTA-like    settle_us, ready_us
                    loads
trim                one mismatch sample: int1 with int2, the bias and the   offset_normal_mv,
                    clock generator, y from the bench, four blocks of six   offset_test_mv,
                    cycles in which input and feedback cancel (full scale   offset_gap_mv,
                    with y of the same sign, tdata with y in the test       gain_gap_pct,
                    mode), then the other block runs of kaoda.params, and   comp_offset_mv,
                    kaoda_digital trimming the model (doc/notes/model.rst)  offset_residual_mv,
                                                                            gain_residual_pct,
                                                                            offset_before_mv
sndr                kaoda.params at the corner, then the model with a       sndr_db
                    -6 dBFS tone for 262144 cycles
supply              whole modulator converting +0.15 V, current averaged    idd_ua
                    over cycles 29 to 61
mean400             whole modulator, 400 counted cycles after 16 of         error_pct, mean,
                    settling, for +0.15 V and -0.15 V through 1 kOhm and    model_gap_pct
                    for the half-scale test bitstream (1, 1, 1, 0
                    repeated), then kaoda.params and the model over the
                    same cycles
sine                whole modulator, -6 dBFS at 4 kHz through 1 kOhm, one   amplitude_error_pct,
                    period of 256 counted cycles, Hann-weighted sine fit    amplitude
waveform            the first 30 cycles at +0.15 V for the datasheet plot   printed only
comp, clkgen        block checks with no row (resolve time, decode, gaps)   printed only
logic, reset        kaoda_digital around the model in Verilator, and from   failures,
                    reset in Icarus (doc/notes/logic.rst)                   word_error_counts,
                                                                            unknown_outputs
flow                kaoda_digital through the stock OpenROAD flow, timed    setup_slack_ns,
                    at the slow and fast Liberty corners with a 5% derate   hold_slack_ns,
                    (doc/notes/flow.rst)                                    route_violations
==================  ======================================================  ==========================

The whole-modulator benches run in segments, check every comparator decision
against u2 and print decisions_checked, stalls, segments, cpu_s,
cpu_s_per_cycle and points_per_cycle (doc/notes/modulator.rst). Their
measurements live in ``kaoda/measure.py``. error_pct is \|mean - ideal\| in
percent of full scale, where the mean reads y as ±1 and the ideal is 0.25,
-0.25 or 0.5. amplitude_error_pct compares the fitted amplitude with the
applied 0.5 of full scale. The sine row was first written for 1024 cycles at
2 kHz. One period at 4 kHz costs a quarter of the CPU, and the Hann weighting
keeps the fit's own error on an ideal loop under 0.06% of full scale, where an
unweighted fit over that record was up to 1.2% off (``test_measure.py``).

The trim bench's int1 run (``kaoda/int1.py``) reads int1's held output once a cycle and takes the mean of
each block's steps. u1's own leakage adds about 1e-3 of u1 to each step; u1
stays within a few tens of mV, so that is a few tens of uV common to both
modes, and it is left in rather than fitted from a u1 that barely moves. In normal mode the input is ±0.6 V with y held at
the same sign, and in the test mode tdata and y are held together, so u1
moves by well under a millivolt a cycle and its step is the block's charge
error. The step's mean over the two signs is the offset and its difference
is the input coefficient's error against the reference path. The trim
measures the test mode and corrects normal mode, so the gaps between the
modes are what calibration cannot remove.

Results and run time
--------------------

The results table is in the README, each figure with the run that made it.
These are the CPU times of one run of each transistor bench at tt, on one
core of this machine, each ngspice run on one thread:

=====================  ===========  ==========================================
bench                  CPU time     source
=====================  ===========  ==========================================
int1_gain              3 s          ``time signoff sim`` (doc/notes/integrators.rst)
int1_loop              4.5 s        the same
int2_loop              6.6 s        the same
bias_startup           0.6 s        ngspice's analysis time, each ramp
comp                   15 s         ``/usr/bin/time`` (doc/notes/comp_clkgen.rst)
comp_offset            14 s         the same, one mismatch sample
int1_coefficients      24 s         cpu_s, one mismatch sample, CI run at 8b478b1
supply                 110 s        cpu_s, 62 cycles, CI run at 8b478b1
mean400                674 s        cpu_s, 417 cycles (test bitstream), the same
sine                   409 s        cpu_s, 273 cycles, the same
=====================  ===========  ==========================================

The whole-modulator figures were taken with up to sixteen runs sharing the
eight cores, which slows each one. A mean400 cycle cost 1.47 to 1.62 s of CPU
at the three corners in that run, with 360 to 373 time points a cycle; the
waveform bench alone on a quieter machine took 1.66 s a cycle over its 30
cycles, of which six are the power-up segment with its 5 ns step limit.
