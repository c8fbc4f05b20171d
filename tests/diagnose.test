package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval diagnose_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] diagnose]
    file delete -force $scratch
    file mkdir $scratch

    proc case {kind net error} {
        dict create kind $kind net $net error $error
    }

    proc write {name text} {
        variable scratch
        set path [file join $scratch $name]
        set channel [open $path w]
        puts $channel $text
        close $channel
        return $path
    }
}

# cause of a miss

test diagnose-cause-1 {a table miss whose CSM is 1.999 ps off under a 2 ps bound lies in the lookup} -body {
    dict get [igwave::diagnose::cause table 1.999 2.5 2.0 [list [diagnose_test::case held 17 0.1]]] kind
} -result lookup

test diagnose-cause-2 {a table miss whose CSM is 2.001 ps off is judged by its forced cases} -body {
    dict get [igwave::diagnose::cause table 2.001 2.5 2.0 [list [diagnose_test::case held 17 0.1]]] net
} -result 17

test diagnose-cause-3 {of two held nets within the bound the one with the smaller error is named, in either order} -body {
    set first [diagnose_test::case held 13 -1.5]
    set second [diagnose_test::case held 14 0.7]
    list [dict get [igwave::diagnose::cause csm 3.0 3.1 2.0 [list $first $second]] net] \
        [dict get [igwave::diagnose::cause csm 3.0 3.1 2.0 [list $second $first]] net]
} -result {14 14}

test diagnose-cause-4 {a held net within the bound is named before a forced node with a smaller error} -body {
    set result [igwave::diagnose::cause csm 3.0 3.1 2.0 [list [diagnose_test::case model 10 0.2] \
        [diagnose_test::case held 17 1.9]]]
    list [dict get $result kind] [dict get $result net]
} -result {left_out 17}

test diagnose-cause-5 {the forced node is named when no held net comes within the bound} -body {
    set result [igwave::diagnose::cause csm 3.0 3.1 2.0 [list [diagnose_test::case held 17 2.001] \
        [diagnose_test::case model 10 1.999]]]
    list [dict get $result kind] [dict get $result net]
} -result {middle 10}

test diagnose-cause-6 {errors just past the bound leave the miss in the output's table and capacitances} -body {
    dict get [igwave::diagnose::cause csm 3.0 3.1 2.0 [list [diagnose_test::case held 17 -2.001] \
        [diagnose_test::case model 10 2.001]]] kind
} -result output

test diagnose-cause-7 {a net that was not held is passed over, and a failed run is named with the cause} -body {
    set failed [dict create kind held net 12 failed "operating point" error {}]
    set result [igwave::diagnose::cause csm 3.0 3.1 2.0 [list [diagnose_test::case held 16 {}] $failed \
        [diagnose_test::case held 17 1.0]]]
    dict get $result text
} -result {net 17, which the model leaves out, held at its DC level, though the run with net 12 held failed}

