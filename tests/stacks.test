package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval stacks_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test [pid] stacks]
    file delete -force $scratch
    file mkdir $scratch

    # a candidate whose excursion spans its DC levels unless one is given
    proc candidate {capacitance low high {excursion {}}} {
        if {$excursion eq ""} {
            set excursion [list [expr {min($low, $high)}] [expr {max($low, $high)}]]
        }
        dict create capacitance $capacitance low $low high $high excursion $excursion
    }

    proc write {name lines} {
        variable scratch
        set path [file join $scratch $name]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }
}

# charge rule

test stacks-select-1 {a net moving 9.9% of the output charge stays out of the model} -body {
    set result [igwave::stacks::select [dict create 6 [stacks_test::candidate 1e-16 0.0 0.099]] 1e-16]
    list [dict get $result x] [format %.4g [dict get $result charges 6]]
} -result {{} 9.9e-18}

test stacks-select-2 {a net moving 10.1% of the output charge becomes node x} -body {
    dict get [igwave::stacks::select [dict create 6 [stacks_test::candidate 1e-16 0.0 0.101]] 1e-16] x
} -result 6

test stacks-select-3 {a level that falls between the states moves the same charge as one that rises} -body {
    dict get [igwave::stacks::select [dict create 6 [stacks_test::candidate 1e-16 0.101 0.0]] 1e-16] x
} -result 6

test stacks-select-4 {of two nets the one with the larger charge is chosen, in either order} -body {
    set larger [stacks_test::candidate 2e-16 0.0 0.5]
    set smaller [stacks_test::candidate 3e-16 0.0 0.3]
    list [dict get [igwave::stacks::select [dict create net7 $larger net8 $smaller] 2e-16] x] \
        [dict get [igwave::stacks::select [dict create net8 $smaller net7 $larger] 2e-16] x]
} -result {net7 net7}

test stacks-select-5 {a second net above a quarter of node x's charge is named, in either order} -body {
    set first [stacks_test::candidate 1e-16 0.0 0.6]
    set second [stacks_test::candidate 1e-16 0.0 0.151]
    set third [stacks_test::candidate 1e-16 0.0 0.1]
    list [dict get [igwave::stacks::select [dict create a $first b $second c $third] 1e-16] second] \
        [dict get [igwave::stacks::select [dict create c $third b $second a $first] 1e-16] second]
} -result {b b}

test stacks-select-6 {a second net just under a quarter of node x's charge is not named} -body {
    set first [stacks_test::candidate 1e-16 0.0 0.6]
    set second [stacks_test::candidate 1e-16 0.0 0.149]
    dict get [igwave::stacks::select [dict create a $first b $second] 1e-16] second
} -result {}

test stacks-select-12 {a net that dips and settles where it started counts its excursion: 10.1% of the output charge makes it node x} -body {
    dict get [igwave::stacks::select [dict create 10 [stacks_test::candidate 1e-16 0.7 0.699 {0.599 0.7}]] 1e-16] x
} -result 10

test stacks-select-13 {an excursion spanning 9.9% of the output charge, with no change of DC level, leaves the net out} -body {
    dict get [igwave::stacks::select [dict create 10 [stacks_test::candidate 1e-16 0.7 0.7 {0.601 0.7}]] 1e-16] x
} -result {}

test stacks-select-14 {of a DC change and a wider excursion the excursion counts, and of the reverse the DC change} -body {
    set wide [dict get [igwave::stacks::select [dict create 10 [stacks_test::candidate 1e-16 0.0 0.2 {0.0 0.5}]] 1e-15] charges 10]
    set narrow [dict get [igwave::stacks::select [dict create 10 [stacks_test::candidate 1e-16 0.0 0.5 {0.1 0.3}]] 1e-15] charges 10]
    list [format %.3g $wide] [format %.3g $narrow]
} -result {5e-17 5e-17}

