# loop gain of the tia by Tian's probe, differential and common mode; -netlist,
# -header and -dir default to signoff's SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire bench.tcl]
source [file join $root casmire netlist.tcl]

namespace eval ::casmire::loop {
    variable cell tia
    variable ports {inp inn outp outn vdd vss iref}
    variable mos {sg13_lv_nmos sg13_lv_pmos}

    # net and probe names of each break
    variable breaks {
        outp {net fbp voltage vpp current ipp}
        outn {net fbn voltage vpn current ipn}
    }
    variable drains {
        outp {net cmp voltage vcp current icp}
        outn {net cmn voltage vcn current icn}
    }

    # 15 a decade finds the crossing within 0.5 % and the margin within 0.2 deg
    # of 50 a decade; above 2 GHz the extracted loop gain rises again and could
    # give a false last crossing
    variable sweep "ac dec 15 1k 2g"

    # starting values of the bias nets, in V
    variable starts {
        taila 0.3 tailb 0.29 y1 0.23 y2 0.23 vcmfb 0.34 ctail 0.28 vr 0.26 vbnc 0.62
        vcm 0.64 vsense 0.65 su 0 x1 {{vdd-0.22}} x2 {{vdd-0.22}} p1 {{vdd-0.22}}
        p2 {{vdd-0.22}} qm {{vdd-0.21}} d1b {{vdd-0.5}} d2b {{vdd-0.5}} vbp {{vdd-0.52}}
        cma {{vdd-0.54}} cmb {{vdd-0.54}} vbpc {{vdd-0.69}}
    }
}

# the netlist reader shared with the other studies of an extraction
proc ::casmire::loop::cards {netlist} { ::casmire::netlist::cards $netlist }

proc ::casmire::loop::body {netlist cards} {
    variable cell
    variable ports
    ::casmire::netlist::body $netlist $cards $cell $ports
}

proc ::casmire::loop::net {node} { ::casmire::netlist::net $node }

# the netlist with cards rewritten, changes as {card index} to {position net
# ...}, and the probes put in before the cell's .ends
proc ::casmire::loop::copy {lines cards end changes probes} {
    set skip {}
    dict for {index moves} $changes {
        lassign [lindex $cards $index] first last text
        set fields [regexp -all -inline {\S+} $text]
        foreach {position net} $moves { lset fields $position $net }
        dict set skip $first [join $fields]
        for {set number [expr {$first + 1}]} {$number <= $last} {incr number} { dict set skip $number {} }
    }
    set output {}
    set ends_line [lindex $cards $end 0]
    set number 0
    foreach line $lines {
        incr number
        if {$number == $ends_line} { lappend output "* loop probes" {*}$probes }
        if {[dict exists $skip $number]} {
            set card [dict get $skip $number]
            if {$card ne ""} { lappend output $card }
            continue
        }
        lappend output $line
    }
    return [join $output \n]
}

