source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval ::casmire::bench {
    variable libraries {
        mos cornerMOSlv.lib {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
        res cornerRES.lib {typical res_typ wcs res_wcs bcs res_bcs}
        cap cornerCAP.lib {typical cap_typ wcs cap_wcs bcs cap_bcs}
    }
}

# the lines that put a deck at one locked corner, as signoff does
proc ::casmire::bench::header {corner netlists} {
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
    lappend lines ".temp [dict get $corner temp]"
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

proc ::casmire::bench::run {deck corner netlists folder} {
    global env
    file mkdir $folder
    if {![file exists $deck]} { error "deck $deck is missing" }
    set fid [open $deck]
    set lines [split [read $fid] \n]
    close $fid
    set text "[lindex $lines 0]\n[header $corner $netlists]\n[join [lrange $lines 1 end] \n]"
    set fid [open [file join $folder deck.sp] w]
    puts $fid $text
    close $fid
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} output]
    cd $here
    set fid [open [file join $folder ngspice.log] w]
    puts $fid $output
    close $fid
    if {$status} {
        error "ngspice failed at [dict get $corner name]: see [file join $folder ngspice.log]"
    }
    return [figures $output]
}

# margins below the least allowed, worst first; exempt devices are named
# with their reason by the caller
proc ::casmire::bench::short_margins {figures least exempt} {
    set found 0
    set short {}
    dict for {name value} $figures {
        if {![regexp {^margin_(.+)_mv$} $name -> device]} continue
        incr found
        if {$device in $exempt} continue
        if {$value < $least} { lappend short [list $device $value] }
    }
    if {$found == 0} { error "no saturation margins among the figures" }
    return [lsort -real -index 1 $short]
}
