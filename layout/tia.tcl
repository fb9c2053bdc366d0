set tia_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $tia_root layout lib.tcl]
source [file join $tia_root layout route.tcl]
if {![info exists ::tia_sizing]} { set ::tia_sizing [file join $tia_root design tia sizing.tcl] }
set ::pair_sizing $::tia_sizing
set ::pair_library 1
source [file join $tia_root layout tia_pair.tcl]

# matched groups
# name, device type, rows, unit fingers, devices with their nets, gate
# nets on the upper and lower straps, and the rail of the row's tap
set groups {
    {tail sg13_lv_nmos 2 6 {
        Mr {gate iref drain iref source vss}
        Mta {gate iref drain taila source vss}
        Mtb {gate iref drain tailb source vss}} {iref} {} vss}
    {bias_n sg13_lv_nmos 1 6 {
        Mct {gate iref drain ctail source vss}
        Mb1 {gate iref drain vbpc source vss}
        Mb2 {gate iref drain vbp source vss}} {iref} {} vss}
    {sink sg13_lv_nmos 1 10 {
        Mk1 {gate vcmfb drain y1 source vss}
        Mk2 {gate vcmfb drain y2 source vss}
        Md {gate vcmfb drain vcmfb source vss}} {vcmfb} {} vss}
    {cascode_n sg13_lv_nmos 1 5 {
        Mn1 {gate vbnc drain outn source y1}
        Mn2 {gate vbnc drain outp source y2}
        Mbn {gate vbnc drain vbnc source vr}} {vbnc} {} vss}
    {cmfb sg13_lv_nmos 1 8 {
        Ma {gate vsense drain cma source ctail}
        Mb {gate vcm drain cmb source ctail}
        Mv {gate vcm drain vcm source vr}} {vsense} {vcm} vss}
    {start sg13_lv_nmos 1 5 {
        Msd {gate vsense drain su source vss}
        Msu1 {gate su drain d1b source vss}
        Msu2 {gate su drain d2b source vss}} {vsense} {su} vss}
    {mirror sg13_lv_pmos 2 43 {
        M3a {gate d1b drain x2 source vdd}
        M3b {gate d1b drain p1 source vdd}
        M4a {gate d2b drain x1 source vdd}
        M4b {gate d2b drain p2 source vdd}} {d1b} {d2b} vdd}
    {cascode_diode sg13_lv_pmos 1 50 {
        Mcb1 {gate vbpc drain d1b source p1}
        Mcb2 {gate vbpc drain d2b source p2}} {vbpc} {} vdd}
    {cascode_p sg13_lv_pmos 1 50 {
        Mc1 {gate vbpc drain outn source x1}
        Mc2 {gate vbpc drain outp source x2}} {vbpc} {} vdd}
    {load sg13_lv_pmos 1 9 {
        Mla {gate cma drain cma source vdd}
        Mlb {gate cmb drain cmb source vdd}
        Mlm {gate cma drain vcmfb source vdd}} {cma} {cmb} vdd}
    {bias sg13_lv_pmos 1 10 {
        Mpd {gate vbp drain vbp source vdd}
        Mps {gate vbp drain vbnc source vdd}
        Mpv {gate vbp drain vcm source vdd}
        Mpu {gate vbp drain su source vdd}
        Mq1 {gate vbpc drain qm source vdd}
        Mq2 {gate vbpc drain vbpc source qm}} {vbp} {vbpc} vdd}
}

# resistors with the nets of their first and last ends, left to right;
# the first end is at the bottom
set resistors {
    RF1 {inp outn}
    RF2 {inn outp}
    Rs1 {vsense outn}
    Rs2 {vsense outp}
    Rv {vss vr}
}

# capacitors with their top and bottom plates, in two slabs
set cap_nets {
    C2 {outp outn} C3 {outp vss} C4 {outn vss} Cf1 {outn inp} Cf2 {outp inn}
    Cs1 {outp vsense} Cs2 {outn vsense} C1 {inp inn} Csu {su vss}
}
set slabs {{C2} {C3 C4 Cf1 Cf2 Cs1 Cs2 C1 Csu}}

# signal nets joined between the rows of each well over the rail grid
set ladders {
    vss {taila tailb y1 y2}
    vdd {x1 x2 p1 p2 d1b d2b}
}

