package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval refine_test {
    proc rounded {values} {
        lmap value $values {format %.6g $value}
    }

    proc rounded_table {rows} {
        lmap row $rows {rounded $row}
    }

    # kit axes of four points, so every axis has three intervals
    variable slews {10 20 40 80}
    variable loads {1 2 4 8}
    variable fine_slews [igwave::refine::doubled $slews]
    variable fine_loads [igwave::refine::doubled $loads]

    # f = a + b s + c l + d s l on the doubled grid, which bilinear lookup
    # on the kit grid meets exactly
    proc plane {a b c d {slews {}} {loads {}}} {
        variable fine_slews
        variable fine_loads
        if {$slews eq ""} {
            set slews $fine_slews
        }
        if {$loads eq ""} {
            set loads $fine_loads
        }
        lmap s $slews {
            lmap l $loads {expr {$a + $b * $s + $c * $l + $d * $s * $l}}
        }
    }

    # one doubled-grid entry moved by delta ps
    proc moved {rows a b delta} {
        lset rows $a $b [expr {[lindex $rows $a $b] + $delta}]
        return $rows
    }

    # corners of 41.5, 94, 129 and 304 ps, and 79 ps at slew 30 and load 2
    variable steep [plane 24 1.0 5.0 0.25]

    # every value below 40 ps, and 7.2 ps at slew 30 and load 2
    variable shallow [plane 2 0.1 0.5 0.02]

    proc added {rows} {
        variable slews
        variable loads
        set refined [igwave::refine::select $slews $loads [dict create cell_rise $rows]]
        list [rounded [dict get $refined added_slews]] [rounded [dict get $refined added_loads]]
    }
}

# bound

test refine-bound-1 {5% of 40 ps is exactly the 2 ps floor} -body {
    igwave::refine::bound 40.0
} -result 2.0

test refine-bound-2 {just under the crossover the 2 ps floor holds} -body {
    igwave::refine::bound 39.9
} -result 2.0

test refine-bound-3 {just past the crossover 5% holds: 40.1 ps gives 2.005 ps} -body {
    refine_test::rounded [igwave::refine::bound 40.1]
} -result 2.005

test refine-bound-4 {a negative reference takes its magnitude: -60 ps gives 3 ps} -body {
    igwave::refine::bound -60
} -result 3.0

test refine-bound-5 {a zero reference gives the floor} -body {
    igwave::refine::bound 0
} -result 2.0

# midpoint and doubled

test refine-midpoint-1 {the midpoint of two load points} -body {
    refine_test::rounded [igwave::refine::midpoint 0.36 0.72]
} -result 0.54

test refine-midpoint-2 {the midpoint keeps 6 significant digits: 1234568 becomes 1234570} -body {
    igwave::refine::midpoint 1234567 1234569
} -result 1234570.0

test refine-midpoint-3 {a binary rounding tail is dropped: 0.1 and 0.2 give 0.15 exactly} -body {
    expr {[igwave::refine::midpoint 0.1 0.2] == 0.15}
} -result 1

test refine-doubled-1 {every interval gets its midpoint and the kit points stay as given} -body {
    igwave::refine::doubled {5 10 20 40}
} -result {5 7.5 10 15.0 20 30.0 40}

test refine-doubled-2 {an axis of one point fails} -body {
    igwave::refine::doubled {5}
} -returnCodes error -result {axis {5} has fewer than 2 points}

test refine-doubled-3 {an axis with a repeated point fails} -body {
    igwave::refine::doubled {5 10 10 40}
} -returnCodes error -result {axis {5 10 10 40} does not rise strictly}

test refine-doubled-4 {a falling axis fails} -body {
    igwave::refine::doubled {40 20 10}
} -returnCodes error -result {axis {40 20 10} does not rise strictly}

# select on smooth tables

test refine-select-1 {a table that is bilinear on the doubled grid adds no point} -body {
    set refined [igwave::refine::select $refine_test::slews $refine_test::loads \
        [dict create cell_rise $refine_test::steep cell_fall $refine_test::shallow]]
    list [dict get $refined slews] [dict get $refined loads] [dict get $refined added_slews] \
        [dict get $refined added_loads] [dict keys [dict get $refined tables]]
} -result {{10 20 40 80} {1 2 4 8} {} {} {cell_rise cell_fall}}

