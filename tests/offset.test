package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire bench.tcl]

set deck [file join $root benches tia offset.sp]
set netlist [file join $root build netlist tia.spice]
set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
set typical [::casmire::spec::corner $spec tt]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_offset_[pid]]
file mkdir $folder

proc slurp {path} {
    set fid [open $path]
    set text [read $fid]
    close $fid
    return $text
}

proc spill {path text} {
    set fid [open $path w]
    puts -nonewline $fid $text
    close $fid
    return $path
}

# a copy of the netlist with a dc source between one input net of the tia and
# the gates of the input array that it drives, positive at the gates
proc shifted {netlist side volts name} {
    global folder
    set lines [split [slurp $netlist] \n]
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt"} { set inside [expr {[lindex $fields 1] eq "tia"}] }
        if {$inside && [lindex $fields 0] eq ".ends"} {
            lappend result "vshift ${side}_gate $side dc $volts"
            set inside 0
        }
        if {$inside && [lindex $fields 0] eq "xpair"} {
            if {[lrange $fields 1 2] ne {inp inn}} { error "xpair in $netlist is not on inp and inn" }
            set position [expr {$side eq "inp" ? 1 : 2}]
            set line [join [lreplace [regexp -all -inline {\S+} $line] $position $position ${side}_gate]]
            incr found
        }
        lappend result $line
    }
    if {$found != 1} { error "$netlist has $found xpair instances in tia, not one" }
    return [spill [file join $folder $name.spice] [join $result \n]]
}

# the deck with one piece of text replaced, which must be there
proc edited {from to name} {
    global deck folder
    set text [slurp $deck]
    if {[string first $from $text] < 0} { error "offset.sp has no \"$from\"" }
    return [spill [file join $folder $name.sp] [string map [list $from $to] $text]]
}

proc vos {deck netlist name} {
    global typical folder
    set result [::casmire::bench::run $deck $typical [list $netlist] [file join $folder $name]]
    return [::casmire::bench::figure $result vos_mv]
}

# the deck as signoff takes it
test offset-deck {the deck has its title, the instance, one thread and no models or cells of its own} -body {
    set lines [split [string trim [slurp $deck]] \n]
    set own [lsearch -all -inline -regexp -nocase $lines {^\s*\.(lib|include|inc|model|subckt)\M}]
    list [lindex $lines 0] [expr {"xdut inp inn outp outn vdd 0 iref tia" in $lines}] \
        [expr {"set num_threads=1" in $lines}] $own
} -result {{tia output offset with the inputs open} 1 1 {}}

# a known input offset without mismatch
# An offset source of 2 mV in series with the gates on inp must move the
# differential output by +2 mV, and on inn by -2 mV; a loop gain above 50 dB
# leaves less than 0.5 % of it, so 1 % separates a factor of 2 or a sign.
test offset-nominal {without mismatch the output offset at tt is below 0.1 mV} -body {
    set nominal [vos $deck $netlist nominal]
    expr {abs($nominal) < 0.1}
} -result 1

test offset-inp {2 mV in series with the inp gates moves vos_mv by +2 mV within 1 %} -body {
    set moved [vos $deck [shifted $netlist inp 2m inp_plus] inp_plus]
    expr {abs(($moved - $nominal) / 2.0 - 1) < 0.01}
} -result 1

test offset-inn {2 mV in series with the inn gates moves vos_mv by -2 mV within 1 %} -body {
    set moved [vos $deck [shifted $netlist inn 2m inn_plus] inn_plus]
    expr {abs(($moved - $nominal) / -2.0 - 1) < 0.01}
} -result 1

test offset-inp-negative {-2 mV in series with the inp gates moves vos_mv by -2 mV within 1 %} -body {
    set moved [vos $deck [shifted $netlist inp -2m inp_minus] inp_minus]
    expr {abs(($moved - $nominal) / -2.0 - 1) < 0.01}
} -result 1

test offset-shift-cut {the copy moves only the xpair node and adds one source} -body {
    set copy [slurp [shifted $netlist inn 2m inn_cut]]
    list [regexp -all -line -inline {^.*inn_gate.*$} $copy]
} -result {{{xpair inp inn_gate taila tailb x1 d1b x2 d2b vss tia_pair} {vshift inn_gate inn dc 2m}}}

# the operating point of a sample

# a copy of the netlist with the gates of both tail mirrors at vss, so that
# only the bias branches draw current
proc tails_off {netlist name} {
    global folder
    set lines {}
    set found 0
    foreach line [split [slurp $netlist] \n] {
        if {[regexp -nocase {^(XMt[ab] tail[ab]) iref (.*)$} $line -> head rest]} {
            set line "$head vss $rest"
            incr found
        }
        lappend lines $line
    }
    if {$found != 2} { error "$netlist has $found tail mirrors with their gates on iref, not two" }
    return [spill [file join $folder $name.spice] [join $lines \n]]
}

