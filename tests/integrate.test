package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval integrate_test {
    variable thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
        slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 1
    }
    variable defaults $igwave::integrate::limits

    # I = -V/R into the output, the same on every pin row
    proc drain_table {ohms} {
        set pins {0.0 0.35 0.7}
        set outs {-0.1 0.0 0.2 0.45 0.8}
        dict create axes {pin out} grids [list $pins $outs] \
            values [lmap pin $pins {lmap out $outs {expr {-$out / double($ohms)}}}]
    }

    # The integrator starts from the DC solution, where the drain holds the
    # output at 0 V. A capacitor to the source lifts the output to 0.7 V when
    # the source steps in 1 ps, and the source then stays at 0.7 V, so the
    # output decays as V = 0.7 exp(-t / RC) into C.
    proc decay_circuit {ohms farads} {
        dict create nodes {out} source pin caps [list [list pin out $farads]] res {} \
            currents [list out [drain_table $ohms]] guess {out 0.0}
    }

    proc step_source {} {
        igwave::waveform::ramp 1e-12 1e-12 0.0 0.7
    }

    # one ladder segment from the source: R to node far, C to ground
    proc ladder_circuit {ohms farads} {
        dict create nodes {far} source pin caps [list [list far 0 $farads]] \
            res [list [list pin far $ohms]] currents {} guess {far 0.0}
    }

    proc figures {result node in_edge out_edge} {
        variable thresholds
        igwave::measure::arc [dict get $result times] [dict get $result source] \
            [dict get $result $node] 0.7 $in_edge $out_edge $thresholds
    }

    proc restore {} {
        variable defaults
        set igwave::integrate::limits $defaults
    }
}

# hand calculations

test integrate-hand-1 {an RC decay through a linear table crosses 50% at RC ln 2 = 69.315 ps within 0.5%} -body {
    set result [igwave::integrate::run [integrate_test::decay_circuit 10000 1e-14] [integrate_test::step_source]]
    set delay [dict get [integrate_test::figures $result out rise fall] delay]
    set expected [expr {10000 * 1e-14 * log(2)}]
    list [format %.3f [expr {$expected * 1e12}]] [expr {abs($delay - $expected) < 0.005 * $expected}]
} -result {69.315 1}

test integrate-hand-2 {a one-segment ladder after a 50 ps ramp matches the analytic solution} -body {
    # with a = 0.7 V / 50 ps and tau = 100 ps, V(T) = a (T - tau (1 - exp(-T/tau)))
    # = 0.14914 V at the ramp end T, and the 50% crossing comes
    # tau ln((0.7 - V(T)) / 0.35) = 45.354 ps later, 70.354 ps after the source's
    set source [igwave::waveform::ramp 1e-12 5e-11 0.0 0.7]
    set result [igwave::integrate::run [integrate_test::ladder_circuit 10000 1e-14] $source]
    set tau 1e-10
    set end 5e-11
    set at_end [expr {0.7 / $end * ($end - $tau * (1 - exp(-$end / $tau)))}]
    set delay [expr {$end + $tau * log((0.7 - $at_end) / 0.35) - $end / 2}]
    set index [lsearch -exact -real [dict get $result times] [lindex [dict get $source breakpoints] end]]
    set integrated [lindex [dict get $result far] $index]
    set measured [dict get [integrate_test::figures $result far rise rise] delay]
    list [format %.5f $at_end] [format %.3f [expr {$delay * 1e12}]] [expr {$index > 0}] \
        [expr {abs($integrated - $at_end) < 0.5e-3}] [expr {abs($measured - $delay) < 0.005 * $delay}]
} -result {0.14914 70.354 1 1 1}

# charges of one node moved by another

test integrate-charge-1 {a charge moved by the source lifts the node by Cm/C of a 1 ps step, 0.34826 V, then decays with RC} -body {
    # C dV/dt = Cm dVs/dt - V/R with C = 10 fF, Cm = 5 fF, R = 10 kohm, so
    # V(T) = (Cm/C) (0.7 / T) RC (1 - exp(-T / RC)) at the step's end T
    set circuit [dict create nodes {out} source pin caps {} res {} \
        charges {{out out 1e-14} {out pin -5e-15}} \
        currents [list out [integrate_test::drain_table 10000]] guess {out 0.0}]
    set result [igwave::integrate::run $circuit [integrate_test::step_source]]
    set peak 0.0
    foreach value [dict get $result out] {
        set peak [expr {max($peak, $value)}]
    }
    set expected [expr {0.5 * 0.7 / 1e-12 * 1e-10 * (1 - exp(-0.01))}]
    list [format %.5f $expected] [expr {abs($peak - $expected) < 0.002 * $expected}]
} -result {0.34826 1}

