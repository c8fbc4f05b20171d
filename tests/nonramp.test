package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval nonramp_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] nonramp]
    file delete -force $scratch
    file mkdir $scratch

    # a judged record with transistor and model delay and slew in ps
    proc record {cell id kind spice_delay csm_delay {spice_slew 20.0} {csm_slew 20.0}} {
        dict create cell $cell arc $id pin_edge rise edge fall kind $kind name ${kind}_0 point 0 \
            slew 40 load_ff 2.0 spice [dict create delay $spice_delay slew $spice_slew] \
            csm [dict create delay $csm_delay slew $csm_slew]
    }

    proc verdicts {judgement} {
        set found {}
        dict for {key verdict} [dict get $judgement verdicts] {
            lappend found [join $key /] [dict get $verdict verdict]
        }
        return $found
    }

    proc write {name text} {
        variable scratch
        set file [file join $scratch $name]
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
        return $file
    }
}

# points

test nonramp-points-1 {the middle of both axes, then the last slew interval at the first load interval} -body {
    igwave::nonramp::arc_points {slews {5 10 20 40 80 160 320} loads {1 2 4 8 16}}
} -result {{60.0 6.0} {240.0 1.5}}

test nonramp-points-2 {an axis of two intervals fails} -body {
    igwave::nonramp::arc_points {slews {5 10 20} loads {1 2 4 8}}
} -returnCodes error -match glob -result {*has 2 intervals, at least 3 are needed}

# comparisons against the bound of 5% or 2 ps

test nonramp-compare-1 {2 ps is the bound under 40 ps: 2.001 ps misses and 1.999 ps passes} -body {
    lmap csm {32.001 31.999} {
        expr {[dict get [lindex [igwave::nonramp::comparisons [nonramp_test::record C A_Y exponential 30.0 $csm]] 0] share] > 1.0}
    }
} -result {1 0}

test nonramp-compare-2 {5% is the bound over 40 ps: 2.55 ps on 50 ps misses and 2.45 ps passes} -body {
    lmap csm {52.55 47.55} {
        expr {[dict get [lindex [igwave::nonramp::comparisons [nonramp_test::record C A_Y shoulder 50.0 $csm]] 0] share] > 1.0}
    }
} -result {1 0}

test nonramp-compare-3 {an rc record compares the source delay as a delay of its output edge} -body {
    set record [nonramp_test::record C A_Y rc 30.0 30.5]
    dict set record spice source_delay 50.0
    dict set record csm source_delay 53.0
    lmap comparison [igwave::nonramp::comparisons $record] {
        list [dict get $comparison figure] [dict get $comparison class] [format %.2f [dict get $comparison error]]
    }
} -result {{delay cell_fall 0.50} {slew fall_transition 0.00} {source_delay cell_fall 3.00}}

# worst of several

test nonramp-worst-1 {the larger share is the worst, in either order} -body {
    set small [nonramp_test::record C A_Y exponential 30.0 31.0]
    set large [nonramp_test::record C B_Y shoulder 30.0 33.0]
    list [dict get [igwave::nonramp::worst [list $small $large]] arc] \
        [dict get [igwave::nonramp::worst [list $large $small]] arc]
} -result {B_Y B_Y}

test nonramp-worst-2 {a kind or class picks among its records only} -body {
    set records [list [nonramp_test::record C A_Y exponential 30.0 31.0 20.0 23.0] \
        [nonramp_test::record C B_Y shoulder 30.0 33.0]]
    list [dict get [igwave::nonramp::worst $records exponential] figure] \
        [dict get [igwave::nonramp::worst $records {} cell_fall] arc] \
        [igwave::nonramp::worst $records pi]
} -result {slew B_Y {}}

test nonramp-move-1 {the larger move of delay and slew, in either order} -body {
    list [dict get [igwave::nonramp::move {delay 33.0 slew 20.5} {delay 30.0 slew 20.0}] figure] \
        [dict get [igwave::nonramp::move {delay 30.5 slew 23.0} {delay 30.0 slew 20.0}] figure] \
        [format %.3f [dict get [igwave::nonramp::move {delay 30.5 slew 23.0} {delay 30.0 slew 20.0}] share]]
} -result {delay slew 1.500}

test nonramp-spread-1 {least, mean and greatest in any order, and an empty list fails} -body {
    list [igwave::nonramp::spread {3.0 1.0 2.0}] [catch {igwave::nonramp::spread {}} message] $message
} -result {{1.0 2.0 3.0} 1 {no values to spread}}

