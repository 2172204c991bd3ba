# =============================================================================
# config.mk          OpenROAD flow settings for the sequencer
# =============================================================================

# The repository is found from this file, so the flow can run in any folder
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = dg_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/dg_seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/dg_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Timing repair sees both ends, so hold is fixed at the fast corner and setup
# at the slow one. The margins cover the step from the flow's parasitic
# estimates to the extraction that the final check reads.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The platform's power ring needs a core of 100 um and 20 um around it. The
# core starts on a site and a row of the die's grid (0.48 um by 3.78 um) and
# holds 210 sites by 27 rows.
export DIE_AREA           = 0 0 141.12 147.42
export CORE_AREA          = 20.16 22.68 120.96 124.74

# Tracks on the cells' own grid (0.48 um sites, 0.42 um row steps)
export MAKE_TRACKS        = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(SEQ_FLOW_DIR)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# Liberty allows a fanout of 8, which binds the tree's leaves too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# -----------------------------------------------------------------------------
# Route and finish
# -----------------------------------------------------------------------------
# Decap cells break rule M1.b, so only fill cells are placed
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export OR_SEED            = 42
