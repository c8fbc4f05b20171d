package require tcltest; namespace import ::tcltest::*; lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]; package require igwave

set project [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $project tests cases]
set scratch [file join $project build test [pid] spice]
file delete -force $scratch
file mkdir $scratch

set spiceinit [list "set num_threads=1" \
    "osdi [file join $env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]"]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc spice_run {name deck outputs args} {
    set run [dict create name $name deck $deck outputs $outputs \
        dest [file join $::scratch dest $name]]
    if {[dict exists $args rows]} {
        dict set run rows [dict get $args rows]
        dict unset args rows
    }
    set root [file join $::scratch run]
    if {[dict exists $args root]} {
        set root [dict get $args root]
    }
    set results [igwave::spice::run [list $run] -jobs 1 -root $root \
        -spiceinit $::spiceinit -label test]
    return [dict get $results $name]
}

proc divider_deck {} {
    igwave::spice::render [file join $::cases spice_divider.sp] {output divider.dat}
}

# render

test spice-render-1 {fields replace their placeholders} -body {
    set text [divider_deck]
    list [string match "*wrdata divider.dat v(mid)*" $text] [string match "*\{\{*" $text]
} -result {1 0}

test spice-render-2 {a placeholder with no field fails} -body {
    igwave::spice::render [file join $cases spice_divider.sp] {}
} -returnCodes error -match glob -result "*placeholder {{output}} has no field"

test spice-render-3 {a field the template does not use fails} -body {
    igwave::spice::render [file join $cases spice_divider.sp] {output divider.dat corner tt}
} -returnCodes error -match glob -result "*field corner is not used"

test spice-render-4 {a missing template fails} -body {
    igwave::spice::render [file join $cases spice_nokit.sp] {}
} -returnCodes error -match glob -result "*spice_nokit.sp*"

test spice-render-5 {a value holding a placeholder is not expanded again} -body {
    set text [igwave::spice::render [file join $cases spice_divider.sp] {output "{{output}}"}]
    string match "*wrdata {{output}} v(mid)*" $text
} -result 1

# read_vectors

test spice-read-1 {wrdata rows come back as doubles} -body {
    set path [write_scratch read1.dat " 0.00000000e+00  1.5e-01 \n 1.0e-12 -2.5e-03 \n"]
    igwave::spice::read_vectors $path 2
} -result {{0.0 0.15} {1e-12 -0.0025}}

test spice-read-2 {a garbled line fails naming the file} -body {
    set path [write_scratch read2.dat " 0.0 1.0\n 1.0e-12 0.3x\n"]
    igwave::spice::read_vectors $path
} -returnCodes error -match glob -result "*read2.dat line 2: not a finite number: 0.3x"

test spice-read-3 {a wrong column count fails} -body {
    set path [write_scratch read3.dat " 0.0 1.0\n 1.0e-12 0.3\n"]
    igwave::spice::read_vectors $path 3
} -returnCodes error -match glob -result "*read3.dat line 1: 2 columns, expected 3"

test spice-read-4 {a row shorter than the first fails} -body {
    set path [write_scratch read4.dat " 0.0 1.0\n 1.0e-12\n"]
    igwave::spice::read_vectors $path
} -returnCodes error -match glob -result "*read4.dat line 2: 1 columns, expected 2"

test spice-read-5 {nan fails} -body {
    set path [write_scratch read5.dat " 0.0 1.0\n 1.0e-12 nan\n"]
    igwave::spice::read_vectors $path
} -returnCodes error -match glob -result "*read5.dat line 2: not a finite number: nan"

test spice-read-6 {infinity fails, written or by overflow} -body {
    set first [write_scratch read6a.dat " 0.0 -inf\n"]
    set second [write_scratch read6b.dat " 0.0 1e999\n"]
    list [catch {igwave::spice::read_vectors $first}] [catch {igwave::spice::read_vectors $second}]
} -result {1 1}

test spice-read-7 {an empty file fails} -body {
    set path [write_scratch read7.dat "\n"]
    igwave::spice::read_vectors $path
} -returnCodes error -match glob -result "*read7.dat holds no rows"

test spice-read-8 {a missing file fails} -body {
    igwave::spice::read_vectors [file join $scratch nosuch.dat]
} -returnCodes error -match glob -result "*nosuch.dat*"

# wrdata shape: each value a sign column, a digit, eight decimals and a
# two-digit exponent, then a space

