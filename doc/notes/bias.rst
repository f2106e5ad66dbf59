kaoda_bias design notes
=======================

Design
------

The bias is a beta multiplier in weak inversion. Two 1 uA-a-unit PMOS mirror
branches (xmpa, xmpb) carry 2 uA each into an NMOS diode (xmna) and a device
eight times wider (xmnb) whose source sits on about 36 kOhm of rsil (xr1). The
same PMOS gate (vbp) drives the outputs, so ib1 is ten units (10 uA) and ib2
four units (4 uA), both sourced into the OTAs' own diode-connected NMOS. We put
about 0.6 pF of cap_cmim from vdd to vbp so that the gate follows a fast
supply ramp.

ib1 spreads from 7.9 uA at ss_1v08_m40 to 13.4 uA at ff_1v32_125, and the
OTAs must work over that range. The rsil corner (wcs and bcs, 14% either side
of typical) accounts for part of it. We have not yet split the rest between
temperature and process.

Start-up
~~~~~~~~

A weak, long NMOS (xmns) holds the sense node low while the core is off, and
the start-up device xmst, a PMOS with its gate on sense, then feeds about
1 uA from vdd into the diode node vbn. Once the core runs, a four-unit PMOS
copy of the mirror (xmps) pulls sense to within about 40 mV of vdd, which
turns xmst off. An inverter on sense gives kick, which is high while the
start-up is active and keeps ready low. xmst has L = 20 um so that it can
only source about 1 uA.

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
vcmi only moves from 0.290 V to 0.324 V across the corners. It has 20 pF of
decoupling (four 5 pF cap_cmim) because both integrators sample about 9.5 pF of
top plates onto it in every p1.

As an example of the tail headroom, a 20 um / 1 um sg13_lv_pmos at 30 uA has a
source-gate voltage of 0.617 V at ss_1v08_m40. With vcmi at 0.290 V this leaves
1.08 - 0.290 - 0.617 = 0.173 V for the tail, against the 80 mV that is needed.

Ready
~~~~~

ready tells the calibration logic that the core runs near its final current.
A two-unit copy of the core current (xmpd) sources into det, and a replica of
the core's right branch sinks from it. The replica is a copy of xmnb (xmnd)
with its gate on vbn and its source on 0.84 of xr1 (xrd), so from vbn it
predicts the current that the core settles to. At the final current it sinks
6 to 8% less than the copy and det rises to within 0.2 to 0.3 V of vdd. Below
85 to 90% of the final current the replica's degenerated current falls more
slowly than the copy, the replica wins, and det falls to vss. det drives an
inverter (detb), and ready is the NOR of kick and detb, so it also stays low
while the start-up device is on.

The kit's NMOS in weak inversion changes its current by 10 to 30% per volt
of drain voltage, so a replica with its drain straight on det leaves det
halfway between the rails. xmndc, with the same gate and length as xmnd and
three times its width, sits on top of xmnd as a cascode. xmnd keeps most of its
current and det hardly changes the pair's current, so det swings close to the
rails. The replica's drain stays on det rather than on a copy of vbp, because
the replica must stay saturated while a slow supply ramp starves the core
(Problems met).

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

These figures come from the schematic at commit 0bcbc9f, run by
``signoff sim signoff/kaoda.toml bias_startup`` at each corner with both ramps.

==============  ======  =========  ========  ============  =====  ==========  ========  ========
Corner          Ramp    settle_us  ready_us  ready_ib_pct  det_v  margin_pct  ib1 (uA)  vcmi (V)
==============  ======  =========  ========  ============  =====  ==========  ========  ========
tt              1 us    1.06       1.77      101.6         0.985  8.45        10.07     0.297
tt              1 ms    0          -292.2    85.4          0.985  8.45        10.07     0.297
ss_1v08_m40     1 us    1.59       2.58      101.6         0.901  8.04        7.91      0.290
ss_1v08_m40     1 ms    0          -227.2    86.4          0.901  8.04        7.91      0.290
ff_1v32_125     1 us    0          0.74      101.0         1.023  6.45        13.37     0.324
ff_1v32_125     1 ms    0          -290.0    89.5          1.023  6.45        13.37     0.324
==============  ======  =========  ========  ============  =====  ==========  ========  ========

With the 1 ms ramp, ready rises at 0.85 V of supply at tt, 0.83 V at
ss_1v08_m40 and 0.94 V at ff_1v32_125. During a slow ramp the core is starved
of headroom and its current climbs with the supply, so ready rises at 85 to
90% of the final current rather than after settling.

The same bench at the same commit on the kaoda_bias of commit f8420e1 (the
first detector, a copy of xmnb on 1.1 times xr1 with no cascode) gives these
figures for comparison.

==============  ==========  =====  ======================
Corner          margin_pct  det_v  ready_ib_pct, 1 ms ramp
==============  ==========  =====  ======================
tt              5.83        0.853  87.5
ss_1v08_m40     3.13        0.647  93.4
ff_1v32_125     7.58        0.991  85.6
==============  ==========  =====  ======================

The supply current of kaoda_bias after start-up, with both outputs loaded, is
26.1 uA at tt, 20.7 uA at ss_1v08_m40 and 34.9 uA at ff_1v32_125 (a private
transient around this bench, commit 0bcbc9f). The first detector drew 26.6,
20.9 and 38.8 uA. Most of the difference is at ff_1v32_125, where det sat
0.33 V below vdd on the input of a minimum-length inverter.

