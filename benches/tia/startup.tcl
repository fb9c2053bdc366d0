# start-up of the tia in three cases, each its own run of startup.sp; -netlist,
# -header and -dir default to signoff's SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire bench.tcl]

namespace eval ::casmire::startup {
    variable deck [file join $::root benches tia startup.sp]

    # supply ramp, reference delay, outputs held until then, end of the ramp
    # or step, longest step
    variable cases {
        1 {ramp 1u delay 1n held 0 settled 1u maxstep 2u}
        2 {ramp 100u delay 1n held 0 settled 100u maxstep 2u}
        3 {ramp 1n delay 10u held 1 settled 10.1u maxstep 2u}
    }

    # A transient on the extracted block can stop with too small a step near
    # the block's turn-on, naming node iref, and whether it does changes with
    # the order of the netlist's cards. Such a case runs once more with steps
    # of at most this, and a second stop fails the bench.
    variable retry_step 1u
}

# the deck of one case, with the corner's header and the netlist included
proc ::casmire::startup::text {deck header netlist values} {
    foreach path [list $deck $header $netlist] {
        if {![file isfile $path]} { error "$path is missing" }
    }
    set fid [open $deck]
    set lines [split [read $fid] \n]
    close $fid
    set index [lsearch -regexp $lines {^\.param ramp=}]
    if {$index < 0} { error "deck $deck has no .param ramp= line for the case" }
    set line ".param [join [lmap {name value} $values {string cat $name = $value}]]"
    set lines [lreplace $lines $index $index $line]
    return [join [linsert $lines 1 ".include [file normalize $header]" ".include [file normalize $netlist]"] \n]
}

# one run of a case in its own folder, as {status output log}
proc ::casmire::startup::attempt {deck header netlist here values} {
    file mkdir $here
    set fid [open [file join $here startup.sp] w]
    puts $fid [text $deck $header $netlist $values]
    close $fid
    return [list {*}[::casmire::bench::ngspice $here startup.sp] [file join $here ngspice.log]]
}

# The cases run one after another, each with one thread, because signoff
# gives a command bench one core; the result of each case is {status output
# log again}, again being 1 for a case that stopped with too small a step
# and ran once more.
proc ::casmire::startup::simulate {deck header netlist folder} {
    variable cases
    variable retry_step
    set outputs [dict create]
    dict for {case values} $cases {
        set here [file join $folder case$case]
        set result [attempt $deck $header $netlist $here $values]
        set again 0
        if {[string match "*Timestep too small*" [lindex $result 1]]} {
            dict set values maxstep $retry_step
            set result [attempt $deck $header $netlist [file join $here again] $values]
            set again 1
        }
        dict set outputs $case [list {*}$result $again]
    }
    return $outputs
}

# figures of each case, then started: every case back at its operating point
# in its last 10 us, and no operating point in the zero-current state
proc ::casmire::startup::run {deck header netlist folder} {
    set figures [dict create]
    set started 1
    set settle 0.0
    set least ""
    set again 0
    dict for {case result} [simulate $deck $header $netlist $folder] {
        lassign $result status output log once_more
        incr again $once_more
        if {$status} { error "ngspice failed in case $case: see $log" }
        if {[catch {::casmire::bench::figures $output} printed]} { error "case $case: $printed (see $log)" }
        foreach name {idd_op_ma cm_mv bias_mv settle_us} {
            if {![dict exists $printed $name]} { error "case $case printed no $name: see $log" }
        }
        dict with printed {
            dict set figures cm${case}_mv $cm_mv
            dict set figures bias${case}_mv $bias_mv
            dict set figures settle${case}_us $settle_us
            if {!($cm_mv < 20 && $bias_mv < 10)} { set started 0 }
            set settle [expr {max($settle, $settle_us)}]
            if {$least eq "" || $idd_op_ma < $least} { set least $idd_op_ma }
        }
    }
    # the core off draws only the bias branches, 0.25 to 0.37 mA, against 2.5 mA or more when live
    if {!($least > 1.0)} { set started 0 }
    dict set figures idd_op_ma $least
    dict set figures settle_us $settle
    dict set figures cases_run_again $again
    dict set figures started $started
    return $figures
}

proc ::casmire::startup::options {arguments} {
    variable deck
    return [::casmire::bench::options $arguments [info script] [dict create -deck $deck]]
}

proc ::casmire::startup::main {arguments} {
    set values [options $arguments]
    dict with values {}
    set figures [run ${-deck} ${-header} ${-netlist} ${-dir}]
    dict for {name value} $figures { puts "$name = [format %.6g $value]" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::casmire::startup::main $argv} message]} {
        puts stderr "startup: $message"
        exit 1
    }
}