proc wrdata_line {args} {
    set line ""
    foreach value $args {
        append line [format "%15.8e " $value]
    }
    return $line\n
}

test spice-read-9 {a file in wrdata shape is read as the word-by-word parse reads it} -body {
    set text ""
    foreach time {0 1e-12 2e-12} value {0.0 -0.15 0.35} {
        append text [wrdata_line $time $value -2.5e-3]
    }
    set path [write_scratch read9.dat $text]
    list [igwave::spice::Wrdata_rows $text 3] \
        [expr {[igwave::spice::read_vectors $path 3] eq [igwave::spice::Parse $path $text 3]}] \
        [igwave::spice::read_vectors $path] [igwave::spice::count_rows $path 3]
} -result {3 1 {{0.0 0.0 -0.0025} {1e-12 -0.15 -0.0025} {2e-12 0.35 -0.0025}} 3}

test spice-read-10 {one garbled field in wrdata shape fails on its line, read or counted} -body {
    set path [write_scratch read10.dat "[wrdata_line 0 1][wrdata_line 1e-12 2] 2.00000000e-12  3.0000000xe+00 \n"]
    list [catch {igwave::spice::read_vectors $path 2} message] $message \
        [catch {igwave::spice::count_rows $path 2} message] $message
} -match glob -result {1 {*read10.dat line 3: not a finite number: 3.0000000xe+00} 1 {*read10.dat line 3: not a finite number: 3.0000000xe+00}}

test spice-read-11 {nan in a wrdata column fails, read or counted} -body {
    set path [write_scratch read11.dat "[wrdata_line 0 1] 1.00000000e-12             nan \n"]
    list [catch {igwave::spice::read_vectors $path 2} message] $message \
        [catch {igwave::spice::count_rows $path 2} message] $message
} -match glob -result {1 {*read11.dat line 2: not a finite number: nan} 1 {*read11.dat line 2: not a finite number: nan}}

test spice-read-12 {the largest double is read, one just past it fails, read or counted} -body {
    set inside [write_scratch read12a.dat "[wrdata_line 0 1] 1.00000000e-12  1.79769313e+308 \n"]
    set past [write_scratch read12b.dat "[wrdata_line 0 1] 1.00000000e-12 -1.79769314e+308 \n"]
    list [lindex [igwave::spice::read_vectors $inside 2] 1 1] [igwave::spice::count_rows $inside 2] \
        [catch {igwave::spice::read_vectors $past 2} message] $message \
        [catch {igwave::spice::count_rows $past 2} message] $message
} -match glob -result {1.79769313e+308 2 1 {*read12b.dat line 2: not a finite number: -1.79769314e+308} 1 {*read12b.dat line 2: not a finite number: -1.79769314e+308}}

test spice-read-13 {a short last row or a column past the count fails in wrdata shape} -body {
    set short [write_scratch read13a.dat "[wrdata_line 0 1][wrdata_line 1e-12]"]
    set long [write_scratch read13b.dat "[wrdata_line 0 1][wrdata_line 1e-12 2 3]"]
    list [catch {igwave::spice::count_rows $short 2} message] $message \
        [catch {igwave::spice::read_vectors $short 2} message] $message \
        [catch {igwave::spice::count_rows $long 2} message] $message
} -match glob -result {1 {*read13a.dat line 2: 1 columns, expected 2} 1 {*read13a.dat line 2: 1 columns, expected 2} 1 {*read13b.dat line 2: 3 columns, expected 2}}

test spice-read-14 {blank lines, a missing last newline and more than 255 columns are read word by word} -body {
    set blank [write_scratch read14a.dat "[wrdata_line 0 1]\n[wrdata_line 1e-12 2]"]
    set open_end [write_scratch read14b.dat [string trimright [wrdata_line 0 1] \n]]
    set values [lrepeat 300 0.5]
    set wide [write_scratch read14c.dat "[wrdata_line {*}$values][wrdata_line {*}$values]"]
    list [igwave::spice::count_rows $blank 2] [igwave::spice::read_vectors $blank 2] \
        [igwave::spice::count_rows $open_end 2] [igwave::spice::count_rows $wide 300] \
        [lsort -unique [concat {*}[igwave::spice::read_vectors $wide 300]]]
} -result {2 {{0.0 1.0} {1e-12 2.0}} 1 2 0.5}

