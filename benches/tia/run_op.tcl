# runs the operating-point bench of the tia schematic at locked corners
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire bench.tcl]

# devices that are not meant to be saturated
set exempt {
    msd "the start-up detector switch, off once the bias has started"
    mq1 "the triode level shift of the cascode bias"
    pair.md1 "a dummy of the input pair, every terminal on vss"
    pair.md2 "a dummy of the input pair, every terminal on vss"
    pair.md3 "a dummy of the input pair, every terminal on vss"
    pair.md4 "a dummy of the input pair, every terminal on vss"
}
set least 50

set corners $argv
if {[llength $corners] == 0} { set corners {tt ss_cold_low ff_hot_high} }
set netlist [file join $root build netlist tia.spice]
set status 0

# margin lines from the netlist
if {[catch {
    set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
    set devices [::casmire::bench::mos_devices $netlist tia]
    set lines [::casmire::bench::margin_lines xdut $devices]
} message]} {
    puts stderr "FAILED $message"
    exit 1
}

proc report {name result} {
    global devices least exempt
    set figure [list ::casmire::bench::figure $result]
    puts [format "%-13s output CM %.3f V, VCM %.3f V, supply %.3f mA" $name \
        [{*}$figure out_cm_v] [{*}$figure vcm_v] [{*}$figure idd_ma]]
    set line [expr {2 * [{*}$figure gm_half_ms] / [{*}$figure gmid_input]}]
    puts [format "%-13s core %.3f mA against 2 gm/(gm/ID) = %.3f mA (gm %.2f mS, gm/ID %.1f), overhead %.3f mA" \
        $name [{*}$figure core_ma] $line [{*}$figure gm_half_ms] \
        [{*}$figure gmid_input] [expr {[{*}$figure idd_ma] - [{*}$figure core_ma]}]]

    set short [::casmire::bench::margins $result $devices $least $exempt]
    dict for {device reason} $exempt {
        set value [{*}$figure [::casmire::bench::margin_figure $device]]
        puts [format "%-13s %s is %.0f mV from saturation, exempt as %s" $name $device $value $reason]
    }
    foreach entry $short {
        puts [format "%-13s %s is %.0f mV from saturation, %d mV wanted" $name {*}$entry $least]
    }
    if {[llength $short] == 0} {
        puts [format "%-13s the other %d of %d devices are %d mV or more above saturation" $name \
            [expr {[llength $devices] - [dict size $exempt]}] [llength $devices] $least]
    }
    return $short
}

foreach name $corners {
    if {[catch {
        set corner [::casmire::spec::corner $spec $name]
        set result [::casmire::bench::run [file join $root benches tia op.sp] $corner [list $netlist] \
            [file join $root build op $name] $lines]
        set short [report $name $result]
    } message]} {
        puts stderr "FAILED $message"
        set status 1
        continue
    }
    if {$name eq "ss_cold_low" && [llength $short] > 0} { set status 1 }
}
exit $status