# channel columns, widest first
set channel_nets {
    vss 10.0 vdd 10.0 outp 4.0 outn 4.0 inp 3.0 inn 3.0 taila 6.0 tailb 6.0
    x1 6.0 x2 6.0 d1b 2.5 d2b 2.5 p1 2.5 p2 2.5 y1 1.0 y2 1.0 iref 1.0
    vbpc 1.0 vbp 1.0 vbnc 1.0 vcm 1.0 vcmfb 1.0 vsense 1.0 cma 1.0 cmb 1.0
    ctail 1.0 vr 1.0 su 1.0 qm 1.0
}

# sizes

# A device of the group is split into units of about the group's unit
# fingers, as equal as the total allows, and the units are dealt over the
# rows so that every row holds its share.
proc device_units {sizes name unit} {
    set size [layout::mos_size $sizes $name $::tia_sizing]
    set total [expr {[dict get $size ng] * [dict get $size m]}]
    set count [expr {max(1, ($total + $unit / 2) / $unit)}]
    set parts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parts [expr {$total / $count + ($index < $total % $count ? 1 : 0)}]
    }
    return [dict create type [dict get $size type] finger [format %.2f [dict get $size finger]] \
        l [dict get $size l] parts $parts]
}

proc group_rows {sizes group} {
    lassign $group name type rows unit devices
    set per_row {}
    for {set row 0} {$row < $rows} {incr row} { lappend per_row {} }
    set offset 0
    dict for {device pins} $devices {
        set info [device_units $sizes $device $unit]
        if {[dict get $info type] ne $type} { error "$device is [dict get $info type], group $name draws $type" }
        set index 0
        foreach fingers [dict get $info parts] {
            set row [expr {($index + $offset) % $rows}]
            set entry [lindex $per_row $row]
            dict lappend entry $device [list w [dict get $info finger] l [dict get $info l] nf $fingers]
            lset per_row $row $entry
            incr index
        }
        incr offset
    }

    set result {}
    set row 0
    foreach entry $per_row {
        if {[dict size $entry] == 0} { error "group $name has an empty row" }
        set order [layout::interleave [dict map {device units} $entry { llength $units }]]
        if {$row % 2} { set order [lreverse $order] }
        set units {}
        foreach device $order {
            set list [dict get $entry $device]
            lappend units [list $device [lindex $list 0]]
            dict set entry $device [lrange $list 1 end]
        }
        set first [lindex $units 0 1]
        set last [lindex $units end 1]
        set units [concat [list [list dummy [dict merge $first {nf 2}]]] $units \
            [list [list dummy [dict merge $last {nf 2}]]]]
        lappend result $units
        incr row
    }
    return $result
}

# Rows of a group are centred on one another, so the width of each row is
# found first from the generator's cells, drawn once in a scratch cell.
proc row_width {type units gap} {
    global unit_widths
    set width 0.0
    foreach item $units {
        lassign $item role params
        set key [list $type $params]
        if {![info exists unit_widths($key)]} {
            set top [cellname list self]
            cellname create width_probe
            load width_probe
            box values 0 0 0 0
            magic::gencell sg13g2::$type probe {*}$params conn_gates 1 guard 0 viasrc 90 viadrn 90 doports 0
            select cell probe
            lassign [box values] x1 y1 x2 y2
            set unit_widths($key) [expr {$x2 - $x1}]
            load $top
            cellname delete width_probe
        }
        set width [expr {$width + $unit_widths($key) + $gap}]
    }
    return [expr {$width - $gap}]
}

# channel

proc channel {nets x} {
    set space 0.6
    set columns [dict create]
    set x [expr {$x + $space}]
    foreach {net width} $nets {
        dict set columns $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $space}]
    }
    dict set columns d1a [dict get $columns x1]
    dict set columns d2a [dict get $columns x2]
    return [list $columns $x]
}