test spice-read-15 {an ngspice wrdata file is read in wrdata shape, the same as word by word} -body {
    set result [spice_run rc_shape [case_text spice_rc_tran.sp] {rc_tran.dat 2} rows 50]
    set path [file join $scratch dest rc_shape rc_tran.dat]
    set text [igwave::spice::Text $path]
    set rows [igwave::spice::read_vectors $path 2]
    list [dict get $result ok] [expr {[igwave::spice::Wrdata_rows $text 2] == [llength $rows]}] \
        [expr {$rows eq [igwave::spice::Parse $path $text 2]}] [expr {[llength $rows] >= 50}]
} -result {1 1 1 1}

# run

test spice-run-1 {a good operating point is accepted and moved to dest} -body {
    set result [spice_run divider [divider_deck] {divider.dat 4}]
    set rows [igwave::spice::read_vectors [file join $scratch dest divider divider.dat] 4]
    list [dict get $result ok] [dict get $result reason] \
        [format %.4f [lindex $rows 0 1]] [file exists [file join $scratch run w1 divider.dat]]
} -result {1 {} 0.3500 0}

test spice-run-2 {a tiny rc transient is accepted and its cpu time recorded} -body {
    set result [spice_run rc_tran [case_text spice_rc_tran.sp] {rc_tran.dat 2} rows 50]
    list [dict get $result ok] [string is double -strict [dict get $result cpu]] \
        [expr {[dict get $result seconds] >= 0}]
} -result {1 1 1}

test spice-run-3 {a wrdata of a missing vector is rejected although ngspice exits 0} -body {
    set result [spice_run missing_vector [case_text spice_missing_vector.sp] {missing_vector.dat 2}]
    list [dict get $result ok] [dict get $result reason] \
        [file exists [file join $scratch dest missing_vector]]
} -result {0 {log holds: Error: no such vector nosuch} 0}

test spice-run-4 {a node reached only through capacitors is rejected on its singular matrix} -body {
    set result [spice_run capacitor_node [case_text spice_capacitor_node.sp] {capacitor_node.dat 4}]
    list [dict get $result ok] [dict get $result reason]
} -match glob -result {0 {log holds: Warning: singular matrix:*}}

test spice-run-5 {a loop of voltage sources is rejected on its exit status} -body {
    set result [spice_run source_loop [case_text spice_source_loop.sp] {source_loop.dat 2}]
    list [dict get $result ok] [dict get $result reason]
} -match glob -result {0 {ngspice exit status 1*}}

test spice-run-6 {a stale output left in a reused run folder is not accepted} -body {
    set root [file join $scratch stale]
    set first [spice_run reused [divider_deck] {divider.dat 4} rows 2 root $root]
    set left [file exists [file join $root w1 divider.dat]]
    set deck [case_text spice_no_output.sp]
    set second [spice_run reused $deck {divider.dat 4} root $root]
    list [dict get $first ok] [dict get $first reason] $left \
        [dict get $second ok] [dict get $second reason] \
        [file exists [file join $root w1 divider.dat]]
} -result {0 {output divider.dat has 1 rows, expected at least 2} 1 0 {output divider.dat was not written} 0}

test spice-run-7 {one column past the output's count is rejected, either side} -body {
    set fewer [spice_run columns3 [divider_deck] {divider.dat 3}]
    set more [spice_run columns5 [divider_deck] {divider.dat 5}]
    list [dict get $fewer ok] [dict get $fewer reason] [dict get $more ok] [dict get $more reason]
} -match glob -result {0 {*divider.dat line 1: 4 columns, expected 3} 0 {*divider.dat line 1: 4 columns, expected 5}}

test spice-run-8 {the asap7 model card with osdi is accepted despite its model warnings} -body {
    set deck [igwave::spice::render [file join $cases spice_asap7_nmos.sp] \
        [list modelcard [file join $env(PDK_ROOT) asap7 models ngspice 7nm_TT.pm]]]
    set result [spice_run asap7_nmos $deck {asap7_nmos.dat 4}]
    set channel [open [dict get $result log] r]
    set log [read $channel]
    close $channel
    set row [lindex [igwave::spice::read_vectors [file join $scratch dest asap7_nmos asap7_nmos.dat]] 0]
    list [dict get $result ok] [string match "*Warning: Model issue*" $log] \
        [expr {[lindex $row 3] < -1e-6}]
} -result {1 1 1}

