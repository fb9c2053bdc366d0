package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire bench.tcl]
source [file join $root casmire passive.tcl]
source [file join $root benches tia gm.tcl]
source [file join $root benches tia startup.tcl]

set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
set netlist [file join $root build netlist tia.spice]
set decks [file join $root benches tia]
set benches $decks
set cases [file join $root tests cases benches]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_benches_[pid]]
file mkdir $folder
set typical [::casmire::spec::corner $spec tt]

# size parameters of one card of the tia netlist, with the unit letters dropped
proc card {name} {
    global netlist
    set fid [open $netlist]
    set text [read $fid]
    close $fid
    if {![regexp -line -nocase "^$name \[^\n\]*" $text line]} { error "$netlist has no card $name" }
    set sizes [dict create]
    foreach {all key value} [regexp -all -inline {(\w+)=([-0-9.e]+)u?} $line] { dict set sizes $key $value }
    return $sizes
}

# measured against hand, as a fraction
proc agrees {measured hand tolerance} {
    foreach value [list $measured $hand] {
        if {![string is double -strict $value]} { error "$value is not a number" }
    }
    if {$hand <= 0} { error "a hand figure of $hand cannot be compared" }
    expr {abs($measured / $hand - 1) <= $tolerance}
}

proc ratio_within {measured hand low high} {
    foreach value [list $measured $hand] {
        if {![string is double -strict $value]} { error "$value is not a number" }
    }
    if {$hand <= 0} { error "a hand figure of $hand cannot be compared" }
    set ratio [expr {$measured / $hand}]
    expr {$ratio >= $low && $ratio <= $high}
}

# complex numbers as {real imaginary}
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    cmul $a [list [expr {$br / $norm}] [expr {-$bi / $norm}]]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# output impedance of the half circuit, Ro in parallel with Co
proc output_impedance {gm gain co frequency} {
    set ro [expr {$gain / $gm}]
    cdiv [list $ro 0] [list 1 [expr {2 * acos(-1) * $frequency * $ro * $co}]]
}

# differential Zin = 2 (RF + Zo) / (1 + Gm Zo)
proc zin_hand {gm gain rf co frequency} {
    set zo [output_impedance $gm $gain $co $frequency]
    expr {2 * [cabs [cdiv [cadd [list $rf 0] $zo] [cadd {1 0} [cmul [list $gm 0] $zo]]]]}
}

# open-circuit noise at the port in nV/rtHz. Each device's drain noise
# reaches the differential output current k times (k = 3 through the 1:3
# mirrors) and is referred to the input by Gm. Each RF's noise current sees
# RF || Cf divided by the loop, 1 + Gm Zo. The input capacitance is left out.
proc noise_hand {devices gm gain rf cf co temp frequency} {
    set drains 0.0
    foreach {sid k} $devices { set drains [expr {$drains + $k * $k * $sid}] }
    set zo [output_impedance $gm $gain $co $frequency]
    set zf [cdiv [list $rf 0] [list 1 [expr {2 * acos(-1) * $frequency * $rf * $cf}]]]
    set transfer [cabs [cdiv $zf [cadd {1 0} [cmul [list $gm 0] $zo]]]]
    set kt4 [expr {4 * 1.380649e-23 * ($temp + 273.15)}]
    set resistors [expr {2 * $kt4 / $rf * $transfer * $transfer}]
    expr {sqrt($drains / ($gm * $gm) + $resistors) * 1e9}
}

# comparisons

test benches-agrees-limits {a figure 2.9 % off passes a 3 % comparison, one 3.1 % off fails, in both directions} -body {
    list [agrees 102.9 100 0.03] [agrees 103.1 100 0.03] [agrees 97.1 100 0.03] [agrees 96.9 100 0.03]
} -result {1 0 1 0}

test benches-agrees-garbled {a figure that is not a number fails} -body {
    agrees 6x.1 60 0.03
} -returnCodes error -result {6x.1 is not a number}