test diagnose-report-1 {the table gives each case with its error's share of the bound, a net not held and a failed run in words, and the cause} -body {
    set record [dict create point {FAx1_ASAP7_75t_L B_SN_Al_CIl rise 100 0.9 csm slew} bound 2.0 reference 45.0 \
        cause [dict create text "net 17, which the model leaves out, held at its DC level"] cases [list \
        [dict create kind free net {} delay 31.5 slew 49.0 spice_delay 31.2 spice_slew 45.0 error 4.0] \
        [dict create kind model net 10 delay 31.5 slew 47.0 spice_delay 31.2 spice_slew 45.0 error 2.0] \
        [dict create kind held net 16 offset 0.1445 error {}] \
        [dict create kind held net 12 failed "log holds: Error" error {}] \
        [dict create kind held net 17 delay 31.5 slew 49.0 spice_delay 29.4 spice_slew 48.0 error 1.0]]]
    igwave::diagnose::report [list $record]
} -result {{FAx1_ASAP7_75t_L B_SN_Al_CIl output rise at 100 ps and 0.9 fF, csm slew missed (bound 2.000 ps)} {  case                                delay ps   slew ps   ngspice   ngspice  error ps  of bound} {                                                          delay ps   slew ps                    } {  model free                            31.500    49.000    31.200    45.000    +4.000     2.000} {  model, node 10 forced                 31.500    47.000    31.200    45.000    +2.000     1.000} {  ngspice, net 16 at DC level        not held: its DC level starts 144.5 mV from the transient's} {  ngspice, net 12 at DC level        run failed: log holds: Error} {  ngspice, net 17 at DC level           31.500    49.000    29.400    48.000    +1.000     0.500} {  cause: net 17, which the model leaves out, held at its DC level} {}}

test diagnose-cause-8 {a CSM now 1.999 ps off under a 2 ps bound has no miss to place, and a table 2.001 ps off does} -body {
    set cases [list [diagnose_test::case held 17 0.1]]
    list [dict get [igwave::diagnose::cause csm 1.999 3.0 2.0 $cases] kind] \
        [dict get [igwave::diagnose::cause table 1.0 2.001 2.0 $cases] kind] \
        [dict get [igwave::diagnose::cause table 1.0 1.999 2.0 $cases] text]
} -result {none lookup {no miss at this point, the table being within the bound}}

test diagnose-tag-1 {two points of one arc run under names of their own, and every listed point has a name apart} -body {
    set tags [lmap point [igwave::diagnose::points] {igwave::diagnose::tag $point [incr index]}]
    list [expr {[igwave::diagnose::tag {FAx1_ASAP7_75t_L CI_SN_Ah_Bh} 10] ne [igwave::diagnose::tag {FAx1_ASAP7_75t_L CI_SN_Ah_Bh} 11]}] \
        [expr {[llength [lsort -unique $tags]] == [llength $tags]}]
} -result {1 1}

# waveform files

test diagnose-pwl-1 {the held source is flat from time zero to the first sample and skips samples at zero} -body {
    igwave::diagnose::pwl_text {0 1e-12 2.5e-12} {0.66 0.66 0.5}
} -result {pwl(0 0.66 1e-12 0.66 2.5e-12 0.5)}

test diagnose-read-1 {a transient drops a repeated time and keeps each net's column} -body {
    set file [diagnose_test::write tran.txt [join {
        {0 0 0 0.7 0 0.6}
        {1e-12 0 1e-12 0.7 1e-12 0.6}
        {1e-12 0 1e-12 0.7 1e-12 0.6}
        {2e-12 0.1 2e-12 0.69 2e-12 0.55}
    } \n]]
    set waveforms [igwave::diagnose::read_transient $file {6 xdut.N_M1_s}]
    list [lmap time [dict get $waveforms times] {format %g $time}] [dict get $waveforms nets 6]
} -result {{0 1e-12 2e-12} {0.6 0.6 0.55}}

test diagnose-read-2 {a transient with a missing column fails} -body {
    set file [diagnose_test::write short.txt "0 0 0 0.7 0\n1e-12 0 1e-12 0.7 1e-12"]
    igwave::diagnose::read_transient $file {6 xdut.N_M1_s}
} -returnCodes error -match glob -result {*short.txt line 1: 5 columns, expected 6}

test diagnose-read-3 {a DC file of fewer rows than samples fails} -body {
    set file [diagnose_test::write dc_short.txt "0 0 0 0.7 0 0.6"]
    igwave::diagnose::read_dc $file {6 xdut.N_M1_s} {0 1e-12} \
        [dict create times {0 2e-12} pin {0 0.7} out {0.7 0} nets {6 {0.6 0}}]
} -returnCodes error -match glob -result {*dc_short.txt holds 1 rows for 2 samples}

test diagnose-read-4 {a DC file whose output is not the transient's at a sample fails} -body {
    set file [diagnose_test::write dc_off.txt "0 0 0 0.7 0 0.6\n1 0.35 1 0.4 1 0.3"]
    igwave::diagnose::read_dc $file {6 xdut.N_M1_s} {0 1e-12} \
        [dict create times {0 2e-12} pin {0 0.7} out {0.7 0} nets {6 {0.6 0}}]
} -returnCodes error -match glob -result {*dc_off.txt row 1 forces the out at 0.4 V, not the transient's 0.35 V}

test diagnose-samples-1 {samples run evenly from the pin ramp's start to the output's 98% pass, then the run's end} -body {
    set waveforms [dict create times {0 1e-12 101e-12 200e-12} out {0.0 0.0 0.7 0.7}]
    set samples [igwave::diagnose::sample_times $waveforms rise]
    list [llength $samples] [format %.4g [lindex $samples end-1]] [format %.4g [lindex $samples end]]
} -result {82 9.9e-11 2e-10}

test diagnose-samples-2 {an output that never passes 98% of its swing fails} -body {
    igwave::diagnose::sample_times [dict create times {0 1e-12 2e-12} out {0.0 0.0 0.0}] rise
} -returnCodes error -match glob -result *

# NAND2xp5 A_Y_Bh in ngspice: its stack net held at its own transient must
# give the free run's figures, and its DC level before the edge must meet
# the transient's start

namespace eval diagnose_test {
    variable kit [igwave::kit::open]
    variable vdd [dict get $kit vdd]
    variable thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
        slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 1
    }
    variable figures
    variable waveforms
    variable levels
    apply {{} {
        variable kit
        variable vdd
        variable scratch
        variable thresholds
        variable figures
        variable waveforms
        variable levels
        set cell_data [igwave::characterize::prepare $kit NAND2xp5_ASAP7_75t_R $scratch]
        foreach arc [dict get $cell_data arcs] {
            if {[dict get $arc id] eq "A_Y_Bh"} break
        }
        set context [dict get $cell_data context]
        set nets [dict create 6 [dict get $arc stage candidates 6 node]]
        set run [igwave::extract::transient_run $context $arc $thresholds rise 3e-11 1e-15 free \
            [file join $scratch free] [dict values $nets]]
        set results [igwave::spice::run [list $run] -jobs 1 -root [file join $scratch run] \
            -spiceinit [dict get $kit spiceinit] -label diagnose]
        set waveforms [igwave::diagnose::read_transient [file join $scratch free tran.txt] $nets]
        set samples [igwave::diagnose::sample_times $waveforms fall]
        set trace [lmap time $samples {igwave::extract::at_time [dict get $waveforms times] \
            [dict get $waveforms nets 6] $time}]
        set runs [list \
            [igwave::extract::transient_run $context $arc $thresholds rise 3e-11 1e-15 held \
                [file join $scratch held] {} [list [dict get $nets 6] [igwave::diagnose::pwl_text $samples $trace]]] \
            [igwave::diagnose::dc_run $context $arc {} $nets {} $samples $waveforms dc [file join $scratch dc]]]
        set results [dict merge $results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
            -spiceinit [dict get $kit spiceinit] -label diagnose]]
        dict for {name result} $results {
            if {![dict get $result ok]} {
                error "run $name failed: [dict get $result reason]"
            }
        }
        set held [igwave::spice::read_vectors [file join $scratch held tran.txt] 4]
        set figures [dict create \
            free [igwave::diagnose::spice_figures $waveforms $vdd rise fall $thresholds] \
            held [igwave::diagnose::spice_figures [dict create times [lmap row $held {lindex $row 0}] \
                pin [lmap row $held {lindex $row 1}] out [lmap row $held {lindex $row 3}]] $vdd rise fall $thresholds]]
        set levels [igwave::diagnose::read_dc [file join $scratch dc dc.txt] $nets $samples $waveforms]
    } diagnose_test}
}

test diagnose-held-1 {NAND2xp5 A_Y_Bh with its stack net held at its own transient gives the free run's delay and slew within 0.2 ps} -body {
    lassign [dict get $diagnose_test::figures free] free_delay free_slew
    lassign [dict get $diagnose_test::figures held] held_delay held_slew
    list [expr {$free_delay > 5}] [expr {abs($held_delay - $free_delay) < 0.2}] [expr {abs($held_slew - $free_slew) < 0.2}]
} -result {1 1 1}

test diagnose-held-2 {the stack net's DC level before the edge is the transient's start within 5 mV, and it falls with the output} -body {
    set levels [dict get $diagnose_test::levels 6]
    set start [lindex [dict get $diagnose_test::waveforms nets 6] 0]
    list [expr {abs([lindex $levels 0] - $start) < 0.005}] [expr {[lindex $levels end] < 0.05}] [expr {$start > 0.5}]
} -result {1 1 1}

cleanupTests
