package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire predict.tcl]

set cases [file join $root tests cases predict]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_predict_[pid]]
file mkdir $folder

proc values {id gm gds} {
    return [dict create id $id gm $gm gds $gds]
}

# a simulated point and one predicted off it by a factor in one quantity
set simulated [values 100e-6 1e-3 10e-6]
proc off_by {quantity factor} {
    global simulated
    dict set point $quantity [expr {[dict get $simulated $quantity] * $factor}]
    return [dict merge $simulated $point]
}

proc row {name corner state errors {misses {}}} {
    return [dict create name $name corner $corner state $state errors $errors misses $misses \
        predicted [values 1 1 1] simulated [values 1 1 1]]
}

# limits

test predict-id-past {an ID 5.01 % above the simulation is a miss} -body {
    dict get [::casmire::predict::compare [off_by id 1.0501] $simulated] misses
} -result id

test predict-id-inside {an ID 4.99 % above the simulation is not} -body {
    dict get [::casmire::predict::compare [off_by id 1.0499] $simulated] misses
} -result {}

test predict-id-past-low {an ID 5.01 % below the simulation is a miss} -body {
    dict get [::casmire::predict::compare [off_by id 0.9499] $simulated] misses
} -result id

test predict-id-inside-low {an ID 4.99 % below the simulation is not} -body {
    dict get [::casmire::predict::compare [off_by id 0.9501] $simulated] misses
} -result {}

test predict-gm-past {a gm 5.01 % off either way is a miss} -body {
    lmap factor {1.0501 0.9499} { dict get [::casmire::predict::compare [off_by gm $factor] $simulated] misses }
} -result {gm gm}

test predict-gm-inside {a gm 4.99 % off either way is not} -body {
    lmap factor {1.0499 0.9501} { dict get [::casmire::predict::compare [off_by gm $factor] $simulated] misses }
} -result {{} {}}

test predict-gds-past {a gds 20.1 % off either way is a miss} -body {
    lmap factor {1.201 0.799} { dict get [::casmire::predict::compare [off_by gds $factor] $simulated] misses }
} -result {gds gds}

test predict-gds-inside {a gds 19.9 % off either way is not} -body {
    lmap factor {1.199 0.801} { dict get [::casmire::predict::compare [off_by gds $factor] $simulated] misses }
} -result {{} {}}

test predict-error-sign {the error is signed and taken against the simulated value} -body {
    set errors [dict get [::casmire::predict::compare [values 110e-6 0.9e-3 10e-6] $simulated] errors]
    lmap quantity {id gm gds} { format %.4f [dict get $errors $quantity] }
} -result {0.1000 -0.1000 0.0000}

test predict-error-negative-simulated {a negative simulated value is taken by its size} -body {
    format %.4f [::casmire::predict::relative -1.1 -1.0]
} -result -0.1000

test predict-error-zero-simulated {a value against a simulated zero is an infinite miss} -body {
    set result [::casmire::predict::compare [values 100e-6 1e-3 1e-6] [values 100e-6 1e-3 0]]
    list [dict get $result misses] [::casmire::predict::percent [dict get $result errors gds]]
} -result {gds {+inf %}}

# the floor for devices that are off

test predict-off-both {a device with both currents under 10 nA is off and not compared} -body {
    ::casmire::predict::compare [values 9.9e-9 1e-7 1e-9] [values 1e-12 1e-10 1e-9]
} -result {state off errors {} misses {}}

test predict-off-predicted-only {a device off in the prediction but carrying 1 uA in the simulation misses} -body {
    dict get [::casmire::predict::compare [values 5e-9 1e-7 1e-9] [values 1e-6 3e-5 1e-9]] misses
} -result {id gm}

test predict-off-simulated-only {a device predicted at 1 uA but off in the simulation misses} -body {
    dict get [::casmire::predict::compare [values 1e-6 3e-5 1e-9] [values 5e-9 1e-7 1e-9]] misses
} -result {id gm}

test predict-off-straddle {currents of 9.9 and 10.1 nA straddle the floor and are compared by the limits} -body {
    set result [::casmire::predict::compare [values 9.9e-9 2e-7 1e-9] [values 10.1e-9 2e-7 1e-9]]
    list [dict get $result state] [dict get $result misses]
} -result {compared {}}

