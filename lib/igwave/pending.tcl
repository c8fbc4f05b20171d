namespace eval igwave::pending {
    # accuracy gates: a row may name one only while the gate is not built
    variable gates {
        check:unseen_points check:non_ramp_inputs check:playback check:timed_path
        check:stage_delays cellmodel:reference* cellmodel:arcs*
    }
    variable unbuilt "not built yet:"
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
