Real-number model notes
=======================

``kaoda_model`` (``model/kaoda_model.sv``) is the modulator as a fully
settled linear model with noise, in the form of Section 3 of "A Fully-Settled
Linear Behavior Plus Noise Model for Evaluating the Digital Stimuli of the
Design-for-Digital-Testability Σ-Δ Modulators". We assume that both
integrators settle completely in every phase, so each one is a difference
equation that takes one step per clock, at 1.024 MHz. Slew rate, bandwidth
and anything else that depends on the signal are left out. What remains is
what the calibration sees: leakage from finite OTA gain, the input and DAC
coefficients, the offsets of both modes, the output swing, and the noise.

Equations
---------

Every voltage in the model is differential, in volts. int1 holds 0.3·u1 and
int2 holds 0.3·u2, where u1 and u2 are the states of the half-gain loop in
doc/design.rst. On each rising clock edge, with y the decision from the
previous edge (+1 or -1) and r the reference of this cycle,

.. code-block:: text

   s1       = x + int1_offset                           normal mode
            = (tdata ? +r : -r) + int1_test_offset      test mode
   b1       = int1_input_gain  or  int1_test_gain

   int1'    = (1 - int1_leakage) int1
              + b1 (s1 + n_cs1)
              - int1_dac_gain (y r + n_cr1)
              + (b1 + int1_dac_gain) (n_sum1 + n_ota1 + f1)

   int2'    = (1 - int2_leakage) int2
              + int2_input_gain (int1 + int2_offset + n_cs2)
              - int2_dac_gain (y r + n_cr2)
              + (int2_input_gain + int2_dac_gain) (n_sum2 + n_ota2 + f2)

   int1, int2 = int1', int2' settled on each one's compression and
                clipped to ±int1_clip and ±int2_clip (below)
   y'       = 1 when int2 + comp_offset >= 0

int2 takes int1 from before the step, because int2 samples int1 in p1 while
int1 holds. With the ideal values (input and DAC gains of 1/4 for int1, 1/2 and
1/4 for int2, r = 0.6 V) these are exactly u1[n+1] = u1[n] + (x - y)/2 and
u2[n+1] = u2[n] + (u1 - y)/2. For example, +0.15 V at the input with y = 1
moves int1 by (0.15 - 0.6)/4 = -0.1125 V in the first cycle, as on the
transistors.

The offsets are referred to the integrator's own input, so int1_offset is the
offset_normal_mv of int1's transient, ``kaoda/int1.py`` (in volts here) and
int1_test_offset its offset_test_mv. The OTA's own offset Vos shows up there
as (Cs1 + Cr1)/Cs1 · Vos. The same bench's gain errors give the input
coefficients against the DAC's, so int1_input_gain is int1_dac_gain times
(1 + gain_normal_error_pct/100), and int1_test_gain likewise. ``kaoda.model.finite_gain`` turns an OTA's DC
gain and the capacitors into the leakage and coefficients by the charge
balance of Section 3.1.1 of the same paper. At 55 dB int1 leaks 8.9e-4 of its
output a cycle and int2 1.3e-3. The common scaling of the input and DAC
coefficients cancels in the loop, so the gain error comes from the leakage
alone and is close to 1/A.

Compression
~~~~~~~~~~~

The coefficients above hold each OTA's gain A0 at zero output. Away from
zero the gain falls, and an integrator at its -6 dBFS or test-mode peak
leaks more than A0 says. The OTA's input error at output level v is
v/A0 + h(v), and the DC sweep of the gain deck (below) gives h at 33 levels
from -clip to +clip (int1_compression_0 to _32, and int2's). The charge
balance of one step then reads

.. code-block:: text

   v' + total_share h(v') = linear(v) + feedback_share h(v)

