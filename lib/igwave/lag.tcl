namespace eval igwave::lag {
    variable settings {
        ramp_start 1e-12
        samples 41
        end_fraction 0.98
        dc_move 0.02
        near_start 0.1
        moving 0.005
    }

    # the unseen points where the single-stage model missed in the sign-off
    # runs before the stack node: cell, arc, output edge, slew ps, load fF
    variable points {
        {NAND2xp5_ASAP7_75t_R A_Y_Bh rise 280 0.45}
        {AOI22xp5_ASAP7_75t_L A2_Y_A1h_B1l_B2h rise 70 0.54}
        {MAJIxp5_ASAP7_75t_R A_Y_Bl_Ch rise 280 0.45}
        {MAJIxp5_ASAP7_75t_R A_Y_Bh_Cl fall 280 0.45}
        {MAJIxp5_ASAP7_75t_R B_Y_Al_Ch rise 5 0.36}
        {MAJIxp5_ASAP7_75t_R B_Y_Ah_Cl fall 5 0.36}
        {MAJIxp5_ASAP7_75t_R C_Y_Al_Bh rise 70 0.45}
        {MAJIxp5_ASAP7_75t_R C_Y_Ah_Bl fall 280 0.45}
        {FAx1_ASAP7_75t_L B_CON_Al_CIh fall 280 0.9}
        {FAx1_ASAP7_75t_L B_CON_Ah_CIl rise 280 0.9}
        {FAx1_ASAP7_75t_L CI_CON_Al_Bh fall 280 0.9}
        {FAx1_ASAP7_75t_L CI_CON_Ah_Bl rise 70 0.9}
        {FAx1_ASAP7_75t_L A_SN_Bl_CIl fall 100 0.9}
        {FAx1_ASAP7_75t_L A_SN_Bh_CIh rise 70 0.9}
        {FAx1_ASAP7_75t_L B_SN_Al_CIl rise 60 0.9}
        {FAx1_ASAP7_75t_L B_SN_Ah_CIh rise 70 0.9}
        {FAx1_ASAP7_75t_L CI_SN_Ah_Bh rise 280 0.9}
    }
}

proc igwave::lag::points {} {
    variable points
    return $points
}

proc igwave::lag::label {point} {
    lassign $point cell arc edge slew load
    return "$cell $arc output $edge at $slew ps and $load fF"
}

proc igwave::lag::pin_edge {sense out_edge} {
    if {$out_edge ni {rise fall}} {
        error "output edge must be rise or fall, got [list $out_edge]"
    }
    switch -- $sense {
        positive_unate {return $out_edge}
        negative_unate {return [expr {$out_edge eq "rise" ? "fall" : "rise"}]}
    }
    error "sense [list $sense] is not positive_unate or negative_unate"
}

# internal nets of the stage that drives an output, each with its sub-node
proc igwave::lag::stage_nets {circuit output} {
    set net [dict get $circuit portnets $output]
    foreach stage [igwave::netlist::stages $circuit] {
        if {$net in [dict get $stage outputs]} {
            set nets {}
            foreach internal [dict get $stage internal] {
                dict set nets $internal [igwave::netlist::stack_node $circuit $internal]
            }
            return $nets
        }
    }
    error "cell [dict get $circuit cell]: no stage drives output $output"
}

proc igwave::lag::probes {nets suffix} {
    set vectors {}
    dict for {net node} $nets {
        lappend vectors v([igwave::extract::node_point $node $net $suffix])
    }
    return $vectors
}

# transistor transient of one point with the stage's internal nets recorded
proc igwave::lag::transient_run {context arc thresholds nets point dest} {
    lassign $point cell id out_edge slew load
    return [igwave::extract::transient_run $context $arc $thresholds \
        [pin_edge [dict get $arc sense] $out_edge] [expr {$slew * 1e-12}] [expr {$load * 1e-15}] \
        lag_tran_${cell}_$id $dest [dict values $nets]]
}

# time, pin, output and each net of a transient file
proc igwave::lag::read_transient {point file nets} {
    set columns [expr {2 * (2 + [dict size $nets])}]
    if {[catch {igwave::spice::read_vectors $file $columns} rows]} {
        error "[label $point]: transient not read: $rows"
    }
    set waveforms [dict create times {} pin {} out {} nets {}]
    foreach row $rows {
        dict lappend waveforms times [lindex $row 0]
        dict lappend waveforms pin [lindex $row 1]
        dict lappend waveforms out [lindex $row 3]
    }
    set column 5
    dict for {net node} $nets {
        dict set waveforms nets $net [lmap row $rows {lindex $row $column}]
        incr column 2
    }
    return $waveforms
}

