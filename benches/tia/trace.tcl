# the layout's cost of the tia split by net group: each bench runs on the
# schematic, on the extraction, and on copies of the extraction without the
# wire resistance (r) or the wire capacitance (c) of one group of nets
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire bench.tcl]
source [file join $root casmire trace.tcl]

namespace eval ::casmire::tracetia {
    variable cell tia
    variable ports {inp inn outp outn vdd vss iref}

    variable groups {
        inputs {inp inn}
        outputs {outp outn}
        folding {x1 x2}
        mirror {d1b d2b p1 p2}
        tails {taila tailb}
        sinks {y1 y2 vcmfb}
        bias {iref vbpc vbp vbnc vr vcm vsense ctail cma cmb su qm}
        vdd {vdd}
        vss {vss}
    }

    # bench, corner and figures; each figure at its binding corner
    variable plan {
        zin ss_hot_low {zin_100k_ohm zin_ratio_db}
        loop ss_hot_low {dc_gain_db}
        loop ff_hot_high {pm_deg}
        supply ff_hot_high {idd_ma}
        offset tt {vos_mv}
    }

    # signoff selects KLU, without which one op of the extraction orders
    # the matrix for minutes
    variable extra {{.options klu}}
}

# variants: the schematic, the extraction, each group without r and without
# c, and every group without r, without c and without both
proc ::casmire::tracetia::variants {groups} {
    set result [list schematic {} extracted {}]
    dict for {group nets} $groups {
        lappend result r:$group [list r $nets] c:$group [list c $nets]
    }
    set all [concat {*}[dict values $groups]]
    lappend result r:all [list r $all] c:all [list c $all] rc:all [list {r c} $all]
    return $result
}

# one run: the bench on the variant's netlist at the corner, its figures
proc ::casmire::tracetia::run_one {bench corner netlist folder} {
    variable extra
    global root
    set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
    set corner [::casmire::spec::corner $spec $corner]
    file delete -force $folder
    set deck [file join $root benches tia $bench.sp]
    if {[file exists $deck]} {
        set result [::casmire::bench::run $deck $corner [list $netlist] $folder {} $extra]
    } else {
        set result [::casmire::bench::command [file join $root benches tia $bench.tcl] $corner $netlist $folder $extra]
    }
    return [dict get $result figures]
}

# The cost of the layout on a figure is the extraction's value less the
# schematic's. The share of a group's r or c is the extraction's value less
# that of the copy without it, and what no wiring explains is the value of
# the copy without all r and c less the schematic's (device geometry, and
# the drawn resistors and capacitors). Shares need not add up to the cost,
# because a wire's effect depends on the others.
proc ::casmire::tracetia::shares {values groups} {
    foreach name {schematic extracted rc:all} {
        if {![dict exists $values $name]} { error "no value for the $name run" }
    }
    set extracted [dict get $values extracted]
    set result [dict create cost [expr {$extracted - [dict get $values schematic]}]]
    foreach kind {r c} {
        foreach group [concat [dict keys $groups] all] {
            set name $kind:$group
            if {![dict exists $values $name]} { error "no value for the $name run" }
            dict set result $name [expr {$extracted - [dict get $values $name]}]
        }
    }
    dict set result rc:all [expr {$extracted - [dict get $values rc:all]}]
    dict set result devices [expr {[dict get $values rc:all] - [dict get $values schematic]}]
    return $result
}

proc ::casmire::tracetia::benches {plan} {
    lsort -unique [lmap {bench corner names} $plan { set bench }]
}

proc ::casmire::tracetia::options {arguments} {
    variable plan
    set usage "usage: trace.tcl -netlist FILE ?-schematic FILE? ?-dir FOLDER? ?-jobs N? ?-benches LIST?"
    global root
    set values [dict create -schematic [file join $root build netlist tia.spice] \
        -dir [file join $root build trace tia] -jobs [exec nproc] \
        -benches [benches $plan]]
    if {[llength $arguments] % 2} { error $usage }
    foreach {option value} $arguments {
        if {$option ni {-netlist -schematic -dir -jobs -benches}} { error "unknown option $option; $usage" }
        dict set values $option $value
    }
    if {![dict exists $values -netlist]} { error "no -netlist; $usage" }
    if {![string is integer -strict [dict get $values -jobs]] || [dict get $values -jobs] < 1} {
        error "-jobs must be a count of one or more"
    }
    foreach bench [dict get $values -benches] {
        if {$bench ni [benches $plan]} { error "no bench $bench in the plan ([join [benches $plan] {, }])" }
    }
    foreach option {-netlist -schematic} {
        if {![file isfile [dict get $values $option]]} { error "[string range $option 1 end] [dict get $values $option] is missing" }
    }
    return $values
}

# children

