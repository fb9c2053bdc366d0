#!/usr/bin/env tclsh

namespace eval ::guard {
    # kit minimums in nm: a contacted Activ strip (Cnt.a 0.16 um plus 2 x
    # Cnt.c 0.07 um), the same for p+ and n+ taps, and Metal1 (M1.a)
    variable diff_minimum 300
    variable metal_minimum 160
    # metal1 of the ring is looked for up to 1 um outside the tap ring
    variable metal_margin 1000
    variable magic_seconds 300
    variable sides {left right bottom top}
    variable classes {psubdiff psubdiffcont nsubdiff nsubdiffcont metal1 nmos pmos}
    # ring types
    variable rings {
        ptap {diffusion psubdiff contact psubdiffcont device nmos well pwell
              supply vss label p-diffusion title {guard ring}}
        ntap {diffusion nsubdiff contact nsubdiffcont device pmos well nwell
              supply vdd label n-tap title {n-tap guard ring}}
    }
    variable flat_cell casmire_guard_flat
    # labels the ring net may carry besides its supply: every dummy of the
    # array lies under one metal1 box tied to the ring, and a kit device
    # drawn with guard 1 puts its bulk label B on its own ring
    variable ring_labels {dummy_*.* *.B}
}

proc ::guard::ring_kind {kind} {
    variable rings
    if {![dict exists $rings $kind]} { error "unknown ring type \"$kind\" (ptap or ntap)" }
    return [dict get $rings $kind]
}

# dump reader

proc ::guard::nm {text number} {
    if {![string is double -strict $text]} {
        error "unparsed dump line $number: $text is not a number"
    }
    return [expr {round($text * 1000.0)}]
}

# A dump lists the classes of both ring types, and only those of the ring
# being checked must be there.
proc ::guard::parse {text {kind ptap}} {
    variable classes
    set ring [ring_kind $kind]
    set members [dict create]
    set boxes {}
    set arrays {}
    set net {}
    set units 0
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} { error "unparsed dump line $number: text after end" }
        if {[catch {llength $line}]} { error "unparsed dump line $number: $line" }
        switch -- [lindex $line 0] {
            units {
                if {$line ne "units um"} { error "unparsed dump line $number: $line" }
                set units 1
            }
            class {
                set name [lindex $line 1]
                if {$name ni $classes} { error "unparsed dump line $number: unknown class $name" }
                dict set members $name [lrange $line 2 end]
            }
            rect {
                if {[llength $line] != 6} { error "unparsed dump line $number: $line" }
                lassign $line - type x1 y1 x2 y2
                set box [list [nm $x1 $number] [nm $y1 $number] [nm $x2 $number] [nm $y2 $number] $type]
                if {[lindex $box 0] >= [lindex $box 2] || [lindex $box 1] >= [lindex $box 3]} {
                    error "unparsed dump line $number: empty rectangle"
                }
                lappend boxes $box
            }
            array {
                if {[llength $line] != 5} { error "unparsed dump line $number: $line" }
                lassign $line - x1 y1 x2 y2
                lappend arrays [list [nm $x1 $number] [nm $y1 $number] [nm $x2 $number] [nm $y2 $number]]
            }
            net {
                if {$net ne ""} { error "unparsed dump line $number: second net line" }
                set net [NetFields $line $number]
            }
            end {
                if {$line ne "end"} { error "unparsed dump line $number: $line" }
                set ended 1
            }
            default {
                error "unparsed dump line $number: $line"
            }
        }
    }
    if {!$units} { error "dump has no units line" }
    if {!$ended} { error "dump is incomplete (no end line)" }
    foreach name [list [dict get $ring diffusion] [dict get $ring contact] metal1 [dict get $ring device]] {
        if {![dict exists $members $name]} { error "dump has no class line for $name" }
    }

    set data [dict create arrays $arrays net $net members $members]
    foreach name $classes { dict set data $name {} }
    foreach box $boxes {
        set known 0
        dict for {name types} $members {
            if {[lindex $box 4] in $types} {
                dict lappend data $name $box
                set known 1
            }
        }
        if {!$known} { error "dump rectangle of type [lindex $box 4] belongs to no class" }
    }
    return $data
}

proc ::guard::NetFields {line number} {
    if {[llength $line] < 4 || [lindex $line 0] ne "net"} { error "unparsed dump line $number: $line" }
    lassign $line - type x y
    return [list $type [nm $x $number] [nm $y $number] [lrange $line 4 end]]
}

# rectangle helpers

