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

# a new size for every attribute of every kit device, each unlike today's
set tiaSizes {
    M3a {w 210 l 0.52 ng 42 m 4}
    M3b {w 210 l 0.52 ng 42 m 2}
    M4b {w 210 l 0.52 ng 42 m 2}
    M4a {w 210 l 0.52 ng 42 m 4}
    Mc1 {w 840 l 0.26 ng 168 m 2}
    Mn1 {w 176 l 0.4 ng 32 m 2}
    Mk1 {w 4.5 l 0.6 ng 3 m 20}
    Mc2 {w 840 l 0.26 ng 168 m 2}
    Mn2 {w 176 l 0.4 ng 32 m 2}
    Mk2 {w 4.5 l 0.6 ng 3 m 20}
    Mr {w 9 l 1.2 ng 2 m 2}
    Mt {w 9 l 1.2 ng 2 m 60}
    Mq1 {w 3.3 l 0.45 ng 3 m 2}
    Mq2 {w 25 l 0.3 ng 5 m 2}
    Mb1 {w 9 l 1.2 ng 2 m 3}
    Mpd {w 18 l 0.6 ng 2 m 2}
    Mb2 {w 9 l 1.2 ng 2 m 3}
    Mps {w 18 l 0.6 ng 2 m 2}
    Mbn {w 2.02 l 2 ng 2 m 2}
    Mlm {w 12 l 0.7 ng 3 m 2}
    Md {w 5 l 0.55 ng 2 m 3}
    Mla {w 12 l 0.7 ng 3 m 2}
    Ma {w 24 l 0.45 ng 2 m 2}
    Mb {w 24 l 0.45 ng 2 m 2}
    Mct {w 9 l 1.2 ng 2 m 5}
    Mlb {w 12 l 0.7 ng 3 m 2}
    Rs1 {w 0.6 l 52.5 b 4 m 2}
    Rs2 {w 0.6 l 52.5 b 4 m 2}
    Rt {w 0.6 l 40.25 b 2 m 2}
    Rb {w 0.6 l 66.75 b 2 m 2}
    Mpu {w 2.4 l 1.1 ng 2 m 2}
    Msd {w 2.4 l 0.6 ng 2 m 2}
    Msu1 {w 6 l 0.3 ng 2 m 2}
    Msu2 {w 6 l 0.3 ng 2 m 2}
    RF1 {w 2.5 l 12.4 b 1 m 2}
    RF2 {w 2.5 l 12.4 b 1 m 2}
    C1 {w 20.5 l 20.5 m 2}
    C2 {w 74.5 l 74.5 m 6}
    C3 {w 70 l 70 m 2}
    C4 {w 70 l 70 m 2}
    Cf1 {w 12.25 l 12.25 m 2}
    Cf2 {w 12.25 l 12.25 m 2}
}

set pairSizes {
    M1a {w 840 l 0.3 ng 168 m 2}
    M1b {w 840 l 0.3 ng 168 m 2}
    M2a {w 840 l 0.3 ng 168 m 2}
    M2b {w 840 l 0.3 ng 168 m 2}
    MD1 {w 13.2 l 0.3 ng 3 m 2}
    MD2 {w 13.2 l 0.3 ng 3 m 2}
    MD3 {w 13.2 l 0.3 ng 3 m 2}
    MD4 {w 13.2 l 0.3 ng 3 m 2}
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

set tiaText [readText $tiaPath]
set pairText [readText $pairPath]

test schematic_write-1.1 {every kit device of tia.sch is sized, so the sizes list is complete} -body {
    lsort [dict keys [::casmire::schematic::sizes $tiaText $tiaPath]]
} -result [lsort [dict keys $tiaSizes]]

test schematic_write-1.2 {every kit device of tia_pair.sch is sized} -body {
    lsort [dict keys [::casmire::schematic::sizes $pairText $pairPath]]
} -result [lsort [dict keys $pairSizes]]

test schematic_write-1.3 {sizes reads tia.sch in um and as counts} -body {
    set read [::casmire::schematic::sizes $tiaText $tiaPath]
    list [dict get $read M3a] [dict get $read Rs1] [dict get $read C1]
} -result {{w 200 l 0.5 ng 40 m 3} {w 0.5 l 48 b 3 m 1} {w 18.3 l 18.3 m 1}}

test schematic_write-2.1 {tia.sch: exactly the size lines change, each to the written value} -body {
    set new [::casmire::schematic::rewrite $tiaText $tiaSizes $tiaPath]
    set changed [changedLines $tiaText $new]
    list [llength $changed] [expr {$changed eq [expectedLines $tiaText $tiaSizes]}]
} -result {162 1}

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
    list [llength $changed] [expr {$changed eq [expectedLines $pairText $pairSizes]}]
} -result {32 1}

