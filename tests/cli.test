package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require igwave

set command [file join [file dirname [file dirname [file normalize [info script]]]] bin igwave-cellmodel]

# exit status and the lines on standard error
proc run_command {args} {
    set status [catch {exec tclsh $::command {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    } else {
        set code 0
    }
    return [list $code [llength [split [string trim $output] \n]] $output]
}

test cli-1 {-help prints the usage and exits 0} -body {
    lassign [run_command -help] code lines output
    list $code [string match "usage: igwave-cellmodel*" $output]
} -result {0 1}

test cli-2 {a kit not on the machine fails with one line} -body {
    lassign [run_command characterize -kit nokit] code lines output
    list $code $lines $output
} -result {1 1 {igwave-cellmodel: unknown kit nokit}}

test cli-3 {an unknown command fails with one line} -body {
    lrange [run_command bogus] 0 1
} -result {1 1}

test cli-4 {an unknown option fails} -body {
    lassign [run_command characterize -bogus 1] code lines output
    list $code $output
} -result {1 {igwave-cellmodel: unknown option -bogus}}

test cli-5 {a job count that is no whole number fails} -body {
    lassign [run_command characterize -jobs two] code lines output
    list $code $output
} -result {1 {igwave-cellmodel: -jobs takes a whole number}}

test cli-6 {an option without its value fails} -body {
    lassign [run_command liberty -corner] code lines output
    list $code $output
} -result {1 {igwave-cellmodel: option -corner needs a value}}

test cli-7 {liberty of a cell never characterized fails naming it} -body {
    lassign [run_command liberty -build [file join [file dirname $::command] .. build test [pid] cli-empty] INVx1_ASAP7_75t_R] code lines output
    list $code $lines [string match "*INVx1_ASAP7_75t_R has no characterization at tt*" $output]
} -result {1 1 1}

test cli-8 {a garbled list of what is not met stops characterize before any run} -body {
    set folder [file join [file dirname $::command] .. build test [pid] cli]
    file mkdir $folder
    set list [file join $folder garbled_pending]
    set channel [open $list w]
    puts $channel "arc:NAND2xp5_ASAP7_75t_R/A_Y misses by 3 ps"
    close $channel
    lassign [run_command characterize -kit nokit -pending $list] code lines output
    list $code $lines [string match "*is not arc:CELL/ARC/CORNER" $output]
} -result {1 1 1}

test cli-9 {study without a written library fails with one line} -body {
    lassign [run_command study -build [file join [file dirname $::command] .. build test [pid] cli-empty] INVx1_ASAP7_75t_R] code lines output
    list $code $lines [string match "*library *igwave_asap7_tt.lib is missing" $output]
} -result {1 1 1}

test cli-10 {report of a cell never characterized fails naming it} -body {
    lassign [run_command report -build [file join [file dirname $::command] .. build test [pid] cli-empty] INVx1_ASAP7_75t_R] code lines output
    list $code $lines [string match "*INVx1_ASAP7_75t_R has no characterization at tt*" $output]
} -result {1 1 1}

test cli-11 {counts in the command's lines take the singular for one and the plural otherwise} -body {
    list [igwave::counted 1 arc] [igwave::counted 2 arc] [igwave::counted 0 failure] [igwave::counted 1 {failed arc}] \
        [igwave::counted 3 {failed arc}]
} -result {{1 arc} {2 arcs} {0 failures} {1 failed arc} {3 failed arcs}}

test cli-12 {a pending list of one row says so in the singular} -body {
    set folder [file join [file dirname $::command] .. build test [pid] cli]
    file mkdir $folder
    set list [file join $folder one_row_pending]
    set channel [open $list w]
    puts $channel "check:mapping  not built yet"
    close $channel
    lassign [run_command pending -pending $list] code lines output
    list $code [lindex [split $output \n] end]
} -result {0 {1 row}}

test cli-13 {path takes no cells, and without a written library fails with one line} -body {
    lassign [run_command path INVx1_ASAP7_75t_R] code lines output
    set found [list $code $output]
    lassign [run_command path -build [file join [file dirname $::command] .. build test [pid] cli-empty]] code lines output
    lappend found $code $lines [string match "*library *igwave_asap7_tt.lib is missing" $output]
} -result {1 {igwave-cellmodel: path takes no cells} 1 1 1}

cleanupTests
