package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire schematic.tcl]

set cases [file join $root tests cases schematic]
set tiaPath [file join $root design tia tia.sch]
set pairPath [file join $root design tia tia_pair.sch]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] casmire_write_[pid]]

# bytes in, bytes out
proc readText {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# every line that differs, as {number old new}; the line counts must agree
proc changedLines {old new} {
    set oldLines [split $old \n]
    set newLines [split $new \n]
    if {[llength $oldLines] != [llength $newLines]} {
        error "line count [llength $oldLines] became [llength $newLines]"
    }
    set result {}
    foreach before $oldLines after $newLines {
        incr number
        if {$before ne $after} {
            lappend result [list $number $before $after]
        }
    }
    return $result
}

# the lines a rewrite should touch, found by reading the text line by line
# rather than with the reader under test
proc expectedLines {old sizes} {
    set result {}
    set name ""
    foreach line [split $old \n] {
        incr number
        if {[regexp {^C \{[^\}]*\} .*\{name=(\S+)} $line -> found]} {
            set name $found
            continue
        }
        if {[string index $line 0] eq "\}"} {
            set name ""
            continue
        }
        if {$name ne "" && [regexp {^(w|l|ng|m|b)=(.*)$} $line -> attribute value]
                && [dict exists $sizes $name $attribute]} {
            set written [dict get $sizes $name $attribute]
            if {$attribute in {w l}} {
                append written u
            }
            lappend result [list $number $line $attribute=$written]
        }
    }
    return $result
}

# size values cleared, so that everything else can be compared
proc masked {text} {
    regsub -all -line {^(w|l|ng|m|b)=.*$} $text {\1=} text
    return $text
}

# differences between two size dicts, compared as numbers
proc sizeDifferences {expected found} {
    set result {}
    if {[lsort [dict keys $expected]] ne [lsort [dict keys $found]]} {
        lappend result "instances {[lsort [dict keys $found]]}, expected {[lsort [dict keys $expected]]}"
        return $result
    }
    dict for {name values} $expected {
        if {[lsort [dict keys $values]] ne [lsort [dict keys [dict get $found $name]]]} {
            lappend result "$name has {[dict keys [dict get $found $name]]}"
            continue
        }
        dict for {attribute value} $values {
            set read [dict get $found $name $attribute]
            if {!($read == $value)} {
                lappend result "$name $attribute read $read, wrote $value"
            }
        }
    }
    return $result
}

# kit devices by name, read line by line rather than with the reader under test
proc kitInstances {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^C \{([^\}]*)\} .*\{name=([^\s\}]+)} $line -> symbol name]} {
            set device [file rootname [file tail $symbol]]
            if {$device in {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}} {
                dict set result $name $device
            }
        }
    }
    return $result
}

# today's size lines of every kit device, in um and as counts
proc lineSizes {text} {
    set kinds [kitInstances $text]
    set result {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^C \{[^\}]*\} .*\{name=([^\s\}]+)} $line -> found]} {
            set name [expr {[dict exists $kinds $found] ? $found : ""}]
            continue
        }
        if {[string index $line 0] eq "\}"} {
            set name ""
            continue
        }
        if {$name ne "" && [regexp {^(w|l|ng|m|b)=(.*)$} $line -> attribute value]} {
            if {$attribute in {w l}} {
                if {[regexp {^(.*)n$} $value -> number]} {
                    set value [expr {$number / 1000.0}]
                } elseif {![regexp {^(.*)u$} $value -> value]} {
                    error "$name $attribute=$value is neither in um nor in nm"
                }
            }
            dict set result $name $attribute $value
        }
    }
    return $result
}

# a number as plain decimal text, to 1 pm
proc decimal {value} {
    set text [string trimright [format %.6f $value] 0]
    return [string trimright $text .]
}

# A new size for every attribute of every kit device, each unlike today's and
# within the writer's rules: MOS fingers keep their width, and a cap_cmim side
# is halved so that it stays at 75 um or less.
proc newSizes {text} {
    set kinds [kitInstances $text]
    set result {}
    dict for {name size} [::casmire::schematic::sizes $text] {
        dict with size {}
        switch -- [dict get $kinds $name] {
            sg13_lv_nmos - sg13_lv_pmos {
                set new [list w [decimal [expr {$w * 2}]] l [decimal [expr {$l + 0.02}]] ng [expr {$ng * 2}] m [expr {$m + 1}]]
            }
            rppd {
                set new [list w [decimal [expr {$w + 0.1}]] l [decimal [expr {$l + 0.02}]] b [expr {$b + 1}] m [expr {$m + 1}]]
            }
            cap_cmim {
                set new [list w [decimal [expr {$w / 2.0}]] l [decimal [expr {$l / 2.0}]] m [expr {$m + 1}]]
            }
        }
        dict set result $name $new
        unset -nocomplain w l ng b m
    }
    return $result
}