# two copies of the netlist with the probes in, one for each loop, the nodes
# of the common-mode probes and what was broken
proc ::casmire::loop::surgery {netlist} {
    variable cell
    variable ports
    variable breaks
    variable drains
    variable mos
    lassign [cards $netlist] lines cards
    lassign [body $netlist $cards] start end devices

    # feedback branches
    set inputs {}
    set broken [dict create]
    set changes [dict create]
    set report {}
    dict for {out names} $breaks {
        set candidates {}
        foreach device $devices {
            lassign $device name nodes model
            if {$model ne "rppd"} continue
            if {[llength $nodes] != 3} { error "netlist $netlist: rppd $name has [llength $nodes] nodes, not 3" }
            set ends [lmap node [lrange $nodes 0 1] { net $node }]
            set at [lsearch -exact $ends $out]
            if {$at < 0} continue
            set other [lindex $ends [expr {1 - $at}]]
            if {$other in {inp inn}} { lappend candidates [list $name $other [lindex $nodes $at]] }
        }
        if {[llength $candidates] == 0} {
            error "netlist $netlist: no feedback resistor (rppd) between $out and an input"
        }
        if {[llength $candidates] > 1} {
            error "netlist $netlist: $out has [llength $candidates] feedback resistor candidates ([join [lmap item $candidates {lindex $item 0}] {, }])"
        }
        lassign [lindex $candidates 0] resistor input node
        lappend inputs $input
        dict set broken $out $node

        set branch [list $resistor]
        foreach device $devices {
            lassign $device name nodes model
            set ends [lmap item [lrange $nodes 0 1] { net $item }]
            if {$model eq "cap_cmim" && [lsort $ends] eq [lsort [list $out $input]]} {
                lappend branch $name
            }
        }
        foreach device $devices {
            lassign $device name nodes model index
            if {$name ni $branch} continue
            set position [lsearch -exact [lmap item [lrange $nodes 0 1] { net $item }] $out]
            dict set changes $index [list [expr {$position + 1}] [dict get $breaks $out net]]
        }
        lappend report "$out: [join $branch { and }] to $input"
    }
    if {[lindex $inputs 0] eq [lindex $inputs 1]} {
        error "netlist $netlist: both feedback resistors end on [lindex $inputs 0]"
    }

    # Both common-mode loops, the CMFB through the sinks and the loop through
    # RF and the tails, reach the outputs only through the drains of the
    # output cascodes. Every terminal on an output of a MOS whose channel ends
    # there goes to the probe, so an extraction's fingers, which sit on many
    # pieces of the output, meet at one of those pieces.
    set moves [dict create]
    set nodes [dict create]
    dict for {out names} $drains {
        set found {}
        set pieces {}
        foreach device $devices {
            lassign $device name terminals model index
            if {$model ni $mos} continue
            if {[llength $terminals] != 4} { error "netlist $netlist: $model $name has [llength $terminals] nodes, not 4" }
            # an extraction may name either end of a finger its drain
            set ends [list [net [lindex $terminals 0]] [net [lindex $terminals 2]]]
            if {([lindex $ends 0] eq $out) == ([lindex $ends 1] eq $out)} continue
            set change {}
            for {set position 0} {$position < 4} {incr position} {
                set node [lindex $terminals $position]
                if {[net $node] ne $out} continue
                lappend change [expr {$position + 1}] [dict get $names net]
                lappend pieces $node
            }
            dict set moves $index $change
            lappend found $name
        }
        if {[llength $found] == 0} { error "netlist $netlist: no MOS drain on $out for the common-mode loop" }
        set pieces [lsort -dictionary -unique $pieces]
        dict set nodes $out [list [lindex $pieces 0] [dict get $names net]]
        set line "common mode: $out at [join $found {, }]"
        if {[llength $pieces] > 1} { append line "; [llength $pieces] pieces joined at [lindex $pieces 0]" }
        lappend report $line
    }

    # probe names must be new to the cell
    set used $ports
    foreach device $devices { lappend used [lindex $device 0] {*}[lindex $device 1] }
    foreach names [list {*}[dict values $breaks] {*}[dict values $drains]] {
        dict for {key name} $names {
            if {$name in $used} { error "netlist $netlist: $name, a name the probe needs, is already used in $cell" }
        }
    }

    set probes {}
    dict for {out names} $breaks {
        dict with names {
            lappend probes "$voltage $net [dict get $broken $out] dc 0 ac 0" "$current 0 $net dc 0 ac 0"
        }
    }
    set common_probes {}
    dict for {out names} $drains {
        set piece [lindex [dict get $nodes $out] 0]
        dict with names {
            lappend common_probes "$voltage $piece $net dc 0 ac 0" "$current 0 $piece dc 0 ac 0"
        }
    }
    return [dict create \
        text [copy $lines $cards $end $changes $probes] \
        common [copy $lines $cards $end $moves $common_probes] \
        nodes $nodes report $report]
}

