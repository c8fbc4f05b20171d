package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval cost_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] cost]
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

    # a written arc of the cell dict, its tables left out
    proc arc {id slews loads} {
        dict create id $id slews $slews loads $loads
    }

    # a cell's cost as the report takes it, from its model total, the CPU
    # of its three parts, its written points and its measured brute force
    proc compared {name model split points brute} {
        set cost [dict create cell $name model $model points $points brute $brute]
        foreach part {dc ramps tables} cpu $split {
            dict set cost $part [dict create runs 1 analyses 1 cpu $cpu]
        }
        return $cost
    }

    # A child tclsh that spins in chunks of a fixed count until the kernel
    # has counted half a second of CPU for it, whatever the processor's
    # speed, and writes that count and the chunks it took. A bound of 1000
    # chunks ends a child whose count never moves.
    proc spinner {count ticks} {
        string map [list @COUNT@ $count @TICKS@ $ticks] {
            proc ticks {} {
                set channel [open /proc/self/stat r]
                set fields [split [lindex [split [read $channel] )] 1]]
                close $channel
                expr {[lindex $fields 12] + [lindex $fields 13]}
            }
            set x 0.0
            set chunks 0
            while {[ticks] < 0.5 * @TICKS@ && $chunks < 1000} {
                for {set i 0} {$i < @COUNT@} {incr i} {
                    set x [expr {$x + sin($x)}]
                }
                incr chunks
            }
            set channel [open own.txt w]
            puts $channel "[expr {[ticks] / double(@TICKS@)}] $chunks"
            close $channel
        }
    }

    # one spin run through the runner of the library given, in a child tclsh:
    # the run's verdict, the runner's CPU seconds and the child's own count
    proc spin {name library count} {
        variable scratch
        set folder [file join $scratch $name]
        file mkdir $folder
        set ticks [exec getconf CLK_TCK]
        set driver [file join $folder driver.tcl]
        set channel [open $driver w]
        puts $channel [list lappend auto_path $library]
        puts $channel {package require igwave}
        puts $channel [list set run [dict create name spin program tclsh deck [spinner $count $ticks] \
            outputs {own.txt 2} dest [file join $folder spin]]]
        puts $channel [list set root [file join $folder run]]
        puts $channel {set result [dict get [igwave::spice::run [list $run] -jobs 1 -root $root \
            -spiceinit {{set num_threads=1}} -label cost] spin]}
        puts $channel {puts [list [dict get $result ok] [dict get $result cpu]]}
        close $channel
        lassign [exec tclsh $driver 2> [file join $folder driver.log]] ok cpu
        lassign [lindex [igwave::spice::read_vectors [file join $folder spin own.txt] 2] 0] own chunks
        list $ok $cpu $own $chunks
    }

    # the verdict, whether the child reached its half second, and whether
    # the runner's reading is within a quarter of the child's own count
    proc agreement {figures} {
        lassign $figures ok cpu own chunks
        list $ok [expr {$own >= 0.5}] [expr {abs($cpu - $own) < 0.25 * $own}]
    }

    # a copy of the package with a patch of tests/faults applied
    proc patched_library {name patch} {
        variable project
        variable scratch
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $project lib] $folder
        exec patch -s -p1 -d $folder -i [file join $project tests faults $patch]
        file join $folder lib
    }
}

# written points by hand

test cost-points-1 {written points: 2 pin edges x slews x loads, summed over the written arcs} -body {
    set arcs [list [cost_test::arc A_Y_Bh {5 10 20} {0.36 0.72}] [cost_test::arc B_Y_Ah {5 10} {0.36 0.54 0.72 1.44}]]
    igwave::cost::written_points [cost_test::cell_dict NAND2xp5_ASAP7_75t_R $arcs {}]
} -result 28

test cost-points-2 {a failed arc has no written table and adds no point} -body {
    set arcs [list [cost_test::arc A_Y_Bh {5 10 20} {0.36 0.72}]]
    set cost [igwave::cost::cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R $arcs {B_Y_Ah {dc run failed}}]]
    list [dict get $cost arcs] [dict get $cost failed] [dict get $cost points]
} -result {1 1 12}

