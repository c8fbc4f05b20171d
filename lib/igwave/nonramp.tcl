namespace eval igwave::nonramp {
    # Every fixed figure of the check. The rc network's 30 kohm make a 30%
    # change of the pin capacitance move the source-referenced delay past
    # the bound on NAND2xp5. The pi load is 20% near and 80% far of the
    # arc's middle load, with its resistance set for a far time constant of
    # 20 ps. The SPEF net is scaled to the same middle load with its wire
    # time constants kept, and its resistances are then doubled, because at
    # the file's own values nine FAx1 edges stayed within the bound of the
    # lumped load.
    variable settings {
        hold 20e-12
        rc {r1 15e3 c1 0.5e-15 r2 15e3}
        pin_change 0.3
        pi_near 0.2
        pi_tau 20e-12
        spef nonramp_net.spef
        spef_resistance 2.0
        ladder_segments 40
    }
    # growth of a listed miss past the share its row gives that still counts
    # as the same miss
    variable listed_growth 0.1
    # cases the check judges, by the key of their listed misses
    variable judged {
        exponential non_ramp shoulder non_ramp rc non_ramp pi rc_load spef rc_load
    }
}

# the two points of an arc, {slew load} in ps and fF: the middle of both
# axes, and the last slew interval at the first load interval, where the
# input's shape matters most against the output's edge
proc igwave::nonramp::arc_points {arc} {
    set slews [igwave::study::axis_points [dict get $arc slews]]
    set loads [igwave::study::axis_points [dict get $arc loads]]
    return [list [list [lindex $slews 1] [lindex $loads 1]] [list [lindex $slews 2] [lindex $loads 0]]]
}

proc igwave::nonramp::pi_load {load_ff} {
    variable settings
    set farads [expr {$load_ff * 1e-15}]
    set near [expr {[dict get $settings pi_near] * $farads}]
    set far [expr {$farads - $near}]
    return [igwave::load::pi $near [expr {[dict get $settings pi_tau] / $far}] $far]
}

# the committed net scaled so that its wire holds the given load
proc igwave::nonramp::spef_load {load_ff pins} {
    variable settings
    set file [file join $igwave::root tests cases [dict get $settings spef]]
    set unscaled [igwave::load::spef $file $pins]
    set scale [expr {$load_ff * 1e-15 / [dict get $unscaled wire_farads]}]
    set load [dict get [igwave::load::spef $file $pins {} -scale $scale] load]
    set factor [dict get $settings spef_resistance]
    dict set load res [lmap resistor [dict get $load res] {
        lassign $resistor a b ohms
        list $a $b [expr {$ohms * $factor}]
    }]
    return $load
}

proc igwave::nonramp::ramp_input {pin_edge slew thresholds vdd} {
    return [dict create waveform [igwave::waveform::edge ramp $pin_edge $slew $thresholds $vdd] \
        network {kind ideal}]
}

