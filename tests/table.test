package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire table.tcl]
source [file join $root tests cases table small.tcl]
set built [file join $root build tables]
set quantities {id gm gds gmb cgg cgs cgd cdd vth sid sfl vdss}

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file normalize [file join $base casmire-table-test-[pid]]]
file delete -force $scratch
file mkdir $scratch

# a failure here leaves every small table without a checksum, so its tests fail
if {[catch {::casmire::table::models_checksum} models]} {
    puts "models checksum: $models"
    set models unavailable
}

# every substring of the expected list must be in the result
proc match_contains {expected actual} {
    foreach part $expected {
        if {[string first $part $actual] < 0} { return 0 }
    }
    return 1
}
customMatch contains match_contains

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name.tbl]
    set fid [open $path w]
    puts -nonewline $fid $text
    close $fid
    return $path
}

proc small_text {args} {
    global models
    return [::small::table -models $models {*}$args]
}

proc small_case {name args} {
    return [write_case $name [small_text {*}$args]]
}

proc load_small {args} {
    return [::casmire::table::load [small_case small {*}$args]]
}

# line edits, numbered from 1 like the reader's messages
proc replace_line {text number line} {
    set index [expr {$number - 1}]
    return [join [lreplace [split $text \n] $index $index $line] \n]
}

proc remove_line {text number} {
    set index [expr {$number - 1}]
    return [join [lreplace [split $text \n] $index $index] \n]
}

proc line_of {text number} {
    return [lindex [split $text \n] [expr {$number - 1}]]
}

proc replace_field {text number index value} {
    return [replace_line $text $number [join [lreplace [split [line_of $text $number] " "] $index $index $value] " "]]
}

proc load_error {path args} {
    if {![catch {::casmire::table::load $path {*}$args} result]} {
        ::casmire::table::unload $result
        return "loaded without an error"
    }
    return $result
}

proc ratio {point} {
    return [expr {[dict get $point gm] / [dict get $point id]}]
}

# real tables

# each load takes about 12 s, so every table is loaded once and a failed load
# is kept and raised again by every test that needs it
proc real {device} {
    global built loaded
    if {![info exists loaded($device)]} {
        set path [file join $built ${device}_tt.tbl]
        set loaded($device) [list [catch {::casmire::table::load $path -device $device -corner tt} result] $result]
    }
    lassign $loaded($device) code result
    if {$code} { error $result }
    return $result
}

# one data row of a table file, found from the header alone
proc table_row {path coordinates} {
    set fid [open $path]
    set number 0
    set grid [dict create]
    set order {}
    while {[gets $fid line] >= 0} {
        incr number
        if {$line eq "data"} break
        switch -- [lindex $line 0] {
            grid { dict set grid [lindex $line 1] [lrange $line 2 end] }
            order { set order [lrange $line 1 end] }
        }
    }
    if {$line ne "data" || [llength $order] != 5} {
        close $fid
        error "$path: no order or data line"
    }
    set index 0
    foreach name $order {
        set values [dict get $grid $name]
        set position [lsearch -exact -real $values [dict get $coordinates $name]]
        if {$position < 0} {
            close $fid
            error "$path: $name [dict get $coordinates $name] is not a grid value"
        }
        set index [expr {$index * [llength $values] + $position}]
    }
    set wanted [expr {$number + 1 + $index}]
    while {$number < $wanted && [gets $fid line] >= 0} { incr number }
    close $fid
    if {$number != $wanted} { error "$path: no line $wanted" }
    if {abs(abs([lindex $line 0]) - [dict get $coordinates vgs]) > 1e-9} {
        error "$path line $wanted: gate value [lindex $line 0], not [dict get $coordinates vgs]"
    }
    return $line
}

# quantities of a lookup that differ from a stored row scaled by its width
proc row_misses {point line scale} {
    global quantities
    set misses {}
    if {[lsort [dict keys $point]] ne [lsort $quantities]} {
        lappend misses "keys [dict keys $point]"
    }
    foreach name $quantities stored [lrange $line 1 end] {
        set expected [expr {$name in {vth vdss} ? $stored : $stored * $scale}]
        set value [dict get $point $name]
        if {abs($value - $expected) > 1e-9 * abs($expected)} {
            lappend misses "$name $value, stored $expected"
        }
    }
    return $misses
}

