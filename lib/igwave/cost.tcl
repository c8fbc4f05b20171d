namespace eval igwave::cost {
    # parts of the model's cost and the kinds of cost record in each
    variable parts {dc {logic dc} ramps {cap span} tables {tables}}
}

# transients of a brute-force table of a cell: 2 pin edges at every written
# point of every written arc
proc igwave::cost::written_points {cell_dict} {
    set name [dict get $cell_dict name]
    set points 0
    foreach arc [dict get $cell_dict arcs] {
        incr points [expr {2 * [Arc_points $name $arc]}]
    }
    return $points
}

# written slews times written loads of one arc
proc igwave::cost::Arc_points {cell arc} {
    set id [expr {[dict exists $arc id] ? [dict get $arc id] : "?"}]
    set count 1
    foreach axis {slews loads} {
        if {![dict exists $arc $axis] || ![llength [dict get $arc $axis]]} {
            error "$cell arc $id has no written $axis"
        }
        foreach value [dict get $arc $axis] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$cell arc $id: written $axis hold [list $value], not a positive number"
            }
        }
        set count [expr {$count * [llength [dict get $arc $axis]]}]
    }
    return $count
}

# the arc whose table is run in full: the written arc with the most written
# points, the first of equal ones
proc igwave::cost::measured_arc {cell_dict} {
    set name [dict get $cell_dict name]
    set chosen {}
    foreach arc [dict get $cell_dict arcs] {
        set points [Arc_points $name $arc]
        if {$chosen eq "" || $points > $most} {
            set chosen $arc
            set most $points
        }
    }
    if {$chosen eq ""} {
        error "$name has no written arc to run in full"
    }
    return $chosen
}

