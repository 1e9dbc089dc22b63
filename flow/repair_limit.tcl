# ==============================================================================
# repair_limit.tcl    setup-only timing repair with an iteration limit
# ==============================================================================

# A session with both corners gives the divided clock the slow corner's
# latency up to its divider at the fast corner too, and its hold repair then
# stalls at the first unit's inputs. The flow's own repairs therefore fix
# setup alone, and flow/hold_repair.tcl repairs hold one corner a session.
# Setup repair reaches its worst slack within a few hundred moves and then
# spends far longer on the total, so the moves are limited.
if {[info commands stock_repair_timing_helper] eq ""} {
    rename repair_timing_helper stock_repair_timing_helper
    proc repair_timing_helper {args} {
        stock_repair_timing_helper -setup -max_iterations 600 {*}$args
    }
}
