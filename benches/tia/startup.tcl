# start-up of the tia in three cases, each its own run of startup.sp; -netlist,
# -header and -dir default to signoff's SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire bench.tcl]

namespace eval ::casmire::startup {
    variable deck [file join $::root benches tia startup.sp]

    # supply ramp, reference delay, outputs held until then, end of the ramp or step
    variable cases {
        1 {ramp 1u delay 1n held 0 settled 1u}
        2 {ramp 100u delay 1n held 0 settled 100u}
        3 {ramp 1n delay 10u held 1 settled 10.1u}
    }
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

# the three cases run at once, each in its own folder and with one thread
proc ::casmire::startup::simulate {deck header netlist folder} {
    global env
    variable cases
    set pipes [dict create]
    dict for {case values} $cases {
        set here [file join $folder case$case]
        file mkdir $here
        set fid [open [file join $here startup.sp] w]
        puts $fid [text $deck $header $netlist $values]
        close $fid
        if {![info exists env(SPICE_USERINIT_DIR)]} {
            file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $here .spiceinit]
        }
        set start [pwd]
        cd $here
        dict set pipes $case [open "|env PDK=ihp-sg13g2 ngspice -b startup.sp 2>@1" r]
        cd $start
    }
    set outputs [dict create]
    dict for {case pipe} $pipes {
        set output [read $pipe]
        set status [catch {close $pipe}]
        set fid [open [file join $folder case$case ngspice.log] w]
        puts $fid $output
        close $fid
        dict set outputs $case [list $status $output]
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
    dict for {case result} [simulate $deck $header $netlist $folder] {
        lassign $result status output
        set log [file join $folder case$case ngspice.log]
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
