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
Cf                       32 units    2 units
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
not a figure.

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
int2_loop       phase_margin_deg         84.8   75.2         78.8
int2_loop       cm_phase_margin_deg      75.3   77.9         75.8
int2_loop       unity_gain_mhz           15.6   36.1         16.3
int2_loop       cm_unity_gain_mhz        8.6    7.9          7.4
int2_loop       hold_phase_margin_deg    58.7   59.3         55.7
int2_loop       hold_cm_phase_margin_deg 79.8   78.8         81.0
int2_loop       hold_unity_gain_mhz      40.4   40.4         40.4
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
int2_loop       phase_margin_deg         90.2        81.3        80.4        83.7         85.6
int2_loop       cm_phase_margin_deg      76.3        76.2        74.9        75.3         75.4
int2_loop       hold_phase_margin_deg    59.5        56.0        56.8        57.3         59.8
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
(51.4 degrees, against 56.1 with the previous OTA). int2's lowest rose from
51.6 to 55.7 degrees at ff_1v32_125, because its wider input pair loads the
small Cf2. No locked row reads them.

CPU time at tt, as user time of one signoff sim run of each bench: int1_gain
3.0 s, int1_loop 7.7 s, int2_loop 7.3 s and int1_cm_settle 88 s.

The high unity-gain frequencies at ss_1v08_m40 are real. The mid-rail gates
between the bottom plates and vcm are slow there, so above about 1 MHz the
sampling capacitors no longer load the summing node and the feedback factor
rises. The loop gain flattens over a decade or so before it crosses.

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
