package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root layout check_guard.tcl]
set cases [file join $root tests cases guard]
source $checker

proc read_case {name} {
    global cases
    set fid [open [file join $cases $name]]
    set text [read $fid]
    close $fid
    return $text
}

# report lines joined, then the verdict line
proc analyse {name {net vss} {kind ptap}} {
    lassign [::guard::analyse [read_case $name.dump] $net $kind] lines failure
    return [list [join $lines \n] [::guard::verdict $failure $kind]]
}

proc line_of {text prefix} {
    return [lsearch -inline [split $text \n] "$prefix*"]
}

# exit status and output of the checker run as a command
proc run_check {args} {
    global checker
    set code [catch {exec [info nameofexecutable] $checker {*}$args 2>@1} output options]
    if {!$code} { return [list 0 $output] }
    set errorCode [dict get $options -errorcode]
    if {[lindex $errorCode 0] ne "CHILDSTATUS"} { error $output }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $errorCode 2] $output]
}

proc last_line {text} {
    return [lindex [split [string trim $text] \n] end]
}

proc scratch {name} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base casmire-guard-test-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    return [file normalize $folder]
}

# ring widths against the minimums

test guard-1.1 {a ring 5 nm wider than both minimums passes} -body {
    lassign [analyse just_wider] lines verdict
    list [line_of $lines "p-diffusion ring widths"] [line_of $lines "metal1 ring widths"] $verdict
} -result {{p-diffusion ring widths (um): left 0.305, right 0.305, bottom 0.305, top 0.305} {metal1 ring widths (um): left 0.165, right 0.165, bottom 0.165, top 0.165} {guard ring: PASS}}

test guard-1.2 {a ring exactly at both minimums passes} -body {
    lassign [analyse exact_minimum] lines verdict
    list [line_of $lines "p-diffusion ring narrowest"] [line_of $lines "metal1 ring narrowest"] $verdict
} -result {{p-diffusion ring narrowest side: left 0.300 um, minimum 0.300 um} {metal1 ring narrowest side: left 0.160 um, minimum 0.160 um} {guard ring: PASS}}

test guard-1.3 {a p-diffusion side 5 nm narrower than 0.30 um fails} -body {
    lindex [analyse diff_narrow] 1
} -result {guard ring: FAIL: p-diffusion ring top side is 0.295 um, below 0.300 um}

test guard-1.4 {a metal1 side 5 nm narrower than 0.16 um fails} -body {
    lindex [analyse metal_narrow] 1
} -result {guard ring: FAIL: metal1 ring right side is 0.155 um, below 0.160 um}

# gaps

test guard-2.1 {a gap in the left p-diffusion side fails with its location} -body {
    lassign [analyse gap_left] lines verdict
    list [line_of $lines "gates enclosed"] $verdict
} -result {{gates enclosed: none (the ring is open)} {guard ring: FAIL: p-diffusion ring is open at x -0.305..0.000 y 0.800..1.200 um}}

test guard-2.2 {sides that meet only at a corner leave the ring open there} -body {
    lindex [analyse corner_gap] 1
} -result {guard ring: FAIL: p-diffusion ring is open at x 0.000 y 0.000 um}

test guard-2.3 {a gap in the top metal1 side fails with its location} -body {
    lindex [analyse metal_gap] 1
} -result {guard ring: FAIL: metal1 ring is open at x 1.000..1.200 y 2.070..2.235 um; no contact under the ring metal on the top side}

test guard-2.4 {a cut in the top metal1 is found on the ring, not between the metal inside it} -body {
    lassign [analyse metal_cut] lines verdict
    list [line_of $lines "metal1 ring widths"] [line_of $lines "metal1 ring narrowest"] \
        [line_of $lines "metal1 ring gap"] $verdict
} -result {{metal1 ring widths (um): left 0.165, right 0.165, bottom 0.165, top open} {metal1 ring narrowest side: top open, minimum 0.160 um} {metal1 ring gap: x 1.000..1.200 y 2.070..2.235 um} {guard ring: FAIL: metal1 ring is open at x 1.000..1.200 y 2.070..2.235 um}}

