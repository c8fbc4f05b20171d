package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval waveform_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test [pid] waveform]
    file delete -force $scratch
    file mkdir $scratch
    variable vdd 0.7

    variable kit [igwave::kit::open]
    variable library [igwave::header::read [igwave::kit::reference_liberty $kit NAND2xp5_ASAP7_75t_R]]

    # rise and fall differ in every slew threshold, so an edge read for the
    # other one changes the figure
    variable unequal {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 70
        slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_fall 85
        slew_derate_from_library 0.6
    }

    variable even {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90
        slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 1
    }

    proc value {waveform time} {
        {*}[dict get $waveform value] $time
    }

    proc relative {measured wanted} {
        expr {abs($measured / $wanted - 1.0) <= 1e-9}
    }

    # the error of a script with the file folder cut off
    proc failure {script} {
        variable cases
        if {![catch {uplevel 1 $script} message]} {
            return "no error"
        }
        string map [list $cases/ {}] $message
    }
}

# ramp as before

test waveform-ramp-1 {the ramp gets the pwl text it had as its spice text} -body {
    dict get [igwave::waveform::ramp 1e-12 25e-12 0.0 0.7] spice
} -result {pwl(0 0.0 1e-12 0 2.6e-11 0.7)}

test waveform-ramp-2 {a ramp edge is the ramp that ramp_point builds} -body {
    set duration [igwave::waveform::ramp_duration 20e-12 $waveform_test::library fall]
    expr {[igwave::waveform::edge ramp fall 20e-12 $waveform_test::library 0.7]
        eq [igwave::waveform::ramp 1e-12 $duration 0.7 0.0]}
} -result 1

# one crossing of the 50% threshold on both edges

test waveform-crossing-1 {ramp crosses 0.35 V once on both edges} -body {
    lmap edge {rise fall} {
        igwave::waveform::crossings [igwave::waveform::edge ramp $edge 20e-12 $waveform_test::library 0.7] 0.35
    }
} -result {1 1}

test waveform-crossing-2 {exponential crosses 0.35 V once on both edges} -body {
    lmap edge {rise fall} {
        igwave::waveform::crossings [igwave::waveform::edge exponential $edge 20e-12 $waveform_test::library 0.7] 0.35
    }
} -result {1 1}

test waveform-crossing-3 {shoulder crosses 0.35 V once on both edges} -body {
    lmap edge {rise fall} {
        igwave::waveform::crossings [igwave::waveform::edge shoulder $edge 20e-12 $waveform_test::library 0.7 10e-12] 0.35
    }
} -result {1 1}

test waveform-crossing-4 {a pulse crosses twice, a level it never reaches not at all} -body {
    set pulse [igwave::waveform::points {{0 0} {1e-11 0.7} {2e-11 0.7} {3e-11 0}}]
    list [igwave::waveform::crossings $pulse 0.35] [igwave::waveform::crossings $pulse 0.71] \
        [igwave::waveform::crossings $pulse -0.01]
} -result {2 0 0}

test waveform-crossing-5 {a waveform that touches the level and turns back does not cross it} -body {
    set touch [igwave::waveform::points {{0 0} {1e-11 0.35} {2e-11 0}}]
    list [igwave::waveform::crossings $touch 0.35] [igwave::waveform::crossings $touch 0.3499]
} -result {0 2}

test waveform-crossing-6 {a pulse narrower than the sample step is still seen at its breakpoints} -body {
    set glitch [igwave::waveform::points {{0 0} {5e-11 0} {5.0001e-11 0.7} {5.0002e-11 0} {1e-10 0}}]
    igwave::waveform::crossings $glitch 0.35 10
} -result 2

test waveform-crossing-7 {a sample count that is not a positive integer fails} -body {
    set ramp [igwave::waveform::ramp 1e-12 25e-12 0.0 0.7]
    list [waveform_test::failure {igwave::waveform::crossings $ramp 0.35 0}] \
        [waveform_test::failure {igwave::waveform::crossings $ramp 0.35 many}]
} -result {{sample count must be a positive integer, got 0} {sample count must be a positive integer, got many}}

# shoulder

test waveform-shoulder-1 {a rising shoulder holds 0.42 V for the hold time and no longer} -body {
    set shoulder [igwave::waveform::edge shoulder rise 20e-12 $waveform_test::library 0.7 10e-12]
    # 25 ps full swing, 0.6 of it reached 15 ps after the start at 1 ps
    lmap time {15.9e-12 16e-12 21e-12 26e-12 26.1e-12} {
        format %.4f [waveform_test::value $shoulder $time]
    }
} -result {0.4172 0.4200 0.4200 0.4200 0.4228}

