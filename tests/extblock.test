package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set step [file join $root layout extblock.py]
set cases [file join $root tests cases extblock]

proc scratch {name} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base casmire-extblock-test-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    return [file normalize $folder]
}

# exit status and output of a klayout script run in batch mode
proc run_klayout {script args} {
    set options {}
    foreach {key value} $args { lappend options -rd $key=$value }
    set code [catch {exec klayout -b -r $script {*}$options 2>@1} output details]
    if {!$code} { return [list 0 $output] }
    set errorCode [dict get $details -errorcode]
    if {[lindex $errorCode 0] ne "CHILDSTATUS"} { error $output }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $errorCode 2] $output]
}

proc run_step {input output cell} {
    global step
    return [run_klayout $step input $input output $output cell $cell]
}

# EXTBlock polygons by the size of their cell's rppd body, in the cell's own um
proc readout {gds cell} {
    global cases
    lassign [run_klayout [file join $cases readout.py] input $gds cell $cell] status output
    if {$status} { error "readout of $gds: $output" }
    return [split $output \n]
}

# a copy of a case with one layer cleared
proc drop_layer {input output layer} {
    global cases
    lassign [run_klayout [file join $cases drop_layer.py] input $input output $output layer $layer] status message
    if {$status} { error "clearing $layer from $input: $message" }
}

# The expected polygons are worked by hand from the kit's rppd_code.py and
# tech parameters, in the rppd cell where Magic centres the body on the
# origin. EXTBlock lies Sal_c = 0.20 um beside the body and Rppd_b = 0.18 um
# around each head. A head is Sal_e + Cnt_a + Cnt_d = 0.43 um long, so
# EXTBlock ends 0.61 um past the body.
set wide {2.000x10.000: -1.180,-5.610 -1.180,-5.000 -1.200,-5.000 -1.200,5.000 -1.180,5.000 -1.180,5.610 1.180,5.610 1.180,5.000 1.200,5.000 1.200,-5.000 1.180,-5.000 1.180,-5.610}
set narrow {1.000x5.000: -0.680,-3.110 -0.680,-2.500 -0.700,-2.500 -0.700,2.500 -0.680,2.500 -0.680,3.110 0.680,3.110 0.680,2.500 0.700,2.500 0.700,-2.500 0.680,-2.500 0.680,-3.110}

# extents

test extblock-1.1 {one rppd of w 2 l 10 gets one EXTBlock of the PCell's extent} -setup {
    set folder [scratch one]
} -body {
    set output [file join $folder one.gds]
    lassign [run_step [file join $cases one_rppd.gdsii] $output one_rppd] status message
    list $status $message [readout $output one_rppd]
} -cleanup {
    file delete -force $folder
} -result [list 0 {extblock: 1 rppd bodies in one_rppd} [list $wide]]

test extblock-1.2 {two rppd of different size each get their own EXTBlock} -setup {
    set folder [scratch two]
} -body {
    set output [file join $folder two.gds]
    lassign [run_step [file join $cases two_rppd.gdsii] $output two_rppd] status message
    list $status $message [readout $output two_rppd]
} -cleanup {
    file delete -force $folder
} -result [list 0 {extblock: 2 rppd bodies in two_rppd} [list $narrow $wide]]

test extblock-1.3 {the same two rppd drawn in the other order get the same EXTBlock} -setup {
    set folder [scratch swapped]
} -body {
    set output [file join $folder swapped.gds]
    lassign [run_step [file join $cases two_rppd_swapped.gdsii] $output two_rppd_swapped] status message
    list $status $message [readout $output two_rppd_swapped]
} -cleanup {
    file delete -force $folder
} -result [list 0 {extblock: 2 rppd bodies in two_rppd_swapped} [list $narrow $wide]]

test extblock-1.4 {one rppd cell placed twice counts twice and is covered once} -setup {
    set folder [scratch pair]
} -body {
    set output [file join $folder pair.gds]
    lassign [run_step [file join $cases pair_rppd.gdsii] $output pair_rppd] status message
    list $status $message [readout $output pair_rppd]
} -cleanup {
    file delete -force $folder
} -result [list 0 {extblock: 2 rppd bodies in pair_rppd} [list $wide]]

test extblock-1.5 {a second run adds no EXTBlock} -setup {
    set folder [scratch twice]
} -body {
    set first [file join $folder first.gds]
    set second [file join $folder second.gds]
    lassign [run_step [file join $cases two_rppd.gdsii] $first two_rppd] status1
    lassign [run_step $first $second two_rppd] status2 message
    list $status1 $status2 $message [readout $second two_rppd]
} -cleanup {
    file delete -force $folder
} -result [list 0 0 {extblock: 2 rppd bodies in two_rppd} [list $narrow $wide]]