test guard-2.5 {metal tied to the ring from inside does not stand in for the cut side} -body {
    lassign [analyse metal_cut_tied] lines verdict
    list [line_of $lines "metal1 ring widths"] $verdict
} -result {{metal1 ring widths (um): left 0.165, right 0.165, bottom 0.165, top open} {guard ring: FAIL: metal1 ring is open at x 1.000..1.200 y 2.070..2.235 um}}

test guard-2.6 {a metal1 loop inside the ring and not joined to it does not close a cut} -body {
    lassign [analyse metal_cut_loop] lines verdict
    list [line_of $lines "metal1 ring widths"] $verdict
} -result {{metal1 ring widths (um): left 0.165, right 0.165, bottom 0.165, top open} {guard ring: FAIL: metal1 ring is open at x 1.000..1.200 y 2.070..2.235 um}}

# narrowest side

test guard-3.1 {narrow left diffusion and narrow bottom metal are reported} -body {
    lassign [analyse left_narrow] lines verdict
    list [line_of $lines "p-diffusion ring widths"] [line_of $lines "p-diffusion ring narrowest"] \
        [line_of $lines "metal1 ring narrowest"] $verdict
} -result {{p-diffusion ring widths (um): left 0.310, right 0.450, bottom 0.350, top 0.400} {p-diffusion ring narrowest side: left 0.310 um, minimum 0.300 um} {metal1 ring narrowest side: bottom 0.170 um, minimum 0.160 um} {guard ring: PASS}}

test guard-3.2 {narrow right diffusion and narrow top metal are reported} -body {
    lassign [analyse right_narrow] lines verdict
    list [line_of $lines "p-diffusion ring widths"] [line_of $lines "p-diffusion ring narrowest"] \
        [line_of $lines "metal1 ring narrowest"] $verdict
} -result {{p-diffusion ring widths (um): left 0.450, right 0.310, bottom 0.350, top 0.400} {p-diffusion ring narrowest side: right 0.310 um, minimum 0.300 um} {metal1 ring narrowest side: top 0.170 um, minimum 0.160 um} {guard ring: PASS}}

test guard-3.3 {metal outside and inside the ring does not change its width} -body {
    lassign [analyse stray_metal] lines verdict
    list [line_of $lines "metal1 ring widths"] $verdict
} -result {{metal1 ring widths (um): left 0.165, right 0.165, bottom 0.165, top 0.165} {guard ring: PASS}}

# ring presence, contacts and net

test guard-4.1 {a tap strip on one side only is no guard ring} -body {
    lindex [analyse no_ring] 1
} -match glob -result {guard ring: FAIL: *no guard ring*}

test guard-4.2 {a ring whose metal net lacks vss fails} -body {
    lindex [analyse wrong_net] 1
} -result {guard ring: FAIL: ring metal1 net does not carry the label vss}

test guard-4.3 {the net name can be changed} -body {
    lindex [analyse wrong_net tail] 1
} -result {guard ring: PASS}

test guard-4.4 {a net probe off the ring metal fails} -body {
    lindex [analyse probe_off] 1
} -result {guard ring: FAIL: ring net probe at 0.500 1.000 um is not on the ring metal1}

test guard-4.5 {a side without contacts fails} -body {
    lindex [analyse no_contact] 1
} -result {guard ring: FAIL: no contact under the ring metal on the top side}

test guard-4.6 {only gates inside the array region count} -body {
    lassign [analyse array_region] lines verdict
    list [line_of $lines "array:"] $verdict
} -result {{array: 1 nmos gates in x 1.000..1.130 y 0.500..1.500 um} {guard ring: PASS}}

test guard-4.7 {a cell without gates fails} -body {
    lindex [analyse no_devices] 1
} -result {guard ring: FAIL: no devices found (no nmos gate in the cell)}

test guard-4.8 {a ring net with the dummies' own labels and vss passes} -body {
    lindex [analyse net_clean] 1
} -result {guard ring: PASS}

test guard-4.9 {a bulk label on the ring net passes} -body {
    lindex [analyse net_bulk] 1
} -result {guard ring: PASS}

test guard-4.10 {a foreign label listed before vss fails and is named} -body {
    lindex [analyse net_first] 1
} -result {guard ring: FAIL: ring metal1 net carries labels other than vss: tail}

