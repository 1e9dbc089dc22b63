# ==============================================================================
# buffering_limits.tcl    fanout and wire limits for the flow's buffering
# ==============================================================================

# Without a fanout limit, repair_design buffers the trim select, 170 loads
# along the port edge, as one chain of 28 buffers, 1 ns deep. With a limit
# it builds a tree. The limit is the flow's own and not part of the sign-off
# constraints.
set_max_fanout 16 [current_design]

# The divided clock's net is left to the tree builder, or the long-wire repair
# below would put repeaters between the clock buffer and the tree's root.
# flow/step_hooks.tcl releases it before the tree.
set_dont_touch [get_nets clk_logic]

# The reset reaches 43 units along 1.4 mm of rows, and unbuffered it arrived
# 1.9 ns late. Every call of repair_design gets repeaters at most 150 um
# apart, unless it gives its own length.
if {[info commands stock_repair_design] eq ""} {
    rename repair_design stock_repair_design
    proc repair_design {args} {
        if {[lsearch -exact $args -max_wire_length] < 0} {
            set args [linsert $args 0 -max_wire_length 150]
        }
        stock_repair_design {*}$args
    }
}
