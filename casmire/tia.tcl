source [file join [file dirname [file normalize [info script]]] table.tcl]
source [file join [file dirname [file normalize [info script]]] passive.tcl]

namespace eval ::casmire::tia {
    variable boltzmann 1.380649e-23
    variable kelvin 273.15
    # the MOS of the core and its bias, by instance name as in the schematic
    variable mos {
        M1a n M1b n M2a n M2b n M3a p M3b p M4a p M4b p Mcb1 p Mcb2 p
        Mc1 p Mc2 p Mn1 n Mn2 n Mk1 n Mk2 n Mr n Mta n Mtb n
        Mq1 p Mq2 p Mb1 n Mpd p Mb2 n Mps p Mbn n
        Mlm p Md n Mla p Ma n Mb n Mct n Mlb p Mpu p Msd n Msu1 n Msu2 n Mpv p Mv n
        MD1 n MD2 n MD3 n MD4 n
    }
    # devices that are not meant to be saturated, with the reason
    variable unsaturated {
        Mq1 "the triode level shift of the cascode bias"
        Msd "the start-up detector, in triode by design once the bias has started, holding the pull-down gates near vss"
        Msu1 "a start-up pull-down, off once the bias has started"
        Msu2 "a start-up pull-down, off once the bias has started"
        MD1 "a dummy of the input pair, every terminal on vss"
        MD2 "a dummy of the input pair, every terminal on vss"
        MD3 "a dummy of the input pair, every terminal on vss"
        MD4 "a dummy of the input pair, every terminal on vss"
    }
}

# corner context

proc ::casmire::tia::context {corner design tables} {
    foreach key {name process vdd temp res cap params} {
        if {![dict exists $corner $key]} { error "corner has no $key" }
    }
    set process [dict get $corner process]
    foreach type {n p} {
        if {![dict exists $tables $process $type]} {
            error "corner [dict get $corner name]: no $type table for process $process"
        }
    }
    set scale 1.0
    if {[dict exists $corner params iref_scale]} { set scale [dict get $corner params iref_scale] }
    return [dict create name [dict get $corner name] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] res [dict get $corner res] cap [dict get $corner cap] \
        iref [expr {20e-6 * $scale}] tables [dict get $tables $process] design $design]
}

proc ::casmire::tia::size {context name} {
    set design [dict get $context design]
    if {![dict exists $design $name]} { error "the design has no instance $name" }
    return [dict get $design $name]
}

# one device

proc ::casmire::tia::width {context name} {
    set size [size $context $name]
    return [expr {[dict get $size w] * [dict get $size m]}]
}

proc ::casmire::tia::handle {context name} {
    variable mos
    if {![dict exists $mos $name]} { error "$name is not a MOS of the TIA" }
    return [dict get $context tables [dict get $mos $name]]
}

# operating point of a device at its own voltages, PMOS as positive numbers
# the solvers' trial points are kept inside the grid, while a point of the
# solved operating point (strict) is refused with its coordinate when it lies
# outside
proc ::casmire::tia::at {context name vgs vds vsb {strict 0}} {
    set size [size $context $name]
    if {!$strict} {
        set vds [expr {max(0.0, min(1.32, $vds))}]
        set vsb [expr {max(0.0, min(0.8, $vsb))}]
        set vgs [expr {max(0.0, min(1.32, $vgs))}]
    }
    set point [::casmire::table::lookup [handle $context $name] [width $context $name] \
        [dict get $size l] $vgs $vds $vsb [dict get $context temp]]
    return [dict merge $point [dict create vgs $vgs vds $vds vsb $vsb]]
}

proc ::casmire::tia::current {context name vgs vds vsb} {
    return [dict get [at $context $name $vgs $vds $vsb] id]
}

# gate voltage that carries a current at the given drain and body voltages,
# by Newton steps on the table's gm, kept inside a shrinking bracket
proc ::casmire::tia::gate {context name wanted vds vsb {guess 0.5}} {
    set vds [expr {max(0.0, min(1.32, $vds))}]
    set vsb [expr {max(0.0, min(0.8, $vsb))}]
    if {!($wanted > 0)} { error "[dict get $context name]: $name asked to carry [format %.3g $wanted] A" }
    set low 0.0
    set high 1.32
    set top [at $context $name $high $vds $vsb]
    if {[dict get $top id] < $wanted} {
        error [format "%s: %s cannot carry %.3g A at VDS = %.3f V (%.3g A at VGS = 1.32 V)" \
            [dict get $context name] $name $wanted $vds [dict get $top id]]
    }
    set vgs [expr {max(0.05, min(1.3, $guess))}]
    for {set step 0} {$step < 40} {incr step} {
        set point [at $context $name $vgs $vds $vsb]
        set error [expr {[dict get $point id] - $wanted}]
        if {abs($error) <= 1e-5 * $wanted} { return $vgs }
        if {$error > 0} { set high $vgs } else { set low $vgs }
        set gm [dict get $point gm]
        set next [expr {$gm > 0 ? $vgs - $error / $gm : ($low + $high) / 2}]
        if {$next <= $low || $next >= $high} { set next [expr {($low + $high) / 2}] }
        if {abs($next - $vgs) < 1e-7} { return $next }
        set vgs $next
    }
    error "[dict get $context name]: $name finds no gate voltage for [format %.3g $wanted] A"
}