test benches-agrees-no-hand {a hand figure of zero fails} -body {
    agrees 60 0 0.03
} -returnCodes error -result {a hand figure of 0 cannot be compared}

test benches-ratio-limits {a ratio just inside each bound passes and just outside fails} -body {
    list [ratio_within 0.81 1 0.8 1.25] [ratio_within 0.79 1 0.8 1.25] \
        [ratio_within 1.24 1 0.8 1.25] [ratio_within 1.26 1 0.8 1.25]
} -result {1 0 1 0}

test benches-card-missing {a card that is not in the netlist fails} -body {
    card XRF9
} -returnCodes error -match glob -result {*tia.spice has no card XRF9}

# the benches at tt

set zin [::casmire::bench::run [file join $decks zin.sp] $typical [list $netlist] [file join $folder zin]]
set noise [::casmire::bench::run [file join $decks noise.sp] $typical [list $netlist] [file join $folder noise]]
set supply [::casmire::bench::run [file join $decks supply.sp] $typical [list $netlist] [file join $folder supply]]

set header [file join $folder header.spice]
set fid [open $header w]
puts $fid [::casmire::bench::header $typical {}]
close $fid
set surgery [::casmire::loop::surgery $netlist]
set gm [dict get [::casmire::gm::run $surgery $header [file join $folder gm]] gm_half_ms]
# only the differential gain of the loop bench is read here
lassign [::casmire::loop::run $surgery $header [file join $folder loop]] loop_figures
if {![dict exists $loop_figures dc_gain_db]} { error "the loop bench gave no dc_gain_db at tt" }
set gain [expr {10 ** ([dict get $loop_figures dc_gain_db] / 20.0)}]

# drain noise of the devices that reach the outputs, as device and k, and the
# current of each bias branch, from the operating point
set noisy {xpair.xm1a 1 xpair.xm2a 1 xpair.xm1b 3 xpair.xm2b 3 xm3a 1 xm4a 1 xm3b 3 xm4b 3 xmk1 1 xmk2 1}
set branches {xmb1 xmpd xmps xmpv xmct xmlm xmpu}
set devices [::casmire::bench::mos_devices $netlist tia]
set probes {}
foreach path [concat [dict keys $noisy] $branches] {
    set type [lindex [lsearch -inline -index 0 $devices $path] 1]
    if {$type eq ""} { error "$path is not a MOS of the netlist" }
    set name [string map {. _} $path]
    set point "@n.xdut.$path.n$type"
    lappend probes "let sid_$name = $point\[sid\]" "let id_${name}_ua = abs($point\[ids\]) * 1e6" "print sid_$name id_${name}_ua"
}
set op [::casmire::bench::run [file join $decks op.sp] $typical [list $netlist] [file join $folder op] $probes]

# RF, Cf and the output capacitance of the half circuit (2 C2 + C3) at tt
proc passive {name corner} {
    set size [card $name]
    set temp [dict get $corner temp]
    if {[string match XRF* $name]} {
        return [::casmire::passive::rppd [dict get $size w] [dict get $size l] [dict get $size b] [dict get $corner res] $temp]
    }
    ::casmire::passive::cmim [dict get $size w] [dict get $size l] [dict get $size m] [dict get $corner cap] $temp
}
set rf [passive XRF1 $typical]
set cf [passive XCf1 $typical]
set co [expr {2 * [passive XC2 $typical] + [passive XC3 $typical]}]

test benches-zin-hand {Zin at 100 kHz at tt equals 2 (RF + Zo) / (1 + Gm Zo) within 3 %, Gm from the gm bench and Ro from the loop gain} -body {
    set ::zin_hand [zin_hand [expr {$gm * 1e-3}] $gain $rf $co 100e3]
    agrees [::casmire::bench::figure $zin zin_100k_ohm] $::zin_hand 0.03
} -result 1

