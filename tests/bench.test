package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval bench_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] bench]
    file delete -force $scratch
    file mkdir $scratch
    variable liberty [file join $project liberty igwave_asap7_tt.lib]
    variable thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
        slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 1
    }

    # An inverter made by hand: the output is pulled towards VDD less the pin
    # through 10 kohm, with 0.3 fF on the output.
    proc model {} {
        set pins {-0.15 0.35 0.85}
        set outs {-0.15 0.35 0.85}
        set arc [dict create id A_Y related A output Y side {} when {} sense negative_unate]
        dict create cell INV arc $arc kind single vdd 0.7 nodes {pin A out Y} \
            tables [dict create out [dict create axes {pin out} grids [list $pins $outs] \
                values [lmap pin $pins {lmap out $outs {expr {((0.7 - $pin) - $out) / 1e4}}}]]] \
            caps [dict create total {pin 4e-16 out 3e-16} coupling {}] \
            levels [igwave::characterize::levels $arc]
    }

    # rows {edge slew load delay slew} of a measured run
    proc rows {delays} {
        set rows {}
        set k 0
        foreach edge {0 1} {
            foreach slew {5 10} {
                foreach load {1 2} {
                    lappend rows [list $edge $slew $load [lindex $delays $k] [expr {[lindex $delays $k] / 2.0}]]
                    incr k
                }
            }
        }
        return $rows
    }
}

# differences

test bench-difference-1 {the largest delay and slew differences come from different rows, found in both orders} -body {
    set first {{0 5 1 10.0 4.0} {0 5 2 20.0 8.0}}
    set second {{0 5 1 10.3 4.0} {0 5 2 20.0 8.5}}
    list [bench_test::difference_text $first $second] [bench_test::difference_text $second $first]
} -setup {
    proc bench_test::difference_text {a b} {
        lmap value [igwave::bench::difference $a $b] {format %.3f $value}
    }
} -result {{0.300 0.500} {0.300 0.500}}

test bench-difference-2 {rows of another count fail} -body {
    igwave::bench::difference {{0 5 1 10.0 4.0}} {{0 5 1 10.0 4.0} {0 5 2 20.0 8.0}}
} -returnCodes error -result {1 rows against 2}

test bench-difference-3 {a row at another point fails} -body {
    igwave::bench::difference {{0 5 1 10.0 4.0}} {{1 5 1 10.0 4.0}}
} -returnCodes error -result {row {0 5 1 10.0 4.0} is not at the point of {1 5 1 10.0 4.0}}

# report figures by hand: 8 points in two passes, present 0.4 and 0.5 s
# against 2.0 and 3.0 s for the landing, 56.25 and 312.5 ms a point, speed-ups
# 5 and 6; the written tables are 0.01 ps off in one delay

namespace eval bench_test {
    proc measured {timings present landing written} {
        dict create INV [dict create A_Y [dict create present $present landing $landing \
            timings $timings written $written]]
    }
}

test bench-report-1 {the report gives ms a point over the passes, the least and greatest speed-up and both differences} -body {
    set rows [bench_test::rows {10 11 12 13 14 15 16 17}]
    set landing [bench_test::rows {10 11 12 13.02 14 15 16 17}]
    set written [bench_test::rows {10 11 12 13 14 15 16.01 17}]
    set text [igwave::bench::report [bench_test::measured {{0.4 2.0} {0.5 3.0}} $rows $landing $written] \
        tt "a test" sample.lib]
    lindex [split $text \n] end
} -result {INV                    A_Y                 8      312.50       56.25      5.00      6.00    0.02000    0.01000    0.01000    0.00500}

test bench-report-2 {the least speed-up is found whichever pass has it} -body {
    set rows [bench_test::rows {10 11 12 13 14 15 16 17}]
    set first [igwave::bench::report [bench_test::measured {{0.5 3.0} {0.4 2.0}} $rows $rows $rows] tt "a test" x.lib]
    set second [igwave::bench::report [bench_test::measured {{0.4 2.0} {0.5 3.0}} $rows $rows $rows] tt "a test" x.lib]
    list [lrange [lindex [split $first \n] end] 5 6] [lrange [lindex [split $second \n] end] 5 6]
} -result {{5.00 6.00} {5.00 6.00}}

