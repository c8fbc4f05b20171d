package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval extract_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test [pid] extract]
    file delete -force $scratch
    file mkdir $scratch
    variable kit [igwave::kit::open]
    variable vdd [dict get $kit vdd]

    variable cell NAND2xp5_ASAP7_75t_R
    variable netlist [igwave::kit::cell_netlist $kit $cell [file join $scratch $cell.sp]]
    variable context [dict create kit $kit cell $cell netlist $netlist \
        ports [igwave::kit::cell_ports $kit $cell] inputs {A B} outputs Y]
    variable arc {id A_Y_Bh related A output Y side {B 1} sense negative_unate stage {kind single nodes {A Y}}}
    variable nodes {pin A out Y}

    proc case_deck {name output} {
        variable cases
        variable kit
        variable netlist
        set fields [dict create output $output]
        set channel [open [file join $cases $name] r]
        set text [read $channel]
        close $channel
        if {[string match "*{{models}}*" $text]} {
            dict set fields models [dict get $kit models]
            dict set fields netlist $netlist
            dict set fields temp [dict get $kit temp]
        }
        igwave::spice::render [file join $cases $name] $fields
    }

    # every ngspice run of the file in one pool
    variable runs [list \
        [dict create name capacitor deck [case_deck extract_capacitor.sp capacitor.dat] \
            outputs {capacitor.dat 6} rows 1000 dest [file join $scratch capacitor]] \
        [igwave::extract::dc_run $context $arc $nodes out {pin out} [file join $scratch nand2]] \
        [igwave::extract::cap_run $context $arc $nodes [file join $scratch nand2]] \
        [dict create name varying deck [case_deck extract_varying_capacitor.sp varying.dat] \
            outputs {varying.dat 6} rows 1000 dest [file join $scratch varying]] \
        [dict create name nand2_op deck [case_deck extract_nand2_op.sp op.dat] \
            outputs {op.dat 2} dest [file join $scratch op]] \
        [dict create name nand2_ac deck [case_deck extract_nand2_ac.sp ac.dat] \
            outputs {ac.dat 27} dest [file join $scratch ac]]]
    variable results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
        -spiceinit [dict get $kit spiceinit] -label extract]

    proc result {name} {
        variable results
        set result [dict get $results $name]
        if {![dict get $result ok]} {
            error "run $name failed: [dict get $result reason]"
        }
        return $result
    }

    # time, v(a), i(vramp) and i(vhold) of the capacitor run, or of another
    # run of the same columns
    proc capacitor_columns {{name capacitor}} {
        variable scratch
        result $name
        set columns {{} {} {} {}}
        foreach row [igwave::spice::read_vectors [file join $scratch $name $name.dat] 6] {
            foreach index {0 1 3 5} position {0 1 2 3} {
                lset columns $position end+1 [lindex $row $index]
            }
        }
        return $columns
    }

    proc femto {value} {
        format %.4f [expr {$value * 1e15}]
    }

    # readings in fF as cap_readings returns them, each value spread over
    # the three biases around its mean
    proc readings {pin out forward backward {coupling_order forward}} {
        set spread {value {
            list [expr {0.9e-15 * $value}] [expr {1e-15 * $value}] [expr {1.1e-15 * $value}]
        }}
        set coupling [dict create {pin out} [apply $spread $forward] {out pin} [apply $spread $backward]]
        if {$coupling_order ne "forward"} {
            set coupling [dict create {out pin} [dict get $coupling {out pin}] {pin out} [dict get $coupling {pin out}]]
        }
        dict create total [dict create pin [apply $spread $pin] out [apply $spread $out]] coupling $coupling
    }

    # totals and couplings in fF
    proc summary {caps} {
        set lines {}
        foreach key {total coupling} {
            set line {}
            dict for {name value} [dict get $caps $key] {
                lappend line $name [format %.6g [expr {$value * 1e15}]]
            }
            lappend lines $line
        }
        return $lines
    }

    # DC table rows in the wrdata layout of the sweep (vout vpin vout vout vout
    # current, output voltage inner), with a current of (pin - 2 out) uA
    proc dc_rows {{inner out}} {
        set grid [igwave::extract::dc_grid]
        set rows {}
        foreach outer $grid {
            foreach inside $grid {
                if {$inner eq "out"} {
                    set pin $outer
                    set out $inside
                } else {
                    set pin $inside
                    set out $outer
                }
                lappend rows [list $out $pin $out $out $out [expr {($pin - 2 * $out) * 1e-6}]]
            }
        }
        return $rows
    }

    proc write_rows {name rows} {
        variable scratch
        set path [file join $scratch tables $name]
        file mkdir [file dirname $path]
        set channel [open $path w]
        foreach row $rows {
            puts $channel " [join [lmap value $row {format %.8e $value}] { }] "
        }
        close $channel
        return $path
    }
}

# difference on a plain 1 fF capacitor

test extract-difference-1 {the ramped source reads a 1 fF capacitor as +1 fF} -body {
    lassign [extract_test::capacitor_columns] times ramp ramped held
    extract_test::femto [igwave::extract::difference $times $ramp $ramped $extract_test::vdd ramped]
} -result 1.0000

test extract-difference-2 {the held source reads the same capacitor as +1 fF} -body {
    lassign [extract_test::capacitor_columns] times ramp ramped held
    extract_test::femto [igwave::extract::difference $times $ramp $held $extract_test::vdd held]
} -result 1.0000

