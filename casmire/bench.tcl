source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval ::casmire::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable mos_types {sg13_lv_nmos sg13_lv_pmos}
    variable libraries {
        mos cornerMOSlv.lib {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
        res cornerRES.lib {typical res_typ wcs res_wcs bcs res_bcs}
        cap cornerCAP.lib {typical cap_typ wcs cap_wcs bcs cap_bcs}
    }
}

# the lines that put a deck at one locked corner, as signoff does
proc ::casmire::bench::header {corner netlists {extra {}}} {
    variable libraries
    set lines {}
    foreach {kind file sections} $libraries {
        set key [expr {$kind eq "mos" ? [dict get $corner process] : [dict get $corner $kind]}]
        if {![dict exists $sections $key]} { error "corner [dict get $corner name]: no $kind section for $key" }
        lappend lines ".lib $file [dict get $sections $key]"
    }
    foreach netlist $netlists {
        if {![file exists $netlist]} { error "netlist $netlist is missing" }
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines ".param vdd=[dict get $corner vdd]"
    dict for {name value} [dict get $corner params] { lappend lines ".param $name=$value" }
    lappend lines ".temp [dict get $corner temp]" {*}$extra
    return [join $lines \n]
}

# figures printed as "name = number"; an ngspice error or a garbled figure
# line fails the run
proc ::casmire::bench::figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error} $line] || [string match "*could not find*" $line]} {
            error "ngspice: $line"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figure $name is not a number: $value"
        }
        if {[dict exists $result $name]} { error "figure $name printed twice" }
        dict set result $name $value
    }
    return $result
}

# a deck inside the project is named from its root
proc ::casmire::bench::shown {path} {
    variable root
    set parts [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

# the deck at one corner, with lines added at the end of its control block
# and to its header; the result holds the deck and corner, so that a missing
# figure can name them
proc ::casmire::bench::run {deck corner netlists folder {added {}} {extra {}}} {
    if {![file exists $deck]} { error "deck $deck is missing" }
    set fid [open $deck]
    set lines [split [read $fid] \n]
    close $fid
    if {[llength $added] > 0} {
        set end -1
        for {set index [expr {[llength $lines] - 1}]} {$index > 0} {incr index -1} {
            if {[string tolower [string trim [lindex $lines $index]]] eq ".endc"} {
                set end $index
                break
            }
        }
        if {$end < 0} { error "deck $deck has no .endc for the added lines" }
        set lines [linsert $lines $end {*}$added]
    }
    file mkdir $folder
    set text "[lindex $lines 0]\n[header $corner $netlists $extra]\n[join [lrange $lines 1 end] \n]"
    set fid [open [file join $folder deck.sp] w]
    puts $fid $text
    close $fid
    lassign [ngspice $folder deck.sp] status output
    set log [file join $folder ngspice.log]
    if {$status} {
        error "ngspice failed at [dict get $corner name]: see $log"
    }
    set line [fallback $output]
    if {$line ne ""} {
        error "[shown $deck] at [dict get $corner name]: the op converged only through the transient fallback ($line), see $log"
    }
    return [dict create deck [shown $deck] corner [dict get $corner name] figures [figures $output]]
}

# An op that ngspice reached only through its transient fallback, after gmin
# and source stepping failed, is where a short transient from zero stopped,
# which need not be the DC point; the line that says so, or nothing.
proc ::casmire::bench::fallback {output} {
    if {[regexp -nocase -line {^.*transient op started.*$} $output line]} { return [string trim $line] }
    return ""
}

# the ngspice logs under a folder, at any depth
proc ::casmire::bench::logs {folder} {
    set paths [glob -nocomplain -types f -directory $folder ngspice.log]
    foreach inner [glob -nocomplain -types d -directory $folder *] {
        lappend paths {*}[logs $inner]
    }
    return $paths
}

# one batch run of a deck in its own folder, the log kept beside it; the
# result is the exit status and the output
proc ::casmire::bench::ngspice {folder deck} {
    global env
    # signoff points SPICE_USERINIT_DIR at its own init file, and a copy in
    # the run folder would be read in its place
    if {![info exists env(SPICE_USERINIT_DIR)]} {
        file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    }
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $deck 2>@1} output]
    cd $here
    set fid [open [file join $folder ngspice.log] w]
    puts $fid $output
    close $fid
    return [list $status $output]
}

