source [file join [file dirname [file normalize [info script]]] table_format.tcl]

namespace eval ::casmire::table {
    # quantities that scale with W, and those interpolated as logarithms;
    # vth and vdss are neither
    variable extensive {id gm gds gmb cgg cgs cgd cdd sid sfl}
    variable exponential {id gm gds gmb sid sfl}
    variable tables
    variable count 0
    variable edge 1e-9
    # below this L (um) a lookup takes grid values of L only, because
    # interpolation between the short lengths misses ngspice by up to 12 %
    variable grid_only_below 0.5
    # text that binary format could read other than as a finite decimal:
    # letters, leading zeros (octal), positive exponents of three digits and
    # long digit runs. The tables hold exponents down to e-160, so negative
    # ones are let through.
    variable suspect {[^-+.0-9eE \n]|(?:^|[ \n])[-+]?0[0-9]|[eE]\+?[0-9]{3}|[0-9]{20}}
    variable decimal {^[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable text_title "casmire device table 1"
    variable binary_title "casmire binary table 1"
    variable binary_keys {byte_order rows fields data_crc32 text_bytes text_md5}
}

# reading

# A path ending in .bin is read as a binary table, any other as text. A
# binary table that is refused is never replaced by its text.
proc ::casmire::table::load {path args} {
    variable tables
    variable count
    set want [dict create -device "" -corner ""]
    foreach {option value} $args {
        if {![dict exists $want $option]} { error "unknown option $option" }
        dict set want $option $value
    }
    if {[file extension $path] eq ".bin"} {
        set table [read_binary $path $want]
        dict set table form binary
    } else {
        if {![file exists $path]} { error "$path: no such table" }
        set bytes [file size $path]
        set time [file mtime $path]
        set fid [open $path]
        try {
            set table [read_text $path $fid $want]
        } finally {
            close $fid
        }
        dict set table form text
        dict set table text_bytes $bytes
        dict set table text_time $time
    }

    # strides in rows, last dimension fastest
    set grid [dict get $table grid]
    set strides [dict create]
    set stride 1
    foreach name [lreverse [dict keys $grid]] {
        dict set strides $name $stride
        set stride [expr {$stride * [llength [dict get $grid $name]]}]
    }
    dict set table path $path
    dict set table strides $strides

    set handle table[incr count]
    set tables($handle) $table
    return $handle
}

# Checks the header lines from the title to the line before data, numbered
# from first, and returns the device, corner, width and grid.
proc ::casmire::table::check_header {path head first want} {
    variable kit
    variable devices
    variable corners
    variable order
    variable columns
    variable text_title

    if {[lindex $head 0] ne $text_title} {
        error "$path line $first: not a casmire device table"
    }
    set header [dict create]
    set where [dict create]
    set grid [dict create]
    set number $first
    foreach line [lrange $head 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}]} { error "$path line $number: garbled header line" }
        set key [lindex $line 0]
        set name [expr {$key eq "grid" ? "grid [lindex $line 1]" : $key}]
        if {[dict exists $where $name]} {
            error "$path line $number: $name given twice (first on line [dict get $where $name])"
        }
        dict set where $name $number
        switch -- $key {
            kit - device - corner - models - width_um - fingers {
                if {[llength $line] != 2} { error "$path line $number: $key takes one value" }
                dict set header $key [lindex $line 1]
            }
            grid {
                set name [lindex $line 1]
                if {$name ni $order} { error "$path line $number: unknown grid $name" }
                set values [lrange $line 2 end]
                if {[llength $values] < 2} { error "$path line $number: grid $name has fewer than two points" }
                set previous ""
                foreach value $values {
                    if {![string is double -strict $value]} {
                        error "$path line $number: grid $name holds $value, not a number"
                    }
                    if {$previous ne "" && $value <= $previous} {
                        error "$path line $number: grid $name does not rise at $value"
                    }
                    set previous $value
                }
                dict set grid $name $values
            }
            order - columns {
                dict set header $key [lrange $line 1 end]
            }
            default {
                error "$path line $number: unknown header key $key"
            }
        }
    }
    foreach key {kit device corner models width_um fingers order columns} {
        if {![dict exists $header $key]} { error "$path: header has no $key" }
    }
    set at [lmap key {kit device corner models width_um fingers order columns} {
        set key "$path line [dict get $where $key]"
    }]
    lassign $at at_kit at_device at_corner at_models at_width at_fingers at_order at_columns
    if {[dict get $header kit] ne $kit} {
        error "$at_kit: table of kit [dict get $header kit], not $kit"
    }
    set device [dict get $header device]
    set corner [dict get $header corner]
    if {$device ni $devices} { error "$at_device: unknown device $device" }
    if {$corner ni $corners} { error "$at_corner: unknown corner $corner" }
    if {[dict get $want -device] ne "" && [dict get $want -device] ne $device} {
        error "$at_device: table of $device, [dict get $want -device] wanted"
    }
    if {[dict get $want -corner] ne "" && [dict get $want -corner] ne $corner} {
        error "$at_corner: table of corner $corner, [dict get $want -corner] wanted"
    }
    if {[dict get $header columns] ne $columns} {
        set absent [lmap name $columns {
            if {$name in [dict get $header columns]} continue
            set name
        }]
        set note [expr {[llength $absent] ? " (no [join $absent {, }])" : ""}]
        error "$at_columns: columns are [dict get $header columns], [join $columns] needed$note"
    }
    if {[dict get $header order] ne $order} {
        error "$at_order: order is [dict get $header order], $order needed"
    }
    foreach name $order {
        if {![dict exists $grid $name]} { error "$path: header has no grid $name" }
    }
    set width [dict get $header width_um]
    if {![string is double -strict $width] || $width <= 0} { error "$at_width: width_um $width is not a width" }
    if {[dict get $header fingers] ne "1"} {
        error "$at_fingers: a table of [dict get $header fingers] fingers, one is needed because lookups scale by W"
    }
    if {[dict get $header models] ne [models_checksum]} {
        error "$at_models: built from other models than the kit's (checksum [dict get $header models])"
    }

    # the grid in the order of the dimensions
    set ordered [dict create]
    foreach name $order { dict set ordered $name [dict get $grid $name] }
    return [dict create device $device corner $corner width $width grid $ordered]
}

