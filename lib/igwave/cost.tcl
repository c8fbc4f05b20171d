namespace eval igwave::cost {}

# transistor transients of a brute-force table: every arc, both output edges, every grid point
proc igwave::cost::brute_force_count {arcs slews loads} {
    if {![string is integer -strict $arcs] || $arcs < 0} {
        error "arc count [list $arcs] is not a count"
    }
    return [expr {$arcs * 2 * [llength $slews] * [llength $loads]}]
}

# runs, analyses and CPU seconds added up over cost entries; an entry
# without its CPU time fails, because a missing figure is no zero
proc igwave::cost::total {entries what} {
    set runs 0
    set analyses 0
    set cpu 0.0
    foreach entry $entries {
        foreach key {runs analyses cpu} {
            if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                error "$what: a run has no $key figure"
            }
        }
        incr runs [dict get $entry runs]
        incr analyses [dict get $entry analyses]
        set cpu [expr {$cpu + [dict get $entry cpu]}]
    }
    return [dict create runs $runs analyses $analyses cpu $cpu]
}

# the cost of one characterized cell: ngspice runs and table integrations
proc igwave::cost::cell {cell_dict} {
    set name [dict get $cell_dict name]
    if {![dict exists $cell_dict cost]} {
        error "$name has no cost record"
    }
    set cost [dict get $cell_dict cost]
    set spice {}
    foreach kind {logic span dc cap} {
        if {![dict exists $cost $kind]} {
            error "$name has no cost of its $kind runs"
        }
        lappend spice {*}[dict get $cost $kind]
    }
    set arcs [expr {[llength [dict get $cell_dict arcs]] + [dict size [dict get $cell_dict failed]]}]
    set grid [dict get $cell_dict grid]
    return [dict create cell $name arcs $arcs \
        spice [total $spice "$name ngspice runs"] \
        tables [total [dict get $cost tables] "$name table integrations"] \
        brute_force [brute_force_count $arcs [dict get $grid slews] [dict get $grid loads]]]
}

# direct transients of one arc at every point of the kit grid, both pin edges
proc igwave::cost::brute_force_runs {cell_data arc thresholds dest} {
    set cell [dict get $cell_data cell name]
    set grid [dict get $cell_data cell grid]
    set runs {}
    foreach pin_edge {rise fall} {
        set a 0
        foreach slew [dict get $grid slews] {
            set b 0
            foreach load [dict get $grid loads] {
                set name brute_${cell}_[dict get $arc id]_${pin_edge}_${a}_$b
                lappend runs [igwave::extract::transient_run [dict get $cell_data context] $arc $thresholds \
                    $pin_edge [expr {$slew * 1e-12}] [expr {$load * 1e-15}] $name [file join $dest $name]]
                incr b
            }
            incr a
        }
    }
    return $runs
}

# the wall time record of the characterization that made the cells
proc igwave::cost::wall {file cells} {
    if {![file exists $file]} {
        error "$file is missing, so the wall time of the characterization is unknown"
    }
    set channel [open $file r]
    set record [read $channel]
    close $channel
    foreach key {cells jobs spice tables total date} {
        if {[catch {dict exists $record $key} found] || !$found} {
            error "$file has no $key"
        }
    }
    foreach key {spice tables total} {
        if {![string is double -strict [dict get $record $key]] || [dict get $record $key] < 0} {
            error "$file: $key [list [dict get $record $key]] is not a time"
        }
    }
    if {[lsort [dict get $record cells]] ne [lsort $cells]} {
        error "$file records a characterization of [join [dict get $record cells] {, }],\
            not of the cells reported"
    }
    return $record
}

proc igwave::cost::report {costs brute corner made {wall {}}} {
    set lines {}
    lappend lines "Simulation cost at $corner"
    lappend lines ""
    lappend lines "Made by $made."
    lappend lines "CPU seconds are the user and system time of each run as bash's time builtin reports it."
    lappend lines "An analysis is one operating point, one DC sweep, one transient or one table integration."
    lappend lines ""
    lappend lines [format "%-24s %4s %6s %9s %9s %13s %9s %11s %11s" \
        cell arcs runs analyses "spice s" integrations "tables s" "brute runs" "brute s"]
    set mean [expr {[dict get $brute cpu] / [dict get $brute runs]}]
    foreach cost $costs {
        lappend lines [format "%-24s %4d %6d %9d %9.1f %13d %9.1f %11d %11.0f" \
            [dict get $cost cell] [dict get $cost arcs] \
            [dict get $cost spice runs] [dict get $cost spice analyses] [dict get $cost spice cpu] \
            [dict get $cost tables analyses] [dict get $cost tables cpu] \
            [dict get $cost brute_force] [expr {$mean * [dict get $cost brute_force]}]]
    }
    set spice 0.0
    set tables 0.0
    foreach cost $costs {
        set spice [expr {$spice + [dict get $cost spice cpu]}]
        set tables [expr {$tables + [dict get $cost tables cpu]}]
    }
    lappend lines [format "%-24s %4s %6s %9s %9.1f %13s %9.1f" all "" "" "" $spice "" $tables]
    if {$wall ne ""} {
        lappend lines ""
        lappend lines [format "The characterization of %s took %.0f s wall with %d jobs: %.0f s for the ngspice\
            runs (%.0f CPU s) and %.0f s for the table integrations (%.0f CPU s)." \
            [dict get $wall date] [dict get $wall total] [dict get $wall jobs] [dict get $wall spice] $spice \
            [dict get $wall tables] $tables]
    }
    lappend lines ""
    lappend lines [format "The brute-force table of %s %s was run in full: %d transients, %.1f CPU seconds,\
        %.3f seconds a transient at a %g ps maximum step. Each cell's brute-force seconds are that mean times\
        its count of arcs x 2 output edges x grid points." \
        [dict get $brute cell] [dict get $brute arc] [dict get $brute runs] [dict get $brute cpu] $mean \
        [expr {[dict get $igwave::extract::settings transient_step] * 1e12}]]
    return [join $lines \n]
}

