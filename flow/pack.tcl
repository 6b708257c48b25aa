# ----------------------------------------------------------------------------
# pack.tcl    row packing with whole tap cells as filler
# ----------------------------------------------------------------------------

# The row cells carry their NWell and ThickGateOx only 0.31 um past their
# sides, so any bare gap in a row breaks NW.c1, NW.b or TGO.e, and the library
# has no filler cell yet. Every free stretch of a row is therefore filled with
# taps. Cells are moved so that each gap is a whole number of taps, and each
# segment between two fixed cells must then hold a width that differs from its
# own length by a whole number of taps.

proc site_count {length site} {
    return [expr {$length / $site}]
}

proc segment_sites {segment} {
    return [site_count [expr {[dict get $segment x1] - [dict get $segment x0]}] \
                       [dict get $segment site]]
}

# -------------------------------------------------------------- segments ---

proc row_segments {block} {
    set segments {}
    set rows [lsort -command {apply {{a b} {
        expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
    set index 0
    foreach row $rows {
        set box    [$row getBBox]
        set site   [[$row getSite] getWidth]
        set y      [$box yMin]
        set fixed  {}
        set in_row {}
        foreach inst [$block getInsts] {
            set bbox [$inst getBBox]
            if {[$bbox yMin] == $y && [$inst getPlacementStatus] in {FIRM LOCKED}} {
                lappend fixed [list [$bbox xMin] [$bbox xMax]]
            }
        }
        set x [$box xMin]
        foreach span [concat [lsort -integer -index 0 $fixed] [list [list [$box xMax] [$box xMax]]]] {
            lassign $span start end
            if {$start > $x} {
                lappend in_row [dict create row $row y $y x0 $x x1 $start \
                    site $site orient [$row getOrient]]
            }
            set x [expr {max($x, $end)}]
        }
        if {[incr index] % 2 == 0} {
            set in_row [lreverse $in_row]
        }
        lappend segments {*}$in_row
    }
    return $segments
}

proc movable_cells {block} {
    set rows {}
    foreach inst [$block getInsts] {
        if {[$inst getPlacementStatus] ni {FIRM LOCKED COVER}} {
            set bbox [$inst getBBox]
            dict lappend rows [$bbox yMin] [list [$bbox yMin] [$bbox xMin] [$bbox getDX] $inst]
        }
    }
    set cells {}
    set index 0
    foreach y [lsort -integer [dict keys $rows]] {
        set order [expr {[incr index] % 2 ? "-increasing" : "-decreasing"}]
        lappend cells {*}[lsort -integer $order -index 1 [dict get $rows $y]]
    }
    return $cells
}

# ------------------------------------------------------------ assignment ---

# Cells keep their order, which snakes through the rows from the bottom left,
# and are cut into runs, one for each segment, by dynamic programming on the
# distance moved.
proc distance_to {cell segment} {
    lassign $cell y x width
    set dy [expr {abs($y - [dict get $segment y])}]
    set dx [expr {max(0, [dict get $segment x0] - $x, $x + $width - [dict get $segment x1])}]
    return [expr {$dx + $dy}]
}

proc assign_runs {cells segments unit} {
    set n [llength $cells]
    set m [llength $segments]
    set cost(0,0) 0
    for {set j 0} {$j < $m} {incr j} {
        set segment [lindex $segments $j]
        set site    [dict get $segment site]
        set length  [segment_sites $segment]
        for {set i 0} {$i <= $n} {incr i} {
            if {![info exists cost($i,$j)]} {
                continue
            }
            set width 0
            set moved 0
            for {set k $i} {$k <= $n} {incr k} {
                if {$k > $i} {
                    set cell [lindex $cells [expr {$k - 1}]]
                    incr width [site_count [lindex $cell 2] $site]
                    incr moved [distance_to $cell $segment]
                }
                if {$width > $length} {
                    break
                }
                if {($length - $width) % $unit != 0} {
                    continue
                }
                set total [expr {$cost($i,$j) + $moved}]
                set next  [expr {$j + 1}]
                if {![info exists cost($k,$next)] || $total < $cost($k,$next)} {
                    set cost($k,$next) $total
                    set from($k,$next) $i
                }
            }
        }
    }
    if {![info exists cost($n,$m)]} {
        error "no packing of $n cells into $m row segments leaves gaps of whole taps"
    }
    set runs {}
    set k $n
    for {set j $m} {$j > 0} {incr j -1} {
        set i $from($k,$j)
        set runs [linsert $runs 0 [lrange $cells $i [expr {$k - 1}]]]
        set k $i
    }
    return $runs
}

# --------------------------------------------------------------- placing ---

# Cells whose widths are not whole taps are brought together in the packing
# order, in groups whose widths add up to whole taps, because a segment of
# whole taps can take such cells only in those groups. Each group moves to the
# place of its last cell.
proc group_residues {cells site unit} {
    set grouped {}
    set held    {}
    set sum     0
    foreach cell $cells {
        set part [expr {[site_count [lindex $cell 2] $site] % $unit}]
        if {$part == 0} {
            lappend grouped $cell
            continue
        }
        lappend held $cell
        set sum [expr {($sum + $part) % $unit}]
        if {$sum == 0} {
            lappend grouped {*}$held
            set held {}
        }
    }
    lappend grouped {*}$held
    return $grouped
}

proc place_run {block run segment master prefix} {
    set step   [$master getWidth]
    set y      [dict get $segment y]
    set orient [dict get $segment orient]
    set x      [dict get $segment x0]
    set end    [dict get $segment x1]
    set run    [lsort -integer -index 1 $run]
    set rest   0
    foreach cell $run {
        incr rest [lindex $cell 2]
    }
    set gaps {}
    foreach cell $run {
        lassign $cell - want width inst
        set room [expr {$end - $x - $rest}]
        set gap  [expr {min($room, max(0, round(double($want - $x) / $step)) * $step)}]
        lappend gaps [list $x $gap]
        incr x $gap
        $inst setOrient $orient
        $inst setLocation $x $y
        incr x $width
        incr rest [expr {-$width}]
    }
    lappend gaps [list $x [expr {$end - $x}]]

    set added 0
    foreach span $gaps {
        lassign $span start gap
        for {set offset 0} {$offset < $gap} {incr offset $step} {
            set name "${prefix}_[[dict get $segment row] getName]_[expr {$start + $offset}]"
            set inst [odb::dbInst_create $block $master $name]
            $inst setOrient $orient
            $inst setLocation [expr {$start + $offset}] $y
            $inst setPlacementStatus FIRM
            incr added
        }
    }
    return $added
}

proc pack_rows {master {prefix FILLTAP}} {
    set block    [ord::get_db_block]
    set site     [[[lindex [$block getRows] 0] getSite] getWidth]
    set unit     [site_count [$master getWidth] $site]
    set segments [row_segments $block]
    set cells    [movable_cells $block]

    set free 0
    set used 0
    foreach segment $segments {
        incr free [segment_sites $segment]
    }
    foreach cell $cells {
        incr used [site_count [lindex $cell 2] $site]
    }
    if {($free - $used) % $unit != 0} {
        error "the rows have $free free sites and the cells take $used,\
               which leaves no whole number of [$master getName] cells"
    }

    if {[catch {assign_runs $cells $segments $unit} runs]} {
        set runs [assign_runs [group_residues $cells $site $unit] $segments $unit]
    }
    set added    0
    foreach run $runs segment $segments {
        incr added [place_run $block $run $segment $master $prefix]
    }

    set moved 0
    set worst 0
    foreach cell $cells {
        lassign $cell y x - inst
        set bbox [$inst getBBox]
        set step [expr {abs([$bbox xMin] - $x) + abs([$bbox yMin] - $y)}]
        incr moved $step
        set worst [expr {max($worst, $step)}]
    }
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    puts [format "pack_rows: %d segments, %d %s cells as filler, moves %.2f um in all, %.2f um at most" \
        [llength $segments] $added [$master getName] \
        [expr {double($moved) / $dbu}] [expr {double($worst) / $dbu}]]
    return $added
}
