package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval gate_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] gate]
    file delete -force $scratch
    file mkdir $scratch

    variable cell NAND2xp5_ASAP7_75t_R

    proc copy {name} {
        variable project
        variable scratch
        set folder [file join $scratch $name]
        file mkdir $folder
        foreach part {bin lib decks signoff} {
            file copy [file join $project $part] $folder
        }
        file mkdir [file join $folder tests cases]
        foreach case {unseen_points_added.txt nonramp_net.spef} {
            file copy [file join $project tests cases $case] [file join $folder tests cases]
        }
        return $folder
    }

    proc patched {folder patch} {
        variable project
        exec patch -p1 -d $folder -i [file join $project tests faults $patch]
    }

    # exit status, standard output and standard error lines of a command
    proc run {folder args} {
        set log [file join $folder command.log]
        set here [pwd]
        cd $folder
        try {
            set status [catch {exec tclsh bin/igwave-cellmodel {*}$args 2> $log} output options]
        } finally {
            cd $here
        }
        if {$status} {
            set errorcode [dict get $options -errorcode]
            set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : $errorcode}]
        }
        set channel [open $log r]
        set lines [lsearch -all -inline -not [split [read $channel] \r\n] {}]
        close $channel
        return [list $status $output $lines]
    }

    # verdict of each arc as the check stored it
    proc verdicts {folder {check unseen_points}} {
        set file [file join $folder build study tt $check.dict]
        if {![file exists $file]} {
            return "no verdicts stored"
        }
        set channel [open $file r]
        set stored [read $channel]
        close $channel
        set found {}
        dict for {key verdict} [dict get $stored verdicts] {
            lappend found [join [lrange $key 1 end] /] [dict get $verdict verdict]
        }
        return $found
    }
}

test gate-patch-1 {each fault patch begins by saying it is a deliberate test bug} -body {
    lmap patch {unseen_listed_pass.patch unseen_unlisted_miss.patch non_ramp_listed_pass.patch
            rc_input_pin_open.patch net_caps_at_driver.patch} {
        set channel [open [file join $gate_test::project tests faults $patch] r]
        set first [gets $channel]
        close $channel
        string match "Deliberate test bug:*" $first
    }
} -result {1 1 1 1 1}

test gate-clean-1 {the clean copy is characterized, written and passes the unseen-point check} -body {
    set folder [gate_test::copy clean]
    set statuses {}
    foreach command {characterize liberty {study -check unseen}} {
        lassign [gate_test::run $folder {*}$command -jobs 2 $gate_test::cell] status output lines
        lappend statuses $status
    }
    list $statuses [string match "unseen points: 36 points, 0 failures*" $output] [gate_test::verdicts $folder]
} -result {{0 0 0} 1 {A_Y_Bh pass B_Y_Ah pass}}

# the patch touches only the list, so the clean copy's models are reused
test gate-listed-1 {B_Y_Ah listed though it passes: the writer leaves it out and writes A_Y_Bh alone} -body {
    set folder [gate_test::copy listed_pass]
    file mkdir [file join $folder build]
    file copy [file join $gate_test::scratch clean build models] [file join $folder build]
    gate_test::patched $folder unseen_listed_pass.patch
    lassign [gate_test::run $folder liberty -jobs 2 $gate_test::cell] status output lines
    set groups [igwave::header::cell_tables [file join $folder build liberty tt igwave_asap7_tt.lib] $gate_test::cell]
    list $status [lmap group $groups {dict get $group related_pin}]
} -result {0 A}

test gate-listed-2 {B_Y_Ah listed though it passes: the check, on the clean copy's library, fails naming the arc} -body {
    set folder [file join $gate_test::scratch listed_pass]
    lassign [gate_test::run $folder study -check unseen -jobs 2 \
        -output [file join $gate_test::scratch clean build liberty tt igwave_asap7_tt.lib] $gate_test::cell] \
        status output lines
    list $status [lsearch -all -inline -glob $lines "$gate_test::cell *"] [lindex $lines end] \
        [gate_test::verdicts $folder]
} -match glob -result [list 1 [list "NAND2xp5_ASAP7_75t_R B_Y_Ah is listed but passes at every unseen point: *"] \
    "igwave-cellmodel: the unseen-point check has 1 failure" {A_Y_Bh pass B_Y_Ah {passes, listed}}]

test gate-unlisted-1 {delay tables 10% slow: characterize and liberty pass, the check fails naming both arcs} -body {
    set folder [gate_test::copy unlisted_miss]
    gate_test::patched $folder unseen_unlisted_miss.patch
    set statuses {}
    foreach command {characterize liberty {study -check unseen}} {
        lassign [gate_test::run $folder {*}$command -jobs 2 $gate_test::cell] status output lines
        lappend statuses $status
    }
    list $statuses [lsearch -all -inline -glob $lines "$gate_test::cell *"] [lindex $lines end] \
        [gate_test::verdicts $folder]
} -match glob -result [list {0 0 1} [list "NAND2xp5_ASAP7_75t_R A_Y_Bh misses and is not listed: table delay *" \
    "NAND2xp5_ASAP7_75t_R B_Y_Ah misses and is not listed: table delay *"] \
    "igwave-cellmodel: the unseen-point check has 2 failures" {A_Y_Bh miss B_Y_Ah miss}]

