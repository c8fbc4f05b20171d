package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require igwave

set cases [file join $igwave::root tests cases]
set scratch [file join $igwave::root build test [pid] header]
file delete -force $scratch
file mkdir $scratch
set nldm [file join $env(FLOW_HOME) platforms asap7 lib NLDM]
set simple [file join $nldm asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz]
set ao [file join $nldm asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz]
set good [file join $cases header_good.lib]

proc thresholds {header} {
    lmap name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature
    } {dict get $header $name}
}

test header-read-1 {the SIMPLE_RVT TT header} -body {
    set header [igwave::header::read $simple]
    list [dict get $header library] [thresholds $header] [dict get $header voltage_map] \
        [dict get $header capacitive_load_unit] [dict get $header time_unit] \
        [dict get $header default_operating_conditions] [dict get $header operating_conditions]
} -result {asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120 {50 50 50 50 10 10 90 90 1 0.7 25} {VDD 0.7 VSS 0 GND 0} {1 ff} 1ps PVT_0P7V_25C {PVT_0P7V_25C {process 1 temperature 25 voltage 0.7}}}

test header-read-2 {the AO_LVT TT header} -body {
    thresholds [igwave::header::read $ao]
} -result {50 50 50 50 10 10 90 90 1 0.7 25}

test header-read-3 {exactly the attributes the written library repeats} -body {
    lsort [dict keys [igwave::header::read $good]]
} -result [lsort {
    library delay_model time_unit voltage_unit current_unit leakage_power_unit
    pulling_resistance_unit capacitive_load_unit
    input_threshold_pct_rise input_threshold_pct_fall
    output_threshold_pct_rise output_threshold_pct_fall
    slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    slew_derate_from_library nom_process nom_temperature nom_voltage
    voltage_map operating_conditions default_operating_conditions
}]

test header-read-4 {a gzip copy reads the same} -body {
    set copy [file join $scratch header_good.lib.gz]
    set channel [open $good rb]
    set data [zlib gzip [read $channel]]
    close $channel
    set channel [open $copy wb]
    puts -nonewline $channel $data
    close $channel
    expr {[dict remove [igwave::header::read $copy] library] eq
        [dict remove [igwave::header::read $good] library]}
} -result 1

test header-read-5 {a missing file fails} -body {
    igwave::header::read [file join $scratch none.lib]
} -returnCodes error -result "Liberty file [file join $scratch none.lib] not found"

test header-read-6 {an unclosed group fails naming the file} -body {
    igwave::header::read [file join $cases header_garbled.lib]
} -returnCodes error -match glob -result "Liberty file */header_garbled.lib is garbled: *"

test header-read-7 {a stray brace fails naming the file} -body {
    igwave::header::read [file join $cases header_extra_brace.lib]
} -returnCodes error -match glob -result "Liberty file */header_extra_brace.lib is garbled: unbalanced braces"

test header-read-8 {a truncated file fails naming the file} -body {
    igwave::header::read [file join $cases header_truncated.lib]
} -returnCodes error -match glob -result "Liberty file */header_truncated.lib is not readable: no cell group*"

test header-read-9 {a missing attribute fails naming the file} -body {
    igwave::header::read [file join $cases header_missing.lib]
} -returnCodes error -match glob -result "Liberty file */header_missing.lib has no nom_voltage"

test header-read-10 {an unparsable value fails naming the file} -body {
    igwave::header::read [file join $cases header_bad_value.lib]
} -returnCodes error -match glob -result "Liberty file */header_bad_value.lib has nom_voltage \"0.7V\", not a number"

test header-read-11 {an undefined default condition fails naming the file} -body {
    igwave::header::read [file join $cases header_bad_default.lib]
} -returnCodes error -match glob -result "Liberty file */header_bad_default.lib has default_operating_conditions case_0p8v_25c, *"

test header-read-12 {a gzip file cut short fails naming the file} -body {
    set channel [open $simple rb]
    set data [read $channel 2000]
    close $channel
    set cut [file join $scratch cut.lib.gz]
    set channel [open $cut wb]
    puts -nonewline $channel $data
    close $channel
    igwave::header::read $cut
} -returnCodes error -match glob -result "Liberty file */cut.lib.gz is not readable: *"

