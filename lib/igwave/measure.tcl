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
    set previous {}
    foreach time $times value $values {
        foreach number [list $time $value] {
            if {![finite $number]} {
                error "waveform sample [list $number] is not a finite number"
            }
        }
        if {$previous ne "" && $time < $previous} {
            error "waveform time goes back from $previous to $time"
        }
        set previous $time
    }
}

proc igwave::measure::crossing {times values level direction {window {}}} {
    check_waveform $times $values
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
    for {set index [expr {[llength $times] - 2}]} {$index >= 0} {incr index -1} {
        set before [expr {$sign * ([lindex $values $index] - $level)}]
        set after [expr {$sign * ([lindex $values $index+1] - $level)}]
        if {!($before < 0.0 && $after >= 0.0)} {
            continue
        }
        set time0 [lindex $times $index]
        set time1 [lindex $times $index+1]
        set time [expr {$time0 + ($time1 - $time0) * $before / ($before - $after)}]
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

    set level [expr {[dict get $thresholds input_threshold_pct_$inedge] * $vdd / 100.0}]
    set input_time [crossing $times $vin $level $inedge $window]
    set level [expr {[dict get $thresholds output_threshold_pct_$outedge] * $vdd / 100.0}]
    set output_time [crossing $times $vout $level $outedge $window]

    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$outedge] * $vdd / 100.0}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$outedge] * $vdd / 100.0}]
    if {$lower >= $upper} {
        error "slew thresholds for $outedge are not lower below upper"
    }
    set lower_time [crossing $times $vout $lower $outedge $window]
    set upper_time [crossing $times $vout $upper $outedge $window]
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
