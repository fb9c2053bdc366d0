source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] table.tcl]
source [file join [file dirname [file normalize [info script]]] script.tcl]

namespace eval ::casmire::predict {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable quantities {id gm gds}
    variable labels {id ID gm gm gds gds}
    variable units {id A gm S gds S}
    # largest error against the simulation, as a fraction
    variable limits {id 0.05 gm 0.05 gds 0.20}
    # a device whose predicted and simulated currents are both below this
    # (A) is off, and its errors are not compared
    variable floor 10e-9
    variable prefix casmire:predict:tia:
    variable mos_types {sg13_lv_nmos sg13_lv_pmos}
}

# inputs

# sizes and voltages of every MOS from a generated sizing file, read in a
# safe interpreter; the predicted block figures are not used here
proc ::casmire::predict::sizing {path} {
    variable mos_types
    if {![file isfile $path]} { error "sizing file $path is missing" }
    set values [::casmire::script::variables $path {sizes voltages}]
    set all [dict get $values sizes]
    set voltages [dict get $values voltages]

    set sizes [dict create]
    if {[catch {dict size $all}]} { error "$path: sizes is not a dictionary" }
    dict for {name size} $all {
        if {[catch {dict get $size type} type]} { error "$path: $name has no type" }
        if {$type ni $mos_types} continue
        foreach key {w l m} {
            if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]
                    || [dict get $size $key] <= 0} {
                error "$path: $name has no $key"
            }
        }
        dict set sizes $name $size
    }
    if {[dict size $sizes] == 0} { error "$path: no MOS in sizes" }
    if {[catch {dict size $voltages}]} { error "$path: voltages is not a dictionary" }
    return [dict create path $path sizes $sizes voltages $voltages]
}

# the stored point of one device at one corner as {vgs vds vsb}
proc ::casmire::predict::point {sizing corner name} {
    set path [dict get $sizing path]
    if {![dict exists $sizing voltages $corner]} { error "$path: no voltages at corner $corner" }
    if {![dict exists $sizing voltages $corner $name]} { error "$path: no voltages of $name at $corner" }
    set stored [dict get $sizing voltages $corner $name]
    set point {}
    foreach key {vgs vds vsb} {
        if {![dict exists $stored $key] || ![string is double -strict [dict get $stored $key]]} {
            error "$path: $name at $corner has no $key"
        }
        lappend point [dict get $stored $key]
    }
    return $point
}

# the netlist must exist and be newer than every file it is written from
proc ::casmire::predict::fresh {netlist sources} {
    if {![file isfile $netlist]} { error "netlist $netlist is missing, run make netlists" }
    set time [file mtime $netlist]
    foreach source $sources {
        if {![file exists $source]} { error "$source is missing, so $netlist cannot be dated" }
        if {[file mtime $source] > $time} {
            error "netlist $netlist is older than $source, run make netlists"
        }
    }
}

# w, l, ng and m in um of every MOS card of a netlist by its label (xm1a)
proc ::casmire::predict::card_sizes {netlist} {
    variable mos_types
    set fid [open $netlist]
    set text [string tolower [read $fid]]
    close $fid
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    set found [dict create]
    foreach card $cards {
        set fields [regexp -all -inline {\S+} $card]
        if {[string index $card 0] ne "x"} continue
        set mos 0
        foreach type $mos_types {
            if {$type in $fields} { set mos 1 }
        }
        if {!$mos} continue
        set size [dict create ng 1 m 1]
        foreach field $fields {
            if {![regexp {^(w|l|ng|m)=([0-9.e+-]+)(u?)$} $field -> key value micro]} continue
            if {![string is double -strict $value]} { error "netlist $netlist: $field is not a number" }
            dict set size $key [expr {$micro eq "u" ? $value : ($key in {w l} ? $value * 1e6 : $value)}]
        }
        set label [lindex $fields 0]
        foreach key {w l} {
            if {![dict exists $size $key]} { error "netlist $netlist: $label has no $key" }
        }
        if {[dict exists $found $label] && [dict get $found $label] ne $size} {
            error "netlist $netlist: two cards $label of different sizes"
        }
        dict set found $label $size
    }
    return $found
}

