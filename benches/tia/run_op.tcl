# runs the operating-point bench of the tia schematic at locked corners
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire bench.tcl]
source [file join $root casmire size.tcl]

namespace eval ::op {
    variable least 50
}

# the op device (mta, pair.m1a) of a schematic instance (Mta, M1a)
proc ::op::device {devices instance} {
    set wanted [string tolower $instance]
    set found {}
    foreach entry $devices {
        set name [::casmire::bench::device_name [lindex $entry 0]]
        if {[lindex [split $name .] end] eq $wanted} { lappend found $name }
    }
    if {[llength $found] == 0} { error "instance $instance is not a MOS of the netlist" }
    if {[llength $found] > 1} { error "instance $instance names [llength $found] devices: [join $found {, }]" }
    return [lindex $found 0]
}

# the comment right above "set NAME" in the choices file, as one line
proc ::op::reason {path name} {
    set fid [open $path]
    set lines [split [read $fid] \n]
    close $fid
    set index [lsearch -regexp $lines "^\\s*set\\s+$name\\s"]
    if {$index < 0} { error "$path: no choice $name" }
    set comment {}
    for {set above [expr {$index - 1}]} {$above >= 0} {incr above -1} {
        set line [string trim [lindex $lines $above]]
        if {[string index $line 0] ne "#"} break
        set comment [linsert $comment 0 [string trim [string range $line 1 end]]]
    }
    set text [join $comment " "]
    if {$text eq ""} { error "$path: choice $name has no comment giving its reason" }
    return $text
}

# device -> {least reason} for every device not held to the full margin;
# least is empty for a device that is not held at all
proc ::op::rules {devices choices_path unsaturated} {
    set choices [::casmire::size::choices $choices_path]

    set entries {}
    dict for {instance why} $unsaturated {
        lappend entries [device $devices $instance] {} $why
    }
    set why [reason $choices_path saturation_exceptions]
    foreach instance [dict get $choices saturation_exceptions] {
        lappend entries [device $devices $instance] {} $why
    }
    set why [reason $choices_path diodes]
    foreach instance [dict get $choices diodes] {
        lappend entries [device $devices $instance] 0 $why
    }

    set names [lmap entry $devices {::casmire::bench::device_name [lindex $entry 0]}]
    set rules [dict create]
    foreach {name least why} $entries {
        if {$name ni $names} { error "exempt device $name is not in the netlist" }
        if {[dict exists $rules $name]} { error "device $name is listed twice among the exempt devices and diodes" }
        dict set rules $name [list $least $why]
    }
    return $rules
}

# shortfalls as {device margin wanted}, worst first
proc ::op::short {result devices rules} {
    variable least
    set names [lmap entry $devices {::casmire::bench::device_name [lindex $entry 0]}]
    set groups [dict create $least {}]
    foreach name $names {
        set wanted $least
        if {[dict exists $rules $name]} { set wanted [lindex [dict get $rules $name] 0] }
        if {$wanted ne ""} { dict lappend groups $wanted $name }
    }

    set found {}
    dict for {wanted held} $groups {
        set apart [dict create]
        foreach name $names {
            if {$name ni $held} { dict set apart $name "held to another margin" }
        }
        foreach entry [::casmire::bench::margins $result $devices $wanted $apart] {
            lappend found [list {*}$entry $wanted]
        }
    }
    return [lsort -real -index 1 $found]
}

proc ::op::report {name result devices rules} {
    variable least
    set figure [list ::casmire::bench::figure $result]
    puts [format "%-13s output CM %.3f V, VCM %.3f V, supply %.3f mA" $name \
        [{*}$figure out_cm_v] [{*}$figure vcm_v] [{*}$figure idd_ma]]
    set line [expr {2 * [{*}$figure gm_half_ms] / [{*}$figure gmid_input]}]
    puts [format "%-13s core %.3f mA against 2 gm/(gm/ID) = %.3f mA (gm %.2f mS, gm/ID %.1f), overhead %.3f mA" \
        $name [{*}$figure core_ma] $line [{*}$figure gm_half_ms] \
        [{*}$figure gmid_input] [expr {[{*}$figure idd_ma] - [{*}$figure core_ma]}]]
    puts [format "%-13s tails at %.3f V and %.3f V, reference at %.3f V" $name \
        [{*}$figure tail_v] [{*}$figure tailb_v] [{*}$figure ref_v]]

    set short [short $result $devices $rules]
    set groups [dict create]
    dict for {device rule} $rules {
        dict lappend groups [lindex $rule 0] [format "%s %.0f" $device [{*}$figure [::casmire::bench::margin_figure $device]]]
    }
    dict for {wanted margins} $groups {
        set label [expr {$wanted eq "" ? "exempt" : "held to $wanted mV or more"}]
        puts [format "%-13s %s: %s mV" $name $label [join $margins {, }]]
    }
    foreach entry $short {
        lassign $entry device value wanted
        puts [format "%-13s %s is %.0f mV from saturation, %s mV wanted" $name $device $value $wanted]
    }
    if {[lsearch -exact -index 2 $short $least] < 0} {
        puts [format "%-13s the other %d of %d devices are %d mV or more above saturation" $name \
            [expr {[llength $devices] - [dict size $rules]}] [llength $devices] $least]
    }
    return $short
}

# each reason once, for the devices that share it
proc ::op::reasons {rules} {
    set groups [dict create]
    dict for {device rule} $rules { dict lappend groups $rule $device }
    dict for {rule names} $groups {
        lassign $rule wanted why
        set label [expr {$wanted eq "" ? "exempt" : "held to $wanted mV or more"}]
        puts "[join $names {, }] $label: $why"
    }
}

proc ::op::main {corners} {
    global root
    if {[llength $corners] == 0} { set corners {tt ss_cold_low ff_hot_high} }
    set netlist [file join $root build netlist tia.spice]

    if {[catch {
        set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
        set devices [::casmire::bench::mos_devices $netlist tia]
        set rules [rules $devices [file join $root design tia choices.tcl] $::casmire::tia::unsaturated]
        set lines [::casmire::bench::margin_lines xdut $devices]
    } message]} {
        puts stderr "FAILED $message"
        return 1
    }
    reasons $rules

    # a short device fails the run at any corner
    set status 0
    foreach name $corners {
        if {[catch {
            set corner [::casmire::spec::corner $spec $name]
            set result [::casmire::bench::run [file join $root benches tia op.sp] $corner [list $netlist] \
                [file join $root build op $name] $lines]
            set short [report $name $result $devices $rules]
        } message]} {
            puts stderr "FAILED $message"
            set status 1
            continue
        }
        if {[llength $short] > 0} { set status 1 }
    }
    return $status
}

# the procedures are sourced by the unit tests without a run
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::op::main $argv]
}
