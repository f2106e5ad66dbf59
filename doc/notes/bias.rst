kaoda_bias design notes
=======================

Design
------

The bias is a beta multiplier in weak inversion. Two 1 uA-a-unit PMOS mirror
branches (xmpa, xmpb) carry 2 uA each into an NMOS diode (xmna) and a device
eight times wider (xmnb) whose source sits on about 31 kOhm of rsil (xr1). A
cascode (xmnbc) sits between xmnb and vbp. The same PMOS gate (vbp) drives the
outputs, so ib1 is ten units (10 uA) and ib2 four units (4 uA), both sourced
into the OTAs' own diode-connected NMOS. We put about 0.6 pF of cap_cmim from
vdd to vbp so that the gate follows a fast supply ramp.

ib1 spreads from 7.9 uA at ss_1v08_m40 to 13.5 uA at ff_1v32_125, and the
OTAs must work over that range. The rsil corner (wcs and bcs, 14% either side
of typical) accounts for part of it. We have not yet split the rest between
temperature and process.

Cascode
~~~~~~~

The kit's NMOS in weak inversion gains 10 to 30% of current per volt of drain
voltage, more when cold. With its drain straight on vbp, xmnb saw 0.35 V at
1.08 V and 0.65 V at 1.32 V, so the core current rose by about 6% from 1.08 V
to 1.32 V, and the ready replica, which cannot see vbp, drifted against it
(Problems met). xmnbc, three times the width of xmnb, now holds the drain of
xmnb at 0.13 to 0.18 V at every corner and supply. Its gate vcg comes from one
mirror unit (xmpg) into a 1 um / 1 um NMOS diode (xmng), which gives 0.22 to
0.38 V and leaves xmnbc at least 0.16 V of its own drain at 1.08 V (ss at
125 C is the tightest). The cascode removed part of the DIBL boost, so xr1 went
from l = 200 um to 172 um to keep ib1 at tt.

Start-up
~~~~~~~~

A weak, long NMOS (xmns) holds the sense node low while the core is off, and
the start-up device xmst, a PMOS with its gate on sense, then feeds about
1 uA from vdd into the diode node vbn. Once the core runs, a four-unit PMOS
copy of the mirror (xmps) pulls sense to within about 40 mV of vdd, which
turns xmst off. An inverter on sense gives kick, which is high while the
start-up is active and keeps ready low. xmst has L = 20 um so that it can
only source about 1 uA. vcg is fed from vbp too, so a copy of xmst (xmsg)
lifts it while sense is low. Without it the cascodes stay off and the core
cannot start even with the kick on vbn.

The first start-up sensed the core with an NMOS copy on vbn pulling kick down
against a weak PMOS, which left the NMOS copy in weak inversion with about
8 mV across it. The whole-modulator transients stalled with "timestep too
small" at vbn, and that device was suspected, so the sense moved to a PMOS
copy in strong inversion. Later runs showed the same stalls with either
start-up (doc/notes/modulator.rst). The PMOS sense was kept because it works
at every corner and its planted fault is caught.

vcmi
~~~~

Four units (4 uA) flow into vcmi, which is loaded by xrp (about 112 kOhm) to
vss and by xrc (about 70 kOhm) to a weak-inversion NMOS diode fed by one unit.
The PTAT drop on the resistors and the CTAT diode voltage roughly cancel, so
vcmi only moves from 0.289 V to 0.328 V across the three corners (0.264 V to
0.333 V with the crossings). It has 20 pF of
decoupling (four 5 pF cap_cmim) because both integrators sample about 9.5 pF of
top plates onto it in every p1.

As an example of the tail headroom, a 20 um / 1 um sg13_lv_pmos at 30 uA has a
source-gate voltage of 0.617 V at ss_1v08_m40. With vcmi at 0.289 V this leaves
1.08 - 0.289 - 0.617 = 0.174 V for the tail, against the 80 mV that is needed.

Ready
~~~~~

ready tells the calibration logic that the core runs near its final current.
A two-unit copy of the core current (xmpd) sources into det, and a replica of
the core's right branch sinks from it. The replica copies xmnb (xmnd) and its
cascode (xmndc), with the same gates (vbn and vcg) and its source on 1.12 of
xr1 (xrd). Because the replica sees the same drain voltage as xmnb, it
predicts from vbn the current that the core settles to, whatever the supply
and temperature. At the final current it sinks about 7% less than the copy and
det rises until xmpd leaves saturation, 0.17 to 0.27 V below vdd. Below 87 to 89%
of the final current the replica's degenerated current falls more slowly than
the copy, the replica wins, and det falls to vss. det drives an inverter
(detb), and ready is the NOR of kick and detb, so it also stays low while the
start-up device is on.

