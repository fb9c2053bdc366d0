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
proc analyse {name {net vss}} {
    lassign [::guard::analyse [read_case $name.dump] $net] lines failure
    return [list [join $lines \n] [::guard::verdict $failure]]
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

# garbled dumps

test guard-5.1 {a dump line that does not parse is an error} -body {
    ::guard::analyse [read_case garbled.dump]
} -returnCodes error -result {unparsed dump line 8: two is not a number}

test guard-5.2 {a dump without its end line is an error} -body {
    ::guard::analyse [read_case truncated.dump]
} -returnCodes error -result {dump is incomplete (no end line)}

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

# the project's own generator

test guard-7.1 {widths found in the generated tia_pair equal the widths drawn} -setup {
    set folder [scratch pair]
    set here [pwd]
    set homeless [expr {![info exists env(HOME)]}]
} -body {
    set generator [file join $root layout tia_pair.tcl]
    set fid [open $generator]
    set source [read $fid]
    close $fid
    if {![regexp {set ring_diff_width\s+([0-9.]+)} $source -> diffWidth]
            || ![regexp {set ring_metal_width\s+([0-9.]+)} $source -> metalWidth]} {
        error "ring_diff_width or ring_metal_width not set in $generator"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {$homeless} { set env(HOME) $folder }
    cd $folder
    exec timeout 300 magic -dnull -noconsole -rcfile $rcfile $generator < /dev/null 2>@1
    cd $here
    lassign [run_check [file join $folder tia_pair.gds] tia_pair] status output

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
} -cleanup {
    cd $here
    if {$homeless} { unset -nocomplain env(HOME) }
    file delete -force $folder
} -result {}

cleanupTests