# output level at a fraction of its swing from the first to the last row
proc igwave::lag::out_level {out fraction} {
    return [expr {[lindex $out 0] + $fraction * ([lindex $out end] - [lindex $out 0])}]
}

# evenly spaced times from the start of the pin ramp to the output's pass of
# the end fraction of its swing
proc igwave::lag::sample_times {start times out out_edge} {
    variable settings
    set end [igwave::measure::crossing $times $out \
        [out_level $out [dict get $settings end_fraction]] $out_edge]
    if {$end <= $start} {
        error "output passes [dict get $settings end_fraction] of its swing at $end s, before the pin moves at $start s"
    }
    set count [dict get $settings samples]
    set sample_times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend sample_times [expr {$start + ($end - $start) * $k / double($count - 1)}]
    }
    return $sample_times
}

# the transient at its sample times, and the sample nearest the output's
# 50% crossing
proc igwave::lag::samples {point waveforms} {
    variable settings
    lassign $point cell id out_edge
    set times [dict get $waveforms times]
    set out [dict get $waveforms out]
    try {
        set sample_times [sample_times [dict get $settings ramp_start] $times $out $out_edge]
        set half_time [igwave::measure::crossing $times $out [out_level $out 0.5] $out_edge]
    } on error message {
        error "[label $point]: $message"
    }
    set samples [dict create times $sample_times nets {}]
    foreach key {pin out} {
        dict set samples $key [lmap time $sample_times {
            igwave::extract::at_time $times [dict get $waveforms $key] $time}]
    }
    dict for {net values} [dict get $waveforms nets] {
        dict set samples nets $net [lmap time $sample_times {
            igwave::extract::at_time $times $values $time}]
    }
    set half 0
    set k 0
    foreach time $sample_times {
        if {abs($time - $half_time) < abs([lindex $sample_times $half] - $half_time)} {
            set half $k
        }
        incr k
    }
    dict set samples half $half
    return $samples
}

# B source that sets a node to the values in turn as the index counts up
proc igwave::lag::index_source {name node values suffix} {
    set pairs {}
    set k 0
    foreach value $values {
        lappend pairs "$k, [format %.6g $value]"
        incr k
    }
    set lines {}
    for {set first 0} {$first < [llength $pairs]} {incr first 8} {
        lappend lines [join [lrange $pairs $first [expr {$first + 7}]] ", "]
    }
    return "b$name $node 0 V = pwl(v(sweep_$suffix), [join $lines ",\n+ "])"
}

# DC run through the transient's pin and output samples, other outputs open
proc igwave::lag::dc_run {context arc nets point samples dest} {
    lassign $point cell id out_edge
    set suffix dc
    set sources [list "vsweep sweep_$suffix 0 0" \
        [index_source pin pin_$suffix [dict get $samples pin] $suffix] \
        [index_source out out_$suffix [dict get $samples out] $suffix]]
    set connections [dict create [dict get $arc related] pin_$suffix [dict get $arc output] out_$suffix]
    set rows [llength [dict get $samples times]]
    set fields [igwave::extract::common_fields $context "$cell $id lag, output $out_edge"]
    dict set fields sources [join $sources \n]
    dict set fields instances [igwave::extract::instance $context $arc $connections $suffix]
    dict set fields options [dict get $igwave::extract::settings dc_options]
    dict set fields last [expr {$rows - 1}]
    dict set fields output dc.txt
    dict set fields vectors [join [concat [list v(pin_$suffix) v(out_$suffix)] [probes $nets $suffix]]]
    return [dict create name lag_dc_${cell}_$id \
        deck [igwave::spice::render [file join $::igwave::root decks dcsweep.sp] $fields] \
        outputs [list dc.txt [expr {2 * (2 + [dict size $nets])}]] rows $rows dest $dest]
}