test benches-zin-single-ended {the figure of one input against ground, half the differential, fails the comparison, and twice the figure fails too} -body {
    set measured [::casmire::bench::figure $zin zin_100k_ohm]
    list [agrees [expr {$measured / 2}] $::zin_hand 0.03] [agrees [expr {$measured * 2}] $::zin_hand 0.03]
} -result {0 0}

test benches-noise-hand {the noise at 10 MHz at tt is 0.8 to 1.25 times the input devices, mirrors, sinks and both RF by hand} -body {
    set sources {}
    dict for {path k} $noisy { lappend sources [::casmire::bench::figure $op sid_[string map {. _} $path]] $k }
    set ::noise_hand [noise_hand $sources [expr {$gm * 1e-3}] $gain $rf $cf $co [dict get $typical temp] 10e6]
    ratio_within [::casmire::bench::figure $noise vn_10m_nv] $::noise_hand 0.8 1.25
} -result 1

test benches-noise-factors {the noise figure twice or half as large, or off by the square root of 2, fails the comparison} -body {
    set measured [::casmire::bench::figure $noise vn_10m_nv]
    lmap factor [list 2 0.5 [expr {sqrt(2)}] [expr {sqrt(0.5)}]] {
        ratio_within [expr {$measured * $factor}] $::noise_hand 0.8 1.25
    }
} -result {0 0 0 0}

# tia_op.test holds each branch to its mirrored share of iref; here they are summed
test benches-supply-hand {the supply at tt is the core plus iref plus every bias branch of the operating point within 1 %} -body {
    set overhead [expr {20.0 * [dict get $typical params iref_scale]}]
    foreach path $branches { set overhead [expr {$overhead + [::casmire::bench::figure $op id_[string map {. _} $path]_ua]}] }
    set ::supply_hand [expr {[::casmire::bench::figure $op core_ma] + $overhead * 1e-3}]
    agrees [::casmire::bench::figure $supply idd_ma] $::supply_hand 0.01
} -result 1

test benches-supply-factors {twice the supply, or the core alone, fails the comparison} -body {
    list [agrees [expr {[::casmire::bench::figure $supply idd_ma] * 2}] $::supply_hand 0.01] \
        [agrees [::casmire::bench::figure $op core_ma] $::supply_hand 0.01]
} -result {0 0}

# startup bench on a stand-in cell

# the stand-in with the given parameters, in one netlist file; every shift is
# in volts and lasts from pulse_start to pulse_end
proc stand_in {name args} {
    global folder cases
    set values [dict create supply_ma 2.0 extra1_ma 0 extra2_ma 0 extra3_ma 0 pulse_start 1u pulse_end 200u \
        shift_cm 0 shift_iref 0 shift_vbp 0 shift_vbpc 0 shift_vbnc 0 shift_vcm 0 shift_vr 0 shift_vcmfb 0]
    foreach {key value} $args {
        if {![dict exists $values $key]} { error "no parameter $key" }
        dict set values $key $value
    }
    set fid [open [file join $cases fake_tia.spice]]
    set cell [read $fid]
    close $fid
    file mkdir $folder
    set path [file join $folder $name.spice]
    set fid [open $path w]
    puts $fid ".param [join [lmap {key value} $values {string cat $key = $value}]]"
    puts -nonewline $fid $cell
    close $fid
    return $path
}

proc startup {name netlist} {
    global folder benches typical
    set result [::casmire::bench::command [file join $benches startup.tcl] $typical $netlist [file join $folder $name]]
    list [format %g [::casmire::bench::figure $result started]] [format %.2f [::casmire::bench::figure $result settle_us]]
}

test benches-startup-settled {a stand-in that sits at its operating point has started} -body {
    startup settled [stand_in settled]
} -result {1 0.00}

test benches-startup-cm-limit {a common mode 19.5 mV from the operating point passes and 20.5 mV fails} -body {
    list [lindex [startup cm_in [stand_in cm_in shift_cm 19.5m]] 0] [lindex [startup cm_out [stand_in cm_out shift_cm 20.5m]] 0]
} -result {1 0}

