int1 layout notes
=================

kaoda_int1 is drawn by ``layout/kaoda_int1.py``, a klayout.db script that
places the kit's PCells (cmim, nmos, pmos) one at a time and draws every wire
itself. ``make layout`` writes ``build/gds/kaoda_int1.gds``, and
``signoff/kaoda_int1.toml`` checks it and simulates its extraction. The OTA is
drawn flat inside int1. The picture in ``doc/plots/int1_layout.png`` comes
from ``$PYTHON_EXE layout/kaoda_int1.py build/gds/kaoda_int1.gds --png
doc/plots/int1_layout.png``.

Floorplan
---------

The capacitor array fills the top of the cell. Below it, each array net comes
down to a Metal2 bus of its own, and the buses run to a bank of vertical
Metal3 spines, one for each net of int1, in the middle of the cell. The device
rows sit on both sides of the bank. Each row is a line of PCells over a tap
strip, with its source and drain tracks below the devices and its gate tracks
above, all on Metal2 and all reaching their spines. Rows left of the bank
reach it on Metal2. Rows right of it change to Metal4 at their edge, so the
two sides never meet on one layer in the bank. The port labels sit on the
spines, on Metal3.

==============================  =========================================
left of the bank, from below    right of the bank, from below
==============================  =========================================
sinks xm4/xm5 (two rows)        NMOS input, test, reference and vcm TGs
NMOS cascodes xm6/xm7           PMOS half of the same TGs
xm12, xm13, xm19, xm17          top-plate and NMOS CMFB switches
xm22, xm21, xm16                PMOS CMFB switches
xm14, xm15, xm20, xm18          input pair xm1/xm2 (two rows)
loads xm8/xm9                   tail xm3
PMOS cascodes xm10/xm11
==============================  =========================================

Capacitor array
---------------

The array holds 13 columns of 8 units between a dummy column on each side and
a dummy row above and below, 150 units in all. Every unit is the same cmim of
12.9 um. Each column's left gap carries its top-plate spine on TopMetal1,
which drops to a Metal4 line beside the column's lowest unit of that net. Its
right gap carries one Metal4 line for each bottom-plate net, and every unit
reaches them through the same Metal5 tab. The columns, left to right, and
their units from the bottom:

======  ============  ===================================================
column  units         nets (top / bottom)
======  ============  ===================================================
1, 13   FFFFFFFF      Cf1n, sump / outn (also 6 and 8)
2, 12   CCCCCCCC      Cf1p, sumn / outp (also 5 and 9)
3       DEEDDEED      Cs1n (D) and Cr1n (E), topn / csbn and crbn
4       ABBAABBA      Cs1p (A) and Cr1p (B), topp / csbp and crbp
10      BAABBAAB      the same, with A and B exchanged
11      EDDEEDDE      the same for the n side
7       XUSTTSVX      CMFB: U cmtp/cmbp, S cmc/outp, T cmc/outn,
                      V cmtn/cmbn, X dummy
======  ============  ===================================================

Every group has its centroid at the centre of the array. The four Cf columns
of each side sit at 1, 6, 8 and 13 (Cf1n) and 2, 5, 9 and 12 (Cf1p), and the
Cs1/Cr1 columns of a side mirror each other with A and B exchanged, so Cs1
and Cr1 also share their centroid along the columns. The dummies have their
top plate tied to their bottom plate and the ring tied to vss, so LVS drops
them as shorted. The CMFB column needed three top-plate spines and four
bottom-plate lines, so its gaps are wider than the others.

Matching in the OTA
-------------------

============================  ==========================================
pair                          arrangement
============================  ==========================================
input pair xm1/xm2            units of 4 fingers, ABBAABBA over BAABBAAB
sinks xm4/xm5                 units of 3 fingers, a checkerboard in two
                              rows of 9 units
NMOS cascodes xm6/xm7         single fingers, ABBA five times
loads xm8/xm9                 single fingers, ABBAABBAAB (5 + 5 units,
                              centroids 0.1 finger pitch apart)
PMOS cascodes xm10/xm11       the same
============================  ==========================================

The test switches xm5/xm6, xm9/xm10 (p side) and xm7/xm8, xm11/xm12 (n side)
are the input switch's PCell, mirrored, one on each side of the input switch
they copy.

Results
-------

