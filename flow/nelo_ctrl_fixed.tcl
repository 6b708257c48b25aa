# ----------------------------------------------------------------------------
# nelo_ctrl_fixed.tcl    flag cells of nelo_ctrl at fixed sites
# ----------------------------------------------------------------------------

# Sourced by route.tcl after the taps are in. The flag cells are fixed in the
# first row with gaps of 1, 2, 3 and 4 sites between them, which only the
# fillers may close. Placement blockages keep logic out of the gaps, and
# route.tcl removes them before filling.

set fixed_row   0
set fixed_cells {
    flag_gate_lc   1
    flag_drive_lc  2
    flag_gate      3
    flag_drive     4
    flag_buffer    0
}

# ------------------------------------------------------------------- row ---

set block [ord::get_db_block]
set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
set step  [expr {round($site_width * $dbu)}]

set row [lindex [lsort -command {apply {{a b} {
    expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]] $fixed_row]
set y      [[$row getBBox] yMin]
set y1     [[$row getBBox] yMax]
set orient [$row getOrient]

set span 0
foreach {name gap} $fixed_cells {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "fixed cell $name is not in $netlist"
    }
    incr span [expr {[[$inst getMaster] getWidth] + $gap * $step}]
}

# The cells go to the right end of the rightmost free stretch of the row
# that holds them and their gaps, clear of the taps.
set taken {}
foreach other [$block getInsts] {
    set box [$other getBBox]
    if {[$other isPlaced] && [$box yMin] == $y} {
        lappend taken [list [$box xMin] [$box xMax]]
    }
}
set start [[$row getBBox] xMin]
set x     {}
foreach box [concat [lsort -integer -index 0 $taken] [list [list [[$row getBBox] xMax] {}]]] {
    lassign $box x0 x1
    if {$x0 - $start >= $span} {
        set x [expr {$x0 - $span}]
    }
    if {$x1 ne ""} {
        set start [expr {max($start, $x1)}]
    }
}
if {$x eq ""} {
    error "[$row getName] has no free stretch of [expr {$span / $step}] sites for the fixed cells"
}

# ---------------------------------------------------------------- placing ---

set gaps {}
foreach {name gap} $fixed_cells {
    set inst  [$block findInst $name]
    set width [[$inst getMaster] getWidth]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    incr x $width
    if {$gap > 0} {
        set x1 [expr {$x + $gap * $step}]
        create_blockage -region [list [expr {double($x) / $dbu}]  [expr {double($y) / $dbu}] \
                                      [expr {double($x1) / $dbu}] [expr {double($y1) / $dbu}]]
        lappend gaps [format "%d site%s at x = %.2f um" $gap [expr {$gap == 1 ? "" : "s"}] \
                                                  [expr {double($x) / $dbu}]]
        set x $x1
    }
}
puts "fixed cells: [llength $gaps] gaps in [$row getName], [join $gaps {, }]"
