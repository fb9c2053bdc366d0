namespace eval ::casmire::passive {
    # rppd and cap_cmim as the kit's models compute them
    variable sheet {typical 260.0 wcs 286.0 bcs 234.0}
    variable area {typical 1.5e-15 wcs 1.65e-15 bcs 1.35e-15}
    variable perimeter 40e-18
    variable nominal 27.0
}

# The subcircuit widens w by 6 nm and the model widens it again by 6 nm, and
# each end adds 35 ohm um over w with its own temperature coefficient.
proc ::casmire::passive::rppd {w l b corner temp} {
    variable sheet
    variable nominal
    if {![dict exists $sheet $corner]} { error "no rppd corner $corner" }
    foreach {name value} [list w $w l $l b $b] {
        if {![string is double -strict $value] || $value < 0 || ($name ne "b" && $value <= 0)} {
            error "rppd $name of $value is not a size"
        }
    }
    set delta [expr {$temp - $nominal}]
    set weff [expr {$w + 0.006}]
    set length [expr {($b + 1) * $l + (2 / 1.85 * $weff + 0.18) * $b}]
    set body [expr {[dict get $sheet $corner] * $length / ($weff + 0.006) \
        * (1 + 170e-6 * $delta + 0.4e-6 * $delta * $delta)}]
    set ends [expr {2 * 35.0 / $w * (1 - 950e-6 * $delta)}]
    return [expr {$body + $ends}]
}

proc ::casmire::passive::cmim {w l m corner temp} {
    variable area
    variable perimeter
    variable nominal
    if {![dict exists $area $corner]} { error "no cap_cmim corner $corner" }
    foreach {name value} [list w $w l $l m $m] {
        if {![string is double -strict $value] || $value <= 0} { error "cap_cmim $name of $value is not a size" }
    }
    set delta [expr {$temp - $nominal}]
    set unit [expr {[dict get $area $corner] * $w * $l + $perimeter * 2 * ($w + $l)}]
    return [expr {$m * $unit * (1 + 3.6e-6 * $delta + 2e-9 * $delta * $delta)}]
}

# a capacitance as m square cap_cmim units of at most the largest side,
# because one MIM device may not exceed 5,625 um2; returns {side m}
proc ::casmire::passive::cmim_units {farad corner temp {largest 75.0}} {
    if {![string is double -strict $farad] || !($farad > 0) || !($farad < 1e-6)} {
        error "capacitance $farad is not a capacitance"
    }
    set full [cmim $largest $largest 1 $corner $temp]
    set m [expr {max(1, int(ceil($farad / $full - 1e-9)))}]
    set low 1.0
    set high $largest
    for {set step 0} {$step < 60} {incr step} {
        set side [expr {($low + $high) / 2}]
        if {[cmim $side $side $m $corner $temp] < $farad} { set low $side } else { set high $side }
    }
    set side [expr {ceil($high * 100 - 1e-6) / 100.0}]
    return [list [expr {min($side, $largest)}] $m]
}
