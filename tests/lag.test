package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval lag_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test [pid] lag]
    file delete -force $scratch
    file mkdir $scratch
    source [file join $project lib igwave lag.tcl]
    variable kit [igwave::kit::open]

    variable nand NAND2xp5_ASAP7_75t_R
    variable nand_point {NAND2xp5_ASAP7_75t_R A_Y_Bh rise 280 0.45}
    variable nand_arc {id A_Y_Bh related A output Y side {B 1} sense negative_unate stage {kind single nodes {A Y}}}
    variable fa FAx1_ASAP7_75t_L

    proc context {cell inputs outputs} {
        variable kit
        variable scratch
        set netlist [igwave::kit::cell_netlist $kit $cell [file join $scratch $cell.sp]]
        return [dict create kit $kit cell $cell netlist $netlist \
            ports [igwave::kit::cell_ports $kit $cell] inputs $inputs outputs $outputs]
    }

    proc rounded {values} {
        lmap value $values {format %.6g $value}
    }

    proc figures {transient dc out half} {
        set figures [igwave::lag::figures $transient $dc $out 1.0 $half]
        set result {}
        foreach key {dc_start dc_end offset largest at_half} {
            lappend result $key [format %.6g [dict get $figures $key]]
        }
        foreach key {moved trailing verdict departs early} {
            lappend result $key [dict get $figures $key]
        }
        return $result
    }

    proc line {text pattern} {
        foreach line [split $text \n] {
            if {[string match $pattern $line]} {
                return $line
            }
        }
        return "no line $pattern"
    }

    # library thresholds of 10% to 90% with no derate
    variable thresholds {
        slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90
        slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 1
    }
}

test lag-points-1 {the fixed list holds 17 points of the four cells} -body {
    list [llength [igwave::lag::points]] [lsort -unique [lmap point [igwave::lag::points] {lindex $point 0}]]
} -result {17 {AOI22xp5_ASAP7_75t_L FAx1_ASAP7_75t_L MAJIxp5_ASAP7_75t_R NAND2xp5_ASAP7_75t_R}}

test lag-edge-1 {a negative-unate arc moves its pin against the output} -body {
    list [igwave::lag::pin_edge negative_unate rise] [igwave::lag::pin_edge negative_unate fall]
} -result {fall rise}

test lag-edge-2 {a positive-unate arc moves its pin with the output} -body {
    list [igwave::lag::pin_edge positive_unate rise] [igwave::lag::pin_edge positive_unate fall]
} -result {rise fall}

test lag-edge-3 {a sense that is neither fails} -body {
    igwave::lag::pin_edge non_unate rise
} -returnCodes error -result {sense non_unate is not positive_unate or negative_unate}

test lag-arc-1 {the arc of a point is found by id, and one of two stages fails} -body {
    set arcs {{id A_Y_Bh stage {kind single}} {id A_SN_Bl_CIh stage {kind two3}}}
    list [dict get [igwave::lag::find_arc $arcs {NAND2xp5_ASAP7_75t_R A_Y_Bh rise 280 0.45}] id] \
        [catch {igwave::lag::find_arc $arcs {FAx1_ASAP7_75t_L A_SN_Bl_CIh rise 70 0.9}} message] $message \
        [catch {igwave::lag::find_arc $arcs {NAND2xp5_ASAP7_75t_R B_Y_Ah rise 280 0.45}} message] $message
} -result {A_Y_Bh 1 {FAx1_ASAP7_75t_L A_SN_Bl_CIh output rise at 70 ps and 0.9 fF: arc A_SN_Bl_CIh is of kind two3, not a single stage} 1 {NAND2xp5_ASAP7_75t_R B_Y_Ah output rise at 280 ps and 0.45 fF: NAND2xp5_ASAP7_75t_R has no arc B_Y_Ah}}

test lag-nets-1 {the internal nets of the stage of each FAx1 output, at their sub-nodes} -body {
    set netlist [igwave::kit::cell_netlist $lag_test::kit $lag_test::fa [file join $lag_test::scratch $lag_test::fa.sp]]
    set circuit [igwave::netlist::read $netlist $lag_test::fa]
    list [igwave::lag::stage_nets $circuit CON] [igwave::lag::stage_nets $circuit SN]
} -result {{7 xdut.N_M3_d 8 xdut.N_M15_d 12 xdut.N_M2_s 15 xdut.N_M14_s} {10 xdut.N_M8_d 11 xdut.N_M20_d 13 xdut.N_M6_s 14 xdut.N_M6_d 16 xdut.N_M18_s 17 xdut.N_M18_d}}