with feedback_share = Cf/D, total_share = (Cf + Cs + Cr)/D and
D = Cf + (Cf + Cs + Cr)/A0, and linear(v) the step of the equations above.
So h acts as a leakage that grows with the level. The left side is piecewise
linear on the table and rises, so v' is read off it exactly, and beyond
±clip, where the OTA has stopped, v' is clipped. With a table of zeros the
model is the linear one bit for bit. A table whose h is a straight line,
v (1/A1 - 1/A0), gives exactly the integrator of gain A1, which
tests/test_model.py checks.

The clip matters once the input overloads. The design review worked 1.5
times full scale through the loop: u1 leaves the test-mode range within five
cycles, and with the last point of a shorter sweep held the model needed
378 cycles to come back, with a quadratic fit 22 to 25. So the sweep runs out
to where the OTA stops, and the overload bench compares the model's recovery
with the transistors' (doc/notes/modulator.rst).

Noise
-----

Every noise source is a uniform sequence R(n) in [-1, 1), whose power is 1/3,
scaled by sqrt(3P) for a power P. Each source has its own random stream
(splitmix64), started from the seed and the source's number, so switching one
source on or off leaves the others' sequences unchanged, and a given seed
always gives the same run.

==============  ==============================================  ==================================
source          power P                                         enters as
==============  ==============================================  ==================================
n_cs1, n_cs2    2kT/Cs, Cs a side                               Cs samples the input in p1
n_cr1, n_cr2    2kT/Cr                                          Cr samples the reference in p1
n_sum1, n_sum2  2kT/(Cs + Cr)                                   both sample vcm in p2
n_ota1, n_ota2  int1_ota_noise, int2_ota_noise                  OTA input, per sample
f1, f2          density int1_flicker/f, int2_flicker/f          OTA input
reference       reference_noise                                 r = reference + noise, shared by
                                                                both DACs and the test mode
==============  ==============================================  ==================================

The factor 2 in kT/C is there because both sides of the differential
capacitor sample their own noise. Adding the four kT/C terms of int1 and
referring them to the input gives 4kT(Cs1 + Cr1)/Cs1², which is 8kT/Cs1 for
Cs1 = Cr1 and 8kT/(Cs1·OSR) in the band. vcm noise is common mode and is not
modelled.

Flicker noise is not integrated white noise, which would fall as 1/f².
Instead a bank of 21 first-order low-pass sections, three a decade from
0.1 Hz to 464 kHz, each with its own white source, adds up to 1/f. A section
with its corner at f_k is fed with a density of (2/π)(ln 10/3)/f_k times the
1 Hz density, and the sum is then within 0.2 dB of 1/f from 1 Hz to 4 kHz.
Each section starts from a random value of its stationary spread, so the
slow sections act as a drifting offset from the first cycle on.

Parameters
----------

The model reads its parameters at time zero from the file named by
``+model_parameters=FILE``, one name and one number a line, with ``#``
starting a comment. A name that the model does not know, a second setting of
one name, a word that is not a whole number, a value out of its range or a
file that cannot be opened stops the run with $fatal. Names that the file
leaves out keep their ideal values, and without the plusarg the model is
ideal and silent. The model prints every value that it uses at the start of
the run.

===================  ==========  ======  ================================================
name                 ideal       unit    meaning
===================  ==========  ======  ================================================
reference            0.6         V       refp - refn
reference_noise      0           V²      reference noise power, per sample
temperature          27          °C      for kT/C
ktc_noise            0                   1 adds the kT/C noise of every sampling event
seed                 1                   whole number that starts every random stream
comp_offset          0           V       added to int2 at the comparator
int1_leakage         0                   fraction of int1 lost each cycle
int1_input_gain      0.25                Cs1/Cf1 in normal mode
int1_test_gain       0.25                Cs1/Cf1 in the test mode
int1_dac_gain        0.25                Cr1/Cf1
int1_offset          0           V       offset at int1's input, normal mode
int1_test_offset     0           V       offset at int1's input, test mode
int1_clip            1e9         V       output limit, ±
int1_cs, int1_cr     2e-12       F       a side, for kT/C only
int1_ota_noise       0           V²      OTA thermal noise at its input, per sample
int1_flicker         0           V²      OTA flicker density at 1 Hz (V²/Hz times Hz)
int1_feedback_share  1                   Cf1/D, the weight of h at the old level
int1_total_share     1.5                 (Cf1 + Cs1 + Cr1)/D, the weight of h at the new level
int1_compression_K   0           V       h at level -clip + K·clip/16, K = 0 to 32
int2_leakage         0                   fraction of int2 lost each cycle
int2_input_gain      0.5                 Cs2/Cf2
int2_dac_gain        0.25                Cr2/Cf2
int2_offset          0           V       offset at int2's input
int2_clip            1e9         V       output limit, ±
int2_cs, int2_cr     0.5e-12,    F       a side, for kT/C only
                     0.25e-12