test refine-select-2 {with no point added each table is its kit-grid subset} -body {
    set refined [igwave::refine::select $refine_test::slews $refine_test::loads \
        [dict create cell_rise $refine_test::steep]]
    refine_test::rounded_table [dict get $refined tables cell_rise]
} -result {{41.5 49 64 94} {54 64 84 124} {79 94 124 184} {129 154 204 304}}

# select on tables with a bend

test refine-select-bend-1 {a peak at the centre of slew 20 to 40 and load 2 to 4 adds slew 30 and load 3 only} -body {
    set rows [refine_test::moved $refine_test::steep 3 3 6.0]
    set refined [igwave::refine::select $refine_test::slews $refine_test::loads [dict create cell_rise $rows]]
    list [refine_test::rounded [dict get $refined slews]] [refine_test::rounded [dict get $refined loads]] \
        [refine_test::rounded [dict get $refined added_slews]] [refine_test::rounded [dict get $refined added_loads]]
} -result {{10 20 30 40 80} {1 2 3 4 8} 30 3}

test refine-select-bend-2 {the refined table holds the peak at slew 30 and load 3 and the plane elsewhere} -body {
    set rows [refine_test::moved $refine_test::steep 3 3 6.0]
    set refined [igwave::refine::select $refine_test::slews $refine_test::loads [dict create cell_rise $rows]]
    refine_test::rounded_table [dict get $refined tables cell_rise]
} -result {{41.5 49 56.5 64 94} {54 64 74 84 124} {66.5 79 97.5 104 154} {79 94 109 124 184} {129 154 179 204 304}}

test refine-select-bend-3 {a kink at slew 30 on every load splits slew 20 to 40 and, through the cell centres on that line, every load interval} -body {
    # g(s) = max(0, 30 - s) is linear on 10 to 20 and 40 to 80, and the
    # kit-grid lookup at slew 30 reads 5 ps high at every load
    set rows $refine_test::steep
    foreach a {0 1 2} s {10 15 20} {
        for {set b 0} {$b < 7} {incr b} {
            set rows [refine_test::moved $rows $a $b [expr {30.0 - $s}]]
        }
    }
    refine_test::added $rows
} -result {30 {1.5 3 6}}

test refine-select-bend-4 {a miss in one table kind splits the interval for every kind} -body {
    set refined [igwave::refine::select $refine_test::slews $refine_test::loads \
        [dict create cell_rise $refine_test::steep cell_fall [refine_test::moved $refine_test::shallow 5 0 1.0]]]
    list [refine_test::rounded [dict get $refined slews]] \
        [refine_test::rounded_table [lrange [dict get $refined tables cell_rise] 2 3]] \
        [refine_test::rounded_table [lrange [dict get $refined tables cell_fall] 2 3]]
} -result {{10 20 40 60 80} {{79 94 124 184} {104 124 164 244}} {{7.3 8.6 11.2 16.4} {10.7 11.4 14.8 21.6}}}

# share of the bound that splits, at the 2 ps floor (threshold 0.5 ps)

test refine-share-1 {a slew midline entry 0.499 ps above the lookup is inside the share} -body {
    refine_test::added [refine_test::moved $refine_test::shallow 3 2 0.499]
} -result {{} {}}

test refine-share-2 {a slew midline entry 0.501 ps above the lookup splits its slew interval only} -body {
    refine_test::added [refine_test::moved $refine_test::shallow 3 2 0.501]
} -result {30 {}}

test refine-share-3 {a slew midline entry 0.501 ps below the lookup splits as well} -body {
    refine_test::added [refine_test::moved $refine_test::shallow 3 2 -0.501]
} -result {30 {}}

test refine-share-4 {a load midline entry 0.499 ps off is inside the share} -body {
    refine_test::added [refine_test::moved $refine_test::shallow 2 3 -0.499]
} -result {{} {}}

test refine-share-5 {a load midline entry 0.501 ps off splits its load interval only} -body {
    refine_test::added [refine_test::moved $refine_test::shallow 2 3 -0.501]
} -result {{} 3}

# share at 5% of a 79 ps lookup
#
# A miss m splits where m > 0.0125 (79 + m), that is past 1.0 ps. A bound
# taken from the lookup instead of the value would split past 0.9875 ps.

test refine-share-6 {an entry 0.99 ps above a 79 ps lookup is inside a quarter of its own 5% bound} -body {
    refine_test::added [refine_test::moved $refine_test::steep 3 2 0.99]
} -result {{} {}}