proc ::casmire::table::read_text {path fid want} {
    variable order
    variable columns
    variable suspect

    # a table is plain ASCII, and this encoding converts fastest
    fconfigure $fid -encoding iso8859-1
    set head {}
    while {[gets $fid line] >= 0 && $line ne "data"} { lappend head $line }
    if {$line ne "data"} { error "$path: no data line" }
    set table [check_header $path $head 1 $want]
    set grid [dict get $table grid]

    # data, read a megabyte and the rest of its last line at a time to keep
    # the peak memory low; a chunk with a suspect field is searched line by
    # line before it is converted
    set rows 1
    foreach name $order { set rows [expr {$rows * [llength [dict get $grid $name]]}] }
    set fields [llength $columns]
    set gate_field [lsearch -exact $columns sweep]
    if {$gate_field < 0} { error "the column list has no sweep column" }
    set sign [expr {[dict get $table device] eq "sg13_lv_pmos" ? -1.0 : 1.0}]
    set gates [lmap gate [dict get $grid vgs] { expr {$sign * $gate} }]
    set period [llength $gates]
    set line [expr {[llength $head] + 2}]
    set position 0
    set data ""
    while {1} {
        set chunk [read $fid 1000000]
        if {![eof $fid]} { append chunk [gets $fid] }
        if {[eof $fid]} {
            set chunk [string trimright $chunk \n]
            if {$chunk eq ""} break
        }
        set items [split $chunk " \n"]
        if {[regexp $suspect $chunk] || [llength $items] % $fields != 0
                || [catch {binary format d* $items} values]} {
            locate_fault $path $chunk $line $fields
            if {[catch {binary format d* $items} values]} {
                error "$path line $line: the data cannot be read from here on"
            }
        }

        # the gate value of every row, so that a row short by one field and
        # a later one long by one cannot shift the data unseen; the items
        # already hold the doubles that binary format parsed
        set size [llength $items]
        set chunk_line $line
        for {set index $gate_field} {$index < $size} {incr index $fields} {
            set gate [lindex $items $index]
            if {abs($gate - [lindex $gates $position]) > 1e-6} {
                locate_fault $path $chunk $chunk_line $fields
                error "$path line $line: gate at $gate V, [lindex $gates $position] V expected"
            }
            if {[incr position] == $period} { set position 0 }
            incr line
        }
        append data $values
        if {[eof $fid]} break
    }
    set found [expr {[string length $data] / (8 * $fields)}]
    if {$found != $rows} { error "$path: $found rows, $rows expected" }

    dict set table fields $fields
    dict set table head $head
    dict set table data $data
    return $table
}

