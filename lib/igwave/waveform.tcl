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
    set waveform [dict create \
        value [list igwave::waveform::ramp_value $start $duration $from $to] \
        breakpoints [list $start $end] end $end from $from to $to]
    dict set waveform spice [pwl $waveform]
    return $waveform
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

proc igwave::waveform::Number {value what} {
    if {![igwave::measure::finite $value]} {
        error "$what [list $value] is not a finite number"
    }
}

proc igwave::waveform::Positive {value what} {
    Number $value $what
    if {$value <= 0} {
        error "$what $value is not positive"
    }
}

# Past its end the exponential still moves by up to 1e-4 of the swing. The
# value is left unclamped there, so it stays the ngspice exp() source.
proc igwave::waveform::exponential {start tau from to} {
    Number $start start
    Positive $tau tau
    Number $from from
    Number $to to
    # a hair past ln(1e4) time constants, so rounding leaves the value at
    # the end inside 1e-4 of the swing
    set end [expr {$start + $tau * (log(1e4) + 1e-9)}]
    # the decay back to FROM starts at 1 s, far past any stop time
    set spice [format "exp(%.12g %.12g %.12g %.12g 1 %.12g)" $from $to $start $tau $tau]
    return [dict create \
        value [list igwave::waveform::exponential_value $start $tau $from $to] \
        breakpoints [list $start] end $end from $from to $to spice $spice]
}

proc igwave::waveform::exponential_value {start tau from to time} {
    if {$time <= $start} {
        return $from
    }
    return [expr {$from + ($to - $from) * (1.0 - exp(-($time - $start) / $tau))}]
}

proc igwave::waveform::shoulder {start duration from to level hold} {
    Number $start start
    Positive $duration duration
    Number $from from
    Number $to to
    Number $level level
    if {$level <= 0 || $level >= 1} {
        error "shoulder level $level is not inside 0 to 1 of the swing"
    }
    Number $hold hold
    if {$hold < 0} {
        error "shoulder hold $hold is negative"
    }

    set volts [expr {$from + $level * ($to - $from)}]
    set reached [expr {$start + $level * $duration}]
    set points [list [list $start $from] [list $reached $volts]]
    # a shoulder held for no time is the ramp
    if {$hold > 0} {
        lappend points [list [expr {$reached + $hold}] $volts]
    }
    lappend points [list [expr {$start + $duration + $hold}] $to]
    return [points $points]
}

# piecewise-linear waveform through points, flat outside them
proc igwave::waveform::points {points} {
    if {[llength $points] < 2} {
        error "a waveform needs at least 2 points, got [llength $points]"
    }
    set times {}
    set volts {}
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 2} {
            error "point $index [list $point] is not a time and a voltage"
        }
        lassign $point time value
        Number $time "point $index time"
        Number $value "point $index voltage"
        if {[llength $times] && $time <= [lindex $times end]} {
            error "point $index time $time does not rise past [lindex $times end]"
        }
        lappend times [expr {double($time)}]
        lappend volts [expr {double($value)}]
    }

    set text {}
    foreach time $times value $volts {
        lappend text [format %.12g $time] [format %.12g $value]
    }
    return [dict create \
        value [list igwave::waveform::points_value $times $volts] \
        breakpoints $times end [lindex $times end] \
        from [lindex $volts 0] to [lindex $volts end] \
        spice "pwl([join $text { }])"]
}

proc igwave::waveform::points_value {times volts time} {
    if {$time <= [lindex $times 0]} {
        return [lindex $volts 0]
    }
    if {$time >= [lindex $times end]} {
        return [lindex $volts end]
    }

    # last point at or before the time
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time0 [lindex $times $low]
    set time1 [lindex $times $high]
    set value0 [lindex $volts $low]
    return [expr {$value0 + ([lindex $volts $high] - $value0) * ($time - $time0) / ($time1 - $time0)}]
}

# a PWL file: a time and a voltage a line, with # comments and blank lines
proc igwave::waveform::read_pwl {file} {
    if {![file isfile $file]} {
        error "$file is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set points {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set comment [string first # $line]
        if {$comment >= 0} {
            set line [string range $line 0 $comment-1]
        }
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != 2} {
            error "$file line $line_number: expected a time and a voltage, found [llength $words] [expr {[llength $words] == 1 ? "word" : "words"}]"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                if {[string is double -strict $word] && ![igwave::measure::finite $word]} {
                    error "$file line $line_number: not a finite number: $word"
                }
                error "$file line $line_number: not a number: $word"
            }
            if {![igwave::measure::finite [expr {double($word)}]]} {
                error "$file line $line_number: not a finite number: $word"
            }
        }
        lassign $words time value
        if {[llength $points] && $time <= [lindex $points end 0]} {
            error "$file line $line_number: time $time does not rise past [lindex $points end 0] of line $previous_line"
        }
        set previous_line $line_number
        lappend points [list $time $value]
    }
    if {[llength $points] < 2} {
        error "$file holds [llength $points] [expr {[llength $points] == 1 ? "point" : "points"}], a waveform needs at least 2"
    }
    return [points $points]
}

# lower and upper slew thresholds of an edge as shares of VDD, and the derate
proc igwave::waveform::Slew_thresholds {thresholds edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, got [list $edge]"
    }
    set shares {}
    foreach key [list slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge] {
        if {![dict exists $thresholds $key]} {
            error "thresholds have no $key"
        }
        set value [dict get $thresholds $key]
        Number $value $key
        if {$value <= 0 || $value >= 100} {
            error "threshold $key $value is outside 0 to 100 percent"
        }
        lappend shares [expr {$value / 100.0}]
    }
    lassign $shares lower upper
    if {$lower >= $upper} {
        error "slew thresholds for $edge are not lower below upper"
    }
    if {![dict exists $thresholds slew_derate_from_library]} {
        error "thresholds have no slew_derate_from_library"
    }
    set derate [dict get $thresholds slew_derate_from_library]
    Positive $derate slew_derate_from_library
    return [list $lower $upper $derate]
}

