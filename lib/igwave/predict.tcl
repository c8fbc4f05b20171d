namespace eval igwave::predict {}

# numbers of a spec's fields, scaled to SI units: positive, or zero as
# well where zero is given
proc igwave::predict::Numbers {spec fields units {zero 0}} {
    if {[llength $fields] != [llength $units]} {
        error "[list $spec] needs [llength $units] values after its kind, got [llength $fields]"
    }
    set values {}
    foreach field $fields unit $units {
        if {![string is double -strict $field] || $field < 0 || ($field == 0 && !$zero)} {
            error "[list $spec]: [list $field] is not a [expr {$zero ? "positive number or zero" : "positive number"}]"
        }
        lappend values [expr {$field * $unit}]
    }
    return $values
}

# An input spec, KIND:VALUE:..., as a waveform and its network:
#   ramp:SLEW  exponential:SLEW  shoulder:SLEW:HOLD  (ps)
#   rc:SLEW:R1:C1:R2  a ramp through R1 (ohm), C1 (fF) to ground and R2
#   pwl:FILE  time (s) and volts a line
proc igwave::predict::input {spec pin_edge thresholds vdd} {
    set fields [split $spec :]
    set kind [lindex $fields 0]
    set values [lrange $fields 1 end]
    switch -- $kind {
        ramp - exponential {
            lassign [Numbers $spec $values {1e-12}] slew
            set waveform [igwave::waveform::edge $kind $pin_edge $slew $thresholds $vdd]
            return [dict create waveform $waveform network {kind ideal}]
        }
        shoulder {
            lassign [Numbers $spec [lrange $values 0 0] {1e-12}] slew
            lassign [Numbers $spec [lrange $values 1 end] {1e-12} 1] hold
            set waveform [igwave::waveform::edge shoulder $pin_edge $slew $thresholds $vdd $hold]
            return [dict create waveform $waveform network {kind ideal}]
        }
        rc {
            lassign [Numbers $spec $values {1e-12 1 1e-15 1}] slew r1 c1 r2
            set waveform [igwave::waveform::edge ramp $pin_edge $slew $thresholds $vdd]
            return [dict create waveform $waveform network [dict create kind rc r1 $r1 c1 $c1 r2 $r2]]
        }
        pwl {
            set file [join $values :]
            if {$file eq ""} {
                error "[list $spec] needs a file"
            }
            set waveform [igwave::waveform::read_pwl $file]
            set rising [expr {[dict get $waveform to] > [dict get $waveform from]}]
            if {$rising != ($pin_edge eq "rise")} {
                error "$file is a [expr {$rising ? "rising" : "falling"}] edge, not a pin $pin_edge"
            }
            return [dict create waveform $waveform network {kind ideal}]
        }
        default {
            error "input [list $spec] is not ramp, exponential, shoulder, rc or pwl"
        }
    }
}

# A load spec as a load dict:
#   c:FF  pi:NEAR:OHMS:FAR (fF, ohm, fF)  ladder:COUNT:OHMS:FF
#   spef:FILE or spef:FILE:NET, receivers at the pins' capacitances
proc igwave::predict::load {spec pins} {
    set fields [split $spec :]
    set kind [lindex $fields 0]
    set values [lrange $fields 1 end]
    switch -- $kind {
        c {
            lassign [Numbers $spec $values {1e-15}] farads
            return [igwave::load::capacitor $farads]
        }
        pi {
            lassign [Numbers $spec $values {1e-15 1 1e-15}] near ohms far
            return [igwave::load::pi $near $ohms $far]
        }
        ladder {
            lassign [Numbers $spec $values {1 1 1e-15}] count ohms farads
            if {$count != int($count)} {
                error "[list $spec]: a ladder needs a whole count of segments"
            }
            return [igwave::load::ladder [expr {int($count)}] $ohms $farads]
        }
        spef {
            if {[llength $values] == 0 || [lindex $values 0] eq ""} {
                error "[list $spec] needs a file"
            }
            set net [expr {[llength $values] > 1 ? [lindex $values end] : ""}]
            set file [join [expr {$net eq "" ? $values : [lrange $values 0 end-1]}] :]
            return [dict get [igwave::load::spef $file $pins $net] load]
        }
        default {
            error "load [list $spec] is not c, pi, ladder or spef"
        }
    }
}

# loads of the cell's other outputs, PORT=FF,PORT=FF, as port -> farads
proc igwave::predict::others {spec} {
    set others {}
    if {$spec eq ""} {
        return $others
    }
    foreach item [split $spec ,] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $item -> port value]} {
            error "[list $item] is not PORT=FF"
        }
        lassign [Numbers $item [list $value] {1e-15} 1] farads
        dict set others $port $farads
    }
    return $others
}