test benches-startup-bias-limit {every bias net 9.5 mV off passes} -body {
    lindex [startup bias_in [stand_in bias_in shift_iref 9.5m shift_vbp 9.5m shift_vbpc 9.5m shift_vbnc 9.5m \
        shift_vcm 9.5m shift_vr 9.5m shift_vcmfb 9.5m]] 0
} -result 1

test benches-startup-each-bias {each bias net alone 10.5 mV off fails} -body {
    lmap net {iref vbp vbpc vbnc vcm vr vcmfb} {
        lindex [startup bias_$net [stand_in bias_$net shift_$net 10.5m]] 0
    }
} -result {0 0 0 0 0 0 0}

test benches-startup-current-limit {an operating point of 1.05 mA passes and 0.95 mA is taken for the zero-current state} -body {
    list [lindex [startup live [stand_in live supply_ma 1.05]] 0] [lindex [startup dead [stand_in dead supply_ma 0.95]] 0]
} -result {1 0}

# the op current of each case as its run printed it, then the bench's idd_op_ma
proc currents {name netlist} {
    global folder benches typical
    set here [file join $folder $name]
    set result [::casmire::bench::command [file join $benches startup.tcl] $typical $netlist $here]
    set values {}
    foreach case {1 2 3} {
        set fid [open [file join $here case$case ngspice.log]]
        set printed [::casmire::bench::figures [read $fid]]
        close $fid
        lappend values [format %.3f [dict get $printed idd_op_ma]]
    }
    lappend values [format %.3f [::casmire::bench::figure $result idd_op_ma]]
}

test benches-startup-least-early {of unequal op currents the least, in case 1, is idd_op_ma} -body {
    currents least_early [stand_in least_early extra1_ma -0.4 extra2_ma 0.4]
} -result {1.600 2.400 2.000 1.600}

test benches-startup-least-late {of unequal op currents the least, in case 3, is idd_op_ma} -body {
    currents least_late [stand_in least_late extra1_ma 0.6 extra2_ma 0.2 extra3_ma -0.2]
} -result {2.600 2.200 1.800 1.800}

test benches-startup-case-1 {a step within the 1 us ramp's last window fails, and settles 45 us after the ramp} -body {
    startup case_1 [stand_in case_1 shift_cm 30m pulse_start 45u pulse_end 46u]
} -result {0 45.00}

test benches-startup-case-2 {a step within the 100 us ramp's last window fails, and settles 46 us after the ramp} -body {
    startup case_2 [stand_in case_2 shift_vcm 30m pulse_start 145u pulse_end 146u]
} -result {0 46.00}

test benches-startup-case-3 {a step within the late reference's last window fails, and settles 45.9 us after the reference} -body {
    startup case_3 [stand_in case_3 shift_cm 30m pulse_start 55u pulse_end 56u]
} -result {0 45.90}

test benches-startup-short-run {a transient that ends before the last window fails the bench} -body {
    set fid [open [file join $benches startup.sp]]
    set text [read $fid]
    close $fid
    set short [string map {{tran 2u $&tend 0 $&maxstep uic} {tran 2u 40u 0 $&maxstep uic}} $text]
    if {$short eq $text} { error "startup.sp has no tran line to shorten" }
    file mkdir [file join $folder short]
    set deck [file join $folder short short.sp]
    set fid [open $deck w]
    puts -nonewline $fid $short
    close $fid
    set header [file join $folder short header.spice]
    set fid [open $header w]
    puts $fid [::casmire::bench::header $typical {}]
    close $fid
    exec [info nameofexecutable] [file join $benches startup.tcl] -netlist [stand_in short] -header $header \
        -dir [file join $folder short] -deck $deck 2>@1
} -returnCodes error -match glob -result {startup: case 1: ngspice: Error: the transient stopped at 40 us, before the last window*}

