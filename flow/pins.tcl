# ==============================================================================
# pins.tcl    lane_logic clock ports
# ==============================================================================

# The clock ports sit mid-west, level with the channel between the rows,
# beside the divider and the root of the tree (flow/clock_root.tcl).
set_io_pin_constraint -pin_names {clk1 clk_logic} -region left:63-69