proc ::guard::bbox {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box bx1 by1 bx2 by2
        set x1 [expr {min($x1, $bx1)}]
        set y1 [expr {min($y1, $by1)}]
        set x2 [expr {max($x2, $bx2)}]
        set y2 [expr {max($y2, $by2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ::guard::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} { return {} }
    return [list $x1 $y1 $x2 $y2]
}

proc ::guard::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

proc ::guard::area {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

proc ::guard::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc ::guard::um_box {box} {
    lassign $box x1 y1 x2 y2
    if {$x1 == $x2 && $y1 == $y2} { return "x [um $x1] y [um $y1] um" }
    return "x [um $x1]..[um $x2] y [um $y1]..[um $y2] um"
}

# Shapes that share an edge belong together, shapes that meet only at a
# corner do not.
proc ::guard::components {boxes} {
    set count [llength $boxes]
    set keys {}
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
        lappend keys [list [lindex $boxes $i 0] $i]
    }
    set order [lmap key [lsort -integer -index 0 $keys] {lindex $key 1}]

    for {set p 0} {$p < $count} {incr p} {
        set a [lindex $order $p]
        lassign [lindex $boxes $a] ax1 ay1 ax2 ay2
        for {set q [expr {$p + 1}]} {$q < $count} {incr q} {
            set b [lindex $order $q]
            lassign [lindex $boxes $b] bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx < 0 || $dy < 0 || ($dx == 0 && $dy == 0)} continue
            set ra [Root parent $a]
            set rb [Root parent $b]
            if {$ra != $rb} { set parent($ra) $rb }
        }
    }

    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [Root parent $i] [lindex $boxes $i]
    }
    return [dict values $groups]
}

proc ::guard::Root {parentName i} {
    upvar 1 $parentName parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# grid and flood fill

# The plane inside the window is cut at every shape edge. Cells inside the
# array box are never counted as covered, because metal over the devices
# must not hide a ring that is open.
proc ::guard::grid {boxes window array} {
    set clipped {}
    set xs [list [lindex $window 0] [lindex $window 2] [lindex $array 0] [lindex $array 2]]
    set ys [list [lindex $window 1] [lindex $window 3] [lindex $array 1] [lindex $array 3]]
    foreach box $boxes {
        set part [overlap $box $window]
        if {$part eq ""} continue
        lappend clipped $part
        lappend xs [lindex $part 0] [lindex $part 2]
        lappend ys [lindex $part 1] [lindex $part 3]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set i 0
    foreach x $xs { set column($x) $i; incr i }
    set j 0
    foreach y $ys { set row($y) $j; incr j }

    set cover [lrepeat [expr {$nx * $ny}] 0]
    foreach box $clipped {
        lassign $box x1 y1 x2 y2
        for {set j $row($y1)} {$j < $row($y2)} {incr j} {
            for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                lset cover [expr {$j * $nx + $i}] 1
            }
        }
    }
    lassign $array ax1 ay1 ax2 ay2
    set target [lrepeat [expr {$nx * $ny}] 0]
    for {set j $row($ay1)} {$j < $row($ay2)} {incr j} {
        for {set i $column($ax1)} {$i < $column($ax2)} {incr i} {
            lset cover [expr {$j * $nx + $i}] 0
            lset target [expr {$j * $nx + $i}] 1
        }
    }
    return [dict create xs $xs ys $ys nx $nx ny $ny cover $cover target $target \
        array [list $column($ax1) $row($ay1) $column($ax2) $row($ay2)]]
}

proc ::guard::cell_box {grid k} {
    set nx [dict get $grid nx]
    set i [expr {$k % $nx}]
    set j [expr {$k / $nx}]
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    return [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
}

# Uncovered cells are filled from the window border. The fill also steps
# diagonally, so two shapes that meet only at a corner leave the ring open.
# The fill reaching the array box means the ring is open, and the path it
# took is kept.
proc ::guard::flood {grid} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set cover [dict get $grid cover]
    set target [dict get $grid target]
    set outside [lrepeat [expr {$nx * $ny}] 0]
    set from [lrepeat [expr {$nx * $ny}] -1]

    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend queue $i [expr {($ny - 1) * $nx + $i}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend queue [expr {$j * $nx}] [expr {$j * $nx + $nx - 1}]
    }
    set seeds {}
    foreach k $queue {
        if {![lindex $cover $k] && ![lindex $outside $k]} {
            lset outside $k 1
            lappend seeds $k
        }
    }
    set queue $seeds

    set leak -1
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set k [lindex $queue $head]
        if {$leak < 0 && [lindex $target $k]} { set leak $k }
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        set next {}
        foreach {di dj} {-1 0 1 0 0 -1 0 1 -1 -1 1 -1 -1 1 1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $nx || $nj >= $ny} continue
            lappend next [expr {$nj * $nx + $ni}]
        }
        foreach n $next {
            if {[lindex $outside $n] || [lindex $cover $n]} continue
            lset outside $n 1
            lset from $n $k
            lappend queue $n
        }
    }

    set path {}
    for {set k $leak} {$k >= 0} {set k [lindex $from $k]} {
        set path [linsert $path 0 $k]
    }
    return [dict create outside $outside leak [expr {$leak >= 0}] path $path]
}

# side widths

