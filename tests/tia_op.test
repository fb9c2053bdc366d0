package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire bench.tcl]
source [file join $root casmire passive.tcl]
source [file join $root benches tia run_op.tcl]

set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
set netlists [list [file join $root build netlist tia.spice]]
set devices [::casmire::bench::mos_devices [lindex $netlists 0] tia]
set choices_path [file join $root design tia choices.tcl]
set cases [file join $root tests cases op]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_tia_op_[pid]]
file mkdir $folder

# one variable of the generated sizing file, read in a safe interpreter
proc sizing {name} {
    global root
    set path [file join $root design tia sizing.tcl]
    set fid [open $path]
    set text [read $fid]
    close $fid
    set child [interp create -safe]
    set status [catch {
        interp eval $child $text
        interp eval $child [list set $name]
    } value]
    interp delete $child
    if {$status} { error "$path: $value" }
    return $value
}
set sizes [sizing sizes]
set voltages [sizing voltages]

# w m / l of an instance, in um / um
proc strength {name} {
    global sizes
    dict with sizes $name {}
    return [expr {double($w) * $m / $l}]
}

# drain current of the tails and bias devices in uA, for the checks below
set bias {Mta Mtb Mb1 Mpd Mps Mbn Mpv Mv Mct Mla Mlb Mlm Md}
set probes {}
foreach instance $bias {
    set path [lindex [lsearch -inline -index 0 $devices x[string tolower $instance]] 0]
    if {$path eq ""} { error "bias device $instance is not in the netlist" }
    set point "@n.xdut.$path.n[dict get $sizes $instance type]"
    lappend probes "let id_[string tolower $instance]_ua = abs($point\[ids\]) * 1e6" "print id_[string tolower $instance]_ua"
}

proc operating_point {name} {
    global root spec netlists folder devices probes
    ::casmire::bench::run [file join $root benches tia op.sp] [::casmire::spec::corner $spec $name] \
        $netlists [file join $folder $name] [concat [::casmire::bench::margin_lines xdut $devices] $probes]
}

proc current {result instance} {
    ::casmire::bench::figure $result id_[string tolower $instance]_ua
}

set typical [operating_point tt]
set cold [operating_point ss_cold_low]
set hot [operating_point ff_hot_high]
set rules [::op::rules $devices $choices_path $::casmire::tia::unsaturated]

# saturation of the sized design

test tia-op-saturation {every device is 50 mV above saturation at ss_cold_low, but the exempt ones and the diodes} -body {
    ::op::short $cold $devices $rules
} -result {}

test tia-op-saturation-typical {the same holds at tt} -body {
    ::op::short $typical $devices $rules
} -result {}

test tia-op-saturation-hot {the same holds at ff_hot_high} -body {
    ::op::short $hot $devices $rules
} -result {}

test tia-op-common-mode {the output common mode lies within 50 mV of VCM at tt and ss_cold_low} -body {
    lmap figures [list $typical $cold] {
        expr {abs([::casmire::bench::figure $figures out_cm_v] - [::casmire::bench::figure $figures vcm_v]) < 0.05}
    }
} -result {1 1}

# VCM reference

# Rv carries the replica's current from Mpv and the NMOS cascode bias
# current from Mbn. Mpv alone would give half of vr.
test tia-op-vr-hand {vr at tt and ss_cold_low equals the currents into Rv times its rppd value within 2 %} -body {
    set rv [dict get $sizes Rv]
    lmap figures [list $typical $cold] corner {tt ss_cold_low} {
        set corner [::casmire::spec::corner $spec $corner]
        set resistance [::casmire::passive::rppd [dict get $rv w] [dict get $rv l] [dict get $rv b] \
            [dict get $corner res] [dict get $corner temp]]
        set hand [expr {([current $figures Mpv] + [current $figures Mbn]) * 1e-6 * $resistance}]
        expr {abs([::casmire::bench::figure $figures vr_v] / $hand - 1) < 0.02}
    }
} -result {1 1}