# a diode carries its current at VDS = VGS, so Newton steps follow gm + gds
proc ::casmire::tia::diode {context name wanted vsb {guess 0.5}} {
    if {!($wanted > 0)} { error "[dict get $context name]: $name asked to carry [format %.3g $wanted] A" }
    set low 0.0
    set high 1.32
    if {[current $context $name $high $high $vsb] < $wanted} {
        error [format "%s: diode %s cannot carry %.3g A" [dict get $context name] $name $wanted]
    }
    set vgs [expr {max(0.05, min(1.3, $guess))}]
    for {set step 0} {$step < 40} {incr step} {
        set point [at $context $name $vgs $vgs $vsb]
        set error [expr {[dict get $point id] - $wanted}]
        if {abs($error) <= 1e-5 * $wanted} { return $vgs }
        if {$error > 0} { set high $vgs } else { set low $vgs }
        set slope [expr {[dict get $point gm] + [dict get $point gds]}]
        set next [expr {$slope > 0 ? $vgs - $error / $slope : ($low + $high) / 2}]
        if {$next <= $low || $next >= $high} { set next [expr {($low + $high) / 2}] }
        if {abs($next - $vgs) < 1e-7} { return $next }
        set vgs $next
    }
    error "[dict get $context name]: diode $name finds no gate voltage for [format %.3g $wanted] A"
}

# root of a function that rises with x, by false position with the
# Illinois step, which keeps the bracket of a bisection
proc ::casmire::tia::rising {command low high {steps 40}} {
    set flow [{*}$command $low]
    set fhigh [{*}$command $high]
    if {$flow > 0 || $fhigh < 0} {
        error "no root between $low and $high ([format %.3g $flow], [format %.3g $fhigh])"
    }
    set side 0
    for {set step 0} {$step < $steps} {incr step} {
        if {$high - $low < 2e-5} break
        set x [expr {$fhigh == $flow ? ($low + $high) / 2 : $low - $flow * ($high - $low) / ($fhigh - $flow)}]
        if {$x <= $low || $x >= $high} { set x [expr {($low + $high) / 2}] }
        set fx [{*}$command $x]
        if {abs($fx) < 1e-12} { return $x }
        if {$fx > 0} {
            set high $x
            set fhigh $fx
            if {$side == 1} { set flow [expr {$flow / 2}] }
            set side 1
        } else {
            set low $x
            set flow $fx
            if {$side == -1} { set fhigh [expr {$fhigh / 2}] }
            set side -1
        }
        if {abs($fx) < 1e-9 * max(abs($flow), abs($fhigh), 1e-6)} { return $x }
    }
    return [expr {($low + $high) / 2.0}]
}

# bias

# vbpc from the triode level shift Mq1 under the diode Mq2, fed by Mb1
proc ::casmire::tia::cascode_bias {context vgs_ref} {
    set vdd [dict get $context vdd]
    set vbpc [expr {$vdd - 0.8}]
    for {set step 0} {$step < 8} {incr step} {
        set feed [current $context Mb1 $vgs_ref $vbpc 0]
        set top [rising [list ::casmire::tia::LevelShift $context $feed] 0.2 [expr {$vdd - 0.005}]]
        set next [expr {$top - [diode $context Mq2 $feed [expr {$vdd - $top}]]}]
        set done [expr {abs($next - $vbpc) < 1e-5}]
        set vbpc $next
        if {$done} break
    }
    return [dict create vbpc $vbpc qm $top feed_pc $feed]
}

# for a trial source voltage of Mq2, the feed less the current of Mq1
proc ::casmire::tia::LevelShift {context feed top} {
    set vdd [dict get $context vdd]
    set vbpc [expr {$top - [diode $context Mq2 $feed [expr {$vdd - $top}]]}]
    return [expr {$feed - [current $context Mq1 [expr {$vdd - $vbpc}] [expr {$vdd - $top}] 0]}]
}

# the PMOS bias vbp from the diode Mpd, fed by Mb2
proc ::casmire::tia::nmos_cascode_bias {context vgs_ref} {
    set vdd [dict get $context vdd]
    set vbp [expr {$vdd - 0.5}]
    for {set step 0} {$step < 6} {incr step} {
        set feed [current $context Mb2 $vgs_ref $vbp 0]
        set vsg [diode $context Mpd $feed 0]
        set vbp [expr {$vdd - $vsg}]
    }
    return [dict create vbp $vbp feed_nc $feed vsg_pd $vsg]
}

