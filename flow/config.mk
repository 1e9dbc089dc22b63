# ==============================================================================
# config.mk    ORFS configuration of lane_logic around 43 decoder units
# ==============================================================================

PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
UNIT    := $(WORK_HOME)/results/asap7/viterbi_unit/base

export PLATFORM           = asap7
export DESIGN_NAME        = lane_logic

# The units come from their Liberty view. With their source among the files,
# slang would pass its parameters to that view, which has none.
export VERILOG_FILES      = $(filter-out %/viterbi_unit.sv,$(sort $(wildcard $(PROJECT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/lane_logic.sdc

# ------------------------------------------------------------------------------
# Hardened unit
# ------------------------------------------------------------------------------
export ADDITIONAL_LEFS    = $(UNIT)/viterbi_unit.lef
export ADDITIONAL_LIBS    = $(UNIT)/viterbi_unit_slow.lib
export ADDITIONAL_GDS     = $(UNIT)/6_final.gds

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES) $(UNIT)/viterbi_unit_slow.lib
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES) $(UNIT)/viterbi_unit_fast.lib
export ADDER_MAP_FILE     =

# ABC buffers wide fanouts as chains of ten-load buffers, 700 ps deep on the
# trim select and on the units' enable. They go, and placement rebuffers.
export REMOVE_ABC_BUFFERS = 1

# ------------------------------------------------------------------------------
# Floorplan and grid
# ------------------------------------------------------------------------------
# Seven columns and rows of 71.28 um slots, each a 64.8 um unit inside a
# 6.48 um channel, with 5.4 um of core margin. The core is no larger than the
# array, because the global placer's fillers and bins follow the free area:
# with a core sized by utilization each pass took 5 minutes. Its
# timing-driven passes crashed in the rebuffering (RequiredCmp assertion).
export DIE_AREA           = 0 0 509.76 509.76
export CORE_AREA          = 5.4 5.4 504.36 504.36
export PLACE_DENSITY      = 0.50
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN  = 0
export SKIP_REPORT_METRICS = 1

# The ports sit on the bottom edge below the middle columns, the shortest way
# to the lane logic's place in the array. Spread around the die, they drew
# the trim multiplexers to all four edges and the trim select across them.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:* -exclude top:* \
                            -exclude bottom:0-140 -exclude bottom:370-510

export MACRO_PLACEMENT_TCL = $(PROJECT)/flow/macro_placement.tcl
export PDN_TCL            = $(PLATFORM_DIR)/openRoad/pdn/BLOCKS_grid_strategy.tcl
export PRE_FLOORPLAN_TCL  = $(PROJECT)/flow/keep_divider.tcl
export PRE_RESIZE_TCL     = $(PROJECT)/flow/fanout_limit.tcl
export PRE_DETAIL_PLACE_TCL = $(PROJECT)/flow/placement_reach.tcl
export PRE_CTS_TCL        = $(PROJECT)/flow/step_hooks.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT)/flow/step_hooks.tcl

# ------------------------------------------------------------------------------
# Repair and routing
# ------------------------------------------------------------------------------
# Fillers go in with the finishing step, flow/finish.tcl.
export FILL_CELLS         =

# The detailed router reuses the global router's pin access, which takes as
# long again on asap7.
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1

# Repair after the tree reaches its worst slack within minutes, then spends
# far longer on the total. It repairs only the worst 5% of the endpoints.
export TNS_END_PERCENT    = 5

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

export GND_NETS_VOLTAGES  =
export PWR_NETS_VOLTAGES  =