proc ::casmire::table::locate_fault {path chunk first fields} {
    variable decimal
    set number $first
    foreach line [split $chunk \n] {
        set items [split $line " "]
        if {[llength $items] != $fields} {
            error "$path line $number: [llength $items] fields, $fields expected"
        }
        foreach item $items {
            if {![regexp $decimal $item]} {
                error "$path line $number: $item is not a decimal number"
            }
            if {abs($item) > 1.7976931348623157e308} {
                error "$path line $number: $item is too large for a double"
            }
        }
        incr number
    }
}

# binary form

# The binary form holds its own keys, the header of its text table line for
# line, the line data and the doubles as the reader keeps them. It is checked
# against the text table beside it (X.tbl for X.bin), which must be present.
proc ::casmire::table::read_binary {path want} {
    variable order
    variable columns
    variable text_title
    variable binary_title
    variable binary_keys

    set rebuild "delete it and run make tables to rebuild it"
    if {![file exists $path]} {
        error "$path: no such binary table, run make tables to write it beside its text table"
    }
    set fid [open $path rb]
    try {
        set start [read $fid 65536]
        set end [string first "\ndata\n" $start]
        if {$end >= 0} {
            seek $fid [expr {$end + 6}]
            set data [read $fid]
        }
    } finally {
        close $fid
    }
    if {$end < 0} { error "$path: no data line in its first 64 kB, $rebuild" }
    set lines [split [string range $start 0 $end-1] \n]
    if {[lindex $lines 0] ne $binary_title} {
        error "$path line 1: not a casmire binary table, $rebuild"
    }
    set title [lsearch -exact $lines $text_title]
    if {$title < 0} { error "$path: no text header, $rebuild" }

    # own keys
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 $title-1] {
        incr number
        if {[catch {llength $line} size] || $size != 2} {
            error "$path line $number: garbled line, $rebuild"
        }
        lassign $line key value
        if {$key ni $binary_keys} { error "$path line $number: unknown key $key, $rebuild" }
        if {[dict exists $values $key]} { error "$path line $number: $key given twice, $rebuild" }
        dict set values $key $value
    }
    foreach key $binary_keys {
        if {![dict exists $values $key]} { error "$path: no $key, $rebuild" }
    }
    foreach key {rows fields data_crc32 text_bytes} {
        if {![regexp {^[0-9]{1,18}$} [dict get $values $key]]} {
            error "$path: $key [dict get $values $key] is not a count, $rebuild"
        }
    }
    if {![regexp {^[0-9a-f]{32}$} [dict get $values text_md5]]} {
        error "$path: text_md5 [dict get $values text_md5] is not an md5 checksum, $rebuild"
    }
    if {[dict get $values byte_order] ne $::tcl_platform(byteOrder)} {
        error "$path: doubles of byte order [dict get $values byte_order], this machine is $::tcl_platform(byteOrder), $rebuild"
    }

    # the text header, checked as in a text table
    set head [lrange $lines $title end]
    set table [check_header $path $head [expr {$title + 1}] $want]
    set rows 1
    dict for {name grid} [dict get $table grid] { set rows [expr {$rows * [llength $grid]}] }
    set fields [llength $columns]
    if {[dict get $values rows] != $rows} {
        error "$path: [dict get $values rows] rows, $rows in its grid, $rebuild"
    }
    if {[dict get $values fields] != $fields} {
        error "$path: [dict get $values fields] fields, $fields in its columns, $rebuild"
    }

    # the text table it was written from
    set text [file rootname $path].tbl
    if {![file exists $text]} {
        error "$path: its text table $text is missing, so the binary table cannot be checked"
    }
    if {[file size $text] != [dict get $values text_bytes]} {
        error "$path: written from a text table of [dict get $values text_bytes] bytes,\
            $text holds [file size $text], $rebuild"
    }
    set sum [lindex [exec md5sum $text] 0]
    if {$sum ne [dict get $values text_md5]} {
        error "$path: written from a text table of md5 [dict get $values text_md5], $text has md5 $sum, $rebuild"
    }
    set fid [open $text]
    fconfigure $fid -encoding iso8859-1
    try {
        set number $title
        foreach line [list {*}$head data] {
            incr number
            if {[gets $fid theirs] < 0 || $theirs ne $line} {
                error "$path line $number: \"$line\" where $text line [expr {$number - $title}]\
                    holds \"$theirs\", $rebuild"
            }
        }
    } finally {
        close $fid
    }

    # data
    set expected [expr {$rows * $fields * 8}]
    if {[string length $data] != $expected} {
        error "$path: [string length $data] bytes of data, $expected expected for $rows rows\
            of $fields doubles, $rebuild"
    }
    set crc [zlib crc32 $data]
    if {$crc != [dict get $values data_crc32]} {
        error "$path: data checksum $crc, [dict get $values data_crc32] in its header, $rebuild"
    }

    dict set table fields $fields
    dict set table head $head
    dict set table data $data
    return $table
}