test extract-difference-3 {each source read with the other end's formula gives -1 fF} -body {
    lassign [extract_test::capacitor_columns] times ramp ramped held
    list [extract_test::femto [igwave::extract::difference $times $ramp $ramped $extract_test::vdd held]] \
        [extract_test::femto [igwave::extract::difference $times $ramp $held $extract_test::vdd ramped]]
} -result {-1.0000 -1.0000}

test extract-difference-4 {a ramp that misses its expected levels fails} -body {
    lassign [extract_test::capacitor_columns] times ramp ramped held
    igwave::extract::difference $times [lmap value $ramp {expr {0.5 * $value}}] $ramped $extract_test::vdd ramped
} -returnCodes error -match glob -result {ramp does not reach 0.070 V at the expected times}

test extract-levels-1 {a capacitor of 1 fF times (1 + V / 0.7) reads 1.1, 1.5 and 1.9 fF at the first, middle and last sample levels, 0.07, 0.35 and 0.63 V} -body {
    lassign [extract_test::capacitor_columns varying] times ramp ramped held
    set readings [igwave::extract::level_readings $times $ramp $ramped $extract_test::vdd ramped]
    list [llength $readings] {*}[lmap k {0 16 32} {extract_test::femto [lindex $readings $k]}] \
        {*}[lmap k {0 16 32} {format %.3f [lindex [igwave::extract::sample_levels $extract_test::vdd] $k]}]
} -result {33 1.1000 1.5000 1.9000 0.070 0.350 0.630}

test extract-levels-2 {the ramp reading of a node total is the mean of its level readings, 1.5 fF on the varying capacitor} -body {
    lassign [extract_test::capacitor_columns varying] times ramp ramped held
    extract_test::femto [igwave::extract::difference $times $ramp $ramped $extract_test::vdd ramped]
} -result 1.5000

test extract-levels-3 {the NAND2 ramps keep a row of 33 level readings of each node at each of the three biases, whose means are the totals} -body {
    extract_test::result [dict get [lindex $extract_test::runs 2] name]
    set readings [igwave::extract::cap_readings [file join $extract_test::scratch nand2 cap.txt] $extract_test::nodes $extract_test::vdd]
    set lines {}
    foreach role {pin out} {
        set rows [dict get $readings profile $role]
        lappend lines $role [llength $rows] [lsort -unique [lmap row $rows {llength $row}]] \
            [expr {abs([igwave::extract::mean [lindex $rows 1]] - [lindex [dict get $readings total $role] 1]) < 1e-24}]
    }
    set lines
} -result {pin 3 33 1 out 3 33 1}

# total_table: the output's total over its gate and its own voltage

namespace eval extract_test {
    # rows of 33 level readings at three biases, f = (1 + bias + k / 100) fF
    # at level k, so that every corner of the table differs
    proc profile_readings {{change {}}} {
        set rows {}
        foreach bias {0 1 2} {
            set row {}
            for {set k 0} {$k < 33} {incr k} {
                lappend row [expr {(1 + $bias + $k / 100.0) * 1e-15}]
            }
            lappend rows $row
        }
        if {[llength $change]} {
            lset rows {*}$change
        }
        dict create total {} coupling {} profile [dict create out $rows]
    }
}

test extract-table-1 {the table runs over the gate at 10, 50 and 90% of VDD and the output's 33 sample levels, with the readings in bias order} -body {
    set table [igwave::extract::total_table [extract_test::profile_readings] out pin $extract_test::vdd]
    lassign [dict get $table grids] gate levels
    list [dict get $table axes] [lmap volts $gate {format %.3f $volts}] [llength $levels] \
        [format %.3f [lindex $levels 0]] [format %.3f [lindex $levels end]] \
        [lmap row [dict get $table values] {extract_test::femto [lindex $row end]}]
} -result {{pin out} {0.070 0.350 0.630} 33 0.070 0.630 {1.3200 2.3200 3.3200}}

test extract-table-2 {a reading of zero fails and one just above it is kept} -body {
    list [catch {igwave::extract::total_table [extract_test::profile_readings {1 5 0.0}] out pin $extract_test::vdd} message] \
        $message [extract_test::femto [lindex [dict get [igwave::extract::total_table \
            [extract_test::profile_readings {1 5 1e-21}] out pin $extract_test::vdd] values] 1 5]]
} -result {1 {node out reads a total capacitance of 0 fF at 0.158 V with the gate at 0.350 V} 0.0000}

test extract-table-3 {a negative reading fails} -body {
    igwave::extract::total_table [extract_test::profile_readings {2 32 -2e-16}] out n $extract_test::vdd
} -returnCodes error -result {node out reads a total capacitance of -0.2 fF at 0.630 V with the gate at 0.630 V}

test extract-table-4 {a reading that is not a number fails} -body {
    igwave::extract::total_table [extract_test::profile_readings {0 0 nan}] out pin $extract_test::vdd
} -returnCodes error -result {node out reads nan as a total capacitance at 0.070 V with the gate at 0.070 V, not a number}

test extract-table-5 {a row short of a level fails} -body {
    set readings [extract_test::profile_readings]
    dict set readings profile out [lreplace [dict get $readings profile out] 1 1 [lrange [lindex [dict get $readings profile out] 1] 0 31]]
    igwave::extract::total_table $readings out pin $extract_test::vdd
} -returnCodes error -result {node out has 32 readings at bias 1, one for each of the 33 levels is needed}

