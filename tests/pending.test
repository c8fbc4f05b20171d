package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require igwave

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases liberty_cells.tcl]
set scratch [file join $root build test [pid] pending]
file delete -force $scratch
file mkdir $scratch

proc write_file {name text} {
    set file [file join $::scratch $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# a build folder holding the two hand-made cells as characterize writes them
proc fake_build {name failed} {
    set build [file join $::scratch $name]
    set reference [file join $::root tests cases header_good.lib]
    foreach cell [liberty_case_cells] {
        set folder [file join $build models tt [dict get $cell name]]
        file mkdir $folder
        dict set cell failed [expr {[dict exists $failed [dict get $cell name]] ? [dict get $failed [dict get $cell name]] : {}}]
        set channel [open [file join $folder cell.dict] w]
        puts $channel [dict create reference $reference cell $cell]
        close $channel
    }
    return $build
}

proc library_arcs {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {match cell} [regexp -all -inline {cell \(([^)]+)\)} $text] {
        lappend found $cell
    }
    lappend found [regexp -all {timing \(\)} $text]
    return $found
}

test pending-read-1 {rows are read with their reasons, comments and blanks pass by} -body {
    igwave::pending::read [write_file good "# list\n\ncell:X/tt   not built yet: a reason\narc:C/A_Y/tt  misses by 2.4 ps\n"]
} -result {{cell:X/tt {not built yet: a reason}} {arc:C/A_Y/tt {misses by 2.4 ps}}}

test pending-read-2 {a row without a reason fails} -body {
    igwave::pending::read [write_file bare "cell:X/tt   not built yet\narc:C/A_Y/tt\n"]
} -returnCodes error -result "[file join $scratch bare] line 2: a row needs a key and a reason"

test pending-read-3 {a missing list fails} -body {
    igwave::pending::read [file join $scratch nothing]
} -returnCodes error -match glob -result {*nothing is missing}

test pending-left-1 {only arcs and cells of the corner are left out} -body {
    igwave::pending::left_out [write_file corners "arc:C/A_Y/tt e 3 ps\narc:C/B_Y/ss e 3 ps\ncellmodel:liberty:D/tt/present all arcs miss\ncellmodel:liberty:E/ss/present all arcs miss\n"] tt
} -result {arcs {C {A_Y 1}} cells {D 1}}

test pending-left-2 {an arc row of another shape fails} -body {
    igwave::pending::left_out [write_file shape "arc:C/A_Y misses by 3 ps\n"] tt
} -returnCodes error -match glob -result {*arc row arc:C/A_Y is not arc:CELL/ARC/CORNER}

test pending-own-1 {non_ramp and rc_load rows are read each by its own check, and neither leaves an arc out of the library} -body {
    set file [write_file own "arc:C/A_Y/tt table misses\nnon_ramp:C/B_Y/tt exponential misses\nrc_load:C/A_Y/tt pi misses\nnon_ramp:D/A_Y/ss other corner\nrc_load:D/B_Y/tt spef misses\n"]
    list [igwave::pending::own_misses $file non_ramp tt] [igwave::pending::own_misses $file rc_load tt] \
        [igwave::pending::left_out $file tt]
} -result {{C {B_Y {exponential misses}}} {C {A_Y {pi misses}} D {B_Y {spef misses}}} {arcs {C {A_Y 1}} cells {}}}

test pending-own-2 {an own-check row of another shape fails} -body {
    igwave::pending::own_misses [write_file own_shape "rc_load:C/A_Y misses\n"] non_ramp tt
} -returnCodes error -match glob -result {*row rc_load:C/A_Y is not rc_load:CELL/ARC/CORNER}

test pending-own-3 {an unknown own check fails} -body {
    igwave::pending::own_misses [write_file own_empty "arc:C/A_Y/tt e 3 ps\n"] timing tt
} -returnCodes error -result {own check timing is not one of non_ramp, rc_load, playback}

test pending-own-4 {a list with no own-check row lists no arc} -body {
    igwave::pending::own_misses [write_file own_none "arc:C/A_Y/tt e 3 ps\n"] rc_load tt
} -result {}

test pending-gates-1 {an unbuilt gate may stand, a built one may not, and a reason just short of the unbuilt prefix counts as built} -body {
    igwave::pending::gate_rows [igwave::pending::read [write_file gates "check:unseen_points not built yet: later\ncheck:playback misses on one arc\ncellmodel:arcs:C/tt waived\ncheck:mapping not run\ncheck:timed_path not built yet later\n"]]
} -result {{check:playback {misses on one arc}} {cellmodel:arcs:C/tt waived} {check:timed_path {not built yet later}}}

test pending-gates-2 {a list with no gate row gives none} -body {
    igwave::pending::gate_rows [igwave::pending::read [write_file none "cell:X/tt not built yet: later\n"]]
} -result {}

test pending-liberty-1 {the writer leaves out exactly the listed arcs and cells} -body {
    set build [fake_build leave {}]
    set list [write_file leave_list "arc:NAND2xp5_ASAP7_75t_R/B_Y_0/tt misses by 2.5 ps\narc:NAND2xp5_ASAP7_75t_R/A_Y_0/ss other corner\n"]
    set output [igwave::characterize::liberty {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} -build $build -pending $list]
    library_arcs $output
} -result {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R 2}

test pending-liberty-2 {a cell listed as absent is left out whole} -body {
    set build [fake_build absent {}]
    set list [write_file absent_list "cellmodel:liberty:INVx1_ASAP7_75t_R/tt/present every arc misses\n"]
    library_arcs [igwave::characterize::liberty {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} -build $build -pending $list]
} -result {NAND2xp5_ASAP7_75t_R 2}

test pending-liberty-3 {an arc that failed and is not listed stops the writer} -body {
    set build [fake_build failed {INVx1_ASAP7_75t_R {A_Y {dc run: singular matrix}}}]
    set list [write_file failed_list "cell:X/tt not built yet: later\n"]
    igwave::characterize::liberty {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} -build $build -pending $list
} -returnCodes error -match glob -result {INVx1_ASAP7_75t_R arc A_Y failed (dc run: singular matrix) and is not listed*}

test pending-liberty-4 {a cell with no characterization stops the writer} -body {
    set build [fake_build missing {}]
    igwave::characterize::liberty {NAND2xp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_R} -build $build \
        -pending [write_file missing_list "cell:X/tt not built yet: later\n"]
} -returnCodes error -match glob -result {MAJIxp5_ASAP7_75t_R has no characterization at tt*}

test pending-liberty-5 {every arc of a cell listed without the cell listed as absent stops the writer} -body {
    set build [fake_build every {}]
    set list [write_file every_list "arc:NAND2xp5_ASAP7_75t_R/A_Y_0/tt misses by 2.5 ps\narc:NAND2xp5_ASAP7_75t_R/B_Y_0/tt misses by 3.1 ps\n"]
    igwave::characterize::liberty {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} -build $build -pending $list
} -returnCodes error -match glob -result {*every arc of NAND2xp5_ASAP7_75t_R is listed*}

test pending-liberty-6 {all arcs of a cell but one listed writes the cell with that one arc} -body {
    set build [fake_build one_left {}]
    set list [write_file one_left_list "arc:NAND2xp5_ASAP7_75t_R/A_Y_0/tt misses by 2.5 ps\n"]
    set output [igwave::characterize::liberty {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} -build $build -pending $list]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    list [library_arcs $output] [regexp -all -inline {related_pin : "[^"]*"} $text]
} -result {{NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R 2} {{related_pin : "B"} {related_pin : "A"}}}

file delete -force $scratch
cleanupTests
