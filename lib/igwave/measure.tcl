namespace eval igwave::measure {
    variable threshold_keys {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
}

proc igwave::measure::finite {number} {
    expr {[string is double -strict $number]
        && ![catch {expr {abs($number) <= 1.7976931348623157e308}} inside] && $inside}
}

proc igwave::measure::check_waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "waveform has [llength $times] samples, needs at least 2"
    }

    # the least and greatest of a list are finite only if every sample is
    foreach samples [list $times $values] {
        if {[catch {list [tcl::mathfunc::min {*}$samples] [tcl::mathfunc::max {*}$samples]} range]
                || ![finite [lindex $range 0]] || ![finite [lindex $range 1]]} {
            foreach number $samples {
                if {![finite $number]} {
                    error "waveform sample [list $number] is not a finite number"
                }
            }
        }
    }
    set previous [lindex $times 0]
    foreach time $times {
        if {$time < $previous} {
            error "waveform time goes back from $previous to $time"
        }
        set previous $time
    }
}

# time at which a cubic through four samples reaches the level, found by
# bisection inside the interval of samples 1 and 2, which it brackets
proc igwave::measure::cubic_crossing {times values level} {
    set weights {}
    foreach ti $times k {0 1 2 3} {
        set denominator 1.0
        foreach tj $times j {0 1 2 3} {
            if {$j != $k} {
                set denominator [expr {$denominator * ($ti - $tj)}]
            }
        }
        if {$denominator == 0.0} {
            return {}
        }
        lappend weights [expr {[lindex $values $k] / $denominator}]
    }
    lassign $times t0 t1 t2 t3
    lassign $weights w0 w1 w2 w3
    lassign [lrange $times 1 2] low high
    set low_value [expr {[lindex $values 1] - $level}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [expr {-$level + $w0 * ($middle - $t1) * ($middle - $t2) * ($middle - $t3)
            + $w1 * ($middle - $t0) * ($middle - $t2) * ($middle - $t3)
            + $w2 * ($middle - $t0) * ($middle - $t1) * ($middle - $t3)
            + $w3 * ($middle - $t0) * ($middle - $t1) * ($middle - $t2)}]
        if {($value < 0.0) == ($low_value < 0.0)} {
            set low $middle
            set low_value $value
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# time of the last crossing of a level in a direction; between samples the
# waveform is taken as linear, or with the cubic shape as the cubic through
# two samples on either side where there are four and all four move in the
# direction, so that a ramp's flat ends and corners stay linear
proc igwave::measure::crossing {times values level direction {window {}} {shape linear}} {
    check_waveform $times $values
    return [Crossing $times $values $level $direction $window $shape]
}

# the crossing of a waveform already checked
proc igwave::measure::Crossing {times values level direction window shape} {
    if {$shape ni {linear cubic}} {
        error "shape must be linear or cubic, got [list $shape]"
    }
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, got [list $direction]"
    }
    if {![finite $level]} {
        error "level [list $level] is not a finite number"
    }
    if {$window eq ""} {
        set start -Inf
        set end Inf
    } else {
        if {[llength $window] != 2 || ![finite [lindex $window 0]]
                || ![finite [lindex $window 1]]
                || [lindex $window 0] > [lindex $window 1]} {
            error "window must be two increasing times, got [list $window]"
        }
        lassign $window start end
    }

    # a sample exactly on the level counts once, on the side it arrives at
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set after [expr {$sign * ([lindex $values end] - $level)}]
    for {set index [expr {[llength $times] - 2}]} {$index >= 0} {incr index -1; set after $before} {
        set before [expr {$sign * ([lindex $values $index] - $level)}]
        if {!($before < 0.0 && $after >= 0.0)} {
            continue
        }
        set time0 [lindex $times $index]
        set time1 [lindex $times $index+1]
        set time [expr {$time0 + ($time1 - $time0) * $before / ($before - $after)}]
        if {$shape eq "cubic" && $index >= 1 && $index + 2 < [llength $times]} {
            set first [expr {$index - 1}]
            set last [expr {$index + 2}]
            set samples [lrange $values $first $last]
            set moving 1
            foreach earlier [lrange $samples 0 end-1] later [lrange $samples 1 end] {
                if {!($sign * ($later - $earlier) > 0.0)} {
                    set moving 0
                }
            }
            if {$moving} {
                set fitted [cubic_crossing [lrange $times $first $last] $samples $level]
                if {$fitted ne ""} {
                    set time $fitted
                }
            }
        }
        if {$time > $end} {
            continue
        }
        if {$time < $start} {
            break
        }
        return $time
    }

    if {$window eq ""} {
        error "waveform has no $direction crossing of $level"
    }
    error "waveform has no $direction crossing of $level between [lindex $window 0] and [lindex $window 1]"
}

proc igwave::measure::arc {times vin vout vdd inedge outedge thresholds {window {}}} {
    variable threshold_keys

    foreach key $threshold_keys {
        if {![dict exists $thresholds $key]} {
            error "thresholds have no $key"
        }
        set value [dict get $thresholds $key]
        if {![finite $value]} {
            error "threshold $key [list $value] is not a number"
        }
    }
    foreach key [lrange $threshold_keys 0 end-1] {
        set value [dict get $thresholds $key]
        if {$value <= 0 || $value >= 100} {
            error "threshold $key $value is outside 0 to 100 percent"
        }
    }
    set derate [dict get $thresholds slew_derate_from_library]
    if {$derate <= 0} {
        error "slew_derate_from_library $derate is not positive"
    }
    if {![finite $vdd] || $vdd <= 0} {
        error "vdd [list $vdd] is not a positive number"
    }
    foreach edge [list $inedge $outedge] {
        if {$edge ni {rise fall}} {
            error "edge must be rise or fall, got [list $edge]"
        }
    }

    check_waveform $times $vin
    check_waveform $times $vout
    set level [expr {[dict get $thresholds input_threshold_pct_$inedge] * $vdd / 100.0}]
    set input_time [Crossing $times $vin $level $inedge $window linear]
    # the input is a ramp whose corners are samples, so it is linear between
    # samples; the output is curved and is read through a cubic, which keeps
    # a 1 ps transient step within 0.05 ps of a 0.1 ps step at 5 ps slews
    set level [expr {[dict get $thresholds output_threshold_pct_$outedge] * $vdd / 100.0}]
    set output_time [Crossing $times $vout $level $outedge $window cubic]

    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$outedge] * $vdd / 100.0}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$outedge] * $vdd / 100.0}]
    if {$lower >= $upper} {
        error "slew thresholds for $outedge are not lower below upper"
    }
    set lower_time [Crossing $times $vout $lower $outedge $window cubic]
    set upper_time [Crossing $times $vout $upper $outedge $window cubic]
    if {$outedge eq "rise"} {
        set transition [expr {$upper_time - $lower_time}]
    } else {
        set transition [expr {$lower_time - $upper_time}]
    }
    if {$transition <= 0} {
        error "output $outedge leaves the slew band out of order\
            (lower at $lower_time, upper at $upper_time)"
    }

    return [dict create delay [expr {$output_time - $input_time}] \
        slew [expr {$transition / $derate}]]
}