These figures come from the extracted layout, in ``signoff run
signoff/kaoda_int1.toml`` on commit 2d75a14.

==================  ==============================================
check               result
==================  ==============================================
drc                 zero errors in the kit's decks (main and extra)
lvs                 match, 168 devices and 32 ports (parallel
                    fingers merged, shorted dummies dropped)
pex                 kaoda_int1.wiring_fF = 2952 fF
area                kaoda_int1.area_um2 = 75153 um² (286 x 263 um)
planted fault       cs1_unit_on_cr1 caught by lvs
==================  ==============================================

The wiring on the nets that the schematic gave estimated loads, summed over
all of each net's extracted capacitors (same run):

=============  ==============  ==========  =============  ==============  ==========
net            estimate (fF)   drawn (fF)  net            estimate (fF)   drawn (fF)
=============  ==============  ==========  =============  ==============  ==========
sump / sumn    10              233 / 230   outp / outn    40              299 / 300
topp / topn    10              124 / 122   otap / otan    5               84 / 60
csbp / csbn    20              223 / 233   cmc            10 + 10 (OTA)   282
crbp / crbn    20              207 / 192   foldp / foldn  5 (OTA)         176 / 185
=============  ==============  ==========  =============  ==============  ==========

About 58 fF of each summing node's wiring goes to its own Cf1 bottom-plate
net (outp or outn), where the TopMetal1 plates and spines pass over and beside
the Metal5 bottom plates. That adds 0.7% to Cf1, and the Cs1 and Cr1 top
plates gain the same share towards their bottom plates, so the coefficients
move together. The two summing nodes see 42 fF between them, which is why the
array buses put them at opposite ends and the bank puts bias nets between
their spines.

The locked row int1_extracted_phase_margin is measured by ``signoff run
signoff/kaoda_int1.toml``: 90.6, 74.5 and 83.2 deg at tt, ss_1v08_m40 and
ff_1v32_125 in CI's run at commit 8b478b1, with SIGNOFF PASS. Before the bench could run on the
extracted int1 (see the failures below), a copy of ``benches/int1_loop.sp``
whose OTA saturation check read int2's OTA in place of int1's (not committed)
gave these figures on the extracted int1 of commit 2d75a14, against the
schematic with its estimated loads (int1 of commit 1c670b4 with the same
OTA):

=============  ======================  =====================  =====================
corner         phase_margin_deg        unity_gain_mhz         hold_phase_margin_deg
               extracted / schematic   extracted / schematic  extracted / schematic
=============  ======================  =====================  =====================
tt             90.6 / 96.1             16.7 / 20.0            60.4 / 63.5
ss_1v08_m40    74.5 / 76.8             41.8 / 63.7            52.3 / 51.4
ff_1v32_125    83.2 / 87.8             17.3 / 20.8            54.7 / 56.2
=============  ======================  =====================  =====================

The extraction adds capacitance only, and the operating point of the
extracted int1 in that bench matches the schematic's within 1 uV (cmc - vbn
at tt).

The drawn int1 in the whole design
----------------------------------

From commit 5f688b2 signoff/kaoda.toml simulates the drawn int1 in every
bench: signoff's Magic extraction with its wiring capacitance, with the
fingers merged again by ``kaoda/reduce.py`` (see the failures below). CI's run
at that commit, against CI's run at 8b478b1 with the schematic and its
estimated loads:

==========================  ======================  ======================  ======================
figure                      tt                      ss_1v08_m40             ff_1v32_125
                            drawn / schematic       drawn / schematic       drawn / schematic
==========================  ======================  ======================  ======================
phase_margin_deg            91.7 / 96.1             74.7 / 76.8             84.2 / 87.8
cm_phase_margin_deg         87.1 / 86.9             98.1 / 94.2             86.7 / 86.5
dc_gain_db                  59.9 / 59.9             61.4 / 61.4             58.4 / 58.4
int1_cm_settle (mV)         4.84 / 4.58             5.28 / 4.76             5.25 / 5.62
int1_offset_gap (mV)        -0.143..-0.109 / *      -0.133..-0.079 / *      -0.173..-0.155 / *
int1_gain_gap (%)           0.026..0.028 / *        0.023..0.026 / *        0.029..0.030 / *
==========================  ======================  ======================  ======================

\* On the schematic the 60 samples of the three corners together gave
-0.016 to 0.025 mV and -0.0014 to 0.0018 %.