# refusals, each without an output

test extblock-2.1 {a missing input fails} -setup {
    set folder [scratch missing]
} -body {
    set input [file join $cases nothere.gds]
    set output [file join $folder out.gds]
    list {*}[run_step $input $output one_rppd] [file exists $output]
} -cleanup {
    file delete -force $folder
} -result [list 1 "extblock: input not found: [file join $cases nothere.gds]" 0]

# the repository ignores *.gds, so the text is kept under another name
test extblock-2.2 {a file that is not a GDS stream fails} -setup {
    set folder [scratch text]
    file copy [file join $cases not_gds.txt] [file join $folder text.gds]
} -body {
    set output [file join $folder out.gds]
    lassign [run_step [file join $folder text.gds] $output one_rppd] status message
    list $status [string map [list $folder FOLDER] $message] [file exists $output]
} -cleanup {
    file delete -force $folder
} -result {1 {extblock: FOLDER/text.gds is not a GDS stream} 0}

test extblock-2.3 {a GDS stream cut short fails} -setup {
    set folder [scratch cut]
    set fid [open [file join $cases one_rppd.gdsii] rb]
    set head [read $fid 400]
    close $fid
    set fid [open [file join $folder cut.gds] wb]
    puts -nonewline $fid $head
    close $fid
} -body {
    set output [file join $folder out.gds]
    lassign [run_step [file join $folder cut.gds] $output one_rppd] status message
    list $status [string map [list $folder FOLDER] $message] [file exists $output]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {extblock: FOLDER/cut.gds is not a readable GDS stream: *} 0}

test extblock-2.4 {a cell that is not in the layout fails} -setup {
    set folder [scratch cell]
} -body {
    set input [file join $cases one_rppd.gdsii]
    set output [file join $folder out.gds]
    list {*}[run_step $input $output nocell] [file exists $output]
} -cleanup {
    file delete -force $folder
} -result [list 1 "extblock: cell nocell not found in [file join $cases one_rppd.gdsii]" 0]

test extblock-2.5 {a layout whose only resistor is an rhigh has no rppd and fails} -setup {
    set folder [scratch none]
} -body {
    set output [file join $folder out.gds]
    list {*}[run_step [file join $cases no_rppd.gdsii] $output no_rppd] [file exists $output]
} -cleanup {
    file delete -force $folder
} -result {1 {extblock: no rppd in no_rppd} 0}

test extblock-2.6 {an rppd body outside SalBlock fails} -setup {
    set folder [scratch salblock]
} -body {
    set input [file join $folder without.gds]
    set output [file join $folder out.gds]
    drop_layer [file join $cases one_rppd.gdsii] $input 28/0
    list {*}[run_step $input $output one_rppd] [file exists $output]
} -cleanup {
    file delete -force $folder
} -result {1 {extblock: rppd body in rppd_5J4AXJ at 0.000, 0.000 um is not inside SalBlock (28/0)} 0}

test extblock-2.7 {an rppd body outside pSD fails} -setup {
    set folder [scratch psd]
} -body {
    set input [file join $folder without.gds]
    set output [file join $folder out.gds]
    drop_layer [file join $cases one_rppd.gdsii] $input 14/0
    list {*}[run_step $input $output one_rppd] [file exists $output]
} -cleanup {
    file delete -force $folder
} -result {1 {extblock: rppd body in rppd_5J4AXJ at 0.000, 0.000 um is not inside pSD (14/0)} 0}

test extblock-2.8 {an rppd cell without a PolyRes body fails} -setup {
    set folder [scratch bodiless]
} -body {
    set input [file join $folder bodiless.gds]
    set output [file join $folder out.gds]
    drop_layer [file join $cases one_rppd.gdsii] $input 128/0
    list {*}[run_step $input $output one_rppd] [file exists $output]
} -cleanup {
    file delete -force $folder
} -result {1 {extblock: rppd cell rppd_5J4AXJ has no PolyRes (128/0) body} 0}

test extblock-2.9 {a flattened rppd cannot be told from an rhigh and fails} -setup {
    set folder [scratch flat]
} -body {
    set output [file join $folder out.gds]
    list {*}[run_step [file join $cases flat_rppd.gdsii] $output flat_rppd] [file exists $output]
} -cleanup {
    file delete -force $folder
} -result {1 {extblock: PolyRes in flat_rppd at 1.000, 5.430 um is in no rppd, rhigh or rsil cell, so its kind is unknown} 0}

test extblock-2.10 {a missing argument fails} -body {
    global step cases
    run_klayout $step input [file join $cases one_rppd.gdsii] cell one_rppd
} -result {1 {extblock: usage: klayout -b -r extblock.py -rd input=IN.gds -rd output=OUT.gds -rd cell=TOP}}

cleanupTests