# A 70 ps fall of A over 10% to 90% is a full ramp of 87.5 ps from 1 ps. The
# stop is 2 x 87.5 + 100 + 40 x 0.9 = 311 ps, moved half a step off the grid.
test lag-tran-1 {the FAx1 A to SN transient loads CON as SN and records every stack node of SN} -body {
    set context [lag_test::context $lag_test::fa {A B CI} {CON SN}]
    set arc {id A_SN_Bh_CIh related A output SN side {B 1 CI 1} sense negative_unate stage {kind single nodes {A SN}}}
    set nets {10 xdut.N_M8_d 11 xdut.N_M20_d 13 xdut.N_M5_d 14 xdut.N_M6_d 16 xdut.N_M17_d 17 xdut.N_M18_d}
    set run [igwave::lag::transient_run $context $arc $lag_test::thresholds $nets \
        {FAx1_ASAP7_75t_L A_SN_Bh_CIh rise 70 0.9} [file join $lag_test::scratch deck]]
    set deck [dict get $run deck]
    list [lag_test::line $deck vpin*] [lag_test::line $deck xdut*] [lag_test::line $deck cload*] \
        [lag_test::line $deck cload_*] [lag_test::line $deck .tran*] [lag_test::line $deck wrdata*] \
        [dict get $run outputs]
} -result {{vpin pin 0 pwl(0 0.7 1e-12 0.7 8.85e-11 0)} {xdut_tran vss vdd pin high high open_CON_tran out FAx1_ASAP7_75t_L} {cload out 0 9e-16} {cload_CON open_CON_tran 0 9e-16} {.tran 1e-12 3.115e-10 0 1e-12} {wrdata tran.txt v(pin) v(out) v(xdut_tran.N_M8_d) v(xdut_tran.N_M20_d) v(xdut_tran.N_M5_d) v(xdut_tran.N_M6_d) v(xdut_tran.N_M17_d) v(xdut_tran.N_M18_d)} {tran.txt 16}}

# The output rises from 11 to 51 ps and passes 98% at 50.2 ps, so 41
# samples from the pin's start at 1 ps lie 1.23 ps apart.
test lag-samples-1 {sample count, first, second and last time in ps, for a rising and a falling output} -body {
    set times {0 1e-12 11e-12 51e-12 101e-12}
    list [lag_test::rounded [lmap time [igwave::lag::sample_times 1e-12 $times {0 0 0 1 1} rise] {
            expr {$time * 1e12}}]] \
        [lag_test::rounded [lmap time [igwave::lag::sample_times 1e-12 $times {1 1 1 0 0} fall] {
            expr {$time * 1e12}}]]
} -match glob -result {{1 2.23 3.46 * 48.97 50.2} {1 2.23 3.46 * 48.97 50.2}}

# The output's 50% crossing at 31 ps is nearest sample 24 at 30.52 ps, where
# the pin is 0.8 x (1 - 19.52 / 40), the output 19.52 / 40 and the net
# 0.1 + 0.5 x 19.52 / 40.
test lag-samples-2 {the samples of a made-up transient, and the sample nearest the output's 50% crossing} -body {
    set waveforms [dict create times {0 1e-12 11e-12 51e-12 101e-12} pin {1 1 0.8 0 0} out {0 0 0 1 1} \
        nets {n {0 0 0.1 0.6 0.6}}]
    set samples [igwave::lag::samples {X X_Y rise 1 1} $waveforms]
    set half [dict get $samples half]
    list [llength [dict get $samples times]] $half [lag_test::rounded [list \
        [expr {[lindex [dict get $samples times] $half] * 1e12}] [lindex [dict get $samples pin] $half] \
        [lindex [dict get $samples out] $half] [lindex [dict get $samples nets n] $half]]]
} -result {41 24 {30.52 0.4096 0.488 0.344}}

test lag-samples-3 {an output that moves against its edge fails with the point} -body {
    igwave::lag::samples {X X_Y rise 1 1} [dict create times {0 1e-12 11e-12} pin {0 0 1} out {0.7 0.7 0} nets {}]
} -returnCodes error -match glob -result {X X_Y output rise at 1 ps and 1 fF: waveform has no rise crossing of *}

