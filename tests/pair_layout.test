package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set fixture [file join $root tests cases layout sizing.tcl]

# a sizing file with the four halves, direct and mirrored as {w ng}
proc halves {direct mirrored {length 0.26} {multiplier 1}} {
    lassign $direct direct_width direct_fingers
    lassign $mirrored mirrored_width mirrored_fingers
    set sizes {}
    foreach {name width fingers} [list M1a $direct_width $direct_fingers M1b $mirrored_width $mirrored_fingers \
            M2a $direct_width $direct_fingers M2b $mirrored_width $mirrored_fingers] {
        lappend sizes $name [list cell tia_pair type sg13_lv_nmos w $width l $length ng $fingers m $multiplier]
    }
    return [list set sizes $sizes]
}

# the same with one entry replaced
proc changed {text name size} {
    set sizes [lindex $text 2]
    dict set sizes $name $size
    return [list set sizes $sizes]
}

# Runs the generator in a scratch folder on sizing text (or, with -file, on a
# sizing file as it stands) and returns the exit status, the generator's lines
# and whether a GDS was written.
proc generate {args} {
    global root rcfile env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base casmire_pair_[pid]_[clock clicks]]
    file mkdir $folder
    if {[lindex $args 0] eq "-file"} {
        set sizing [lindex $args 1]
    } else {
        set sizing [file join $folder sizing.tcl]
        set fid [open $sizing w]
        puts $fid [lindex $args 0]
        close $fid
    }
    set fid [open [file join $folder run.tcl] w]
    puts $fid [list set ::pair_sizing $sizing]
    puts $fid [list source [file join $root layout tia_pair.tcl]]
    close $fid
    set here [pwd]
    cd $folder
    set status [catch {
        exec timeout 120 magic -dnull -noconsole -rcfile $rcfile run.tcl < /dev/null 2>@1
    } output]
    cd $here
    set lines [lsearch -all -inline [split $output \n] tia_pair:*]
    set written [file exists [file join $folder tia_pair.gds]]
    file delete -force $folder
    return [list $status $lines $written]
}

# sizes that build

test pair-fixture {the unequal halves of the fixture build with every centroid at the centre} -body {
    generate -file $fixture
} -match glob -result {0 {{tia_pair: worst centroid *, 0.000 um from the centre} {tia_pair: * 168 and 96 fingers of 5.00 um at L = 0.26 um}} 1}

test pair-mirrored-larger {mirrored halves larger than the direct ones also centre every centroid} -body {
    generate [halves {480 96} {840 168}]
} -match glob -result {0 {{tia_pair: worst centroid *, 0.000 um from the centre} {tia_pair: * 96 and 168 fingers of 5.00 um at L = 0.26 um}} 1}

test pair-equal {four equal halves build} -body {
    generate [halves {320 64} {320 64}]
} -match glob -result {0 {{tia_pair: worst centroid *, 0.000 um from the centre} {tia_pair: * 64 and 64 fingers of 5.00 um at L = 0.26 um}} 1}

test pair-narrowest {fingers of 2.8 um shrink the six tracks to their minimums and build} -body {
    generate [halves {246.4 88} {134.4 48}]
} -match glob -result {0 {* {tia_pair: * 88 and 48 fingers of 2.80 um at L = 0.26 um}} 1}

test pair-too-narrow {fingers of 2.7 um leave too little strip for six tracks} -body {
    generate [halves {237.6 88} {129.6 48}]
} -result {1 {{tia_pair: fingers too narrow for 6 tracks: 2.33 um of strip, 2.40 um needed}} 0}

test pair-narrow {fingers of 2.5 um shrink the six tracks and still build} -body {
    generate [halves {160 64} {160 64}]
} -match glob -result {0 {* {tia_pair: * 64 and 64 fingers of 2.50 um at L = 0.26 um}} 1}

test pair-one-micron {fingers of 1 um, the smallest allowed, build} -body {
    generate [halves {64 64} {64 64}]
} -match glob -result {0 {* {tia_pair: * 64 and 64 fingers of 1.00 um *}} 1}

