package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval study_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $project build test [pid] study]
    file delete -force $scratch
    file mkdir $scratch
    source [file join $project tests cases liberty_cells.tcl]

    variable cell NAND2xp5_ASAP7_75t_R

    proc rounded {values} {
        lmap value $values {
            expr {[string is double -strict $value] ? [format %.6g $value] : $value}
        }
    }

    proc record {arc edge slew load spice_delay spice_slew csm_delay csm_slew table_delay table_slew} {
        variable cell
        dict create cell $cell arc $arc edge $edge slew $slew load $load \
            spice_delay $spice_delay spice_slew $spice_slew csm_delay $csm_delay csm_slew $csm_slew \
            table_delay $table_delay table_slew $table_slew
    }

    # a record whose CSM delay is off by error ps and every other figure exact
    proc delay_off {arc slew reference error} {
        record $arc rise $slew 1.5 $reference 20 [expr {$reference + $error}] 20 $reference 20
    }

    proc verdicts {judged} {
        set found {}
        dict for {key verdict} [dict get $judged verdicts] {
            lappend found [lindex $key 1] [dict get $verdict verdict]
        }
        return $found
    }

    # Three rising-output records worked by hand, with CSM delay errors of +1,
    # -0.5 and +0.9 ps on 40, 50 and 20 ps (+2.5, -1 and +4.5%) and a table
    # 1 ps fast, then one falling-output record.
    variable hand [list \
        [record A_Y_Bh rise 7.5 0.54 40 10 41 10 39 10] \
        [record A_Y_Bh rise 60 4.32 50 10 49.5 10 49 10] \
        [record A_Y_Bh rise 240 17.28 20 10 20.9 10 19 10] \
        [record A_Y_Bh fall 60 4.32 30 12 36 12 30 12]]
}

# axis points

test study-axis-1 {the kit slew axis gives the midpoints of its first, fourth and last interval} -body {
    igwave::study::axis_points {5 10 20 40 80 160 320}
} -result {7.5 60.0 240.0}

test study-axis-2 {a refined axis of nine intervals takes its middle at index 4} -body {
    igwave::study::axis_points {5 10 20 40 60.0 80 120.0 160 240.0 320}
} -result {7.5 70.0 280.0}

test study-axis-3 {an axis of four intervals takes its middle at index 2} -body {
    igwave::study::axis_points {1 2 4 8 16}
} -result {1.5 6.0 12.0}

test study-axis-4 {an axis of three intervals, the fewest, gives one point in each} -body {
    igwave::study::axis_points {1 2 4 8}
} -result {1.5 3.0 6.0}

test study-axis-5 {an axis of two intervals fails} -body {
    igwave::study::axis_points {1 2 4}
} -returnCodes error -result {axis {1 2 4} has 2 intervals, at least 3 are needed}

test study-axis-6 {an axis point that is not a number fails} -body {
    igwave::study::axis_points {1 2 garbled 8}
} -returnCodes error -result {axis {1 2 garbled 8} does not rise strictly}

test study-axis-7 {a falling axis fails} -body {
    igwave::study::axis_points {8 4 2 1}
} -returnCodes error -result {axis {8 4 2 1} does not rise strictly}

test study-axis-8 {an empty axis fails with no interval} -body {
    igwave::study::axis_points {}
} -returnCodes error -result {axis {} has 0 intervals, at least 3 are needed}

test study-points-1 {nine pairs, slew by slew, on a grid with unequal axes} -body {
    igwave::study::points {5 10 20 40} {0.36 0.72 1.44 2.88}
} -result {{7.5 0.54} {7.5 1.08} {7.5 2.16} {15.0 0.54} {15.0 1.08} {15.0 2.16} {30.0 0.54} {30.0 1.08} {30.0 2.16}}

test study-points-2 {a load axis of two intervals fails} -body {
    igwave::study::points {5 10 20 40} {0.36 0.72 1.44}
} -returnCodes error -result {axis {0.36 0.72 1.44} has 2 intervals, at least 3 are needed}