test extract-table-6 {readings of two biases, or none of the node, fail} -body {
    set readings [extract_test::profile_readings]
    dict set readings profile out [lrange [dict get $readings profile out] 0 1]
    list [catch {igwave::extract::total_table $readings out pin $extract_test::vdd} message] $message \
        [catch {igwave::extract::total_table $readings x pin $extract_test::vdd} message] $message
} -result {1 {node out has 2 rows of levels, one for each of the 3 biases is needed} 1 {the ramp readings hold no levels of node x}}

# capacitances: floor, sign and direction of each coupling reading

test extract-caps-1 {a pair read just under 1% of the smaller total (8 fF) both ways is written as zero} -body {
    extract_test::summary [igwave::extract::capacitances [extract_test::readings 8 10 0.079 0.05]]
} -result {{pin 8 out 10} {{pin out} 0 {out pin} 0}}

test extract-caps-2 {a reading just over 1% of the smaller total keeps its pair, the small reverse reading too} -body {
    extract_test::summary [igwave::extract::capacitances [extract_test::readings 8 10 0.081 0.05]]
} -result {{pin 8 out 10} {{pin out} 0.081 {out pin} 0.05}}

test extract-caps-3 {with small totals the 0.05 fF floor holds: 0.049 fF is zero, 0.051 fF is kept} -body {
    list [extract_test::summary [igwave::extract::capacitances [extract_test::readings 2 3 0.049 0.01]]] \
        [extract_test::summary [igwave::extract::capacitances [extract_test::readings 2 3 0.051 0.01]]]
} -result {{{pin 2 out 3} {{pin out} 0 {out pin} 0}} {{pin 2 out 3} {{pin out} 0.051 {out pin} 0.01}}}

test extract-caps-4 {a negative reading just under the floor, with a small reverse reading, is written as zero} -body {
    extract_test::summary [igwave::extract::capacitances [extract_test::readings 8 10 -0.079 0.05]]
} -result {{pin 8 out 10} {{pin out} 0 {out pin} 0}}

test extract-caps-5 {a negative coupling just over the floor fails} -body {
    igwave::extract::capacitances [extract_test::readings 8 10 -0.081 0.05]
} -returnCodes error -match glob -result {coupling pin to out reads -0.081* fF, below zero and above the floor}

test extract-caps-12 {a negative coupling into the pin over the floor is written as zero, into the output it fails} -body {
    list [extract_test::summary [igwave::extract::capacitances [extract_test::readings 8 10 0.2 -0.081]]] \
        [catch {igwave::extract::capacitances [extract_test::readings 8 10 -0.081 0.2]} message] $message
} -match glob -result {{{pin 8 out 10} {{pin out} 0.2 {out pin} 0}} 1 {coupling pin to out reads -0.081* fF, below zero and above the floor}}

# a stack node and the output joined by a transistor's channel: FAx1
# CI_SN_Al_Bl reads -0.0502 fF from x into SN and -0.0591 fF from SN into x

namespace eval extract_test {
    proc channel_readings {forward backward} {
        set readings [readings 0.31 0.43 $forward $backward]
        dict create total [dict create x [dict get $readings total pin] out [dict get $readings total out]] \
            coupling [dict create {x out} [dict get $readings coupling {pin out}] \
                {out x} [dict get $readings coupling {out pin}]]
    }
}

test extract-caps-13 {between two nodes other than the pin a pair negative both ways over the floor is kept, the channel's transcapacitance} -body {
    dict map {pair value} [dict get [igwave::extract::capacitances [extract_test::channel_readings -0.0502 -0.0591]] coupling] {
        format %.4f [expr {$value * 1e15}]
    }
} -result {{x out} -0.0502 {out x} -0.0591}

test extract-caps-14 {a negative reading over the floor whose reverse reading is positive fails, in either direction} -body {
    list [catch {igwave::extract::capacitances [extract_test::channel_readings -0.0502 0.0591]} message] $message \
        [catch {igwave::extract::capacitances [extract_test::channel_readings 0.0591 -0.0502]} message] $message
} -match glob -result {1 {coupling x to out reads -0.0502* fF, below zero and above the floor} 1 {coupling out to x reads -0.0502* fF, below zero and above the floor}}

test extract-caps-15 {of a pair negative both ways the reading under the floor is written as zero and the one over it kept} -body {
    dict map {pair value} [dict get [igwave::extract::capacitances [extract_test::channel_readings -0.0502 -0.0498]] coupling] {
        format %.4f [expr {$value * 1e15}]
    }
} -result {{x out} -0.0502 {out x} 0.0000}

test extract-caps-6 {a coupling of -0.004 to -0.021 fF over the biases is written as zero} -body {
    set readings [dict create total [dict create pin {6e-16 6.2e-16 6.4e-16} out {9e-15 9.2e-15 9.4e-15}] \
        coupling [dict create {pin out} {-4e-18 -1.2e-17 -2.1e-17} {out pin} {-5e-18 -1e-17 -1.5e-17}]]
    dict get [igwave::extract::capacitances $readings] coupling
} -result {{pin out} 0.0 {out pin} 0.0}