test spice-run-9 {a pool of workers runs a mixed list and keeps the list order} -body {
    set runs {}
    foreach index {1 2 3 4 5} {
        lappend runs [dict create name good$index deck [divider_deck] \
            outputs {divider.dat 4} dest [file join $scratch dest pool$index]]
    }
    lappend runs [dict create name bad deck [case_text spice_missing_vector.sp] \
        outputs {missing_vector.dat 2} dest [file join $scratch dest poolbad]]
    set results [igwave::spice::run $runs -jobs 3 -root [file join $scratch pool] \
        -spiceinit $spiceinit -label test]
    set summary {}
    dict for {name result} $results {
        lappend summary $name [dict get $result ok]
    }
    list $summary [lsort [glob -tails -directory [file join $scratch pool] w*]]
} -result {{good1 1 good2 1 good3 1 good4 1 good5 1 bad 0} {w1 w2 w3}}

test spice-run-15 {a tclsh job that stops on an error is rejected with the error's message} -body {
    set run [dict create name failing program tclsh deck {error "waveform did not settle"} \
        outputs {never.txt 1} dest [file join $::scratch dest failing]]
    set result [dict get [igwave::spice::run [list $run] -jobs 1 -root [file join $::scratch run] \
        -spiceinit $::spiceinit -label test] failing]
    list [dict get $result ok] [dict get $result reason]
} -result {0 {tclsh exit status 1: waveform did not settle}}

test spice-run-16 {an operating point that gmin and source stepping cannot reach fails on its count limits, with no transient fallback} -body {
    set result [spice_run no_solution [case_text spice_no_solution.sp] {no_solution.dat 2}]
    list [dict get $result ok] [dict get $result reason]
} -match glob -result {0 {log holds: Error: The operating point could not be simulated successfully.}}

test spice-run-17 {a point that only ngspice's transient operating point reaches is rejected} -body {
    set result [spice_run transient_op [case_text spice_transient_op.sp] {transient_op.dat 2}]
    list [dict get $result ok] [dict get $result reason]
} -result {0 {log holds: Note: Transient op started}}

# a tclsh job that writes its output as given
proc writer_run {name text args} {
    set run [dict create name $name program tclsh outputs {out.dat 2} dest [file join $::scratch dest $name] \
        deck [list apply {{text} {
            set channel [open out.dat w]
            puts -nonewline $channel $text
            close $channel
        }} $text]]
    return [dict merge $run $args]
}

test spice-run-18 {an output in wrdata shape with one garbled field is rejected on its line} -body {
    set text "[wrdata_line 0 1][wrdata_line 1e-12 2] 2.00000000e-12  3.0000000xe+00 \n"
    set result [dict get [igwave::spice::run [list [writer_run garbled $text]] -jobs 1 \
        -root [file join $scratch run] -spiceinit $spiceinit -label test] garbled]
    list [dict get $result ok] [dict get $result reason]
} -match glob -result {0 {*out.dat line 3: not a finite number: 3.0000000xe+00}}

test spice-run-19 {an output in wrdata shape one row short of its count is rejected, at its count accepted} -body {
    set text "[wrdata_line 0 1][wrdata_line 1e-12 2][wrdata_line 2e-12 3]"
    set results [igwave::spice::run [list [writer_run three $text rows 3] [writer_run four $text rows 4]] -jobs 2 \
        -root [file join $scratch run] -spiceinit $spiceinit -label test]
    list [dict get $results three ok] [dict get $results three reason] \
        [dict get $results four ok] [dict get $results four reason]
} -result {1 {} 0 {output out.dat has 3 rows, expected at least 4}}

test spice-run-20 {the last pool records its runs, workers, wall time and the parent's own CPU} -body {
    set runs [list [writer_run first [wrdata_line 0 1]] [writer_run second [wrdata_line 0 2]]]
    igwave::spice::run $runs -jobs 3 -root [file join $scratch run] -spiceinit $spiceinit -label last
    set last $igwave::spice::last
    list [dict get $last label] [dict get $last runs] [dict get $last jobs] \
        [expr {[dict get $last wall] > 0}] [expr {[dict get $last parent] >= 0}] \
        [expr {[dict get $last parent] <= [dict get $last wall] + 0.02}]
} -result {last 2 2 1 1 1}

# own CPU time

