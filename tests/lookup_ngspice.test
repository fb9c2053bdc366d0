package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire table.tcl]
set built [file join $root build tables]

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file normalize [file join $base casmire-lookup-ngspice-[pid]]]
file delete -force $scratch
file mkdir $scratch

# every substring of the expected list must be in the result
proc match_contains {expected actual} {
    foreach part $expected {
        if {[string first $part $actual] < 0} { return 0 }
    }
    return 1
}
customMatch contains match_contains

# points where interpolation in L missed ngspice: device, corner, L, VGS, VDS,
# VSB, temperature and the grid lengths on either side (VSG, VSD and VBS for
# the PMOS)
set points {
    nmos-tt {sg13_lv_nmos tt 0.22 0.41 0.65 0.13 -40 0.18 0.26}
    nmos-ff {sg13_lv_nmos ff 0.22 0.37 0.65 0.49 -40 0.18 0.26}
    nmos-ss {sg13_lv_nmos ss 0.43 0.34 1.17 0.17 27 0.36 0.5}
    pmos-tt {sg13_lv_pmos tt 0.155 0.63 0.49 0.32 27 0.13 0.18}
}
set above {sg13_lv_nmos tt 0.6 0.41 0.65 0.13 -40}

# points of a random draw that missed ngspice at lengths above 0.5 um and in
# weak inversion at low VDS: device, corner, L, VGS, VDS, VSB and temperature
set drawn {
    nmos-tt-2.5a {sg13_lv_nmos tt 2.5 0.6413 0.3583 0.2425 27}
    nmos-tt-2.5b {sg13_lv_nmos tt 2.5 0.6167 1.0955 0.4180 27}
    nmos-tt-2.0 {sg13_lv_nmos tt 2.0 0.3140 0.1021 0.5164 -40}
    nmos-ss-1.25 {sg13_lv_nmos ss 1.25 0.3911 1.1168 0.2180 -40}
    nmos-ff-0.72 {sg13_lv_nmos ff 0.72 0.2514 0.1067 0.0134 -40}
    nmos-ff-0.86 {sg13_lv_nmos ff 0.86 0.7399 1.1631 0.6967 125}
    nmos-ff-1.25 {sg13_lv_nmos ff 1.25 0.5034 0.4793 0.5992 27}
    pmos-tt-0.61a {sg13_lv_pmos tt 0.61 0.7515 1.1853 0.5083 125}
    pmos-tt-0.61b {sg13_lv_pmos tt 0.61 0.7209 1.1344 0.2160 125}
    pmos-tt-1.25 {sg13_lv_pmos tt 1.25 0.2573 1.0269 0.1719 -40}
    pmos-ff-1.25 {sg13_lv_pmos ff 1.25 0.5265 0.8423 0.4185 -40}
    pmos-ff-1.0 {sg13_lv_pmos ff 1.0 0.5654 0.1285 0.4902 27}
}

set operating_points [list $above {*}[dict values $drawn]]
foreach {name point} $points {
    lassign $point device corner l vgs vds vsb temp lower upper
    foreach length [list $l $lower $upper] {
        lappend operating_points [list $device $corner $length $vgs $vds $vsb $temp]
    }
}

# tables

# each load takes about 10 s, so a table is loaded once and a failed load is
# kept and raised again by every test that needs it
proc table {device corner} {
    global built loaded
    set key ${device}_$corner
    if {![info exists loaded($key)]} {
        set start [clock milliseconds]
        set code [catch {::casmire::table::load [file join $built $key.tbl] -device $device -corner $corner} result]
        set loaded($key) [list $code $result]
        if {!$code} {
            puts [format "loaded %s in %.1f s" $key [expr {([clock milliseconds] - $start) / 1000.0}]]
        }
    }
    lassign $loaded($key) code result
    if {$code} { error $result }
    return $result
}

# ngspice

