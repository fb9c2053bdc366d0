source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc build_pair {} {
    # provisional size of each half until the sizing tool writes it
    set size [dict create half_width 320 length 0.26 fingers 64]
    if {[info exists ::pair_size]} { set size [dict merge $size $::pair_size] }
    dict with size {}
    set rows 2

    set ring_diff_width 0.40
    set ring_metal_width 0.30
    set ring_clearance 0.80

    set units_per_half $rows
    if {$fingers % $units_per_half} { error "fingers ($fingers) must split evenly over $rows rows" }
    set unit_fingers [expr {$fingers / $units_per_half}]
    set finger_width [expr {double($half_width) / $fingers}]
    if {$finger_width < 1.0 || abs($finger_width * 100 - round($finger_width * 100)) > 1e-6} {
        error "finger width $finger_width um must be 1 um or more and a multiple of 10 nm"
    }

    drc off
    cellname create tia_pair
    load tia_pair
    snap internal

    set unit [list w $finger_width l $length nf $unit_fingers conn_gates 1 guard 0]
    set dummy [list w $finger_width l $length nf 2 conn_gates 1 guard 0]
    set nets [dict create \
        M1a {gate inp drain d1a} M1b {gate inp drain d1b} \
        M2a {gate inn drain d2a} M2b {gate inn drain d2b}]
    set pattern {
        {dummy M1a M1b M2a M2b dummy}
        {dummy M2b M2a M1b M1a dummy}
    }
    set options [dict create unit $unit dummy $dummy gap 0.6 row_gap 1.2 \
        track_width 0.5 track_space 0.3 column_width 0.5 column_space 0.4 \
        source tail source_width 1.0 gate_nets {inp inn}]
    set array [layout::common_centroid $pattern $nets $options]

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
    foreach net {inp inn tail d1a d1b d2a d2b} {
        layout::label_port $net metal4 {*}[lindex [dict get [dict get $array columns] $net] 0] $index
        incr index
    }
    lassign $ring rx1 ry1 rx2 ry2
    layout::label_port vss metal1 $rx1 $ry1 $rx2 [expr {$ry1 + $ring_metal_width}] $index

    select top cell
    puts [format "tia_pair: %.2f x %.2f um, %d fingers of %.2f um at L = %.2f um a half" \
        [expr {[lindex [box values] 2] - [lindex [box values] 0]}] \
        [expr {[lindex [box values] 3] - [lindex [box values] 1]}] \
        $fingers $finger_width $length]
    save tia_pair
    gds write tia_pair
}

# magic returns 0 after a script error, so the exit code is set here
if {[catch build_pair message]} {
    puts stderr "tia_pair: $message"
    exit 1
}
quit -noprompt
