# the offset sigma of the tia at tt by hand, from each device's gm and ID in
# the schematic's op and the kit's mismatch parameters, once with one draw of
# W and L for each schematic instance and once with one draw for each finger,
# as the extracted netlist has them
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root casmire bench.tcl]

namespace eval ::casmire::offsethand {
    # The devices of the outp side, each with the factor that carries its
    # current error to outp: M1b's current and the error of the diode M3b
    # reach x2 through the mirror, whose ratio is read from the op. The
    # outn side is the mirror image and adds the same variance.
    variable side {
        M2a {path pair.m2a type n factor 1}
        M1b {path pair.m1b type n factor mirror}
        M3b {path m3b type p factor mirror}
        M3a {path m3a type p factor 1}
        Mk2 {path mk2 type n factor 1}
    }
    variable dw 4e-9
    variable dl 2e-9
}

# the kit's mismatch parameters as {n {vt A factor A dw m dl m} p {...}}
proc ::casmire::offsethand::kit_mismatch {path} {
    if {![file isfile $path]} { error "mismatch file $path is missing" }
    set fid [open $path]
    set text [read $fid]
    close $fid
    set result {}
    foreach type {n p} {
        foreach {key name} {vt delvto factor factuo dw dw dl dl} {
            if {![regexp -line "^\\.param\\s+sg13g2_lv_${type}mos_${name}_mm\\s*=\\s*(\\S+)\\s*$" $text -> value]
                || ![string is double -strict $value]} {
                error "$path: no number for sg13g2_lv_${type}mos_${name}_mm"
            }
            dict set result $type $key $value
        }
    }
    return $result
}

# Variance of one device's current error in A^2. The threshold and the
# current factor scale with the area of the whole device, and W and L are
# drawn once for each of draws instances. ldrop and wdrop are the relative
# changes of the current for one sigma of L and of W on one finger.
proc ::casmire::offsethand::variance {device kit draws} {
    dict with device {}
    set area [expr {$m * $w * $l * 1e12}]
    set vt [expr {[dict get $kit vt] / sqrt($area)}]
    set factor [expr {[dict get $kit factor] / sqrt($area)}]
    set shape [expr {($ldrop * $ldrop + $wdrop * $wdrop) / $draws}]
    return [expr {($gm * $vt) ** 2 + ($id * $factor) ** 2 + $id * $id * $shape}]
}

# sigma in V of the input offset: both sides' current errors over Gm
proc ::casmire::offsethand::sigma {devices gm} {
    if {$gm <= 0} { error "Gm must be positive" }
    set total 0.0
    dict for {name entry} $devices {
        set total [expr {$total + [dict get $entry factor] ** 2 * [dict get $entry variance]}]
    }
    return [expr {sqrt(2.0 * $total) / $gm}]
}

# ngspice's name of a device's model instance
proc ::casmire::offsethand::instance {path type} {
    set parts [lmap part [split $path .] { string cat x $part }]
    return "@n.[join $parts .].nsg13_lv_${type}mos"
}

# op at tt: gm, ID and terminal voltages of each device of the side
proc ::casmire::offsethand::operating_point {corner netlist folder} {
    variable side
    global root
    set added {}
    dict for {name entry} $side {
        set key [string tolower $name]
        set device [instance dut.[dict get $entry path] [dict get $entry type]]
        lappend added "let gm_$key = $device\[gm\]" "let id_$key = abs($device\[ids\])" "print gm_$key id_$key"
    }
    foreach node {inp inn outp outn} { lappend added "let v_$node = v($node)" "print v_$node" }
    foreach node {taila tailb x1 x2 d1b d2b p1 p2 y1 y2 vcmfb} { lappend added "let v_$node = v(xdut.$node)" "print v_$node" }
    set result [::casmire::bench::run [file join $root benches tia supply.sp] $corner [list $netlist] $folder $added]
    return [dict get $result figures]
}