# comparisons

test study-compare-1 {rising output: errors are prediction less reference, shares over 2.5 and 2 ps bounds} -body {
    lmap row [igwave::study::comparisons [study_test::record A_Y_Bh rise 60 1.5 50 20 51 19 48.5 22.4]] {
        study_test::rounded [dict values $row]
    }
} -result {{cell_rise csm 50 1 0.4} {cell_rise table 50 -1.5 0.6} {rise_transition csm 20 -1 0.5} {rise_transition table 20 2.4 1.2}}

test study-compare-2 {a falling output compares under the fall classes} -body {
    lmap row [igwave::study::comparisons [study_test::record A_Y_Bh fall 60 1.5 50 20 51 19 48.5 22.4]] {
        dict get $row class
    }
} -result {cell_fall cell_fall fall_transition fall_transition}

test study-compare-3 {a record without its table slew fails} -body {
    igwave::study::comparisons [dict remove [study_test::record A_Y_Bh rise 60 1.5 50 20 51 19 48.5 22.4] table_slew]
} -returnCodes error -result {key "table_slew" not known in dictionary}

test study-compare-4 {a figure that is not a number fails} -body {
    igwave::study::comparisons [study_test::record A_Y_Bh rise 60 1.5 50 20 garbled 19 48.5 22.4]
} -returnCodes error -match glob -result {*non-numeric*}

# worst

namespace eval study_test {
    # CSM delay shares of 0.6, 0.9 and 0.6 at slews 60, 240 and 7.5 ps
    variable smaller [delay_off A_Y_Bh 60 50 1.5]
    variable larger [delay_off A_Y_Bh 240 50 2.25]
    variable equal [delay_off A_Y_Bh 7.5 50 -1.5]
}

test study-worst-1 {the larger share is kept when it comes second} -body {
    set worst [igwave::study::worst [list $study_test::smaller $study_test::larger]]
    study_test::rounded [list [dict get $worst slew] [dict get $worst share]]
} -result {240 0.9}

test study-worst-2 {the larger share is kept when it comes first} -body {
    set worst [igwave::study::worst [list $study_test::larger $study_test::smaller]]
    study_test::rounded [list [dict get $worst slew] [dict get $worst share]]
} -result {240 0.9}

test study-worst-3 {of equal shares the first is kept, in either order} -body {
    list [dict get [igwave::study::worst [list $study_test::smaller $study_test::equal]] slew] \
        [dict get [igwave::study::worst [list $study_test::equal $study_test::smaller]] slew]
} -result {60 7.5}

test study-worst-4 {within one record the prediction with the larger share is kept, in either order} -body {
    set csm_first [study_test::record A_Y_Bh rise 60 1.5 50 20 51.8 20 50.5 20]
    set table_first [study_test::record A_Y_Bh rise 60 1.5 50 20 50.5 20 51.8 20]
    list [dict get [igwave::study::worst [list $csm_first]] prediction] \
        [dict get [igwave::study::worst [list $table_first]] prediction]
} -result {csm table}

test study-worst-5 {shares are taken on each figure's own bound: 1.8 ps on a 20 ps slew beats 2 ps on a 50 ps delay} -body {
    set worst [igwave::study::worst [list [study_test::record A_Y_Bh rise 60 1.5 50 20 52 21.8 50 20]]]
    study_test::rounded [list [dict get $worst class] [dict get $worst share]]
} -result {rise_transition 0.9}

test study-worst-6 {a class and prediction narrow the search} -body {
    set records [list [study_test::record A_Y_Bh rise 60 1.5 50 20 52 21.2 50.5 20] \
        [study_test::record A_Y_Bh rise 240 1.5 50 20 50 20 51 20]]
    set worst [igwave::study::worst $records cell_rise table]
    study_test::rounded [list [dict get $worst slew] [dict get $worst class] [dict get $worst prediction] [dict get $worst error]]
} -result {240 cell_rise table 1}

test study-worst-7 {no records give no worst} -body {
    igwave::study::worst {}
} -result {}