test schematic_write-2.5 {tia_pair.sch: with the size values cleared, old and new text are equal} -body {
    set new [::casmire::schematic::rewrite $pairText $pairSizes $pairPath]
    list [expr {$new ne $pairText}] [expr {[masked $new] eq [masked $pairText]}]
} -result {1 1}

test schematic_write-2.6 {tia_pair.sch: reading the new text back gives what was written} -body {
    set new [::casmire::schematic::rewrite $pairText $pairSizes $pairPath]
    sizeDifferences $pairSizes [::casmire::schematic::sizes $new $pairPath]
} -result {}

test schematic_write-2.7 {a line that sizes only one device changes only that line} -body {
    set new [::casmire::schematic::rewrite $tiaText {RF1 {l 12.4}} $tiaPath]
    lmap change [changedLines $tiaText $new] {lrange $change 1 2}
} -result {{l=10u l=12.4u}}

test schematic_write-3.1 {tia.sch rewritten with today's values is byte-identical} -body {
    string equal [::casmire::schematic::rewrite $tiaText [::casmire::schematic::sizes $tiaText $tiaPath] $tiaPath] $tiaText
} -result 1

test schematic_write-3.2 {tia_pair.sch rewritten with today's values is byte-identical} -body {
    string equal [::casmire::schematic::rewrite $pairText [::casmire::schematic::sizes $pairText $pairPath] $pairPath] $pairText
} -result 1

test schematic_write-3.3 {today's values in another spelling keep today's text} -body {
    set same {M3a {w 200.0 l 0.50 ng 040 m +3} Rs1 {w 5e-1 l 48.000 b 3 m 1} C2 {w 75.0 l 7.5e1 m 5}}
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
    set new [::casmire::schematic::rewrite $tiaText {M3a {w 8.4e2 l 0.260 ng 168} C1 {w 1.50e1}} $tiaPath]
    lmap change [changedLines $tiaText $new] {lindex $change 2}
} -result {l=0.26u w=840u ng=168 w=15u}

