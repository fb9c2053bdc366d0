# every tests/*.test runs in its own tclsh; a failure listed in misses.txt is
# reported but does not fail the run, and a listed miss that passes fails it
set here [file dirname [file normalize [info script]]]
# another folder of test files and misses.txt may be named, for the runner's own tests
if {$argc > 0} { set here [file normalize [lindex $argv 0]] }

# misses by file and test name
set misses {}
set failures {}
set misses_file [file join $here misses.txt]
if {[file exists $misses_file]} {
    set fid [open $misses_file]
    set number 0
    foreach line [split [read $fid] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count < 3 || ![string match *.test [lindex $line 0]]} {
            lappend failures "misses.txt line $number: not a file, a test name and a reason"
            continue
        }
        lappend misses [lrange $line 0 1]
    }
    close $fid
}

set passed 0
set seen_misses {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set total ""
    set failed_tests {}
    foreach line [split $output \n] {
        # tcltest names a failed test twice, before and after its details
        if {[regexp {^==== (\S+) .*FAILED$} $line -> test]} {
            if {$test in $failed_tests} continue
            lappend failed_tests $test
            if {[list $name $test] in $misses} {
                lappend seen_misses [list $name $test]
            } else {
                lappend failures "$name: $test"
            }
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total p s f]} {
            incr passed $p
            if {$s > 0} { lappend failures "$name: $s skipped" }
            if {$f != [llength $failed_tests]} {
                lappend failures "$name: tcltest counts $f failed, but [llength $failed_tests] failed tests were printed"
            }
        }
    }
    if {$total eq ""} {
        puts $output
        lappend failures "$name: no tcltest summary (the file crashed or exited early)"
    } elseif {$status} {
        puts $output
        lappend failures "$name: exited with status $code after its summary"
    }
    puts [format "%-28s %s" $name [expr {$total eq "" ? "no summary" : "$total tests"}]]
}

set seen_misses [lsort -unique $seen_misses]
foreach miss $seen_misses { puts "listed miss: [join $miss {: }]" }
foreach miss $misses {
    if {$miss ni $seen_misses} {
        lappend failures "misses.txt: [join $miss {: }] is listed as a miss but did not fail"
    }
}
foreach failure $failures { puts "FAILED $failure" }
set failed [llength $failures]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
