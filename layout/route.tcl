namespace eval ::layout {
    # SG13G2 Process Specification, 2.13 Resistances, Line Width Deltas, Temperature Coefficients
    variable sheet {
        metal1 {0.110 3400e-6}
        metal2 {0.088 3500e-6}
        metal3 {0.088 3500e-6}
        metal4 {0.088 3500e-6}
        metal5 {0.088 3500e-6}
        metal6 {0.018 3700e-6}
        metal7 {0.011 3800e-6}
    }

    # SG13G2 Process Specification, 2.14 Contact & Via Resistances (ohm per cut)
    # SG13G2 Layout Rules, 5.14 Cont, 5.19 Via1, 5.20 Via(n=2-4), 5.21 TopVia1 and 5.24 TopVia2 (cut width in um)
    # the kit gives no temperature coefficient for contacts or vias, so each cut takes the coefficient of the metal above it
    # cont takes the 17 ohm of a contact on Activ, the larger of its two figures (15 ohm on GatPoly)
    variable cut {
        cont {17.0 0.16 metal1}
        via1 {9.0 0.19 metal2}
        via2 {9.0 0.19 metal3}
        via3 {9.0 0.19 metal4}
        via4 {9.0 0.19 metal5}
        via5 {2.2 0.42 metal6}
        via6 {1.1 0.90 metal7}
    }

    # SG13G2 Process Specification, 4 Attachment A: Measurement Conditions, A.af (T0 = 300 K)
    variable reference 26.85

    # process names of the top layers, which magic calls metal6, metal7, via5 and via6
    variable alias {topmetal1 metal6 topmetal2 metal7 topvia1 via5 topvia2 via6}
}

proc ::layout::Known {name} {
    variable alias
    set name [string tolower $name]
    if {[dict exists $alias $name]} { return [dict get $alias $name] }
    return $name
}

proc ::layout::Delta {temp} {
    variable reference
    if {![string is double -strict $temp] || !($temp >= -55 && $temp <= 150)} {
        error "temperature $temp C is outside -55 to 150 C"
    }
    return [expr {$temp - $reference}]
}

proc ::layout::sheet_resistance {layer temp} {
    variable sheet
    set name [Known $layer]
    if {![dict exists $sheet $name]} { error "unknown metal $layer" }
    lassign [dict get $sheet $name] ohms coefficient
    return [expr {$ohms * (1 + $coefficient * [Delta $temp])}]
}

proc ::layout::via_resistance {via temp} {
    variable cut
    variable sheet
    set name [Known $via]
    if {![dict exists $cut $name]} { error "unknown via $via" }
    lassign [dict get $cut $name] ohms width metal
    set coefficient [lindex [dict get $sheet $metal] 1]
    return [expr {$ohms * (1 + $coefficient * [Delta $temp])}]
}

# one {ohms text} pair for every piece of a route
proc ::layout::Terms {parts temp} {
    variable sheet
    variable cut
    Delta $temp
    if {[catch {llength $parts} count]} { error "route {$parts} is not a list" }
    if {$count == 0} { error "route has no pieces" }
    set terms {}
    foreach piece $parts {
        if {[catch {llength $piece} count] || $count < 1} { error "route piece {$piece} is not a list" }
        set fields [lrange $piece 1 end]
        set name [Known [lindex $piece 0]]
        if {[dict exists $sheet $name]} {
            set wanted {length width}
        } elseif {[dict exists $cut $name]} {
            set wanted {cuts}
        } else {
            error "route piece {$piece}: unknown layer or via [lindex $piece 0]"
        }
        if {[llength $fields] != 2 * [llength $wanted] || [lsort [dict keys $fields]] ne $wanted} {
            error "route piece {$piece} needs exactly the fields [join $wanted { and }]"
        }
        dict for {field value} $fields {
            set number [expr {$field eq "cuts" ? [string is entier -strict $value] : [string is double -strict $value]}]
            if {!$number || !($value > 0 && $value < Inf)} {
                error "route piece {$piece}: $field $value is not a positive [expr {$field eq {cuts} ? {whole number} : {number}}]"
            }
        }
        if {$wanted eq "cuts"} {
            set cuts [dict get $fields cuts]
            set width [lindex [dict get $cut $name] 1]
            lappend terms [list [expr {[via_resistance $name $temp] / $cuts}] \
                "[lindex $piece 0] $cuts [expr {$cuts == 1 ? {cut} : {cuts}}] of $width um"]
        } else {
            set squares [expr {double([dict get $fields length]) / [dict get $fields width]}]
            lappend terms [list [expr {[sheet_resistance $name $temp] * $squares}] \
                [format "%s %.2f squares" [lindex $piece 0] $squares]]
        }
    }
    return $terms
}

proc ::layout::route_resistance {parts temp} {
    set total 0.0
    foreach term [Terms $parts $temp] { set total [expr {$total + [lindex $term 0]}] }
    return $total
}

proc ::layout::route_report {name parts temp budget} {
    if {![string is double -strict $budget] || !($budget > 0 && $budget < Inf)} {
        error "input route $name: budget $budget ohm is not a positive number"
    }
    if {[catch {Terms $parts $temp} terms]} { error "input route $name: $terms" }
    set total 0.0
    foreach term $terms { set total [expr {$total + [lindex $term 0]}] }
    set pieces [join [lmap term $terms {lindex $term 1}] ", "]

    # a part in 1e9 of slack is allowed, so that a route sized to exactly the budget is not failed by rounding
    if {$total > $budget * (1 + 1e-9)} {
        error [format "input route %s: %.3f ohm at %g C is over the budget of %g ohm (%s)" $name $total $temp $budget $pieces]
    }
    return [format "input route %s: %.3f ohm at %g C (budget %g ohm): %s" $name $total $temp $budget $pieces]
}