The replica's drain is det, not a copy of vbp. While a slow supply ramp
starves the core, vbp sits low and the core's cascode runs out of headroom,
but det is high, so the replica still predicts the full current and keeps
ready low. A replica with its drain at vbp's level would agree with the
starved core (Problems met).

The inverter has L = 0.5 um, which keeps its crowbar current small while det
passes through on a slow ramp. Its threshold is about 0.45 vdd at the three
corners, below vdd/2, where the bench measures the margin.

Ports
-----

=======  ======  ====================================================
Port     Dir     Description
=======  ======  ====================================================
ib1      out     10 uA sourced into OTA1's diode-connected NMOS
ib2      out     4 uA sourced into OTA2's diode-connected NMOS
vcmi     out     OTA input common mode and top-plate sampling level
ready    out     logic high once the core current is within 20%
vdd      supply  1.08 to 1.32 V
vss      supply  ground
=======  ======  ====================================================

Start-up bench
--------------

benches/bias_startup.sp ramps the supply from 0 V to vdd over {ramp} through
5 ohm and loads ib1 and ib2 with a 4 um / 1 um diode-connected sg13_lv_nmos
and 50 fF each. The start-up is judged over the ramp plus 40 us. After that a
sink current at det ramps from 0 to 0.5 uA over 100 us, and the bench finds
the current that pulls det down to vdd/2. A transient that stops early ends
the run with no figure.

============  ===============================================================
figure        definition
============  ===============================================================
settle_us     time from the end of the ramp until ib1 stays within 2% of its
              value at the end of the window, zero if that happens before the
              ramp ends
ready_us      the last rise of ready against the end of the ramp
ready_ib_pct  ib1 at that rise, in % of its final value
det_v         det at the end of the window
margin_pct    the probe current that pulls det to vdd/2, in % of the copy's
              nominal share of ib1 (2 of its 10 units). It is the current that
              xmpd could lose and still let ready rise.
============  ===============================================================

The bench prints no figure when ib1 ends outside 5 to 20 uA, when ib1 still
moves by more than 0.5% in the last 10 us, when vcmi ends outside 0.25 to
0.40 V, when ready never rises, when det does not reach vdd/2 under the probe,
or when ready is high (with vdd above 0.6 V) while ib1 is more than 20% from
its final value. A det that ends below vdd/2 reads a margin of zero.

The switched top-plate load on vcmi is not in this bench. It is exercised in
the modulator benches.

Results
-------

These figures come from the schematic at commit 37a1793, run by ``signoff sim
signoff/kaoda.toml bias_startup --samples 0 --at ramp=1u,1m -j 2`` at the three
corners and ``signoff sim benches/crossings.toml bias_startup --at
ramp=1u,1m -j 2`` at the five crossings.

================  ======  =========  ========  ============  =====  ==========  ========  ========
Corner            Ramp    settle_us  ready_us  ready_ib_pct  det_v  margin_pct  ib1 (uA)  vcmi (V)
================  ======  =========  ========  ============  =====  ==========  ========  ========
tt                1 us    1.36       2.42      100.2         0.988  7.97        9.97      0.295
tt                1 ms    0          -388.8    88.9          0.988  7.96        9.97      0.295
ss_1v08_m40       1 us    1.83       3.39      100.2         0.906  7.78        7.89      0.289
ss_1v08_m40       1 ms    0          -323.4    89.6          0.906  7.78        7.89      0.289
ff_1v32_125       1 us    0.44       0.35      103.2         1.049  8.14        13.54     0.328
ff_1v32_125       1 ms    0          -430.8    88.9          1.049  8.14        13.54     0.328
ss_1v08_125       1 us    1.26       2.22      100.1         0.839  7.74        9.06      0.333
ss_1v08_125       1 ms    0          -266.7    89.5          0.839  7.74        9.06      0.333
ff_1v08_125       1 us    0.30       0.53      100.9         0.809  7.54        13.43     0.326
ff_1v08_125       1 ms    0          -304.6    89.5          0.809  7.54        13.43     0.326
ff_1v32_m40       1 us    0.86       1.93      100.2         1.124  8.11        11.49     0.264
ff_1v32_m40       1 ms    0          -491.9    88.1          1.124  8.11        11.49     0.264
tt_passives_bcs   1 us    1.28       2.18      100.2         0.974  7.69        11.65     0.299
tt_passives_bcs   1 ms    0          -368.6    88.9          0.974  7.69        11.65     0.299
tt_passives_wcs   1 us    1.44       2.67      100.2         0.999  8.24        8.71      0.291
tt_passives_wcs   1 ms    0          -405.1    88.8          0.999  8.24        8.71      0.291
================  ======  =========  ========  ============  =====  ==========  ========  ========