int2_ota_noise       0           V²      as for int1
int2_flicker         0           V²      as for int1
int2_feedback_share  1                   as for int1
int2_total_share     1.75                as for int1
int2_compression_K   0           V       as for int1
===================  ==========  ======  ================================================

The default clip of 1e9 V means no clip. The leakages must be under 1, the
capacitors, clips and reference above 0, ktc_noise 0 or 1, and every other
value except the offsets, the compression tables and the temperature 0 or
more. A compression table must keep v + total_share·h(v) rising from point
to point, or the model stops with an error.

Ports and testbench
-------------------

=======  =====  =========================================================
port     dir    description
=======  =====  =========================================================
clock    in     one step on each rising edge (the rising edge of p2)
x        in     real, input in volts differential, sampled at the edge
test     in     1 selects the test mode of int1
tdata    in     test bitstream, sampled at the edge
y        out    the comparator's decision, updated at the edge
=======  =====  =========================================================

``tb/kaoda_model_tb.sv`` drives the model as the logic would, with x and
tdata changed on the same edge for the next cycle. ``make model`` builds it
with Verilator into ``build/model/kaoda_model_tb``, which takes these
plusargs:

====================  ========================================================
plusarg               meaning
====================  ========================================================
+cycles=N             cycles to run (required)
+bits=FILE            y of every cycle as one line of 0 and 1 (required)
+dc=V                 DC part of the input
+amplitude=V          sine amplitude, with +frequency=HZ
+tdata=PATTERN        test mode, tdata repeating PATTERN (such as 1110)
+trace=FILE           x, int1, int2, y and both flicker terms of every cycle
+model_parameters=F   the model's parameter file
====================  ========================================================

``kaoda/model.py`` writes the parameter file, runs the binary in a scratch
folder and reads the bits, and fails on a missing binary, a non-zero exit or
a bitstream of the wrong length. ``python_bits`` runs the same difference
equations without noise in Python. It gives the same bits as the binary
exactly, because both evaluate the same double-precision expressions in the
same order, with the same sin() from the C library. For a quick figure there
is a command line:

.. code-block:: text

   python3 -m kaoda.model sndr --set ktc_noise=1 --set temperature=125
   python3 -m kaoda.model mean --dc 0.15
   python3 -m kaoda.model mean --tdata 1110 --cycles 16384 --skip 256

``sndr`` runs a coherent half-scale sine (0.3 V peak, which we call -6 dBFS)
at bin 129 of 65536 cycles (2015.6 Hz) unless told otherwise, and measures it
with ``kaoda.sndr``. ``mean`` reads y as ±1 over 400 cycles after 16 by
default. ``--ota-gain DB`` sets both integrators' leakage and coefficients
from one OTA gain with the drawn capacitors.

Results
-------

All of these figures come from the model, with ideal parameters apart from
those named. The next section has the model at the corners, with its
parameters taken from the blocks.

=================================================  ========  ===============  ==================================
case                                               figure    estimate         command (``python3 -m kaoda.model``)
=================================================  ========  ===============  ==================================
ideal, 65536 cycles                                84.95 dB                   ``sndr``
ideal, 262144 cycles                               84.74 dB                   ``sndr --cycles 262144 --bin 516``
kT/C at 27 °C, 262144 cycles                       82.34 dB  82.07 dB         the same with ``--set ktc_noise=1
                                                                              --set temperature=27``