test tia-op-vcm-hand {VCM at tt equals vr by hand plus the VGS of Mv that the tool printed, within 10 mV} -body {
    set rv [dict get $sizes Rv]
    set resistance [::casmire::passive::rppd [dict get $rv w] [dict get $rv l] [dict get $rv b] typical 27]
    set vr [expr {([current $typical Mpv] + [current $typical Mbn]) * 1e-6 * $resistance}]
    set hand [expr {$vr + [dict get $voltages tt Mv vgs]}]
    expr {abs([::casmire::bench::figure $typical vcm_v] - $hand) < 0.010}
} -result 1

# bias branches

# each bias branch as {device hand current in uA}, from iref and the w m / l
# ratios of the mirrors at tt
proc branches {} {
    set iref 20.0
    set copy [expr {$iref * [strength Mb2] / [strength Mr]}]
    set loop [expr {$iref * [strength Mct] / [strength Mr]}]
    set mirror [expr {$loop / 2 * [strength Mlm] / [strength Mla]}]
    return [list \
        Mb1 [expr {$iref * [strength Mb1] / [strength Mr]}] \
        Mpd $copy \
        Mps [expr {$copy * [strength Mps] / [strength Mpd]}] \
        Mbn [expr {$copy * [strength Mps] / [strength Mpd]}] \
        Mpv [expr {$copy * [strength Mpv] / [strength Mpd]}] \
        Mv [expr {$copy * [strength Mpv] / [strength Mpd]}] \
        Mct $loop Mla [expr {$loop / 2}] Mlb [expr {$loop / 2}] \
        Mlm $mirror Md $mirror \
        Mpu [expr {$copy * [strength Mpu] / [strength Mpd]}]]
}

test tia-op-branches-hand {every bias branch at tt carries its mirrored share of iref within 20 %} -body {
    set off {}
    dict for {instance hand} [branches] {
        # Mpu is 3 um long against 0.5 um for Mpd, and the w / l ratio misses its
        # 1.7 uA by a third, so it is only counted in the overhead below
        if {$instance eq "Mpu"} continue
        set measured [current $typical $instance]
        if {abs($measured / $hand - 1) > 0.20} { lappend off [format "%s %.2f uA, %.2f by hand" $instance $measured $hand] }
    }
    set off
} -result {}

test tia-op-overhead-hand {the supply less the core at tt equals the bias branches by hand within 6 %} -body {
    # iref, the vbpc, vbp, vbnc and VCM branches, the CMFB tail and mirror and the start-up pull-up
    set hand 20.0
    foreach instance {Mb1 Mpd Mps Mpv Mct Mlm Mpu} { set hand [expr {$hand + [dict get [branches] $instance]}] }
    set measured [expr {([::casmire::bench::figure $typical idd_ma] - [::casmire::bench::figure $typical core_ma]) * 1e3}]
    expr {abs($measured / $hand - 1) < 0.06}
} -result 1

# second simulation of the tails

# margin in mV and drain current in uA of a lone copy of an instance; the
# margin does not depend on the size, the current checks the size
proc lone {name instance gate drain} {
    global folder spec sizes
    set size [dict get $sizes $instance]
    set point "@n.xm.n[dict get $size type]"
    set deck [file join $folder $name.sp]
    set fid [open $deck w]
    puts $fid "lone tail device $instance"
    puts $fid "vg g 0 $gate\nvd d 0 $drain"
    puts $fid [format "xm d g 0 0 %s w=%su l=%su ng=%s m=%s" \
        [dict get $size type] [dict get $size w] [dict get $size l] [dict get $size ng] [dict get $size m]]
    puts $fid ".control\nset num_threads=1\nop"
    puts $fid "let lone_margin_mv = ($point\[vds\] - $point\[vdss\]) * 1000"
    puts $fid "let lone_id_ua = abs($point\[ids\]) * 1e6"
    puts $fid "print lone_margin_mv lone_id_ua\n.endc\n.end"
    close $fid
    set result [::casmire::bench::run $deck [::casmire::spec::corner $spec tt] {} [file join $folder $name]]
    return [list [::casmire::bench::figure $result lone_margin_mv] [::casmire::bench::figure $result lone_id_ua]]
}