# runs, analyses and CPU seconds added up over cost entries; an entry
# without its CPU time fails, because a missing figure is no zero
proc igwave::cost::total {entries what} {
    set runs 0
    set analyses 0
    set cpu 0.0
    foreach entry $entries {
        if {[catch {dict size $entry}]} {
            error "$what: a cost entry is garbled: [list $entry]"
        }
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

# the model's cost of one characterized cell by part, and its written points
proc igwave::cost::cell {cell_dict} {
    variable parts
    set name [dict get $cell_dict name]
    if {![dict exists $cell_dict cost]} {
        error "$name has no cost record"
    }
    set cost [dict get $cell_dict cost]
    if {[catch {dict size $cost}]} {
        error "$name: the cost record is garbled"
    }
    if {[catch {dict size [dict get $cell_dict failed]} failed]} {
        error "$name: the list of failed arcs is garbled"
    }
    set result [dict create cell $name arcs [llength [dict get $cell_dict arcs]] failed $failed]
    set model 0.0
    dict for {part kinds} $parts {
        set entries {}
        foreach kind $kinds {
            if {![dict exists $cost $kind]} {
                error "$name has no cost of its $kind runs"
            }
            lappend entries {*}[dict get $cost $kind]
        }
        dict set result $part [total $entries "$name $part"]
        set model [expr {$model + [dict get $result $part cpu]}]
    }
    dict set result model $model
    dict set result points [written_points $cell_dict]

    # slices of the four-axis sweeps of second stack nodes
    set slices [lmap entry [dict get $cost dc] {
        expr {[dict exists $entry sweep] && [dict get $entry sweep] eq "four" ? $entry : [continue]}}]
    set longest 0.0
    foreach entry $slices {
        set longest [expr {max($longest, [dict get $entry cpu])}]
    }
    dict set result four [dict merge [total $slices "$name four-axis sweeps"] [dict create longest $longest]]
    return $result
}

# direct transients of one arc at every point of its written grid, both pin edges
proc igwave::cost::brute_force_runs {cell_data arc thresholds dest} {
    set cell [dict get $cell_data cell name]
    set id [dict get $arc id]
    set model_arc [dict get $cell_data models $id arc]
    set runs {}
    foreach pin_edge {rise fall} {
        set a 0
        foreach slew [dict get $arc slews] {
            set b 0
            foreach load [dict get $arc loads] {
                set name brute_${cell}_${id}_${pin_edge}_${a}_$b
                lappend runs [igwave::extract::transient_run [dict get $cell_data context] $model_arc $thresholds \
                    $pin_edge [expr {$slew * 1e-12}] [expr {$load * 1e-15}] $name [file join $dest $cell $name]]
                incr b
            }
            incr a
        }
    }
    return $runs
}

# transients and CPU seconds of the named brute-force runs; a failed or
# missing run fails, because brute force is never estimated without it
proc igwave::cost::measured {names results} {
    if {![llength $names]} {
        error "no brute-force run was made"
    }
    set entries {}
    foreach name $names {
        if {![dict exists $results $name]} {
            error "brute-force run $name has no result"
        }
        set result [dict get $results $name]
        if {![dict get $result ok]} {
            error "brute-force run $name failed: [dict get $result reason]"
        }
        lappend entries [dict create runs 1 analyses 1 cpu [dict get $result cpu]]
    }
    set sum [total $entries "brute-force runs"]
    return [dict create runs [dict get $sum runs] cpu [dict get $sum cpu]]
}

# brute-force CPU seconds of a cell and its ratio of model to brute force
proc igwave::cost::compare {cost} {
    set brute [dict get $cost brute]
    if {!([dict get $brute cpu] > 0)} {
        error "brute force of [dict get $cost cell] measured no CPU time on [dict get $brute runs] transients"
    }
    set mean [expr {[dict get $brute cpu] / [dict get $brute runs]}]
    set cpu [expr {$mean * [dict get $cost points]}]
    return [dict create mean $mean cpu $cpu ratio [expr {[dict get $cost model] / $cpu}]]
}

# the part of the model that takes the most CPU, the first of equal ones
proc igwave::cost::largest_part {cost} {
    variable parts
    set largest {}
    foreach part [dict keys $parts] {
        if {$largest eq "" || [dict get $cost $part cpu] > [dict get $cost $largest cpu]} {
            set largest $part
        }
    }
    return $largest
}

# the sentence on the cells whose model takes more than a third of brute force
proc igwave::cost::verdict {costs} {
    set names {dc "DC runs" ramps ramps tables "table integrations"}
    set above {}
    foreach cost $costs {
        set compared [compare $cost]
        if {3.0 * [dict get $cost model] <= [dict get $compared cpu]} continue
        set part [largest_part $cost]
        lappend above [format "%s at %.3f of brute force, where its %s take %.0f%% of the model's %.0f CPU s" \
            [dict get $cost cell] [dict get $compared ratio] [dict get $names $part] \
            [expr {100.0 * [dict get $cost $part cpu] / [dict get $cost model]}] [dict get $cost model]]
    }
    if {![llength $above]} {
        return "The model takes at most a third of the CPU of brute force on every cell."
    }
    if {[llength $above] == 1} {
        set list [lindex $above 0]
    } else {
        set list "[join [lrange $above 0 end-1] {; }]; and [lindex $above end]"
    }
    return "The model takes more than a third of the CPU of brute force on [llength $above] of\
        [llength $costs] cells: $list."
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

proc igwave::cost::report {costs corner made {wall {}} {pool {}}} {
    set lines {}
    lappend lines "Simulation cost at $corner" ""
    lappend lines "Made by $made."
    lappend lines "CPU seconds are the user and system time of each run as bash's time builtin reports it."
    lappend lines "The model's DC runs are its logic run and its DC sweeps, its ramps are the capacitance ramps"
    lappend lines "and the sizing transients, and its points are the table points integrated in Tcl."
    lappend lines "" "Model" ""
    lappend lines [format "%-24s %4s %6s %7s %8s %9s %8s %7s %9s %9s" \
        cell arcs failed "dc runs" "dc s" "ramp runs" "ramps s" points "tables s" "model s"]
    set sums {dc 0.0 ramps 0.0 tables 0.0 model 0.0}
    foreach cost $costs {
        lappend lines [format "%-24s %4d %6d %7d %8.1f %9d %8.1f %7d %9.1f %9.1f" \
            [dict get $cost cell] [dict get $cost arcs] [dict get $cost failed] \
            [dict get $cost dc runs] [dict get $cost dc cpu] [dict get $cost ramps runs] [dict get $cost ramps cpu] \
            [dict get $cost tables analyses] [dict get $cost tables cpu] [dict get $cost model]]
        foreach part {dc ramps tables} {
            dict set sums $part [expr {[dict get $sums $part] + [dict get $cost $part cpu]}]
        }
        dict set sums model [expr {[dict get $sums model] + [dict get $cost model]}]
    }
    lappend lines [format "%-24s %4s %6s %7s %8.1f %9s %8.1f %7s %9.1f %9.1f" all "" "" "" \
        [dict get $sums dc] "" [dict get $sums ramps] "" [dict get $sums tables] [dict get $sums model]]
    set four [lmap cost $costs {expr {[dict exists $cost four] && [dict get $cost four runs] ? $cost : [continue]}}]
    if {[llength $four]} {
        lappend lines "" "The four-axis sweeps of the second stack nodes run in slices of the pin axis, each a job of" \
            "the pool, and are part of the DC runs above. Their models are read from the slices in the arcs'" \
            "table jobs, whose CPU the tables column holds." ""
        lappend lines [format "%-24s %7s %9s %10s %9s" cell slices "sweep s" "longest s" "of model"]
        foreach cost $four {
            lappend lines [format "%-24s %7d %9.1f %10.1f %8.1f%%" [dict get $cost cell] [dict get $cost four runs] \
                [dict get $cost four cpu] [dict get $cost four longest] \
                [expr {100.0 * [dict get $cost four cpu] / [dict get $cost model]}]]
        }
    }

    lappend lines "" "Brute force on the written grid" ""
    lappend lines "A brute-force table takes one direct transient at every written point of every written arc and"
    lappend lines "pin edge. Of each cell the written arc with the most written points, the first of equal ones, is"
    lappend lines [format "run in full on its written grid in one pool with the settings of the unseen-point runs, at a %g ps" \
        [expr {[dict get $igwave::extract::settings transient_step] * 1e12}]]
    lappend lines "maximum step, and its mean CPU seconds a transient times the cell's written points is the"
    lappend lines "cell's brute force. An arc that failed characterization has no written table and adds no"
    lappend lines "brute-force point, while the CPU of its runs stays in the model's."
    lappend lines ""
    lappend lines [format "%-24s %10s  %-20s %8s %8s %9s %9s %7s" \
        cell "brute runs" "measured arc" measured "s each" "brute s" "model s" ratio]
    set brute_sum 0.0
    set points 0
    foreach cost $costs {
        set compared [compare $cost]
        lappend lines [format "%-24s %10d  %-20s %8d %8.3f %9.1f %9.1f %7.3f" \
            [dict get $cost cell] [dict get $cost points] [dict get $cost brute arc] [dict get $cost brute runs] \
            [dict get $compared mean] [dict get $compared cpu] [dict get $cost model] [dict get $compared ratio]]
        set brute_sum [expr {$brute_sum + [dict get $compared cpu]}]
        incr points [dict get $cost points]
    }
    lappend lines [format "%-24s %10d  %-20s %8s %8s %9.1f %9.1f %7.3f" all $points "" "" "" \
        $brute_sum [dict get $sums model] [expr {[dict get $sums model] / $brute_sum}]]
    lappend lines "" [verdict $costs]

    if {$pool ne ""} {
        lappend lines ""
        lappend lines [format "The brute-force pool ran %d transients in %.1f s wall with %d jobs, and its parent tclsh\
            used %.2f CPU s, %.1f%% of that wall time." [dict get $pool runs] [dict get $pool wall] \
            [dict get $pool jobs] [dict get $pool parent] [expr {100.0 * [dict get $pool parent] / [dict get $pool wall]}]]
    }
    if {$wall ne ""} {
        lappend lines ""
        lappend lines [format "The characterization of %s took %.0f s wall with %d jobs: %.0f s for the ngspice\
            runs (%.0f CPU s) and %.0f s for the table integrations (%.0f CPU s)." \
            [dict get $wall date] [dict get $wall total] [dict get $wall jobs] [dict get $wall spice] \
            [expr {[dict get $sums dc] + [dict get $sums ramps]}] [dict get $wall tables] [dict get $sums tables]]
    }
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
    set runs {}
    set names {}
    set measured_arcs {}
    set dest [file join $build study $corner brute]
    file delete -force $dest
    set cell_records [lmap cell $cells {igwave::study::cell $kit $build $cell}]
    set wall [wall [file join $build models $corner wall.dict] $cells]
    foreach cell $cells cell_data $cell_records {
        set cell_dict [dict get $cell_data cell]
        lappend costs [cell $cell_dict]
        lappend cell_dicts $cell_dict
        lappend models {*}[dict values [dict get $cell_data models]]

        # one arc of the cell run in full on its written grid
        set arc [measured_arc $cell_dict]
        dict set measured_arcs $cell [dict get $arc id]
        set thresholds [igwave::header::read [dict get $cell_data reference]]
        set cell_runs [brute_force_runs $cell_data $arc $thresholds $dest]
        dict set names $cell [lmap run $cell_runs {dict get $run name}]
        lappend runs {*}$cell_runs
    }
    set results [igwave::spice::run $runs -jobs $jobs -root [file join $build run] \
        -spiceinit [dict get $kit spiceinit] -label "brute force"]
    set pool $igwave::spice::last
    set costs [lmap cost $costs {
        set cell [dict get $cost cell]
        dict set cost brute [dict merge [measured [dict get $names $cell] $results] \
            [dict create arc [dict get $measured_arcs $cell]]]
    }]

    # stack nets of the points where the single-stage model missed
    set lag_cells {}
    foreach cell $cells {
        if {[lsearch -exact -index 0 [igwave::lag::points] $cell] >= 0} {
            lappend lag_cells $cell
        }
    }
    set lag [igwave::lag::measure $kit $lag_cells $build $jobs]
    set diagnosis [igwave::diagnose::measure $kit $cells $build $jobs]

    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set folder [file join $build reports $corner]
    set written {}
    foreach {name text} [list \
        stack_nodes.txt [stack_report $models $lag $corner \
            "bin/igwave-cellmodel report on $date from the models in $build and its own lag and diagnosis runs" \
            $diagnosis] \
        simulation_cost.txt [report $costs $corner \
            "bin/igwave-cellmodel report on $date from the characterization in $build, on [exec nproc] cores" \
            $wall $pool] \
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

proc igwave::cost::stack_report {models lag corner made {diagnosis {}}} {
    set lines {}
    lappend lines "Stack nodes at $corner" ""
    lappend lines "Made by $made."
    lappend lines "A single-stage arc takes as node x the internal net of its stage that moves the most charge,\
        its total capacitance from the ramp runs times the larger of its change of DC level between the arc's\
        two DC states (low, high) and the span of its excursion in the sizing round's transient runs (lowest,\
        highest), when that charge is at least [format %g [expr {100 * $igwave::stacks::least_share}]]% of the\
        charge the output moves into the first load index and its own capacitance (output)."
    lappend lines "" "Charge rule" ""
    lappend lines {*}[igwave::stacks::selection_lines $models]
    lappend lines "" "Stack nets against their DC levels at the points where the single-stage model missed" ""
    lappend lines "Each point is a transistor run with the stage's internal nets recorded, and a DC run with the pin"
    lappend lines "and the output forced to the transient's voltages at\
        [dict get $igwave::lag::settings samples] times over the edge." ""
    lappend lines {*}[igwave::lag::report $lag]
    lappend lines "" "Forced-waveform diagnosis of the arcs that missed" ""
    lappend lines "Each arc is taken at the point where it missed the unseen-point check in the .ci/run of 81dd448,\
        FAx1 CI_SN_Ah_Bh also where it misses with its second stack node, and FAx1 B_CON_Ah_CIl and CI_CON_Ah_Bl\
        also where they miss with the output's capacitance table, and FAx1 CI_CON_Al_Bh, A_CON_Bh_CIl and\
        AOI22xp5 A2_Y_A1h_B1l_B2l where they missed on their first load index in the library of 0f999ec.\
        A transistor run records the pin, the output and every stack net of the stage. The model is run free and\
        with its middle node forced to that run's waveform as PWL. Each net the model leaves out is held, in a\
        second transistor run, at the DC level it takes with the pin, the output and the middle node forced to the\
        first run's voltages at [dict get $igwave::diagnose::settings samples] times over the edge, which is what\
        the model assumes of it. The error of a held row is the free model's figure less that run's. A net whose\
        DC level starts more than [format %g [expr {100 * [dict get $igwave::diagnose::settings offset]}]]% of VDD\
        from its transient is not held, because the held run would start with a step on that net."
    lappend lines ""
    lappend lines {*}[igwave::diagnose::report $diagnosis]
    return [join $lines \n]
}
