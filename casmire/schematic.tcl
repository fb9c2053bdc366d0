namespace eval ::casmire::schematic {
    namespace export records attributes pins ports compare check rewrite sizes

    # field count after the tag, for records of fixed length
    variable arity {v 1 G 1 K 1 V 1 S 1 E 1 F 1 L 6 B 6 A 7 T 8 N 5 C 6}
    variable pinlayer 5
    variable portsymbols {ipin opin iopin}

    # size attributes of the kit devices, in the order sizes reports them
    variable devices {
        sg13_lv_nmos {w l ng m}
        sg13_lv_pmos {w l ng m}
        rppd {w l b m}
        cap_cmim {w l m}
    }
    variable lengths {w l}
    variable mosfets {sg13_lv_nmos sg13_lv_pmos}
    variable finger 1.0
    variable grid 0.01
    variable side 75.0
    variable tolerance 1e-9
}

proc ::casmire::schematic::Fail {path line message} {
    return -code error -errorcode {CASMIRE SCHEMATIC} "$path:$line: $message"
}

# a backslash-escaped brace does not count
proc ::casmire::schematic::Braced {text start path line} {
    set depth 0
    set length [string length $text]
    for {set i $start} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\\" { incr i }
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [list [string range $text [expr {$start + 1}] [expr {$i - 1}]] [expr {$i + 1}]]
                }
            }
        }
    }
    Fail $path $line "unterminated brace"
}

proc ::casmire::schematic::Number {value path line} {
    if {![string is double -strict $value]} {
        Fail $path $line "expected a number, found '$value'"
    }
}

proc ::casmire::schematic::records {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {CASMIRE SCHEMATIC} "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    return [lmap record [Parse $text $path] {lrange $record 0 2}]
}

# each record also carries the text offset of every field
proc ::casmire::schematic::Parse {text path} {
    variable arity

    set result {}
    set length [string length $text]
    set line 1
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        if {$char eq "\n"} {
            incr line
            incr i
            continue
        }
        if {[string is space $char]} {
            incr i
            continue
        }

        # tag, words and braced fields up to the end of the line
        set first $line
        set tag $char
        set fields {}
        set starts {}
        incr i
        while {$i < $length} {
            set char [string index $text $i]
            if {$char eq "\n"} {
                break
            }
            if {[string is space $char]} {
                incr i
            } elseif {$char eq "\{"} {
                lassign [Braced $text $i $path $line] field next
                incr line [regexp -all {\n} $field]
                lappend fields $field
                lappend starts [expr {$i + 1}]
                set i $next
            } else {
                regexp -start $i -indices {[^\s\{]*} $text span
                lappend fields [string range $text $i [lindex $span 1]]
                lappend starts $i
                set i [expr {[lindex $span 1] + 1}]
            }
        }

        if {$tag eq "P"} {
            if {[llength $fields] < 3} {
                Fail $path $first "short polygon record"
            }
            set count [lindex $fields 1]
            if {![string is integer -strict $count] || [llength $fields] != 2 * $count + 3} {
                Fail $path $first "polygon point count does not match its coordinates"
            }
            set numbers [lrange $fields 0 end-1]
        } elseif {[dict exists $arity $tag]} {
            if {[llength $fields] != [dict get $arity $tag]} {
                Fail $path $first "record $tag has [llength $fields] fields, expected [dict get $arity $tag]"
            }
            switch -- $tag {
                T { set numbers [lrange $fields 1 end-1] }
                C { set numbers [lrange $fields 1 end-1] }
                L - B - A - N { set numbers [lrange $fields 0 end-1] }
                default { set numbers {} }
            }
        } else {
            # embedded symbols ([ ... ]) are refused along with any unknown tag
            Fail $path $first "unparsed record starting with '$tag'"
        }
        foreach value $numbers {
            Number $value $path $first
        }

        if {$tag eq "v" && [string match "xschem version=*" [lindex $fields 0]]} {
            set versioned 1
        }
        lappend result [list $first $tag $fields $starts]
    }

    if {![info exists versioned]} {
        return -code error -errorcode {CASMIRE SCHEMATIC} "$path: not an xschem file (no version record)"
    }
    return $result
}

# the first of a repeated key wins, as in xschem
proc ::casmire::schematic::attributes {text {path -} {line 0}} {
    dict map {key entry} [Attributes $text $path $line] {lindex $entry 0}
}