test pair-long {a longer channel builds} -body {
    generate [halves {840 168} {480 96} 0.5]
} -match glob -result {0 {* {tia_pair: * at L = 0.50 um}} 1}

# finger rules

test pair-below-one-micron {a finger of 0.99 um is refused} -body {
    generate [halves {63.36 64} {63.36 64}]
} -result {1 {{tia_pair: finger width 0.99 um must be 1 um or more and a multiple of 10 nm}} 0}

test pair-off-grid {a finger of 5.005 um is refused} -body {
    generate [halves {320.32 64} {320.32 64}]
} -result {1 {{tia_pair: finger width 5.005 um must be 1 um or more and a multiple of 10 nm}} 0}

test pair-odd-direct {63 fingers of the direct halves do not split over eight units} -body {
    generate [halves {315 63} {480 96}]
} -result {1 {{tia_pair: M1a fingers (63) must split evenly over 8 units}} 0}

test pair-four-units-direct {68 fingers of the direct halves split over four units but not over eight} -body {
    generate [halves {340 68} {480 96}]
} -result {1 {{tia_pair: M1a fingers (68) must split evenly over 8 units}} 0}

test pair-odd-mirrored {95 fingers of the mirrored halves do not split over eight units} -body {
    generate [halves {840 168} {475 95}]
} -result {1 {{tia_pair: M1b fingers (95) must split evenly over 8 units}} 0}

test pair-two-lengths {direct and mirrored halves at two lengths are refused} -body {
    set text [halves {840 168} {480 96}]
    foreach name {M1b M2b} {
        set text [changed $text $name {cell tia_pair type sg13_lv_nmos w 480 l 0.5 ng 96 m 1}]
    }
    generate $text
} -result {1 {{tia_pair: M1a and M1b must have one length: 0.26 and 0.5 um}} 0}

test pair-two-finger-widths {fingers of 5 um and 4 um are refused} -body {
    generate [halves {840 168} {480 120}]
} -result {1 {{tia_pair: M1a and M1b must have one finger width: 5 and 4 um}} 0}

# the two halves of each kind

test pair-direct-larger-second {M2a larger than M1a is refused} -body {
    generate [changed [halves {840 168} {480 96}] M2a {cell tia_pair type sg13_lv_nmos w 860 l 0.26 ng 172 m 1}]
} -result {1 {{tia_pair: M1a and M2a must be equal: w 840 and 860}} 0}

test pair-direct-larger-first {M1a larger than M2a is refused} -body {
    generate [changed [halves {840 168} {480 96}] M2a {cell tia_pair type sg13_lv_nmos w 820 l 0.26 ng 164 m 1}]
} -result {1 {{tia_pair: M1a and M2a must be equal: w 840 and 820}} 0}

test pair-mirrored-fingers {M2b with the width of M1b in other fingers is refused} -body {
    generate [changed [halves {840 168} {480 96}] M2b {cell tia_pair type sg13_lv_nmos w 480 l 0.26 ng 48 m 1}]
} -result {1 {{tia_pair: M1b and M2b must be equal: ng 96 and 48}} 0}

test pair-multiplier {a half with m = 2 is refused} -body {
    generate [halves {420 84} {240 48} 0.26 2]
} -match glob -result {1 {{tia_pair: M1a in *sizing.tcl has m 2, the array draws m 1}} 0}

# the sizing file

test pair-missing-file {a sizing file that does not exist is refused} -body {
    generate -file [file join $root tests cases layout nothere.tcl]
} -match glob -result {1 {{tia_pair: sizing file */tests/cases/layout/nothere.tcl does not exist}} 0}

test pair-missing-size {a sizing file without M2b is refused} -body {
    set text [halves {840 168} {480 96}]
    generate [list set sizes [dict remove [lindex $text 2] M2b]]
} -match glob -result {1 {{tia_pair: sizing file *sizing.tcl has no size for M2b}} 0}

test pair-garbled {a sizing file cut short is refused} -body {
    generate [string range [halves {840 168} {480 96}] 0 40]
} -match glob -result {1 {{tia_pair: sizing file *sizing.tcl: missing close-brace}} 0}

cleanupTests
