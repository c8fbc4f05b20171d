namespace eval igwave::csm {}

# A model is a dict: cell, arc (the arc dict), kind, vdd, nodes (role ->
# port or forcing sub-node, ordered from pin to output), tables (role ->
# current table into that node), caps (from igwave::extract::capacitances,
# with table: role -> the node's total capacitance over its stage's gate and
# its own voltage, from igwave::extract::total_table, where it is kept).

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

# The model with its input network and the load network at the output.
# A load is a dict made by igwave::load: kind C with farads, kind net with
# res {a b ohms} and caps {node farads} from the driver node out, or kind
# RC with segments {ohms farads} from the output outward and an optional
# near capacitance (a ladder; one segment makes a pi network). The input is
# kind ideal, the source at the pin, or kind rc: the source drives the pin
# through r1, c1 to ground and r2, and the pin is a free node loaded by its
# model capacitances and any extra farads. Another output of the cell that
# is a model node carries the capacitance of others (port -> farads) where
# given, else the load's total lumped, as the kit's tables were made.
proc igwave::csm::circuit {model load {input {kind ideal}} {others {}}} {
    switch -- [dict get $input kind] {
        ideal {set free_pin 0}
        rc {set free_pin 1}
        default {error "input kind [dict get $input kind]"}
    }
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
    if {$free_pin} {
        lappend charges [list pin pin [dict get $model caps total pin]]
    }
    dict for {pair value} [dict get $model caps coupling] {
        lassign $pair ramped held
        if {($held ne "pin" || $free_pin) && $value != 0} {
            lappend charges [list $held $ramped [expr {-$value}]]
        }
    }
    set caps {}
    set res {}
    set source pin
    if {$free_pin} {
        set source source
        foreach key {r1 c1 r2} {
            if {![dict exists $input $key] || ![string is double -strict [dict get $input $key]]
                    || [dict get $input $key] <= 0} {
                error "rc input needs a positive $key"
            }
        }
        lappend nodes input pin
        lappend res [list source input [dict get $input r1]] [list input pin [dict get $input r2]]
        lappend caps [list input 0 [dict get $input c1]]
        if {[dict exists $input extra] && [dict get $input extra] != 0} {
            lappend caps [list pin 0 [dict get $input extra]]
        }
    }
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
        net {
            set lumped 0.0
            set named [dict create out out 0 0]
            foreach element [dict get $load res] {
                lassign $element a b ohms
                foreach name [list $a $b] {
                    if {![dict exists $named $name]} {
                        dict set named $name load:$name
                        lappend nodes load:$name
                    }
                }
                lappend res [list [dict get $named $a] [dict get $named $b] $ohms]
            }
            foreach element [dict get $load caps] {
                lassign $element name farads
                if {![dict exists $named $name]} {
                    error "load capacitor at $name, which no resistor reaches"
                }
                lappend caps [list [dict get $named $name] 0 $farads]
                set lumped [expr {$lumped + $farads}]
            }
        }
        default {
            error "load kind [dict get $load kind]"
        }
    }

    if {[dict exists $model loaded]} {
        foreach role [dict get $model loaded] {
            set port [role_port $model $role]
            if {[dict exists $others $port]} {
                lappend caps [list $role 0 [dict get $others $port]]
            } else {
                lappend caps [list $role 0 $lumped]
            }
        }
    }
    set currents {}
    dict for {role table} [dict get $model tables] {
        lappend currents $role $table
    }
    set circuit [dict create nodes $nodes source $source charges $charges caps $caps res $res currents $currents]
    if {[dict exists $model caps table]} {
        set varying {}
        dict for {role table} [dict get $model caps table] {
            lassign [dict get $table axes] gate node
            if {$node ne $role || $role ni $nodes || ($gate ne "pin" && $gate ni $nodes)} {
                error "capacitance table of $role over [join [dict get $table axes] {, }] is not over a gate and its own node"
            }
            lappend varying [list $role $gate {*}[dict get $table grids] [dict get $table values] \
                [dict get $model caps total $role]]
        }
        dict set circuit varying $varying
    }
    if {[dict exists $model slow]} {
        dict set circuit slow [dict get $model slow]
        dict set circuit output out
    }
    return $circuit
}

# The cell port of a model node. A stage output that is an output of the
# cell (CON in the SN arcs of FAx1) is held as the internal net that the
# sweeps force, and the arc's stage nodes name its port.
proc igwave::csm::role_port {model role} {
    set name [dict get $model nodes $role]
    if {![string match xdut.* $name]} {
        return $name
    }
    if {[dict exists $model arc stage nodes]} {
        set index [lsearch -exact [dict keys [dict get $model nodes]] $role]
        set stage_nodes [dict get $model arc stage nodes]
        if {[llength $stage_nodes] == [dict size [dict get $model nodes]]} {
            return [lindex $stage_nodes $index]
        }
    }
    return $name
}

# starting levels of the free nodes before the pin edge
proc igwave::csm::guess {model circuit pin_edge} {
    set vdd [dict get $model vdd]
    set levels [dict get $model levels $pin_edge]
    set guess {}
    foreach node [dict get $circuit nodes] {
        if {[dict exists $levels $node]} {
            dict set guess $node [expr {[dict get $levels $node] * $vdd}]
        } elseif {$node eq "input"} {
            dict set guess $node [expr {[dict get $levels pin] * $vdd}]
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

# Delay and slew of one edge of the arc under any waveform, input network
# and load. The delay runs from the pin's crossing; with an rc input the
# figures add source_delay, from the ideal source's crossing, and pin_slew.
# Forced model nodes, role -> waveform, follow their waveform instead of
# their tables.
proc igwave::csm::point {model thresholds pin_edge waveform load {input {kind ideal}} {others {}} {forced {}}} {
    set circuit [circuit $model $load $input $others]
    if {[dict size $forced]} {
        dict set circuit forced $forced
    }
    dict set circuit guess [guess $model $circuit $pin_edge]
    dict set circuit final_guess [guess $model $circuit [expr {$pin_edge eq "rise" ? "fall" : "rise"}]]
    set result [igwave::integrate::run $circuit $waveform]
    if {[dict get $input kind] eq "ideal"} {
        set figures [measure_edge $model $thresholds $pin_edge $result]
        dict set figures result $result
        return $figures
    }
    set vdd [dict get $model vdd]
    set out_edge [out_edge $model $pin_edge]
    set times [dict get $result times]
    set figures [igwave::measure::arc $times [dict get $result pin] [dict get $result out] \
        $vdd $pin_edge $out_edge $thresholds]
    set from_source [igwave::measure::arc $times [dict get $result source] [dict get $result out] \
        $vdd $pin_edge $out_edge $thresholds]
    set at_pin [igwave::measure::arc $times [dict get $result source] [dict get $result pin] \
        $vdd $pin_edge $pin_edge $thresholds]
    dict set figures source_delay [dict get $from_source delay]
    dict set figures pin_slew [dict get $at_pin slew]
    dict set figures edge $out_edge
    dict set figures steps [dict get $result steps]
    dict set figures result $result
    return $figures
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
