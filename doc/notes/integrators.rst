Integrator and OTA design notes
===============================

OTA
---

kaoda_ota is a fully differential folded cascode with a PMOS input pair and
NMOS folding sinks. All of its currents are copies of ibias, which flows down
a stack of two diodes: xm22 at the cascode density on top of xm12, six fingers
of the sink device. The gate of xm12 (vbn) is therefore the sink gate bias at
the sink current density. The SC CMFB uses vbn as its reference and drives
the whole of both sinks through cmc.

Three sink fingers (xm13) feed the vbp diode xm14 through the cascode xm21,
whose gate is the top of the ibias stack. This holds xm13 at the vds of xm12,
so the vbp current is three sink fingers' worth at every corner, and the 27
sink fingers carry exactly half the tail (13 vbp units) plus a load (5 units)
with cmc at vbn. The stack needs nothing from the rest of the OTA, so none of
the OTA's bias loops has a state without current. A cascode gate taken from
vbnc would have one, because vbnc itself comes from vbp.

The lv models in this kit lose current on single fingers much wider than about
10 um (a 150 um PMOS finger carries about a tenth of 15 fingers of 10 um at
the same bias), so every wide device is split into fingers of 5 um.

Cascode biases
~~~~~~~~~~~~~~

Both cascode gates come from replicas. For the NMOS side, xm15 feeds 5 uA
into the diode xm16, which sits on a replica sink xm19 (four sink fingers on
vbn). Saturated, the replica would carry 6.7 uA, so with 3/4 of that it
settles at the triode edge of the sinks, at whatever Vdsat the corner gives
them. xm16 is a cascode finger at about six times the cascode density and adds
the margin above that edge. The PMOS side is the same turned over: xm17 pulls
5 uA through the narrow diode xm18 and the replica load xm20 (three load
fingers on vbp).

The headroom then follows the devices instead of the diodes' own overdrive.
The int1_gain bench prints it at the operating point. These are its runs at
commit d2e650b (schematic), and the same bench on the OTA of commit f8420e1
for the previous design:

================  ======================  ======================  ======================
corner            folding node over the   load drain over the     previous OTA, folding
                  sinks' Vdsat (mV)       loads' Vdsat (mV)       node over Vdsat (mV)
================  ======================  ======================  ======================
tt                36                      32                      88
ss_1v08_m40       32                      22                      63
ff_1v32_125       47                      40                      137
ss_1v08_125       32                      16                      99
ff_1v08_125       39                      25                      122
ff_1v32_m40       40                      50                      87
tt_passives_bcs   38                      34                      95
tt_passives_wcs   34                      31                      82
================  ======================  ======================  ======================

As an example, take ff_1v32_125 with one output at -0.30 V (0.36 V). The
previous OTA's folding node sat at 0.325 V, and its NMOS cascode was left with
68 mV and a gm/gds of 1.4. Now the folding node sits at 0.239 V at zero output,
and the cascode keeps 133 mV and a gm/gds of 9 (operating points of the
int1_gain deck with the output held at ±0.60 V differential, commit d2e650b
and the OTA of commit f8420e1).

Gain
~~~~

The NMOS side sets the gain. In this kit an NMOS cascode at L = 2 um has a
gm/gds near 30, and a sink a few tens of mV above its knee has an Early
voltage of only 2.5 to 3 V, even at 4.5 um. Three changes brought the gain at
ff_1v32_125 to 58.4 dB from 55.9 dB: the replica biases, an input pair twice
as wide (gm/Id from 20 to 23.5 at tt) and sinks of 4.5 um instead of 3 um.
The PMOS side is more than ten times stiffer and costs about 0.5 dB.

Longer cascodes give more gain, but their gate capacitance sits on the folding
node, and the int1 loop with p1 held crosses unity at 60 to 77 MHz. These
trials on copies of commit d2e650b show the trade (schematic, int1_gain and
int1_loop):

====================  ==================  ===================  =====================
OTA                   dc_gain_db at       hold_phase_margin    hold_phase_margin
                      ff_1v32_125         at ss_1v08_m40       at ff_1v32_125
