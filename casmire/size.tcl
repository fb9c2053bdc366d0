source [file join [file dirname [file normalize [info script]]] tia.tcl]
source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval ::casmire::size {
    variable choice_names {topology mirror_ratio finger wiring_farad length search density compensation margins saturation_exceptions diodes fixed common_mode}
    variable search_names {mirrored_fingers split mirrored_tail tail_voltage mirror_density}
    variable reference 20e-6
    # the search entries that set the supply current
    variable group_keys {split mirrored_tail tail_voltage}
}

# choices

# the file runs in a safe interpreter and may only set the known variables
proc ::casmire::size::choices {path} {
    variable choice_names
    variable search_names
    if {![file exists $path]} { error "$path: no such choices file" }
    set fid [open $path]
    set text [read $fid]
    close $fid
    set child [interp create -safe]
    set before [interp eval $child {info vars}]
    set status [catch {interp eval $child $text} message]
    if {$status} {
        interp delete $child
        error "$path: $message"
    }
    set result [dict create]
    foreach name [interp eval $child {info vars}] {
        if {$name ni $choice_names && $name ni $before} {
            interp delete $child
            error "$path: unknown choice $name"
        }
    }
    foreach name $choice_names {
        if {![interp eval $child [list info exists $name]]} {
            interp delete $child
            error "$path: choice $name is missing"
        }
        dict set result $name [interp eval $child [list set $name]]
    }
    interp delete $child

    if {[dict get $result topology] ne "recycling"} { error "$path: topology [dict get $result topology] is not sized by this tool" }
    foreach name {mirror_ratio finger wiring_farad} {
        set value [dict get $result $name]
        if {![string is double -strict $value] || !($value > 0)} { error "$path: $name of $value is not a positive number" }
    }
    if {[catch {dict size [dict get $result search]}]} { error "$path: search is not a list of names and values" }
    foreach name $search_names {
        if {![dict exists $result search $name]} { error "$path: search has no $name" }
        foreach value [dict get $result search $name] {
            if {![string is double -strict $value] || !($value > 0)} {
                error "$path: search $name holds $value, not a positive number"
            }
        }
        if {[llength [dict get $result search $name]] == 0} { error "$path: search $name is empty" }
    }
    foreach group {input mirror cascode sink tail} {
        if {![dict exists $result length $group]} { error "$path: no length for $group" }
    }
    foreach group {cascode nmos_cascode nmos_bias sink} {
        if {![dict exists $result density $group]} { error "$path: no density for $group" }
    }
    foreach key {c2_units feedback_side} {
        if {![dict exists $result compensation $key] || [llength [dict get $result compensation $key]] == 0} {
            error "$path: compensation has no $key"
        }
    }
    dict for {name size} [dict get $result fixed] {
        foreach key {cell type w l m} {
            if {![dict exists $size $key]} { error "$path: fixed $name has no $key" }
        }
    }
    return $result
}

# design of one candidate

proc ::casmire::size::fingers {current density finger} {
    return [expr {max(1, int(round($current / ($density * $finger))))}]
}

proc ::casmire::size::mos {cell type fingers finger l {m 1}} {
    return [dict create cell $cell type $type w [expr {$fingers * $finger}] l $l ng $fingers m $m]
}

# length of the rppd that drops the wanted voltage with copies of the reference current
# at the typical corner
proc ::casmire::size::resistor_length {width bends voltage {copies 1}} {
    variable reference
    set low 1.0
    set high 400.0
    for {set step 0} {$step < 50} {incr step} {
        set length [expr {($low + $high) / 2}]
        if {[::casmire::passive::rppd $width $length $bends typical 27] * $copies * $reference > $voltage} {
            set high $length
        } else {
            set low $length
        }
    }
    return [expr {round(($low + $high) / 2 * 100) / 100.0}]
}

