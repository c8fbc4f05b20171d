namespace eval igwave::stacks {
    # a stack net becomes node x when it moves this share of the output's charge
    variable least_share 0.1
    # a second net above this share of node x's charge is named in the report
    variable second_share 0.25

    # Second stack nodes by cell and arc: the nets left out of the model
    # whose hold at their DC level brought the miss within the bound in
    # the forced-waveform diagnosis of models equal to those of the
    # .ci/run of 81dd448
    variable second_nets {
        MAJIxp5_ASAP7_75t_R {B_Y_Al_Ch 10 B_Y_Ah_Cl 9 C_Y_Ah_Bl 10}
        FAx1_ASAP7_75t_L {B_SN_Al_CIl 17 CI_SN_Ah_Bh 17}
    }
}

# the listed second stack node of an arc, or nothing
proc igwave::stacks::second_net {cell id} {
    variable second_nets
    if {[dict exists $second_nets $cell $id]} {
        return [dict get $second_nets $cell $id]
    }
    return {}
}

# Node x of a single-stage arc. Each candidate is a dict of its total
# capacitance (F), its DC levels in the two states (V) and its excursion,
# the lowest and highest voltage it reaches in the sizing round's transient
# runs; the output charge is what the output moves into the first load index
# and its own capacitance (C). A candidate's charge is its capacitance times
# the larger of its change of DC level and the span of its excursion, since
# a net can swing far within an edge and settle where it started (MAJIxp5
# B_Y_Al_Ch net 10 dips from 0.7 V to 0.25 V and moves 0.003 fC between the
# DC states). Returns the charge of every candidate, the chosen net or none,
# and a second net that moves more than a quarter of its charge.
proc igwave::stacks::select {candidates output_charge} {
    variable least_share
    variable second_share
    if {![string is double -strict $output_charge] || $output_charge <= 0} {
        error "output charge [list $output_charge] is not a positive charge"
    }
    set charges {}
    dict for {net candidate} $candidates {
        foreach key {capacitance low high} {
            if {![dict exists $candidate $key] || ![string is double -strict [dict get $candidate $key]]} {
                error "stack net $net has no $key"
            }
        }
        if {![dict exists $candidate excursion] || [llength [dict get $candidate excursion]] != 2
                || ![string is double -strict [lindex [dict get $candidate excursion] 0]]
                || ![string is double -strict [lindex [dict get $candidate excursion] 1]]} {
            error "stack net $net has no excursion of a lowest and a highest voltage"
        }
        lassign [dict get $candidate excursion] lowest highest
        if {$highest < $lowest} {
            error "stack net $net has an excursion from $lowest V down to $highest V"
        }
        if {[dict get $candidate capacitance] <= 0} {
            error "stack net $net reads a total capacitance of\
                [format %.4g [expr {[dict get $candidate capacitance] * 1e15}]] fF"
        }
        dict set charges $net [expr {[dict get $candidate capacitance]
            * max(abs([dict get $candidate high] - [dict get $candidate low]), $highest - $lowest)}]
    }
    set ranked [lsort -real -decreasing -stride 2 -index 1 $charges]
    set result [dict create charges $charges output_charge $output_charge x {} second {}]
    if {[llength $ranked] == 0} {
        return $result
    }
    lassign $ranked net charge
    if {$charge < $least_share * $output_charge} {
        return $result
    }
    dict set result x $net
    if {[llength $ranked] > 2 && [lindex $ranked 3] > $second_share * $charge} {
        dict set result second [lindex $ranked 2]
    }
    return $result
}