# verdicts against the list

test nonramp-judge-1 {an unlisted miss fails and a pass does not} -body {
    set records [list [nonramp_test::record C A_Y exponential 30.0 33.0] [nonramp_test::record C A_Y pi 30.0 30.5] \
        [nonramp_test::record C B_Y rc 30.0 30.5] [nonramp_test::record C B_Y spef 30.0 30.2]]
    set judgement [igwave::nonramp::judge C {{C A_Y} {C B_Y}} $records {}]
    list [nonramp_test::verdicts $judgement] [llength [dict get $judgement failures]] \
        [string match "C A_Y misses the non_ramp check and is not listed: exponential delay of output fall*" \
            [lindex [dict get $judgement failures] 0]]
} -result {{C/A_Y/non_ramp miss C/B_Y/non_ramp pass C/A_Y/rc_load pass C/B_Y/rc_load pass} 1 1}

test nonramp-judge-2 {a listed miss passes the check under its own key only} -body {
    set records [list [nonramp_test::record C A_Y exponential 30.0 33.0] [nonramp_test::record C A_Y pi 30.0 33.0]]
    set row "misses: csm exponential delay of output fall at 40 ps and 2 fF, 33.0 ps against ngspice 30.0 ps (+3.000 ps, 1.500 of the bound)"
    set judgement [igwave::nonramp::judge C {{C A_Y}} $records [dict create non_ramp [dict create C [dict create A_Y $row]]]]
    list [nonramp_test::verdicts $judgement] [lmap failure [dict get $judgement failures] {lrange $failure 0 6}]
} -result {{C/A_Y/non_ramp {miss, listed} C/A_Y/rc_load miss} {{C A_Y misses the rc_load check and}}}

test nonramp-judge-3 {a listed arc that passes fails} -body {
    set records [list [nonramp_test::record C A_Y exponential 30.0 30.5] [nonramp_test::record C A_Y spef 30.0 30.5]]
    set judgement [igwave::nonramp::judge C {{C A_Y}} $records {rc_load {C {A_Y 1}}}]
    list [nonramp_test::verdicts $judgement] [string match "C A_Y is listed as rc_load:C/A_Y but passes: spef delay*" \
        [lindex [dict get $judgement failures] 0]]
} -result {{C/A_Y/non_ramp pass C/A_Y/rc_load {passes, listed}} 1}

test nonramp-judge-4 {a listed arc of a cell checked that the check did not run fails, and so does an arc without figures} -body {
    set records [list [nonramp_test::record C A_Y exponential 30.0 30.5]]
    set judgement [igwave::nonramp::judge C {{C A_Y}} $records {non_ramp {C {Z_Y 1}}}]
    dict get $judgement failures
} -result {{non_ramp:C/Z_Y is listed but the check has no such written arc} {C A_Y has no rc_load figures}}

test nonramp-judge-6 {a listed arc of a cell not checked is left alone} -body {
    set records [list [nonramp_test::record C A_Y exponential 30.0 30.5] [nonramp_test::record C A_Y pi 30.0 30.5]]
    dict get [igwave::nonramp::judge C {{C A_Y}} $records {non_ramp {D {A_Y 1}}}] failures
} -result {}

test nonramp-judge-7 {a listed miss of its row's case within 0.1 of its share passes the check, just past it fails} -body {
    set row "misses the non-ramp check: csm rc slew of output rise at 280 ps and 0.54 fF, 63.0 ps against ngspice 59.8 ps (+3.2 ps, 1.200 of the bound), in make check"
    lmap csm {32.598 32.602} {
        set records [list [nonramp_test::record C A_Y rc 30.0 $csm] [nonramp_test::record C A_Y pi 30.0 30.5]]
        llength [dict get [igwave::nonramp::judge C {{C A_Y}} $records [dict create non_ramp [dict create C [dict create A_Y $row]]]] failures]
    }
} -result {0 1}