# judge

namespace eval study_test {
    variable arcs [list [list $cell A_Y_Bh] [list $cell B_Y_Ah]]
}

test study-judge-1 {2.002 ps on 20 ps is a miss, 1.998 ps a pass} -body {
    set judged [igwave::study::judge $study_test::arcs \
        [list [study_test::delay_off A_Y_Bh 60 20 2.002] [study_test::delay_off B_Y_Ah 60 20 1.998]] {}]
    list [study_test::verdicts $judged] [llength [dict get $judged failures]] \
        [string match {NAND2xp5_ASAP7_75t_R A_Y_Bh misses and is not listed: csm delay of output rise at 60 ps and 1.5 fF, 22.002 ps against* 20.000 ps (+2.002 ps, 1.001 of the bound)} \
            [lindex [dict get $judged failures] 0]]
} -result {{A_Y_Bh miss B_Y_Ah pass} 1 1}

test study-judge-2 {an error of exactly the bound passes} -body {
    study_test::verdicts [igwave::study::judge $study_test::arcs \
        [list [study_test::delay_off A_Y_Bh 60 20 2.0] [study_test::delay_off B_Y_Ah 60 20 -2.0]] {}]
} -result {A_Y_Bh pass B_Y_Ah pass}

test study-judge-3 {at 5% of 100 ps, 5.01 ps is a miss and 4.99 ps a pass} -body {
    study_test::verdicts [igwave::study::judge $study_test::arcs \
        [list [study_test::delay_off A_Y_Bh 60 100 5.01] [study_test::delay_off B_Y_Ah 60 100 4.99]] {}]
} -result {A_Y_Bh miss B_Y_Ah pass}

test study-judge-4 {a fast prediction past the bound is a miss} -body {
    study_test::verdicts [igwave::study::judge $study_test::arcs \
        [list [study_test::delay_off A_Y_Bh 60 20 -2.002] [study_test::delay_off B_Y_Ah 60 20 -1.998]] {}]
} -result {A_Y_Bh miss B_Y_Ah pass}

test study-judge-5 {a miss of the table slew alone is a miss} -body {
    study_test::verdicts [igwave::study::judge $study_test::arcs \
        [list [study_test::record A_Y_Bh rise 60 1.5 50 20 50 20 50 22.1] \
            [study_test::record B_Y_Ah rise 60 1.5 50 20 50 20 50 21.9]] {}]
} -result {A_Y_Bh miss B_Y_Ah pass}

test study-judge-6 {a listed arc that misses is no failure, a listed arc that passes is} -body {
    set judged [igwave::study::judge $study_test::arcs \
        [list [study_test::delay_off A_Y_Bh 60 20 2.5] [study_test::delay_off B_Y_Ah 60 20 1.5]] \
        [dict create $study_test::cell {A_Y_Bh 1 B_Y_Ah 1}]]
    list [study_test::verdicts $judged] [llength [dict get $judged failures]] \
        [string match {NAND2xp5_ASAP7_75t_R B_Y_Ah is listed but passes at every unseen point: csm delay of output rise at 60 ps and 1.5 fF, 21.500 ps against* 20.000 ps (+1.500 ps, 0.750 of the bound)} \
            [lindex [dict get $judged failures] 0]]
} -result {{A_Y_Bh {miss, listed} B_Y_Ah {passes, listed}} 1 1}

test study-judge-7 {an arc misses on its worst point, with the miss second} -body {
    set judged [igwave::study::judge [list [list $study_test::cell A_Y_Bh]] \
        [list [study_test::delay_off A_Y_Bh 60 20 1.0] [study_test::delay_off A_Y_Bh 240 20 2.4]] {}]
    list [study_test::verdicts $judged] [dict get $judged verdicts [list $study_test::cell A_Y_Bh] worst slew]
} -result {{A_Y_Bh miss} 240}