test tia-op-margin-second {each tail's margin and current equal those of a lone copy at the same voltages within 2 mV and 1 %} -body {
    set ref [::casmire::bench::figure $typical ref_v]
    lmap instance {Mta Mtb} drain {tail_v tailb_v} {
        lassign [lone lone_$instance $instance $ref [::casmire::bench::figure $typical $drain]] margin current
        list [expr {abs($margin - [::casmire::bench::figure $typical margin_[string tolower $instance]_mv]) < 2.0}] \
            [expr {abs($current / [current $typical $instance] - 1) < 0.01}]
    }
} -result {{1 1} {1 1}}

# devices held apart, by the rules of run_op.tcl

test tia-op-rules-names {exempt devices and diodes come from the design's lists, named as in the op margins} -body {
    lsort [dict keys $rules]
} -result {mbn mcb1 mcb2 md mla mlb mpd mq1 mq2 mr msd msu1 msu2 mv pair.md1 pair.md2 pair.md3 pair.md4}

test tia-op-rules-kinds {the mirror cascodes are exempt with the reason from the choices, the diodes held to 0 mV} -body {
    list [lindex [dict get $rules mcb1] 0] [string match "The cascode under each mirror diode*" [lindex [dict get $rules mcb2] 1]] \
        [lindex [dict get $rules mr] 0] [string match "Diodes keep VDS = VGS*" [lindex [dict get $rules mv] 1]] \
        [lindex [dict get $rules msu1] 1]
} -result {{} 1 0 1 {a start-up pull-down, off once the bias has started}}

test tia-op-device-pair {an instance of the pair is named through its subcircuit} -body {
    list [::op::device $devices M1a] [::op::device $devices Mta]
} -result {pair.m1a mta}

test tia-op-device-unknown {an instance that is no MOS of the netlist fails} -body {
    ::op::device $devices Mt
} -returnCodes error -result {instance Mt is not a MOS of the netlist}

test tia-op-device-twice {an instance name found in two subcircuits fails} -body {
    ::op::device {{xm1a sg13_lv_nmos} {xpair.xm1a sg13_lv_nmos}} M1a
} -returnCodes error -result {instance M1a names 2 devices: m1a, pair.m1a}

test tia-op-reason {the comment above a choice is its reason} -body {
    ::op::reason [file join $cases reasons.tcl] kept
} -result {the first line of a reason and its second line}

test tia-op-reason-bare {a choice without a comment fails} -body {
    ::op::reason [file join $cases reasons.tcl] bare
} -returnCodes error -match glob -result {*reasons.tcl: choice bare has no comment giving its reason}

test tia-op-reason-spaced {a comment cut off by a blank line is no reason} -body {
    ::op::reason [file join $cases reasons.tcl] spaced
} -returnCodes error -match glob -result {*reasons.tcl: choice spaced has no comment giving its reason}

test tia-op-reason-absent {a choice that is not set fails} -body {
    ::op::reason [file join $cases reasons.tcl] diodes
} -returnCodes error -match glob -result {*reasons.tcl: no choice diodes}

# a copy of choices.tcl with one edit
proc edited_choices {name map} {
    global choices_path folder
    set fid [open $choices_path]
    set text [read $fid]
    close $fid
    set changed [string map $map $text]
    if {$changed eq $text} { error "edit $name changed nothing" }
    set path [file join $folder $name.tcl]
    set fid [open $path w]
    puts -nonewline $fid $changed
    close $fid
    return $path
}