# Prediction of one arc of a characterized cell: one line per pin edge with
# delay and slew in ps, and with an rc input the source-referenced delay
# and the pin's slew, then any row of the list that names the arc. A PWL
# input runs the edge of its file. With -wave FILE the output of the one
# edge -edge names is written as time and volts.
proc igwave::predict::run {cell id args} {
    set options [dict merge {-kit asap7 -corner tt -build build -liberty {} -input {} -load {} -edge {}
        -wave {} -others {} -pending signoff/pending} $args]
    foreach key {-input -load} {
        if {[dict get $options $key] eq ""} {
            error "predict needs $key"
        }
    }
    set edges [dict get $options -edge]
    if {$edges eq "" && [string match pwl:* [dict get $options -input]]} {
        set waveform [igwave::waveform::read_pwl [string range [dict get $options -input] 4 end]]
        set edges [expr {[dict get $waveform to] > [dict get $waveform from] ? "rise" : "fall"}]
    } elseif {$edges eq ""} {
        set edges {rise fall}
    } elseif {$edges ni {rise fall}} {
        error "-edge is rise or fall, got [list $edges]"
    }
    if {[dict get $options -wave] ne "" && [llength $edges] != 1} {
        error "-wave needs -edge"
    }
    set corner [dict get $options -corner]
    set kit [igwave::kit::open [dict get $options -kit] $corner]
    set stored [igwave::study::cell $kit [dict get $options -build] $cell]
    set thresholds [igwave::header::read [dict get $stored reference]]
    if {![dict exists $stored models $id]} {
        error "$cell has no arc $id at $corner (arcs: [join [dict keys [dict get $stored models]] {, }])"
    }
    set model [dict get $stored models $id]
    set vdd [dict get $model vdd]

    set pins {}
    if {[string match spef:* [dict get $options -load]]} {
        set liberty [dict get $options -liberty]
        if {$liberty eq ""} {
            set liberty [file join [dict get $options -build] liberty $corner \
                igwave_[dict get $options -kit]_$corner.lib]
        }
        if {![file exists $liberty]} {
            error "library $liberty is missing, and a SPEF net takes its receivers' pin capacitances from it"
        }
        set pins [igwave::nonramp::library_pins $liberty]
    }
    set load [igwave::load::check [load [dict get $options -load] $pins]]
    set others [others [dict get $options -others]]
    set carried {}
    if {[dict exists $model loaded]} {
        set carried [lmap role [dict get $model loaded] {igwave::csm::role_port $model $role}]
    }
    foreach port [dict keys $others] {
        if {$port ni [dict get $stored cell outputs] || $port eq [dict get $model arc output]} {
            error "-others names $port, which is not another output of $cell"
        }
        if {$port ni $carried} {
            error "-others names $port, which the model of $id does not hold as a node"
        }
    }

    set lines {}
    foreach pin_edge $edges {
        set input [input [dict get $options -input] $pin_edge $thresholds $vdd]
        set figures [igwave::csm::point $model $thresholds $pin_edge [dict get $input waveform] $load \
            [dict get $input network] $others]
        set line [format "%s %s pin %s output %s: delay %.3f ps, slew %.3f ps" $cell $id $pin_edge \
            [dict get $figures edge] [expr {[dict get $figures delay] * 1e12}] \
            [expr {[dict get $figures slew] * 1e12}]]
        if {[dict exists $figures source_delay]} {
            append line [format ", from the source %.3f ps, pin slew %.3f ps" \
                [expr {[dict get $figures source_delay] * 1e12}] [expr {[dict get $figures pin_slew] * 1e12}]]
        }
        lappend lines $line
        if {[dict get $options -wave] ne ""} {
            set result [dict get $figures result]
            set rows {}
            foreach time [dict get $result times] volts [dict get $result out] {
                lappend rows [format "%.9e %.9e" $time $volts]
            }
            igwave::write_file [dict get $options -wave] [join $rows \n]
        }
    }
    foreach row [igwave::pending::read [dict get $options -pending]] {
        lassign $row key reason
        if {[regexp {^[a-z_]+:([^/]+)/([^/]+)/([^/]+)$} $key -> row_cell row_id row_corner]
                && $row_cell eq $cell && $row_id eq $id && $row_corner eq $corner} {
            lappend lines "listed in [dict get $options -pending]: $key $reason"
        }
    }
    return [join $lines \n]
}