test nonramp-judge-8 {a listed arc that misses by a case its row does not name fails, and so does a row without its case and share} -body {
    set row "misses the non-ramp check: csm rc slew of output rise at 280 ps and 0.54 fF, 63.0 ps against ngspice 59.8 ps (+3.2 ps, 1.200 of the bound), in make check"
    set records [list [nonramp_test::record C A_Y rc 30.0 32.2] [nonramp_test::record C A_Y shoulder 30.0 32.1] \
        [nonramp_test::record C A_Y pi 30.0 30.5]]
    set other [dict get [igwave::nonramp::judge C {{C A_Y}} $records [dict create non_ramp [dict create C [dict create A_Y $row]]]] failures]
    set bare [dict get [igwave::nonramp::judge C {{C A_Y}} $records [dict create non_ramp {C {A_Y {misses somewhere}}}]] failures]
    list [string match "C A_Y misses past its row non_ramp:C/A_Y: shoulder delay *, where the row lists a miss of the rc case" \
            [lindex $other 0]] \
        [string match "*the row does not give the case and the share of the bound of its miss" [lindex $bare 0]]
} -result {1 1}

test nonramp-judge-9 {a row that names two cases covers a miss of each within 0.1 of its own share, fails just past it, and fails on a third case} -body {
    set row [join {
        "misses the non-ramp check: csm rc slew of output rise at 280 ps and 0.54 fF, 63.0 ps against ngspice 59.8 ps (+3.2 ps, 1.200 of the bound), in make check;"
        "csm shoulder delay of output rise at 280 ps and 0.54 fF, 32.2 ps against ngspice 30.0 ps (+2.2 ps, 1.100 of the bound)"
    }]
    set lines [lmap csm {32.398 32.402} {
        set records [list [nonramp_test::record C A_Y rc 30.0 32.598] [nonramp_test::record C A_Y shoulder 30.0 $csm] \
            [nonramp_test::record C A_Y pi 30.0 30.5]]
        llength [dict get [igwave::nonramp::judge C {{C A_Y}} $records [dict create non_ramp [dict create C [dict create A_Y $row]]]] failures]
    }]
    set records [list [nonramp_test::record C A_Y rc 30.0 32.2] [nonramp_test::record C A_Y exponential 30.0 32.1] \
        [nonramp_test::record C A_Y pi 30.0 30.5]]
    set third [dict get [igwave::nonramp::judge C {{C A_Y}} $records [dict create non_ramp [dict create C [dict create A_Y $row]]]] failures]
    lappend lines [string match "C A_Y misses past its row non_ramp:C/A_Y: exponential delay *, where the row lists a miss of the rc, shoulder case" \
        [lindex $third 0]]
} -result {0 1 1}

test nonramp-judge-10 {a case named twice is held to its larger share, in either order: a miss at 1.299 of the bound passes under 1.000 and 1.200, one at 1.301 fails} -body {
    set low "csm rc slew of output rise at 280 ps and 0.54 fF, 61.8 ps against ngspice 59.8 ps (+2.0 ps, 1.000 of the bound)"
    set high "csm rc slew of output rise at 280 ps and 0.54 fF, 63.0 ps against ngspice 59.8 ps (+3.2 ps, 1.200 of the bound)"
    set lines {}
    foreach row [list "misses the non-ramp check: $low; $high" "misses the non-ramp check: $high; $low"] {
        foreach csm {32.598 32.602} {
            set records [list [nonramp_test::record C A_Y rc 30.0 $csm] [nonramp_test::record C A_Y pi 30.0 30.5]]
            lappend lines [llength [dict get [igwave::nonramp::judge C {{C A_Y}} $records \
                [dict create non_ramp [dict create C [dict create A_Y $row]]]] failures]]
        }
    }
    set lines
} -result {0 1 0 1}

test nonramp-judge-5 {figures of an arc outside the check fail} -body {
    igwave::nonramp::judge C {{C A_Y}} [list [nonramp_test::record D A_Y exponential 30.0 30.5]] {}
} -returnCodes error -result {figures of D A_Y, which is not an arc of the check}

# transistor figures

test nonramp-figures-1 {a missing transistor output fails} -body {
    igwave::nonramp::transistor_figures [file join $nonramp_test::scratch none.txt] \
        {input {network {kind ideal}}} 0.7 rise fall {}
} -returnCodes error -match glob -result {*none.txt*}

test nonramp-figures-2 {a garbled transistor output fails} -body {
    set file [nonramp_test::write garbled.txt "0 0 0 0.7\n1e-12 0.1 1e-12 word\n"]
    igwave::nonramp::transistor_figures $file {input {network {kind ideal}}} 0.7 rise fall \
        [igwave::header::read [file join $nonramp_test::project tests cases header_good.lib]]
} -returnCodes error -match glob -result {*garbled.txt*}

