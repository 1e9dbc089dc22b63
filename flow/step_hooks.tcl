# ==============================================================================
# step_hooks.tcl    hooks ahead of the tree and global routing
# ==============================================================================

set flow_folder [file dirname [file normalize [info script]]]
source $flow_folder/placement_reach.tcl
source $flow_folder/repair_limit.tcl

# Released for the tree builder after flow/buffering_limits.tcl held it
unset_dont_touch [get_nets clk_logic]

# Clock nets are routed on M4 to M7, while the platform estimates them with
# 2.5 times M5's resistance. With that estimate the tree builder balanced the
# registers to the units with delay buffers whose delay, unlike the wire's,
# moves with the corner, and they drifted 400 ps apart at both corners. An
# estimate on M7 leaves the registers too early at the slow corner.
set_wire_rc -clock -layer M5
