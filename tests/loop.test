package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tia loop.tcl]

set cases [file join $root tests cases loop]
set header [file join $cases header.spice]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_loop_[pid]]
set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
set netlist [file join $root build netlist tia.spice]
set typical [::casmire::spec::corner $spec tt]

# a command bench on a netlist of tests/cases/loop, as {exit status, figures, last line}
proc bench {name {script loop.tcl}} {
    global root cases header folder
    set status [catch {
        exec [info nameofexecutable] [file join $root benches tia $script] \
            -netlist [file join $cases $name.spice] -header $header -dir [file join $folder $script.$name] 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    set figures {}
    if {!$status} { set figures [::casmire::bench::figures $output] }
    return [list $status $figures [lindex [split [string trim $output] \n] end]]
}

proc refusal {name} { lreplace [bench $name] 1 1 }

# complex numbers as {re im}
proc c+ {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc resistor {value} { list [expr {double($value)}] 0.0 }
proc capacitor {value omega} { list 0.0 [expr {-1.0 / ($omega * $value)}] }
proc series {args} {
    set sum {0.0 0.0}
    foreach z $args { set sum [c+ $sum $z] }
    return $sum
}
proc parallel {args} {
    set sum {0.0 0.0}
    foreach z $args { set sum [c+ $sum [c/ {1.0 0.0} $z]] }
    return [c/ {1.0 0.0} $sum]
}

# the ideal cells by hand: half circuit of the differential loop, with the
# sense resistors and capacitors to the mid-point that is at AC ground, and the
# common-mode loop, in which no current flows in them; gq of the input common
# mode reaches each output through the pmos cascode, less what rx takes
set ideal {
    gm1 0 r1 10e3 c1 80e-15 gm 20e-3 ro 50e3 co 20e-12 ci 2e-15 rf 1300.0 cf 0
    rs 520e3 cs 150e-15 gcm 0.2e-3 rcm 10e3 ccm 0.1e-12 gmk 1e-3 cg 0.1e-12
    gq 0 gc 20e-3 rx 10e3
}
proc loops {values frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    dict with values {
        set feedback [resistor $rf]
        if {$cf > 0} { set feedback [parallel $feedback [capacitor $cf $omega]] }
        set input [capacitor $ci $omega]
        set branch [series $feedback $input]
        set beta [c/ $input $branch]
        set out [parallel [resistor $ro] [capacitor $co $omega] [resistor $rs] [capacitor $cs $omega] $branch]
        set differential [c* [c* [list $gm 0.0] $out] $beta]
        if {$gm1 > 0} {
            set first [parallel [resistor $r1] [capacitor $c1 $omega]]
            set differential [c* $differential [c* [list $gm1 0.0] $first]]
        }
        set out_cm [parallel [resistor $ro] [capacitor $co $omega] $branch]
        set driver [parallel [resistor $rcm] [capacitor $ccm $omega] [capacitor [expr {2 * $cg}] $omega]]
        set feedback [c* [list [expr {$gcm * $gmk}] 0.0] $driver]
        set second [c* [list [expr {-$gq * $gc / ($gc + 1.0 / $rx)}] 0.0] $beta]
        set common [c* [c+ $feedback $second] $out_cm]
        set positive [c* $second $out_cm]
    }
    return [list $differential $common $positive]
}
proc magnitude {z} { lassign $z re im; expr {hypot($re, $im)} }
proc degrees {z} { lassign $z re im; expr {atan2($im, $re) * 180 / acos(-1)} }

# gain at 1 kHz, phase margin and crossing of one loop (0 differential, 1 common
# mode), the crossing found on a fine grid and then by bisection
proc hand {values which} {
    set t [lindex [loops $values 1e3] $which]
    set gain [expr {20 * log10([magnitude $t])}]
    set low ""
    for {set step 0} {$step < 800} {incr step} {
        set f [expr {100 * 10 ** ($step / 100.0)}]
        set next [expr {100 * 10 ** (($step + 1) / 100.0)}]
        if {[magnitude [lindex [loops $values $f] $which]] >= 1 && [magnitude [lindex [loops $values $next] $which]] < 1} {
            set low $f
            set high $next
        }
    }
    if {$low eq ""} { error "the hand loop does not cross 0 dB" }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [lindex [loops $values $middle] $which]] >= 1} { set low $middle } else { set high $middle }
    }
    set t [lindex [loops $values $low] $which]
    return [list $gain [expr {180 + [degrees $t]}] [expr {$low / 1e6}]]
}