# the rc input against ngspice on NAND2xp5 A_Y_Bh

namespace eval nonramp_test {
    variable kit [igwave::kit::open]
    variable vdd [dict get $kit vdd]
    variable cell NAND2xp5_ASAP7_75t_R
    variable netlist [igwave::kit::cell_netlist $kit $cell [file join $scratch $cell.sp]]
    variable context [dict create kit $kit cell $cell netlist $netlist ports [igwave::kit::cell_ports $kit $cell] \
        inputs {A B} outputs Y]
    variable arc {id A_Y_Bh related A output Y side {B 1} sense negative_unate stage {kind single nodes {A Y}}}
    variable header [igwave::header::read [igwave::kit::reference_liberty $kit $cell]]
    variable rc {kind rc r1 15e3 c1 0.5e-15 r2 15e3}

    proc input {pin_edge network} {
        variable header
        variable vdd
        dict create waveform [igwave::waveform::edge ramp $pin_edge 40e-12 $header $vdd] network $network
    }

    variable cases [list \
        rc_rise rise [input rise $rc] [igwave::load::capacitor 2e-15] \
        rc_fall fall [input fall $rc] [igwave::load::capacitor 2e-15] \
        rc_open rise [input rise [dict merge $rc {extra 0.2e-15}]] [igwave::load::capacitor 2e-15] \
        shoulder rise [dict create waveform [igwave::waveform::edge shoulder rise 40e-12 $header $vdd 20e-12] \
            network {kind ideal}] [igwave::load::capacitor 2e-15]]
    variable runs [igwave::characterize::arc_runs $context $arc [file join $scratch runs]]
    foreach {name pin_edge input load} $cases {
        lappend runs [igwave::extract::stimulus_run $context $arc $pin_edge $input $load $name \
            [file join $scratch tran $name]]
    }
    variable results [igwave::spice::run $runs -jobs 2 -root [file join $scratch run] \
        -spiceinit [dict get $kit spiceinit] -label nonramp]

    proc model {} {
        variable model
        variable cell
        variable arc
        variable vdd
        variable scratch
        if {![info exists model]} {
            set model [igwave::characterize::build_model $cell $arc $vdd [file join $scratch runs]]
        }
        return $model
    }

    proc spice {name} {
        variable results
        variable cases
        variable scratch
        variable vdd
        variable header
        if {![dict get $results $name ok]} {
            error "run $name failed: [dict get $results $name reason]"
        }
        set k [expr {[lsearch -exact $cases $name]}]
        lassign [lrange $cases $k [expr {$k + 3}]] name pin_edge input load
        igwave::nonramp::transistor_figures [file join $scratch tran $name tran.txt] [dict create input $input] \
            $vdd $pin_edge [expr {$pin_edge eq "rise" ? "fall" : "rise"}] $header
    }

    proc csm {name {model {}}} {
        variable cases
        variable header
        if {$model eq ""} {
            set model [model]
        }
        set k [lsearch -exact $cases $name]
        lassign [lrange $cases $k [expr {$k + 3}]] name pin_edge input load
        dict remove [igwave::nonramp::model_figures $model [dict create input $input load $load] $pin_edge $header] \
            cpu nodes
    }

    # each figure of the model within the bound of ngspice's
    proc within {name} {
        set direct [spice $name]
        set model [csm $name]
        lmap figure [lsort [dict keys $direct]] {
            expr {abs([dict get $model $figure] - [dict get $direct $figure]) <= [igwave::refine::bound [dict get $direct $figure]]}
        }
    }
}

test nonramp-rc-1 {pin rise through 15 kohm, 0.5 fF and 15 kohm: delay, pin slew, slew and source delay within the bound} -body {
    nonramp_test::within rc_rise
} -result {1 1 1 1}

test nonramp-rc-2 {pin fall through the same network: every figure within the bound} -body {
    nonramp_test::within rc_fall
} -result {1 1 1 1}

test nonramp-rc-3 {the source delay is the pin delay plus the network's, which takes more than 10 ps here} -body {
    set figures [nonramp_test::spice rc_rise]
    expr {[dict get $figures source_delay] - [dict get $figures delay] > 10.0}
} -result 1

