# half-circuit transconductance of the tia at 100 kHz with the outputs shorted,
# on the copy that the loop bench breaks; arguments as the loop bench's
source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval ::casmire::gm {}

# The inputs are driven through 1 F so that RF still sets their DC level, and
# 1 F across the outputs is the short. Each output's amplifier current is the
# current into the short plus the current that leaves through its feedback
# branch (the 0 V probe carries it the other way). The differential current is
# twice the current of one half, and the differential input twice the input of
# one half, so their ratio is the half-circuit gm with no factor of 2.
proc ::casmire::gm::deck {header copy} {
    set lines [list "tia transconductance, outputs shorted"]
    lappend lines {*}[::casmire::loop::stimulus $header $copy] \
        "vdrivep drivep 0 dc 0 ac 0.5" \
        "vdriven driven 0 dc 0 ac -0.5" \
        "cdrivep drivep inp 1" \
        "cdriven driven inn 1" \
        "vshort outp short dc 0" \
        "cshort short outn 1" \
        {} .control {set num_threads=1} \
        "ac lin 1 100e3 100e3" \
        "let ioutp = i(vshort) - i(v.xdut.vpp)" \
        "let ioutn = -i(vshort) - i(v.xdut.vpn)" \
        "let gm = (ioutp - ioutn) / (v(inp) - v(inn))" \
        "let gm_mag_ms = mag(gm) * 1000" \
        "let gm_real_ms = real(gm) * 1000" \
        "let gm_feedback_ms = mag(i(v.xdut.vpp) - i(v.xdut.vpn)) / mag(v(inp) - v(inn)) * 1000" \
        "print gm_mag_ms gm_real_ms gm_feedback_ms" \
        .endc .end
    return $lines
}

proc ::casmire::gm::run {surgery header folder} {
    set printed [::casmire::loop::simulate [dict get $surgery text] $header $folder gm ::casmire::gm::deck]
    set log [file join $folder ngspice.log]
    foreach name {gm_mag_ms gm_real_ms} {
        if {![dict exists $printed $name]} { error "ngspice printed no $name: see $log" }
    }
    # a negative real part means the outputs answer the inputs the wrong way round
    if {[dict get $printed gm_real_ms] <= 0} {
        error "the short-circuit current has the wrong sign (real part [dict get $printed gm_real_ms] mS)"
    }
    return [dict create gm_half_ms [dict get $printed gm_mag_ms]]
}

proc ::casmire::gm::main {arguments} {
    set values [::casmire::loop::options $arguments]
    set surgery [::casmire::loop::surgery [dict get $values -netlist]]
    foreach line [dict get $surgery report] { puts "broken $line" }
    set figures [run $surgery [dict get $values -header] [dict get $values -dir]]
    dict for {name value} $figures { puts "$name = [format %.6g $value]" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::casmire::gm::main $argv} message]} {
        puts stderr "gm: $message"
        exit 1
    }
}