test guard-4.11 {a foreign label listed after vss fails and is named} -body {
    lindex [analyse net_last] 1
} -result {guard ring: FAIL: ring metal1 net carries labels other than vss: tail}

test guard-4.12 {a ring shorted to a device strip names the strip and the port} -body {
    lindex [analyse net_short] 1
} -result {guard ring: FAIL: ring metal1 net carries labels other than vss: M1a_0.D0, tail}

test guard-4.13 {with another net name vss becomes foreign} -body {
    lindex [analyse net_last tail] 1
} -result {guard ring: FAIL: ring metal1 net carries labels other than tail: vss}

test guard-4.14 {labels of a placed cell are matched by their own names} -body {
    lindex [analyse net_placed] 1
} -result {guard ring: PASS}

test guard-4.15 {a foreign label of a placed cell is named with its path} -body {
    lindex [analyse net_placed_short] 1
} -result {guard ring: FAIL: ring metal1 net carries labels other than vss: pair_0/M1a_0.D0}

# garbled dumps

test guard-5.1 {a dump line that does not parse is an error} -body {
    ::guard::analyse [read_case garbled.dump]
} -returnCodes error -result {unparsed dump line 8: two is not a number}

test guard-5.2 {a dump without its end line is an error} -body {
    ::guard::analyse [read_case truncated.dump]
} -returnCodes error -result {dump is incomplete (no end line)}

test guard-5.3 {a net line with a coordinate that is not a number is an error} -body {
    ::guard::analyse [read_case net_garbled.dump]
} -returnCodes error -result {unparsed dump line 19: one is not a number}

test guard-5.4 {a net line without its coordinates is an error} -body {
    ::guard::analyse [read_case net_short_line.dump]
} -returnCodes error -result {unparsed dump line 19: net psubdiffcont -0.155}

test guard-5.5 {a second net line is an error} -body {
    ::guard::analyse [read_case net_twice.dump]
} -returnCodes error -result {unparsed dump line 20: second net line}

# the command, through magic

test guard-6.1 {a drawn ring around one nmos passes through magic} -body {
    lassign [run_check [file join $cases ring.mag] ring] status output
    list $status [line_of $output "p-diffusion ring widths"] [line_of $output "metal1 ring widths"] \
        [line_of $output "ring net labels"] [last_line $output]
} -result {0 {p-diffusion ring widths (um): left 0.320, right 0.320, bottom 0.320, top 0.320} {metal1 ring widths (um): left 0.200, right 0.200, bottom 0.200, top 0.200} {ring net labels: vss (probed on psubdiffcont at -0.160 1.000 um)} {guard ring: PASS}}

test guard-6.2 {a drawn ring with a gap fails through magic} -body {
    lassign [run_check [file join $cases ring_open.mag] ring_open] status output
    list $status [last_line $output]
} -result {1 {guard ring: FAIL: p-diffusion ring is open at x -0.320..0.000 y 0.750..1.250 um}}

test guard-6.3 {the array cell sets the devices the ring must enclose} -body {
    lassign [run_check [file join $cases pair_top.mag] pair_top pair_cell] status output
    list $status [line_of $output "array:"] [last_line $output]
} -result {0 {array: 1 nmos gates in x 1.000..1.130 y 0.500..1.500 um} {guard ring: PASS}}

test guard-6.4 {without the array cell the nmos outside the ring counts} -body {
    lassign [run_check [file join $cases pair_top.mag] pair_top] status output
    list $status [last_line $output]
} -result {1 {guard ring: FAIL: no guard ring: no p-diffusion surrounds the array}}

test guard-6.5 {the dump written by the command gives the same verdict} -setup {
    set folder [scratch dump]
} -body {
    set dump [file join $folder ring.dump]
    lassign [run_check -dump $dump [file join $cases ring.mag] ring] status output
    set text [read_case $dump]
    list $status [lindex [::guard::analyse $text] 1] [regexp -line {^net psubdiffcont -0.160 1.000 vss$} $text]
} -cleanup {
    file delete -force $folder
} -result {0 {} 1}