# A shoulder near a threshold makes the pin's crossing of it a near tie, so
# the crossing jumps by the whole hold time as the level moves past it.
proc igwave::waveform::check_shoulder {level pin_edge thresholds} {
    set percent [expr {100.0 * ($pin_edge eq "rise" ? $level : 1.0 - $level)}]
    foreach key [list input_threshold_pct_$pin_edge output_threshold_pct_$pin_edge \
            slew_lower_threshold_pct_$pin_edge slew_upper_threshold_pct_$pin_edge] {
        if {![dict exists $thresholds $key]} {
            error "thresholds have no $key"
        }
        set threshold [dict get $thresholds $key]
        Number $threshold $key
        set distance [expr {abs($percent - $threshold)}]
        if {$distance < 5.0} {
            error [format "shoulder at %.4g%% of VDD lies %.3g%% from %s %s, less than 5%%" \
                $percent $distance $key $threshold]
        }
    }
}

proc igwave::waveform::edge {kind pin_edge slew thresholds vdd {hold {}} {level 0.6}} {
    if {$kind ni {ramp exponential shoulder}} {
        error "waveform kind must be ramp, exponential or shoulder, got [list $kind]"
    }
    if {$pin_edge ni {rise fall}} {
        error "pin edge must be rise or fall, got [list $pin_edge]"
    }
    Positive $slew slew
    Positive $vdd vdd
    lassign [Slew_thresholds $thresholds $pin_edge] lower upper derate
    if {$pin_edge eq "rise"} {
        set from 0.0
        set to $vdd
    } else {
        set from $vdd
        set to 0.0
    }
    set start 1e-12

    switch -- $kind {
        ramp {
            return [ramp $start [ramp_duration $slew $thresholds $pin_edge] $from $to]
        }
        exponential {
            # the thresholds are shares of VDD, so a falling edge reaches
            # its upper threshold first
            if {$pin_edge eq "rise"} {
                set ratio [expr {(1.0 - $lower) / (1.0 - $upper)}]
            } else {
                set ratio [expr {$upper / $lower}]
            }
            return [exponential $start [expr {$slew * $derate / log($ratio)}] $from $to]
        }
        shoulder {
            if {$hold eq ""} {
                error "a shoulder needs a hold time"
            }
            Number $level level
            if {$level <= 0 || $level >= 1} {
                error "shoulder level $level is not inside 0 to 1 of the swing"
            }
            check_shoulder $level $pin_edge $thresholds
            return [shoulder $start [ramp_duration $slew $thresholds $pin_edge] $from $to $level $hold]
        }
    }
}

# time a monotonic waveform reaches a level, by bisection to 1e-18 s and a
# straight line across the last interval
proc igwave::waveform::Reach {waveform level sign} {
    set value [dict get $waveform value]
    set low [tcl::mathfunc::min 0.0 {*}[dict get $waveform breakpoints]]
    set high [tcl::mathfunc::max [dict get $waveform end] {*}[dict get $waveform breakpoints]]
    set low_value [{*}$value $low]
    set high_value [{*}$value $high]
    if {!($sign * ($low_value - $level) < 0.0 && $sign * ($high_value - $level) >= 0.0)} {
        error "waveform does not pass $level V between $low and $high s"
    }
    while {$high - $low > 1e-18} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle <= $low || $middle >= $high} {
            break
        }
        set middle_value [{*}$value $middle]
        if {$sign * ($middle_value - $level) >= 0.0} {
            set high $middle
            set high_value $middle_value
        } else {
            set low $middle
            set low_value $middle_value
        }
    }
    return [expr {$low + ($high - $low) * ($level - $low_value) / ($high_value - $low_value)}]
}

proc igwave::waveform::slew {waveform thresholds edge vdd} {
    lassign [Slew_thresholds $thresholds $edge] lower upper derate
    Positive $vdd vdd
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    if {!($sign * ([dict get $waveform to] - [dict get $waveform from]) > 0)} {
        error "waveform from [dict get $waveform from] to [dict get $waveform to] V is not a $edge"
    }

    set times {}
    foreach share [list $lower $upper] {
        set level [expr {$share * $vdd}]
        set count [crossings $waveform $level]
        if {$count != 1} {
            error "waveform crosses $level V $count times, a slew needs exactly one"
        }
        lappend times [Reach $waveform $level $sign]
    }
    lassign $times lower_time upper_time
    return [expr {$sign * ($upper_time - $lower_time) / $derate}]
}

# A sample exactly on the level takes no side, so a waveform that touches
# the level and turns back does not cross it.
proc igwave::waveform::crossings {waveform level {count 10000}} {
    if {![string is integer -strict $count] || $count < 1} {
        error "sample count must be a positive integer, got [list $count]"
    }
    Number $level level
    set value [dict get $waveform value]
    set end [dict get $waveform end]
    set times [dict get $waveform breakpoints]
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$end * $index / double($count)}]
    }

    set crossed 0
    set side 0
    foreach time [lsort -real -unique $times] {
        set difference [expr {[{*}$value $time] - $level}]
        if {$difference == 0.0} {
            continue
        }
        set here [expr {$difference > 0.0 ? 1 : -1}]
        if {$side != 0 && $here != $side} {
            incr crossed
        }
        set side $here
    }
    return $crossed
}