proc attributeCount {sizes} {
    set count 0
    dict for {name values} $sizes { incr count [dict size $values] }
    return $count
}

set tiaText [readText $tiaPath]
set pairText [readText $pairPath]
set tiaToday [::casmire::schematic::sizes $tiaText $tiaPath]
set pairToday [::casmire::schematic::sizes $pairText $pairPath]
set tiaSizes [newSizes $tiaText]
set pairSizes [newSizes $pairText]
set tiaKinds [kitInstances $tiaText]
set pairKinds [kitInstances $pairText]

# one instance of each kind, the first in the file
proc firstOf {kinds wanted} {
    dict for {name device} $kinds {
        if {$device in $wanted} { return $name }
    }
    error "no instance of $wanted"
}
set mosName [firstOf $tiaKinds {sg13_lv_nmos sg13_lv_pmos}]
set mosType [dict get $tiaKinds $mosName]
set rppdName [firstOf $tiaKinds rppd]
set capName [firstOf $tiaKinds cap_cmim]
set pairMos [firstOf $pairKinds {sg13_lv_nmos sg13_lv_pmos}]
set pairType [dict get $pairKinds $pairMos]
set otherMos [firstOf [dict remove $tiaKinds $mosName] {sg13_lv_nmos sg13_lv_pmos}]

test schematic_write-1.1 {every kit device of tia.sch is sized, so the sizes list is complete} -body {
    expr {[lsort [dict keys $tiaToday]] eq [lsort [dict keys $tiaKinds]] && [dict size $tiaKinds] > 0}
} -result 1

test schematic_write-1.2 {every kit device of tia_pair.sch is sized} -body {
    expr {[lsort [dict keys $pairToday]] eq [lsort [dict keys $pairKinds]] && [dict size $pairKinds] > 0}
} -result 1

test schematic_write-1.3 {sizes reads tia.sch in um and as counts, as its size lines say} -body {
    list [sizeDifferences [lineSizes $tiaText] $tiaToday] [sizeDifferences [lineSizes $pairText] $pairToday]
} -result {{} {}}

test schematic_write-1.4 {the new sizes differ from today's in every attribute} -body {
    set same {}
    dict for {name values} [dict merge $tiaSizes $pairSizes] {
        dict for {attribute value} $values {
            if {$value == [dict get [dict merge $tiaToday $pairToday] $name $attribute]} { lappend same "$name $attribute" }
        }
    }
    set same
} -result {}

test schematic_write-2.1 {tia.sch: exactly the size lines change, each to the written value} -body {
    set new [::casmire::schematic::rewrite $tiaText $tiaSizes $tiaPath]
    set changed [changedLines $tiaText $new]
    list [expr {[llength $changed] == [attributeCount $tiaSizes]}] [expr {$changed eq [expectedLines $tiaText $tiaSizes]}]
} -result {1 1}

test schematic_write-2.2 {tia.sch: with the size values cleared, old and new text are equal} -body {
    set new [::casmire::schematic::rewrite $tiaText $tiaSizes $tiaPath]
    list [expr {$new ne $tiaText}] [expr {[masked $new] eq [masked $tiaText]}]
} -result {1 1}

test schematic_write-2.3 {tia.sch: reading the new text back gives what was written} -body {
    set new [::casmire::schematic::rewrite $tiaText $tiaSizes $tiaPath]
    sizeDifferences $tiaSizes [::casmire::schematic::sizes $new $tiaPath]
} -result {}

test schematic_write-2.4 {tia_pair.sch: exactly the size lines change, each to the written value} -body {
    set new [::casmire::schematic::rewrite $pairText $pairSizes $pairPath]
    set changed [changedLines $pairText $new]
    list [expr {[llength $changed] == [attributeCount $pairSizes]}] [expr {$changed eq [expectedLines $pairText $pairSizes]}]
} -result {1 1}