test stacks-select-15 {a net without its excursion fails} -body {
    igwave::stacks::select [dict create 6 {capacitance 1e-16 low 0.0 high 0.6}] 1e-16
} -returnCodes error -result {stack net 6 has no excursion of a lowest and a highest voltage}

test stacks-select-16 {an excursion whose highest voltage is under its lowest fails} -body {
    igwave::stacks::select [dict create 6 [stacks_test::candidate 1e-16 0.0 0.6 {0.6 0.0}]] 1e-16
} -returnCodes error -result {stack net 6 has an excursion from 0.6 V down to 0.0 V}

test stacks-report-1 {the charge rule table gives each net's DC levels and excursion, with node x and the output's charge} -body {
    set selection [dict create charges {10 2e-17 9 5e-18} output_charge 1e-16 x 10 second {} \
        capacitances {10 1e-16 9 1e-16} levels {10 {0.7 0.699} 9 {0.0 0.05}} excursions {10 {0.5 0.7} 9 {0.0 0.05}}]
    set model [dict create cell MAJIxp5_ASAP7_75t_R arc [dict create id B_Y_Al_Ch stage [dict create selection $selection]]]
    lrange [igwave::stacks::selection_lines [list $model]] 1 end
} -result {{MAJIxp5_ASAP7_75t_R    B_Y_Al_Ch          10           0.100    0.700    0.699    0.500    0.700    0.0200     20.0  node x} {MAJIxp5_ASAP7_75t_R    B_Y_Al_Ch          9            0.100    0.000    0.050    0.000    0.050    0.0050      5.0  } {MAJIxp5_ASAP7_75t_R    B_Y_Al_Ch          output                                                    0.1000}}

test stacks-second-1 {the listed second stack nodes are the left-out nets that the diagnosis named, and an unlisted arc has none} -body {
    list [igwave::stacks::second_net FAx1_ASAP7_75t_L B_SN_Al_CIl] [igwave::stacks::second_net MAJIxp5_ASAP7_75t_R B_Y_Ah_Cl] \
        [igwave::stacks::second_net NAND2xp5_ASAP7_75t_R A_Y_Bh] [igwave::stacks::second_net nokit_cell A_Y]
} -result {17 9 {} {}}

test stacks-slices-1 {a four-axis sweep of 41 pin points runs in slices of four, the last taking the odd point} -body {
    set slices [igwave::characterize::slices {pin x y out} [igwave::extract::sweep_grids {pin x y out}]]
    list [llength $slices] [lindex $slices 0] [lindex $slices end-1] [lindex $slices end]
} -result {10 {0 3} {32 35} {36 40}}

test stacks-slices-2 {three-axis sweeps run whole, and a pin axis of five points gives one slice of five} -body {
    set grids [list {0.0 0.1 0.2 0.3 0.4} {0 1} {0 1} {0 1}]
    list [igwave::characterize::slices {pin x out} [igwave::extract::sweep_grids {pin x out}]] \
        [igwave::characterize::slices {pin x y out} $grids]
} -result {{} {{0 4}}}

test stacks-select-7 {a stage with no stack net gives no node x} -body {
    dict get [igwave::stacks::select {} 1e-16] x
} -result {}

test stacks-select-8 {a net without its capacitance fails} -body {
    igwave::stacks::select [dict create 6 {low 0.0 high 0.6}] 1e-16
} -returnCodes error -result {stack net 6 has no capacitance}

test stacks-select-9 {a garbled capacitance fails} -body {
    igwave::stacks::select [dict create 6 {capacitance 1.2e-16x low 0.0 high 0.6}] 1e-16
} -returnCodes error -result {stack net 6 has no capacitance}

test stacks-select-10 {a negative capacitance fails} -body {
    igwave::stacks::select [dict create 6 [stacks_test::candidate -1e-17 0.0 0.6]] 1e-16
} -returnCodes error -result {stack net 6 reads a total capacitance of -0.01 fF}