test spice-own-1 {own CPU time rises by a spin's CPU and by no more than its wall time} -body {
    # the spin runs until a tenth of a second is counted, so the outcome
    # does not rest on the processor's speed; 1000 chunks bound it
    set before [igwave::spice::own_cpu]
    set started [clock milliseconds]
    set x 0.0
    set chunks 0
    while {[igwave::spice::own_cpu] - $before < 0.1 && $chunks < 1000} {
        for {set i 0} {$i < 10000} {incr i} {
            set x [expr {$x + sin($x)}]
        }
        incr chunks
    }
    set spent [expr {[igwave::spice::own_cpu] - $before}]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    list [expr {$spent >= 0.1}] [expr {$spent <= $wall + 0.02}]
} -result {1 1}

test spice-own-2 {a stat file without its times, a garbled one and a missing one fail} -body {
    set short [write_scratch stat_short.txt "1234 (tcl sh) S 1 2 3 4 5 6 7 8 9 10\n"]
    set garbled [write_scratch stat_garbled.txt "1234 (tcl sh) S 1 2 3 4 5 6 7 8 9 10 11 x 13 14\n"]
    set found {}
    foreach file [list $short $garbled [file join $scratch nosuch_stat]] {
        lappend found [catch {igwave::spice::own_cpu $file} message] $message
    }
    set good [write_scratch stat_good.txt "1234 (tcl sh) S 1 2 3 4 5 6 7 8 9 10 250 50 13 14\n"]
    lappend found [expr {[igwave::spice::own_cpu $good] == 300.0 / [exec getconf CLK_TCK]}]
} -match glob -result {1 {*stat_short.txt holds no user and system times} 1 {*stat_garbled.txt holds no user and system times} 1 {no CPU time of this process: *nosuch_stat*} 1}

test spice-run-10 {spiceinit lines without num_threads=1 fail} -body {
    igwave::spice::run [list [dict create name x deck [divider_deck] outputs {divider.dat 4} dest $scratch]] \
        -jobs 1 -root [file join $scratch threads] -spiceinit {{set num_threads=2}}
} -returnCodes error -result "spiceinit lines must hold set num_threads=1"

test spice-run-11 {a name used twice fails} -body {
    set run [dict create name twice deck [divider_deck] outputs {divider.dat 4} dest $scratch]
    igwave::spice::run [list $run $run] -jobs 1 -root [file join $scratch twice] -spiceinit $spiceinit
} -returnCodes error -result "run name twice is used twice"

test spice-run-12 {a job count of zero fails} -body {
    igwave::spice::run {} -jobs 0 -spiceinit $spiceinit
} -returnCodes error -match glob -result "-jobs must be a positive count*"

test spice-run-13 {without -jobs the pool takes one worker per processor, up to the run count} -body {
    set runs {}
    foreach index {1 2} {
        lappend runs [dict create name default$index deck [divider_deck] \
            outputs {divider.dat 4} dest [file join $scratch dest default$index]]
    }
    set root [file join $scratch default]
    set results [igwave::spice::run $runs -root $root -spiceinit $spiceinit -label test]
    list [dict get $results default1 ok] [dict get $results default2 ok] \
        [expr {[llength [glob -directory $root w*]] == min(2, [exec nproc])}]
} -result {1 1 1}

test spice-run-14 {an unknown option fails} -body {
    igwave::spice::run {} -threads 1 -spiceinit $spiceinit
} -returnCodes error -match glob -result "unknown option -threads*"

# command file

test spice-command-1 {the command file holds one line per run with the decks beside} -body {
    set runs [list [dict create name first deck [divider_deck] outputs {divider.dat 4} dest $scratch] \
        [dict create name second deck [case_text spice_rc_tran.sp] outputs {rc_tran.dat 2} dest $scratch]]
    set root [file join $scratch commands]
    set file [igwave::spice::command_file $runs $root [file join $root runs.txt] -spiceinit $spiceinit]
    set channel [open $file r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    list [llength $lines] [lindex $lines 1] \
        [file exists [file join $root first.sp]] [file exists [file join $root .spiceinit]]
} -result [list 2 "cd [file join $scratch commands] && ngspice -b second.sp 2>second.log >second.out" 1 1]

test spice-command-2 {the command file runs in a shell and writes the outputs} -body {
    set root [file join $scratch commands]
    exec sh [file join $root runs.txt]
    llength [igwave::spice::read_vectors [file join $root rc_tran.dat] 2]
} -match glob -result {[1-9]*}

cleanupTests
