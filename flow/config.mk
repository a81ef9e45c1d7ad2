# =============================================================================
# config.mk    OpenROAD flow set-up of the trim logic
# =============================================================================

ROOT                            := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME              = maulband_trim
export DESIGN_NICKNAME          = maulband_trim
export PLATFORM                 = ihp-sg13g2

export VERILOG_FILES            = $(ROOT)/rtl/maulband_trim.sv
export SDC_FILE                 = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND       = slang

export WORK_HOME                ?= $(ROOT)/build/flow
export NUM_CORES                ?= 2

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS                  = slow fast
export HOLD_SLACK_MARGIN        = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# The platform power ring is placed outside the core and needs a core of at
# least 100 um and 20 um of margin to the die edge.
export DIE_AREA                 = 0 0 140 140
export CORE_AREA                = 20 20 120 120
export PLACE_DENSITY            = 0.6

# The platform tracks miss the cell pin grid, which made pin access and
# detailed routing three times slower.
export MAKE_TRACKS              = $(ROOT)/flow/make_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 100

# -----------------------------------------------------------------------------
# Routing and fill
# -----------------------------------------------------------------------------

# An empty FASTROUTE_TCL drops the platform script and its fixed adjustment
# of 0.05, so that ROUTING_LAYER_ADJUSTMENT applies.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