# the stand-in cell at the given supply current and output level
proc stand_in {name supply_ma out_v} {
    global root folder
    set cell [slurp [file join $root tests cases offset fake_tia.spice]]
    return [spill [file join $folder $name.spice] ".param supply_ma=$supply_ma out_v=$out_v\n$cell"]
}

# 1 when the run at tt fails on the band, 0 when it passes
proc refused {netlist name} {
    global deck
    if {![catch {vos $deck $netlist $name} message]} { return 0 }
    if {![string match "ngspice: Error: the op draws *, outside the band of *" $message]} { error $message }
    return 1
}

test offset-op-band {the tia at tt prints its supply and output common mode, inside the band} -body {
    set result [::casmire::bench::run $deck $typical [list $netlist] [file join $folder op_band]]
    set idd [::casmire::bench::figure $result idd_ma]
    set cm [::casmire::bench::figure $result out_cm_v]
    expr {$idd > 1 && $idd < 5 && $cm > 0.3 && $cm < 0.9}
} -result 1

test offset-tails-off {the tia with its tail mirrors off draws only its bias branches and fails} -body {
    vos $deck [tails_off $netlist tails_off] tails_off
} -returnCodes error -match glob -result {ngspice: Error: the op draws 0.2* mA with its outputs at * V, outside the band of 1 to 5 mA and 0.3 to 0.9 V}

test offset-stand-in-off {a stand-in in the zero-current state, 0.246 mA with its outputs at 50 mV, fails} -body {
    vos $deck [stand_in zero 0.246 0.05] zero
} -returnCodes error -result {ngspice: Error: the op draws 0.246 mA with its outputs at 0.05 V, outside the band of 1 to 5 mA and 0.3 to 0.9 V}

test offset-stand-in-op {a stand-in at its op, 2.7 mA with its outputs at 0.61 V, passes with no offset} -body {
    format %.3f [vos $deck [stand_in live 2.7 0.61] live]
} -result 0.000

test offset-band-current {with the outputs at 0.61 V, 0.95 and 5.05 mA fail and 1.05 and 4.95 mA pass} -body {
    lmap supply {0.95 1.05 4.95 5.05} {
        refused [stand_in supply_$supply $supply 0.61] supply_$supply
    }
} -result {1 0 0 1}

test offset-band-common-mode {at 2.7 mA, outputs at 0.29 and 0.91 V fail and at 0.31 and 0.89 V pass} -body {
    lmap level {0.29 0.31 0.89 0.91} {
        refused [stand_in level_$level 2.7 $level] level_$level
    }
} -result {1 0 0 1}

test offset-tails-off-missing {a netlist without both tail mirrors on iref fails} -body {
    tails_off [stand_in no_tails 2.7 0.61] no_tails_off
} -returnCodes error -match glob -result {*no_tails.spice has 0 tail mirrors with their gates on iref, not two}

# missing and garbled figures
test offset-no-figure {a run that prints no vos_mv fails, naming the deck and corner} -body {
    set copy [edited "print vos_mv" "print v(outp)" no_figure]
    set result [::casmire::bench::run $copy $typical [list $netlist] [file join $folder no_figure]]
    ::casmire::bench::figure $result vos_mv
} -returnCodes error -match glob -result {*no_figure.sp at tt: no figure vos_mv}

test offset-garbled {a vos_mv that is not a number fails} -body {
    set copy [edited "print vos_mv" "echo vos_mv = -0.31e" garbled]
    ::casmire::bench::run $copy $typical [list $netlist] [file join $folder garbled]
} -returnCodes error -result {figure vos_mv is not a number: -0.31e}

test offset-no-node {a figure on a node that the circuit lacks fails the run} -body {
    set copy [edited "v(outp) - v(outn)" "v(outq) - v(outn)" no_node]
    ::casmire::bench::run $copy $typical [list $netlist] [file join $folder no_node]
} -returnCodes error -match glob -result {ngspice: Error: RHS "(v(outq) - v(outn)) \* 1000" invalid}

test offset-no-netlist {a missing netlist fails} -body {
    vos $deck [file join $folder none.spice] no_netlist
} -returnCodes error -match glob -result {netlist */none.spice is missing}

test offset-no-deck {a missing deck fails} -body {
    vos [file join $folder none.sp] $netlist no_deck
} -returnCodes error -match glob -result {deck */none.sp is missing}

cleanupTests
file delete -force $folder