# key -> {value first last}, where first and last bound the raw value text
# (inside the quotes of a quoted value)
proc ::casmire::schematic::Attributes {text path line} {
    set result {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        if {[string is space [string index $text $i]]} {
            incr i
            continue
        }
        if {![regexp -start $i -indices {[^\s=]+=} $text span] || [lindex $span 0] != $i} {
            Fail $path $line "malformed attribute near '[string range $text $i [expr {$i + 20}]]'"
        }
        set key [string range $text $i [expr {[lindex $span 1] - 1}]]
        set i [expr {[lindex $span 1] + 1}]

        if {[string index $text $i] eq "\""} {
            set value ""
            incr i
            set first $i
            while {1} {
                if {$i >= $length} {
                    Fail $path $line "unterminated quote in attribute $key"
                }
                set char [string index $text $i]
                if {$char eq "\\"} {
                    append value [string index $text [incr i]]
                } elseif {$char eq "\""} {
                    set last [expr {$i - 1}]
                    incr i
                    break
                } else {
                    append value $char
                }
                incr i
            }
        } else {
            regexp -start $i -indices {[^\s]*} $text span
            set first $i
            set last [lindex $span 1]
            set value [string range $text $first $last]
            set i [expr {$last + 1}]
        }

        if {![dict exists $result $key]} {
            dict set result $key [list $value $first $last]
        }
    }
    return $result
}

# file order, or sim_pinnumber order when every entry carries one
proc ::casmire::schematic::Ordered {path entries what} {
    if {$entries eq ""} {
        return -code error -errorcode {CASMIRE SCHEMATIC} "$path: no ${what}s"
    }
    set numbered {}
    foreach entry $entries {
        lassign $entry line name number
        if {$number ne ""} {
            if {![string is integer -strict $number]} {
                Fail $path $line "$what $name has sim_pinnumber '$number'"
            }
            lappend numbered $entry
        }
    }
    if {[llength $numbered] == 0} {
        return [lmap entry $entries {lindex $entry 1}]
    }
    if {[llength $numbered] != [llength $entries]} {
        return -code error -errorcode {CASMIRE SCHEMATIC} \
            "$path: only [llength $numbered] of [llength $entries] ${what}s carry sim_pinnumber"
    }
    return [lmap entry [lsort -integer -index 2 $entries] {lindex $entry 1}]
}

proc ::casmire::schematic::pins {path} {
    variable pinlayer

    set entries {}
    foreach record [records $path] {
        lassign $record line tag fields
        if {$tag ne "B" || [lindex $fields 0] != $pinlayer} {
            continue
        }
        set properties [attributes [lindex $fields end] $path $line]
        if {![dict exists $properties name] || [dict get $properties name] eq ""} {
            Fail $path $line "pin without a name"
        }
        set number [expr {[dict exists $properties sim_pinnumber] ? [dict get $properties sim_pinnumber] : ""}]
        lappend entries [list $line [dict get $properties name] $number]
    }
    return [Ordered $path $entries pin]
}

proc ::casmire::schematic::ports {path} {
    variable portsymbols

    set entries {}
    foreach record [records $path] {
        lassign $record line tag fields
        if {$tag ne "C" || [file rootname [file tail [lindex $fields 0]]] ni $portsymbols} {
            continue
        }
        set properties [attributes [lindex $fields end] $path $line]
        if {![dict exists $properties lab] || [dict get $properties lab] eq ""} {
            Fail $path $line "port without a lab attribute"
        }
        set number [expr {[dict exists $properties sim_pinnumber] ? [dict get $properties sim_pinnumber] : ""}]
        lappend entries [list $line [dict get $properties lab] $number]
    }
    return [Ordered $path $entries port]
}

proc ::casmire::schematic::compare {symbol schematic} {
    set pinlist [pins $symbol]
    set portlist [ports $schematic]

    set differences {}
    foreach {names owner} [list $pinlist symbol $portlist schematic] {
        foreach name [lsort -unique $names] {
            set count [llength [lsearch -all -exact $names $name]]
            if {$count > 1} {
                lappend differences "$name appears $count times in the $owner"
            }
        }
    }
    foreach name $pinlist {
        if {$name ni $portlist} {
            lappend differences "pin $name of the symbol is not a port of the schematic"
        }
    }
    foreach name $portlist {
        if {$name ni $pinlist} {
            lappend differences "port $name of the schematic is not a pin of the symbol"
        }
    }
    if {$differences eq "" && $pinlist ne $portlist} {
        lappend differences "order differs: symbol {$pinlist}, schematic {$portlist}"
    }
    return $differences
}

