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

foreach igwave::module {
    kit header netlist arcs spice measure waveform interp refine extract integrate csm liberty pending characterize study cost faults histogram
} {
    set igwave::path [file join [file dirname [info script]] $igwave::module.tcl]
    if {[file exists $igwave::path]} {
        source $igwave::path
    }
}
unset igwave::module igwave::path
