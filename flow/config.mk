# ----------------------------------------------------------------------------
# config.mk    Stock ORFS settings for fustrim_ctrl on ihp-sg13g2
# ----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME        = fustrim_ctrl
export DESIGN_NICKNAME    = fustrim_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/fustrim_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Corners
# ============================================================================

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ============================================================================
# Floorplan and placement
# ============================================================================

export DIE_AREA      = 0 0 136 136
export CORE_AREA     = 17.76 18.9 118.08 117.18
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl

# ============================================================================
# Clock tree
# ============================================================================

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ============================================================================
# Routing and finishing
# ============================================================================

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED       = 7

# ============================================================================
# Run
# ============================================================================

export NUM_CORES = 2