# finger width
test schematic_write-5.1 {a finger of 0.99 um is refused with the instance and path} -body {
    ::casmire::schematic::rewrite $tiaText {M3a {w 39.6 ng 40}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance M3a: finger width 0.99 um is under 1 um"

test schematic_write-5.2 {a finger of 1.00 um is written} -body {
    set new [::casmire::schematic::rewrite $tiaText {M3a {w 40.00 ng 40}} $tiaPath]
    dict get [::casmire::schematic::sizes $new $tiaPath] M3a
} -result {w 40 l 0.5 ng 40 m 3}

test schematic_write-5.3 {a finger of 1.005 um is refused as off the 10 nm grid} -body {
    ::casmire::schematic::rewrite $tiaText {M3a {w 40.2 ng 40}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance M3a: finger width 1.005 um is not a multiple of 10 nm"

test schematic_write-5.4 {a finger of 1.01 um is written} -body {
    set new [::casmire::schematic::rewrite $tiaText {M3a {w 40.4 ng 40}} $tiaPath]
    dict get [::casmire::schematic::sizes $new $tiaPath] M3a
} -result {w 40.4 l 0.5 ng 40 m 3}

test schematic_write-5.5 {more fingers under today's width is refused by the same rule} -body {
    ::casmire::schematic::rewrite $tiaText {M3a {ng 201}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance M3a: finger width 0.995025 um is under 1 um"

test schematic_write-5.6 {the finger rule holds for the pair too} -body {
    ::casmire::schematic::rewrite $pairText {M1a {w 63.36 ng 64}} $pairPath
} -returnCodes error -match glob -result "$pairPath:*: instance M1a: finger width 0.99 um is under 1 um"

test schematic_write-5.7 {a new width is checked against today's finger count} -body {
    ::casmire::schematic::rewrite $tiaText {M3a {w 40.2}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance M3a: finger width 1.005 um is not a multiple of 10 nm"

test schematic_write-5.8 {a new width alone is written when today's finger count gives a legal finger} -body {
    set new [::casmire::schematic::rewrite $tiaText {Mc1 {w 290}} $tiaPath]
    lmap change [changedLines $tiaText $new] {lrange $change 1 2}
} -result {{w=580u w=290u}}

# cap_cmim side
test schematic_write-6.1 {a cap_cmim width of 75.01 um is refused} -body {
    ::casmire::schematic::rewrite $tiaText {C3 {w 75.01}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance C3: cap_cmim w 75.01 um is over 75 um"

test schematic_write-6.2 {a cap_cmim length of 75.01 um is refused} -body {
    ::casmire::schematic::rewrite $tiaText {C3 {l 75.01}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance C3: cap_cmim l 75.01 um is over 75 um"

test schematic_write-6.3 {a cap_cmim of 75 um by 75 um is written} -body {
    set new [::casmire::schematic::rewrite $tiaText {C3 {w 75 l 75 m 3}} $tiaPath]
    dict get [::casmire::schematic::sizes $new $tiaPath] C3
} -result {w 75 l 75 m 3}

# instances
test schematic_write-7.1 {an instance that is not in the text is refused} -body {
    ::casmire::schematic::rewrite $tiaText {M3a {m 2} M9 {w 10}} $tiaPath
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
    ::casmire::schematic::rewrite $tiaText {RF1 {ng 2}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance RF1: ng is not a size attribute of rppd (only w l b m)"

test schematic_write-8.2 {b is refused on a MOS device} -body {
    ::casmire::schematic::rewrite $tiaText {M3a {b 1}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance M3a: b is not a size attribute of sg13_lv_pmos (only w l ng m)"

test schematic_write-8.3 {ng is refused on cap_cmim} -body {
    ::casmire::schematic::rewrite $tiaText {C1 {ng 2}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance C1: ng is not a size attribute of cap_cmim (only w l m)"

test schematic_write-8.4 {model is not a size attribute} -body {
    ::casmire::schematic::rewrite $pairText {M1a {model sg13_lv_pmos}} $pairPath
} -returnCodes error -match glob -result "$pairPath:*: instance M1a: model is not a size attribute of sg13_lv_nmos (only w l ng m)"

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
foreach {number name sizes message} {
    1 M3a {w 0} {w '0' is not a positive finite decimal number}
    2 M3a {w -200} {w '-200' is not a positive finite decimal number}
    3 M3a {l abc} {l 'abc' is not a positive finite decimal number}
    4 M3a {l Inf} {l 'Inf' is not a positive finite decimal number}
    5 M3a {l 1e999} {l '1e999' is not a positive finite decimal number}
    6 M3a {l 0x10} {l '0x10' is not a positive finite decimal number}
    7 M3a {l 0.5um} {l '0.5um' is not a positive finite decimal number}
    8 M3a {l {}} {l '' is not a positive finite decimal number}
    9 M3a {ng 40.5} {ng '40.5' is not an integer of 1 or more}
    10 M3a {ng 0} {ng '0' is not an integer of 1 or more}
    11 M3a {m 0} {m '0' is not an integer of 1 or more}
    12 M3a {m 2.0} {m '2.0' is not an integer of 1 or more}
    13 RF1 {b -1} {b '-1' is not an integer of 0 or more}
    14 RF1 {b 1.5} {b '1.5' is not an integer of 0 or more}
    15 C1 {m -2} {m '-2' is not an integer of 1 or more}
} {
    test schematic_write-9.$number "$name $sizes is refused" -body {
        ::casmire::schematic::rewrite $tiaText [list $name $sizes] $tiaPath
    } -returnCodes error -match glob -result "$tiaPath:*: instance $name: $message"
}

test schematic_write-9.16 {b may be 0} -body {
    set new [::casmire::schematic::rewrite $tiaText {Rs1 {b 0}} $tiaPath]
    dict get [::casmire::schematic::sizes $new $tiaPath] Rs1
} -result {w 0.5 l 48 b 0 m 1}

test schematic_write-9.17 {a sizes entry that is not a dict is refused} -body {
    ::casmire::schematic::rewrite $tiaText {M3a {w 10 l}} $tiaPath
} -returnCodes error -match glob -result "$tiaPath:*: instance M3a: sizes 'w 10 l' are not a dict"

test schematic_write-9.18 {sizes that are not a dict are refused} -body {
    ::casmire::schematic::rewrite $tiaText {M3a} $tiaPath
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
