package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# counts add up over the files until the final cleanupTests
set ::tcltest::testSingleFile false

set file_errors 0
foreach file [lsort [::tcltest::GetMatchingFiles]] {
    puts [outputChannel] [file tail $file]
    flush [outputChannel]
    incr ::tcltest::numTestFiles
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts [outputChannel] "test file error in [file tail $file]: $message"
        incr file_errors
    }
}

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $file_errors}]
cleanupTests 1

# each run has its own scratch folder under build/test, kept when a test fails
if {!$failed} {
    file delete -force [file join [file dirname [::tcltest::testsDirectory]] build test [pid]]
}

puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0 || $passed == 0}]
