package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval stage_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test [pid] stage]
    file delete -force $scratch
    file mkdir $scratch
    variable kit [igwave::kit::open]
    variable vdd [dict get $kit vdd]

    # the three-axis sweep at a 50 mV step, 21 points an axis, to keep the
    # test short; the step is put back when the file ends
    variable step3 [dict get $igwave::extract::settings dc_step3]
    dict set igwave::extract::settings dc_step3 0.05

    variable prepared [dict create]
    foreach cell {BUFx8_ASAP7_75t_SL XOR2xp5_ASAP7_75t_SL FAx1_ASAP7_75t_L} {
        dict set prepared $cell [igwave::characterize::prepare $kit $cell $scratch]
    }

    proc arc {cell id} {
        variable prepared
        foreach arc [dict get $prepared $cell arcs] {
            if {[dict get $arc id] eq $id} {
                return $arc
            }
        }
        error "$cell has no arc $id"
    }

    proc context {cell} {
        variable prepared
        dict get $prepared $cell context
    }

    proc dest {cell id} {
        variable scratch
        file join $scratch runs $cell $id
    }

    # capacitance ramps of both cells' A to Y arcs, the three-axis output
    # sweep of XOR2 A_Y_Bl and a separate operating point inside it
    variable xor2_op
    apply {{} {
        variable cases
        variable kit
        variable scratch
        variable xor2_op
        set cell XOR2xp5_ASAP7_75t_SL
        set netlist [dict get [context $cell] netlist]
        set circuit [igwave::netlist::read $netlist $cell xcell]
        set fields [dict create models [dict get $kit models] netlist $netlist temp [dict get $kit temp] \
            force [igwave::netlist::force_node $circuit 5] output op.dat]
        set xor2_op [dict create name xor2_op deck [igwave::spice::render [file join $cases stage_xor2_op.sp] $fields] \
            outputs {op.dat 2} dest [file join $scratch op]]
    } stage_test}
    variable runs [list \
        [igwave::extract::cap_run [context BUFx8_ASAP7_75t_SL] [arc BUFx8_ASAP7_75t_SL A_Y] \
            [igwave::characterize::model_nodes [arc BUFx8_ASAP7_75t_SL A_Y]] [dest BUFx8_ASAP7_75t_SL A_Y]] \
        [igwave::extract::cap_run [context XOR2xp5_ASAP7_75t_SL] [arc XOR2xp5_ASAP7_75t_SL A_Y_Bl] \
            [igwave::characterize::model_nodes [arc XOR2xp5_ASAP7_75t_SL A_Y_Bl]] [dest XOR2xp5_ASAP7_75t_SL A_Y_Bl]] \
        [igwave::extract::dc_run [context XOR2xp5_ASAP7_75t_SL] [arc XOR2xp5_ASAP7_75t_SL A_Y_Bl] \
            [igwave::characterize::model_nodes [arc XOR2xp5_ASAP7_75t_SL A_Y_Bl]] out {pin n out} \
            [dest XOR2xp5_ASAP7_75t_SL A_Y_Bl]] \
        $xor2_op]
    variable results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
        -spiceinit [dict get $kit spiceinit] -label stage]

    proc result {name} {
        variable results
        set result [dict get $results $name]
        if {![dict get $result ok]} {
            error "run $name failed: [dict get $result reason]"
        }
        return $result
    }

    # whether the larger mean pin to output reading of an arc, of the two
    # ways, is above 0.001 fF and under 0.05 fF, and the couplings that capacitances writes for them
    proc pin_out {cell id} {
        variable vdd
        result cap_${cell}_$id
        set nodes [igwave::characterize::model_nodes [arc $cell $id]]
        set readings [igwave::extract::cap_readings [file join [dest $cell $id] cap.txt] $nodes $vdd]
        set caps [igwave::extract::capacitances $readings]
        set largest 0.0
        foreach pair {{pin out} {out pin}} {
            set mean [igwave::extract::mean [dict get $readings coupling $pair]]
            set largest [expr {max($largest, abs($mean))}]
        }
        list [expr {$largest > 1e-18 && $largest < 5e-17}] [dict get $caps coupling {pin out}] [dict get $caps coupling {out pin}] \
            [expr {[dict get $caps coupling {n out}] > 1e-16}]
    }
}

# stage chain of the two-stage arcs