kT/C at 125 °C, 262144 cycles                      81.42 dB  81.46 dB         the same with ``temperature=125``
kT/C at 125 °C, Cs1 = Cr1 = 1.8 pF                 81.59 dB  81.22 dB         and ``--set int1_cs=1.8e-12
                                                                              --set int1_cr=1.8e-12``
OTA gain of 55 dB in both integrators              85.25 dB                   ``sndr --cycles 262144 --bin 516
                                                                              --ota-gain 55``
int1_leakage of 0.02                               82.03 dB                   ``... --set int1_leakage=0.02``
int1 clipped at ±0.3 V                             44.08 dB                   ``... --set int1_clip=0.3``
int1 and int2 clipped at ±0.64 V (±0.32 V a side)  84.74 dB                   ``... --set int1_clip=0.64
                                                                              --set int2_clip=0.64``
mean of 400 cycles, +0.15 V                        0.25      0.25             ``mean --dc 0.15``
mean of 400 cycles, -0.15 V                        -0.25     -0.25            ``mean --dc -0.15``
mean of 400 cycles, test mode, 1110                0.5       0.5              ``mean --tdata 1110``
mean of 16384 cycles, +0.15 V, 55 dB OTAs          0.249512  0.25·(1 - 1/A)   ``mean --dc 0.15 --ota-gain 55
                                                                              --cycles 16384 --skip 256``
mean of 16384 cycles, 1110, int2_clip of 0.64      0.5       0.5              ``mean --tdata 1110 --cycles 16384
                                                                              --skip 256 --set int2_clip=0.64``
=================================================  ========  ===============  ==================================

The estimates for kT/C add 8kT/(Cs1·OSR), less the DC and signal bins that
the SNDR leaves out, to the ideal loop's own noise. One record scatters by a
few tenths of a dB, which is why the 1.8 pF case reads higher than 2 pF. The
125 °C case over seeds 1 to 8 (``--set seed=N``) read 81.38 to 81.96 dB. The
ideal loop itself moves by more than that from one tone bin to the next
(84.78 to 86.56 dB over the odd bins from 125 to 133 of 65536 cycles,
``sndr --bin N``),
and the 55 dB OTAs sit inside that spread. The gain error at 55 dB is -0.20%
(0.25·(1 - 1/A) would be 0.24956). With int1 clipped at ±0.3 V, under its
0.41 V peak at half scale, the loop falls apart, while at the OTA's swing of
±0.32 V a side neither integrator clips at half scale, and in the test mode
int2's clip does not move the mean of the half-scale bitstream.

Parameters from the block runs
------------------------------

``kaoda.params.extract(folder)`` takes every parameter of the model from
block simulations at one corner and one mismatch sample, the ones that
signoff gives the command that calls it. It writes its decks into
``folder``, each including ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so
int1 is its extracted layout and the other blocks are schematics. It returns
the parameters, ready for ``write_parameters``, and the block figures behind
them. Four ngspice runs make them:

==================  ==================================================  ===========================================
run                 circuit                                             figures
==================  ==================================================  ===========================================
int1 transient      ``kaoda.int1``, as in the trim bench                offset_normal_mv, offset_test_mv,
                                                                        gain_normal_error_pct, gain_test_error_pct,
                                                                        offset_gap_mv, gain_gap_pct
gain                benches/int1_gain.sp with p1 held, int2's servo     ota1_gain_db, ota2_gain_db, int1_clip_v,
                    given a target of its own: operating point,         int2_clip_v, ota2_offset_mv,
                    .noise at both outputs, one unit cap_cmim, and a    int1_cmc_mv, int2_cmc_mv,
                    DC sweep of each output                             unit_capacitor_ff, the noise densities
