namespace eval igwave::integrate {
    variable limits {
        dv_step 0.005
        steps 20000
        newton 20
        settle 0.0005
        slow_share 0.01
        extensions 12
        newton_tolerance 1e-7
        first_step 5e-14
    }
}

# The circuit is a dict:
#   nodes     free node names, solved for
#   source    the node driven by the input waveform
#   charges   {node by farads}: the charge of free node node moves by farads
#             per volt of node by, a free node or the source (optional)
#   caps      {a b farads} between any two of nodes, source and 0
#   res       {a b ohms}
#   currents  {node table}, table a dict: axes (node names), grids, values;
#             the current flows into node from the cell
#   guess     dict node -> starting voltage of the DC solution
#   final_guess  the same for the DC solution at the end of the input (optional)
#   slow      nodes that settle by charge, not by voltage (optional)
#   output    the node whose moved charge the slow nodes are judged against
# The waveform is a dict made by igwave::waveform (value proc and breakpoints).

proc igwave::integrate::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best [expr {abs([lindex $matrix $column $column])}]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set value [expr {abs([lindex $matrix $row $column])}]
            if {$value > $best} {
                set best $value
                set pivot $row
            }
        }
        if {$best == 0.0} {
            error "singular node matrix"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        set diagonal [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $diagonal}]
            if {$factor == 0.0} continue
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# stamp the constant capacitance and conductance matrices of the free nodes,
# and their columns for the source node
proc igwave::integrate::stamp {circuit} {
    set nodes [dict get $circuit nodes]
    set source [dict get $circuit source]
    set size [llength $nodes]
    set index [dict create]
    set position 0
    foreach node $nodes {
        dict set index $node $position
        incr position
    }
    set zero [lrepeat $size 0.0]
    set cmatrix [lrepeat $size $zero]
    set gmatrix [lrepeat $size $zero]
    set csource $zero
    set gsource $zero
    foreach kind {caps res} {
        if {![dict exists $circuit $kind]} continue
        foreach element [dict get $circuit $kind] {
            lassign $element a b value
            if {$kind eq "caps"} {
                set admittance $value
            } else {
                if {$value <= 0} {
                    error "resistor $a-$b of $value ohm"
                }
                set admittance [expr {1.0 / $value}]
            }
            foreach {this other} [list $a $b $b $a] {
                if {![dict exists $index $this]} continue
                set i [dict get $index $this]
                if {$kind eq "caps"} {
                    lset cmatrix $i $i [expr {[lindex $cmatrix $i $i] + $admittance}]
                } else {
                    lset gmatrix $i $i [expr {[lindex $gmatrix $i $i] - $admittance}]
                }
                if {[dict exists $index $other]} {
                    set j [dict get $index $other]
                    if {$kind eq "caps"} {
                        lset cmatrix $i $j [expr {[lindex $cmatrix $i $j] - $admittance}]
                    } else {
                        lset gmatrix $i $j [expr {[lindex $gmatrix $i $j] + $admittance}]
                    }
                } elseif {$other eq $source} {
                    if {$kind eq "caps"} {
                        lset csource $i [expr {[lindex $csource $i] - $admittance}]
                    } else {
                        lset gsource $i [expr {[lindex $gsource $i] + $admittance}]
                    }
                } elseif {$other ne "0"} {
                    error "element $a-$b names unknown node $other"
                }
            }
        }
    }
    if {[dict exists $circuit charges]} {
        foreach element [dict get $circuit charges] {
            lassign $element node by value
            if {![dict exists $index $node]} {
                error "charge of unknown node $node"
            }
            set i [dict get $index $node]
            if {[dict exists $index $by]} {
                set j [dict get $index $by]
                lset cmatrix $i $j [expr {[lindex $cmatrix $i $j] + $value}]
            } elseif {$by eq $source} {
                lset csource $i [expr {[lindex $csource $i] + $value}]
            } else {
                error "charge of $node names unknown node $by"
            }
        }
    }
    set tables {}
    foreach {node table} [dict get $circuit currents] {
        if {![dict exists $index $node]} {
            error "current table drives unknown node $node"
        }
        set arguments {}
        foreach axis [dict get $table axes] {
            if {$axis eq $source} {
                lappend arguments -1
            } elseif {[dict exists $index $axis]} {
                lappend arguments [dict get $index $axis]
            } else {
                error "current table of $node reads unknown node $axis"
            }
        }
        lappend tables [list [dict get $index $node] $arguments [dict get $table grids] [dict get $table values]]
    }
    return [list $index $cmatrix $gmatrix $csource $gsource $tables]
}