# Each line of cells is walked from the window border towards the array.
# The ring is the first covered run that has enclosed space or the array
# behind it, so a strap outside the ring is passed over and metal inside it
# is never reached. Lines beside the array always count, lines beyond its
# corners only where the run stops short of the array.
#
# An open ring encloses nothing, so there the side is taken to lie on the
# track that most of its lines meet first, and on each line the run on that
# track is measured. A line beside the array with nothing covered on the
# track passes through a cut, even where metal inside the ring lies behind
# it. Lines that are clear on the track are joined into the cuts.
proc ::guard::sides {grid outside closed} {
    variable sides
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set cover [dict get $grid cover]
    lassign [dict get $grid array] ia1 ja1 ia2 ja2
    set result [dict create]

    foreach side $sides {
        switch -- $side {
            left   { set lines [Range 0 $ny]; set span [list $ja1 $ja2]; set along [Range 0 $ia1] }
            right  { set lines [Range 0 $ny]; set span [list $ja1 $ja2]; set along [lreverse [Range $ia2 $nx]] }
            bottom { set lines [Range 0 $nx]; set span [list $ia1 $ia2]; set along [Range 0 $ja1] }
            top    { set lines [Range 0 $nx]; set span [list $ia1 $ia2]; set along [lreverse [Range $ja2 $ny]] }
        }
        set horizontal [expr {$side in {left right}}]
        set last [expr {[llength $along] - 1}]

        set walks {}
        foreach line $lines {
            set beside [expr {$line >= [lindex $span 0] && $line < [lindex $span 1]}]
            set cells [lmap position $along {
                expr {$horizontal ? $line * $nx + $position : $position * $nx + $line}
            }]
            lappend walks [list $beside $cells [Pieces $cover $cells]]
        }
        set track ""
        if {!$closed} { set track [Track $grid $horizontal $lines $walks $last] }

        set runs {}
        set open {}
        set clear {}
        foreach walk $walks {
            lassign $walk beside cells pieces
            set chosen ""
            set kind ""
            if {$track ne ""} {
                lassign $track low high
                foreach piece $pieces {
                    lassign $piece first final
                    if {$first <= $high && $final >= $low} { set chosen $piece; break }
                }
                if {$chosen eq ""} {
                    set box [Span $grid [lindex $cells $low] [lindex $cells $high]]
                    lappend clear [list $beside $box]
                    if {$beside} { lappend open $box }
                    continue
                }
                lappend clear {}
                lassign $chosen first final
                if {$final == $last} {
                    set kind reach
                } elseif {![lindex $outside [lindex $cells $final+1]]} {
                    set kind enclosed
                }
            } else {
                if {[llength $pieces] == 0} {
                    if {$beside && $last >= 0} {
                        set box [Span $grid [lindex $cells 0] [lindex $cells $last]]
                        lappend open $box
                        lappend clear [list 1 $box]
                    } else {
                        lappend clear {}
                    }
                    continue
                }
                lappend clear {}
                foreach piece $pieces {
                    lassign $piece first final
                    if {$final == $last} { set chosen $piece; set kind reach; break }
                    if {![lindex $outside [lindex $cells $final+1]]} { set chosen $piece; set kind enclosed; break }
                }
                if {$chosen eq ""} { set chosen [lindex $pieces 0]; set kind open }
            }
            if {!$beside && $kind ne "enclosed"} continue
            lassign $chosen first final
            lappend runs [Span $grid [lindex $cells $first] [lindex $cells $final]]
        }

        set width ""
        foreach run $runs {
            lassign $run x1 y1 x2 y2
            set extent [expr {$horizontal ? $x2 - $x1 : $y2 - $y1}]
            if {$width eq "" || $extent < $width} { set width $extent }
        }
        if {[llength $open]} { set width 0 }
        set cuts {}
        if {!$closed} { set cuts [Cuts $clear] }
        dict set result $side [dict create width $width runs $runs open $open cuts $cuts]
    }
    return $result
}

proc ::guard::Pieces {cover cells} {
    set pieces {}
    set start -1
    set last [expr {[llength $cells] - 1}]
    for {set p 0} {$p <= $last} {incr p} {
        if {[lindex $cover [lindex $cells $p]]} {
            if {$start < 0} { set start $p }
        } elseif {$start >= 0} {
            lappend pieces [list $start [expr {$p - 1}]]
            set start -1
        }
    }
    if {$start >= 0} { lappend pieces [list $start $last] }
    return $pieces
}

# The track is the first run that the lines of a side most often meet, each
# line counted by its thickness. Beyond the corners a run that goes through
# to the array belongs to the next side, so it gets no vote.
proc ::guard::Track {grid horizontal lines walks last} {
    set edges [dict get $grid [expr {$horizontal ? "ys" : "xs"}]]
    set votes [dict create]
    foreach line $lines walk $walks {
        lassign $walk beside cells pieces
        if {[llength $pieces] == 0} continue
        set piece [lindex $pieces 0]
        if {!$beside && [lindex $piece 1] == $last} continue
        dict incr votes $piece [expr {[lindex $edges $line+1] - [lindex $edges $line]}]
    }
    set track ""
    set most 0
    dict for {piece weight} $votes {
        if {$weight > $most} {
            set track $piece
            set most $weight
        }
    }
    return $track
}

# Neighbouring lines that are clear on the track make one cut, and a cut
# counts once it holds a line beside the array.
proc ::guard::Cuts {clear} {
    set cuts {}
    set boxes {}
    set beside 0
    foreach entry [concat $clear [list {}]] {
        if {$entry ne ""} {
            lappend boxes [lindex $entry 1]
            if {[lindex $entry 0]} { set beside 1 }
            continue
        }
        if {$beside} { lappend cuts [bbox $boxes] }
        set boxes {}
        set beside 0
    }
    return $cuts
}

proc ::guard::Range {from to} {
    set values {}
    for {set i $from} {$i < $to} {incr i} { lappend values $i }
    return $values
}

proc ::guard::Span {grid a b} {
    return [bbox [list [cell_box $grid $a] [cell_box $grid $b]]]
}

