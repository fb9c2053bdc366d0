source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::casmire::trace {}

# The copy of an extracted netlist without the wiring of some nets: "r"
# joins every piece of a net to the net and drops the resistors between its
# pieces, "c" drops every capacitor element with a terminal on the net. The
# devices, kit resistors and capacitors (instances) are kept as they are.
# The result is the text and a count of what was changed.
proc ::casmire::trace::strip {netlist cell ports nets kinds} {
    foreach kind $kinds {
        if {$kind ni {r c}} { error "unknown wiring kind $kind, expected r or c" }
    }
    lassign [::casmire::netlist::cards $netlist] lines cards
    lassign [::casmire::netlist::body $netlist $cards $cell $ports] start end devices
    set nets [string tolower $nets]

    # every net asked for must be in the cell
    set present [dict create]
    foreach device $devices {
        foreach node [lindex $device 1] { dict set present [::casmire::netlist::net $node] 1 }
    }
    foreach net $nets {
        if {![dict exists $present $net]} { error "netlist $netlist: net $net is not in $cell" }
    }

    set joined [dict create]
    set dropped_r 0
    set dropped_c 0
    set changes [dict create]
    foreach device $devices {
        lassign $device name nodes model index
        set kind [string index $name 0]
        set on [lmap node $nodes { expr {[::casmire::netlist::net $node] in $nets} }]
        if {"c" in $kinds && $kind eq "c" && 1 in $on} {
            dict set changes $index {}
            incr dropped_c
            continue
        }
        if {"r" ni $kinds || 1 ni $on} continue
        if {$kind eq "r"} {
            lassign $nodes first second
            set a [::casmire::netlist::net $first]
            set b [::casmire::netlist::net $second]
            if {$a ne $b} { error "netlist $netlist: resistor $name joins $a and $b, so it is not wiring of one net" }
            dict set changes $index {}
            incr dropped_r
            continue
        }

        # terminals on a joined net move to the net itself
        lassign [lindex $cards $index] first last text
        set fields [regexp -all -inline {\S+} $text]
        set position 1
        foreach node $nodes flag $on {
            if {$flag && $node ne [::casmire::netlist::net $node]} {
                lset fields $position [::casmire::netlist::net $node]
                dict set joined $node 1
            }
            incr position
        }
        dict set changes $index [join $fields]
    }

    set skip [dict create]
    dict for {index card} $changes {
        lassign [lindex $cards $index] first last
        dict set skip $first $card
        for {set number [expr {$first + 1}]} {$number <= $last} {incr number} { dict set skip $number {} }
    }
    set output {}
    set number 0
    foreach line $lines {
        incr number
        if {[dict exists $skip $number]} {
            set card [dict get $skip $number]
            if {$card ne ""} { lappend output $card }
            continue
        }
        lappend output $line
    }
    return [dict create text [join $output \n] resistors $dropped_r capacitors $dropped_c pieces [dict size $joined]]
}
