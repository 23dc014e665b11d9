# ==========================================================================
# config.mk   ORFS design configuration of hr_search
# ==========================================================================
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------
export DESIGN_NAME        = hr_search
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/hr_search.sdc
export HR_SEARCH_SDC      = $(SDC_FILE)

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.10

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# --------------------------------------------------------------------------
# Clock tree
# --------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, so leaf clusters hold at
# most 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export OR_SEED            = 1

# Decap cells break rule M1.b, so only plain fill cells are placed.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