proc ::casmire::tracetia::start {} {
    variable waiting
    variable running
    variable jobs
    while {$running < $jobs && [llength $waiting] > 0} {
        set job [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set channel [open [list | [info nameofexecutable] [info script] -run {*}$job 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::casmire::tracetia::take $channel $job]
        incr running
    }
    if {$running == 0} { set ::casmire::tracetia::finished 1 }
}

proc ::casmire::tracetia::take {channel job} {
    variable running
    variable results
    variable failed
    if {[gets $channel line] >= 0} {
        if {[regexp {^figures (.*)$} $line -> figures]} {
            dict set results [lrange $job 0 2] $figures
        } else {
            puts "[lrange $job 0 2]: $line"
        }
        return
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} { lappend failed [lrange $job 0 2] }
    incr running -1
    start
}

proc ::casmire::tracetia::main {arguments} {
    variable groups
    variable plan
    variable cell
    variable ports
    variable waiting {}
    variable running 0
    variable jobs
    variable results [dict create]
    variable failed {}

    set values [options $arguments]
    set jobs [dict get $values -jobs]
    set chosen [concat {*}[lmap {bench corner names} $plan {
        if {$bench ni [dict get $values -benches]} continue
        list $bench $corner $names
    }]]
    set folder [file normalize [dict get $values -dir]]
    file mkdir [file join $folder netlists]

    # copies of the extraction
    set netlists [dict create]
    dict for {name change} [variants $groups] {
        if {$name eq "schematic"} {
            dict set netlists $name [file normalize [dict get $values -schematic]]
            continue
        }
        if {$name eq "extracted"} {
            dict set netlists $name [file normalize [dict get $values -netlist]]
            continue
        }
        lassign $change kinds nets
        set copy [::casmire::trace::strip [dict get $values -netlist] $cell $ports $nets $kinds]
        set path [file join $folder netlists [string map {: _} $name].spice]
        set fid [open $path w]
        puts $fid [dict get $copy text]
        close $fid
        dict set netlists $name $path
        puts [format "%-16s %6d resistors, %5d capacitors dropped, %6d pieces joined" $name \
            [dict get $copy resistors] [dict get $copy capacitors] [dict get $copy pieces]]
    }

    # runs, the loop benches first because they take longest
    set order [lsort -index 0 -decreasing [lmap {bench corner names} $chosen { list [expr {$bench eq "loop"}] $bench $corner }]]
    foreach item $order {
        lassign $item first bench corner
        dict for {name path} $netlists {
            lappend waiting [list $bench $corner $name $path [file join $folder runs $bench $corner [string map {: _} $name]]]
        }
    }
    start
    vwait ::casmire::tracetia::finished
    if {[llength $failed]} { error "runs failed: [join $failed {, }]" }

    # values and shares of each figure
    set table {}
    foreach {bench corner names} $chosen {
        foreach figure $names {
            set figure_values [dict create]
            dict for {name path} $netlists {
                set key [list $bench $corner $name]
                if {![dict exists $results $key $figure]} { error "$bench at $corner on $name printed no $figure" }
                dict set figure_values $name [dict get $results $key $figure]
            }
            lappend table [list $figure $corner $figure_values [shares $figure_values $groups]]
        }
    }
    return $table
}

# table of the runs, a column for each figure
proc ::casmire::tracetia::report {table groups} {
    set columns [lmap entry $table { format %14s [lindex $entry 0] }]
    lappend lines [format "%-18s%s" figure [join $columns {}]]
    lappend lines [format "%-18s%s" corner [join [lmap entry $table { format %14s [lindex $entry 1] }] {}]]
    foreach name [dict keys [lindex $table 0 2]] {
        lappend lines [format "%-18s%s" $name [join [lmap entry $table { format %14.5g [dict get [lindex $entry 2] $name] }] {}]]
    }
    lappend lines {} "share of the extraction's cost (extracted less the copy without it)"
    foreach name [dict keys [lindex $table 0 3]] {
        lappend lines [format "%-18s%s" $name [join [lmap entry $table { format %14.4g [dict get [lindex $entry 3] $name] }] {}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-run"} {
        lassign [lrange $argv 1 end] bench corner name netlist folder
        if {[catch {::casmire::tracetia::run_one $bench $corner $netlist $folder} figures]} {
            puts "failed: $figures"
            exit 1
        }
        puts "figures $figures"
        exit 0
    }
    if {[catch {
        set table [::casmire::tracetia::main $argv]
        set text [::casmire::tracetia::report $table $::casmire::tracetia::groups]
        puts $text
        set fid [open [file join [file normalize [dict get [::casmire::tracetia::options $argv] -dir]] trace.txt] w]
        puts $fid $text
        close $fid
    } message]} {
        puts stderr "trace: $message"
        exit 1
    }
}