# One deck a corner, because every corner of cornerMOSlv.lib sets the same
# model parameters. Devices of one bias share their sources, and the deck
# runs one op for each temperature. The temperature is set after every reset,
# which drops it, and the temperature ngspice reports is checked against it.
proc corner_deck {corner} {
    global operating_points
    set biases {}
    set instances {}
    set temperatures [dict create]
    foreach op $operating_points {
        lassign $op device op_corner l vgs vds vsb temp
        if {$op_corner ne $corner} continue
        set bias [list $device $vgs $vds $vsb]
        if {$bias ni $biases} { lappend biases $bias }
        set instance [list {*}$bias $l]
        if {$instance ni $instances} { lappend instances $instance }
        dict lappend temperatures $temp [lsearch -exact $instances $instance]
    }

    set lines [list "operating points of the lookup check at corner $corner" ".lib cornerMOSlv.lib mos_$corner"]
    foreach bias $biases {
        lassign $bias device vgs vds vsb
        set node [lsearch -exact $biases $bias]
        set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
        lappend lines "vg$node g$node 0 [expr {$sign * $vgs}]" \
            "vd$node d$node 0 [expr {$sign * $vds}]" \
            "vb$node b$node 0 [expr {-$sign * $vsb}]"
    }
    foreach instance $instances {
        set node [lsearch -exact $biases [lrange $instance 0 3]]
        set device [lindex $instance 0]
        set l [lindex $instance 4]
        lappend lines "xm[lsearch -exact $instances $instance] d$node g$node 0 b$node $device w=5u l=${l}u ng=1 m=1"
    }
    lappend lines .control "set num_threads=1"
    dict for {temp numbers} $temperatures {
        lappend lines reset "option temp = $temp" "echo temperature $temp" op
        foreach number [lsort -integer -unique $numbers] {
            set device [lindex $instances $number 0]
            set prefix @n.xm$number.n$device
            lappend lines "print $prefix\[ids\] $prefix\[gm\] $prefix\[gds\]"
        }
    }
    lappend lines .endc .end
    return [list [join $lines \n]\n $instances]
}

proc run_corner {corner} {
    global env scratch
    lassign [corner_deck $corner] deck instances
    set folder [file join $scratch $corner]
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set fid [open [file join $folder deck.sp] w]
    puts -nonewline $fid $deck
    close $fid

    set here [pwd]
    cd $folder
    set code [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$code} { error "ngspice failed in $folder: $output" }
    return [parse_output $folder $output $instances]
}

# ids, gm and gds of every instance, keyed by its device, bias, L and the
# temperature of its op
proc parse_output {folder output instances} {
    set results [dict create]
    set temp ""
    set wanted {}
    set confirmed {}
    foreach line [split $output \n] {
        if {[regexp {^temperature (\S+)$} $line -> temp]} {
            lappend wanted $temp
            continue
        }
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> reported]} {
            if {$temp eq "" || abs($reported - $temp) > 1e-9} {
                error "ngspice in $folder ran at $reported C, $temp C wanted"
            }
            lappend confirmed $temp
        }
        if {[regexp {^@n\.xm([0-9]+)\.n\S+\[(ids|gm|gds)\] = (\S+)$} $line -> number name value]} {
            if {![string is double -strict $value]} { error "ngspice in $folder printed $line" }
            dict set results [list {*}[lindex $instances $number] $temp] [expr {$name eq "ids" ? "id" : $name}] $value
        }
    }
    if {$wanted eq "" || $confirmed ne $wanted} {
        error "ngspice in $folder reported no analysis for every temperature: $output"
    }
    return $results
}

# one ngspice run a corner, kept like the tables
proc simulate {device corner l vgs vds vsb temp} {
    global simulated
    if {![info exists simulated($corner)]} {
        set simulated($corner) [list [catch {run_corner $corner} result] $result]
    }
    lassign $simulated($corner) code result
    if {$code} { error $result }
    set key [list $device $vgs $vds $vsb $l $temp]
    if {![dict exists $result $key] || [dict size [dict get $result $key]] != 3} {
        error "no operating point of $device $corner at L = $l um, $temp C in the ngspice output"
    }
    return [dict get $result $key]
}

# errors of the lookup against ngspice, printed for the record; the misses of
# ID and gm beyond 1 % and of gds beyond its limit are returned
proc compare {device corner l vgs vds vsb temp {gds_limit 0.05}} {
    set simulated [simulate $device $corner $l $vgs $vds $vsb $temp]
    set point [::casmire::table::lookup [table $device $corner] 5 $l $vgs $vds $vsb $temp]
    set errors {}
    set misses {}
    foreach {name tolerance} [list id 0.01 gm 0.01 gds $gds_limit] {
        set error [expr {[dict get $point $name] / [dict get $simulated $name] - 1}]
        lappend errors [format "%s %+.2f %%" $name [expr {100 * $error}]]
        if {abs($error) > $tolerance} {
            lappend misses [format "%s table %.5g ngspice %.5g (%+.2f %%)" $name \
                [dict get $point $name] [dict get $simulated $name] [expr {100 * $error}]]
        }
    }
    lassign [expr {$device eq "sg13_lv_pmos" ? {VSG VSD VBS} : {VGS VDS VSB}}] gate drain body
    puts "$device $corner L $l $gate $vgs $drain $vds $body $vsb $temp C: [join $errors {, }]"
    return $misses
}

