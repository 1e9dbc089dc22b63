# ==============================================================================
# config.mk    ORFS configuration of the hardened decoder unit
# ==============================================================================

PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export PLATFORM          = asap7
export DESIGN_NAME       = viterbi_unit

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
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.65

# M6 belongs to the top's grid, which meets the unit's M5 stripes.
export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER = M5
export IO_PLACER_H       = M4
export IO_PLACER_V       = M5

# ------------------------------------------------------------------------------
# Repair
# ------------------------------------------------------------------------------
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

export GND_NETS_VOLTAGES =
export PWR_NETS_VOLTAGES =