# operating point of one device of W = 5 um in its own ngspice run; PMOS
# biases are given as VSG, VSD and VBS, and ID is taken from the current
# through the drain supply vd, so a sign slip in the table shows up as a miss.
# vdss is taken as ngspice prints it, in the device's own sense.
proc run_op {device l vgs vds vsb temp} {
    global env scratch
    set folder [file join $scratch op-$device-$vgs-$vds]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set instance @n.xm1.n$device
    set deck [join [list \
        "operating point of $device" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".temp $temp" \
        "vg g 0 [expr {$sign * $vgs}]" \
        "vd d 0 [expr {$sign * $vds}]" \
        "vb b 0 [expr {-$sign * $vsb}]" \
        "xm1 d g 0 b $device w=5u l=${l}u ng=1 m=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print i(vd) $instance\[gm\] $instance\[gds\] $instance\[vdss\]" \
        ".endc" \
        ".end"] \n]
    set fid [open [file join $folder op.sp] w]
    puts $fid $deck
    close $fid

    set here [pwd]
    cd $folder
    set code [catch {exec env PDK=ihp-sg13g2 timeout 60 ngspice -b op.sp 2>@1} output]
    cd $here
    if {$code} { error "ngspice failed in $folder: $output" }

    set result [dict create]
    foreach {name pattern} [list id {i\(vd\)} gm "$instance\\\[gm\\\]" gds "$instance\\\[gds\\\]" \
            vdss "$instance\\\[vdss\\\]"] {
        if {![regexp -line "^$pattern = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "ngspice in $folder printed no $name: $output"
        }
        dict set result $name $value
    }
    dict set result id [expr {-$sign * [dict get $result id]}]
    return $result
}

# each point is simulated once, and a failed run is raised again
proc simulate {args} {
    global simulated
    if {![info exists simulated($args)]} {
        set simulated($args) [list [catch {run_op {*}$args} result] $result]
    }
    lassign $simulated($args) code result
    if {$code} { error $result }
    return $result
}

# ID and gm within 1 %, gds within 5 %, and the simulated gm/ID inside the band
proc compare {device l vgs vds vsb temp band} {
    set simulated [simulate $device $l $vgs $vds $vsb $temp]
    set point [::casmire::table::lookup [real $device] 5 $l $vgs $vds $vsb $temp]
    set misses {}
    foreach {name tolerance} {id 0.01 gm 0.01 gds 0.05} {
        set error [expr {[dict get $point $name] / [dict get $simulated $name] - 1}]
        if {abs($error) > $tolerance} {
            lappend misses [format "%s table %.4g ngspice %.4g (%+.2f %%)" $name \
                [dict get $point $name] [dict get $simulated $name] [expr {100 * $error}]]
        }
    }
    lassign $band low high
    set measured [ratio $simulated]
    if {$measured < $low || $measured >= $high} {
        lappend misses [format "ngspice gm/ID %.1f is outside %s to %s" $measured $low $high]
    }
    return $misses
}

# grid points of the real tables

test table-grid-point {a lookup at an interior grid point equals the stored row} -body {
    set coordinates {temp 27 l 0.26 vsb 0.3 vds 0.6 vgs 0.5}
    set line [table_row [file join $built sg13_lv_nmos_tt.tbl] $coordinates]
    row_misses [::casmire::table::lookup [real sg13_lv_nmos] 5 0.26 0.5 0.6 0.3 27] $line 1.0
} -result {}

test table-grid-point-width {a lookup at W = 10 um doubles all but vth and vdss} -body {
    set coordinates {temp 27 l 0.26 vsb 0.3 vds 0.6 vgs 0.5}
    set line [table_row [file join $built sg13_lv_nmos_tt.tbl] $coordinates]
    row_misses [::casmire::table::lookup [real sg13_lv_nmos] 10 0.26 0.5 0.6 0.3 27] $line 2.0
} -result {}

test table-grid-first {a lookup at the lowest end of every dimension equals the first row} -body {
    set coordinates {temp -40 l 0.13 vsb 0 vds 0 vgs 0}
    set line [table_row [file join $built sg13_lv_nmos_tt.tbl] $coordinates]
    row_misses [::casmire::table::lookup [real sg13_lv_nmos] 5 0.13 0 0 0 -40] $line 1.0
} -result {}

test table-grid-last {a lookup at the highest end of every dimension equals the last row} -body {
    set coordinates {temp 125 l 3.0 vsb 0.8 vds 1.32 vgs 1.32}
    set line [table_row [file join $built sg13_lv_nmos_tt.tbl] $coordinates]
    row_misses [::casmire::table::lookup [real sg13_lv_nmos] 5 3.0 1.32 1.32 0.8 125] $line 1.0
} -result {}

test table-grid-point-pmos {a PMOS lookup at positive VSG, VSD and VBS equals the stored row} -body {
    set coordinates {temp 125 l 0.5 vsb 0.4 vds 0.8 vgs 0.6}
    set line [table_row [file join $built sg13_lv_pmos_tt.tbl] $coordinates]
    row_misses [::casmire::table::lookup [real sg13_lv_pmos] 5 0.5 0.6 0.8 0.4 125] $line 1.0
} -result {}

# off-grid lookups against ngspice

test table-ngspice-weak {off-grid lookup in weak inversion matches ngspice op} -body {
    compare sg13_lv_nmos 0.26 0.25 0.62 0.15 27 {20 100}
} -result {}

test table-ngspice-moderate {off-grid lookup in moderate inversion matches ngspice op} -body {
    compare sg13_lv_nmos 0.26 0.39 0.50 0.25 27 {10 20}
} -result {}

test table-ngspice-strong {off-grid lookup in strong inversion matches ngspice op} -body {
    compare sg13_lv_nmos 0.26 0.71 0.86 0.35 27 {0 10}
} -result {}

test table-ngspice-pmos {off-grid PMOS lookup at VSG, VSD and VBS matches ngspice op} -body {
    compare sg13_lv_pmos 0.5 0.55 0.74 0.45 125 {0 100}
} -result {}

# saturation voltage against ngspice, within 2 %, with the values printed for
# the record; ngspice gives it as a positive number for both devices

proc vdss_miss {device l vgs vds vsb temp} {
    set simulated [dict get [simulate $device $l $vgs $vds $vsb $temp] vdss]
    set stored [dict get [::casmire::table::lookup [real $device] 5 $l $vgs $vds $vsb $temp] vdss]
    set error [expr {$stored / $simulated - 1}]
    puts [format "%s vdss table %.5g V, ngspice %.5g V (%+.2f %%)" $device $stored $simulated [expr {100 * $error}]]
    if {$simulated <= 0 || abs($error) > 0.02} {
        return [format "vdss table %.4g ngspice %.4g (%+.2f %%)" $stored $simulated [expr {100 * $error}]]
    }
    return ""
}

test table-ngspice-vdss-nmos {off-grid NMOS vdss in strong inversion matches ngspice op} -body {
    vdss_miss sg13_lv_nmos 0.26 0.71 0.86 0.35 27
} -result {}

test table-ngspice-vdss-pmos {off-grid PMOS vdss is positive and matches ngspice op} -body {
    vdss_miss sg13_lv_pmos 0.5 0.55 0.74 0.45 125
} -result {}

# solve on the real tables

test table-solve-gmid {solve for gm/ID = 15 and look up at the answer} -body {
    set handle [real sg13_lv_nmos]
    set gate [::casmire::table::solve $handle gmid 15 0.26 0.6 0.2 27]
    format %.4f [ratio [::casmire::table::lookup $handle 1 0.26 $gate 0.6 0.2 27]]
} -result 15.0000

test table-solve-gmid-branch {the gm/ID answer lies where gm/ID falls with VGS} -body {
    set handle [real sg13_lv_nmos]
    set gate [::casmire::table::solve $handle gmid 15 0.26 0.6 0.2 27]
    set below [ratio [::casmire::table::lookup $handle 1 0.26 [expr {$gate - 0.01}] 0.6 0.2 27]]
    set above [ratio [::casmire::table::lookup $handle 1 0.26 [expr {$gate + 0.01}] 0.6 0.2 27]]
    expr {$below > 15 && $above < 15}
} -result 1

test table-solve-gmid-pmos {solve a PMOS for gm/ID = 12 at 125 C and look up at the answer} -body {
    set handle [real sg13_lv_pmos]
    set gate [::casmire::table::solve $handle gmid 12 0.5 0.6 0.3 125]
    format %.4f [ratio [::casmire::table::lookup $handle 1 0.5 $gate 0.6 0.3 125]]
} -result 12.0000

test table-solve-idw {solve for ID/W = 10 uA/um and look up at the answer} -body {
    set handle [real sg13_lv_nmos]
    set gate [::casmire::table::solve $handle idw 1e-5 0.5 0.6 0 27]
    format %.4e [dict get [::casmire::table::lookup $handle 1 0.5 $gate 0.6 0 27] id]
} -result 1.0000e-05

test table-solve-gmid-unreachable {a gm/ID of 40 is refused} -body {
    ::casmire::table::solve [real sg13_lv_nmos] gmid 40 0.26 0.6 0.2 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt} {gm/ID of 40 is above the largest}}