test bench-report-3 {a pass of no measurable present CPU time fails} -body {
    set rows [bench_test::rows {10 11 12 13 14 15 16 17}]
    igwave::bench::report [bench_test::measured {{0.4 2.0} {0.0 2.0}} $rows $rows $rows] tt "a test" sample.lib
} -returnCodes error -result {benchmark run of INV A_Y took no measurable CPU time}

test bench-report-4 {an arc without points fails} -body {
    igwave::bench::report [bench_test::measured {{1.0 2.0}} {} {} {}] tt "a test" sample.lib
} -returnCodes error -result {benchmark of INV A_Y has no points}

test bench-report-5 {an arc without a timed pass fails} -body {
    set rows [bench_test::rows {10 11 12 13 14 15 16 17}]
    igwave::bench::report [bench_test::measured {} $rows $rows $rows] tt "a test" sample.lib
} -returnCodes error -result {benchmark of INV A_Y has no timed pass}

# written tables

test bench-written-1 {a negative-unate arc's pin rise reads the fall tables of the committed library} -body {
    set arc {id A_Y_Bh related A output Y when (B)}
    set table [igwave::bench::written_rows $bench_test::liberty NAND2xp5_ASAP7_75t_R $arc negative_unate]
    set group [lsearch -inline -index 1 [lmap group [igwave::header::cell_tables $bench_test::liberty \
        NAND2xp5_ASAP7_75t_R] {list [dict get $group when] [dict get $group related_pin] $group}] A]
    set fall [dict get [lindex $group 2] cell_fall values]
    set rise [dict get [lindex $group 2] cell_rise values]
    set rows [dict get $table rows]
    set last [expr {[llength $rows] - 1}]
    list [expr {[lindex $rows 0 3] == [lindex $fall 0 0]}] [expr {[lindex $rows $last 3] == [lindex $rise end end]}] \
        [expr {[llength $rows] == 2 * [llength [dict get $table slews]] * [llength [dict get $table loads]]}]
} -result {1 1 1}

test bench-written-2 {an arc that is not in the library fails} -body {
    igwave::bench::written_rows $bench_test::liberty NAND2xp5_ASAP7_75t_R {id C_Y related C output Y when {}} \
        negative_unate
} -returnCodes error -match glob -result {NAND2xp5_ASAP7_75t_R arc C_Y is not in *}

# the job script, with the present library standing in for both integrators

test bench-script-1 {a job of two passes writes every point of both edges for each integrator, and each pass's CPU seconds} -body {
    set folder [file join $bench_test::scratch script]
    file delete -force $folder
    file mkdir $folder
    set model_file [file join $folder INV_A_Y.csm]
    igwave::csm::save [bench_test::model] $model_file
    set library [file join $bench_test::project lib]
    set channel [open [file join $folder job.tcl] w]
    puts $channel [igwave::bench::script $library [dict create present $library landing $library] $model_file \
        $bench_test::thresholds {10 40} {1.0 4.0} 2]
    close $channel
    set here [pwd]
    cd $folder
    try {
        exec tclsh job.tcl << {}
    } finally {
        cd $here
    }
    set cpu [igwave::spice::read_vectors [file join $folder cpu.txt] 4]
    list [llength $cpu] [lmap line $cpu {expr {int([lindex $line 0])}}] [lmap line $cpu {expr {int([lindex $line 3])}}] \
        [llength [igwave::spice::read_vectors [file join $folder rows_present.txt] 5]] \
        [llength [igwave::spice::read_vectors [file join $folder rows_landing.txt] 5]]
} -result {2 {1 2} {8 8} 8 8}

