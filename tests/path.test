package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval path_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] path]
    file delete -force $scratch
    file mkdir $scratch
    variable cases [file join $project tests cases]
    variable liberty [file join $project liberty igwave_asap7_tt.lib]
    variable table [igwave::path::stage_table]
    variable main {}

    proc write {name text} {
        variable scratch
        return [igwave::write_file [file join $scratch $name] $text]
    }

    proc text {file} {
        set channel [open $file r]
        set text [read $channel]
        close $channel
        return $text
    }

    # One main OpenSTA session of the chain on the committed sample library,
    # with its decks, made once for the tests that read it. The library is
    # the one the tables of these tests belong to, whatever the build holds.
    proc main {} {
        variable main
        variable scratch
        variable liberty
        variable table
        if {$main ne ""} {
            return $main
        }
        set kit [igwave::kit::open asap7 tt]
        set folder [file join $scratch session]
        file mkdir [file join $folder netlists] [file join $folder main] [file join $folder decks]
        set spef [igwave::write_file [file join $folder chain.spef] [igwave::path::spef $igwave::path::wires \
            [file join [dict get $kit platform] setRC.tcl] "a test"]]
        set flat {}
        foreach entry $table {
            set cell [dict get $entry cell]
            set netlist [igwave::kit::cell_netlist $kit $cell [file join $folder netlists $cell.sp]]
            lappend flat [igwave::netlist::flat_subcircuit $netlist $cell]
        }
        set cells [igwave::write_file [file join $folder cells.sp] [join $flat \n\n]]
        set models [igwave::write_file [file join $folder models.sp] ".include [dict get $kit models]"]
        igwave::path::sta_session $folder main [dict create library $liberty spef $spef sdf {} \
            stages [igwave::path::sta_stages $table] calculator {} enabled 0 slews 20 \
            folder [file join $folder main] decks [file join $folder decks] cells $cells models $models]
        set main [dict create folder $folder vdd [dict get $kit vdd]]
        return $main
    }

    # the session's report rows, dcalc blocks and deck of one path
    proc path {name} {
        variable table
        set folder [dict get [main] folder]
        set rows [igwave::path::path_rows [igwave::path::read_report [file join $folder main $name.rpt]] $table $name]
        set dcalc {}
        foreach entry $table {
            set instance [dict get $entry instance]
            dict set dcalc $instance [igwave::path::read_dcalc [file join $folder main ${name}_$instance.dcalc]]
        }
        set deck [igwave::path::read_deck [lindex [glob [file join $folder decks $name.sp_*.sp]] 0]]
        return [list $rows $dcalc $deck]
    }

    # a copy of a session file with one exact line changed
    proc changed {file from to name} {
        set text [text $file]
        set at [string first $from $text]
        if {$at < 0} {
            error "$file holds no [list $from]"
        }
        write $name [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
}

# stages

test path-stages-1 {each stage's pin, output and side values come from its arc's name} -body {
    set u2 [lindex $path_test::table 1]
    set u6 [lindex $path_test::table 5]
    list [dict get $u2 pin] [dict get $u2 output] [dict get $u2 sides] [dict get $u6 sides] \
        [igwave::path::path_pins [lrange $path_test::table 0 1]]
} -result {A1 Y {A2 1 B1 0 B2 0} {} {in u1/A u1/Y u2/A1 u2/Y out}}

test path-stages-2 {an arc whose side is neither high nor low fails} -body {
    igwave::path::stage_table {u1 NAND2xp5_ASAP7_75t_R A_Y_Bx}
} -returnCodes error -result {arc A_Y_Bx of NAND2xp5_ASAP7_75t_R has a side Bx that is neither high nor low}

# layer RC and the SPEF

test path-layer-1 {M2 and M4 are read from the platform's set_layer_rc lines in kohm and fF a micron} -body {
    set file [file join [dict get [igwave::kit::open asap7 tt] platform] setRC.tcl]
    list [igwave::path::layer_rc $file M2] [igwave::path::layer_rc $file M4]
} -result {{kohms 0.0462311 femtofarads 0.184542} {kohms 0.0203083 femtofarads 0.189434}}

test path-layer-2 {a missing file or layer, a layer set twice and a value that is no number fail} -body {
    set good "set_layer_rc -layer M2 -resistance 4.6E-02 -capacitance 1.8E-01"
    set found {}
    foreach {name text} [list \
            twice.tcl "$good\n$good" \
            garbled.tcl "set_layer_rc -layer M2 -resistance 4,6E-02 -capacitance 1.8E-01" \
            missing.tcl "set_layer_rc -layer M2 -resistance 4.6E-02" \
            other.tcl "set_layer_rc -layer M3 -resistance 4.6E-02 -capacitance 1.8E-01"] {
        lappend found [catch {igwave::path::layer_rc [path_test::write $name $text] M2} message] \
            [file tail [lindex $message 0]]
    }
    lappend found [catch {igwave::path::layer_rc [file join $path_test::scratch nosuch.tcl] M2} message] \
        [lrange $message 0 2]
} -result {1 twice.tcl 1 garbled.tcl 1 missing.tcl 1 other.tcl 1 {layer RC file}}

test path-spef-1 {the SPEF's nets add up to the hand-calculated wire totals} -body {
    # n3: 25 um of M2 at 46.2311 ohm and 0.184542 fF a micron is 1155.78 ohm
    # and 4.61355 fF; out: 150 um of M4 at 20.3083 ohm and 0.189434 fF a
    # micron is 3046.25 ohm and 28.4151 fF, with 20 fF more at the port
    set found {}
    set net {}
    set section {}
    foreach line [split [path_test::text [file join $path_test::cases chain.spef]] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            *D_NET {set net [lindex $words 1]; dict set totals $net {ohms 0.0 femtofarads 0.0}}
            *CAP {set section femtofarads}
            *RES {set section ohms}
            *END {set section {}}
            default {
                if {$section ne "" && [string is integer -strict [lindex $words 0]]} {
                    dict set totals $net $section [expr {[dict get $totals $net $section] + [lindex $words end]}]
                }
            }
        }
    }
    # within the six digits that the file gives each value
    foreach {net ohms femtofarads} {n3 1155.7775 4.61355 out 3046.245 48.4151} {
        lappend found [expr {abs([dict get $totals $net ohms] - $ohms) < 1e-5 * $ohms}] \
            [expr {abs([dict get $totals $net femtofarads] - $femtofarads) < 1e-5 * $femtofarads}]
    }
    set found
} -result {1 1 1 1}

