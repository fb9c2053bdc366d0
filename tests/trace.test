package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire bench.tcl]
source [file join $root casmire trace.tcl]
source [file join $root benches tia trace.tcl]

set cases [file join $root tests cases trace]
set ladder [file join $cases ladder.spice]
set ports {in out vss}
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_trace_[pid]]
file mkdir $folder

# 1 mA into in through the ladder to out, held at 0 V: V(in) in mV at DC,
# and |Z(in)| at 1 MHz
proc ladder_run {name text} {
    global folder
    set copy [file join $folder $name.spice]
    set fid [open $copy w]
    puts $fid $text
    close $fid
    set deck [file join $folder $name.sp]
    set fid [open $deck w]
    puts $fid [join [list "ladder $name" ".include $copy" "iin 0 in dc 1m ac 1" "vout out 0 dc 0" \
        "xcell in out 0 cell" .control {set num_threads=1} op "let vin_mv = v(in) * 1000" "print vin_mv" \
        "ac lin 1 1meg 1meg" "let zin_ohm = mag(v(in))" "print zin_ohm" .endc .end] \n]
    close $fid
    file mkdir [file join $folder $name]
    lassign [::casmire::bench::ngspice [file join $folder $name] $deck] status output
    if {$status} { error "ngspice failed on $name: $output" }
    set figures [::casmire::bench::figures $output]
    return [list [format %.3f [dict get $figures vin_mv]] [format %.2f [dict get $figures zin_ohm]]]
}

# complex numbers as {real imaginary}
proc c_add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c_inverse {a} {
    lassign $a x y
    set magnitude [expr {$x * $x + $y * $y}]
    list [expr {$x / $magnitude}] [expr {-$y / $magnitude}]
}
proc c_parallel {a b} { c_inverse [c_add [c_inverse $a] [c_inverse $b]] }
proc capacitor {farads} { list 0.0 [expr {-1.0 / (2 * acos(-1) * 1e6 * $farads)}] }

# |Z(in)| at 1 MHz by hand: rin before the 1 nF node, rmid after it, the
# 1 kohm load with 0.5 pF across it, then rout
proc hand_zin {rin rmid rout} {
    set load [c_parallel {1000.0 0.0} [capacitor 0.5e-12]]
    set after [c_add [c_add [list $rmid 0.0] $load] [list $rout 0.0]]
    set z [c_add [list $rin 0.0] [c_parallel $after [capacitor 1e-9]]]
    format %.2f [expr {hypot([lindex $z 0], [lindex $z 1])}]
}

test trace-ladder-whole {the ladder as extracted gives the hand calculation} -body {
    set fid [open $ladder]
    set text [read $fid]
    close $fid
    ladder_run whole $text
} -result [list 1035.000 [hand_zin 10 20 5]]

test trace-ladder-r-in {without the wire resistance of in, 30 ohm leave the path and its two pieces meet at in} -body {
    set copy [::casmire::trace::strip $ladder cell $ports in r]
    list [ladder_run r_in [dict get $copy text]] [dict get $copy resistors] [dict get $copy capacitors] [dict get $copy pieces]
} -result [list [list 1005.000 [hand_zin 0 0 5]] 2 0 2]

test trace-ladder-r-out {without the wire resistance of out, 5 ohm leave the path} -body {
    set copy [::casmire::trace::strip $ladder cell $ports out r]
    list [lindex [ladder_run r_out [dict get $copy text]] 0] [dict get $copy resistors]
} -result {1030.000 1}

test trace-ladder-c-in {without the wire capacitance of in, both capacitors on it go and Z(in) is resistive} -body {
    set copy [::casmire::trace::strip $ladder cell $ports in c]
    list [ladder_run c_in [dict get $copy text]] [dict get $copy resistors] [dict get $copy capacitors]
} -result {{1035.000 1035.00} 0 2}

test trace-ladder-c-out {without the wire capacitance of out, only the coupling capacitor goes} -body {
    set copy [::casmire::trace::strip $ladder cell $ports out c]
    list [dict get $copy capacitors] [regexp -line {^Cw0 } [dict get $copy text]] [regexp {Cw1} [dict get $copy text]]
} -result {1 1 0}

test trace-ladder-both {without r and c of every net the ladder is the load alone} -body {
    set copy [::casmire::trace::strip $ladder cell $ports {in out vss} {r c}]
    list [ladder_run both [dict get $copy text]] [dict get $copy resistors] [dict get $copy capacitors]
} -result {{1000.000 1000.00} 4 3}