test table-solve-off-grid {a solve at L = 3.5 um is refused with the coordinate} -body {
    ::casmire::table::solve [real sg13_lv_nmos] gmid 15 3.5 0.6 0.2 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt} {l = 3.5}}

# grid edges of the real table

foreach {name low high} {
    temp -40.001 125.001
    l 0.1299 3.0001
    vsb -0.0001 0.8001
    vds -0.0001 1.3201
    vgs -0.0001 1.3201
} {
    foreach end {low high} {
        set coordinates [dict create temp 27 l 0.26 vsb 0.2 vds 0.6 vgs 0.5]
        dict set coordinates $name [set $end]
        dict with coordinates {
            set body "::casmire::table::lookup \[real sg13_lv_nmos\] 5 $l $vgs $vds $vsb $temp"
        }
        test table-edge-$name-$end "$name just past the $end end of the grid is refused" -body $body \
            -returnCodes error -match contains -result [list sg13_lv_nmos tt "$name = [set $end]"]
    }
}

test table-edge-vsb-inside {a VSB of 0.75 V is inside the grid} -body {
    set point [::casmire::table::lookup [real sg13_lv_nmos] 5 0.26 0.6 0.6 0.75 125]
    expr {[dict get $point id] > 0}
} -result 1

# lengths held to the grid below 0.5 um

foreach {name l lower upper} {
    between-short 0.3 0.26 0.36
    just-below-bound 0.4999 0.36 0.5
    just-past-edge-above 0.260000002 0.26 0.36
    just-past-edge-below 0.259999998 0.18 0.26
} {
    test table-length-$name "L = $l um is refused with the grid lengths around it" -body "
        ::casmire::table::lookup \[real sg13_lv_nmos\] 5 $l 0.5 0.6 0.3 27
    " -returnCodes error -match contains -result [list "sg13_lv_nmos tt: L = $l um" \
        "between the grid values $lower and $upper um" "below 0.5 um"]
}

test table-length-pmos {a PMOS L between grid lengths is refused with its device} -body {
    ::casmire::table::lookup [real sg13_lv_pmos] 5 0.155 0.63 0.49 0.32 27
} -returnCodes error -match contains -result {{sg13_lv_pmos tt: L = 0.155 um} {between the grid values 0.13 and 0.18 um}}

test table-length-solve {solve refuses an L between grid lengths below 0.5 um} -body {
    ::casmire::table::solve [real sg13_lv_nmos] gmid 15 0.3 0.6 0.2 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt: L = 0.3 um} {between the grid values 0.26 and 0.36 um}}

test table-length-within-edge {L within the edge tolerance of 0.26 um returns the stored row} -body {
    set coordinates {temp 27 l 0.26 vsb 0.3 vds 0.6 vgs 0.5}
    set line [table_row [file join $built sg13_lv_nmos_tt.tbl] $coordinates]
    list [row_misses [::casmire::table::lookup [real sg13_lv_nmos] 5 0.2600000005 0.5 0.6 0.3 27] $line 1.0] \
        [row_misses [::casmire::table::lookup [real sg13_lv_nmos] 5 0.2599999995 0.5 0.6 0.3 27] $line 1.0]
} -result {{} {}}

test table-length-bound-grid {L = 0.5 um, the bound itself, returns the stored row} -body {
    set coordinates {temp 27 l 0.5 vsb 0.3 vds 0.6 vgs 0.5}
    set line [table_row [file join $built sg13_lv_nmos_tt.tbl] $coordinates]
    row_misses [::casmire::table::lookup [real sg13_lv_nmos] 5 0.5 0.5 0.6 0.3 27] $line 1.0
} -result {}

test table-length-above-bound {L just above 0.5 um lies between the rows of 0.5 and 0.72 um} -body {
    set handle [real sg13_lv_nmos]
    set low [dict get [::casmire::table::lookup $handle 5 0.5 0.5 0.6 0.3 27] id]
    set high [dict get [::casmire::table::lookup $handle 5 0.72 0.5 0.6 0.3 27] id]
    set middle [dict get [::casmire::table::lookup $handle 5 0.5001 0.5 0.6 0.3 27] id]
    expr {$middle != $low && ($middle - $low) * ($middle - $high) < 0}
} -result 1

# hand calculations on the small table; its L grid of 0.2 and 0.4 um lies
# below the bound of grid lengths, which is lowered where L is interpolated

set held $::casmire::table::grid_only_below

test table-small-two-axes {cgg and id between grid points in VGS and VDS} -body {
    set point [::casmire::table::lookup [load_small] 5 0.2 0.45 0.5 0 27]
    format "%.6e %.6e" [dict get $point cgg] [dict get $point id]
} -result {2.845000e-15 1.644465e-05}

test table-small-five-axes {cgg, id and vth between grid points in every dimension} -setup {
    set ::casmire::table::grid_only_below 0.2
} -cleanup {
    set ::casmire::table::grid_only_below $held
} -body {
    set point [::casmire::table::lookup [load_small] 5 0.25 0.45 0.5 0.3 52]
    format "%.6e %.6e %.6f" [dict get $point cgg] [dict get $point id] [dict get $point vth]
} -result {3.235000e-15 9.974182e-06 0.307500}

