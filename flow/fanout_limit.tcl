# ==============================================================================
# fanout_limit.tcl    fanout limit for the flow's buffering
# ==============================================================================

# Without a fanout limit, repair_design buffers the trim select, 170 loads
# along the bottom edge, as one chain of 28 buffers, 1 ns deep. With a limit
# it builds a tree. The limit is the flow's own and not part of the sign-off
# constraints.
set_max_fanout 16 [current_design]
