package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# the schematic netlisted as the Makefile does it, into a scratch folder
proc netlist {} {
    global root env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base casmire_netlist_[pid]]
    file mkdir $folder
    if {[info exists env(HOME)]} { file mkdir [file join $env(HOME) .xschem] }
    set here [pwd]
    cd $root
    set status [catch {
        exec xschem -n -s -q -x -r --rcfile design/xschemrc \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $folder -N tia.spice design/tia/tia.sch < /dev/null 2>@1
    } output]
    cd $here
    set path [file join $folder tia.spice]
    if {![file exists $path]} {
        file delete -force $folder
        error "xschem wrote no netlist: $output"
    }
    set fid [open $path]
    set text [read $fid]
    close $fid
    file delete -force $folder
    if {[string match "*IS MISSING*" $text]} { error "unresolved symbols in the netlist" }
    return $text
}

# subcircuit -> {ports {...} instances {name {nodes model} ...}}
proc parse {text} {
    set result [dict create]
    set current ""
    set number 0
    set lines {}
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[catch {set words [split [regsub -all {\s+} $line " "] " "]}]} { error "line $number: unparsed" }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$current ne ""} { error "line $number: .subckt inside $current" }
            set current [lindex $words 1]
            if {[dict exists $result $current]} { error "line $number: subcircuit $current twice" }
            dict set result $current [dict create ports [lrange $words 2 end] instances {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} { error "line $number: .ends outside a subcircuit" }
            set current ""
            continue
        }
        if {[string index $first 0] eq "."} continue
        if {$current eq ""} { error "line $number: instance outside a subcircuit" }
        set end [lsearch -glob $words *=*]
        if {$end < 0} { set end [llength $words] }
        set head [lrange $words 0 [expr {$end - 1}]]
        if {[llength $head] < 3} { error "line $number: instance without nodes and model" }
        set name [lindex $head 0]
        if {[dict exists $result $current instances $name]} { error "line $number: instance $name twice" }
        dict set result $current instances $name [list [lrange $head 1 end-1] [lindex $head end]]
    }
    if {$current ne ""} { error "subcircuit $current has no .ends" }
    return $result
}

set expected {
    tia {
        ports {inp inn outp outn vdd vss iref}
        instances {
            XM3b {{p1 d1b vdd vdd} sg13_lv_pmos}
            XMcb1 {{d1b vbpc p1 vdd} sg13_lv_pmos}
            XM4b {{p2 d2b vdd vdd} sg13_lv_pmos}
            XMcb2 {{d2b vbpc p2 vdd} sg13_lv_pmos}
            XMta {{taila iref vss vss} sg13_lv_nmos}
            XMtb {{tailb iref vss vss} sg13_lv_nmos}
            xpair {{inp inn taila tailb x1 d1b x2 d2b vss} tia_pair}
            XCf1 {{outn inp} cap_cmim}
            XCf2 {{outp inn} cap_cmim}
            XCs1 {{outp vsense} cap_cmim}
            XCs2 {{outn vsense} cap_cmim}
            XCsu {{su vss} cap_cmim}
            XMpv {{vcm vbp vdd vdd} sg13_lv_pmos}
            XMv {{vcm vcm vr vss} sg13_lv_nmos}
            XRv {{vr vss vss} rppd}
            XMbn {{vbnc vbnc vr vss} sg13_lv_nmos}
        }
        names {
            xpair XM3a XM3b XMcb1 XM4b XM4a XMcb2 XMc1 XMn1 XMk1 XMc2 XMn2 XMk2
            XMr XMta XMtb XMq1 XMq2 XMb1 XMpd XMb2 XMps XMbn XMlm XMd XMla XMa XMb
            XMct XMlb XRs1 XRs2 XMpu XMsd XMsu1 XMsu2 XRF1 XRF2
            XC1 XC2 XC3 XC4 XCs1 XCs2 XCf1 XCf2 XMpv XMv XRv XCsu
        }
    }
    tia_pair {
        ports {inp inn taila tailb d1a d1b d2a d2b vss}
        instances {
            XM1a {{d1a inp taila vss} sg13_lv_nmos}
            XM1b {{d1b inp tailb vss} sg13_lv_nmos}
            XM2a {{d2a inn taila vss} sg13_lv_nmos}
            XM2b {{d2b inn tailb vss} sg13_lv_nmos}
        }
        names {XM1a XM1b XM2a XM2b XMD1 XMD2 XMD3 XMD4}
    }
}

