namespace eval igwave::extract {
    variable settings {
        dc_low -0.1
        dc_high 0.8
        dc_step 0.01
        ramp_time 2e-10
        ramp_step 2e-13
        bias_fractions {0.1 0.5 0.9}
        sample_low 0.1
        sample_high 0.9
        samples 33
        floor_farads 5e-17
        floor_fraction 0.01
    }
}

# The context of a cell is a dict: kit, cell, netlist (per-cell file),
# ports (ordered subcircuit ports), inputs, outputs.

proc igwave::extract::grid {low high step} {
    set count [expr {int(round(($high - $low) / $step)) + 1}]
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {double([format %.6f [expr {$low + $i * $step}]])}]
    }
    return $points
}

proc igwave::extract::dc_grid {} {
    variable settings
    return [grid [dict get $settings dc_low] [dict get $settings dc_high] [dict get $settings dc_step]]
}

# instance line of the cell, with model nodes on their own nets, side pins
# on the high or low rail and other outputs left open
proc igwave::extract::instance {context arc nets suffix} {
    set connections {}
    foreach port [dict get $context ports] {
        if {[dict exists $nets $port]} {
            lappend connections [dict get $nets $port]
        } elseif {[string toupper $port] eq "VDD"} {
            lappend connections vdd
        } elseif {[string toupper $port] eq "VSS"} {
            lappend connections vss
        } elseif {[dict exists $arc side $port]} {
            lappend connections [expr {[dict get $arc side $port] ? "high" : "low"}]
        } elseif {$port in [dict get $context outputs]} {
            lappend connections open_${port}_$suffix
        } else {
            error "port $port of [dict get $context cell] has no connection in arc [dict get $arc id]"
        }
    }
    return "xdut_$suffix [join $connections] [dict get $context cell]"
}

proc igwave::extract::common_fields {context title} {
    set kit [dict get $context kit]
    return [dict create \
        title $title \
        models [dict get $kit models] \
        netlist [file normalize [dict get $context netlist]] \
        temp [dict get $kit temp] \
        vdd [dict get $kit vdd]]
}

# DC sweep of the output current over pin and output voltage
proc igwave::extract::dc_run {context arc dest} {
    variable settings
    set pin [dict get $arc related]
    set out [dict get $arc output]
    set low [dict get $settings dc_low]
    set high [dict get $settings dc_high]
    set step [dict get $settings dc_step]
    set name dc_[dict get $context cell]_[dict get $arc id]
    set fields [common_fields $context "[dict get $context cell] [dict get $arc id]"]
    dict set fields sources "vpin pin 0 0\nvout out 0 0"
    dict set fields instances [instance $context $arc [dict create $pin pin $out out] dc]
    dict set fields sweep "vout $low $high $step vpin $low $high $step"
    dict set fields output dc.txt
    dict set fields vectors "v(pin) v(out) i(vout)"
    set count [llength [dc_grid]]
    return [dict create name $name \
        deck [igwave::spice::render [file join $::igwave::root decks dcsweep.sp] $fields] \
        outputs {dc.txt 6} rows [expr {$count * $count}] dest $dest]
}

# table of current into the output from the cell, rows by pin voltage and
# columns by output voltage; ngspice gives the current into the positive
# terminal of the forcing source, which is the current the cell delivers
proc igwave::extract::dc_table {file} {
    set axis [dc_grid]
    set count [llength $axis]
    set rows [igwave::spice::read_vectors $file 6]
    if {[llength $rows] != $count * $count} {
        error "$file: [llength $rows] rows, expected [expr {$count * $count}]"
    }
    set values {}
    set k 0
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            lassign [lindex $rows $k] scale vpin scale2 vout scale3 current
            if {abs($vpin - [lindex $axis $i]) > 1e-6 || abs($vout - [lindex $axis $j]) > 1e-6} {
                error "$file: row $k at pin $vpin and output $vout, expected [lindex $axis $i] and [lindex $axis $j]"
            }
            lappend line $current
            incr k
        }
        lappend values $line
    }
    return [dict create axes {pin out} grids [list $axis $axis] values $values]
}

