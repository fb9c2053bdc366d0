package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# runs the generator with a size of its own in a scratch folder and returns
# the exit status, the generator's last line and whether a GDS was written
proc generate {size} {
    global root rcfile
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base casmire_pair_[pid]_[clock clicks]]
    file mkdir $folder
    set fid [open [file join $folder size.tcl] w]
    puts $fid [list set ::pair_size $size]
    puts $fid [list source [file join $root layout tia_pair.tcl]]
    close $fid
    set here [pwd]
    cd $folder
    set status [catch {
        exec timeout 120 magic -dnull -noconsole -rcfile $rcfile size.tcl < /dev/null 2>@1
    } output]
    cd $here
    set lines [lsearch -all -inline [split $output \n] tia_pair:*]
    set written [file exists [file join $folder tia_pair.gds]]
    file delete -force $folder
    return [list $status [lindex $lines end] $written]
}

test pair-default {the provisional size builds} -body {
    generate {}
} -match glob -result {0 {tia_pair: * 64 fingers of 5.00 um at L = 0.26 um a half} 1}

test pair-narrow {fingers of 2.5 um shrink the tracks and still build} -body {
    generate {half_width 160 fingers 64}
} -match glob -result {0 {tia_pair: * 64 fingers of 2.50 um at L = 0.26 um a half} 1}

test pair-one-micron {fingers of 1 um, the smallest allowed, build} -body {
    generate {half_width 64 fingers 64}
} -match glob -result {0 {tia_pair: * 64 fingers of 1.00 um *} 1}

test pair-below-one-micron {a finger of 0.99 um is refused} -body {
    generate {half_width 63.36 fingers 64}
} -result {1 {tia_pair: finger width 0.99 um must be 1 um or more and a multiple of 10 nm} 0}

test pair-off-grid {a finger of 5.005 um is refused} -body {
    generate {half_width 320.32 fingers 64}
} -result {1 {tia_pair: finger width 5.005 um must be 1 um or more and a multiple of 10 nm} 0}

test pair-odd-fingers {an odd finger count does not split over two rows} -body {
    generate {half_width 315 fingers 63}
} -result {1 {tia_pair: fingers (63) must split evenly over 2 rows} 0}

test pair-long {a longer channel builds} -body {
    generate {length 0.5}
} -match glob -result {0 {tia_pair: * at L = 0.50 um a half} 1}

cleanupTests