test stage-arcs-1 {BUFx8 A to Y is forced at its internal net, high before the pin rises} -body {
    set arc [stage_test::arc BUFx8_ASAP7_75t_SL A_Y]
    list [dict get $arc stage kind] [igwave::characterize::model_nodes $arc] \
        [igwave::characterize::levels $arc]
} -result {two {pin A n xdut.N_M0_d out Y} {rise {pin 0 out 0 n 1} fall {pin 1 out 1 n 0}}}

test stage-arcs-2 {XOR2xp5 side-0 arcs have three-axis output tables, side-1 arcs one two-axis table} -body {
    lmap arc [dict get $stage_test::prepared XOR2xp5_ASAP7_75t_SL arcs] {
        list [dict get $arc id] [dict get $arc stage kind] [igwave::extract::sweeps [dict get $arc stage kind]]
    }
} -result {{A_Y_Bl two3 {n {pin n} out {pin n out}}} {A_Y_Bh single {out {pin out}}} {B_Y_Al two3 {n {pin n} out {pin n out}}} {B_Y_Ah single {out {pin out}}}}

test stage-arcs-3 {an arc kind with no tables fails} -body {
    igwave::extract::sweeps three
} -returnCodes error -result {arc kind three has no current tables}

# FAx1 functions and arcs against truth tables written out

namespace eval stage_test {
    # CON and SN for A B CI = 000, 001, 010, ... 111
    variable truth {CON {1 1 1 0 1 0 0 0} SN {1 0 0 1 0 1 1 0}}

    proc evaluate {function A B CI} {
        expr [regsub -all {\m(A|B|CI)\M} [string map {* && + ||} $function] {$\1}]
    }
}

test stage-fax1-1 {FAx1 CON and SN functions give the full adder's inverted carry and sum at all eight input vectors} -body {
    set functions [dict get $stage_test::prepared FAx1_ASAP7_75t_L functions]
    set found {}
    foreach output {CON SN} {
        set column {}
        foreach vector {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}} {
            lappend column [stage_test::evaluate [dict get $functions $output] {*}$vector]
        }
        lappend found $output [expr {$column eq [dict get $stage_test::truth $output]}]
    }
    list [lsort [dict keys $functions]] $found
} -result {{CON SN} {CON 1 SN 1}}

test stage-fax1-2 {FAx1 has 18 arcs, each with the side state, when and sense of the truth tables} -body {
    lmap arc [dict get $stage_test::prepared FAx1_ASAP7_75t_L arcs] {
        list [dict get $arc id] [dict get $arc when] [dict get $arc sense]
    }
} -result {{A_CON_Bl_CIh {(!B * CI)} negative_unate} {A_CON_Bh_CIl {(B * !CI)} negative_unate} {B_CON_Al_CIh {(!A * CI)} negative_unate} {B_CON_Ah_CIl {(A * !CI)} negative_unate} {CI_CON_Al_Bh {(!A * B)} negative_unate} {CI_CON_Ah_Bl {(A * !B)} negative_unate} {A_SN_Bl_CIl {(!B * !CI)} negative_unate} {A_SN_Bl_CIh {(!B * CI)} positive_unate} {A_SN_Bh_CIl {(B * !CI)} positive_unate} {A_SN_Bh_CIh {(B * CI)} negative_unate} {B_SN_Al_CIl {(!A * !CI)} negative_unate} {B_SN_Al_CIh {(!A * CI)} positive_unate} {B_SN_Ah_CIl {(A * !CI)} positive_unate} {B_SN_Ah_CIh {(A * CI)} negative_unate} {CI_SN_Al_Bl {(!A * !B)} negative_unate} {CI_SN_Al_Bh {(!A * B)} positive_unate} {CI_SN_Ah_Bl {(A * !B)} positive_unate} {CI_SN_Ah_Bh {(A * B)} negative_unate}}

test stage-fax1-3 {exactly the six SN arcs in which CON switches are two-stage through CON, with a three-axis SN table} -body {
    set found {}
    foreach arc [dict get $stage_test::prepared FAx1_ASAP7_75t_L arcs] {
        set kind [dict get $arc stage kind]
        if {$kind ne "single"} {
            lappend found [dict get $arc id] [dict get $arc stage nodes] $kind [dict get $arc stage levels]
        }
    }
    set found
} -result {A_SN_Bl_CIh {A CON SN} two3 {1 0} A_SN_Bh_CIl {A CON SN} two3 {1 0} B_SN_Al_CIh {B CON SN} two3 {1 0} B_SN_Ah_CIl {B CON SN} two3 {1 0} CI_SN_Al_Bh {CI CON SN} two3 {1 0} CI_SN_Ah_Bl {CI CON SN} two3 {1 0}}

