set pair_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $pair_root layout lib.tcl]
if {![info exists ::pair_sizing]} { set ::pair_sizing [file join $pair_root design tia sizing.tcl] }

# The direct halves (M1a, M2a) and the mirrored halves (M1b, M2b) may differ
# in finger count, but the array needs one length and one finger width.
proc pair_sizes {path units} {
    set sizes [layout::read_sizes $path]
    foreach name {M1a M1b M2a M2b} {
        set size($name) [layout::mos_size $sizes $name $path]
        foreach {key wanted} {cell tia_pair type sg13_lv_nmos m 1} {
            if {[dict get $size($name) $key] ne $wanted} {
                error "$name in $path has $key [dict get $size($name) $key], the array draws $key $wanted"
            }
        }
    }

    foreach {first second} {M1a M2a M1b M2b} {
        foreach key {w l ng} {
            if {abs([dict get $size($first) $key] - [dict get $size($second) $key]) > 1e-9} {
                error "$first and $second must be equal: $key [dict get $size($first) $key] and [dict get $size($second) $key]"
            }
        }
    }
    foreach {key what} {l length finger "finger width"} {
        set direct [dict get $size(M1a) $key]
        set mirrored [dict get $size(M1b) $key]
        if {abs($direct - $mirrored) > 1e-9} {
            error [format "M1a and M1b must have one %s: %.6g and %.6g um" $what $direct $mirrored]
        }
    }

    foreach name {M1a M1b} {
        set fingers [dict get $size($name) ng]
        if {$fingers % $units} { error "$name fingers ($fingers) must split evenly over $units units" }
    }
    set finger_width [dict get $size(M1a) finger]
    if {$finger_width < 1.0 - 1e-9 || abs($finger_width * 100 - round($finger_width * 100)) > 1e-6} {
        error "finger width [format %.6g $finger_width] um must be 1 um or more and a multiple of 10 nm"
    }
    return [dict create length [dict get $size(M1a) l] finger_width [format %.2f $finger_width] \
        direct_fingers [dict get $size(M1a) ng] mirrored_fingers [dict get $size(M1b) ng]]
}

# Each row is mirrored about its middle, and the second row swaps the two
# halves of each pair, so M1a and M2a, and M1b and M2b, take the same places
# over the two rows. A drop along the tail tracks, which is not a linear
# gradient, then reaches both halves of a pair alike.
set pair_pattern {
    {dummy M1a M2a M1b M2b M2b M1b M2a M1a M1a M2a M1b M2b M2b M1b M2a M1a dummy}
    {dummy M2a M1a M2b M1b M1b M2b M1a M2a M2a M1a M2b M1b M1b M2b M1a M2a dummy}
}

proc build_pair {} {
    set rows [llength $::pair_pattern]
    set per_row [llength [lsearch -all -exact [lindex $::pair_pattern 0] M1a]]
    set size [pair_sizes $::pair_sizing [expr {$rows * $per_row}]]
    dict with size {}

    set ring_diff_width 0.40
    set ring_metal_width 0.30
    set ring_clearance 0.80

    drc off
    cellname create tia_pair
    load tia_pair
    snap internal

    set units_per_device [expr {$rows * $per_row}]
    set direct [list w $finger_width l $length nf [expr {$direct_fingers / $units_per_device}] conn_gates 1 guard 0]
    set mirrored [list w $finger_width l $length nf [expr {$mirrored_fingers / $units_per_device}] conn_gates 1 guard 0]
    set units [dict create M1a $direct M2a $direct M1b $mirrored M2b $mirrored]
    set dummy [list w $finger_width l $length nf 2 conn_gates 1 guard 0]
    set nets [dict create \
        M1a {gate inp drain d1a source taila} M1b {gate inp drain d1b source tailb} \
        M2a {gate inn drain d2a source taila} M2b {gate inn drain d2b source tailb}]
    set options [dict create units $units dummy $dummy gap 0.6 row_gap 1.2 \
        track_width 0.5 track_space 0.3 column_width 1.0 column_space 0.4 \
        source_width 1.0 gate_nets {inp inn}]
    set array [layout::common_centroid $::pair_pattern $nets $options]

    # common centroid
    lassign [layout::check_centroid [dict get $array units] 0.005] worst distance
    puts [format "tia_pair: worst centroid %s, %.3f um from the centre" $worst $distance]

    # extent of devices and columns
    lassign [dict get $array bbox] x1 y1 x2 y2
    foreach box [concat [dict get $array dummies] [lmap unit [dict get $array units] {lindex $unit 1}]] {
        lassign $box bx1 by1 bx2 by2
        set x1 [expr {min($x1, $bx1)}]
        set y1 [expr {min($y1, $by1)}]
        set x2 [expr {max($x2, $bx2)}]
        set y2 [expr {max($y2, $by2)}]
    }

    # substrate ring
    set inner [list [expr {$x1 - $ring_clearance}] [expr {$y1 - $ring_clearance}] \
        [expr {$x2 + $ring_clearance}] [expr {$y2 + $ring_clearance}]]
    set ring [layout::guard_ring {*}$inner $ring_diff_width $ring_metal_width]

    # dummies tied to the ring
    foreach box [dict get $array dummies] {
        lassign $box bx1 by1 bx2 by2
        layout::rect metal1 $bx1 $by1 $bx2 $by2
        set middle [expr {($by1 + $by2) / 2.0}]
        if {$bx1 - [lindex $inner 0] < [lindex $inner 2] - $bx2} {
            layout::rect metal1 [lindex $ring 0] [expr {$middle - 0.3}] $bx1 [expr {$middle + 0.3}]
        } else {
            layout::rect metal1 $bx2 [expr {$middle - 0.3}] [lindex $ring 2] [expr {$middle + 0.3}]
        }
    }

    # ports
    set index 1
    foreach net {inp inn taila tailb d1a d1b d2a d2b} {
        layout::label_port $net metal4 {*}[lindex [dict get [dict get $array columns] $net] 0] $index
        incr index
    }
    lassign $ring rx1 ry1 rx2 ry2
    layout::label_port vss metal1 $rx1 $ry1 $rx2 [expr {$ry1 + $ring_metal_width}] $index

    select top cell
    puts [format "tia_pair: %.2f x %.2f um, %d and %d fingers of %.2f um at L = %.2f um" \
        [expr {[lindex [box values] 2] - [lindex [box values] 0]}] \
        [expr {[lindex [box values] 3] - [lindex [box values] 1]}] \
        $direct_fingers $mirrored_fingers $finger_width $length]
    save tia_pair
    gds write tia_pair
    return [dict merge $array [dict create ring $ring]]
}

# the top cell sources this file to place the array
if {[info exists ::pair_library]} return

# magic returns 0 after a script error, so the exit code is set here
if {[catch build_pair message]} {
    puts stderr "tia_pair: $message"
    exit 1
}
quit -noprompt