test extract-caps-11 {a negative reading under the floor is written as zero even where its reverse reading is kept} -body {
    extract_test::summary [igwave::extract::capacitances [extract_test::readings 8 10 0.2 -0.05]]
} -result {{pin 8 out 10} {{pin out} 0.2 {out pin} 0}}

test extract-caps-7 {a coupling larger than the total of the node it is read at is kept, as BUFx8 n to Y reads} -body {
    extract_test::summary [igwave::extract::capacitances [extract_test::readings 10 1 1.2 0.5]]
} -result {{pin 10 out 1} {{pin out} 1.2 {out pin} 0.5}}

test extract-caps-8 {a negative node total fails} -body {
    igwave::extract::capacitances [extract_test::readings -0.1 10 0.01 0.01]
} -returnCodes error -match glob -result {node pin reads a total capacitance of -0.1* fF}

test extract-caps-9 {each coupling keeps the direction it was read in, in either order of the readings} -body {
    list [extract_test::summary [igwave::extract::capacitances [extract_test::readings 0.4 0.36 0.2 0.08 forward]]] \
        [extract_test::summary [igwave::extract::capacitances [extract_test::readings 0.4 0.36 0.2 0.08 backward]]]
} -result {{{pin 0.4 out 0.36} {{pin out} 0.2 {out pin} 0.08}} {{pin 0.4 out 0.36} {{out pin} 0.08 {pin out} 0.2}}}

test extract-caps-10 {a coupling to a node with no total fails} -body {
    set readings [dict create total [dict create pin {4e-16 4e-16 4e-16}] \
        coupling [dict create {pin out} {1e-16 1e-16 1e-16}]]
    igwave::extract::capacitances $readings
} -returnCodes error -result {coupling pin to out names node out, which has no total}

# dc_table

test extract-table-1 {a table file in sweep order reads back by pin row and output column} -body {
    set table [igwave::extract::dc_table [extract_test::write_rows good.txt [extract_test::dc_rows]] {pin out}]
    set grid [lindex [dict get $table grids] 0]
    set i [lsearch -exact $grid 0.3]
    set j [lsearch -exact $grid 0.45]
    list [dict get $table axes] [llength $grid] [lindex $grid 0] [lindex $grid end] $i $j \
        [format %.4f [expr {[lindex [dict get $table values] $i $j] * 1e6}]]
} -result {{pin out} 101 -0.15 0.85 45 60 -0.6000}

test extract-table-2 {a file one row short fails} -body {
    igwave::extract::dc_table [extract_test::write_rows short.txt [lrange [extract_test::dc_rows] 0 end-1]] {pin out}
} -returnCodes error -match glob -result {*short.txt: 10200 rows, expected 10201}

test extract-table-3 {a file cut inside its last line fails} -body {
    set rows [extract_test::dc_rows]
    lset rows end [lrange [lindex $rows end] 0 2]
    igwave::extract::dc_table [extract_test::write_rows cut.txt $rows] {pin out}
} -returnCodes error -match glob -result {*cut.txt line 10201: 3 columns, expected 6}

test extract-table-4 {a garbled current fails} -body {
    set path [extract_test::write_rows garbled.txt [extract_test::dc_rows]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {e-07 \n} $text "e-07x \n"]
    close $channel
    igwave::extract::dc_table $path {pin out}
} -returnCodes error -match glob -result {*garbled.txt line *: not a finite number: *e-07x}

test extract-table-5 {a row at an output voltage between grid points fails} -body {
    set rows [extract_test::dc_rows]
    lset rows 110 3 [expr {[lindex $rows 110 3] + 0.005}]
    igwave::extract::dc_table [extract_test::write_rows offgrid.txt $rows] {pin out}
} -returnCodes error -match glob -result {*offgrid.txt: row 110 at pin -0.14, out -0.05*, off the grid of pin, out in 0.01 V steps}

test extract-table-6 {a file in serpentine order and one with the pin voltage inner read back the table of the sweep order} -body {
    set table [igwave::extract::dc_table [extract_test::write_rows plain.txt [extract_test::dc_rows]] {pin out}]
    set rows [extract_test::dc_rows]
    set count [llength [igwave::extract::dc_grid]]
    set serpentine {}
    for {set start 0} {$start < [llength $rows]} {incr start $count} {
        set line [lrange $rows $start [expr {$start + $count - 1}]]
        if {($start / $count) % 2} {
            set line [lreverse $line]
        }
        lappend serpentine {*}$line
    }
    list [expr {[igwave::extract::dc_table [extract_test::write_rows serpentine.txt $serpentine] {pin out}] eq $table}] \
        [expr {[igwave::extract::dc_table [extract_test::write_rows transposed.txt [extract_test::dc_rows pin]] {pin out}] eq $table}]
} -result {1 1}

test extract-table-11 {a row just past either end of the grid fails} -body {
    set rows [extract_test::dc_rows]
    set low $rows
    lset low 0 3 -0.16
    lset rows end 1 0.86
    list [catch {igwave::extract::dc_table [extract_test::write_rows low.txt $low] {pin out}} message] $message \
        [catch {igwave::extract::dc_table [extract_test::write_rows high.txt $rows] {pin out}} message] $message
} -match glob -result {1 {*low.txt: row 0 at pin -0.15, out -0.16, off the grid*} 1 {*high.txt: row 10200 at pin 0.86, out 0.85, off the grid*}}

