package require Tcl 8.6
package provide igwave 0.1

namespace eval igwave {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# a text file written whole under a temporary name, then renamed, with its
# folder made where it is missing
proc igwave::write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file.tmp w]
    puts $channel $text
    close $channel
    file rename -force $file.tmp $file
    return $file
}

# the lines of a text file that are neither blank nor comments, trimmed,
# each with its line number
proc igwave::text_lines {file} {
    if {![file exists $file]} {
        error "$file is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend lines $number $line
    }
    return $lines
}

# a count with its noun, singular for one
proc igwave::counted {count singular {plural {}}} {
    if {$plural eq ""} {
        set plural ${singular}s
    }
    return "$count [expr {$count == 1 ? $singular : $plural}]"
}

foreach igwave::module {
    kit header netlist arcs spice measure waveform load interp refine extract stacks integrate csm liberty pending characterize study nonramp predict playback playback_check cost faults histogram lag diagnose bench path
} {
    set igwave::path [file join [file dirname [info script]] $igwave::module.tcl]
    if {[file exists $igwave::path]} {
        source $igwave::path
    }
}
unset igwave::module igwave::path