test schematic_write-2.5 {tia_pair.sch: with the size values cleared, old and new text are equal} -body {
    set new [::casmire::schematic::rewrite $pairText $pairSizes $pairPath]
    list [expr {$new ne $pairText}] [expr {[masked $new] eq [masked $pairText]}]
} -result {1 1}

test schematic_write-2.6 {tia_pair.sch: reading the new text back gives what was written} -body {
    set new [::casmire::schematic::rewrite $pairText $pairSizes $pairPath]
    sizeDifferences $pairSizes [::casmire::schematic::sizes $new $pairPath]
} -result {}

test schematic_write-2.7 {a line that sizes only one device changes only that line} -body {
    set length [decimal [expr {[dict get $tiaToday $rppdName l] + 2.4}]]
    set new [::casmire::schematic::rewrite $tiaText [list $rppdName [list l $length]] $tiaPath]
    set changed [changedLines $tiaText $new]
    list [llength $changed] [string match l=* [lindex $changed 0 1]] [expr {[lindex $changed 0 2] eq "l=${length}u"}]
} -result {1 1 1}

test schematic_write-3.1 {tia.sch rewritten with today's values is byte-identical} -body {
    string equal [::casmire::schematic::rewrite $tiaText [::casmire::schematic::sizes $tiaText $tiaPath] $tiaPath] $tiaText
} -result 1

test schematic_write-3.2 {tia_pair.sch rewritten with today's values is byte-identical} -body {
    string equal [::casmire::schematic::rewrite $pairText [::casmire::schematic::sizes $pairText $pairPath] $pairPath] $pairText
} -result 1

test schematic_write-3.3 {today's values in another spelling keep today's text} -body {
    set mos [dict get $tiaToday $mosName]
    set rppd [dict get $tiaToday $rppdName]
    set cap [dict get $tiaToday $capName]
    set same [list \
        $mosName [list w [format %e [dict get $mos w]] l [format %.6f [dict get $mos l]] \
            ng 0[dict get $mos ng] m +[dict get $mos m]] \
        $rppdName [list w [format %.4e [dict get $rppd w]] l +[format %.7f [dict get $rppd l]] b [dict get $rppd b] m 0[dict get $rppd m]] \
        $capName [list w [format %.8f [dict get $cap w]] l [format %e [dict get $cap l]] m [dict get $cap m]]]
    string equal [::casmire::schematic::rewrite $tiaText $same $tiaPath] $tiaText
} -result 1

test schematic_write-3.4 {an empty sizes dict gives tia.sch byte-identical} -body {
    string equal [::casmire::schematic::rewrite $tiaText {} $tiaPath] $tiaText
} -result 1

test schematic_write-3.5 {an empty sizes dict gives tia_pair.sch byte-identical} -body {
    string equal [::casmire::schematic::rewrite $pairText {} $pairPath] $pairText
} -result 1

test schematic_write-4.1 {spacing, quotes, tabs, nm suffix and one-line instances are kept} -body {
    set path [file join $cases spacing.sch]
    set sizes {M1 {w 2.4 l 0.15 ng 2 m 3} M2 {w 1.5 l 0.2} R1 {b 1} C1 {w 75 l 74.99}}
    string equal [::casmire::schematic::rewrite [readText $path] $sizes $path] [readText [file join $cases spacing_sized.sch]]
} -result 1

test schematic_write-4.2 {a value in nm is read back in um} -body {
    set path [file join $cases spacing.sch]
    dict get [::casmire::schematic::sizes [readText $path] $path] M2
} -result {w 4 l 0.26 ng 1 m 1}

test schematic_write-4.3 {numbers are written plain, without exponent or trailing zeros} -body {
    set mos [dict get $tiaToday $mosName]
    set width [expr {[dict get $mos w] * 2}]
    set length [expr {[dict get $mos l] + 0.02}]
    set fingers [expr {[dict get $mos ng] * 2}]
    set side [expr {[dict get $tiaToday $capName w] / 2.0}]
    set new [::casmire::schematic::rewrite $tiaText [list \
        $mosName [list w [format %e $width] l [format %.6f $length] ng 0$fingers] \
        $capName [list w [format %.3e $side]]] $tiaPath]
    expr {[lsort [lmap change [changedLines $tiaText $new] {lindex $change 2}]] eq
        [lsort [list w=[decimal $width]u l=[decimal $length]u ng=$fingers w=[decimal $side]u]]}
} -result 1

