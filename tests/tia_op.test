package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire bench.tcl]

set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
set netlists [list [file join $root build netlist tia.spice]]
set devices [::casmire::bench::mos_devices [lindex $netlists 0] tia]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_tia_op_[pid]]

proc operating_point {name} {
    global root spec netlists folder devices
    ::casmire::bench::run [file join $root benches tia op.sp] [::casmire::spec::corner $spec $name] \
        $netlists [file join $folder $name] [::casmire::bench::margin_lines xdut $devices]
}

# rppd of the divider as the kit's model draws it: 260 ohm/sq typical, the
# bend length of each bend and one contact resistance at each end
proc rppd {w l bends} {
    set weff [expr {$w + 0.006}]
    set leff [expr {($bends + 1) * $l + (2 / 1.85 * $weff + 0.18) * $bends}]
    return [expr {260.0 * $leff / $weff + 2 * 35.0 / $w}]
}

set typical [operating_point tt]
set cold [operating_point ss_cold_low]

set exempt {
    msd "start-up detector switch"
    mq1 "triode level shift of the cascode bias"
    pair.md1 dummy pair.md2 dummy pair.md3 dummy pair.md4 dummy
}

test tia-op-saturation {every device but the start-up detector, the triode level shift and the pair's dummies is 50 mV above saturation at ss_cold_low} -body {
    ::casmire::bench::margins $cold $devices 50 $exempt
} -result {}

test tia-op-saturation-typical {every device but the exempt ones is 50 mV above saturation at tt} -body {
    ::casmire::bench::margins $typical $devices 50 $exempt
} -result {}

test tia-op-common-mode {the output common mode lies within 50 mV of VCM at tt and ss_cold_low} -body {
    lmap figures [list $typical $cold] {
        expr {abs([::casmire::bench::figure $figures out_cm_v] - [::casmire::bench::figure $figures vcm_v]) < 0.05}
    }
} -result {1 1}

test tia-op-vcm-hand {VCM at tt equals the divider worked out by hand within 1 %} -body {
    set top [rppd 0.5 38 1]
    set bottom [rppd 0.5 62 1]
    set hand [expr {1.2 * $bottom / ($top + $bottom)}]
    expr {abs([::casmire::bench::figure $typical vcm_v] / $hand - 1) < 0.01}
} -result 1

test tia-op-overhead-hand {the supply less the core at tt equals the bias branches by hand within 15 %} -body {
    # iref, three bias branches, the CMFB tail and mirror, the divider and the start-up pull-up
    set divider [expr {1.2 / ([rppd 0.5 38 1] + [rppd 0.5 62 1]) * 1e3}]
    set hand [expr {0.020 + 3 * 0.020 + 0.080 + 0.040 + $divider + 0.003}]
    set measured [expr {[::casmire::bench::figure $typical idd_ma] - [::casmire::bench::figure $typical core_ma]}]
    expr {abs($measured / $hand - 1) < 0.15}
} -result 1

test tia-op-margin-second {the tail margin equals that of a lone copy of the tail device at the same voltages within 2 mV} -body {
    # the tail is 62 units of w = 8 um, l = 1 um, the same as the schematic
    set deck [file join $folder lone.sp]
    set fid [open $deck w]
    puts $fid "lone tail device"
    puts $fid "vg g 0 [::casmire::bench::figure $typical ref_v]\nvd d 0 [::casmire::bench::figure $typical tail_v]"
    puts $fid "xm d g 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=62"
    puts $fid ".control\nset num_threads=1\nop"
    puts $fid "let lone_margin_mv = (@n.xm.nsg13_lv_nmos\[vds\] - @n.xm.nsg13_lv_nmos\[vdss\]) * 1000"
    puts $fid "print lone_margin_mv\n.endc\n.end"
    close $fid
    set lone [::casmire::bench::run $deck [::casmire::spec::corner $spec tt] {} [file join $folder lone]]
    set second [::casmire::bench::figure $lone lone_margin_mv]
    expr {abs($second - [::casmire::bench::figure $typical margin_mt_mv]) < 2.0}
} -result 1

cleanupTests
file delete -force $folder
