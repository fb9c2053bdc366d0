# device table on a tiny grid whose columns follow closed forms at W = 5 um,
# so that interpolated values can be worked out by hand
#   id   1e-6 exp(10 (vgs - 0.2) + (vds - 0.2) - 2 vsb - 3 (l - 0.2) + 0.01 (temp - 27))
#   cgg  1e-15 (1 + 2 vgs + 0.5 vds + vgs vds + 0.3 vsb + l + 0.01 temp)
#   gm   ratio * id, with one ratio for each gate point
#   gmb  1e-6 (vgs - 0.4), which is not positive at the two lowest gate points
#   vdss 0.1 + 0.2 (vgs - 0.2) + 0.05 vds + 0.02 vsb + 0.1 (l - 0.2) + 0.0005 (temp - 27)

namespace eval ::small {
    variable grid {
        temp {27 127}
        l {0.2 0.4}
        vsb {0 0.4}
        vds {0.2 0.6 1.0}
        vgs {0.2 0.4 0.6 0.8}
    }
    variable ratios {20 30 10 5}
}

proc ::small::point {vgs vds vsb l temp ratio} {
    set id [expr {1e-6 * exp(10 * ($vgs - 0.2) + ($vds - 0.2) - 2 * $vsb - 3 * ($l - 0.2) + 0.01 * ($temp - 27))}]
    set gm [expr {$ratio * $id}]
    set gds [expr {0.05 * $id}]
    set gmb [expr {1e-6 * ($vgs - 0.4)}]
    set cgg [expr {1e-15 * (1 + 2 * $vgs + 0.5 * $vds + $vgs * $vds + 0.3 * $vsb + $l + 0.01 * $temp)}]
    set cgs [expr {0.6 * $cgg}]
    set cgd [expr {0.1 * $cgg}]
    set cdd [expr {0.2 * $cgg}]
    set vth [expr {0.3 + 0.1 * $vsb + 0.05 * ($l - 0.2) - 0.001 * ($temp - 27)}]
    set sid [expr {1e-18 * $id}]
    set sfl [expr {1e-12 * $id}]
    set vdss [expr {0.1 + 0.2 * ($vgs - 0.2) + 0.05 * $vds + 0.02 * $vsb + 0.1 * ($l - 0.2) + 0.0005 * ($temp - 27)}]
    return [list $id $gm $gds $gmb $cgg $cgs $cgd $cdd $vth $sid $sfl $vdss]
}

proc ::small::table {args} {
    variable grid
    variable ratios
    set options [dict create -device sg13_lv_nmos -corner tt -models "" -ratios $ratios]
    foreach {option value} $args {
        if {![dict exists $options $option]} { error "unknown option $option" }
        dict set options $option $value
    }
    set models [dict get $options -models]
    if {$models eq ""} { set models [::casmire::table::models_checksum] }
    set device [dict get $options -device]
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set gates [dict get $grid vgs]
    set gain [dict get $options -ratios]
    if {[llength $gain] != [llength $gates]} { error "one ratio a gate point is needed" }

    set lines [list "casmire device table 1" "kit ihp-sg13g2" "device $device" \
        "corner [dict get $options -corner]" "models $models" "width_um 5" "fingers 1"]
    dict for {name values} $grid { lappend lines "grid $name $values" }
    lappend lines "order [dict keys $grid]" \
        "columns sweep id gm gds gmb cgg cgs cgd cdd vth sid sfl vdss" data

    foreach temp [dict get $grid temp] {
        foreach l [dict get $grid l] {
            foreach vsb [dict get $grid vsb] {
                foreach vds [dict get $grid vds] {
                    foreach vgs $gates ratio $gain {
                        set row [list [expr {$sign * $vgs}]]
                        foreach value [point $vgs $vds $vsb $l $temp $ratio] {
                            lappend row [format %.12g $value]
                        }
                        lappend lines [join $row " "]
                    }
                }
            }
        }
    }
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [lassign $argv output]
    if {$output eq "" || [llength $options] % 2} {
        puts stderr "usage: tclsh small.tcl OUTPUT ?-device D? ?-corner C? ?-models SUM? ?-ratios {R R R R}?"
        exit 2
    }
    if {![dict exists $options -models]} {
        source [file join [file dirname [file normalize [info script]]] .. .. .. casmire table.tcl]
    }
    set fid [open $output w]
    puts -nonewline $fid [::small::table {*}$options]
    close $fid
}
