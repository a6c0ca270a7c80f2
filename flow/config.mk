# ---------------------------------------------------------------
# config.mk  OpenROAD flow settings for remxo_ctrl
# ---------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ---------------------------------------------------------------
# Design
# ---------------------------------------------------------------
export DESIGN_NAME           = remxo_ctrl
export DESIGN_NICKNAME       = remxo_ctrl
export PLATFORM              = ihp-sg13g2
export VERILOG_FILES         = $(FLOW_DIR)/../rtl/remxo_ctrl.sv
export SYNTH_HDL_FRONTEND    = slang
export SDC_FILE              = $(FLOW_DIR)/remxo_ctrl.sdc

# ---------------------------------------------------------------
# Corners
# ---------------------------------------------------------------
# Timing repair sees the slow (1.08 V, 125 C) and the fast
# (1.32 V, -40 C) library together, so hold is repaired at fast.
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN     = 0.1
export SETUP_SLACK_MARGIN    = 0

# ---------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------
export CORE_UTILIZATION      = 55
export CORE_ASPECT_RATIO     = 1
export PLACE_DENSITY         = 0.70
export MAKE_TRACKS           = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------
# The library's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100

# ---------------------------------------------------------------
# Finishing
# ---------------------------------------------------------------
# Decap cells carry Metal1 in their body and fill is placed after
# the router's count, so only plain fill cells are used.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
