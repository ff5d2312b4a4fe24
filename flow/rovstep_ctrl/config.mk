CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_PROJECT := $(abspath $(CTRL_FLOW_DIR)/../..)

# design
export DESIGN_NAME = rovstep_ctrl
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CTRL_PROJECT)/rtl/rovstep_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export ROVSTEP_CTRL_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 10000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The stock grid's pair of TopMetal straps needs a core some 54 um wide.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl

# route and finish
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl
# The fillers go in after detailed routing, where a decap's Metal1 inside the
# cell can meet routed wires; the plain fill cells carry only the rails.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
