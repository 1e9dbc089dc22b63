# ==============================================================================
# clock_root.tcl    divider and clock buffer beside the clock ports
# ==============================================================================

# The placer would draw the buffer that drives clk_logic towards the middle
# of its 1.4 mm of sinks, and the divider after it, so that the divided clock
# crossed the die before its tree began. Both are fixed in the logic's strip
# beside clk1 and clk_logic, where the tree builder finds its root.
set block [ord::get_db_block]
set dbu   [$block getDefUnits]

foreach {name x y} {
    divided$_DFF_PN0_  8.64 65.88
    divided_buffer    12.96 65.88
} {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { error "clock root: no instance $name" }
    $inst setOrient R0
    $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
    $inst setPlacementStatus FIRM
}