test nonramp-rc-4 {0.2 fF more at the pin moves the source delay past the bound in ngspice and in the model alike} -body {
    set spice_shift [expr {[dict get [nonramp_test::spice rc_open] source_delay] - [dict get [nonramp_test::spice rc_rise] source_delay]}]
    set model_shift [expr {[dict get [nonramp_test::csm rc_open] source_delay] - [dict get [nonramp_test::csm rc_rise] source_delay]}]
    list [expr {$spice_shift > [igwave::refine::bound [dict get [nonramp_test::spice rc_rise] source_delay]]}] \
        [expr {abs($model_shift - $spice_shift) < 0.5}]
} -result {1 1}

test nonramp-rc-5 {with the pin's model capacitances left out the source delay misses by more than the bound} -body {
    set model [nonramp_test::model]
    dict set model caps total pin 0.0
    dict for {pair value} [dict get $model caps coupling] {
        if {"pin" in $pair} {
            dict set model caps coupling $pair 0.0
        }
    }
    set direct [dict get [nonramp_test::spice rc_rise] source_delay]
    set wrong [dict get [nonramp_test::csm rc_rise $model] source_delay]
    expr {abs($wrong - $direct) > [igwave::refine::bound $direct]}
} -result 1

test nonramp-shoulder-1 {a shoulder held 20 ps at 60%: delay and slew within the bound} -body {
    nonramp_test::within shoulder
} -result {1 1}

# the predict command on the same model, in a build folder of its own

namespace eval nonramp_test {
    variable build [file join $scratch build]
    variable command [file join $project bin igwave-cellmodel]

    proc predict_build {} {
        variable build
        variable cell
        variable kit
        set folder [igwave::characterize::cell_folder $build tt $cell]
        if {![file exists [file join $folder cell.dict]]} {
            variable netlist
            file mkdir $folder
            file copy -force $netlist [file join $folder $cell.sp]
            igwave::csm::save [model] [file join $folder A_Y_Bh.csm]
            igwave::write_file [file join $folder cell.dict] [dict create \
                reference [igwave::kit::reference_liberty $kit $cell] \
                cell [dict create name $cell inputs {A B} outputs Y arcs {{id A_Y_Bh}}]]
        }
        return $build
    }

    # exit status and output of the command
    proc predict {args} {
        variable command
        set status [catch {exec tclsh $command predict -build [predict_build] {*}$args 2>@1} output]
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $status $output]
    }

    proc printed {output key} {
        if {![regexp "$key (\[-0-9.\]+) ps" $output -> value]} {
            error "no $key in [list $output]"
        }
        return $value
    }
}

test nonramp-predict-1 {predict prints the in-process figures of an rc input for one edge} -body {
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge rise -input rc:40:15000:0.5:15000 -load c:2] \
        status output
    set figures [nonramp_test::csm rc_rise]
    list $status [llength [split $output \n]] \
        [expr {abs([nonramp_test::printed $output delay] - [dict get $figures delay]) < 0.001}] \
        [expr {abs([nonramp_test::printed $output "from the source"] - [dict get $figures source_delay]) < 0.001}] \
        [expr {abs([nonramp_test::printed $output "pin slew"] - [dict get $figures pin_slew]) < 0.001}]
} -result {0 1 1 1 1}

test nonramp-predict-2 {a PWL file holding the 40 ps ramp gives the ramp's delay and slew, on both edges} -body {
    set header $nonramp_test::header
    set lines {}
    foreach pin_edge {rise fall} {
        set ramp [igwave::waveform::edge ramp $pin_edge 40e-12 $header $nonramp_test::vdd]
        set file [nonramp_test::write ramp_$pin_edge.pwl [join [lmap time [list 0 {*}[dict get $ramp breakpoints]] {
            format "%.12g %.12g" $time [{*}[dict get $ramp value] $time]}] \n]]
        lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge $pin_edge -input pwl:$file -load c:2] \
            status from_file
        lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge $pin_edge -input ramp:40 -load c:2] \
            status from_ramp
        lappend lines [expr {$from_file eq $from_ramp}]
    }
    set lines
} -result {1 1}

test nonramp-predict-3 {a falling PWL file for a rising pin fails} -body {
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge rise \
        -input pwl:[file join $nonramp_test::scratch ramp_fall.pwl] -load c:2] status output
    list $status [string match "igwave-cellmodel: *ramp_fall.pwl is a falling edge, not a pin rise" $output]
} -result {1 1}

