# ============================================================================
# config.mk: ORFS configuration of the sinc3 decimator
# ============================================================================
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sinc3_decimator
export DESIGN_NICKNAME = sinc3_decimator
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(FLOW_DIR)../rtl/sinc3_decimator.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)constraint.sdc

# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
# About 22,000 um2 of cells, placed at under 50 % so that detailed routing
# converges in a few iterations. The power ring needs the core 20 um inside
# the die.
export DIE_AREA      = 0 0 260 260
export CORE_AREA     = 20 20 240 240
export PLACE_DENSITY = 0.60

export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells break rule M1.b in the kit deck, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# clock tree
# ----------------------------------------------------------------------------
# Liberty caps fanout at 8, and the tree builder honours it only through the
# leaf cluster size and the root buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------
export NUM_CORES = 2
export OR_SEED   = 42
