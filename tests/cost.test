package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval cost_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test cost]
    file delete -force $scratch
    file mkdir $scratch
    variable kit_slews {5 10 20 40 80 160 320}
    variable xp5_loads {0.36 0.72 1.44 2.88 5.76 11.52 23.04}

    proc entry {runs analyses cpu} {
        dict create runs $runs analyses $analyses cpu $cpu seconds $cpu
    }

    # a cell dict as characterize writes it, with the cost record only
    proc cell_dict {name arcs failed} {
        variable kit_slews
        variable xp5_loads
        dict create name $name arcs $arcs failed $failed grid [dict create slews $kit_slews loads $xp5_loads] \
            cost [dict create logic [list [entry 1 4 0.5]] span [list [entry 2 2 0.5]] dc [list [entry 1 1 1.25] [entry 1 1 1.0]] \
                cap [list [entry 1 1 2.0] [entry 1 1 2.25]] tables [list [entry 1 338 10.0] [entry 1 338 12.5]]]
    }

    # a child tclsh that spins for a fixed count, about half a second of CPU,
    # and writes the user and system time that the kernel counts for itself
    variable spinner {
        set x 0.0
        for {set i 0} {$i < 400000} {incr i} {
            set x [expr {$x + sin($x)}]
        }
        set channel [open /proc/self/stat r]
        set fields [split [lindex [split [read $channel] )] 1]]
        close $channel
        set ticks [expr {[lindex $fields 12] + [lindex $fields 13]}]
        set channel [open own.txt w]
        puts $channel "[expr {$ticks / 100.0}] 1"
        close $channel
    }
}

# brute-force count by hand

test cost-count-1 {NAND2xp5: 2 arcs x 2 edges x 7 slews x 7 loads = 196 transients} -body {
    igwave::cost::brute_force_count 2 $cost_test::kit_slews $cost_test::xp5_loads
} -result 196

test cost-count-2 {AOI22xp5: 12 arcs x 2 edges x 49 points = 1176 transients} -body {
    igwave::cost::brute_force_count 12 $cost_test::kit_slews $cost_test::xp5_loads
} -result 1176

test cost-count-3 {an arc count that is no count fails} -body {
    igwave::cost::brute_force_count two $cost_test::kit_slews $cost_test::xp5_loads
} -returnCodes error -result {arc count two is not a count}

# totals

test cost-total-1 {runs, analyses and CPU add up} -body {
    set total [igwave::cost::total [list [cost_test::entry 1 4 0.5] [cost_test::entry 1 338 10.25]] test]
    list [dict get $total runs] [dict get $total analyses] [dict get $total cpu]
} -result {2 342 10.75}

test cost-total-2 {a run without its CPU time fails, it is no zero} -body {
    igwave::cost::total [list [cost_test::entry 1 4 0.5] {runs 1 analyses 1 cpu {} seconds 0.2}] "NAND2 runs"
} -returnCodes error -result {NAND2 runs: a run has no cpu figure}

test cost-cell-1 {a cell's ngspice and table figures, with a failed arc counted in the brute force} -body {
    set cost [igwave::cost::cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R {{id A_Y_Bh}} {B_Y_Ah {dc run failed}}]]
    list [dict get $cost arcs] [dict get $cost spice] [dict get $cost tables] [dict get $cost brute_force]
} -result {2 {runs 7 analyses 10 cpu 7.5} {runs 2 analyses 676 cpu 22.5} 196}

test cost-cell-2 {a cell without its cost record fails} -body {
    set cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R {} {}]
    igwave::cost::cell [dict remove $cell cost]
} -returnCodes error -result {NAND2xp5_ASAP7_75t_R has no cost record}

test cost-cell-3 {a cell without the cost of its DC runs fails} -body {
    set cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R {} {}]
    dict unset cell cost dc
    igwave::cost::cell $cell
} -returnCodes error -result {NAND2xp5_ASAP7_75t_R has no cost of its dc runs}

# report figures by hand: 10 s over 5 brute-force runs is 2 s a run, so
# NAND2's 196 transients are 392 s