# differences of the bench from the hand figures, within 0.2 dB, 1 deg and 1 % of the crossing
proc agree {figures values} {
    set result {}
    foreach {which prefix} {0 {} 1 cm_} {
        lassign [hand $values $which] gain margin crossing
        lappend result \
            [expr {abs([dict get $figures ${prefix}dc_gain_db] - $gain) < 0.2}] \
            [expr {abs([dict get $figures ${prefix}pm_deg] - $margin) < 1.0}] \
            [expr {abs([dict get $figures ${prefix}ugf_mhz] / $crossing - 1) < 0.01}]
    }
    return $result
}

# ideal loops against the hand calculation
test loop-one-pole {on a single-pole loop both loops agree with the hand calculation} -body {
    lassign [bench one_pole] status figures
    agree $figures $ideal
} -result {1 1 1 1 1 1}

test loop-one-pole-figures {the single-pole figures are those the hand calculation expects, about 59 dB and 90 deg} -body {
    lassign [hand $ideal 0] gain margin crossing
    list [expr {round($gain)}] [expr {round($margin)}] [expr {round($crossing)}]
} -result {59 90 158}

test loop-two-pole {on a two-pole loop both loops agree with the hand calculation} -body {
    lassign [bench two_pole] status figures
    agree $figures [dict merge $ideal {gm1 1e-3 co 200e-12}]
} -result {1 1 1 1 1 1}

test loop-two-pole-margin {the two-pole loop has a margin well below 90 deg, so that its phase is tested} -body {
    lassign [hand [dict merge $ideal {gm1 1e-3 co 200e-12}] 0] gain margin
    expr {$margin > 50 && $margin < 65}
} -result 1

# feedback capacitor
set with_cf [dict merge $ideal {co 100e-12 ci 2e-12 cf 1.35e-12}]

test loop-cf-hand {a cmim across RF is broken with it, and the loop agrees with the hand calculation} -body {
    lassign [bench feedback_cap] status figures
    agree $figures $with_cf
} -result {1 1 1 1 1 1}

test loop-cf-surgery {after the surgery only the probe joins each output to its feedback side} -body {
    set surgery [::casmire::loop::surgery [file join $cases feedback_cap.spice]]
    file mkdir $folder
    set copy [file join $folder feedback_cap_broken.spice]
    set fid [open $copy w]
    puts $fid [dict get $surgery text]
    close $fid
    lassign [::casmire::loop::cards $copy] lines cards
    lassign [::casmire::loop::body $copy $cards] start end devices
    set joins {}
    foreach device $devices {
        lassign $device name nodes
        foreach {out side input} {outn fbn inp outp fbp inn} {
            if {$out in $nodes && ($side in $nodes || $input in $nodes)} { lappend joins $name }
        }
    }
    list $joins [dict get $surgery report]
} -result {{vpp vpn} {{outp: xrf2 and xcfb2 to inn} {outn: xrf1 and xcfb1 to inp} {common mode: outp at xmn2} {common mode: outn at xmn1}}}

test loop-pieces-hand {with each net cut into pieces, as an extraction with wire resistance names them, the loop agrees with the hand calculation} -body {
    lassign [bench pieces] status figures
    agree $figures $with_cf
} -result {1 1 1 1 1 1}

