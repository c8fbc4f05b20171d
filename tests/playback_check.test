package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval playback_check_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] playback_check]
    file delete -force $scratch
    file mkdir $scratch
    variable kit [igwave::kit::open]
    variable vdd [dict get $kit vdd]
    variable build [file join $scratch build]

    # one arc of each kind: single-stage, stack node, two-stage
    variable arcs {
        single NAND2xp5_ASAP7_75t_R B_Y_Ah
        stack NAND2xp5_ASAP7_75t_R A_Y_Bh
        two-stage BUFx8_ASAP7_75t_SL A_Y
    }
    igwave::characterize::run {NAND2xp5_ASAP7_75t_R BUFx8_ASAP7_75t_SL} -build $build -jobs 2

    proc cell_data {cell} {
        variable kit
        variable build
        igwave::study::cell $kit $build $cell
    }

    # the deck of a model played at a 40 ps ramp and the load given, less
    # the Tcl integration of a model, the same one unless another is given
    proc compare {name model cell load_ff {integrated {}}} {
        variable scratch
        variable kit
        set cell_data [cell_data $cell]
        set thresholds [igwave::header::read [dict get $cell_data reference]]
        set file [file join $scratch decks $name.sp]
        igwave::write_file $file [igwave::playback::deck $model [dict get $cell_data context ports] \
            {*}$igwave::playback_check::deck_options]
        set context [dict replace [dict get $cell_data context] netlist $file]
        set input [igwave::nonramp::ramp_input rise 40e-12 $thresholds [dict get $model vdd]]
        set load [igwave::load::capacitor [expr {$load_ff * 1e-15}]]
        set run [igwave::extract::stimulus_run $context [dict get $model arc] rise $input $load $name \
            [file join $scratch runs $name] [igwave::playback::subcircuit_name $model]]
        set result [dict get [igwave::spice::run [list $run] -jobs 1 -root [file join $scratch run] \
            -spiceinit [dict get $kit spiceinit] -label playback] $name]
        if {![dict get $result ok]} {
            return [list failed [dict get $result reason]]
        }
        set case [dict create input $input]
        set deck [igwave::nonramp::transistor_figures [file join $scratch runs $name tran.txt] $case \
            [dict get $model vdd] rise [igwave::csm::out_edge $model rise] $thresholds]
        if {$integrated eq ""} {
            set integrated $model
        }
        set figures [igwave::csm::point $integrated $thresholds rise [dict get $input waveform] $load]
        list [expr {[dict get $deck delay] - [dict get $figures delay] * 1e12}] \
            [expr {[dict get $deck slew] - [dict get $figures slew] * 1e12}]
    }

    proc played {cell id} {
        igwave::playback_check::played_model [dict get [cell_data $cell] models $id]
    }

    # A four-axis model made from a stack-node model: a second stack node y
    # at the capacitance of x, tied to x by a conductance (S), and every
    # table copied along a y axis on the grid given with the current of the
    # conductance added into x and y.
    proc four_axis {model y_grid conductance} {
        set tables {}
        foreach role {x y out} {
            set table [dict get $model tables [expr {$role eq "y" ? "x" : $role}]]
            lassign [dict get $table grids] pin_grid x_grid out_grid
            set values [lmap plane [dict get $table values] {
                lmap x $x_grid row $plane {
                    lmap y $y_grid {
                        switch -- $role {
                            x {lmap value $row {expr {$value + $conductance * ($y - $x)}}}
                            y {lrepeat [llength $row] [expr {$conductance * ($x - $y)}]}
                            out {set row}
                        }
                    }
                }
            }]
            dict set tables $role [dict create axes {pin x y out} grids [list $pin_grid $x_grid $y_grid $out_grid] \
                values $values]
        }
        dict set model tables $tables
        dict set model nodes [dict create pin [dict get $model nodes pin] x [dict get $model nodes x] \
            y xdut.N_y out [dict get $model nodes out]]
        dict set model arc stage nodes [linsert [dict get $model arc stage nodes] 2 N_y]
        set coupling 2e-17
        set total [dict get $model caps total]
        dict set model caps total [dict create pin [dict get $total pin] x [expr {[dict get $total x] + $coupling}] \
            y [expr {[dict get $total x] + $coupling}] out [dict get $total out]]
        dict set model caps coupling [dict merge [dict get $model caps coupling] [dict create {x y} $coupling {y x} $coupling]]
        foreach edge {rise fall} {
            dict set model levels $edge y [dict get $model levels $edge x]
        }
        dict set model slow {x y}
        return $model
    }
}