proc ::casmire::schematic::check {symbol schematic} {
    set differences [compare $symbol $schematic]
    if {$differences ne ""} {
        return -code error -errorcode {CASMIRE SCHEMATIC MISMATCH} \
            "$symbol does not match $schematic:\n  [join $differences "\n  "]"
    }
    return [pins $symbol]
}

# plain decimal text of a double, from its shortest round-trip form
proc ::casmire::schematic::Plain {number} {
    regexp {^(\d+)(?:\.(\d*))?(?:e([+-]?\d+))?$} [expr {double($number)}] -> whole fraction exponent
    set places 0
    if {$exponent ne ""} {
        scan $exponent %d places
    }
    set digits $whole$fraction
    set point [expr {[string length $whole] + $places}]
    if {$point <= 0} {
        set digits [string repeat 0 [expr {1 - $point}]]$digits
        set point 1
    }
    if {$point > [string length $digits]} {
        append digits [string repeat 0 [expr {$point - [string length $digits]}]]
    }
    set integer [string trimleft [string range $digits 0 [expr {$point - 1}]] 0]
    set fraction [string trimright [string range $digits $point end] 0]
    if {$integer eq ""} {
        set integer 0
    }
    if {$fraction eq ""} {
        return $integer
    }
    return $integer.$fraction
}