test stage-fax1-9 {of the 18 FAx1 arcs the six to CON keep the output's table, CON gating the SN stage, and no arc of BUFx8 or XOR2xp5 does, their outputs gating no stage} -body {
    set lines {}
    foreach cell {FAx1_ASAP7_75t_L BUFx8_ASAP7_75t_SL XOR2xp5_ASAP7_75t_SL} {
        set marked {}
        foreach arc [dict get $stage_test::prepared $cell arcs] {
            if {[igwave::characterize::output_table $arc]} {
                lappend marked [dict get $arc output]
            }
        }
        lappend lines [llength [dict get $stage_test::prepared $cell arcs]] [lsort -unique $marked] [llength $marked]
    }
    set lines
} -result {18 CON 6 1 {} 0 4 {} 0}

test stage-gated-1 {neither NAND2xp5 arc keeps the output's table or takes a node o, its output gating no stage} -body {
    set prepared [igwave::characterize::prepare $stage_test::kit NAND2xp5_ASAP7_75t_R $stage_test::scratch]
    lmap arc [dict get $prepared arcs] {
        list [dict get $arc id] [igwave::characterize::output_table $arc] [dict exists $arc stage next]
    }
} -result {{A_Y_Bh 0 0} {B_Y_Ah 0 0}}

test stage-fax1-4 {a function evaluated at a vector that differs from the truth table by one output bit is caught} -body {
    set column {}
    foreach vector {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}} {
        lappend column [stage_test::evaluate {(!A * !B) + (!A * !CI)} {*}$vector]
    }
    expr {$column eq [dict get $stage_test::truth CON]}
} -result 0

# FAx1 sweeps: every table of the 18 arcs converges, each on its stage alone
# where the rule allows, on a coarse grid of 50 mV (two axes) and 100 mV
# (three axes) to keep the test short

namespace eval stage_test {
    proc fax1_sweeps {name extra} {
        variable prepared
        variable scratch
        variable kit
        set saved $igwave::extract::settings
        dict set igwave::extract::settings dc_step 0.05
        dict set igwave::extract::settings dc_step3 0.1
        dict set igwave::extract::settings dc_step3_pin_x 0.1
        set cell_data [dict get $prepared FAx1_ASAP7_75t_L]
        set runs {}
        set tables {}
        foreach arc [dict get $cell_data arcs] {
            set nodes [igwave::characterize::model_nodes $arc]
            foreach {role axes} [igwave::extract::sweeps [dict get $arc stage kind]] {
                set dest [file join $scratch $name [dict get $arc id]]
                set run [igwave::extract::dc_run [dict get $cell_data context] $arc $nodes $role $axes $dest {} \
                    [igwave::characterize::sweep_cut [dict get $cell_data context] $arc $role $axes]]
                dict set run deck [string map [list "\n.dc " "\n$extra\n.dc "] [dict get $run deck]]
                lappend runs $run
                lappend tables [dict get $run name] [file join $dest dc_$role.txt] $axes
            }
        }
        set results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run_$name] \
            -spiceinit [dict get $kit spiceinit] -label $name]
        set found {}
        foreach {run file axes} $tables {
            set result [dict get $results $run]
            if {[dict get $result ok]} {
                set table [igwave::extract::dc_table $file $axes]
                lappend found $run [llength [join [join [dict get $table values]]]]
            } else {
                lappend found $run [dict get $result reason]
            }
        }
        set igwave::extract::settings $saved
        return $found
    }
}

test stage-fax1-5 {every FAx1 sweep converges to a full table: 21 x 21 points on two axes, 11 x 11 x 11 on three} -body {
    set counts {}
    foreach {run outcome} [stage_test::fax1_sweeps fax1_sweeps {}] {
        dict incr counts $outcome
    }
    set counts
} -result {441 18 1331 6}

test stage-fax1-6 {a FAx1 sweep made to fail by a node with no DC solution stops on its count limits and is rejected} -body {
    set extra "btrap 0 trap I = v(trap) > 0.5 ? 0 : 2e-3\nrtrap trap 0 1k"
    set outcomes [stage_test::fax1_sweeps fax1_trapped $extra]
    set reasons {}
    foreach {run outcome} $outcomes {
        dict incr reasons $outcome
    }
    set reasons
} -result {{log holds: Error: The operating point could not be simulated successfully.} 24}