comparator          benches/comp_offset.sp with 6 halvings              comp_offset_mv
loop                benches/int1_loop.sp with p2 held, int2 broken and  int1_unity_gain_mhz, int2_unity_gain_mhz,
                    probed in the same way, the comparator on u2        int1_phase_margin_deg,
                                                                        int2_phase_margin_deg
==================  ==================================================  ===========================================

The parameters follow from those figures:

===============================  =================================================================
parameter                        taken as
===============================  =================================================================
int1_leakage, int1_dac_gain      ``finite_gain(ota1_gain_db, Cs1, Cr1, Cf1)``
int1_input_gain, int1_test_gain  int1_dac_gain · (1 + gain_normal_error_pct/100), and the same
                                 with gain_test_error_pct
int1_offset, int1_test_offset    offset_normal_mv and offset_test_mv, in volts
int2_leakage, int2_input_gain,   ``finite_gain(ota2_gain_db, Cs2, Cr2, Cf2)``
int2_dac_gain
int1_clip, int2_clip             int1_clip_v and int2_clip_v
int2_offset                      -(Cs2 + Cr2)/Cs2 · ota2_offset_mv, that is -1.5 times it
comp_offset                      -comp_offset_mv
int1_cs, int1_cr, int2_cs,       8, 8, 2 and 1 times unit_capacitor_ff
int2_cr
int1_ota_noise, int2_ota_noise   white density · π/2 · unity-gain frequency
int1_flicker, int2_flicker       the fitted 1/f coefficient
temperature, ktc_noise           SIGNOFF_TEMP, and 1
reference_noise                  0
===============================  =================================================================

Only the int1 transient takes ``kaoda.int1``'s looser long-run tolerances,
which ``make tolerance`` covers. The other decks are short and keep the
configuration's reltol of 1e-4. The reference and the seed keep their
defaults. The reference noise is 0 because the 0.6 V reference is an input
from the bench, and no block of ours makes it.

Gain and clip
~~~~~~~~~~~~~

The gain deck is the int1_gain circuit, so int1 holds with int2 sampling it
and int2 holds too. Each servo's target is swept in turn from -1.4 V to
+1.4 V differential in 20 mV steps while the other stays at zero, and the
incremental gain is the central difference of output over summing-node
voltage, as in int1_gain. The DC gain is the value at zero output. Past the
level where the OTA stops, the servo drives the summing nodes far off (about
1 V) and the output stands still, so only the points around zero over which
the output still rises are used, and an output that stops rising while the
gain is still above 20 dB fails the bench as a garbled sweep. The clip is
the smaller output magnitude, of the two signs, at which the incremental
gain has fallen to unity, interpolated between points. At ff_1v08_125, for
example, int1's gain is 56.9 dB at zero, 50.0 dB at 0.4 V and 34.7 dB at
0.6 V, and the OTA stops at 0.97 V (``signoff sim signoff/kaoda_crossings.toml
sndr --corner ff_1v08_125``, int1 extracted, no mismatch drawn). The bench
prints each integrator's gain at 0.3, 0.4 and 0.6 V differential
(int1_gain_400mv_db and so on), that is at int2's -6 dBFS peak, int1's -6 dBFS
peak and int1's test-mode peak.

The deck checks that the servos hold both outputs within 10 mV of vcm and of
zero. cmc against vbn is printed (int1_cmc_mv, int2_cmc_mv) and not checked,
because an OTA with a wrong bias needs another cmc and the model must still
get its gain.

Offsets and capacitors
~~~~~~~~~~~~~~~~~~~~~~

int2's OTA offset is the differential voltage that its servo holds across
the summing nodes at zero output, sum2p - sum2n. In p2 both Cs2 and Cr2 take
that voltage, so int2 sees -(Cs2 + Cr2)/Cs2 times it at its input. The
comparator's threshold comes from the comp_offset search, cut from 12 to 6
halvings of 80 mV (1.25 mV), because the model needs no more. Its offset
reaches the input through the gain of both integrators and is noise-shaped
by both. y rises when u2 passes the threshold, so comp_offset is minus the
threshold. The unit capacitor is read from the admittance of one cap_cmim of
12.9 um at 1 MHz, which follows the corner's capacitance.