test study-judge-8 {an arc misses on its worst point, with the miss first} -body {
    set judged [igwave::study::judge [list [list $study_test::cell A_Y_Bh]] \
        [list [study_test::delay_off A_Y_Bh 240 20 2.4] [study_test::delay_off A_Y_Bh 60 20 1.0]] {}]
    list [study_test::verdicts $judged] [dict get $judged verdicts [list $study_test::cell A_Y_Bh] worst slew]
} -result {{A_Y_Bh miss} 240}

test study-judge-9 {an unlisted arc with no figures fails, a listed one does not} -body {
    set judged [igwave::study::judge [list [list $study_test::cell A_Y_Bh] [list $study_test::cell B_Y_Ah] \
        [list $study_test::cell C_Y_0]] [list [study_test::delay_off A_Y_Bh 60 20 0.5]] \
        [dict create $study_test::cell {C_Y_0 1}]]
    list [study_test::verdicts $judged] [dict get $judged failures]
} -result {{A_Y_Bh pass B_Y_Ah {no figures} C_Y_0 {listed, no model}} {{NAND2xp5_ASAP7_75t_R B_Y_Ah has no unseen-point figures and is not listed}}}

test study-judge-10 {a record without its CSM delay fails the judgement} -body {
    igwave::study::judge $study_test::arcs \
        [list [dict remove [study_test::delay_off A_Y_Bh 60 20 0.5] csm_delay]] {}
} -returnCodes error -result {key "csm_delay" not known in dictionary}

test study-judge-11 {figures of an arc outside the study fail the judgement} -body {
    igwave::study::judge [list [list $study_test::cell A_Y_Bh]] \
        [list [study_test::delay_off A_Y_Bh 60 20 0.5] [study_test::delay_off B_Y_Ah 60 20 0.5]] {}
} -returnCodes error -result {figures of NAND2xp5_ASAP7_75t_R B_Y_Ah, which is not an arc of the study}

# transistor results

namespace eval study_test {
    variable thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
        slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90
        slew_derate_from_library 1
    }
    variable studied [dict create \
        cell [dict create name $cell arcs [list {id A_Y_Bh slews {5 10 20 40} loads {0.36 0.72 1.44 2.88}}]] \
        models [dict create A_Y_Bh {vdd 0.7 arc {id A_Y_Bh sense negative_unate}}]]
}

test study-records-1 {a transistor run that failed stops the check} -body {
    igwave::study::records $study_test::studied {} {} \
        {unseen_NAND2xp5_ASAP7_75t_R_A_Y_Bh_rise_0 {ok 0 reason {log holds: timestep too small}}} $study_test::scratch
} -returnCodes error -result {NAND2xp5_ASAP7_75t_R A_Y_Bh rise at 7.5 ps and 0.54 fF: transistor run failed: log holds: timestep too small}