test stage-fax1-7 {in a transistor run of FAx1 B_SN_Al_CIh at a 5 ps pin rise and 0.72 fF, CON loaded like SN stays under 0.8 V, and left open it passes 0.8 V and stays under 0.85 V} -body {
    set cell FAx1_ASAP7_75t_L
    set arc [stage_test::arc $cell B_SN_Al_CIh]
    set reference [igwave::kit::reference_liberty $stage_test::kit $cell]
    set run [igwave::extract::transient_run [stage_test::context $cell] $arc [igwave::header::read $reference] \
        rise 5e-12 0.72e-15 fax1_overshoot [file join $stage_test::scratch fax1_overshoot]]
    dict set run deck [string map {"v(pin) v(out)" "v(pin) v(open_CON_tran)"} [dict get $run deck]]
    set open $run
    dict set open name fax1_overshoot_open
    dict set open dest [file join $stage_test::scratch fax1_overshoot_open]
    dict set open deck [string map {"cload_CON open_CON_tran 0 7.2e-16\n" ""} [dict get $run deck]]
    set results [igwave::spice::run [list $run $open] -jobs 2 -root [file join $stage_test::scratch run_overshoot] \
        -spiceinit [dict get $stage_test::kit spiceinit] -label overshoot]
    set found {}
    foreach name {fax1_overshoot fax1_overshoot_open} {
        set peak -1.0
        foreach row [igwave::spice::read_vectors [file join $stage_test::scratch $name tran.txt] 4] {
            set peak [expr {max($peak, [lindex $row 3])}]
        }
        lappend found [dict get $results $name ok] [expr {$peak > 0.8}] [expr {$peak < 0.85}]
    }
    list [string match "*cload_CON open_CON_tran 0 7.2e-16*" [dict get $run deck]] {*}$found
} -result {1 1 0 1 1 1 1}

test stage-fax1-8 {the FAx1 logic deck without its abstol of 10 pA fails its first operating point} -body {
    set folder [file join $stage_test::scratch run logic FAx1_ASAP7_75t_L run]
    set channel [open [lindex [glob [file join $folder w* logic_FAx1_ASAP7_75t_L.sp]] 0] r]
    set deck [read $channel]
    close $channel
    set run [dict create name fax1_abstol deck [string map {".option abstol=1e-11\n" ""} $deck] \
        outputs {logic.dat 3} rows 8 dest [file join $stage_test::scratch fax1_abstol]]
    set result [dict get [igwave::spice::run [list $run] -jobs 1 -root [file join $stage_test::scratch run_abstol] \
        -spiceinit [dict get $stage_test::kit spiceinit] -label abstol] fax1_abstol]
    list [string match "*abstol=1e-11*" $deck] [string match "*abstol*" [dict get $run deck]] \
        [dict get $result ok] [dict get $result reason]
} -result {1 0 0 {log holds: Error: The operating point could not be simulated successfully.}}

# the other output loaded like the timed one, against the committed sample

test stage-other-1 {the sample's FAx1 CI_SN_Ah_Bl delays at 320 ps and 23.04 fF lie within the bound of transistor runs with CON loaded by 23.04 fF, and more than twice the bound from runs with CON open} -body {
    set cell FAx1_ASAP7_75t_L
    set arc [stage_test::arc $cell CI_SN_Ah_Bl]
    set thresholds [igwave::header::read [igwave::kit::reference_liberty $stage_test::kit $cell]]
    set runs {}
    foreach pin_edge {rise fall} {
        set run [igwave::extract::transient_run [stage_test::context $cell] $arc $thresholds $pin_edge \
            320e-12 23.04e-15 other_loaded_$pin_edge [file join $stage_test::scratch other loaded_$pin_edge]]
        lappend runs $run
        dict set run name other_open_$pin_edge
        dict set run dest [file join $stage_test::scratch other open_$pin_edge]
        dict set run deck [string map {"cload_CON open_CON_tran 0 2.304e-14\n" ""} [dict get $run deck]]
        lappend runs $run
    }
    set results [igwave::spice::run $runs -jobs 2 -root [file join $stage_test::scratch run_other] \
        -spiceinit [dict get $stage_test::kit spiceinit] -label other]
    set sample [file join $stage_test::project liberty igwave_asap7_tt.lib]
    set found {}
    foreach group [igwave::header::cell_tables $sample $cell] {
        if {[dict get $group related_pin] ne "CI" || [dict get $group output] ne "SN" || [dict get $group when] ne "(A * !B)"} {
            continue
        }
        foreach pin_edge {rise fall} {
            set table [dict get $group cell_$pin_edge]
            set entry [igwave::interp::bilinear [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] 320 23.04]
            set shares {}
            foreach loading {loaded open} {
                set name other_${loading}_$pin_edge
                if {![dict get $results $name ok]} {
                    error "$name: [dict get $results $name reason]"
                }
                lassign [igwave::study::transistor_figures [file join $stage_test::scratch other ${loading}_$pin_edge tran.txt] \
                    $stage_test::vdd $pin_edge $pin_edge $thresholds] delay
                lappend shares [expr {abs($entry - $delay) / [igwave::refine::bound $delay]}]
            }
            lassign $shares loaded open
            lappend found $pin_edge [expr {$loaded <= 1.0}] [expr {$open > 2.0}]
        }
    }
    set found
} -result {rise 1 1 fall 1 1}