proc column_middle {columns net} {
    lassign [dict get $columns $net] x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# resistors

# the input and output tracks are wide, because the route from an input pin
# to the gates adds its thermal noise to the input
proc track_width {net} {
    expr {$net in {inp inn outp outn} ? 2.0 : 1.0}
}

proc resistor_row {sizes resistors columns x y} {
    set gap 3.0
    set space 0.6

    # segments of each resistor
    set plan {}
    foreach {name nets} $resistors {
        if {![dict exists $sizes $name]} { error "sizing file has no size for $name" }
        set entry [dict get $sizes $name]
        foreach key {type w l b m} {
            if {![dict exists $entry $key]} { error "size of $name has no $key" }
        }
        dict with entry {}
        if {$type ne "rppd" || $m != 1} { error "$name must be one rppd, the sizing gives $type m $m" }
        # A bent resistor is drawn as b + 1 straight pieces in series, each a
        # share of the model's effective length (its bends count 2 w / kappa
        # + ps each), so the extracted sum simulates as the schematic's.
        set pieces [expr {$b + 1}]
        set length [expr {($pieces * $l + (2.0 / 1.85 * ($w + 0.006) + 0.18) * $b) / $pieces}]
        set length [expr {round($length / 0.01) * 0.01}]
        lappend plan $name $w $length $pieces $nets
    }

    # lower tracks first, so the bodies know where to start
    set sides [dict create top {} bottom {}]
    foreach {name w length pieces nets} $plan {
        lassign $nets first second
        dict lappend sides bottom $first
        dict lappend sides [expr {$pieces % 2 ? "top" : "bottom"}] $second
    }
    set track_of [dict create]
    set track_y $y
    foreach net [lsort -unique [dict get $sides bottom]] {
        set width [track_width $net]
        dict set track_of bottom $net [expr {$track_y + $width / 2.0}]
        set track_y [expr {$track_y + $width + $space}]
    }
    set body_y [expr {$track_y + 1.5}]

    set placed {}
    set cursor $x
    set tallest 0.0
    foreach {name w length pieces nets} $plan {
        set bodies {}
        for {set piece 0} {$piece < $pieces} {incr piece} {
            set cell ${name}_$piece
            box values [layout::snap $cursor]um [layout::snap $body_y]um [layout::snap $cursor]um [layout::snap $body_y]um
            magic::gencell sg13g2::rppd $cell w $w l $length bar 0 guard 0 vias 0 doports 0
            select cell $cell
            move to [layout::snap $cursor]um [layout::snap $body_y]um
            lappend bodies [box values]
            select clear
            set cursor [expr {[lindex $bodies end 2] + $gap}]
            set tallest [expr {max($tallest, [lindex $bodies end 3])}]
        }
        lappend placed $name $bodies $nets
    }
    set end [expr {$cursor - $gap}]

    set track_y [expr {$tallest + 1.5}]
    foreach net [lsort -unique [dict get $sides top]] {
        set width [track_width $net]
        dict set track_of top $net [expr {$track_y + $width / 2.0}]
        set track_y [expr {$track_y + $width + $space}]
    }

    # tracks
    dict for {side tracks} $track_of {
        dict for {net middle} $tracks {
            set width [track_width $net]
            lassign [dict get $columns $net] cx1 cx2
            layout::rect metal3 $cx1 [expr {$middle - $width / 2.0}] $end [expr {$middle + $width / 2.0}]
            layout::via_area via3 $cx1 [expr {$middle - $width / 2.0}] $cx2 [expr {$middle + $width / 2.0}]
        }
    }

    # pieces joined by Metal1 at alternate ends; the two ends get a Metal1
    # pad, via1 and a Metal2 riser to their track
    set terminals [dict create]
    foreach {name bodies nets} $placed {
        set ends {}
        foreach body $bodies {
            lassign $body bx1 by1 bx2 by2
            set half [expr {max(0.25, ($bx2 - $bx1) / 2.0 - 0.3)}]
            set middle [expr {($bx1 + $bx2) / 2.0}]
            lappend ends [list $middle [expr {$by1 + 0.19}] $half bottom] [list $middle [expr {$by2 - 0.19}] $half top]
        }
        for {set piece 0} {$piece < [llength $bodies] - 1} {incr piece} {
            set side [expr {$piece % 2 ? "bottom" : "top"}]
            set index [expr {$side eq "top" ? 1 : 0}]
            lassign [lindex $ends [expr {2 * $piece + $index}]] ax ay half
            lassign [lindex $ends [expr {2 * $piece + 2 + $index}]] bx
            layout::rect metal1 [expr {$ax - $half}] [expr {$ay - 0.2}] [expr {$bx + $half}] [expr {$ay + 0.2}]
        }
        set last [expr {[llength $bodies] % 2 ? 1 : 0}]
        foreach terminal [list [lindex $ends 0] [lindex $ends end-[expr {1 - $last}]]] net $nets {
            lassign $terminal middle terminal_y half side
            set track [dict get $track_of $side $net]
            set width [track_width $net]
            set riser [expr {$side eq "top" ? $terminal_y + 0.9 : $terminal_y - 0.9}]
            layout::rect metal1 [expr {$middle - $half}] [expr {min($terminal_y, $riser) - 0.45}] \
                [expr {$middle + $half}] [expr {max($terminal_y, $riser) + 0.45}]
            layout::via_area via1 [expr {$middle - $half}] [expr {$riser - 0.35}] \
                [expr {$middle + $half}] [expr {$riser + 0.35}]
            layout::rect metal2 [expr {$middle - $half}] [expr {min($riser, $track) - $width / 2.0}] \
                [expr {$middle + $half}] [expr {max($riser, $track) + $width / 2.0}]
            layout::via_area via2 [expr {$middle - $half}] [expr {$track - $width / 2.0}] \
                [expr {$middle + $half}] [expr {$track + $width / 2.0}]
            dict set terminals $name $net [list $middle $terminal_y $half $riser]
        }
    }
    return [dict create top $track_y end $end terminals $terminals]
}

# capacitors

# One device is a Metal5 plate under its units and a TopMetal1 plate over
# them. Each plate has a tab into the gap below the slab, and each tab
# meets its own Metal5 strip to the channel. Strips are stacked so that
# the leftmost tab has the highest one, so no tab crosses another strip.
proc capacitor_slab {sizes slab columns x y} {
    set enclosure 0.6
    set space 1.2
    set tab 2.5
    set strip 2.0
    set strip_space 1.0
    set tab_space 2.0

    set devices {}
    foreach name $slab {
        if {![dict exists $sizes $name]} { error "sizing file has no size for $name" }
        set entry [dict get $sizes $name]
        foreach key {type w l m} {
            if {![dict exists $entry $key]} { error "size of $name has no $key" }
        }
        if {[dict get $entry type] ne "cap_cmim"} { error "$name is [dict get $entry type], not cap_cmim" }
        set w [dict get $entry w]
        set l [dict get $entry l]
        if {$w > 75.0 || $l > 75.0} { error "$name unit $w x $l um is over 75 um" }
        set m [dict get $entry m]
        set rows [expr {$m > 4 ? 2 : 1}]
        set across [expr {($m + $rows - 1) / $rows}]
        set width [expr {2 * $enclosure + $across * $w + ($across - 1) * $space}]
        set width [expr {max($width, 2 * $tab + $tab_space + 2 * $enclosure)}]
        lappend devices [list $name $w $l $m $rows $across $width]
    }

    set tabs {}
    set cursor $x
    set plates_y 0.0
    foreach device $devices {
        lassign $device name w l m rows across width
        lappend tabs [list $cursor $name bottom] [list [expr {$cursor + $tab + $tab_space}] $name top]
        set cursor [expr {$cursor + $width + $space + $enclosure}]
    }
    set gap [expr {[llength $tabs] * ($strip + $strip_space) + 1.0}]
    set plates_y [expr {$y + $gap}]

    # plates and units
    set cursor $x
    set top 0.0
    set units 0
    foreach device $devices {
        lassign $device name w l m rows across width
        set height [expr {2 * $enclosure + $rows * $l + ($rows - 1) * $space}]
        layout::rect metal5 $cursor $plates_y [expr {$cursor + $width}] [expr {$plates_y + $height}]
        set placed 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $across && $placed < $m} {incr column} {
                set ux [expr {$cursor + $enclosure + $column * ($w + $space)}]
                set uy [expr {$plates_y + $enclosure + $row * ($l + $space)}]
                layout::rect mimcap $ux $uy [expr {$ux + $w}] [expr {$uy + $l}]
                layout::rect mimcc [expr {$ux + 0.2}] [expr {$uy + 0.2}] [expr {$ux + $w - 0.2}] [expr {$uy + $l - 0.2}]
                incr placed
                incr units
            }
        }
        layout::rect metal6 [expr {$cursor + $enclosure + 0.2}] [expr {$plates_y + $enclosure + 0.2}] \
            [expr {$cursor + $width - $enclosure - 0.2}] [expr {$plates_y + $height - $enclosure - 0.2}]
        dict set plate $name [list $cursor $width [expr {$plates_y + $enclosure + 0.2}]]
        set cursor [expr {$cursor + $width + $space + $enclosure}]
        set top [expr {max($top, $plates_y + $height)}]
    }

    # tabs and strips
    set index 0
    foreach item $tabs {
        lassign $item tab_x name side
        lassign [dict get $plate $name] px pw inner
        set net [lindex [dict get $::cap_nets $name] [expr {$side eq "top" ? 0 : 1}]]
        set strip_top [expr {$plates_y - 1.0 - $index * ($strip + $strip_space)}]
        set strip_bottom [expr {$strip_top - $strip}]
        lassign [dict get $columns $net] cx1 cx2
        layout::rect metal5 $cx1 $strip_bottom [expr {$tab_x + $tab}] $strip_top
        layout::rect via4 [expr {$cx1 + 0.2}] [expr {$strip_bottom + 0.4}] [expr {$cx2 - 0.2}] [expr {$strip_top - 0.4}]
        if {$side eq "bottom"} {
            layout::rect metal5 $tab_x $strip_bottom [expr {$tab_x + $tab}] $plates_y
        } else {
            layout::rect metal6 $tab_x $strip_bottom [expr {$tab_x + $tab}] $inner
            layout::rect via5 [expr {$tab_x + 0.5}] [expr {$strip_bottom + 0.4}] \
                [expr {$tab_x + $tab - 0.5}] [expr {$strip_top - 0.4}]
        }
        incr index
    }
    return [dict create top $top units $units end [expr {$cursor - $space - $enclosure}] bottom $y plates $plates_y]
}