test header-grid-1 {NAND2xp5 grid from its own tables} -body {
    igwave::header::cell_grid $simple NAND2xp5_ASAP7_75t_R
} -result {slews {5 10 20 40 80 160 320} loads {0.36 0.72 1.44 2.88 5.76 11.52 23.04}}

test header-grid-2 {AOI22xp5 grid from its own tables} -body {
    igwave::header::cell_grid $ao AOI22xp5_ASAP7_75t_L
} -result {slews {5 10 20 40 80 160 320} loads {0.36 0.72 1.44 2.88 5.76 11.52 23.04}}

test header-grid-3 {indexes in the table win over the template} -body {
    igwave::header::cell_grid $good caseA
} -result {slews {5 40} loads {0.5 1 3}}

test header-grid-4 {indexes come from the template when a table has none} -body {
    igwave::header::cell_grid $good caseB
} -result {slews {10 20} loads {1 2 4}}

test header-grid-5 {tables on two grids fail} -body {
    igwave::header::cell_grid $good caseC
} -returnCodes error -match glob -result "Liberty file $good cell caseC: cell_fall of B to Y has grid *"

test header-grid-6 {a missing cell fails} -body {
    igwave::header::cell_grid $good caseZ
} -returnCodes error -result "cell caseZ not found in Liberty file $good"

test header-grid-7 {a row of the wrong length fails} -body {
    igwave::header::cell_grid $good caseD
} -returnCodes error -match glob -result "Liberty file $good cell caseD pin Y: cell_rise row has 2 values for 3 loads"

test header-tables-1 {NAND2xp5 reference tables} -body {
    set tables [igwave::header::cell_tables $simple NAND2xp5_ASAP7_75t_R]
    set arc [lindex $tables 1]
    list [llength $tables] [dict get $arc related_pin] [dict get $arc output] \
        [dict get $arc when] [dict get $arc timing_sense] \
        [llength [dict get $arc cell_fall values]] [llength [lindex [dict get $arc cell_fall values] 0]]
} -result {2 B Y {} negative_unate 7 7}

test header-tables-2 {AOI22xp5 has conditional arcs} -body {
    set tables [igwave::header::cell_tables $ao AOI22xp5_ASAP7_75t_L]
    list [llength $tables] [dict get [lindex $tables 0] when]
} -result {16 {(A2 * B1 * !B2)}}

test header-tables-3 {a group with two of the four tables} -body {
    set arc [lindex [igwave::header::cell_tables $good caseB] 1]
    list [dict get $arc timing_type] [dict exists $arc cell_rise] [dict exists $arc cell_fall]
} -result {combinational_rise 1 0}

set pins [file join $cases header_pins.lib]

proc femtofarads {capacitances} {
    dict map {pin farads} $capacitances {format %.6g [expr {$farads * 1e15}]}
}

test header-pins-1 {input pins in units of 10 fF, a group of two pins, no power or output pin} -body {
    femtofarads [igwave::header::pin_capacitances $pins caseP]
} -result {A 0.5 B 0.6 C 0.7 D 0.7}

test header-pins-2 {a library in pF} -body {
    femtofarads [igwave::header::pin_capacitances [file join $cases header_pins_pf.lib] caseP]
} -result {A 0.5}

test header-pins-3 {a missing cell fails} -body {
    igwave::header::pin_capacitances $pins caseZ
} -returnCodes error -result "cell caseZ not found in Liberty file $pins"

test header-pins-4 {an input pin without a capacitance fails} -body {
    igwave::header::pin_capacitances $pins caseNoCap
} -returnCodes error -result "Liberty file $pins cell caseNoCap pin B has no capacitance"

test header-pins-5 {a library without a capacitive_load_unit fails} -body {
    set file [file join $cases header_pins_no_unit.lib]
    igwave::header::pin_capacitances $file caseP
} -returnCodes error -result "Liberty file [file join $cases header_pins_no_unit.lib] needs one capacitive_load_unit, has 0"

test header-pins-6 {a pin without a direction fails} -body {
    igwave::header::pin_capacitances $pins caseNoDirection
} -returnCodes error -result "Liberty file $pins cell caseNoDirection pin A has no direction"

test header-pins-7 {NAND2xp5 of the kit} -body {
    femtofarads [igwave::header::pin_capacitances $simple NAND2xp5_ASAP7_75t_R]
} -result {A 0.495514 B 0.523909}

file delete -force $scratch
cleanupTests