# capacitance floor on pairs with no layout capacitance between them

test stage-floor-1 {BUFx8 A to Y reads under 0.05 fF both ways and is written as zero, n to Y is kept} -body {
    stage_test::pin_out BUFx8_ASAP7_75t_SL A_Y
} -result {1 0.0 0.0 1}

test stage-floor-2 {XOR2xp5 A to Y with B at 0 reads under 0.05 fF both ways and is written as zero, n to Y is kept} -body {
    stage_test::pin_out XOR2xp5_ASAP7_75t_SL A_Y_Bl
} -result {1 0.0 0.0 1}

# three-axis sweep against a separate operating point

test stage-sweep-1 {the XOR2 output current at A 0.3 V, n 0.4 V, Y 0.2 V is within 1% of a separate operating point, and the pin and n axes swapped miss} -body {
    set dest [stage_test::dest XOR2xp5_ASAP7_75t_SL A_Y_Bl]
    stage_test::result dc_out_XOR2xp5_ASAP7_75t_SL_A_Y_Bl
    stage_test::result xor2_op
    set table [igwave::extract::dc_table [file join $dest dc_out.txt] {pin n out}]
    set lookup {{pin n out} {
        upvar table table
        lindex [igwave::interp::trilinear_slope {*}[dict get $table grids] [dict get $table values] $pin $n $out] 0
    }}
    set entry [apply $lookup 0.3 0.4 0.2]
    set swapped [apply $lookup 0.4 0.3 0.2]
    set point [lindex [igwave::spice::read_vectors [file join $stage_test::scratch op op.dat] 2] 0 1]
    list [expr {abs($point) > 1e-6}] [expr {abs($entry - $point) < 0.01 * abs($point)}] \
        [expr {abs($swapped - $point) > 0.01 * abs($point)}] [llength [dict get $table values]]
} -result {1 1 1 21}

# sweeps on one stage alone

namespace eval stage_test {
    # an FAx1 arc made a stack-node arc on net x, as the charge rule makes
    # it from the sizing runs (net 11 for A_SN_Bh_CIh, 8 for A_CON_Bh_CIl)
    proc stack_arc {id x} {
        variable prepared
        set cell FAx1_ASAP7_75t_L
        set circuit [igwave::netlist::read [dict get [context $cell] netlist] $cell]
        set arc [arc $cell $id]
        dict set arc stage kind stack
        dict set arc stage x $x
        dict set arc stage force [igwave::netlist::stack_node $circuit $x]
        dict set arc stage nodes [list [dict get $arc related] $x [dict get $arc output]]
        return $arc
    }

    # the stage and held nets of each sweep of an arc, or whole for the whole cell
    proc cuts {arc} {
        return [cuts_of $arc [igwave::extract::sweeps [dict get $arc stage kind]]]
    }

    proc cuts_of {arc {sweeps {}}} {
        if {![llength $sweeps]} {
            set sweeps [igwave::characterize::sweeps $arc]
        }
        set found {}
        foreach {roles axes} $sweeps {
            set cut [igwave::characterize::sweep_cut [context FAx1_ASAP7_75t_L] $arc $roles $axes]
            if {![llength $cut]} {
                lappend found $roles whole
                continue
            }
            set held [lmap {point volts} [dict get $cut held] {list $point [expr {abs($volts) < 1e-4 ? 0 : 1}]}]
            lappend found $roles [list [dict get $cut name] $held]
        }
        return $found
    }
}

