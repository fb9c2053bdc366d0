package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]

proc row {y names {width 2.0} {gap 0.5}} {
    set units {}
    set x 0.0
    foreach name $names {
        lappend units [list $name [list $x $y [expr {$x + $width}] [expr {$y + 1.0}]]]
        set x [expr {$x + $width + $gap}]
    }
    return $units
}

# units of their own widths, given as name width pairs
proc sized_row {y pairs {gap 0.5}} {
    set units {}
    set x 0.0
    foreach {name width} $pairs {
        lappend units [list $name [list $x $y [expr {$x + $width}] [expr {$y + 1.0}]]]
        set x [expr {$x + $width + $gap}]
    }
    return $units
}

proc rounded {offsets} {
    lmap value $offsets {
        if {[string is double -strict $value]} { format %.3f $value } else { set value }
    }
}

test centroid-pattern {the two mirrored rows of tia_pair put every centroid at the centre} -body {
    set units [concat [row 0 {M1a M1b M2a M2b}] [row 2 {M2b M2a M1b M1a}]]
    rounded [layout::centroid_offsets $units]
} -result {M1a 0.000 0.000 M1b 0.000 0.000 M2a 0.000 0.000 M2b 0.000 0.000}

test centroid-unequal {direct units wider than mirrored ones in the two mirrored rows keep every centroid at the centre} -body {
    set units [concat [sized_row 0 {M1a 76.2 M1b 43.8 M2a 76.2 M2b 43.8}] \
        [sized_row 2 {M2b 43.8 M2a 76.2 M1b 43.8 M1a 76.2}]]
    rounded [layout::centroid_offsets $units]
} -result {M1a 0.000 0.000 M1b 0.000 0.000 M2a 0.000 0.000 M2b 0.000 0.000}

test centroid-unequal-reversed {mirrored units wider than direct ones keep every centroid at the centre} -body {
    set units [concat [sized_row 0 {M1a 43.8 M1b 76.2 M2a 43.8 M2b 76.2}] \
        [sized_row 2 {M2b 76.2 M2a 43.8 M1b 76.2 M1a 43.8}]]
    rounded [layout::centroid_offsets $units]
} -result {M1a 0.000 0.000 M1b 0.000 0.000 M2a 0.000 0.000 M2b 0.000 0.000}

# widths 4 and 2, gap 0.5: M2b spans 11.5..13.5 in both rows, 5.75 um right of the centre at 6.75
test centroid-unequal-repeated {unequal units in the same order in both rows are not common-centroid} -body {
    set units [concat [sized_row 0 {M1a 4 M1b 2 M2a 4 M2b 2}] [sized_row 2 {M1a 4 M1b 2 M2a 4 M2b 2}]]
    layout::check_centroid $units 0.005
} -returnCodes error -result {the array is not common-centroid: M2b is 5.7500 um from the centre}

test centroid-hand {two units side by side sit half a pitch either side of the centre} -body {
    # pitch 2.5 um, so each centroid is 1.25 um off and the rows add no vertical offset
    rounded [layout::centroid_offsets [row 0 {A B}]]
} -result {A -1.250 0.000 B 1.250 0.000}

test centroid-repeated-rows {two equal rows are not common-centroid} -body {
    set units [concat [row 0 {A B C D}] [row 2 {A B C D}]]
    layout::check_centroid $units 0.005
} -returnCodes error -match glob -result {the array is not common-centroid: * is 3.7500 um*}

test centroid-worst-first {the farthest device is named when it is listed first} -body {
    set units [list {A {0 0 1 1}} {B {1 0 2 1}} {B {2 0 3 1}} {C {3 0 4 1}} {C {4 0 5 1}}]
    set worst [layout::worst_centroid $units]
    list [lindex $worst 0] [format %.3f [lindex $worst 1]]
} -result {A 2.000}

test centroid-worst-last {the farthest device is named when it is listed last} -body {
    set units [list {C {0 0 1 1}} {C {1 0 2 1}} {B {2 0 3 1}} {B {3 0 4 1}} {A {4 0 5 1}}]
    set worst [layout::worst_centroid $units]
    list [lindex $worst 0] [format %.3f [lindex $worst 1]]
} -result {A 2.000}

test centroid-inside-tolerance {an inner unit 8 nm off moves its centroid 4 nm and passes 5 nm} -body {
    set units [list {A {0 0 1 1}} {B {1 0 2 1}} {B {2.008 0 3.008 1}} {A {3 0 4 1}}]
    set worst [layout::check_centroid $units 0.005]
    list [lindex $worst 0] [format %.4f [lindex $worst 1]]
} -result {B 0.0040}

test centroid-past-tolerance {an inner unit 12 nm off moves its centroid 6 nm and fails 5 nm} -body {
    set units [list {A {0 0 1 1}} {B {1 0 2 1}} {B {2.012 0 3.012 1}} {A {3 0 4 1}}]
    layout::check_centroid $units 0.005
} -returnCodes error -match glob -result {*not common-centroid: B is 0.0060 um*}

test centroid-empty {no units is an error} -body {
    layout::centroid_offsets {}
} -returnCodes error -result {no units to take centroids of}

test centroid-garbled {a box that is not numeric is an error} -body {
    layout::centroid_offsets {{A {0 0 one 1}}}
} -returnCodes error -match glob -result {unit A has a box that is not numeric*}

test centroid-short {a box with three numbers is an error} -body {
    layout::centroid_offsets {{A {0 0 1}}}
} -returnCodes error -match glob -result {unit is not a name and a box*}

# sizing file

proc sizing_file {name text} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base casmire_sizes_[pid]]
    file mkdir $folder
    set path [file join $folder $name]
    set fid [open $path w]
    puts -nonewline $fid $text
    close $fid
    return $path
}