# The feedback loops leave ngspice without a solution from zero, so every
# bias net that the copy has starts between its tt and ss_cold_low values.
proc ::casmire::loop::Starts {copy} {
    variable starts
    lassign [cards $copy] lines cards
    lassign [body $copy $cards] start end devices
    set present {}
    foreach device $devices { lappend present {*}[lindex $device 1] }
    set result {}
    dict for {net value} $starts {
        if {$net in $present} { lappend result "v(xdut.$net)=$value" }
    }
    foreach port {outp outn inp inn} { lappend result "v($port)=0.65" }
    return [linsert $result 0 v(iref)=0.36]
}

# deck lines shared by the benches on the broken copy
proc ::casmire::loop::stimulus {header copy} {
    variable cell
    return [list \
        ".include [file normalize $header]" \
        ".include [file normalize $copy]" \
        "vsupply vdd 0 {vdd}" \
        "iref vdd iref {20u*iref_scale}" \
        "xdut inp inn outp outn vdd 0 iref $cell" \
        ".nodeset [join [Starts $copy]]" \
        ".options itl1=400"]
}

# control lines of one loop after its current injection: T from both runs,
# given as its expression, read at 1 kHz and where it crosses 0 dB
proc ::casmire::loop::readings {prefix t} {
    return [list \
        "let t = $t" \
        "let tdb = vdb(t)" \
        "let tph = 180 / pi * cph(t)" \
        "meas ac ${prefix}_gain_1k find tdb at=1e3" \
        "meas ac ${prefix}_phase_1k find tph at=1e3" \
        "meas ac ${prefix}_ugf when tdb=0 cross=last" \
        "meas ac ${prefix}_phase_ugf find tph when tdb=0 cross=last" \
        "print ${prefix}_gain_1k ${prefix}_phase_1k ${prefix}_ugf ${prefix}_phase_ugf"]
}

# a node of the cell as the deck names it
proc ::casmire::loop::seen {node} {
    variable ports
    if {$node in $ports} { return $node }
    return xdut.$node
}

# both injections in antiphase, plots ac1 and ac2
proc ::casmire::loop::differential {header copy} {
    variable sweep
    set lines [list "tia loop gain, Tian's probe"]
    lappend lines {*}[stimulus $header $copy] {} .control {set num_threads=1} {}
    lappend lines "* differential, voltage in opposite phase" \
        "alter @v.xdut.vpn\[acmag\] = 1" "alter @v.xdut.vpp\[acmag\] = -1" $sweep \
        "let tv = -(v(outn) - v(outp)) / (v(xdut.fbn) - v(xdut.fbp))" {}
    lappend lines "* differential, current" \
        "alter @v.xdut.vpn\[acmag\] = 0" "alter @v.xdut.vpp\[acmag\] = 0" \
        "alter @i.xdut.ipn\[acmag\] = 1" "alter @i.xdut.ipp\[acmag\] = -1" $sweep \
        "let iy = i(v.xdut.vpn) - i(v.xdut.vpp)" "let ti = iy / (2 - iy)" \
        {*}[readings diff "(ac1.tv * ti - 1) / (ac1.tv + ti + 2)"] .endc .end
    return $lines
}

# both injections in phase, plots ac1 and ac2; nodes holds, for each output,
# the output's side of the probe and the drains' side
proc ::casmire::loop::common {nodes header copy} {
    variable sweep
    lassign [dict get $nodes outn] outn drains_n
    lassign [dict get $nodes outp] outp drains_p
    set lines [list "tia common-mode loop gain, Tian's probe"]
    lappend lines {*}[stimulus $header $copy] {} .control {set num_threads=1} {}
    lappend lines "* common mode, voltage in phase" \
        "alter @v.xdut.vcn\[acmag\] = 1" "alter @v.xdut.vcp\[acmag\] = 1" $sweep \
        "let vx = v([seen $outn]) + v([seen $outp])" \
        "let vy = v([seen $drains_n]) + v([seen $drains_p])" {}
    # T = (tv ti - 1) / (tv + ti + 2) with tv = -vy / vx, written without the
    # division by vx, which is zero when the drains are ideal current sources
    lappend lines "* common mode, current" \
        "alter @v.xdut.vcn\[acmag\] = 0" "alter @v.xdut.vcp\[acmag\] = 0" \
        "alter @i.xdut.icn\[acmag\] = 1" "alter @i.xdut.icp\[acmag\] = 1" $sweep \
        "let iy = i(v.xdut.vcn) + i(v.xdut.vcp)" "let ti = iy / (2 - iy)" \
        {*}[readings cm "-(ac1.vy * ti + ac1.vx) / (ac1.vx * (ti + 2) - ac1.vy)"] .endc .end
    return $lines
}

