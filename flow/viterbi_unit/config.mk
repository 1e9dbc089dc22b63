# ==============================================================================
# config.mk    ORFS configuration of the hardened decoder unit
# ==============================================================================

PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export PLATFORM          = asap7
export DESIGN_NAME       = viterbi_unit

# The name under which the top's BLOCKS looks for the unit's views
export DESIGN_NICKNAME   = lane_logic_viterbi_unit

export VERILOG_FILES     = $(PROJECT)/rtl/viterbi_unit.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE          = $(PROJECT)/flow/viterbi_unit/viterbi_unit.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# The flow's full-adder cells miss 2 ns at the slow corner, so adders go to ABC.
export ADDER_MAP_FILE    =

# ------------------------------------------------------------------------------
# Floorplan and grid
# ------------------------------------------------------------------------------
# A square of 25 times 2.16 um, the top's placement grid, at 46% utilization.
# At 35% the detailed router took as long, and hold repair after the tree
# ten times as long. The chained pins of an edge span 1,036 of its 1,125
# M4 tracks (flow/viterbi_unit/pins.tcl).
export DIE_AREA          = 0 0 54.0 54.0
export CORE_AREA         = 1.08 1.08 52.92 52.92
export PLACE_DENSITY     = 0.55

# M6 belongs to the top's grid, which meets the unit's M5 stripes.
export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER = M5
export IO_PLACER_H       = M4
export IO_PLACER_V       = M5

# Every port is fixed on an M4 track in chain order, so place_pins finds
# nothing left to place.
export IO_CONSTRAINTS    = $(PROJECT)/flow/viterbi_unit/pins.tcl

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPORT_METRICS    = 1

# ------------------------------------------------------------------------------
# Repair and routing
# ------------------------------------------------------------------------------
# The detailed router reuses the global router's pin access, which takes as
# long again on asap7.
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1

export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

export GND_NETS_VOLTAGES =
export PWR_NETS_VOLTAGES =
