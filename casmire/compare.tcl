source [file join [file dirname [file normalize [info script]]] script.tcl]

namespace eval ::casmire::compare {
    # predicted figure, simulated figure, binding corner, tolerance and its kind
    variable pairs {
        gm_half_ms   gm.gm_half_ms      ss_hot_low   0.10 relative
        zin_100k_ohm zin.zin_100k_ohm   ss_hot_low   0.10 relative
        pm_deg       loop.pm_deg        ff_cold_high 3.0  absolute
        vn_10m_nv    noise.vn_10m_nv    ss_hot_low   0.10 relative
        idd_ma       supply.idd_ma      ff_hot_high  0.10 relative
    }
}

# one Tcl list of corner and figures a line, as the sizing's predicted
# variable or the benches' figures file hold them
proc ::casmire::compare::table {text what} {
    if {[catch {dict size $text}]} { error "$what is not a list of corners and figures" }
    dict for {corner figures} $text {
        if {[catch {dict size $figures}]} { error "$what: the figures of $corner are not a list of names and values" }
    }
    return $text
}

proc ::casmire::compare::predicted {path} {
    set result [dict get [::casmire::script::variables $path predicted] predicted]
    return [table $result "$path predicted"]
}

proc ::casmire::compare::simulated {path} {
    if {![file exists $path]} { error "$path: no such figures file (run make benches)" }
    set fid [open $path]
    set text [read $fid]
    close $fid
    return [table $text $path]
}

# one row a pair: predicted, simulated, error and the verdict; a figure that
# is missing on either side is a miss, never a pass
proc ::casmire::compare::rows {predicted simulated} {
    variable pairs
    set rows {}
    foreach {mine theirs corner tolerance kind} $pairs {
        set want ""
        set got ""
        if {[dict exists $predicted $corner $mine]} { set want [dict get $predicted $corner $mine] }
        if {[dict exists $simulated $corner $theirs]} { set got [dict get $simulated $corner $theirs] }
        if {$want eq "" || $got eq ""} {
            lappend rows [list $mine $corner $want $got "" miss "not [expr {$want eq "" ? "predicted" : "simulated"}]"]
            continue
        }
        foreach value [list $want $got] {
            if {![string is double -strict $value]} { error "$mine at $corner: $value is not a number" }
        }
        if {$kind eq "relative"} {
            if {$got == 0} { error "$theirs at $corner is zero" }
            set error [expr {($want - $got) / abs($got)}]
        } else {
            set error [expr {$want - $got}]
        }
        set verdict [expr {abs($error) > $tolerance ? "miss" : "held"}]
        lappend rows [list $mine $corner $want $got $error $verdict ""]
    }
    return $rows
}