set fixture [file join $root tests cases layout sizing.tcl]

test sizes-fixture {the fixture gives the direct and mirrored halves} -body {
    set sizes [layout::read_sizes $fixture]
    list [dict get $sizes M1a] [dict get $sizes M2b]
} -result {{cell tia_pair type sg13_lv_nmos w 840 l 0.26 ng 168 m 1} {cell tia_pair type sg13_lv_nmos w 480 l 0.26 ng 96 m 1}}

test sizes-missing {a missing sizing file is an error} -body {
    layout::read_sizes [file join $root tests cases layout nothere.tcl]
} -returnCodes error -match glob -result {sizing file */nothere.tcl does not exist}

test sizes-no-variable {a file that does not set sizes is an error} -body {
    layout::read_sizes [sizing_file none.tcl "set size {M1a {w 1}}\n"]
} -returnCodes error -match glob -result {sizing file */none.tcl: no variable sizes}

test sizes-not-dict {sizes with an odd count of words is an error} -body {
    layout::read_sizes [sizing_file odd.tcl "set sizes {M1a {w 1} M1b}\n"]
} -returnCodes error -match glob -result {sizing file */odd.tcl: sizes is not a dict of instance names}

test sizes-garbled {a file cut inside a brace is an error} -body {
    layout::read_sizes [sizing_file cut.tcl [string range "set sizes {M1a {cell tia_pair w 840}}" 0 end-2]]
} -returnCodes error -match glob -result {sizing file */cut.tcl: missing close-brace}

test sizes-no-exec {a file that runs a command is stopped before it runs} -body {
    set target [file join [file dirname [sizing_file mark.tcl ""]] touched]
    file delete $target
    set status [catch {layout::read_sizes [sizing_file exec.tcl "exec touch $target\nset sizes {}\n"]} message]
    list $status [string match {*invalid command name "exec"} $message] [file exists $target]
} -result {1 1 0}

test sizes-endless {a file that never ends is stopped by the command limit} -body {
    layout::read_sizes [sizing_file loop.tcl "while 1 {incr count}\n"] 1000
} -returnCodes error -match glob -result {sizing file */loop.tcl: command count limit exceeded}

test mos-size-fixture {a size gives its finger width} -body {
    set size [layout::mos_size [layout::read_sizes $fixture] M1b $fixture]
    list [dict get $size ng] [dict get $size finger]
} -result {96 5.0}

test mos-size-missing {a device that is not in the file is an error} -body {
    layout::mos_size {M1a {cell tia_pair type sg13_lv_nmos w 840 l 0.26 ng 168 m 1}} M2a sizing.tcl
} -returnCodes error -result {sizing file sizing.tcl has no size for M2a}

test mos-size-no-length {a size without l is an error} -body {
    layout::mos_size {M1a {cell tia_pair type sg13_lv_nmos w 840 ng 168 m 1}} M1a sizing.tcl
} -returnCodes error -result {size of M1a in sizing.tcl has no l}

test mos-size-suffix {a width written with a unit is an error} -body {
    layout::mos_size {M1a {cell tia_pair type sg13_lv_nmos w 840u l 0.26 ng 168 m 1}} M1a sizing.tcl
} -returnCodes error -result {size of M1a in sizing.tcl: w '840u' is not a positive number of um}

test mos-size-zero-fingers {ng of 0 is an error} -body {
    layout::mos_size {M1a {cell tia_pair type sg13_lv_nmos w 840 l 0.26 ng 0 m 1}} M1a sizing.tcl
} -returnCodes error -result {size of M1a in sizing.tcl: ng '0' is not a count of 1 or more}

test mos-size-fractional {ng of 1.5 is an error} -body {
    layout::mos_size {M1a {cell tia_pair type sg13_lv_nmos w 840 l 0.26 ng 1.5 m 1}} M1a sizing.tcl
} -returnCodes error -result {size of M1a in sizing.tcl: ng '1.5' is not a count of 1 or more}

file delete -force [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] casmire_sizes_[pid]]

# interleaving of matched groups

proc counted {sequence} {
    set counts [dict create]
    foreach name $sequence { dict incr counts $name }
    return [lsort -stride 2 -index 0 $counts]
}

test interleave-even {even counts give a mirrored row that keeps every count, so every centroid is at the centre} -body {
    set sequence [::layout::interleave {Mk1 6 Mk2 6 Md 2}]
    set units [row 0 $sequence]
    list [counted $sequence] [expr {$sequence eq [lreverse $sequence]}] \
        [lindex [::layout::worst_centroid $units] 1]
} -result {{Md 2 Mk1 6 Mk2 6} 1 0.0}

test interleave-spread {the smaller device is spread over the row, not bunched at one end} -body {
    set sequence [::layout::interleave {A 8 B 2}]
    list $sequence
} -result {{A A B A A A A B A A}}

test interleave-odd-middle {of the odd counts the first listed takes the middle, the next its left and the third its right} -body {
    set sequence [::layout::interleave {Mr 1 Mta 3 Mb 1}]
    list $sequence [lindex $sequence [expr {[llength $sequence] / 2}]]
} -result {{Mta Mta Mr Mb Mta} Mr}

test interleave-order {the same counts given in the other order keep every count and the mirror} -body {
    set first [::layout::interleave {A 4 B 2}]
    set second [::layout::interleave {B 2 A 4}]
    list [counted $first] [counted $second] [expr {$first eq [lreverse $first]}] [expr {$second eq [lreverse $second]}]
} -result {{A 4 B 2} {A 4 B 2} 1 1}

cleanupTests