# added grid points of each arc, by cell
proc igwave::cost::refinement_report {cells corner made} {
    set lines {}
    lappend lines "Grid refinement at $corner"
    lappend lines ""
    lappend lines "Made by $made."
    lappend lines "A point is added at the midpoint of a kit interval where the bilinear lookup on the kit grid"
    lappend lines "misses the CSM integration there by more than a quarter of the bound (5% or 2 ps)."
    foreach cell_dict $cells {
        set grid [dict get $cell_dict grid]
        lappend lines ""
        lappend lines "[dict get $cell_dict name]: kit slews [join [dict get $grid slews] {, }] ps,\
            kit loads [join [dict get $grid loads] {, }] fF"
        lappend lines [format "  %-20s %7s  %-36s %s" arc table "added slews (ps)" "added loads (fF)"]
        foreach arc [dict get $cell_dict arcs] {
            lappend lines [format "  %-20s %7s  %-36s %s" [dict get $arc id] \
                [llength [dict get $arc slews]]x[llength [dict get $arc loads]] \
                [Points [dict get $arc added slews]] \
                [Points [dict get $arc added loads]]]
        }
    }
    return [join $lines \n]
}

# both reports of a list of cells at one corner
proc igwave::cost::reports {cells args} {
    set options [dict merge {-kit asap7 -corner tt -build build -jobs 0} $args]
    set kit [igwave::kit::open [dict get $options -kit] [dict get $options -corner]]
    set corner [dict get $options -corner]
    set build [dict get $options -build]
    set jobs [igwave::spice::job_count [dict get $options -jobs]]
    set costs {}
    set cell_dicts {}
    set models {}
    foreach cell $cells {
        set cell_data [igwave::study::cell $kit $build $cell]
        lappend costs [cell [dict get $cell_data cell]]
        lappend cell_dicts [dict get $cell_data cell]
        lappend models {*}[dict values [dict get $cell_data models]]
        if {![info exists first]} {
            set first $cell_data
        }
    }

    # the brute-force table of the first arc of the first cell
    set arcs [dict get $first cell arcs]
    if {[llength $arcs] == 0} {
        error "[dict get $first cell name] has no characterized arc to run in full"
    }
    set id [dict get [lindex $arcs 0] id]
    set arc [dict get $first models $id arc]
    set thresholds [igwave::header::read [dict get $first reference]]
    set dest [file join $build study $corner brute]
    file delete -force $dest
    set runs [brute_force_runs $first $arc $thresholds $dest]
    set results [igwave::spice::run $runs -jobs $jobs -root [file join $build run] \
        -spiceinit [dict get $kit spiceinit] -label "brute force"]
    set entries {}
    dict for {name result} $results {
        if {![dict get $result ok]} {
            error "brute-force run $name failed: [dict get $result reason]"
        }
        lappend entries [dict create runs 1 analyses 1 cpu [dict get $result cpu]]
    }
    set brute [total $entries "brute-force runs"]
    dict set brute cell [dict get $first cell name]
    dict set brute arc $id

    # stack nets of the points where the single-stage model missed
    set lag_cells {}
    foreach cell $cells {
        if {[lsearch -exact -index 0 [igwave::lag::points] $cell] >= 0} {
            lappend lag_cells $cell
        }
    }
    set lag [igwave::lag::measure $kit $lag_cells $build $jobs]

    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set folder [file join $build reports $corner]
    set written {}
    foreach {name text} [list \
        stack_nodes.txt [stack_report $models $lag $corner \
            "bin/igwave-cellmodel report on $date from the models in $build and its own lag runs"] \
        simulation_cost.txt [report $costs $brute $corner \
            "bin/igwave-cellmodel report on $date from the characterization in $build, on [exec nproc] cores" \
            [wall [file join $build models $corner wall.dict] $cells]] \
        grid_refinement.txt [refinement_report $cell_dicts $corner \
            "bin/igwave-cellmodel report on $date from the characterization in $build"]] {
        lappend written [igwave::write_file [file join $folder $name] $text]
    }
    return $written
}

proc igwave::cost::Points {values} {
    if {[llength $values] == 0} {
        return none
    }
    return [join [lmap value $values {format %g $value}] {, }]
}

proc igwave::cost::stack_report {models lag corner made} {
    set lines {}
    lappend lines "Stack nodes at $corner" ""
    lappend lines "Made by $made."
    lappend lines "A single-stage arc takes as node x the internal net of its stage that moves the most charge\
        between the arc's two DC states, its total capacitance from the ramp runs times its change of DC level,\
        when that charge is at least [format %g [expr {100 * $igwave::stacks::least_share}]]% of the charge\
        the output moves into the first load index and its own capacitance (output)."
    lappend lines "" "Charge rule" ""
    lappend lines {*}[igwave::stacks::selection_lines $models]
    lappend lines "" "Stack nets against their DC levels at the points where the single-stage model missed" ""
    lappend lines "Each point is a transistor run with the stage's internal nets recorded, and a DC run with the pin"
    lappend lines "and the output forced to the transient's voltages at\
        [dict get $igwave::lag::settings samples] times over the edge." ""
    lappend lines {*}[igwave::lag::report $lag]
    return [join $lines \n]
}