# DC level of each net at the samples, after a check that the pin and the
# output were forced to the transient's values
proc igwave::lag::read_dc {point file nets samples} {
    set columns [expr {2 * (2 + [dict size $nets])}]
    if {[catch {igwave::spice::read_vectors $file $columns} rows]} {
        error "[label $point]: DC run not read: $rows"
    }
    set count [llength [dict get $samples times]]
    if {[llength $rows] != $count} {
        error "[label $point]: $file holds [llength $rows] rows for $count samples"
    }
    set k 0
    foreach row $rows pin [dict get $samples pin] out [dict get $samples out] {
        if {abs([lindex $row 1] - $pin) > 1e-4 || abs([lindex $row 3] - $out) > 1e-4} {
            error "[label $point]: $file row $k forces pin [lindex $row 1] V and output\
                [lindex $row 3] V, not the transient's $pin V and $out V"
        }
        incr k
    }
    return [net_columns $rows $nets]
}

# each net's column of wrdata rows whose pin and output come first
proc igwave::lag::net_columns {rows nets} {
    set levels {}
    set column 5
    dict for {net node} $nets {
        dict set levels $net [lmap row $rows {lindex $row $column}]
        incr column 2
    }
    return $levels
}

# Lag figures of one net from its transient and DC values at the samples.
# A sample counts where the DC level has left its start by the dc_move
# fraction of VDD, and the net trails there while its transient value is on
# the starting side of the DC value. A net whose transient starts that far
# from its DC level gets no verdict, because the DC deck's rshunt=1e10 sets
# the level of a node that only leakage holds (FAx1 B_SN_Ah_CIh net 17 reads
# 2 mV with it, 657 mV without it and in the transient).
proc igwave::lag::figures {transient dc out vdd half} {
    variable settings
    set start [lindex $dc 0]
    set threshold [expr {[dict get $settings dc_move] * $vdd}]
    set largest 0.0
    set moved 0
    set trailing 0
    set early {}
    set previous {}
    foreach value $transient level $dc output $out {
        set difference [expr {$value - $level}]
        if {abs($difference) > abs($largest)} {
            set largest $difference
        }
        if {abs($level - $start) >= $threshold} {
            incr moved
            if {($value - $level) * ($start - $level) > 0} {
                incr trailing
            }
        }
        set near [expr {abs($output - [lindex $out 0]) < [dict get $settings near_start] * $vdd}]
        set moving [expr {$previous ne "" && abs($value - $previous) >= [dict get $settings moving] * $vdd}]
        lappend early [expr {$near && $moving}]
        set previous $value
    }
    set offset [expr {[lindex $transient 0] - $start}]
    if {abs($offset) >= $threshold} {
        set verdict offset
    } elseif {$moved == 0} {
        set verdict static
    } elseif {2 * $trailing > $moved} {
        set verdict trails
    } else {
        set verdict keeps_up
    }
    return [dict create dc_start $start dc_end [lindex $dc end] offset $offset largest $largest \
        at_half [expr {[lindex $transient $half] - [lindex $dc $half]}] \
        departs [expr {abs($largest) >= $threshold}] \
        moved $moved trailing $trailing verdict $verdict early $early]
}

# the arc of a point among the prepared arcs, which must be a single stage
proc igwave::lag::find_arc {arcs point} {
    lassign $point cell id
    foreach arc $arcs {
        if {[dict get $arc id] eq $id} {
            set kind [dict get $arc stage kind]
            if {$kind ne "single"} {
                error "[label $point]: arc $id is of kind $kind, not a single stage"
            }
            return $arc
        }
    }
    error "[label $point]: $cell has no arc $id"
}