Noise
~~~~~

ngspice has no periodic noise analysis, so every OTA noise figure here is an
estimate from .noise. We run .noise in the gain deck with p1 held, where each
summing node carries only Cf and the OTA's own input. The differential output
density is then the OTA's input-referred density times (1 + Cp/Cf)², with Cp
the OTA's input capacitance, and we take it as the input-referred density.
That overstates int1 by a few percent and int2 more (Cf2 is 1 pF), but
int2's noise is shaped by int1's gain and barely reaches the band.

The noise run covers 10 Hz to 1 MHz. The density from 300 Hz up to 1 MHz,
or to a tenth of the loop's unity-gain frequency where that is lower, is
fitted with relative errors as white + K/f + J/f². K is the flicker
coefficient. J is the shot noise of the input pair's gate current, which
only Cf integrates in the held fixture. In the clocked circuit that current
noise is below 1e-17 V²/Hz at the input, so J is fitted and then left out.
The fit starts at 300 Hz because an OTA of low gain (the cascode_bias fault)
flattens the J term below a few tens of Hz, and it stops below the loop's
bandwidth, which bends the density. The white density is integrated over π/2 times
the loop's unity-gain frequency with p2 held, the noise bandwidth of a
single-pole loop, to give the OTA noise of one sample in the integrating
phase. ngspice's contributions by device (``noise ... 1`` at 1 kHz in a copy of
the gain deck, extracted int1) put 77% of int1's flicker in the input pair,
18 to 19% in the PMOS loads and 4% in the sinks, at tt and at ff_1v32_125
alike.

The sndr bench
~~~~~~~~~~~~~~

``python3 -m kaoda.params sndr`` is the sndr bench of signoff/kaoda.toml and
signoff/kaoda_crossings.toml. At each corner it calls ``extract``, writes a
parameter file for each of seeds 1 to 5 into its folder, runs the model for
262144 cycles with a 0.3 V peak tone at bin 516 (2015.6 Hz) and every noise
source on, and measures each record with ``kaoda.sndr``. It checks that the
model printed the values that it was given, prints every parameter and block
figure as ``name = number``, each seed's SNDR (sndr_seed1_db to
sndr_seed5_db) and sndr_seeds_max_db, then sndr_db, the lowest of the five.
One record scatters by a few tenths of a dB, so no verdict rests on one seed.
Any ngspice error, missing figure or model failure exits 1.

Results at the corners
~~~~~~~~~~~~~~~~~~~~~~

These come from ``signoff sim signoff/kaoda.toml sndr --corner CORNER
--samples 0`` at commit fe55278, with int1 extracted and the other blocks as
schematics, and no mismatch drawn. The SNDR is from the model fed with them.
That run predates int2 at half scale, the compression tables and the clip
where the OTA stops (its clips are the 20 dB points of a ±0.8 V sweep), and
it gives the SNDR of seed 1 alone. CI's figures at commit e63ba62, the lowest
of five seeds, are in the README: 77.15, 77.67 and 76.01 dB at tt,
ss_1v08_m40 and ff_1v32_125.