# triangle ramp of each model node in turn, the others held at each bias
proc igwave::extract::cap_run {context arc nodes dest} {
    variable settings
    set kit [dict get $context kit]
    set vdd [dict get $kit vdd]
    set ramp [dict get $settings ramp_time]
    set sources {}
    set instances {}
    set vectors {}
    set columns 0
    foreach ramped [dict keys $nodes] {
        set b 0
        foreach fraction [dict get $settings bias_fractions] {
            set suffix ${ramped}_$b
            set nets {}
            dict for {role port} $nodes {
                dict set nets $port ${role}_$suffix
                if {$role eq $ramped} {
                    lappend sources [format "vramp_%s %s_%s 0 pwl(0 0 %g %g %g 0)" \
                        $suffix $role $suffix $ramp $vdd [expr {2 * $ramp}]]
                    lappend vectors v(${role}_$suffix) i(vramp_$suffix)
                    incr columns 4
                }
            }
            dict for {role port} $nodes {
                if {$role ne $ramped} {
                    lappend sources [format "vhold_%s_%s %s_%s 0 %g" \
                        $role $suffix $role $suffix [expr {$fraction * $vdd}]]
                    lappend vectors i(vhold_${role}_$suffix)
                    incr columns 2
                }
            }
            lappend instances [instance $context $arc $nets $suffix]
            incr b
        }
    }
    set fields [common_fields $context "[dict get $context cell] [dict get $arc id]"]
    dict set fields sources [join $sources \n]
    dict set fields instances [join $instances \n]
    dict set fields step [dict get $settings ramp_step]
    dict set fields stop [expr {2 * $ramp}]
    dict set fields output cap.txt
    dict set fields vectors [join $vectors]
    return [dict create name cap_[dict get $context cell]_[dict get $arc id] \
        deck [igwave::spice::render [file join $::igwave::root decks capramp.sp] $fields] \
        outputs [list cap.txt $columns] rows 1000 dest $dest]
}

# value of column at a time, by linear interpolation on the time column
proc igwave::extract::at_time {times values time} {
    lassign [igwave::interp::locate $times $time] i u
    return [expr {(1 - $u) * [lindex $values $i] + $u * [lindex $values [expr {$i + 1}]]}]
}

# Up and down difference: at the same voltage the DC current is the same on
# both halves of the ramp, so it cancels. The ramped source reads the total
# (i_down - i_up) / (2 dV/dt); a held source reads its coupling as
# (i_up - i_down) / (2 dV/dt).
proc igwave::extract::difference {times ramp currents vdd sense} {
    variable settings
    set ramp_time [dict get $settings ramp_time]
    set slope [expr {$vdd / $ramp_time}]
    set low [dict get $settings sample_low]
    set high [dict get $settings sample_high]
    set count [dict get $settings samples]
    set readings {}
    for {set k 0} {$k < $count} {incr k} {
        set level [expr {$vdd * ($low + ($high - $low) * $k / double($count - 1))}]
        set up [expr {$level / $slope}]
        set down [expr {2 * $ramp_time - $level / $slope}]
        set check [expr {abs([at_time $times $ramp $up] - $level) + abs([at_time $times $ramp $down] - $level)}]
        if {$check > 1e-3 * $vdd} {
            error "ramp does not reach [format %.3f $level] V at the expected times"
        }
        set i_up [at_time $times $currents $up]
        set i_down [at_time $times $currents $down]
        if {$sense eq "ramped"} {
            lappend readings [expr {($i_down - $i_up) / (2 * $slope)}]
        } else {
            lappend readings [expr {($i_up - $i_down) / (2 * $slope)}]
        }
    }
    return [mean $readings]
}