# The gap is the narrowest passage on the fill path. For each cell of the
# path the uncovered stretch of its row and of its column is measured, and
# only a stretch with covered cells at both ends counts. A diagonal step
# between two covered cells is a passage of no width at their common corner.
proc ::guard::gap {grid path} {
    set nx [dict get $grid nx]
    set ny [dict get $grid ny]
    set cover [dict get $grid cover]
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set passages {}
    set count [llength $path]
    for {set index 0} {$index < $count} {incr index} {
        set k [lindex $path $index]
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        set passage ""

        if {$index + 1 < $count} {
            set n [lindex $path $index+1]
            set ni [expr {$n % $nx}]
            set nj [expr {$n / $nx}]
            if {$ni != $i && $nj != $j && [Covered $cover $nx $ny $ni $j] && [Covered $cover $nx $ny $i $nj]} {
                set x [lindex $xs [expr {max($i, $ni)}]]
                set y [lindex $ys [expr {max($j, $nj)}]]
                set passage [list 0 [list $x $y $x $y]]
            }
        }
        if {$passage eq ""} {
            set low $i
            while {$low > 0 && ![Covered $cover $nx $ny [expr {$low - 1}] $j]} { incr low -1 }
            set high $i
            while {$high < $nx - 1 && ![Covered $cover $nx $ny [expr {$high + 1}] $j]} { incr high }
            if {$low > 0 && $high < $nx - 1} {
                set box [list [lindex $xs $low] [lindex $ys $j] [lindex $xs $high+1] [lindex $ys $j+1]]
                set passage [list [expr {[lindex $box 2] - [lindex $box 0]}] $box]
            }
            set low $j
            while {$low > 0 && ![Covered $cover $nx $ny $i [expr {$low - 1}]]} { incr low -1 }
            set high $j
            while {$high < $ny - 1 && ![Covered $cover $nx $ny $i [expr {$high + 1}]]} { incr high }
            if {$low > 0 && $high < $ny - 1} {
                set box [list [lindex $xs $i] [lindex $ys $low] [lindex $xs $i+1] [lindex $ys $high+1]]
                set width [expr {[lindex $box 3] - [lindex $box 1]}]
                if {$passage eq "" || $width < [lindex $passage 0]} { set passage [list $width $box] }
            }
        }
        lappend passages $passage
    }

    set narrowest ""
    set first -1
    for {set index 0} {$index < $count} {incr index} {
        set passage [lindex $passages $index]
        if {$passage eq ""} continue
        if {$narrowest eq "" || [lindex $passage 0] < $narrowest} {
            set narrowest [lindex $passage 0]
            set first $index
        }
    }
    if {$first < 0} { return "" }
    set boxes {}
    for {set index $first} {$index < $count} {incr index} {
        set passage [lindex $passages $index]
        if {$passage eq "" || [lindex $passage 0] != $narrowest} break
        lappend boxes [lindex $passage 1]
    }
    return [bbox $boxes]
}

proc ::guard::Covered {cover nx ny i j} {
    if {$i < 0 || $j < 0 || $i >= $nx || $j >= $ny} { return 0 }
    return [lindex $cover [expr {$j * $nx + $i}]]
}

# The gaps of an open ring are the cuts found on its sides. Where there are
# none, as with two sides that meet only at a corner, the narrowest passage
# on the fill path is taken.
proc ::guard::ring {boxes window array} {
    set grid [grid $boxes $window $array]
    set fill [flood $grid]
    set closed [expr {![dict get $fill leak]}]
    set sides [sides $grid [dict get $fill outside] $closed]
    set gaps {}
    if {!$closed} {
        dict for {side measured} $sides { lappend gaps {*}[dict get $measured cuts] }
        if {[llength $gaps] == 0} {
            set passage [gap $grid [dict get $fill path]]
            if {$passage ne ""} { lappend gaps $passage }
        }
    }
    return [dict create closed $closed sides $sides gaps $gaps]
}

# analysis

proc ::guard::measure {data {kind ptap}} {
    variable metal_margin
    set ring [ring_kind $kind]
    set result [dict create devices 0 array "" diff "" metal "" contacts "" probe ""]

    set devices [components [dict get $data [dict get $ring device]]]
    set arrays [dict get $data arrays]
    if {[llength $arrays]} {
        set devices [lmap device $devices {
            set inside 0
            foreach shape $device {
                foreach region $arrays {
                    if {[overlap $shape $region] ne ""} { set inside 1 }
                }
            }
            if {!$inside} continue
            set device
        }]
    }
    dict set result devices [llength $devices]
    if {[llength $devices] == 0} { return $result }
    set array [bbox [concat {*}$devices]]
    dict set result array $array
    lassign $array ax1 ay1 ax2 ay2

    set candidates {}
    foreach part [components [dict get $data [dict get $ring diffusion]]] {
        lassign [bbox $part] x1 y1 x2 y2
        if {$x1 < $ax1 && $y1 < $ay1 && $x2 > $ax2 && $y2 > $ay2} {
            lappend candidates [list [area [list $x1 $y1 $x2 $y2]] $part]
        }
    }
    if {[llength $candidates] == 0} { return $result }
    set candidates [lsort -integer -index 0 $candidates]
    set diff ""
    foreach candidate $candidates {
        set part [lindex $candidate 1]
        set measured [ring $part [grow [bbox $part] 100] $array]
        dict set measured bbox [bbox $part]
        if {$diff eq ""} { set diff $measured; set ringPart $part }
        if {[dict get $measured closed]} { set diff $measured; set ringPart $part; break }
    }
    dict set result diff $diff

    set window [grow [dict get $diff bbox] $metal_margin]
    set metal {}
    foreach box [dict get $data metal1] {
        if {[overlap $box $window] eq ""} continue
        if {[overlap $box $array] eq [lrange $box 0 3]} continue
        lappend metal $box
    }
    set metal [Joined $metal $ringPart]
    set measured [ring $metal $window $array]
    dict set result metal $measured

    set contacts [dict create]
    foreach side [dict keys [dict get $diff sides]] {
        set count 0
        foreach contact [dict get $data [dict get $ring contact]] {
            if {[ContactOnSide $contact $side [dict get $diff sides $side runs] \
                    [dict get $measured sides $side runs]]} {
                incr count
            }
        }
        dict set contacts $side $count
    }
    dict set result contacts $contacts

    dict set result probe [Probe [dict get $measured sides] $metal]
    return $result
}