test table-small-width {W = 2.5 um halves cgg and id but not vth} -setup {
    set ::casmire::table::grid_only_below 0.2
} -cleanup {
    set ::casmire::table::grid_only_below $held
} -body {
    set point [::casmire::table::lookup [load_small] 2.5 0.25 0.45 0.5 0.3 52]
    format "%.6e %.6e %.6f" [dict get $point cgg] [dict get $point id] [dict get $point vth]
} -result {1.617500e-15 4.987091e-06 0.307500}

test table-small-vdss {vdss between grid points in every dimension, at two widths} -setup {
    set ::casmire::table::grid_only_below 0.2
} -cleanup {
    set ::casmire::table::grid_only_below $held
} -body {
    set handle [load_small]
    lmap w {5 2.5} { format %.6f [dict get [::casmire::table::lookup $handle $w 0.25 0.45 0.5 0.3 52] vdss] }
} -result {0.198500 0.198500}

test table-small-linear-fallback {gmb is interpolated linearly next to a zero} -body {
    format %.6e [dict get [::casmire::table::lookup [load_small] 5 0.2 0.45 0.6 0 27] gmb]
} -result 5.000000e-08

test table-small-logarithm {gmb is interpolated as a logarithm between positive values} -body {
    format %.6e [dict get [::casmire::table::lookup [load_small] 5 0.2 0.65 0.6 0 27] gmb]
} -result 2.378414e-07

test table-small-grid-point {a lookup at a grid point of the small table returns the stored row} -body {
    set text [small_text]
    set handle [::casmire::table::load [write_case small $text]]
    row_misses [::casmire::table::lookup $handle 5 0.2 0.6 0.6 0.4 127] [line_of $text 82] 1.0
} -result {}

test table-small-length-bound-below {L just below a lowered bound of 0.3 um is refused} -setup {
    set ::casmire::table::grid_only_below 0.3
} -cleanup {
    set ::casmire::table::grid_only_below $held
} -body {
    ::casmire::table::lookup [load_small] 5 0.2999 0.45 0.5 0 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt: L = 0.2999 um} {between the grid values 0.2 and 0.4 um} {below 0.3 um}}

test table-small-length-bound-above {L just above a lowered bound of 0.3 um is interpolated} -setup {
    set ::casmire::table::grid_only_below 0.3
} -cleanup {
    set ::casmire::table::grid_only_below $held
} -body {
    format %.6e [dict get [::casmire::table::lookup [load_small] 5 0.3001 0.4 0.6 0 27] cgg]
} -result 2.910100e-15

test table-small-length-held {L between the two grid lengths of the small table is refused} -body {
    ::casmire::table::lookup [load_small] 5 0.25 0.45 0.5 0 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt: L = 0.25 um} {between the grid values 0.2 and 0.4 um} {below 0.5 um}}

# bracketing and the peak of gm/ID, with the larger neighbour on either side

test table-small-rising {gm/ID three quarters of the way from 20 to 30} -body {
    format %.4f [ratio [::casmire::table::lookup [load_small -ratios {20 30 10 5}] 5 0.2 0.35 0.6 0 27]]
} -result 27.1081

test table-small-falling {gm/ID three quarters of the way from 30 to 20} -body {
    format %.4f [ratio [::casmire::table::lookup [load_small -ratios {30 20 10 5}] 5 0.2 0.35 0.6 0 27]]
} -result 22.1336

test table-small-peak-second {with the peak at the second gate point, gm/ID 31 is refused} -body {
    ::casmire::table::solve [load_small -ratios {20 30 10 5}] gmid 31 0.2 0.6 0 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt} {gm/ID of 31 is above the largest, 30}}

test table-small-peak-first {with the peak at the first gate point, gm/ID 31 is refused} -body {
    ::casmire::table::solve [load_small -ratios {30 20 10 5}] gmid 31 0.2 0.6 0 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt} {gm/ID of 31 is above the largest, 30}}

test table-small-peak-value {the peak gm/ID itself is solved at its gate point} -body {
    format %.5f [::casmire::table::solve [load_small -ratios {20 30 10 5}] gmid 30 0.2 0.6 0 27]
} -result 0.40000

test table-small-solve-falling-branch {a gm/ID found on both sides of the peak is solved above it} -body {
    set wanted [expr {30 * pow(3, -0.25)}]
    format %.5f [::casmire::table::solve [load_small -ratios {20 30 10 5}] gmid $wanted 0.2 0.6 0 27]
} -result 0.45000

test table-small-solve-after-first-peak {gm/ID solved in the first cell when the peak is first} -body {
    set wanted [expr {pow(30, 0.25) * pow(20, 0.75)}]
    format %.5f [::casmire::table::solve [load_small -ratios {30 20 10 5}] gmid $wanted 0.2 0.6 0 27]
} -result 0.35000

test table-small-solve-low-gmid {a gm/ID below the value at the last gate point is refused} -body {
    ::casmire::table::solve [load_small] gmid 4 0.2 0.6 0 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt} {gm/ID of 4 is not reached below VGS = 0.8 V}}

test table-small-solve-idw {ID/W is per um of width} -body {
    format %.5f [::casmire::table::solve [load_small] idw 1e-6 0.2 0.2 0 27]
} -result 0.36094

test table-small-solve-idw-high {an ID/W above the value at the last gate point is refused} -body {
    ::casmire::table::solve [load_small] idw 1e-4 0.2 0.2 0 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt} {not reached below VGS = 0.8 V}}

test table-small-solve-idw-low {an ID/W below the value at the first gate point is refused} -body {
    ::casmire::table::solve [load_small] idw 1e-8 0.2 0.2 0 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt} 1e-08}

test table-small-solve-what {solve takes only gmid or idw} -body {
    ::casmire::table::solve [load_small] gm 1e-3 0.2 0.2 0 27
} -returnCodes error -match contains -result {{solve takes gmid or idw, not gm}}

test table-small-solve-negative {a negative wanted value is refused} -body {
    ::casmire::table::solve [load_small] gmid -5 0.2 0.2 0 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt} {-5 is not a positive number}}

# handles and arguments

test table-get {get returns the device, corner and width of a loaded table} -body {
    set handle [::casmire::table::load [small_case pmos -device sg13_lv_pmos -corner ss] -device sg13_lv_pmos -corner ss]
    list [::casmire::table::get $handle device] [::casmire::table::get $handle corner] [::casmire::table::get $handle width]
} -result {sg13_lv_pmos ss 5}

