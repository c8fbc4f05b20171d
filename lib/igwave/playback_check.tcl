namespace eval igwave::playback_check {
    # Tables of three and four axes are played with every axis but the last
    # thinned to this step. At 25 mV the NAND2xp5 A_Y_Bh deck is 3.4 MB and
    # plays a 300 ps transient in about 35 s, with the first axis alone at
    # 50 mV 1.7 MB and about 10 s, and with two axes at 50 mV 0.9 MB and
    # 2.3 s, against 0.05 s for its transistor netlist. A four-axis model
    # made from it with a node y on a 50 mV axis gives a 27.5 MB deck that
    # took 1105 s, 846 s of it in ngspice's parse of its three 9 MB sources.
    variable thin_step 0.05
    # the points of the unseen-point set played: first, middle and last
    variable unseen_indices {0 4 8}
    # Coupling capacitors valued by the reading into the earlier node, since
    # by the later one the output of BUFx8 A_Y is left a ground capacitance
    # of -0.78 fF. The hats of the end lines follow the end interval past the
    # grid as the Tcl lookup does, since hats with flat zero ends left a free
    # node with no current and no slope once the operating point's Newton
    # steps carried it past the grid, and ngspice then found a singular
    # matrix in every stack-node and two-stage deck.
    variable deck_options {-plain earlier -ends linear}
    variable kinds {ramp playback exponential playback pi playback}
}

proc igwave::playback_check::deck_file {build corner cell id} {
    return [file join $build playback $corner $cell $id.sp]
}

# the model a deck holds: three- and four-axis tables thinned on every axis
# but the last
proc igwave::playback_check::played_model {model} {
    variable thin_step
    foreach count {2 3} {
        set model [igwave::playback::thin $model $thin_step $count]
    }
    return $model
}

# the kind of an arc's model: with the other output as a node, stack node,
# two-stage or single-stage
proc igwave::playback_check::arc_kind {model} {
    set roles [dict keys [dict get $model nodes]]
    if {"o" in $roles} {
        return two-output
    }
    if {"x" in $roles} {
        return stack
    }
    if {"n" in $roles} {
        return two-stage
    }
    return single
}

# arcs listed as misses of the model under a non-ramp input or an RC load,
# which playback leaves out
proc igwave::playback_check::model_misses {pending corner} {
    set misses {}
    foreach check {non_ramp rc_load} {
        dict for {cell arcs} [igwave::pending::own_misses $pending $check $corner] {
            dict for {id reason} $arcs {
                dict set misses $cell $id $reason
            }
        }
    }
    return $misses
}

# whether a model holds a table of four axes
proc igwave::playback_check::four_axis {model} {
    dict for {role table} [dict get $model tables] {
        if {[llength [dict get $table axes]] == 4} {
            return 1
        }
    }
    return 0
}

# Decks of every written arc of the cells, less those listed as misses of
# the model under non-ramp inputs or RC loads and those of four-axis models.
# A four-axis deck at 50 mV on its first three axes is about 27 MB, and one
# ramp of it took 1105 CPU s in ngspice, most of it reading the deck, so no
# such deck is played. Returns cell -> arc -> file.
proc igwave::playback_check::write_decks {cells args} {
    variable deck_options
    set setup [igwave::study::setup $args {} 0]
    dict with setup {}
    set skipped [model_misses [dict get $options -pending] $corner]
    set written {}
    foreach cell $cells {
        set cell_data [igwave::study::cell $kit $build $cell]
        set ports [dict get $cell_data context ports]
        foreach arc [igwave::nonramp::written_arcs $cell_data $leave] {
            set id [dict get $arc id]
            if {[dict exists $skipped $cell $id]} continue
            if {[four_axis [dict get $cell_data models $id]]} continue
            set source [file join [dict get $cell_data folder] $id.csm]
            set model [played_model [dict get $cell_data models $id]]
            set file [deck_file $build $corner $cell $id]
            igwave::write_file $file [igwave::playback::deck $model $ports -source $source {*}$deck_options]
            dict set written $cell $id $file
        }
    }
    return $written
}

