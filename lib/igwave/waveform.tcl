namespace eval igwave::waveform {}

# full-swing time of a straight ramp whose lower-to-upper threshold time,
# divided by the derate, is the slew
proc igwave::waveform::ramp_duration {slew thresholds edge} {
    set lower [dict get $thresholds slew_lower_threshold_pct_$edge]
    set upper [dict get $thresholds slew_upper_threshold_pct_$edge]
    set derate [dict get $thresholds slew_derate_from_library]
    if {$upper <= $lower || $derate <= 0} {
        error "slew thresholds $lower and $upper with derate $derate"
    }
    return [expr {$slew * $derate / (($upper - $lower) / 100.0)}]
}

proc igwave::waveform::ramp {start duration from to} {
    set end [expr {$start + $duration}]
    return [dict create \
        value [list igwave::waveform::ramp_value $start $duration $from $to] \
        breakpoints [list $start $end] end $end from $from to $to]
}

proc igwave::waveform::ramp_value {start duration from to time} {
    if {$time <= $start} {
        return $from
    }
    if {$time >= $start + $duration} {
        return $to
    }
    return [expr {$from + ($to - $from) * ($time - $start) / $duration}]
}

# ngspice pwl() text of a waveform's breakpoints
proc igwave::waveform::pwl {waveform} {
    set points [list 0 [dict get $waveform from]]
    foreach time [dict get $waveform breakpoints] {
        lappend points [format %.6g $time] [format %.6g [{*}[dict get $waveform value] $time]]
    }
    return "pwl([join $points { }])"
}
