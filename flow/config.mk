# gribuf_ctrl on ihp-sg13g2, driven by flow/run.sh

FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = gribuf_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCES)/../rtl/gribuf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCES)/constraint.sdc

# The flow unsets SDC_FILE before CTS, so the hook gets the path under its own name
export CTRL_SDC_FILE = $(SDC_FILE)

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_SOURCES)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_SOURCES)/fastroute.tcl

# Clock tree
# Leaves are limited to 8 sinks because the Liberty fanout limit of 8 binds clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCES)/post_cts.tcl

# Finishing
# Filler without decap cells, as "closing: tool traps between a stock flow and sign-off"
# (section ihp-sg13g2) advises
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