# the points of the listed cells, every transient in one pool and then every
# DC run from its samples in another, as one record per point and net
proc igwave::lag::measure {kit cells build jobs} {
    set root [file normalize [file join $build lag]]
    set vdd [dict get $kit vdd]
    set prepared {}
    foreach cell $cells {
        if {[lsearch -exact -index 0 [points] $cell] < 0} {
            error "cell $cell has no point in the list"
        }
        set cell_data [igwave::characterize::prepare $kit $cell $root]
        set context [dict get $cell_data context]
        dict set cell_data circuit [igwave::netlist::read [dict get $context netlist] $cell]
        dict set prepared $cell $cell_data
    }

    # transients
    set measured {}
    set runs {}
    foreach point [points] {
        lassign $point cell id
        if {$cell ni $cells} continue
        set cell_data [dict get $prepared $cell]
        set arc [find_arc [dict get $cell_data arcs] $point]
        set nets [stage_nets [dict get $cell_data circuit] [dict get $arc output]]
        if {![dict size $nets]} {
            error "[label $point]: the stage of [dict get $arc output] has no internal net"
        }
        set dest [file join $root $cell $id]
        set run [transient_run [dict get $cell_data context] $arc [dict get $cell_data thresholds] \
            $nets $point $dest]
        lappend runs $run
        lappend measured [dict create point $point arc $arc nets $nets dest $dest tran [dict get $run name]]
    }
    set results [igwave::spice::run $runs -jobs $jobs -root [file join $root run] \
        -spiceinit [dict get $kit spiceinit] -label lag]

    # DC runs through the transient samples
    set runs {}
    set sampled {}
    foreach job $measured {
        set point [dict get $job point]
        set result [dict get $results [dict get $job tran]]
        if {![dict get $result ok]} {
            error "[label $point]: transient run failed: [dict get $result reason] (log [dict get $result log])"
        }
        set waveforms [read_transient $point [file join [dict get $job dest] tran.txt] [dict get $job nets]]
        set samples [samples $point $waveforms]
        set context [dict get $prepared [lindex $point 0] context]
        set run [dc_run $context [dict get $job arc] [dict get $job nets] $point $samples [dict get $job dest]]
        lappend runs $run
        dict set job samples $samples
        dict set job dc [dict get $run name]
        lappend sampled $job
    }
    set results [igwave::spice::run $runs -jobs $jobs -root [file join $root run] \
        -spiceinit [dict get $kit spiceinit] -label lag]

    set records {}
    foreach job $sampled {
        set point [dict get $job point]
        lassign $point cell id edge slew load
        set result [dict get $results [dict get $job dc]]
        if {![dict get $result ok]} {
            error "[label $point]: DC run failed: [dict get $result reason] (log [dict get $result log])"
        }
        set samples [dict get $job samples]
        set levels [read_dc $point [file join [dict get $job dest] dc.txt] [dict get $job nets] $samples]
        dict for {net node} [dict get $job nets] {
            set record [dict create cell $cell arc $id edge $edge slew $slew load $load net $net node $node]
            lappend records [dict merge $record [figures [dict get $samples nets $net] \
                [dict get $levels $net] [dict get $samples out] $vdd [dict get $samples half]]]
        }
    }
    return $records
}

# one character a sample: output still near its start while the net moves
proc igwave::lag::strip {early} {
    return [join [lmap flag $early {expr {$flag ? "x" : "."}}] ""]
}

proc igwave::lag::millivolts {value} {
    return [format %+.1f [expr {$value * 1e3}]]
}

proc igwave::lag::report {records} {
    variable settings
    set lines {}
    set format "%-20s  %-16s  %-4s  %4s  %4s  %-9s  %8s  %6s  %8s  %10s  %9s  %s"
    lappend lines [format $format cell arc edge slew load net "DC start" "DC end" "start mV" \
        "largest mV" "at 50% mV" trails]
    foreach record $records {
        set share [dict get $record trailing]/[dict get $record moved]
        set text [dict get {trails yes keeps_up no static static offset {start off}} [dict get $record verdict]]
        if {[dict get $record verdict] in {trails keeps_up}} {
            append text " $share"
        }
        set row {}
        foreach key {cell arc edge slew load net} {
            lappend row [dict get $record $key]
        }
        foreach key {dc_start dc_end} {
            lappend row [format %.3f [dict get $record $key]]
        }
        foreach key {offset largest at_half} {
            lappend row [millivolts [dict get $record $key]]
        }
        lappend lines [format $format {*}$row $text]
    }
    set percent [format %g [expr {100 * [dict get $settings dc_move]}]]
    lappend lines "" "DC start and DC end are in volts. The differences are transient minus DC." \
        "Start mV is taken at the first sample, largest mV over all [dict get $settings samples] samples\
            and at 50% mV at the sample nearest the output's 50% crossing." \
        "Trails gives the samples where the transient is still on the starting side of the DC level,\
            out of those where the DC level is $percent% of VDD or more from its start." \
        "Static means that the DC level never gets that far, and start off that the transient starts\
            that far from the DC level, so that there is no common start to measure from."

    lappend lines "" [format "Samples with the output within %g%% of VDD of its start while the net moves by %g%% of VDD\
        or more from the sample before (x)" [expr {100 * [dict get $settings near_start]}] \
        [expr {100 * [dict get $settings moving]}]] ""
    set format "%-20s  %-16s  %-9s  %5s  %s"
    lappend lines [format $format cell arc net count samples]
    foreach record $records {
        set early [dict get $record early]
        lappend lines [format $format [dict get $record cell] [dict get $record arc] [dict get $record net] \
            [tcl::mathop::+ {*}$early] [strip $early]]
    }

    lappend lines "" {*}[conclusion $records]
    return $lines
}

