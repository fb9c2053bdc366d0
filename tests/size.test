package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases size]
source [file join $root casmire size.tcl]

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_size_[pid]]
file mkdir $folder

set spec [::casmire::spec::read [file join $cases zin_unreachable.limits.toml]]
set choices [::casmire::size::choices [file join $cases small.tcl]]

proc read_text {path} {
    set fid [open $path]
    set text [read $fid]
    close $fid
    return $text
}

proc write_text {path text} {
    set fid [open $path w]
    puts -nonewline $fid $text
    close $fid
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance}
}

# the six tables, loaded by the first test that needs them
proc tables {} {
    global root memo
    if {![info exists memo(tables)]} {
        set result [dict create]
        foreach process {tt ss ff} {
            foreach {type device} {n sg13_lv_nmos p sg13_lv_pmos} {
                set path [file join $root build tables ${device}_$process.bin]
                dict set result $process $type [::casmire::table::load $path -device $device -corner $process]
            }
        }
        set memo(tables) $result
    }
    return $memo(tables)
}

# the installed sizes at ff_hot_high, as {context op}
proc hot_point {} {
    global root spec choices memo
    if {![info exists memo(hot)]} {
        set child [interp create -safe]
        try {
            interp eval $child [read_text [file join $root design tia sizing.tcl]]
            set sizes [interp eval $child {set sizes}]
        } finally {
            interp delete $child
        }
        set memo(hot) [::casmire::size::evaluate $spec $choices [tables] $sizes [::casmire::spec::corner $spec ff_hot_high]]
    }
    return $memo(hot)
}

# hand-made half circuit

# one transconductance: the mirror gives nothing and the cascode is so strong
# that the folding node passes all of gm1a
proc elements {gm ro rf {cf 1e-18} {ci 1e-18} {co 1e-18}} {
    return [dict create rf $rf rs 1e12 cf $cf c1 1e-18 c2 1e-18 c3 1e-18 cs 1e-18 \
        gd 1e-3 cd 1e-18 gm3a 0.0 gm1a $gm gm1b 1e-3 yc 1e9 gx 1e-4 cx 1e-18 \
        go [expr {1.0 / $ro}] ro $ro ci $ci co $co noise {} flicker {}]
}

