namespace eval ::layout {
    variable grid 0.005
    variable devices {}
    variable scratch [file normalize scratch]
}

proc ::layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc ::layout::rect {type x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $type
}

proc ::layout::erase_rect {type x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    erase $type
}

# square cut centred on a point; magic grows the metals of a contact type itself
proc ::layout::via {type x y {size 0.2}} {
    # a centre off the grid would round the two edges apart and leave a cut too small for CIF
    set x [snap $x]
    set y [snap $y]
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contact over the overlap of two wires, cut into an array by Magic; an
# overlap too small for that gets one cut in its middle
proc ::layout::via_area {type x1 y1 x2 y2} {
    set inset 0.1
    if {$x2 - $x1 >= 0.2 + 2 * $inset && $y2 - $y1 >= 0.2 + 2 * $inset} {
        rect $type [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    } else {
        via $type [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }
}

proc ::layout::label_port {name type x1 y1 x2 y2 index} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $type
    select area label
    port make $index
    port $name class inout
    select clear
}

# sizing file

# The sizing tool writes Tcl, so the file is evaluated in a safe interpreter
# with a command limit. A file that reaches for the disk or never ends stops
# with an error instead of running in the layout tool.
proc ::layout::read_sizes {path {limit 100000}} {
    if {![file isfile $path]} { error "sizing file $path does not exist" }
    set fid [open $path]
    set text [read $fid]
    close $fid

    set child [interp create -safe]
    interp limit $child command -value [expr {[$child eval {info cmdcount}] + $limit}]
    set status [catch {
        $child eval $text
        if {![$child eval {info exists sizes}]} { error "no variable sizes" }
        $child eval {set sizes}
    } result]
    interp delete $child
    if {$status} { error "sizing file $path: $result" }
    if {[catch {dict size $result}]} { error "sizing file $path: sizes is not a dict of instance names" }
    return $result
}

# w and l in um, ng and m as counts, and the finger width w/ng
proc ::layout::mos_size {sizes name path} {
    if {![dict exists $sizes $name]} { error "sizing file $path has no size for $name" }
    set entry [dict get $sizes $name]
    if {[catch {dict size $entry}]} { error "size of $name in $path is not a dict: $entry" }
    set size [dict create]
    foreach key {cell type w l ng m} {
        if {![dict exists $entry $key]} { error "size of $name in $path has no $key" }
        dict set size $key [dict get $entry $key]
    }
    foreach key {w l} {
        set value [dict get $size $key]
        if {![string is double -strict $value] || !($value > 0.0) || $value > 1e6} {
            error "size of $name in $path: $key '$value' is not a positive number of um"
        }
    }
    foreach key {ng m} {
        set value [dict get $size $key]
        if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
            error "size of $name in $path: $key '$value' is not a count of 1 or more"
        }
        dict set size $key [scan $value %d]
    }
    dict set size finger [expr {double([dict get $size w]) / [dict get $size ng]}]
    return $size
}

# device geometry

# The generator's drawing depends on w, l and nf, so the positions of the
# source and drain strips and the gate straps are read back from the cell it
# wrote instead of being recomputed from its internal rules.
proc ::layout::read_geometry {def} {
    variable scratch
    file mkdir $scratch
    set here [pwd]
    set path [file join $scratch $def.mag]
    pushbox
    load $def
    select top cell
    set bbox [box values]
    cd $scratch
    save $def
    cd $here
    popbox

    set fid [open $path]
    set text [read $fid]
    close $fid
    set type ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> type]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $type [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    set diffusion [expr {[dict exists $shapes pdiff] ? "pdiff" : "ndiff"}]
    if {![dict exists $shapes $diffusion] || ![dict exists $shapes metal2]} {
        error "device cell $def has no diffusion or metal2 shapes"
    }

    set diff_bottom 1e9
    set diff_top -1e9
    foreach shape [dict get $shapes $diffusion] {
        lassign $shape x1 y1 x2 y2
        set diff_bottom [expr {min($diff_bottom, $y1)}]
        set diff_top [expr {max($diff_top, $y2)}]
    }

    # vertical strips over the diffusion, straps above and below it
    set columns {}
    set top_strap {}
    set bottom_strap {}
    set pieces [dict get $shapes metal2]
    if {[dict exists $shapes via1]} { lappend pieces {*}[dict get $shapes via1] }
    foreach shape $pieces {
        lassign $shape x1 y1 x2 y2
        set middle [expr {($y1 + $y2) / 2.0}]
        if {$middle > $diff_top} {
            set top_strap [merge_box $top_strap $shape]
        } elseif {$middle < $diff_bottom} {
            set bottom_strap [merge_box $bottom_strap $shape]
        } else {
            lappend columns $shape
        }
    }
    set strips {}
    foreach shape [lsort -real -index 0 $columns] {
        lassign $shape x1 y1 x2 y2
        if {[llength $strips] > 0} {
            lassign [lindex $strips end] sx1 sy1 sx2 sy2
            if {$x1 <= $sx2} {
                lset strips end [merge_box [lindex $strips end] $shape]
                continue
            }
        }
        lappend strips $shape
    }
    return [dict create bbox $bbox strips $strips top_strap $top_strap \
        bottom_strap $bottom_strap diff [list $diff_bottom $diff_top]]
}

proc ::layout::merge_box {box shape} {
    if {$box eq ""} { return $shape }
    lassign $box a1 b1 a2 b2
    lassign $shape x1 y1 x2 y2
    return [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
        [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
}

proc ::layout::shift_box {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# places one kit device with its lower left corner at x y and returns its
# strips and straps in the coordinates of the edit cell
proc ::layout::place_device {name type params x y} {
    variable geometry
    set top [cellname list self]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$params
    set def [instance list celldef $name]
    if {![info exists geometry($def)]} {
        set geometry($def) [read_geometry $def]
        load $top
    }
    select cell $name
    move to [snap $x]um [snap $y]um
    set placed [box values]
    select clear
    set local $geometry($def)
    lassign [dict get $local bbox] lx ly
    set dx [expr {[lindex $placed 0] - $lx}]
    set dy [expr {[lindex $placed 1] - $ly}]
    set result [dict create name $name def $def bbox $placed]
    set strips {}
    foreach strip [dict get $local strips] { lappend strips [shift_box $strip $dx $dy] }
    dict set result strips $strips
    dict set result top_strap [shift_box [dict get $local top_strap] $dx $dy]
    dict set result bottom_strap [shift_box [dict get $local bottom_strap] $dx $dy]
    lassign [dict get $local diff] d1 d2
    dict set result diff [list [expr {$d1 + $dy}] [expr {$d2 + $dy}]]
    return $result
}

# guard ring

# p+ tap ring with a contact strip down the middle of each side and a
# Metal1 ring over it; the box given is the ring's inner edge
proc ::layout::guard_ring {x1 y1 x2 y2 diff_width metal_width {contact 0.16} {kind ptap}} {
    set diffusion [expr {$kind eq "ntap" ? "nsubdiff" : "psubdiff"}]
    set cut [expr {$kind eq "ntap" ? "nsubdiffcont" : "psubdiffcont"}]
    set outer_x1 [expr {$x1 - $diff_width}]
    set outer_y1 [expr {$y1 - $diff_width}]
    set outer_x2 [expr {$x2 + $diff_width}]
    set outer_y2 [expr {$y2 + $diff_width}]
    rect $diffusion $outer_x1 $outer_y1 $outer_x2 $y1
    rect $diffusion $outer_x1 $y2 $outer_x2 $outer_y2
    rect $diffusion $outer_x1 $y1 $x1 $y2
    rect $diffusion $x2 $y1 $outer_x2 $y2

    set middle [expr {$diff_width / 2.0}]
    set half_contact [expr {$contact / 2.0}]
    set half_metal [expr {$metal_width / 2.0}]
    set left [expr {$x1 - $middle}]
    set right [expr {$x2 + $middle}]
    set bottom [expr {$y1 - $middle}]
    set top [expr {$y2 + $middle}]

    # contacts stop short of the corners to keep Cnt.b between the sides
    set inset 0.25
    rect $cut [expr {$left + $inset}] [expr {$bottom - $half_contact}] \
        [expr {$right - $inset}] [expr {$bottom + $half_contact}]
    rect $cut [expr {$left + $inset}] [expr {$top - $half_contact}] \
        [expr {$right - $inset}] [expr {$top + $half_contact}]
    rect $cut [expr {$left - $half_contact}] [expr {$bottom + $inset}] \
        [expr {$left + $half_contact}] [expr {$top - $inset}]
    rect $cut [expr {$right - $half_contact}] [expr {$bottom + $inset}] \
        [expr {$right + $half_contact}] [expr {$top - $inset}]

    rect metal1 [expr {$left - $half_metal}] [expr {$bottom - $half_metal}] \
        [expr {$right + $half_metal}] [expr {$bottom + $half_metal}]
    rect metal1 [expr {$left - $half_metal}] [expr {$top - $half_metal}] \
        [expr {$right + $half_metal}] [expr {$top + $half_metal}]
    rect metal1 [expr {$left - $half_metal}] [expr {$bottom - $half_metal}] \
        [expr {$left + $half_metal}] [expr {$top + $half_metal}]
    rect metal1 [expr {$right - $half_metal}] [expr {$bottom - $half_metal}] \
        [expr {$right + $half_metal}] [expr {$top + $half_metal}]
    return [list [expr {$left - $half_metal}] [expr {$bottom - $half_metal}] \
        [expr {$right + $half_metal}] [expr {$top + $half_metal}]]
}

# the first unit of a row that is no dummy, or "" for none; straight tracks
# and buses need every unit at the height of the first
proc ::layout::first_unit {placed} {
    set unit ""
    foreach info $placed {
        if {[dict get $info role] eq "dummy"} continue
        if {$unit eq ""} { set unit $info; continue }
        set first [dict get $unit diff]
        set other [dict get $info diff]
        foreach key {top_strap bottom_strap} {
            lappend first {*}[lmap index {1 3} {lindex [dict get $unit $key] $index}]
            lappend other {*}[lmap index {1 3} {lindex [dict get $info $key] $index}]
        }
        foreach a $first b $other {
            if {abs($a - $b) > 0.001} {
                error "units [dict get $unit name] and [dict get $info name] differ in height"
            }
        }
    }
    return $unit
}

# Source and drain tracks that fit over a strip, as source width, drain
# width, space and the height they take. Narrow fingers shrink the tracks
# towards the Metal3 minimums (M3.a, M3.e), and a source track then takes two
# shares of what is left after the spaces.
proc ::layout::fit_tracks {room sources drains source_width track_width track_space} {
    set count [expr {$sources + $drains}]
    set needed [expr {$sources * $source_width + $drains * $track_width + ($count - 1) * $track_space}]
    if {$needed > $room} {
        set track_space 0.24
        set share [expr {($room - ($count - 1) * $track_space) / ($count + $sources)}]
        set track_width [expr {max(0.2, floor($share / 0.005) * 0.005)}]
        set source_width [expr {($room - ($count - 1) * $track_space - $drains * $track_width) / $sources}]
        set source_width [expr {max(0.2, floor($source_width / 0.005) * 0.005)}]
        set needed [expr {$sources * $source_width + $drains * $track_width + ($count - 1) * $track_space}]
    }
    if {$needed > $room + 1e-9} {
        error [format "fingers too narrow for %d tracks: %.2f um of strip, %.2f um needed" $count $room $needed]
    }
    return [list $source_width $track_width $track_space $needed]
}

# common-centroid array

# Rows are lists of device names, bottom row first, with "dummy" at the row
# ends. A named device is one unit of its own kit cell (units names its
# parameters) each time it appears in a row, and every unit must have the same
# finger width and length. All units of a row share horizontal Metal3 tracks
# over the diffusion (one for each source net on the even strips, one for
# each drain on the odd strips), and the gates reach a Metal3 bus over the
# top strap (first gate net) or the bottom strap (second gate net). Metal4
# columns on both sides join the rows.
proc ::layout::common_centroid {rows nets options} {
    set unit_params [dict get $options units]
    set dummy_params [dict get $options dummy]
    set gap [dict get $options gap]
    set row_gap [dict get $options row_gap]
    set track_width [dict get $options track_width]
    set track_space [dict get $options track_space]
    set column_width [dict get $options column_width]
    set column_space [dict get $options column_space]
    set source_width [dict get $options source_width]
    set gate_nets [dict get $options gate_nets]

    set source_nets {}
    set drain_nets {}
    dict for {device pins} $nets {
        if {[dict get $pins source] ni $source_nets} { lappend source_nets [dict get $pins source] }
        if {[dict get $pins drain] ni $drain_nets} { lappend drain_nets [dict get $pins drain] }
    }
    set track_nets [list {*}$source_nets {*}$drain_nets]
    set join_nets [list {*}$gate_nets {*}$track_nets]
    set width_of [dict create]
    foreach net $join_nets { dict set width_of $net $column_width }
    foreach net $source_nets { dict set width_of $net $source_width }
    set margin $column_space
    foreach net $join_nets { set margin [expr {$margin + [dict get $width_of $net] + $column_space}] }

    # placement
    set y 0.0
    set placed {}
    set row_index 0
    set right 0.0
    foreach row $rows {
        set x $margin
        set row_devices {}
        set count 0
        set seen [dict create]
        foreach device $row {
            incr count
            if {$device eq "dummy"} {
                set info [place_device dummy_${row_index}_$count sg13_lv_nmos $dummy_params $x $y]
            } else {
                if {![dict exists $nets $device]} { error "device $device has no nets" }
                if {![dict exists $unit_params $device]} { error "device $device has no unit parameters" }
                dict incr seen $device
                set name ${device}_$row_index
                if {[dict get $seen $device] > 1} { append name _[dict get $seen $device] }
                set info [place_device $name sg13_lv_nmos [dict get $unit_params $device] $x $y]
            }
            dict set info role $device
            lappend row_devices $info
            set x [expr {[lindex [dict get $info bbox] 2] + $gap}]
        }
        set right [expr {max($right, $x - $gap)}]
        set top $y
        foreach info $row_devices { set top [expr {max($top, [lindex [dict get $info bbox] 3])}] }
        lappend placed $row_devices
        set y [expr {$top + $row_gap}]
        incr row_index
    }
    set left_edge [expr {$column_space / 2.0}]
    set right_edge [expr {$right + $margin - $column_space / 2.0}]

    # tracks and buses of each row
    set lines {}
    foreach row_devices $placed {
        set unit [first_unit $row_devices]
        if {$unit eq ""} { error "a row holds dummies only" }
        lassign [lindex [dict get $unit strips] 0] sx1 strip_bottom sx2 strip_top
        set room [expr {$strip_top - $strip_bottom - 0.1}]
        lassign [fit_tracks $room [llength $source_nets] [llength $drain_nets] \
            $source_width $track_width $track_space] source_width track_width track_space needed
        set track_y [snap [expr {($strip_top + $strip_bottom - $needed) / 2.0}]]
        set center_of [dict create]
        foreach net $track_nets {
            set y1 $track_y
            set y2 [expr {$track_y + ($net in $source_nets ? $source_width : $track_width)}]
            rect metal3 $left_edge $y1 $right_edge $y2
            lappend lines [list $net [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1}]]
            dict set center_of $net [expr {($y1 + $y2) / 2.0}]
            set track_y [expr {$y2 + $track_space}]
        }

        set strap_names {top_strap bottom_strap}
        foreach gate $gate_nets strap $strap_names {
            if {$gate eq ""} continue
            lassign [dict get $unit $strap] gx1 gy1 gx2 gy2
            set middle [expr {($gy1 + $gy2) / 2.0}]
            rect metal3 $left_edge [expr {$middle - 0.15}] $right_edge [expr {$middle + 0.15}]
            lappend lines [list $gate $middle 0.3]
        }

        foreach info $row_devices {
            set role [dict get $info role]
            if {$role eq "dummy"} continue
            set pins [dict get $nets $role]
            set strips [dict get $info strips]
            set index 0
            foreach strip $strips {
                lassign $strip x1 y1 x2 y2
                set middle [expr {($x1 + $x2) / 2.0}]
                if {$index % 2 == 0} {
                    via via2 $middle [dict get $center_of [dict get $pins source]]
                } else {
                    via via2 $middle [dict get $center_of [dict get $pins drain]]
                }
                incr index
            }
            set strap [lindex $strap_names [lsearch $gate_nets [dict get $pins gate]]]
            lassign [dict get $info $strap] gx1 gy1 gx2 gy2
            set middle [expr {($gy1 + $gy2) / 2.0}]
            foreach strip [lrange $strips 1 end-1] {
                lassign $strip x1 y1 x2 y2
                via via2 [expr {($x1 + $x2) / 2.0}] $middle
            }
        }
    }

    # columns joining the rows
    set bottom 1e9
    set top -1e9
    foreach line $lines {
        set bottom [expr {min($bottom, [lindex $line 1] - 0.25)}]
        set top [expr {max($top, [lindex $line 1] + 0.25)}]
    }
    set columns [dict create]
    set offset $column_space
    foreach net $join_nets {
        set width [dict get $width_of $net]
        set x1 $offset
        set x2 [expr {$right + $margin - $offset - $width}]
        foreach x [list $x1 $x2] {
            rect metal4 $x $bottom [expr {$x + $width}] $top
            dict lappend columns $net [list $x $bottom [expr {$x + $width}] $top]
            # two cuts side by side where the column is wide enough, because
            # a single via3 is 9 ohm in the path of a drain or tail
            set places [expr {$width >= 0.9 ? [list [expr {$x + $width / 4.0}] [expr {$x + 3.0 * $width / 4.0}]] \
                : [list [expr {$x + $width / 2.0}]]}]
            foreach line $lines {
                lassign $line line_net y line_width
                if {$line_net ne $net} continue
                foreach place $places {
                    if {$line_width >= 0.66} {
                        via via3 $place [expr {$y - 0.22}]
                        via via3 $place [expr {$y + 0.22}]
                    } else {
                        via via3 $place $y
                    }
                }
            }
        }
        set offset [expr {$offset + $width + $column_space}]
    }

    set dummies {}
    set units {}
    foreach row_devices $placed {
        foreach info $row_devices {
            if {[dict get $info role] eq "dummy"} {
                lappend dummies [dict get $info bbox]
            } else {
                lappend units [list [dict get $info role] [dict get $info bbox]]
            }
        }
    }
    return [dict create columns $columns dummies $dummies units $units lines $lines \
        bbox [list 0.0 $bottom [expr {$right + $margin}] $top]]
}

# centroid of each device's units against the centre of all units, in um
proc ::layout::centroid_offsets {units} {
    if {[llength $units] == 0} { error "no units to take centroids of" }
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    set sums [dict create]
    foreach unit $units {
        if {[llength $unit] != 2 || [llength [lindex $unit 1]] != 4} {
            error "unit is not a name and a box: $unit"
        }
        lassign $unit name box
        foreach value $box {
            if {![string is double -strict $value]} { error "unit $name has a box that is not numeric: $box" }
        }
        lassign $box bx1 by1 bx2 by2
        set x1 [expr {min($x1, $bx1)}]
        set y1 [expr {min($y1, $by1)}]
        set x2 [expr {max($x2, $bx2)}]
        set y2 [expr {max($y2, $by2)}]
        set area [expr {($bx2 - $bx1) * ($by2 - $by1)}]
        if {![dict exists $sums $name]} { dict set sums $name {0.0 0.0 0.0} }
        lassign [dict get $sums $name] weight sx sy
        dict set sums $name [list [expr {$weight + $area}] \
            [expr {$sx + $area * ($bx1 + $bx2) / 2.0}] [expr {$sy + $area * ($by1 + $by2) / 2.0}]]
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set offsets {}
    foreach name [lsort [dict keys $sums]] {
        lassign [dict get $sums $name] weight sx sy
        lappend offsets $name [expr {$sx / $weight - $cx}] [expr {$sy / $weight - $cy}]
    }
    return $offsets
}

# the device whose centroid lies farthest from the centre, with its distance
proc ::layout::worst_centroid {units} {
    set worst ""
    set distance -1.0
    foreach {name dx dy} [centroid_offsets $units] {
        set here [expr {hypot($dx, $dy)}]
        if {$here > $distance} {
            set worst $name
            set distance $here
        }
    }
    return [list $worst $distance]
}

proc ::layout::check_centroid {units tolerance} {
    lassign [worst_centroid $units] worst distance
    if {$distance > $tolerance} {
        error [format "the array is not common-centroid: %s is %.4f um from the centre" $worst $distance]
    }
    return [list $worst $distance]
}

# rows of the top cell

# tap strip under a row, tied through its Metal1 to a rail column
proc ::layout::tap_strip {kind x1 x2 y height} {
    set diffusion [expr {$kind eq "ntap" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "ntap" ? "nsubdiffcont" : "psubdiffcont"}]
    set middle [expr {$y + $height / 2.0}]
    rect $diffusion $x1 $y $x2 [expr {$y + $height}]
    rect $contact [expr {$x1 + 0.25}] [expr {$middle - 0.08}] [expr {$x2 - 0.25}] [expr {$middle + 0.08}]
    rect metal1 $x1 [expr {$middle - 0.2}] $x2 [expr {$middle + 0.2}]
    return $middle
}

# via1 to via3 side by side inside a Metal4 column, from Metal1 at height y
proc ::layout::stack_to_metal4 {column y} {
    lassign $column x1 x2
    set step [expr {min(0.5, ($x2 - $x1 - 0.4) / 2.0)}]
    if {$step < 0.4} { error "column [format %.2f-%.2f $x1 $x2] too narrow for a via stack" }
    set a [expr {$x1 + 0.3}]
    set b [expr {$a + $step}]
    set c [expr {$b + $step}]
    via via1 $a $y
    rect metal2 [expr {$a - 0.15}] [expr {$y - 0.15}] [expr {$b + 0.15}] [expr {$y + 0.15}]
    via via2 $b $y
    rect metal3 [expr {$b - 0.15}] [expr {$y - 0.15}] [expr {$c + 0.15}] [expr {$y + 0.15}]
    via via3 $c $y
}

# symmetric interleaving of unit counts: each device's units are spread
# evenly over the row and mirrored about its middle, so a device with an
# even count has its centroid at the centre
proc ::layout::interleave {counts} {
    set half {}
    set middle {}
    set total 0
    # the first device with an odd count takes the middle, the others
    # alternate to its sides
    dict for {name count} $counts {
        if {$count % 2} {
            if {[llength $middle] % 2} { set middle [linsert $middle 0 $name] } else { lappend middle $name }
        }
        incr total [expr {$count / 2}]
    }
    set taken [dict map {name count} $counts { expr {0} }]
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        set lag 0.0
        dict for {name count} $counts {
            set share [expr {$count / 2}]
            if {$share == 0 || [dict get $taken $name] >= $share} continue
            set behind [expr {($slot + 1.0) * $share / $total - [dict get $taken $name]}]
            if {$best eq "" || $behind > $lag + 1e-9} {
                set best $name
                set lag $behind
            }
        }
        lappend half $best
        dict incr taken $best
    }
    return [concat $half $middle [lreverse $half]]
}

# One row of kit devices over a tap strip. Units are {role params} in
# order, role "dummy" for a dummy tied to the tap. Each net of the row gets
# a Metal3 track over the diffusion (sources and drains) or a Metal3 bus
# along a gate strap; the first net of a side lies on the strap and the
# others beyond it, reached by Metal2 risers. Every line runs from the
# net's channel column to the row end.
proc ::layout::device_row {type units nets options} {
    set gap [dict get $options gap]
    set track_width [dict get $options track_width]
    set track_space [dict get $options track_space]
    set source_width [dict get $options source_width]
    set columns [dict get $options columns]
    set rail [dict get $options rail]
    set top_gates [dict get $options top_gates]
    set bottom_gates [dict get $options bottom_gates]
    set x [dict get $options x]
    set y0 [dict get $options y]
    set kind [expr {$type eq "sg13_lv_pmos" ? "ntap" : "ptap"}]
    set bus_pitch 0.8
    set tap_height 0.6

    set source_nets {}
    set drain_nets {}
    dict for {device pins} $nets {
        set source [dict get $pins source]
        set drain [dict get $pins drain]
        if {$source ni $source_nets} { lappend source_nets $source }
    }
    dict for {device pins} $nets {
        set drain [dict get $pins drain]
        if {$drain ni $source_nets && $drain ni $drain_nets} { lappend drain_nets $drain }
    }
    set track_nets [concat $source_nets $drain_nets]
    foreach net [concat $track_nets $top_gates $bottom_gates] {
        if {![dict exists $columns $net]} { error "net $net has no channel column" }
    }

    # placement
    set extra [expr {max(0, [llength $bottom_gates] - 1)}]
    set y [expr {$y0 + $tap_height + 0.9 + $extra * $bus_pitch}]
    set placed {}
    set start $x
    set count 0
    foreach item $units {
        lassign $item role params
        incr count
        set name [expr {$role eq "dummy" ? "dummy" : $role}]_[dict get $options name]_$count
        if {$role ne "dummy" && ![dict exists $nets $role]} { error "device $role has no nets" }
        # full-height source and drain vias come within 0.11 um of the gate
        # strap's Metal2 at L of 0.5 um and more (M2.b), so they are shortened
        set info [place_device $name $type [dict merge $params {conn_gates 1 guard 0 viasrc 90 viadrn 90 doports 0}] $x $y]
        dict set info role $role
        lappend placed $info
        set x [expr {[lindex [dict get $info bbox] 2] + $gap}]
    }
    set end [expr {$x - $gap}]

    set unit [first_unit $placed]
    if {$unit eq ""} { error "row [dict get $options name] holds dummies only" }

    # tracks over the diffusion, clear of the gate buses on the straps
    lassign [lindex [dict get $unit strips] 0] sx1 strip_bottom sx2 strip_top
    set top_strap [dict get $unit top_strap]
    set bottom_strap [dict get $unit bottom_strap]
    set top_middle [expr {([lindex $top_strap 1] + [lindex $top_strap 3]) / 2.0}]
    set bottom_middle [expr {([lindex $bottom_strap 1] + [lindex $bottom_strap 3]) / 2.0}]
    set upper [expr {$strip_top - 0.1}]
    set lower [expr {$strip_bottom + 0.1}]
    if {[llength $top_gates]} { set upper [expr {min($upper, $top_middle - 0.15 - 0.25)}] }
    if {[llength $bottom_gates]} { set lower [expr {max($lower, $bottom_middle + 0.15 + 0.25)}] }
    set sources [llength $source_nets]
    set drains [llength $drain_nets]
    set room [expr {$upper - $lower}]
    if {[catch {fit_tracks $room $sources $drains $source_width $track_width $track_space} fitted]} {
        error "row [dict get $options name]: $fitted"
    }
    lassign $fitted source_width track_width track_space needed
    # Room left over widens every track alike. The drains of the tails and
    # mirrors carry as much current as a rail, and the rails also have the
    # grid of the top cell.
    set spare [expr {$room - $needed}]
    if {$spare > 0.01} {
        set add [expr {floor($spare / ($sources + $drains) / 0.005) * 0.005}]
        set source_width [expr {$source_width + $add}]
        set track_width [expr {$track_width + $add}]
        set needed [expr {$sources * $source_width + $drains * $track_width + ($sources + $drains - 1) * $track_space}]
    }
    set track_y [expr {ceil(($upper + $lower - $needed) / 2.0 / 0.005) * 0.005}]
    set lines {}
    foreach net $track_nets {
        set width [expr {$net in $source_nets ? $source_width : $track_width}]
        lappend lines [list $net [expr {$track_y + $width / 2.0}] $width]
        set track_y [snap [expr {$track_y + $width + $track_space}]]
    }

    # gate buses
    set bus_of [dict create]
    set index 0
    foreach net $top_gates {
        set middle [expr {$top_middle + $index * $bus_pitch}]
        lappend lines [list $net $middle 0.3]
        dict set bus_of $net [list top $index $middle]
        incr index
    }
    set index 0
    foreach net $bottom_gates {
        set middle [expr {$bottom_middle - $index * $bus_pitch}]
        lappend lines [list $net $middle 0.3]
        dict set bus_of $net [list bottom $index $middle]
        incr index
    }

    # metal3 lines from the channel and vias on the columns
    foreach line $lines {
        lassign $line net middle width
        lassign [dict get $columns $net] cx1 cx2
        rect metal3 $cx1 [expr {$middle - $width / 2.0}] $end [expr {$middle + $width / 2.0}]
        via_area via3 $cx1 [expr {$middle - $width / 2.0}] $cx2 [expr {$middle + $width / 2.0}]
    }
    set center_of [dict create]
    foreach line [lrange $lines 0 [llength $track_nets]-1] { dict set center_of [lindex $line 0] [lindex $line 1] }

    # strips and gates of each unit
    foreach info $placed {
        set role [dict get $info role]
        if {$role eq "dummy"} continue
        set pins [dict get $nets $role]
        set strips [dict get $info strips]
        set index 0
        foreach strip $strips {
            lassign $strip x1 y1 x2 y2
            set net [dict get $pins [expr {$index % 2 == 0 ? "source" : "drain"}]]
            via via2 [expr {($x1 + $x2) / 2.0}] [dict get $center_of $net]
            incr index
        }
        set gate [dict get $pins gate]
        if {![dict exists $bus_of $gate]} { error "gate net $gate of $role has no bus in row [dict get $options name]" }
        lassign [dict get $bus_of $gate] side level middle
        set strap [dict get $info [expr {$side eq "top" ? "top_strap" : "bottom_strap"}]]
        lassign $strap gx1 gy1 gx2 gy2
        set strap_middle [expr {($gy1 + $gy2) / 2.0}]
        set places [lmap strip [lrange $strips 1 end-1] {
            expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}
        }]
        if {[llength $places] == 0} { set places [list [expr {($gx1 + $gx2) / 2.0}]] }
        foreach place $places {
            if {$level > 0} {
                rect metal2 [expr {$place - 0.15}] [expr {min($strap_middle, $middle) - 0.15}] \
                    [expr {$place + 0.15}] [expr {max($strap_middle, $middle) + 0.15}]
            }
            via via2 $place $middle
        }
    }

    # tap strip, dummies tied to it
    set tap_middle [tap_strip $kind $start $end $y0 $tap_height]
    rect metal1 [lindex [dict get $columns $rail] 0] [expr {$tap_middle - 0.2}] $start [expr {$tap_middle + 0.2}]
    stack_to_metal4 [dict get $columns $rail] $tap_middle
    set dummies {}
    set units_placed {}
    foreach info $placed {
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        if {[dict get $info role] eq "dummy"} {
            rect metal1 $bx1 $by1 $bx2 $by2
            rect metal1 $bx1 [expr {$tap_middle - 0.2}] $bx2 $by1
            lappend dummies [dict get $info bbox]
        } else {
            lappend units_placed [list [dict get $info role] [dict get $info bbox]]
        }
    }

    set top -1e9
    foreach info $placed { set top [expr {max($top, [lindex [dict get $info bbox] 3])}] }
    foreach line $lines { set top [expr {max($top, [lindex $line 1] + 0.15)}] }
    return [dict create lines $lines units $units_placed dummies $dummies top $top \
        bbox [list $start $y0 $end $top] rail $rail]
}