# VCM and vbnc: copies of the reference current from Mpv and Mps feed the
# replica input half Mv and the replica NMOS cascode Mbn, both standing on
# Rv, so that the tails and the sinks sit near the drop across Rv
proc ::casmire::tia::common_mode_reference {context bias} {
    set vdd [dict get $context vdd]
    set temp [dict get $context temp]
    set size [size $context Rv]
    set rv [::casmire::passive::rppd [dict get $size w] [dict get $size l] [dict get $size b] [dict get $context res] $temp]
    set vsg [dict get $bias vsg_pd]
    set vcm 0.6
    set vbnc 0.6
    set vr 0.25
    for {set step 0} {$step < 20} {incr step} {
        set iv [current $context Mpv $vsg [expr {$vdd - $vcm}] 0]
        set copy [current $context Mps $vsg [expr {$vdd - $vbnc}] 0]
        set vr [expr {($iv + $copy) * $rv}]
        set next_vcm [expr {$vr + [diode $context Mv $iv $vr [expr {$vcm - $vr}]]}]
        set next_vbnc [expr {$vr + [diode $context Mbn $copy $vr [expr {$vbnc - $vr}]]}]
        set done [expr {abs($next_vcm - $vcm) < 1e-5 && abs($next_vbnc - $vbnc) < 1e-5}]
        set vcm $next_vcm
        set vbnc $next_vbnc
        if {$done} break
    }
    return [dict create vcm $vcm vbnc $vbnc vr $vr iv $iv copy_nc $copy rv $rv]
}

# core

proc ::casmire::tia::Settled {before after tolerance} {
    foreach a $before b $after {
        if {abs($a - $b) > $tolerance} { return 0 }
    }
    return 1
}

# tail and input half at a trial tail voltage: the tail current less twice the half's
proc ::casmire::tia::TailBalance {context tail half incm drain node} {
    set source [current $context $tail [dict get $context vgs_ref] $node 0]
    set taken [current $context $half [expr {$incm - $node}] [expr {$drain - $node}] $node]
    return [expr {$source - 2 * $taken}]
}

# a root near a guess, widening to the whole range when the guess does not bracket it
proc ::casmire::tia::near {command guess low high} {
    if {$guess ne ""} {
        set a [expr {max($low, $guess - 0.02)}]
        set b [expr {min($high, $guess + 0.02)}]
        if {[{*}$command $a] <= 0 && [{*}$command $b] >= 0} { return [rising $command $a $b] }
    }
    return [rising $command $low $high]
}

proc ::casmire::tia::core {context bias outcm {start {}}} {
    set vdd [dict get $context vdd]
    set vbpc [dict get $bias vbpc]
    set vbnc [dict get $bias vbnc]
    set vgs_ref [dict get $context vgs_ref]
    set incm $outcm
    set x [expr {$vdd - 0.27}]
    set d1b [expr {$vdd - 0.45}]
    set p1 $x
    set tail_a ""
    set tail_b ""
    if {$start ne ""} {
        foreach name {x d1b p1 tail_a tail_b} { set $name [dict get $start $name] }
    }
    set last ""
    for {set pass 0} {$pass < 8} {incr pass} {
        # tails
        set tail_a [near [list ::casmire::tia::TailBalance $context Mta M1a $incm $x] $tail_a 0.0 [expr {$incm - 0.05}]]
        set tail_b [near [list ::casmire::tia::TailBalance $context Mtb M1b $incm $d1b] $tail_b 0.0 [expr {$incm - 0.05}]]
        set ia [expr {[current $context Mta $vgs_ref $tail_a 0] / 2}]
        set ib [expr {[current $context Mtb $vgs_ref $tail_b 0] / 2}]

        # mirror diode through its cascode
        set vsg3 [expr {$vdd - $d1b}]
        for {set step 0} {$step < 8} {incr step} {
            set vsg3 [gate $context M3b $ib [expr {$vdd - $p1}] 0 $vsg3]
            set d1b [expr {$vdd - $vsg3}]
            set next [expr {$vbpc + [gate $context Mcb1 $ib [expr {$p1 - $d1b}] [expr {$vdd - $p1}] [expr {$p1 - $vbpc}]]}]
            set done [expr {abs($next - $p1) < 1e-5}]
            set p1 $next
            if {$done} break
        }

        # folding node and output branch
        for {set step 0} {$step < 12} {incr step} {
            set i3a [current $context M3a $vsg3 [expr {$vdd - $x}] 0]
            set ic [expr {$i3a - $ia}]
            if {$ic <= 0} {
                error [format "%s: the output branch is starved (mirror %.0f uA, direct half %.0f uA)" \
                    [dict get $context name] [expr {$i3a * 1e6}] [expr {$ia * 1e6}]]
            }
            set next [expr {$vbpc + [gate $context Mc1 $ic [expr {$x - $outcm}] [expr {$vdd - $x}] [expr {$x - $vbpc}]]}]
            set done [expr {abs($next - $x) < 1e-5}]
            set x [expr {0.3 * $x + 0.7 * $next}]
            if {$done} break
        }
        set now [list $x $d1b $tail_a $tail_b]
        if {$last ne "" && [Settled $last $now 2e-5]} break
        set last $now
    }

    # sinks
    set y [expr {$vbnc - 0.4}]
    for {set step 0} {$step < 8} {incr step} {
        set next [expr {$vbnc - [gate $context Mn1 $ic [expr {$outcm - $y}] $y]}]
        set done [expr {abs($next - $y) < 1e-5}]
        set y $next
        if {$done} break
    }
    set vcmfb [gate $context Mk1 $ic $y 0]
    return [dict create outcm $outcm tail_a $tail_a tail_b $tail_b ia $ia ib $ib vsg3 $vsg3 \
        d1b $d1b p1 $p1 x $x i3a $i3a ic $ic y $y vcmfb $vcmfb]
}