test guard-6.6 {a missing layout fails} -body {
    run_check [file join $cases nothere.gds] tia_pair
} -result [list 1 "guard ring: FAIL: layout not found: [file join $cases nothere.gds]"]

test guard-6.7 {a garbled magic file fails before magic reads it} -body {
    run_check [file join $cases garbled.mag] garbled
} -result [list 1 "guard ring: FAIL: unreadable layout: [file join $cases garbled.mag] line 5: rect 0 0 40"]

# the repository ignores *.gds, so the text is kept under another name
test guard-6.8 {a file that is not a GDS stream fails} -setup {
    set folder [scratch stream]
    file copy [file join $cases garbled_gds.txt] [file join $folder garbled.gds]
} -body {
    lassign [run_check [file join $folder garbled.gds] garbled] status output
    list $status [string map [list $folder FOLDER] $output]
} -cleanup {
    file delete -force $folder
} -result {1 {guard ring: FAIL: unreadable layout: FOLDER/garbled.gds is not a GDS stream}}

test guard-6.9 {a cell that is not in the layout fails} -body {
    lassign [run_check [file join $cases ring.mag] nokit] status output
    list $status [last_line $output]
} -result [list 1 "guard ring: FAIL: cell nokit not found in [file join $cases ring.mag]"]

test guard-6.10 {an array cell that is not placed fails} -body {
    lassign [run_check [file join $cases pair_top.mag] pair_top nokit] status output
    list $status [last_line $output]
} -result {1 {guard ring: FAIL: no instance of nokit in pair_top}}

test guard-6.11 {missing arguments fail} -body {
    lassign [run_check [file join $cases ring.mag]] status output
    list $status [last_line $output]
} -result {1 {guard ring: FAIL: bad arguments}}

test guard-6.12 {a drawn ring shorted to a labelled signal fails through magic} -body {
    lassign [run_check [file join $cases ring_short.mag] ring_short] status output
    list $status [line_of $output "ring net labels"] [last_line $output]
} -result {1 {ring net labels: M1a_0.D0 tail vss (probed on psubdiffcont at -0.160 0.350 um)} {guard ring: FAIL: ring metal1 net carries labels other than vss: M1a_0.D0, tail}}

test guard-6.13 {a drawn cut in the top metal1 is reported at the cut through magic} -body {
    lassign [run_check [file join $cases ring_cut.mag] ring_cut] status output
    list $status [line_of $output "metal1 ring widths"] [last_line $output]
} -result {1 {metal1 ring widths (um): left 0.200, right 0.200, bottom 0.200, top open} {guard ring: FAIL: metal1 ring is open at x 0.900..1.100 y 2.060..2.260 um}}

# the project's own generator