proc ::casmire::size::design {choices candidate compensation} {
    variable reference
    set finger [dict get $choices finger]
    set k [dict get $choices mirror_ratio]
    set length [dict get $choices length]
    set density [dict get $choices density]
    dict with candidate {}

    set mirrored $mirrored_fingers
    set direct [expr {int(round($split * $mirrored))}]
    set tail_b $mirrored_tail
    set tail_a [expr {int(round($split * $tail_b))}]
    set ib [expr {$tail_b * $reference / 2}]
    set ia [expr {$tail_a * $reference / 2}]
    set ic [expr {$k * $ib - $ia}]
    if {$ic <= 0} { error "split $split leaves the output branch no current" }

    set design [dict get $choices fixed]
    foreach name {M1a M2a} { dict set design $name [mos tia_pair sg13_lv_nmos $direct $finger [dict get $length input]] }
    foreach name {M1b M2b} { dict set design $name [mos tia_pair sg13_lv_nmos $mirrored $finger [dict get $length input]] }
    set unit [fingers $ib $mirror_density $finger]
    foreach name {M3b M4b} { dict set design $name [mos tia sg13_lv_pmos $unit $finger [dict get $length mirror]] }
    foreach name {M3a M4a} { dict set design $name [mos tia sg13_lv_pmos $unit $finger [dict get $length mirror] $k] }
    set cascode [dict get $density cascode]
    foreach name {Mcb1 Mcb2} {
        dict set design $name [mos tia sg13_lv_pmos [fingers $ib $cascode $finger] $finger [dict get $length cascode]]
    }
    foreach name {Mc1 Mc2} {
        dict set design $name [mos tia sg13_lv_pmos [fingers $ic $cascode $finger] $finger [dict get $length cascode]]
    }
    foreach name {Mn1 Mn2} {
        dict set design $name [mos tia sg13_lv_nmos [fingers $ic [dict get $density nmos_cascode] $finger] \
            $finger [dict get $length cascode]]
    }
    set sink [fingers $ic [dict get $density sink] $finger]
    foreach name {Mk1 Mk2} {
        dict set design $name [mos tia sg13_lv_nmos $sink $finger [dict get $length sink]]
    }

    # the loop's diode runs at the sinks' density with half the loop's tail
    # current, so that the pair sits balanced when the sinks carry the branch
    set loop_tail [expr {[dict get $design Mct m] * [dict get $design Mct w] / [dict get $design Mr w] * $reference}]
    dict set design Md [mos tia sg13_lv_nmos [fingers [expr {$loop_tail / 2}] [dict get $density sink] $finger] \
        $finger [dict get $length sink]]
    set tail_unit [dict get $design Mr]
    dict set design Mta [dict replace $tail_unit m $tail_a]
    dict set design Mtb [dict replace $tail_unit m $tail_b]

    # VCM replica at the mirrored half's current density
    dict with choices common_mode {
        dict set design Mv [mos tia sg13_lv_nmos [expr {max(1, int(round($mirrored * $reference / $ib / $replica)))}] \
            $finger [dict get $length input]]
        dict set design Rv [dict create cell tia type rppd w $w l [resistor_length $w $b $tail_voltage 2] b $b m 1]
    }

    # the replica NMOS cascode at the cascodes' density
    set copy [expr {[dict get $design Mps w] / [dict get $design Mpd w] * $reference}]
    dict set design Mbn [mos tia sg13_lv_nmos [fingers $copy [dict get $density nmos_bias] $finger] \
        $finger [dict get $length cascode]]

    dict with compensation {
        dict set design C2 [dict create cell tia type cap_cmim w 75 l 75 m $c2_units]
        foreach name {Cf1 Cf2} {
            dict set design $name [dict create cell tia type cap_cmim w $feedback_side l $feedback_side m 1]
        }
    }
    return $design
}

# predicted rows against the specification