test cost-points-3 {an arc without written loads, or with a garbled slew, fails} -body {
    set found {}
    foreach arc [list {id A_Y_Bh slews {5 10}} [cost_test::arc A_Y_Bh {5 1O} {0.36}] [cost_test::arc A_Y_Bh {5 10} {}]] {
        lappend found [catch {igwave::cost::written_points [cost_test::cell_dict NAND2xp5_ASAP7_75t_R [list $arc] {}]} message] $message
    }
    set found
} -result {1 {NAND2xp5_ASAP7_75t_R arc A_Y_Bh has no written loads} 1 {NAND2xp5_ASAP7_75t_R arc A_Y_Bh: written slews hold 1O, not a positive number} 1 {NAND2xp5_ASAP7_75t_R arc A_Y_Bh has no written loads}}

# the measured arc

test cost-arc-1 {the arc with the most written points is measured, in either order} -body {
    set small [cost_test::arc A_Y_Bh {5 10 20} {0.36 0.72}]
    set large [cost_test::arc B_Y_Ah {5 10 20} {0.36 0.54 0.72}]
    list [dict get [igwave::cost::measured_arc [cost_test::cell_dict X [list $small $large] {}]] id] \
        [dict get [igwave::cost::measured_arc [cost_test::cell_dict X [list $large $small] {}]] id]
} -result {B_Y_Ah B_Y_Ah}

test cost-arc-2 {of arcs with equal written points the first is measured} -body {
    set first [cost_test::arc A_Y_Bh {5 10 20} {0.36 0.72}]
    set second [cost_test::arc B_Y_Ah {5 10} {0.36 0.54 0.72}]
    list [dict get [igwave::cost::measured_arc [cost_test::cell_dict X [list $first $second] {}]] id] \
        [dict get [igwave::cost::measured_arc [cost_test::cell_dict X [list $second $first] {}]] id]
} -result {A_Y_Bh B_Y_Ah}

test cost-arc-3 {a cell whose every arc failed has no arc to run in full} -body {
    igwave::cost::measured_arc [cost_test::cell_dict NAND2xp5_ASAP7_75t_R {} {A_Y_Bh {sizing failed} B_Y_Ah {sizing failed}}]
} -returnCodes error -result {NAND2xp5_ASAP7_75t_R has no written arc to run in full}

# totals

test cost-total-1 {runs, analyses and CPU add up} -body {
    set total [igwave::cost::total [list [cost_test::entry 1 4 0.5] [cost_test::entry 1 338 10.25]] test]
    list [dict get $total runs] [dict get $total analyses] [dict get $total cpu]
} -result {2 342 10.75}

test cost-total-2 {a run without its CPU time fails, it is no zero} -body {
    igwave::cost::total [list [cost_test::entry 1 4 0.5] {runs 1 analyses 1 cpu {} seconds 0.2}] "NAND2 runs"
} -returnCodes error -result {NAND2 runs: a run has no cpu figure}

test cost-total-3 {a garbled entry fails} -body {
    igwave::cost::total [list [cost_test::entry 1 4 0.5] {runs 1 analyses}] "NAND2 runs"
} -returnCodes error -result {NAND2 runs: a cost entry is garbled: {runs 1 analyses}}

test cost-cell-1 {a cell's cost by part: DC runs, ramps and integrations, with its model total} -body {
    set cost [igwave::cost::cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R \
        [list [cost_test::arc A_Y_Bh {5 10} {0.36 0.72}]] {B_Y_Ah {dc run failed}}]]
    list [dict get $cost dc] [dict get $cost ramps] [dict get $cost tables] [dict get $cost model] [dict get $cost points]
} -result {{runs 3 analyses 6 cpu 2.75} {runs 4 analyses 4 cpu 4.75} {runs 2 analyses 676 cpu 22.5} 30.0 8}

test cost-cell-2 {a cell without its cost record fails} -body {
    set cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R {} {}]
    igwave::cost::cell [dict remove $cell cost]
} -returnCodes error -result {NAND2xp5_ASAP7_75t_R has no cost record}

test cost-cell-3 {a cell without the cost of its DC runs fails} -body {
    set cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R {} {}]
    dict unset cell cost dc
    igwave::cost::cell $cell
} -returnCodes error -result {NAND2xp5_ASAP7_75t_R has no cost of its dc runs}

test cost-cell-4 {a garbled cost record or failed list fails} -body {
    set cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R {} {}]
    list [catch {igwave::cost::cell [dict replace $cell cost {logic}]} message] $message \
        [catch {igwave::cost::cell [dict replace $cell failed {A_Y_Bh}]} message] $message \
        [catch {igwave::cost::cell [dict set cell cost span {{runs 1 analyses 1}}]} message] $message
} -result {1 {NAND2xp5_ASAP7_75t_R: the cost record is garbled} 1 {NAND2xp5_ASAP7_75t_R: the list of failed arcs is garbled} 1 {NAND2xp5_ASAP7_75t_R ramps: a run has no cpu figure}}