test loop-pieces-surgery {the pieces are matched by their net, either end of a finger may be its drain, the probe sits at RF's own piece, and the cascode drains of two pieces meet at one} -body {
    set surgery [::casmire::loop::surgery [file join $cases pieces.spice]]
    set probes [lsearch -all -inline -regexp [split [dict get $surgery text] \n] {^v(pp|pn) }]
    set common [lsearch -all -inline -regexp -nocase [split [dict get $surgery common] \n] {^(v(cp|cn)|xmn1b?) }]
    list $probes $common [dict get $surgery report]
} -result {{{vpp fbp outp__a1 dc 0 ac 0} {vpn fbn outn__a1 dc 0 ac 0}} {{XMn1 cmn vbnc y1__c1 vss sg13_lv_nmos w=20u} {XMn1b y1__c1 vbnc cmn vss sg13_lv_nmos w=1p} {vcp outp__a3 cmp dc 0 ac 0} {vcn outn__a3 cmn dc 0 ac 0}} {{outp: xrf2 and xcfb2 to inn} {outn: xrf1 and xcfb1 to inp} {common mode: outp at xmn2} {common mode: outn at xmn1, xmn1b; 2 pieces joined at outn__a3}}}

test loop-cf-unbroken {with the cmim left across the break the margin is off the hand calculation, so the test can tell} -body {
    set surgery [::casmire::loop::surgery [file join $cases feedback_cap.spice]]
    dict set surgery text [string map {"XCfb1 inp fbn" "XCfb1 inp outn" "XCfb2 fbp inn" "XCfb2 outp inn"} [dict get $surgery text]]
    lassign [::casmire::loop::run $surgery $header [file join $folder unbroken]] figures
    lassign [hand $with_cf 0] gain margin
    expr {abs([dict get $figures pm_deg] - $margin) > 2.0}
} -result 1

test loop-sense-caps {the cmim from each output to the sense node is not taken for a feedback capacitor} -body {
    dict get [::casmire::loop::surgery [file join $cases one_pole.spice]] report
} -result {{outp: xrf2 to inn} {outn: xrf1 to inp} {common mode: outp at xmn2} {common mode: outn at xmn1}}

# second common-mode loop
set second [dict merge $ideal {gq 0.14e-3}]

# the common-mode copy of a cell with its probes moved to the sink gates of
# xmk1 and xmk2, as the bench broke the loop before
proc gate_break {name} {
    global cases
    set surgery [::casmire::loop::surgery [file join $cases $name.spice]]
    set fid [open [file join $cases $name.spice]]
    set text [read $fid]
    close $fid
    set probes "vcn gaten vcmfb dc 0 ac 0\nicn 0 gaten dc 0 ac 0\nvcp gatep vcmfb dc 0 ac 0\nicp 0 gatep dc 0 ac 0"
    set text [string map [list "XMk1 y1 vcmfb " "XMk1 y1 gaten " "XMk2 y2 vcmfb " "XMk2 y2 gatep " \
        "rsupply vdd vss 10k\n.ends" "rsupply vdd vss 10k\n$probes\n.ends"] $text]
    dict set surgery common $text
    dict set surgery nodes {outn {gaten vcmfb} outp {gatep vcmfb}}
    return $surgery
}

test loop-second-open {by hand, the second loop alone returns about 7 at 1 kHz in phase, so with the CMFB open it has a right-half-plane pole} -body {
    set t [lindex [loops $second 1e3] 2]
    list [format %.2f [magnitude $t]] [expr {round(abs([degrees $t]))}]
} -result {6.97 180}

test loop-second-hand {with the second loop in, the break at the drains agrees with the hand calculation of both loops together} -body {
    lassign [bench second_loop] status figures
    agree $figures $second
} -result {1 1 1 1 1 1}

test loop-gates-sound {on the cell without a second loop the break at the sink gates gives the figures of the break at the drains, as the ideal cascodes pass the sink current whole} -body {
    lassign [::casmire::loop::run [gate_break one_pole] $header [file join $folder gates_one_pole]] gates
    lassign [bench one_pole] status drains
    list [expr {abs([dict get $gates cm_dc_gain_db] - [dict get $drains cm_dc_gain_db]) < 0.01}] \
        [expr {abs([dict get $gates cm_pm_deg] - [dict get $drains cm_pm_deg]) < 0.1}]
} -result {1 1}