test tia-op-rules-unknown-diode {a diode that is not in the netlist fails} -body {
    ::op::rules $devices [edited_choices unknown_diode [list "set diodes \{Mr " "set diodes \{Mzz Mr "]] $::casmire::tia::unsaturated
} -returnCodes error -result {instance Mzz is not a MOS of the netlist}

test tia-op-rules-twice {a device both exempt and a diode fails} -body {
    ::op::rules $devices [edited_choices twice {"set saturation_exceptions {Mcb1 Mcb2}" "set saturation_exceptions {Mcb1 Mcb2 Mr}"}] \
        $::casmire::tia::unsaturated
} -returnCodes error -result {device mr is listed twice among the exempt devices and diodes}

test tia-op-rules-no-reason {exceptions without their comment fail} -body {
    set fid [open $choices_path]
    set lines [split [read $fid] \n]
    close $fid
    set index [lsearch -regexp $lines {^set saturation_exceptions }]
    set cut {}
    for {set line [expr {$index - 1}]} {[string match "#*" [lindex $lines $line]]} {incr line -1} {
        lappend cut "[lindex $lines $line]\n" ""
    }
    ::op::rules $devices [edited_choices no_reason $cut] $::casmire::tia::unsaturated
} -returnCodes error -match glob -result {*: choice saturation_exceptions has no comment giving its reason}

test tia-op-rules-unsaturated-unknown {an unsaturated device that is not in the netlist fails} -body {
    ::op::rules $devices $choices_path {Mq9 "a device of another schematic"}
} -returnCodes error -result {instance Mq9 is not a MOS of the netlist}

test tia-op-rules-no-dummy {a dummy of the pair that is missing from the netlist fails} -body {
    ::op::rules [lsearch -all -inline -not -index 0 $devices xpair.xmd3] $choices_path $::casmire::tia::unsaturated
} -returnCodes error -result {instance MD3 is not a MOS of the netlist}

# shortfalls against the rules, on printed figures
set small {{xma sg13_lv_nmos} {xmb sg13_lv_nmos} {xmr sg13_lv_nmos} {xmq1 sg13_lv_pmos}}
set small_rules {mr {0 diode} mq1 {{} triode}}
proc printed {figures} {
    dict create deck benches/tia/op.sp corner tt figures $figures
}

test tia-op-short-at-limits {margins just above 50 mV and 0 mV pass, an exempt device is left out} -body {
    ::op::short [printed {margin_ma_mv 50.1 margin_mb_mv 80 margin_mr_mv 0.1 margin_mq1_mv -300}] $small $small_rules
} -result {}

test tia-op-short-past-limits {margins just below 50 mV and 0 mV are short, each against its own margin} -body {
    ::op::short [printed {margin_ma_mv 49.9 margin_mb_mv 80 margin_mr_mv -0.1 margin_mq1_mv -300}] $small $small_rules
} -result {{mr -0.1 0} {ma 49.9 50}}

test tia-op-short-diode-low {a diode 30 mV above saturation is not held to 50 mV} -body {
    ::op::short [printed {margin_ma_mv 80 margin_mb_mv 80 margin_mr_mv 30 margin_mq1_mv -300}] $small $small_rules
} -result {}

test tia-op-short-worst-first {two short devices come worst first in either order} -body {
    list [::op::short [printed {margin_ma_mv 10 margin_mb_mv 20 margin_mr_mv 5 margin_mq1_mv 0}] $small $small_rules] \
        [::op::short [printed {margin_ma_mv 20 margin_mb_mv 10 margin_mr_mv 5 margin_mq1_mv 0}] $small $small_rules]
} -result {{{ma 10 50} {mb 20 50}} {{mb 10 50} {ma 20 50}}}

test tia-op-short-missing {a device without its margin figure fails} -body {
    ::op::short [printed {margin_ma_mv 80 margin_mb_mv 80 margin_mq1_mv -300}] $small $small_rules
} -returnCodes error -result {benches/tia/op.sp at tt: no margin figure for device mr}

cleanupTests
file delete -force $folder
