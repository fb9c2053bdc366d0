namespace eval ::casmire::netlist {}

# cards as {first last text}, continuation lines joined and "name = value" closed up
proc ::casmire::netlist::cards {netlist} {
    if {![file isfile $netlist]} { error "netlist $netlist is missing" }
    set fid [open $netlist]
    set lines [split [read $fid] \n]
    close $fid
    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set body [string trim $line]
        if {$body eq "" || [string index $body 0] eq "*"} continue
        if {[string index $body 0] eq "+"} {
            if {[llength $cards] == 0} { error "netlist $netlist line $number: continuation with nothing before it" }
            lset cards end 1 $number
            lset cards end 2 "[lindex $cards end 2] [string range $body 1 end]"
            continue
        }
        lappend cards [list $number $number $body]
    }
    set cards [lmap card $cards {
        lassign $card first last text
        regsub -all {\s*=\s*} $text = text
        list $first $last $text
    }]
    return [list $lines $cards]
}

# nodes and model of an instance; the model is the last field before the parameters
proc ::casmire::netlist::instance {fields} {
    set last [expr {[llength $fields] - 1}]
    for {set index 1} {$index < [llength $fields]} {incr index} {
        set field [lindex $fields $index]
        if {[string first = $field] >= 0 || [string tolower $field] eq "params:"} {
            set last [expr {$index - 1}]
            break
        }
    }
    return [list [lrange $fields 1 $last-1] [lindex $fields $last]]
}

# the body of subcircuit cell as {start end devices}, each device as {name
# nodes model card}, every name in lower case; the cell must have the ports given
proc ::casmire::netlist::body {netlist cards cell ports} {
    set start -1
    set end -1
    for {set index 0} {$index < [llength $cards]} {incr index} {
        lassign [lindex $cards $index] first last text
        set fields [regexp -all -inline {\S+} [string tolower $text]]
        set keyword [lindex $fields 0]
        if {$start < 0} {
            if {$keyword eq ".subckt" && [lindex $fields 1] eq $cell} { set start $index }
            continue
        }
        if {$keyword eq ".subckt"} { error "netlist $netlist line $first: subcircuit [lindex $fields 1] inside subcircuit $cell" }
        if {$keyword eq ".ends"} {
            set end $index
            break
        }
    }
    if {$start < 0} { error "netlist $netlist: no subcircuit $cell" }
    if {$end < 0} { error "netlist $netlist: subcircuit $cell has no .ends" }

    set fields [regexp -all -inline {\S+} [string tolower [lindex $cards $start 2]]]
    set found {}
    foreach field [lrange $fields 2 end] {
        if {[string first = $field] >= 0 || $field eq "params:"} break
        lappend found $field
    }
    if {$found ne $ports} { error "netlist $netlist: subcircuit $cell has ports $found, the bench needs $ports" }

    set devices {}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        lassign [lindex $cards $index] first last text
        set fields [regexp -all -inline {\S+} [string tolower $text]]
        set name [lindex $fields 0]
        if {[string index $name 0] eq "."} continue
        if {[string index $name 0] eq "x"} {
            lassign [instance $fields] nodes model
            if {[llength $nodes] == 0} { error "netlist $netlist line $first: instance $name has no nodes" }
        } else {
            set nodes [lrange $fields 1 2]
            set model ""
        }
        lappend devices [list $name $nodes $model $index]
    }
    return [list $start $end $devices]
}

# An extracted netlist with wire resistance names the pieces of a net
# NET__PIECE, so a node is matched by the net before the two underscores.
proc ::casmire::netlist::net {node} {
    regsub {__.*$} $node {} net
    return $net
}