====================  ==================  ===================  =====================
as committed          58.4                51.4                 56.2
3 um cascodes         59.3                32.3                 34.7
3 um sinks            57.1                52.1                 57.2
16-finger input pair  56.8                52.1                 58.2
====================  ==================  ===================  =====================

Operating point at tt with 10 uA into ibias (int1_gain, tt, commit d2e650b,
device currents read from the operating point):

================  ===========  ==========================================
branch            current      notes
================  ===========  ==========================================
tail (xm3)        65.5 uA      13 times the vbp diode
input pair        32.8 uA      gm/Id 23.5, 160 um / 0.5 um each
sinks (xm4, xm5)  44.7 uA      27 fingers of 5 um / 4.5 um each
output branch     12.0 uA      cascodes in weak inversion
bias branches     25.8 uA      ibias stack, vbp mirror and two replicas
total             115 uA       int2's OTA takes about 46 uA from 4 uA
================  ===========  ==========================================

The bias block and both integrators draw 174.5 uA at tt in the int1_gain
operating point, against 171.6 uA with the previous OTA in the same bench.

Every other device of OTA1 has vds at least 22 mV above the PSP Vdsat at
the three sign-off corners and 16 mV at ss_1v08_125 (int1_gain, commit
d2e650b). The diodes, the replicas xm19 and xm20, which sit at the triode edge
by design, and xm13, whose vds is held at the vgs of xm12, are left out of
that count.

Integrators
-----------

Both integrators are delaying, integrate in p2 and use bottom-plate sampling.
The p-path capacitors (Cs and Cr fed from inp and the references) have their
top plates on the OTA's inverting input, which is sumn, and Cf joins sumn to
outp. So sump is the OTA's inp node and sumn its inn node. Every capacitor is
a separate unit (cap_cmim, 12.9 um square) with its top plate on the OTA side.

=======================  ==========  ==========
capacitor (a side)       int1        int2
=======================  ==========  ==========
Cs                       8 units     2 units
Cr                       8 units     1 unit
Cf                       32 units    4 units
CMFB sense (Cc)          2 units     1 unit
CMFB switched            1 unit      1 unit
=======================  ==========  ==========

The CMFB switched capacitors are charged to vcm - vbn in p1 (p1t) and placed
across the sense capacitors in p2 (p2t). In int1 the output common-mode error
therefore shrinks to two thirds every cycle.

The transmission gates are the critical switches at ss, 1.08 V, -40 C. A gate
of 1 um NMOS and 2 um PMOS has about 100 kOhm at mid-rail there, against
2.5 kOhm near refn. We use 8 um and 16 um in int1 (about 12 kOhm) and 2 um
and 4 um in int2. The top-plate switches are NMOS alone at vcmi.

A scratch transient at tt (int1 with int2 as its load, phases and decode built
by hand) gave these steps of u1 per cycle:

==========================  ===========  ===========
case                        ideal        measured
==========================  ===========  ===========
vin = +0.2 V, y = +1        -0.100 V     -0.0998 V
vin = +0.2 V, y = -1        +0.200 V     +0.1996 V
test, tdata = 1, y = +1     0            below 1 uV
test, tdata = 0, y = +1     -0.300 V     -0.2994 V
test, tdata = 1, y = -1     +0.300 V     +0.2994 V
==========================  ===========  ===========

Those steps were taken with the previous OTA. With the present one, a copy of
the int1_cm_settle bench that also printed u1 at the end of every p2
(ss_1v08_m40, commit d2e650b) gave steps of ±149.8 mV against the ideal
±150 mV (input at vcm, y alternating in pairs).

int2 at half scale
~~~~~~~~~~~~~~~~~~

int2 keeps its state at half scale, as int1 does. In reference units the
loop is u2[n+1] = u2[n] + (u1[n] - y[n])/2, and int1 holds u1 as 0.3 V
differential a unit, half of the reference. With Cs2 = 2 units, Cr2 = 1 unit
and Cf2 = 4 units, int2 adds Cs2/Cf2 = 1/2 of int1's output and 1/4 of the
reference each cycle, so it holds u2 at half scale too. As an example, with int1's output at +0.1 V
differential and y = +1, int2's output steps by 0.1/2 - 0.6/4 = -0.10 V
differential, where the full-scale int2 stepped by -0.20 V.

