# selftest_seq through the stock OpenROAD flow on ihp-sg13g2
export DESIGN_NAME = selftest_seq
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/selftest_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(abspath $(FLOW_DIR)/constraint.sdc)

# Corners
# The stock flow repairs a single corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(abspath $(FLOW_DIR)/make_tracks.tcl)
export FASTROUTE_TCL = $(abspath $(FLOW_DIR)/fastroute.tcl)

# Clock tree
# Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill, which runs after detailed routing, where they are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL = $(abspath $(FLOW_DIR)/corner_slack.tcl)