test waveform-shoulder-2 {a falling shoulder holds 0.28 V, 0.6 of the swing down from VDD} -body {
    set shoulder [igwave::waveform::edge shoulder fall 20e-12 $waveform_test::library 0.7 10e-12]
    list [format %.4f [waveform_test::value $shoulder 21e-12]] \
        [lmap time [dict get $shoulder breakpoints] {format %.6f [expr {$time * 1e12}]}]
} -result {0.2800 {1.000000 16.000000 26.000000 36.000000}}

test waveform-shoulder-3 {a level 0.549 of the swing, 4.9% of VDD from the 50% threshold, fails on both edges} -body {
    lmap edge {rise fall} {
        waveform_test::failure {igwave::waveform::edge shoulder $edge 20e-12 $waveform_test::library 0.7 10e-12 0.549}
    }
} -result {{shoulder at 54.9% of VDD lies 4.9% from input_threshold_pct_rise 50, less than 5%} {shoulder at 45.1% of VDD lies 4.9% from input_threshold_pct_fall 50, less than 5%}}

test waveform-shoulder-4 {a level 0.551 of the swing, 5.1% of VDD from the 50% threshold, passes on both edges} -body {
    lmap edge {rise fall} {
        dict get [igwave::waveform::edge shoulder $edge 20e-12 $waveform_test::library 0.7 10e-12 0.551] end
    }
} -result {3.6e-11 3.6e-11}

test waveform-shoulder-5 {any one threshold of the rising edge at 57% fails a 0.6 shoulder} -body {
    lmap key {input_threshold_pct_rise output_threshold_pct_rise slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
        set thresholds $waveform_test::even
        dict set thresholds $key 57
        if {$key eq "slew_lower_threshold_pct_rise"} {
            dict set thresholds slew_upper_threshold_pct_rise 90
        }
        waveform_test::failure {igwave::waveform::edge shoulder rise 20e-12 $thresholds 0.7 10e-12}
    }
} -result {{shoulder at 60% of VDD lies 3% from input_threshold_pct_rise 57, less than 5%} {shoulder at 60% of VDD lies 3% from output_threshold_pct_rise 57, less than 5%} {shoulder at 60% of VDD lies 3% from slew_lower_threshold_pct_rise 57, less than 5%} {shoulder at 60% of VDD lies 3% from slew_upper_threshold_pct_rise 57, less than 5%}}

test waveform-shoulder-6 {a 57% threshold of the rise leaves the falling shoulder at 40% alone, and 43% of the fall the rising one} -body {
    set rise_near $waveform_test::even
    dict set rise_near input_threshold_pct_rise 57
    set fall_near $waveform_test::even
    dict set fall_near input_threshold_pct_fall 43
    list [dict get [igwave::waveform::edge shoulder fall 20e-12 $rise_near 0.7 10e-12] to] \
        [waveform_test::failure {igwave::waveform::edge shoulder fall 20e-12 $fall_near 0.7 10e-12}] \
        [dict get [igwave::waveform::edge shoulder rise 20e-12 $fall_near 0.7 10e-12] to]
} -result {0.0 {shoulder at 40% of VDD lies 3% from input_threshold_pct_fall 43, less than 5%} 0.7}

test waveform-shoulder-7 {a shoulder edge without a hold time fails} -body {
    waveform_test::failure {igwave::waveform::edge shoulder rise 20e-12 $waveform_test::library 0.7}
} -result {a shoulder needs a hold time}

test waveform-shoulder-8 {a negative hold, a garbled hold and a level outside the swing fail} -body {
    list [waveform_test::failure {igwave::waveform::shoulder 1e-12 25e-12 0 0.7 0.6 -1e-15}] \
        [waveform_test::failure {igwave::waveform::shoulder 1e-12 25e-12 0 0.7 0.6 long}] \
        [waveform_test::failure {igwave::waveform::shoulder 1e-12 25e-12 0 0.7 1.0 1e-11}]
} -result {{shoulder hold -1e-15 is negative} {hold long is not a finite number} {shoulder level 1.0 is not inside 0 to 1 of the swing}}

test waveform-shoulder-9 {a shoulder held for no time is the ramp} -body {
    set shoulder [igwave::waveform::shoulder 1e-12 25e-12 0.0 0.7 0.6 0]
    list [dict get $shoulder breakpoints] [format %.4f [waveform_test::value $shoulder 16e-12]] \
        [format %.4f [waveform_test::value $shoulder 21e-12]]
} -result {{1e-12 1.6e-11 2.6e-11} 0.4200 0.5600}

# exponential

test waveform-exponential-1 {exponential slew is the slew asked for at the library thresholds, both edges} -body {
    lmap edge {rise fall} {
        set waveform [igwave::waveform::edge exponential $edge 20e-12 $waveform_test::library 0.7]
        waveform_test::relative [igwave::waveform::slew $waveform $waveform_test::library $edge 0.7] 20e-12
    }
} -result {1 1}

test waveform-exponential-2 {exponential slew is the slew asked for at unequal thresholds with derate 0.6, both edges} -body {
    set result {}
    foreach edge {rise fall} {
        foreach slew {5e-12 80e-12} {
            set waveform [igwave::waveform::edge exponential $edge $slew $waveform_test::unequal 0.7]
            lappend result [waveform_test::relative \
                [igwave::waveform::slew $waveform $waveform_test::unequal $edge 0.7] $slew]
        }
    }
    set result
} -result {1 1 1 1}

test waveform-exponential-3 {at unequal thresholds an edge measured at the other edge's thresholds misses by more than 10%} -body {
    lmap edge {rise fall} other {fall rise} {
        set waveform [igwave::waveform::edge exponential $edge 20e-12 $waveform_test::unequal 0.7]
        set swapped $waveform_test::unequal
        foreach bound {lower upper} {
            dict set swapped slew_${bound}_threshold_pct_$edge \
                [dict get $waveform_test::unequal slew_${bound}_threshold_pct_$other]
        }
        expr {abs([igwave::waveform::slew $waveform $swapped $edge 0.7] / 20e-12 - 1.0) > 0.1}
    }
} -result {1 1}

test waveform-exponential-4 {exponential starts at 1 ps and ends within 1e-4 of the swing} -body {
    set waveform [igwave::waveform::edge exponential fall 20e-12 $waveform_test::library 0.7]
    set end [dict get $waveform end]
    list [waveform_test::value $waveform 1e-12] [waveform_test::value $waveform 0.0] \
        [expr {abs([waveform_test::value $waveform $end]) <= 1e-4 * 0.7}] \
        [expr {abs([waveform_test::value $waveform [expr {0.99 * $end}]]) <= 1e-4 * 0.7}]
} -result {0.7 0.7 1 0}

test waveform-exponential-5 {exponential time constant and spice text at the library thresholds} -body {
    # 20 ps over 10% to 90% is ln 9 time constants
    set waveform [igwave::waveform::edge exponential rise 20e-12 $waveform_test::library 0.7]
    list [format %.6e [expr {20e-12 / log(9.0)}]] [dict get $waveform spice]
} -result {9.102392e-12 {exp(0 0.7 1e-12 9.10239226627e-12 1 9.10239226627e-12)}}

test waveform-exponential-6 {a zero or garbled time constant fails} -body {
    list [waveform_test::failure {igwave::waveform::exponential 1e-12 0 0 0.7}] \
        [waveform_test::failure {igwave::waveform::exponential 1e-12 NaN 0 0.7}]
} -result {{tau 0 is not positive} {tau NaN is not a finite number}}

# edge arguments

test waveform-edge-1 {an unknown kind, a bad edge, a slew that is not positive and a missing threshold fail} -body {
    set thresholds [dict remove $waveform_test::library slew_upper_threshold_pct_fall]
    list [waveform_test::failure {igwave::waveform::edge sine rise 20e-12 $waveform_test::library 0.7}] \
        [waveform_test::failure {igwave::waveform::edge ramp up 20e-12 $waveform_test::library 0.7}] \
        [waveform_test::failure {igwave::waveform::edge ramp rise 0 $waveform_test::library 0.7}] \
        [waveform_test::failure {igwave::waveform::edge exponential fall 20e-12 $thresholds 0.7}]
} -result {{waveform kind must be ramp, exponential or shoulder, got sine} {pin edge must be rise or fall, got up} {slew 0 is not positive} {thresholds have no slew_upper_threshold_pct_fall}}

test waveform-edge-2 {slew thresholds at 0% or 100%, or upper below lower, fail} -body {
    set at_zero $waveform_test::even
    dict set at_zero slew_lower_threshold_pct_rise 0
    set at_full $waveform_test::even
    dict set at_full slew_upper_threshold_pct_fall 100
    set crossed $waveform_test::even
    dict set crossed slew_lower_threshold_pct_rise 95
    list [waveform_test::failure {igwave::waveform::edge exponential rise 20e-12 $at_zero 0.7}] \
        [waveform_test::failure {igwave::waveform::edge exponential fall 20e-12 $at_full 0.7}] \
        [waveform_test::failure {igwave::waveform::edge exponential rise 20e-12 $crossed 0.7}]
} -result {{threshold slew_lower_threshold_pct_rise 0 is outside 0 to 100 percent} {threshold slew_upper_threshold_pct_fall 100 is outside 0 to 100 percent} {slew thresholds for rise are not lower below upper}}

# slew by bisection

test waveform-slew-1 {slew of a falling PWL with two slopes at unequal thresholds} -body {
    # 0.85 V at 3 ps and 0.3 V at 12 ps: 9 ps over derate 0.6
    set waveform [igwave::waveform::points {{0 1.0} {10e-12 0.5} {15e-12 0.0}}]
    format %.9f [expr {[igwave::waveform::slew $waveform $waveform_test::unequal fall 1.0] * 1e12}]
} -result 15.000000000

test waveform-slew-2 {slew of a rising PWL with two slopes at unequal thresholds} -body {
    # 0.2 V at 4 ps and 0.7 V at 12 ps: 8 ps over derate 0.6
    set waveform [igwave::waveform::points {{0 0.0} {10e-12 0.5} {15e-12 1.0}}]
    format %.9f [expr {[igwave::waveform::slew $waveform $waveform_test::unequal rise 1.0] * 1e12}]
} -result 13.333333333

test waveform-slew-3 {slew of the ramp edge is the slew asked for, both edges} -body {
    lmap edge {rise fall} {
        set waveform [igwave::waveform::edge ramp $edge 20e-12 $waveform_test::unequal 0.7]
        waveform_test::relative [igwave::waveform::slew $waveform $waveform_test::unequal $edge 0.7] 20e-12
    }
} -result {1 1}

test waveform-slew-4 {a waveform that crosses a threshold twice, one that stops short and one of the other edge fail} -body {
    set twice [igwave::waveform::points {{0 0} {1e-11 0.7} {2e-11 0.3} {3e-11 0.7}}]
    set short [igwave::waveform::points {{0 0} {1e-11 0.6}}]
    set ramp [igwave::waveform::ramp 1e-12 25e-12 0.0 0.7]
    list [waveform_test::failure {igwave::waveform::slew $twice $waveform_test::even rise 0.7}] \
        [waveform_test::failure {igwave::waveform::slew $short $waveform_test::even rise 0.7}] \
        [waveform_test::failure {igwave::waveform::slew $ramp $waveform_test::even fall 0.7}]
} -result {{waveform crosses 0.63 V 3 times, a slew needs exactly one} {waveform crosses 0.63 V 0 times, a slew needs exactly one} {waveform from 0.0 to 0.7 V is not a fall}}

test waveform-slew-5 {a shoulder between the slew thresholds adds its hold over the derate to the slew, both edges} -body {
    lmap edge {rise fall} {
        set waveform [igwave::waveform::edge shoulder $edge 20e-12 $waveform_test::unequal 0.7 6e-12]
        waveform_test::relative [igwave::waveform::slew $waveform $waveform_test::unequal $edge 0.7] 30e-12
    }
} -result {1 1}

# points and PWL files

test waveform-points-1 {points interpolate between them and hold flat outside} -body {
    set waveform [igwave::waveform::points {{1e-12 0.0} {11e-12 0.5} {21e-12 0.7}}]
    list {*}[lmap time {0 1e-12 6e-12 11e-12 16e-12 21e-12 1e-9} {
        format %.4f [waveform_test::value $waveform $time]
    }] [dict get $waveform end] [dict get $waveform from] [dict get $waveform to] [dict get $waveform spice]
} -result {0.0000 0.0000 0.2500 0.5000 0.6000 0.7000 0.7000 2.1e-11 0.0 0.7 {pwl(1e-12 0 1.1e-11 0.5 2.1e-11 0.7)}}

test waveform-points-2 {one point, a time that does not rise, a three-number point and a non-finite voltage fail} -body {
    list [waveform_test::failure {igwave::waveform::points {{0 0.7}}}] \
        [waveform_test::failure {igwave::waveform::points {{0 0} {1e-12 0.3} {1e-12 0.7}}}] \
        [waveform_test::failure {igwave::waveform::points {{0 0} {1e-12 0.3 0.7}}}] \
        [waveform_test::failure {igwave::waveform::points {{0 0} {1e-12 Inf}}}]
} -result {{a waveform needs at least 2 points, got 1} {point 3 time 1e-12 does not rise past 1e-12} {point 2 {1e-12 0.3 0.7} is not a time and a voltage} {point 2 voltage Inf is not a finite number}}

test waveform-pwl-1 {the good file gives its points past comments and blank lines} -body {
    set waveform [igwave::waveform::read_pwl [file join $waveform_test::cases waveform_good.pwl]]
    list [dict get $waveform breakpoints] [dict get $waveform from] [dict get $waveform to] \
        [dict get $waveform end]
} -result {{0.0 1e-12 1.1e-11 1.6e-11 4e-11} 0.0 0.7 4e-11}

test waveform-pwl-2 {the good file interpolates off its points and holds flat past the last} -body {
    set waveform [igwave::waveform::read_pwl [file join $waveform_test::cases waveform_good.pwl]]
    lmap time {0.5e-12 6e-12 13.5e-12 28e-12 50e-12} {
        format %.4f [waveform_test::value $waveform $time]
    }
} -result {0.0000 0.1750 0.3850 0.5600 0.7000}

test waveform-pwl-3 {a line with one number fails with its line number} -body {
    waveform_test::failure {igwave::waveform::read_pwl [file join $waveform_test::cases waveform_one_number.pwl]}
} -result {waveform_one_number.pwl line 4: expected a time and a voltage, found 1 word}

test waveform-pwl-4 {a line with a word fails with its line number} -body {
    waveform_test::failure {igwave::waveform::read_pwl [file join $waveform_test::cases waveform_word.pwl]}
} -result {waveform_word.pwl line 5: not a number: high}

test waveform-pwl-5 {a time that goes back fails with its line number} -body {
    waveform_test::failure {igwave::waveform::read_pwl [file join $waveform_test::cases waveform_time_back.pwl]}
} -result {waveform_time_back.pwl line 5: time 9e-12 does not rise past 11e-12 of line 4}

test waveform-pwl-6 {a repeated time fails with its line number} -body {
    waveform_test::failure {igwave::waveform::read_pwl [file join $waveform_test::cases waveform_time_equal.pwl]}
} -result {waveform_time_equal.pwl line 4: time 1e-12 does not rise past 1e-12 of line 3}

test waveform-pwl-7 {a time past the double range fails with its line number} -body {
    waveform_test::failure {igwave::waveform::read_pwl [file join $waveform_test::cases waveform_infinite.pwl]}
} -result {waveform_infinite.pwl line 3: not a finite number: 1e400}

test waveform-pwl-8 {an empty file, a file of comments and a file of one point fail} -body {
    lmap name {waveform_empty.pwl waveform_comments.pwl waveform_one_point.pwl} {
        waveform_test::failure {igwave::waveform::read_pwl [file join $waveform_test::cases $name]}
    }
} -result {{waveform_empty.pwl holds 0 points, a waveform needs at least 2} {waveform_comments.pwl holds 0 points, a waveform needs at least 2} {waveform_one_point.pwl holds 1 point, a waveform needs at least 2}}

test waveform-pwl-9 {a missing file fails} -body {
    waveform_test::failure {igwave::waveform::read_pwl [file join $waveform_test::cases waveform_missing.pwl]}
} -result {waveform_missing.pwl is missing}

# spice text against value, through ngspice

namespace eval waveform_test {
    variable sources [dict create \
        ramp_rise [igwave::waveform::edge ramp rise 20e-12 $library 0.7] \
        ramp_fall [igwave::waveform::edge ramp fall 20e-12 $library 0.7] \
        exp_rise [igwave::waveform::edge exponential rise 20e-12 $library 0.7] \
        exp_fall [igwave::waveform::edge exponential fall 20e-12 $library 0.7] \
        exp_unequal_rise [igwave::waveform::edge exponential rise 20e-12 $unequal 0.7] \
        exp_unequal_fall [igwave::waveform::edge exponential fall 20e-12 $unequal 0.7] \
        shoulder_rise [igwave::waveform::edge shoulder rise 20e-12 $library 0.7 10e-12] \
        shoulder_fall [igwave::waveform::edge shoulder fall 20e-12 $library 0.7 10e-12] \
        pwl_good [igwave::waveform::read_pwl [file join $cases waveform_good.pwl]]]