test stage-cut-1 {FAx1 has a netlist of each stage alone; the SN stage holds CON, another stage's output, at its port} -body {
    lmap cut [dict get [stage_test::context FAx1_ASAP7_75t_L] stages] {
        list [dict get $cut name] [dict get $cut points] [file exists [dict get $cut file]]
    }
} -result {{FAx1_ASAP7_75t_L_stage_CON {} 1} {FAx1_ASAP7_75t_L_stage_SN {CON CON} 1}}

test stage-cut-2 {stack-node sweeps run on their stage alone, CON held low on A_SN_Bh_CIh; single-stage and two-stage sweeps stay on the whole cell} -body {
    list [stage_test::cuts [stage_test::stack_arc A_CON_Bh_CIl 8]] [stage_test::cuts [stage_test::stack_arc A_SN_Bh_CIh 11]] \
        [stage_test::cuts [stage_test::arc FAx1_ASAP7_75t_L CI_CON_Al_Bh]] [stage_test::cuts [stage_test::arc FAx1_ASAP7_75t_L A_SN_Bl_CIh]]
} -result {{{x out} {FAx1_ASAP7_75t_L_stage_CON {}}} {{x out} {FAx1_ASAP7_75t_L_stage_SN {{CON 0}}}} {out whole} {n whole out whole}}

test stage-cut-3 {a held net whose logic level differs between the arc's two rows sends the sweep to the whole cell, one whose level stays is held} -body {
    set arc [stage_test::stack_arc A_SN_Bh_CIh 11]
    set levels [dict get $arc stage net_levels CON]
    set moving $arc
    dict set moving stage net_levels CON [lreplace $levels 1 1 1]
    list [stage_test::cuts $moving] [lrange $levels 0 1]
} -result {{{x out} whole} {0 0}}

test stage-cut-4 {a single-stage cell and a context without stage netlists sweep the whole cell} -body {
    set xor2 [stage_test::context XOR2xp5_ASAP7_75t_SL]
    set context [dict remove [stage_test::context FAx1_ASAP7_75t_L] stages]
    set arc [stage_test::stack_arc A_SN_Bh_CIh 11]
    set kit $stage_test::kit
    set nand2 [igwave::characterize::prepare $kit NAND2xp5_ASAP7_75t_R $stage_test::scratch]
    list [llength [dict get $xor2 stages]] [dict get $nand2 context stages] \
        [igwave::characterize::sweep_cut $context $arc {x out} {pin x out}]
} -result {2 {} {}}

test stage-cut-5 {an arc without the logic levels of a held net fails} -body {
    set arc [stage_test::stack_arc A_SN_Bh_CIh 11]
    dict unset arc stage net_levels CON
    igwave::characterize::sweep_cut [stage_test::context FAx1_ASAP7_75t_L] $arc {x out} {pin x out}
} -returnCodes error -result {arc A_SN_Bh_CIh has no logic levels of net CON}

test stage-fax1-10 {each FAx1 arc to CON takes SN as its node o, at the sum's inverse before and after the pin rises, with SN's sweep over the pin, CON and SN on the whole cell, and no arc to SN takes a node o} -body {
    set lines {}
    foreach arc [dict get $stage_test::prepared FAx1_ASAP7_75t_L arcs] {
        if {![dict exists $arc stage next]} continue
        lappend lines [dict get $arc id] [dict get $arc stage next] [dict get $arc stage next_levels] \
            [string match xdut.* [dict get $arc stage next_probe]] [lrange [igwave::characterize::sweeps $arc] end-1 end]
    }
    lappend lines [stage_test::cuts_of [stage_test::stack_arc A_CON_Bh_CIl 8]]
} -result {A_CON_Bl_CIh SN {0 1} 1 {o {pin out o}} A_CON_Bh_CIl SN {0 1} 1 {o {pin out o}} B_CON_Al_CIh SN {0 1} 1 {o {pin out o}} B_CON_Ah_CIl SN {0 1} 1 {o {pin out o}} CI_CON_Al_Bh SN {0 1} 1 {o {pin out o}} CI_CON_Ah_Bl SN {0 1} 1 {o {pin out o}} {{x out} {FAx1_ASAP7_75t_L_stage_CON {}} o whole}}

