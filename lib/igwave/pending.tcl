namespace eval igwave::pending {
    # accuracy gates: a row may name one only while the gate is not built
    variable gates {
        check:unseen_points check:non_ramp_inputs check:playback check:timed_path
        check:stage_delays cellmodel:reference* cellmodel:arcs*
    }
    variable unbuilt "not built yet:"
    # own checks whose misses are listed per arc
    variable own_checks {non_ramp rc_load playback}
}

# rows of the list as {key reason}; a row without a reason is an error
proc igwave::pending::read {file} {
    set rows {}
    foreach {number line} [igwave::text_lines $file] {
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$file line $number: a row needs a key and a reason"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# arcs and cells left out of the library of a corner
proc igwave::pending::left_out {file corner} {
    set arcs {}
    set cells {}
    foreach row [read $file] {
        set key [lindex $row 0]
        if {[regexp {^arc:([^/]+)/([^/]+)/([^/]+)$} $key -> cell id row_corner]} {
            if {$row_corner eq $corner} {
                dict set arcs $cell $id 1
            }
        } elseif {[regexp {^cellmodel:liberty:([^/]+)/([^/]+)/present$} $key -> cell row_corner]} {
            if {$row_corner eq $corner} {
                dict set cells $cell 1
            }
        } elseif {[string match arc:* $key]} {
            error "$file: arc row $key is not arc:CELL/ARC/CORNER"
        }
    }
    return [dict create arcs $arcs cells $cells]
}

# Arcs whose model misses an own check of the corner, by the check's key
# (non_ramp, rc_load or playback): cell -> arc -> reason. The Liberty writer
# does not read these rows, so an arc whose tables pass stays in the
# library.
proc igwave::pending::own_misses {file check corner} {
    variable own_checks
    if {$check ni $own_checks} {
        error "own check [list $check] is not one of [join $own_checks {, }]"
    }
    set arcs {}
    foreach row [read $file] {
        set key [lindex $row 0]
        if {![regexp {^([a-z_]+):} $key -> prefix] || $prefix ni $own_checks} continue
        if {![regexp {^[a-z_]+:([^/]+)/([^/]+)/([^/]+)$} $key -> cell id row_corner]} {
            error "$file: row $key is not $prefix:CELL/ARC/CORNER"
        }
        if {$prefix eq $check && $row_corner eq $corner} {
            dict set arcs $cell $id [lindex $row 1]
        }
    }
    return $arcs
}

# rows, as read, that would waive a built accuracy gate
proc igwave::pending::gate_rows {rows} {
    variable gates
    variable unbuilt
    set found {}
    foreach row $rows {
        lassign $row key reason
        foreach pattern $gates {
            if {[string match $pattern $key] && ![string match "$unbuilt*" $reason]} {
                lappend found $row
                break
            }
        }
    }
    return $found
}
