package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire bench.tcl]

set corner [dict create name hot process ss vdd 1.08 temp 125 res wcs cap wcs hbt typical \
    params [dict create iref_scale 0.98]]

test bench-figures {figures are read from name = number lines} -body {
    ::casmire::bench::figures "Circuit: x\nout_cm_v = 6.6e-01\nidd_ma = 1.807\n  note text = words"
} -result {out_cm_v 6.6e-01 idd_ma 1.807}

test bench-figures-garbled {a figure that is not a number fails} -body {
    ::casmire::bench::figures "idd_ma = 1.8x"
} -returnCodes error -result {figure idd_ma is not a number: 1.8x}

test bench-figures-nan {a figure of nan fails} -body {
    ::casmire::bench::figures "idd_ma = nan"
} -returnCodes error -result {figure idd_ma is not a number: nan}

test bench-figures-twice {a figure printed twice fails} -body {
    ::casmire::bench::figures "idd_ma = 1\nidd_ma = 2"
} -returnCodes error -result {figure idd_ma printed twice}

test bench-figures-error {an ngspice error line fails the run} -body {
    ::casmire::bench::figures "Error: no such vector out_cm_v\nidd_ma = 1"
} -returnCodes error -result {ngspice: Error: no such vector out_cm_v}

test bench-header {a corner becomes its libraries, parameters and temperature} -body {
    set netlist [file join $root tests cases bench empty.spice]
    set lines [split [::casmire::bench::header $corner [list $netlist]] \n]
    lreplace $lines 3 3
} -result {{.lib cornerMOSlv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_wcs} {.param vdd=1.08} {.param iref_scale=0.98} {.temp 125}}

test bench-header-missing {a missing netlist fails} -body {
    ::casmire::bench::header $corner [list [file join $root tests cases bench none.spice]]
} -returnCodes error -match glob -result {netlist */none.spice is missing}

test bench-header-unknown {a passive corner with no section fails} -body {
    ::casmire::bench::header [dict replace $corner res nominal] {}
} -returnCodes error -result {corner hot: no res section for nominal}

# mos list
set cases [file join $root tests cases bench]

test bench-mos-two-level {every MOS of a subcircuit and of the subcircuits under it, with its type} -body {
    lsort -index 0 [::casmire::bench::mos_devices [file join $cases two_level.spice] amp]
} -result {{xm1 sg13_lv_nmos} {xmp sg13_lv_pmos} {xstage.xleft.xmn sg13_lv_nmos} {xstage.xma sg13_lv_nmos} {xstage.xright.xmn sg13_lv_nmos}}

test bench-mos-none {a subcircuit with no MOS under it fails} -body {
    ::casmire::bench::mos_devices [file join $cases no_mos.spice] divider
} -returnCodes error -match glob -result {netlist */no_mos.spice: no MOS device in subcircuit divider}

test bench-mos-no-subcircuit {a netlist without the subcircuit fails} -body {
    ::casmire::bench::mos_devices [file join $cases empty.spice] amp
} -returnCodes error -match glob -result {netlist */empty.spice: no subcircuit amp}

test bench-mos-missing {a missing netlist fails} -body {
    ::casmire::bench::mos_devices [file join $cases none.spice] amp
} -returnCodes error -match glob -result {netlist */none.spice is missing}

test bench-mos-truncated {a netlist cut inside a subcircuit fails} -body {
    ::casmire::bench::mos_devices [file join $cases truncated.spice] amp
} -returnCodes error -match glob -result {netlist */truncated.spice: subcircuit amp has no .ends}

test bench-mos-short-line {a MOS line without four nodes fails} -body {
    ::casmire::bench::mos_devices [file join $cases short_line.spice] amp
} -returnCodes error -match glob -result {netlist */short_line.spice line 3: MOS xm1 has 3 nodes, not 4}

test bench-mos-unknown-type {a MOS of a type the bench cannot read fails} -body {
    ::casmire::bench::mos_devices [file join $cases unknown_mos.spice] amp
} -returnCodes error -match glob -result {netlist */unknown_mos.spice line 3: xm1 is a sg13_hv_nmos, not one of sg13_lv_nmos sg13_lv_pmos}

test bench-mos-loop {a subcircuit that holds itself fails} -body {
    ::casmire::bench::mos_devices [file join $cases loop.spice] amp
} -returnCodes error -match glob -result {netlist */loop.spice: subcircuit amp holds itself}

test bench-mos-include {a netlist that includes another file fails} -body {
    ::casmire::bench::mos_devices [file join $cases include.spice] amp
} -returnCodes error -match glob -result {netlist */include.spice line 2: .include is not followed for the MOS list}