test stage-fax1-11 {a CON arc's model nodes end with SN as o after the output, and SN starts low before CI rises and high before it falls} -body {
    set arc [stage_test::arc FAx1_ASAP7_75t_L CI_CON_Al_Bh]
    list [igwave::characterize::model_nodes $arc] [igwave::characterize::levels $arc]
} -result {{pin CI out CON o SN} {rise {pin 0 out 1 o 0} fall {pin 1 out 0 o 1}}}

# stage-only tables against whole-cell tables at the same points, 100 mV
# on the three-axis and 50 mV on the two-axis sweeps. The floor of 10 nA is
# where 0.1% is the sweep decks' abstol of 10 pA, which the DC solution
# itself does not resolve.

namespace eval stage_test {
    variable compared
    apply {{} {
        variable scratch
        variable kit
        variable compared
        set saved $igwave::extract::settings
        dict set igwave::extract::settings dc_step 0.05
        dict set igwave::extract::settings dc_step3 0.1
        dict set igwave::extract::settings dc_step3_pin_x 0.1
        set context [context FAx1_ASAP7_75t_L]
        set stack [stack_arc A_SN_Bh_CIh 11]
        set single [arc FAx1_ASAP7_75t_L CI_CON_Al_Bh]
        set two3 [arc FAx1_ASAP7_75t_L A_SN_Bl_CIh]
        set sweeps [list $stack {x out} {pin x out} $single out {pin out} $two3 out {pin n out}]
        set compared [list A_SN_Bh_CIh {x out} {pin x out} [igwave::characterize::sweep_cut $context $stack {x out} {pin x out}]]

        # cuts past the rule: CON on the CON stage without the SN stage it
        # gates, and the SN table of a two-stage arc on the SN stage with
        # CON swept, which shows why the rule keeps it on the whole cell
        foreach {id roles axes index} {CI_CON_Al_Bh out {pin out} 0 A_SN_Bl_CIh out {pin n out} 1} {
            set stage [lindex [dict get $context stages] $index]
            lappend compared $id $roles $axes [dict create name [dict get $stage name] \
                file [dict get $stage file] nodes [dict get $stage nodes] held {}]
        }
        set runs {}

        foreach {id roles axes cut} $compared {arc - -} $sweeps {
            set nodes [igwave::characterize::model_nodes $arc]
            foreach form {whole stage} form_cut [list {} $cut] {
                set dest [file join $scratch cut $form $id]
                set run [igwave::extract::dc_run $context $arc $nodes $roles $axes $dest {} $form_cut]
                dict set run name ${form}_[dict get $run name]
                if {$form eq "whole"} {
                    # the other output as the whole cell leaves it
                    dict set run deck [string map {"\nquit\n" "\nwrdata dc_con.txt v(open_CON_dc)\nquit\n"} [dict get $run deck]]
                    if {[dict get $arc output] ne "CON"} {
                        dict lappend run outputs dc_con.txt 2
                    } else {
                        dict set run deck [string map {"wrdata dc_con.txt v(open_CON_dc)\n" ""} [dict get $run deck]]
                    }
                }
                lappend runs $run
            }
        }
        set results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run_cut] \
            -spiceinit [dict get $kit spiceinit] -label cut]
        dict for {name result} $results {
            if {![dict get $result ok]} {
                error "run $name failed: [dict get $result reason]"
            }
        }
        set tables {}
        foreach {id roles axes cut} $compared {
            foreach form {whole stage} {
                dict set tables $id $roles $form [igwave::extract::dc_tables \
                    [file join $scratch cut $form $id dc_[join $roles _].txt] $axes $roles [igwave::extract::sweep_grids $axes]]
            }
        }
        set compared $tables
        set igwave::extract::settings $saved
    } stage_test}

    proc worst {id roles role} {
        variable compared
        igwave::extract::table_difference [dict get $compared $id $roles whole $role] \
            [dict get $compared $id $roles stage $role] 1e-8
    }
}

test stage-only-1 {the stack-node tables of FAx1 A_SN_Bh_CIh on the SN stage alone, CON held, are within 0.1% of the whole cell's at every point of a 100 mV lattice} -body {
    lmap role {x out} {
        set worst [stage_test::worst A_SN_Bh_CIh {x out} $role]
        list $role [expr {[dict get $worst share] < 1e-3}] [expr {[dict get $worst share] > 1e-5}]
    }
} -result {{x 1 1} {out 1 1}}