test loop-second-gates {broken at the sink gates, with the second loop left closed, the cell gives no common-mode margin} -body {
    lassign [::casmire::loop::run [gate_break second_loop] $header [file join $folder gates_second]] figures problems
    list [dict exists $figures cm_pm_deg] $problems
} -result {0 {{the common-mode loop gain at 1 kHz is not positive (phase -179.9 deg): positive feedback, a probe the wrong way round or a pole below 1 kHz}}}

# refusals
test loop-no-rf {a side whose feedback resistor is a plain resistor fails, named} -body {
    refusal no_rf
} -match glob -result {1 {loop: netlist */no_rf.spice: no feedback resistor (rppd) between outn and an input}}

test loop-two-rf {two rppd from one output to an input fail, both named} -body {
    refusal two_rf
} -match glob -result {1 {loop: netlist */two_rf.spice: outp has 2 feedback resistor candidates (xrf2, xrf3)}}

test loop-same-input {two feedback resistors on one input fail} -body {
    refusal same_input
} -match glob -result {1 {loop: netlist */same_input.spice: both feedback resistors end on inp}}

test loop-no-drain {outputs with no MOS drain on them fail, the side named} -body {
    refusal no_drain
} -match glob -result {1 {loop: netlist */no_drain.spice: no MOS drain on outp for the common-mode loop}}

test loop-one-drain {one output with no MOS drain on it fails, though the other has one} -body {
    refusal one_drain
} -match glob -result {1 {loop: netlist */one_drain.spice: no MOS drain on outn for the common-mode loop}}

# Both cells were refused when the common-mode loop was broken at the sink
# gates. The break is now at the cascode drains, which both cells have, and
# reads no sink. no_sink then has no common-mode loop left, and its zero
# return ratio fails the run.
test loop-no-sink {cascodes with no sink under them leave no common-mode loop, and the bench fails on its zero return ratio} -body {
    refusal no_sink
} -match glob -result {1 {loop: ngspice: Error: * (see */loop.tcl.no_sink/common_mode/ngspice.log)}}

test loop-split-gates {sinks with their gates on two nets do not change the break at the drains} -body {
    dict get [::casmire::loop::surgery [file join $cases split_gates.spice]] report
} -result {{outp: xrf2 to inn} {outn: xrf1 to inp} {common mode: outp at xmn2} {common mode: outn at xmn1}}

test loop-missing {a missing netlist fails} -body {
    refusal none
} -match glob -result {1 {loop: netlist */none.spice is missing}}

test loop-truncated {a netlist cut before .ends fails} -body {
    refusal truncated
} -match glob -result {1 {loop: netlist */truncated.spice: subcircuit tia has no .ends}}

test loop-short-rppd {an rppd that has lost a node fails} -body {
    refusal short_rppd
} -match glob -result {1 {loop: netlist */short_rppd.spice: rppd xrf1 has 2 nodes, not 3}}

test loop-swapped-ports {ports in another order than the bench's instance fail} -body {
    refusal swapped_ports
} -match glob -result {1 {loop: netlist */swapped_ports.spice: subcircuit tia has ports outp outn inp inn vdd vss iref, the bench needs inp inn outp outn vdd vss iref}}

test loop-no-header {a missing header fails} -body {
    set surgery [::casmire::loop::surgery [file join $cases one_pole.spice]]
    ::casmire::loop::run $surgery [file join $cases none.spice] [file join $folder no_header]
} -returnCodes error -match glob -result {header */none.spice is missing}