test extract-table-12 {a row that repeats a point in place of another fails} -body {
    set rows [extract_test::dc_rows]
    lset rows 5000 [lindex $rows 4999]
    igwave::extract::dc_table [extract_test::write_rows repeated.txt $rows] {pin out}
} -returnCodes error -match glob -result {*repeated.txt: row 5000 repeats the point at pin 0.34, out 0.35}

test extract-table-7 {a missing file fails} -body {
    igwave::extract::dc_table [file join $extract_test::scratch tables nosuch.txt] {pin out}
} -returnCodes error -match glob -result {*nosuch.txt*}

test extract-table-8 {a three-axis file reads back with the first axis outer and the last inner} -body {
    set grid [lindex [igwave::extract::sweep_grids {pin n out}] 0]
    set rows {}
    foreach pin $grid {
        foreach n $grid {
            foreach out $grid {
                lappend rows [list $out $pin $out $n $out $out $out [expr {($pin + 10 * $n + 100 * $out) * 1e-6}]]
            }
        }
    }
    set table [igwave::extract::dc_table [extract_test::write_rows cube.txt $rows] {pin n out}]
    set values [dict get $table values]
    list [dict get $table axes] [llength $values] [llength [lindex $values 0]] [llength [lindex $values 0 0]] \
        [lmap index {{4 0 0} {0 4 0} {0 0 4}} {format %.3f [expr {[lindex $values {*}$index] * 1e6}]}]
} -result {{pin n out} 41 41 41 {-16.550 -15.650 -6.650}}

test extract-table-10 {a three-axis row at the wrong internal-node voltage fails, naming all three axes} -body {
    set grid [lindex [igwave::extract::sweep_grids {pin n out}] 0]
    set rows {}
    foreach pin $grid {
        foreach n $grid {
            foreach out $grid {
                lappend rows [list $out $pin $out $n $out $out $out 1e-6]
            }
        }
    }
    lset rows 40 3 [expr {[lindex $rows 40 3] + 0.01}]
    igwave::extract::dc_table [extract_test::write_rows cube_offgrid.txt $rows] {pin n out}
} -returnCodes error -match glob -result {*cube_offgrid.txt: row 40 at pin -0.15, n -0.14*, out 0.85, off the grid of pin, n, out in 0.025 V steps}

test extract-table-9 {a table of one or five axes fails} -body {
    list [catch {igwave::extract::dc_table [file join $extract_test::scratch tables good.txt] {pin}} message] $message \
        [catch {igwave::extract::dc_table [file join $extract_test::scratch tables good.txt] {pin x y z out}} message] \
        $message
} -result {1 {a current table has 2 to 4 axes, not 1} 1 {a current table has 2 to 4 axes, not 5}}

# four-axis tables of a second stack node, read in slices of the pin axis

namespace eval extract_test {
    variable four_grids {{-0.1 0.0 0.1 0.2} {0.0 0.5} {0.1 0.3} {0.0 0.35 0.7}}

    # rows of the pin slice first to last of a four-axis sweep, the output
    # inner, with currents into x, y and out that differ at every corner
    proc four_rows {first last} {
        variable four_grids
        lassign $four_grids pins xs ys outs
        set rows {}
        foreach pin [lrange $pins $first $last] {
            foreach x $xs {
                foreach y $ys {
                    foreach out $outs {
                        set row {}
                        foreach value [list $pin $x $y $out] {
                            lappend row 0 $value
                        }
                        lappend row 0 [expr {($pin + 2 * $x + 3 * $y) * 1e-6}] \
                            0 [expr {($x - $y) * 1e-6}] 0 [expr {($pin * $out - $out + 7 * $y) * 1e-6}]
                        lappend rows $row
                    }
                }
            }
        }
        return $rows
    }

    proc four_table {name first last} {
        variable four_grids
        set grids $four_grids
        lset grids 0 [lrange [lindex $grids 0] $first $last]
        igwave::extract::dc_tables [write_rows $name [four_rows $first $last]] {pin x y out} {x y out} $grids
    }
}

test extract-four-1 {a four-axis sweep file gives each current nested pin, x, y, out, the output inner} -body {
    set tables [extract_test::four_table four.txt 0 3]
    list [dict get $tables out axes] [format %.3g [lindex [dict get $tables out values] 3 1 0 2]] \
        [format %.3g [lindex [dict get $tables x values] 1 1 1 0]] [llength [lindex [dict get $tables y values] 0 0 0]]
} -result {{pin x y out} 1.4e-07 1.9e-06 3}

test extract-four-2 {two pin slices joined give the table of the whole sweep} -body {
    set whole [extract_test::four_table whole.txt 0 3]
    set joined [igwave::extract::join_slices [list [extract_test::four_table low.txt 0 1] \
        [extract_test::four_table high.txt 2 3]]]
    expr {$joined eq $whole}
} -result 1

test extract-four-3 {slices out of order fail} -body {
    igwave::extract::join_slices [list [extract_test::four_table high.txt 2 3] [extract_test::four_table low.txt 0 1]]
} -returnCodes error -result {slice of x starts at -0.1 V, not past 0.2 V}

test extract-four-4 {a slice on another output grid fails} -body {
    set other [extract_test::four_table high.txt 2 3]
    dict set other x grids {{0.1 0.2} {0.0 0.5} {0.1 0.3} {0.0 0.7}}
    igwave::extract::join_slices [list [extract_test::four_table low.txt 0 1] $other]
} -returnCodes error -result {slice of x is not on the grid of the slices before it}

