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

proc rounded {offsets} {
    lmap value $offsets {
        if {[string is double -strict $value]} { format %.3f $value } else { set value }
    }
}

test centroid-pattern {the two mirrored rows of tia_pair put every centroid at the centre} -body {
    set units [concat [row 0 {M1a M1b M2a M2b}] [row 2 {M2b M2a M1b M1a}]]
    rounded [layout::centroid_offsets $units]
} -result {M1a 0.000 0.000 M1b 0.000 0.000 M2a 0.000 0.000 M2b 0.000 0.000}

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

cleanupTests