# each device's finger at its own terminal voltages, and the same finger
# one sigma longer and one sigma wider: the relative changes of its current
proc ::casmire::offsethand::fingers {corner sizes op folder} {
    variable side
    variable dw
    variable dl
    global root
    set nodes {
        M2a {x2 inn taila 0} M1b {d1b inp tailb 0} M3b {p1 d1b vdd vdd}
        M3a {x2 d1b vdd vdd} Mk2 {y2 vcmfb 0 0}
    }
    set lines [list "tia finger sensitivities" "vdd vdd 0 {vdd}"]
    set fixed {}
    foreach {name terminals} $nodes {
        foreach node $terminals {
            if {$node in {0 vdd} || $node in $fixed} continue
            lappend fixed $node
            lappend lines "v$node $node 0 [dict get $op v_$node]"
        }
    }
    set added {}
    dict for {name entry} $side {
        set size [::layout::mos_size $sizes $name sizing]
        set finger [dict get $size finger]
        set l [dict get $size l]
        set model sg13_lv_[dict get $entry type]mos
        set key [string tolower $name]
        lappend lines "x$key [dict get $nodes $name] $model w=${finger}u l=${l}u ng=1" \
            "x${key}l [dict get $nodes $name] $model w=${finger}u l=[expr {$l + $dl * 1e6}]u ng=1" \
            "x${key}w [dict get $nodes $name] $model w=[expr {$finger + $dw * 1e6}]u l=${l}u ng=1"
        set device [instance $key [dict get $entry type]]
        lappend added "let ldrop_$key = [instance ${key}l [dict get $entry type]]\[ids\] / $device\[ids\] - 1" \
            "let wdrop_$key = [instance ${key}w [dict get $entry type]]\[ids\] / $device\[ids\] - 1" \
            "print ldrop_$key wdrop_$key"
    }
    set deck [file join $folder fingers.sp]
    file mkdir $folder
    set fid [open $deck w]
    puts $fid [join [concat $lines {.control {set num_threads=1} op} $added {.endc .end}] \n]
    close $fid
    set result [::casmire::bench::run $deck $corner {} [file join $folder fingers]]
    return [dict get $result figures]
}

proc ::casmire::offsethand::main {arguments} {
    variable side
    global root env
    if {[llength $arguments] > 1} { error "usage: offset_hand.tcl ?FOLDER?" }
    set folder [file normalize [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root build offset_hand]}]]
    set spec [::casmire::spec::read [file join $root signoff tia.limits.toml]]
    set corner [::casmire::spec::corner $spec tt]
    set sizes [::layout::read_sizes [file join $root design tia sizing.tcl]]
    set kit [kit_mismatch [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]]

    set op [operating_point $corner [file join $root build netlist tia.spice] [file join $folder op]]
    # the sensitivity deck has no dut, so the header alone carries the corner
    set shapes [fingers $corner $sizes $op $folder]

    set mirror [expr {[dict get $op gm_m3a] / [dict get $op gm_m3b]}]
    set gm [expr {[dict get $op gm_m2a] + $mirror * [dict get $op gm_m1b]}]
    set schematic [dict create]
    set extracted [dict create]
    set area_only [dict create]
    puts [format "%-5s %9s %9s %8s %8s %7s %9s %9s" device gm_ms id_ua ldrop_% wdrop_% factor once_ua fingers_ua]
    dict for {name entry} $side {
        set key [string tolower $name]
        set size [::layout::mos_size $sizes $name sizing]
        set fingers [expr {[dict get $size ng] * [dict get $size m]}]
        set factor [expr {[dict get $entry factor] eq "mirror" ? $mirror : 1.0}]
        set ldrop [dict get $shapes ldrop_$key]
        set wdrop [dict get $shapes wdrop_$key]
        set device [dict create gm [dict get $op gm_$key] id [dict get $op id_$key] \
            w [expr {[dict get $size w] * 1e-6}] l [expr {[dict get $size l] * 1e-6}] m [dict get $size m] \
            ldrop $ldrop wdrop [expr {$wdrop / [dict get $size ng]}]]
        set type_kit [dict get $kit [dict get $entry type]]
        # a schematic instance draws W and L once, m included
        dict set schematic $name [dict create factor $factor variance [variance $device $type_kit 1]]
        dict set area_only $name [dict create factor $factor \
            variance [variance [dict merge $device {ldrop 0.0 wdrop 0.0}] $type_kit 1]]
        # each finger is an instance of its own, one finger wide
        dict set device wdrop $wdrop
        dict set extracted $name [dict create factor $factor variance [variance $device $type_kit $fingers]]
        puts [format "%-5s %9.4f %9.2f %8.3f %8.3f %7.3f %9.3f %9.3f" $name [expr {[dict get $op gm_$key] * 1e3}] \
            [expr {[dict get $op id_$key] * 1e6}] [expr {$ldrop * 100}] [expr {$wdrop * 100}] $factor \
            [expr {$factor * sqrt([dict get $schematic $name variance]) * 1e6}] \
            [expr {$factor * sqrt([dict get $extracted $name variance]) * 1e6}]]
    }
    puts [format "gm_total_ms = %.4f" [expr {$gm * 1e3}]]
    puts [format "sigma_area_mv = %.3f" [expr {[sigma $area_only $gm] * 1e3}]]
    puts [format "sigma_schematic_mv = %.3f" [expr {[sigma $schematic $gm] * 1e3}]]
    puts [format "sigma_fingers_mv = %.3f" [expr {[sigma $extracted $gm] * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $root layout lib.tcl]
    if {[catch {::casmire::offsethand::main $argv} message]} {
        puts stderr "offset_hand: $message"
        exit 1
    }
}