# every way the netlist departs from the expected ports, connections and names
proc slips {parsed expected} {
    set found {}
    dict for {cell want} $expected {
        if {![dict exists $parsed $cell]} {
            lappend found "no subcircuit $cell"
            continue
        }
        set have [dict get $parsed $cell]
        if {[dict get $have ports] ne [dict get $want ports]} {
            lappend found "$cell ports [dict get $have ports]"
        }
        dict for {name connection} [dict get $want instances] {
            if {![dict exists $have instances $name]} {
                lappend found "$cell has no $name"
            } elseif {[dict get $have instances $name] ne $connection} {
                lappend found "$cell $name [dict get $have instances $name]"
            }
        }
        set names [lsort [dict keys [dict get $have instances]]]
        if {$names ne [lsort [dict get $want names]]} {
            lappend found "$cell instances $names"
        }
    }
    return $found
}

set text [netlist]

test tia-netlist-1.1 {the netlist of tia holds the sized topology} -body {
    slips [parse $text] $expected
} -result {}

test tia-netlist-1.2 {no net named tail is left} -body {
    set nets {}
    dict for {cell content} [parse $text] {
        dict for {name connection} [dict get $content instances] {
            if {"tail" in [lindex $connection 0]} { lappend nets "$cell $name" }
        }
    }
    set nets
} -result {}

# slips drawn into a copy of the netlist text

test tia-netlist-2.1 {a mirror diode left on its old drain is reported} -body {
    slips [parse [string map {"XM3b p1 d1b" "XM3b d1b d1b"} $text]] $expected
} -result {{tia XM3b {d1b d1b vdd vdd} sg13_lv_pmos}}

test tia-netlist-2.2 {halves on swapped tails are reported} -body {
    slips [parse [string map {"XM1b d1b inp tailb" "XM1b d1b inp taila" "XM1a d1a inp taila" "XM1a d1a inp tailb"} $text]] $expected
} -result {{tia_pair XM1a {d1a inp tailb vss} sg13_lv_nmos} {tia_pair XM1b {d1b inp taila vss} sg13_lv_nmos}}

test tia-netlist-2.3 {a feedback capacitor drawn the other way round is reported} -body {
    slips [parse [string map {"XCf2 outp inn" "XCf2 inn outp"} $text]] $expected
} -result {{tia XCf2 {inn outp} cap_cmim}}

test tia-netlist-2.4 {an extra instance is reported with the list of names} -body {
    set extra "XMt tail iref vss vss sg13_lv_nmos w=8u l=1u ng=1 m=62\n.ends"
    set copy [regsub {\.ends} $text $extra]
    set last [lindex [slips [parse $copy] $expected] end]
    list [lrange $last 0 1] [expr {"XMt" in [lrange $last 2 end]}]
} -result {{tia instances} 1}

test tia-netlist-2.5 {a pair symbol with one tail is reported} -body {
    slips [parse [string map {"xpair inp inn taila tailb" "xpair inp inn tail"} $text]] $expected
} -result {{tia xpair {inp inn tail x1 d1b x2 d2b vss} tia_pair}}

test tia-netlist-2.6 {the NMOS cascode bias diode with its source back on vss is reported} -body {
    slips [parse [string map {"XMbn vbnc vbnc vr vss" "XMbn vbnc vbnc vss vss"} $text]] $expected
} -result {{tia XMbn {vbnc vbnc vss vss} sg13_lv_nmos}}

test tia-netlist-2.7 {the old VCM divider in place of the replica is reported} -body {
    set copy [string map {"XRv vr vss vss rppd" "XRt vdd vcm vss rppd"} $text]
    set copy [regsub {\.ends} $copy "XRb vcm vss vss rppd w=0.5u l=62u m=1 b=1\n.ends"]
    set found [slips [parse $copy] $expected]
    list [lindex $found 0] [expr {"XRt" in [lindex $found end]}] [expr {"XRb" in [lindex $found end]}]
} -result {{tia has no XRv} 1 1}

# garbled netlists

test tia-netlist-3.1 {a netlist without tia_pair is reported} -body {
    slips [parse ".subckt tia inp inn outp outn vdd vss iref\n.ends\n"] [dict create tia_pair [dict get $expected tia_pair]]
} -result {{no subcircuit tia_pair}}

test tia-netlist-3.2 {a subcircuit without .ends is refused} -body {
    parse ".subckt tia inp\nXM1 a b c d sg13_lv_nmos w=1u\n"
} -returnCodes error -result {subcircuit tia has no .ends}

test tia-netlist-3.3 {an instance named twice is refused} -body {
    parse ".subckt tia inp\nXM1 a b c d sg13_lv_nmos w=1u\nXM1 a b c d sg13_lv_nmos w=1u\n.ends\n"
} -returnCodes error -result {line 3: instance XM1 twice}

test tia-netlist-3.4 {an instance without nodes is refused} -body {
    parse ".subckt tia inp\nXM1 sg13_lv_nmos w=1u\n.ends\n"
} -returnCodes error -result {line 2: instance without nodes and model}

cleanupTests
