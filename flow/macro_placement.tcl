# ==============================================================================
# macro_placement.tcl    decoder units in two chained rows
# ==============================================================================
# Unit 0 starts the lower row at its west end and the chain runs east to the
# last unit of that row. The upper row runs back west, each unit mirrored left
# to right, so that every unit's outputs face the next unit's inputs at the
# same height across a channel. The row turn lies at the east end, and the
# chain ends above the lower row's second unit, which leaves the slot above
# unit 0 and a strip west of it to lane_logic's own cells.

set block [ord::get_db_block]
set dbu   [$block getDefUnits]

# Origins on a 2.16 um grid keep the units' M4 pins on the top's M4 tracks
# (0.048 um pitch), their M5 stripes on its M5 pitch and their rows on its
# rows (0.27 um).
set grid 2.16

set west    [expr {12 * $grid}]   ;# 25.92 um: the logic's strip beside unit 0
set bottom  [expr {4 * $grid}]    ;#  8.64 um: rows below the lower units
set channel [expr {3 * $grid}]    ;#  6.48 um between neighbours and between rows
set lower   22                    ;# units in the lower row

# ------------------------------------------------------------------------------
# Units by index
# ------------------------------------------------------------------------------
set units {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] isBlock] && [regexp {unit\\?\[(\d+)\\?\]} [$inst getName] -> index]} {
        lappend units [list $index $inst]
    }
}
set count [llength $units]
if {$count < 2 || $count > 2 * $lower} {
    error "macro placement: $count units for two rows of $lower"
}

set master [[lindex $units 0 1] getMaster]
set size   [expr {[$master getWidth] / double($dbu)}]
if {abs($size / $grid - round($size / $grid)) > 1e-6} {
    error "macro placement: unit width $size um is off the $grid um grid"
}
set pitch  [expr {$size + $channel}]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
foreach entry [lsort -integer -index 0 $units] {
    lassign $entry index inst
    if {$index < $lower} {
        set column $index
        set row    0
        set orient R0
    } else {
        # Upper row: unit $lower sits above unit $lower - 1 and the row runs west
        set column [expr {2 * $lower - 1 - $index}]
        set row    1
        set orient MY
    }
    set x [expr {round(($west + $column * $pitch) * $dbu)}]
    set y [expr {round(($bottom + $row * $pitch) * $dbu)}]

    # setLocation places the mirrored outline itself at (x, y); setOrigin
    # would move it one width west.
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
}
puts "macro placement: $count units in rows of $lower and [expr {$count - $lower}]"