# Metal that neither lies on the ring diffusion nor is joined to metal that
# does is left out. Otherwise a strap inside the ring, below a cut in its
# metal, would be measured as the side.
proc ::guard::Joined {metal diffusion} {
    set tagged [lmap box $diffusion { list {*}[lrange $box 0 4] ring }]
    set joined {}
    foreach part [components [concat $metal $tagged]] {
        set boxes {}
        set touches 0
        foreach box $part {
            if {[llength $box] > 5} { set touches 1 } else { lappend boxes $box }
        }
        if {$touches} { lappend joined {*}$boxes }
    }
    return $joined
}

proc ::guard::ContactOnSide {contact side diffRuns metalRuns} {
    foreach diff [Across $diffRuns $side $contact] {
        set part [overlap $contact $diff]
        if {$part eq ""} continue
        foreach metal [Across $metalRuns $side $part] {
            if {[overlap $part $metal] ne ""} { return 1 }
        }
    }
    return 0
}

# Runs of a side are in line order, so the ones crossing a box are found by
# bisection on their starting coordinate.
proc ::guard::Across {runs side box} {
    set axis [expr {$side in {left right} ? 1 : 0}]
    set low [lindex $box $axis]
    set high [lindex $box $axis+2]
    set last [lsearch -sorted -integer -bisect -index $axis $runs [expr {$high - 1}]]
    set found {}
    for {set i $last} {$i >= 0} {incr i -1} {
        set run [lindex $runs $i]
        if {[lindex $run $axis+2] <= $low} break
        lappend found $run
    }
    return $found
}

# Magic selects a net from a named type under a point, so the probe is the
# middle of the largest piece of one metal1 shape inside the largest run.
proc ::guard::Probe {sides metal} {
    foreach side [dict keys $sides] {
        set largest ""
        foreach run [dict get $sides $side runs] {
            if {$largest eq "" || [area $run] > [area $largest]} { set largest $run }
        }
        if {$largest eq ""} continue
        set best ""
        set bestArea 0
        foreach box $metal {
            set part [overlap $box $largest]
            if {$part eq "" || [area $part] <= $bestArea} continue
            set bestArea [area $part]
            set best [list [lindex $box 4] {*}$part]
        }
        if {$best eq ""} continue
        lassign $best type x1 y1 x2 y2
        set x [expr {(($x1 + $x2) / 2) / 5 * 5}]
        set y [expr {(($y1 + $y2) / 2) / 5 * 5}]
        return [list $type $x $y]
    }
    return ""
}

proc ::guard::Narrowest {sides} {
    set narrowest ""
    foreach side [dict keys $sides] {
        set width [dict get $sides $side width]
        if {$width eq ""} continue
        if {$narrowest eq "" || $width < [lindex $narrowest 1]} {
            set narrowest [list $side $width]
        }
    }
    return $narrowest
}

proc ::guard::RingLines {label measured minimum} {
    set widths {}
    foreach side [dict keys [dict get $measured sides]] {
        set width [dict get $measured sides $side width]
        if {[llength [dict get $measured sides $side open]]} {
            lappend widths "$side open"
        } elseif {$width eq ""} {
            lappend widths "$side none"
        } else {
            lappend widths "$side [um $width]"
        }
    }
    set lines [list "$label ring widths (um): [join $widths {, }]"]
    set narrowest [Narrowest [dict get $measured sides]]
    if {$narrowest ne ""} {
        lassign $narrowest side width
        if {[llength [dict get $measured sides $side open]]} {
            set width open
        } else {
            set width "[um $width] um"
        }
        lappend lines "$label ring narrowest side: $side $width, minimum [um $minimum] um"
    }
    set gaps [lmap box [dict get $measured gaps] {um_box $box}]
    if {[dict get $measured closed]} {
        lappend lines "$label ring: closed around the array"
    } elseif {[llength $gaps]} {
        lappend lines "$label ring gap: [join $gaps {, }]"
    } else {
        lappend lines "$label ring gap: location not found"
    }
    return $lines
}