The comparator only looks at the sign of u2, so the bitstream and the noise
transfer function are those of the full-scale loop. What moves is the
voltage:

==========================  =================  =================
u2 a side                   Cf2 = 2 units      Cf2 = 4 units
==========================  =================  =================
-6 dBFS tone                ±0.31 V            ±0.155 V
half-scale test bitstream   ±0.44 V            ±0.22 V
==========================  =================  =================

int2's OTA is the same cell as int1's, designed for ±0.32 V a side at
1.08 V, so u2 now stays well inside its range at every corner. The price is that the
comparator's offset counts twice as much against u2. An offset V still moves
u2's mean by V/2 a side, but that is now twice as large a part of u2's range.
With the worst 3 sigma of 16.8 mV (below) it is 8.4 mV a side next to a
-6 dBFS peak of 155 mV.

The two added Cf2 units a side also raise the estimated wire loads, from
20 fF to 30 fF on each output (5 fF a bottom plate, as on csbp) and from
5 fF to 10 fF on each summing node. The CMFB sense capacitors stay at one
unit a side. The common-mode loop senses the outputs through them, its
settling each cycle is set by their ratio to the switched capacitors, and
Cf2 only adds load to it.

Benches
-------

int1_gain holds p1 in normal mode with y = 1, so int1 holds and int2 samples
it. The floating summing nodes and cmc of both integrators get their DC level
from servos, each an error voltage filtered by 1 Mohm and 1 F (1e6 s) that
drives a 10 uA/V current into the node. The int1 servo aims the differential
output at a target, which the bench sweeps from -0.64 V to +0.64 V in 20 mV
steps. The gain is the central difference of output over summing-node voltage.

===========  ===========================================================
figure       where
===========  ===========================================================
dc_gain_db   zero output
gain_020_db  ±0.40 V differential (0.20 V a side, the -6 dBFS peak), the
             worse of the two signs
gain_030_db  ±0.60 V differential (0.30 V a side, the test-mode peak), the
             worse of the two signs
===========  ===========================================================

int1_loop and int2_loop break the loop between otap/otan and outp/outn with
Tian's probe on both sides, driven in antiphase for the differential loop and
in phase for the common-mode loop. Each loop takes two AC runs, and the loop
gain is -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), where v is the voltage on the
outp side and i the current through the probe from outp towards otap. Each
bench runs twice. First p2 is held (phase_margin_deg, cm_phase_margin_deg,
unity_gain_mhz, cm_unity_gain_mhz). Then the bench sets its hold parameter,
resets the circuit and holds p1 in normal mode with y = 1
(hold_phase_margin_deg, hold_cm_phase_margin_deg, hold_unity_gain_mhz). With
p1 held, int1 drives int2's sampling capacitors with a feedback factor close
to one, so its loop crosses unity at 60 to 77 MHz, against 20 to 64 MHz in p2.
In int2_loop the comparator clock follows p1, so the comparator decides in p1
and resets in p2. We checked on int1 that the loop gain at 100 Hz is near the
OTA gain times the feedback factor (53 dB against 57.5 dB with a factor of
0.65, with the previous OTA).

Every bench withholds its figures unless these hold in every held phase:

- The output common mode is within 10 mV of vcm and the differential output
  within 10 mV of zero.
- cmc of each integrator is within 10 mV of its vbn and, with p1 held, of the
  set point that its CMFB capacitors show.
- Every OTA device but the diodes (xm12, xm14, xm16, xm18, xm22), the
  replicas (xm19, xm20) and xm13 has vds above the PSP Vdsat.
- The loop benches find a unity-gain crossing of both loops.

The servos fix cmc, the output common mode and the differential output, so
the first check only fails when a servo is too weak. At 125 C about 1 nA
leaks from cmc, which the earlier 100 nA/V servo turned into about 10 mV of
output common-mode error at ff_1v32_125 with this OTA. The servos now drive
10 uA/V for that reason. The cmc
check is the one that sees the CMFB. The SC CMFB settles where cmc sits at
vbn while the output sits at vcm, so a servo that needs another cmc means the
clocked circuit's output common mode would be off by about the same amount.
The set point from the CMFB capacitors is the mean over both sides of the
output common mode less (cmb - cmt), which equals vbn when the reference is
wired right. A trial copy of kaoda_int1 with the CMFB reference on vcmi in
place of vbn read -20.1 mV there at tt, and int1_gain and int1_loop withheld
their figures. The diodes are left out of the device check because PSP reports
a weak-inversion Vdsat above their own vgs at 4 uA and 125 C, while vds = vgs
keeps them saturated. xm13 has the vds of the diode xm12 on purpose, and the
replicas sit at the triode edge on purpose.