=========================  ========  ===========  ===========
figure                     tt        ss_1v08_m40  ff_1v32_125
=========================  ========  ===========  ===========
ota1_gain_db               59.92     61.38        58.42
ota2_gain_db               60.57     62.60        58.55
int1_clip_v                0.78      0.758        0.78
int2_clip_v                0.78      0.78         0.78
offset_normal_mv           -0.073    -0.058       -0.070
offset_test_mv             -0.203    -0.169       -0.236
gain_normal_error_pct      -0.056    -0.051       -0.061
gain_test_error_pct        -0.028    -0.026       -0.032
comp_offset_mv             -0.625    -0.625       -0.625
unit_capacitor_ff          251.7     276.6        226.8
int1_unity_gain_mhz        16.97     44.07        17.60
int1_phase_margin_deg      91.7      74.7         84.2
int1_white_nv              10.57     9.17         12.25
int1_flicker_v2            1.88e-11  1.41e-11     2.55e-11
int1_ota_noise_v2          2.98e-9   5.82e-9      4.15e-9
int2_unity_gain_mhz        15.50     35.70        16.16
int2_white_nv              25.30     21.07        30.72
int2_flicker_v2            5.52e-11  3.87e-11     8.11e-11
int2_ota_noise_v2          1.56e-8   2.49e-8      2.40e-8
cpu_s                      38.6      34.3         35.7
sndr_db (seed 1)           77.31     77.81        76.15
seeds 1 to 5               77.31 to  77.64 to     76.02 to
                           77.81     78.21        76.57
=========================  ========  ===========  ===========

cpu_s is the ngspice time of ``extract`` alone, on one core with other runs
sharing the machine. The model's five records add about 4 s.

The sndr row holds at every corner, but at ff_1v32_125 only by 0.02 to
0.57 dB over the five seeds. A change in the last digits of a parameter
moves the figure by a few tenths of a dB as well, because it changes the
noise record (77.53 dB at tt in an earlier run whose flicker fit differed by
0.1%). The 80 dB stretch is missed at every corner. Flicker noise of int1's
OTA sets the floor. It enters int1 through Cs1 + Cr1, so it counts twice at
the input, like the offset. With int1_flicker set to zero in the same
parameter files the model reads 80.53, 80.61 and 79.60 dB (seed 1, through
``kaoda.model.sine_sndr`` with 262144 cycles at bin 516), against 0.7 to
1.4 dB for the OTA's white noise and 0.4 to 1.1 dB for kT/C. More gate area
in the input pair and the PMOS loads, or chopping, would be the way up.

The cascode_bias fault (tests/faults/cascode_bias.patch) draws the NMOS
cascode bias diode xm16 of kaoda_ota 35 um wide in place of 3.5 um, so vbnc
sits low and the sinks leave saturation. int1 keeps its extracted OTA, so the
fault reaches int2 alone. In a patched copy of the project at commit fe55278,
``signoff sim signoff/kaoda.toml sndr --corner CORNER --samples 0`` read:

=================  ========  ===========  ===========
figure             tt        ss_1v08_m40  ff_1v32_125
=================  ========  ===========  ===========
ota2_gain_db       25.40     22.52        31.35
int2_clip_v        0.78      0.570        0.78
int2_cmc_mv        87.5      95.8         57.5
sndr_db (seed 1)   73.02     71.54        74.51
seeds 1 to 5       72.78 to  71.45 to     74.51 to
                   73.45     71.70        75.18
=================  ========  ===========  ===========

So the sndr row fails at every corner and with every seed. The faults check
of ``signoff run`` was not run on it, because it first runs every row of the
configuration on the clean copy, mean400 included.

Tests
-----

``tests/test_model.py`` builds the model once per session with ``make
model`` and runs it. ``python3 -m pytest -q tests/test_model.py`` passed all
37 tests in 9.2 s including the build, on two cores. They check that:

* the ideal model and ``python_bits`` give the same 65536 bits for the sine,
  and the SNDR is within 1 dB of 85 dB;
* leakage, offsets, coefficients, clips, comparator offset and reference
  also agree bit for bit, and do change the bits;
* the model prints the same ideal parameters as the wrapper holds;
* the mean of 400 cycles is 0.25 for +0.15 V, -0.25 for -0.15 V and
  exactly 0.5 for the 1110 test bitstream, with -0.15 V at the unused input;
* each mode sees only its own offset and input coefficient (mean over 16384
  cycles within two counts of the expected value);
