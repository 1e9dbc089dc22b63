# ==============================================================================
# post_cts.tcl    port delays from the built tree, then timing repair
# ==============================================================================

# The SDC counts port delays from the registers' mean clock arrival, which
# exists only once the tree is built, so it is read again before the repair
# that the flow's own step skips (SKIP_CTS_REPAIR_TIMING).
set ::clock_tree_built 1
estimate_parasitics -placement
source $::env(LANE_LOGIC_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