test lag-pwl-1 {the index source of three samples} -body {
    igwave::lag::index_source pin pin_dc {0.7 0.35 0} dc
} -result {bpin pin_dc 0 V = pwl(v(sweep_dc), 0, 0.7, 1, 0.35, 2, 0)}

test lag-pwl-2 {ten samples go on two lines of eight and two pairs} -body {
    igwave::lag::index_source out out_dc [lmap k {0 1 2 3 4 5 6 7 8 9} {expr {0.1 * $k}}] dc
} -result "bout out_dc 0 V = pwl(v(sweep_dc), 0, 0, 1, 0.1, 2, 0.2, 3, 0.3, 4, 0.4, 5, 0.5, 6, 0.6, 7, 0.7,\n+ 8, 0.8, 9, 0.9)"

test lag-dc-1 {the NAND2 DC run forces pin and output from the samples and sweeps the index over them} -body {
    set context [lag_test::context $lag_test::nand {A B} Y]
    set samples {times {1e-12 2e-12 3e-12} pin {0.7 0.35 0} out {0 0.02 0.6} nets {6 {0 0.01 0.4}} half 1}
    set run [igwave::lag::dc_run $context $lag_test::nand_arc {6 xdut.N_M0_d} $lag_test::nand_point $samples \
        [file join $lag_test::scratch deck]]
    set deck [dict get $run deck]
    list [lag_test::line $deck bpin*] [lag_test::line $deck bout*] [lag_test::line $deck xdut*] \
        [lag_test::line $deck .dc*] [lag_test::line $deck wrdata*] [dict get $run outputs] [dict get $run rows]
} -result {{bpin pin_dc 0 V = pwl(v(sweep_dc), 0, 0.7, 1, 0.35, 2, 0)} {bout out_dc 0 V = pwl(v(sweep_dc), 0, 0, 1, 0.02, 2, 0.6)} {xdut_dc vss vdd pin_dc high out_dc NAND2xp5_ASAP7_75t_R} {.dc vsweep 0 2 1} {wrdata dc.txt v(pin_dc) v(out_dc) v(xdut_dc.N_M0_d)} {dc.txt 6} 3}

# The net rises behind its DC level, 0.05, 0.1 and 0.05 V under it, while the
# output is still under 0.1 V at samples 1 and 2.
test lag-figures-1 {a net that trails its DC level} -body {
    lag_test::figures {0 0.05 0.2 0.45 0.48} {0 0.1 0.3 0.5 0.5} {0 0 0.05 0.5 0.98} 3
} -result {dc_start 0 dc_end 0.5 offset 0 largest -0.1 at_half -0.05 moved 4 trailing 4 verdict trails departs 1 early {0 1 1 0 0}}

# The net falls ahead of its DC level, 0.05, 0.1 and 0.05 V under it.
test lag-figures-2 {a net that leads its DC level} -body {
    lag_test::figures {0.7 0.55 0.3 0.15 0.1} {0.7 0.6 0.4 0.2 0.1} {0 0.02 0.3 0.6 0.9} 2
} -result {dc_start 0.7 dc_end 0.1 offset 0 largest -0.1 at_half -0.1 moved 4 trailing 0 verdict keeps_up departs 1 early {0 1 0 0 0}}

test lag-figures-3 {the largest difference keeps its sign, in either order of +0.3 and -0.2 V and of -0.3 and +0.2 V} -body {
    lmap transient {{0.5 0.8 0.3 0.5} {0.5 0.3 0.8 0.5} {0.5 0.2 0.7 0.5} {0.5 0.7 0.2 0.5}} {
        format %.6g [dict get [igwave::lag::figures $transient {0.5 0.5 0.5 0.5} {0 0 1 1} 1.0 2] largest]
    }
} -result {0.3 0.3 -0.3 -0.3}

test lag-figures-4 {a net whose DC level stays is static, and one that starts 0.05 V off its DC level has no verdict} -body {
    list [lag_test::figures {0.51 0.505 0.5} {0.5 0.5 0.5} {0 0.5 1} 1] \
        [dict get [igwave::lag::figures {0.55 0.5 0.4} {0.5 0.45 0.3} {0 0.5 1} 1.0 1] verdict]
} -result {{dc_start 0.5 dc_end 0.5 offset 0.01 largest 0.01 at_half 0.005 moved 0 trailing 0 verdict static departs 0 early {0 0 0}} offset}

