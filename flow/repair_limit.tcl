# ==============================================================================
# repair_limit.tcl    iteration limit of the flow's timing repair
# ==============================================================================

# After the tree, repair reaches its worst slack within about 150 moves and
# then stays there for over ten minutes. The limit ends it there.
if {[info commands stock_repair_timing_helper] eq ""} {
    rename repair_timing_helper stock_repair_timing_helper
    proc repair_timing_helper {args} {
        stock_repair_timing_helper -max_iterations 150 {*}$args
    }
}
