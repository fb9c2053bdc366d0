package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set writer [file join $root char write_table.tcl]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_write_table_[pid]]
file mkdir $folder

proc convert {device sweep} {
    global writer folder
    set output [file join $folder out.tbl]
    file delete $output
    set status [catch {exec tclsh $writer $device tt $sweep $output 2>@1} message]
    return [list $status [file exists $output] [lindex [split $message \n] 0]]
}

proc sweep_file {name lines} {
    global folder
    set path [file join $folder $name]
    set fid [open $path w]
    puts $fid [join $lines \n]
    close $fid
    return $path
}

set row " 0.0000e+00  1.0000e-12  1.0000e-11  1.0000e-12  1.0000e-13  1.0000e-15  1.0000e-15  1.0000e-16  1.0000e-16  4.0000e-01  1.0000e-25  1.0000e-20  1.5000e-01 "

test write-missing {a missing sweep file writes no table} -body {
    convert sg13_lv_nmos [file join $folder none.txt]
} -match glob -result {1 0 {couldn't open *none.txt*}}

test write-short {a sweep with too few points writes no table} -body {
    convert sg13_lv_nmos [sweep_file short.txt [lrepeat 100 $row]]
} -result {1 0 {*short.txt holds 100 points, 615060 expected}} -match glob

test write-unknown-device {a device the tables do not cover is refused} -body {
    convert nokit_nmos [sweep_file one.txt [list $row]]
} -result {1 0 {unknown device nokit_nmos}}

test write-usage {a missing argument is refused} -body {
    set status [catch {exec tclsh $writer sg13_lv_nmos tt 2>@1} message]
    list $status $message
} -match glob -result {1 {usage: *}}

# a whole sweep of 615,060 points with one row per gate value repeated
proc full_sweep {name {gate_fault ""}} {
    set rows {}
    for {set step 0} {$step <= 66} {incr step} {
        lappend rows [format " %.4e  1.0000e-12  1.0000e-11  1.0000e-12  1.0000e-13  1.0000e-15  1.0000e-15  1.0000e-16  1.0000e-16  4.0000e-01  1.0000e-25  1.0000e-20  1.5000e-01 " [expr {$step * 0.02}]]
    }
    set block [join [lrepeat 34 [join $rows \n]] \n]
    set lines [split [join [lrepeat 270 $block] \n] \n]
    if {$gate_fault ne ""} {
        lset lines $gate_fault [string map {" 0.0000e+00 " " 2.0000e-02 "} [lindex $lines $gate_fault]]
    }
    sweep_file $name $lines
}

test write-whole {a whole sweep is written with its header} -body {
    set result [convert sg13_lv_nmos [full_sweep whole.txt]]
    set fid [open [file join $folder out.tbl]]
    set head [lrange [split [read $fid 2000] \n] 0 2]
    close $fid
    list $result $head
} -result {{0 1 {sg13_lv_nmos tt: 615060 points written to *out.tbl}} {{casmire device table 1} {kit ihp-sg13g2} {device sg13_lv_nmos}}} -match glob

test write-read {a whole table from the writer is read back by the table reader} -body {
    lassign [convert sg13_lv_nmos [full_sweep whole.txt]] status
    source [file join $root casmire table.tcl]
    set handle [::casmire::table::load [file join $folder out.tbl] -device sg13_lv_nmos -corner tt]
    set point [::casmire::table::lookup $handle 5 0.26 0.51 0.62 0.35 27]
    ::casmire::table::unload $handle
    list $status [format "%.4e %.4e %.4f %.4f" [dict get $point id] [dict get $point gm] [dict get $point vth] [dict get $point vdss]]
} -result {0 {1.0000e-12 1.0000e-11 0.4000 0.1500}}

test write-gate {a gate sweep that starts at the wrong voltage is refused at its line} -body {
    convert sg13_lv_nmos [full_sweep gate.txt 6700]
} -match glob -result {1 0 {*gate.txt line 6701: gate at 2.0000e-02 V, 0.0 V expected}}

test write-pmos-sign {a PMOS sweep with positive gate voltages is refused} -body {
    convert sg13_lv_pmos [full_sweep pmos.txt]
} -match glob -result {1 0 {*pmos.txt line 67: gate at 1.3200e+00 V, -1.32 V expected}}

test write-old-sweep {a sweep without the vdss column is refused at its first line} -body {
    convert sg13_lv_nmos [sweep_file old.txt [lrepeat 615060 [string range $row 0 end-13]]]
} -match glob -result {1 0 {*old.txt line 1: 12 fields, 13 expected}}

# binary form of a small table

source [file join $root casmire table.tcl]
source [file join $root tests cases table small.tcl]

proc binary_run {args} {
    global writer
    set status [catch {exec tclsh $writer -binary {*}$args 2>@1} message]
    return [list $status [lindex [split $message \n] 0]]
}

proc small_file {name text} {
    global folder
    set path [file join $folder $name.tbl]
    set fid [open $path w]
    puts -nonewline $fid $text
    close $fid
    file delete [file join $folder $name.bin]
    return $path
}

test write-binary {the binary form of a small table is written beside it and reads back} -body {
    set path [small_file small [::small::table]]
    set result [binary_run $path]
    set text [::casmire::table::load $path]
    set binary [::casmire::table::load [file join $folder small.bin]]
    list $result [string equal [::casmire::table::get $text data] [::casmire::table::get $binary data]] \
        [expr {[::casmire::table::lookup $text 5 0.2 0.45 0.5 0 27] eq [::casmire::table::lookup $binary 5 0.2 0.45 0.5 0 27]}]
} -match glob -result {{0 {*small.tbl: written to *small.bin in * s}} 1 1}

test write-binary-refused {a table the text reader refuses gets no binary form} -body {
    set lines [split [::small::table] \n]
    lset lines 49 [join [lreplace [split [lindex $lines 49] " "] 3 3 010] " "]
    set path [small_file octal [join $lines \n]]
    list {*}[binary_run $path] [file exists [file join $folder octal.bin]]
} -match glob -result {1 {*octal.tbl line 50: 010 is not a decimal number} 0}

test write-binary-missing {a missing table gets no binary form} -body {
    list {*}[binary_run [file join $folder none.tbl]] [file exists [file join $folder none.bin]]
} -match glob -result {1 {*none.tbl: no such table} 0}

test write-binary-usage {the binary form takes one table} -body {
    binary_run
} -match glob -result {1 {usage: *-binary TABLE}}

cleanupTests
file delete -force $folder
