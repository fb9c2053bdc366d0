# runs the tia benches on the schematic netlist at locked corners (all five
# when none is named), two corners at a time and one bench after another within a corner
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire bench.tcl]

set benches {
    zin {zin_100k_ohm zin_20m_ohm zin_ratio_db}
    noise {vn_10m_nv}
    supply {idd_ma}
    loop {dc_gain_db pm_deg ugf_mhz cm_dc_gain_db cm_pm_deg cm_ugf_mhz}
    gm {gm_half_ms}
}
set netlist [file join $root build netlist tia.spice]
set output [file join $root build benches tia figures.tcl]
set parallel 2

# one corner, run as a child: a line per failure, then its figures as one line
proc corner_run {name} {
    global root benches netlist
    set corner [::casmire::spec::corner [::casmire::spec::read [file join $root signoff tia.limits.toml]] $name]
    set figures [dict create]
    set failed 0
    dict for {bench names} $benches {
        set folder [file join $root build benches $name $bench]
        file delete -force $folder
        set deck [file join $root benches tia $bench.sp]
        if {[catch {
            if {[file exists $deck]} {
                set result [::casmire::bench::run $deck $corner [list $netlist] $folder]
            } else {
                set result [::casmire::bench::command [file join $root benches tia $bench.tcl] $corner $netlist $folder]
            }
            foreach figure $names {
                dict set figures $bench.$figure [::casmire::bench::figure $result $figure]
            }
        } message]} {
            puts "FAILED $name $bench: $message"
            set failed 1

            # a command bench prints the figures it can stand by before it fails
            set log [file join $folder command.log]
            if {[file exists $log]} {
                set fid [open $log]
                set text [read $fid]
                close $fid
                if {![catch {::casmire::bench::figures $text} printed]} {
                    dict for {figure value} $printed {
                        if {$figure in $names} { dict set figures $bench.$figure $value }
                    }
                }
            }
        }
    }
    puts "figures $name $figures"
    return $failed
}

if {[lindex $argv 0] eq "-corner"} {
    if {[catch {corner_run [lindex $argv 1]} failed]} {
        puts "FAILED [lindex $argv 1]: $failed"
        exit 1
    }
    exit $failed
}

# corners
if {[catch {
    set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
    set corners $argv
    if {[llength $corners] == 0} { set corners [lmap corner [dict get $spec corners] {dict get $corner name}] }
    foreach name $corners { ::casmire::spec::corner $spec $name }
    if {![file exists $netlist]} { error "netlist $netlist is missing" }
} message]} {
    puts stderr "FAILED $message"
    exit 1
}

# children, at most two at a time
set waiting $corners
set running 0
set status 0
set results [dict create]

proc start {} {
    global waiting running parallel
    while {$running < $parallel && [llength $waiting] > 0} {
        set name [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set channel [open [list | [info nameofexecutable] [info script] -corner $name 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list take $channel $name]
        incr running
    }
    if {$running == 0} { set ::finished 1 }
}

proc take {channel name} {
    global running status results
    if {[gets $channel line] >= 0} {
        if {[regexp {^figures (\S+) (.*)$} $line -> corner figures]} {
            dict set results $corner $figures
        } else {
            puts $line
        }
        return
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} { set status 1 }
    incr running -1
    start
}

start
vwait finished

# table of every figure by corner
set names {}
dict for {bench figures} $benches {
    foreach figure $figures { lappend names $bench.$figure }
}
puts [format "%-22s%s" figure [join [lmap name $corners {format %13s $name}] {}]]
foreach figure $names {
    set cells {}
    foreach name $corners {
        if {[dict exists $results $name $figure]} {
            lappend cells [format %13.4g [dict get $results $name $figure]]
        } else {
            lappend cells [format %13s -]
            set status 1
        }
    }
    puts [format "%-22s%s" $figure [join $cells {}]]
}

# figures for the comparison with the predictions, written afresh by every
# run; a figure that a failed bench did not give is absent, never an old value
file delete $output
file mkdir [file dirname $output]
set fid [open $output w]
foreach name $corners {
    set figures {}
    if {[dict exists $results $name]} { set figures [dict get $results $name] }
    puts $fid [list $name $figures]
}
close $fid
puts "figures written to [::casmire::bench::shown $output]"
if {$status} {
    puts "FAILED some benches did not run, and their figures are absent"
    exit 1
}
exit 0