# The cases of one arc and pin edge, each a dict of name, kind, point,
# slew (ps), load_ff, input and load. Kind ramp_* cases are transistor
# references only. The rc network's reference ramp needs the pin slew of
# its transistor run and is made later by reference_cases.
proc igwave::nonramp::cases {model arc pin_edge thresholds pins} {
    variable settings
    set vdd [dict get $model vdd]
    set cases {}
    set k 0
    foreach point [arc_points $arc] {
        lassign $point slew load_ff
        set seconds [expr {$slew * 1e-12}]
        set capacitor [igwave::load::capacitor [expr {$load_ff * 1e-15}]]
        set common [dict create point $k slew $slew load_ff $load_ff load $capacitor]
        set shoulder [igwave::waveform::edge shoulder $pin_edge $seconds $thresholds $vdd [dict get $settings hold]]
        set rc [dict merge [dict create kind rc] [dict get $settings rc]]
        lappend cases \
            [dict merge $common [dict create name exponential_$k kind exponential input \
                [dict create waveform [igwave::waveform::edge exponential $pin_edge $seconds $thresholds $vdd] \
                    network {kind ideal}]]] \
            [dict merge $common [dict create name shoulder_$k kind shoulder input \
                [dict create waveform $shoulder network {kind ideal}]]] \
            [dict merge $common [dict create name rc_$k kind rc input \
                [dict create waveform [igwave::waveform::edge ramp $pin_edge $seconds $thresholds $vdd] \
                    network $rc]]] \
            [dict merge $common [dict create name ramp_$k kind ramp_exponential \
                input [ramp_input $pin_edge $seconds $thresholds $vdd]]] \
            [dict merge $common [dict create name ramp_shoulder_$k kind ramp_shoulder \
                input [ramp_input $pin_edge [igwave::waveform::slew $shoulder $thresholds $pin_edge $vdd] \
                    $thresholds $vdd]]]
        if {$k == 0} {
            set extra [expr {[dict get $settings pin_change] * [igwave::csm::pin_capacitance $model $pin_edge]}]
            lappend cases [dict merge $common [dict create name rc_pin_0 kind rc_pin input \
                [dict create waveform [igwave::waveform::edge ramp $pin_edge $seconds $thresholds $vdd] \
                    network [dict merge $rc [dict create extra $extra]]]]]
            set ramp [ramp_input $pin_edge $seconds $thresholds $vdd]
            set pi [pi_load $load_ff]
            set net [spef_load $load_ff $pins]
            lappend cases \
                [dict merge $common [dict create name pi_0 kind pi input $ramp load $pi]] \
                [dict merge $common [dict create name ramp_pi_0 kind ramp_pi input $ramp \
                    load [igwave::load::lumped $pi]]] \
                [dict merge $common [dict create name spef_0 kind spef input $ramp load $net]] \
                [dict merge $common [dict create name ramp_spef_0 kind ramp_spef input $ramp \
                    load [igwave::load::lumped $net]]]
        }
        incr k
    }
    return $cases
}

# ramps of the pin slews that the rc cases' transistor runs measured
proc igwave::nonramp::reference_cases {cases measured pin_edge thresholds vdd} {
    set references {}
    foreach case $cases {
        if {[dict get $case kind] ne "rc"} continue
        set name [dict get $case name]
        set slew [dict get $measured $name pin_slew]
        lappend references [dict merge $case [dict create name ramp_$name kind ramp_rc \
            input [ramp_input $pin_edge [expr {$slew * 1e-12}] $thresholds $vdd]]]
    }
    return $references
}

proc igwave::nonramp::run_name {cell id pin_edge case} {
    return nonramp_${cell}_${id}_${pin_edge}_[dict get $case name]
}

proc igwave::nonramp::run_folder {dest cell id pin_edge case} {
    return [file join $dest $cell $id $pin_edge [dict get $case name]]
}

# delay, slew and for an rc network source_delay and pin_slew of a transistor
# run, in ps by the library's thresholds
proc igwave::nonramp::transistor_figures {file case vdd pin_edge out_edge thresholds} {
    set network [dict get $case input network kind]
    set columns [expr {$network eq "rc" ? 6 : 4}]
    set times {}
    set pin {}
    set out {}
    set source {}
    foreach row [igwave::spice::read_vectors $file $columns] {
        lappend times [lindex $row 0]
        lappend pin [lindex $row 1]
        lappend out [lindex $row 3]
        if {$network eq "rc"} {
            lappend source [lindex $row 5]
        }
    }
    set figures [igwave::measure::arc $times $pin $out $vdd $pin_edge $out_edge $thresholds]
    set result [dict create delay [expr {[dict get $figures delay] * 1e12}] \
        slew [expr {[dict get $figures slew] * 1e12}]]
    if {$network eq "rc"} {
        set from_source [igwave::measure::arc $times $source $out $vdd $pin_edge $out_edge $thresholds]
        set at_pin [igwave::measure::arc $times $source $pin $vdd $pin_edge $pin_edge $thresholds]
        dict set result source_delay [expr {[dict get $from_source delay] * 1e12}]
        dict set result pin_slew [expr {[dict get $at_pin slew] * 1e12}]
    }
    return $result
}

# the CSM's figures of a case in ps, with the CPU seconds of the integration
proc igwave::nonramp::model_figures {model case pin_edge thresholds} {
    set input [dict get $case input]
    set started [igwave::spice::own_cpu]
    set figures [igwave::csm::point $model $thresholds $pin_edge [dict get $input waveform] \
        [dict get $case load] [dict get $input network]]
    set seconds [expr {[igwave::spice::own_cpu] - $started}]
    set result [dict create delay [expr {[dict get $figures delay] * 1e12}] \
        slew [expr {[dict get $figures slew] * 1e12}] cpu $seconds \
        nodes [expr {[llength [dict keys [dict get $figures result]]] - 3}]]
    if {[dict exists $figures source_delay]} {
        dict set result source_delay [expr {[dict get $figures source_delay] * 1e12}]
        dict set result pin_slew [expr {[dict get $figures pin_slew] * 1e12}]
    }
    return $result
}

# comparisons of one judged record: figure, error in ps and share of the bound
proc igwave::nonramp::comparisons {record} {
    set rows {}
    set edge [dict get $record edge]
    foreach figure {delay slew source_delay} class [list cell_$edge ${edge}_transition cell_$edge] {
        if {![dict exists $record spice $figure]} continue
        set reference [dict get $record spice $figure]
        set error [expr {[dict get $record csm $figure] - $reference}]
        lappend rows [dict create figure $figure class $class reference $reference error $error \
            share [expr {abs($error) / [igwave::refine::bound $reference]}]]
    }
    return $rows
}

# the record and comparison of the largest share; the first of equal shares
# is kept
proc igwave::nonramp::worst {records {kind {}} {class {}}} {
    set best {}
    foreach record $records {
        if {$kind ne "" && [dict get $record kind] ne $kind} continue
        foreach comparison [comparisons $record] {
            if {$class ne "" && [dict get $comparison class] ne $class} continue
            if {$best eq "" || [dict get $comparison share] > [dict get $best share]} {
                set best [dict merge $record $comparison]
            }
        }
    }
    return $best
}

# Verdict of each arc under each own check against its listed misses.
# Failures are the misses of unlisted arcs, the listed arcs that miss
# nowhere, and listed arcs of the cells checked that the check did not run.
proc igwave::nonramp::judge {cells arcs records listed {checks {non_ramp rc_load}} {kinds {}}} {
    variable judged
    if {$kinds eq ""} {
        set kinds $judged
    }
    set by_arc {}
    foreach record $records {
        set key [list [dict get $record cell] [dict get $record arc]]
        if {$key ni $arcs} {
            error "figures of [join $key { }], which is not an arc of the check"
        }
        set check [dict get $kinds [dict get $record kind]]
        dict lappend by_arc [list {*}$key $check] $record
    }
    set verdicts {}
    set failures {}
    foreach check $checks {
        set check_listed [expr {[dict exists $listed $check] ? [dict get $listed $check] : {}}]
        dict for {cell ids} $check_listed {
            if {$cell ni $cells} continue
            foreach id [dict keys $ids] {
                if {[list $cell $id] ni $arcs} {
                    lappend failures "$check:$cell/$id is listed but the check has no such written arc"
                }
            }
        }
        foreach key $arcs {
            lassign $key cell id
            set is_listed [dict exists $check_listed $cell $id]
            if {![dict exists $by_arc [list $cell $id $check]]} {
                lappend failures "$cell $id has no $check figures"
                dict set verdicts [list $cell $id $check] [dict create verdict "no figures"]
                continue
            }
            set arc_records [dict get $by_arc [list $cell $id $check]]
            set worst [worst $arc_records]
            set miss [expr {[dict get $worst share] > 1.0}]
            if {$miss && !$is_listed} {
                set verdict miss
                lappend failures "$cell $id misses the $check check and is not listed: [describe $worst]"
            } elseif {$miss} {
                set verdict "miss, listed"
                set beyond [beyond_listed $arc_records [dict get $check_listed $cell $id]]
                if {$beyond ne ""} {
                    set verdict "miss beyond its row"
                    lappend failures "$cell $id misses past its row $check:$cell/$id: $beyond"
                }
            } elseif {$is_listed} {
                set verdict "passes, listed"
                lappend failures "$cell $id is listed as $check:$cell/$id but passes: [describe $worst]"
            } else {
                set verdict pass
            }
            dict set verdicts [list $cell $id $check] [dict create verdict $verdict worst $worst]
        }
    }
    return [dict create verdicts $verdicts failures $failures]
}

# The miss of a listed arc that its row does not cover, or empty. A row
# names the case kind of each miss and its share of the bound, each as
# "csm KIND ... (CHANGE ps, SHARE of the bound)"; a miss of a kind it does
# not name, or a share more than listed_growth over the row's for that
# kind, is not covered. A kind named twice is held to its larger share.
proc igwave::nonramp::beyond_listed {records reason} {
    variable listed_growth
    set shares {}
    foreach {match kind change share} [regexp -all -inline \
            {(?:csm|deck) ([a-z_]+) [^()]*\(([-+][0-9.]+) ps, ([0-9.]+) of the bound\)} $reason] {
        if {![dict exists $shares $kind] || $share > [dict get $shares $kind]} {
            dict set shares $kind $share
        }
    }
    if {![dict size $shares]} {
        return "the row does not give the case and the share of the bound of its miss"
    }
    foreach record $records {
        set record_worst [worst [list $record]]
        if {[dict get $record_worst share] <= 1.0} continue
        set kind [dict get $record kind]
        if {![dict exists $shares $kind]} {
            return "[describe $record_worst], where the row lists a miss of the [join [dict keys $shares] {, }] case"
        }
        if {[dict get $record_worst share] > [dict get $shares $kind] + $listed_growth} {
            return "[describe $record_worst], where the row lists [dict get $shares $kind] of the bound"
        }
    }
    return ""
}

proc igwave::nonramp::describe {worst} {
    set figure [string map {_ " "} [dict get $worst figure]]
    return [format "%s %s of output %s at %g ps and %g fF, %.3f ps against ngspice %.3f ps (%+.3f ps, %.3f of the bound)" \
        [dict get $worst kind] $figure [dict get $worst edge] [dict get $worst slew] [dict get $worst load_ff] \
        [dict get $worst csm [dict get $worst figure]] [dict get $worst reference] [dict get $worst error] \
        [dict get $worst share]]
}

# the largest move of delay or slew, in ps and as a share of the bound,
# between two transistor figure sets
proc igwave::nonramp::move {figures reference} {
    set best {}
    foreach figure {delay slew} {
        set value [dict get $figures $figure]
        set base [dict get $reference $figure]
        set share [expr {abs($value - $base) / [igwave::refine::bound $base]}]
        if {$best eq "" || $share > [dict get $best share]} {
            set best [dict create figure $figure value $value reference $base \
                change [expr {$value - $base}] share $share]
        }
    }
    return $best
}

# pin capacitances of every cell of a Liberty file, CELL/PIN -> farads
proc igwave::nonramp::library_pins {liberty} {
    set channel [open $liberty r]
    set text [read $channel]
    close $channel
    set pins {}
    foreach {match cell} [regexp -all -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text] {
        dict for {pin farads} [igwave::header::pin_capacitances $liberty $cell] {
            dict set pins $cell/$pin $farads
        }
    }
    return $pins
}

# the written arcs of a cell: its arcs less those the list leaves out
proc igwave::nonramp::written_arcs {cell_data leave} {
    set cell [dict get $cell_data cell name]
    if {[dict exists $leave cells $cell]} {
        return {}
    }
    set arcs {}
    foreach arc [dict get $cell_data cell arcs] {
        if {![dict exists $leave arcs $cell [dict get $arc id]]} {
            lappend arcs $arc
        }
    }
    return $arcs
}

proc igwave::nonramp::runs {jobs dest} {
    set runs {}
    foreach job $jobs {
        dict with job {
            lappend runs [igwave::extract::stimulus_run $context $arc $pin_edge [dict get $case input] \
                [dict get $case load] [run_name $cell $id $pin_edge $case] \
                [run_folder $dest $cell $id $pin_edge $case]]
        }
    }
    return $runs
}

# transistor figures of every job, by job key {cell id pin_edge name}
proc igwave::nonramp::measured {jobs results dest} {
    set measured {}
    foreach job $jobs {
        dict with job {
            set name [run_name $cell $id $pin_edge $case]
            set where "$cell $id pin $pin_edge [dict get $case name] at [dict get $case slew] ps\
                and [dict get $case load_ff] fF"
            set result [dict get $results $name]
            if {![dict get $result ok]} {
                error "$where: transistor run failed: [dict get $result reason]"
            }
            if {[catch {transistor_figures [file join [run_folder $dest $cell $id $pin_edge $case] tran.txt] \
                    $case [dict get $model vdd] $pin_edge [igwave::csm::out_edge $model $pin_edge] \
                    $thresholds} figures]} {
                error "$where: transistor run not measured: $figures"
            }
            dict set measured [list $cell $id $pin_edge] [dict get $case name] $figures
        }
    }
    return $measured
}

# the non-ramp and RC-load check of a list of cells at one corner
proc igwave::nonramp::check {cells args} {
    variable judged
    set setup [igwave::study::setup $args]
    dict with setup {}
    set listed [dict create]
    foreach check {non_ramp rc_load} {
        dict set listed $check [igwave::pending::own_misses [dict get $options -pending] $check $corner]
    }
    set pins [library_pins $liberty]
    set dest [file join $build study $corner non_ramp]
    file delete -force $dest

    # cases of every written arc and pin edge
    set jobs {}
    set arcs {}
    set studied {}
    foreach cell $cells {
        set cell_data [igwave::study::cell $kit $build $cell]
        set thresholds [igwave::header::read [dict get $cell_data reference]]
        foreach arc [written_arcs $cell_data $leave] {
            set id [dict get $arc id]
            set model [dict get $cell_data models $id]
            lappend arcs [list $cell $id]
            foreach pin_edge {rise fall} {
                foreach case [cases $model $arc $pin_edge $thresholds $pins] {
                    lappend jobs [dict create cell $cell id $id arc [dict get $model arc] model $model \
                        pin_edge $pin_edge case $case thresholds $thresholds \
                        context [dict get $cell_data context]]
                }
            }
        }
    }
    if {![llength $arcs]} {
        error "no written arc to check in $liberty"
    }
    set root [file join $build run]
    set results [igwave::spice::run [runs $jobs $dest] -jobs $job_count -root $root \
        -spiceinit [dict get $kit spiceinit] -label non_ramp]
    set measured [measured $jobs $results $dest]
    set run_cpu {}
    dict for {name result} $results {
        dict set run_cpu $name [dict get $result cpu]
    }

    # ramps at the pin slews of the rc runs
    set references {}
    foreach job $jobs {
        dict with job {
            if {[dict get $case kind] ne "rc"} continue
            foreach reference [reference_cases [list $case] [dict get $measured [list $cell $id $pin_edge]] \
                    $pin_edge $thresholds [dict get $model vdd]] {
                lappend references [dict replace $job case $reference]
            }
        }
    }
    set results [igwave::spice::run [runs $references $dest] -jobs $job_count -root $root \
        -spiceinit [dict get $kit spiceinit] -label non_ramp_reference]
    dict for {name result} $results {
        dict set run_cpu $name [dict get $result cpu]
    }
    dict for {key figures} [measured $references $results $dest] {
        dict for {name values} $figures {
            dict set measured $key $name $values
        }
    }

    # model integrations of the judged cases and the pin-capacitance case
    set records {}
    set shifts {}
    foreach job $jobs {
        dict with job {
            set kind [dict get $case kind]
            if {![dict exists $judged $kind] && $kind ne "rc_pin"} continue
            set where "$cell $id pin $pin_edge [dict get $case name] at [dict get $case slew] ps\
                and [dict get $case load_ff] fF"
            if {[catch {model_figures $model $case $pin_edge $thresholds} csm]} {
                error "$where: model integration failed: $csm"
            }
            set record [dict create cell $cell arc $id pin_edge $pin_edge \
                edge [igwave::csm::out_edge $model $pin_edge] kind $kind name [dict get $case name] \
                point [dict get $case point] slew [dict get $case slew] load_ff [dict get $case load_ff] \
                spice [dict get $measured [list $cell $id $pin_edge] [dict get $case name]] csm $csm]
            if {$kind eq "rc_pin"} {
                lappend shifts $record
            } else {
                lappend records $record
            }
        }
    }

    set ladder [ladder_cost $jobs]
    set judgement [judge $cells $arcs $records $listed]
    set made "bin/igwave-cellmodel study on [clock format [clock seconds] -format %Y-%m-%d -gmt 1],\
        [llength $records] cases of [llength $arcs] written arcs of [llength $cells] cells, from $liberty\
        and the models beside it"
    set text [report $records $measured $shifts $judgement $listed $ladder $corner $made $run_cpu]
    set file [igwave::write_file [file join $build reports $corner non_ramp.txt] $text]
    igwave::write_file [file join $build study $corner non_ramp.dict] \
        [dict create records $records shifts $shifts verdicts [dict get $judgement verdicts]]
    return [dict create report $file failures [dict get $judgement failures] records [llength $records]]
}

# CPU seconds of one integration with a ladder of ladder_segments segments
# in place of the first arc's pi load, of the same resistance and total
# capacitance
proc igwave::nonramp::ladder_cost {jobs} {
    variable settings
    foreach job $jobs {
        if {[dict get $job case kind] ne "pi"} continue
        set pi [dict get $job case load]
        set ohms [lindex [dict get $pi res] 0 2]
        set farads [igwave::load::total $pi]
        set count [dict get $settings ladder_segments]
        set case [dict replace [dict get $job case] load [igwave::load::ladder $count $ohms $farads]]

        # the first run compiles the kernel; the median of the next five is
        # the cost, since the CPU clock ticks every 10 ms
        set times {}
        for {set run 0} {$run < 6} {incr run} {
            set figures [model_figures [dict get $job model] $case [dict get $job pin_edge] [dict get $job thresholds]]
            if {$run > 0} {
                lappend times [dict get $figures cpu]
            }
        }
        set cpu [lindex [lsort -real $times] 2]
        return [dict create cell [dict get $job cell] arc [dict get $job id] pin_edge [dict get $job pin_edge] \
            segments $count ohms $ohms farads $farads cpu $cpu nodes [dict get $figures nodes] \
            delay [dict get $figures delay]]
    }
    error "no pi case to time a ladder on"
}

# least, mean and greatest of a list
proc igwave::nonramp::spread {values} {
    if {![llength $values]} {
        error "no values to spread"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [list [tcl::mathfunc::min {*}$values] [expr {$sum / [llength $values]}] [tcl::mathfunc::max {*}$values]]
}

proc igwave::nonramp::report {records measured shifts judgement listed ladder corner made {run_cpu {}}} {
    variable settings
    set lines {}
    lappend lines "Non-ramp and RC-load check at $corner"
    lappend lines ""
    lappend lines "Made by $made."
    lappend lines "Each case is a direct ngspice transient of the transistor netlist against the CSM integration"
    lappend lines "under the same input waveform, input network and load. The bound is 5% or 2 ps, the larger;"
    lappend lines "share is the error over the bound. Delays run from the pin's 50% crossing, and for the rc"
    lappend lines "input also from the ideal source's (source delay)."
    lappend lines ""
    set rc [dict get $settings rc]
    lappend lines [format "%-12s %s" case definition]
    lappend lines [format "%-12s %s" exponential "v = VDD (1 - exp(-t/tau)), tau giving the point's slew"]
    lappend lines [format "%-12s %s" shoulder [format "the point's ramp held at 60%% of the swing for %g ps" \
        [expr {[dict get $settings hold] * 1e12}]]]
    lappend lines [format "%-12s %s" rc [format "the point's ramp through %g ohm, %g fF to ground and %g ohm into the pin" \
        [dict get $rc r1] [expr {[dict get $rc c1] * 1e15}] [dict get $rc r2]]]
    lappend lines [format "%-12s %s" pi [format "%g%% of the load at the output, the rest behind a resistor of %g ps over it" \
        [expr {100 * [dict get $settings pi_near]}] [expr {[dict get $settings pi_tau] * 1e12}]]]
    lappend lines [format "%-12s %s" spef [format "the net of %s with its wire scaled to the load and its resistances %g times" \
        [dict get $settings spef] [dict get $settings spef_resistance]]]
    lappend lines [format "%-12s %s" "" "the file's over the scale, receivers at their written pin capacitance"]
    lappend lines "Points: the middle of both axes (0) and the last slew interval at the first load interval (1),"
    lappend lines "pi and spef at point 0 with a ramp input."
    lappend lines ""

    lappend lines "Worst error per case"
    lappend lines ""
    lappend lines [format "%-12s %7s  %s" case points "worst comparison"]
    foreach kind {exponential shoulder rc pi spef} {
        set count 0
        foreach record $records {
            incr count [expr {[dict get $record kind] eq $kind}]
        }
        set worst [worst $records $kind]
        lappend lines [format "%-12s %7d  %s" $kind $count [expr {$count ? "[dict get $worst cell] [dict get $worst arc] [describe $worst]" : "none"}]]
    }
    lappend lines ""
    lappend lines "Worst error per arc class"
    lappend lines ""
    foreach class {cell_rise cell_fall rise_transition fall_transition} {
        set worst [worst $records {} $class]
        lappend lines [format "%-16s %s" $class [expr {$worst eq "" ? "none" : "[dict get $worst cell] [dict get $worst arc] [describe $worst]"}]]
    }
    lappend lines ""

    # moves of the transistor figures against ramps of the same slew
    lappend lines "Transistor delay or slew against a ramp of the same slew (the pin's slew for rc), and RC"
    lappend lines "loads against their capacitance lumped at the output: cases moved past the bound"
    lappend lines ""
    lappend lines [format "%-12s %-16s %8s  %s" case against moved "largest move"]
    set unmoved {}
    foreach {kind reference against} {
        exponential ramp_ exponential_ramp shoulder ramp_shoulder_ shoulder_ramp rc ramp_rc_ pin_ramp
        pi ramp_pi_ lumped spef ramp_spef_ lumped
    } {
        set moved 0
        set total 0
        set best {}
        dict for {key figures} $measured {
            dict for {name values} $figures {
                if {![regexp "^${kind}_(\\d)\$" $name -> k]} continue
                set base [dict get $figures $reference$k]
                set move [move $values $base]
                incr total
                if {[dict get $move share] > 1.0} {
                    incr moved
                } elseif {$kind in {pi spef}} {
                    lappend unmoved "[join $key { }] $kind: [format %+.3f [dict get $move change]] ps\
                        [dict get $move figure] ([format %.3f [dict get $move share]] of the bound)"
                }
                if {$best eq "" || [dict get $move share] > [dict get $best share]} {
                    set best [dict merge $move [dict create key $key name $name]]
                }
            }
        }
        if {$total == 0} {
            lappend lines [format "%-12s %-16s %8s  none" $kind $against 0/0]
            continue
        }
        lappend lines [format "%-12s %-16s %8s  %s %s %s %+.3f ps (%.3f of the bound)" $kind $against \
            $moved/$total [join [dict get $best key] { }] [dict get $best name] [dict get $best figure] \
            [dict get $best change] [dict get $best share]]
    }
    if {[llength $unmoved]} {
        lappend lines ""
        lappend lines "RC loads whose delay and slew stay within the bound of the lumped load"
        lappend lines ""
        lappend lines {*}$unmoved
    }
    lappend lines ""

    # pin capacitance
    lappend lines [format "Source delay with %g%% more pin capacitance at the rc input, point 0" \
        [expr {100 * [dict get $settings pin_change]}]]
    lappend lines ""
    set moved 0
    set spice_shifts {}
    set model_shifts {}
    set nand2 {}
    foreach record $shifts {
        set key [list [dict get $record cell] [dict get $record arc] [dict get $record pin_edge]]
        set base [dict get $measured $key rc_0 source_delay]
        set shift [expr {[dict get $record spice source_delay] - $base}]
        set model_base {}
        foreach other $records {
            if {[dict get $other name] eq "rc_0" && [list [dict get $other cell] [dict get $other arc] \
                    [dict get $other pin_edge]] eq $key} {
                set model_base [dict get $other csm source_delay]
            }
        }
        set model_shift [expr {[dict get $record csm source_delay] - $model_base}]
        lappend spice_shifts $shift
        lappend model_shifts $model_shift
        if {abs($shift) > [igwave::refine::bound $base]} {
            incr moved
        }
        if {[string match NAND2xp5* [dict get $record cell]] && $nand2 eq ""} {
            set nand2 [format "%s %s pin %s: ngspice %+.3f ps from %.3f ps, CSM %+.3f ps" \
                [dict get $record cell] [dict get $record arc] [dict get $record pin_edge] $shift $base $model_shift]
        }
    }
    if {[llength $shifts]} {
        lappend lines [format "moved past the bound in ngspice on %d of %d arc edges" $moved [llength $shifts]]
        lappend lines [format "ngspice shift least %+.3f, mean %+.3f, greatest %+.3f ps" {*}[spread $spice_shifts]]
        lappend lines [format "CSM shift least %+.3f, mean %+.3f, greatest %+.3f ps" {*}[spread $model_shifts]]
        if {$nand2 ne ""} {
            lappend lines $nand2
        }
    }
    lappend lines ""

    # cost a point
    lappend lines "CPU of a model point (integration and measurement)"
    lappend lines ""
    lappend lines [format "%-34s %6s %8s %10s" load points nodes "ms mean"]
    foreach {label test} {
        "capacitor (exponential, shoulder)" {$kind in {exponential shoulder}}
        "capacitor, rc input" {$kind eq "rc"}
        "pi" {$kind eq "pi"}
        "SPEF net" {$kind eq "spef"}
    } {
        set cpu {}
        set nodes {}
        foreach record $records {
            set kind [dict get $record kind]
            if {[expr $test]} {
                lappend cpu [dict get $record csm cpu]
                lappend nodes [dict get $record csm nodes]
            }
        }
        if {[llength $cpu]} {
            lappend lines [format "%-34s %6d %8s %10.1f" $label [llength $cpu] \
                [join [lsort -integer -unique $nodes] ,] [expr {1e3 * [lindex [spread $cpu] 1]}]]
        }
    }
    lappend lines [format "%-34s %6d %8d %10.1f" "ladder of [dict get $ladder segments] segments" 1 \
        [dict get $ladder nodes] [expr {1e3 * [dict get $ladder cpu]}]]
    lappend lines [format "(the ladder on %s %s pin %s, %g ohm and %g fF in total, the median of five runs)" \
        [dict get $ladder cell] [dict get $ladder arc] [dict get $ladder pin_edge] [dict get $ladder ohms] \
        [expr {[dict get $ladder farads] * 1e15}]]
    lappend lines ""

    # transistor runs
    if {[dict size $run_cpu]} {
        set total 0.0
        set untimed 0
        set timed {}
        dict for {name cpu} $run_cpu {
            if {$cpu eq ""} {
                incr untimed
                continue
            }
            set total [expr {$total + $cpu}]
            lappend timed [list $name $cpu]
        }
        lappend lines [format "Transistor runs: %d, %.1f CPU s in all, %d untimed; the longest:" \
            [dict size $run_cpu] $total $untimed]
        foreach pair [lrange [lsort -real -decreasing -index 1 $timed] 0 2] {
            lappend lines [format "  %-72s %8.2f s" {*}$pair]
        }
        lappend lines ""
    }

    lappend lines {*}[verdict_lines $judgement check {apply {key {lindex $key 2}}} igwave::nonramp::describe]
    return [join $lines \n]
}

# The table of verdicts, keyed {cell arc check}, with a third column of
# the heading given and the values column returns for a key, then the
# failures or the line that there are none
proc igwave::nonramp::verdict_lines {judgement heading column describe} {
    set lines [list Arcs ""]
    lappend lines [format "%-24s %-20s %-10s %-14s %s" cell arc $heading verdict "worst comparison"]
    dict for {key verdict} [dict get $judgement verdicts] {
        lassign $key cell id
        set text [expr {[dict exists $verdict worst] ? [{*}$describe [dict get $verdict worst]] : ""}]
        lappend lines [format "%-24s %-20s %-10s %-14s %s" $cell $id [{*}$column $key] [dict get $verdict verdict] $text]
    }
    lappend lines ""
    if {[llength [dict get $judgement failures]]} {
        lappend lines Failures ""
        lappend lines {*}[dict get $judgement failures]
    } else {
        lappend lines "No arc misses unless listed, and no listed arc passes."
    }
    return $lines
}