test lag-read-1 {a missing transient file fails with its name and the point} -body {
    igwave::lag::read_transient $lag_test::nand_point [file join $lag_test::scratch missing tran.txt] {6 xdut.N_M0_d}
} -returnCodes error -match glob -result {NAND2xp5_ASAP7_75t_R A_Y_Bh output rise at 280 ps and 0.45 fF: transient not read: *build/test/[0-9]*/lag/missing/tran.txt*}

test lag-read-2 {a garbled transient file fails with its name, line and word} -body {
    igwave::lag::read_transient $lag_test::nand_point [file join $lag_test::cases lag_garbled_tran.txt] {6 xdut.N_M0_d}
} -returnCodes error -match glob -result {NAND2xp5_ASAP7_75t_R A_Y_Bh output rise at 280 ps and 0.45 fF: transient not read: *lag_garbled_tran.txt line 2: not a finite number: -2.0e-04x}

test lag-read-3 {a DC file that forced the pin off its sample fails} -body {
    set samples {times {1e-12 2e-12 3e-12} pin {0.7 0.35 0} out {0 0.02 0.6} nets {6 {0 0.01 0.4}} half 1}
    igwave::lag::read_dc $lag_test::nand_point [file join $lag_test::cases lag_dc_off.txt] {6 xdut.N_M0_d} $samples
} -returnCodes error -match glob -result {NAND2xp5_ASAP7_75t_R A_Y_Bh output rise at 280 ps and 0.45 fF: *lag_dc_off.txt row 1 forces pin 0.36 V and output 0.02 V, not the transient's 0.35 V and 0.02 V}

test lag-report-1 {a trailing and a static net make two rows and the closing sentences} -body {
    set trailing [dict merge {cell C arc P_Y edge rise slew 70 load 0.5 net 6 node xdut.N_M0_d} \
        [igwave::lag::figures {0 0.05 0.2 0.45 0.48} {0 0.1 0.3 0.5 0.5} {0 0 0.05 0.5 0.98} 1.0 3]]
    set static [dict merge {cell C arc P_Y edge rise slew 70 load 0.5 net 7 node xdut.N_M1_d} \
        [igwave::lag::figures {0.51 0.505 0.5} {0.5 0.5 0.5} {0 0.5 1} 1.0 1]]
    set lines [igwave::lag::report [list $trailing $static]]
    list [lrange $lines 0 2] [lrange $lines end-3 end]
} -result {{{cell                  arc               edge  slew  load  net        DC start  DC end  start mV  largest mV  at 50% mV  trails} {C                     P_Y               rise    70   0.5  6             0.000   0.500      +0.0      -100.0      -50.0  yes 4/4} {C                     P_Y               rise    70   0.5  7             0.500   0.500     +10.0       +10.0       +5.0  static}} {{The one stack node that starts at its DC level and sees it move during the edge trails it over most of the edge.} {The largest difference on this node is -100.0 mV, on net 6 of C P_Y at 70 ps and 0.5 fF.} {One stack node keeps its DC level within 2% of VDD of its start, and it does not leave it by that much in the transient.} {At the one point a stack node moves while the output is still near its start.}}}

# NAND2 A falls over 350 ps with B high. Net 6 lies between the two nMOS and
# follows the rising output from 0 V to its DC level near 0.5 V, 45 mV behind
# it at the last sample and 10 mV behind at the output's 50% crossing.
test lag-nand2-1 {the NAND2 A_Y_Bh point in ngspice: net 6 trails its DC level} -body {
    set records [igwave::lag::measure $lag_test::kit $lag_test::nand $lag_test::scratch 2]
    lmap record $records {
        dict with record {
            list $net $node [format %.2f $dc_start] [format %.2f $dc_end] [format %.0f [expr {$largest * 1e3}]] \
                [format %.0f [expr {$at_half * 1e3}]] $verdict $trailing/$moved
        }
    }
} -result {{6 xdut.N_M1_s 0.00 0.50 -45 -10 trails 14/14}}

file delete -force $lag_test::scratch
cleanupTests