# the cases of an arc and pin edge: ramps into capacitors at the first,
# middle and last unseen points, the exponential edge and the pi load of
# the non-ramp check at its point 0
proc igwave::playback_check::cases {model arc pin_edge thresholds} {
    variable unseen_indices
    set vdd [dict get $model vdd]
    set unseen [igwave::study::points [dict get $arc slews] [dict get $arc loads]]
    set cases {}
    foreach index $unseen_indices {
        lassign [lindex $unseen $index] slew load_ff
        lappend cases [dict create name ramp_$index kind ramp point $index slew $slew load_ff $load_ff \
            input [igwave::nonramp::ramp_input $pin_edge [expr {$slew * 1e-12}] $thresholds $vdd] \
            load [igwave::load::capacitor [expr {$load_ff * 1e-15}]]]
    }
    lassign [lindex [igwave::nonramp::arc_points $arc] 0] slew load_ff
    set seconds [expr {$slew * 1e-12}]
    lappend cases \
        [dict create name exponential_0 kind exponential point 0 slew $slew load_ff $load_ff \
            input [dict create waveform [igwave::waveform::edge exponential $pin_edge $seconds $thresholds $vdd] \
                network {kind ideal}] \
            load [igwave::load::capacitor [expr {$load_ff * 1e-15}]]] \
        [dict create name pi_0 kind pi point 0 slew $slew load_ff $load_ff \
            input [igwave::nonramp::ramp_input $pin_edge $seconds $thresholds $vdd] \
            load [igwave::nonramp::pi_load $load_ff]]
    return $cases
}

