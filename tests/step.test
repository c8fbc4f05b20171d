package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval step_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] step]
    file delete -force $scratch
    file mkdir $scratch
    variable kit [igwave::kit::open]
    variable vdd [dict get $kit vdd]
    variable cells {NAND2xp5_ASAP7_75t_R AOI22xp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_SL
        BUFx8_ASAP7_75t_SL INVx1_ASAP7_75t_R FAx1_ASAP7_75t_L}
    variable steps {fine 1e-13 coarse 1e-12}
    variable product_step [dict get $igwave::extract::settings transient_step]

    # each cell's first two-stage arc, or its first arc, at the slowest and
    # the fastest point of its kit grid, both pin edges, at both steps
    variable points {}
    variable runs {}
    foreach cell $cells {
        set prepared [igwave::characterize::prepare $kit $cell $scratch]
        set chosen [lindex [dict get $prepared arcs] 0]
        foreach arc [dict get $prepared arcs] {
            if {[dict get $arc stage kind] ne "single"} {
                set chosen $arc
                break
            }
        }
        set reference [igwave::kit::reference_liberty $kit $cell]
        set thresholds [igwave::header::read $reference]
        set grid [igwave::header::cell_grid $reference $cell]
        set slews [dict get $grid slews]
        set loads [dict get $grid loads]
        foreach {point slew load} [list slowest [lindex $slews end] [lindex $loads end] \
                fastest [lindex $slews 0] [lindex $loads 0]] {
            foreach pin_edge {rise fall} {
                set key [list $cell [dict get $chosen id] $point $pin_edge]
                dict set points $key [dict create arc $chosen thresholds $thresholds slew $slew load $load]
                dict for {tag step} $steps {
                    dict set igwave::extract::settings transient_step $step
                    set name step_${cell}_${point}_${pin_edge}_$tag
                    lappend runs [igwave::extract::transient_run [dict get $prepared context] $chosen $thresholds \
                        $pin_edge [expr {$slew * 1e-12}] [expr {$load * 1e-15}] $name [file join $scratch $name]]
                }
            }
        }
    }
    dict set igwave::extract::settings transient_step $product_step
    variable results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
        -spiceinit [dict get $kit spiceinit] -label step]

    # delay and slew in ps of one run
    proc figures {key tag} {
        variable results
        variable scratch
        variable vdd
        variable points
        lassign $key cell id point pin_edge
        set name step_${cell}_${point}_${pin_edge}_$tag
        set result [dict get $results $name]
        if {![dict get $result ok]} {
            error "run $name failed: [dict get $result reason]"
        }
        set arc [dict get $points $key arc]
        set out_edge [igwave::csm::out_edge [dict create arc $arc] $pin_edge]
        igwave::study::transistor_figures [file join $scratch $name tran.txt] $vdd $pin_edge $out_edge \
            [dict get $points $key thresholds]
    }
}

test step-1 {the product's transient step is 1 ps} -body {
    dict get $igwave::extract::settings transient_step
} -result 1e-12

test step-2 {at each cell's slowest and fastest kit grid point, both pin edges, delay and slew at a 1 ps step are within 0.05 ps of a 0.1 ps run} -body {
    set misses {}
    dict for {key point} $step_test::points {
        foreach fine [step_test::figures $key fine] coarse [step_test::figures $key coarse] what {delay slew} {
            if {abs($coarse - $fine) > 0.05} {
                lappend misses [list {*}$key $what [format "%.3f against %.3f ps" $coarse $fine]]
            }
        }
    }
    list [dict size $step_test::points] $misses
} -result {28 {}}

test step-3 {the 0.1 ps and 1 ps decks of a point differ in their .tran line alone} -body {
    set context [dict create kit $step_test::kit cell INVx1_ASAP7_75t_R netlist inv.sp ports {VSS VDD A Y} \
        inputs A outputs Y]
    set arc {id A_Y related A output Y side {} sense negative_unate}
    set thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50 slew_lower_threshold_pct_rise 10
        slew_upper_threshold_pct_rise 90 slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 1}
    set decks {}
    foreach step {1e-13 1e-12} {
        dict set igwave::extract::settings transient_step $step
        lappend decks [dict get [igwave::extract::transient_run $context $arc $thresholds rise 2e-11 1e-15 x x] deck]
    }
    dict set igwave::extract::settings transient_step $step_test::product_step
    lassign $decks fine coarse
    set strip {deck {regsub -line {^\.tran .*$} $deck {}}}
    list [expr {$fine eq $coarse}] [expr {[apply $strip $fine] eq [apply $strip $coarse]}] \
        [regexp {\.tran 1e-13 \S+ 0 1e-13} $fine] [regexp {\.tran 1e-12 \S+ 0 1e-12} $coarse]
} -result {0 1 1 1}

test step-4 {a transient stops half a step off the step grid, as at BUFx8's 280 ps and 276.48 fF, where ngspice ended on a step too small at a stop 0.2 ps off it} -body {
    set context [dict create kit $step_test::kit cell BUFx8_ASAP7_75t_SL netlist buf.sp ports {VSS VDD A Y} \
        inputs A outputs Y]
    set arc {id A_Y related A output Y side {} sense positive_unate}
    set thresholds {slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 90 slew_derate_from_library 1}
    set deck [dict get [igwave::extract::transient_run $context $arc $thresholds fall 2.8e-10 2.7648e-13 x x] deck]
    regexp {\.tran (\S+) (\S+) 0} $deck -> step stop
    # 2 x 350 ps + 100 ps + 40 ps/fF x 276.48 fF = 11859.2 ps, up to 11860 steps and a half
    set fraction [expr {$stop / $step - floor($stop / $step)}]
    list $step $stop [expr {abs($fraction - 0.5) < 1e-6}]
} -result {1e-12 1.18605e-08 1}

namespace delete step_test
cleanupTests
