# ==============================================================================
# hold_repair.tcl    hold repair after the tree, one corner a session
# ==============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 4_cts.odb 4_cts.sdc
source [file join [file dirname [file normalize [info script]]] step_hooks.tcl]

# The flow's list of cells not to use holds the hold cells, whose delay at
# the slow corner is three times that at the fast one.
set_dont_use $::env(DONT_USE_CELLS)

estimate_parasitics -placement
set_propagated_clock [all_clocks]
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose
detailed_placement
check_placement -verbose

report_worst_slack -min -digits 1
orfs_write_db $::env(RESULTS_DIR)/4_cts.odb