# positive finite decimal in plain form, or empty
proc ::casmire::schematic::Decimal {text} {
    if {![regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return ""
    }
    # scan rather than expr, which reads a leading zero as octal
    scan $text %f number
    if {!($number > 0.0 && $number <= 1.7976931348623157e308)} {
        return ""
    }
    return [Plain $number]
}

# non-negative integer without leading zeros, or empty
proc ::casmire::schematic::Count {text} {
    if {![regexp {^\+?([0-9]+)$} $text -> digits]} {
        return ""
    }
    set digits [string trimleft $digits 0]
    return [expr {$digits eq "" ? 0 : $digits}]
}

# a length as xschem holds it (200u, 260n), read as {um suffix}, or empty
proc ::casmire::schematic::Length {text} {
    if {![regexp {^(.*[0-9.])([unUN])$} $text -> number suffix]} {
        return ""
    }
    set number [Decimal $number]
    if {$number eq ""} {
        return ""
    }
    if {[string tolower $suffix] eq "n"} {
        set number [Plain ${number}e-3]
    }
    return [list $number $suffix]
}

# every instance record: line, symbol, kit device (or empty), name (or empty)
# and its attributes as key -> {value first last} with offsets into the text
proc ::casmire::schematic::Instances {text path} {
    variable devices

    set result {}
    foreach record [Parse $text $path] {
        lassign $record line tag fields starts
        if {$tag ne "C"} {
            continue
        }
        set offset [lindex $starts end]
        set properties [dict map {key entry} [Attributes [lindex $fields end] $path $line] {
            lassign $entry value first last
            list $value [expr {$offset + $first}] [expr {$offset + $last}]
        }]
        set symbol [lindex $fields 0]
        set device [file rootname [file tail $symbol]]
        if {![dict exists $devices $device]} {
            set device ""
        }
        set name [expr {[dict exists $properties name] ? [lindex [dict get $properties name] 0] : ""}]
        lappend result [dict create line $line symbol $symbol device $device name $name attributes $properties]
    }
    return $result
}

# name -> instance; a name used twice is refused only when it is asked for,
# because xschem tolerates repeated names on labels
proc ::casmire::schematic::Named {instances} {
    set result {}
    foreach instance $instances {
        set name [dict get $instance name]
        if {$name ne ""} {
            dict lappend result $name $instance
        }
    }
    return $result
}

proc ::casmire::schematic::Single {named name path} {
    set found [dict get $named $name]
    if {[llength $found] > 1} {
        Fail $path [dict get [lindex $found 1] line] \
            "instance $name is named twice (also at line [dict get [lindex $found 0] line])"
    }
    return [lindex $found 0]
}

# the value of a size attribute in um or as a count, or empty when unreadable
proc ::casmire::schematic::Current {attribute text} {
    variable lengths
    if {$attribute in $lengths} {
        return [lindex [Length $text] 0]
    }
    return [Count $text]
}

proc ::casmire::schematic::sizes {text {path -}} {
    variable devices

    set instances [Instances $text $path]
    set named [Named $instances]

    set result {}
    foreach instance $instances {
        set device [dict get $instance device]
        if {$device eq ""} {
            continue
        }
        set line [dict get $instance line]
        set name [dict get $instance name]
        if {$name eq ""} {
            Fail $path $line "$device instance without a name"
        }
        Single $named $name $path
        set properties [dict get $instance attributes]
        foreach attribute [dict get $devices $device] {
            if {![dict exists $properties $attribute]} {
                Fail $path $line "instance $name has no attribute $attribute"
            }
            set written [lindex [dict get $properties $attribute] 0]
            set value [Current $attribute $written]
            if {$value eq ""} {
                Fail $path $line "instance $name: cannot read $attribute=$written"
            }
            dict set result $name $attribute $value
        }
    }
    return $result
}

proc ::casmire::schematic::rewrite {text sizes {path -}} {
    variable devices
    variable lengths
    variable mosfets
    variable finger
    variable grid
    variable side
    variable tolerance

    if {[catch {dict size $sizes}]} {
        return -code error -errorcode {CASMIRE SCHEMATIC} "$path: sizes are not a dict of instance names"
    }
    set named [Named [Instances $text $path]]

    set edits {}
    dict for {name values} $sizes {
        if {![dict exists $named $name]} {
            return -code error -errorcode {CASMIRE SCHEMATIC} "$path: no instance named $name"
        }
        set instance [Single $named $name $path]
        set line [dict get $instance line]
        set device [dict get $instance device]
        set properties [dict get $instance attributes]
        if {[catch {dict size $values}]} {
            Fail $path $line "instance $name: sizes '$values' are not a dict"
        }
        if {$device eq ""} {
            Fail $path $line "instance $name of [dict get $instance symbol] has no size attributes"
        }
        set allowed [dict get $devices $device]

        # new values, checked one by one
        set final {}
        dict for {attribute value} $values {
            if {$attribute ni $allowed} {
                Fail $path $line "instance $name: $attribute is not a size attribute of $device (only $allowed)"
            }
            if {![dict exists $properties $attribute]} {
                Fail $path $line "instance $name has no attribute $attribute to rewrite"
            }
            if {$attribute in $lengths} {
                set number [Decimal $value]
                if {$number eq ""} {
                    Fail $path $line "instance $name: $attribute '$value' is not a positive finite decimal number"
                }
            } else {
                set number [Count $value]
                set least [expr {$attribute eq "b" ? 0 : 1}]
                if {$number eq "" || $number < $least} {
                    Fail $path $line "instance $name: $attribute '$value' is not an integer of $least or more"
                }
            }
            dict set final $attribute $number
        }

        # the device as it will stand, so unchanged attributes are checked too
        set needed {}
        if {$device in $mosfets} {
            set needed {w ng}
        } elseif {$device eq "cap_cmim"} {
            set needed {w l}
        }
        foreach attribute $needed {
            if {[dict exists $final $attribute]} {
                continue
            }
            set written [lindex [dict get $properties $attribute] 0]
            set number [Current $attribute $written]
            if {$number eq ""} {
                Fail $path $line "instance $name: cannot read $attribute=$written"
            }
            dict set final $attribute $number
        }
        if {$device in $mosfets} {
            set width [expr {double([dict get $final w]) / [dict get $final ng]}]
            set steps [expr {$width / $grid}]
            if {$width < $finger - $tolerance} {
                Fail $path $line "instance $name: finger width [Plain [format %.6f $width]] um is under [Plain $finger] um"
            }
            if {abs($steps - round($steps)) > $tolerance / $grid} {
                Fail $path $line "instance $name: finger width [Plain [format %.6f $width]] um is not a multiple of 10 nm"
            }
        }
        if {$device eq "cap_cmim"} {
            foreach attribute {w l} {
                if {[dict get $final $attribute] > $side + $tolerance} {
                    Fail $path $line "instance $name: cap_cmim $attribute [dict get $final $attribute] um is over [Plain $side] um"
                }
            }
        }

        # an equal value keeps its text, so today's sizes give the same bytes
        dict for {attribute value} $values {
            lassign [dict get $properties $attribute] old first last
            set number [dict get $final $attribute]
            if {$attribute in $lengths} {
                set current [Length $old]
                if {$current eq ""} {
                    Fail $path $line "instance $name: $attribute=$old has no u or n suffix to keep"
                }
                lassign $current was suffix
                if {$was eq $number} {
                    continue
                }
                if {[string tolower $suffix] eq "n"} {
                    set number [Plain ${number}e3]
                }
                append number $suffix
            } elseif {[Count $old] eq $number} {
                continue
            }
            lappend edits [list $first $last $number]
        }
    }

    # from the end, so earlier offsets stay valid
    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit first last number
        set text [string range $text 0 [expr {$first - 1}]]$number[string range $text [expr {$last + 1}] end]
    }
    return $text
}