# common-mode loop: the output common mode at which the loop gives the sinks their gate voltage
proc ::casmire::tia::common_mode {context vcm vcmfb {start {}}} {
    set vdd [dict get $context vdd]
    set vgs_ref [dict get $context vgs_ref]
    set id [current $context Md $vcmfb $vcmfb 0]
    set vsg_lm [gate $context Mlm $id [expr {$vdd - $vcmfb}] 0]
    set ia [current $context Mla $vsg_lm $vsg_lm 0]
    set ctail [expr {$vcm - 0.35}]
    set vsg_lb 0.5
    if {$start ne ""} {
        set ctail [dict get $start ctail]
        set vsg_lb [dict get $start vsg_lb]
    }
    for {set step 0} {$step < 12} {incr step} {
        set ict [current $context Mct $vgs_ref $ctail 0]
        set ib [expr {$ict - $ia}]
        if {$ib <= 0} {
            error [format "%s: the common-mode pair has no current left for Mb (tail %.1f uA, Ma %.1f uA)" \
                [dict get $context name] [expr {$ict * 1e6}] [expr {$ia * 1e6}]]
        }
        set vsg_lb [diode $context Mlb $ib 0 $vsg_lb]
        set next [expr {$vcm - [gate $context Mb $ib [expr {$vdd - $vsg_lb - $ctail}] $ctail]}]
        set done [expr {abs($next - $ctail) < 1e-5}]
        set ctail $next
        if {$done} break
    }
    set cma [expr {$vdd - $vsg_lm}]
    set vsense [expr {$ctail + [gate $context Ma $ia [expr {$cma - $ctail}] $ctail]}]
    return [dict create vsense $vsense ctail $ctail cma $cma cmb [expr {$vdd - $vsg_lb}] \
        i_md $id i_ma $ia i_mb $ib i_ct $ict vsg_lm $vsg_lm vsg_lb $vsg_lb]
}

# at a trial voltage of su, the detector's current less the pull-up's
proc ::casmire::tia::Detector {context vsg vsense su} {
    set vdd [dict get $context vdd]
    return [expr {[current $context Msd $vsense $su 0] - [current $context Mpu $vsg [expr {$vdd - $su}] 0]}]
}