# the playback check of a list of cells at one corner
proc igwave::playback_check::check {cells args} {
    variable kinds
    set setup [igwave::study::setup $args {} 0]
    dict with setup {}
    set pending [dict get $options -pending]
    set listed [dict create playback {}]
    set unplayed {}
    dict for {cell ids} [igwave::pending::own_misses $pending playback $corner] {
        dict for {id reason} $ids {
            if {[string match "not played:*" $reason]} {
                dict set unplayed $cell $id $reason
            } else {
                dict set listed playback $cell $id $reason
            }
        }
    }
    set decks [write_decks $cells -kit [dict get $options -kit] -corner $corner -build $build -pending $pending]
    set unplayed_failures [unplayed_failures $cells $unplayed \
        [four_axis_arcs $cells [model_misses $pending $corner] $kit $build $leave]]
    set dest [file join $build study $corner playback]
    file delete -force $dest

    # a transistor run and a deck run of every case of every arc with a deck
    set jobs {}
    set runs {}
    set arcs {}
    set sizes {}
    dict for {cell files} $decks {
        set cell_data [igwave::study::cell $kit $build $cell]
        set thresholds [igwave::header::read [dict get $cell_data reference]]
        set context [dict get $cell_data context]
        foreach arc [dict get $cell_data cell arcs] {
            set id [dict get $arc id]
            if {![dict exists $files $id]} continue
            set model [dict get $cell_data models $id]
            set file [dict get $decks $cell $id]
            lappend arcs [list $cell $id]
            dict set sizes [list $cell $id] [dict create kind [arc_kind $model] bytes [file size $file]]
            set deck_context [dict replace $context netlist $file]
            set subcircuit [igwave::playback::subcircuit_name $model]
            foreach pin_edge {rise fall} {
                foreach case [cases $model $arc $pin_edge $thresholds] {
                    set name [dict get $case name]
                    set folder [file join $dest $cell $id $pin_edge $name]
                    set input [dict get $case input]
                    set load [dict get $case load]
                    lappend runs \
                        [igwave::extract::stimulus_run $context [dict get $model arc] $pin_edge $input $load \
                            playback_${cell}_${id}_${pin_edge}_${name}_transistor [file join $folder transistor]] \
                        [igwave::extract::stimulus_run $deck_context [dict get $model arc] $pin_edge $input $load \
                            playback_${cell}_${id}_${pin_edge}_${name}_deck [file join $folder deck] $subcircuit]
                    lappend jobs [dict create cell $cell id $id pin_edge $pin_edge case $case model $model \
                        thresholds $thresholds folder $folder]
                }
            }
        }
    }
    if {![llength $arcs]} {
        error "no written arc to play"
    }
    set results [igwave::spice::run $runs -jobs $job_count -root [file join $build run] \
        -spiceinit [dict get $kit spiceinit] -label playback]

    # Both runs measured by the one crossing procedure. A deck that ngspice
    # rejects fails its arc, and a transistor run that fails stops the check.
    set records {}
    set rejected {}
    foreach job $jobs {
        dict with job {
            set name [dict get $case name]
            set where "$cell $id pin $pin_edge $name at [dict get $case slew] ps and [dict get $case load_ff] fF"
            set figures {}
            foreach side {transistor deck} {
                set result [dict get $results playback_${cell}_${id}_${pin_edge}_${name}_$side]
                if {![dict get $result ok]} {
                    if {$side eq "transistor"} {
                        error "$where: transistor run failed: [dict get $result reason]"
                    }
                    dict lappend rejected [list $cell $id] "$where: deck run failed: [dict get $result reason]"
                    break
                }
                if {[catch {igwave::nonramp::transistor_figures [file join $folder $side tran.txt] $case \
                        [dict get $model vdd] $pin_edge [igwave::csm::out_edge $model $pin_edge] $thresholds} measured]} {
                    error "$where: $side run not measured: $measured"
                }
                dict set figures $side $measured
                dict set figures ${side}_cpu [dict get $result cpu]
            }
            if {![dict exists $figures deck]} continue
            lappend records [dict create cell $cell arc $id pin_edge $pin_edge \
                edge [igwave::csm::out_edge $model $pin_edge] kind [dict get $case kind] name $name \
                point [dict get $case point] slew [dict get $case slew] load_ff [dict get $case load_ff] \
                spice [dict get $figures transistor] csm [dict get $figures deck] \
                spice_cpu [dict get $figures transistor_cpu] deck_cpu [dict get $figures deck_cpu]]
        }
    }

    set judgement [igwave::nonramp::judge $cells $arcs $records $listed playback $kinds]
    dict for {cell ids} $unplayed {
        if {$cell ni $cells} continue
        dict for {id reason} $ids {
            dict set judgement verdicts [list $cell $id playback] [dict create verdict "not played, listed"]
        }
    }
    dict lappend judgement failures {*}$unplayed_failures
    dict for {key messages} $rejected {
        dict set judgement verdicts [list {*}$key playback] [dict create verdict "deck rejected"]
        dict lappend judgement failures {*}$messages
    }
    set made "bin/igwave-cellmodel study -check playback on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
        [llength $records] cases of [llength $arcs] arcs of [llength $cells] cells, from the models of $build"
    set text [report $records $sizes $judgement $corner $made]
    set file [igwave::write_file [file join $build reports $corner playback.txt] $text]
    igwave::write_file [file join $build study $corner playback.dict] \
        [dict create records $records sizes $sizes verdicts [dict get $judgement verdicts]]
    return [dict create report $file failures [dict get $judgement failures] records [llength $records]]
}

# written four-axis arcs of the cells that no non-ramp row leaves out of
# playback, cell -> arc -> 1
proc igwave::playback_check::four_axis_arcs {cells skipped kit build leave} {
    set four {}
    foreach cell $cells {
        set cell_data [igwave::study::cell $kit $build $cell]
        foreach arc [igwave::nonramp::written_arcs $cell_data $leave] {
            set id [dict get $arc id]
            if {![dict exists $skipped $cell $id] && [four_axis [dict get $cell_data models $id]]} {
                dict set four $cell $id 1
            }
        }
    }
    return $four
}

