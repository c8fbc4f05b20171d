package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

set cases [file join [file dirname [file dirname [file normalize [info script]]]] tests cases]

set thresholds {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
    slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90
    slew_derate_from_library 1
}

proc ps {seconds} {
    format %.6f [expr {$seconds * 1e12}]
}

# wrdata columns: time vin time vout
proc ramps {file} {
    set rows [igwave::spice::read_vectors [file join $::cases $file] 4]
    set times {}
    set vin {}
    set vout {}
    foreach row $rows {
        lappend times [lindex $row 0]
        lappend vin [lindex $row 1]
        lappend vout [lindex $row 3]
    }
    list $times $vin $vout
}

# crossing

test measure-crossing-1 {linear interpolation between samples} -body {
    igwave::measure::crossing {0 10 20} {0.0 0.2 0.6} 0.5 rise
} -result 17.5

test measure-crossing-2 {a crossing just inside the window is found} -body {
    igwave::measure::crossing {0 10 20} {0.0 0.2 0.6} 0.5 rise {0 17.5}
} -result 17.5

test measure-crossing-3 {a crossing just outside the window fails} -body {
    igwave::measure::crossing {0 10 20} {0.0 0.2 0.6} 0.5 rise {0 17.4999}
} -returnCodes error -result "waveform has no rise crossing of 0.5 between 0 and 17.4999"

test measure-crossing-4 {a crossing just before the window start fails} -body {
    igwave::measure::crossing {0 10 20} {0.0 0.2 0.6} 0.5 rise {17.5001 20}
} -returnCodes error -match glob -result "waveform has no rise crossing*"

test measure-crossing-5 {a waveform that never crosses fails} -body {
    igwave::measure::crossing {0 10 20 30} {0.0 0.2 0.34 0.349} 0.35 rise
} -returnCodes error -result "waveform has no rise crossing of 0.35"

test measure-crossing-6 {a rising waveform has no fall crossing} -body {
    igwave::measure::crossing {0 10 20} {0.0 0.2 0.6} 0.5 fall
} -returnCodes error -result "waveform has no fall crossing of 0.5"

test measure-crossing-7 {rise and fall pick their own edges of a pulse} -body {
    set times {0 10 20 30 40}
    set values {0.0 0.7 0.7 0.0 0.0}
    list [igwave::measure::crossing $times $values 0.35 rise] \
        [igwave::measure::crossing $times $values 0.35 fall]
} -result {5.0 25.0}

test measure-crossing-8 {of two crossings in the edge direction the last is taken} -body {
    set times {0 10 20 30 40}
    set values {0.0 0.7 0.1 0.4 0.7}
    list [format %.4f [igwave::measure::crossing $times $values 0.35 rise]] \
        [format %.4f [igwave::measure::crossing $times $values 0.35 fall]]
} -result {28.3333 15.8333}

test measure-crossing-9 {the last crossing is taken when it is the steeper one} -body {
    set times {0 10 20 30 40}
    set values {0.0 0.4 0.1 0.7 0.7}
    format %.4f [igwave::measure::crossing $times $values 0.35 rise]
} -result 24.1667

test measure-crossing-10 {a window picks the earlier of two crossings} -body {
    set times {0 10 20 30 40}
    set values {0.0 0.7 0.1 0.4 0.7}
    igwave::measure::crossing $times $values 0.35 rise {0 20}
} -result 5.0

test measure-crossing-11 {a sample on the level counts once} -body {
    set times {0 10 20 30}
    set values {0.0 0.35 0.35 0.7}
    igwave::measure::crossing $times $values 0.35 rise
} -result 10.0

test measure-crossing-12 {a garbled value fails} -body {
    igwave::measure::crossing {0 10 20} {0.0 0.2x 0.6} 0.5 rise
} -returnCodes error -result "waveform sample 0.2x is not a finite number"

test measure-crossing-13 {nan fails} -body {
    igwave::measure::crossing {0 10 20} {0.0 NaN 0.6} 0.5 rise
} -returnCodes error -result "waveform sample NaN is not a finite number"

test measure-crossing-14 {unequal lengths fail} -body {
    igwave::measure::crossing {0 10 20} {0.0 0.6} 0.5 rise
} -returnCodes error -result "waveform has 3 times and 2 values"

test measure-crossing-15 {time going back fails} -body {
    igwave::measure::crossing {0 20 10} {0.0 0.2 0.6} 0.5 rise
} -returnCodes error -result "waveform time goes back from 20 to 10"

test measure-crossing-16 {an unknown direction fails} -body {
    igwave::measure::crossing {0 10 20} {0.0 0.2 0.6} 0.5 up
} -returnCodes error -result "direction must be rise or fall, got up"

test measure-crossing-17 {a reversed window fails} -body {
    igwave::measure::crossing {0 10 20} {0.0 0.2 0.6} 0.5 rise {20 0}
} -returnCodes error -result "window must be two increasing times, got {20 0}"

test measure-crossing-18 {an empty waveform fails} -body {
    igwave::measure::crossing {} {} 0.5 rise
} -returnCodes error -result "waveform has 0 samples, needs at least 2"

# arc

# cubic reading of a curved output

proc tanh_edge {step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= 100.0} {set t [expr {$t + $step}]} {
        lappend times [expr {$t * 1e-12}]
        lappend values [expr {0.35 * (1.0 + tanh(($t - 50.0) / 10.0))}]
    }
    list $times $values
}

test measure-cubic-1 {on a tanh edge sampled every 4 ps the cubic finds the 10% and 90% times within 0.02 ps, where the linear reading is off by more than 0.05 ps} -body {
    lassign [tanh_edge 4.0] times values
    # atanh(-0.8) is 0.5 log(0.2 / 1.8)
    set exact [expr {10.0 * 0.5 * log(0.2 / 1.8) + 50.0}]
    set results {}
    foreach shape {cubic linear} {
        set time [expr {[igwave::measure::crossing $times $values 0.07 rise {} $shape] * 1e12}]
        lappend results [expr {abs($time - $exact) < 0.02}] [expr {abs($time - $exact) > 0.05}]
    }
    set results
} -result {1 0 0 1}

test measure-cubic-2 {a crossing in the first interval, with no sample before it, is read as linear} -body {
    ps [igwave::measure::crossing {0 1e-12 2e-12 3e-12} {0.2 0.5 0.6 0.65} 0.3 rise {} cubic]
} -result 0.333333

test measure-cubic-3 {where a sample of the four stands still the interval is read as linear} -body {
    ps [igwave::measure::crossing {0 1e-12 2e-12 3e-12 4e-12} {0.0 0.0 0.5 0.6 0.65} 0.3 rise {} cubic]
} -result 1.600000

test measure-cubic-4 {an unknown shape fails} -body {
    igwave::measure::crossing {0 1e-12 2e-12} {0.0 0.5 0.7} 0.3 rise {} spline
} -returnCodes error -result {shape must be linear or cubic, got spline}

test measure-arc-1 {ideal ramps from a wrdata file match the hand calculation} -body {
    # input 50% at 50 ps, output 50% at 70 + 20 = 90 ps, 90% at 74 ps, 10% at 106 ps
    lassign [ramps measure_ramps.dat] times vin vout
    set result [igwave::measure::arc $times $vin $vout 0.7 rise fall $thresholds]
    list [ps [dict get $result delay]] [ps [dict get $result slew]]
} -result {40.000000 32.000000}

test measure-arc-2 {the slew is divided by the derate} -body {
    lassign [ramps measure_ramps.dat] times vin vout
    set result [igwave::measure::arc $times $vin $vout 0.7 rise fall \
        [dict replace $thresholds slew_derate_from_library 0.8]]
    list [ps [dict get $result delay]] [ps [dict get $result slew]]
} -result {40.000000 40.000000}

test measure-arc-3 {the thresholds of the edge are used} -body {
    # output 30% falling at 70 + 28 = 98 ps, 20% at 102 ps, 80% at 78 ps
    lassign [ramps measure_ramps.dat] times vin vout
    set result [igwave::measure::arc $times $vin $vout 0.7 rise fall \
        [dict replace $thresholds output_threshold_pct_fall 30 output_threshold_pct_rise 70 \
            slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 \
            input_threshold_pct_rise 40 input_threshold_pct_fall 60]]
    list [ps [dict get $result delay]] [ps [dict get $result slew]]
} -result {58.000000 24.000000}

test measure-arc-4 {a swapped output edge fails on a falling output} -body {
    lassign [ramps measure_ramps.dat] times vin vout
    igwave::measure::arc $times $vin $vout 0.7 rise rise $thresholds
} -returnCodes error -match glob -result "waveform has no rise crossing*"

test measure-arc-5 {a swapped input edge fails on a rising input} -body {
    lassign [ramps measure_ramps.dat] times vin vout
    igwave::measure::arc $times $vin $vout 0.7 fall fall $thresholds
} -returnCodes error -match glob -result "waveform has no fall crossing*"

test measure-arc-6 {a rising output gives a positive slew} -body {
    set times {0 10 20 30}
    set vin {0.7 0.7 0.0 0.0}
    set vout {0.0 0.0 0.7 0.7}
    set result [igwave::measure::arc $times $vin $vout 0.7 fall rise $thresholds]
    list [dict get $result delay] [dict get $result slew]
} -result {0.0 8.0}

test measure-arc-7 {an output that never reaches the upper slew threshold fails} -body {
    set times {0 10 20 30}
    set vin {0.0 0.7 0.7 0.7}
    set vout {0.0 0.0 0.6 0.62}
    igwave::measure::arc $times $vin $vout 0.7 rise rise $thresholds
} -returnCodes error -match glob -result "waveform has no rise crossing of 0.6*"

test measure-arc-8 {an output that never moves fails} -body {
    lassign [ramps measure_ramps.dat] times vin vout
    igwave::measure::arc $times $vin [lrepeat [llength $times] 0.7] 0.7 rise fall $thresholds
} -returnCodes error -match glob -result "waveform has no fall crossing*"

test measure-arc-9 {a glitch that leaves the slew band out of order fails} -body {
    # last rise through 10% at 35, last rise through 90% at 15
    set times {0 10 20 30 40 50}
    set vin {0.0 0.7 0.7 0.7 0.7 0.7}
    set vout {0.0 0.0 0.7 0.0 0.14 0.14}
    igwave::measure::arc $times $vin $vout 0.7 rise rise $thresholds
} -returnCodes error -match glob -result "output rise leaves the slew band out of order*"

test measure-arc-10 {a missing threshold key fails} -body {
    lassign [ramps measure_ramps.dat] times vin vout
    igwave::measure::arc $times $vin $vout 0.7 rise fall [dict remove $thresholds slew_upper_threshold_pct_fall]
} -returnCodes error -result "thresholds have no slew_upper_threshold_pct_fall"

test measure-arc-11 {a threshold at 100 percent fails} -body {
    lassign [ramps measure_ramps.dat] times vin vout
    igwave::measure::arc $times $vin $vout 0.7 rise fall [dict replace $thresholds slew_upper_threshold_pct_fall 100]
} -returnCodes error -result "threshold slew_upper_threshold_pct_fall 100 is outside 0 to 100 percent"

test measure-arc-12 {a zero derate fails} -body {
    lassign [ramps measure_ramps.dat] times vin vout
    igwave::measure::arc $times $vin $vout 0.7 rise fall [dict replace $thresholds slew_derate_from_library 0]
} -returnCodes error -result "slew_derate_from_library 0 is not positive"

test measure-arc-13 {a window around the second of two edges measures that edge} -body {
    # the same falling output twice, the second 200 ps later
    lassign [ramps measure_ramps.dat] times vin vout
    set all_times $times
    set all_vin $vin
    set all_vout $vout
    foreach time [lrange $times 1 end] {
        lappend all_times [expr {$time + 200e-12}]
    }
    lappend all_vin {*}[lrepeat [expr {[llength $times] - 1}] 0.7]
    lappend all_vout {*}[lrange $vout 1 end]
    lset all_vout [llength $times] 0.7
    set early [igwave::measure::arc $all_times $all_vin $all_vout 0.7 rise fall $thresholds {0 150e-12}]
    set late [igwave::measure::arc $all_times $all_vin $all_vout 0.7 rise fall $thresholds]
    list [ps [dict get $early delay]] [ps [dict get $early slew]] \
        [ps [dict get $late delay]] [ps [dict get $late slew]]
} -result {40.000000 32.000000 240.000000 32.000000}

test measure-arc-14 {a garbled wrdata file fails} -body {
    ramps measure_garbled.dat
} -returnCodes error -match glob -result "*measure_garbled.dat line 10: not a finite number: 3.5000000O-01"

cleanupTests
