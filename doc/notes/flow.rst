Physical design of the calibration logic
========================================

``kaoda_digital`` (doc/notes/logic.rst) goes from RTL to a routed layout on
the stock OpenROAD flow of the ihp-sg13g2 platform, with no script of the
flow changed. ``python3 -m kaoda.flow`` (``kaoda/flow.py``) copies
``flow/`` and the three RTL files into a run folder, runs the flow there from
synthesis to the final layout, times the routed netlist at the kit's slow and
fast corners and prints the figures. ``make flow`` runs it in build/flow, and
the flow bench of ``signoff/kaoda.toml`` runs it in its own run folder. A run
either prints every figure or exits non-zero with none, for instance when a
tool or report is missing, a step fails, or the timing of a corner lacks its
parasitics.

.. image:: ../plots/flow_layout.png
   :width: 400

``doc/plots/flow_layout.png`` shows the routing (Metal1 to TopMetal1) of the
GDS from ``make flow``, drawn by ``make flow_plot`` (``flow/layout_png.py``
in KLayout). It is a generated file. The power rings and stripes are the
platform's own grid.

Floorplan and settings
----------------------

The die is square and sized from the cell area at 30% utilisation, and the
pins are placed by the flow. The logic has no floorplan target of its own.
We kept the floorplan sparse because the detailed router took most of the
CPU time. The same run at 40% utilisation and a placement density of 0.5
spent a third more CPU time in routing.

========================  ==========================  ==================================================
variable                  value                       why
========================  ==========================  ==================================================
SYNTH_HDL_FRONTEND        slang                       the RTL is SystemVerilog
SYNTH_ARGS                -noabc                      Yosys' generic ABC pass took 5 minutes, the flow's
                                                      own ABC mapping to cells still runs
CORNERS                   slow fast                   every repair sees both Liberty corners
HOLD_SLACK_MARGIN         0.1 ns                      room for the 5% derate, which the flow leaves out
CORE_UTILIZATION          30                          routing time, as above
PLACE_DENSITY             0.4
MAKE_TRACKS               flow/make_tracks.tcl        tracks on the cells' grid, 0.48 um by 0.42 um on
                                                      Metal1 to Metal5
FASTROUTE_TCL             flow/fastroute.tcl          the global router keeps 30% of each layer free
CTS_CLUSTER_SIZE          8                           the cells' fanout limit of 8
CTS_BUF_DISTANCE          100 um
FILL_CELLS                sg13g2_fill_1, _fill_2      decap cells break rule M1.b beside some cells
OR_SEED                   1
NUM_CORES                 2
========================  ==========================  ==================================================

Constraints
-----------

``flow/kaoda_digital.sdc`` puts the 1.024 MHz clock (p2, 976.5625 ns) on
clk. The logic samples y and launches test and tdata on the rising edge of
p2. y changes only after p2 falls and may settle a few ns into p1, and tdata
must be stable by the time p1 rises, half a period after p2 rises. The other
inputs come from outside the modulator and are given half a period. Every
input is driven by an sg13g2_buf_1 and every output carries 20 fF.

===========================================  ===============  ===============
ports                                        max delay        min delay
===========================================  ===============  ===============
y (input)                                    0.6 period       0.4 period
ready, test_ext, tdata_ext, cal_start        0.5 period       0
every output                                 0.5 period       0
rst_n                                        false path
===========================================  ===============  ===============

rst_n reaches only the two flip-flops of the reset synchronizer, and every
other flip-flop is reset from the synchronizer's output, whose release is
timed as a recovery check. So the path from the rst_n pin itself is left
untimed.

Timing
------

The flow extracts the routed layout with OpenRCX and the platform's rules
(``6_final.spef``). ``flow/timing.tcl`` then loads one Liberty corner at a
time in OpenSTA, with the routed netlist, those parasitics and the SDC above,
and propagates the clock through its tree. It derates every cell and net
delay by 5% (late paths by 1.05, early paths by 0.95). The corners are the
kit's own Liberty files, sg13g2_stdcell_slow_1p08V_125C and
sg13g2_stdcell_fast_1p32V_m40C. The same parasitics serve both corners,
because the platform has one set of extraction rules. The run fails if any
driver lacks parasitics, except the open outputs of the clock tree's dummy
loads.

setup_slack_ns and hold_slack_ns are the worst of the two corners, over
every path group, so they include the recovery and removal checks of the
asynchronous resets (the worst removal slack is 0.23 ns at the fast corner). route_violations is the detailed router's last count,
which must agree with the violations listed in its report. antenna_violations
is the count of the flow's last antenna check. limit_violations counts the
slew, capacitance and fanout violations at both corners.

Results
-------

The figures come from the routed layout with its extracted parasitics, from
one run of ``python3 -m kaoda.flow --out build/flow`` on two threads, on the
RTL that rejects a run beyond the offset window (doc/notes/logic.rst,
Rejected runs).

=======================  ==============  ==========================================
figure                   value           note
=======================  ==============  ==========================================
setup_slack_ns           390.80          fast corner, from the input delay of y
hold_slack_ns            0.109           fast corner, start_sync[0] to start_sync[1]
route_violations         0
antenna_violations       0
limit_violations         0               slew, capacitance and fanout
setup slack, slow        390.95
hold slack, slow         0.273
cells                    6834            without fill, of them 379 flip-flops
cell area                86,514 um²      31% of the core
die                      567 um square   core 530 um square
CPU time                 795 s           450 s of wall time on two threads
=======================  ==============  ==========================================

Before the offset window the same command gave 6086 cells and 79,387 um² in
a die of 539 um, with setup slacks of 390.76 and 390.87 ns and hold slacks of
0.104 and 0.255 ns (fast, slow). Two runs of the flow bench (``signoff sim
signoff/kaoda.toml flow``) on that RTL gave the same figures in 615 and 632 s
of CPU time and 349 and 361 s of wall time, on the same machine, which other
jobs shared.

The window compare and the gating of the words and of dout_valid come to a few
dozen gates, yet the area grew by 9%. Most of that is the flow's ABC mapping
of the correction multiplier, which moves by several percent with any small
change. We ran the flow's synthesis alone (its ``synth`` target, in a scratch
run folder) on three versions. The RTL before the window maps to 76,329 um²,
this RTL to 84,855 um², and this RTL without the one gate that holds
dout_valid low after cal_error to 80,169 um².

The worst setup path runs from y into its flip-flop, and so only the input
delay of y sets it. The longest path between flip-flops, into dout through
the correction, took 12.6 ns at the slow corner in the run before the offset
window, which leaves 964 ns of its period. We did not measure it again. The flow's synthesis keeps 379 of the 380 flip-flops that ``make
logic_synth`` counts. It drops accumulator[0], which stays at zero because the
pattern generator only adds even numbers.

The detailed router takes about two thirds of the CPU time, and the pin
access that the global and the detailed router each run takes about two
minutes of it. The flow does not reach the 5 CPU minutes that we aimed at.
The correction multiplier (24 by 17 bits) holds most of the gates, and
doc/notes/logic.rst names a serial multiplier as the first change to try
where the flow must shrink.

Not run
-------

The GDS has not been through the kit's KLayout DRC (run_drc.py) or LVS. The
router's own DRC and antenna checks are the only layout checks. There is no
gate-level simulation of the routed netlist and no equivalence check
against the RTL. The timing uses the flow's OpenRCX extraction only.