proc ::guard::RingFailures {label measured minimum} {
    set sides [dict get $measured sides]
    set runs 0
    foreach side [dict keys $sides] { incr runs [llength [dict get $sides $side runs]] }
    if {$runs == 0} { return [list "no $label ring around the array"] }

    set failures {}
    set closed [dict get $measured closed]
    if {!$closed} {
        set gaps [lmap box [dict get $measured gaps] {um_box $box}]
        if {[llength $gaps]} {
            lappend failures "$label ring is open at [join $gaps {, }]"
        } else {
            lappend failures "$label ring is open"
        }
    }
    foreach side [dict keys $sides] {
        set width [dict get $sides $side width]
        if {[llength [dict get $sides $side open]]} continue
        if {$width eq ""} {
            lappend failures "$label ring has no $side side"
        } elseif {$width < $minimum} {
            lappend failures "$label ring $side side is [um $width] um, below [um $minimum] um"
        }
    }
    return $failures
}

proc ::guard::report {data result netName {kind ptap}} {
    variable diff_minimum
    variable metal_minimum
    set ring [ring_kind $kind]
    set device [dict get $ring device]
    set label [dict get $ring label]
    set lines {}
    set failures {}

    set devices [dict get $result devices]
    if {$devices == 0} {
        if {[llength [dict get $data arrays]]} {
            lappend failures "no devices found (no $device gate in the array cell)"
        } else {
            lappend failures "no devices found (no $device gate in the cell)"
        }
        return [list $lines [join $failures {; }]]
    }
    lappend lines "array: $devices $device gates in [um_box [dict get $result array]]"

    set diff [dict get $result diff]
    if {$diff eq ""} {
        lappend failures "no guard ring: no $label surrounds the array"
        lappend lines "$label ring: none around the array"
        return [list $lines [join $failures {; }]]
    }
    lappend lines {*}[RingLines $label $diff $diff_minimum]
    lappend failures {*}[RingFailures $label $diff $diff_minimum]

    set metal [dict get $result metal]
    lappend lines {*}[RingLines metal1 $metal $metal_minimum]
    lappend failures {*}[RingFailures metal1 $metal $metal_minimum]

    set counts {}
    dict for {side count} [dict get $result contacts] {
        lappend counts "$side $count"
        if {$count == 0} { lappend failures "no contact under the ring metal on the $side side" }
    }
    lappend lines "contact regions under the ring metal: [join $counts {, }]"

    if {[dict get $diff closed] && [dict get $metal closed]} {
        lappend lines "gates enclosed: $devices"
    } else {
        lappend lines "gates enclosed: none (the ring is open)"
    }

    set net [dict get $data net]
    set probe [dict get $result probe]
    if {$probe eq ""} {
        lappend failures "ring net not probed (no metal1 ring found)"
    } elseif {$net eq ""} {
        lappend failures "ring net not probed"
    } else {
        lassign $net type x y labels
        set onRing 0
        if {$type in [dict get $data members metal1]} {
            foreach side [dict keys [dict get $metal sides]] {
                foreach run [dict get $metal sides $side runs] {
                    lassign $run x1 y1 x2 y2
                    if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { set onRing 1 }
                }
            }
        }
        lappend lines "ring net labels: [expr {[llength $labels] ? [join $labels { }] : {none}}] (probed on $type at [um $x] [um $y] um)"
        if {!$onRing} {
            lappend failures "ring net probe at [um $x] [um $y] um is not on the ring metal1"
        } elseif {$netName ni $labels} {
            lappend failures "ring metal1 net does not carry the label $netName"
        } else {
            set foreign [Foreign $labels $netName]
            if {[llength $foreign]} {
                lappend failures "ring metal1 net carries labels other than $netName: [join $foreign {, }]"
            }
        }
    }
    return [list $lines [join $failures {; }]]
}

# Flattening names a label by the instances it came through
# (pair_0/dummy_0_1.D0), so the patterns are matched against the part after
# the last slash, and the supply label of a placed cell counts as the supply.
proc ::guard::Foreign {labels netName} {
    variable ring_labels
    set foreign {}
    foreach label $labels {
        set name [lindex [split $label /] end]
        set allowed [expr {[lindex [split $name .] end] eq $netName}]
        # a GDS read back names the instance with a dot (xpair.dummy_0_1.D0)
        set parts [split $name .]
        for {set first 0} {$first < [llength $parts]} {incr first} {
            set tail [join [lrange $parts $first end] .]
            foreach pattern $ring_labels {
                if {[string match $pattern $tail]} { set allowed 1 }
            }
        }
        if {!$allowed} { lappend foreign $label }
    }
    return $foreign
}

proc ::guard::analyse {text {netName ""} {kind ptap}} {
    if {$netName eq ""} { set netName [dict get [ring_kind $kind] supply] }
    set data [parse $text $kind]
    set result [measure $data $kind]
    return [report $data $result $netName $kind]
}

proc ::guard::verdict {failure {kind ptap}} {
    variable rings
    set title [dict get $rings $kind title]
    if {$failure eq ""} { return "$title: PASS" }
    return "$title: FAIL: $failure"
}

# magic runs

