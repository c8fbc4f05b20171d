package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

namespace eval histogram_test {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch [file join $project build test [pid] histogram]
    file delete -force $scratch
    file mkdir $scratch
    variable reference [file join $cases histogram_reference.csv]

    # Errors of tests/cases/histogram_reference.csv by line, 100 (own - kit) / kit:
    #
    #   cell_rise        2: +30   4: +4   6: -3   9: +1   12: -29
    #   cell_fall        3: +20   7: +8  10: -6  14: -25
    #   rise_transition  5: +4.99        11: -5  13: +5.01
    #   fall_transition  8: -19.98       15: -20.0167 (-12.01 / 60)

    proc entries {} {
        variable reference
        igwave::histogram::read_entries $reference
    }

    proc summary {class} {
        variable reference
        igwave::histogram::summary [entries] $class $reference
    }

    proc rounded {value} {
        format %.4f $value
    }

    # the fixture with one line replaced, or dropped where the text is empty
    proc variant {name number text} {
        variable reference
        variable scratch
        set channel [open $reference r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        if {$text eq ""} {
            set lines [lreplace $lines $number-1 $number-1]
        } else {
            lset lines $number-1 $text
        }
        set file [file join $scratch $name.csv]
        set channel [open $file w]
        puts $channel [join $lines \n]
        close $channel
        return $file
    }

    # a run folder as signoff leaves it: report.json and the reference csv
    proc run_folder {name csv {json {}}} {
        variable scratch
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir [file join $folder models]
        if {$csv ne ""} {
            file copy $csv [file join $folder models reference.tt.csv]
        }
        set input [file join $scratch abc.txt]
        set channel [open $input w]
        puts -nonewline $channel abc
        close $channel
        if {$json eq ""} {
            # sha256 of "abc" from FIPS 180-2, appendix B.1
            set json [format {{"version": "1.6c", "name": "cellmodel", "top": null, "verdict": "PARTIAL",
                "checks": {"reference": {"status": "pass", "items": []}},
                "inputs": {"%s": "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad",
                           "%s": "0000000000000000000000000000000000000000000000000000000000000000"}}} \
                $input [file join $scratch gone.lib]]
        }
        set file [file join $folder report.json]
        set channel [open $file w]
        puts $channel $json
        close $channel
        file mtime $file [clock scan "2026-12-20 02:46:44" -gmt 1]
        return $folder
    }

    proc failure {file} {
        catch {igwave::histogram::read_entries $file} message
        return $message
    }
}

# error of an entry

test histogram-error-1 {line 2 by hand: (13.0 - 10.0) / 10.0 is +30%} -body {
    set entry [lindex [histogram_test::entries] 0]
    list [dict get $entry line] [dict get $entry cell] [dict get $entry arc] [dict get $entry class] \
        [dict get $entry index] [dict get $entry own] [dict get $entry kit] [histogram_test::rounded [dict get $entry error]]
} -result {2 NAND2xp5_ASAP7_75t_R B-Y@(A) cell_rise {0 0} 13.0 10.0 30.0000}

test histogram-error-2 {a negative kit value divides by its magnitude, so -9 against -10 is +10%} -body {
    histogram_test::rounded [igwave::histogram::error_percent -9.0 -10.0]
} -result 10.0000

test histogram-read-1 {entries of each class in a file written with CR LF line ends} -body {
    set classes [lmap entry [histogram_test::entries] {dict get $entry class}]
    lmap class $igwave::histogram::classes {llength [lsearch -all $classes $class]}
} -result {5 4 3 2}

test histogram-read-2 {columns are found by name: kit_ps before own_ps and no timing_type give the same errors} -body {
    set csv [file join $histogram_test::scratch reordered.csv]
    set output [open $csv w]
    set input [open $histogram_test::reference r]
    foreach line [split [string trim [read $input]] \n] {
        lassign [split [string trim $line] ,] cell arc type table index own kit
        puts $output [join [list $kit $index $table $own $arc $cell] ,]
    }
    close $input
    close $output
    string equal [lmap entry [igwave::histogram::read_entries $csv] {dict get $entry error}] \
        [lmap entry [histogram_test::entries] {dict get $entry error}]
} -result 1

# medians

test histogram-median-1 {odd count: cell_rise -29 -3 +1 +4 +30 has median +1, magnitudes 1 3 4 29 30 median 4} -body {
    set summary [histogram_test::summary cell_rise]
    list [dict get $summary count] [histogram_test::rounded [dict get $summary median]] \
        [histogram_test::rounded [dict get $summary median_abs]]
} -result {5 1.0000 4.0000}

test histogram-median-2 {even count: cell_fall -25 -6 +8 +20 has median (-6 + 8) / 2 = +1, magnitudes (8 + 20) / 2 = 14} -body {
    set summary [histogram_test::summary cell_fall]
    list [dict get $summary count] [histogram_test::rounded [dict get $summary median]] \
        [histogram_test::rounded [dict get $summary median_abs]]
} -result {4 1.0000 14.0000}

test histogram-median-3 {odd count: rise_transition -5 +4.99 +5.01 has median +4.99, magnitudes median 5} -body {
    set summary [histogram_test::summary rise_transition]
    list [histogram_test::rounded [dict get $summary median]] [histogram_test::rounded [dict get $summary median_abs]]
} -result {4.9900 5.0000}

test histogram-median-4 {even count of two: (-19.98 - 20.0167) / 2 = -19.9983} -body {
    set summary [histogram_test::summary fall_transition]
    list [histogram_test::rounded [dict get $summary median]] [histogram_test::rounded [dict get $summary median_abs]]
} -result {-19.9983 19.9983}

test histogram-median-5 {no values give no median} -body {
    igwave::histogram::median {}
} -returnCodes error -result {no values for a median}

# worst entry

test histogram-worst-1 {worst first: cell_rise +30 on line 2 ahead of -29 on line 12} -body {
    set worst [dict get [histogram_test::summary cell_rise] worst]
    list [dict get $worst line] [histogram_test::rounded [dict get $worst error]]
} -result {2 30.0000}

test histogram-worst-2 {worst last: cell_fall -25 on line 14 after +20 on line 3, so the magnitude is compared, not the sign} -body {
    set worst [dict get [histogram_test::summary cell_fall] worst]
    list [dict get $worst line] [dict get $worst cell] [dict get $worst arc] [dict get $worst index] \
        [histogram_test::rounded [dict get $worst error]]
} -result {14 AOI22xp5_ASAP7_75t_L A1-Y@(A2&!B1&!B2) {2 1} -25.0000}

test histogram-worst-3 {worst last by a small margin: rise_transition +5.01 on line 13 after -5 and +4.99} -body {
    dict get [histogram_test::summary rise_transition] worst line
} -result 13

test histogram-worst-4 {of equal magnitudes the first is kept} -body {
    dict get [igwave::histogram::worst {{line 2 error -7.5} {line 3 error 7.5}}] line
} -result 2

# bins: < -50, -50 to -20, -20 to -10, -10 to -5, -5 to -2, -2 to 0, 0 to 2, 2 to 5,
# 5 to 10, 10 to 20, 20 to 50, >= 50

test histogram-bin-1 {+4.99% is just inside 2 to 5 and +5.01% just outside, in 5 to 10} -body {
    list [igwave::histogram::bin 4.99] [igwave::histogram::bin 5.01]
} -result {7 8}

test histogram-bin-2 {-19.98% is just inside -20 to -10 and -20.0167% just outside, in -50 to -20} -body {
    list [igwave::histogram::bin -19.98] [igwave::histogram::bin -20.0167]
} -result {2 1}

test histogram-bin-3 {an error on a lower edge is in the bin above it: -5 in -5 to -2, +20 in 20 to 50, +50 in the last} -body {
    list [igwave::histogram::bin -5.0] [igwave::histogram::bin 20.0] [igwave::histogram::bin 50.0] \
        [igwave::histogram::bin -50.001]
} -result {4 10 11 0}

test histogram-bin-4 {the fixture's errors in their bins, per class} -body {
    lmap class $igwave::histogram::classes {dict get [histogram_test::summary $class] counts}
} -result {{0 1 0 0 1 0 1 1 0 0 1 0} {0 1 0 1 0 0 0 0 1 0 1 0} {0 0 0 0 1 0 0 1 1 0 0 0} {0 1 1 0 0 0 0 0 0 0 0 0}}

test histogram-bar-1 {the largest bin fills the width, and one entry in 556 still shows a mark} -body {
    list [string length [igwave::histogram::bar 556 556]] [igwave::histogram::bar 1 556] \
        [string length [igwave::histogram::bar 278 556]] [igwave::histogram::bar 0 556]
} -result {50 # 25 {}}

# files that must fail

test histogram-fail-1 {a missing csv fails} -body {
    histogram_test::failure [file join $histogram_test::scratch none.csv]
} -result "[file join $histogram_test::scratch none.csv] is missing"

test histogram-fail-2 {an empty csv fails} -body {
    histogram_test::failure [file join $histogram_test::cases histogram_empty.csv]
} -result "[file join $histogram_test::cases histogram_empty.csv] line 1: the file is empty, with no header"

test histogram-fail-3 {a csv of the header only fails} -body {
    histogram_test::failure [file join $histogram_test::cases histogram_header_only.csv]
} -result "[file join $histogram_test::cases histogram_header_only.csv] line 1: a header and no entries"

test histogram-fail-4 {a garbled csv with a row one field short fails at that row} -body {
    histogram_test::failure [file join $histogram_test::cases histogram_garbled.csv]
} -result "[file join $histogram_test::cases histogram_garbled.csv] line 3: 6 fields where the header has 7"

test histogram-fail-5 {a row with a field too many fails} -body {
    set csv [histogram_test::variant long 9 "AOI22xp5_ASAP7_75t_L,A1-Y@(A2&!B1&!B2),combinational,cell_rise,1 1,50.5,50.0,1"]
    histogram_test::failure $csv
} -result "[file join $histogram_test::scratch long.csv] line 9: 8 fields where the header has 7"

test histogram-fail-6 {a header without own_ps fails} -body {
    histogram_test::failure [histogram_test::variant no_column 1 "cell,arc,timing_type,table,index,own,kit_ps"]
} -result "[file join $histogram_test::scratch no_column.csv] line 1: no column own_ps in the header"

test histogram-fail-7 {a header naming a column twice fails} -body {
    histogram_test::failure [histogram_test::variant twice 1 "cell,arc,timing_type,table,index,own_ps,kit_ps,cell"]
} -result "[file join $histogram_test::scratch twice.csv] line 1: column cell is named twice"

test histogram-fail-8 {a kit value that is no number fails} -body {
    histogram_test::failure [histogram_test::variant letter 5 "INVx1_ASAP7_75t_R,A-Y,combinational,rise_transition,1 2,104.99,1OO.0"]
} -result "[file join $histogram_test::scratch letter.csv] line 5: kit_ps 1OO.0 is not a number"

test histogram-fail-9 {an own value of NaN fails} -body {
    histogram_test::failure [histogram_test::variant nan 6 "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,1 0,NaN,40.0"]
} -result "[file join $histogram_test::scratch nan.csv] line 6: own_ps NaN is not a number"

test histogram-fail-10 {an own value past the double range fails} -body {
    histogram_test::failure [histogram_test::variant range 6 "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,1 0,1e999,40.0"]
} -result "[file join $histogram_test::scratch range.csv] line 6: own_ps 1e999 is out of range"

test histogram-fail-11 {an empty own value fails} -body {
    histogram_test::failure [histogram_test::variant blank 6 "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,1 0,,40.0"]
} -result "[file join $histogram_test::scratch blank.csv] line 6: own_ps {} is not a number"

test histogram-fail-12 {an unknown arc class fails} -body {
    histogram_test::failure [histogram_test::variant power 4 "NAND2xp5_ASAP7_75t_R,B-Y@(A),combinational,rise_power,0 1,20.8,20.0"]
} -result "[file join $histogram_test::scratch power.csv] line 4: unknown arc class rise_power"

test histogram-fail-13 {a kit value of zero fails} -body {
    histogram_test::failure [histogram_test::variant zero 7 "INVx1_ASAP7_75t_R,A-Y,combinational,cell_fall,1 0,27.0,0.0"]
} -result "[file join $histogram_test::scratch zero.csv] line 7: kit_ps is zero, so no percent error can be formed"

test histogram-fail-14 {an index of one position fails} -body {
    histogram_test::failure [histogram_test::variant index 8 "INVx1_ASAP7_75t_R,A-Y,combinational,fall_transition,2,36.009,45.0"]
} -result "[file join $histogram_test::scratch index.csv] line 8: index 2 is not a slew and a load position"

test histogram-fail-15 {a blank line between rows fails as a row of one field} -body {
    histogram_test::failure [histogram_test::variant gap 10 " "]
} -result "[file join $histogram_test::scratch gap.csv] line 10: 1 field where the header has 7"

test histogram-fail-16 {a class with no entries fails, it gives no zero} -body {
    set channel [open $histogram_test::reference r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set csv [file join $histogram_test::scratch no_fall.csv]
    set channel [open $csv w]
    puts $channel [join [lsearch -all -inline -not $lines *,fall_transition,*] \n]
    close $channel
    igwave::histogram::summary [igwave::histogram::read_entries $csv] fall_transition $csv
} -returnCodes error -result "[file join $histogram_test::scratch no_fall.csv]: no fall_transition entries"

# the sign-off run

test histogram-run-1 {the run is named by its folder, report.json's fields and the file's time} -body {
    set run [igwave::histogram::run [histogram_test::run_folder named $histogram_test::reference]]
    list [dict get $run version] [dict get $run name] [dict get $run verdict] [dict get $run reference] \
        [dict get $run time] [lmap input [dict get $run inputs] {dict get $input now}]
} -result {1.6c cellmodel PARTIAL pass {2026-12-20 02:46:44 UTC} {{the file there now} {no longer there}}}

test histogram-run-2 {an input whose file has changed since the run is said to be so} -body {
    set folder [histogram_test::run_folder changed $histogram_test::reference]
    set channel [open [file join $histogram_test::scratch abc.txt] w]
    puts -nonewline $channel abd
    close $channel
    dict get [lindex [dict get [igwave::histogram::run $folder] inputs] 0] now
} -result {since changed}

test histogram-run-3 {a missing run folder fails} -body {
    igwave::histogram::run [file join $histogram_test::scratch no_run]
} -returnCodes error -result "sign-off folder [file join $histogram_test::scratch no_run] is missing"

test histogram-run-4 {a run folder without report.json fails} -body {
    set folder [histogram_test::run_folder no_json $histogram_test::reference]
    file delete [file join $folder report.json]
    igwave::histogram::run $folder
} -returnCodes error -result "[file join $histogram_test::scratch no_json report.json] is missing"

test histogram-run-5 {a truncated report.json fails} -body {
    set truncated [string range {{"version": "1.6c", "name": "cellmodel"}} 0 end-13]
    igwave::histogram::run [histogram_test::run_folder cut $histogram_test::reference $truncated]
} -returnCodes error -result "[file join $histogram_test::scratch cut report.json] is not a JSON object"

test histogram-run-6 {a report.json of a run without the reference check fails} -body {
    igwave::histogram::run [histogram_test::run_folder other $histogram_test::reference \
        {{"version": "1.6c", "name": "cellmodel", "verdict": "PARTIAL", "checks": {"liberty": {"status": "pass"}}}}]
} -returnCodes error -result "[file join $histogram_test::scratch other report.json] has no reference check, so its folder holds no reference csv of that run"

# the written report

test histogram-report-1 {the summary row and the histogram of cell_rise as written} -body {
    set folder [histogram_test::run_folder report $histogram_test::reference]
    set written [igwave::histogram::write -build [file join $histogram_test::scratch build] -signoff $folder]
    set channel [open $written r]
    set text [read $channel]
    close $channel
    set row [lindex [regexp -inline -line {^cell_rise .*$} $text] 0]
    set start [lsearch -exact [split $text \n] "cell_rise, 5 entries"]
    list [file tail $written] $row [lrange [split $text \n] $start+1 $start+12] \
        [string match "*Sign-off run in $folder: signoff 1.6c, configuration cellmodel, verdict PARTIAL,*" $text] \
        [string match "*report.json last written 2026-12-20 02:46:44 UTC.*" $text]
} -result [list kit_histogram.txt \
    "cell_rise              5     +1.000       4.000  NAND2xp5_ASAP7_75t_R B-Y@(A) index 0 0, 13.000 ps against the kit's 10.000 ps, +30.000 % (line 2)" \
    [list {  < -50             0} \
        "  -50 to -20        1  [string repeat # 50]" \
        {  -20 to -10        0} \
        {  -10 to -5         0} \
        "  -5 to -2          1  [string repeat # 50]" \
        {  -2 to 0           0} \
        "  0 to 2            1  [string repeat # 50]" \
        "  2 to 5            1  [string repeat # 50]" \
        {  5 to 10           0} \
        {  10 to 20          0} \
        "  20 to 50          1  [string repeat # 50]" \
        {  >= 50             0}] 1 1]

test histogram-report-2 {no report is written from a garbled csv} -body {
    set build [file join $histogram_test::scratch garbled_build]
    set folder [histogram_test::run_folder garbled [file join $histogram_test::cases histogram_garbled.csv]]
    list [catch {igwave::histogram::write -build $build -signoff $folder} message] $message \
        [file exists [file join $build reports tt kit_histogram.txt]]
} -result [list 1 "[file join $histogram_test::scratch garbled models reference.tt.csv] line 3: 6 fields where the header has 7" 0]

# command line

namespace eval histogram_test {
    variable command [file join $project bin igwave-cellmodel]

    proc run_command {args} {
        variable command
        set status [catch {exec tclsh $command {*}$args 2>@1} output]
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $status [llength [split [string trim $output] \n]] $output]
    }
}

test histogram-cli-1 {histogram writes the report under the build folder} -body {
    set folder [histogram_test::run_folder cli $histogram_test::reference]
    set build [file join $histogram_test::scratch cli_build]
    histogram_test::run_command histogram -build $build -signoff $folder
} -result [list 0 1 "wrote [file join $histogram_test::scratch cli_build reports tt kit_histogram.txt]"]

test histogram-cli-2 {histogram of a run folder without its csv fails with one line naming the file} -body {
    set folder [histogram_test::run_folder cli_empty ""]
    histogram_test::run_command histogram -build [file join $histogram_test::scratch cli_build] -signoff $folder
} -result [list 1 1 "igwave-cellmodel: [file join $histogram_test::scratch cli_empty models reference.tt.csv] is missing"]

namespace delete histogram_test
cleanupTests