# the DC operating point of the block at one corner
proc ::casmire::tia::operating_point {context} {
    set design [dict get $context design]
    set vdd [dict get $context vdd]
    set temp [dict get $context temp]
    set res [dict get $context res]
    set iref [dict get $context iref]

    set key [list [dict get $context name] $vdd $temp $iref]
    foreach name {Mr Mb1 Mq1 Mq2 Mb2 Mpd Mps Mbn} { lappend key [size $context $name] }
    variable bias_cache
    if {[info exists bias_cache($key)]} {
        lassign $bias_cache($key) vgs_ref bias
    } else {
        set vgs_ref [diode $context Mr $iref 0]
        dict set context vgs_ref $vgs_ref
        set bias [dict merge [cascode_bias $context $vgs_ref] [nmos_cascode_bias $context $vgs_ref]]
        set bias_cache($key) [list $vgs_ref $bias]
    }
    dict set context vgs_ref $vgs_ref

    set bias [dict merge $bias [common_mode_reference $context $bias]]
    set vcm [dict get $bias vcm]

    # the output common mode where the loop's sensed level equals it, by secant steps
    set outcm $vcm
    set core {}
    set loop {}
    set previous ""
    set done 0
    for {set pass 0} {$pass < 12} {incr pass} {
        set core [core $context $bias $outcm $core]
        set loop [common_mode $context $vcm [dict get $core vcmfb] $loop]
        set error [expr {[dict get $loop vsense] - $outcm}]
        if {abs($error) < 1e-4} { set done 1; break }
        if {$previous eq "" || [lindex $previous 1] == $error} {
            set next [expr {$outcm + $error / 2}]
        } else {
            lassign $previous before error_before
            set next [expr {$outcm - $error * ($outcm - $before) / ($error - $error_before)}]
            set next [expr {max($outcm - 0.1, min($outcm + 0.1, $next))}]
        }
        set previous [list $outcm $error]
        set outcm $next
    }
    if {!$done} { error "[dict get $context name]: the output common mode does not settle (last error [format %.1f [expr {$error * 1e3}]] mV)" }

    # start-up path, held off by the detector
    # the detector Msd sinks the pull-up's current in triode, which sets su
    set su [rising [list ::casmire::tia::Detector $context [dict get $bias vsg_pd] [dict get $loop vsense]] \
        0.0 [expr {$vdd - 0.05}]]
    set pull [current $context Mpu [dict get $bias vsg_pd] [expr {$vdd - $su}] 0]

    set nodes [dict merge $bias $core $loop [dict create vdd $vdd vgs_ref $vgs_ref su $su]]
    dict with nodes {}
    set incm $outcm
    set voltages [dict create \
        M1a [list [expr {$incm - $tail_a}] [expr {$x - $tail_a}] $tail_a] \
        M2a [list [expr {$incm - $tail_a}] [expr {$x - $tail_a}] $tail_a] \
        M1b [list [expr {$incm - $tail_b}] [expr {$d1b - $tail_b}] $tail_b] \
        M2b [list [expr {$incm - $tail_b}] [expr {$d1b - $tail_b}] $tail_b] \
        M3a [list $vsg3 [expr {$vdd - $x}] 0] M4a [list $vsg3 [expr {$vdd - $x}] 0] \
        M3b [list $vsg3 [expr {$vdd - $p1}] 0] M4b [list $vsg3 [expr {$vdd - $p1}] 0] \
        Mcb1 [list [expr {$p1 - $vbpc}] [expr {$p1 - $d1b}] [expr {$vdd - $p1}]] \
        Mcb2 [list [expr {$p1 - $vbpc}] [expr {$p1 - $d1b}] [expr {$vdd - $p1}]] \
        Mc1 [list [expr {$x - $vbpc}] [expr {$x - $outcm}] [expr {$vdd - $x}]] \
        Mc2 [list [expr {$x - $vbpc}] [expr {$x - $outcm}] [expr {$vdd - $x}]] \
        Mn1 [list [expr {$vbnc - $y}] [expr {$outcm - $y}] $y] \
        Mn2 [list [expr {$vbnc - $y}] [expr {$outcm - $y}] $y] \
        Mk1 [list $vcmfb $y 0] Mk2 [list $vcmfb $y 0] \
        Mr [list $vgs_ref $vgs_ref 0] Mta [list $vgs_ref $tail_a 0] Mtb [list $vgs_ref $tail_b 0] \
        Mq1 [list [expr {$vdd - $vbpc}] [expr {$vdd - $qm}] 0] \
        Mq2 [list [expr {$qm - $vbpc}] [expr {$qm - $vbpc}] [expr {$vdd - $qm}]] \
        Mb1 [list $vgs_ref $vbpc 0] \
        Mpd [list $vsg_pd $vsg_pd 0] Mb2 [list $vgs_ref $vbp 0] \
        Mps [list $vsg_pd [expr {$vdd - $vbnc}] 0] \
        Mbn [list [expr {$vbnc - $vr}] [expr {$vbnc - $vr}] $vr] \
        Mlm [list $vsg_lm [expr {$vdd - $vcmfb}] 0] Md [list $vcmfb $vcmfb 0] \
        Mla [list $vsg_lm $vsg_lm 0] Mlb [list $vsg_lb $vsg_lb 0] \
        Ma [list [expr {$vsense - $ctail}] [expr {$cma - $ctail}] $ctail] \
        Mb [list [expr {$vcm - $ctail}] [expr {$cmb - $ctail}] $ctail] \
        Mct [list $vgs_ref $ctail 0] \
        Mpu [list $vsg_pd [expr {$vdd - $su}] 0] Msd [list $vsense $su 0] \
        Msu1 [list $su $d1b 0] Msu2 [list $su $d1b 0] \
        Mpv [list $vsg_pd [expr {$vdd - $vcm}] 0] Mv [list [expr {$vcm - $vr}] [expr {$vcm - $vr}] $vr] \
        MD1 {0 0 0} MD2 {0 0 0} MD3 {0 0 0} MD4 {0 0 0}]

    set devices [dict create]
    dict for {name triple} $voltages {
        lassign $triple vgs vds vsb
        if {[catch {at $context $name $vgs $vds $vsb 1} point]} {
            error "[dict get $context name]: $name at its operating point: $point"
        }
        dict set point margin [expr {$vds - [dict get $point vdss]}]
        dict set devices $name $point
    }

    set supply [expr {2 * ($i3a + $ib) + $feed_pc + $feed_nc + $copy_nc + $i_ma + $i_mb + $i_md \
        + $pull + $iref + $iv}]
    return [dict create nodes $nodes devices $devices supply $supply \
        core [expr {2 * ($i3a + $ib)}]]
}

