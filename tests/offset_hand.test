package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tia offset_hand.tcl]
set cases [file join $root tests cases offset_hand]
set kit [::casmire::offsethand::kit_mismatch [file join $cases mismatch.lib]]

# a device of 1 um2 at gm 1 mS and 100 uA, without shape terms
set plain {gm 1e-3 id 1e-4 w 2e-6 l 0.5e-6 m 1 ldrop 0.0 wdrop 0.0}

test offset-hand-kit {the kit's four parameters of each type are read} -body {
    dict get $kit p
} -result {vt 0.002 factor 0.003 dw 4e-9 dl 2e-9}

test offset-hand-kit-garbled {a parameter that is no number fails} -body {
    ::casmire::offsethand::kit_mismatch [file join $cases garbled.lib]
} -returnCodes error -match glob -result {*no number for sg13g2_lv_pmos_factuo_mm}

test offset-hand-kit-short {a missing parameter fails} -body {
    ::casmire::offsethand::kit_mismatch [file join $cases short.lib]
} -returnCodes error -match glob -result {*no number for sg13g2_lv_pmos_delvto_mm}

test offset-hand-kit-missing {a missing file fails} -body {
    ::casmire::offsethand::kit_mismatch [file join $cases nothing.lib]
} -returnCodes error -match glob -result {mismatch file * is missing}

test offset-hand-variance {4 mV over 1 um2 at 1 mS and 0.5 % at 100 uA} -body {
    format %.4e [::casmire::offsethand::variance $plain [dict get $kit n] 1]
} -result [format %.4e [expr {4e-6 ** 2 + 0.5e-6 ** 2}]]

test offset-hand-area {four times the area halves both terms} -body {
    format %.4e [::casmire::offsethand::variance [dict replace $plain m 4] [dict get $kit n] 1]
} -result [format %.4e [expr {2e-6 ** 2 + 0.25e-6 ** 2}]]

test offset-hand-draws {a shape term of 1 % shrinks with the count of draws, not with the area} -body {
    set device [dict replace $plain gm 0.0 id 1e-4 ldrop 0.01]
    set one [::casmire::offsethand::variance [dict replace $device m 4] {vt 0 factor 0} 1]
    set four [::casmire::offsethand::variance $device {vt 0 factor 0} 4]
    list [format %.3e $one] [format %.3e $four]
} -result [list [format %.3e 1e-12] [format %.3e 0.25e-12]]

test offset-hand-sigma {two sides of one device of 1 uA sigma over 10 mS} -body {
    format %.4f [expr {[::casmire::offsethand::sigma {A {factor 1.0 variance 1e-12}} 10e-3] * 1e3}]
} -result [format %.4f [expr {sqrt(2) * 0.1}]]

test offset-hand-factor {a mirror factor of 3 triples a device's share} -body {
    set one [::casmire::offsethand::sigma {A {factor 1.0 variance 1e-12}} 10e-3]
    set three [::casmire::offsethand::sigma {A {factor 3.0 variance 1e-12}} 10e-3]
    format %.3f [expr {$three / $one}]
} -result 3.000

test offset-hand-gm {a Gm that is not positive fails} -body {
    ::casmire::offsethand::sigma {A {factor 1.0 variance 1e-12}} 0.0
} -returnCodes error -result {Gm must be positive}

cleanupTests