The phase margins with the merged netlist lie within 1.1 deg of those on
Magic's netlist finger by finger (90.6, 74.5 and 83.2 deg in
signoff/kaoda_int1.toml, same run). The merge is not exact, although the
fingers are exactly in parallel: the kit's PSP model has a part that depends
on ng, and two 5 um fingers and one ng=2 device differ by about 1 fF of drain
capacitance even with zero junction areas. ``signoff sim signoff/kaoda.toml
int1_loop --corner tt`` and the same bench of signoff/kaoda_int1.toml, run
one after the other at commit e96c520, give a phase margin of 91.67 deg on the
merged netlist against 90.59 deg on Magic's, and a hold-phase unity-gain
frequency of 45.68 MHz against 43.57 MHz (4.8% high). The locked int1 row
therefore stays on Magic's netlist. The DC gain does not see capacitance. The gaps between
the test mode and normal mode moved: the drawn test switches and their
control lines couple to the sampling nodes otherwise than the input switches
do, so the test mode now reads about 0.13 mV more negative and its input
coefficient about 0.027% higher than normal mode, at every sample. Both stay
well inside their rows (±0.3 mV and ±0.1%), but they are the part of the
offset and gain that calibration cannot remove, and the model of the next
part takes them from these runs.

Failures met
------------

- TM1.a on every top-plate spine: the spines were 1.4 um wide, under the
  1.64 um minimum of TopMetal1. They are 1.7 um now, which moved every column
  0.15 um.
- M2.d on 492 via pads: each row's tracks were drawn only from the row's end
  to the bank, so the pads over the devices stood alone under the 0.144 um²
  minimum area. Each track now runs the whole row. M3.d hit the spines of nets
  that only one row uses, which were a single pad, so every spine is at least
  0.6 um long.
- LVS split vbn, vbp, vbpc, vbnc and ibias: in a row where one net is both a
  gate and a source or drain, the script kept its tracks in one table keyed
  by net, so the gate track replaced the other. The tracks are a list now.
- In the trial cell, a dummy unit whose bottom plate was left open appeared
  as an extra capacitor, because LVS drops only a shorted dummy. Every dummy
  now ties its top plate to its bottom plate through a TopVia1, and the ring
  goes to vss.
- LVS refuses a schematic that holds ideal elements, and kaoda_ota.spice
  carries four estimated wire loads (cw_foldp, cw_foldn, cw_tail, cw_cmc),
  which int2 still needs. ``make layout`` therefore writes
  ``build/gds/kaoda_ota_drawn.spice`` without them, and
  ``signoff/kaoda_int1.toml`` compares int1 with that copy. int1's own
  estimated loads are gone from kaoda_int1.spice. Note that with
  ``--schematic`` this configuration also gives int2 the OTA without its
  loads, since ngspice keeps the first definition of kaoda_ota.
- int1_loop gave no value on the extracted int1. Its saturation check read
  ``@n.xint1.xota.xm1.nsg13_lv_pmos[vds]`` and the like, and the extracted
  netlist is flat with its devices renumbered and split into fingers, so
  ngspice stopped at the first probe and signoff voided the run. The loop and
  gain benches now dump every MOSFET's vds and vdsat (``show n : vds vdss``),
  and their post, ``kaoda/saturation.py``, finds each OTA device's fingers by
  their gate and source/drain nets and checks every finger. On the extracted
  int1 it checks 193 fingers of the 14 devices, and the smallest margin is
  the same 32 mV (xm8) as on the schematic.
- The whole modulator with the extracted int1 cost 3.97 s of CPU a cycle
  against 1.66 s with the schematic (waveform bench at tt, 30 cycles, with
  other runs sharing the machine), because Magic extracts every finger as a
  device of its own: 321 MOSFETs in int1 where the schematic has 66. With
  ``parasitics = "c"`` the fingers of one device share all four nets and are
  exactly in parallel, so ``make extracted`` runs ``signoff extract`` and
  merges them again (``kaoda/reduce.py``: widths and finger counts summed,
  junction areas and perimeters summed on the net each one touches, every
  wiring capacitance kept). signoff/kaoda.toml simulates that netlist, which
  costs 1.64 s a cycle in the same bench, and signoff/kaoda_int1.toml keeps
  Magic's own, finger by finger.