proc igwave::extract::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# per-bias readings of node totals and couplings from the ramp run
proc igwave::extract::cap_readings {file nodes vdd} {
    variable settings
    set roles [dict keys $nodes]
    set biases [llength [dict get $settings bias_fractions]]
    set columns 0
    foreach ramped $roles {
        incr columns [expr {4 + 2 * ([llength $roles] - 1)}]
    }
    set rows [igwave::spice::read_vectors $file [expr {$columns * $biases}]]
    set times {}
    foreach row $rows {
        lappend times [lindex $row 0]
    }
    set total {}
    set coupling {}
    set column 0
    foreach ramped $roles {
        for {set b 0} {$b < $biases} {incr b} {
            set ramp {}
            set current {}
            foreach row $rows {
                lappend ramp [lindex $row [expr {$column + 1}]]
                lappend current [lindex $row [expr {$column + 3}]]
            }
            dict lappend total $ramped [difference $times $ramp $current $vdd ramped]
            set held_column [expr {$column + 4}]
            foreach role $roles {
                if {$role eq $ramped} continue
                set held {}
                foreach row $rows {
                    lappend held [lindex $row [expr {$held_column + 1}]]
                }
                dict lappend coupling [list $ramped $role] [difference $times $ramp $held $vdd held]
                incr held_column 2
            }
            set column $held_column
        }
    }
    return [dict create total $total coupling $coupling]
}

# constant capacitances of an arc model from the ramp readings: node totals,
# couplings between model nodes (under the floor written as zero) and the
# ground part of each node. A coupling is taken from the run that ramps the
# node nearer the pin, because in an arc that node moves first and drives the
# Miller current; the reading from the other end is kept in the spread.
proc igwave::extract::capacitances {readings order} {
    variable settings
    set totals {}
    set spread {}
    dict for {role values} [dict get $readings total] {
        set value [mean $values]
        if {$value <= 0} {
            error "node $role reads a total capacitance of [format %.4g [expr {$value * 1e15}]] fF"
        }
        dict set totals $role $value
        dict set spread $role $values
    }
    set couplings {}
    dict for {pair values} [dict get $readings coupling] {
        lassign $pair ramped held
        dict set spread $pair $values
        if {[lsearch -exact $order $ramped] > [lsearch -exact $order $held]} continue
        set value [mean $values]
        set floor [expr {max([dict get $settings floor_farads],
            [dict get $settings floor_fraction] * min([dict get $totals $ramped], [dict get $totals $held]))}]
        if {abs($value) < $floor} {
            set value 0.0
        } elseif {$value < 0} {
            error "coupling $ramped to $held reads [format %.4g [expr {$value * 1e15}]] fF, below zero and above the floor"
        }
        dict set couplings $pair $value
    }
    set ground {}
    dict for {role total} $totals {
        set value $total
        dict for {pair coupling} $couplings {
            if {$role in $pair} {
                set value [expr {$value - $coupling}]
            }
        }
        if {$value < 0} {
            error "node $role has a ground capacitance of [format %.4g [expr {$value * 1e15}]] fF"
        }
        dict set ground $role $value
    }
    return [dict create total $totals coupling $couplings ground $ground spread $spread]
}

# direct transistor transient of one arc edge: a ramp at the pin and a
# capacitor at the output
proc igwave::extract::transient_run {context arc thresholds pin_edge slew load name dest} {
    set kit [dict get $context kit]
    set vdd [dict get $kit vdd]
    set pin [dict get $arc related]
    set out [dict get $arc output]
    set duration [igwave::waveform::ramp_duration $slew $thresholds $pin_edge]
    if {$pin_edge eq "rise"} {
        set waveform [igwave::waveform::ramp 1e-12 $duration 0.0 $vdd]
    } else {
        set waveform [igwave::waveform::ramp 1e-12 $duration $vdd 0.0]
    }
    set stop [expr {2 * $duration + 1e-10 + 2e-11 * $load * 1e15}]
    set fields [common_fields $context "[dict get $context cell] [dict get $arc id] $pin_edge"]
    dict set fields sources "vpin pin 0 [igwave::waveform::pwl $waveform]"
    dict set fields instances [instance $context $arc [dict create $pin pin $out out] tran]
    dict set fields load [format "cload out 0 %g" $load]
    dict set fields step 1e-13
    dict set fields stop [format %g $stop]
    dict set fields output tran.txt
    dict set fields vectors "v(pin) v(out)"
    return [dict create name $name \
        deck [igwave::spice::render [file join $::igwave::root decks transient.sp] $fields] \
        outputs {tran.txt 4} rows 10 dest $dest]
}