# rail grid and ladders

# Over the rows of one well, Metal4 straps run across the rows and meet
# each row's rail track through via3, and Metal5 straps along the rows join
# them to the rail's channel column and far column, so no row end sits tens
# of millivolts off the rail. Narrower Metal4 ladders join the tracks of a
# signal net in different rows next to the devices instead of through the
# channel.
proc rail_grid {rail rows columns far ladders} {
    set pitch 30.0
    set rail_width 3.0
    set ladder_width 1.2
    set ladder_space 1.0
    set m5_width 10.0
    set m5_space 4.0

    set start 1e9
    set finish -1e9
    set bottom 1e9
    set top -1e9
    foreach row $rows {
        lassign [dict get $row bbox] x1 y1 x2 y2
        set start [expr {min($start, $x1)}]
        set finish [expr {max($finish, $x2)}]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
    }
    set slot [expr {$rail_width + [llength $ladders] * ($ladder_space + $ladder_width) + $ladder_space}]
    if {$slot > $pitch} { error "grid of $rail: [llength $ladders] ladders do not fit a pitch of $pitch um" }

    # straps and their vias where a row has the strap's net under it
    set straps {}
    for {set x [expr {$start + 8.0}]} {$x + $slot < $finish - 2.0} {set x [expr {$x + $pitch}]} {
        set offset 0.0
        foreach net [concat [list $rail] $ladders] {
            set width [expr {$net eq $rail ? $rail_width : $ladder_width}]
            set x1 [layout::snap [expr {$x + $offset}]]
            set x2 [layout::snap [expr {$x1 + $width}]]
            set offset [expr {$offset + $width + $ladder_space}]
            set low 1e9
            set high -1e9
            set hits {}
            foreach row $rows {
                lassign [dict get $row bbox] rx1 ry1 rx2 ry2
                if {$x2 > $rx2 - 1.0} continue
                foreach line [dict get $row lines] {
                    lassign $line name middle line_width
                    if {$name ne $net} continue
                    lappend hits [list [expr {$middle - $line_width / 2.0}] [expr {$middle + $line_width / 2.0}]]
                    set low [expr {min($low, $middle - $line_width / 2.0)}]
                    set high [expr {max($high, $middle + $line_width / 2.0)}]
                }
            }
            if {$net eq $rail} {
                set low $bottom
                set high $top
            } elseif {[llength $hits] < 2} {
                continue
            }
            layout::rect metal4 $x1 $low $x2 $high
            foreach hit $hits {
                lassign $hit y1 y2
                layout::via_area via3 $x1 $y1 $x2 $y2
            }
            if {$net eq $rail} { lappend straps [list $x1 $x2] }
        }
    }

    # Metal5 along the rows, onto the channel column, the straps and the far column
    lassign [dict get $columns $rail] cx1 cx2
    lassign $far fx1 fx2 fy1 fy2
    set count [expr {max(1, int(($top - $bottom + $m5_space) / ($m5_width + $m5_space)))}]
    set width [expr {min($m5_width, ($top - $bottom - ($count - 1) * $m5_space) / $count)}]
    set bands {}
    for {set index 0} {$index < $count} {incr index} {
        set y1 [layout::snap [expr {$bottom + $index * ($width + $m5_space)}]]
        set y2 [layout::snap [expr {$y1 + $width}]]
        lappend bands [list $y1 $y2]
        layout::rect metal5 $cx1 $y1 $fx2 $y2
        layout::via_area via4 $cx1 $y1 $cx2 $y2
        foreach strap $straps {
            lassign $strap x1 x2
            layout::via_area via4 $x1 $y1 $x2 $y2
        }
        set low [expr {max($y1, $fy1)}]
        set high [expr {min($y2, $fy2)}]
        if {$high - $low > 0.5} { layout::via_area via4 $fx1 $low $fx2 $high }
    }
    return [dict create straps [llength $straps] bands $bands]
}