int1_cm_settle runs int1 and int2 clocked, each on its own SC CMFB and with no
servo. The supply, the reference and vcm ramp up together over 2 us from zero
(tran uic), kaoda_bias supplies the OTA currents and vcmi, and kaoda_clkgen
makes every switch control from p1 and p2, which come from vddd sources with
2 ns edges and 10 ns gaps through 50 ohm. The input sits at vcm through
1 kOhm, test is low and y repeats 1, 0, 0, 1, moving 3 ns after p2 falls, so
u1 swings ±150 mV and neither integrator drifts far. After 20 cycles the bench
reads the output common-mode error of int1 470 ns into the cycle (late in p1)
and 960 ns into it (late in p2), in the last two cycles. cm_error_mv is the
larger of the two in the last cycle. The bench withholds it when the transient
stops early, when a measurement fails, when either phase moved by more than
1 mV over the last cycle, or when the error is above 10 mV. No locked row
reads cm_error_mv, so the check is the bench's own.

Results
-------

These figures come from the schematic, with the OTA currents and vcmi taken
from kaoda_bias in every bench. The three sign-off corners were run by
``signoff sim signoff/kaoda.toml int1_gain int1_loop int2_loop int1_cm_settle``
and the crossings by ``signoff sim benches/crossings.toml int1_gain int1_loop
int2_loop``, both at commit d2e650b. cmc - vbn is printed by int1_gain and is
not a figure. int2_loop's rows from those runs belong to the full-scale int2
and have been replaced by the runs in "int2 at half scale" below.

=============== ======================== ====== ============ ============
bench           figure                   tt     ss_1v08_m40  ff_1v32_125
=============== ======================== ====== ============ ============
int1_gain       dc_gain_db               59.9   61.4         58.4
int1_gain       gain_020_db              59.5   60.9         57.9
int1_gain       gain_030_db              57.7   59.4         52.2
int1_gain       cmc - vbn in int1 (mV)   2.3    2.9          0.5
int1_loop       phase_margin_deg         96.1   76.8         87.8
int1_loop       cm_phase_margin_deg      86.9   94.2         86.5
int1_loop       unity_gain_mhz           20.0   63.7         20.8
int1_loop       cm_unity_gain_mhz        5.0    4.9          4.4
int1_loop       hold_phase_margin_deg    63.5   51.4         56.2
int1_loop       hold_cm_phase_margin_deg 81.8   82.6         81.3
int1_loop       hold_unity_gain_mhz      62.0   76.7         60.0
int1_cm_settle  cm_error_mv              3.5    3.9          4.2
=============== ======================== ====== ============ ============

At the crossings:

=============== ======================== =========== =========== =========== ============ ============
bench           figure                   ss_1v08_125 ff_1v08_125 ff_1v32_m40 tt_passives  tt_passives
                                                                             _bcs         _wcs
=============== ======================== =========== =========== =========== ============ ============
int1_gain       dc_gain_db               56.4        56.9        62.4        59.8         60.0
int1_gain       gain_020_db              53.0        50.0        62.0        59.3         59.6
int1_gain       gain_030_db              37.9        34.7        61.4        56.8         58.3
int1_gain       cmc - vbn in int1 (mV)   0.4         -0.4        3.4         2.3          2.4
int1_loop       phase_margin_deg         105.2       93.9        90.4        95.6         96.4
int1_loop       cm_phase_margin_deg      88.7        87.4        85.9        86.9         87.0
int1_loop       hold_phase_margin_deg    64.5        57.7        59.1        60.3         66.3
=============== ======================== =========== =========== =========== ============ ============