test stacks-select-11 {an output charge that is no positive charge fails} -body {
    igwave::stacks::select [dict create 6 [stacks_test::candidate 1e-16 0.0 0.6]] 0
} -returnCodes error -result {output charge 0 is not a positive charge}

# excursions and spans

test stacks-excursions-1 {the lowest and highest of each column over two files, each extreme in the other file} -body {
    set rise [stacks_test::write rise.txt {{0 0.0 0 0.70 0 0.60} {1e-12 0.5 1e-12 0.82 1e-12 -0.02}}]
    set fall [stacks_test::write fall.txt {{0 0.7 0 -0.03 0 0.65} {1e-12 0.2 1e-12 0.10 1e-12 0.81}}]
    list [igwave::stacks::excursions [list $rise $fall] {pin out x}] \
        [igwave::stacks::excursions [list $fall $rise] {pin out x}]
} -result {{pin {0.0 0.7} out {-0.03 0.82} x {-0.02 0.81}} {pin {0.0 0.7} out {-0.03 0.82} x {-0.02 0.81}}}

test stacks-excursions-2 {a file with a missing column fails with its name} -body {
    set path [stacks_test::write short.txt {{0 0.0 0 0.70} {1e-12 0.5 1e-12 0.82}}]
    igwave::stacks::excursions [list $path] {pin out x}
} -returnCodes error -match glob -result {*short.txt line 1: 4 columns, expected 6}

test stacks-excursions-3 {a garbled value fails with its line} -body {
    set path [stacks_test::write garbled.txt {{0 0.0 0 0.70} {1e-12 0.5 1e-12 nan}}]
    igwave::stacks::excursions [list $path] {pin out}
} -returnCodes error -match glob -result {*garbled.txt line 2: not a finite number: nan}

test stacks-span-1 {an excursion inside -0.1 to 0.8 V gives the default span} -body {
    igwave::extract::span -0.1 0.8
} -result {-0.15 0.85}

test stacks-span-2 {an excursion just past 0.8 V widens the top by the margin} -body {
    lmap value [igwave::extract::span -0.05 0.823] {format %.3f $value}
} -result {-0.150 0.873}

test stacks-span-3 {an excursion just under -0.1 V widens the bottom by the margin} -body {
    lmap value [igwave::extract::span -0.101 0.7] {format %.3f $value}
} -result {-0.151 0.850}

test stacks-span-4 {an excursion that is no voltage fails} -body {
    igwave::extract::span low 0.7
} -returnCodes error -result {excursion low is not a voltage}

test stacks-grid-1 {a span past the default is widened outward to whole steps on the default lattice} -body {
    set grid [igwave::extract::axis_grid {-0.151 0.873} 0.025]
    list [lindex $grid 0] [lindex $grid end] [llength $grid] [expr {0.15 in $grid}]
} -result {-0.175 0.875 43 1}

test stacks-grid-2 {the default span gives 41 points at 25 mV} -body {
    set grid [igwave::extract::axis_grid {-0.15 0.85} 0.025]
    list [lindex $grid 0] [lindex $grid end] [llength $grid]
} -result {-0.15 0.85 41}

test stacks-grid-3 {a span narrower than the default fails} -body {
    igwave::extract::axis_grid {-0.1 0.85} 0.025
} -returnCodes error -result {span -0.1 to 0.85 V is narrower than the default -0.15 to 0.85 V}

# transistor runs of NAND2xp5 and INVx1: node x, spans, the stack-node
# sweep at 50 mV to keep the file short, and a separate operating point

namespace eval stacks_test {
    variable kit [igwave::kit::open]
    variable vdd [dict get $kit vdd]
    variable saved $igwave::extract::settings
    dict set igwave::extract::settings dc_step3 0.05
    dict set igwave::extract::settings dc_step3_pin_x 0.05

