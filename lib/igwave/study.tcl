namespace eval igwave::study {
    variable classes {cell_rise cell_fall rise_transition fall_transition}
    # design target of the signed mean error of an arc class: 1% or 0.3 ps
    variable bias_target {percent 1.0 ps 0.3}
}

# midpoints of the first, a middle and the last interval of an axis
proc igwave::study::axis_points {axis} {
    set intervals [expr {max(0, [llength $axis] - 1)}]
    if {$intervals < 3} {
        error "axis {$axis} has $intervals intervals, at least 3 are needed"
    }
    foreach left [lrange $axis 0 end-1] right [lrange $axis 1 end] {
        if {![string is double -strict $left] || ![string is double -strict $right] || !($right > $left)} {
            error "axis {$axis} does not rise strictly"
        }
    }
    set points {}
    foreach i [list 0 [expr {$intervals / 2}] [expr {$intervals - 1}]] {
        lappend points [igwave::refine::midpoint [lindex $axis $i] [lindex $axis $i+1]]
    }
    return $points
}

# the fixed unseen points of a table grid, {slew load} in ps and fF
proc igwave::study::points {slews loads} {
    set points {}
    foreach slew [axis_points $slews] {
        foreach load [axis_points $loads] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# Points added to the fixed set of an arc, {slew load} in ps and fF by cell
# and arc, from a file of rows "CELL ARC SLEW LOAD". Each is a point found
# past the bound on a written arc, kept so that every run sees it.
proc igwave::study::added_points {file} {
    set added {}
    foreach {number line} [igwave::text_lines $file] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "$file line $number: a row is CELL ARC SLEW LOAD"
        }
        lassign $words cell arc slew load
        foreach value [list $slew $load] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$file line $number: [list $value] is not a positive slew or load"
            }
        }
        dict lappend added $cell $arc [list [expr {double($slew)}] [expr {double($load)}]]
    }
    return $added
}

# every point of an arc: the fixed set, then its added points
proc igwave::study::arc_points {arc cell added} {
    set points [points [dict get $arc slews] [dict get $arc loads]]
    if {[dict exists $added $cell]} {
        foreach {id point} [dict get $added $cell] {
            if {$id eq [dict get $arc id]} {
                lappend points $point
            }
        }
    }
    return $points
}

# the characterized cell as the study needs it: cell dict, context and models
proc igwave::study::cell {kit build cell} {
    set folder [igwave::characterize::cell_folder $build [dict get $kit corner] $cell]
    set file [file join $folder cell.dict]
    if {![file exists $file]} {
        error "$cell has no characterization at [dict get $kit corner] ($file is missing)"
    }
    set channel [open $file r]
    set stored [read $channel]
    close $channel
    if {[catch {dict get $stored cell} cell_dict]} {
        error "$file is not a cell file"
    }
    set netlist [file join $folder $cell.sp]
    if {![file exists $netlist]} {
        error "$cell netlist $netlist is missing"
    }
    set context [dict create kit $kit cell $cell netlist $netlist \
        ports [igwave::kit::cell_ports $kit $cell] \
        inputs [dict get $cell_dict inputs] outputs [dict get $cell_dict outputs]]
    set models {}
    foreach arc [dict get $cell_dict arcs] {
        set id [dict get $arc id]
        dict set models $id [igwave::csm::load [file join $folder $id.csm]]
    }
    return [dict create cell $cell_dict context $context models $models \
        reference [dict get $stored reference] folder $folder]
}

# tables of each arc as the written library holds them; arcs left out of
# the library are taken from the cell file, which the writer copies
proc igwave::study::written_tables {liberty cell_data listed} {
    set cell [dict get $cell_data cell name]
    set found {}
    if {$liberty ne ""} {
        foreach group [igwave::header::cell_tables $liberty $cell] {
            dict set found [list [dict get $group related_pin] [dict get $group output] \
                [dict get $group when]] $group
        }
    }
    set tables {}
    foreach arc [dict get $cell_data cell arcs] {
        set id [dict get $arc id]
        set key [list [dict get $arc related] [dict get $arc output] [dict get $arc when]]
        if {[dict exists $found $key]} {
            set group [dict get $found $key]
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                if {![dict exists $group $kind]} {
                    error "$cell arc $id has no $kind table in $liberty"
                }
                set table [dict get $group $kind]
                dict set tables $id $kind [list [dict get $table index_1] [dict get $table index_2] \
                    [dict get $table values]]
            }
        } elseif {[dict exists $listed $id]} {
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                dict set tables $id $kind [list [dict get $arc slews] [dict get $arc loads] \
                    [dict get $arc $kind]]
            }
        } else {
            error "$cell arc $id is not listed and not in the library $liberty"
        }
    }
    return $tables
}

