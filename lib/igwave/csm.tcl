namespace eval igwave::csm {}

# A model is a dict: cell, arc (the arc dict), kind, vdd, nodes (role ->
# port or forcing sub-node, ordered from pin to output), tables (role ->
# current table into that node), caps (from igwave::extract::capacitances).

proc igwave::csm::save {model file} {
    igwave::write_file $file $model
}

proc igwave::csm::load {file} {
    set channel [open $file r]
    set model [read $channel]
    close $channel
    if {[catch {dict size $model}] || ![dict exists $model tables] || ![dict exists $model caps]} {
        error "$file is not a model file"
    }
    return $model
}

# the model with an ideal source at the pin and a load network at the output;
# load is a dict: kind C with farads, or kind RC with a list of segments
# {ohms farads} from the output outward (a ladder; a pi net is one segment
# with its near capacitance added to farads of C at the output)
proc igwave::csm::circuit {model load} {
    set nodes {}
    dict for {role port} [dict get $model nodes] {
        if {$role ne "pin"} {
            lappend nodes $role
        }
    }
    set charges {}
    foreach role $nodes {
        lappend charges [list $role $role [dict get $model caps total $role]]
    }
    dict for {pair value} [dict get $model caps coupling] {
        lassign $pair ramped held
        if {$held ne "pin" && $value != 0} {
            lappend charges [list $held $ramped [expr {-$value}]]
        }
    }
    set caps {}
    set res {}
    switch -- [dict get $load kind] {
        C {
            lappend caps [list out 0 [dict get $load farads]]
            set lumped [dict get $load farads]
        }
        RC {
            set lumped 0.0
            if {[dict exists $load near]} {
                lappend caps [list out 0 [dict get $load near]]
                set lumped [dict get $load near]
            }
            foreach segment [dict get $load segments] {
                set lumped [expr {$lumped + [lindex $segment 1]}]
            }
            set previous out
            set k 0
            foreach segment [dict get $load segments] {
                lassign $segment ohms farads
                set node load$k
                lappend nodes $node
                lappend res [list $previous $node $ohms]
                lappend caps [list $node 0 $farads]
                set previous $node
                incr k
            }
        }
        default {
            error "load kind [dict get $load kind]"
        }
    }

    # another output of the cell that is a model node carries the same
    # load, lumped, as the kit's tables were made
    if {[dict exists $model loaded]} {
        foreach role [dict get $model loaded] {
            lappend caps [list $role 0 $lumped]
        }
    }
    set currents {}
    dict for {role table} [dict get $model tables] {
        lappend currents $role $table
    }
    set circuit [dict create nodes $nodes source pin charges $charges caps $caps res $res currents $currents]
    if {[dict exists $model slow]} {
        dict set circuit slow [dict get $model slow]
        dict set circuit output out
    }
    return $circuit
}

# starting levels of the free nodes before the pin edge
proc igwave::csm::guess {model circuit pin_edge} {
    set vdd [dict get $model vdd]
    set levels [dict get $model levels $pin_edge]
    set guess {}
    foreach node [dict get $circuit nodes] {
        if {[dict exists $levels $node]} {
            dict set guess $node [expr {[dict get $levels $node] * $vdd}]
        } else {
            dict set guess $node [expr {[dict get $levels out] * $vdd}]
        }
    }
    return $guess
}

# delay and slew of one edge of the arc at a ramp slew (s) and load
proc igwave::csm::ramp_point {model thresholds pin_edge slew load} {
    set vdd [dict get $model vdd]
    set circuit [circuit $model $load]
    dict set circuit guess [guess $model $circuit $pin_edge]
    dict set circuit final_guess [guess $model $circuit [expr {$pin_edge eq "rise" ? "fall" : "rise"}]]
    set duration [igwave::waveform::ramp_duration $slew $thresholds $pin_edge]
    if {$pin_edge eq "rise"} {
        set waveform [igwave::waveform::ramp 1e-12 $duration 0.0 $vdd]
    } else {
        set waveform [igwave::waveform::ramp 1e-12 $duration $vdd 0.0]
    }
    set result [igwave::integrate::run $circuit $waveform]
    return [measure_edge $model $thresholds $pin_edge $result]
}