# each predicted figure that a binding row names, with the tool's margin;
# the rows that the model does not predict are left to simulation
proc ::casmire::size::checks {spec choices} {
    set margins [dict get $choices margins]
    set checks {}
    foreach {row figures kind} {
        zin_100k {zin_100k_ohm zin_100k_alt_ohm} relative
        supply_current {idd_ma} relative
        dc_gain {dc_gain_db dc_gain_alt_db} absolute
        phase_margin {pm_deg} absolute
        noise_10m {vn_10m_nv} relative
        zin_ratio {zin_ratio_db} absolute
    } {
        set entry [::casmire::spec::row $spec $row]
        lassign [::casmire::spec::limit $entry] min max
        set margin [dict get $margins $row]
        foreach figure $figures {
            # the alternate prediction is already a pessimistic one, so it is held to the limit itself
            if {[string match *_alt_* $figure]} { set margin 0.0 }
            if {$max ne ""} {
                set bound [expr {$kind eq "relative" ? $max * (1 - $margin) : $max - $margin}]
                lappend checks [list $row $figure max $bound $max]
            }
            if {$min ne ""} {
                set bound [expr {$kind eq "relative" ? $min * (1 + $margin) : $min + $margin}]
                lappend checks [list $row $figure min $bound $min]
            }
        }
    }
    return $checks
}

# the first failed check of a corner's figures, or ""
proc ::casmire::size::failed {checks figures saturation} {
    foreach check $checks {
        lassign $check row figure sense bound
        set value [dict get $figures $figure]
        if {($sense eq "max" && $value > $bound) || ($sense eq "min" && $value < $bound)} {
            return [list $row $value]
        }
    }
    if {[dict get $figures least_margin_mv] < $saturation * 1e3} {
        return [list "saturation of [dict get $figures least_device]" [dict get $figures least_margin_mv]]
    }
    return ""
}

# search

proc ::casmire::size::candidates {search} {
    set result [list [dict create]]
    dict for {name values} $search {
        set next {}
        foreach partial $result {
            foreach value $values { lappend next [dict replace $partial $name $value] }
        }
        set result $next
    }
    return $result
}

proc ::casmire::size::evaluate {spec choices tables design corner} {
    set context [::casmire::tia::context $corner $design $tables]
    dict set context wiring [dict get $choices wiring_farad]
    dict set context exceptions [dict get $choices saturation_exceptions]
    dict set context diodes [dict get $choices diodes]
    set op [::casmire::tia::operating_point $context]
    return [list $context $op]
}

# The candidates are sorted by the supply current at the corner that binds it,
# and the first one whose every predicted row holds at every corner, with
# some compensation, is taken. Candidates that fail count against the row and
# corner that ruled them out.
# The supply is set by the tails and the drop across Rv, and the input width
# and the mirror density move it by a few tenths of a percent, so each group
# of equal split, tail and drop is ranked by the supply of its first member.
# Every candidate within 0.5 % of the first one met is tried as well, and
# the least supply of those met is taken.
proc ::casmire::size::search {spec choices tables {report stdout}} {
    variable group_keys
    set corners [dict get $spec corners]
    set checks [checks $spec $choices]
    set saturation [dict get $choices margins saturation]
    set supply_corner [supply_corner $corners]
    set first [dict create c2_units [lindex [dict get $choices compensation c2_units] 0] \
        feedback_side [lindex [dict get $choices compensation feedback_side] 0]]

    set ranked {}
    set reasons [dict create]
    set best [dict create]
    set groups [dict create]
    set all [candidates [dict get $choices search]]
    foreach candidate $all {
        set key [lmap name $group_keys {dict get $candidate $name}]
        if {![dict exists $groups $key]} {
            if {[catch {
                set design [design $choices $candidate $first]
                lassign [evaluate $spec $choices $tables $design $supply_corner] context op
                dict set groups $key [dict get $op supply]
            } message]} {
                Count reasons best "operating point" [dict get $supply_corner name] "" $message
                continue
            }
        }
        lappend ranked [list [dict get $groups $key] $candidate]
    }
    set ranked [lsort -real -index 0 $ranked]
    puts $report [format "%d candidates in %d groups, %d ranked by the supply at %s" \
        [llength $all] [dict size $groups] [llength $ranked] [dict get $supply_corner name]]

    lassign [Pick $ranked [list ::casmire::size::Try $spec $choices $tables] [list $checks $saturation] \
        [dict get $supply_corner name] 0.005] chosen failures
    foreach failure $failures {
        lassign $failure row corner value
        Count reasons best $row $corner $value ""
    }
    if {$chosen ne ""} {
        return [dict merge $chosen [dict create reasons $reasons tried [llength $ranked]]]
    }
    return [dict create status unmet reasons $reasons best $best tried [llength $ranked]]
}