Each ngspice run takes 0.6 to 2.2 s of analysis, the 1 us ramps the longest
because the margin probe runs at their small step.

Mismatch
~~~~~~~~

The row ready_mismatch in signoff/kaoda.toml runs the bench with 20 mismatch
samples at each corner and both ramps, and every sample must keep a margin of
at least 3%. Each sample already carries its own draw, so the 3% stands for
the part of the tail that 20 samples do not reach (about 3 sigma of the copy's
mirror mismatch). The kit's mismatch library reaches the devices: the margin,
ib1 and the moment ready rises differ from sample to sample. These are the
figures of ``signoff sim signoff/kaoda.toml bias_startup`` at commit 0bcbc9f
(schematic).

==============  ===================  ============  =========================
Corner          margin_pct           sigma         ready_ib_pct, 1 ms ramp
==============  ===================  ============  =========================
tt              7.17 to 9.74         0.69          83.1 to 87.6
ss_1v08_m40     6.31 to 9.78         0.91          83.2 to 89.6
ff_1v32_125     5.56 to 7.40         0.51          88.0 to 90.9
==============  ===================  ============  =========================

Every sample settled, ready rose in every one, and none raised ready while ib1
was more than 20% from its final value. The worst margin is 5.56% at
ff_1v32_125, so the row is met.

Crossings
~~~~~~~~~

``signoff sim benches/crossings.toml bias_startup`` ran once at each crossing
with both ramps at commit 0bcbc9f (schematic). The first detector's figures
(the bench of 0bcbc9f on the kaoda_bias of f8420e1) are in the last two
columns.

================  =========  ==========  ============  ==========  ============
Crossing          settle_us  margin_pct  ready_ib_pct  margin_pct  ready_ib_pct
                  1 us       (new)       1 ms (new)    (first)     1 ms (first)
================  =========  ==========  ============  ==========  ============
ss_1v08_125       1.06       4.27        93.0          3.88        92.6
ff_1v08_125       0.07       2.63        95.3          5.22        91.2
ff_1v32_m40       1.68       11.43       79.8 (early)  7.79        82.2
tt_passives_bcs   1.00       7.74        86.2          5.22        88.9
tt_passives_wcs   1.13       9.05        84.7          6.31        86.3
================  =========  ==========  ============  ==========  ============

Two crossings are not met. At ff_1v32_m40 with the 1 ms ramp ready rises at
79.8% of the final current, so the bench withholds its figures there. At
ff_1v08_125 the margin is only 2.63%, below the first detector's 5.22%. Both
come from one spread. Hot and at low supply the replica sinks more against
the copy, cold and at high supply it sinks less, and the 1 ms ramp adds the
core's own climb with the supply. The spread of ready_ib_pct over the
eight corners is 79.8 to 95.3% here and 82.2 to 93.4% for the first detector.
A detector whose threshold moves less with temperature is still needed (Not
yet done).

Planted fault
-------------

tests/faults/startup_off.patch ties the gate of xmst to vdd, so it can never
turn on. In simulation the core can still start without it, because in weak
inversion its loop gain at leakage currents is the width ratio of 8, so the
zero-current state is unstable and the current creeps up from subthreshold
leakage. How long that takes depends on the leakage. At ss_1v08_m40 with the
1 us ramp the core has not started by the end of the bench (ib1 ends at
28 pA), ready never rises and the bench withholds settle_us, so the row
fails. ``signoff run signoff/kaoda.toml
--only faults`` at commit 0bcbc9f catches it there (schematic).

==============  ======  =============================  ============
Corner          Ramp    settle_us                      margin_pct
==============  ======  =============================  ============
tt              1 us    2.06                           8.45
tt              1 ms    0                              8.45
ss_1v08_m40     1 us    withheld (core not running)    none
ss_1v08_m40     1 ms    0                              8.04
ff_1v32_125     1 us    0                              6.45
ff_1v32_125     1 ms    0                              6.45
==============  ======  =============================  ============

The catch rests on one corner and on leakage that the models only
approximate, which is also why we keep the start-up device. The patch was
regenerated when the detector moved below the vcmi generator, and it still
opens with the lines that call it a deliberate test bug.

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
three sign-off corners was 3.1 to 7.6% and is now 6.5 to 8.5%.

Two other detectors were tried in private copies and dropped. A replica with
its drain on a PMOS diode, so that it sees exactly the drain voltage of xmnb,
held its threshold at 87% at all three corners in a quasi-static sweep. In
the 1 ms ramp, though, it raised ready while the core carried half its final
current at 0.6 V of supply. While the supply is low, xmnb runs in triode and
the replica follows it there, so the replica agrees with the starved core. A cascode on a fixed gate bias from a diode stack
let the threshold spread from 82 to 90% over the three corners.

A Schmitt trigger on det stalled the start-up transient of one mismatch sample
at tt with the 1 us ramp ("timestep too small" at 2.76 us, as the trigger
snapped). The bench then looped on a truncated time vector and filled its log.
det now drives a plain inverter, and the bench stops when its transient ends
early.

Not yet done
------------

- A detector whose threshold moves less with temperature and supply, so that
  ff_1v32_m40 with the 1 ms ramp keeps ready low below 80% of the final
  current and ff_1v08_125 keeps more than 2.6% of margin.
- The ready threshold has not been swept in DC against the core current. The
  85 to 90% above comes from start-up ramps and from a private sweep that
  pulls the core down with a current into ns.