test nonramp-predict-4 {-wave writes the output of the edge, from its start level to the other rail} -body {
    set file [file join $nonramp_test::scratch wave.txt]
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge rise -input exponential:40 -load pi:0.5:4000:2 \
        -wave $file] status output
    set rows [igwave::spice::read_vectors $file 2]
    list $status [expr {[lindex $rows 0 1] > 0.69}] [expr {abs([lindex $rows end 1]) < 0.001}] [llength [lindex $rows 0]]
} -result {0 1 1 2}

test nonramp-predict-5 {a SPEF net takes its receivers' pin capacitances from the library given} -body {
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge fall -input ramp:40 \
        -load spef:[file join $nonramp_test::project tests cases nonramp_net.spef] \
        -output [file join $nonramp_test::project liberty igwave_asap7_tt.lib]] status output
    list $status [string match "NAND2xp5_ASAP7_75t_R A_Y_Bh pin fall output rise: delay * ps, slew * ps" $output]
} -result {0 1}

test nonramp-predict-6 {predict without -load, with an unknown input kind or for an arc not characterized fails with one line} -body {
    lmap arguments {
        {NAND2xp5_ASAP7_75t_R A_Y_Bh -input ramp:40}
        {NAND2xp5_ASAP7_75t_R A_Y_Bh -input square:40 -load c:2}
        {NAND2xp5_ASAP7_75t_R B_Y_Ah -input ramp:40 -load c:2}
        {NAND2xp5_ASAP7_75t_R A_Y_Bh -input ramp:-40 -load c:2}
        {NAND2xp5_ASAP7_75t_R A_Y_Bh -input ramp:40 -load ladder:2.5:100:1}
        {NAND2xp5_ASAP7_75t_R A_Y_Bh -input ramp:40 -load c:2 -others Y=1}
    } {
        lassign [nonramp_test::predict {*}$arguments] status output
        list $status [llength [split $output \n]] [lindex [split $output :] 1]
    }
} -result {{1 1 { predict needs -load}} {1 1 { input square}} {1 1 { NAND2xp5_ASAP7_75t_R has no arc B_Y_Ah at tt (arcs}} {1 1 { ramp}} {1 1 { ladder}} {1 1 { -others names Y, which is not another output of NAND2xp5_ASAP7_75t_R}}}

test nonramp-predict-8 {an rc input of 1 ohm resistors solves as one of 1.0000001 ohm} -body {
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge rise -input rc:100:1:0.5:1 -load c:2] status whole
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge rise -input rc:100:1.0000001:0.5:1 -load c:2] \
        status near
    list $status [expr {abs([nonramp_test::printed $whole delay] - [nonramp_test::printed $near delay]) < 0.01}]
} -result {0 1}

test nonramp-predict-9 {a PWL input without -edge runs the edge of its file} -body {
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -input pwl:[file join $nonramp_test::scratch ramp_fall.pwl] \
        -load c:2] status output
    list $status [llength [split $output \n]] [string match "NAND2xp5_ASAP7_75t_R A_Y_Bh pin fall output rise:*" $output]
} -result {0 1 1}

test nonramp-predict-10 {a shoulder held for no time is the ramp} -body {
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge rise -input shoulder:40:0 -load c:2] status shoulder
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge rise -input ramp:40 -load c:2] status ramp
    list $status [expr {$shoulder eq $ramp}]
} -result {0 1}

test nonramp-predict-11 {an arc the list names is printed with its row} -body {
    set pending [nonramp_test::write pending "non_ramp:NAND2xp5_ASAP7_75t_R/A_Y_Bh/tt misses by 1.2 of the bound\narc:NAND2xp5_ASAP7_75t_R/B_Y_Ah/tt other arc\n"]
    lassign [nonramp_test::predict NAND2xp5_ASAP7_75t_R A_Y_Bh -edge rise -input ramp:40 -load c:2 -pending $pending] \
        status output
    list $status [lrange [split $output \n] 1 end]
} -match glob -result {0 {{listed in *pending: non_ramp:NAND2xp5_ASAP7_75t_R/A_Y_Bh/tt misses by 1.2 of the bound}}}

test nonramp-predict-7 {an option of predict given to another command fails} -body {
    set status [catch {exec tclsh $nonramp_test::command study -input ramp:40 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {igwave-cellmodel: option -input belongs to predict}}

cleanupTests