# every MOS of the netlist against every MOS of the sizing, as
# {name path type} in netlist order
proc ::casmire::predict::pair {sizing devices netlist} {
    set path [dict get $sizing path]
    set sizes [dict get $sizing sizes]
    set names [dict create]
    dict for {name size} $sizes {
        set key [string tolower $name]
        if {[dict exists $names $key]} { error "$path: $name and [dict get $names $key] differ only in case" }
        dict set names $key $name
    }

    set cards [card_sizes $netlist]
    set paired {}
    set seen {}
    foreach device $devices {
        lassign $device device_path type
        set label [lindex [split $device_path .] end]
        set key [string range $label 1 end]
        if {![dict exists $names $key]} {
            error "$device_path of netlist $netlist is not in $path"
        }
        set name [dict get $names $key]
        if {$name in $seen} { error "$name of $path is more than one device of netlist $netlist" }
        lappend seen $name
        set size [dict get $sizes $name]
        if {[dict get $size type] ne $type} {
            error "$name is a [dict get $size type] in $path but a $type in netlist $netlist"
        }
        set card [dict get $cards $label]
        foreach key {w l ng m} {
            if {![dict exists $size $key]} continue
            set want [dict get $size $key]
            set have [dict get $card $key]
            if {abs($have - $want) > 1e-6 * abs($want)} {
                error "$name has $key = $want in $path but $key = $have in netlist $netlist"
            }
        }
        lappend paired [list $name $device_path $type]
    }
    foreach name [dict keys $sizes] {
        if {$name ni $seen} { error "$name of $path is not in netlist $netlist" }
    }
    return $paired
}

# rows casmire:predict:tia:INSTANCE as instance -> reason
proc ::casmire::predict::pending {path} {
    variable prefix
    if {![file isfile $path]} { error "pending list $path is missing" }
    set fid [open $path]
    set lines [split [read $fid] \n]
    close $fid
    set rows [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s*(.*)$} $line -> key reason]} continue
        if {![string match $prefix* $key]} continue
        set name [string range $key [string length $prefix] end]
        if {$name eq "" || [string first : $name] >= 0} {
            error "$path line $number: $key is not $prefix followed by an instance"
        }
        if {$reason eq ""} { error "$path line $number: $key has no reason" }
        if {[dict exists $rows $name]} { error "$path line $number: $key is listed twice" }
        dict set rows $name $reason
    }
    return $rows
}

# process -> device -> table handle, each table loaded once
proc ::casmire::predict::tables {folder processes} {
    variable mos_types
    set tables [dict create]
    foreach process [lsort -unique $processes] {
        foreach device $mos_types {
            set path [file join $folder ${device}_$process.bin]
            dict set tables $process $device [::casmire::table::load $path -device $device -corner $process]
        }
    }
    return $tables
}

# prediction

# id, gm and gds of one device by lookup at its stored size and point
proc ::casmire::predict::predict {handle size point temp} {
    lassign $point vgs vds vsb
    set width [expr {[dict get $size w] * [dict get $size m]}]
    set result [::casmire::table::lookup $handle $width [dict get $size l] $vgs $vds $vsb $temp]
    return [dict filter $result key id gm gds]
}

# simulation

proc ::casmire::predict::figure_name {path quantity} {
    return "op_[string map {. _} [::casmire::bench::device_name $path]]_$quantity"
}

# control lines that print id, gm and gds of every device under instance
proc ::casmire::predict::probe_lines {instance paired} {
    variable quantities
    set lines {}
    set figures {}
    foreach entry $paired {
        lassign $entry name path type
        set probe "@n.$instance.$path.n$type"
        foreach quantity $quantities {
            set figure [figure_name $path $quantity]
            set key [expr {$quantity eq "id" ? "ids" : $quantity}]
            lappend lines "let $figure = $probe\[$key\]"
            lappend figures $figure
        }
    }
    for {set index 0} {$index < [llength $figures]} {incr index 6} {
        lappend lines "print [lrange $figures $index $index+5]"
    }
    return $lines
}

# An op that ngspice could only reach by its transient fallback is refused,
# because that run ends where a short transient settles, which need not be
# the DC point (2 ns of it left the outputs at 0.10 V).
proc ::casmire::predict::converged {folder corner} {
    set path [file join $folder ngspice.log]
    if {![file isfile $path]} { error "ngspice at $corner left no log $path" }
    set fid [open $path]
    set text [read $fid]
    close $fid
    foreach pattern {{transient op started} {no convergence} {simulation\(s\) aborted} {iteration limit}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            error "the op at $corner did not converge: [string trim $line] (see $path)"
        }
    }
}

# name -> {id gm gds} from an op result
proc ::casmire::predict::simulated {result paired} {
    variable quantities
    set values [dict create]
    foreach entry $paired {
        lassign $entry name path
        foreach quantity $quantities {
            dict set values $name $quantity [::casmire::bench::figure $result [figure_name $path $quantity]]
        }
    }
    return $values
}

# comparison

# predicted against simulated as a signed fraction of the simulated value
proc ::casmire::predict::relative {predicted simulated} {
    if {$simulated == 0} {
        if {$predicted == 0} { return 0.0 }
        return [expr {$predicted > 0 ? Inf : -Inf}]
    }
    return [expr {($predicted - $simulated) / abs($simulated)}]
}