# Every such four-axis arc must stand as not played in the list, and every
# arc of the cells listed so must be one.
proc igwave::playback_check::unplayed_failures {cells unplayed four} {
    set failures {}
    dict for {cell ids} $four {
        foreach id [dict keys $ids] {
            if {![dict exists $unplayed $cell $id]} {
                lappend failures "$cell $id has a four-axis model, which no deck plays, and is not listed as not played"
            }
        }
    }
    dict for {cell ids} $unplayed {
        if {$cell ni $cells} continue
        foreach id [dict keys $ids] {
            if {![dict exists $four $cell $id]} {
                lappend failures "playback:$cell/$id is listed as not played, but it is no written four-axis arc that playback takes"
            }
        }
    }
    return $failures
}

proc igwave::playback_check::report {records sizes judgement corner made} {
    set lines {}
    lappend lines "Playback check at $corner"
    lappend lines ""
    lappend lines "Made by $made."
    lappend lines "Each arc's B-source deck and the transistor netlist are played in ngspice under the same source"
    lappend lines "and load, and both are measured by the one crossing procedure. The cases are ramps into"
    lappend lines "capacitors at the first, middle and last unseen points, and the exponential edge and the pi"
    lappend lines "load of the non-ramp check at its point 0. The bound is 5% or 2 ps, the larger; share is the"
    lappend lines "error over the bound. Tables of three and four axes are played with every axis but the last"
    lappend lines "at 50 mV."
    lappend lines ""

    lappend lines "Deck size and CPU of a run per arc kind"
    lappend lines ""
    lappend lines [format "%-10s %5s %10s %10s %12s %12s" kind arcs "KB least" "KB most" "deck s mean" "netlist s"]
    foreach kind {single stack two-stage two-output} {
        set bytes {}
        set ids {}
        dict for {key size} $sizes {
            if {[dict get $size kind] eq $kind} {
                lappend bytes [dict get $size bytes]
                lappend ids $key
            }
        }
        if {![llength $bytes]} {
            lappend lines [format "%-10s %5d  none" $kind 0]
            continue
        }
        set deck_cpu {}
        set spice_cpu {}
        foreach record $records {
            if {[list [dict get $record cell] [dict get $record arc]] in $ids} {
                lappend deck_cpu [dict get $record deck_cpu]
                lappend spice_cpu [dict get $record spice_cpu]
            }
        }
        set least [expr {[tcl::mathfunc::min {*}$bytes] / 1024.0}]
        set most [expr {[tcl::mathfunc::max {*}$bytes] / 1024.0}]
        if {![llength $deck_cpu]} {
            lappend lines [format "%-10s %5d %10.1f %10.1f  no deck played" $kind [llength $bytes] $least $most]
            continue
        }
        lappend lines [format "%-10s %5d %10.1f %10.1f %12.3f %12.3f" $kind [llength $bytes] $least $most \
            [lindex [igwave::nonramp::spread $deck_cpu] 1] [lindex [igwave::nonramp::spread $spice_cpu] 1]]
    }
    lappend lines ""

    lappend lines "Worst error per arc class"
    lappend lines ""
    foreach class {cell_rise cell_fall rise_transition fall_transition} {
        set worst [igwave::nonramp::worst $records {} $class]
        lappend lines [format "%-16s %s" $class [expr {$worst eq "" ? "none" : "[dict get $worst cell] [dict get $worst arc] [describe $worst]"}]]
    }
    lappend lines ""
    lappend lines {*}[igwave::nonramp::verdict_lines $judgement kind \
        [list apply {{sizes key} {
            expr {[dict exists $sizes [lrange $key 0 1]] ? [dict get $sizes [lrange $key 0 1] kind] : "four-axis"}
        }} $sizes] igwave::playback_check::describe]
    return [join $lines \n]
}

proc igwave::playback_check::describe {worst} {
    set figure [string map {_ " "} [dict get $worst figure]]
    return [format "%s %s of output %s at %g ps and %g fF, deck %.3f ps against ngspice %.3f ps (%+.3f ps, %.3f of the bound)" \
        [dict get $worst kind] $figure [dict get $worst edge] [dict get $worst slew] [dict get $worst load_ff] \
        [dict get $worst csm [dict get $worst figure]] [dict get $worst reference] [dict get $worst error] \
        [dict get $worst share]]
}