    variable prepared [dict create]
    variable sized [dict create]
    variable results
    apply {{} {
        variable kit
        variable scratch
        variable prepared
        variable results
        set runs {}
        foreach cell {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} {
            set cell_data [igwave::characterize::prepare $kit $cell $scratch]
            dict set prepared $cell $cell_data
            foreach arc [dict get $cell_data arcs] {
                lassign [igwave::characterize::sizing_runs $cell_data $arc \
                    [file join $scratch runs $cell [dict get $arc id]]] roles arc_runs
                dict set prepared $cell roles [dict get $arc id] $roles
                lappend runs {*}$arc_runs
            }
        }
        set results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
            -spiceinit [dict get $kit spiceinit] -label sizing]
        dict for {name result} $results {
            if {![dict get $result ok]} {
                error "run $name failed: [dict get $result reason]"
            }
        }
    } stacks_test}

    proc sized {cell id} {
        variable prepared
        variable sized
        variable scratch
        if {![dict exists $sized $cell $id]} {
            foreach arc [dict get $prepared $cell arcs] {
                if {[dict get $arc id] ne $id} continue
                dict set sized $cell $id [igwave::characterize::size_arc [dict get $prepared $cell] $arc \
                    [dict get $prepared $cell roles $id] [file join $scratch runs $cell $id]]
            }
        }
        dict get $sized $cell $id
    }

    # the stack-node sweep and ramps of NAND2 A_Y_Bh, and the operating point
    variable model
    variable op
    apply {{} {
        variable kit
        variable cases
        variable scratch
        variable prepared
        variable model
        variable op
        set cell NAND2xp5_ASAP7_75t_R
        set arc [sized $cell A_Y_Bh]
        set dest [file join $scratch runs $cell A_Y_Bh]
        set runs [igwave::characterize::arc_runs [dict get $prepared $cell context] $arc $dest]
        set netlist [dict get $prepared $cell context netlist]
        set circuit [igwave::netlist::read $netlist $cell xcell]
        set fields [dict create models [dict get $kit models] netlist $netlist temp [dict get $kit temp] \
            force [igwave::netlist::force_node $circuit [dict get $arc stage x]] output op.dat]
        lappend runs [dict create name stacks_op outputs {op.dat 4} dest [file join $scratch op] \
            deck [igwave::spice::render [file join $cases stacks_nand2_op.sp] $fields]]
        set results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
            -spiceinit [dict get $kit spiceinit] -label stacks]
        dict for {name result} $results {
            if {![dict get $result ok]} {
                error "run $name failed: [dict get $result reason]"
            }
        }
        set model [igwave::characterize::build_model $cell $arc [dict get $kit vdd] $dest]
        set op [lindex [igwave::spice::read_vectors [file join $scratch op op.dat] 4] 0]
    } stacks_test}
    set igwave::extract::settings $saved
}

test stacks-nand2-1 {NAND2xp5 A_Y_Bh takes its stack net as node x, at about a fifth of the output charge} -body {
    set stage [dict get [stacks_test::sized NAND2xp5_ASAP7_75t_R A_Y_Bh] stage]
    set selection [dict get $stage selection]
    set share [expr {[dict get $selection charges 6] / [dict get $selection output_charge]}]
    list [dict get $stage kind] [dict get $stage x] [dict get $stage force] [expr {$share > 0.15 && $share < 0.25}] \
        [dict get $selection second]
} -result {stack 6 xdut.N_M1_s 1 {}}

test stacks-nand2-2 {NAND2xp5 B_Y_Ah stays single-stage: its stack net sits at VSS in both states and its excursion moves under a tenth of the output charge} -body {
    set stage [dict get [stacks_test::sized NAND2xp5_ASAP7_75t_R B_Y_Ah] stage]
    set selection [dict get $stage selection]
    lassign [dict get $selection levels 6] low high
    lassign [dict get $selection excursions 6] lowest highest
    list [dict get $stage kind] [expr {abs($low) < 0.01 && abs($high) < 0.01}] [expr {$highest - $lowest > 0.05}] \
        [expr {[dict get $selection charges 6] < 0.1 * [dict get $selection output_charge]}]
} -result {single 1 1 1}