# lowest and highest voltage of each column of span runs, by role; files
# are wrdata outputs whose value columns follow the roles in order
proc igwave::stacks::excursions {files roles} {
    set found {}
    foreach file $files {
        set rows [igwave::spice::read_vectors $file [expr {2 * [llength $roles]}]]
        set k 0
        foreach role $roles {
            set column [expr {2 * $k + 1}]
            foreach row $rows {
                set value [lindex $row $column]
                if {![dict exists $found $role]} {
                    dict set found $role [list $value $value]
                    continue
                }
                lassign [dict get $found $role] low high
                dict set found $role [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
            }
            incr k
        }
    }
    return $found
}

# rows of the charge rule of every single-stage arc of the models
proc igwave::stacks::selection_lines {models} {
    variable least_share
    variable second_share
    set lines {}
    set format "%-22s %-18s %-10s %7s %8s %8s %8s %8s %9s %8s  %s"
    lappend lines [format $format cell arc net "C fF" "low V" "high V" "lowest" "highest" "charge fC" "share %" rule]
    foreach model $models {
        set stage [dict get $model arc stage]
        if {![dict exists $stage selection]} continue
        set selection [dict get $stage selection]
        set output [dict get $selection output_charge]
        set ranked [lsort -real -decreasing -stride 2 -index 1 [dict get $selection charges]]
        foreach {net charge} $ranked {
            lassign [dict get $selection levels $net] low high
            lassign [dict get $selection excursions $net] lowest highest
            if {$net eq [dict get $selection x]} {
                set rule "node x"
            } elseif {$net eq [dict get $selection second]} {
                set rule "left out, over [format %g [expr {100 * $second_share}]]% of node x"
            } else {
                set rule ""
            }
            lappend lines [format $format [dict get $model cell] [dict get $model arc id] $net \
                [format %.3f [expr {[dict get $selection capacitances $net] * 1e15}]] \
                [format %.3f $low] [format %.3f $high] [format %.3f $lowest] [format %.3f $highest] \
                [format %.4f [expr {$charge * 1e15}]] \
                [format %.1f [expr {100 * $charge / $output}]] $rule]
        }
        lappend lines [format "%-22s %-18s %-10s %7s %8s %8s %8s %8s %9s" [dict get $model cell] [dict get $model arc id] \
            output "" "" "" "" "" [format %.4f [expr {$output * 1e15}]]]
    }
    return $lines
}

# Largest change of the CSM delay and slew of each cell between two
# unseen-point studies of the same points, such as the tables at two steps
# of the pin and x axes. Records are those of the study's dict; each point
# is matched by cell, arc, edge, slew and load, and one without its
# counterpart fails. Of equal changes the first point is kept.
proc igwave::stacks::study_change {records other} {
    set keys {cell arc edge slew load}
    set index {}
    foreach record $other {
        set key [Record_key $record $keys]
        if {[dict exists $index $key]} {
            error "point [join $key { }] appears twice in the second study"
        }
        dict set index $key $record
    }
    set result {}
    set matched {}
    foreach record $records {
        set key [Record_key $record $keys]
        if {![dict exists $index $key]} {
            error "point [join $key { }] of the first study is not in the second"
        }
        if {[dict exists $matched $key]} {
            error "point [join $key { }] appears twice in the first study"
        }
        dict set matched $key 1
        set cell [dict get $record cell]
        foreach figure {delay slew} {
            set values {}
            foreach which [list $record [dict get $index $key]] {
                if {![dict exists $which csm_$figure] || ![string is double -strict [dict get $which csm_$figure]]} {
                    error "point [join $key { }] has no csm $figure"
                }
                lappend values [dict get $which csm_$figure]
            }
            lassign $values first second
            set change [expr {$second - $first}]
            if {![dict exists $result $cell $figure] || abs($change) > abs([dict get $result $cell $figure change])} {
                dict set result $cell $figure [dict create change $change point [lrange $key 1 end] \
                    first $first second $second]
            }
        }
    }
    if {[dict size $matched] != [dict size $index]} {
        error "the second study has [expr {[dict size $index] - [dict size $matched]}] points that the first does not"
    }
    return $result
}

proc igwave::stacks::Record_key {record keys} {
    set key {}
    foreach name $keys {
        if {![dict exists $record $name]} {
            error "study record [list $record] has no $name"
        }
        lappend key [dict get $record $name]
    }
    return $key
}