test table-unload {a lookup after unload is refused} -body {
    set handle [load_small]
    ::casmire::table::unload $handle
    ::casmire::table::lookup $handle 5 0.2 0.4 0.6 0 27
} -returnCodes error -match contains -result {{no table}}

test table-lookup-width {a width of zero is refused} -body {
    ::casmire::table::lookup [load_small] 0 0.2 0.4 0.6 0 27
} -returnCodes error -match contains -result {{width 0}}

test table-lookup-text {a coordinate that is not a number is refused with its name} -body {
    ::casmire::table::lookup [load_small] 5 0.2 high 0.6 0 27
} -returnCodes error -match contains -result {{sg13_lv_nmos tt} {vgs high}}

test table-models-checksum {the models checksum is 32 hex digits and matches the built tables} -body {
    set fid [open [file join $built sg13_lv_nmos_tt.tbl]]
    set header [read $fid 400]
    close $fid
    set checksum [::casmire::table::models_checksum]
    list [regexp {^[0-9a-f]{32}$} $checksum] [regexp "\nmodels $checksum\n" $header]
} -result {1 1}

test table-models-no-root {without PDK_ROOT the checksum is refused} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set code [catch {::casmire::table::models_checksum} result]
    set env(PDK_ROOT) $saved
    list $code $result
} -match contains -result {1 {PDK_ROOT is not set}}

# column layout taken from the columns variable

set layout $::casmire::table::columns