# finger width
test schematic_write-5.1 {a finger of 0.99 um is refused with the instance and path} -body {
    ::casmire::schematic::rewrite $tiaText [list $mosName {w 39.6 ng 40}] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $mosName: finger width 0.99 um is under 1 um"

test schematic_write-5.2 {a finger of 1.00 um is written} -body {
    set new [::casmire::schematic::rewrite $tiaText [list $mosName {w 40.00 ng 40}] $tiaPath]
    sizeDifferences [list $mosName [dict replace [dict get $tiaToday $mosName] w 40 ng 40]] \
        [dict filter [::casmire::schematic::sizes $new $tiaPath] key $mosName]
} -result {}

test schematic_write-5.3 {a finger of 1.005 um is refused as off the 10 nm grid} -body {
    ::casmire::schematic::rewrite $tiaText [list $mosName {w 40.2 ng 40}] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $mosName: finger width 1.005 um is not a multiple of 10 nm"

test schematic_write-5.4 {a finger of 1.01 um is written} -body {
    set new [::casmire::schematic::rewrite $tiaText [list $mosName {w 40.4 ng 40}] $tiaPath]
    sizeDifferences [list $mosName [dict replace [dict get $tiaToday $mosName] w 40.4 ng 40]] \
        [dict filter [::casmire::schematic::sizes $new $tiaPath] key $mosName]
} -result {}

test schematic_write-5.5 {more fingers under today's width is refused by the same rule} -body {
    set fingers [expr {int(floor([dict get $tiaToday $mosName w])) + 1}]
    ::casmire::schematic::rewrite $tiaText [list $mosName [list ng $fingers]] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $mosName: finger width 0.9* um is under 1 um"

test schematic_write-5.6 {the finger rule holds for the pair too} -body {
    ::casmire::schematic::rewrite $pairText [list $pairMos {w 63.36 ng 64}] $pairPath
} -returnCodes error -match glob -result "$pairPath:*: instance $pairMos: finger width 0.99 um is under 1 um"

test schematic_write-5.7 {a new width is checked against today's finger count} -body {
    set width [format %.3f [expr {[dict get $tiaToday $mosName ng] * 1.005}]]
    ::casmire::schematic::rewrite $tiaText [list $mosName [list w $width]] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $mosName: finger width 1.005 um is not a multiple of 10 nm"

test schematic_write-5.8 {a new width alone is written when today's finger count gives a legal finger} -body {
    set width [decimal [expr {[dict get $tiaToday $otherMos ng] * 1.45}]]
    set new [::casmire::schematic::rewrite $tiaText [list $otherMos [list w $width]] $tiaPath]
    set changed [changedLines $tiaText $new]
    list [llength $changed] [string match w=* [lindex $changed 0 1]] [expr {[lindex $changed 0 2] eq "w=${width}u"}]
} -result {1 1 1}

# cap_cmim side
test schematic_write-6.1 {a cap_cmim width of 75.01 um is refused} -body {
    ::casmire::schematic::rewrite $tiaText [list $capName {w 75.01}] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $capName: cap_cmim w 75.01 um is over 75 um"

test schematic_write-6.2 {a cap_cmim length of 75.01 um is refused} -body {
    ::casmire::schematic::rewrite $tiaText [list $capName {l 75.01}] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $capName: cap_cmim l 75.01 um is over 75 um"

test schematic_write-6.3 {a cap_cmim of 75 um by 75 um is written} -body {
    set new [::casmire::schematic::rewrite $tiaText [list $capName {w 75 l 75 m 3}] $tiaPath]
    dict get [::casmire::schematic::sizes $new $tiaPath] $capName
} -result {w 75 l 75 m 3}

# instances
test schematic_write-7.1 {an instance that is not in the text is refused} -body {
    ::casmire::schematic::rewrite $tiaText [list $mosName {m 2} M9 {w 10}] $tiaPath
} -returnCodes error -result "$tiaPath: no instance named M9"

test schematic_write-7.2 {two instances of one name are refused} -body {
    set path [file join $cases twice.sch]
    ::casmire::schematic::rewrite [readText $path] {M1 {w 3}} $path
} -returnCodes error -result "[file join $cases twice.sch]:15: instance M1 is named twice (also at line 7)"

test schematic_write-7.3 {sizes refuses two instances of one name} -body {
    set path [file join $cases twice.sch]
    ::casmire::schematic::sizes [readText $path] $path
} -returnCodes error -result "[file join $cases twice.sch]:15: instance M1 is named twice (also at line 7)"

test schematic_write-7.4 {a repeated name elsewhere does not stop a rewrite of a single one} -body {
    set path [file join $cases twice.sch]
    set new [::casmire::schematic::rewrite [readText $path] {M3 {w 3}} $path]
    lmap change [changedLines [readText $path] $new] {lrange $change 1 2}
} -result {{w=2u w=3u}}

test schematic_write-7.5 {an instance of a symbol with no size attributes is refused} -body {
    ::casmire::schematic::rewrite $tiaText {xpair {w 10}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance xpair of tia/tia_pair.sym has no size attributes"

# attributes
test schematic_write-8.1 {ng is refused on rppd} -body {
    ::casmire::schematic::rewrite $tiaText [list $rppdName {ng 2}] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $rppdName: ng is not a size attribute of rppd (only w l b m)"

test schematic_write-8.2 {b is refused on a MOS device} -body {
    ::casmire::schematic::rewrite $tiaText [list $mosName {b 1}] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $mosName: b is not a size attribute of $mosType (only w l ng m)"

test schematic_write-8.3 {ng is refused on cap_cmim} -body {
    ::casmire::schematic::rewrite $tiaText [list $capName {ng 2}] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $capName: ng is not a size attribute of cap_cmim (only w l m)"

test schematic_write-8.4 {model is not a size attribute} -body {
    ::casmire::schematic::rewrite $pairText [list $pairMos {model sg13_lv_pmos}] $pairPath
} -returnCodes error -match glob -result "$pairPath:*: instance $pairMos: model is not a size attribute of $pairType (only w l ng m)"

test schematic_write-8.5 {an attribute the instance lacks today is refused} -body {
    set path [file join $cases incomplete.sch]
    ::casmire::schematic::rewrite [readText $path] {M1 {m 2}} $path
} -returnCodes error -result "[file join $cases incomplete.sch]:7: instance M1 has no attribute m to rewrite"

test schematic_write-8.6 {sizes refuses a kit device without one of its size attributes} -body {
    set path [file join $cases incomplete.sch]
    ::casmire::schematic::sizes [readText $path] $path
} -returnCodes error -result "[file join $cases incomplete.sch]:7: instance M1 has no attribute m"

test schematic_write-8.7 {a width with no u or n suffix cannot be rewritten} -body {
    set path [file join $cases incomplete.sch]
    ::casmire::schematic::rewrite [readText $path] {M2 {w 3}} $path
} -returnCodes error -result "[file join $cases incomplete.sch]:14: instance M2: w=2e-6 has no u or n suffix to keep"

# values
foreach {number kind sizes message} {
    1 mos {w 0} {w '0' is not a positive finite decimal number}
    2 mos {w -200} {w '-200' is not a positive finite decimal number}
    3 mos {l abc} {l 'abc' is not a positive finite decimal number}
    4 mos {l Inf} {l 'Inf' is not a positive finite decimal number}
    5 mos {l 1e999} {l '1e999' is not a positive finite decimal number}
    6 mos {l 0x10} {l '0x10' is not a positive finite decimal number}
    7 mos {l 0.5um} {l '0.5um' is not a positive finite decimal number}
    8 mos {l {}} {l '' is not a positive finite decimal number}
    9 mos {ng 40.5} {ng '40.5' is not an integer of 1 or more}
    10 mos {ng 0} {ng '0' is not an integer of 1 or more}
    11 mos {m 0} {m '0' is not an integer of 1 or more}
    12 mos {m 2.0} {m '2.0' is not an integer of 1 or more}
    13 rppd {b -1} {b '-1' is not an integer of 0 or more}
    14 rppd {b 1.5} {b '1.5' is not an integer of 0 or more}
    15 cap {m -2} {m '-2' is not an integer of 1 or more}
} {
    set name [set ${kind}Name]
    test schematic_write-9.$number "$kind $sizes is refused" -body {
        ::casmire::schematic::rewrite $tiaText [list $name $sizes] $tiaPath
    } -returnCodes error -match glob -result "$tiaPath:*: instance $name: $message"
}

test schematic_write-9.16 {b may be 0} -body {
    set new [::casmire::schematic::rewrite $tiaText [list $rppdName {b 0}] $tiaPath]
    sizeDifferences [list $rppdName [dict replace [dict get $tiaToday $rppdName] b 0]] \
        [dict filter [::casmire::schematic::sizes $new $tiaPath] key $rppdName]
} -result {}

test schematic_write-9.17 {a sizes entry that is not a dict is refused} -body {
    ::casmire::schematic::rewrite $tiaText [list $mosName {w 10 l}] $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance $mosName: sizes 'w 10 l' are not a dict"

test schematic_write-9.18 {sizes that are not a dict are refused} -body {
    ::casmire::schematic::rewrite $tiaText [list $mosName] $tiaPath
} -returnCodes error -result "$tiaPath: sizes are not a dict of instance names"

# unreadable text
test schematic_write-10.1 {an unterminated brace is refused with the path} -body {
    set path [file join $cases unterminated.sch]
    ::casmire::schematic::rewrite [readText $path] {M1 {w 3}} $path
} -returnCodes error -result "[file join $cases unterminated.sch]:7: unterminated brace"

test schematic_write-10.2 {an unterminated brace is refused even with no sizes} -body {
    set path [file join $cases unterminated.sch]
    ::casmire::schematic::rewrite [readText $path] {} $path
} -returnCodes error -result "[file join $cases unterminated.sch]:7: unterminated brace"

test schematic_write-10.3 {sizes refuses an unterminated brace} -body {
    set path [file join $cases unterminated.sch]
    ::casmire::schematic::sizes [readText $path] $path
} -returnCodes error -result "[file join $cases unterminated.sch]:7: unterminated brace"

test schematic_write-10.4 {a text without the xschem version record is refused} -body {
    set path [file join $cases no_version.sch]
    ::casmire::schematic::rewrite [readText $path] {M1 {w 3}} $path
} -returnCodes error -result "[file join $cases no_version.sch]: not an xschem file (no version record)"

test schematic_write-10.5 {an empty text is refused} -body {
    ::casmire::schematic::rewrite "" {} empty.sch
} -returnCodes error -result "empty.sch: not an xschem file (no version record)"

# xschem netlists the rewritten pair of schematics from a copy of design/
proc netlistSizes {netlist} {
    set result {}
    foreach line [split $netlist \n] {
        if {![regexp {^X(\S+) .* (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim) (.*)$} $line -> name model parameters]} {
            continue
        }
        foreach parameter $parameters {
            if {![regexp {^(w|l|ng|m|b)=(.*)$} $parameter -> attribute value]} {
                error "unexpected parameter '$parameter' on X$name"
            }
            if {$attribute in {w l}} {
                if {[string index $value end] ne "u"} {
                    error "X$name $attribute=$value is not in um"
                }
                set value [string range $value 0 end-1]
            }
            dict set result $name $attribute $value
        }
    }
    return $result
}

test schematic_write-11.1 {xschem netlists the rewritten tia.sch with the new sizes of both cells} -setup {
    file mkdir [file join $scratch tia] [file join $scratch out]
    file copy [file join $root design xschemrc] $scratch
    foreach symbol {tia.sym tia_pair.sym} {
        file copy [file join $root design tia $symbol] [file join $scratch tia]
    }
    writeText [file join $scratch tia tia.sch] [::casmire::schematic::rewrite $tiaText $tiaSizes $tiaPath]
    writeText [file join $scratch tia tia_pair.sch] [::casmire::schematic::rewrite $pairText $pairSizes $pairPath]
    set here [pwd]
    cd $scratch
} -body {
    exec xschem -n -s -q -x -r --rcfile [file join $scratch xschemrc] \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o [file join $scratch out] -N tia.spice [file join $scratch tia tia.sch] 2>@1
    set netlist [readText [file join $scratch out tia.spice]]
    list [regexp -line {^\.subckt tia } $netlist] [regexp -line {^\.subckt tia_pair } $netlist] \
        [string match *MISSING* $netlist] \
        [sizeDifferences [dict merge $tiaSizes $pairSizes] [netlistSizes $netlist]]
} -cleanup {
    cd $here
    file delete -force $scratch
} -result {1 1 0 {}}

cleanupTests