# Writes X.bin beside the text table X.tbl that the handle was loaded from,
# and returns its path.
proc ::casmire::table::write_binary {handle} {
    variable tables
    variable binary_title
    if {![info exists tables($handle)]} { error "no table $handle" }
    set table $tables($handle)
    set source [dict get $table path]
    if {[dict get $table form] ne "text"} {
        error "$source: a binary table is written from a text table only"
    }
    set sum [lindex [exec md5sum $source] 0]
    if {[file size $source] != [dict get $table text_bytes] || [file mtime $source] != [dict get $table text_time]} {
        error "$source changed after it was loaded"
    }
    set data [dict get $table data]
    set fields [dict get $table fields]
    set lines [list $binary_title \
        "byte_order $::tcl_platform(byteOrder)" \
        "rows [expr {[string length $data] / (8 * $fields)}]" \
        "fields $fields" \
        "data_crc32 [zlib crc32 $data]" \
        "text_bytes [dict get $table text_bytes]" \
        "text_md5 $sum" \
        {*}[dict get $table head] data]

    set output [file rootname $source].bin
    set fid [open $output.part wb]
    try {
        puts -nonewline $fid [join $lines \n]\n
        puts -nonewline $fid $data
        close $fid
    } on error {message options} {
        catch {close $fid}
        file delete $output.part
        return -options $options $message
    }
    file rename -force $output.part $output
    return $output
}

proc ::casmire::table::unload {handle} {
    variable tables
    unset -nocomplain tables($handle)
}

proc ::casmire::table::get {handle key} {
    variable tables
    if {![info exists tables($handle)]} { error "no table $handle" }
    return [dict get $tables($handle) $key]
}

# lookup

# index and fraction of a coordinate in one grid dimension
proc ::casmire::table::bracket {table name value} {
    variable edge
    set values [dict get $table grid $name]
    set low [lindex $values 0]
    set high [lindex $values end]
    if {![string is double -strict $value]} {
        error "[dict get $table device] [dict get $table corner]: $name $value is not a number"
    }
    if {$value < $low - $edge || $value > $high + $edge} {
        error "[dict get $table device] [dict get $table corner]: $name = $value is outside the grid ($low to $high)"
    }
    set index [expr {[lsearch -real -sorted -bisect $values $value]}]
    if {$index < 0} { set index 0 }
    if {$index >= [llength $values] - 1} { set index [expr {[llength $values] - 2}] }
    set lower [lindex $values $index]
    set upper [lindex $values [expr {$index + 1}]]
    set fraction [expr {($value - $lower) / double($upper - $lower)}]
    return [list $index [expr {min(1.0, max(0.0, $fraction))}]]
}

# A length within the edge tolerance of a grid value is taken at that value.
# Below grid_only_below any other length is refused.
proc ::casmire::table::length_fraction {table l index fraction} {
    variable edge
    variable grid_only_below
    set lengths [dict get $table grid l]
    set lower [lindex $lengths $index]
    set upper [lindex $lengths $index+1]
    if {abs($l - $lower) <= $edge} { return 0.0 }
    if {abs($l - $upper) <= $edge} { return 1.0 }
    if {$l < $grid_only_below} {
        error "[dict get $table device] [dict get $table corner]: L = $l um lies between the grid values\
            $lower and $upper um, and below $grid_only_below um only grid values of L are looked up"
    }
    return $fraction
}

