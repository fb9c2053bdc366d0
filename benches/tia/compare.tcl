# the tool's predictions against the benches at the binding corners
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire compare.tcl]

if {[catch {
    set predicted [::casmire::compare::predicted [file join $root design tia sizing.tcl]]
    set simulated [::casmire::compare::simulated [file join $root build benches tia figures.tcl]]
    set rows [::casmire::compare::rows $predicted $simulated]
} message]} {
    puts stderr "FAILED $message"
    exit 1
}
set misses 0
puts [format "%-14s %-13s %10s %10s %9s  %s" figure corner predicted simulated error verdict]
foreach row $rows {
    lassign $row figure corner want got error verdict reason
    if {$verdict eq "miss"} { incr misses }
    if {$error eq ""} {
        puts [format "%-14s %-13s %10s %10s %9s  %s (%s)" $figure $corner $want $got - $verdict $reason]
    } elseif {$figure eq "pm_deg"} {
        puts [format "%-14s %-13s %10.3g %10.3g %+8.2f  %s" $figure $corner $want $got $error $verdict]
    } else {
        puts [format "%-14s %-13s %10.4g %10.4g %+8.1f%%  %s" $figure $corner $want $got [expr {$error * 100}] $verdict]
    }
}
puts "$misses of [llength $rows] predictions missed"