proc igwave::lag::agree {count singular plural} {
    return [expr {$count == 1 ? $singular : $plural}]
}

# closing sentences read from the figures
proc igwave::lag::conclusion {records} {
    variable settings
    if {![llength $records]} {
        return [list "No stack node was measured."]
    }
    set count [dict create trails 0 keeps_up 0 static 0 offset 0]
    set worst {}
    set worst_offset 0.0
    set departing 0
    set worst_static 0.0
    set early_points {}
    set points {}
    foreach record $records {
        set key [list [dict get $record cell] [dict get $record arc]]
        dict set points $key 1
        set verdict [dict get $record verdict]
        dict incr count $verdict
        if {$verdict eq "static" && [dict get $record departs]} {
            incr departing
            if {abs([dict get $record largest]) > abs($worst_static)} {
                set worst_static [dict get $record largest]
            }
        }
        if {$verdict eq "offset"} {
            if {abs([dict get $record offset]) > abs($worst_offset)} {
                set worst_offset [dict get $record offset]
            }
        } elseif {$verdict ne "static" && ($worst eq "" || abs([dict get $record largest]) > abs([dict get $worst largest]))} {
            set worst $record
        }
        if {[tcl::mathop::+ {*}[dict get $record early]] > 0} {
            dict set early_points $key 1
        }
    }
    set trailing [dict get $count trails]
    set moving [expr {$trailing + [dict get $count keeps_up]}]
    set percent [format %g [expr {100 * [dict get $settings dc_move]}]]

    set lines {}
    set static [dict get $count static]
    set offset [dict get $count offset]
    set subject "stack node[agree $moving {} s] that start[agree $moving s {}] at [agree $moving its their] DC level\
        and see[agree $moving s {}] it move during the edge"
    if {$moving == 0} {
        lappend lines "No stack node that starts at its DC level sees that level move by $percent% of VDD\
            during the edge, so none can trail it."
    } elseif {$trailing == $moving} {
        lappend lines "[agree $moving {The one} "All $moving"] $subject\
            trail[agree $moving s {}] it over most of the edge."
    } elseif {$trailing == 0} {
        lappend lines "[agree $moving {The one} "None of the $moving"] $subject\
            [agree $moving {does not trail} trails] it over most of the edge."
    } else {
        lappend lines "Of the $moving $subject, $trailing trail[agree $trailing s {}] it over most of the edge\
            and [expr {$moving - $trailing}] keep[agree [expr {$moving - $trailing}] s {}] up with it."
    }
    if {$worst ne ""} {
        lappend lines "The largest difference on [agree $moving {this node} {these nodes}] is\
            [millivolts [dict get $worst largest]] mV, on net [dict get $worst net] of [dict get $worst cell]\
            [dict get $worst arc] at [dict get $worst slew] ps and [dict get $worst load] fF."
    }
    if {$static} {
        set text "[agree $static One $static] stack node[agree $static {} s] keep[agree $static s {}]\
            [agree $static its their] DC level within $percent% of VDD of [agree $static its their] start"
        if {$departing} {
            append text ", and $departing of [agree $static it them] leave[agree $departing s {}] it by that much\
                or more in the transient (up to [millivolts $worst_static] mV)."
        } else {
            append text ", and [agree $static {it does not leave} {none of them leaves}] it by that much\
                in the transient."
        }
        lappend lines $text
    }
    if {$offset} {
        lappend lines "[agree $offset One $offset] stack node[agree $offset {} s] start[agree $offset s {}]\
            $percent% of VDD or more from [agree $offset its their] DC level (up to [millivolts $worst_offset] mV),\
            with the same pin and output voltages in both runs."
    }
    set early [dict size $early_points]
    set total [dict size $points]
    if {$total == 1} {
        set text "At the one point [agree $early {a stack node moves} {no stack node moves}]"
    } elseif {$early == 0} {
        set text "At none of the $total points does a stack node move"
    } else {
        set text "At $early of the $total points a stack node moves"
    }
    lappend lines "$text while the output is still near its start."
    return $lines
}
