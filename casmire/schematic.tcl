namespace eval ::casmire::schematic {
    namespace export records attributes pins ports compare check

    # field count after the tag, for records of fixed length
    variable arity {v 1 G 1 K 1 V 1 S 1 E 1 F 1 L 6 B 6 A 7 T 8 N 5 C 6}
    variable pinlayer 5
    variable portsymbols {ipin opin iopin}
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
    variable arity

    if {![file isfile $path]} {
        return -code error -errorcode {CASMIRE SCHEMATIC} "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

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
                set i $next
            } else {
                regexp -start $i -indices {[^\s\{]*} $text span
                lappend fields [string range $text $i [lindex $span 1]]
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
        lappend result [list $first $tag $fields]
    }

    if {![info exists versioned]} {
        return -code error -errorcode {CASMIRE SCHEMATIC} "$path: not an xschem file (no version record)"
    }
    return $result
}

# the first of a repeated key wins, as in xschem
proc ::casmire::schematic::attributes {text {path -} {line 0}} {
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
            while {1} {
                if {$i >= $length} {
                    Fail $path $line "unterminated quote in attribute $key"
                }
                set char [string index $text $i]
                if {$char eq "\\"} {
                    append value [string index $text [incr i]]
                } elseif {$char eq "\""} {
                    incr i
                    break
                } else {
                    append value $char
                }
                incr i
            }
        } else {
            regexp -start $i -indices {[^\s]*} $text span
            set value [string range $text $i [lindex $span 1]]
            set i [expr {[lindex $span 1] + 1}]
        }

        if {![dict exists $result $key]} {
            dict set result $key $value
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