# median and largest

test predict-median-odd {the median of an odd count is the middle value} -body {
    ::casmire::predict::median {0.03 0.01 0.02}
} -result 0.02

test predict-median-even {the median of an even count is the mean of the middle two} -body {
    ::casmire::predict::median {0.04 0.01 0.03 0.02}
} -result 0.025

test predict-median-none {a median of nothing fails} -body {
    ::casmire::predict::median {}
} -returnCodes error -result {no values for a median}

test predict-largest-first {the largest error is found when it comes last} -body {
    set rows [list [row Ma tt compared {id 0.03 gm 0 gds 0}] [row Mb ss_hot_low compared {id -0.04 gm 0 gds 0}]]
    dict get [::casmire::predict::spread $rows id] largest
} -result {-0.04 Mb ss_hot_low}

test predict-largest-second {the largest error is found when it comes first} -body {
    set rows [list [row Mb ss_hot_low compared {id -0.04 gm 0 gds 0}] [row Ma tt compared {id 0.03 gm 0 gds 0}]]
    dict get [::casmire::predict::spread $rows id] largest
} -result {-0.04 Mb ss_hot_low}

test predict-spread-median {the median is taken over the sizes of the errors} -body {
    set rows [list [row Ma tt compared {id 0.01 gm 0 gds 0}] [row Mb tt compared {id -0.04 gm 0 gds 0}] \
        [row Mc tt compared {id 0.02 gm 0 gds 0}]]
    dict get [::casmire::predict::spread $rows id] median
} -result 0.02

test predict-spread-off {devices that are off take no part in the median or the largest} -body {
    set rows [list [row Ma tt compared {id 0.01 gm 0 gds 0}] [row MD1 tt off {}]]
    set spread [::casmire::predict::spread $rows id]
    list [dict get $spread count] [dict get $spread largest]
} -result {1 {0.01 Ma tt}}

test predict-spread-none {a proof with no device compared fails} -body {
    ::casmire::predict::spread [list [row MD1 tt off {}]] id
} -returnCodes error -result {no device was compared}

# misses and the pending list

set miss [dict create name Mq1 corner ff_hot_high state compared \
    predicted [values 23.45e-6 108.5e-6 25e-6] simulated [values 23.42e-6 108e-6 20e-6] \
    errors {id 0.0013 gm 0.0046 gds 0.25} misses gds]
set clean [dict create name Mq1 corner tt state compared \
    predicted [values 21.61e-6 117.9e-6 25.09e-6] simulated [values 21.61e-6 117.8e-6 25e-6] \
    errors {id 0.0002 gm 0.0012 gds 0.0037} misses {}]

test predict-miss-unlisted {a miss that is not listed prints both values and fails} -body {
    set lines [::casmire::predict::verdict [list $clean $miss] {} {Mq1 Mr} 1]
    list $lines [::casmire::predict::failed $lines]
} -result {{{MISS ff_hot_high Mq1: gds 25 uS predicted, 20 uS simulated, +25.00 % (limit 20 %)}} 1}

test predict-miss-listed {a listed miss is printed with its reason as listed and does not fail} -body {
    set lines [::casmire::predict::verdict [list $clean $miss] {Mq1 {the triode level shift}} {Mq1 Mr} 1]
    list $lines [::casmire::predict::failed $lines]
} -result {{{listed ff_hot_high Mq1: gds 25 uS predicted, 20 uS simulated, +25.00 % (limit 20 %)} {listed Mq1: the triode level shift}} 0}

test predict-listed-stale {a listed instance that misses at no corner fails} -body {
    set lines [::casmire::predict::verdict [list $clean] {Mq1 {the triode level shift}} {Mq1 Mr} 1]
    list $lines [::casmire::predict::failed $lines]
} -result {{{STALE casmire:predict:tia:Mq1 is listed, but Mq1 misses at no corner; remove the row}} 1}

test predict-listed-not-judged {with fewer corners than the locked ones a listed instance without a miss is reported, not failed} -body {
    set lines [::casmire::predict::verdict [list $clean] {Mq1 {the triode level shift}} {Mq1 Mr} 0]
    list $lines [::casmire::predict::failed $lines]
} -result {{{listed Mq1 not judged, because not every locked corner was run: the triode level shift}} 0}