test loop-no-arguments {with neither arguments nor signoff's environment the command fails} -body {
    set status [catch {exec env -u SIGNOFF_NETLIST -u SIGNOFF_HEADER -u SIGNOFF_DIR \
        [info nameofexecutable] [file join $root benches tia loop.tcl] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {loop: neither -netlist nor SIGNOFF_NETLIST is given; usage: *}}

test loop-unknown-option {an unknown option fails} -body {
    ::casmire::loop::options {-deck x.sp}
} -returnCodes error -match glob -result {unknown option -deck; usage: *}

# the runner's side of a command bench
test command-failure {a failing command bench fails with the command's own reason} -body {
    ::casmire::bench::command [file join $root benches tia loop.tcl] $typical [file join $cases no_rf.spice] \
        [file join $folder command_no_rf]
} -returnCodes error -match glob -result {benches/tia/loop.tcl failed at tt: loop: netlist */no_rf.spice: no feedback resistor (rppd) between outn and an input (see */command.log)}

test command-missing {a missing command bench fails} -body {
    ::casmire::bench::command [file join $root benches tia none.tcl] $typical $netlist [file join $folder command_none]
} -returnCodes error -match glob -result {command bench */none.tcl is missing}

proc init_run {name} {
    global folder
    set run [file join $folder $name]
    file mkdir $run
    set fid [open [file join $run trivial.sp] w]
    puts $fid "trivial deck\nr1 a 0 1k\ni1 0 a 1m\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end"
    close $fid
    set result [::casmire::bench::ngspice $run trivial.sp]
    list [lindex $result 0] [file exists [file join $run .spiceinit]]
}

test ngspice-init {outside signoff the kit's init file is copied into the run folder} -body {
    init_run init_kit
} -result {0 1}

test ngspice-signoff-init {with SPICE_USERINIT_DIR set, as signoff sets it, no init file is copied} -body {
    set env(SPICE_USERINIT_DIR) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set result [init_run init_signoff]
    unset env(SPICE_USERINIT_DIR)
    set result
} -result {0 0}

test run-benches-unknown-corner {the runner refuses an unknown corner before any run} -body {
    set status [catch {exec [info nameofexecutable] [file join $root benches tia run_benches.tcl] nokit 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status $output
} -result {1 {FAILED no corner nokit in the specification}}

# failed runs
test loop-simulation-fails {a netlist that ngspice cannot run makes the command exit non-zero} -body {
    lassign [bench no_model] status figures last
    list $status [string match "loop: ngspice failed: see *ngspice.log" $last]
} -result {1 1}

test loop-no-crossing {a loop gain below 0 dB everywhere leaves no crossing and fails} -body {
    lassign [bench low_gain] status figures last
    list $status [string match "loop: ngspice: Error: measure*diff_ugf*" $last]
} -result {1 1}

test loop-positive {positive feedback withholds the loop's figures on the phase at 1 kHz} -body {
    lassign [bench positive] status figures last
    list $status [dict exists $figures pm_deg] [dict exists $figures dc_gain_db] $last
} -result {0 0 0 {withheld: the differential loop gain at 1 kHz is not positive (phase 179.7 deg): positive feedback, a probe the wrong way round or a pole below 1 kHz}}

test loop-phase-inside {a loop at -88 deg at 1 kHz is measured} -body {
    lassign [bench slow_88] status figures
    list $status [expr {[dict get $figures pm_deg] > 0}]
} -result {0 1}

test loop-phase-past {a loop at -92 deg at 1 kHz has its figures withheld} -body {
    lassign [bench slow_92] status figures last
    list $status [dict exists $figures pm_deg] $last
} -result {0 0 {withheld: the differential loop gain at 1 kHz is not positive (phase -92.0 deg): positive feedback, a probe the wrong way round or a pole below 1 kHz}}

test loop-slow-hand {the two slow cells straddle -90 deg at 1 kHz by hand} -body {
    lmap values [list [dict merge $ideal {gm1 1e-3 c1 15.370e-9 co 3.3699e-9}] \
        [dict merge $ideal {gm1 1e-3 c1 16.481e-9 co 3.6137e-9}]] {
        format %.1f [degrees [lindex [loops $values 1e3] 0]]
    }
} -result {-88.0 -92.0}

# transconductance on the ideal cell
# RF carries 1/1300 S of the half input, 4 % of 20 mS, so a figure with the
# feedback current left in, or with a factor of 2, is outside 1 %
test gm-ideal {the gm bench gives the half-circuit gm of the ideal cell, 20 mS, within 1 %} -body {
    lassign [bench one_pole gm.tcl] status figures
    expr {abs([dict get $figures gm_half_ms] / 20.0 - 1) < 0.01}
} -result 1

test gm-positive {the gm bench fails on a cell that answers the wrong way round} -body {
    lindex [bench positive gm.tcl] 2
} -match glob -result {gm: the short-circuit current has the wrong sign (real part -* mS)}

# the tia at tt

# The second view breaks each feedback branch at the same terminal with 1 GH
# in series and drives the feedback side through 1 F, so that DC is untouched.
# It does not load the output with the feedback branch, which is far below
# the output capacitance near the crossing.
proc inductor_break {netlist folder} {
    set fid [open $netlist]
    set text [read $fid]
    close $fid
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq "tia"} { set inside 1 }
        if {$inside && [lindex $fields 0] eq ".ends"} {
            lappend lines "lbreakp breakp outp 1e9" "lbreakn breakn outn 1e9" \
                "vtestp testp 0 dc 0 ac -1" "vtestn testn 0 dc 0 ac 1" \
                "ctestp testp breakp 1" "ctestn testn breakn 1"
            set inside 0
        }
        if {$inside} {
            foreach {out input net} {outp inn breakp outn inp breakn} {
                set nodes [lrange $fields 1 2]
                set model [lindex $fields [expr {[lsearch -glob $fields *=*] - 1}]]
                if {$model in {rppd cap_cmim} && [lsort $nodes] eq [lsort [list $out $input]]} {
                    set position [expr {[lsearch -exact $nodes $out] + 1}]
                    set line [join [lreplace [regexp -all -inline {\S+} $line] $position $position $net]]
                }
            }
        }
        lappend lines $line
    }
    file mkdir $folder
    set copy [file join $folder tia_inductor.spice]
    set fid [open $copy w]
    puts $fid [join $lines \n]
    close $fid

    set deck [file join $folder inductor.sp]
    set fid [open $deck w]
    puts $fid "tia loop gain, broken by an inductor"
    puts $fid "vsupply vdd 0 {vdd}\niref vdd iref {20u*iref_scale}\nxdut inp inn outp outn vdd 0 iref tia"
    puts $fid ".nodeset v(outp)={0.62*vdd} v(outn)={0.62*vdd} v(inp)={0.62*vdd} v(inn)={0.62*vdd}\n.options itl1=400"
    puts $fid ".control\nset num_threads=1\nac dec 50 100 10g"
    puts $fid "let t = -(v(outn) - v(outp)) / (v(xdut.breakn) - v(xdut.breakp))"
    puts $fid "let tdb = vdb(t)\nlet tph = 180 / pi * cph(t)"
    puts $fid "meas ac gain_1k find tdb at=1e3\nmeas ac crossing when tdb=0 cross=last\nmeas ac phase find tph when tdb=0 cross=last"
    puts $fid "let inductor_gain_db = gain_1k\nlet inductor_pm_deg = 180 + phase\nprint inductor_gain_db inductor_pm_deg"
    puts $fid ".endc\n.end"
    close $fid
    return [list $deck $copy]
}

# the header at tt and the loop bench's figures there, run once
proc tia_header {} {
    global folder typical
    set header [file join $folder tia_header.spice]
    if {![file exists $header]} {
        file mkdir $folder
        set fid [open $header w]
        puts $fid [::casmire::bench::header $typical {}]
        close $fid
    }
    return $header
}
proc tia_tian {} {
    global folder netlist tian
    if {![info exists tian]} {
        lassign [::casmire::loop::run [::casmire::loop::surgery $netlist] [tia_header] [file join $folder tia_loop]] tian
    }
    return $tian
}

test loop-tia-second {at tt the differential loop agrees with the inductor break within 1 dB and 3 deg} -body {
    lassign [inductor_break $netlist [file join $folder inductor]] deck copy
    set second [::casmire::bench::run $deck $typical [list $copy] [file join $folder inductor run]]
    set tian [tia_tian]
    list \
        [expr {abs([dict get $tian dc_gain_db] - [::casmire::bench::figure $second inductor_gain_db]) < 1.0}] \
        [expr {abs([dict get $tian pm_deg] - [::casmire::bench::figure $second inductor_pm_deg]) < 3.0}]
} -result {1 1}

test loop-tia-inductor-cut {the inductor break moved both feedback resistors, and nothing but rppd and cmim} -body {
    lassign [inductor_break $netlist [file join $folder inductor]] deck copy
    set fid [open $copy]
    set moved [regexp -all -inline -line {^X\S+ .*\mbreak[pn]\M.*$} [read $fid]]
    close $fid
    set names [lmap line $moved {string tolower [lindex $line 0]}]
    set models [lsort -unique [lmap line $moved {lindex $line [lsearch -glob $line *=*]-1}]]
    list [expr {"xrf1" in $names && "xrf2" in $names}] [expr {[llength $models] > 0 && [lindex $models 0] in {cap_cmim rppd} && [lindex $models end] in {cap_cmim rppd}}]
} -result {1 1}

# The common-mode view: the drains of the output cascodes reach their output
# through 1 GH and go to AC ground through a 0 V meter and 1 F, and 1 A is
# injected into each output. The current that the drains return, over the
# current injected, is the return ratio of a current-source driver. It is
# read near the crossing only: below a few MHz the output has no resistance
# to ground once the drains are off it, and the ratio rises without limit.
# The drains' own admittance, which Tian's probe leaves on the output, goes
# to ground here, which moves the crossing by a few percent and the margin
# by a few degrees.
proc short_break {netlist folder} {
    set fid [open $netlist]
    set text [read $fid]
    close $fid
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq "tia"} { set inside 1 }
        if {$inside && [lindex $fields 0] eq ".ends"} {
            foreach side {p n} {
                lappend lines "lbreak$side drain$side out$side 1e9" "vmeter$side drain$side meter$side dc 0" \
                    "cshort$side meter$side 0 1" "itest$side 0 out$side dc 0 ac 1"
            }
            set inside 0
        }
        set model [lindex $fields [expr {[lsearch -glob $fields *=*] - 1}]]
        if {$inside && $model in {sg13_lv_nmos sg13_lv_pmos} && [lindex $fields 1] in {outp outn}} {
            set line [join [lreplace [regexp -all -inline {\S+} $line] 1 1 [string map {out drain} [lindex $fields 1]]]]
        }
        lappend lines $line
    }
    file mkdir $folder
    set copy [file join $folder tia_short.spice]
    set fid [open $copy w]
    puts $fid [join $lines \n]
    close $fid

    set deck [file join $folder short.sp]
    set fid [open $deck w]
    puts $fid "tia common-mode loop gain, drains held at AC ground"
    puts $fid "vsupply vdd 0 {vdd}\niref vdd iref {20u*iref_scale}\nxdut inp inn outp outn vdd 0 iref tia"
    puts $fid ".nodeset v(outp)={0.62*vdd} v(outn)={0.62*vdd} v(inp)={0.62*vdd} v(inn)={0.62*vdd}\n.options itl1=400"
    puts $fid ".control\nset num_threads=1\nac dec 50 1k 2g"
    puts $fid "let t = -(i(v.xdut.vmetern) + i(v.xdut.vmeterp)) / 2"
    puts $fid "let tdb = vdb(t)\nlet tph = 180 / pi * cph(t)"
    puts $fid "meas ac crossing when tdb=0 cross=last\nmeas ac phase find tph when tdb=0 cross=last"
    puts $fid "let short_ugf_mhz = crossing / 1e6\nlet short_pm_deg = 180 + phase\nprint short_ugf_mhz short_pm_deg"
    puts $fid ".endc\n.end"
    close $fid
    return [list $deck $copy]
}