proc ::guard::Magic {work name body} {
    variable magic_seconds
    global env
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $work $name.tcl]
    set status [file join $work $name.status]
    set fid [open $script w]
    puts $fid [list set work $work]
    puts $fid [list set status_file $status]
    puts $fid "if \{\[catch \{\n$body\n\} message\]\} \{ set result \"error \$message\" \} else \{ set result ok \}"
    puts $fid {set fid [open $status_file w]; puts $fid $result; close $fid}
    puts $fid "quit -noprompt"
    close $fid

    # magic crashes at start-up when HOME is unset, so the work folder stands in
    set homeless [expr {![info exists env(HOME)]}]
    if {$homeless} { set env(HOME) $work }
    set here [pwd]
    cd $work
    set code [catch {
        exec timeout $magic_seconds magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1
    } output options]
    cd $here
    if {$homeless} { unset env(HOME) }
    set log [file join $work $name.log]
    set fid [open $log w]
    puts $fid $output
    close $fid

    if {$code} {
        set status_code ""
        lassign [dict get $options -errorcode] class - status_code
        if {$class eq "CHILDSTATUS" && $status_code == 124} {
            error "magic timed out after $magic_seconds s"
        }
        if {$class eq "CHILDSTATUS"} {
            error "magic exited with status $status_code: [LastLines $output]"
        }
        if {$class eq "CHILDKILLED"} {
            error "magic was killed ([lindex [dict get $options -errorcode] 2]): [LastLines $output]"
        }
        error "magic did not run: $output"
    }
    foreach pattern {{contained format error} {Error while reading} {couldn't be read} {Unexpected record type}} {
        if {[string first $pattern $output] >= 0} {
            set match [lsearch -inline [split $output \n] "*$pattern*"]
            error "unreadable layout: magic reported \"[string trim $match]\""
        }
    }
    if {![file exists $status]} {
        error "magic stopped before the end of its script: [LastLines $output]"
    }
    set fid [open $status]
    set result [string trim [read $fid]]
    close $fid
    if {$result ne "ok"} { error [string range $result 6 end] }
    return $output
}

proc ::guard::LastLines {text} {
    set lines [lsearch -all -inline -not [split [string trim $text] \n] ""]
    return [join [lrange $lines end-2 end] " / "]
}

# The flattened cell is saved as .mag and its rectangles are written out per
# type, with the classes each type belongs to taken from the tech file.
# Magic writes a cell in lambda unless a magscale line says otherwise.
proc ::guard::DumpScript {layout top arrayCell dump} {
    variable flat_cell
    set script [list set layout $layout]\n
    append script [list set top $top]\n
    append script [list set array_cell $arrayCell]\n
    append script [list set dump $dump]\n
    append script [list set flat $flat_cell]\n
    append script {
        drc off
        cd $work
        if {[string match -nocase *.gds $layout]} {
            gds read $layout
        } else {
            addpath [file dirname $layout]
            load [file rootname $layout]
        }
        if {[cellname list exists $top] eq "0"} { error "cell $top not found in $layout" }
        load $top
        select top cell
        expand

        proc find_arrays {path} {
            global array_cell
            set found {}
            select clear
            if {$path eq ""} { select top cell } else { select cell $path }
            foreach use [instance list children] {
                set child [expr {$path eq "" ? $use : "$path/$use"}]
                select clear
                select cell $child
                set def [lindex [lindex [what -list] 2 0] 1]
                if {$def eq $array_cell} {
                    lappend found [select bbox]
                } else {
                    lappend found {*}[find_arrays $child]
                }
            }
            return $found
        }
        set arrays {}
        if {$array_cell ne ""} {
            set arrays [find_arrays ""]
            if {[llength $arrays] == 0} { error "no instance of $array_cell in $top" }
        }
        select clear

        flatten $flat
        load $flat
        save $flat
        box values 0 0 1um 1um
        units lambda
        set lambda_per_um [lindex [box values] 2]
        units microns

        set fid [open $flat.mag]
        set text [read $fid]
        close $fid
        set per_um $lambda_per_um
        if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
            set per_um [expr {double($lambda_per_um) * $denominator / $numerator}]
        }
        set classes [dict create \
            psubdiff [tech layers *psubdiff] psubdiffcont [tech layers psubdiffcont] \
            nsubdiff [tech layers *nsubdiff] nsubdiffcont [tech layers nsubdiffcont] \
            metal1 [tech layers *metal1] nmos [tech layers nmos] pmos [tech layers pmos]]
        set members [dict map {name types} $classes { list }]
        set type ""
        set rects {}
        foreach line [split $text \n] {
            if {[regexp {^<< (\S+) >>$} $line -> section]} {
                set type ""
                if {[catch {tech layers $section} long]} continue
                dict for {name types} $classes {
                    if {$long in $types} {
                        set type $section
                        if {$section ni [dict get $members $name]} { dict lappend members $name $section }
                    }
                }
            } elseif {$type ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                lappend rects [format "rect %s %.3f %.3f %.3f %.3f" $type \
                    [expr {double($x1) / $per_um}] [expr {double($y1) / $per_um}] \
                    [expr {double($x2) / $per_um}] [expr {double($y2) / $per_um}]]
            }
        }
        set fid [open $dump w]
        puts $fid "units um"
        dict for {name types} $members { puts $fid [list class $name {*}$types] }
        foreach box $arrays { puts $fid [format "array %.3f %.3f %.3f %.3f" {*}$box] }
        puts $fid [join $rects \n]
        puts $fid end
        close $fid
    }
    return $script
}