test cost-report-1 {brute-force seconds are the measured mean times the count} -body {
    set cost [igwave::cost::cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R {{id A_Y_Bh} {id B_Y_Ah}} {}]]
    set brute {runs 5 analyses 5 cpu 10.0 cell NAND2xp5_ASAP7_75t_R arc A_Y_Bh}
    set text [igwave::cost::report [list $cost] $brute tt "a test"]
    set row [lindex [regexp -inline -line {^NAND2xp5_ASAP7_75t_R .*$} $text] 0]
    list [lrange $row 1 end] [string match "*5 transients, 10.0 CPU seconds, 2.000 seconds a transient*" $text]
} -result {{2 7 10 7.5 676 22.5 196 392} 1}

test cost-report-2 {the wall time line gives the record's figures and the CPU sums of every cell} -body {
    set costs [list [igwave::cost::cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R {{id A_Y_Bh}} {}]] \
        [igwave::cost::cell [cost_test::cell_dict INVx1_ASAP7_75t_R {{id A_Y}} {}]]]
    set brute {runs 5 analyses 5 cpu 10.0 cell NAND2xp5_ASAP7_75t_R arc A_Y_Bh}
    set wall {cells {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} jobs 2 spice 30.4 tables 12.6 total 44.0 date {2026-12-20 03:00}}
    set text [igwave::cost::report $costs $brute tt "a test" $wall]
    list [lrange [lindex [regexp -inline -line {^all .*$} $text] 0] 1 end] \
        [regexp {took 44 s wall with 2 jobs: 30 s for the ngspice runs \(15 CPU s\) and 13 s for the table integrations \(45 CPU s\)} $text]
} -result {{15.0 45.0} 1}

test cost-wall-1 {a wall record of other cells, a missing record and a garbled time fail} -body {
    set file [file join $cost_test::scratch wall.dict]
    set channel [open $file w]
    puts $channel {cells {NAND2xp5_ASAP7_75t_R} jobs 2 spice 30.4 tables 12.6 total 44.0 date {2026-12-20 03:00}}
    close $channel
    set found [list [dict get [igwave::cost::wall $file NAND2xp5_ASAP7_75t_R] total]]
    lappend found [catch {igwave::cost::wall $file {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R}} message] $message
    lappend found [catch {igwave::cost::wall [file join $cost_test::scratch nosuch.dict] NAND2xp5_ASAP7_75t_R} message] $message
    set channel [open $file w]
    puts $channel {cells {NAND2xp5_ASAP7_75t_R} jobs 2 spice 30.4 tables 12,6 total 44.0 date {2026-12-20 03:00}}
    close $channel
    lappend found [catch {igwave::cost::wall $file NAND2xp5_ASAP7_75t_R} message] $message
} -match glob -result {44.0 1 {*wall.dict records a characterization of NAND2xp5_ASAP7_75t_R, not of the cells reported} 1 {*nosuch.dict is missing, so the wall time of the characterization is unknown} 1 {*wall.dict: tables 12,6 is not a time}}

test cost-refinement-1 {the grid report lists added points and none where nothing was added} -body {
    set arcs [list \
        {id A_Y_Bh slews {5 10 20 40 60 80 160 320} loads {0.36 0.72 1.44} added {slews 60.0 loads {}}} \
        {id B_Y_Ah slews {5 10} loads {0.36 0.54 0.72} added {slews {} loads {0.54}}}]
    set cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R $arcs {}]
    set text [igwave::cost::refinement_report [list $cell] tt "a test"]
    list [regexp -line {^  A_Y_Bh +8x3 +60 +none$} $text] [regexp -line {^  B_Y_Ah +2x3 +none +0.54$} $text]
} -result {1 1}

# CPU time of a run against the child's own count

test cost-cpu-1 {the runner's CPU seconds of a run agree with the kernel's count in the child} -body {
    set run [dict create name spin program tclsh deck $cost_test::spinner outputs {own.txt 2} \
        dest [file join $cost_test::scratch spin]]
    set result [dict get [igwave::spice::run [list $run] -jobs 1 -root [file join $cost_test::scratch run] \
        -spiceinit {{set num_threads=1}} -label cost] spin]
    set own [lindex [igwave::spice::read_vectors [file join $cost_test::scratch spin own.txt] 2] 0 0]
    set cpu [dict get $result cpu]
    list [dict get $result ok] [expr {$own > 0.3}] [expr {abs($cpu - $own) < 0.25 * $own}]
} -result {1 1 1}

namespace delete cost_test
cleanupTests
