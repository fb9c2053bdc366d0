# every tests/*.test runs in its own tclsh; a failure listed in misses.txt is
# reported but does not fail the run, and a listed miss that passes fails it
set here [file dirname [file normalize [info script]]]
# another folder of test files and misses.txt may be named, for the runner's own tests
if {$argc > 0} { set here [file normalize [lindex $argv 0]] }
set misses {}
set misses_file [file join $here misses.txt]
if {[file exists $misses_file]} {
    set fid [open $misses_file]
    foreach line [split [read $fid] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $fid
}

set passed 0
set failed 0
set failures {}
set seen_misses {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    set total ""
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) .*FAILED$} $line -> test]} {
            if {$test in $misses} {
                lappend seen_misses $test
            } else {
                lappend failures "$name: $test"
            }
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total p s f]} {
            incr passed $p
            if {$s > 0} { lappend failures "$name: $s skipped" }
        }
    }
    if {$total eq ""} {
        puts $output
        lappend failures "$name: no tcltest summary (the file crashed or exited early)"
    }
    puts [format "%-28s %s" $name [expr {$total eq "" ? "no summary" : "$total tests"}]]
}

set seen_misses [lsort -unique $seen_misses]
set failures [lsort -unique $failures]
foreach test $seen_misses { puts "listed miss: $test" }
foreach test $misses {
    if {$test ni $seen_misses} {
        lappend failures "misses.txt: $test is listed as a miss but did not fail"
    }
}
foreach failure $failures { puts "FAILED $failure" }
set failed [llength $failures]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
