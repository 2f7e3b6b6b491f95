PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = trim_search
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

export WORK_HOME = $(PROJECT_DIR)/build/flow

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 also binds the tree, so the leaf clusters are
# held to 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid, so they are redrawn on it, and the
# global routing adjustment is raised to 0.3 to leave detailed routing less to do.
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Fillers go in after detailed routing, where the kit's decap cells are not
# clean, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FINAL REPORT
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl
