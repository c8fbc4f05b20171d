namespace eval igwave::diagnose {
    variable settings {
        ramp_start 1e-12
        samples 81
        end_fraction 0.98
        offset 0.02
    }

    # The arcs that missed the unseen-point check in the .ci/run of 81dd448,
    # each at its worst point: cell, arc, output edge, slew ps, load fF and
    # the missed prediction and figure. Then the point where CI_SN_Ah_Bh
    # misses with its second stack node, and the points where FAx1
    # B_CON_Ah_CIl and CI_CON_Ah_Bl miss with the output's capacitance
    # table, in a local characterization and unseen-point check. Last, the
    # points of the first load index where FAx1 CI_CON_Al_Bh, A_CON_Bh_CIl
    # and AOI22xp5 A2_Y_A1h_B1l_B2l missed in the written library of
    # 0f999ec.
    variable points {
        {MAJIxp5_ASAP7_75t_R B_Y_Al_Ch rise 70 0.45 table slew}
        {MAJIxp5_ASAP7_75t_R B_Y_Ah_Cl rise 280 0.45 csm slew}
        {MAJIxp5_ASAP7_75t_R C_Y_Ah_Bl rise 100 0.45 csm slew}
        {FAx1_ASAP7_75t_L A_CON_Bh_CIl fall 51.7 1.41 table slew}
        {FAx1_ASAP7_75t_L B_CON_Al_CIh fall 280 0.9 csm delay}
        {FAx1_ASAP7_75t_L B_CON_Ah_CIl rise 70 0.9 csm slew}
        {FAx1_ASAP7_75t_L CI_CON_Al_Bh fall 280 0.9 csm delay}
        {FAx1_ASAP7_75t_L CI_CON_Ah_Bl rise 70 0.9 csm slew}
        {FAx1_ASAP7_75t_L B_SN_Al_CIl rise 100 0.9 csm slew}
        {FAx1_ASAP7_75t_L B_SN_Ah_CIh rise 280 0.9 table delay}
        {FAx1_ASAP7_75t_L CI_SN_Ah_Bh rise 70 0.9 table slew}
        {FAx1_ASAP7_75t_L CI_SN_Ah_Bh rise 7.5 0.9 csm slew}
        {FAx1_ASAP7_75t_L B_CON_Ah_CIl rise 280 0.9 csm delay}
        {FAx1_ASAP7_75t_L CI_CON_Ah_Bl fall 280 0.9 csm delay}
        {FAx1_ASAP7_75t_L CI_CON_Al_Bh rise 160 0.72 table delay}
        {FAx1_ASAP7_75t_L A_CON_Bh_CIl rise 80 0.72 table slew}
        {AOI22xp5_ASAP7_75t_L A2_Y_A1h_B1l_B2l fall 320 0.36 table delay}
    }
}

proc igwave::diagnose::points {} {
    variable points
    return $points
}

# the name of a point's runs and folder, apart for two points of one arc
proc igwave::diagnose::tag {point index} {
    lassign $point cell id
    return ${cell}_${id}_$index
}

proc igwave::diagnose::label {point} {
    lassign $point cell id edge slew load prediction figure
    return "$cell $id output $edge at $slew ps and $load fF"
}

# the model nodes between pin and output, none for a plain single stage
proc igwave::diagnose::middle {model} {
    return [lmap role {x y n} {expr {[dict exists $model nodes $role] ? $role : [continue]}}]
}

# Nets of a point's transistor runs: the model's middle nodes first, by
# their forcing sub-nodes, then every candidate net of the stage that the
# model leaves out. Returns {net node} pairs and {role net} of the middle
# nodes.
proc igwave::diagnose::nets {model} {
    set stage [dict get $model arc stage]
    set candidates [expr {[dict exists $stage candidates] ? [dict get $stage candidates] : {}}]
    set nets {}
    set held {}
    foreach role [middle $model] {
        set net [expr {$role in {x y} ? [dict get $stage $role] : $role}]
        dict set held $role $net
        dict set nets $net [dict get $model nodes $role]
    }
    dict for {net candidate} $candidates {
        if {![dict exists $nets $net]} {
            dict set nets $net [dict get $candidate node]
        }
    }
    return [list $nets $held]
}

# time, pin, output and each net of a transient file
proc igwave::diagnose::read_transient {file nets} {
    set rows [igwave::spice::read_vectors $file [expr {2 * (2 + [dict size $nets])}]]
    set waveforms [dict create times {} pin {} out {} nets {}]
    set last -Inf
    foreach row $rows {
        # ngspice repeats a time point at some breakpoints
        if {[lindex $row 0] <= $last} continue
        set last [lindex $row 0]
        dict lappend waveforms times $last
        dict lappend waveforms pin [lindex $row 1]
        dict lappend waveforms out [lindex $row 3]
        set column 5
        dict for {net node} $nets {
            dict lappend waveforms net_$net [lindex $row $column]
            incr column 2
        }
    }
    dict for {net node} $nets {
        dict set waveforms nets $net [dict get $waveforms net_$net]
        dict unset waveforms net_$net
    }
    return $waveforms
}

# evenly spaced times from the pin ramp's start to the output's pass of the
# end fraction of its swing, and the end of the run
proc igwave::diagnose::sample_times {waveforms out_edge} {
    variable settings
    set times [dict get $waveforms times]
    set out [dict get $waveforms out]
    set level [expr {[lindex $out 0] + [dict get $settings end_fraction] * ([lindex $out end] - [lindex $out 0])}]
    set start [dict get $settings ramp_start]
    set end [igwave::measure::crossing $times $out $level $out_edge]
    if {$end <= $start} {
        error "the output passes [dict get $settings end_fraction] of its swing at $end s, before the pin moves"
    }
    set count [dict get $settings samples]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [expr {$start + ($end - $start) * $k / double($count - 1)}]
    }
    if {[lindex $times end] > $end} {
        lappend samples [lindex $times end]
    }
    return $samples
}

# DC run through the transient's samples with the pin, the output and the
# model's middle nodes forced, every other net free. Its deck has no shunt
# to ground, because the shunt of the sweeps pulls a net that only leakage
# holds (NAND2xp5 A_Y_Bh net 6 read 0.620 V with it, 0.666 V without it and
# in the transient).
proc igwave::diagnose::dc_run {context arc model nets held samples waveforms name dest} {
    set suffix dc
    set values [dict create pin {} out {}]
    foreach key {pin out} {
        dict set values $key [lmap time $samples {igwave::extract::at_time [dict get $waveforms times] \
            [dict get $waveforms $key] $time}]
    }
    set sources [list "vsweep sweep_$suffix 0 0" \
        [igwave::lag::index_source pin pin_$suffix [dict get $values pin] $suffix] \
        [igwave::lag::index_source out out_$suffix [dict get $values out] $suffix]]
    set vectors [list v(pin_$suffix) v(out_$suffix)]
    dict for {role net} $held {
        set point [igwave::extract::node_point [dict get $nets $net] held_$role $suffix]
        lappend sources [igwave::lag::index_source held_$role $point [lmap time $samples {
            igwave::extract::at_time [dict get $waveforms times] [dict get $waveforms nets $net] $time}] $suffix]
    }
    dict for {net node} $nets {
        lappend vectors v([igwave::extract::node_point $node net $suffix])
    }
    set connections [dict create [dict get $arc related] pin_$suffix [dict get $arc output] out_$suffix]
    set fields [igwave::extract::common_fields $context "[dict get $context cell] [dict get $arc id] DC levels"]
    dict set fields sources [join $sources \n]
    dict set fields instances [igwave::extract::instance $context $arc $connections $suffix]
    dict set fields options [dict get $igwave::extract::settings dc_options_float]
    dict set fields last [expr {[llength $samples] - 1}]
    dict set fields output dc.txt
    dict set fields vectors [join $vectors]
    return [dict create name $name \
        deck [igwave::spice::render [file join $::igwave::root decks dcsweep.sp] $fields] \
        outputs [list dc.txt [expr {2 * [llength $vectors]}]] rows [llength $samples] dest $dest]
}

# DC level of each net at the samples, after a check that the pin and the
# output were forced to the transient's values
proc igwave::diagnose::read_dc {file nets samples waveforms} {
    set rows [igwave::spice::read_vectors $file [expr {2 * (2 + [dict size $nets])}]]
    if {[llength $rows] != [llength $samples]} {
        error "$file holds [llength $rows] rows for [llength $samples] samples"
    }
    set k 0
    foreach row $rows time $samples {
        foreach key {pin out} column {1 3} {
            set wanted [igwave::extract::at_time [dict get $waveforms times] [dict get $waveforms $key] $time]
            if {abs([lindex $row $column] - $wanted) > 1e-4} {
                error "$file row $k forces the $key at [lindex $row $column] V, not the transient's $wanted V"
            }
        }
        incr k
    }
    return [igwave::lag::net_columns $rows $nets]
}

# ngspice pwl() text through times and levels, flat before the first
proc igwave::diagnose::pwl_text {times levels} {
    set points [list 0 [format %.6g [lindex $levels 0]]]
    foreach time $times level $levels {
        if {$time <= 0} continue
        lappend points [format %.6g $time] [format %.6g $level]
    }
    return "pwl([join $points { }])"
}

# the four tables of an arc as the cell file holds them, {slews loads values}
proc igwave::diagnose::arc_tables {cell_data id} {
    foreach arc [dict get $cell_data cell arcs] {
        if {[dict get $arc id] ne $id} continue
        set tables {}
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            dict set tables $kind [list [dict get $arc slews] [dict get $arc loads] [dict get $arc $kind]]
        }
        return $tables
    }
    error "[dict get $cell_data cell name] has no tables of $id"
}

# the transient of one net as a waveform for the integrator
proc igwave::diagnose::waveform {waveforms net} {
    return [igwave::waveform::points [lmap time [dict get $waveforms times] \
        volts [dict get $waveforms nets $net] {list $time $volts}]]
}

# delay and slew in ps of a model run, free or with its middle node forced
proc igwave::diagnose::model_figures {model thresholds pin_edge slew load {forced {}}} {
    set vdd [dict get $model vdd]
    set duration [igwave::waveform::ramp_duration [expr {$slew * 1e-12}] $thresholds $pin_edge]
    if {$pin_edge eq "rise"} {
        set ramp [igwave::waveform::ramp 1e-12 $duration 0.0 $vdd]
    } else {
        set ramp [igwave::waveform::ramp 1e-12 $duration $vdd 0.0]
    }
    set figures [igwave::csm::point $model $thresholds $pin_edge $ramp \
        [dict create kind C farads [expr {$load * 1e-15}]] {kind ideal} {} $forced]
    return [list [expr {[dict get $figures delay] * 1e12}] [expr {[dict get $figures slew] * 1e12}]]
}

# Where a miss lies. Each case is a dict of its kind (model or held), its
# net and its error on the missed figure in ps. A prediction now within the
# bound at the point has no miss to place, and a CSM within the bound
# leaves the table's lookup. Otherwise a left-out net whose hold brings the
# figure within the bound names the cause, the one with the least error of
# several, and only then the model node forced to its transistor waveform,
# because that waveform carries the effect of every net acting through it.
# A miss that no case mends lies in the output's table and capacitances.
proc igwave::diagnose::cause {prediction free_error table_error bound cases} {
    set missed [expr {$prediction eq "table" ? $table_error : $free_error}]
    if {abs($missed) <= $bound} {
        return [dict create kind none text "no miss at this point, the [expr {$prediction eq "table" ? "table" : "CSM"}]\
            being within the bound"]
    }
    if {$prediction eq "table" && abs($free_error) <= $bound} {
        return [dict create kind lookup text "the table's lookup between its grid points, the CSM being within the bound"]
    }
    set best {}
    foreach kind {held model} {
        foreach case $cases {
            set error [dict get $case error]
            if {[dict get $case kind] ne $kind || $error eq "" || abs($error) > $bound} continue
            if {$best eq "" || abs($error) < abs([dict get $best error])} {
                set best $case
            }
        }
        if {$best ne ""} break
    }
    if {$best eq ""} {
        set result [dict create kind output \
            text "the output's table and capacitances: no forced net brings the figure within the bound"]
    } elseif {[dict get $best kind] eq "held"} {
        set result [dict create kind left_out net [dict get $best net] \
            text "net [dict get $best net], which the model leaves out, held at its DC level"]
    } else {
        set result [dict create kind middle net [dict get $best net] \
            text "the dynamics of the model node [dict get $best net], forced to its transistor waveform"]
    }
    set open [lmap case $cases {expr {[dict exists $case failed] ? [dict get $case net] : [continue]}}]
    if {[llength $open]} {
        dict append result text ", though the run with [expr {[llength $open] == 1 ? "net" : "nets"}]\
            [join $open {, }] held failed"
    }
    return $result
}

# The diagnosis of every listed point of the cells: one transistor run of
# each, a DC run along its samples, and a transistor run with each net the
# model leaves out held at its DC level, every kind of run in one pool.
proc igwave::diagnose::measure {kit cells build jobs} {
    variable settings
    set root [file normalize [file join $build diagnosis]]
    set vdd [dict get $kit vdd]
    set stored {}
    foreach point [points] {
        set cell [lindex $point 0]
        if {$cell in $cells && ![dict exists $stored $cell]} {
            dict set stored $cell [igwave::study::cell $kit $build $cell]
        }
    }

    # transients
    set missing {}
    set jobs_list {}
    set runs {}
    set index -1
    foreach point [points] {
        incr index
        lassign $point cell id out_edge slew load prediction figure
        if {$cell ni $cells} continue
        set cell_data [dict get $stored $cell]
        if {![dict exists $cell_data models $id]} {
            set failed [dict get $cell_data cell failed]
            if {![dict exists $failed $id]} {
                error "[label $point]: $cell has no model of $id"
            }
            lappend missing [dict create point $point failed [dict get $failed $id]]
            continue
        }
        set model [dict get $cell_data models $id]
        set arc [dict get $model arc]
        set thresholds [igwave::header::read [dict get $cell_data reference]]
        set pin_edge [igwave::lag::pin_edge [dict get $arc sense] $out_edge]
        lassign [nets $model] nets held
        set tag [tag $point $index]
        set dest [file join $root $tag]
        set name diagnosis_tran_$tag
        lappend runs [igwave::extract::transient_run [dict get $cell_data context] $arc $thresholds $pin_edge \
            [expr {$slew * 1e-12}] [expr {$load * 1e-15}] $name [file join $dest tran] [dict values $nets]]
        lappend jobs_list [dict create point $point model $model arc $arc thresholds $thresholds \
            pin_edge $pin_edge nets $nets held $held dest $dest tran $name tag $tag context [dict get $cell_data context] \
            tables [arc_tables $cell_data $id]]
    }
    set results [Pool $runs $kit $root $jobs]

    # DC levels along each transient
    set runs {}
    set sampled {}
    foreach job $jobs_list {
        set point [dict get $job point]
        Finished $results [dict get $job tran] $point transient
        set waveforms [read_transient [file join [dict get $job dest] tran tran.txt] [dict get $job nets]]
        set samples [sample_times $waveforms [lindex $point 2]]
        set name diagnosis_dc_[dict get $job tag]
        lappend runs [dc_run [dict get $job context] [dict get $job arc] [dict get $job model] [dict get $job nets] \
            [dict get $job held] $samples $waveforms $name [file join [dict get $job dest] dc]]
        dict set job waveforms $waveforms
        dict set job samples $samples
        dict set job dc $name
        lappend sampled $job
    }
    set results [Pool $runs $kit $root $jobs]

    # transients with each left-out net held at its DC level
    set runs {}
    set forced {}
    foreach job $sampled {
        set point [dict get $job point]
        lassign $point cell id out_edge slew load
        Finished $results [dict get $job dc] $point DC
        set waveforms [dict get $job waveforms]
        set levels [read_dc [file join [dict get $job dest] dc dc.txt] [dict get $job nets] [dict get $job samples] $waveforms]
        set holds {}
        dict for {net node} [dict get $job nets] {
            if {$net in [dict values [dict get $job held]]} continue
            set start [lindex [dict get $waveforms nets $net] 0]
            set offset [expr {$start - [lindex [dict get $levels $net] 0]}]
            set hold [dict create net $net offset $offset]
            if {abs($offset) < [dict get $settings offset] * $vdd} {
                set name diagnosis_held_[dict get $job tag]_$net
                lappend runs [igwave::extract::transient_run [dict get $job context] [dict get $job arc] \
                    [dict get $job thresholds] [dict get $job pin_edge] [expr {$slew * 1e-12}] [expr {$load * 1e-15}] \
                    $name [file join [dict get $job dest] held_$net] {} \
                    [list $node [pwl_text [dict get $job samples] [dict get $levels $net]]]]
                dict set hold run $name
            }
            lappend holds $hold
        }
        dict set job holds $holds
        lappend forced $job
    }
    set results [Pool $runs $kit $root $jobs]

    set records $missing
    foreach job $forced {
        lappend records [record $job $results $vdd]
    }
    return $records
}