test extract-four-5 {a second stack node steps at dc_step4_y, the pin and x at dc_step3_pin_x and the output at dc_step3} -body {
    list [lmap axis {pin x y out} {igwave::extract::sweep_step {pin x y out} $axis}] \
        [lmap grid [igwave::extract::sweep_grids {pin x y out}] {llength $grid}]
} -result {{0.025 0.025 0.05 0.025} {41 41 21 41}}

test extract-four-6 {a sweep of five axes has no step} -body {
    igwave::extract::sweep_step {pin x y z out} z
} -returnCodes error -result {a sweep has 2 to 4 axes, not 5}

# steps of the sweep axes

test extract-step-1 {a stack-node table steps its pin and x at dc_step3_pin_x and its output at dc_step3, another three-axis table every axis at dc_step3} -body {
    set saved $igwave::extract::settings
    dict set igwave::extract::settings dc_step3_pin_x 0.05
    set found [list [lmap axis {pin x out} {igwave::extract::sweep_step {pin x out} $axis}] \
        [lmap axis {pin n out} {igwave::extract::sweep_step {pin n out} $axis}] \
        [lmap axis {pin out} {igwave::extract::sweep_step {pin out} $axis}] \
        [lmap grid [igwave::extract::sweep_grids {pin x out} {x {-0.15 0.873}}] {llength $grid}]]
    set igwave::extract::settings $saved
    set found
} -result {{0.05 0.05 0.025} {0.025 0.025 0.025} {0.01 0.01} {21 22 41}}