# margin lines
test bench-margin-lines {each MOS gets one margin line from its operating point} -body {
    ::casmire::bench::margin_lines xdut {{xmt sg13_lv_nmos} {xpair.xm3b sg13_lv_pmos}}
} -result {{let margin_mt_mv = (@n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss]) * 1000} {let margin_pair_m3b_mv = (@n.xdut.xpair.xm3b.nsg13_lv_pmos[vds] - @n.xdut.xpair.xm3b.nsg13_lv_pmos[vdss]) * 1000} {print margin_mt_mv margin_pair_m3b_mv}}

test bench-margin-lines-clash {two devices with one figure name fail} -body {
    ::casmire::bench::margin_lines xdut {{xa_b sg13_lv_nmos} {xa.xb sg13_lv_nmos}}
} -returnCodes error -result {devices a_b and a.b have the same figure margin_a_b_mv}

# figures as ngspice would print them for the margin lines of a netlist
proc printed {netlist top value} {
    set output {}
    foreach line [::casmire::bench::margin_lines xdut [::casmire::bench::mos_devices $netlist $top]] {
        if {[regexp {^let (\S+) =} $line -> name]} { lappend output "$name = $value" }
    }
    return [dict create deck tests/cases/bench/amp.sp corner tt figures [::casmire::bench::figures [join $output \n]]]
}

test bench-margin-device-missing {a device with no margin figure fails, named} -body {
    set result [printed [file join $cases two_level_less.spice] amp 100]
    ::casmire::bench::margins $result [::casmire::bench::mos_devices [file join $cases two_level.spice] amp] 50 {}
} -returnCodes error -result {tests/cases/bench/amp.sp at tt: no margin figure for device stage.ma}

test bench-margin-device-extra {a margin figure of a device not in the netlist fails, named} -body {
    set result [printed [file join $cases two_level.spice] amp 100]
    ::casmire::bench::margins $result [::casmire::bench::mos_devices [file join $cases two_level_less.spice] amp] 50 {}
} -returnCodes error -result {tests/cases/bench/amp.sp at tt: margin figure margin_stage_ma_mv belongs to no device of the netlist}

test bench-margin-every-device {margins of every device of a two-level netlist pass} -body {
    set result [printed [file join $cases two_level.spice] amp 100]
    ::casmire::bench::margins $result [::casmire::bench::mos_devices [file join $cases two_level.spice] amp] 50 {}
} -result {}

# margins against the least
set pair {{xmt sg13_lv_nmos} {xmc1 sg13_lv_pmos}}
proc result {figures} { dict create deck benches/tia/op.sp corner tt figures $figures }

test bench-margin-at-limit {a margin of exactly 50.0 mV passes} -body {
    ::casmire::bench::margins [result {margin_mt_mv 50.0 margin_mc1_mv 120}] $pair 50 {}
} -result {}

test bench-margin-past-limit {a margin of 49.9 mV is short} -body {
    ::casmire::bench::margins [result {margin_mt_mv 49.9 margin_mc1_mv 120}] $pair 50 {}
} -result {{mt 49.9}}

test bench-margin-worst-first {the worst margin comes first whichever is printed first} -body {
    set devices {{xma sg13_lv_nmos} {xmb sg13_lv_nmos}}
    list [::casmire::bench::margins [result {margin_ma_mv 20 margin_mb_mv -36}] $devices 50 {}] \
        [::casmire::bench::margins [result {margin_mb_mv -36 margin_ma_mv 20}] $devices 50 {}]
} -result {{{mb -36} {ma 20}} {{mb -36} {ma 20}}}

test bench-margin-below-one {of two unequal margins only the one below the least is short, in either order} -body {
    list [::casmire::bench::margins [result {margin_mt_mv 49 margin_mc1_mv 51}] $pair 50 {}] \
        [::casmire::bench::margins [result {margin_mc1_mv 49 margin_mt_mv 51}] $pair 50 {}]
} -result {{{mt 49}} {{mc1 49}}}

test bench-margin-exempt {an exempt device is left out} -body {
    ::casmire::bench::margins [result {margin_msd_mv -232 margin_mt_mv 103}] \
        {{xmsd sg13_lv_nmos} {xmt sg13_lv_nmos}} 50 {msd {start-up switch}}
} -result {}

test bench-margin-exempt-unknown {an exempt name that is no device of the netlist fails} -body {
    ::casmire::bench::margins [result {margin_mt_mv 103 margin_mc1_mv 120}] $pair 50 {msd {start-up switch}}
} -returnCodes error -result {exempt device msd is not in the netlist}

test bench-margin-clash {two devices with one figure name fail the check as well} -body {
    ::casmire::bench::margins [result {margin_a_b_mv 103}] {{xa_b sg13_lv_nmos} {xa.xb sg13_lv_nmos}} 50 {}
} -returnCodes error -result {devices a_b and a.b have the same figure margin_a_b_mv}

test bench-margin-none {figures without any margin fail, naming the first device} -body {
    ::casmire::bench::margins [result {idd_ma 1.8}] $pair 50 {}
} -returnCodes error -result {benches/tia/op.sp at tt: no margin figure for device mt}