# top cell

proc build_tia {} {
    global groups resistors slabs channel_nets
    set sizes [layout::read_sizes $::tia_sizing]
    set row_space 1.2
    set region_space 4.0
    set ring_clearance 1.2

    set pair [build_pair]
    select top cell
    set local [box values]

    drc off
    cellname create tia
    load tia
    snap internal
    lassign [channel $channel_nets 0.0] columns channel_end
    set rows_x [expr {$channel_end + 4.0}]

    # input array
    lassign [dict get $pair ring] rx1 ry1 rx2 ry2
    box values 0 0 0 0
    getcell tia_pair
    identify xpair
    move to [layout::snap [expr {$rows_x + 1.0}]]um [layout::snap 4.0]um
    set placed [box values]
    select clear
    set dx [expr {[lindex $placed 0] - [lindex $local 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $local 1]}]
    set bottom 0.0
    set drawn {}
    foreach line [dict get $pair lines] {
        lassign $line net middle width
        if {$net in $drawn} continue
        lappend drawn $net
        set middle [expr {$middle + $dy}]
        lassign [dict get $columns $net] cx1 cx2
        layout::rect metal3 $cx1 [expr {$middle - $width / 2.0}] [expr {$dx + 0.6}] [expr {$middle + $width / 2.0}]
        layout::via_area via3 $cx1 [expr {$middle - $width / 2.0}] $cx2 [expr {$middle + $width / 2.0}]
    }

    # The gates are reached over Metal5 straps across the array, which land
    # on its Metal4 columns at both ends, because the pin-to-gate resistance
    # adds its thermal noise to the input.
    set strap_y [expr {$ry1 + $dy + 0.6}]
    set strap_height [expr {($ry2 - $ry1 - 1.2 - 1.0) / 2.0}]
    foreach net {inp inn} {
        lassign [dict get $columns $net] cx1 cx2
        set y1 $strap_y
        set y2 [expr {$strap_y + $strap_height}]
        set far_end [expr {$rx2 + $dx}]
        layout::rect metal5 $cx1 $y1 $far_end $y2
        layout::via_area via4 $cx1 $y1 $cx2 $y2
        foreach column [dict get $pair columns $net] {
            lassign $column px1 py1 px2 py2
            layout::via_area via4 [expr {$px1 + $dx}] $y1 [expr {$px2 + $dx}] $y2
        }
        set strap_y [expr {$y2 + 1.0}]
    }
    set ring_bottom [expr {$ry1 + $dy + 0.15}]
    layout::rect metal1 [lindex [dict get $columns vss] 0] [expr {$ring_bottom - 0.15}] \
        [expr {$rx1 + $dx + 0.3}] [expr {$ring_bottom + 0.15}]
    layout::stack_to_metal4 [dict get $columns vss] $ring_bottom
    set y [expr {$ry2 + $dy + 1.0}]

    # The tracks of the array also reach the channel from its right-hand
    # columns, over TopMetal1 lines above the ring, so the drains and tails
    # are fed from both ends of the array. Each end lands on a Metal5 pad.
    set line_height 2.4
    foreach net {taila tailb d1a d2a d1b d2b} {
        lassign [lindex [dict get $pair columns $net] end] px1 py1 px2 py2
        set px1 [expr {$px1 + $dx}]
        set px2 [expr {$px2 + $dx}]
        set top [expr {$py2 + $dy}]
        set y2 [expr {$y + $line_height}]
        lassign [dict get $columns $net] cx1 cx2
        set pad_end [expr {$px1 + 3.0}]
        layout::rect metal4 $px1 $top $px2 $y2
        layout::rect metal5 $px1 $y $pad_end $y2
        layout::via_area via4 $px1 $y $px2 $y2
        layout::rect metal5 $cx1 $y $cx2 $y2
        layout::via_area via4 $cx1 $y $cx2 $y2
        layout::rect metal6 $cx1 $y $pad_end $y2
        foreach {x1 x2} [list $cx1 $cx2 $px1 $pad_end] {
            layout::rect via5 [expr {$x1 + 0.5}] [expr {$y + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
        }
        set y [expr {$y2 + 1.8}]
    }
    set y [expr {$y + $region_space}]
    set right [expr {$rx2 + $dx}]

    # resistors next to the array, so that the input pins lie near the gates
    set resistor [resistor_row $sizes $::resistors $columns $rows_x $y]
    set y [expr {[dict get $resistor top] + $region_space}]

    # rows
    set options [dict create gap 0.6 track_width 0.5 track_space 0.3 source_width 1.0 \
        columns $columns x $rows_x]
    set rails {}
    set region_rows [dict create]
    set well_bottom ""
    set count 0
    foreach group $groups {
        lassign $group name type rows unit devices top_gates bottom_gates rail
        if {$type eq "sg13_lv_pmos" && $well_bottom eq ""} {
            set well_bottom [expr {$y + $region_space}]
            set y [expr {$well_bottom + 0.6 + 0.5 + $ring_clearance}]
        }
        set index 0
        set placed {}
        set group_rows [group_rows $sizes $group]
        set widths [lmap units $group_rows { row_width $type $units [dict get $options gap] }]
        set widest [tcl::mathfunc::max {*}$widths]
        foreach units $group_rows width $widths {
            set start [expr {$type eq "sg13_lv_pmos" ? $rows_x + 1.5 : $rows_x}]
            set start [expr {$start + round(($widest - $width) / 2.0 / 0.01) * 0.01}]
            set row [layout::device_row $type $units $devices [dict merge $options [dict create \
                name $name$index y $y top_gates $top_gates bottom_gates $bottom_gates rail $rail x $start]]]
            lappend rails $rail [dict get $row lines] [lindex [dict get $row bbox] 2]
            dict lappend region_rows $rail [dict create lines [dict get $row lines] bbox [dict get $row bbox]]
            lappend placed {*}[dict get $row units]
            set right [expr {max($right, [lindex [dict get $row bbox] 2])}]
            set y [expr {[dict get $row top] + $row_space}]
            incr index
        }
        lassign [layout::worst_centroid $placed] worst distance
        puts [format "tia: %s, %d rows, worst centroid %s at %.2f um from the centre" $name $index $worst $distance]
    }

    # n-well and its n-tap ring
    set ring_inner [list [expr {$rows_x + 1.5 - $ring_clearance}] [expr {$well_bottom + 0.6 + 0.5}] \
        [expr {$right + $ring_clearance}] [expr {$y - $row_space + $ring_clearance}]]
    set nring [layout::guard_ring {*}$ring_inner 0.5 0.4 0.16 ntap]
    lassign $nring nx1 ny1 nx2 ny2
    layout::rect nwell [expr {$nx1 - 0.6}] [expr {$ny1 - 0.6}] [expr {$nx2 + 0.6}] [expr {$ny2 + 0.6}]
    layout::rect metal1 [lindex [dict get $columns vdd] 0] [expr {$ny1}] $nx1 [expr {$ny1 + 0.4}]
    layout::stack_to_metal4 [dict get $columns vdd] [expr {$ny1 + 0.2}]
    set y [expr {$ny2 + 0.6 + $region_space}]

    # far rails
    set far_x [expr {max($right, $nx2 + 0.6) + 3.0}]
    set far_columns [dict create]
    foreach rail {vss vdd} {
        set low 1e9
        set high -1e9
        foreach {row_rail lines end} $rails {
            if {$row_rail ne $rail} continue
            foreach line $lines {
                lassign $line net middle width
                if {$net ne $rail} continue
                layout::rect metal3 $end [expr {$middle - $width / 2.0}] [expr {$far_x + 3.0}] [expr {$middle + $width / 2.0}]
                foreach offset [expr {$width >= 0.66 ? {-0.22 0.22} : {0.0}}] {
                    layout::via via3 [expr {$far_x + 1.5}] [expr {$middle + $offset}]
                }
                set low [expr {min($low, $middle - 1.0)}]
                set high [expr {max($high, $middle + 1.0)}]
            }
        }
        if {$low >= $high} { error "no row on $rail for its far column" }
        layout::rect metal4 $far_x $low [expr {$far_x + 3.0}] $high
        dict set far_columns $rail [list $far_x [expr {$far_x + 3.0}] $low $high]
        set far_x [expr {$far_x + 4.0}]
    }

    set grid_bands [dict create]
    foreach {rail ladders} $::ladders {
        set grid [rail_grid $rail [dict get $region_rows $rail] $columns [dict get $far_columns $rail] $ladders]
        dict set grid_bands $rail [dict get $grid bands]
        puts "tia: $rail grid of [dict get $grid straps] straps, ladders on [join $ladders {, }]"
    }

    # passives
    set units 0
    set vdd_pads {}
    foreach slab $slabs {
        set placed [capacitor_slab $sizes $slab $columns $rows_x $y]
        lappend vdd_pads [list [expr {[dict get $placed plates] + 1.0}] [expr {[dict get $placed top] - 1.0}]]
        incr units [dict get $placed units]
        set y [expr {[dict get $placed top] + $region_space}]
        set right [expr {max($right, [dict get $placed end])}]
    }

    # channel columns; no other net has Metal5 over the leftmost column, so
    # vss gets a second layer along its whole length
    dict for {net column} $columns {
        if {$net in {d1a d2a}} continue
        lassign $column x1 x2
        layout::rect metal4 $x1 $bottom $x2 $y
    }
    if {[lindex $channel_nets 0] ne "vss"} { error "vss must be the leftmost channel column" }
    lassign [dict get $columns vss] x1 x2
    layout::rect metal5 $x1 $bottom $x2 $y
    layout::via_area via4 $x1 $bottom $x2 $y

    # TopMetal1 over the vss and vdd columns from the pins down to the rows.
    # The vdd column meets it through Metal5 pads where no vss strip crosses
    # it: in the PMOS rows' grid, beside each capacitor slab and at the pin.
    lassign [dict get $columns vss] x1 x2
    layout::rect metal6 [expr {$x1 + 1.0}] $bottom [expr {$x2 - 1.0}] $y
    layout::rect via5 [expr {$x1 + 1.5}] [expr {$bottom + 0.5}] [expr {$x2 - 1.5}] [expr {$y - 0.5}]
    lassign [dict get $columns vdd] x1 x2
    layout::rect metal6 [expr {$x1 + 1.0}] $well_bottom [expr {$x2 - 1.0}] $y
    lappend vdd_pads [list [expr {$y - 2.0}] $y]
    foreach pad [concat [dict get $grid_bands vdd] $vdd_pads] {
        lassign $pad y1 y2
        if {$y2 - $y1 < 2.0} continue
        layout::rect metal5 $x1 $y1 $x2 $y2
        layout::via_area via4 $x1 $y1 $x2 $y2
        layout::rect via5 [expr {$x1 + 1.5}] [expr {$y1 + 0.5}] [expr {$x2 - 1.5}] [expr {$y2 - 0.5}]
    }

    # net names on the columns, ports on their own pins
    dict for {net column} $columns {
        if {$net in {d1a d2a outp outn vdd vss iref inp inn}} continue
        lassign $column x1 x2
        box values [layout::snap $x1]um [layout::snap [expr {$y - 2.0}]]um [layout::snap $x2]um [layout::snap $y]um
        label $net c metal4
    }
    set index 1
    foreach net {outp outn vdd vss iref} {
        lassign [dict get $columns $net] x1 x2
        layout::label_port $net metal4 $x1 [expr {$y - 2.0}] $x2 $y [expr {$index + 2}]
        incr index
    }
    # The input pins lie on the Metal1 pad at RF's end, where the via1 to
    # the rest of the input net lands, so the port current reaches RF
    # through 0.9 um of that pad and no via.
    set terminals [dict get $resistor terminals]
    set index 1
    foreach net {inp inn} name {RF1 RF2} {
        lassign [dict get $terminals $name $net] middle terminal half riser
        layout::label_port $net metal1 [expr {$middle - $half}] [expr {$riser - 0.15}] \
            [expr {$middle + $half}] [expr {$riser + 0.15}] $index
        set route [list [list metal1 length [format %.3f [expr {abs($terminal - $riser)}]] \
            width [format %.3f [expr {2.0 * $half}]]]]
        puts "tia: [layout::route_report $net $route 125 1.0]"
        incr index
    }

    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts [format "tia: %.1f x %.1f um, area %.0f um2, %d capacitor units" \
        [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] [expr {($bx2 - $bx1) * ($by2 - $by1)}] $units]
    save tia
    gds write tia
}

# magic returns 0 after a script error, so the exit code is set here
if {[catch build_tia message]} {
    puts stderr "tia: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