# direct transistor runs at every unseen point of every arc of a cell
proc igwave::study::runs {cell_data thresholds dest {added {}}} {
    set cell [dict get $cell_data cell name]
    set runs {}
    foreach arc [dict get $cell_data cell arcs] {
        set id [dict get $arc id]
        set k 0
        foreach point [arc_points $arc $cell $added] {
            lassign $point slew load
            foreach pin_edge {rise fall} {
                set name unseen_${cell}_${id}_${pin_edge}_$k
                lappend runs [igwave::extract::transient_run [dict get $cell_data context] \
                    [dict get $cell_data models $id arc] $thresholds $pin_edge [expr {$slew * 1e-12}] \
                    [expr {$load * 1e-15}] $name [file join $dest $cell $id ${pin_edge}_$k]]
            }
            incr k
        }
    }
    return $runs
}

# delay and slew in ps of a direct run, by the library's thresholds
proc igwave::study::transistor_figures {file vdd pin_edge out_edge thresholds} {
    set times {}
    set pin {}
    set out {}
    foreach row [igwave::spice::read_vectors $file 4] {
        lappend times [lindex $row 0]
        lappend pin [lindex $row 1]
        lappend out [lindex $row 3]
    }
    set figures [igwave::measure::arc $times $pin $out $vdd $pin_edge $out_edge $thresholds]
    return [list [expr {[dict get $figures delay] * 1e12}] [expr {[dict get $figures slew] * 1e12}]]
}

# the two predictions at a point in ps: the CSM integration and the lookup
# of the written table
proc igwave::study::predictions {model tables id thresholds pin_edge slew load} {
    set figures [igwave::csm::ramp_point $model $thresholds $pin_edge [expr {$slew * 1e-12}] \
        [dict create kind C farads [expr {$load * 1e-15}]]]
    set out_edge [igwave::csm::out_edge $model $pin_edge]
    set predicted [dict create csm_delay [expr {[dict get $figures delay] * 1e12}] \
        csm_slew [expr {[dict get $figures slew] * 1e12}]]
    foreach figure {delay slew} kind [list cell_$out_edge ${out_edge}_transition] {
        dict set predicted table_$figure [igwave::interp::bilinear {*}[dict get $tables $id $kind] $slew $load]
    }
    return $predicted
}

# one record per arc, pin edge and point: the transistor figures and the two
# predictions, the CSM integration and the written table's lookup
proc igwave::study::records {cell_data tables thresholds results dest {added {}}} {
    set cell [dict get $cell_data cell name]
    set records {}
    foreach arc [dict get $cell_data cell arcs] {
        set id [dict get $arc id]
        set model [dict get $cell_data models $id]
        set k 0
        foreach point [arc_points $arc $cell $added] {
            lassign $point slew load
            foreach pin_edge {rise fall} {
                set name unseen_${cell}_${id}_${pin_edge}_$k
                set result [dict get $results $name]
                if {![dict get $result ok]} {
                    error "$cell $id $pin_edge at $slew ps and $load fF: transistor run failed: [dict get $result reason]"
                }
                set out_edge [igwave::csm::out_edge $model $pin_edge]
                if {[catch {transistor_figures [file join $dest $cell $id ${pin_edge}_$k tran.txt] \
                        [dict get $model vdd] $pin_edge $out_edge $thresholds} figures]} {
                    error "$cell $id $pin_edge at $slew ps and $load fF: transistor run not measured: $figures"
                }
                lassign $figures spice_delay spice_slew
                set record [dict create cell $cell arc $id edge $out_edge slew $slew load $load \
                    spice_delay $spice_delay spice_slew $spice_slew]
                lappend records [dict merge $record \
                    [predictions $model $tables $id $thresholds $pin_edge $slew $load]]
            }
            incr k
        }
    }
    return $records
}

# every comparison of a record: class, prediction, error in ps and its share of the bound
proc igwave::study::comparisons {record} {
    set edge [dict get $record edge]
    set rows {}
    foreach figure {delay slew} class [list cell_$edge ${edge}_transition] {
        set reference [dict get $record spice_$figure]
        foreach prediction {csm table} {
            set error [expr {[dict get $record ${prediction}_$figure] - $reference}]
            lappend rows [dict create class $class prediction $prediction reference $reference \
                error $error share [expr {abs($error) / [igwave::refine::bound $reference]}]]
        }
    }
    return $rows
}

# the record and comparison of the largest share of the bound; the first
# of equal shares is kept
proc igwave::study::worst {records {class {}} {prediction {}}} {
    set best {}
    foreach record $records {
        foreach comparison [comparisons $record] {
            if {$class ne "" && [dict get $comparison class] ne $class} continue
            if {$prediction ne "" && [dict get $comparison prediction] ne $prediction} continue
            if {$best eq "" || [dict get $comparison share] > [dict get $best share]} {
                set best [dict merge $record $comparison]
            }
        }
    }
    return $best
}