proc igwave::csm::out_edge {model pin_edge} {
    set positive [expr {[dict get $model arc sense] eq "positive_unate"}]
    if {($pin_edge eq "rise") == $positive} {
        return rise
    }
    return fall
}

proc igwave::csm::measure_edge {model thresholds pin_edge result} {
    set out_edge [out_edge $model $pin_edge]
    set figures [igwave::measure::arc [dict get $result times] [dict get $result source] \
        [dict get $result out] [dict get $model vdd] $pin_edge $out_edge $thresholds]
    dict set figures edge $out_edge
    dict set figures steps [dict get $result steps]
    return $figures
}

# delay and slew in ps of both pin edges at every slew (ps) and load (fF),
# as rows {edge slew_index load_index delay slew} with edge 0 for the pin's
# rise and 1 for its fall
proc igwave::csm::grid_rows {model thresholds slews loads} {
    set rows {}
    foreach pin_edge {rise fall} edge {0 1} {
        set a 0
        foreach slew $slews {
            set b 0
            foreach load $loads {
                set figures [ramp_point $model $thresholds $pin_edge [expr {$slew * 1e-12}] \
                    [dict create kind C farads [expr {$load * 1e-15}]]]
                lappend rows [list $edge $a $b [expr {[dict get $figures delay] * 1e12}] \
                    [expr {[dict get $figures slew] * 1e12}]]
                incr b
            }
            incr a
        }
    }
    return $rows
}

# the four NLDM tables of an arc from its grid rows
proc igwave::csm::rows_tables {model rows slews loads} {
    set count [expr {2 * [llength $slews] * [llength $loads]}]
    if {[llength $rows] != $count} {
        error "[llength $rows] grid rows for $count points"
    }
    set empty [lrepeat [llength $slews] [lrepeat [llength $loads] {}]]
    set tables {}
    foreach pin_edge {rise fall} {
        set out_edge [out_edge $model $pin_edge]
        dict set tables cell_$out_edge $empty
        dict set tables ${out_edge}_transition $empty
    }
    set k 0
    foreach pin_edge {rise fall} edge {0 1} {
        set out_edge [out_edge $model $pin_edge]
        for {set a 0} {$a < [llength $slews]} {incr a} {
            for {set b 0} {$b < [llength $loads]} {incr b} {
                set row [lindex $rows $k]
                if {[llength $row] != 5 || [lindex $row 0] != $edge || [lindex $row 1] != $a || [lindex $row 2] != $b} {
                    error "grid row $k is [list $row], expected edge $edge, slew $a and load $b"
                }
                set delays [dict get $tables cell_$out_edge]
                lset delays $a $b [lindex $row 3]
                dict set tables cell_$out_edge $delays
                set transitions [dict get $tables ${out_edge}_transition]
                lset transitions $a $b [lindex $row 4]
                dict set tables ${out_edge}_transition $transitions
                incr k
            }
        }
    }
    return $tables
}

# NLDM tables of one arc: delay and slew for each output edge at every
# slew (ps) and load (fF) of the grid
proc igwave::csm::tables {model thresholds slews loads} {
    return [rows_tables $model [grid_rows $model $thresholds $slews $loads] $slews $loads]
}

# Liberty pin capacitance: charge drawn from an ideal source at the pin over
# a full swing, divided by the swing. With constant capacitances it is the
# pin's total less each coupling into the pin weighted by the other node's
# swing.
proc igwave::csm::pin_capacitance {model pin_edge} {
    set vdd [dict get $model vdd]
    set before [dict get $model levels $pin_edge]
    set after [dict get $model levels [expr {$pin_edge eq "rise" ? "fall" : "rise"}]]
    set swing_pin [expr {$pin_edge eq "rise" ? $vdd : -$vdd}]
    set charge [expr {[dict get $model caps total pin] * $swing_pin}]
    dict for {pair value} [dict get $model caps coupling] {
        lassign $pair ramped held
        if {$held ne "pin"} continue
        set swing [expr {([dict get $after $ramped] - [dict get $before $ramped]) * $vdd}]
        set charge [expr {$charge - $value * $swing}]
    }
    return [expr {$charge / $swing_pin}]
}