# table currents into each free node and their Jacobian
proc igwave::integrate::currents {tables voltages source_value} {
    set size [llength $voltages]
    set current [lrepeat $size 0.0]
    set jacobian [lrepeat $size [lrepeat $size 0.0]]
    foreach table $tables {
        lassign $table node arguments grids values
        set inputs {}
        foreach argument $arguments {
            lappend inputs [expr {$argument < 0 ? $source_value : [lindex $voltages $argument]}]
        }
        if {[llength $arguments] == 2} {
            set result [igwave::interp::bilinear_slope {*}$grids $values {*}$inputs]
        } elseif {[llength $arguments] == 3} {
            set result [igwave::interp::trilinear_slope {*}$grids $values {*}$inputs]
        } else {
            error "current table of [llength $arguments] axes"
        }
        lset current $node [expr {[lindex $current $node] + [lindex $result 0]}]
        set k 1
        foreach argument $arguments {
            if {$argument >= 0} {
                lset jacobian $node $argument [expr {[lindex $jacobian $node $argument] + [lindex $result $k]}]
            }
            incr k
        }
    }
    return [list $current $jacobian]
}

# Every free node a current table reads must lie on its grid. Past the grid
# the lookup extrapolates the last interval, so a node driven there (XOR2xp5
# with its internal table transposed puts n at -2 V) would give figures from
# currents no sweep measured. Newton iterates may pass the grid on their way.
proc igwave::integrate::check_range {stamps voltages names} {
    lassign $stamps index cmatrix gmatrix csource gsource tables
    foreach table $tables {
        lassign $table node arguments grids values
        foreach argument $arguments grid $grids {
            if {$argument < 0} continue
            set volts [lindex $voltages $argument]
            set low [lindex $grid 0]
            set high [lindex $grid end]
            if {$volts < $low || $volts > $high} {
                error [format "node %s at %.3f V is off the grid of the current table of %s (%g to %g V)" \
                    [lindex $names $argument] $volts [lindex $names $node] $low $high]
            }
        }
    }
}

# F = I(V, s) + G V + Gs s and dF/dV
proc igwave::integrate::forcing {stamps voltages source_value} {
    lassign $stamps index cmatrix gmatrix csource gsource tables
    lassign [currents $tables $voltages $source_value] current jacobian
    set size [llength $voltages]
    for {set i 0} {$i < $size} {incr i} {
        set sum [expr {[lindex $current $i] + [lindex $gsource $i] * $source_value}]
        for {set j 0} {$j < $size} {incr j} {
            set g [lindex $gmatrix $i $j]
            if {$g != 0.0} {
                set sum [expr {$sum + $g * [lindex $voltages $j]}]
                lset jacobian $i $j [expr {[lindex $jacobian $i $j] + $g}]
            }
        }
        lset current $i $sum
    }
    return [list $current $jacobian]
}

# DC solution at a fixed source value, damped Newton from a starting point
proc igwave::integrate::dc {stamps start source_value} {
    variable limits
    set voltages $start
    set size [llength $voltages]
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        lassign [forcing $stamps $voltages $source_value] residual jacobian
        set negative {}
        foreach value $residual {
            lappend negative [expr {-$value}]
        }
        set delta [solve $jacobian $negative]
        set largest 0.0
        foreach d $delta {
            set largest [expr {max($largest, abs($d))}]
        }
        set scale [expr {$largest > 0.05 ? 0.05 / $largest : 1.0}]
        for {set i 0} {$i < $size} {incr i} {
            lset voltages $i [expr {[lindex $voltages $i] + $scale * [lindex $delta $i]}]
        }
        if {$largest < [dict get $limits newton_tolerance]} {
            return $voltages
        }
    }
    error "DC solution did not converge in 200 iterations"
}