# Verdict of each arc against the list. An arc misses when any comparison
# passes the bound. Failures are the misses of unlisted arcs and the listed
# arcs that miss nowhere.
proc igwave::study::judge {arcs records listed} {
    set by_arc {}
    foreach record $records {
        set key [list [dict get $record cell] [dict get $record arc]]
        if {$key ni $arcs} {
            error "figures of [join $key { }], which is not an arc of the study"
        }
        dict lappend by_arc $key $record
    }
    set verdicts {}
    set failures {}
    foreach key $arcs {
        lassign $key cell id
        set is_listed [dict exists $listed $cell $id]
        if {![dict exists $by_arc $key]} {
            if {!$is_listed} {
                lappend failures "$cell $id has no unseen-point figures and is not listed"
            }
            dict set verdicts $key [dict create verdict [expr {$is_listed ? "listed, no model" : "no figures"}]]
            continue
        }
        set worst [worst [dict get $by_arc $key]]
        set miss [expr {[dict get $worst share] > 1.0}]
        if {$miss && !$is_listed} {
            set verdict "miss"
            lappend failures "$cell $id misses and is not listed: [describe $worst]"
        } elseif {$miss} {
            set verdict "miss, listed"
        } elseif {$is_listed} {
            set verdict "passes, listed"
            lappend failures "$cell $id is listed but passes at every unseen point: [describe $worst]"
        } else {
            set verdict "pass"
        }
        dict set verdicts $key [dict create verdict $verdict worst $worst]
    }
    return [dict create verdicts $verdicts failures $failures]
}

proc igwave::study::describe {worst} {
    set figure [expr {[string match cell_* [dict get $worst class]] ? "delay" : "slew"}]
    set prediction [dict get $worst prediction]
    return [format "%s %s of output %s at %g ps and %g fF, %.3f ps against ngspice %.3f ps (%+.3f ps, %.3f of the bound)" \
        $prediction $figure [dict get $worst edge] [dict get $worst slew] [dict get $worst load] \
        [dict get $worst ${prediction}_$figure] [dict get $worst reference] [dict get $worst error] \
        [dict get $worst share]]
}

# count, signed mean error in ps and percent, and worst comparison of one class and prediction
proc igwave::study::bias {records class prediction} {
    set count 0
    set sum 0.0
    set relative 0.0
    foreach record $records {
        foreach comparison [comparisons $record] {
            if {[dict get $comparison class] ne $class || [dict get $comparison prediction] ne $prediction} continue
            incr count
            set sum [expr {$sum + [dict get $comparison error]}]
            set relative [expr {$relative + 100.0 * [dict get $comparison error] / [dict get $comparison reference]}]
        }
    }
    if {$count == 0} {
        error "no $prediction figures of $class"
    }
    return [dict create count $count mean_ps [expr {$sum / $count}] mean_percent [expr {$relative / $count}] \
        worst [worst $records $class $prediction]]
}

proc igwave::study::target_met {bias} {
    variable bias_target
    return [expr {abs([dict get $bias mean_ps]) <= [dict get $bias_target ps]
        || abs([dict get $bias mean_percent]) <= [dict get $bias_target percent]}]
}

proc igwave::study::report {records judged listed corner made} {
    variable classes
    set lines {}
    lappend lines "Unseen-point check at $corner"
    lappend lines ""
    lappend lines "Made by $made."
    lappend lines "Each point is a direct ngspice transient of the transistor netlist against two predictions:"
    lappend lines "the CSM integration (csm) and the bilinear lookup of the written table (table)."
    lappend lines "The bound is 5% or 2 ps, the larger; share is the error over the bound."
    lappend lines ""
    lappend lines "Bias per arc class over the written arcs, the listed ones left out"
    lappend lines "(design target of the signed mean: 1% or 0.3 ps)"
    lappend lines ""
    set written {}
    foreach record $records {
        if {![dict exists $listed [dict get $record cell] [dict get $record arc]]} {
            lappend written $record
        }
    }
    lappend lines [format "%-16s %-6s %6s %10s %10s %7s  %s" class model points "mean ps" "mean %" target "worst point"]
    foreach class $classes {
        foreach prediction {csm table} {
            if {[llength $written] == 0} {
                lappend lines [format "%-16s %-6s %6d  no written arc" $class $prediction 0]
                continue
            }
            set bias [bias $written $class $prediction]
            set worst [dict get $bias worst]
            lappend lines [format "%-16s %-6s %6d %+10.3f %+10.2f %7s  %s %s %g ps %g fF %+.3f ps (%.3f)" \
                $class $prediction [dict get $bias count] [dict get $bias mean_ps] [dict get $bias mean_percent] \
                [expr {[target_met $bias] ? "met" : "missed"}] \
                [dict get $worst cell] [dict get $worst arc] [dict get $worst slew] [dict get $worst load] \
                [dict get $worst error] [dict get $worst share]]
        }
    }
    lappend lines ""
    lappend lines "Arcs"
    lappend lines ""
    lappend lines [format "%-24s %-20s %-16s %s" cell arc verdict "worst comparison"]
    dict for {key verdict} [dict get $judged verdicts] {
        lassign $key cell id
        set text [expr {[dict exists $verdict worst] ? [describe [dict get $verdict worst]] : ""}]
        lappend lines [format "%-24s %-20s %-16s %s" $cell $id [dict get $verdict verdict] $text]
    }
    lappend lines ""
    if {[llength [dict get $judged failures]]} {
        lappend lines "Failures"
        lappend lines ""
        foreach failure [dict get $judged failures] {
            lappend lines $failure
        }
    } else {
        lappend lines "No arc misses unless listed, and no listed arc passes."
    }
    return [join $lines \n]
}