test trace-drawn-kept {the drawn resistor, an instance, is kept} -body {
    set copy [::casmire::trace::strip $ladder cell $ports {in out} r]
    regexp -line {^Xload in out load$} [dict get $copy text]
} -result 1

test trace-unknown-net {a net that is not in the cell fails} -body {
    ::casmire::trace::strip $ladder cell $ports {in nope} r
} -returnCodes error -match glob -result {*net nope is not in cell}

test trace-unknown-kind {a wiring kind other than r or c fails} -body {
    ::casmire::trace::strip $ladder cell $ports in l
} -returnCodes error -result {unknown wiring kind l, expected r or c}

test trace-joined-nets {a wire resistor between two nets fails} -body {
    ::casmire::trace::strip [file join $cases joined_nets.spice] cell $ports in r
} -returnCodes error -match glob -result {*resistor rw1 joins in and out*}

test trace-missing {a missing netlist fails} -body {
    ::casmire::trace::strip [file join $cases nothing.spice] cell $ports in r
} -returnCodes error -match glob -result {netlist * is missing}

test trace-garbled {a continuation before any card fails} -body {
    ::casmire::trace::strip [file join $cases garbled.spice] cell $ports in r
} -returnCodes error -match glob -result {*line 1: continuation with nothing before it}

test trace-no-cell {a netlist without the cell fails} -body {
    ::casmire::trace::strip [file join $cases no_cell.spice] cell $ports in r
} -returnCodes error -match glob -result {*no subcircuit cell}

test trace-wrong-ports {a cell with other ports fails} -body {
    ::casmire::trace::strip $ladder cell {in out} in r
} -returnCodes error -match glob -result {*has ports in out vss, the bench needs in out}

# shares of made-up values of two groups
set groups {one {a} two {b}}
set values {schematic 10.0 extracted 16.0 r:one 13.0 c:one 15.5 r:two 15.0 c:two 16.0 r:all 12.0 c:all 15.5 rc:all 11.0}

test trace-shares {each share is the extraction less the copy without it, and the rest is left to the devices} -body {
    dict map {name value} [::casmire::tracetia::shares $values $groups] { format %.2f $value }
} -result {cost 6.00 r:one 3.00 r:two 1.00 r:all 4.00 c:one 0.50 c:two 0.00 c:all 0.50 rc:all 5.00 devices 1.00}

test trace-shares-lower {a copy that is worse than the extraction gives a negative share} -body {
    dict get [::casmire::tracetia::shares [dict replace $values r:two 17.0] $groups] r:two
} -result -1.0

test trace-shares-missing {a missing run fails} -body {
    ::casmire::tracetia::shares [dict remove $values c:two] $groups
} -returnCodes error -result {no value for the c:two run}

test trace-shares-no-schematic {a missing schematic run fails} -body {
    ::casmire::tracetia::shares [dict remove $values schematic] $groups
} -returnCodes error -result {no value for the schematic run}

test trace-variants {every group has an r and a c copy, and all groups have three} -body {
    dict keys [::casmire::tracetia::variants $groups]
} -result {schematic extracted r:one c:one r:two c:two r:all c:all rc:all}

test trace-options-netlist {the command needs the extraction} -body {
    ::casmire::tracetia::options {-jobs 2}
} -returnCodes error -match glob -result {no -netlist*}

test trace-options-jobs {a count of jobs below one fails} -body {
    ::casmire::tracetia::options [list -netlist $ladder -schematic $ladder -jobs 0]
} -returnCodes error -result {-jobs must be a count of one or more}

test trace-options-missing {a missing extraction fails} -body {
    ::casmire::tracetia::options [list -netlist [file join $cases nothing.spice] -schematic $ladder]
} -returnCodes error -match glob -result {netlist * is missing}

test trace-options-benches {a bench outside the plan fails} -body {
    ::casmire::tracetia::options [list -netlist $ladder -schematic $ladder -benches {zin noise}]
} -returnCodes error -result {no bench noise in the plan (loop, offset, supply, zin)}

test trace-options-defaults {every bench of the plan runs unless some are named} -body {
    dict get [::casmire::tracetia::options [list -netlist $ladder -schematic $ladder]] -benches
} -result {loop offset supply zin}

file delete -force $folder
cleanupTests