# state off or compared, the errors and the quantities that miss
proc ::casmire::predict::compare {predicted simulated} {
    variable quantities
    variable limits
    variable floor
    if {abs([dict get $predicted id]) < $floor && abs([dict get $simulated id]) < $floor} {
        return [dict create state off errors {} misses {}]
    }
    set errors [dict create]
    set misses {}
    foreach quantity $quantities {
        set error [relative [dict get $predicted $quantity] [dict get $simulated $quantity]]
        dict set errors $quantity $error
        if {!(abs($error) <= [dict get $limits $quantity])} { lappend misses $quantity }
    }
    return [dict create state compared errors $errors misses $misses]
}

proc ::casmire::predict::median {values} {
    set count [llength $values]
    if {$count == 0} { error "no values for a median" }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# median and largest magnitude of one quantity's error over the compared
# rows, the largest as {error name corner}; the first of equal ones is kept
proc ::casmire::predict::spread {rows quantity} {
    set magnitudes {}
    set largest {}
    foreach row $rows {
        if {[dict get $row state] ne "compared"} continue
        set error [dict get $row errors $quantity]
        lappend magnitudes [expr {abs($error)}]
        if {$largest eq "" || abs($error) > abs([lindex $largest 0])} {
            set largest [list $error [dict get $row name] [dict get $row corner]]
        }
    }
    if {[llength $magnitudes] == 0} { error "no device was compared" }
    return [dict create median [median $magnitudes] largest $largest count [llength $magnitudes]]
}

# value in engineering form with a unit
proc ::casmire::predict::engineering {value unit} {
    if {$value == 0} { return "0 $unit" }
    set magnitude [expr {abs($value)}]
    foreach {scale prefix} {1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p} {
        if {$magnitude >= $scale * 0.9995} break
    }
    return [format "%.4g %s%s" [expr {$value / $scale}] $prefix $unit]
}

proc ::casmire::predict::percent {error} {
    if {abs($error) == Inf} { return [expr {$error > 0 ? "+inf %" : "-inf %"}] }
    return [format "%+.2f %%" [expr {$error * 100}]]
}

# the lines of every miss, listed or not, and of every pending row that has
# no miss; failing lines start with MISS or STALE
proc ::casmire::predict::verdict {rows listed names judged} {
    variable labels
    variable units
    variable limits
    set lines {}
    set missed {}
    foreach row $rows {
        set name [dict get $row name]
        set corner [dict get $row corner]
        foreach quantity [dict get $row misses] {
            lappend missed $name
            set unit [dict get $units $quantity]
            set text [format "%s %s: %s %s predicted, %s simulated, %s (limit %g %%)" $corner $name \
                [dict get $labels $quantity] \
                [engineering [dict get $row predicted $quantity] $unit] \
                [engineering [dict get $row simulated $quantity] $unit] \
                [percent [dict get $row errors $quantity]] \
                [expr {[dict get $limits $quantity] * 100}]]
            if {[dict exists $listed $name]} {
                lappend lines "listed $text"
            } else {
                lappend lines "MISS $text"
            }
        }
    }
    dict for {name reason} $listed {
        if {$name ni $names} {
            lappend lines "STALE casmire:predict:tia:$name is listed, but $name is not a MOS of the sizing"
        } elseif {$name in $missed} {
            lappend lines "listed $name: $reason"
        } elseif {$judged} {
            lappend lines "STALE casmire:predict:tia:$name is listed, but $name misses at no corner; remove the row"
        } else {
            lappend lines "listed $name not judged, because not every locked corner was run: $reason"
        }
    }
    return $lines
}

proc ::casmire::predict::failed {lines} {
    foreach line $lines {
        if {[regexp {^(MISS|STALE) } $line]} { return 1 }
    }
    return 0
}

# the table of one corner's rows
proc ::casmire::predict::table_lines {rows} {
    variable quantities
    variable units
    set lines {}
    foreach row $rows {
        set line [format "%-13s %-5s" [dict get $row corner] [dict get $row name]]
        foreach quantity $quantities {
            set unit [dict get $units $quantity]
            append line [format "  %11s %11s" \
                [engineering [dict get $row predicted $quantity] $unit] \
                [engineering [dict get $row simulated $quantity] $unit]]
            if {[dict get $row state] eq "off"} {
                append line [format " %9s" off]
            } else {
                append line [format " %9s" [percent [dict get $row errors $quantity]]]
            }
        }
        if {[llength [dict get $row misses]]} { append line "  miss" }
        lappend lines $line
    }
    return $lines
}

# median and largest errors over every compared row, and again without the
# listed devices
proc ::casmire::predict::summary_lines {rows listed} {
    variable quantities
    variable labels
    variable floor
    set lines {}
    set off 0
    set unlisted {}
    foreach row $rows {
        if {[dict get $row state] eq "off"} { incr off }
        if {![dict exists $listed [dict get $row name]]} { lappend unlisted $row }
    }
    set groups [list $rows "devices and corners"]
    if {[dict size $listed] && [llength $unlisted]} {
        lappend groups $unlisted "devices and corners, the listed devices left out"
    }
    foreach {group label} $groups {
        foreach quantity $quantities {
            set spread [spread $group $quantity]
            lassign [dict get $spread largest] error name corner
            lappend lines [format "%-3s median %.2f %%, largest %s (%s at %s), over %d %s" \
                [dict get $labels $quantity] [expr {[dict get $spread median] * 100}] [percent $error] \
                $name $corner [dict get $spread count] $label]
        }
    }
    lappend lines [format "%d devices and corners off (both currents under %s) and not compared" \
        $off [engineering $floor A]]
    return $lines
}

# the proof

# paths: spec sizing netlist sources pending tables deck folder; corners
# empty for every corner of the specification
proc ::casmire::predict::prove {paths {corners {}} {channel stdout}} {
    set spec [::casmire::spec::read [dict get $paths spec]]
    set every [lmap corner [dict get $spec corners] {dict get $corner name}]
    if {[llength $corners] == 0} { set corners $every }
    set judged [expr {[lsort $corners] eq [lsort $every]}]

    # inputs, all read before the first simulation
    set sizing [sizing [dict get $paths sizing]]
    set netlist [dict get $paths netlist]
    fresh $netlist [dict get $paths sources]
    set devices [::casmire::bench::mos_devices $netlist tia]
    set paired [pair $sizing $devices $netlist]
    set listed [pending [dict get $paths pending]]
    set processes [lmap name $corners {dict get [::casmire::spec::corner $spec $name] process}]
    set tables [tables [dict get $paths tables] $processes]

    # predictions
    set predictions [dict create]
    foreach name $corners {
        set corner [::casmire::spec::corner $spec $name]
        set process [dict get $corner process]
        foreach entry $paired {
            lassign $entry instance path type
            set size [dict get $sizing sizes $instance]
            set point [point $sizing $name $instance]
            if {[catch {predict [dict get $tables $process $type] $size $point [dict get $corner temp]} values]} {
                error "$instance at $name: $values"
            }
            dict set predictions $name $instance $values
        }
    }

    # one op at each corner
    set lines [probe_lines xdut $paired]
    set rows {}
    puts $channel [format "%-13s %-5s  %11s %11s %9s  %11s %11s %9s  %11s %11s %9s" corner device \
        "ID pred" "ID sim" error "gm pred" "gm sim" error "gds pred" "gds sim" error]
    foreach name $corners {
        set corner [::casmire::spec::corner $spec $name]
        set folder [file join [dict get $paths folder] $name]
        set result [::casmire::bench::run [dict get $paths deck] $corner [list $netlist] $folder $lines]
        converged $folder $name
        set simulated [simulated $result $paired]
        set corner_rows {}
        foreach entry $paired {
            set instance [lindex $entry 0]
            set predicted [dict get $predictions $name $instance]
            set measured [dict get $simulated $instance]
            set row [compare $predicted $measured]
            dict set row name $instance
            dict set row corner $name
            dict set row predicted $predicted
            dict set row simulated $measured
            lappend corner_rows $row
        }
        puts $channel [join [table_lines $corner_rows] \n]
        lappend rows {*}$corner_rows
    }

    puts $channel ""
    puts $channel [join [summary_lines $rows $listed] \n]
    set verdict [verdict $rows $listed [lmap entry $paired {lindex $entry 0}] $judged]
    if {[llength $verdict]} { puts $channel [join $verdict \n] }
    set status [failed $verdict]
    puts $channel [expr {$status ? "prediction proof failed" : "prediction proof passed"}]
    return [dict create status $status rows $rows verdict $verdict]
}

# the project's own inputs
proc ::casmire::predict::project {} {
    variable root
    return [dict create \
        spec [file join $root signoff tia.limits.toml] \
        sizing [file join $root design tia sizing.tcl] \
        netlist [file join $root build netlist tia.spice] \
        sources [concat [glob -directory [file join $root design tia] *.sch *.sym] [file join $root design xschemrc]] \
        pending [file join $root signoff pending] \
        tables [file join $root build tables] \
        deck [file join $root benches tia op.sp] \
        folder [file join $root build predict tia]]
}