test path-spef-2 {the committed SPEF is the generator's output from the platform's file} -body {
    set kit [igwave::kit::open asap7 tt]
    set text [igwave::path::spef $igwave::path::wires [file join [dict get $kit platform] setRC.tcl] \
        "generated by bin/igwave-cellmodel path (igwave::path::spef)"]
    expr {"$text\n" eq [path_test::text [file join $path_test::cases chain.spef]]}
} -result 1

test path-spef-3 {a wire of no segments, of a negative length or without its layer fails} -body {
    set rc {kohms 0.05 femtofarads 0.2}
    set wire {driver u3:Y load u4:A layer M2 length 25 segments 10 receiver 0}
    set found {}
    foreach {key value} {segments 0 length -25 layer {}} {
        set bad [expr {$value eq "" ? [dict remove $wire $key] : [dict replace $wire $key $value]}]
        lappend found [catch {igwave::path::spef_net n3 $bad $rc} message] $message
    }
    set found
} -result {1 {wire n3 has 0 segments, not a positive count} 1 {wire n3 has length -25, not a positive number} 1 {wire n3 has no layer}}

test path-spef-4 {half of each segment's capacitance sits at either end, and the receiver at the load} -body {
    set net [igwave::path::spef_net w {driver d:Y load out layer M4 length 10 segments 2 receiver 3} \
        {kohms 0.02 femtofarads 0.1}]
    lrange [split $net \n] 4 12
} -result {*CAP {1 d:Y 0.25} {2 w:1 0.5} {3 out 3.25} *RES {1 d:Y w:1 100} {2 w:1 out 100} *END}