# delay and slew in ps of a transistor run's waveforms
proc igwave::diagnose::spice_figures {waveforms vdd pin_edge out_edge thresholds} {
    set figures [igwave::measure::arc [dict get $waveforms times] [dict get $waveforms pin] \
        [dict get $waveforms out] $vdd $pin_edge $out_edge $thresholds]
    return [list [expr {[dict get $figures delay] * 1e12}] [expr {[dict get $figures slew] * 1e12}]]
}

proc igwave::diagnose::Pool {runs kit root jobs} {
    return [igwave::spice::run $runs -jobs $jobs -root [file join $root run] \
        -spiceinit [dict get $kit spiceinit] -label diagnosis]
}

# a run of a point that must have finished, or the failure of the point
proc igwave::diagnose::Finished {results name point what} {
    set result [dict get $results $name]
    if {![dict get $result ok]} {
        error "[label $point]: $what run failed: [dict get $result reason] (log [dict get $result log])"
    }
}

# the figures, cases and cause of one point from its finished runs
proc igwave::diagnose::record {job results vdd} {
    set point [dict get $job point]
    lassign $point cell id out_edge slew load prediction figure
    set model [dict get $job model]
    set thresholds [dict get $job thresholds]
    set pin_edge [dict get $job pin_edge]
    lassign [spice_figures [dict get $job waveforms] $vdd $pin_edge $out_edge $thresholds] spice_delay spice_slew
    set reference [expr {$figure eq "delay" ? $spice_delay : $spice_slew}]
    set bound [igwave::refine::bound $reference]
    set index [expr {$figure eq "delay" ? 0 : 1}]

    set cases {}
    set free [model_figures $model $thresholds $pin_edge $slew $load]
    lappend cases [dict create kind free net {} delay [lindex $free 0] slew [lindex $free 1] \
        error [expr {[lindex $free $index] - $reference}] spice_delay $spice_delay spice_slew $spice_slew]
    dict for {role net} [dict get $job held] {
        set figures [model_figures $model $thresholds $pin_edge $slew $load \
            [dict create $role [waveform [dict get $job waveforms] $net]]]
        lappend cases [dict create kind model net $net delay [lindex $figures 0] slew [lindex $figures 1] \
            error [expr {[lindex $figures $index] - $reference}] spice_delay $spice_delay spice_slew $spice_slew]
    }
    foreach hold [dict get $job holds] {
        set net [dict get $hold net]
        if {![dict exists $hold run]} {
            lappend cases [dict create kind held net $net offset [dict get $hold offset] error {}]
            continue
        }
        set result [dict get $results [dict get $hold run]]
        if {![dict get $result ok]} {
            lappend cases [dict create kind held net $net failed [dict get $result reason] error {}]
            continue
        }
        lassign [igwave::study::transistor_figures [file join [dict get $job dest] held_$net tran.txt] $vdd \
            $pin_edge $out_edge $thresholds] held_delay held_slew
        set held_reference [expr {$figure eq "delay" ? $held_delay : $held_slew}]
        lappend cases [dict create kind held net $net delay [lindex $free 0] slew [lindex $free 1] \
            spice_delay $held_delay spice_slew $held_slew \
            error [expr {[lindex $free $index] - $held_reference}]]
    }
    set kinds [dict get $job tables]
    set lookup {}
    foreach name {delay slew} kind [list cell_$out_edge ${out_edge}_transition] {
        lappend lookup [igwave::interp::bilinear {*}[dict get $kinds $kind] $slew $load]
    }
    lappend cases [dict create kind table net {} delay [lindex $lookup 0] slew [lindex $lookup 1] \
        error [expr {[lindex $lookup $index] - $reference}] spice_delay $spice_delay spice_slew $spice_slew]

    set forced_cases [lmap case $cases {expr {[dict get $case kind] in {model held} ? $case : [continue]}}]
    return [dict create point $point bound $bound reference $reference cases $cases \
        cause [cause $prediction [dict get [lindex $cases 0] error] [dict get [lindex $cases end] error] $bound \
            $forced_cases]]
}