test bench-margin-no-devices {an empty device list fails} -body {
    ::casmire::bench::margins [result {margin_mt_mv 103}] {} 50 {}
} -returnCodes error -result {no devices to check}

# one figure of a run
test bench-figure {a figure is read by name} -body {
    ::casmire::bench::figure [result {idd_ma 1.8}] idd_ma
} -result 1.8

test bench-figure-missing {a missing figure fails naming deck, corner and figure} -body {
    ::casmire::bench::figure [result {out_cm_v 0.6}] idd_ma
} -returnCodes error -result {benches/tia/op.sp at tt: no figure idd_ma}

# small runs through ngspice
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_bench_[pid]]
set empty [list [file join $cases empty.spice]]

test bench-run-missing-figure {a figure the deck does not print fails naming deck and figure} -body {
    set run [::casmire::bench::run [file join $cases divider.sp] $corner $empty [file join $folder missing]]
    ::casmire::bench::figure $run idd_ma
} -returnCodes error -result {tests/cases/bench/divider.sp at hot: no figure idd_ma}

test bench-run-added-lines {lines given to the run are added to the control block} -body {
    set run [::casmire::bench::run [file join $cases divider.sp] $corner $empty [file join $folder added] \
        {{let idd_ma = -i(vsupply) * 1000} {print idd_ma}}]
    list [format %.3f [::casmire::bench::figure $run mid_v]] [format %.3f [::casmire::bench::figure $run idd_ma]]
} -result {0.540 0.540}

test bench-run-no-control {lines for a deck without a control block fail} -body {
    ::casmire::bench::run [file join $cases no_control.sp] $corner $empty [file join $folder no_control] {{print x}}
} -returnCodes error -match glob -result {deck */no_control.sp has no .endc for the added lines}

# ops that ngspice reached only through its transient fallback
proc said {path pattern} {
    set fid [open $path]
    set text [read $fid]
    close $fid
    regexp -nocase $pattern $text
}

test bench-fallback-line {captured output of an op through the transient fallback gives the line that says so} -body {
    ::casmire::bench::fallback "Note: Transient op started\nNote: Transient op finished successfully\n\nCircuit: divider\nmid_v = 5.400000e-01"
} -result {Note: Transient op started}

test bench-fallback-gmin {captured output of an op through gmin stepping gives nothing} -body {
    ::casmire::bench::fallback "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\nCircuit: divider\nmid_v = 5.400000e-01"
} -result {}

test bench-run-fallback {a deck whose op needed the transient fallback fails, naming deck and corner} -body {
    ::casmire::bench::run [file join $cases divider.sp] $corner [list [file join $cases fallback.spice]] [file join $folder fallback]
} -returnCodes error -match glob -result {tests/cases/bench/divider.sp at hot: the op converged only through the transient fallback (Note: Transient op started), see */fallback/ngspice.log}

test bench-run-gmin {a deck whose op needed gmin stepping passes} -body {
    set run [::casmire::bench::run [file join $cases divider.sp] $corner [list [file join $cases gmin.spice]] [file join $folder gmin]]
    list [format %.3f [::casmire::bench::figure $run mid_v]] [said [file join $folder gmin ngspice.log] {gmin stepping completed}]
} -result {0.540 1}

test bench-run-op {a deck whose op converged at once passes} -body {
    set run [::casmire::bench::run [file join $cases divider.sp] $corner $empty [file join $folder op]]
    list [format %.3f [::casmire::bench::figure $run mid_v]] [said [file join $folder op ngspice.log] {gmin|source step|transient op}]
} -result {0.540 0}

test bench-command-fallback {a command bench with an op through the transient fallback in a folder below its own fails, naming bench and corner} -body {
    ::casmire::bench::command [file join $cases divider.tcl] $corner [file join $cases fallback.spice] [file join $folder command_fallback]
} -returnCodes error -match glob -result {tests/cases/bench/divider.tcl at hot: an op converged only through the transient fallback (Note: Transient op started), see */command_fallback/op/ngspice.log}

test bench-command-op {a command bench whose op converged at once passes} -body {
    set run [::casmire::bench::command [file join $cases divider.tcl] $corner [file join $cases empty.spice] [file join $folder command_op]]
    format %.3f [::casmire::bench::figure $run mid_v]
} -result 0.540

test bench-command-old-log {a fallback in a log left by an earlier run in the folder is not read} -body {
    set here [file join $folder command_old]
    file mkdir [file join $here earlier]
    set log [file join $here earlier ngspice.log]
    set fid [open $log w]
    puts $fid "Note: Transient op started"
    close $fid
    file mtime $log [expr {[clock seconds] - 60}]
    set run [::casmire::bench::command [file join $cases divider.tcl] $corner [file join $cases empty.spice] $here]
    format %.3f [::casmire::bench::figure $run mid_v]
} -result 0.540

cleanupTests
file delete -force $folder