# a copy and a deck on it written into the folder, run, and its printed
# figures; the deck is built by a command given the header and copy
proc ::casmire::loop::simulate {text header folder stem deck_command} {
    if {![file isfile $header]} { error "header $header is missing" }
    file mkdir $folder
    set copy [file join $folder ${stem}_cells.spice]
    set fid [open $copy w]
    puts $fid $text
    close $fid
    set fid [open [file join $folder $stem.sp] w]
    puts $fid [join [{*}$deck_command $header $copy] \n]
    close $fid

    set log [file join $folder ngspice.log]
    lassign [::casmire::bench::ngspice $folder $stem.sp] status output
    if {$status} { error "ngspice failed: see $log" }
    if {[catch {::casmire::bench::figures $output} printed]} { error "$printed (see $log)" }
    return $printed
}

# Figures of both loops and the problems found, as two lists. Each loop runs
# on its own copy in its own folder: on an extraction, moving the drains joins
# their pieces of the output, which the differential loop must not see. A
# loop whose gain at 1 kHz is not positive gives no figures, so that no margin
# is read off a loop that has none.
proc ::casmire::loop::run {surgery header folder} {
    set common [file join $folder common_mode]
    set printed [simulate [dict get $surgery text] $header $folder loop ::casmire::loop::differential]
    set printed [dict merge $printed [simulate [dict get $surgery common] $header $common loop \
        [list ::casmire::loop::common [dict get $surgery nodes]]]]
    foreach {loop where} [list diff $folder cm $common] {
        foreach reading {gain_1k phase_1k ugf phase_ugf} {
            if {![dict exists $printed ${loop}_$reading]} {
                error "ngspice printed no ${loop}_$reading: see [file join $where ngspice.log]"
            }
        }
    }

    set figures [dict create]
    set problems {}
    foreach {loop prefix label} {diff {} differential cm cm_ common-mode} {
        set phase [dict get $printed ${loop}_phase_1k]
        if {abs($phase) > 90} {
            lappend problems [format "the %s loop gain at 1 kHz is not positive (phase %.1f deg): positive feedback, a probe the wrong way round or a pole below 1 kHz" $label $phase]
            continue
        }
        dict set figures ${prefix}dc_gain_db [dict get $printed ${loop}_gain_1k]
        dict set figures ${prefix}pm_deg [expr {180 + [dict get $printed ${loop}_phase_ugf]}]
        dict set figures ${prefix}ugf_mhz [expr {[dict get $printed ${loop}_ugf] / 1e6}]
    }
    return [list $figures $problems]
}

# the netlist, header and folder from the arguments, else from signoff
proc ::casmire::loop::options {arguments} {
    return [::casmire::bench::options $arguments [info script] {}]
}

# A loop whose gain at 1 kHz is not positive has its figures withheld, so
# that its rows are left unmeasured, while the other loop's figures still
# count; a failed simulation or surgery exits non-zero.
proc ::casmire::loop::main {arguments} {
    set values [options $arguments]
    set surgery [surgery [dict get $values -netlist]]
    foreach line [dict get $surgery report] { puts "broken $line" }
    lassign [run $surgery [dict get $values -header] [dict get $values -dir]] figures problems
    dict for {name value} $figures { puts "$name = [format %.6g $value]" }
    foreach problem $problems { puts "withheld: $problem" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::casmire::loop::main $argv} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