proc tia_short {} {
    global folder typical netlist short
    if {![info exists short]} {
        lassign [short_break $netlist [file join $folder short]] deck copy
        set run [::casmire::bench::run $deck $typical [list $copy] [file join $folder short run]]
        set short [dict create pm [::casmire::bench::figure $run short_pm_deg] ugf [::casmire::bench::figure $run short_ugf_mhz]]
    }
    return $short
}

# a margin and crossing against the drains held at AC ground, within 4 deg and 5 %
proc near_short {pm ugf} {
    set short [tia_short]
    list [expr {abs($pm - [dict get $short pm]) < 4.0}] [expr {abs($ugf / [dict get $short ugf] - 1) < 0.05}]
}

# the common-mode deck with the readings of 2 T, T / 2 and -T added
proc scaled_deck {nodes header copy} {
    set lines [::casmire::loop::common $nodes $header $copy]
    set added {}
    foreach {name factor} {double 2 half 0.5 negative -1} {
        lappend added "let t_$name = $factor * t" "let db_$name = vdb(t_$name)" "let ph_$name = 180 / pi * cph(t_$name)" \
            "meas ac ${name}_ugf when db_$name=0 cross=last" "meas ac ${name}_phase find ph_$name when db_$name=0 cross=last" \
            "print ${name}_ugf ${name}_phase"
    }
    return [linsert $lines [lsearch -exact $lines .endc] {*}$added]
}