# Erasing the well keeps the selection on the ring's own metal and
# diffusion, because Magic joins every tap of a well through it.
proc ::guard::NetScript {type x y netFile well} {
    variable flat_cell
    set script [list set flat $flat_cell]\n
    append script [list set well $well]\n
    append script [list set type $type]\n
    append script [list set x $x]\n
    append script [list set y $y]\n
    append script [list set net_file $netFile]\n
    append script {
        drc off
        cd $work
        load $flat
        select top cell
        erase $well
        box values ${x}um ${y}um ${x}um ${y}um
        select clear
        select net $type
        set selected [what -list]
        if {[llength [lindex $selected 0]] == 0} { error "no $type under the net probe at $x $y um" }
        set labels [lsort -unique [lmap label [lindex $selected 1] {lindex $label 0}]]
        set fid [open $net_file w]
        puts $fid [list net $type $x $y {*}$labels]
        close $fid
    }
    return $script
}

# Magic passes over a malformed line inside a paint or label section without
# a word, so those sections of the named cell are read here first.
proc ::guard::CheckMag {path} {
    set fid [open $path]
    set lines [split [read $fid] \n]
    close $fid
    set section header
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set section $name
            continue
        }
        if {[regexp {^use } $line]} { set section use }
        switch -- $section {
            header - use - properties - end { set good 1 }
            labels { set good [regexp {^(rlabel|flabel|port) } $line] }
            default { set good [regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$|^tri -?\d+ -?\d+ -?\d+ -?\d+ [sn][ew]$} $line] }
        }
        if {!$good} { error "unreadable layout: $path line $number: $line" }
    }
}

proc ::guard::check {layout top arrayCell netName dumpCopy {kind ptap}} {
    global env
    set ring [ring_kind $kind]
    if {![file exists $layout]} { error "layout not found: $layout" }
    if {![file readable $layout] || [file isdirectory $layout]} { error "unreadable layout: $layout" }
    set layout [file normalize $layout]
    switch -nocase -- [file extension $layout] {
        .gds {
            set fid [open $layout rb]
            set head [read $fid 4]
            close $fid
            if {$head ne "\x00\x06\x00\x02"} { error "unreadable layout: $layout is not a GDS stream" }
        }
        .mag {
            set fid [open $layout]
            set head [gets $fid]
            close $fid
            if {$head ne "magic"} { error "unreadable layout: $layout is not a Magic cell" }
            CheckMag $layout
        }
        default { error "unreadable layout: $layout is neither .gds nor .mag" }
    }
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    if {![file exists [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]} {
        error "no ihp-sg13g2 magicrc under $env(PDK_ROOT)"
    }
    foreach tool {magic timeout} {
        if {[auto_execok $tool] eq ""} { error "$tool not found" }
    }

    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set work [file join $base casmire-guard-[pid]-[clock clicks]]
    file mkdir $work
    set code [catch {
        set dump [file join $work shapes.dump]
        Magic $work shapes [DumpScript $layout $top $arrayCell $dump]
        set fid [open $dump]
        set text [read $fid]
        close $fid

        set data [parse $text $kind]
        set result [measure $data $kind]
        set probe [dict get $result probe]
        if {$probe ne ""} {
            lassign $probe type x y
            set netFile [file join $work net.dump]
            Magic $work net [NetScript $type [um $x] [um $y] $netFile [dict get $ring well]]
            set fid [open $netFile]
            set netLine [string trim [read $fid]]
            close $fid
            dict set data net [NetFields $netLine 1]
            set text "[string range [string trimright $text] 0 end-3]$netLine\nend\n"
        }
        if {$dumpCopy ne ""} {
            set fid [open $dumpCopy w]
            puts -nonewline $fid $text
            close $fid
        }
        report $data $result $netName $kind
    } outcome options]
    file delete -force $work
    if {$code} { return -options $options $outcome }
    return $outcome
}

proc ::guard::main {arguments} {
    variable rings
    set kind ptap
    set netName ""
    set netGiven 0
    set dumpCopy ""
    set positional {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set argument [lindex $arguments $i]
        switch -- $argument {
            -ring { set kind [lindex $arguments [incr i]] }
            -net { set netName [lindex $arguments [incr i]]; set netGiven 1 }
            -dump { set dumpCopy [lindex $arguments [incr i]] }
            default { lappend positional $argument }
        }
    }
    set usage "usage: check_guard.tcl ?-ring ptap|ntap? ?-net NAME? ?-dump FILE? LAYOUT TOPCELL ?ARRAYCELL?"
    if {[catch {ring_kind $kind} problem]} {
        puts $usage
        puts [verdict $problem]
        return 1
    }
    if {!$netGiven} { set netName [dict get $rings $kind supply] }
    if {[llength $positional] < 2 || [llength $positional] > 3 || $netName eq ""} {
        puts $usage
        puts [verdict "bad arguments" $kind]
        return 1
    }
    lassign $positional layout top arrayCell
    if {[catch {check $layout $top $arrayCell $netName $dumpCopy $kind} outcome]} {
        puts [verdict $outcome $kind]
        return 1
    }
    lassign $outcome lines failure
    foreach line $lines { puts $line }
    puts [verdict $failure $kind]
    return [expr {$failure ne ""}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::guard::main $::argv]
}