test predict-listed-unknown {a listed instance that the sizing does not hold fails} -body {
    set lines [::casmire::predict::verdict [list $clean] {Mzz {gone}} {Mq1 Mr} 1]
    list $lines [::casmire::predict::failed $lines]
} -result {{{STALE casmire:predict:tia:Mzz is listed, but Mzz is not a MOS of the sizing}} 1}

test predict-pending-rows {only rows casmire:predict:tia:INSTANCE are taken, with their reasons} -body {
    ::casmire::predict::pending [file join $cases pending]
} -result {Mq1 {the triode level shift}}

test predict-pending-no-reason {a row without a reason fails} -body {
    ::casmire::predict::pending [file join $cases pending_no_reason]
} -returnCodes error -match glob -result {*pending_no_reason line 1: casmire:predict:tia:Mq1 has no reason}

test predict-pending-twice {an instance listed twice fails} -body {
    ::casmire::predict::pending [file join $cases pending_twice]
} -returnCodes error -match glob -result {*pending_twice line 2: casmire:predict:tia:Mq1 is listed twice}

test predict-pending-corner {a row narrowed past the instance fails} -body {
    ::casmire::predict::pending [file join $cases pending_corner]
} -returnCodes error -match glob -result {*pending_corner line 1: casmire:predict:tia:Mq1:tt is not casmire:predict:tia: followed by an instance}

test predict-pending-missing {a missing pending list fails} -body {
    ::casmire::predict::pending [file join $cases none]
} -returnCodes error -match glob -result {pending list */none is missing}

# inputs

test predict-sizing-read {the MOS of a sizing file are read with their voltages, other devices left out} -body {
    set sizing [::casmire::predict::sizing [file join $cases sizing.tcl]]
    list [dict keys [dict get $sizing sizes]] [::casmire::predict::point $sizing tt Mp]
} -result {{Mn Mp} {0.55 0.4 0.0}}

test predict-sizing-missing {a missing sizing.tcl fails} -body {
    ::casmire::predict::sizing [file join $cases none.tcl]
} -returnCodes error -match glob -result {sizing file */none.tcl is missing}