test loop-tia-common-second {at tt the common-mode margin agrees with the drains held at AC ground within 4 deg, and its crossing within 5 %} -body {
    set tian [tia_tian]
    near_short [dict get $tian cm_pm_deg] [dict get $tian cm_ugf_mhz]
} -result {1 1}

test loop-tia-common-wrong {the same comparison fails for the loop gain doubled, halved or of the other sign} -body {
    set surgery [::casmire::loop::surgery $netlist]
    set printed [::casmire::loop::simulate [dict get $surgery common] [tia_header] [file join $folder scaled] loop \
        [list ::scaled_deck [dict get $surgery nodes]]]
    lmap name {double half negative} {
        expr {[near_short [expr {180 + [dict get $printed ${name}_phase]}] [expr {[dict get $printed ${name}_ugf] / 1e6}]] eq {1 1}}
    }
} -result {0 0 0}

# Mirror and folding-node losses (the mirror ratio is below 3 and part of the
# signal current is lost in the folding nodes) put the simulated figure below
# the hand figure from the operating point.
test gm-tia-hand {at tt the gm bench lies between 60 % and 100 % of gm1a + 3 gm2b from the operating point} -body {
    set deck [file join $folder gm_op.sp]
    set fid [open $deck w]
    puts $fid "tia input devices at the operating point"
    puts $fid "vsupply vdd 0 {vdd}\niref vdd iref {20u*iref_scale}\nxdut inp inn outp outn vdd 0 iref tia"
    puts $fid ".nodeset v(outp)={0.62*vdd} v(outn)={0.62*vdd} v(inp)={0.62*vdd} v(inn)={0.62*vdd}\n.options itl1=400"
    puts $fid ".control\nset num_threads=1\nop"
    puts $fid "let hand_gm_ms = (@n.xdut.xpair.xm1a.nsg13_lv_nmos\[gm\] + 3 * @n.xdut.xpair.xm2b.nsg13_lv_nmos\[gm\]) * 1000"
    puts $fid "print hand_gm_ms\n.endc\n.end"
    close $fid
    set op [::casmire::bench::run $deck $typical [list $netlist] [file join $folder gm_op]]
    set gm [::casmire::bench::command [file join $root benches tia gm.tcl] $typical $netlist [file join $folder tia_gm]]
    set ratio [expr {[::casmire::bench::figure $gm gm_half_ms] / [::casmire::bench::figure $op hand_gm_ms]}]
    expr {$ratio > 0.6 && $ratio < 1.0}
} -result 1

cleanupTests
file delete -force $folder