# The table holds one device of W = width_um. Quantities that vary
# exponentially with the gate voltage are interpolated as logarithms where
# all 32 neighbours are positive, because linear steps of 20 mV miss weak
# inversion by several percent; the rest are interpolated linearly.
proc ::casmire::table::lookup {handle w l vgs vds vsb temp} {
    variable tables
    variable columns
    variable extensive
    variable exponential
    variable order
    if {![info exists tables($handle)]} { error "no table $handle" }
    set table $tables($handle)
    if {![string is double -strict $w] || $w <= 0} { error "width $w is not a width" }

    set coordinates [dict create temp $temp l $l vsb $vsb vds $vds vgs $vgs]
    set corners [list 0 1.0]
    foreach name $order {
        lassign [bracket $table $name [dict get $coordinates $name]] index fraction
        if {$name eq "l"} { set fraction [length_fraction $table $l $index $fraction] }
        set stride [dict get $table strides $name]
        set offset [expr {$index * $stride}]
        set next {}
        foreach {row weight} $corners {
            if {$fraction < 1.0} {
                lappend next [expr {$row + $offset}] [expr {$weight * (1.0 - $fraction)}]
            }
            if {$fraction > 0.0} {
                lappend next [expr {$row + $offset + $stride}] [expr {$weight * $fraction}]
            }
        }
        set corners $next
    }

    set fields [dict get $table fields]
    set data [dict get $table data]
    set points {}
    foreach {row weight} $corners {
        binary scan $data @[expr {$row * $fields * 8}]d$fields values
        lappend points $weight $values
    }
    set corners $points

    set scale [expr {double($w) / [dict get $table width]}]
    set result [dict create]
    set position 0
    foreach name $columns {
        if {$name eq "sweep"} { incr position; continue }
        if {[llength $corners] == 2} {
            set value [lindex $corners 1 $position]
            if {$name in $extensive} { set value [expr {$value * $scale}] }
            dict set result $name $value
            incr position
            continue
        }
        set positive [expr {$name in $exponential}]
        if {$positive} {
            foreach {weight values} $corners {
                if {[lindex $values $position] <= 0} { set positive 0; break }
            }
        }
        set sum 0.0
        if {$positive} {
            foreach {weight values} $corners {
                set sum [expr {$sum + $weight * log([lindex $values $position])}]
            }
            set value [expr {exp($sum)}]
        } else {
            foreach {weight values} $corners {
                set sum [expr {$sum + $weight * [lindex $values $position]}]
            }
            set value $sum
        }
        if {$name in $extensive} { set value [expr {$value * $scale}] }
        dict set result $name $value
        incr position
    }
    return $result
}

# solve

# VGS that gives a wanted gm/ID (1/V) or ID/W (A/um) at one L, VDS, VSB and
# temperature. gm/ID falls with VGS above its peak, so that branch is searched.
proc ::casmire::table::solve {handle what wanted l vds vsb temp} {
    variable tables
    if {![info exists tables($handle)]} { error "no table $handle" }
    set table $tables($handle)
    set name "[dict get $table device] [dict get $table corner]"
    if {![string is double -strict $wanted] || $wanted <= 0} {
        error "$name: wanted $what $wanted is not a positive number"
    }
    set gates [dict get $table grid vgs]
    switch -- $what {
        gmid {
            set best -1.0
            set low ""
            foreach gate $gates {
                set point [lookup $handle 1.0 $l $gate $vds $vsb $temp]
                if {[dict get $point id] <= 0} continue
                set ratio [expr {[dict get $point gm] / [dict get $point id]}]
                if {$ratio > $best} {
                    set best $ratio
                    set low $gate
                }
            }
            if {$low eq "" || $wanted > $best} {
                error [format "%s: gm/ID of %g is above the largest, %.3g, at L = %s, VDS = %s, VSB = %s, %s C" \
                    $name $wanted $best $l $vds $vsb $temp]
            }
            set high [lindex $gates end]
            set top [lookup $handle 1.0 $l $high $vds $vsb $temp]
            if {[dict get $top gm] / [dict get $top id] > $wanted} {
                error [format "%s: gm/ID of %g is not reached below VGS = %s V" $name $wanted $high]
            }
            set falling 1
        }
        idw {
            set low [lindex $gates 0]
            set high [lindex $gates end]
            set top [lookup $handle 1.0 $l $high $vds $vsb $temp]
            if {[dict get $top id] < $wanted} {
                error [format "%s: ID/W of %g A/um is not reached below VGS = %s V" $name $wanted $high]
            }
            set bottom [lookup $handle 1.0 $l $low $vds $vsb $temp]
            if {[dict get $bottom id] > $wanted} {
                error [format "%s: ID/W of %g A/um is below the current at VGS = %s V" $name $wanted $low]
            }
            set falling 0
        }
        default {
            error "solve takes gmid or idw, not $what"
        }
    }

    for {set step 0} {$step < 60 && $high - $low > 1e-7} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set point [lookup $handle 1.0 $l $middle $vds $vsb $temp]
        if {$what eq "gmid"} {
            set value [expr {[dict get $point id] > 0 ? [dict get $point gm] / [dict get $point id] : 1e9}]
        } else {
            set value [dict get $point id]
        }
        if {($value > $wanted) == $falling} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