The margin now lies between 7.5 and 8.3% at all eight corners and crossings,
and ready rises in the 1 ms ramp at 88 to 90% of the final current. In that
ramp ready rises at 0.73 V of supply at tt and ss_1v08_m40 and 0.75 V at
ff_1v32_125. That is lower than before (0.83 to 0.94 V), because the cascoded
core reaches its final current at a lower supply and no longer climbs with
vdd after that.

Against commit 3ef8c13 (the previous detector, same commands), ib1 moved by -1.0% at tt, -0.3% at ss_1v08_m40 and +1.3% at
ff_1v32_125. At the crossings it moved by +7.3% at ss_1v08_125, +7.0% at
ff_1v08_125, -7.5% at ff_1v32_m40, -0.1% with bcs passives and -1.8% with wcs
passives, because the core no longer gains about 3% at 1.32 V and loses about
3% at 1.08 V. ib2 follows ib1 (3.99, 3.16 and 5.42 uA at the three corners
against 4.03, 3.17 and 5.35 uA, private DC operating point with the bench's
loads). The same private operating point gives the node voltages quoted in
Cascode.

The supply current of kaoda_bias after start-up, with both outputs loaded, is
26.8 uA at tt, 21.5 uA at ss_1v08_m40 and 36.4 uA at ff_1v32_125 (private DC
operating point with the bench's loads, commit 37a1793). The same operating
point on the kaoda_bias of 3ef8c13 gives 26.1, 20.7 and 34.9 uA, as the
transient did. xmpg adds one unit, and the rest is ib1's own change.

The block benches that load kaoda_bias hardly move at the three corners. At
commit 37a1793 against 3ef8c13 (``signoff sim`` of int1_gain, int1_loop and
int2_loop, schematic bias, extracted int1), ota1_dc_gain, ota1_phase_margin,
ota2_phase_margin and both CM phase margins change by less than 0.2 dB or
0.2 deg. At the hot 1.08 V crossings, where ib1 is 7% higher, int1_gain's
gain_030_db falls from 37.9 to 37.3 dB (ss_1v08_125) and from 34.7 to 34.1 dB
(ff_1v08_125), both already under the 50 dB that is aimed at.

Mismatch
~~~~~~~~

The row ready_mismatch in signoff/kaoda.toml runs the bench with 20 mismatch
samples at each corner and both ramps, and every sample must keep a margin of
at least 3%. Each sample already carries its own draw, so the 3% stands for
the part of the tail that 20 samples do not reach (about 3 sigma of the copy's
mirror mismatch). The figures below come from ``signoff sim signoff/kaoda.toml
bias_startup --samples 20 --at ramp=1u,1m -j 2`` at commit 37a1793
(schematic). For the crossings we ran the same row from a scratch copy of
benches/crossings.toml with a ready_mismatch row of 20 samples at the five
crossings added (``signoff sim build/scratch/crossings_mismatch.toml
bias_startup --samples 20 --at ramp=1u,1m -j 2``, not committed).

===============  ============  =====  ==================  ===============
Corner           margin_pct    sigma  ready_ib_pct, 1 ms  settle_us, 1 us
===============  ============  =====  ==================  ===============
tt               6.39 to 9.37  0.76   86.8 to 91.2        1.34 to 1.38
ss_1v08_m40      5.72 to 9.62  0.99   86.9 to 92.6        1.78 to 1.86
ff_1v32_125      7.01 to 9.14  0.55   87.5 to 90.4        0.44 to 0.46
ss_1v08_125      6.44 to 8.93  0.64   87.8 to 91.5        1.24 to 1.28
ff_1v08_125      6.41 to 8.54  0.55   88.1 to 91.1        0.28 to 0.30
ff_1v32_m40      6.31 to 9.65  0.85   85.8 to 90.7        0.85 to 0.88
tt_passives_bcs  6.19 to 9.00  0.72   86.9 to 91.1        1.25 to 1.30
tt_passives_wcs  6.59 to 9.73  0.80   86.6 to 91.2        1.43 to 1.47
===============  ============  =====  ==================  ===============

Every sample settled, ready rose in every one, and none raised ready while ib1
was more than 20% from its final value. The lowest margin is 5.72% at
ss_1v08_m40 (1 ms ramp), so the row is met at the three corners, and the
crossings' lowest is 6.19% (tt_passives_bcs). The margins of the two ramps
agree within 0.002%, because the probe runs after the start-up has ended.

Before and after
~~~~~~~~~~~~~~~~

The same mismatch commands at commit 3ef8c13 and 37a1793. margin_pct is the
lowest of 20 samples over both ramps, settle_us the largest over both ramps,
and ready_ib_pct the range over the 20 samples of the 1 ms ramp.

================  ==========  ==========  =========  =========  ============  ============
Corner            margin      margin      settle_us  settle_us  ready_ib_pct  ready_ib_pct
                  3ef8c13     37a1793     3ef8c13    37a1793    3ef8c13       37a1793
================  ==========  ==========  =========  =========  ============  ============
tt                7.17        6.39        1.08       1.38       83.1 to 87.6  86.8 to 91.2
ss_1v08_m40       6.31        5.72        1.59       1.86       83.2 to 89.6  86.9 to 92.6
ff_1v32_125       5.56        7.01        0          0.46       88.0 to 90.9  87.5 to 90.4
ss_1v08_125       3.16        6.44        1.08       1.28       90.9 to 95.0  87.8 to 91.5
ff_1v08_125       1.70        6.41        0.09       0.30       93.6 to 96.8  88.1 to 91.1
ff_1v32_m40       10.02       6.31        1.74       0.88       80.0 to 82.4  85.8 to 90.7
tt_passives_bcs   6.51        6.19        1.00       1.30       84.1 to 88.5  86.9 to 91.1
tt_passives_wcs   7.72        6.59        1.15       1.47       82.3 to 87.0  86.6 to 91.2
================  ==========  ==========  =========  =========  ============  ============

At ff_1v32_m40 the old detector raised ready while ib1 was more than 20% from
its final value in 12 of the 20 samples of the 1 ms ramp, so the bench gave no
figure there. The old margin and ready_ib_pct in that row come from the 1 us
ramp and from the 8 samples of the 1 ms ramp that passed. settle_us moves by
-0.9 to +0.5 us and stays far from the 20 us limit.

Planted fault
-------------

tests/faults/startup_off.patch ties the gate of xmst to vdd, so it can never
turn on. In simulation the core can still start without it, because in weak
inversion its loop gain at leakage currents is the width ratio of 8, so the
zero-current state is unstable and the current creeps up from subthreshold
leakage. How long that takes depends on the leakage. At ss_1v08_m40 with the
1 us ramp the core now creeps to about 19 nA of ib1 by 30 us and snaps on at
38 us, 3 us before the end of the window. ib1 is still moving, vcmi has not
charged past 0.25 V and ready never rises, so the bench withholds settle_us
and the row fails. We ran ``signoff sim signoff/kaoda.toml bias_startup
--samples 0 --at ramp=1u,1m -j 2`` in a copy of the project at commit 37a1793
with the patch applied (schematic).

==============  ======  ======================================  ==========
Corner          Ramp    settle_us                               margin_pct
==============  ======  ======================================  ==========
tt              1 us    1.74                                    7.97
tt              1 ms    0                                       7.96
ss_1v08_m40     1 us    withheld (core starts at 38 us)         none
ss_1v08_m40     1 ms    0                                       7.78
ff_1v32_125     1 us    0.46                                    8.14
ff_1v32_125     1 ms    0                                       8.14
==============  ======  ======================================  ==========

The catch rests on one corner and on leakage that the models only
approximate, which is also why we keep the start-up device. It is thinner than
before the cascode, when ib1 still ended at 28 pA there. The faulty core would
have to start about twice as fast to settle inside the 20 us limit. With the
fault, xmsg still lifts vcg, so the cascodes are on while the core creeps. The
patch's hunk moved down ten lines with the cascode, and it still opens with
the lines that call it a deliberate test bug.

Problems met
------------

The mirrors and the NMOS pair were first written as m copies of 1 um and
10 um devices. They are now fingers of the same width (ng), which is how they
will be drawn and gives each device one mismatch draw of its whole area.

The first kick pull-down (xmnk) was a single diode unit against a 10 um long
pull-up. It only matched the pull-up, so kick sat at 0.38 to 0.45 V after
start and xmst stayed partly on. Four units against a 20 um long pull-up bring
kick down to about 8 mV.

With a 1 us ramp and no capacitor on vbp, the gate lagged the supply and ib1
overshot by about 60% at ss_1v08_m40. The bench caught ready rising during the
overshoot. The 0.6 pF from vdd to vbp removed the lag.

With that capacitor in place, xmst at L = 10 um still sank enough current to
push ib1 78% above its final value before kick fell, again with ready high.
Lengthening xmst to 40 um weakens the kick. With a 1 us ramp ib1 now peaks
10% above its final value at ss_1v08_m40, 5% at ff_1v32_125 and 1% at tt.

The first ready detector (a copy of xmnb on 1.1 times xr1, drain on det, and a
minimum inverter) left det at 0.647 V at ss_1v08_m40, and 3.1% less current in
xmpd, about 3 sigma of its mirror mismatch, would have kept ready low for good.
The replica's drain sat on det, and the kit's weak-inversion NMOS gains 10 to
30% of current per volt of drain, so det could not move far before the
replica caught up with the copy. The cascode xmndc removed most of that, and
the resistor went from 1.1 to 0.84 of xr1 to gain margin. The margin at the
three sign-off corners was 3.1 to 7.6% and became 6.5 to 8.5%.

Two other detectors were tried in private copies and dropped. A replica with
its drain on a PMOS diode, so that it sees exactly the drain voltage of xmnb,
held its threshold at 87% at all three corners in a quasi-static sweep. In
the 1 ms ramp, though, it raised ready while the core carried half its final
current at 0.6 V of supply. While the supply is low, xmnb runs in triode and
the replica follows it there, so the replica agrees with the starved core. A cascode on a fixed gate bias from a diode stack
let the threshold spread from 82 to 90% over the three corners.

The detector of commit 3ef8c13 (the replica under a cascode gated by vbn, on
0.84 of xr1) kept margin at the three corners but not at the crossings. At
ff_1v08_125 the lowest margin of 20 samples was 1.70% (sigma 0.53%) and det
rested at 0.67 to 0.75 V. At ff_1v32_m40 with the 1 ms ramp ready rose at
0.79 V of the ramp with ib1 at 79.8% of its final value, so the bench gave no
figure. The margin went from 2.6% hot at 1.08 V to 11.4% cold at 1.32 V. The
cause was the drain of xmnb, which sat on vbp at 0.35 to 0.65 V while the
replica's sat about 2 kT/q above its source. The kit's NMOS in weak inversion
gains current with drain voltage, and more so when cold, so the core's
current rose with vdd and with cold against the replica's prediction. In a
private sweep with an ideal source holding the replica's drain at a fixed
voltage from 0.05 to 0.6 V, the margin still spread by 5 to 8% over the
eight corners, because the core's own current still followed vdd. Gating the
replica's cascode from vbp made the margin flat but, as with the PMOS diode
above, ready then stayed high down to 0.5 V of a slow ramp. The fix cascodes
xmnb in the core as well, from its own gate bias vcg, and makes the replica a
copy of the whole branch, so both run at the same drain voltage at every
supply and temperature (Cascode, Ready). In the private DC sweep, cascodes
gated by vbn instead of vcg left the margin spread over 1.7% of the eight
corners and the threshold over 85 to 90%. With vcg the spread is 1.0% and the
threshold 87 to 89%.

A Schmitt trigger on det stalled the start-up transient of one mismatch sample
at tt with the 1 us ramp ("timestep too small" at 2.76 us, as the trigger
snapped). The bench then looped on a truncated time vector and filled its log.
det now drives a plain inverter, and the bench stops when its transient ends
early.

Not yet done
------------

- The ready threshold has only been swept in a private DC sweep of vdd (87.1
  to 89.1% of the final ib1 at the eight corners, schematic), not in a bench.
- The start-up fault is caught at one corner and ramp only, now with 3 us to
  spare in the window (Planted fault).
- The new devices (xmnbc, xmpg, xmng, xmsg) add about 500 um^2 of gate, mostly
  xmnbc. The bias has no layout yet.
