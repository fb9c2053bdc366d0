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

test bench-margin-at-limit {a margin exactly at the least passes} -body {
    ::casmire::bench::short_margins {margin_mt_mv 50 margin_mc1_mv 120} 50 {}
} -result {}

test bench-margin-past-limit {a margin just under the least is reported} -body {
    ::casmire::bench::short_margins {margin_mt_mv 49.9 margin_mc1_mv 120} 50 {}
} -result {{mt 49.9}}

test bench-margin-worst-first {the worst margin comes first whichever is printed first} -body {
    list [::casmire::bench::short_margins {margin_ma_mv 20 margin_mb_mv -36} 50 {}] \
        [::casmire::bench::short_margins {margin_mb_mv -36 margin_ma_mv 20} 50 {}]
} -result {{{mb -36} {ma 20}} {{mb -36} {ma 20}}}

test bench-margin-exempt {an exempt device is left out} -body {
    ::casmire::bench::short_margins {margin_msd_mv -232 margin_mt_mv 103} 50 {msd}
} -result {}

test bench-margin-none {figures without any margin fail} -body {
    ::casmire::bench::short_margins {idd_ma 1.8} 50 {}
} -returnCodes error -result {no saturation margins among the figures}

cleanupTests