# trapezoidal integration; returns dict times, source, and one voltage list
# per free node
proc igwave::integrate::run {circuit waveform} {
    variable limits
    set dv_step [dict get $limits dv_step]
    set step_limit [dict get $limits steps]
    set newton_limit [dict get $limits newton]
    set tolerance [dict get $limits newton_tolerance]

    set stamps [stamp $circuit]
    lassign $stamps index cmatrix gmatrix csource gsource tables
    set nodes [dict get $circuit nodes]
    set size [llength $nodes]
    set value_proc [dict get $waveform value]
    set breakpoints [lsort -real [dict get $waveform breakpoints]]
    set input_end [dict get $waveform end]

    set start {}
    foreach node $nodes {
        lappend start [dict get $circuit guess $node]
    }
    set time 0.0
    set source_value [{*}$value_proc $time]
    set voltages [dc $stamps $start $source_value]
    check_range $stamps $voltages $nodes
    set final_start $voltages
    if {[dict exists $circuit final_guess]} {
        set final_start [lmap node $nodes {dict get $circuit final_guess $node}]
    }
    set final [dc $stamps $final_start [{*}$value_proc $input_end]]
    check_range $stamps $final $nodes

    set times [list $time]
    set sources [list $source_value]
    set traces [lrepeat $size {}]
    for {set i 0} {$i < $size} {incr i} {
        lset traces $i [list [lindex $voltages $i]]
    }

    # A stack node settles through subthreshold current over nanoseconds, so
    # it is settled once the charge it has still to move is a small share of
    # the charge the output moved, while every other node settles by voltage.
    set slow {}
    if {[dict exists $circuit slow]} {
        set output [dict get $index [dict get $circuit output]]
        set moved [expr {abs([lindex $cmatrix $output $output] * ([lindex $final $output] - [lindex $voltages $output]))}]
        foreach node [dict get $circuit slow] {
            if {![dict exists $index $node]} {
                error "slow node $node is not a free node"
            }
            set i [dict get $index $node]
            dict set slow $i [expr {[dict get $limits slow_share] * $moved / abs([lindex $cmatrix $i $i])}]
        }
    }

    set window [expr {2.0 * $input_end + 2e-11}]
    set extensions 0
    set step [dict get $limits first_step]
    set steps 0
    lassign [forcing $stamps $voltages $source_value] force0 jacobian0

    while 1 {
        if {$time >= $input_end} {
            set settled 1
            for {set i 0} {$i < $size} {incr i} {
                set allowed [expr {[dict exists $slow $i] ? [dict get $slow $i] : [dict get $limits settle]}]
                if {abs([lindex $voltages $i] - [lindex $final $i]) > $allowed} {
                    set settled 0
                    break
                }
            }
            if {$settled} break
        }
        if {$time >= $window} {
            if {[incr extensions] > [dict get $limits extensions]} {
                error "waveform did not settle within [dict get $limits extensions] window extensions"
            }
            set window [expr {2.0 * $window}]
        }
        if {[incr steps] > $step_limit} {
            error "integration took more than $step_limit steps"
        }

        # next step ends on a breakpoint it would cross
        set next [expr {$time + $step}]
        foreach point $breakpoints {
            if {$point > $time + 1e-18 && $point < $next} {
                set next $point
                break
            }
        }
        set h [expr {$next - $time}]
        set source_next [{*}$value_proc $next]
        set source_delta [expr {$source_next - $source_value}]

        # Newton iterations on the trapezoidal residual
        set guess $voltages
        set converged 0
        for {set iteration 0} {$iteration < $newton_limit} {incr iteration} {
            lassign [forcing $stamps $guess $source_next] force1 jacobian1
            set residual {}
            set matrix {}
            for {set i 0} {$i < $size} {incr i} {
                set sum [expr {[lindex $csource $i] * $source_delta - 0.5 * $h * ([lindex $force1 $i] + [lindex $force0 $i])}]
                set row {}
                for {set j 0} {$j < $size} {incr j} {
                    set c [lindex $cmatrix $i $j]
                    set sum [expr {$sum + $c * ([lindex $guess $j] - [lindex $voltages $j])}]
                    lappend row [expr {$c - 0.5 * $h * [lindex $jacobian1 $i $j]}]
                }
                lappend residual [expr {-$sum}]
                lappend matrix $row
            }
            set delta [solve $matrix $residual]
            set largest 0.0
            for {set i 0} {$i < $size} {incr i} {
                set d [lindex $delta $i]
                lset guess $i [expr {[lindex $guess $i] + $d}]
                set largest [expr {max($largest, abs($d))}]
            }
            if {$largest < $tolerance} {
                set converged 1
                break
            }
        }
        if {!$converged} {
            error "Newton iterations reached $newton_limit at [format %.4g $time] s"
        }

        # step control on the change of every node and of the source
        set change [expr {abs($source_delta)}]
        for {set i 0} {$i < $size} {incr i} {
            set change [expr {max($change, abs([lindex $guess $i] - [lindex $voltages $i]))}]
        }
        if {$change > $dv_step && $h > 1e-16} {
            set step [expr {0.5 * $h}]
            continue
        }

        set time $next
        set voltages $guess
        check_range $stamps $voltages $nodes
        set source_value $source_next
        lassign [forcing $stamps $voltages $source_value] force0 jacobian0
        lappend times $time
        lappend sources $source_value
        for {set i 0} {$i < $size} {incr i} {
            lset traces $i end+1 [lindex $voltages $i]
        }
        set grow [expr {$change > 0 ? 0.8 * $dv_step / $change : 2.0}]
        set step [expr {$h * min(2.0, max(0.5, $grow))}]
    }

    set result [dict create times $times source $sources steps $steps]
    for {set i 0} {$i < $size} {incr i} {
        dict set result [lindex $nodes $i] [lindex $traces $i]
    }
    return $result
}
