package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set cases [file join $root tests cases runner]

proc run_folder {name} {
    global runner cases
    set status [catch {exec [info nameofexecutable] $runner [file join $cases $name] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test runner-clean {a folder of passing tests passes} -body {
    run_folder clean
} -result {0 {1 passed, 0 failed}}

test runner-listed-miss {a failing case listed in misses.txt does not fail the run} -body {
    run_folder miss
} -result {0 {1 passed, 0 failed}}

test runner-unlisted {a failing case that is not listed fails the run} -body {
    run_folder unlisted
} -result {1 {1 passed, 1 failed}}

test runner-stale-miss {a listed miss that passes fails the run} -body {
    run_folder stale
} -result {1 {1 passed, 1 failed}}

test runner-crash {a test file without a tcltest summary fails the run} -body {
    run_folder crash
} -result {1 {1 passed, 1 failed}}

test runner-empty {a folder without test files fails} -body {
    lindex [run_folder empty] 0
} -result 1

cleanupTests