# the small table rewritten for another column list; every data row is passed
# through a script that takes and returns the list of its fields
proc relaid_text {columns script} {
    set lines {}
    set data 0
    foreach line [split [string trimright [small_text] \n] \n] {
        if {$data} {
            set line [join [apply [list fields $script] [split $line " "]] " "]
        } elseif {[lindex $line 0] eq "columns"} {
            set line "columns $columns"
        } elseif {$line eq "data"} {
            set data 1
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

test table-columns-extra {a thirteenth column is read when the column list names it} -setup {
    set ::casmire::table::columns [concat $layout spare]
} -cleanup {
    set ::casmire::table::columns $layout
} -body {
    set path [write_case extra_column [relaid_text [concat $layout spare] {linsert $fields end 7}]]
    set point [::casmire::table::lookup [::casmire::table::load $path] 5 0.2 0.45 0.5 0 27]
    format "%.6e %.6e %g" [dict get $point cgg] [dict get $point id] [dict get $point spare]
} -result {2.845000e-15 1.644465e-05 7}

test table-columns-sweep-second {the gate column is found where the column list puts it} -setup {
    set ::casmire::table::columns [linsert [lrange $layout 1 end] 1 sweep]
} -cleanup {
    set ::casmire::table::columns $layout
} -body {
    set path [write_case sweep_second [relaid_text [linsert [lrange $layout 1 end] 1 sweep] {
        linsert [lrange $fields 1 end] 1 [lindex $fields 0]
    }]]
    set point [::casmire::table::lookup [::casmire::table::load $path] 5 0.2 0.45 0.5 0 27]
    format "%.6e %.6e" [dict get $point cgg] [dict get $point id]
} -result {2.845000e-15 1.644465e-05}

test table-columns-sweep-second-gate {with the gate column second, a wrong gate value is refused at its row} -setup {
    set ::casmire::table::columns [linsert [lrange $layout 1 end] 1 sweep]
} -cleanup {
    set ::casmire::table::columns $layout
} -body {
    set text [relaid_text [linsert [lrange $layout 1 end] 1 sweep] {
        linsert [lrange $fields 1 end] 1 [lindex $fields 0]
    }]
    set path [write_case sweep_second_gate [replace_field $text 30 1 0.7]]
    load_error $path
} -match contains -result {{line 30: gate at 0.7 V}}

test table-columns-old {a table of the column list before vdss is refused by its columns} -body {
    set path [write_case old_columns [relaid_text [lrange $layout 0 end-1] {lrange $fields 0 end-1}]]
    load_error $path
} -match contains -result [list "[file join $scratch old_columns.tbl] line 14: columns are sweep id gm gds gmb cgg cgs cgd cdd vth sid sfl," "(no vdss)"]

# refused tables

set missing [file join $scratch nothere.tbl]
test table-read-missing {a missing table is refused by name} -body {
    load_error $missing
} -match contains -result [list $missing]

set path [write_case title [replace_line [small_text] 1 "casmire device table 2"]]
test table-read-title {a table of another format version is refused at line 1} -body {
    load_error $path
} -match contains -result [list $path "line 1"]

set path [write_case open_brace [replace_line [small_text] 11 "grid vds {0.2 0.6 1.0"]]
test table-read-garbled {an open brace in a header line is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 11" garbled]

set path [write_case grid_order [replace_line [small_text] 11 "grid vds 0.2 1.0 0.6"]]
test table-read-grid-falling {a grid that does not rise is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 11" "grid vds"]

set path [write_case grid_text [replace_line [small_text] 12 "grid vgs 0.2 0.4 0.6 high"]]
test table-read-grid-text {a grid value that is not a number is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 12" high]

set path [write_case no_grid [remove_line [small_text] 9]]
test table-read-no-grid {a table without its l grid is refused} -body {
    load_error $path
} -match contains -result [list $path "grid l"]

set path [write_case no_width [remove_line [small_text] 6]]
test table-read-no-width {a table without width_um is refused} -body {
    load_error $path
} -match contains -result [list $path width_um]

set path [write_case unknown_key [replace_line [small_text] 7 "fingerz 1"]]
test table-read-unknown-key {an unknown header key is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 7" fingerz]

set path [write_case ng4 [replace_line [small_text] 7 "fingers 4"]]
test table-read-fingers {a table of a four-finger device is refused} -body {
    load_error $path
} -match contains -result [list $path fingers]

set lines [split [small_text] \n]
set number [expr {[lsearch $lines "grid vds *"] + 1}]
set path [write_case duplicate_key [join [linsert $lines $number [lindex $lines $number-1]] \n]]
test table-read-duplicate-key {a header key given twice is refused at its second line} -body {
    load_error $path
} -match contains -result [list $path "line [expr {$number + 1}]" "grid vds given twice"]

set path [write_case unmarked [remove_line [small_text] 15]]
test table-read-no-data {a table without its data line is refused} -body {
    load_error $path
} -match contains -result [list $path data]

set path [write_case short_row [replace_line [small_text] 40 [lrange [line_of [small_text] 40] 0 end-1]]]
test table-read-short-row {a row of 12 fields is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 40" "12 fields"]

set text [small_text]
set text [replace_line $text 40 [lrange [line_of $text 40] 0 end-1]]
set path [write_case short_long_row [replace_line $text 41 "[line_of $text 41] 0"]]
test table-read-short-long-row {a short row followed by a long one is refused at the short row} -body {
    load_error $path
} -match contains -result [list $path "line 40" "12 fields"]

set path [write_case text_field [replace_field [small_text] 50 3 high]]
test table-read-text-field {a field that is not a number is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 50" high]

set path [write_case field_60 [replace_field [small_text] 60 2 nan]]
test table-read-nan-field {a field of nan is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 60" nan]

set path [write_case field_70 [replace_field [small_text] 70 4 inf]]
test table-read-inf-field {a field of inf is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 70" inf]

# fields that Tcl reads as numbers but that are not decimal numbers

foreach {name line index field} {
    octal 52 1 010
    signed-octal 53 2 -010
    zero-padded 54 5 00.5
    binary 55 3 0b1
    octal-prefix 56 4 0o7
    hex 57 6 0x1F
} {
    set path [write_case field_$name [replace_field [small_text] $line $index $field]]
    test table-read-$name-field "a field of $field is refused at its line" -body {
        load_error $path
    } -match contains -result [list $path "line $line:" "$field is not a decimal number"]
}

foreach {name line index field} [list \
    overflow 62 1 1e400 \
    negative-overflow 63 2 -1e400 \
    padded-exponent 64 3 1e0400 \
    just-past-limit 65 5 1.8e308 \
    long-mantissa 66 9 [string repeat 9 310] \
] {
    set path [write_case field_$name [replace_field [small_text] $line $index $field]]
    test table-read-$name-field "a field of [string range $field 0 11] is refused as too large" -body {
        load_error $path
    } -match contains -result [list $path "line $line:" "$field is too large for a double"]
}

# decimal fields that take the slow path and are read as they stand, in vth
# at the grid point of line 82
foreach {name field expected} {
    largest 1.7e308 1.7e+308
    three-digit-exponent 1.5e-300 1.5e-300
    positive-exponent 1.5e+300 1.5e+300
    long-fraction 0.12345678901234567890 0.12345678901234568
    underflow 1e-400 0.0
} {
    test table-read-$name-field "a field of $field is read as $expected" -body {
        set handle [::casmire::table::load [write_case field_$name [replace_field [small_text] 82 9 $field]]]
        dict get [::casmire::table::lookup $handle 5 0.2 0.6 0.6 0.4 127] vth
    } -result $expected
}

# a table of about 2.4 MB, read in three chunks, with 500 VDS points

set small_grid $::small::grid
set drains {}
for {set step 0} {$step < 500} {incr step} { lappend drains [format %.3f [expr {0.2 + 0.002 * $step}]] }
set ::small::grid [dict replace $small_grid vds $drains]
set big [small_text]
set ::small::grid $small_grid

test table-read-chunks {a table of three chunks loads, and its first and last rows are looked up} -body {
    set handle [::casmire::table::load [write_case big $big]]
    list [string length $big] \
        [row_misses [::casmire::table::lookup $handle 5 0.2 0.2 0.2 0 27] [line_of $big 16] 1.0] \
        [row_misses [::casmire::table::lookup $handle 5 0.4 0.8 1.198 0.4 127] [lindex [split [string trimright $big \n] \n] end] 1.0]
} -match glob -result {2?????? {} {}}

# the big table with zeros added to the first gate values, so that a line
# ends at the given character of the data, next to the first chunk's end
proc padded_big {end} {
    global big
    set start [expr {[string first "\ndata\n" $big] + 6}]
    set pad [expr {$end - [string last \n $big [expr {$start + $end}]] + $start}]
    set text $big
    for {set number 16} {$pad > 0} {incr number} {
        set zeros [expr {min($pad, 8)}]
        set text [replace_field $text $number 0 "[lindex [split [line_of $text $number] " "] 0][string repeat 0 $zeros]"]
        incr pad -$zeros
    }
    if {[string index $text [expr {$start + $end}]] ne "\n"} { error "no line end at $end" }
    return $text
}

foreach end {999998 999999 1000000} {
    test table-read-chunk-end-$end "a line end at character $end of the data is read across the chunk end" -body {
        set text [padded_big $end]
        set handle [::casmire::table::load [write_case padded $text]]
        row_misses [::casmire::table::lookup $handle 5 0.4 0.8 1.198 0.4 127] [lindex [split [string trimright $text \n] \n] end] 1.0
    } -result {}
}

set path [write_case big_octal [replace_field $big 15000 3 010]]
test table-read-chunks-field {a field of 010 in the third chunk is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 15000:" "010 is not a decimal number"]

set path [write_case big_short [replace_line $big 15000 [lrange [line_of $big 15000] 0 end-1]]]
test table-read-chunks-short-row {a row of 12 fields in the third chunk is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 15000:" "12 fields"]

set path [write_case big_blank [replace_line $big 9000 ""]]
test table-read-chunks-blank-line {a blank line in the second chunk is refused at its line} -body {
    load_error $path
} -match contains -result [list $path "line 9000:" "0 fields"]

set path [write_case truncated [remove_line [string trimright [small_text] \n] 111]]
test table-read-truncated {a table without its last row is refused} -body {
    load_error $path
} -match contains -result [list $path "95 rows"]

set path [write_case extra_row "[small_text][line_of [small_text] 111]\n"]
test table-read-extra-row {a table with one row too many is refused where the gate values part} -body {
    load_error $path
} -match contains -result [list $path "gate at"]

set path [write_case gate_sweep [replace_line [small_text] 12 "grid vgs 0.2 0.4 0.6 0.9"]]
test table-read-gate-sweep {a row whose gate value differs from the vgs grid is refused at that row} -body {
    load_error $path
} -match contains -result [list $path "line 19" "gate at 0.8 V, 0.9 V expected"]

set path [write_case pmos_sign [replace_line [small_text] 3 "device sg13_lv_pmos"]]
test table-read-pmos-sign {a PMOS table with positive gate values is refused} -body {
    load_error $path
} -match contains -result [list $path "line 16" "gate at 0.2 V, -0.2 V expected"]

set path [write_case swapped_columns [replace_line [small_text] 14 "columns sweep gm id gds gmb cgg cgs cgd cdd vth sid sfl vdss"]]
test table-read-swapped-columns {a header naming gm before id is refused} -body {
    load_error $path
} -match contains -result [list $path "sweep gm id"]

set path [write_case missing_column [replace_line [small_text] 14 "columns sweep id gm gds gmb cgg cgs cgd cdd vth sid vdss"]]
test table-read-missing-column {a header without sfl is refused} -body {
    load_error $path
} -match contains -result [list $path "columns are" "(no sfl)"]

set path [write_case swapped_order [replace_line [small_text] 13 "order temp l vsb vgs vds"]]
test table-read-swapped-order {a header with VGS before VDS in the order is refused} -body {
    load_error $path
} -match contains -result [list $path "order is temp l vsb vgs vds"]

set path [write_case foreign_kit [replace_line [small_text] 2 "kit nokit"]]
test table-read-kit {a table of the kit nokit is refused} -body {
    load_error $path
} -match contains -result [list $path nokit]

set path [write_case hv_device [replace_line [small_text] 3 "device sg13_hv_nmos"]]
test table-read-unknown-device {a table of a device the tool does not size is refused} -body {
    load_error $path
} -match contains -result [list $path sg13_hv_nmos]

set path [small_case nmos_tt]
test table-read-wrong-device {an NMOS table asked for as PMOS is refused} -body {
    load_error $path -device sg13_lv_pmos
} -match contains -result [list $path sg13_lv_nmos sg13_lv_pmos]

test table-read-wrong-corner {a tt table asked for as ss is refused} -body {
    load_error $path -corner ss
} -match contains -result [list $path "corner tt" ss]

set path [write_case other_models [small_text -models 00000000000000000000000000000000]]
test table-read-models {a table built from other models is refused} -body {
    load_error $path
} -match contains -result [list $path 00000000000000000000000000000000]

test table-read-option {an unknown load option is refused} -body {
    load_error [small_case options] -kit ihp-sg13g2
} -match contains -result {{unknown option -kit}}

# binary form

# the small table written as NAME.tbl and NAME.bin
proc binary_case {name args} {
    set handle [::casmire::table::load [small_case $name {*}$args]]
    set path [::casmire::table::write_binary $handle]
    ::casmire::table::unload $handle
    return $path
}

proc read_bytes {path} {
    set fid [open $path rb]
    set bytes [read $fid]
    close $fid
    return $bytes
}

proc write_bytes {path bytes} {
    set fid [open $path wb]
    puts -nonewline $fid $bytes
    close $fid
}

# the header of a binary table passed through a line edit, numbered from 1
proc edit_binary {path command args} {
    set bytes [read_bytes $path]
    set end [expr {[string first "\ndata\n" $bytes] + 1}]
    set head [$command [string range $bytes 0 $end-1] {*}$args]
    write_bytes $path $head[string range $bytes $end end]
}

# 96 rows of 13 doubles
set small_bytes 9984

test table-binary-same {a binary table gives the data and lookups of its text} -setup {
    set ::casmire::table::grid_only_below 0.2
} -cleanup {
    set ::casmire::table::grid_only_below $held
} -body {
    set path [binary_case same]
    set text [::casmire::table::load [file rootname $path].tbl]
    set binary [::casmire::table::load $path -device sg13_lv_nmos -corner tt]
    set differ {}
    foreach point {{5 0.2 0.2 0.2 0 27} {5 0.2 0.45 0.5 0 27} {2.5 0.25 0.45 0.5 0.3 52} {5 0.4 0.8 1.0 0.4 127}} {
        if {[::casmire::table::lookup $text {*}$point] ne [::casmire::table::lookup $binary {*}$point]} {
            lappend differ $point
        }
    }
    set data_bytes [expr {[file size $path] - [string first "\ndata\n" [read_bytes $path]] - 6}]
    list $data_bytes [string equal [::casmire::table::get $text data] [::casmire::table::get $binary data]] \
        $differ [lmap key {device corner width} { ::casmire::table::get $binary $key }]
} -result [list $small_bytes 1 {} {sg13_lv_nmos tt 5}]

test table-binary-same-pmos {a binary PMOS ss table gives the data of its text} -body {
    set path [binary_case same_pmos -device sg13_lv_pmos -corner ss]
    set text [::casmire::table::load [file rootname $path].tbl]
    set binary [::casmire::table::load $path -device sg13_lv_pmos -corner ss]
    list [string equal [::casmire::table::get $text data] [::casmire::table::get $binary data]] \
        [format %.6f [dict get [::casmire::table::lookup $binary 5 0.2 0.45 0.5 0 27] vdss]]
} -result {1 0.175000}

test table-binary-missing {a missing binary table is refused with the way to build it} -body {
    load_error [file join $scratch none.bin]
} -match contains -result [list "[file join $scratch none.bin]: no such binary table" "make tables"]

test table-binary-no-text {a binary table without its text table beside it is refused} -body {
    set path [binary_case lone]
    file delete [file rootname $path].tbl
    load_error $path
} -match contains -result [list "[file join $scratch lone.bin]: its text table [file join $scratch lone.tbl] is missing"]

test table-binary-byte {a binary table with one data byte changed is refused by its checksum} -body {
    set path [binary_case byte]
    set bytes [read_bytes $path]
    set at [expr {[string length $bytes] - 5000}]
    binary scan $bytes @${at}cu value
    write_bytes $path [string replace $bytes $at $at [binary format c [expr {$value ^ 1}]]]
    load_error $path
} -match contains -result [list "[file join $scratch byte.bin]: data checksum" "in its header" "make tables"]

test table-binary-cut-byte {a binary table one byte short is refused by its length} -body {
    set path [binary_case cut_byte]
    set bytes [read_bytes $path]
    write_bytes $path [string range $bytes 0 end-1]
    load_error $path
} -match contains -result [list "[file join $scratch cut_byte.bin]: [expr {$small_bytes - 1}] bytes of data, $small_bytes expected" "make tables"]

test table-binary-cut-row {a binary table without its last row is refused by its length} -body {
    set path [binary_case cut_row]
    set bytes [read_bytes $path]
    write_bytes $path [string range $bytes 0 end-104]
    load_error $path
} -match contains -result [list "[file join $scratch cut_row.bin]: [expr {$small_bytes - 104}] bytes of data"]

test table-binary-long-byte {a binary table one byte long is refused by its length} -body {
    set path [binary_case long_byte]
    write_bytes $path "[read_bytes $path]\0"
    load_error $path
} -match contains -result [list "[file join $scratch long_byte.bin]: [expr {$small_bytes + 1}] bytes of data, $small_bytes expected"]

test table-binary-corner {a binary table whose header gives corner ss beside a tt text is refused} -body {
    set path [binary_case corner]
    edit_binary $path replace_line 11 "corner ss"
    load_error $path
} -match contains -result [list "[file join $scratch corner.bin] line 11: \"corner ss\" where [file join $scratch corner.tbl] line 4 holds \"corner tt\"" "make tables"]

test table-binary-corner-wanted {a tt binary table asked for as ss is refused by its header} -body {
    load_error [binary_case wanted] -corner ss
} -match contains -result [list "[file join $scratch wanted.bin] line 11: table of corner tt, ss wanted"]

test table-binary-models {a binary table from other models is refused} -body {
    set path [binary_case models]
    edit_binary $path replace_line 12 "models 00000000000000000000000000000000"
    load_error $path
} -match contains -result [list "[file join $scratch models.bin] line 12: built from other models" 00000000000000000000000000000000]

test table-binary-old-columns {a binary table of the column list before vdss is refused by its columns} -body {
    set path [binary_case old_binary_columns]
    edit_binary $path replace_line 21 "columns [lrange $layout 0 end-1]"
    load_error $path
} -match contains -result [list "[file join $scratch old_binary_columns.bin] line 21: columns are" "(no vdss)"]

test table-binary-stale-digit {a binary table whose text changed in one digit is refused by the md5} -body {
    set path [binary_case stale_digit]
    set text [file rootname $path].tbl
    set field [lindex [split [line_of [small_text] 82] " "] 9]
    set digit [expr {([string index $field end] + 1) % 10}]
    write_case stale_digit [replace_field [small_text] 82 9 [string range $field 0 end-1]$digit]
    list [expr {[file size $text] == [string length [small_text]]}] [load_error $path]
} -match contains -result [list 1 "[file join $scratch stale_digit.bin]: written from a text table of md5" "make tables"]

test table-binary-stale-size {a binary table whose text grew by one row is refused by its size} -body {
    set path [binary_case stale_size]
    write_case stale_size "[small_text][line_of [small_text] 111]\n"
    load_error $path
} -match contains -result [list "[file join $scratch stale_size.bin]: written from a text table of" "bytes" "make tables"]

foreach {name number line expected} {
    title 1 {casmire binary table 2} {line 1: not a casmire binary table}
    byte-order 2 {byte_order bigEndian} {byte order bigEndian}
    rows 3 {rows 95} {95 rows, 96 in its grid}
    rows-text 3 {rows 9x} {rows 9x is not a count}
    fields 4 {fields 12} {12 fields, 13 in its columns}
    crc-text 5 {data_crc32 -1} {data_crc32 -1 is not a count}
    crc-twice 5 {rows 96} {line 5: rows given twice}
    md5-text 7 {text_md5 nokit} {text_md5 nokit is not an md5 checksum}
    unknown-key 6 {text_size 10} {line 6: unknown key text_size}
    garbled-line 6 "text_bytes \{14" {line 6: garbled line}
} {
    test table-binary-$name "a binary table with the header line {$line} is refused" -body {
        set path [binary_case key_$name]
        edit_binary $path replace_line $number $line
        load_error $path
    } -match contains -result [list "[file join $scratch key_$name.bin]" $expected "make tables"]
}

test table-binary-missing-key {a binary table without its data checksum is refused} -body {
    set path [binary_case no_crc]
    edit_binary $path remove_line 5
    load_error $path
} -match contains -result [list "[file join $scratch no_crc.bin]: no data_crc32" "make tables"]

test table-binary-text-file {a text table named .bin is refused as not binary} -body {
    set path [file join $scratch text.bin]
    file copy -force [small_case text] $path
    load_error $path
} -match contains -result [list "[file join $scratch text.bin] line 1: not a casmire binary table" "make tables"]

test table-binary-garbled {a binary table of random bytes without a data line is refused} -body {
    set path [file join $scratch noise.bin]
    expr {srand(7)}
    write_bytes $path [binary format c* [lmap index [lrepeat 4000 0] { expr {int(rand() * 256)} }]]
    load_error $path
} -match contains -result [list "[file join $scratch noise.bin]: no data line" "make tables"]

test table-binary-from-binary {a binary table is not written from a binary handle} -body {
    set handle [::casmire::table::load [binary_case again]]
    ::casmire::table::write_binary $handle
} -returnCodes error -match contains -result {{again.bin: a binary table is written from a text table only}}

test table-binary-text-changed {a binary table is not written from a text that changed after loading} -body {
    set path [small_case changed]
    set handle [::casmire::table::load $path]
    write_case changed "[small_text]\n"
    list [catch {::casmire::table::write_binary $handle} message] $message [file exists [file join $scratch changed.bin]]
} -match contains -result [list "1 {$scratch/changed.tbl changed after it was loaded} 0"]

# the binary forms of the real tt tables against their text

proc real_binary {device} {
    global built loaded_binary
    if {![info exists loaded_binary($device)]} {
        set path [file join $built ${device}_tt.bin]
        set loaded_binary($device) [list [catch {::casmire::table::load $path -device $device -corner tt} result] $result]
    }
    lassign $loaded_binary($device) code result
    if {$code} { error $result }
    return $result
}

foreach device {sg13_lv_nmos sg13_lv_pmos} {
    test table-binary-real-$device "the binary $device tt table holds the data of its text" -body {
        set text [real $device]
        set binary [real_binary $device]
        list [string equal [::casmire::table::get $text data] [::casmire::table::get $binary data]] \
            [expr {[::casmire::table::lookup $text 7 0.72 0.47 0.61 0.05 27] eq [::casmire::table::lookup $binary 7 0.72 0.47 0.61 0.05 27]}]
    } -result {1 1}
}

file delete -force $scratch
cleanupTests