test refine-share-7 {an entry 1.01 ps above a 79 ps lookup is past a quarter of its own 5% bound} -body {
    refine_test::added [refine_test::moved $refine_test::steep 3 2 1.01]
} -result {30 {}}

# point cap of 13 per axis

namespace eval refine_test {
    # Eight kit points give 15 on the doubled grid. Each moved entry sits on
    # a midline of the long axis at a kit point of the short one and splits
    # one interval of the long axis.
    proc capped {count axis} {
        set long [igwave::refine::doubled {1 2 3 4 5 6 7 8}]
        set short [igwave::refine::doubled {1 2}]
        if {$axis eq "slews"} {
            set rows [plane 2 0.1 0.5 0.0 $long $short]
            for {set k 0} {$k < $count} {incr k} {
                set rows [moved $rows [expr {2 * $k + 1}] 0 1.0]
            }
            set refined [igwave::refine::select {1 2 3 4 5 6 7 8} {1 2} [dict create cell_rise $rows]]
        } else {
            set rows [plane 2 0.1 0.5 0.0 $short $long]
            for {set k 0} {$k < $count} {incr k} {
                set rows [moved $rows 0 [expr {2 * $k + 1}] 1.0]
            }
            set refined [igwave::refine::select {1 2} {1 2 3 4 5 6 7 8} [dict create cell_rise $rows]]
        }
        return [llength [dict get $refined $axis]]
    }
}

test refine-cap-1 {five split slew intervals give 13 slews, the cap} -body {
    refine_test::capped 5 slews
} -result 13

test refine-cap-2 {six split slew intervals give 14 slews, past the cap} -body {
    refine_test::capped 6 slews
} -returnCodes error -result {refined grid of 14 slews and 2 loads is past 13 points per axis}

test refine-cap-3 {five split load intervals give 13 loads, the cap} -body {
    refine_test::capped 5 loads
} -result 13

test refine-cap-4 {six split load intervals give 14 loads, past the cap} -body {
    refine_test::capped 6 loads
} -returnCodes error -result {refined grid of 2 slews and 14 loads is past 13 points per axis}

# garbled input

test refine-input-1 {a table with a row too few fails} -body {
    igwave::refine::select $refine_test::slews $refine_test::loads \
        [dict create cell_rise [lrange $refine_test::steep 0 end-1]]
} -returnCodes error -result {cell_rise has 6 rows for 7 slews of the doubled grid}

test refine-input-2 {a table with a row too many fails} -body {
    igwave::refine::select $refine_test::slews $refine_test::loads \
        [dict create cell_rise [linsert $refine_test::steep end [lindex $refine_test::steep end]]]
} -returnCodes error -result {cell_rise has 8 rows for 7 slews of the doubled grid}

test refine-input-3 {a row one value short fails, naming its kind} -body {
    set rows $refine_test::shallow
    lset rows 4 [lrange [lindex $rows 4] 0 end-1]
    igwave::refine::select $refine_test::slews $refine_test::loads \
        [dict create cell_rise $refine_test::steep fall_transition $rows]
} -returnCodes error -result {fall_transition has a row of 6 values for 7 loads of the doubled grid}

test refine-input-4 {a table given on the kit grid, not the doubled one, fails} -body {
    igwave::refine::select $refine_test::slews $refine_test::loads \
        [dict create cell_rise [refine_test::plane 24 1.0 5.0 0.25 $refine_test::slews $refine_test::loads]]
} -returnCodes error -result {cell_rise has 4 rows for 7 slews of the doubled grid}

test refine-input-5 {a kit axis of one point fails} -body {
    igwave::refine::select {10} $refine_test::loads [dict create cell_rise {{1 2 3 4 5 6 7}}]
} -returnCodes error -result {axis {10} has fewer than 2 points}

test refine-input-6 {a falling kit axis fails} -body {
    igwave::refine::select $refine_test::slews {8 4 2 1} [dict create cell_rise $refine_test::steep]
} -returnCodes error -result {axis {8 4 2 1} does not rise strictly}

test refine-input-7 {a value that is not a number fails} -body {
    igwave::refine::select $refine_test::slews $refine_test::loads \
        [dict create cell_rise [lreplace $refine_test::steep 3 3 [lreplace [lindex $refine_test::steep 3] 2 2 garbled]]]
} -returnCodes error -match glob -result {*non-numeric*}

test refine-input-8 {no table to refine fails} -body {
    igwave::refine::select {5 10 20} {1 2 4} {}
} -returnCodes error -result {no tables to refine}

cleanupTests