test study-records-2 {a transistor run that left no waveform stops the check} -body {
    igwave::study::records $study_test::studied {} {} \
        {unseen_NAND2xp5_ASAP7_75t_R_A_Y_Bh_rise_0 {ok 1 reason {}}} [file join $study_test::scratch none]
} -returnCodes error -match glob -result {NAND2xp5_ASAP7_75t_R A_Y_Bh rise at 7.5 ps and 0.54 fF: transistor run not measured: couldn't open "*tran.txt": no such file or directory}

test study-records-4 {a transistor run whose output stops short of the lower slew threshold stops the check, naming the point} -body {
    set folder [file join $study_test::scratch short NAND2xp5_ASAP7_75t_R A_Y_Bh rise_0]
    file mkdir $folder
    set channel [open [file join $folder tran.txt] w]
    foreach {time pin out} {0 0 0.7 1e-11 0.35 0.6 2e-11 0.7 0.3 3e-11 0.7 0.1 4e-11 0.7 0.08} {
        puts $channel " $time $pin $time $out"
    }
    close $channel
    igwave::study::records $study_test::studied {} $study_test::thresholds \
        {unseen_NAND2xp5_ASAP7_75t_R_A_Y_Bh_rise_0 {ok 1 reason {}}} [file join $study_test::scratch short]
} -returnCodes error -result {NAND2xp5_ASAP7_75t_R A_Y_Bh rise at 7.5 ps and 0.54 fF: transistor run not measured: waveform has no fall crossing of 0.07}

test study-records-3 {a point with no transistor result stops the check} -body {
    igwave::study::records $study_test::studied {} {} {} $study_test::scratch
} -returnCodes error -result {key "unseen_NAND2xp5_ASAP7_75t_R_A_Y_Bh_rise_0" not known in dictionary}

# bias and its target

test study-bias-1 {signed mean of three CSM delays by hand: (1 - 0.5 + 0.9) / 3 ps and (2.5 - 1 + 4.5) / 3 %} -body {
    set bias [igwave::study::bias $study_test::hand cell_rise csm]
    study_test::rounded [list [dict get $bias count] [dict get $bias mean_ps] [dict get $bias mean_percent] \
        [dict get $bias worst slew]]
} -result {3 0.466667 2 7.5}

test study-bias-2 {the table prediction of the same records: -1 ps and (-2.5 - 2 - 5) / 3 %} -body {
    set bias [igwave::study::bias $study_test::hand cell_rise table]
    study_test::rounded [list [dict get $bias count] [dict get $bias mean_ps] [dict get $bias mean_percent]]
} -result {3 -1 -3.16667}

test study-bias-3 {the falling output is a class of its own} -body {
    set bias [igwave::study::bias $study_test::hand cell_fall csm]
    study_test::rounded [list [dict get $bias count] [dict get $bias mean_ps] [dict get $bias mean_percent]]
} -result {1 6 20}

test study-bias-4 {a class with no figures fails} -body {
    igwave::study::bias [lrange $study_test::hand 0 2] cell_fall csm
} -returnCodes error -result {no csm figures of cell_fall}

test study-target-1 {a mean of exactly 0.3 ps meets the target} -body {
    igwave::study::target_met {mean_ps 0.3 mean_percent 5.0}
} -result 1

test study-target-2 {0.301 ps and 1.01% miss it} -body {
    igwave::study::target_met {mean_ps 0.301 mean_percent 1.01}
} -result 0

test study-target-3 {0.301 ps at 0.99% meets it} -body {
    igwave::study::target_met {mean_ps 0.301 mean_percent 0.99}
} -result 1

test study-target-4 {a negative mean is taken by its magnitude} -body {
    list [igwave::study::target_met {mean_ps -0.301 mean_percent -1.01}] \
        [igwave::study::target_met {mean_ps -0.29 mean_percent -3.0}]
} -result {0 1}

test study-target-5 {the hand-worked bias of +0.467 ps and +2% misses the target} -body {
    igwave::study::target_met [igwave::study::bias $study_test::hand cell_rise csm]
} -result 0

# report

test study-report-1 {the bias line of the hand-worked records and the failure of the arc} -body {
    set judged [igwave::study::judge [list [list $study_test::cell A_Y_Bh]] $study_test::hand {}]
    set lines [split [igwave::study::report $study_test::hand $judged {} tt "a test"] \n]
    list [lsearch -inline -glob $lines "cell_rise        csm *"] [lrange $lines end-2 end-1] \
        [string match {NAND2xp5_ASAP7_75t_R A_Y_Bh misses and is not listed: csm delay of output fall at 60 ps and 4.32 fF, 36.000 ps against* 30.000 ps (+6.000 ps, 3.000 of the bound)} \
            [lindex $lines end]]
} -result {{cell_rise        csm         3     +0.467      +2.00  missed  NAND2xp5_ASAP7_75t_R A_Y_Bh 7.5 ps 0.54 fF +1.000 ps (0.500)} {Failures {}} 1}

test study-report-2 {a report with no failure says so} -body {
    set records [lmap record $study_test::hand {dict set record csm_delay [dict get $record spice_delay]}]
    set judged [igwave::study::judge [list [list $study_test::cell A_Y_Bh]] $records {}]
    lindex [split [igwave::study::report $records $judged {} tt "a test"] \n] end
} -result {No arc misses unless listed, and no listed arc passes.}

test study-report-3 {a listed arc is left out of the bias: a 10 ps miss of A_Y_Bh leaves the B_Y_Ah mean} -body {
    set records [lmap record $study_test::hand {dict set record arc B_Y_Ah}]
    lappend records [study_test::delay_off A_Y_Bh 60 20 10.0]
    set listed [dict create $study_test::cell {A_Y_Bh 1}]
    set judged [igwave::study::judge $study_test::arcs $records $listed]
    lsearch -inline -glob [split [igwave::study::report $records $judged $listed tt "a test"] \n] "cell_rise        csm *"
} -result {cell_rise        csm         3     +0.467      +2.00  missed  NAND2xp5_ASAP7_75t_R B_Y_Ah 7.5 ps 0.54 fF +1.000 ps (0.500)}

test study-report-4 {with every arc listed the report still ends on the listed arc that passes} -body {
    set records [list [study_test::delay_off A_Y_Bh 60 20 2.5] [study_test::delay_off B_Y_Ah 60 20 0.5] \
        [study_test::record A_Y_Bh fall 60 1.5 30 12 30 12 30 12]]
    set listed [dict create $study_test::cell {A_Y_Bh 1 B_Y_Ah 1}]
    set judged [igwave::study::judge $study_test::arcs $records $listed]
    string match {NAND2xp5_ASAP7_75t_R B_Y_Ah is listed but passes at every unseen point: *} \
        [lindex [split [igwave::study::report $records $judged $listed tt "a test"] \n] end]
} -result 1

# tables as written

namespace eval study_test {
    variable header [igwave::header::read [file join $project tests cases header_good.lib]]
    variable nand [lindex [liberty_case_cells] 0]

    proc library {name ids} {
        variable header
        variable nand
        variable scratch
        set cell $nand
        dict set cell arcs [lmap arc [dict get $nand arcs] {
            expr {[dict get $arc id] in $ids ? $arc : [continue]}
        }]
        set file [file join $scratch $name.lib]
        igwave::liberty::write $header [list $cell] $file -name $name -generator "study.test"
        return $file
    }
}

test study-written-1 {both arcs are read from the library, each on its own grid} -body {
    set tables [igwave::study::written_tables [study_test::library both {A_Y_0 B_Y_0}] \
        [dict create cell $study_test::nand] {}]
    list [dict keys $tables] [llength [lindex [dict get $tables A_Y_0 cell_rise] 0]] \
        [llength [lindex [dict get $tables B_Y_0 cell_rise] 0]] \
        [study_test::rounded [lindex [dict get $tables B_Y_0 fall_transition] 2 1]]
} -result {{A_Y_0 B_Y_0} 7 13 {10 12.25 16.75 25.75 43.75 79.75 151.75}}

test study-written-2 {a listed arc left out of the library is taken from the cell file} -body {
    set tables [igwave::study::written_tables [study_test::library one {A_Y_0}] \
        [dict create cell $study_test::nand] {B_Y_0 1}]
    expr {[dict get $tables B_Y_0 cell_fall] eq [list [dict get [lindex [dict get $study_test::nand arcs] 1] slews] \
        [dict get [lindex [dict get $study_test::nand arcs] 1] loads] [dict get [lindex [dict get $study_test::nand arcs] 1] cell_fall]]}
} -result 1

test study-written-3 {an arc neither listed nor in the library fails} -body {
    set file [study_test::library missing {A_Y_0}]
    igwave::study::written_tables $file [dict create cell $study_test::nand] {}
} -returnCodes error -match glob -result {NAND2xp5_ASAP7_75t_R arc B_Y_0 is not listed and not in the library *missing.lib}

test study-written-4 {a cell left out whole takes every listed arc from the cell file} -body {
    dict keys [igwave::study::written_tables {} [dict create cell $study_test::nand] {A_Y_0 1 B_Y_0 1}]
} -result {A_Y_0 B_Y_0}

file delete -force $study_test::scratch
cleanupTests