    # one deck of every source, each node loaded by 1 Mohm, at a 0.1 ps
    # maximum step to past the latest end
    proc deck {} {
        variable sources
        set stop 0.0
        set lines [list "* igwave-cellmodel waveform sources"]
        set vectors {}
        dict for {name waveform} $sources {
            lappend lines "v$name $name 0 [dict get $waveform spice]" "r$name $name 0 1e6"
            lappend vectors v($name)
            set stop [expr {max($stop, [dict get $waveform end])}]
        }
        lappend lines [format ".tran 1e-13 %.6g 0 1e-13" [expr {$stop + 10e-12}]] \
            .control run "wrdata waveform.dat [join $vectors]" quit .endc .end
        join $lines \n
    }

    proc run {} {
        variable samples
        variable sources
        variable scratch
        variable kit
        if {[info exists samples]} {
            return $samples
        }
        set columns [expr {2 * [dict size $sources]}]
        set run [dict create name waveform deck "[deck]\n" outputs [list waveform.dat $columns] \
            rows 100 dest [file join $scratch tran]]
        set result [dict get [igwave::spice::run [list $run] -jobs 1 -root [file join $scratch run] \
            -spiceinit [dict get $kit spiceinit] -label waveform] waveform]
        if {![dict get $result ok]} {
            error "ngspice run failed: [dict get $result reason]"
        }
        set rows [igwave::spice::read_vectors [file join $scratch tran waveform.dat] $columns]
        set samples [dict create]
        set column 0
        foreach name [dict keys $sources] {
            dict set samples $name [lmap row $rows {lrange $row $column $column+1}]
            incr column 2
        }
        return $samples
    }

    # largest difference in volts of a waveform from the ngspice samples of a source
    proc miss {waveform name} {
        set worst 0.0
        foreach sample [dict get [run] $name] {
            lassign $sample time volts
            set worst [expr {max($worst, abs([value $waveform $time] - $volts))}]
        }
        return $worst
    }
}

test waveform-spice-1 {every source's spice text in ngspice is its value within 0.5 mV at every sample} -body {
    set result {}
    dict for {name waveform} $waveform_test::sources {
        set miss [waveform_test::miss $waveform $name]
        lappend result $name [expr {$miss <= 0.5e-3 ? "ok" : [format "%.3g mV" [expr {$miss * 1e3}]]}]
    }
    set result
} -result {ramp_rise ok ramp_fall ok exp_rise ok exp_fall ok exp_unequal_rise ok exp_unequal_fall ok shoulder_rise ok shoulder_fall ok pwl_good ok}

test waveform-spice-2 {ngspice ran to past the latest end at no step over 0.1 ps} -body {
    set times [lmap sample [dict get [waveform_test::run] exp_unequal_rise] {lindex $sample 0}]
    set widest 0.0
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        set widest [expr {max($widest, $later - $earlier)}]
    }
    set latest [tcl::mathfunc::max {*}[lmap waveform [dict values $waveform_test::sources] {dict get $waveform end}]]
    list [expr {$widest <= 1.0001e-13}] [expr {[lindex $times end] > $latest}]
} -result {1 1}

test waveform-spice-3 {a time constant off by 2, a swapped edge and a ramp for an exponential each miss by more than 0.5 mV} -body {
    set exponential [dict get $waveform_test::sources exp_rise]
    lassign [lrange [dict get $exponential value] 1 end] start tau from to
    set doubled [igwave::waveform::exponential $start [expr {2.0 * $tau}] $from $to]
    set halved [igwave::waveform::exponential $start [expr {0.5 * $tau}] $from $to]
    set swapped [igwave::waveform::edge exponential rise 20e-12 $waveform_test::unequal 0.7]
    set ramp [dict get $waveform_test::sources ramp_rise]
    list [expr {[waveform_test::miss $doubled exp_rise] > 0.5e-3}] \
        [expr {[waveform_test::miss $halved exp_rise] > 0.5e-3}] \
        [expr {[waveform_test::miss $ramp exp_rise] > 0.5e-3}] \
        [expr {[waveform_test::miss [igwave::waveform::exponential 1e-12 \
            [lindex [dict get $swapped value] 2] 0.7 0.0] exp_unequal_fall] > 0.5e-3}]
} -result {1 1 1 1}

namespace delete waveform_test
cleanupTests