# magic exits with 0 after a script error, so a failed edit shows up as a
# missing layout in the check that follows
proc run_magic {folder script} {
    global env
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set homeless [expr {![info exists env(HOME)]}]
    if {$homeless} { set env(HOME) $folder }
    set here [pwd]
    cd $folder
    set code [catch {exec timeout 300 magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output]
    cd $here
    if {$homeless} { unset env(HOME) }
    if {$code} { error $output }
    return $output
}

# tia_pair is drawn once by its generator and shared by the tests below
proc generated_pair {} {
    global root pair_folder
    if {![info exists pair_folder]} {
        set folder [scratch pair]
        run_magic $folder [file join $root layout tia_pair.tcl]
        set pair_folder $folder
    }
    return [file join $pair_folder tia_pair.gds]
}

# a copy of the generated layout with one edit, in the edit cell tia_pair
proc edited_pair {folder name edit} {
    set script [file join $folder $name.tcl]
    set fid [open $script w]
    puts $fid "drc off"
    puts $fid [list gds read [generated_pair]]
    puts $fid "load tia_pair\nunits microns"
    puts $fid $edit
    puts $fid [list gds write [file join $folder $name]]
    puts $fid "quit -noprompt"
    close $fid
    run_magic $folder $script
    return [file join $folder $name.gds]
}

test guard-7.1 {widths found in the generated tia_pair equal the widths drawn} -body {
    set generator [file join $root layout tia_pair.tcl]
    set fid [open $generator]
    set source [read $fid]
    close $fid
    if {![regexp {set ring_diff_width\s+([0-9.]+)} $source -> diffWidth]
            || ![regexp {set ring_metal_width\s+([0-9.]+)} $source -> metalWidth]} {
        error "ring_diff_width or ring_metal_width not set in $generator"
    }
    lassign [run_check [generated_pair] tia_pair] status output

    set mismatches {}
    foreach {label drawn} [list p-diffusion $diffWidth metal1 $metalWidth] {
        set line [line_of $output "$label ring widths"]
        set drawn [format %.3f $drawn]
        if {![regexp {left (\S+), right (\S+), bottom (\S+), top (\S+)$} $line -> left right bottom top]} {
            lappend mismatches "no $label widths in the output"
            continue
        }
        foreach side {left right bottom top} {
            if {[set $side] ne $drawn} { lappend mismatches "$label $side [set $side] um, drawn $drawn um" }
        }
    }
    if {$status != 0} { lappend mismatches [last_line $output] }
    return $mismatches
} -result {}

# the bar is 0.8 um by 0.2 um, centred in the space between the dummy and M1a
test guard-7.2 {a metal1 bar from a dummy to M1a in the generated tia_pair fails and names the short} -setup {
    set folder [scratch bar]
} -body {
    set layout [edited_pair $folder tia_pair_bar {
        select cell dummy_0_1
        set dummy [box values]
        select clear
        select cell M1a_0
        set device [box values]
        select clear
        set x [expr {([lindex $dummy 2] + [lindex $device 0]) / 2.0}]
        set y [expr {([lindex $device 1] + [lindex $device 3]) / 2.0}]
        box values [expr {$x - 0.4}]um [expr {$y - 0.1}]um [expr {$x + 0.4}]um [expr {$y + 0.1}]um
        paint metal1
    }]
    lassign [run_check $layout tia_pair] status output
    set verdict [last_line $output]
    if {![regexp {carries labels other than vss: ([^;]*)$} $verdict -> named]} { return $verdict }
    set named [split [string map {", " " "} $named]]
    list $status [expr {"M1a_0.D0" in $named}] [expr {"taila" in $named}] [expr {"tailb" in $named}] \
        [lsearch -all -inline -glob $named dummy_*] [expr {"vss" in $named}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 0 {} 0}

# The cut is 0.2 um wide over the middle of the widest metal1 between the
# array and the top side, so the metal inside the ring lies right below it.
# It spans the top side as the check measured it on the clean layout.
test guard-7.3 {a cut in the top metal1 of the generated ring is reported at the cut} -setup {
    set folder [scratch cut]
} -body {
    set clean [file join $folder clean.dump]
    lassign [run_check -dump $clean [generated_pair] tia_pair] status output
    if {$status != 0} { return [last_line $output] }
    set data [::guard::parse [read_case $clean]]
    set result [::guard::measure $data]
    set arrayTop [lindex [dict get $result array] 3]
    set runs [dict get $result metal sides top runs]
    lassign [lindex $runs [expr {[llength $runs] / 2}]] - bottom - top
    set widest ""
    foreach box [dict get $data metal1] {
        lassign $box x1 y1 x2 y2
        if {$y1 < $arrayTop || $y2 > $bottom} continue
        if {$widest eq "" || $x2 - $x1 > [lindex $widest 2] - [lindex $widest 0]} { set widest $box }
    }
    if {$widest eq ""} { return "no metal1 between the array and the top side" }
    set left [expr {([lindex $widest 0] + [lindex $widest 2]) / 2 / 5 * 5}]
    set right [expr {$left + 200}]
    set cut "x [::guard::um $left]..[::guard::um $right] y [::guard::um $bottom]..[::guard::um $top] um"

    set layout [edited_pair $folder tia_pair_cut [format {
        box values %sum %sum %sum %sum
        erase metal1
    } [::guard::um $left] [::guard::um $bottom] [::guard::um $right] [::guard::um $top]]]
    lassign [run_check $layout tia_pair] status output
    list $status [string map [list $cut CUT] [line_of $output "metal1 ring widths"]] \
        [string map [list $cut CUT] [line_of $output "metal1 ring gap"]] \
        [string map [list $cut CUT] [last_line $output]]
} -cleanup {
    file delete -force $folder
} -result {1 {metal1 ring widths (um): left 0.300, right 0.300, bottom 0.300, top open} {metal1 ring gap: CUT} {guard ring: FAIL: metal1 ring is open at CUT}}

# n-tap ring of a pmos well

test guard-8.1 {an n-tap ring 5 nm wider than both minimums passes} -body {
    lassign [analyse ntap_wider vdd ntap] lines verdict
    list [line_of $lines "array:"] [line_of $lines "n-tap ring widths"] \
        [line_of $lines "metal1 ring widths"] [line_of $lines "ring net labels"] $verdict
} -result {{array: 1 pmos gates in x 1.000..1.130 y 0.500..1.500 um} {n-tap ring widths (um): left 0.305, right 0.305, bottom 0.305, top 0.305} {metal1 ring widths (um): left 0.165, right 0.165, bottom 0.165, top 0.165} {ring net labels: vdd (probed on nsubdiffcont at -0.155 1.000 um)} {n-tap guard ring: PASS}}

test guard-8.2 {an n-tap side 5 nm narrower than 0.30 um fails} -body {
    lassign [analyse ntap_diff_narrow vdd ntap] lines verdict
    list [line_of $lines "n-tap ring narrowest"] $verdict
} -result {{n-tap ring narrowest side: top 0.295 um, minimum 0.300 um} {n-tap guard ring: FAIL: n-tap ring top side is 0.295 um, below 0.300 um}}

test guard-8.3 {a metal1 side of the n-tap ring 5 nm narrower than 0.16 um fails} -body {
    lindex [analyse ntap_metal_narrow vdd ntap] 1
} -result {n-tap guard ring: FAIL: metal1 ring right side is 0.155 um, below 0.160 um}

test guard-8.4 {a cut in the left n-tap side fails with the side and its location} -body {
    lassign [analyse ntap_gap_left vdd ntap] lines verdict
    list [line_of $lines "n-tap ring widths"] [line_of $lines "gates enclosed"] $verdict
} -result {{n-tap ring widths (um): left open, right 0.305, bottom 0.305, top 0.305} {gates enclosed: none (the ring is open)} {n-tap guard ring: FAIL: n-tap ring is open at x -0.305..0.000 y 0.800..1.200 um}}

test guard-8.5 {an n-tap ring on vss fails when vdd is asked for} -body {
    lassign [analyse ntap_wrong_net vdd ntap] lines verdict
    list [line_of $lines "ring net labels"] $verdict
} -result {{ring net labels: vss (probed on nsubdiffcont at -0.155 1.000 um)} {n-tap guard ring: FAIL: ring metal1 net does not carry the label vdd}}

test guard-8.6 {an n-tap ring shorted to a signal names the signal} -body {
    lindex [analyse ntap_net_short vdd ntap] 1
} -result {n-tap guard ring: FAIL: ring metal1 net carries labels other than vdd: out}

test guard-8.7 {an n-tap ring around an nmos is no p-tap ring} -body {
    lassign [analyse ntap_around_nmos] lines verdict
    list [line_of $lines "p-diffusion ring"] $verdict
} -result {{p-diffusion ring: none around the array} {guard ring: FAIL: no guard ring: no p-diffusion surrounds the array}}

test guard-8.8 {a p-tap ring around a pmos is no n-tap ring} -body {
    lassign [analyse ptap_around_pmos vdd ntap] lines verdict
    list [line_of $lines "n-tap ring"] $verdict
} -result {{n-tap ring: none around the array} {n-tap guard ring: FAIL: no guard ring: no n-tap surrounds the array}}

test guard-8.9 {a dump without the n-tap classes is an error under ntap} -body {
    ::guard::analyse [read_case just_wider.dump] vdd ntap
} -returnCodes error -result {dump has no class line for nsubdiff}

test guard-8.10 {an unknown ring type is an error} -body {
    ::guard::analyse [read_case just_wider.dump] vss nwell
} -returnCodes error -result {unknown ring type "nwell" (ptap or ntap)}

# the n-tap ring through magic, on cells drawn by ntap_cells.tcl

test guard-9.1 {a drawn n-tap ring around a kit pmos passes through magic} -body {
    lassign [run_check -ring ntap -net vdd [file join $cases ntap_ring.mag] ntap_ring] status output
    list $status [line_of $output "array:"] [line_of $output "n-tap ring widths"] \
        [line_of $output "metal1 ring widths"] [line_of $output "gates enclosed"] \
        [line_of $output "ring net labels"] [last_line $output]
} -result {0 {array: 8 pmos gates in x 2.150..8.810 y 1.970..6.970 um} {n-tap ring widths (um): left 0.360, right 0.360, bottom 0.360, top 0.360} {metal1 ring widths (um): left 0.240, right 0.240, bottom 0.240, top 0.240} {gates enclosed: 8} {ring net labels: vdd (probed on nsubdiffcont at -0.180 4.470 um)} {n-tap guard ring: PASS}}

test guard-9.2 {without -net the n-tap ring is held to vdd and its dump gives the same verdict} -setup {
    set folder [scratch ntap_dump]
} -body {
    set dump [file join $folder ntap_ring.dump]
    lassign [run_check -ring ntap -dump $dump [file join $cases ntap_ring.mag] ntap_ring] status output
    set text [read_case $dump]
    list $status [last_line $output] [lindex [::guard::analyse $text vdd ntap] 1] \
        [regexp -line {^net nsubdiffcont -0.180 4.470 vdd$} $text]
} -cleanup {
    file delete -force $folder
} -result {0 {n-tap guard ring: PASS} {} 1}

test guard-9.3 {a drawn cut through the right side of the n-tap ring fails through magic} -body {
    lassign [run_check -ring ntap -net vdd [file join $cases ntap_cut.mag] ntap_cut] status output
    list $status [line_of $output "n-tap ring widths"] [last_line $output]
} -result {1 {n-tap ring widths (um): left 0.360, right open, bottom 0.360, top 0.360} {n-tap guard ring: FAIL: n-tap ring is open at x 11.000..11.360 y 4.000..4.500 um; metal1 ring is open at x 11.060..11.300 y 4.000..4.500 um}}

test guard-9.4 {the drawn n-tap ring is not held as a p-tap ring} -body {
    run_check [file join $cases ntap_ring.mag] ntap_ring
} -result {1 {guard ring: FAIL: no devices found (no nmos gate in the cell)}}

test guard-9.5 {a drawn p-tap ring around an nmos has no pmos to hold under ntap} -body {
    run_check -ring ntap -net vdd [file join $cases ring.mag] ring
} -result {1 {n-tap guard ring: FAIL: no devices found (no pmos gate in the cell)}}

test guard-9.6 {a missing layout fails under ntap} -body {
    run_check -ring ntap -net vdd [file join $cases nothere.gds] tia
} -result [list 1 "n-tap guard ring: FAIL: layout not found: [file join $cases nothere.gds]"]

test guard-9.7 {a garbled ring type fails} -body {
    lassign [run_check -ring nwell [file join $cases ntap_ring.mag] ntap_ring] status output
    list $status [last_line $output]
} -result {1 {guard ring: FAIL: unknown ring type "nwell" (ptap or ntap)}}

test guard-9.8 {a ring type left without its value fails} -body {
    lassign [run_check [file join $cases ntap_ring.mag] ntap_ring -ring] status output
    list $status [last_line $output]
} -result {1 {guard ring: FAIL: unknown ring type "" (ptap or ntap)}}

# labels on the ring's net

test guard-10.1 {dummy terminals and the supply of a placed cell pass, with the instance named by a dot or a slash} -body {
    ::guard::Foreign {vss xpair.dummy_0_1.D0 xpair.dummy_1_6.G pair_0/dummy_0_1.S1 xpair.vss} vss
} -result {}

test guard-10.2 {a signal of the top cell or of the placed cell on the ring's net is foreign} -body {
    ::guard::Foreign {vss vbpc xpair.inp xpair.dummy_0_1.D0} vss
} -result {vbpc xpair.inp}

if {[info exists pair_folder]} { file delete -force $pair_folder }

cleanupTests
