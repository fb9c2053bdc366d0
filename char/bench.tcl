# speed and size of the device tables on this machine; a benchmark, not a test
source [file join [file dirname [file normalize [info script]]] .. casmire table.tcl]
set folder [file join [file dirname [file normalize [info script]]] .. build tables]

proc memory {} {
    set fid [open /proc/[pid]/status]
    set text [read $fid]
    close $fid
    regexp {VmRSS:\s+(\d+) kB} $text -> resident
    regexp {VmHWM:\s+(\d+) kB} $text -> peak
    return [list [expr {$resident / 1048576.0}] [expr {$peak / 1048576.0}]]
}

# build time, as the table rule recorded it
set times {}
foreach path [lsort [glob -nocomplain -directory $folder *.seconds]] {
    set fid [open $path]
    lappend times [string trim [read $fid]]
    close $fid
}
if {[llength $times] == 0} { error "no build times in $folder: run make tables first" }
puts [format "table build: %d tables, %d to %d s each on one core (run in parallel)" \
    [llength $times] [tcl::mathfunc::min {*}$times] [tcl::mathfunc::max {*}$times]]

# the six tables of one sizing, in binary form, and then each one as text
set handles {}
set binary_loads {}
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    foreach corner {tt ss ff} {
        set start [clock milliseconds]
        lappend handles [::casmire::table::load [file join $folder ${device}_$corner.bin] \
            -device $device -corner $corner]
        lappend binary_loads [expr {([clock milliseconds] - $start) / 1000.0}]
    }
}
lassign [memory] resident peak

set text_loads {}
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    foreach corner {tt ss ff} {
        set start [clock milliseconds]
        set handle [::casmire::table::load [file join $folder ${device}_$corner.tbl] \
            -device $device -corner $corner]
        lappend text_loads [expr {([clock milliseconds] - $start) / 1000.0}]
        ::casmire::table::unload $handle
    }
}

set index 0
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    foreach corner {tt ss ff} {
        puts [format "table load %s %s: %.2f s binary, %.1f s text" $device $corner \
            [lindex $binary_loads $index] [lindex $text_loads $index]]
        incr index
    }
}
puts [format "table load: %.2f to %.2f s binary, %.1f to %.1f s text (goal 5 s)" \
    [tcl::mathfunc::min {*}$binary_loads] [tcl::mathfunc::max {*}$binary_loads] \
    [tcl::mathfunc::min {*}$text_loads] [tcl::mathfunc::max {*}$text_loads]]
puts [format "memory with six binary tables: %.2f GB resident, %.2f GB peak (goal 3 GB)" $resident $peak]

# lookups at a point off the grid in every dimension but temperature, with L
# between grid values where the reader still interpolates it
set handle [lindex $handles 0]
set count 2000
set start [clock microseconds]
for {set index 0} {$index < $count} {incr index} {
    ::casmire::table::lookup $handle 10 0.6 0.47 0.61 0.05 27
}
set seconds [expr {([clock microseconds] - $start) / 1e6}]
puts [format "lookups: %.0f a second (L, VGS, VDS and VSB off the grid)" [expr {$count / $seconds}]]