# The non-ramp check needs INVx1 in the library, the receiver of its SPEF net
# besides NAND2xp5. The patches below touch the list and the model's circuit
# only, so the clean copy's models are reused.
namespace eval gate_test {
    proc with_models {name patch} {
        variable scratch
        set folder [copy $name]
        file mkdir [file join $folder build]
        file copy [file join $scratch clean build models] [file join $folder build]
        patched $folder $patch
        return $folder
    }
}

test gate-nonramp-clean-1 {with INVx1 added to the clean copy, the non-ramp check of NAND2xp5 passes} -body {
    set folder [file join $gate_test::scratch clean]
    set statuses {}
    foreach command [list {characterize INVx1_ASAP7_75t_R} [list liberty $gate_test::cell INVx1_ASAP7_75t_R] \
            [list study -check non_ramp $gate_test::cell]] {
        lassign [gate_test::run $folder {*}$command -jobs 2] status output lines
        lappend statuses $status
    }
    list $statuses [string match "non-ramp inputs and RC loads: 32 points, 0 failures*" $output] \
        [gate_test::verdicts $folder non_ramp]
} -result {{0 0 0} 1 {A_Y_Bh/non_ramp pass B_Y_Ah/non_ramp pass A_Y_Bh/rc_load pass B_Y_Ah/rc_load pass}}

test gate-nonramp-listed-1 {B_Y_Ah listed as a non-ramp miss though it passes: the writer keeps the arc, and the check fails naming it} -body {
    set folder [gate_test::with_models nonramp_listed non_ramp_listed_pass.patch]
    lassign [gate_test::run $folder liberty -jobs 2 $gate_test::cell INVx1_ASAP7_75t_R] status output lines
    set groups [igwave::header::cell_tables [file join $folder build liberty tt igwave_asap7_tt.lib] $gate_test::cell]
    set written [list $status [lmap group $groups {dict get $group related_pin}]]
    lassign [gate_test::run $folder study -check non_ramp -jobs 2 $gate_test::cell] status output lines
    list $written $status [lsearch -all -inline -glob $lines "$gate_test::cell *"] [lindex $lines end] \
        [gate_test::verdicts $folder non_ramp]
} -match glob -result [list {0 {A B}} 1 \
    [list "NAND2xp5_ASAP7_75t_R B_Y_Ah is listed as non_ramp:NAND2xp5_ASAP7_75t_R/B_Y_Ah but passes: *"] \
    "igwave-cellmodel: the non-ramp check has 1 failure" \
    {A_Y_Bh/non_ramp pass B_Y_Ah/non_ramp {passes, listed} A_Y_Bh/rc_load pass B_Y_Ah/rc_load pass}]

test gate-nonramp-pin-1 {pin capacitances left out behind the rc network: the check fails naming both arcs by their source delay} -body {
    set folder [gate_test::with_models nonramp_pin rc_input_pin_open.patch]
    gate_test::run $folder liberty -jobs 2 $gate_test::cell INVx1_ASAP7_75t_R
    lassign [gate_test::run $folder study -check non_ramp -jobs 2 $gate_test::cell] status output lines
    list $status [lsearch -all -inline -glob $lines "$gate_test::cell *"] [gate_test::verdicts $folder non_ramp]
} -match glob -result [list 1 [list \
    "NAND2xp5_ASAP7_75t_R A_Y_Bh misses the non_ramp check and is not listed: rc source delay *" \
    "NAND2xp5_ASAP7_75t_R B_Y_Ah misses the non_ramp check and is not listed: rc source delay *"] \
    {A_Y_Bh/non_ramp miss B_Y_Ah/non_ramp miss A_Y_Bh/rc_load pass B_Y_Ah/rc_load pass}]

test gate-nonramp-net-1 {net capacitors at the driver in the model: the check fails naming both arcs under a resistive load} -body {
    set folder [gate_test::with_models nonramp_net net_caps_at_driver.patch]
    gate_test::run $folder liberty -jobs 2 $gate_test::cell INVx1_ASAP7_75t_R
    lassign [gate_test::run $folder study -check non_ramp -jobs 2 $gate_test::cell] status output lines
    list $status [lsearch -all -inline -glob $lines "$gate_test::cell *"] [gate_test::verdicts $folder non_ramp]
} -match glob -result [list 1 [list \
    "NAND2xp5_ASAP7_75t_R A_Y_Bh misses the rc_load check and is not listed: *" \
    "NAND2xp5_ASAP7_75t_R B_Y_Ah misses the rc_load check and is not listed: *"] \
    {A_Y_Bh/non_ramp pass B_Y_Ah/non_ramp pass A_Y_Bh/rc_load miss B_Y_Ah/rc_load miss}]

cleanupTests