# the diagnosis table of every record
proc igwave::diagnose::report {records} {
    set lines {}
    set format "  %-34s %9s %9s %9s %9s %9s %9s"
    foreach record $records {
        lassign [dict get $record point] cell id out_edge slew load prediction figure
        if {[dict exists $record failed]} {
            lappend lines "[label [dict get $record point]], $prediction $figure missed" \
                "  no model: [dict get $record failed]" ""
            continue
        }
        lappend lines "[label [dict get $record point]], $prediction $figure missed\
            (bound [format %.3f [dict get $record bound]] ps)"
        lappend lines [format $format case "delay ps" "slew ps" "ngspice" "ngspice" "error ps" "of bound"]
        lappend lines [format $format "" "" "" "delay ps" "slew ps" "" ""]
        foreach case [dict get $record cases] {
            switch -- [dict get $case kind] {
                free {set name "model free"}
                model {set name "model, node [dict get $case net] forced"}
                held {set name "ngspice, net [dict get $case net] at DC level"}
                table {set name "written table"}
            }
            if {[dict exists $case failed]} {
                lappend lines [format "  %-34s run failed: %s" $name [dict get $case failed]]
                continue
            }
            if {[dict get $case error] eq ""} {
                lappend lines [format "  %-34s not held: its DC level starts %.1f mV from the transient's" \
                    $name [expr {1000 * [dict get $case offset]}]]
                continue
            }
            lappend lines [format $format $name [format %.3f [dict get $case delay]] [format %.3f [dict get $case slew]] \
                [format %.3f [dict get $case spice_delay]] [format %.3f [dict get $case spice_slew]] \
                [format %+.3f [dict get $case error]] \
                [format %.3f [expr {abs([dict get $case error]) / [dict get $record bound]}]]]
        }
        lappend lines "  cause: [dict get $record cause text]" ""
    }
    return $lines
}