test extract-step-2 {the step of an axis the sweep does not have fails} -body {
    igwave::extract::sweep_step {pin out} x
} -returnCodes error -result {axis x is not one of the sweep's axes pin, out}

# a sweep on one stage alone

namespace eval extract_test {
    variable cut [dict create name NAND2xp5_ASAP7_75t_R_stage_Y file [file join $scratch stage.sp] \
        nodes {xdut.N_M1_s xdut.N_M0_d} held {xdut.N_M0_d 0.25 B 0.7}]
    variable stack_arc [dict merge $arc {stage {kind stack nodes {A 6 Y}}}]
    variable stack_nodes {pin A x xdut.N_M1_s out Y}
}

test extract-cut-1 {a sweep with a cut names the stage's netlist and subcircuit, holds its nets at a sub-node and at a port} -body {
    set run [igwave::extract::dc_run $extract_test::context $extract_test::stack_arc $extract_test::stack_nodes \
        {x out} {pin x out} [file join $extract_test::scratch cut] {} $extract_test::cut]
    set deck [dict get $run deck]
    list [dict get $run stage] [regexp -line {^\.include .*/stage\.sp$} $deck] \
        [regexp -line {^vheld0 xdut_dc\.N_M0_d 0 0\.25$} $deck] [regexp -line {^vheld1 held1_dc 0 0\.7$} $deck] \
        [regexp -line {^xdut_dc vss vdd pin_dc held1_dc out_dc NAND2xp5_ASAP7_75t_R_stage_Y$} $deck]
} -result {NAND2xp5_ASAP7_75t_R_stage_Y 1 1 1 1}

test extract-cut-2 {without a cut the sweep runs on the whole cell} -body {
    set run [igwave::extract::dc_run $extract_test::context $extract_test::stack_arc $extract_test::stack_nodes \
        {x out} {pin x out} [file join $extract_test::scratch cut]]
    list [dict get $run stage] [regexp -line {^xdut_dc vss vdd pin_dc high out_dc NAND2xp5_ASAP7_75t_R$} [dict get $run deck]]
} -result {{} 1}

test extract-cut-3 {a forced sub-node missing from the stage's netlist fails, since ngspice would float it} -body {
    set cut [dict set extract_test::cut nodes {xdut.N_M0_d}]
    igwave::extract::dc_run $extract_test::context $extract_test::stack_arc $extract_test::stack_nodes \
        {x out} {pin x out} [file join $extract_test::scratch cut] {} $cut
} -returnCodes error -result {sub-node xdut.N_M1_s is not in the netlist of NAND2xp5_ASAP7_75t_R_stage_Y}

test extract-cut-4 {a held net with a garbled voltage fails} -body {
    set cut [dict set extract_test::cut held {xdut.N_M0_d 0.25x}]
    igwave::extract::dc_run $extract_test::context $extract_test::stack_arc $extract_test::stack_nodes \
        {x out} {pin x out} [file join $extract_test::scratch cut] {} $cut
} -returnCodes error -result {held net xdut.N_M0_d has no voltage: 0.25x}

test extract-slice-1 {a slice sweeps its pin points only, in a file and a run of its own} -body {
    set run [igwave::extract::dc_run $extract_test::context $extract_test::stack_arc $extract_test::stack_nodes \
        {x out} {pin x out} [file join $extract_test::scratch slice] {} {} {4 7}]
    list [dict get $run name] [dict get $run outputs] [dict get $run rows] \
        [regexp -line {^bpin pin_drive_dc 0 V = -0\.05 \+ 0\.025\*} [dict get $run deck]]
} -result {dc_x_out_NAND2xp5_ASAP7_75t_R_A_Y_Bh_4 {dc_x_out_4.txt 10} 6724 1}

test extract-slice-2 {a slice past the axis or running backward fails} -body {
    list [catch {igwave::extract::dc_run $extract_test::context $extract_test::stack_arc $extract_test::stack_nodes \
            {x out} {pin x out} [file join $extract_test::scratch slice] {} {} {38 41}} message] $message \
        [catch {igwave::extract::dc_run $extract_test::context $extract_test::stack_arc $extract_test::stack_nodes \
            {x out} {pin x out} [file join $extract_test::scratch slice] {} {} {5 4}} message] $message
} -result {1 {slice {38 41} is not a range of the 41 points of axis pin} 1 {slice {5 4} is not a range of the 41 points of axis pin}}

test extract-four-7 {the sweep of a second stack node has no shunt, and every other sweep keeps it} -body {
    list [igwave::extract::dc_options {pin x y out}] [igwave::extract::dc_options {pin x out}] \
        [regexp -line {^\.option abstol=1e-11 itl1=100 itl2=200$} [dict get [igwave::extract::dc_run $extract_test::context \
            $extract_test::stack_arc [dict merge $extract_test::stack_nodes {y xdut.N_M0_d}] {x y out} {pin x y out} \
            [file join $extract_test::scratch four] {} {} {0 1}] deck]]
} -result {{abstol=1e-11 itl1=100 itl2=200} {rshunt=1e10 abstol=1e-11 itl1=100 itl2=200} 1}

# differences between two tables

namespace eval extract_test {
    proc small_table {values {grids {{0.0 0.5} {0.0 0.5}}}} {
        dict create axes {pin out} grids $grids values $values
    }
}

test extract-difference-5 {the largest share is found in either order of two unequal differences, at its point} -body {
    set reference [extract_test::small_table {{1e-6 2e-6} {3e-6 4e-6}}]
    set first [extract_test::small_table {{1.002e-6 2e-6} {3e-6 4.001e-6}}]
    set second [extract_test::small_table {{1.001e-6 2e-6} {3e-6 4.008e-6}}]
    lmap table [list $first $second] {
        set worst [igwave::extract::table_difference $reference $table 1e-8]
        list [format %.4f [expr {100 * [dict get $worst share]}]] [dict get $worst point]
    }
} -result {{0.2000 {0.0 0.0}} {0.2000 {0.5 0.5}}}

test extract-difference-6 {a current under the floor is measured against the floor, one just over it against itself} -body {
    set reference [extract_test::small_table {{0.99e-8 1.01e-8} {1e-6 1e-6}}]
    set table [extract_test::small_table {{0.99e-8 1.02e-8} {1e-6 1e-6}}]
    set under [extract_test::small_table {{1.00e-8 1.01e-8} {1e-6 1e-6}}]
    list [format %.4f [expr {100 * [dict get [igwave::extract::table_difference $reference $table 1e-8] share]}]] \
        [format %.4f [expr {100 * [dict get [igwave::extract::table_difference $reference $under 1e-8] share]}]]
} -result {0.9901 1.0000}

test extract-difference-7 {tables on different grids, a garbled value and a floor that is no current fail} -body {
    set reference [extract_test::small_table {{1e-6 2e-6} {3e-6 4e-6}}]
    list [catch {igwave::extract::table_difference $reference \
            [extract_test::small_table {{1e-6 2e-6} {3e-6 4e-6}} {{0.0 0.5} {0.0 0.6}}] 1e-8} message] $message \
        [catch {igwave::extract::table_difference $reference [extract_test::small_table {{1e-6 2e-6} {3e-6 x}}] 1e-8} message] $message \
        [catch {igwave::extract::table_difference $reference $reference 0} message] $message
} -result {1 {axis out is at 0.5 V in the reference and 0.6 V in the table} 1 {table value x at 1, 1 is not a current} 1 {floor 0 is not a positive current}}

# NAND2xp5 A to Y against separate ngspice runs

test extract-nand2-1 {the kit's port order is the one the separate decks are written for} -body {
    dict get $extract_test::context ports
} -result {VSS VDD A B Y}

test extract-nand2-2 {the table current at A 0.3 V, Y 0.45 V is within 1% of a separate operating point, and the swapped axes miss} -body {
    extract_test::result [dict get [lindex $extract_test::runs 1] name]
    extract_test::result nand2_op
    set table [igwave::extract::dc_table [file join $extract_test::scratch nand2 dc_out.txt] {pin out}]
    set entry [igwave::interp::bilinear {*}[dict get $table grids] [dict get $table values] 0.3 0.45]
    set point [lindex [igwave::spice::read_vectors [file join $extract_test::scratch op op.dat] 2] 0 1]
    set swapped [igwave::interp::bilinear {*}[dict get $table grids] [dict get $table values] 0.45 0.3]
    list [expr {$point > 1e-6}] [expr {abs($entry - $point) < 0.01 * abs($point)}] \
        [expr {abs($swapped - $point) > 0.01 * abs($point)}]
} -result {1 1 1}

test extract-nand2-4 {the NAND2 sweep steps one axis by one grid step from each point to the next, from its first corner to the pin's top row} -body {
    extract_test::result [dict get [lindex $extract_test::runs 1] name]
    set rows [igwave::spice::read_vectors [file join $extract_test::scratch nand2 dc_out.txt] 6]
    set moves {}
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set steps [lmap column {1 3} {
            expr {round(([lindex $rows $k $column] - [lindex $rows $k-1 $column]) / 0.01)}}]
        dict incr moves $steps
    }
    list [lrange [lindex $rows 0] 1 3] [lrange [lindex $rows end] 1 3] [lsort [dict keys $moves]] \
        [dict get $moves {1 0}]
} -result {{-0.15 0.0 -0.15} {0.85 10200.0 0.85} {{0 -1} {0 1} {1 0}} 100}