test playback_check-kind-1 {the three arcs are single-stage, stack-node and two-stage} -body {
    lmap {kind cell id} $playback_check_test::arcs {
        expr {[igwave::playback_check::arc_kind [dict get [playback_check_test::cell_data $cell] models $id]] eq $kind}
    }
} -result {1 1 1}

test playback_check-thin-1 {a played three-axis model has its first two axes at 50 mV with their last points kept, and the third as it was} -body {
    set model [playback_check_test::played NAND2xp5_ASAP7_75t_R A_Y_Bh]
    set full [dict get [playback_check_test::cell_data NAND2xp5_ASAP7_75t_R] models A_Y_Bh]
    lmap grid [dict get $model tables out grids] full_grid [dict get $full tables out grids] {
        list [llength $grid] [llength $full_grid]
    }
} -result {{21 41} {22 42} {41 41}}

test playback_check-thin-2 {a played four-axis model has its first three axes at 50 mV with their last points kept, and the fourth as it was} -body {
    set full [playback_check_test::four_axis [dict get [playback_check_test::cell_data NAND2xp5_ASAP7_75t_R] models A_Y_Bh] \
        {-0.15 -0.125 -0.1 0.35 0.85} 1e-5]
    set model [igwave::playback_check::played_model $full]
    list [lmap grid [dict get $model tables y grids] full_grid [dict get $full tables y grids] {
        list [llength $grid] [llength $full_grid]
    }] [lindex [dict get $model tables y grids] 2] [igwave::playback_check::arc_kind $model]
} -result {{{21 41} {22 42} {4 5} {41 41}} {-0.15 -0.1 0.35 0.85} stack}

# second simulation: the deck in ngspice against the Tcl integration of the
# very model it holds

test playback_check-second-1 {single-stage NAND2xp5 B_Y_Ah: the deck and the integration agree within 0.5 ps} -body {
    lmap difference [playback_check_test::compare single [playback_check_test::played NAND2xp5_ASAP7_75t_R B_Y_Ah] \
            NAND2xp5_ASAP7_75t_R 2.0] {expr {abs($difference) < 0.5}}
} -result {1 1}

test playback_check-second-2 {stack-node NAND2xp5 A_Y_Bh at 50 mV: the deck and the integration agree within 0.5 ps} -body {
    lmap difference [playback_check_test::compare stack [playback_check_test::played NAND2xp5_ASAP7_75t_R A_Y_Bh] \
            NAND2xp5_ASAP7_75t_R 2.0] {expr {abs($difference) < 0.5}}
} -result {1 1}

test playback_check-second-3 {two-stage BUFx8 A_Y: the deck and the integration agree within 0.5 ps} -body {
    lmap difference [playback_check_test::compare two_stage [playback_check_test::played BUFx8_ASAP7_75t_SL A_Y] \
            BUFx8_ASAP7_75t_SL 20.0] {expr {abs($difference) < 0.5}}
} -result {1 1}

test playback_check-second-4 {four-axis NAND2xp5 A_Y_Bh at 100 mV on pin and x, with a node y tied to x by 10 uS: the deck and the integration agree within 0.5 ps} -body {
    set model [igwave::playback::thin [dict get [playback_check_test::cell_data NAND2xp5_ASAP7_75t_R] models A_Y_Bh] 0.1 2]
    set model [playback_check_test::four_axis $model {-0.15 0.85} 1e-5]
    lmap difference [playback_check_test::compare four_axis $model NAND2xp5_ASAP7_75t_R 2.0] {expr {abs($difference) < 0.5}}
} -result {1 1}