# a command bench at one corner, with the header and netlist that signoff
# would give it and extra header lines; the result has the form of a deck's
proc ::casmire::bench::command {script corner netlist folder {extra {}}} {
    if {![file exists $script]} { error "command bench $script is missing" }
    file mkdir $folder
    set header [file join $folder header.spice]
    set fid [open $header w]
    puts $fid [header $corner {} $extra]
    close $fid
    set start [clock seconds]
    set status [catch {exec [info nameofexecutable] $script -netlist $netlist -header $header -dir $folder 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    set fid [open [file join $folder command.log] w]
    puts $fid $output
    close $fid
    set name [dict get $corner name]
    if {$status} {
        set last [lindex [split [string trim $output] \n] end]
        error "[shown $script] failed at $name: $last (see [file join $folder command.log])"
    }

    # the bench's own ngspice runs; a log older than this run was left by an earlier one
    foreach log [lsort [logs $folder]] {
        if {[file mtime $log] < $start} continue
        set fid [open $log]
        set line [fallback [read $fid]]
        close $fid
        if {$line ne ""} {
            error "[shown $script] at $name: an op converged only through the transient fallback ($line), see $log"
        }
    }
    return [dict create deck [shown $script] corner $name figures [figures $output]]
}

# options of a command bench: -netlist, -header and -dir from the arguments,
# else from signoff's SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR, and
# the bench's own options with their defaults
proc ::casmire::bench::options {arguments script defaults} {
    global env
    set names {-netlist SIGNOFF_NETLIST -header SIGNOFF_HEADER -dir SIGNOFF_DIR}
    set usage "usage: [file tail $script] ?-netlist FILE? ?-header FILE? ?-dir FOLDER?"
    dict for {option value} $defaults { append usage " ?$option [string toupper [string range $option 1 end]]?" }
    set values $defaults
    foreach {option variable} $names {
        if {[info exists env($variable)]} { dict set values $option $env($variable) }
    }
    if {[llength $arguments] % 2} { error $usage }
    foreach {option value} $arguments {
        if {![dict exists $names $option] && ![dict exists $defaults $option]} { error "unknown option $option; $usage" }
        dict set values $option $value
    }
    foreach {option variable} $names {
        if {![dict exists $values $option]} { error "neither $option nor $variable is given; $usage" }
    }
    return $values
}

proc ::casmire::bench::figure {result name} {
    if {![dict exists $result figures $name]} {
        error "[dict get $result deck] at [dict get $result corner]: no figure $name"
    }
    return [dict get $result figures $name]
}

# mos list

# every MOS under subcircuit top as {path type}, the path made of the
# instance names that ngspice sees below the instance of top (xpair.xm1a)
proc ::casmire::bench::mos_devices {netlist top} {
    if {![file exists $netlist]} { error "netlist $netlist is missing" }
    set fid [open $netlist]
    set text [string tolower [read $fid]]
    close $fid

    # cards with continuation lines joined, each with its first line number
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} { error "netlist $netlist line $number: continuation with nothing before it" }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    # subcircuit bodies; an included file is not read, so its devices would be
    # missed without a word
    set bodies [dict create]
    set inside ""
    foreach card $cards {
        lassign $card number line
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            .subckt {
                if {$inside ne ""} { error "netlist $netlist line $number: subcircuit [lindex $fields 1] inside subcircuit $inside" }
                set inside [lindex $fields 1]
                if {$inside eq ""} { error "netlist $netlist line $number: .subckt without a name" }
                if {[dict exists $bodies $inside]} { error "netlist $netlist line $number: subcircuit $inside defined twice" }
                dict set bodies $inside {}
            }
            .ends {
                if {$inside eq ""} { error "netlist $netlist line $number: .ends outside a subcircuit" }
                set inside ""
            }
            .include - .inc - .lib {
                error "netlist $netlist line $number: [lindex $fields 0] is not followed for the MOS list"
            }
            default {
                if {$inside ne "" && [string index $line 0] eq "x"} { dict lappend bodies $inside [list $number $fields] }
            }
        }
    }
    if {$inside ne ""} { error "netlist $netlist: subcircuit $inside has no .ends" }
    if {![dict exists $bodies $top]} { error "netlist $netlist: no subcircuit $top" }

    set devices [walk $netlist $bodies $top {} [list $top]]
    if {[llength $devices] == 0} { error "netlist $netlist: no MOS device in subcircuit $top" }
    return $devices
}