# a copy of startup.sp whose transient stops with too small a step while
# the step limit is above 1.5 us, or always when always is 1
proc stopping_deck {name always} {
    global benches folder
    set fid [open [file join $benches startup.sp]]
    set text [read $fid]
    close $fid
    set condition [expr {$always ? "maxstep gt 0" : "maxstep gt 1.5e-6"}]
    set stop "if $condition\n  echo \"doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1e-18: trouble with node iref\"\n  tran 2u 10u 0 \$&maxstep uic\nelse\n  tran 2u \$&tend 0 \$&maxstep uic\nend"
    set changed [string map [list {tran 2u $&tend 0 $&maxstep uic} $stop] $text]
    if {$changed eq $text} { error "startup.sp has no tran line to change" }
    file mkdir [file join $folder $name]
    set deck [file join $folder $name $name.sp]
    set fid [open $deck w]
    puts -nonewline $fid $changed
    close $fid
    return $deck
}

# the start-up bench with its own deck, as {started cases_run_again}, or the error
proc startup_with {name deck} {
    global folder benches typical
    file mkdir [file join $folder $name]
    set header [file join $folder $name header.spice]
    set fid [open $header w]
    puts $fid [::casmire::bench::header $typical {}]
    close $fid
    set output [exec [info nameofexecutable] [file join $benches startup.tcl] -netlist [stand_in $name] -header $header \
        -dir [file join $folder $name] -deck $deck 2>@1]
    set figures [::casmire::bench::figures $output]
    list [format %g [dict get $figures started]] [format %g [dict get $figures cases_run_again]]
}

test benches-startup-again {every case that stops with too small a step runs once more with steps of 1 us, and its first log is kept} -body {
    set result [startup_with again [stopping_deck again 0]]
    set kept [llength [glob -nocomplain [file join $folder again case*/ngspice.log] [file join $folder again case*/again/ngspice.log]]]
    list $result $kept
} -result {{1 3} 6}

test benches-startup-again-stops {a case that stops again fails the bench} -body {
    startup_with stops [stopping_deck stops 1]
} -returnCodes error -match glob -result {*startup: case 1: ngspice: Error: the transient stopped at 10 us*}

test benches-startup-none-again {a clean run reports no case run again} -body {
    startup_with clean [file join $benches startup.sp]
} -result {1 0}

test benches-startup-no-case-line {a deck without the case's .param line fails} -body {
    set deck [file join $folder no_case.sp]
    set fid [open $deck w]
    puts $fid "title\n.control\n.endc\n.end"
    close $fid
    ::casmire::startup::text $deck $deck $deck {ramp 1u}
} -returnCodes error -match glob -result {deck * has no .param ramp= line for the case}

# startup deck on the tia

# the netlist without the named cards, each of which must be there
proc without {name cards} {
    global netlist folder
    set fid [open $netlist]
    set lines [split [read $fid] \n]
    close $fid
    foreach card $cards {
        set index [lsearch -regexp $lines "(?i)^$card "]
        if {$index < 0} { error "$netlist has no card $card" }
        set lines [lreplace $lines $index $index]
    }
    set path [file join $folder $name.spice]
    set fid [open $path w]
    puts -nonewline $fid [join $lines \n]
    close $fid
    return $path
}

set cold [::casmire::spec::corner $spec ss_cold_low]

test benches-startup-tia {the tia starts at ss_cold_low} -body {
    set result [::casmire::bench::command [file join $benches startup.tcl] $cold $netlist [file join $folder tia_start]]
    format %g [::casmire::bench::figure $result started]
} -result 1

test benches-startup-held-off {the tia without its start-up pull-downs holds itself off at ss_cold_low} -body {
    set copy [without no_start_up {XMsu1 XMsu2}]
    set result [::casmire::bench::command [file join $benches startup.tcl] $cold $copy [file join $folder tia_held]]
    format %g [::casmire::bench::figure $result started]
} -result 0

test benches-without-missing {a copy without a card that the netlist lacks fails} -body {
    without none {XMsu9}
} -returnCodes error -match glob -result {*tia.spice has no card XMsu9}

cleanupTests
file delete -force $folder
