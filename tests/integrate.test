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

namespace delete integrate_test
cleanupTests