Every locked row holds at the three corners: ota1_dc_gain by 3.4 dB at
ff_1v32_125, ota1_phase_margin by 16.8 degrees at ss_1v08_m40, and both
common-mode rows by 30 degrees or more. Before this change the DC gain read
57.4, 58.9 and 55.9 dB and int1's phase margin 97.7, 89.6 and 90.8 degrees
(signoff run at commit bc60411), and the gain at 0.30 V a side 48.9, 53.5 and
39.8 dB (gain_peak_db in the earlier version of this table).

The gain at 0.30 V a side is 52 dB or more at the sign-off corners, but not
at 1.08 V and 125 C, where it reads 37.9 dB (ss) and 34.7 dB (ff). There a
side has 0.24 V for each stack at the test-mode peak, and at 125 C the sinks
and the NMOS cascodes alone need about 0.19 V and 0.16 V before PSP calls
them saturated, so no bias point keeps both stacks saturated. The gain at
0.20 V a side is 50.0 dB at ff_1v08_125. The DC gain stays at 56.4 dB or more
at every crossing, so ota1_dc_gain would hold there too.

The hold-phase margins are lower than the p2 ones because int1's loop crosses
unity at 60 to 77 MHz with p1 held. The lowest is int1 at ss_1v08_m40
(51.4 degrees, against 56.1 with the previous OTA). No locked row reads
them.

CPU time at tt, as user time of one signoff sim run of each bench: int1_gain
3.0 s, int1_loop 7.7 s, int2_loop 7.3 s and int1_cm_settle 88 s.

The high unity-gain frequencies at ss_1v08_m40 are real. The mid-rail gates
between the bottom plates and vcm are slow there, so above about 1 MHz the
sampling capacitors no longer load the summing node and the feedback factor
rises. The loop gain flattens over a decade or so before it crosses.

int2 at half scale
~~~~~~~~~~~~~~~~~~

These runs compare the cell of commit 81296cf (Cf2 = 4 units) with that of
commit 3ef8c13 (Cf2 = 2 units). The sign-off corners come from ``signoff sim
signoff/kaoda.toml int2_loop --corner tt,ss_1v08_m40,ff_1v32_125 -j 2``,
which simulates int1's extraction and the schematic of every other block, and
the crossings from ``signoff sim benches/crossings.toml int2_loop -j 2``, all
schematic. Each cell gives the figure with Cf2 = 2 units, then with 4 units.

=============== ============== ============== ============== ============== ==============
corner          phase_margin   cm_phase       unity_gain     hold_phase     hold_unity
                _deg           _margin_deg    _mhz           _margin_deg    _gain_mhz
=============== ============== ============== ============== ============== ==============
tt              84.8 / 81.9    75.4 / 78.5    15.5 / 19.8    60.2 / 55.8    38.2 / 43.4
ss_1v08_m40     75.5 / 68.7    77.9 / 82.1    35.7 / 41.0    60.6 / 56.6    38.4 / 43.4
ff_1v32_125     78.9 / 75.0    75.9 / 78.9    16.2 / 20.6    57.5 / 52.5    38.0 / 43.5
ss_1v08_125     90.2 / 87.8    76.4 / 79.7    10.0 / 12.9    60.8 / 56.8    26.1 / 29.3
ff_1v08_125     81.3 / 77.7    76.3 / 79.3    15.1 / 19.3    57.8 / 52.8    35.5 / 40.5
ff_1v32_m40     80.5 / 76.8    75.0 / 77.9    23.6 / 30.2    58.6 / 53.6    53.6 / 61.8
tt_passives_bcs 83.8 / 80.4    75.4 / 78.5    18.4 / 23.6    59.0 / 54.2    42.7 / 48.9
tt_passives_wcs 85.7 / 83.1    75.5 / 78.6    13.3 / 16.9    61.2 / 57.1    34.5 / 38.9
=============== ============== ============== ============== ============== ==============

The feedback factor in p2 rises from about 2/5 to 4/7, so the loop crosses
unity 15 to 29% higher and loses 2.4 to 6.8 degrees. The lowest phase margin
is 68.7 degrees at ss_1v08_m40, 8.7 degrees above the ota2_phase_margin row,
and the common-mode margin rose to 77.9 degrees or more against the 45
degrees of int2_cm_phase_margin, because the heavier output load slows the
common-mode loop (cm_unity_gain_mhz 5.0 to 9.8, from 5.8 to 11.4). No
compensation was changed. With p1 held, int2's OTA sees Cf2 against its own
input capacitance alone, so doubling Cf2 raises that loop's crossing to 29
to 62 MHz and takes its margin down to 52.5 degrees at ff_1v32_125. No
locked row reads the hold-phase margins, and in p1 int2 only holds its
output for the comparator.