test stage-only-2 {the CON table of FAx1 CI_CON_Al_Bh on the CON stage alone, without the gate current of the SN stage it feeds, is within 0.1% of the whole cell's at every point of a 50 mV lattice} -body {
    set worst [stage_test::worst CI_CON_Al_Bh out out]
    list [expr {[dict get $worst share] < 1e-3}] [expr {[dict get $worst share] > 1e-5}]
} -result {1 1}

test stage-only-3 {in the whole-cell sweep of A_SN_Bh_CIh, CON stays within 1 mV of the level the stage-only sweep holds it at} -body {
    set held [lindex [dict get [igwave::characterize::sweep_cut [stage_test::context FAx1_ASAP7_75t_L] \
        [stage_test::stack_arc A_SN_Bh_CIh 11] {x out} {pin x out}] held] 1]
    set low Inf
    set high -Inf
    foreach row [igwave::spice::read_vectors [file join $stage_test::scratch cut whole A_SN_Bh_CIh dc_con.txt] 2] {
        set low [expr {min($low, [lindex $row 1])}]
        set high [expr {max($high, [lindex $row 1])}]
    }
    list [expr {abs($held) < 1e-4}] [expr {$high - $held < 1e-3 && $held - $low < 1e-3}]
} -result {1 1}

test stage-only-4 {the SN table of two-stage A_SN_Bl_CIh forced onto the SN stage alone misses the whole cell by more than 0.1%, so the rule keeps it whole} -body {
    expr {[dict get [stage_test::worst A_SN_Bl_CIh out out] share] > 1e-3}
} -result 1

# A held net sits where the logic run puts it, with no shunt, while in the
# whole cell the shunts and the SN stage's gate current pull CON 25 uV
# lower. Through a conducting transistor gated by CON that moves the
# current of x by about 8 nA, which is most of it where x carries a few nA.

namespace eval stage_test {
    # the sweep deck of a stack-node arc made an operating point at one point
    proc op_run {name arc cut point} {
        variable scratch
        set context [context FAx1_ASAP7_75t_L]
        set run [igwave::extract::dc_run $context $arc [igwave::characterize::model_nodes $arc] {x out} {pin x out} \
            [file join $scratch op_cut $name] {} $cut]
        set lines {}
        foreach line [split [dict get $run deck] \n] {
            if {[regexp {^(vsweep|b(pin|x|out) )} $line]} continue
            foreach role {pin x out} volts $point {
                regsub "^(v$role \\S+) ${role}_drive_dc 0\$" $line "\\1 0 $volts" line
            }
            regsub {^\.dc .*} $line "" line
            regsub {^run$} $line op line
            lappend lines $line
        }
        dict create name $name deck [join $lines \n] outputs [dict get $run outputs] rows 1 dest [file join $scratch op_cut $name]
    }
}

test stage-only-5 {known miss: at A 0.55 V, x 0.2 V, SN 0.675 V on FAx1 A_SN_Bl_CIl the current of x on the SN stage alone, CON held, is more than 50% off the whole cell's, the output current within 0.1%} -body {
    set arc [stage_test::stack_arc A_SN_Bl_CIl 10]
    set cut [igwave::characterize::sweep_cut [stage_test::context FAx1_ASAP7_75t_L] $arc {x out} {pin x out}]
    set point {0.55 0.2 0.675}
    set runs [list [stage_test::op_run whole $arc {} $point] [stage_test::op_run stage $arc $cut $point]]
    set results [igwave::spice::run $runs -jobs 2 -root [file join $stage_test::scratch run_op] \
        -spiceinit [dict get $stage_test::kit spiceinit] -label op]
    set currents {}
    foreach name {whole stage} {
        if {![dict get $results $name ok]} {
            error "$name: [dict get $results $name reason]"
        }
        set row [lindex [igwave::spice::read_vectors [file join $stage_test::scratch op_cut $name dc_x_out.txt] 10] 0]
        dict set currents $name [list [lindex $row 7] [lindex $row 9]]
    }
    lassign [dict get $currents whole] whole_x whole_out
    lassign [dict get $currents stage] stage_x stage_out
    list [dict get $cut held] [expr {abs($whole_x) > 1e-9 && abs($whole_x) < 1e-8}] \
        [expr {abs($stage_x - $whole_x) > 0.5 * abs($whole_x)}] [expr {abs($stage_out - $whole_out) < 1e-3 * abs($whole_out)}]
} -match glob -result {{CON 0.69999*} 1 1 1}

dict set igwave::extract::settings dc_step3 $stage_test::step3
namespace delete stage_test
cleanupTests
