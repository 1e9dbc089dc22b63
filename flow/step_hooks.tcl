# ==============================================================================
# step_hooks.tcl    hooks ahead of the tree and global routing
# ==============================================================================

set flow_folder [file dirname [file normalize [info script]]]
source $flow_folder/placement_reach.tcl
source $flow_folder/repair_limit.tcl