# complex numbers as {re im}

proc ::casmire::tia::c {re {im 0.0}} { return [list [expr {double($re)}] [expr {double($im)}]] }
proc ::casmire::tia::cadd {args} {
    set re 0.0
    set im 0.0
    foreach z $args { set re [expr {$re + [lindex $z 0]}]; set im [expr {$im + [lindex $z 1]}] }
    return [list $re $im]
}
proc ::casmire::tia::csub {a b} { cadd $a [list [expr {-[lindex $b 0]}] [expr {-[lindex $b 1]}]] }
proc ::casmire::tia::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc ::casmire::tia::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "division by zero in the small-signal model" }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc ::casmire::tia::cabs {z} { expr {hypot([lindex $z 0], [lindex $z 1])} }
proc ::casmire::tia::carg {z} { expr {atan2([lindex $z 1], [lindex $z 0])} }

# small-signal half circuit

# the elements of the differential half circuit at one corner; with alternate
# set, every PMOS gds is replaced by the NMOS gds at the same L and gm/ID
proc ::casmire::tia::half_circuit {context op {alternate 0}} {
    set devices [dict get $op devices]
    set design [dict get $context design]
    set temp [dict get $context temp]
    set res [dict get $context res]
    set cap [dict get $context cap]
    foreach name {M1a M1b M3a M3b Mcb1 Mc1 Mn1 Mk1} {
        set point [dict get $devices $name]
        if {$alternate && [dict get $::casmire::tia::mos $name] eq "p"} {
            dict set point gds [nmos_gds $context $name $point]
        }
        set $name $point
    }
    set rf [size $context RF1]
    set rs [size $context Rs1]
    set elements [dict create \
        rf [::casmire::passive::rppd [dict get $rf w] [dict get $rf l] [dict get $rf b] $res $temp] \
        rs [::casmire::passive::rppd [dict get $rs w] [dict get $rs l] [dict get $rs b] $res $temp]]
    foreach {key name} {cf Cf1 c1 C1 c2 C2 c3 C3 cs Cs1} {
        set size [size $context $name]
        dict set elements $key [::casmire::passive::cmim [dict get $size w] [dict get $size l] \
            [dict get $size m] $cap $temp]
    }
    set wiring [dict get $context wiring]

    # mirror diode node and folding node
    dict set elements gd [expr {[dict get $M3b gm] + [dict get $M1b gds] + [dict get $Mcb1 gds]}]
    dict set elements cd [expr {[dict get $M3b cgg] + [dict get $M3a cgg] + [dict get $M1b cdd] + [dict get $Mcb1 cdd]}]
    dict set elements gm3a [dict get $M3a gm]
    dict set elements gm1a [dict get $M1a gm]
    dict set elements gm1b [dict get $M1b gm]
    dict set elements yc [expr {[dict get $Mc1 gm] + [dict get $Mc1 gmb] + [dict get $Mc1 gds]}]
    dict set elements gx [expr {[dict get $M3a gds] + [dict get $M1a gds]}]
    dict set elements cx [expr {[dict get $M3a cdd] + [dict get $M1a cdd] + [dict get $Mc1 cgs]}]

    # output resistance of the two stacks and the sense resistor
    set rx [expr {1.0 / [dict get $elements gx]}]
    set rc [expr {1.0 / [dict get $Mc1 gds]}]
    set up [expr {$rc + $rx + ([dict get $Mc1 gm] + [dict get $Mc1 gmb]) * $rc * $rx}]
    set rn [expr {1.0 / [dict get $Mn1 gds]}]
    set rk [expr {1.0 / [dict get $Mk1 gds]}]
    set down [expr {$rn + $rk + ([dict get $Mn1 gm] + [dict get $Mn1 gmb]) * $rn * $rk}]
    dict set elements go [expr {1.0 / $up + 1.0 / $down + 1.0 / [dict get $elements rs]}]
    # the NMOS cascode's own noise reaches the output divided by its degeneration
    dict set elements ncascode [expr {1.0 / (1.0 + ([dict get $Mn1 gm] + [dict get $Mn1 gmb]) * $rk)}]
    dict set elements ro [expr {1.0 / [dict get $elements go]}]

    dict set elements ci [expr {[dict get $M1a cgg] + [dict get $M1b cgg] + 2 * [dict get $elements c1] + $wiring}]
    dict set elements co [expr {2 * [dict get $elements c2] + [dict get $elements c3] + [dict get $elements cs] \
        + [dict get $Mc1 cdd] + [dict get $Mn1 cdd] + $wiring}]

    # noise currents at the output node before the folding-node split, and of the resistors
    variable boltzmann
    variable kelvin
    set kt4 [expr {4 * $boltzmann * ($temp + $kelvin)}]
    dict set elements noise [dict create \
        M1a [dict get $M1a sid] M1b [dict get $M1b sid] M3a [dict get $M3a sid] \
        M3b [dict get $M3b sid] Mc1 [dict get $Mc1 sid] Mk1 [dict get $Mk1 sid] Mn1 [dict get $Mn1 sid] \
        rf [expr {$kt4 / [dict get $elements rf]}] rs [expr {$kt4 / [dict get $elements rs]}]]
    dict set elements flicker [dict create \
        M1a [dict get $M1a sfl] M1b [dict get $M1b sfl] M3a [dict get $M3a sfl] M3b [dict get $M3b sfl] \
        Mk1 [dict get $Mk1 sfl]]
    return $elements
}

