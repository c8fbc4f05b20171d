package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval faults_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] faults]
    file delete -force $scratch
    file mkdir $scratch

    # one record of a study at a point, every prediction equal to ngspice
    proc record {arc edge slew load delay slew_figure} {
        dict create cell BUFx8_ASAP7_75t_SL arc $arc edge $edge slew $slew load $load \
            spice_delay $delay spice_slew $slew_figure csm_delay $delay csm_slew $slew_figure \
            table_delay $delay table_slew $slew_figure
    }

    proc clean {} {
        list [record A_Y rise 10 7.2 40.0 30.0] [record A_Y fall 10 7.2 50.0 20.0]
    }

    proc write {name text} {
        variable scratch
        set file [file join $scratch $name]
        set channel [open $file w]
        puts $channel $text
        close $channel
        return $file
    }
}

test faults-shifts-1 {the largest shift of an arc is kept when it comes second} -body {
    set faulty [faults_test::clean]
    lset faulty 0 [dict replace [lindex $faulty 0] csm_delay 41.0]
    lset faulty 1 [dict replace [lindex $faulty 1] csm_delay 53.0]
    set shift [dict get [igwave::faults::shifts [faults_test::clean] $faulty BUFx8_ASAP7_75t_SL] A_Y csm]
    list [dict get $shift edge] [format %.3f [dict get $shift shift]] [format %.3f [dict get $shift share]]
} -result {fall 3.000 1.200}

test faults-shifts-2 {the largest shift of an arc is kept when it comes first} -body {
    set faulty [faults_test::clean]
    lset faulty 0 [dict replace [lindex $faulty 0] csm_delay 37.0]
    lset faulty 1 [dict replace [lindex $faulty 1] csm_delay 51.0]
    set shift [dict get [igwave::faults::shifts [faults_test::clean] $faulty BUFx8_ASAP7_75t_SL] A_Y csm]
    list [dict get $shift edge] [format %.3f [dict get $shift shift]] [format %.3f [dict get $shift share]]
} -result {rise -3.000 1.500}

test faults-shifts-3 {a shift just under the bound reads under 1, the table unmoved reads 0} -body {
    set faulty [faults_test::clean]
    lset faulty 1 [dict replace [lindex $faulty 1] table_slew 21.999]
    set arcs [igwave::faults::shifts [faults_test::clean] $faulty BUFx8_ASAP7_75t_SL]
    list [format %.4f [dict get $arcs A_Y table share]] [dict get $arcs A_Y table figure] \
        [format %.4f [dict get $arcs A_Y csm share]]
} -result {0.9995 slew 0.0000}

test faults-shifts-4 {a faulty point the clean study has not fails} -body {
    set faulty [faults_test::clean]
    lset faulty 1 [dict replace [lindex $faulty 1] load 9.0]
    igwave::faults::shifts [faults_test::clean] $faulty BUFx8_ASAP7_75t_SL
} -returnCodes error -result {BUFx8_ASAP7_75t_SL A_Y fall 10 9.0: the faulty study has a point the clean study has not}

test faults-shifts-5 {a faulty study missing a clean point fails} -body {
    igwave::faults::shifts [faults_test::clean] [lrange [faults_test::clean] 0 0] BUFx8_ASAP7_75t_SL
} -returnCodes error -result {BUFx8_ASAP7_75t_SL: the faulty study has 1 of the clean study's 2 points}

test faults-shifts-6 {a cell with no points fails} -body {
    igwave::faults::shifts [faults_test::clean] [faults_test::clean] XOR2xp5_ASAP7_75t_SL
} -returnCodes error -result {XOR2xp5_ASAP7_75t_SL: the faulty study has 0 of the clean study's 0 points}

test faults-study-1 {a missing study file fails} -body {
    igwave::faults::read_study [file join $faults_test::scratch nosuch.dict]
} -returnCodes error -match glob -result {study figures *nosuch.dict are missing}

test faults-study-2 {a garbled study file fails} -body {
    igwave::faults::read_study [faults_test::write garbled.dict "records \{"]
} -returnCodes error -match glob -result {*garbled.dict is not a study file}

test faults-report-1 {a fault whose characterization stops is reported with its failed arcs and no shift} -body {
    set rows [list [dict create name xor2_transposed_axes cell XOR2xp5_ASAP7_75t_SL \
        stopped {{XOR2xp5_ASAP7_75t_SL A_Y_Bl failed: no settle} {igwave-cellmodel: 1 failed arcs are not listed}}]]
    set text [igwave::faults::report $rows tt "a test"]
    list [regexp -line {^xor2_transposed_axes: the characterization of XOR2xp5_ASAP7_75t_SL stops} $text] \
        [regexp -line {^  XOR2xp5_ASAP7_75t_SL A_Y_Bl failed: no settle$} $text]
} -result {1 1}

test faults-report-2 {a built fault gives one line per arc and prediction with its largest shift} -body {
    set faulty [faults_test::clean]
    lset faulty 1 [dict replace [lindex $faulty 1] csm_delay 53.0]
    set arcs [igwave::faults::shifts [faults_test::clean] $faulty BUFx8_ASAP7_75t_SL]
    set rows [list [dict create name bufx8_zero_miller cell BUFx8_ASAP7_75t_SL arcs $arcs \
        verdicts {{BUFx8_ASAP7_75t_SL A_Y} {verdict miss}} study fails]]
    set text [igwave::faults::report $rows tt "a test"]
    list [regexp -line {^bufx8_zero_miller +BUFx8_ASAP7_75t_SL +A_Y +csm +miss +\+3\.000 ps \(1\.200\) in delay of output fall at 10 ps and 7\.2 fF$} $text] \
        [regexp -line {^bufx8_zero_miller: the unseen-point check fails on the faulty copy\.$} $text]
} -result {1 1}

namespace delete faults_test
cleanupTests