proc ::casmire::size::Count {reasonsName bestName row corner value message} {
    upvar 1 $reasonsName reasons $bestName best
    set key [list $row $corner]
    dict incr reasons $key
    if {$message ne "" && ![dict exists $best $key]} { dict set best $key $message }
    if {$value ne ""} {
        if {![dict exists $best $key]} { dict set best $key {} }
        dict lappend best $key $value
    }
}

# the highest supply, and of those the hottest corner
proc ::casmire::size::supply_corner {corners} {
    set keyed [lmap corner $corners { list [dict get $corner vdd] [dict get $corner temp] $corner }]
    set keyed [lsort -real -decreasing -index 1 $keyed]
    return [lindex [lsort -real -decreasing -index 0 $keyed] 0 2]
}

# one candidate at every corner: the DC point does not depend on the
# capacitors, so each compensation only repeats the small-signal figures.
# The corners are taken worst first for the rows that the compensation does
# not move, so that most candidates are refused after one or two corners.
proc ::casmire::size::Try {spec choices tables candidate checks saturation} {
    set options [candidates [dict get $choices compensation]]
    set base [design $choices $candidate [lindex $options 0]]
    set steady [lmap check $checks {
        if {[lindex $check 0] in {phase_margin noise_10m zin_ratio}} continue
        set check
    }]
    set moving [lmap check $checks {
        if {[lindex $check 0] ni {phase_margin noise_10m zin_ratio}} continue
        set check
    }]
    set points {}
    foreach corner [Ordered [dict get $spec corners]] {
        if {[catch {evaluate $spec $choices $tables $base $corner} result]} {
            return [dict create status unmet failure [list "operating point" [dict get $corner name] ""]]
        }
        lassign $result context op
        if {[catch {::casmire::tia::figures $context $op} figures]} {
            return [dict create status unmet failure [list "small-signal model" [dict get $corner name] ""]]
        }
        set miss [failed $steady $figures $saturation]
        if {$miss ne ""} {
            return [dict create status unmet failure [list [lindex $miss 0] [dict get $corner name] [lindex $miss 1]]]
        }
        lappend points $corner $result
    }
    # the corner that refused the last compensation is tried first
    set failure ""
    set first_corner ""
    foreach compensation $options {
        set design [design $choices $candidate $compensation]
        set all [dict create]
        set failure ""
        set order $points
        if {$first_corner ne ""} {
            set index [lsearch -exact [dict keys $points] $first_corner]
            if {$index >= 0} {
                set order [concat [list $first_corner [dict get $points $first_corner]] [dict remove $points $first_corner]]
            }
        }
        foreach {corner result} $order {
            lassign $result context op
            dict set context design $design
            if {[catch {::casmire::tia::figures $context $op} figures]} {
                set failure [list "small-signal model" [dict get $corner name] ""]
                break
            }
            set miss [failed $checks $figures $saturation]
            if {$miss ne ""} {
                set failure [list [lindex $miss 0] [dict get $corner name] [lindex $miss 1]]
                set first_corner $corner
                break
            }
            dict set all [dict get $corner name] [dict create figures $figures op $op]
        }
        if {$failure eq ""} {
            # corners back in the order of the specification
            set ordered [dict create]
            foreach corner [dict get $spec corners] {
                set name [dict get $corner name]
                dict set ordered $name [dict get $all $name]
            }
            return [dict create status met candidate $candidate compensation $compensation \
                design $design corners $ordered]
        }
    }
    return [dict create status unmet failure $failure]
}

# The candidates ranked as {rank candidate} are tried in order until the rank
# passes the window above the first one met; of those met, the one of least
# supply at the named corner is returned with the failures of the others.
proc ::casmire::size::Pick {ranked try arguments corner window} {
    set chosen ""
    set bound ""
    set failures {}
    foreach entry $ranked {
        lassign $entry rank candidate
        if {$bound ne "" && $rank > $bound} break
        set result [{*}$try $candidate {*}$arguments]
        if {[dict get $result status] ne "met"} {
            lappend failures [dict get $result failure]
            continue
        }
        set supply [dict get $result corners $corner figures idd_ma]
        if {$chosen eq "" || $supply < [lindex $chosen 0]} { set chosen [list $supply $result] }
        if {$bound eq ""} { set bound [expr {$rank * (1 + $window)}] }
    }
    return [list [lindex $chosen 1] $failures]
}