# PMOS gds replaced by the NMOS gds per amp at the same L and gm/ID
proc ::casmire::tia::nmos_gds {context name point} {
    set size [size $context $name]
    set ratio [expr {[dict get $point gm] / [dict get $point id]}]
    set nmos [dict get $context tables n]
    set l [dict get $size l]
    set temp [dict get $context temp]
    if {[catch {::casmire::table::solve $nmos gmid $ratio $l [dict get $point vds] 0.0 $temp} vgs]} {
        error "[dict get $context name]: no NMOS at the gm/ID of $name ([format %.1f $ratio]): $vgs"
    }
    set twin [::casmire::table::lookup $nmos 1.0 $l $vgs [dict get $point vds] 0.0 $temp]
    return [expr {[dict get $twin gds] / [dict get $twin id] * [dict get $point id]}]
}

# transconductance of the half circuit at angular frequency w, into a shorted output
proc ::casmire::tia::transconductance {elements w} {
    dict with elements {}
    set mirror [cdiv [c $gm3a] [c $gd [expr {$w * $cd}]]]
    set split [cdiv [c $yc] [c [expr {$gx + $yc}] [expr {$w * $cx}]]]
    return [cmul $split [cadd [c $gm1a] [cmul $mirror [c $gm1b]]]]
}

# node voltages of the half circuit for currents injected at the input and the output
proc ::casmire::tia::solve_half {elements w inject_in inject_out} {
    dict with elements {}
    set yf [c [expr {1.0 / $rf}] [expr {$w * $cf}]]
    set gm [transconductance $elements $w]
    set y11 [cadd [c 0 [expr {$w * $ci}]] $yf]
    set y12 [csub [c 0] $yf]
    set y21 [csub $gm $yf]
    set y22 [cadd [c $go [expr {$w * $co}]] $yf]
    set det [csub [cmul $y11 $y22] [cmul $y12 $y21]]
    set vin [cdiv [csub [cmul $inject_in $y22] [cmul $y12 $inject_out]] $det]
    set vout [cdiv [csub [cmul $y11 $inject_out] [cmul $y21 $inject_in]] $det]
    return [list $vin $vout]
}

# differential |Zin| for a current source between inp and inn
proc ::casmire::tia::impedance {elements frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    lassign [solve_half $elements $w [c 1] [c 0]] vin
    return [expr {2 * [cabs $vin]}]
}

# loop gain with the input port open, broken at the output
proc ::casmire::tia::loop_gain {elements frequency} {
    dict with elements {}
    set w [expr {2 * acos(-1) * $frequency}]
    set yf [c [expr {1.0 / $rf}] [expr {$w * $cf}]]
    set yi [c 0 [expr {$w * $ci}]]
    set beta [cdiv $yf [cadd $yf $yi]]
    set branch [cdiv [cmul $yf $yi] [cadd $yf $yi]]
    set load [cadd [c $go [expr {$w * $co}]] $branch]
    return [cdiv [cmul [transconductance $elements $w] $beta] $load]
}

