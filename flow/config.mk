# kaoda_digital on the stock ihp-sg13g2 flow. kaoda/flow.py copies this folder and
# the RTL into the run folder and runs the flow there.
FLOW_INPUTS := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = kaoda_digital
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_INPUTS)/rtl/kaoda_sinc3.sv \
                       $(FLOW_INPUTS)/rtl/kaoda_reciprocal.sv \
                       $(FLOW_INPUTS)/rtl/kaoda_digital.sv
export SDC_FILE = $(FLOW_INPUTS)/kaoda_digital.sdc

# Yosys' generic ABC pass took five minutes on this design, so
# we skip it. The flow's own ABC mapping to the cells still runs.
export SYNTH_ARGS = -noabc

# both Liberty corners in every timing repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# A sparse floorplan, because the detailed router spent a third more CPU at 40%.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.4

# The platform's tracks miss the cells' grid (0.48 by 0.42 um), which slows the
# router, so we lay our own. The global router holds back 30% of each layer.
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b next to some cells, so fill with filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