test extract-serpentine-1 {a serpentine sweep with fewer grids than axes fails} -body {
    igwave::extract::serpentine_sources {pin out} [list [igwave::extract::dc_grid]] dc
} -returnCodes error -result {a serpentine sweep of 2 axes has 1 grids}

test extract-serpentine-2 {a serpentine axis of one point fails} -body {
    igwave::extract::serpentine_sources {pin out} {{0.0} {0.0 0.1}} dc
} -returnCodes error -result {axis pin of a serpentine sweep has 1 points}

test extract-serpentine-3 {a sweep of 3, 4 and 5 points an axis, from three spans, visits every point once, each one step on one axis from the one before} -body {
    set grids [list [igwave::extract::grid -0.2 0.0 0.1] [igwave::extract::grid 0.1 0.4 0.1] \
        [igwave::extract::grid -0.1 0.3 0.1]]
    set sources [igwave::extract::serpentine_sources {pin x out} $grids dc]
    set deck [igwave::spice::render [file join $extract_test::cases extract_serpentine.sp] \
        [dict create sources [join $sources \n] last 59 output serpentine.dat]]
    set run [dict create name serpentine deck $deck outputs {serpentine.dat 6} rows 60 \
        dest [file join $extract_test::scratch serpentine]]
    set result [dict get [igwave::spice::run [list $run] -jobs 1 -root [file join $extract_test::scratch run] \
        -spiceinit [dict get $extract_test::kit spiceinit] -label serpentine] serpentine]
    if {![dict get $result ok]} {
        error "serpentine: [dict get $result reason]"
    }
    set rows [igwave::spice::read_vectors [file join $extract_test::scratch serpentine serpentine.dat] 6]
    set seen {}
    set moves {}
    set previous {}
    foreach row $rows {
        set point [lmap column {1 3 5} {expr {round([lindex $row $column] * 10)}}]
        dict incr seen $point
        if {$previous ne ""} {
            dict incr moves [lmap a $point b $previous {expr {abs($a - $b)}}]
        }
        set previous $point
    }
    list [llength $rows] [dict size $seen] [lsort -unique [dict values $seen]] [lsort [dict keys $moves]] \
        [lindex $rows 0 1] [lindex $rows 0 3] [lindex $rows 0 5]
} -result {60 60 1 {{0 0 1} {0 1 0} {1 0 0}} -0.2 0.1 -0.1}

test extract-ramp-1 {the NAND2 capacitances at the 1 ps ramp step are within 0.002 fF of a 0.2 ps run in every reading} -body {
    set saved [dict get $igwave::extract::settings ramp_step]
    set runs {}
    foreach step {2e-13 1e-12} {
        dict set igwave::extract::settings ramp_step $step
        set run [igwave::extract::cap_run $extract_test::context $extract_test::arc $extract_test::nodes \
            [file join $extract_test::scratch ramp $step]]
        dict set run name ramp_$step
        lappend runs $run
    }
    dict set igwave::extract::settings ramp_step $saved
    set results [igwave::spice::run $runs -jobs 2 -root [file join $extract_test::scratch run_ramp] \
        -spiceinit [dict get $extract_test::kit spiceinit] -label ramp]
    set caps {}
    foreach step {2e-13 1e-12} {
        if {![dict get $results ramp_$step ok]} {
            error "ramp_$step: [dict get $results ramp_$step reason]"
        }
        lappend caps [igwave::extract::capacitances [igwave::extract::cap_readings \
            [file join $extract_test::scratch ramp $step cap.txt] $extract_test::nodes $extract_test::vdd]]
    }
    lassign $caps fine coarse
    set largest 0.0
    foreach key {total coupling} {
        dict for {name value} [dict get $fine $key] {
            set largest [expr {max($largest, abs($value - [dict get $coarse $key $name]))}]
        }
    }
    list $saved [expr {$largest < 2e-18}] [expr {[dict get $fine total out] > 1e-16}]
} -result {1e-12 1 1}

test extract-nand2-3 {the output total at A held at 50% of VDD is within 15% of a small-signal analysis, which a factor of 2 or a sign exceeds} -body {
    extract_test::result [dict get [lindex $extract_test::runs 2] name]
    extract_test::result nand2_ac
    set readings [igwave::extract::cap_readings [file join $extract_test::scratch nand2 cap.txt] \
        $extract_test::nodes $extract_test::vdd]
    set ramp [lindex [dict get $readings total out] 1]

    # the source current is -(G + j 2 pi f C) per volt of excitation
    set row [lindex [igwave::spice::read_vectors [file join $extract_test::scratch ac ac.dat] 27] 0]
    set frequency [lindex $row 0]
    set values {}
    for {set k 0} {$k < 9} {incr k} {
        lappend values [expr {-[lindex $row [expr {3 * $k + 2}]] / (2 * acos(-1) * $frequency)}]
    }
    set small_signal [igwave::extract::mean $values]
    list [expr {$small_signal > 1e-16}] [expr {abs($ramp - $small_signal) < 0.15 * $small_signal}]
} -result {1 1}

namespace delete extract_test
cleanupTests
