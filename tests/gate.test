package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval gate_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test gate]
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
        file copy [file join $project tests cases unseen_points_added.txt] [file join $folder tests cases]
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
    proc verdicts {folder} {
        set file [file join $folder build study tt unseen_points.dict]
        if {![file exists $file]} {
            return "no verdicts stored"
        }
        set channel [open $file r]
        set stored [read $channel]
        close $channel
        set found {}
        dict for {key verdict} [dict get $stored verdicts] {
            lappend found [lindex $key 1] [dict get $verdict verdict]
        }
        return $found
    }
}

test gate-patch-1 {each fault patch begins by saying it is a deliberate test bug} -body {
    lmap patch {unseen_listed_pass.patch unseen_unlisted_miss.patch} {
        set channel [open [file join $gate_test::project tests faults $patch] r]
        set first [gets $channel]
        close $channel
        string match "Deliberate test bug:*" $first
    }
} -result {1 1}

test gate-clean-1 {the clean copy is characterized, written and passes the unseen-point check} -body {
    set folder [gate_test::copy clean]
    set statuses {}
    foreach command {characterize liberty study} {
        lassign [gate_test::run $folder $command -jobs 2 $gate_test::cell] status output lines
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
    lassign [gate_test::run $folder study -jobs 2 \
        -output [file join $gate_test::scratch clean build liberty tt igwave_asap7_tt.lib] $gate_test::cell] \
        status output lines
    list $status [lsearch -all -inline -glob $lines "$gate_test::cell *"] [lindex $lines end] \
        [gate_test::verdicts $folder]
} -match glob -result [list 1 [list "NAND2xp5_ASAP7_75t_R B_Y_Ah is listed but passes at every unseen point: *"] \
    "igwave-cellmodel: 1 arcs fail the unseen-point check" {A_Y_Bh pass B_Y_Ah {passes, listed}}]

test gate-unlisted-1 {delay tables 10% slow: characterize and liberty pass, the check fails naming both arcs} -body {
    set folder [gate_test::copy unlisted_miss]
    gate_test::patched $folder unseen_unlisted_miss.patch
    set statuses {}
    foreach command {characterize liberty study} {
        lassign [gate_test::run $folder $command -jobs 2 $gate_test::cell] status output lines
        lappend statuses $status
    }
    list $statuses [lsearch -all -inline -glob $lines "$gate_test::cell *"] [lindex $lines end] \
        [gate_test::verdicts $folder]
} -match glob -result [list {0 0 1} [list "NAND2xp5_ASAP7_75t_R A_Y_Bh misses and is not listed: table delay *" \
    "NAND2xp5_ASAP7_75t_R B_Y_Ah misses and is not listed: table delay *"] \
    "igwave-cellmodel: 2 arcs fail the unseen-point check" {A_Y_Bh miss B_Y_Ah miss}]

cleanupTests