test stacks-inv-1 {INVx1 has no stack net, so its arc stays single-stage on the default spans} -body {
    set stage [dict get [stacks_test::sized INVx1_ASAP7_75t_R A_Y] stage]
    list [dict get $stage kind] [dict get $stage candidates] [dict exists $stage selection] [dict get $stage spans]
} -result {single {} 0 {pin {-0.15 0.85} out {-0.15 0.85}}}

test stacks-nand2-3 {the span of x on NAND2xp5 A_Y_Bh covers the 0.823 V its stack node is kicked to at 5 ps} -body {
    set stage [dict get [stacks_test::sized NAND2xp5_ASAP7_75t_R A_Y_Bh] stage]
    lassign [dict get $stage excursions x] low high
    lassign [dict get $stage spans x] span_low span_high
    list [expr {$high > 0.78}] [expr {$span_high >= max(0.85, $high + 0.05) - 1e-6 && $span_high > 0.823}] \
        [expr {$span_low <= -0.15}]
} -result {1 1 1}

test stacks-nand2-4 {a missing stack-net ramp fails the sizing with the file named} -body {
    set cell NAND2xp5_ASAP7_75t_R
    set dest [file join $stacks_test::scratch missing]
    file delete -force $dest
    file mkdir $dest
    foreach pin_edge {rise fall} {
        file mkdir [file join $dest span_$pin_edge]
        file copy [file join $stacks_test::scratch runs $cell A_Y_Bh span_$pin_edge tran.txt] \
            [file join $dest span_$pin_edge tran.txt]
    }
    set cell_data [dict get $stacks_test::prepared $cell]
    set arc [lindex [dict get $cell_data arcs] [lsearch -index 1 [dict get $cell_data arcs] A_Y_Bh]]
    igwave::characterize::size_arc $cell_data $arc [dict get $cell_data roles A_Y_Bh] $dest
} -returnCodes error -match glob -result {*missing/stack/out/cap.txt*}

test stacks-table-1 {both stack-node currents at a grid point are within 1% of a separate operating point, and swapped x and output axes miss} -body {
    lassign $stacks_test::op time stack_current time force_current
    set found {}
    foreach role {x out} reference [list $stack_current $force_current] {
        set table [dict get $stacks_test::model tables $role]
        set grids [dict get $table grids]
        set entry [lindex [igwave::interp::trilinear_slope {*}$grids [dict get $table values] 0.35 0.3 0.5] 0]
        set swapped [lindex [igwave::interp::trilinear_slope {*}$grids [dict get $table values] 0.35 0.5 0.3] 0]
        lappend found [dict get $table axes] [expr {abs($reference) > 1e-7}] \
            [expr {abs($entry - $reference) < 0.01 * abs($reference)}] \
            [expr {abs($swapped - $reference) > 0.01 * abs($reference)}]
    }
    set found
} -result {{pin x out} 1 1 1 {pin x out} 1 1 1}

test stacks-model-1 {the stack-node model holds x with its couplings to the pin, its DC levels and the charge rule of its window} -body {
    set model $stacks_test::model
    list [dict get $model kind] [dict keys [dict get $model nodes]] [dict get $model slow] \
        [expr {[dict get $model caps total x] > 5e-17}] [expr {[dict get $model caps coupling {x pin}] > 0}] \
        [format %.2f [expr {[dict get $model levels rise x] * $stacks_test::vdd}]] \
        [format %.2f [expr {[dict get $model levels fall x] * $stacks_test::vdd}]]
} -result {stack {pin x out} x 1 1 0.67 0.00}

test stacks-window-1 {NAND2xp5 A_Y_Bh completes both pin edges at 5 ps and 0.36 fF with x free, x settling by charge} -body {
    set thresholds [dict get $stacks_test::prepared NAND2xp5_ASAP7_75t_R thresholds]
    set found {}
    foreach pin_edge {fall rise} {
        set figures [igwave::csm::ramp_point $stacks_test::model $thresholds $pin_edge 5e-12 \
            [dict create kind C farads 0.36e-15]]
        lappend found [dict get $figures edge] [expr {[dict get $figures delay] > 0 && [dict get $figures delay] < 20e-12}]
    }
    set found
} -result {rise 1 fall 1}