* kT/C at 125 °C lowers the SNDR by 2 to 5 dB and lands within 1 dB of the
  estimate, and kT/C (125 °C and -40 °C), OTA and reference noise, each
  large enough to dominate, land within 0.6 dB of 8kT/(Cs1·OSR),
  4P/OSR and P/OSR over 262144 cycles;
* the flicker term puts the same power in every octave from 256 Hz to
  256 kHz, within 0.5 dB of the density on average and with a slope under
  0.15 dB an octave;
* a seed repeats its run and another seed changes it;
* leakage of 0.01 lowers the mean of +0.15 V to 0.25/(1.02), leakage lowers
  the SNDR, and ``finite_gain`` gives 0.5/A at 55 dB;
* a clip holds int1 at its limit and lowers the SNDR, and a clip above the
  peak changes nothing;
* a missing binary, a missing or garbled parameter file, an unknown name and
  a short or garbled bitstream all fail.

``tests/test_params.py`` checks the extraction's post-processing on
synthetic data, with no ngspice: the DC gain and clip of an amplifier of
known gain and swing, on either side and in either sign; the white and
flicker parts of a known density, with and without the 1/f² drift; the
unity-gain frequency and margin of one- and two-pole loops; Tian's formula on
an ideal amplifier; the parameters that follow from a set of figures,
including the signs of both offsets and the corner's capacitors; and that a
short, garbled or missing input fails. ``python3 -m pytest -q
tests/test_params.py`` passed all 29 tests in 0.2 s.

The trim bench
--------------

``python3 -m kaoda.trim`` is the trim bench of signoff/kaoda.toml, run for 20
mismatch samples at each corner. For its sample it calls ``extract`` (with
the comparator search at 10 halvings of 80 mV, 78 uV, because the
comp_offset row reads it too), gives the model the sample's seed for its noise, and runs
``tb/kaoda_trim_tb.sv`` (``make trim``), which holds kaoda_digital and the
model in one Verilator binary. The testbench releases reset, raises ready,
waits for cal_done, then converts 0, +0.3 and -0.3 V in normal mode and
averages 128 corrected outputs of each after 8 that it lets go by. Last it
counts the ones of y over 65536 cycles at zero input, which is the offset
before trim. The bench prints:

=====================  ===========================================================
figure                 meaning
=====================  ===========================================================
offset_residual_mv     magnitude of the corrected output at zero input, in mV at the
                       input (dout reads x / 0.6 V of ±2^21)
gain_residual_pct      magnitude of the corrected slope between ±0.3 V against 1
offset_after_mv,       the same, signed
gain_after_pct
offset_before_mv       the bitstream's mean at zero input times 600 mV, signed
offset_gap_mv,         int1's test-mode offset less its normal-mode one, and the
gain_gap_pct           same for the input coefficient (rows int1_offset_gap and
                       int1_gain_gap)
comp_offset_mv         the comparator's own offset (row comp_offset)
=====================  ===========================================================

The words measure the test mode and correct the normal mode, so what is left
after trim is the gap between the modes, the counting error of 1/8192 and
noise. ``tests/test_trim.py`` runs the testbench with a normal-mode offset
0.1 mV and an input coefficient 0.1% away from the test mode's and requires
0.1 mV and 0.1% back, within 0.03 mV and 0.02%.

Agreement with the transistors
------------------------------

mean400 calls ``extract`` at its corner once the transistors have run, and
runs the model for the same cycles and stimulus (the 1110 tdata pattern, or
±0.15 V), with every noise source on and seed 1. model_gap_pct is the
distance between the two means over the same 400 counted cycles, in % of
full scale, so one bit is 0.5%. Its first full run failed after the
transistors had finished, because ``extract`` was handed a folder that did
not exist yet. The bench now makes the folder first.

Limits of the model
-------------------

The OTA noise powers come from .noise and are estimates. The sndr bench runs
with no mismatch drawn, because the sndr row has no samples. The comparator
has no noise or hysteresis, and the model knows nothing of settling, slew or
charge injection that depends on the signal.