The benches that carry int2 as a load still hold, and none of them names
Cf2 or u2's swing. ``signoff sim signoff/kaoda.toml int1_gain int1_loop
int1_cm_settle`` at the three corners gave the same int1_gain and int1_loop
figures at commits 3ef8c13 and 81296cf within 0.001 dB and 0.001 degrees,
and cm_error_mv of 4.84, 5.29 and 5.25 mV at tt, ss_1v08_m40 and
ff_1v32_125, within 7 uV of the earlier cell. int1 drives Cs2, which did not
change.

int2's incremental gain against its output comes from a scratch copy of the
int1_gain fixture with a second target on int2's servo (as kaoda/params.py
builds it), swept from -0.64 to +0.64 V differential in 20 mV steps with p1
held. The gain is the central difference at each level, the worse of the two
signs, in dB (schematic, commit 81296cf). The output common mode stayed within
41 uV of vcm over the sweep at both hot 1.08 V crossings.

=============== ======== ============== ============== ==============
corner          zero     0.15 V a side  0.22 V a side  0.30 V a side
=============== ======== ============== ============== ==============
tt              60.6     60.3           60.1           59.6
ss_1v08_m40     62.6     62.3           62.1           61.8
ff_1v32_125     58.6     58.3           58.0           57.2
ss_1v08_125     55.9     55.7           54.2           44.4
ff_1v08_125     56.9     56.5           54.1           42.4
ff_1v32_m40     64.1     63.9           63.6           63.2
tt_passives_bcs 60.5     60.3           60.0           59.5
tt_passives_wcs 60.6     60.3           60.1           59.7
=============== ======== ============== ============== ==============

At the -6 dBFS peak int2 now has 56.5 dB at ff_1v08_125 and 55.7 dB at
ss_1v08_125, against the 42.4 and 44.4 dB that the full-scale int2 had at
its own peak of 0.30 V a side. The test-mode peak of 0.22 V a side keeps
54 dB or more at every corner.

The comparator did not change. Its offset comes from benches/comp_offset.sp
with 20 mismatch samples, run through a scratch configuration (not kept)
that holds the comp_offset row (3 sigma about the mean within ±20 mV) at the
three corners.
The trim bench, which prints the same search as comp_offset_mv at 10
halvings, gave -14.26 to 14.80 mV at tt (``signoff sim signoff/kaoda.toml
trim --corner tt --samples 20 -j 2``, commit 81296cf). In mV, schematic:

=============  =====  =====  ==============  ==============
corner         mean   sigma  mean - 3 sigma  mean + 3 sigma
=============  =====  =====  ==============  ==============
tt             0.27   4.84   -14.24          14.78
ss_1v08_m40    0.45   4.57   -13.25          14.15
ff_1v32_125    -0.60  5.40   -16.80          15.60
=============  =====  =====  ==============  ==============

These are the figures of doc/notes/comp_clkgen.rst. Against u2 at half scale
the worst 3 sigma (16.8 mV differential) is 5.6% of u2's full scale, where it
was 2.8%, and it moves u2 by 8.4 mV a side next to 0.155 V at -6 dBFS.

benches/comp.sp at the three corners (``signoff sim signoff/kaoda.toml comp``,
commit 81296cf) gave resolve_ns 0.96 at tt, 1.81 at ss_1v08_m40 and 0.60 at
ff_1v32_125 for ±1 mV differential. Because u2 is halved, 1 mV at the
comparator is now the loop state that 2 mV was, so we also ran the bench at
ss_1v08_m40 with ``--at small=0.25m,0.1m`` (0.5 mV and 0.2 mV differential).
Those resolved in 1.91 and 2.06 ns, far inside the evaluation. The bench's
±0.35 V presets were kept. They are larger than u2 can now reach in normal
operation, which makes them the harder case for the latch's memory, and u2
can still reach the OTA's limit in an overload.

