package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set cases [file join $root tests cases runner]

proc run_all {name args} {
    global runner cases
    set status [catch {exec [info nameofexecutable] $runner [file join $cases $name] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc run_folder {name} {
    lassign [run_all $name] status output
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

test runner-exit-status {a file that exits non-zero after its summary fails the run} -body {
    run_folder exit_status
} -result {1 {1 passed, 1 failed}}

test runner-late-error {a file that raises an error after its summary fails the run} -body {
    run_folder late_error
} -result {1 {1 passed, 1 failed}}

test runner-same-name {a miss listed for one file does not hide the same name failing in another} -body {
    run_folder same_name
} -result {1 {0 passed, 1 failed}}

test runner-count-mismatch {a summary whose failed count has no failure lines fails the run} -body {
    run_folder count_mismatch
} -result {1 {1 passed, 1 failed}}

test runner-garbled-misses {a misses.txt line without a file name fails the run} -body {
    run_folder garbled_misses
} -result {1 {1 passed, 1 failed}}

test runner-side-by-side {four files run at once report as they do one at a time} -body {
    set together [run_all side_by_side 4]
    list [expr {$together eq [run_all side_by_side 1]}] [lindex $together 0] [lindex [split [lindex $together 1] \n] end]
} -result {1 1 {2 passed, 2 failed}}

test runner-finish-order {a slow first file that fails is reported first, and the failures of the files that ended before it are kept} -body {
    lassign [run_all side_by_side 4] status output
    lmap line [split $output \n] {
        if {[regexp {^(\S+\.test) } $line -> name]} {
            set name
        } elseif {[regexp {^(FAILED|listed miss)} $line]} {
            set line
        } else continue
    }
} -result {a_slow.test b_miss.test c_crash.test d_pass.test {listed miss: b_miss.test: known-miss} {FAILED a_slow.test: slow-fail} {FAILED c_crash.test: no tcltest summary (the file crashed or exited early)}}

cleanupTests
