# ==============================================================================
# macro_placement.tcl    decoder units on a 7 x 7 grid around the logic
# ==============================================================================

set block   [ord::get_db_block]
set core    [$block getCoreArea]
set columns 7
set rows    7

# The middle two rows leave three slots each to the lane logic.
proc is_hole {row column} {
    expr {$row >= 2 && $row <= 3 && $column >= 2 && $column <= 4}
}

set slots {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {![is_hole $row $column]} { lappend slots [list $row $column] }
    }
}

# ------------------------------------------------------------------------------
# Units by index, each centred in its slot
# ------------------------------------------------------------------------------
set units {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] isBlock] && [regexp {unit\\?\[(\d+)\\?\]} [$inst getName] -> index]} {
        lappend units [list $index $inst]
    }
}
if {[llength $units] > [llength $slots]} {
    error "[llength $units] units for [llength $slots] slots"
}

set pitch_x [expr {([$core xMax] - [$core xMin]) / $columns}]
set pitch_y [expr {([$core yMax] - [$core yMin]) / $rows}]

# Origins on a 2.16 um grid keep the units' M4 and M5 pins on the top's tracks
# and their rows on its rows.
set grid [expr {round(2.16 * [$block getDefUnits])}]

foreach entry [lsort -integer -index 0 $units] slot [lrange $slots 0 [expr {[llength $units] - 1}]] {
    lassign $entry index inst
    lassign $slot row column
    set master [$inst getMaster]
    set x [expr {[$core xMin] + $column * $pitch_x + ($pitch_x - [$master getWidth]) / 2}]
    set y [expr {[$core yMin] + $row * $pitch_y + ($pitch_y - [$master getHeight]) / 2}]
    set x [expr {$x / $grid * $grid}]
    set y [expr {$y / $grid * $grid}]
    $inst setOrient R0
    $inst setOrigin $x $y
    $inst setPlacementStatus FIRM
}