The whole modulator still converts. ``signoff sim signoff/kaoda.toml mean400
--corner tt --at stimulus=plus -j 1`` (commit 81296cf, drawn int1, other
blocks schematic) read a mean of 0.25 and error_pct 0 for +0.15 V, with 396
decisions checked, no wrong decision, no stall and no rejected segment, at
249.7 time points and 1.14 s of CPU a cycle. With the full-scale int2 the
same run read 0.25 with 397 decisions checked (the table in
doc/notes/modulator.rst). The decision check skips decisions whose u2 is
within 5 mV of zero, and with u2 halved more decisions fall inside that band,
which is the likely reason for one fewer. model_mean read 0.245 and
model_gap_pct 0.5, but the model still used the capacitor table of the
full-scale int2 (kaoda/model.py CAPACITORS) in that run, so its side of the
comparison does not yet describe this cell.

Design failures
---------------

The first OTA drew 52 uA instead of 130 uA and the wide PMOS tail carried
1.5 uA. The kit's lv models lose current on fingers wider than about 10 um.
Every wide device now has fingers of 5 um.

The first operating-point runs put cmc at -58 V with all outputs at vss. The
servo settled on a solution with every device off and gate leakage carrying the
current. A nodeset near the intended point fixed it.

The first sizing gave 51 dB of OTA gain. The NMOS cascode (L = 1 um) and the
sink (L = 2 um, 20 mV over its knee) had gm/gds near 26 and an Early voltage of
1.8 V. Longer cascodes and sinks, a wider input pair and a 12 uA output branch
brought it to 57.5 dB.

With 3 um and 6 um gates, the int1 loop at ss_1v08_m40 crossed unity at 80 MHz
with 62 degrees of margin, because the bottom-plate gates had about 33 kOhm
at mid-rail. The 8 um and 16 um gates raised the margin to 81 degrees.

The previous OTA took its cascode gates from two narrow diodes, whose
overdrive grows faster than the devices' Vdsat at ff and 125 C. Its folding
node sat 137 mV above the sinks' Vdsat at ff_1v32_125 (0.325 V), so at the
test-mode peak the NMOS cascode left saturation, and the gain fell to
51.8 dB at 0.20 V and 39.4 dB at 0.30 V a side (int1_gain at commit d2e650b
on the OTA of commit f8420e1). The replica biases now keep 31 to 47 mV over
Vdsat at every corner.

The previous OTA also took the vbp current from an uncascoded mirror at about
0.9 V, and the sinks only balanced through that mirror's output conductance.
cmc sat 7.9 mV under vbn at ff_1v32_125, 10.2 mV under at ss_1v08_125 and
11.9 mV under at ff_1v08_125 (int1_gain at commit d2e650b on the OTA of
commit f8420e1), which fails the new cmc check at both crossings. The mirror
is now cascoded from the ibias stack and the finger counts balance exactly,
and cmc now stays within -0.7 to 3.4 mV of vbn in both integrators at the
eight corners.

The first cascode for that mirror had its gate on vbnc. Since vbnc comes from
vbp, the mirror and the NMOS cascode bias could both sit at zero current, and
only leakage would start them. The gate moved to the top of the ibias stack
(xm22), which depends on ibias alone.

3 um NMOS cascodes gave 59.3 dB at ff_1v32_125 but took int1's hold-phase
margin to 32 degrees at ss_1v08_m40 (trial on a copy of commit d2e650b), so
the cascodes stay at 2 um.

With the model following
------------------------

The model now carries int2 at half scale (Cf2 = 1 pF in kaoda/model.py, ideal
coefficients of 1/2 and 1/4), and CI's run at commit e63ba62 ran every
whole-modulator row, the sndr and trim rows and the faults against this cell
(README, Results). The cascode_bias fault, which reaches int2's OTA alone, still
fails the sndr row at all three corners: a copy of the project at commit
0fa989c with the patch applied read 74.46 to 75.68 dB (``signoff sim
signoff/kaoda.toml sndr`` at the three corners, lowest of five seeds), where
the full-scale int2 read 71.5 to 74.5 dB. int2_loop and the gain sweep were
not run with mismatch for this change.