# The options of a check with the defaults of every check and any of its
# own, and what they name: the kit opened, corner, build folder, job count,
# the arcs and cells the list leaves out and, where the check reads it, the
# written library, which must exist.
proc igwave::study::setup {arguments {defaults {}} {library 1}} {
    set options [dict merge [list -kit asap7 -corner tt -build build -jobs 0 -pending signoff/pending \
        -liberty {} {*}$defaults] $arguments]
    set corner [dict get $options -corner]
    set build [dict get $options -build]
    set setup [dict create options $options corner $corner build $build \
        kit [igwave::kit::open [dict get $options -kit] $corner] \
        job_count [igwave::spice::job_count [dict get $options -jobs]]]
    if {$library} {
        set liberty [dict get $options -liberty]
        if {$liberty eq ""} {
            set liberty [file join $build liberty $corner igwave_[dict get $options -kit]_$corner.lib]
        }
        if {![file exists $liberty]} {
            error "library $liberty is missing"
        }
        dict set setup liberty $liberty
    }
    dict set setup leave [igwave::pending::left_out [dict get $options -pending] $corner]
    return $setup
}

# the unseen-point check of a list of cells at one corner
proc igwave::study::unseen {cells args} {
    set setup [setup $args [list -added [file join $igwave::root tests cases unseen_points_added.txt]]]
    dict with setup {}
    set listed [dict get $leave arcs]
    set dest [file join $build study $corner unseen]
    file delete -force $dest
    set added [added_points [dict get $options -added]]
    dict for {cell rows} $added {
        if {$cell ni $cells} continue
        foreach {id point} $rows {
            if {![file exists [file join [igwave::characterize::cell_folder $build $corner $cell] $id.csm]]
                    && ![dict exists $listed $cell $id]} {
                error "[dict get $options -added] adds a point to $cell $id, which has no model"
            }
        }
    }

    set studied {}
    set runs {}
    set arcs {}
    foreach cell $cells {
        set cell_data [cell $kit $build $cell]
        set thresholds [igwave::header::read [dict get $cell_data reference]]
        dict set cell_data thresholds $thresholds
        set cell_listed [expr {[dict exists $listed $cell] ? [dict get $listed $cell] : {}}]
        dict set cell_data tables [written_tables [expr {[dict exists $leave cells $cell] ? "" : $liberty}] \
            $cell_data $cell_listed]
        foreach arc [dict get $cell_data cell arcs] {
            lappend arcs [list $cell [dict get $arc id]]
        }
        foreach id [dict keys [dict get $cell_data cell failed]] {
            lappend arcs [list $cell $id]
        }
        lappend runs {*}[runs $cell_data $thresholds $dest $added]
        dict set studied $cell $cell_data
    }
    set results [igwave::spice::run $runs -jobs $job_count -root [file join $build run] \
        -spiceinit [dict get $kit spiceinit] -label unseen]

    set records {}
    dict for {cell cell_data} $studied {
        lappend records {*}[records $cell_data [dict get $cell_data tables] [dict get $cell_data thresholds] \
            $results $dest $added]
    }
    set judged [judge $arcs $records $listed]
    set made "bin/igwave-cellmodel study on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
        [llength $records] points of [llength $cells] cells, from $liberty and the models beside it"
    set text [report $records $judged $listed $corner $made]
    set file [igwave::write_file [file join $build reports $corner unseen_points.txt] $text]
    igwave::write_file [file join $build study $corner unseen_points.dict] \
        [dict create records $records verdicts [dict get $judged verdicts]]
    return [dict create report $file failures [dict get $judged failures] records [llength $records]]
}
