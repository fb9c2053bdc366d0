package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire compare.tcl]
set cases [file join $root tests cases compare]

proc verdicts {predicted simulated} {
    lmap row [::casmire::compare::rows $predicted $simulated] { lindex $row 5 }
}

# simulated figures that put each prediction at a chosen error
proc simulated {gm zin pm noise supply} {
    return [dict create ss_hot_low [dict create gm.gm_half_ms $gm zin.zin_100k_ohm $zin noise.vn_10m_nv $noise] \
        ff_cold_high [dict create loop.pm_deg $pm] ff_hot_high [dict create supply.idd_ma $supply]]
}

set predicted [::casmire::compare::predicted [file join $cases sizing.tcl]]

test compare-held {every prediction inside its tolerance} -body {
    verdicts $predicted [simulated 22.0 110.0 61.0 3.1 2.45]
} -result {held held held held held}

test compare-relative-edge {9.99 % is held and 10.01 % is a miss, above and below} -body {
    list [verdicts $predicted [simulated [expr {22.0 / 1.0999}] 110.0 60.0 3.0 2.5]] \
        [verdicts $predicted [simulated [expr {22.0 / 1.1001}] 110.0 60.0 3.0 2.5]] \
        [verdicts $predicted [simulated [expr {22.0 / 0.9001}] 110.0 60.0 3.0 2.5]] \
        [verdicts $predicted [simulated [expr {22.0 / 0.8999}] 110.0 60.0 3.0 2.5]]
} -result {{held held held held held} {miss held held held held} {held held held held held} {miss held held held held}}

test compare-absolute-edge {2.99 deg is held and 3.01 deg is a miss, in both senses} -body {
    list [verdicts $predicted [simulated 22.0 110.0 62.99 3.0 2.5]] \
        [verdicts $predicted [simulated 22.0 110.0 63.01 3.0 2.5]] \
        [verdicts $predicted [simulated 22.0 110.0 56.99 3.0 2.5]]
} -result {{held held held held held} {held held miss held held} {held held miss held held}}

test compare-factor-two {a supply read at half its value is a miss} -body {
    lindex [verdicts $predicted [simulated 22.0 110.0 60.0 3.0 1.25]] 4
} -result miss

test compare-missing-simulated {a figure the benches did not give is a miss, not a pass} -body {
    set simulated [simulated 22.0 110.0 60.0 3.0 2.5]
    dict unset simulated ff_cold_high
    set row [lindex [::casmire::compare::rows $predicted $simulated] 2]
    list [lindex $row 5] [lindex $row 6]
} -result {miss {not simulated}}

test compare-missing-predicted {a figure the tool did not predict is a miss} -body {
    set cut $predicted
    dict unset cut ff_hot_high
    set row [lindex [::casmire::compare::rows $cut [simulated 22.0 110.0 60.0 3.0 2.5]] 4]
    list [lindex $row 5] [lindex $row 6]
} -result {miss {not predicted}}

test compare-not-a-number {a figure that is not a number fails} -body {
    ::casmire::compare::rows $predicted [simulated 22.0 abc 60.0 3.0 2.5]
} -returnCodes error -match glob -result {*abc is not a number*}

test compare-garbled-sizing {a garbled sizing file fails} -body {
    ::casmire::compare::predicted [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl*}

test compare-missing-files {a missing sizing or figures file fails} -body {
    list [catch {::casmire::compare::predicted [file join $cases absent.tcl]}] \
        [catch {::casmire::compare::simulated [file join $cases absent.tcl]}]
} -result {1 1}

test compare-garbled-figures {a figures line that is not a list of names and values fails} -body {
    ::casmire::compare::table {tt {a 1 b}} figures
} -returnCodes error -match glob -result {*tt are not a list*}

cleanupTests
