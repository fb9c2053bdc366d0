package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire bench.tcl]

set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
set netlists [list [file join $root build netlist tia.spice]]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_tia_op_[pid]]

proc operating_point {name} {
    global root spec netlists folder
    ::casmire::bench::run [file join $root benches tia op.sp] [::casmire::spec::corner $spec $name] \
        $netlists [file join $folder $name]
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

test tia-op-saturation {every device but the start-up detector and the triode level shift is 50 mV above saturation at ss_cold_low} -body {
    ::casmire::bench::short_margins $cold 50 {msd mq1}
} -result {}

test tia-op-common-mode {the output common mode lies within 50 mV of VCM at tt and ss_cold_low} -body {
    lmap figures [list $typical $cold] {
        expr {abs([dict get $figures out_cm_v] - [dict get $figures vcm_v]) < 0.05}
    }
} -result {1 1}

test tia-op-vcm-hand {VCM at tt equals the divider worked out by hand within 1 %} -body {
    set top [rppd 0.5 38 1]
    set bottom [rppd 0.5 62 1]
    set hand [expr {1.2 * $bottom / ($top + $bottom)}]
    expr {abs([dict get $typical vcm_v] / $hand - 1) < 0.01}
} -result 1

test tia-op-overhead-hand {the supply less the core at tt equals the bias branches by hand within 15 %} -body {
    # iref, three bias branches, the CMFB tail and mirror, the divider and the start-up pull-up
    set divider [expr {1.2 / ([rppd 0.5 38 1] + [rppd 0.5 62 1]) * 1e3}]
    set hand [expr {0.020 + 3 * 0.020 + 0.080 + 0.040 + $divider + 0.003}]
    set measured [expr {[dict get $typical idd_ma] - [dict get $typical core_ma]}]
    expr {abs($measured / $hand - 1) < 0.15}
} -result 1

test tia-op-margin-second {the tail margin equals that of a lone copy of the tail device at the same voltages within 2 mV} -body {
    # the tail is 62 units of w = 8 um, l = 1 um, the same as the schematic
    set lone [file join $folder lone]
    file mkdir $lone
    set fid [open [file join $lone deck.sp] w]
    puts $fid "lone tail device\n.lib cornerMOSlv.lib mos_tt\n.temp 27"
    puts $fid "vg g 0 [dict get $typical ref_v]\nvd d 0 [dict get $typical tail_v]"
    puts $fid "xm d g 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=62"
    puts $fid ".control\nset num_threads=1\nop"
    puts $fid "let lone_margin_mv = (@n.xm.nsg13_lv_nmos\[vds\] - @n.xm.nsg13_lv_nmos\[vdss\]) * 1000"
    puts $fid "print lone_margin_mv\n.endc\n.end"
    close $fid
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $lone .spiceinit]
    set here [pwd]
    cd $lone
    set output [exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1]
    cd $here
    set second [dict get [::casmire::bench::figures $output] lone_margin_mv]
    expr {abs($second - [dict get $typical margin_mt_mv]) < 2.0}
} -result 1

cleanupTests
file delete -force $folder