# change of the CSM figures between two studies of the same points

namespace eval stacks_test {
    proc point {arc edge slew delay slew_out {cell NAND2xp5_ASAP7_75t_R}} {
        dict create cell $cell arc $arc edge $edge slew $slew load 0.45 spice_delay 10.0 spice_slew 12.0 \
            csm_delay $delay csm_slew $slew_out table_delay 10.0 table_slew 12.0
    }
}

test stacks-change-1 {the largest change of delay and of slew is found per cell with its point, whichever order the points come in} -body {
    set first [list [stacks_test::point A_Y_Bh rise 7.5 10.0 12.0] [stacks_test::point A_Y_Bh fall 7.5 10.0 12.0] \
        [stacks_test::point A_Y_Bh rise 70 20.0 30.0 MAJIxp5_ASAP7_75t_R]]
    set second [list [stacks_test::point A_Y_Bh rise 7.5 10.02 12.0] [stacks_test::point A_Y_Bh fall 7.5 9.97 12.01] \
        [stacks_test::point A_Y_Bh rise 70 20.0 29.96 MAJIxp5_ASAP7_75t_R]]
    set found {}
    foreach order {forward backward} {
        if {$order eq "backward"} {
            set first [lreverse $first]
            set second [lreverse $second]
        }
        set change [igwave::stacks::study_change $first $second]
        lappend found [dict map {cell figures} $change {
            dict map {figure worst} $figures {
                list [format %+.3f [dict get $worst change]] [dict get $worst point]
            }
        }]
    }
    set found
} -result {{NAND2xp5_ASAP7_75t_R {delay {-0.030 {A_Y_Bh fall 7.5 0.45}} slew {+0.010 {A_Y_Bh fall 7.5 0.45}}} MAJIxp5_ASAP7_75t_R {delay {+0.000 {A_Y_Bh rise 70 0.45}} slew {-0.040 {A_Y_Bh rise 70 0.45}}}} {MAJIxp5_ASAP7_75t_R {delay {+0.000 {A_Y_Bh rise 70 0.45}} slew {-0.040 {A_Y_Bh rise 70 0.45}}} NAND2xp5_ASAP7_75t_R {delay {-0.030 {A_Y_Bh fall 7.5 0.45}} slew {+0.010 {A_Y_Bh fall 7.5 0.45}}}}}

test stacks-change-2 {a point missing from either study fails} -body {
    set one [list [stacks_test::point A_Y_Bh rise 7.5 10.0 12.0]]
    set two [list [stacks_test::point A_Y_Bh rise 7.5 10.0 12.0] [stacks_test::point A_Y_Bh rise 70 10.0 12.0]]
    list [catch {igwave::stacks::study_change $two $one} message] $message \
        [catch {igwave::stacks::study_change $one $two} message] $message
} -result {1 {point NAND2xp5_ASAP7_75t_R A_Y_Bh rise 70 0.45 of the first study is not in the second} 1 {the second study has 1 points that the first does not}}

test stacks-change-3 {a garbled CSM figure and a record without its load fail} -body {
    set good [list [stacks_test::point A_Y_Bh rise 7.5 10.0 12.0]]
    set garbled [list [stacks_test::point A_Y_Bh rise 7.5 10.0x 12.0]]
    set short [list [dict remove [stacks_test::point A_Y_Bh rise 7.5 10.0 12.0] load]]
    list [catch {igwave::stacks::study_change $good $garbled} message] $message \
        [catch {igwave::stacks::study_change $short $good} message] [string match {*has no load} $message]
} -result {1 {point NAND2xp5_ASAP7_75t_R A_Y_Bh rise 7.5 0.45 has no csm delay} 1 1}

namespace delete stacks_test
cleanupTests