# phase margin at the last crossing of unity, from a swept and unwrapped phase
proc ::casmire::tia::margin {elements} {
    set previous ""
    set crossing ""
    set unwrap 0.0
    set last_phase ""
    for {set decade 20} {$decade <= 100} {incr decade} {
        set frequency [expr {pow(10, $decade / 10.0)}]
        set gain [loop_gain $elements $frequency]
        set phase [carg $gain]
        if {$last_phase ne ""} {
            while {$phase + $unwrap - $last_phase > acos(-1)} { set unwrap [expr {$unwrap - 2 * acos(-1)}] }
            while {$phase + $unwrap - $last_phase < -acos(-1)} { set unwrap [expr {$unwrap + 2 * acos(-1)}] }
        }
        set phase [expr {$phase + $unwrap}]
        set magnitude [cabs $gain]
        if {$previous ne "" && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            set crossing [list [lindex $previous 0] $frequency [lindex $previous 1] $magnitude [lindex $previous 2] $phase]
        }
        set previous [list $frequency $magnitude $phase]
        set last_phase $phase
    }
    if {$crossing eq ""} { error "the loop gain does not cross unity between 100 Hz and 10 GHz" }

    # log interpolation inside the step
    lassign $crossing f1 f2 m1 m2 p1 p2
    set t [expr {log($m1) / (log($m1) - log($m2))}]
    set frequency [expr {exp(log($f1) + $t * (log($f2) - log($f1)))}]
    set phase [expr {$p1 + $t * ($p2 - $p1)}]
    return [list [expr {180.0 + $phase * 180.0 / acos(-1)}] $frequency]
}

# open-circuit voltage noise at the input port, V/rtHz
proc ::casmire::tia::port_noise {elements frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    dict with elements {}
    set mirror [cdiv [c $gm3a] [c $gd [expr {$w * $cd}]]]
    set split [cdiv [c $yc] [c [expr {$gx + $yc}] [expr {$w * $cx}]]]
    set rest [cdiv [c $gx 0] [c [expr {$gx + $yc}] [expr {$w * $cx}]]]
    set gains [dict create M1a $split M1b [cmul $mirror $split] M3b [cmul $mirror $split] \
        M3a $split Mc1 $rest Mk1 [c 1] Mn1 [c $ncascode] rs [c 1]]
    lassign [solve_half $elements $w [c 0] [c 1]] transfer
    set total 0.0
    dict for {name gain} $gains {
        set density [dict get $noise $name]
        if {[dict exists $flicker $name]} { set density [expr {$density + [dict get $flicker $name] / $frequency}] }
        set total [expr {$total + $density * pow([cabs [cmul $gain $transfer]], 2)}]
    }
    lassign [solve_half $elements $w [c -1] [c 1]] through
    set total [expr {$total + [dict get $noise rf] * pow([cabs $through], 2)}]
    # the two halves are uncorrelated
    return [expr {sqrt(2 * $total)}]
}

# every predicted figure at one corner
proc ::casmire::tia::figures {context op} {
    set elements [half_circuit $context $op]
    set alternate [half_circuit $context $op 1]
    lassign [margin $elements] pm ugf
    set zin [impedance $elements 100e3]
    set high [impedance $elements 20e6]
    set gain [cabs [loop_gain $elements 1e3]]
    set gain_alt [cabs [loop_gain $alternate 1e3]]
    set least ""
    dict for {name point} [dict get $op devices] {
        if {[dict exists $::casmire::tia::unsaturated $name]} continue
        if {[dict exists $context exceptions] && $name in [dict get $context exceptions]} continue
        set value [dict get $point margin]
        # a diode only has to stay above its saturation voltage
        if {[dict exists $context diodes] && $name in [dict get $context diodes]} {
            set value [expr {$value > 0 ? 1.0 : $value}]
        }
        if {$least eq "" || $value < [lindex $least 1]} { set least [list $name $value] }
    }
    return [dict create \
        zin_100k_ohm $zin zin_20m_ohm $high zin_ratio_db [expr {20 * log10($high / $zin)}] \
        zin_100k_alt_ohm [impedance $alternate 100e3] \
        dc_gain_db [expr {20 * log10($gain)}] dc_gain_alt_db [expr {20 * log10($gain_alt)}] \
        pm_deg $pm ugf_mhz [expr {$ugf / 1e6}] \
        vn_10m_nv [expr {[port_noise $elements 10e6] * 1e9}] \
        idd_ma [expr {[dict get $op supply] * 1e3}] \
        gm_half_ms [expr {[cabs [transconductance $elements [expr {2 * acos(-1) * 100e3}]]] * 1e3}] \
        ro_kohm [expr {[dict get $elements ro] / 1e3}] \
        ci_pf [expr {[dict get $elements ci] * 1e12}] co_pf [expr {[dict get $elements co] * 1e12}] \
        least_margin_mv [expr {[lindex $least 1] * 1e3}] least_device [lindex $least 0] \
        outcm_v [dict get $op nodes outcm] vcm_v [dict get $op nodes vcm]]
}
