# turns the wrdata output of sweep.sp into a device table, or with -binary
# writes the binary form beside a table after reading it in full
set grid {
    temp {-40 27 125}
    l {0.13 0.18 0.26 0.36 0.5 0.72 1.0 1.5 2.0 3.0}
    vsb {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    vds {steps 0 1.32 0.04}
    vgs {steps 0 1.32 0.02}
}
source [file join [file dirname [file normalize [info script]]] .. casmire table_format.tcl]
set columns [lrange $::casmire::table::columns 1 end]

if {[lindex $argv 0] eq "-binary"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh write_table.tcl -binary TABLE"
        exit 2
    }
    source [file join [file dirname [file normalize [info script]]] .. casmire table.tcl]
    set table [lindex $argv 1]
    set start [clock milliseconds]
    set handle [::casmire::table::load $table]
    set output [::casmire::table::write_binary $handle]

    # read back through every check of the binary reader
    set copy [::casmire::table::load $output]
    if {[::casmire::table::get $copy data] ne [::casmire::table::get $handle data]} {
        file delete $output
        puts stderr "$output: the data read back differ from $table"
        exit 1
    }
    puts [format "%s: written to %s in %.1f s" $table $output [expr {([clock milliseconds] - $start) / 1000.0}]]
    exit 0
}

proc values {spec} {
    if {[lindex $spec 0] ne "steps"} { return $spec }
    lassign $spec - first last step
    set count [expr {round(($last - $first) / $step) + 1}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [format %.4g [expr {$first + $index * $step}]]
    }
    return $result
}

lassign $argv device corner sweep output
if {$output eq ""} {
    puts stderr "usage: tclsh write_table.tcl DEVICE CORNER SWEEP OUTPUT | -binary TABLE"
    exit 2
}
switch -- $device {
    sg13_lv_nmos { set sign 1.0 }
    sg13_lv_pmos { set sign -1.0 }
    default { puts stderr "unknown device $device"; exit 1 }
}

set gate [values [dict get $grid vgs]]
set drain [values [dict get $grid vds]]
set block [expr {[llength $gate] * [llength $drain]}]
set rows 1
dict for {name spec} $grid { set rows [expr {$rows * [llength [values $spec]]}] }

set fid [open $sweep]
set text [read $fid]
close $fid

# ngspice pads its columns; one space between fields and none at the ends
# lets the reader split the data without a parse of every line
set text [string map {"  " " " " \n" "\n"} $text]
set text [string trim [string map {"\n " "\n"} $text]]
set lines [split $text \n]
if {[llength $lines] != $rows} {
    error "$sweep holds [llength $lines] points, $rows expected"
}
set fields [expr {[llength $columns] + 1}]

# the first and last point of every gate sweep, and the fully-on point of
# every block
set step [llength $gate]
for {set number 0} {$number < $rows} {incr number $step} {
    foreach offset [list 0 [expr {$step - 1}]] {
        set line [lindex $lines [expr {$number + $offset}]]
        if {[llength $line] != $fields} {
            error "$sweep line [expr {$number + $offset + 1}]: [llength $line] fields, $fields expected"
        }
        set expected [expr {$sign * [lindex $gate $offset]}]
        if {abs([lindex $line 0] - $expected) > 1e-6} {
            error "$sweep line [expr {$number + $offset + 1}]: gate at [lindex $line 0] V, $expected V expected"
        }
    }
    if {($number + $step) % $block == 0 && [lindex $line 1] <= 0} {
        error "$sweep line [expr {$number + $step}]: no drain current with the device fully on"
    }
}

set out [open $output.part w]
puts $out "casmire device table 1"
puts $out "kit ihp-sg13g2"
puts $out "device $device"
puts $out "corner $corner"
puts $out "models [::casmire::table::models_checksum]"
puts $out "width_um 5"
puts $out "fingers 1"
dict for {name spec} $grid { puts $out "grid $name [values $spec]" }
puts $out "order [dict keys $grid]"
puts $out "columns sweep $columns"
puts $out "data"
puts $out $text
close $out
file rename -force $output.part $output
puts "$device $corner: $rows points written to $output"
