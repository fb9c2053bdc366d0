set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root casmire bench.tcl]

set values [::casmire::bench::options $argv [info script] {}]
dict with values {}

# the run in a folder below the bench's, as startup.tcl keeps its cases
set folder [file join ${-dir} op]
file mkdir $folder
set fid [open [file join $folder divider.sp] w]
puts $fid [join [list "resistor divider of a command bench" \
    ".include [file normalize ${-header}]" ".include [file normalize ${-netlist}]" \
    "vsupply top 0 {vdd}" "r1 top mid 1k" "r2 mid 0 1k" \
    .control "set num_threads=1" op "let mid_v = v(mid)" "print mid_v" .endc .end] \n]
close $fid

lassign [::casmire::bench::ngspice $folder divider.sp] status output
if {$status} {
    puts stderr "divider: ngspice failed, see [file join $folder ngspice.log]"
    exit 1
}
puts "mid_v = [dict get [::casmire::bench::figures $output] mid_v]"