test integrate-charge-2 {a charge of an unknown node fails} -body {
    set circuit [dict create nodes {out} source pin caps {} res {} charges {{far out 1e-15}} \
        currents [list out [integrate_test::drain_table 10000]] guess {out 0.0}]
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -result {charge of unknown node far}

test integrate-charge-3 {a charge moved by an unknown node fails} -body {
    set circuit [dict create nodes {out} source pin caps {} res {} charges {{out far 1e-15}} \
        currents [list out [integrate_test::drain_table 10000]] guess {out 0.0}]
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -result {charge of out names unknown node far}

# nodes off the table grid

test integrate-range-1 {a node lifted past the last output point of its table fails just past it} -body {
    # the 1 ps step lifts out towards 0.7 V through the capacitor, past 0.5 V
    set pins {0.0 0.35 0.7}
    set outs {0.0 0.2 0.5}
    set table [dict create axes {pin out} grids [list $pins $outs] \
        values [lmap pin $pins {lmap out $outs {expr {-$out / 1e4}}}]]
    set circuit [dict create nodes {out} source pin caps {{pin out 1e-14}} res {} \
        currents [list out $table] guess {out 0.0}]
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -match glob -result {node out at 0.50* V is off the grid of the current table of out (0 to 0.5 V)}

test integrate-range-2 {a starting DC solution off the grid fails} -body {
    # the table holds out at 0.6 V, beyond its last point of 0.5 V
    set pins {0.0 0.35 0.7}
    set outs {0.0 0.2 0.5}
    set table [dict create axes {pin out} grids [list $pins $outs] \
        values [lmap pin $pins {lmap out $outs {expr {(0.6 - $out) / 1e4}}}]]
    set circuit [dict create nodes {out} source pin caps {{out 0 1e-14}} res {} \
        currents [list out $table] guess {out 0.0}]
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -result {node out at 0.600 V is off the grid of the current table of out (0 to 0.5 V)}

test integrate-range-3 {a node that stays on the grid up to its last point runs} -body {
    # the same capacitor lift with the output axis reaching 0.8 V
    set pins {0.0 0.35 0.7}
    set outs {0.0 0.2 0.5 0.8}
    set table [dict create axes {pin out} grids [list $pins $outs] \
        values [lmap pin $pins {lmap out $outs {expr {-$out / 1e4}}}]]
    set circuit [dict create nodes {out} source pin caps {{pin out 1e-14}} res {} \
        currents [list out $table] guess {out 0.0}]
    set result [igwave::integrate::run $circuit [integrate_test::step_source]]
    expr {[tcl::mathfunc::max {*}[dict get $result out]] > 0.6}
} -result 1

# three-axis tables

test integrate-three-1 {a two-node chain gives the same output from a three-axis table as from the two-axis table it extends, and not with the pin and n axes swapped} -body {
    # I_n = (pin - n) / 10 kohm, I_out = (n - out) / 20 kohm, 10 fF at each node
    set grid {-0.1 0.2 0.45 0.8}
    set chain {{grid out_table} {
        set n_table [dict create axes {pin n} grids [list $grid $grid] \
            values [lmap pin $grid {lmap n $grid {expr {($pin - $n) / 1e4}}}]]
        set circuit [dict create nodes {n out} source pin caps {{n 0 1e-14} {out 0 1e-14}} res {} \
            currents [list n $n_table out $out_table] guess {n 0.0 out 0.0}]
        set result [igwave::integrate::run $circuit [igwave::waveform::ramp 1e-12 2e-11 0.0 0.7]]
        dict get [integrate_test::figures $result out rise rise] delay
    }}
    set plane [dict create axes {n out} grids [list $grid $grid] \
        values [lmap n $grid {lmap out $grid {expr {($n - $out) / 2e4}}}]]
    set cube [dict create axes {pin n out} grids [list $grid $grid $grid] \
        values [lmap pin $grid {lmap n $grid {lmap out $grid {expr {($n - $out) / 2e4}}}}]]
    set swapped [dict create axes {n pin out} grids [list $grid $grid $grid] \
        values [lmap pin $grid {lmap n $grid {lmap out $grid {expr {($n - $out) / 2e4}}}}]]
    set two [apply $chain $grid $plane]
    set three [apply $chain $grid $cube]
    set wrong [apply $chain $grid $swapped]
    list [expr {$two > 1e-11}] [expr {abs($three - $two) < 1e-15}] [expr {abs($wrong - $two) > 1e-12}]
} -result {1 1 1}

# step, Newton and window limits

test integrate-limits-1 {the default limits are 20,000 steps, 20 Newton iterations and 12 extensions} -body {
    list [dict get $igwave::integrate::limits steps] [dict get $igwave::integrate::limits newton] \
        [dict get $igwave::integrate::limits extensions]
} -result {20000 20 12}

test integrate-limits-6 {the integrator takes circuits of up to 400 free nodes and stamps one of 400, not one of 401} -body {
    set results {}
    foreach count {400 401} {
        set nodes {}
        set caps {}
        set res {}
        set previous in
        for {set k 1} {$k <= $count} {incr k} {
            lappend nodes n$k
            lappend caps [list n$k 0 1e-15]
            lappend res [list $previous n$k 1000.0]
            set previous n$k
        }
        set circuit [dict create nodes $nodes source in caps $caps res $res currents {}]
        lappend results [catch {llength [lindex [igwave::integrate::stamp $circuit] 1]} message] $message
    }
    set results
} -result {0 400 1 {circuit of 401 free nodes is past the 400 the integrator takes}}

test integrate-limits-2 {a run fails at one step under the count it takes and passes at that count} -body {
    set circuit [integrate_test::decay_circuit 10000 1e-14]
    set steps [dict get [igwave::integrate::run $circuit [integrate_test::step_source]] steps]
    dict set igwave::integrate::limits steps $steps
    set passed [dict get [igwave::integrate::run $circuit [integrate_test::step_source]] steps]
    dict set igwave::integrate::limits steps [expr {$steps - 1}]
    list [expr {$passed == $steps}] \
        [catch {igwave::integrate::run $circuit [integrate_test::step_source]} message] \
        [expr {$message eq "integration took more than [expr {$steps - 1}] steps"}]
} -cleanup {
    integrate_test::restore
} -result {1 1 1}

test integrate-limits-3 {a linear circuit needs two Newton iterations a step and fails with one} -body {
    set circuit [integrate_test::decay_circuit 10000 1e-14]
    dict set igwave::integrate::limits newton 2
    set passed [expr {[dict get [igwave::integrate::run $circuit [integrate_test::step_source]] steps] > 0}]
    dict set igwave::integrate::limits newton 1
    list $passed [catch {igwave::integrate::run $circuit [integrate_test::step_source]} message] $message
} -cleanup {
    integrate_test::restore
} -match glob -result {1 1 {Newton iterations reached 1 at *}}

# The window starts at 24 ps for the 1 ps step and reaches 98.3 ns at its
# twelfth doubling. The settle check comes before the window check, so a
# step may end up to one step past the window and still settle. A decay
# from 0.7 V to 0.5 mV takes ln 1400 = 7.24 time constants.

test integrate-limits-4 {a decay with RC = 12.8 ns settles inside the twelfth window extension} -body {
    set result [igwave::integrate::run [integrate_test::decay_circuit 1280000 1e-14] [integrate_test::step_source]]
    list [expr {abs([lindex [dict get $result out] end]) < 0.5e-3}] [expr {[lindex [dict get $result times] end] > 49e-9}]
} -result {1 1}

test integrate-limits-5 {a decay with RC = 16 ns needs 116 ns to settle and fails} -body {
    igwave::integrate::run [integrate_test::decay_circuit 1600000 1e-14] [integrate_test::step_source]
} -returnCodes error -result {waveform did not settle within 12 window extensions}

# A slow node settles by charge: x charges through 2 Mohm into 1 fF (2 ns)
# while the output charges through 1 kohm into 10 fF (10 ps), both from 0
# to 0.7 V. x is settled once 1 fF times its distance from 0.7 V is under 1%
# of the 7 fC the output moved, within 70 mV, after 2.3 time constants,
# where the 0.5 mV rule would take 7.24.

namespace eval integrate_test {
    proc slow_circuit {} {
        dict create nodes {out x} source pin caps {{out 0 1e-14} {x 0 1e-15}} \
            res {{pin out 1000} {pin x 2e6}} currents {} guess {out 0.0 x 0.0} slow x output out
    }
}

test integrate-slow-1 {a slow node ends at the first step whose charge still to move is under 1% of the output's, the step before it over} -body {
    set result [igwave::integrate::run [integrate_test::slow_circuit] [integrate_test::step_source]]
    set shares [lmap volts [lrange [dict get $result x] end-1 end] {
        expr {1e-15 * (0.7 - $volts) / (0.01 * 1e-14 * 0.7)}}]
    list [expr {[lindex $shares 0] >= 1.0}] [expr {[lindex $shares 1] < 1.0}] \
        [expr {abs([lindex [dict get $result out] end] - 0.7) < 0.5e-3}]
} -result {1 1 1}

test integrate-slow-2 {the same node judged by voltage runs past 14 ns, and with ten times its capacitance by charge it needs 4.6 time constants} -body {
    set plain [dict remove [integrate_test::slow_circuit] slow output]
    set heavy [integrate_test::slow_circuit]
    dict set heavy caps {{out 0 1e-14} {x 0 1e-14}}
    dict set heavy res {{pin out 1000} {pin x 2e5}}
    set voltage_end [lindex [dict get [igwave::integrate::run $plain [integrate_test::step_source]] times] end]
    set heavy_result [igwave::integrate::run $heavy [integrate_test::step_source]]
    list [expr {$voltage_end > 14e-9}] \
        [expr {abs(0.7 - [lindex [dict get $heavy_result x] end]) < 0.007}] \
        [expr {abs(0.7 - [lindex [dict get $heavy_result x] end-1]) >= 0.007}]
} -result {1 1 1}

test integrate-slow-3 {a slow node that is not a free node fails} -body {
    set circuit [integrate_test::slow_circuit]
    dict set circuit slow y
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -result {slow node y is not a free node}

# unknown or bad circuit elements

test integrate-circuit-1 {a capacitor to an unknown node fails} -body {
    set circuit [integrate_test::decay_circuit 10000 1e-14]
    dict set circuit caps {{out nosuch 1e-15}}
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -result {element out-nosuch names unknown node nosuch}

test integrate-circuit-2 {a resistor to an unknown node fails} -body {
    set circuit [integrate_test::ladder_circuit 10000 1e-14]
    dict set circuit res {{nosuch far 10000}}
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -result {element nosuch-far names unknown node nosuch}

test integrate-circuit-3 {a current table into an unknown node fails} -body {
    set circuit [integrate_test::decay_circuit 10000 1e-14]
    dict set circuit currents [list nosuch [integrate_test::drain_table 10000]]
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -result {current table drives unknown node nosuch}

test integrate-circuit-4 {a current table on an unknown axis fails} -body {
    set circuit [integrate_test::decay_circuit 10000 1e-14]
    set table [integrate_test::drain_table 10000]
    dict set table axes {nosuch out}
    dict set circuit currents [list out $table]
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -result {current table of out reads unknown node nosuch}

test integrate-circuit-5 {a resistor of zero ohm fails} -body {
    igwave::integrate::run [integrate_test::ladder_circuit 0 1e-14] [integrate_test::step_source]
} -returnCodes error -result {resistor pin-far of 0 ohm}

test integrate-circuit-6 {a free node with no starting guess fails} -body {
    set circuit [integrate_test::decay_circuit 10000 1e-14]
    dict set circuit guess {}
    igwave::integrate::run $circuit [integrate_test::step_source]
} -returnCodes error -match glob -result {*out*}

# generated lookups against the interpolation module

namespace eval integrate_test {
    # uneven axes, so that the walks after the even-spacing guess run, and
    # tables whose cell corners all differ
    variable pins {-0.1 0.05 0.3 0.7}
    variable xs {-0.1 0.1 0.35 0.9}
    variable outs {-0.15 0.0 0.2 0.45 0.8}

    proc plane {} {
        variable pins
        variable outs
        dict create axes {pin out} grids [list $pins $outs] \
            values [lmap p $pins {lmap o $outs {expr {1e-5 * (1 + 2 * $p + 3 * $o + 5 * $p * $o + 7 * $o ** 3)}}}]
    }

    proc cube {scale} {
        variable pins
        variable xs
        variable outs
        dict create axes {pin x out} grids [list $pins $xs $outs] \
            values [lmap p $pins {lmap x $xs {lmap o $outs {
                expr {$scale * (1 + 2 * $p + 3 * $x + 4 * $o + 5 * $p * $x + 6 * $p * $o + 7 * $x * $o
                    + 8 * $p * $x * $o + 9 * $x ** 2)}}}}]
    }

    # forcing and Jacobian of a circuit at node voltages and a source value
    proc forcing {circuit voltages source} {
        set kernel [igwave::integrate::kernel [igwave::integrate::stamp $circuit]]
        igwave::integrate::forcing $kernel $voltages $source
    }

    proc near {a b} {
        expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b), 1e-9)}
    }

    proc plane_case {pin out} {
        variable pins
        variable outs
        set table [plane]
        set circuit [dict create nodes {out} source pin caps {{out 0 1e-15}} res {} currents [list out $table]]
        lassign [forcing $circuit [list $out] $pin] current jacobian
        lassign [igwave::interp::bilinear_slope $pins $outs [dict get $table values] $pin $out] value slope_pin slope_out
        list [near [lindex $current 0] $value] [near [lindex $jacobian 0 0] $slope_out]
    }

    proc cube_case {pin x out} {
        variable pins
        variable xs
        variable outs
        set x_table [cube 1e-5]
        set out_table [cube -3e-6]
        set circuit [dict create nodes {x out} source pin caps {{x 0 1e-16} {out 0 1e-15}} res {} \
            currents [list x $x_table out $out_table]]
        lassign [forcing $circuit [list $x $out] $pin] current jacobian
        set checks {}
        foreach row {0 1} table [list $x_table $out_table] {
            lassign [igwave::interp::trilinear_slope $pins $xs $outs [dict get $table values] $pin $x $out] \
                value slope_pin slope_x slope_out
            lappend checks [near [lindex $current $row] $value] [near [lindex $jacobian $row 0] $slope_x] \
                [near [lindex $jacobian $row 1] $slope_out]
        }
        return $checks
    }
}

test integrate-lookup-1 {the generated two-axis lookup gives interp's bilinear value and output slope off the grid on both axes} -body {
    integrate_test::plane_case 0.17 0.31
} -result {1 1}

test integrate-lookup-2 {the generated two-axis lookup matches in the last interval of both axes} -body {
    integrate_test::plane_case 0.62 0.71
} -result {1 1}

test integrate-lookup-3 {past either end of both axes the end interval extrapolates, as in interp} -body {
    concat [integrate_test::plane_case 0.75 0.9] [integrate_test::plane_case -0.2 -0.3]
} -result {1 1 1 1}

test integrate-lookup-4 {the generated three-axis lookups of two tables give interp's trilinear value and node slopes off the grid on every axis} -body {
    integrate_test::cube_case 0.21 0.02 0.33
} -result {1 1 1 1 1 1}

test integrate-lookup-5 {the generated three-axis lookups match in the last interval of every axis} -body {
    integrate_test::cube_case 0.66 0.8 0.79
} -result {1 1 1 1 1 1}

test integrate-lookup-6 {a grid point itself is looked up in the interval it starts} -body {
    concat [integrate_test::plane_case 0.05 0.2] [integrate_test::cube_case 0.3 0.1 0.45]
} -result {1 1 1 1 1 1 1 1}

test integrate-lookup-7 {an axis that is not ascending fails when the kernel is made} -body {
    set table [dict create axes {pin out} grids {{0.0 0.35 0.7} {0.0 0.3 0.3 0.8}} \
        values {{0 1 2 3} {0 1 2 3} {0 1 2 3}}]
    integrate_test::forcing [dict create nodes {out} source pin caps {{out 0 1e-15}} res {} \
        currents [list out $table]] {0.1} 0.0
} -returnCodes error -result {axis is not ascending at point 1 (0.3, then 0.3)}

test integrate-lookup-8 {an axis of one point fails} -body {
    set table [dict create axes {pin out} grids {{0.0 0.35 0.7} {0.0}} values {{0} {0} {0}}]
    integrate_test::forcing [dict create nodes {out} source pin caps {{out 0 1e-15}} res {} \
        currents [list out $table]] {0.1} 0.0
} -returnCodes error -result {axis has 1 points, at least 2 are needed}

test integrate-lookup-9 {a resistor from the source adds its conductance to the forcing and the Jacobian} -body {
    # out at 0.2 V, the source at 0.5 V through 10 kohm: 30 uA in, -0.1 mS
    lassign [integrate_test::forcing [dict create nodes {out} source pin caps {{out 0 1e-15}} \
        res {{pin out 10000}} currents {}] {0.2} 0.5] current jacobian
    list [format %.6g [lindex $current 0]] [format %.6g [lindex $jacobian 0 0]]
} -result {3e-05 -0.0001}

# A decay through a drain of 10 kohm with a cubic term, tabulated on an
# uneven output axis, crosses many intervals. After the source has stepped
# the output up through 10 fF, the integrated output follows a reference
# made here by fourth-order Runge-Kutta on the same bilinear table at a
# 0.05 ps step, so a lookup that kept a cell's coefficients after leaving its
# interval would stand out.

test integrate-reuse-1 {a run across many table intervals follows a Runge-Kutta reference on the same table within 0.5 mV} -body {
    set pins {0.0 0.35 0.7}
    set outs {-0.1 0.0 0.03 0.1 0.12 0.2 0.27 0.33 0.41 0.5 0.52 0.6 0.7 0.8}
    set values [lmap pin $pins {lmap out $outs {expr {-($out / 1e4 + 4e-4 * $out ** 3)}}}]
    set table [dict create axes {pin out} grids [list $pins $outs] values $values]
    set circuit [dict create nodes {out} source pin caps {{pin out 1e-14}} res {} \
        currents [list out $table] guess {out 0.0}]
    set result [igwave::integrate::run $circuit [integrate_test::step_source]]
    set rate [list apply {{pins outs values volts} {
        expr {[igwave::interp::bilinear $pins $outs $values 0.7 $volts] / 1e-14}
    }} $pins $outs $values]
    set start [lsearch -exact -real [dict get $result times] 2e-12]
    set time 2e-12
    set volts [lindex [dict get $result out] $start]
    set dt 5e-14
    set worst 0.0
    foreach sample_time [lrange [dict get $result times] $start end] sample [lrange [dict get $result out] $start end] {
        while {$time + 0.5 * $dt < $sample_time} {
            set step [expr {min($dt, $sample_time - $time)}]
            set k1 [{*}$rate $volts]
            set k2 [{*}$rate [expr {$volts + 0.5 * $step * $k1}]]
            set k3 [{*}$rate [expr {$volts + 0.5 * $step * $k2}]]
            set k4 [{*}$rate [expr {$volts + $step * $k3}]]
            set volts [expr {$volts + $step / 6.0 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
            set time [expr {$time + $step}]
        }
        set worst [expr {max($worst, abs($sample - $volts))}]
    }
    list [expr {$start > 0}] [expr {$volts > 0.6 || [lindex [dict get $result out] $start] > 0.6}] \
        [expr {abs([lindex [dict get $result out] end]) < 1e-3}] [expr {$worst < 5e-4}]
} -result {1 1 1 1}

# A ladder of four 10 kohm and 10 fF segments from the source has four free
# nodes, so its steps take the general solve. After the source has stepped
# to 0.7 V its nodes follow dV/dt = (G V + Gs 0.7) / C, integrated here by
# fourth-order Runge-Kutta at a 0.05 ps step.

test integrate-number-1 {constants are written as doubles, so a whole number never makes expr divide integers} -body {
    list [igwave::integrate::Number 1.0] [igwave::integrate::Number -2000.0] [igwave::integrate::Number -0.0] \
        [igwave::integrate::Number 0.025] [expr [igwave::integrate::Number 1.0] / [igwave::integrate::Number -2.0]]
} -result {1.0 -2000.0 -0.0 0.025000000000000001 -0.5}

test integrate-ladder-1 {a four-node ladder follows a Runge-Kutta reference of its linear equations within 0.5 mV at the far end} -body {
    set circuit [dict create nodes {n1 n2 n3 n4} source pin \
        caps {{n1 0 1e-14} {n2 0 1e-14} {n3 0 1e-14} {n4 0 1e-14}} \
        res {{pin n1 1e4} {n1 n2 1e4} {n2 n3 1e4} {n3 n4 1e4}} currents {} \
        guess {n1 0.0 n2 0.0 n3 0.0 n4 0.0}]
    set result [igwave::integrate::run $circuit [integrate_test::step_source]]
    set rate {{volts} {
        lassign $volts v1 v2 v3 v4
        set g 1e-4
        set c 1e-14
        list [expr {$g * (0.7 - 2 * $v1 + $v2) / $c}] [expr {$g * ($v1 - 2 * $v2 + $v3) / $c}] \
            [expr {$g * ($v2 - 2 * $v3 + $v4) / $c}] [expr {$g * ($v3 - $v4) / $c}]
    }}
    set start [lsearch -exact -real [dict get $result times] 2e-12]
    set time 2e-12
    set volts [lmap node {n1 n2 n3 n4} {lindex [dict get $result $node] $start}]
    set dt 5e-14
    set worst 0.0
    foreach sample_time [lrange [dict get $result times] $start end] sample [lrange [dict get $result n4] $start end] {
        while {$time + 0.5 * $dt < $sample_time} {
            set step [expr {min($dt, $sample_time - $time)}]
            set k1 [apply $rate $volts]
            set k2 [apply $rate [lmap v $volts k $k1 {expr {$v + 0.5 * $step * $k}}]]
            set k3 [apply $rate [lmap v $volts k $k2 {expr {$v + 0.5 * $step * $k}}]]
            set k4 [apply $rate [lmap v $volts k $k3 {expr {$v + $step * $k}}]]
            set volts [lmap v $volts a $k1 b $k2 c $k3 d $k4 {expr {$v + $step / 6.0 * ($a + 2 * $b + 2 * $c + $d)}}]
            set time [expr {$time + $step}]
        }
        set worst [expr {max($worst, abs($sample - [lindex $volts 3]))}]
    }
    list [expr {abs([lindex [dict get $result n4] end] - 0.7) < 1e-3}] [expr {$worst < 5e-4}]
} -result {1 1}

# closed-form and general solves

namespace eval integrate_test {
    # a system whose entries all differ and whose solution is 1, -2, 3, -4
    proc solve_case {size} {
        set solution [lrange {1.0 -2.0 3.0 -4.0} 0 [expr {$size - 1}]]
        set assignments {}
        for {set i 0} {$i < $size} {incr i} {
            set sum 0.0
            for {set j 0} {$j < $size} {incr j} {
                set entry [expr {($i == $j ? 10.0 : 0.0) + 1.0 / (1 + $i + 2 * $j) + 0.1 * $i * $j}]
                lappend assignments a${i}_$j $entry
                set sum [expr {$sum + $entry * [lindex $solution $j]}]
            }
            lappend assignments r$i $sum
        }
        set code [igwave::integrate::Solve_code $size]
        set results [apply [list {assignments size} "dict with assignments {}\n$code\n\
            set out {}\nfor {set i 0} {\$i < \$size} {incr i} {lappend out \[set d\$i\]}\nreturn \$out"] $assignments $size]
        lmap value $results expected $solution {expr {abs($value - $expected) < 1e-12}}
    }
}

test integrate-solve-1 {the closed-form solves of one, two and three nodes and the general solve of four give the known solution} -body {
    list [integrate_test::solve_case 1] [integrate_test::solve_case 2] [integrate_test::solve_case 3] \
        [integrate_test::solve_case 4]
} -result {1 {1 1} {1 1 1} {1 1 1 1}}

test integrate-solve-2 {a singular two-node matrix fails in the closed form} -body {
    set code [igwave::integrate::Solve_code 2]
    apply [list {} "set a0_0 1.0; set a0_1 2.0; set a1_0 2.0; set a1_1 4.0; set r0 1.0; set r1 1.0\n$code"]
} -returnCodes error -result {singular node matrix}

test integrate-solve-3 {a singular three-node matrix fails in the closed form} -body {
    set code [igwave::integrate::Solve_code 3]
    apply [list {} "foreach {name value} {a0_0 1 a0_1 2 a0_2 3 a1_0 2 a1_1 4 a1_2 6 a2_0 1 a2_1 0 a2_2 1 r0 1 r1 1 r2 1} {set \$name \$value}\n$code"]
} -returnCodes error -result {singular node matrix}

# sparse solves

namespace eval integrate_test {
    # A pattern of size nodes from node pairs coupled both ways, one-way
    # entries and every diagonal. Each entry has a value of its own, negative
    # off the diagonal and dominant on it, and so has each residual.
    proc pattern {size pairs {one_way {}}} {
        set entries {}
        for {set i 0} {$i < $size} {incr i} {
            lappend entries [list $i $i]
        }
        foreach pair $pairs {
            lassign $pair i j
            lappend entries [list $i $j] [list $j $i]
        }
        concat $entries $one_way
    }

    # the generated sparse solve and the dense solve of one pattern
    proc sparse_case {size entries} {
        set matrix [lrepeat $size [lrepeat $size 0.0]]
        set assignments {}
        foreach entry $entries {
            lassign $entry i j
            if {$i != $j} {
                set value [expr {-(0.3 + 0.071 * $i + 0.113 * $j)}]
                lset matrix $i $j $value
                dict set assignments a${i}_$j $value
            }
        }
        set vector {}
        for {set i 0} {$i < $size} {incr i} {
            set diagonal [expr {1.0 + 0.017 * $i}]
            foreach value [lindex $matrix $i] {
                set diagonal [expr {$diagonal + abs($value)}]
            }
            lset matrix $i $i $diagonal
            dict set assignments a${i}_$i $diagonal
            lappend vector [expr {0.5 - 0.37 * $i + 0.05 * $i * $i}]
            dict set assignments r$i [lindex $vector end]
        }
        set code [igwave::integrate::Solve_code $size $entries]
        set sparse [apply [list {assignments size} "dict with assignments {}\n$code\n\
            set out {}\nfor {set i 0} {\$i < \$size} {incr i} {lappend out \[set d\$i\]}\nreturn \$out"] $assignments $size]
        set dense [igwave::integrate::solve $matrix $vector]
        list [llength $sparse] [lsort -unique [lmap a $sparse b $dense {expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b))}}]]
    }

    # the generated solve of a matrix given by its entries as a dict
    proc solve_values {size values} {
        set entries [lmap key [dict keys $values] {
            if {![regexp {^a(\d+)_(\d+)$} $key -> i j]} continue
            list $i $j
        }]
        set code [igwave::integrate::Solve_code $size $entries]
        apply [list {values size} "dict with values {}\n$code\n\
            set out {}\nfor {set i 0} {\$i < \$size} {incr i} {lappend out \[set d\$i\]}\nreturn \$out"] $values $size
    }

    # A ladder of count segments of ohms and farads hung on node out, which
    # is driven from the source through a current table of a resistor of
    # table_ohms and holds farads itself. A last resistor to ground is
    # optional.
    proc table_ladder {count table_ohms ohms farads {ground {}}} {
        set grid {-0.1 0.35 0.8}
        set table [dict create axes {pin out} grids [list $grid $grid] \
            values [lmap pin $grid {lmap out $grid {expr {($pin - $out) / double($table_ohms)}}}]]
        set nodes out
        set caps [list [list out 0 $farads]]
        set res {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend res [list [lindex $nodes end] n$k $ohms]
            lappend nodes n$k
            lappend caps [list n$k 0 $farads]
        }
        if {$ground ne ""} {
            lappend res [list n$count 0 $ground]
        }
        dict create nodes $nodes source pin caps $caps res $res currents [list out $table] \
            guess [dict create {*}[concat {*}[lmap node $nodes {list $node 0.0}]]]
    }
}

test integrate-sparse-1 {the generated sparse solve of a ladder chain hung on a dense three-node block gives the dense solve within 1e-12} -body {
    integrate_test::sparse_case 9 [integrate_test::pattern 9 {{0 1} {0 2} {1 2} {2 3} {3 4} {4 5} {5 6} {6 7} {7 8}}]
} -result {9 1}

test integrate-sparse-2 {the generated sparse solve of a tree with two branches gives the dense solve within 1e-12} -body {
    integrate_test::sparse_case 7 [integrate_test::pattern 7 {{0 1} {1 2} {2 3} {3 4} {1 5} {5 6}}]
} -result {7 1}

test integrate-sparse-3 {the generated sparse solve of a block read by a two-node input network ahead of it gives the dense solve within 1e-12} -body {
    # the block node 4 reads input node 1 as a table slope, one way only
    integrate_test::sparse_case 5 [integrate_test::pattern 5 {{0 1} {1 2} {2 3} {2 4} {3 4}} {{4 1}}]
} -result {5 1}

test integrate-sparse-4 {the generated sparse solve of a ring, whose elimination fills, gives the dense solve within 1e-12} -body {
    integrate_test::sparse_case 6 [integrate_test::pattern 6 {{0 1} {1 2} {2 3} {3 4} {4 5} {5 0}}]
} -result {6 1}

test integrate-sparse-5 {a zero first pivot fails in the sparse solve, where the pivoting dense solve finds the solution} -body {
    # a0_0 = 0 with the rest of a dense four-node matrix
    set values {r0 1.0 r1 2.0 r2 3.0 r3 4.0}
    set matrix {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            set value [expr {$i == 0 && $j == 0 ? 0.0 : ($i == $j ? 5.0 : 1.0 + 0.1 * $i + 0.3 * $j)}]
            dict set values a${i}_$j $value
            lappend row $value
        }
        lappend matrix $row
    }
    list [llength [igwave::integrate::solve $matrix {1.0 2.0 3.0 4.0}]] \
        [catch {integrate_test::solve_values 4 $values} message] $message
} -result {4 1 {singular node matrix}}

test integrate-sparse-6 {a pivot that the elimination brings to zero fails, 6 - 3 x 2 / 1 at node 1 of a four-node chain} -body {
    integrate_test::solve_values 4 {a0_0 1.0 a0_1 2.0 a1_0 3.0 a1_1 6.0 a1_2 1.0 a2_1 1.0 a2_2 4.0 a2_3 1.0
        a3_2 1.0 a3_3 5.0 r0 1.0 r1 1.0 r2 1.0 r3 1.0}
} -returnCodes error -result {singular node matrix}

test integrate-sparse-7 {the minimum-degree order eliminates a ladder and a two-branch tree hung on a dense block before the block, without fill} -body {
    # block 0 1 2, ladder 3 to 7 on node 0, tree from 8 on node 1 with branches 9 10 and 11 12
    set entries [integrate_test::pattern 13 {{0 1} {0 2} {1 2} {0 3} {3 4} {4 5} {5 6} {6 7}
        {1 8} {8 9} {9 10} {8 11} {11 12}}]
    set order [igwave::integrate::Order 13 $entries]
    list $order [lindex [igwave::integrate::Elimination 13 $entries $order] 1]
} -result {{7 6 5 4 3 10 9 12 11 8 0 1 2} {}}

test integrate-sparse-8 {ties in degree go to the lowest index, and a ring fills towards its last node} -body {
    set ring [integrate_test::pattern 5 {{0 1} {1 2} {2 3} {3 4} {4 0}}]
    set order [igwave::integrate::Order 5 $ring]
    list [igwave::integrate::Order 4 [integrate_test::pattern 4 {{0 1} {1 2} {2 3}}]] \
        $order [lindex [igwave::integrate::Elimination 5 $ring $order] 1]
} -result {{0 1 2 3} {0 1 2 3 4} {{1 4} {4 1} {2 4} {4 2}}}

test integrate-sparse-9 {the least degree is found with the star's centre first and last} -body {
    list [igwave::integrate::Order 5 [integrate_test::pattern 5 {{0 1} {0 2} {0 3} {0 4}}]] \
        [igwave::integrate::Order 5 [integrate_test::pattern 5 {{4 0} {4 1} {4 2} {4 3}}]]
} -result {{1 2 3 0 4} {0 1 2 3 4}}

test integrate-sparse-10 {an elimination order that is not a permutation of the nodes fails} -body {
    igwave::integrate::Elimination 4 [integrate_test::pattern 4 {{0 1}}] {0 1 1 3}
} -returnCodes error -result {elimination order {0 1 1 3} is not a permutation of 4 nodes}

test integrate-sparse-11 {a pattern without a diagonal entry fails} -body {
    igwave::integrate::Elimination 4 [lrange [integrate_test::pattern 4 {{0 1}}] 1 end] {0 1 2 3}
} -returnCodes error -result {node matrix has no diagonal entry 0}

test integrate-sparse-12 {a four-node chain with a capacitor across two nodes: the run holds only the entries of the pattern, and the forcing update only the non-zero Jacobian terms} -body {
    # a0_2 and a2_0 come from the capacitor alone, a0_3 and a3_0 from nothing
    set circuit [dict create nodes {a b c d} source pin caps {{a 0 1e-15} {b 0 1e-15} {c 0 1e-15} {d 0 1e-15} {a c 2e-16}} \
        res {{pin a 1e3} {a b 1e3} {b c 1e3} {c d 1e3}} currents {} guess {a 0.0 b 0.0 c 0.0 d 0.0}]
    set kernel [igwave::integrate::kernel [igwave::integrate::stamp $circuit]]
    set body [info body [dict get $kernel run]]
    set names [lsort -unique [regexp -all -inline {a\d+_\d+} $body]]
    set update [lindex [regexp -all -inline {set force0 \[expr \{[^\n]*\}\]} $body] end]
    list $names [regexp -all -inline {\$d\d} $update]
} -result {{a0_0 a0_1 a0_2 a1_0 a1_1 a1_2 a2_0 a2_1 a2_2 a2_3 a3_2 a3_3} {{$d0} {$d1}}}

test integrate-sparse-13 {the DC solution of a 40-segment ladder from a table resistor to a resistor to ground divides the source evenly, without the dense solve or the forcing} -body {
    # 1 kohm in the table, 40 of 1 kohm and 1 kohm to ground: node k at 0.7 (41 - k) / 42
    set circuit [integrate_test::table_ladder 40 1e3 1e3 1e-15 1e3]
    set stamps [igwave::integrate::stamp $circuit]
    set kernel [igwave::integrate::kernel $stamps]
    rename igwave::integrate::solve integrate_test::dense_solve
    rename igwave::integrate::forcing integrate_test::dense_forcing
    proc igwave::integrate::solve {args} {error "dense solve called"}
    proc igwave::integrate::forcing {args} {error "forcing called"}
    set voltages [igwave::integrate::dc $kernel [lrepeat 41 0.0] 0.7]
    set worst 0.0
    set k 0
    foreach volts $voltages {
        set worst [expr {max($worst, abs($volts - 0.7 * (41 - $k) / 42.0))}]
        incr k
    }
    list [llength $voltages] [expr {$worst < 1e-9}]
} -cleanup {
    if {[llength [info commands integrate_test::dense_solve]]} {
        rename igwave::integrate::solve {}
        rename integrate_test::dense_solve igwave::integrate::solve
    }
    if {[llength [info commands integrate_test::dense_forcing]]} {
        rename igwave::integrate::forcing {}
        rename integrate_test::dense_forcing igwave::integrate::forcing
    }
} -result {41 1}

# A ladder of 40 segments of 1 kohm and 1 fF hangs on the output, which a
# table of a 1 kohm resistor from the source drives and which holds 1 fF
# itself. After the source has stepped to 0.7 V the 41 nodes follow
# dV/dt = (V_left - 2 V + V_right) / RC, with 0.7 V left of the output and
# the far end's own voltage right of it. The reference is fourth-order
# Runge-Kutta at most 0.5 ps a step, under 2.78 / 4 RC where it turns
# unstable, and it ends on every sample of the run.

test integrate-sparse-14 {a 40-segment ladder driven through a table node follows a Runge-Kutta reference of its linear equations within 0.5 mV at the far end and at the driver} -body {
    set circuit [integrate_test::table_ladder 40 1e3 1e3 1e-15]
    set result [igwave::integrate::run $circuit [integrate_test::step_source]]
    set rate {{volts} {
        set left [linsert [lrange $volts 0 end-1] 0 0.7]
        set right [lreplace $volts 0 0]
        lappend right [lindex $volts end]
        lmap l $left m $volts r $right {expr {1e12 * ($l - 2.0 * $m + $r)}}
    }}
    set reference {{result nodes rate} {
        set start [lsearch -exact -real [dict get $result times] 2e-12]
        set time 2e-12
        set volts [lmap node $nodes {lindex [dict get $result $node] $start}]
        set dt 5e-13
        set worst_far 0.0
        set worst_driver 0.0
        foreach sample_time [lrange [dict get $result times] $start end] \
            far [lrange [dict get $result n40] $start end] driver [lrange [dict get $result out] $start end] {
            while {$sample_time - $time > 1e-18} {
                set step [expr {min($dt, $sample_time - $time)}]
                set k1 [apply $rate $volts]
                set k2 [apply $rate [lmap v $volts k $k1 {expr {$v + 0.5 * $step * $k}}]]
                set k3 [apply $rate [lmap v $volts k $k2 {expr {$v + 0.5 * $step * $k}}]]
                set k4 [apply $rate [lmap v $volts k $k3 {expr {$v + $step * $k}}]]
                set volts [lmap v $volts a $k1 b $k2 c $k3 d $k4 {expr {$v + $step / 6.0 * ($a + 2 * $b + 2 * $c + $d)}}]
                set time [expr {$time + $step}]
            }
            set worst_far [expr {max($worst_far, abs($far - [lindex $volts end]))}]
            set worst_driver [expr {max($worst_driver, abs($driver - [lindex $volts 0]))}]
        }
        list [llength $nodes] [expr {$start > 0}] $worst_far $worst_driver
    }}
    lassign [apply $reference $result [dict get $circuit nodes] $rate] count started worst_far worst_driver
    list $count $started [expr {abs([lindex [dict get $result n40] end] - 0.7) < 1e-3}] \
        [expr {$worst_far < 5e-4}] [expr {$worst_driver < 5e-4}]
} -result {41 1 1 1 1}

# compiled kernels

test integrate-cache-1 {two runs of one circuit share a kernel, and a changed Newton limit makes another} -body {
    set igwave::integrate::compiled {}
    set circuit [integrate_test::decay_circuit 10000 1e-14]
    igwave::integrate::run $circuit [integrate_test::step_source]
    igwave::integrate::run $circuit [igwave::waveform::ramp 1e-12 2e-11 0.0 0.7]
    set shared [dict size $igwave::integrate::compiled]
    dict set igwave::integrate::limits newton 19
    igwave::integrate::run $circuit [integrate_test::step_source]
    list $shared [dict size $igwave::integrate::compiled]
} -cleanup {
    integrate_test::restore
} -result {1 2}

test integrate-cache-2 {the cache is emptied when it is full, and its procs go with it} -body {
    set igwave::integrate::compiled {}
    dict set igwave::integrate::limits kernel_cache 2
    set first {}
    foreach farads {1e-14 2e-14 3e-14} {
        igwave::integrate::run [integrate_test::decay_circuit 10000 $farads] [integrate_test::step_source]
        if {$first eq ""} {
            set first [dict get [lindex [dict values $igwave::integrate::compiled] 0] run]
        }
    }
    list [dict size $igwave::integrate::compiled] [llength [info commands $first]]
} -cleanup {
    integrate_test::restore
} -result {1 0}

test integrate-cache-3 {the default cache holds 64 kernels} -body {
    dict get $igwave::integrate::limits kernel_cache
} -result 64

namespace delete integrate_test
cleanupTests