test path-estimate-1 {the hand estimate of the wires' delay from the layers' RC and the far-end loads} -body {
    # n3: 1155.78 ohm, 4.61355 fF of wire and MAJIxp5 A at 0.5 fF gives
    # 0.38 * 1155.78 * 4.61355 + 0.69 * 1155.78 * 0.5 = 2026.25 + 398.74 ohm fF;
    # out: 3046.245 ohm, 28.4151 fF and 20 fF gives 32892.82 + 42038.18,
    # 77.356 ps in all
    set rc [path_test::write estimate_rc.tcl "set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01
set_layer_rc -layer M4 -resistance 2.03083E-02 -capacitance 1.89434E-01"]
    set liberty [path_test::write estimate.lib [string map {@CAP@ 0.5} [path_test::text \
        [file join $path_test::cases path_pin.lib]]]]
    format %.3f [igwave::path::wire_estimate $igwave::path::wires $rc $liberty $path_test::table]
} -result 77.356

test path-pin-1 {the pin capacitance of an edge is its rise or fall capacitance, in fF, and a pin not in the cell fails} -body {
    set liberty [path_test::write pin.lib [string map {@CAP@ 0.5} [path_test::text [file join $path_test::cases path_pin.lib]]]]
    list [format %.4f [igwave::path::pin_capacitance $liberty MAJIxp5_ASAP7_75t_R A rise]] \
        [format %.4f [igwave::path::pin_capacitance $liberty MAJIxp5_ASAP7_75t_R A fall]] \
        [catch {igwave::path::pin_capacitance $liberty MAJIxp5_ASAP7_75t_R B rise} message] [lrange $message 1 end]
} -result {0.5000 0.7000 1 {has no input pin B of MAJIxp5_ASAP7_75t_R}}

# the report_checks reader

test path-report-1 {a report's rows and arrival are read} -body {
    set report [igwave::path::read_report [file join $path_test::cases path_rise_20.rpt]]
    set rows [igwave::path::path_rows $report $path_test::table case]
    list [dict get $report arrival] [llength [dict get $report rows]] [dict get $rows u3/Y] [dict get $rows u4/A cap]
} -result {232.174 14 {pin u3/Y cell XOR2xp5_ASAP7_75t_SL edge rise cap 5.148 slew 72.671 delay 40.027 time 63.819} {}}

test path-report-2 {a garbled figure, a row that is no row, a missing arrival or table, and a missing file fail} -body {
    set file [file join $path_test::cases path_rise_20.rpt]
    set found {}
    foreach {name from to} {
        number.rpt {   40.027   63.819 ^ u3/Y} {   4O.027   63.819 ^ u3/Y}
        row.rpt {^ u3/Y (XOR2xp5_ASAP7_75t_SL)} {^ u3/Y XOR2xp5_ASAP7_75t_SL}
        arrival.rpt {data arrival time} {data required time}
        table.rpt {Description} {Note}
    } {
        set changed [path_test::changed $file $from $to $name]
        lappend found [catch {igwave::path::read_report $changed} message] [lrange [split $message :] 1 end]
    }
    lappend found [catch {igwave::path::read_report [file join $path_test::scratch nosuch.rpt]} message] \
        [lrange $message 0 1]
} -match glob -result {1 {{ 4O.027 is not a number}} 1 {{ 5.148   72.671   40.027   63.819 ^ u3/Y XOR2xp5_ASAP7_75t_SL}} 1 {{ 232.174   data required time}} 1 {} 1 {report */nosuch.rpt}}

test path-rows-1 {a path with a stage missing fails, naming the pins it lacks} -body {
    set report [igwave::path::read_report [file join $path_test::cases path_rise_20.rpt]]
    set rows [lmap row [dict get $report rows] {
        expr {[string match u4/* [dict get $row pin]] ? [continue] : $row}
    }]
    igwave::path::path_rows [dict replace $report rows $rows] $path_test::table case
} -returnCodes error -match glob -result {case runs through * (missing: u4/A, u4/Y; extra: none)}

# the whole-path bound

test path-compare-1 {10% of the ngspice delay, just inside and just past on both sides} -body {
    lmap arrival {220.0 180.0 220.03 179.97} {dict get [igwave::path::compare $arrival 200e-12] pass}
} -result {1 1 0 0}

test path-compare-2 {the share is the error over 10% of ngspice's delay, with its sign kept in the error} -body {
    set figures [igwave::path::compare 190.0 200e-12]
    list [format %.3f [dict get $figures error]] [format %.3f [dict get $figures share]]
} -result {-10.000 0.500}

test path-compare-3 {a delay that is no number or not positive fails} -body {
    list [catch {igwave::path::compare 190.0 nan} message] $message \
        [catch {igwave::path::compare 19O.0 200e-12} message] $message \
        [catch {igwave::path::compare 190.0 -1e-12} message] $message
} -result {1 {path delay nan is not a number} 1 {path delay 19O.0 is not a number} 1 {ngspice path delay -1.0 ps is not positive}}

test path-readback-1 {the SDF's arrival within the rounding of 13 delays and two reports, and just past} -body {
    list [igwave::path::readback_within 232.17565 232.174 13] [igwave::path::readback_within 232.17235 232.174 13] \
        [igwave::path::readback_within 232.17566 232.174 13] [igwave::path::readback_within 232.17234 232.174 13] \
        [catch {igwave::path::readback_within x 232.174 13}]
} -result {1 1 0 0 1}

# the report_dcalc reader

test path-dcalc-1 {each arc's edges, lookup point, table value and calculated slew are read} -body {
    set blocks [igwave::path::read_dcalc [file join $path_test::cases path_rise_20_u3.dcalc]]
    list [llength $blocks] [lindex $blocks 2]
} -result {4 {from A from_edge rise to Y to_edge rise transition 17.6632 capacitance 4.9310 table 66.9673 slew 72.6706}}

test path-dcalc-2 {a garbled figure, an arc without its slew lookup and a file of no arc fail} -body {
    set file [file join $path_test::cases path_rise_20_u3.dcalc]
    set found {}
    set changed [path_test::changed $file {Table value = 66.9673} {Table value = 66.96.73} number.dcalc]
    lappend found [catch {igwave::path::read_dcalc $changed} message] [lrange [split $message :] 1 end]
    set text [path_test::text $file]
    set cut [string first "Slew = 52.4297" $text]
    set short [path_test::write short.dcalc [string range $text 0 [expr {[string last "Table value" $text $cut] - 1}]]]
    lappend found [catch {igwave::path::read_dcalc $short} message] [lrange [split $message :] 1 end]
    lappend found [catch {igwave::path::read_dcalc [path_test::write none.dcalc "Library: x\n"]} message] \
        [file tail $message]
} -result {1 {{ table 66.96.73 is not a number}} 1 {{ the arc has no slew}} 1 {none.dcalc holds no arc}}

# checks of the written decks

test path-sides-1 {the session's deck holds every side input at its stage's when, and a side set the other way or left without a source is found} -body {
    lassign [path_test::path rise_20] rows dcalc deck
    set clean [igwave::path::check_sides $deck $path_test::table [dict get [path_test::main] vdd]]
    set file [dict get $deck file]
    set flipped [igwave::path::read_deck [path_test::changed $file "u2/B1 0 0.000" "u2/B1 0 0.700" flipped.sp]]
    set missing [igwave::path::read_deck [path_test::changed $file "u4/C 0 0.700" "u4/D 0 0.700" missing.sp]]
    list [llength $clean] [igwave::path::check_sides $flipped $path_test::table 0.7] \
        [igwave::path::check_sides $missing $path_test::table 0.7]
} -result {0 {{flipped.sp: side input u2/B1 is held at 0.700 V, where A1_Y_A2h_B1l_B2l needs 0 V}} {{missing.sp: side input u4/C of A_Y_Bl_Ch has no source}}}

test path-caps-1 {each net's capacitors and receiving pin make the Cap column, and the port's receiver dropped is found} -body {
    lassign [path_test::path rise_20] rows dcalc deck
    set clean [igwave::path::check_caps $deck $rows $path_test::table $path_test::liberty]
    set dropped [igwave::path::read_deck [path_test::changed [dict get $deck file] "C1 out 0 2.142e-14" \
        "C1 out 0 1.421e-15" dropped.sp]]
    list [llength $clean] [igwave::path::check_caps $dropped $rows $path_test::table $path_test::liberty]
} -result {0 {{dropped.sp: net of u6/Y holds 28.4200 fF in the deck and 0.0000 fF of pins, 28.4200 fF, where report_checks has 48.415 fF}}}

test path-sides-2 {a side source 0.9 mV off its value passes and 1.1 mV off is found} -body {
    set table [igwave::path::stage_table {u1 NAND2xp5_ASAP7_75t_R A_Y_Bh}]
    set found {}
    foreach volts {0.6991 0.6989} {
        set deck [igwave::path::read_deck [path_test::write side_$volts.sp \
            ".subckt stage2 u1/A u1/Y\nxu1 u1/VSS u1/VDD u1/A u1/B u1/Y NAND2xp5_ASAP7_75t_R\nv3 u1/B 0 $volts\n.ends"]]
        lappend found [llength [igwave::path::check_sides $deck $table 0.7]]
    }
    set found
} -result {0 1}

test path-caps-3 {a net 0.044 fF over the Cap column's 48.415 fF passes and 0.054 fF over is found, its bound 0.0489 fF} -body {
    lassign [path_test::path rise_20] rows dcalc deck
    set found {}
    foreach {name value} {inside.sp 2.146e-14 past.sp 2.147e-14} {
        set changed [igwave::path::read_deck [path_test::changed [dict get $deck file] "C1 out 0 2.142e-14" \
            "C1 out 0 $value" $name]]
        lappend found [llength [igwave::path::check_caps $changed $rows $path_test::table $path_test::liberty]]
    }
    set found
} -result {0 1}

test path-slews-3 {a stage slew 0.0005 ps off the arc in force passes and 0.002 ps off is found} -body {
    lassign [path_test::path rise_20] rows dcalc deck
    set found {}
    foreach offset {0.0005 0.002} {
        set moved $rows
        dict set moved u1/Y slew [expr {[dict get $rows u1/Y slew] + $offset}]
        lappend found [llength [igwave::path::check_slews $moved $dcalc $path_test::table $path_test::liberty x]]
    }
    set found
} -result {0 1}

test path-caps-2 {a segment's capacitor dropped from the XOR2 net is found} -body {
    lassign [path_test::path rise_20] rows dcalc deck
    set dropped [igwave::path::read_deck [path_test::changed [dict get $deck file] "C5 n3:5 0 4.614e-16" \
        "C5 n3:5 0 0" segment.sp]]
    llength [igwave::path::check_caps $dropped $rows $path_test::table $path_test::liberty]
} -result 1

test path-slews-1 {each stage's slew is the arc in force's, and the XOR2 slew of the arc not in force is found} -body {
    lassign [path_test::path rise_20] rows dcalc deck
    set clean [igwave::path::check_slews $rows $dcalc $path_test::table $path_test::liberty clean]
    set other {}
    foreach block [dict get $dcalc u3] {
        if {[dict get $block to_edge] eq "rise" && [dict get $block from_edge] eq "fall"} {
            set other [dict get $block slew]
        }
    }
    dict set rows u3/Y slew [format %.3f $other]
    list [llength $clean] [igwave::path::check_slews $rows $dcalc $path_test::table $path_test::liberty other]
} -match glob -result {0 {{other: slew at u3/Y is 73.* ps where A_Y_Bl gives 72.* ps (another arc gives 73.* ps)}}}

test path-slews-2 {a report_dcalc whose table values match no written lookup is found} -body {
    lassign [path_test::path rise_20] rows dcalc deck
    set blocks [lmap block [dict get $dcalc u1] {dict replace $block table [expr {[dict get $block table] + 0.01}]}]
    dict set dcalc u1 $blocks
    igwave::path::check_slews $rows $dcalc $path_test::table $path_test::liberty moved
} -result {{moved: 0 arcs of report_dcalc from u1/A to u1/Y match the A_Y_Bh table, not one}}

test path-deck-1 {a deck element that no path stage holds, or a second gate, fails} -body {
    set found {}
    foreach {name text} {
        element.sp ".subckt stage2 a b\nxu1 a b c NAND\nl1 a b 1n\n.ends"
        gate.sp ".subckt stage2 a b\nxu1 a b c NAND\nxu2 a b c NAND\n.ends"
        open.sp ".subckt stage2 a b\nxu1 a b c NAND"
    } {
        lappend found [catch {igwave::path::read_deck [path_test::write $name $text]} message] \
            [lrange [split $message :] 1 end]
    }
    set found
} -result {1 {{ element l1 is not read in a path stage}} 1 {{ stage stage2 instantiates a second gate}} 1 {{ subcircuit stage2 has no .ends}}}

# the deck as run

test path-runnable-1 {the deck runs with its includes whole, its .print as wrdata, and its RC nets lumped on request} -body {
    lassign [path_test::path rise_20] rows dcalc deck
    set wired [split [igwave::path::runnable $deck $path_test::table path.txt] \n]
    set lumped [split [igwave::path::runnable $deck $path_test::table path.txt {u3 u6}] \n]
    set includes [lmap line $wired {expr {[string match .include* $line] ? [file pathtype [lindex $line 1]] : [continue]}}]
    list $includes [llength [lsearch -all $wired .print*]] [lsearch -inline $wired "wrdata path.txt v(in) v(u1/A)*"] \
        [lsearch -all -inline $lumped "R* n3:* 1e-4"] [llength [lsearch -all $lumped "R* out* 1e-4"]] \
        [llength [lsearch -all $wired "R* 1e-4"]]
} -match glob -result {{absolute absolute} 0 {wrdata path.txt v(in) v(u1/A) v(u1/Y) v(u2/A1) * v(u6/Y) v(out)} {{R1 u3/Y n3:1 1e-4} * {R10 n3:9 u4/A 1e-4}} 10 0}

test path-runnable-2 {a deck without its .print line, or a lumped net of an instance the deck lacks, fails} -body {
    lassign [path_test::path rise_20] rows dcalc deck
    set printless [igwave::path::read_deck [path_test::changed [dict get $deck file] ".print tran" "* tran" printless.sp]]
    list [catch {igwave::path::runnable $printless $path_test::table path.txt} message] [file tail $message] \
        [catch {igwave::path::runnable $deck $path_test::table path.txt u9} message] [lrange $message 1 end]
} -result {1 {printless.sp has 0 .print lines, not one} 1 {has no stage of instance u9}}

# measurement of a path run

test path-arrivals-1 {each pin's 50% crossing from the input's, by the report's edges, and a pin that never crosses fails} -body {
    # ramps from 0 to 0.7 V over 10 ps, the input starting at 0 and each
    # later pin 5 ps after the one before; a falling pin starts at 0.7 V
    set pins {in u1/A u1/Y out}
    set rows {}
    foreach pin $pins edge {rise rise fall fall} {
        dict set rows $pin [dict create edge $edge]
    }
    set lines {}
    for {set step 0} {$step <= 40} {incr step} {
        set time [expr {$step * 1e-12}]
        set line {}
        foreach pin $pins start {0 5 10 15} edge {rise rise fall fall} {
            set share [expr {min(1.0, max(0.0, ($step - $start) / 10.0))}]
            lappend line $time [expr {0.7 * ($edge eq "rise" ? $share : 1 - $share)}]
        }
        lappend lines [join $line]
    }
    set file [path_test::write arrivals.txt [join $lines \n]]
    set thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
        output_threshold_pct_fall 50}
    set table [igwave::path::stage_table {u1 INVx1_ASAP7_75t_R A_Y}]
    set arrivals [igwave::path::spice_arrivals $file $rows $table 0.7 $thresholds]
    set found [lmap pin $pins {format %.3f [expr {[dict get $arrivals $pin] * 1e12}]}]
    dict set rows out edge rise
    lappend found [catch {igwave::path::spice_arrivals $file $rows $table 0.7 $thresholds} message] \
        [lrange [split $message :] 1 end]
} -result {0.000 5.000 10.000 15.000 1 {{ out} { waveform has no rise crossing of 0.35}}}

# OpenSTA sessions

test path-session-1 {warning and error lines of a log are found, and a missing log fails} -body {
    set log [path_test::write session.log "Startpoint: in\nWarning: chain.spef line 4, unknown field.\nerror 12 at x\nno warning here"]
    list [igwave::path::session_problems $log] \
        [catch {igwave::path::session_problems [file join $path_test::scratch nosuch.log]} message] [lrange $message 0 1]
} -result {{{Warning: chain.spef line 4, unknown field.} {error 12 at x}} 1 {OpenSTA log}}

test path-session-2 {a session whose library is missing fails with OpenSTA's line} -body {
    set folder [file join $path_test::scratch bad_session]
    file mkdir $folder
    igwave::path::sta_session $folder bad [dict create library [file join $folder nosuch.lib] spef {} sdf {} \
        stages {} calculator {} enabled 1 slews 20 folder $folder decks {} cells {} models {}]
} -returnCodes error -match glob -result {OpenSTA session bad failed: Error: cannot read file */nosuch.lib.}

test path-listed-1 {a chain arc that signoff/pending leaves out of the library stops the check before any run} -body {
    set pending [path_test::write listed_pending "arc:XOR2xp5_ASAP7_75t_SL/A_Y_Bl/tt misses by 3 ps"]
    igwave::path::check -liberty $path_test::liberty -pending $pending -build [file join $path_test::scratch listed]
} -returnCodes error -match glob -result {the chain's arc XOR2xp5_ASAP7_75t_SL A_Y_Bl is left out of the library by *listed_pending}

# the flattened cell for write_path_spice

test path-flat-1 {parasitic calls are inlined with their inner nodes and elements named after the call} -body {
    set text [igwave::netlist::flat_subcircuit [file join $path_test::cases netlist_rc_inverter.sp] RCINV]
    lrange [split $text \n] 0 6
} -result {{.subckt RCINV VSS VDD A Y} {NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2} {NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2} {c1_x_PM_RCINV_A x_PM_RCINV_A_1 VSS 0.01f} {r1_x_PM_RCINV_A A x_PM_RCINV_A_1 10.5} {r2_x_PM_RCINV_A x_PM_RCINV_A_1 N_M0_g 4.2} {r3_x_PM_RCINV_A x_PM_RCINV_A_1 N_M1_g 4.2}}

test path-flat-2 {the flat cell holds no call, and every element of the hierarchy once} -body {
    set lines [split [igwave::netlist::flat_subcircuit [file join $path_test::cases netlist_rc_inverter.sp] RCINV] \n]
    list [llength [lsearch -all -regexp $lines {^[xX]}]] [llength $lines] [lindex $lines end]
} -result {0 15 .ends}

test path-flat-3 {a call of itself, a call with too few nodes and a cell not in the file fail} -body {
    list [catch {igwave::netlist::flat_subcircuit [file join $path_test::cases netlist_self_call.sp] LOOP} message] \
        [lindex [split $message :] end] \
        [catch {igwave::netlist::flat_subcircuit [file join $path_test::cases netlist_port_count.sp] BAD} message] \
        [lindex [split $message :] end] \
        [catch {igwave::netlist::flat_subcircuit [file join $path_test::cases netlist_rc_inverter.sp] NOCELL} message] \
        [lrange $message 3 end]
} -result {1 {subcircuit PM_LOOP%Y instantiates itself at x_PM_LOOP_Y_x1} 1 { 3 nodes for 4 ports of PM_BAD%Y} 1 {no subcircuit NOCELL}}

namespace delete path_test
cleanupTests