test playback_check-swapped-1 {a deck whose table has its axes swapped fails its run or misses the integration by more than 0.5 ps} -body {
    set model [playback_check_test::played NAND2xp5_ASAP7_75t_R B_Y_Ah]
    set swapped $model
    dict set swapped tables out axes [lreverse [dict get $model tables out axes]]
    set differences [playback_check_test::compare swapped $swapped NAND2xp5_ASAP7_75t_R 2.0 $model]
    expr {[lindex $differences 0] eq "failed" || abs([lindex $differences 0]) > 0.5 || abs([lindex $differences 1]) > 0.5}
} -result 1

# cases

test playback_check-cases-1 {five cases an edge: ramps at unseen points 0, 4 and 8, the exponential and the pi load at non-ramp point 0} -body {
    set cell_data [playback_check_test::cell_data NAND2xp5_ASAP7_75t_R]
    set arc [lindex [dict get $cell_data cell arcs] 0]
    set thresholds [igwave::header::read [dict get $cell_data reference]]
    set model [dict get $cell_data models [dict get $arc id]]
    set cases [igwave::playback_check::cases $model $arc fall $thresholds]
    set unseen [igwave::study::points [dict get $arc slews] [dict get $arc loads]]
    set point [lindex [igwave::nonramp::arc_points $arc] 0]
    list [lmap case $cases {dict get $case name}] \
        [expr {[list [dict get [lindex $cases 0] slew] [dict get [lindex $cases 0] load_ff]] eq [lindex $unseen 0]}] \
        [expr {[list [dict get [lindex $cases 2] slew] [dict get [lindex $cases 2] load_ff]] eq [lindex $unseen 8]}] \
        [expr {[list [dict get [lindex $cases 4] slew] [dict get [lindex $cases 4] load_ff]] eq $point}] \
        [dict get [lindex $cases 4] load kind] [dict get [lindex $cases 3] input waveform from]
} -result {{ramp_0 ramp_4 ramp_8 exponential_0 pi_0} 1 1 1 net 0.7}

test playback_check-decks-1 {decks are written for the written arcs less the non-ramp misses listed} -body {
    set pending [file join $playback_check_test::scratch pending]
    igwave::write_file $pending "non_ramp:NAND2xp5_ASAP7_75t_R/A_Y_Bh/tt a listed miss\narc:BUFx8_ASAP7_75t_SL/A_Y/tt a table miss"
    set written [igwave::playback_check::write_decks {NAND2xp5_ASAP7_75t_R BUFx8_ASAP7_75t_SL} \
        -build $playback_check_test::build -pending $pending]
    list [dict keys $written] [dict keys [dict get $written NAND2xp5_ASAP7_75t_R]] \
        [file exists [dict get $written NAND2xp5_ASAP7_75t_R B_Y_Ah]]
} -result {NAND2xp5_ASAP7_75t_R B_Y_Ah 1}

test playback_check-misses-1 {misses of one cell under both keys are all left out of playback} -body {
    set pending [igwave::write_file [file join $playback_check_test::scratch pending_both] \
        "non_ramp:C/A_Y/tt rc misses\nrc_load:C/B_Y/tt pi misses\nnon_ramp:D/A_Y/tt rc misses\nplayback:C/Z_Y/tt deck misses\n"]
    igwave::playback_check::model_misses $pending tt
} -result {C {A_Y {rc misses} B_Y {pi misses}} D {A_Y {rc misses}}}

test playback_check-decks-2 {the first line of a deck names the generator and its model file} -body {
    set written [igwave::playback_check::write_decks NAND2xp5_ASAP7_75t_R -build $playback_check_test::build \
        -pending [file join $playback_check_test::scratch pending]]
    set channel [open [dict get $written NAND2xp5_ASAP7_75t_R B_Y_Ah] r]
    set first [gets $channel]
    close $channel
    list [string match "*igwave*" $first] [string match "*B_Y_Ah.csm*" $first]
} -result {1 1}

test playback_check-decks-3 {a cell never characterized fails naming it} -body {
    igwave::playback_check::write_decks INVx1_ASAP7_75t_R -build $playback_check_test::build \
        -pending [file join $playback_check_test::scratch pending]
} -returnCodes error -match glob -result {INVx1_ASAP7_75t_R has no characterization*}

test playback_check-judge-1 {under the playback key a listed arc that passes fails, and a miss that is not listed fails} -body {
    proc record {id delay} {
        dict create cell C arc $id pin_edge rise edge fall kind ramp name ramp_0 point 0 slew 40 load_ff 2.0 \
            spice {delay 30.0 slew 20.0} csm [dict create delay $delay slew 20.0]
    }
    set judgement [igwave::nonramp::judge C {{C A_Y} {C B_Y}} [list [record A_Y 30.5] [record B_Y 33.0]] \
        {playback {C {A_Y {deck ramp delay (+2.5 ps, 1.250 of the bound)}}}} playback $igwave::playback_check::kinds]
    lmap failure [dict get $judgement failures] {lrange $failure 0 6}
} -result {{C A_Y is listed as playback:C/A_Y but} {C B_Y misses the playback check and}}

test playback_check-cli-1 {playback of a cell never characterized fails with one line} -body {
    set status [catch {exec tclsh [file join $playback_check_test::project bin igwave-cellmodel] playback \
        -build $playback_check_test::build INVx1_ASAP7_75t_R 2>@1} output]
    list $status [llength [split [string trim [regsub {\n?child process exited abnormally$} $output {}]] \n]]
} -result {1 1}

test playback_check-rejected-1 {a deck that ngspice rejects fails its arc with the log line, and the other arc is judged} -body {
    rename igwave::playback::deck igwave::playback::written_deck
    proc igwave::playback::deck {model ports args} {
        set text [igwave::playback::written_deck $model $ports {*}$args]
        if {[dict get $model arc id] eq "B_Y_Ah"} {
            set text [string map [list ".ends" "bbroken Y VSS I=nosuchfunction(v(Y,VSS))\n.ends"] $text]
        }
        return $text
    }
    try {
        set pending [igwave::write_file [file join $playback_check_test::scratch pending_empty] "# nothing listed"]
        set outcome [igwave::playback_check::check NAND2xp5_ASAP7_75t_R -build $playback_check_test::build \
            -pending $pending -jobs 2]
    } finally {
        rename igwave::playback::deck {}
        rename igwave::playback::written_deck igwave::playback::deck
    }
    set failures [dict get $outcome failures]
    list [llength [lsearch -all -glob $failures "NAND2xp5_ASAP7_75t_R B_Y_Ah * deck run failed: *"]] \
        [llength [lsearch -all -glob $failures "*A_Y_Bh*"]]
} -result {10 0}

# four-axis arcs, which no deck plays

test playback_check-unplayed-1 {a four-axis arc listed as not played passes, and one not listed fails} -body {
    set four {CELL {A_Y 1 B_Y 1}}
    igwave::playback_check::unplayed_failures CELL {CELL {A_Y {not played: too slow}}} $four
} -result {{CELL B_Y has a four-axis model, which no deck plays, and is not listed as not played}}

test playback_check-unplayed-2 {an arc listed as not played that is no four-axis arc fails, and one of another cell is passed over} -body {
    igwave::playback_check::unplayed_failures CELL {CELL {A_Y {not played: x}} OTHER {A_Y {not played: x}}} {}
} -result {{playback:CELL/A_Y is listed as not played, but it is no written four-axis arc that playback takes}}

test playback_check-unplayed-3 {a model holds four axes when any one of its tables does} -body {
    list [igwave::playback_check::four_axis {tables {x {axes {pin x out}} out {axes {pin x y out}}}}] \
        [igwave::playback_check::four_axis {tables {x {axes {pin x out}} out {axes {pin x out}}}}]
} -result {1 0}

cleanupTests
