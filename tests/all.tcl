# every tests/*.test runs in its own tclsh, as many at once as this process has
# cores; a failure listed in misses.txt is reported but does not fail the run,
# and a listed miss that passes fails it
set here [file dirname [file normalize [info script]]]
# another folder of test files and misses.txt may be named, for the runner's
# own tests, and after it the count of files to run at once
if {$argc > 0} { set here [file normalize [lindex $argv 0]] }
if {$argc > 1} {
    set jobs [lindex $argv 1]
} elseif {[catch {exec nproc} jobs]} {
    set jobs 1
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "not a count of files to run at once: $jobs"
    exit 1
}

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

# one ended file's verdict, from its output and exit
proc report {file output status options} {
    global misses seen_misses failures passed
    set name [file tail $file]
    set code 0
    if {$status} { set code [lindex [dict get $options -errorcode] end] }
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
    flush stdout
}

# files in sorted order, each reported once it and every file before it have ended
proc report_ended {} {
    global files reported ended output finished
    while {$reported < [llength $files] && [info exists ended([lindex $files $reported])]} {
        set file [lindex $files $reported]
        report $file $output($file) {*}$ended($file)
        unset output($file)
        incr reported
    }
    if {$reported == [llength $files]} { set finished 1 }
}

proc start_waiting {} {
    global waiting running jobs output ended
    while {$running < $jobs && [llength $waiting] > 0} {
        set waiting [lassign $waiting file]
        if {[catch {open |[list [info nameofexecutable] $file -verbose e 2>@1] r} pipe options]} {
            set output($file) $pipe
            set ended($file) [list 1 $options]
            continue
        }
        fconfigure $pipe -blocking 0
        set output($file) ""
        fileevent $pipe readable [list collect $pipe $file]
        incr running
    }
}

proc collect {pipe file} {
    global output ended running
    append output($file) [read $pipe]
    if {![eof $pipe]} return

    # close gives the exit status of a pipe only in blocking mode
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message options]
    incr running -1
    set ended($file) [list $status $options]
    regsub {\n$} $output($file) {} output($file)
    start_waiting
    report_ended
}

set waiting $files
set running 0
set reported 0
set finished 0
start_waiting
report_ended
if {!$finished} { vwait finished }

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