# measured brute force

test cost-measured-1 {the measured runs add up, and a failed, missing or untimed run fails} -body {
    set results {a {ok 1 reason {} cpu 0.25} b {ok 1 reason {} cpu 0.5} c {ok 0 reason {log holds: Error: x} cpu 0.1} \
        d {ok 1 reason {} cpu {}}}
    set found [list [igwave::cost::measured {a b} $results]]
    foreach names {{a c} {a e} {a d} {}} {
        lappend found [catch {igwave::cost::measured $names $results} message] $message
    }
    set found
} -result {{runs 2 cpu 0.75} 1 {brute-force run c failed: log holds: Error: x} 1 {brute-force run e has no result} 1 {brute-force runs: a run has no cpu figure} 1 {no brute-force run was made}}

# ratio and verdict: the model against brute force

test cost-compare-1 {brute force is the mean a transient times the written points} -body {
    set cost [cost_test::compared NAND2xp5_ASAP7_75t_R 30.0 {6 2 22} 480 {runs 240 cpu 24.0 arc A_Y_Bh}]
    igwave::cost::compare $cost
} -result {mean 0.1 cpu 48.0 ratio 0.625}

test cost-compare-2 {brute force with no CPU time fails, it is no zero} -body {
    igwave::cost::compare [cost_test::compared INVx1_ASAP7_75t_R 3.0 {1 1 1} 240 {runs 240 cpu 0.0 arc A_Y}]
} -returnCodes error -result {brute force of INVx1_ASAP7_75t_R measured no CPU time on 240 transients}

test cost-part-1 {the largest part of the model is named, in either order, the first of equal ones} -body {
    set found {}
    foreach split {{5 1 1} {1 5 1} {1 1 5} {1 5 5} {5 1 5} {5 5 1}} {
        lappend found [igwave::cost::largest_part [cost_test::compared X 7 $split 10 {runs 1 cpu 1 arc A}]]
    }
    set found
} -result {dc ramps tables ramps dc dc}

