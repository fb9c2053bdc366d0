# runs the operating-point bench of the tia schematic at locked corners
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire bench.tcl]

# switches and the triode level shift of the cascode bias are not meant to be saturated
set exempt {msd mq1}
set least 50

set corners $argv
if {[llength $corners] == 0} { set corners {tt ss_cold_low ff_hot_high} }
set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
set netlists [list [file join $root build netlist tia.spice]]
set status 0
foreach name $corners {
    set corner [::casmire::spec::corner $spec $name]
    set figures [::casmire::bench::run [file join $root benches tia op.sp] $corner $netlists \
        [file join $root build op $name]]
    puts [format "%-13s output CM %.3f V, VCM %.3f V, supply %.3f mA" $name \
        [dict get $figures out_cm_v] [dict get $figures vcm_v] [dict get $figures idd_ma]]
    set line [expr {2 * [dict get $figures gm_half_ms] / [dict get $figures gmid_input]}]
    puts [format "%-13s core %.3f mA against 2 gm/(gm/ID) = %.3f mA (gm %.2f mS, gm/ID %.1f), overhead %.3f mA" \
        $name [dict get $figures core_ma] $line [dict get $figures gm_half_ms] \
        [dict get $figures gmid_input] [expr {[dict get $figures idd_ma] - [dict get $figures core_ma]}]]
    set short [::casmire::bench::short_margins $figures $least $exempt]
    foreach entry $short {
        puts [format "%-13s %s is %.0f mV from saturation, %d mV wanted" $name {*}$entry $least]
    }
    if {[llength $short] == 0} {
        puts [format "%-13s every device but %s is %d mV or more above saturation" $name [join $exempt ", "] $least]
    }
    if {$name eq "ss_cold_low" && [llength $short] > 0} { set status 1 }
}
exit $status