proc ::casmire::bench::walk {netlist bodies name prefix stack} {
    variable mos_types
    set devices {}
    foreach instance [dict get $bodies $name] {
        lassign $instance number fields
        set last [expr {[llength $fields] - 1}]
        for {set index 1} {$index < [llength $fields]} {incr index} {
            set field [lindex $fields $index]
            if {[string first = $field] >= 0 || $field eq "params:"} {
                set last [expr {$index - 1}]
                break
            }
        }
        set label [lindex $fields 0]
        if {$last < 1} { error "netlist $netlist line $number: instance $label names no subcircuit" }
        set model [lindex $fields $last]
        set nodes [expr {$last - 1}]
        if {[dict exists $bodies $model]} {
            if {$model in $stack} { error "netlist $netlist: subcircuit $model holds itself" }
            lappend devices {*}[walk $netlist $bodies $model $prefix$label. [linsert $stack end $model]]
        } elseif {$model in $mos_types} {
            if {$nodes != 4} { error "netlist $netlist line $number: MOS $label has $nodes nodes, not 4" }
            lappend devices [list $prefix$label $model]
        } elseif {[string match sg13_*mos* $model]} {
            error "netlist $netlist line $number: $label is a $model, not one of $mos_types"
        }
    }
    return $devices
}

# the device xpair.xm1a is named pair.m1a
proc ::casmire::bench::device_name {path} {
    join [lmap part [split $path .] {string range $part 1 end}] .
}

proc ::casmire::bench::margin_figure {name} {
    return "margin_[string map {. _} $name]_mv"
}

# margin figure to device name
proc ::casmire::bench::margin_names {devices} {
    set names [dict create]
    foreach device $devices {
        set name [device_name [lindex $device 0]]
        set figure [margin_figure $name]
        if {[dict exists $names $figure]} {
            error "devices [dict get $names $figure] and $name have the same figure $figure"
        }
        dict set names $figure $name
    }
    return $names
}

# control lines that print VDS minus VDSsat in mV of every device under instance
proc ::casmire::bench::margin_lines {instance devices} {
    set figures [dict keys [margin_names $devices]]
    set lines {}
    foreach device $devices figure $figures {
        lassign $device path type
        set point "@n.$instance.$path.n$type"
        lappend lines "let $figure = ($point\[vds\] - $point\[vdss\]) * 1000"
    }
    for {set index 0} {$index < [llength $figures]} {incr index 8} {
        lappend lines "print [lrange $figures $index $index+7]"
    }
    return $lines
}

# margins below the least allowed, worst first; every device needs its figure,
# and every margin figure its device
proc ::casmire::bench::margins {result devices least exempt} {
    if {[llength $devices] == 0} { error "no devices to check" }
    set where "[dict get $result deck] at [dict get $result corner]"
    set figures [dict get $result figures]

    set names [margin_names $devices]
    foreach name [dict keys $exempt] {
        if {$name ni [dict values $names]} { error "exempt device $name is not in the netlist" }
    }
    dict for {figure name} $names {
        if {![dict exists $figures $figure]} { error "$where: no margin figure for device $name" }
    }
    foreach figure [dict keys $figures] {
        if {[regexp {^margin_.+_mv$} $figure] && ![dict exists $names $figure]} {
            error "$where: margin figure $figure belongs to no device of the netlist"
        }
    }

    set short {}
    dict for {figure name} $names {
        if {[dict exists $exempt $name]} continue
        set value [dict get $figures $figure]
        if {$value < $least} { lappend short [list $name $value] }
    }
    return [lsort -real -index 1 $short]
}