test cost-verdict-1 {a third of brute force passes, just past it is named with its largest part} -body {
    # 300 transients at 0.1 s are 30 s of brute force, so a third is 10 s
    set at [cost_test::compared AT 10.0 {2 1 7} 300 {runs 10 cpu 1.0 arc A}]
    set past [cost_test::compared PAST 10.001 {6.001 1 3} 300 {runs 10 cpu 1.0 arc A}]
    set under [cost_test::compared UNDER 9.999 {1 1 7.999} 300 {runs 10 cpu 1.0 arc A}]
    list [igwave::cost::verdict [list $at $under]] [igwave::cost::verdict [list $at $past $under]]
} -result {{The model takes at most a third of the CPU of brute force on every cell.} {The model takes more than a third of the CPU of brute force on 1 of 3 cells: PAST at 0.333 of brute force, where its DC runs take 60% of the model's 10 CPU s.}}

test cost-verdict-2 {every cell past a third is named} -body {
    set first [cost_test::compared FIRST 20.0 {2 2 16} 300 {runs 10 cpu 1.0 arc A}]
    set second [cost_test::compared SECOND 45.0 {40 2 3} 300 {runs 10 cpu 1.0 arc A}]
    igwave::cost::verdict [list $first $second]
} -result {The model takes more than a third of the CPU of brute force on 2 of 2 cells: FIRST at 0.667 of brute force, where its table integrations take 80% of the model's 20 CPU s; and SECOND at 1.500 of brute force, where its DC runs take 89% of the model's 45 CPU s.}

# report figures by hand

test cost-report-1 {the report gives each part, the measured arc, its mean, brute force and the ratio} -body {
    set cost [igwave::cost::cell [cost_test::cell_dict NAND2xp5_ASAP7_75t_R \
        [list [cost_test::arc A_Y_Bh {5 10 20} {0.36 0.72}] [cost_test::arc B_Y_Ah {5 10} {0.36 0.72}]] {}]]
    dict set cost brute {runs 12 cpu 6.0 arc A_Y_Bh}
    set text [igwave::cost::report [list $cost] tt "a test"]
    set rows [regexp -all -inline -line {^NAND2xp5_ASAP7_75t_R .*$} $text]
    list [lrange [lindex $rows 0] 1 end] [lrange [lindex $rows 1] 1 end] \
        [string match "*on 1 of 1 cells: NAND2xp5_ASAP7_75t_R at 3.000 of brute force, where its table integrations take 75% of the model's 30 CPU s.*" $text]
} -result {{2 0 3 2.8 4 4.8 676 22.5 30.0} {20 A_Y_Bh 12 0.500 10.0 30.0 3.000} 1}

test cost-four-1 {the four-axis slices of a cell are summed apart, with the longest, unequal slices in both orders} -body {
    set found {}
    foreach order {{40.0 55.5} {55.5 40.0}} {
        set cell [cost_test::cell_dict FAx1_ASAP7_75t_L [list [cost_test::arc A_CON_Bl_CIh {5 10} {0.72 1.44}]] {}]
        set entries [lmap cpu $order {dict merge [cost_test::entry 1 1 $cpu] {sweep four}}]
        dict set cell cost dc [concat [dict get $cell cost dc] $entries]
        set cost [igwave::cost::cell $cell]
        lappend found [list [dict get $cost four runs] [dict get $cost four cpu] [dict get $cost four longest] \
            [dict get $cost dc cpu]]
    }
    set found
} -result {{2 95.5 55.5 98.25} {2 95.5 55.5 98.25}}

test cost-four-2 {the report gives a line of slices for a cell with four-axis sweeps and none for a cell without} -body {
    set cell [cost_test::cell_dict FAx1_ASAP7_75t_L [list [cost_test::arc A_CON_Bl_CIh {5 10} {0.72 1.44}]] {}]
    dict set cell cost dc [concat [dict get $cell cost dc] [list [dict merge [cost_test::entry 1 1 60.0] {sweep four}]]]
    set with [igwave::cost::cell $cell]
    dict set with brute {runs 8 cpu 800.0 arc A_CON_Bl_CIh}
    set without [igwave::cost::cell [cost_test::cell_dict INVx1_ASAP7_75t_R [list [cost_test::arc A_Y {5 10} {0.36 0.72}]] {}]]
    dict set without brute {runs 8 cpu 800.0 arc A_Y}
    set text [igwave::cost::report [list $with $without] tt "a test"]
    list [regexp -all -inline -line {^FAx1_ASAP7_75t_L .*%$} $text] [regexp -all -line {^INVx1_ASAP7_75t_R .*%$} $text]
} -result {{{FAx1_ASAP7_75t_L               1      60.0       60.0     66.7%}} 0}

test cost-report-2 {the wall time line gives the record's figures and the CPU sums of every cell} -body {
    set costs {}
    foreach name {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} {
        set cost [igwave::cost::cell [cost_test::cell_dict $name [list [cost_test::arc A_Y {5 10} {0.36 0.72}]] {}]]
        dict set cost brute {runs 8 cpu 800.0 arc A_Y}
        lappend costs $cost
    }
    set wall {cells {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} jobs 2 spice 30.4 tables 12.6 total 44.0 date {2026-12-20 03:00}}
    set pool {label {brute force} runs 16 jobs 2 wall 40.0 parent 2.5}
    set text [igwave::cost::report $costs tt "a test" $wall $pool]
    list [lrange [lindex [regexp -all -inline -line {^all .*$} $text] 0] 1 end] \
        [lrange [lindex [regexp -all -inline -line {^all .*$} $text] 1] 1 end] \
        [regexp {took 44 s wall with 2 jobs: 30 s for the ngspice runs \(15 CPU s\) and 13 s for the table integrations \(45 CPU s\)} $text] \
        [regexp {ran 16 transients in 40.0 s wall with 2 jobs, and its parent tclsh used 2.50 CPU s, 6.2% of that wall time} $text] \
        [string match "*at most a third of the CPU of brute force on every cell.*" $text]
} -result {{5.5 9.5 45.0 60.0} {16 1600.0 60.0 0.037} 1 1 1}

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
    cost_test::agreement [cost_test::spin default [file join $cost_test::project lib] 100000]
} -result {1 1 1}

test cost-cpu-2 {the agreement holds with a quarter and four times the spin's count, as on a processor four times faster or slower} -body {
    set library [file join $cost_test::project lib]
    set short [cost_test::spin quarter $library 25000]
    set long [cost_test::spin fourfold $library 400000]
    list [cost_test::agreement $short] [cost_test::agreement $long] [expr {[lindex $short 3] > [lindex $long 3]}]
} -result {{1 1 1} {1 1 1} 1}

test cost-cpu-3 {a runner whose CPU reading is halved fails the agreement} -body {
    set library [cost_test::patched_library halved runner_halved_cpu.patch]
    cost_test::agreement [cost_test::spin halved $library 100000]
} -result {1 1 0}

namespace delete cost_test
cleanupTests