proc product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc sum {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# KCL at the input, yi vin + yf (vin - vout) = 1, and at the output,
# gm vin + yo vout + yf (vout - vin) = 0, give
# vin = (yo + yf) / ((yi + yf) (yo + yf) - yf (yf - gm))
proc nodal_zin {gm ro rf cf ci co frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set yf [list [expr {1.0 / $rf}] [expr {$w * $cf}]]
    set yi [list 0.0 [expr {$w * $ci}]]
    set yo [list [expr {1.0 / $ro}] [expr {$w * $co}]]
    set out [sum $yo $yf]
    set across [product $yf [sum $yf [list [expr {-$gm}] 0.0]]]
    set determinant [sum [product [sum $yi $yf] $out] [list [expr {-[lindex $across 0]}] [expr {-[lindex $across 1]}]]]
    set vin [quotient $out $determinant]
    return [expr {2 * hypot([lindex $vin 0], [lindex $vin 1])}]
}

test size-zin-hand {|Zin| at 100 kHz equals 2 (RF + Ro) / (1 + gm Ro) within 0.5 %} -body {
    set closed [expr {2 * (1330.0 + 30e3) / (1 + 25e-3 * 30e3)}]
    near [::casmire::tia::impedance [elements 25e-3 30e3 1330.0] 100e3] $closed 0.005
} -result 1

test size-zin-mirror {the mirrored half alone counts gm3a / gd times gm1b} -body {
    set mirrored [dict replace [elements 0.0 30e3 1330.0] gm3a 3e-3 gd 1e-3 gm1b 8e-3]
    set closed [expr {2 * (1330.0 + 30e3) / (1 + 24e-3 * 30e3)}]
    near [::casmire::tia::impedance $mirrored 100e3] $closed 0.005
} -result 1

test size-loop-gain-hand {the loop gain at 1 kHz equals gm Ro within 0.5 %} -body {
    near [::casmire::tia::cabs [::casmire::tia::loop_gain [elements 25e-3 30e3 1330.0] 1e3]] 750.0 0.005
} -result 1

test size-zin-feedback-cap {|Zin| at 20 MHz with Cf equals the nodal solution within 0.5 %, and Cf moves it by more than 10 %} -body {
    set model [::casmire::tia::impedance [elements 25e-3 30e3 1330.0 3e-12 4e-12 140e-12] 20e6]
    set hand [nodal_zin 25e-3 30e3 1330.0 3e-12 4e-12 140e-12 20e6]
    set without [nodal_zin 25e-3 30e3 1330.0 0.0 4e-12 140e-12 20e6]
    list [near $model $hand 0.005] [expr {abs($hand / $without - 1) > 0.1}]
} -result {1 1}

# input pair inside the VSB grid

test size-vsb-ff-hot-high {the installed input halves sit inside the VSB grid at ff_hot_high, by the reported VSB and by the tail nodes} -body {
    lassign [hot_point] context op
    lmap {name node} {M1a tail_a M1b tail_b} {
        set vsb [dict get $op devices $name vsb]
        set source [dict get $op nodes $node]
        expr {$vsb >= 0 && $vsb <= 0.8 && $source >= 0 && $source <= 0.8}
    }
} -result {1 1}

test size-lookup-off-grid {a lookup at VSB = 0.85 V is refused with the device, corner and coordinate} -body {
    ::casmire::table::lookup [dict get [tables] ff n] 10 0.26 0.3 0.5 0.85 125
} -returnCodes error -match regexp -result {^sg13_lv_nmos ff: vsb = 0.85 is outside the grid}

test size-model-off-grid {the model's lookup of an operating point (strict) at VSB = 0.85 V is refused with the device, corner and coordinate} -body {
    lassign [hot_point] context op
    ::casmire::tia::at $context M1a 0.3 0.5 0.85 1
} -returnCodes error -match regexp -result {sg13_lv_nmos ff: vsb = 0.85 is outside the grid}

test size-model-trial-clamped {a solver's trial point outside the grid is taken at the edge, not refused} -body {
    lassign [hot_point] context op
    dict get [::casmire::tia::at $context M1a 0.3 0.5 0.85] vsb
} -result 0.8

# worst and first picks

test size-supply-corner-temperature {at equal VDD the hotter corner binds the supply, in both orders} -body {
    set cold {name cold vdd 1.32 temp -40}
    set hot {name hot vdd 1.32 temp 125}
    list [dict get [::casmire::size::supply_corner [list $cold $hot]] name] \
        [dict get [::casmire::size::supply_corner [list $hot $cold]] name]
} -result {hot hot}

test size-supply-corner-vdd {the highest VDD binds the supply ahead of temperature, in both orders} -body {
    set high {name high vdd 1.32 temp -40}
    set low {name low vdd 1.08 temp 125}
    list [dict get [::casmire::size::supply_corner [list $high $low]] name] \
        [dict get [::casmire::size::supply_corner [list $low $high]] name]
} -result {high high}

test size-supply-corner-vdd-close {a corner 0.12 V higher binds the supply even when it is 165 C colder, in both orders} -body {
    set high {name high vdd 1.32 temp -40}
    set typical {name typical vdd 1.2 temp 125}
    list [dict get [::casmire::size::supply_corner [list $high $typical]] name] \
        [dict get [::casmire::size::supply_corner [list $typical $high]] name]
} -result {high high}

test size-ordered {the corners are taken hot first and low supply first, from either order} -body {
    set corners [dict get $spec corners]
    lmap given [list $corners [lreverse $corners]] {
        lmap corner [::casmire::size::Ordered $given] {dict get $corner name}
    }
} -result {{ss_hot_low ff_hot_high tt ss_cold_low ff_cold_high} {ss_hot_low ff_hot_high tt ss_cold_low ff_cold_high}}

test size-failed-first {with two failed checks the first in the list is named, in both orders} -body {
    set zin {zin_100k zin_100k_ohm max 95 100}
    set gain {dc_gain dc_gain_db min 48 45}
    set figures {zin_100k_ohm 96 dc_gain_db 47 least_margin_mv 100 least_device Mn1}
    list [::casmire::size::failed [list $zin $gain] $figures 0.050] \
        [::casmire::size::failed [list $gain $zin] $figures 0.050] \
        [::casmire::size::failed [list $zin $gain] {zin_100k_ohm 94 dc_gain_db 49 least_margin_mv 100 least_device Mn1} 0.050]
} -result {{zin_100k 96} {dc_gain 47} {}}

test size-failed-saturation {a least margin just under 50 mV fails and just over it passes} -body {
    list [::casmire::size::failed {} {least_margin_mv 49.9 least_device Mn1} 0.050] \
        [::casmire::size::failed {} {least_margin_mv 50.1 least_device Mn1} 0.050]
} -result {{{saturation of Mn1} 49.9} {}}

# the two devices go ahead of the others, first in the order given
proc least {first second} {
    lassign [hot_point] context op
    set devices [dict get $op devices]
    set moved [dict create]
    foreach pair [list $first $second] {
        lassign $pair name margin
        dict set moved $name [dict replace [dict get $devices $name] margin $margin]
    }
    dict for {name point} $devices {
        if {![dict exists $moved $name]} { dict set moved $name $point }
    }
    dict set op devices $moved
    lassign [::casmire::size::failed {} [::casmire::tia::figures $context $op] 0.050] reason value
    return [list $reason [format %.1f $value]]
}

test size-least-margin {the least of two unequal saturation margins is named, in both orders} -body {
    list [least {Mn1 -0.010} {Mk1 -0.020}] [least {Mk1 -0.020} {Mn1 -0.010}] \
        [least {Mn1 -0.020} {Mk1 -0.010}] [least {Mk1 -0.010} {Mn1 -0.020}]
} -result {{{saturation of Mk1} -20.0} {{saturation of Mk1} -20.0} {{saturation of Mn1} -20.0} {{saturation of Mn1} -20.0}}

# margins of the checks

test size-checks-margins {the alternate predictions are held to the row's limit and the others to the tool's margin} -body {
    set expected {
        zin_100k zin_100k_ohm max 9.5 10
        zin_100k zin_100k_alt_ohm max 10 10
        supply_current idd_ma max 2.955 3
        dc_gain dc_gain_db min 48 45
        dc_gain dc_gain_alt_db min 45 45
        phase_margin pm_deg min 58 55
        noise_10m vn_10m_nv max 3.8 4
        zin_ratio zin_ratio_db min 21 20
    }
    set checks [::casmire::size::checks $spec $choices]
    set wrong {}
    if {[llength $checks] * 5 != [llength $expected]} { return "[llength $checks] checks" }
    foreach check $checks {row figure sense bound limit} $expected {
        lassign $check got_row got_figure got_sense got_bound got_limit
        if {$got_row ne $row || $got_figure ne $figure || $got_sense ne $sense
                || abs($got_bound - $bound) > 1e-9 || abs($got_limit - $limit) > 1e-9} {
            lappend wrong $check
        }
    }
    set wrong
} -result {}

test size-checks-just-past {each figure fails just past its own bound and passes just inside it} -body {
    set checks [::casmire::size::checks $spec $choices]
    set good {zin_100k_ohm 9.0 zin_100k_alt_ohm 9.0 idd_ma 2.5 dc_gain_db 50 dc_gain_alt_db 50
        pm_deg 60 vn_10m_nv 3.0 zin_ratio_db 22 least_margin_mv 100 least_device Mn1}
    lmap {figure value} {
        zin_100k_ohm 9.49 zin_100k_ohm 9.51 zin_100k_alt_ohm 9.99 zin_100k_alt_ohm 10.01
        dc_gain_db 48.1 dc_gain_db 47.9 dc_gain_alt_db 45.1 dc_gain_alt_db 44.9
    } {
        ::casmire::size::failed $checks [dict replace $good $figure $value] 0.050
    }
} -result {{} {zin_100k 9.51} {} {zin_100k 10.01} {} {dc_gain 47.9} {} {dc_gain 44.9}}

# search against limits out of reach

proc unreachable {} {
    global spec choices folder memo
    if {![info exists memo(unreachable)]} {
        set channel [open [file join $folder search.log] w]
        try {
            set memo(unreachable) [::casmire::size::search $spec $choices [tables] $channel]
        } finally {
            close $channel
        }
    }
    return $memo(unreachable)
}

test size-search-unmet {a Zin limit of 10 ohm leaves the search unmet, with zin_100k named at the first corner tried} -body {
    set result [unreachable]
    set best [dict get $result best [list zin_100k ss_hot_low]]
    list [dict get $result status] [dict keys [dict get $result reasons]] [dict get $result tried] \
        [llength $best] [expr {[tcl::mathfunc::min {*}$best] > 10}] \
        [string trim [read_text [file join $folder search.log]]]
} -result {unmet {{zin_100k ss_hot_low}} 2 2 1 {2 candidates in 1 groups, 2 ranked by the supply at ff_hot_high}}

proc quiet_search {spec} {
    global choices
    set channel [open /dev/null w]
    try {
        return [::casmire::size::search $spec $choices [tables] $channel]
    } finally {
        close $channel
    }
}

proc with_zin_max {spec max} {
    dict set spec specs [lmap row [dict get $spec specs] {
        if {[dict get $row name] eq "zin_100k"} { dict set row max $max }
        set row
    }]
    return $spec
}

# the least Zin limit that some candidate meets at every corner, from the
# figures predicted with the tool's margin on the table prediction
proc reach {} {
    global spec choices memo
    if {![info exists memo(reach)]} {
        set margin [dict get $choices margins zin_100k]
        set compensation [dict create c2_units [lindex [dict get $choices compensation c2_units] 0] \
            feedback_side [lindex [dict get $choices compensation feedback_side] 0]]
        set reached ""
        foreach candidate [::casmire::size::candidates [dict get $choices search]] {
            set design [::casmire::size::design $choices $candidate $compensation]
            set worst 0.0
            dict for {corner entry} [::casmire::size::predict $spec $choices [tables] $design] {
                set worst [expr {max($worst, [dict get $entry figures zin_100k_ohm] / (1 - $margin),
                    [dict get $entry figures zin_100k_alt_ohm])}]
            }
            if {$reached eq "" || $worst < $reached} { set reached $worst }
        }
        set memo(reach) $reached
    }
    return $memo(reach)
}

test size-search-just-past {a Zin limit 0.1 % under the best candidate's reach leaves the search unmet on zin_100k} -body {
    set result [quiet_search [with_zin_max $spec [expr {[reach] * 0.999}]]]
    list [dict get $result status] [lsort -unique [lmap key [dict keys [dict get $result reasons]] {lindex $key 0}]]
} -result {unmet zin_100k}

test size-search-just-inside {a Zin limit 0.1 % over the best candidate's reach is met} -body {
    set result [quiet_search [with_zin_max $spec [expr {[reach] * 1.001}]]]
    dict get $result status
} -result met

# bin/casmire reads fixed paths under its own root, so it is run from a copy
# of the tool with the cases in place of the specification and the choices,
# and the tables linked in
proc command_tree {name missing} {
    global root cases folder
    set tree [file join $folder $name]
    foreach part {bin casmire signoff design/tia build/tables} { file mkdir [file join $tree $part] }
    file copy [file join $root bin casmire] [file join $tree bin casmire]
    foreach path [glob -directory [file join $root casmire] *.tcl] { file copy $path [file join $tree casmire] }
    file copy [file join $cases zin_unreachable.limits.toml] [file join $tree signoff tia.limits.toml]
    file copy [file join $cases small.tcl] [file join $tree design tia choices.tcl]
    foreach cell {tia tia_pair} { file copy [file join $root design tia $cell.sch] [file join $tree design tia] }
    foreach process {tt ss ff} {
        foreach device {sg13_lv_nmos sg13_lv_pmos} {
            if {"${device}_$process" eq $missing} continue
            foreach extension {bin tbl} {
                set table ${device}_$process.$extension
                file link -symbolic [file join $tree build tables $table] [file join $root build tables $table]
            }
        }
    }
    return $tree
}

proc size_command {tree} {
    set status [catch {exec [info nameofexecutable] [file join $tree bin casmire] size tia 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { set code "not run: $output" }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

test size-command-unmet {bin/casmire size tia exits 1 and prints the row, the corner and the best figure of the search} -body {
    set tree [command_tree unmet ""]
    lassign [size_command $tree] code output
    set row [regexp {no candidate meets the specification: zin_100k at (\S+) ruled out} $output -> corner]
    set figure [regexp {best figure reached for zin_100k at (\S+): (\S+) to (\S+)} $output -> at low high]
    set best [dict get [unreachable] best [list zin_100k ss_hot_low]]
    list $code $row $corner $figure $at [expr {$low == [format %.4g [tcl::mathfunc::min {*}$best]]}] \
        [file exists [file join $tree build sizing]]
} -result {1 1 ss_hot_low 1 ss_hot_low 1 0}

test size-command-missing-table {bin/casmire size tia exits 1 naming a table that is missing} -body {
    set tree [command_tree missing sg13_lv_pmos_ff]
    lassign [size_command $tree] code output
    list $code [regexp {casmire size tia: \S*sg13_lv_pmos_ff\.bin: no such binary table} $output]
} -result {1 1}

# missing and garbled inputs

test size-table-missing {a table that does not exist is refused by name} -body {
    ::casmire::table::load [file join $folder nowhere sg13_lv_nmos_tt.bin] -device sg13_lv_nmos -corner tt
} -returnCodes error -match glob -result {*nowhere/sg13_lv_nmos_tt.bin: no such binary table*}

# a copy of the small choices with one piece of text replaced
proc garbled {name from to} {
    global cases folder
    set text [read_text [file join $cases small.tcl]]
    if {[string first $from $text] < 0} { error "small.tcl holds no \"$from\"" }
    set path [file join $folder $name.tcl]
    write_text $path [string map [list $from $to] $text]
    return $path
}

test size-choices-missing {a choices file that does not exist is refused} -body {
    ::casmire::size::choices [file join $folder nowhere.tcl]
} -returnCodes error -match glob -result {*nowhere.tcl: no such choices file}

test size-choices-brace {an unterminated brace is refused} -body {
    ::casmire::size::choices [garbled brace "replica 1.5\}" "replica 1.5"]
} -returnCodes error -match glob -result {*brace.tcl: missing close-brace}

test size-choices-unknown {an unknown variable is refused by name} -body {
    ::casmire::size::choices [garbled unknown "set finger 5" "set finger 5\nset fingers 5"]
} -returnCodes error -match glob -result {*unknown.tcl: unknown choice fingers}

test size-choices-search-entry {a missing search entry is refused by name} -body {
    ::casmire::size::choices [garbled entry "    mirror_density {0.7e-6}\n" ""]
} -returnCodes error -match glob -result {*entry.tcl: search has no mirror_density}

test size-choices-search-value {a search value that is not a number is refused} -body {
    ::casmire::size::choices [garbled value "split {2.0}" "split {2.0 two}"]
} -returnCodes error -match glob -result {*value.tcl: search split holds two, not a positive number}

test size-choices-exec {a command the safe interpreter does not offer is refused} -body {
    ::casmire::size::choices [garbled exec "set topology recycling" "set topology \[exec ls\]"]
} -returnCodes error -match glob -result {*exec.tcl: invalid command name "exec"}

# sizing.tcl text

set made {
    candidate {mirrored_fingers 160 split 2.0 mirrored_tail 30 tail_voltage 0.24 mirror_density 0.7e-6}
    compensation {c2_units 8 feedback_side 75}
    design {
        M1a {cell tia_pair type sg13_lv_nmos w 1600.0 l 0.26 ng 320 m 1}
        Rv {cell tia type rppd w 1 l 23.08 b 0 m 1}
        C2 {cell tia type cap_cmim w 75 l 75 m 8}
    }
    corners {
        tt {figures {zin_100k_ohm 62.147 least_device Mn1} op {devices {M1a {vgs 0.297 vds 0.6472 vsb 0.3136 id 1e-3}}}}
        ff_hot_high {figures {zin_100k_ohm 84.16 least_device Mn1} op {devices {M1a {vgs 0.1553 vds 0.7061 vsb 0.3258 id 1e-3}}}}
    }
}

test size-sizing-text-repeat {two calls give the same text} -body {
    string equal [::casmire::size::sizing_text $made a.toml b.tcl] [::casmire::size::sizing_text $made a.toml b.tcl]
} -result 1

test size-sizing-text-back {the text runs in a safe interpreter and gives back the sizes, candidate and compensation} -body {
    set child [interp create -safe]
    interp eval $child [::casmire::size::sizing_text $made a.toml b.tcl]
    set sizes [interp eval $child {set sizes}]
    set wrong {}
    if {[lsort [dict keys $sizes]] ne [lsort [dict keys [dict get $made design]]]} { lappend wrong [dict keys $sizes] }
    dict for {name size} [dict get $made design] {
        dict for {key value} $size {
            set got [expr {[dict exists $sizes $name $key] ? [dict get $sizes $name $key] : "none"}]
            if {[string is double -strict $value] ? !([string is double -strict $got] && $got == $value) : $got ne $value} {
                lappend wrong "$name $key $got"
            }
        }
    }
    foreach name {candidate compensation} {
        if {[interp eval $child [list set $name]] ne [dict get $made $name]} { lappend wrong $name }
    }
    interp delete $child
    set wrong
} -result {}

# the least supply among the candidates met near the first

proc fake_try {outcomes candidate} {
    lappend ::tried $candidate
    set outcome [dict get $outcomes $candidate]
    if {$outcome eq "unmet"} {
        return [dict create status unmet failure [list zin_100k ss_hot_low 101]]
    }
    return [dict create status met candidate $candidate corners [dict create hot [dict create figures [dict create idd_ma $outcome]]]]
}

proc pick {ranked outcomes {window 0.005}} {
    set ::tried {}
    lassign [::casmire::size::Pick $ranked [list fake_try $outcomes] {} hot $window] chosen failures
    list [expr {$chosen eq "" ? "none" : [dict get $chosen candidate]}] $::tried [llength $failures]
}

test size-pick-least-both-orders {of two candidates met in the window the lesser supply is taken, in both orders} -body {
    list [pick {{2.800 a} {2.801 b}} {a 2.81 b 2.80}] [pick {{2.800 b} {2.801 a}} {a 2.81 b 2.80}]
} -result {{b {a b} 0} {b {b a} 0}}

test size-pick-window-edge {a rank just inside the window is tried and one just past it is not} -body {
    list [pick {{2.0 a} {2.0099 b}} {a 2.1 b 2.0}] [pick {{2.0 a} {2.0101 b}} {a 2.1 b 2.0}]
} -result {{b {a b} 0} {a a 0}}

test size-pick-failures {candidates refused before the first met are counted and skipped} -body {
    pick {{1.9 x} {1.95 y} {2.0 a}} {x unmet y unmet a 2.1}
} -result {a {x y a} 2}

test size-pick-none {no candidate met gives none and every failure} -body {
    pick {{1.9 x} {2.0 y}} {x unmet y unmet}
} -result {none {x y} 2}

cleanupTests
file delete -force $folder
