namespace eval igwave::refine {
    # a table entry may miss the model by this share of the bound before its interval is split
    variable share 0.25
    variable most_points 13
}

# the accuracy bound of a figure in ps: 5% or 2 ps, the larger
proc igwave::refine::bound {reference} {
    return [expr {max(0.05 * abs($reference), 2.0)}]
}

# an axis with the midpoint of every interval added
proc igwave::refine::doubled {axis} {
    if {[llength $axis] < 2} {
        error "axis {$axis} has fewer than 2 points"
    }
    set points [list [lindex $axis 0]]
    foreach left [lrange $axis 0 end-1] right [lrange $axis 1 end] {
        if {!($right > $left)} {
            error "axis {$axis} does not rise strictly"
        }
        lappend points [midpoint $left $right] $right
    }
    return $points
}

proc igwave::refine::midpoint {left right} {
    return [expr {double([format %.6g [expr {0.5 * ($left + $right)}]])}]
}

# Kit slews and loads, and for each table kind its values on the doubled
# grid. An interval is split when the bilinear lookup on the kit grid misses
# the value at any doubled point on its midline by more than a share of the
# bound. Returns the refined axes, the added points and each table on them.
proc igwave::refine::select {slews loads doubled_tables} {
    variable share
    variable most_points
    set fine_slews [doubled $slews]
    set fine_loads [doubled $loads]
    set split_slews {}
    set split_loads {}
    if {[dict size $doubled_tables] == 0} {
        error "no tables to refine"
    }
    dict for {kind rows} $doubled_tables {
        if {[llength $rows] != [llength $fine_slews]} {
            error "$kind has [llength $rows] rows for [llength $fine_slews] slews of the doubled grid"
        }
        foreach row $rows {
            if {[llength $row] != [llength $fine_loads]} {
                error "$kind has a row of [llength $row] values for [llength $fine_loads] loads of the doubled grid"
            }
        }
        set coarse [Subset $rows [Even [llength $fine_slews]] [Even [llength $fine_loads]]]
        for {set a 0} {$a < [llength $fine_slews]} {incr a} {
            for {set b 0} {$b < [llength $fine_loads]} {incr b} {
                if {$a % 2 == 0 && $b % 2 == 0} continue
                set value [lindex $rows $a $b]
                set lookup [igwave::interp::bilinear $slews $loads $coarse \
                    [lindex $fine_slews $a] [lindex $fine_loads $b]]
                if {abs($lookup - $value) <= $share * [bound $value]} continue
                if {$a % 2} {
                    dict set split_slews [expr {$a / 2}] 1
                }
                if {$b % 2} {
                    dict set split_loads [expr {$b / 2}] 1
                }
            }
        }
    }

    set keep_slews {}
    for {set a 0} {$a < [llength $fine_slews]} {incr a} {
        if {$a % 2 == 0 || [dict exists $split_slews [expr {$a / 2}]]} {
            lappend keep_slews $a
        }
    }
    set keep_loads {}
    for {set b 0} {$b < [llength $fine_loads]} {incr b} {
        if {$b % 2 == 0 || [dict exists $split_loads [expr {$b / 2}]]} {
            lappend keep_loads $b
        }
    }
    if {[llength $keep_slews] > $most_points || [llength $keep_loads] > $most_points} {
        error "refined grid of [llength $keep_slews] slews and [llength $keep_loads] loads\
            is past $most_points points per axis"
    }

    set refined [dict create \
        slews [lmap a $keep_slews {lindex $fine_slews $a}] \
        loads [lmap b $keep_loads {lindex $fine_loads $b}] \
        added_slews [lmap a $keep_slews {expr {$a % 2 ? [lindex $fine_slews $a] : [continue]}}] \
        added_loads [lmap b $keep_loads {expr {$b % 2 ? [lindex $fine_loads $b] : [continue]}}]]
    set tables {}
    dict for {kind rows} $doubled_tables {
        dict set tables $kind [Subset $rows $keep_slews $keep_loads]
    }
    dict set refined tables $tables
    return $refined
}

proc igwave::refine::Even {count} {
    set indexes {}
    for {set i 0} {$i < $count} {incr i 2} {
        lappend indexes $i
    }
    return $indexes
}

proc igwave::refine::Subset {rows keep_rows keep_columns} {
    return [lmap a $keep_rows {
        set row [lindex $rows $a]
        lmap b $keep_columns {lindex $row $b}
    }]
}