test bench-script-2 {the job's rows equal the in-process integration at each point} -body {
    set folder [file join $bench_test::scratch script]
    set rows [igwave::spice::read_vectors [file join $folder rows_present.txt] 5]
    set row [lindex $rows 7]
    set figures [igwave::csm::ramp_point [bench_test::model] $bench_test::thresholds fall 40e-12 {kind C farads 4e-15}]
    list [lrange $row 0 2] \
        [expr {abs([lindex $row 3] - [dict get $figures delay] * 1e12) < 1e-6}] \
        [expr {abs([lindex $row 4] - [dict get $figures slew] * 1e12) < 1e-6}]
} -result {{1.0 40.0 4.0} 1 1}

# the figures of a job's folder

namespace eval bench_test {
    # a folder of two passes over 8 points, with one file replaced
    proc job_folder {name {file {}} {text {}}} {
        variable scratch
        set folder [file join $scratch jobs $name]
        file delete -force $folder
        file mkdir $folder
        set rows [join [lmap row [rows {10 11 12 13 14 15 16 17}] {join $row}] \n]
        foreach {path content} [list cpu.txt "1 0.40 2.00 8\n2 0.50 3.00 8" rows_present.txt $rows \
            rows_landing.txt $rows] {
            if {$path eq $file} {
                set content $text
            }
            set channel [open [file join $folder $path] w]
            puts $channel $content
            close $channel
        }
        return $folder
    }
}

test bench-job-1 {a job's folder gives each pass's CPU seconds and both integrators' rows} -body {
    set figures [igwave::bench::job_figures [bench_test::job_folder good] 8 2]
    list [dict get $figures timings] [llength [dict get $figures present]] [lindex [dict get $figures landing] 7]
} -result {{{0.4 2.0} {0.5 3.0}} 8 {1 10 2 17.0 8.5}}

test bench-job-2 {a pass fewer than asked fails} -body {
    igwave::bench::job_figures [bench_test::job_folder short cpu.txt "1 0.40 2.00 8"] 8 2
} -returnCodes error -match glob -result {*: 1 passes timed of 2}

test bench-job-3 {a pass of one point fewer fails} -body {
    igwave::bench::job_figures [bench_test::job_folder points cpu.txt "1 0.40 2.00 8\n2 0.50 3.00 7"] 8 2
} -returnCodes error -match glob -result {*: 7 points of 8 in pass 2}

test bench-job-4 {a rows file one row short fails} -body {
    set rows [join [lmap row [lrange [bench_test::rows {10 11 12 13 14 15 16 17}] 0 6] {join $row}] \n]
    igwave::bench::job_figures [bench_test::job_folder rows rows_landing.txt $rows] 8 2
} -returnCodes error -match glob -result {*: 7 rows of landing of 8}

test bench-job-5 {a garbled timing fails} -body {
    igwave::bench::job_figures [bench_test::job_folder garbled cpu.txt "1 0.40 2.00 8\n2 0.5O 3.00 8"] 8 2
} -returnCodes error -match glob -result {*cpu.txt*}

test bench-passes-1 {the benchmark makes three passes} -body {
    set igwave::bench::passes
} -result 3

# the landing's library

test bench-landing-1 {a landing that is not in the project's history fails} -body {
    set igwave::bench::landing 0000000000000000000000000000000000000000
    igwave::bench::landing_library [file join $bench_test::scratch landing]
} -cleanup {
    set igwave::bench::landing $bench_test::landing
} -setup {
    set bench_test::landing $igwave::bench::landing
} -returnCodes error -match glob -result {the integrator of the stack-node landing (0000000000000000000000000000000000000000) is not in the project's history*}

test bench-arcs-1 {the benchmark integrates a stack-node arc, a two-stage arc, BUFx8 and an FAx1 stack-node arc} -body {
    set igwave::bench::arcs
} -result {
        NAND2xp5_ASAP7_75t_R A_Y_Bh
        XOR2xp5_ASAP7_75t_SL A_Y_Bl
        BUFx8_ASAP7_75t_SL A_Y
        FAx1_ASAP7_75t_L A_SN_Bl_CIl
    }

namespace delete bench_test
cleanupTests