# hot corners first, low supply before high, because they bind the most rows
proc ::casmire::size::Ordered {corners} {
    set keyed [lmap corner $corners {
        list [expr {-[dict get $corner temp] * 10 + [dict get $corner vdd]}] $corner
    }]
    return [lmap entry [lsort -real -index 0 $keyed] {lindex $entry 1}]
}

# output

proc ::casmire::size::number {value} {
    if {$value == round($value) && abs($value) < 1e9} { return [expr {int(round($value))}] }
    return [format %.6g $value]
}

# sizing.tcl: the sizes of every instance, and the voltages and figures the
# tool predicted at every corner
proc ::casmire::size::sizing_text {result spec_path choices_path} {
    set lines [list "# generated by bin/casmire size tia from $spec_path and $choices_path, not to be edited"]
    lappend lines "set candidate {[dict get $result candidate]}"
    lappend lines "set compensation {[dict get $result compensation]}"
    lappend lines "set sizes \{"
    foreach name [lsort -dictionary [dict keys [dict get $result design]]] {
        set size [dict get $result design $name]
        set fields {}
        lappend fields cell [dict get $size cell] type [dict get $size type]
        foreach key {w l ng b m} {
            if {[dict exists $size $key]} { lappend fields $key [number [dict get $size $key]] }
        }
        lappend lines "    $name {$fields}"
    }
    lappend lines "\}"
    lappend lines "set voltages \{"
    dict for {corner entry} [dict get $result corners] {
        lappend lines "    $corner \{"
        set devices [dict get $entry op devices]
        foreach name [lsort -dictionary [dict keys $devices]] {
            set point [dict get $devices $name]
            lappend lines [format "        %s {vgs %.4f vds %.4f vsb %.4f}" $name \
                [dict get $point vgs] [dict get $point vds] [dict get $point vsb]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    lappend lines "set predicted \{"
    dict for {corner entry} [dict get $result corners] {
        set fields {}
        dict for {name value} [dict get $entry figures] {
            if {[string is double -strict $value]} { set value [format %.4g $value] }
            lappend fields $name $value
        }
        lappend lines "    $corner {$fields}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# the printed table of one sized point, corner by corner
proc ::casmire::size::report {result spec choices {channel stdout}} {
    set checks [checks $spec $choices]
    dict for {corner entry} [dict get $result corners] {
        set figures [dict get $entry figures]
        puts $channel [format "%s (output common mode %.3f V, VCM %.3f V)" $corner \
            [dict get $figures outcm_v] [dict get $figures vcm_v]]
        foreach check $checks {
            lassign $check row figure sense bound limit
            set value [dict get $figures $figure]
            set margin [expr {$sense eq "max" ? $limit - $value : $value - $limit}]
            puts $channel [format "  %-16s %-18s %9.3f  %s %-6s margin %8.3f  (tool's bound %.3f)" \
                $row $figure $value $sense $limit $margin $bound]
        }
        puts $channel [format "  %-16s %-18s %9.1f  min %-6s (%s)" saturation least_margin_mv \
            [dict get $figures least_margin_mv] 50 [dict get $figures least_device]]
        puts $channel [format "  %-16s gm %.2f mS, Ro %.2f kohm, Ci %.2f pF, Co %.2f pF, crossover %.1f MHz" \
            model [dict get $figures gm_half_ms] [dict get $figures ro_kohm] [dict get $figures ci_pf] \
            [dict get $figures co_pf] [dict get $figures ugf_mhz]]
    }
}

# the figures of a design at every corner, for a design the search did not pick
proc ::casmire::size::predict {spec choices tables design} {
    set all [dict create]
    foreach corner [dict get $spec corners] {
        lassign [evaluate $spec $choices $tables $design $corner] context op
        dict set all [dict get $corner name] [dict create figures [::casmire::tia::figures $context $op] op $op]
    }
    return $all
}