# lengths between the grid values below 0.5 um

foreach {name point} $points {
    lassign $point device corner l vgs vds vsb temp lower upper
    test lookup-ngspice-$name-refused "$device $corner at L = $l um is refused" -body {
        ::casmire::table::lookup [table $device $corner] 5 $l $vgs $vds $vsb $temp
    } -returnCodes error -match contains -result [list "$device $corner: L = $l um" \
        "between the grid values $lower and $upper um" "below 0.5 um"]
}

# interpolation at those lengths, with the bound lowered, still misses
set held $::casmire::table::grid_only_below
foreach {name point} $points {
    lassign $point device corner l vgs vds vsb temp lower upper
    test lookup-ngspice-$name-interpolated "$device $corner interpolated at L = $l um misses ngspice" -setup {
        set ::casmire::table::grid_only_below 0
    } -cleanup {
        set ::casmire::table::grid_only_below $held
    } -body {
        expr {[llength [compare $device $corner $l $vgs $vds $vsb $temp]] > 0}
    } -result 1
}

# the parser on output that must be refused

set instances {{sg13_lv_nmos 0.41 0.65 0.13 0.18}}
set good "temperature -40\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n@n.xm0.nsg13_lv_nmos\[ids\] = 6.331241e-06\n@n.xm0.nsg13_lv_nmos\[gm\] = 1.7e-04\n@n.xm0.nsg13_lv_nmos\[gds\] = 2.1e-06"

test lookup-ngspice-parse {a complete output gives the three values} -body {
    parse_output here $good $instances
} -result {{sg13_lv_nmos 0.41 0.65 0.13 0.18 -40} {id 6.331241e-06 gm 1.7e-04 gds 2.1e-06}}

test lookup-ngspice-parse-temperature {an op at 27 C where -40 C was set is refused} -body {
    parse_output here [string map {"TEMP = -40.000000" "TEMP = 27.000000"} $good] $instances
} -returnCodes error -match contains -result {{ran at 27.000000 C, -40 C wanted}}

test lookup-ngspice-parse-no-analysis {an output without its analysis line is refused} -body {
    parse_output here [join [lreplace [split $good \n] 1 1] \n] $instances
} -returnCodes error -match contains -result {{no analysis for every temperature}}

test lookup-ngspice-parse-garbled {a value that is not a number is refused} -body {
    parse_output here [string map {6.331241e-06 6.33e-0x} $good] $instances
} -returnCodes error -match contains -result {{printed @n.xm0.nsg13_lv_nmos[ids] = 6.33e-0x}}

test lookup-ngspice-missing-point {an operating point the decks do not hold is refused} -body {
    simulate sg13_lv_nmos ss 0.72 0.34 1.17 0.17 27
} -returnCodes error -match contains -result {{no operating point of sg13_lv_nmos ss at L = 0.72 um}}

test lookup-ngspice-missing-table {a table that is not built is refused by name} -body {
    table sg13_lv_nmos nokit
} -returnCodes error -match contains -result {{sg13_lv_nmos_nokit.tbl: no such table}}

# the grid lengths on either side

foreach {name point} $points {
    lassign $point device corner l vgs vds vsb temp lower upper
    foreach length [list $lower $upper] {
        test lookup-ngspice-$name-$length "$device $corner at the grid length $length um matches ngspice" -body {
            compare $device $corner $length $vgs $vds $vsb $temp
        } -result {}
    }
}

# a length above 0.5 um, interpolated

test lookup-ngspice-above {sg13_lv_nmos tt interpolated at L = 0.6 um matches ngspice} -body {
    compare {*}$above
} -result {}

# the drawn points, with gds held to 20 %

foreach {name point} $drawn {
    lassign $point device corner l vgs vds vsb temp
    test lookup-ngspice-drawn-$name "$device $corner at L = $l um, VDS = $vds V, $temp C matches ngspice" -body {
        compare $device $corner $l $vgs $vds $vsb $temp 0.20
    } -result {}
}

file delete -force $scratch
cleanupTests