test predict-sizing-garbled {a sizing.tcl that does not parse fails} -body {
    ::casmire::predict::sizing [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl: missing close-brace}

test predict-sizing-no-voltages {a sizing.tcl without voltages fails} -body {
    ::casmire::predict::sizing [file join $cases no_voltages.tcl]
} -returnCodes error -match glob -result {*no_voltages.tcl: no variable voltages}

test predict-sizing-no-width {a MOS without a width fails} -body {
    ::casmire::predict::sizing [file join $cases no_width.tcl]
} -returnCodes error -match glob -result {*no_width.tcl: Mn has no w}

test predict-sizing-no-point {a MOS without voltages at a corner fails} -body {
    set sizing [::casmire::predict::sizing [file join $cases sizing.tcl]]
    ::casmire::predict::point $sizing ss_hot_low Mn
} -returnCodes error -match glob -result {*sizing.tcl: no voltages at corner ss_hot_low}

set sizing [::casmire::predict::sizing [file join $cases sizing.tcl]]
proc paired {netlist} {
    global sizing cases
    set path [file join $cases $netlist]
    ::casmire::predict::pair $sizing [::casmire::bench::mos_devices $path tia] $path
}

test predict-pair {every MOS of the netlist is paired with its sizing entry} -body {
    paired amp.spice
} -result {{Mn xmn sg13_lv_nmos} {Mp xmp sg13_lv_pmos}}

test predict-pair-netlist-extra {a MOS of the netlist that sizing.tcl lacks fails} -body {
    paired extra.spice
} -returnCodes error -match glob -result {xstage.xmx of netlist */extra.spice is not in */sizing.tcl}

test predict-pair-sizing-extra {a MOS of sizing.tcl that the netlist lacks fails} -body {
    paired lacking.spice
} -returnCodes error -match glob -result {Mp of */sizing.tcl is not in netlist */lacking.spice}

test predict-pair-size {a MOS drawn at another width than sizing.tcl holds fails} -body {
    paired wide.spice
} -returnCodes error -match glob -result {Mn has w = 10 in */sizing.tcl but w = 12 in netlist */wide.spice}

test predict-pair-type {a MOS of the other type fails} -body {
    paired swapped_type.spice
} -returnCodes error -match glob -result {Mp is a sg13_lv_pmos in */sizing.tcl but a sg13_lv_nmos in netlist */swapped_type.spice}

test predict-netlist-missing {a missing netlist fails} -body {
    ::casmire::predict::fresh [file join $cases none.spice] {}
} -returnCodes error -match glob -result {netlist */none.spice is missing, run make netlists}

test predict-netlist-stale {a netlist older than a schematic fails} -body {
    set netlist [file join $folder stale.spice]
    set schematic [file join $folder stale.sch]
    close [open $netlist w]
    close [open $schematic w]
    file mtime $netlist [expr {[file mtime $schematic] - 10}]
    ::casmire::predict::fresh $netlist [list $schematic]
} -returnCodes error -match glob -result {netlist */stale.spice is older than */stale.sch, run make netlists}

test predict-netlist-fresh {a netlist newer than its schematics passes} -body {
    set netlist [file join $folder fresh.spice]
    set schematic [file join $folder fresh.sch]
    close [open $netlist w]
    close [open $schematic w]
    file mtime $schematic [expr {[file mtime $netlist] - 10}]
    ::casmire::predict::fresh $netlist [list $schematic]
} -result {}

test predict-probe-lines {id, gm and gds of every device are printed from its inner PSP instance} -body {
    ::casmire::predict::probe_lines xdut {{M1a xpair.xm1a sg13_lv_nmos} {Mc1 xmc1 sg13_lv_pmos}}
} -result {{let op_pair_m1a_id = @n.xdut.xpair.xm1a.nsg13_lv_nmos[ids]} {let op_pair_m1a_gm = @n.xdut.xpair.xm1a.nsg13_lv_nmos[gm]} {let op_pair_m1a_gds = @n.xdut.xpair.xm1a.nsg13_lv_nmos[gds]} {let op_mc1_id = @n.xdut.xmc1.nsg13_lv_pmos[ids]} {let op_mc1_gm = @n.xdut.xmc1.nsg13_lv_pmos[gm]} {let op_mc1_gds = @n.xdut.xmc1.nsg13_lv_pmos[gds]} {print op_pair_m1a_id op_pair_m1a_gm op_pair_m1a_gds op_mc1_id op_mc1_gm op_mc1_gds}}

test predict-simulated-missing {a device whose figures ngspice did not print fails} -body {
    set result [dict create deck op.sp corner tt figures {op_pair_m1a_id 1e-4 op_pair_m1a_gm 1e-3}]
    ::casmire::predict::simulated $result {{M1a xpair.xm1a sg13_lv_nmos}}
} -returnCodes error -result {op.sp at tt: no figure op_pair_m1a_gds}

test predict-converged-transient {an op that ngspice reached by its transient fallback fails} -body {
    file mkdir [file join $folder transient]
    set fid [open [file join $folder transient ngspice.log] w]
    puts $fid "Note: Transient op started\nNote: Transient op finished successfully\nout_cm_v = 1.0e-01"
    close $fid
    ::casmire::predict::converged [file join $folder transient] tt
} -returnCodes error -match glob -result {the op at tt did not converge: Note: Transient op started (see */transient/ngspice.log)}

test predict-converged-gmin {an op reached by gmin stepping passes} -body {
    file mkdir [file join $folder gmin]
    set fid [open [file join $folder gmin ngspice.log] w]
    puts $fid "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nout_cm_v = 6.1e-01"
    close $fid
    ::casmire::predict::converged [file join $folder gmin] tt
} -result {}

# the project's own sizing and tables

set project [::casmire::predict::project]
set design [::casmire::predict::sizing [dict get $project sizing]]

test predict-hand-lookup-nmos {M1a at tt is the table's own lookup at its stored W m, L and voltages} -body {
    set handle [::casmire::table::load [file join $root build tables sg13_lv_nmos_tt.bin] -device sg13_lv_nmos -corner tt]
    set size [dict get $design sizes M1a]
    set point [::casmire::predict::point $design tt M1a]
    set predicted [::casmire::predict::predict $handle $size $point 27]
    lassign [dict get $design voltages tt M1a] - vgs - vds - vsb
    set hand [::casmire::table::lookup $handle [expr {[dict get $size w] * [dict get $size m]}] [dict get $size l] $vgs $vds $vsb 27]
    lmap quantity {id gm gds} { expr {[dict get $predicted $quantity] == [dict get $hand $quantity]} }
} -result {1 1 1}

test predict-hand-lookup-pmos {M3a at ss_hot_low takes the width of its three copies and 125 C} -body {
    set handle [::casmire::table::load [file join $root build tables sg13_lv_pmos_ss.bin] -device sg13_lv_pmos -corner ss]
    set size [dict get $design sizes M3a]
    set point [::casmire::predict::point $design ss_hot_low M3a]
    set predicted [::casmire::predict::predict $handle $size $point 125]
    lassign $point vgs vds vsb
    set hand [::casmire::table::lookup $handle 1290 1 $vgs $vds $vsb 125]
    lmap quantity {id gm gds} { expr {[dict get $predicted $quantity] == [dict get $hand $quantity]} }
} -result {1 1 1}

test predict-table-missing {a missing table fails before any simulation} -body {
    set empty [file join $folder no_tables]
    file mkdir $empty
    ::casmire::predict::prove [dict replace $project tables $empty folder [file join $folder run]] tt
} -returnCodes error -match glob -result {*sg13_lv_n*_tt.bin: no such binary table*}

test predict-sizing-missing-proof {a missing sizing.tcl fails the proof} -body {
    ::casmire::predict::prove [dict replace $project sizing [file join $folder none.tcl] folder [file join $folder run]] tt
} -returnCodes error -match glob -result {sizing file */none.tcl is missing}

test predict-netlist-missing-proof {a missing netlist fails the proof} -body {
    ::casmire::predict::prove [dict replace $project netlist [file join $folder none.spice] folder [file join $folder run]] tt
} -returnCodes error -match glob -result {netlist */none.spice is missing, run make netlists}

# ngspice

test predict-no-convergence {an op that only a short transient reaches fails the proof} -body {
    set paths [dict replace $project deck [file join $cases no_convergence.sp] folder [file join $folder failing]]
    set null [open /dev/null w]
    try {
        ::casmire::predict::prove $paths tt $null
    } finally {
        close $null
    }
} -returnCodes error -match glob -result {tests/cases/predict/no_convergence.sp at tt: the op converged only through the transient fallback (Note: Transient op started), see */failing/tt/ngspice.log}

set output [file join $folder typical.txt]
set channel [open $output w]
set typical [::casmire::predict::prove [dict replace $project folder [file join $folder typical]] tt $channel]
close $channel

test predict-end-to-end {the sized TIA at tt passes with one row for every MOS of the sizing} -body {
    set rows [dict get $typical rows]
    list [dict get $typical status] [llength $rows] [lsort -unique [lmap row $rows {dict get $row corner}]] \
        [expr {[lsort [lmap row $rows {dict get $row name}]] eq [lsort [dict keys [dict get $design sizes]]]}]
} -result [list 0 [dict size [dict get $design sizes]] tt 1]

test predict-end-to-end-m1a {M1a at tt is predicted by the hand lookup and simulated within 5 %} -body {
    foreach row [dict get $typical rows] {
        if {[dict get $row name] eq "M1a"} break
    }
    set handle [::casmire::table::load [file join $root build tables sg13_lv_nmos_tt.bin] -device sg13_lv_nmos -corner tt]
    lassign [::casmire::predict::point $design tt M1a] vgs vds vsb
    set hand [::casmire::table::lookup $handle 1600 0.26 $vgs $vds $vsb 27]
    list [expr {[dict get $row predicted id] == [dict get $hand id]}] \
        [expr {abs([dict get $row errors id]) < 0.05}] [dict get $row misses]
} -result {1 1 {}}

test predict-end-to-end-summary {the run prints its summary and its verdict} -body {
    set fid [open $output]
    set text [read $fid]
    close $fid
    list [regexp -line {^ID  median [0-9.]+ %, largest } $text] [regexp -line {^gds median } $text] \
        [regexp -line {^prediction proof (passed|failed)$} $text]
} -result {1 1 1}

file delete -force $folder
cleanupTests
