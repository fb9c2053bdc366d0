namespace eval ::casmire::spec {
    variable kind analog
    variable kit ihp-sg13g2
    variable processes {tt ss ff sf fs}
    variable extremes {wcs bcs}
    variable statistics {mean sigma sigma/mean 3sigma}
    variable top_keys {kind kit corner spec}
    variable corner_keys {name process vdd temp res cap hbt params}
    variable row_keys {name figure min max unit about stretch samples statistic corners reason}

    # file and line being read, for refusals
    variable file ""
    variable number 0
}

proc ::casmire::spec::refuse {message {line current}} {
    variable file
    variable number
    if {$line eq "current"} { set line $number }
    if {$line eq ""} { error "$file: $message" }
    error "$file line $line: $message"
}

# toml subset

proc ::casmire::spec::toml {path} {
    return [dict map {key node} [parse $path] {plain $node}]
}

proc ::casmire::spec::parse {path} {
    variable file $path
    variable number 0
    if {![file isfile $path]} { refuse "no such file" "" }
    set fid [open $path]
    set text [::read $fid]
    close $fid

    set root [dict create]
    set table [dict create]
    set target root
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        set body [string trim $line]
        if {$body eq "" || [string index $body 0] eq "#"} continue

        if {[string index $body 0] eq "\["} {
            set root [store $root $target $table]
            set target [header $root $body]
            set table [dict create]
            continue
        }

        lassign [pair $line] key node
        if {[dict exists $table $key]} {
            refuse "$key given twice (first on line [lindex [dict get $table $key] 2])"
        }
        dict set table $key $node
    }
    return [store $root $target $table]
}

# keys before the first header belong to the root, and a table is stored when the next header starts
proc ::casmire::spec::store {root target table} {
    lassign $target kind name line
    set node [list table $table $line]
    switch -- $kind {
        root { return $table }
        table { dict set root $name $node }
        array {
            if {[dict exists $root $name]} {
                lassign [dict get $root $name] type items first
                dict set root $name [list tables [linsert $items end $node] $first]
            } else {
                dict set root $name [list tables [list $node] $line]
            }
        }
    }
    return $root
}

proc ::casmire::spec::header {root body} {
    variable number
    if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $body -> name]} {
        set kind array
    } elseif {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $body -> name]} {
        set kind table
    } elseif {[regexp {^\[+\s*[^]]*[."']} $body]} {
        refuse "dotted or quoted table names are not supported"
    } else {
        refuse "garbled table header"
    }

    if {[dict exists $root $name]} {
        lassign [dict get $root $name] type value line
        if {$kind eq "table" || $type ne "tables"} {
            refuse "$name is already defined on line $line"
        }
    }
    return [list $kind $name $number]
}

proc ::casmire::spec::pair {line} {
    if {![regexp {^\s*([A-Za-z0-9_-]+)\s*} $line match key]} {
        if {[regexp {^\s*["']} $line]} { refuse "quoted keys are not supported" }
        refuse "garbled line"
    }
    set index [string length $match]
    set char [string index $line $index]
    if {$char eq "."} { refuse "dotted key $key.* is not supported" }
    if {$char ne "="} { refuse "garbled line (no = after $key)" }

    set index [blank $line [incr index]]
    if {[string index $line $index] in {"" #}} { refuse "$key has no value" }
    lassign [value $line $index] node index

    set index [blank $line $index]
    if {[string index $line $index] ni {"" #}} {
        refuse "unexpected text after the value of $key: [string range $line $index end]"
    }
    return [list $key $node]
}

proc ::casmire::spec::blank {text index} {
    while {[string index $text $index] in {" " "\t"}} { incr index }
    return $index
}

proc ::casmire::spec::node {type value} {
    variable number
    return [list $type $value $number]
}

# a value and the index after it
proc ::casmire::spec::value {text index {outer 1}} {
    set char [string index $text $index]
    if {!$outer && $char in {\[ \{}} {
        refuse "arrays and tables nested in an inline value are not supported"
    }
    switch -- $char {
        \" { return [basic $text $index] }
        ' { refuse "literal strings ('...') are not supported" }
        \[ { return [inline_array $text $index] }
        \{ { return [inline_table $text $index] }
    }
    return [scalar $text $index]
}

proc ::casmire::spec::basic {text index} {
    if {[string range $text $index [expr {$index + 2}]] eq {"""}} {
        refuse "multi-line strings are not supported"
    }
    set result ""
    incr index
    while {[set char [string index $text $index]] ne "\""} {
        if {$char eq ""} { refuse "unterminated string" }
        if {$char eq "\\"} {
            set escape [string index $text [incr index]]
            switch -- $escape {
                \" - \\ { append result $escape }
                n { append result \n }
                t { append result \t }
                "" { refuse "unterminated string" }
                default { refuse "unsupported escape \\$escape in a string" }
            }
        } else {
            append result $char
        }
        incr index
    }
    return [list [node string $result] [incr index]]
}

# leading zeros are refused because Tcl reads 010 as octal
proc ::casmire::spec::scalar {text index} {
    regexp {^[^\s,\]\}#]*} [string range $text $index end] token
    set number {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$}
    if {$token eq ""} { refuse "missing value" }
    if {$token in {true false}} {
        set type boolean
    } elseif {[regexp $number $token -> whole fraction exponent]} {
        set type [expr {"$fraction$exponent" eq "" ? "integer" : "float"}]
        if {[catch {expr {abs(double($token)) < Inf}} finite] || !$finite} {
            refuse "$token is out of range"
        }
    } elseif {[regexp {^[0-9]{4}-[0-9]{2}-[0-9]{2}|^[0-9]{2}:[0-9]{2}} $token]} {
        refuse "dates and times are not supported"
    } else {
        refuse "unknown value $token"
    }
    set next [expr {$index + [string length $token]}]
    return [list [node $type [string trimleft $token +]] $next]
}

proc ::casmire::spec::inline_array {text index} {
    set items {}
    set index [blank $text [incr index]]
    while {[string index $text $index] ne "\]"} {
        if {[string index $text $index] in {"" #}} {
            refuse "an array must close on its own line"
        }
        lassign [value $text $index 0] item index
        lappend items $item

        set index [blank $text $index]
        switch -- [string index $text $index] {
            , { set index [blank $text [incr index]] }
            \] {}
            "" - # { refuse "an array must close on its own line" }
            default { refuse "expected , or \] in an array" }
        }
    }
    return [list [node array $items] [incr index]]
}

proc ::casmire::spec::inline_table {text index} {
    set table [dict create]
    set index [blank $text [incr index]]
    if {[string index $text $index] eq "\}"} {
        return [list [node table $table] [incr index]]
    }
    while 1 {
        set rest [string range $text $index end]
        if {![regexp {^([A-Za-z0-9_-]+)\s*} $rest match key]} {
            refuse "expected a key in an inline table: $rest"
        }
        incr index [string length $match]
        set char [string index $text $index]
        if {$char eq "."} { refuse "dotted key $key.* is not supported" }
        if {$char ne "="} { refuse "expected = after $key in an inline table" }
        set index [blank $text [incr index]]
        if {[string index $text $index] in {"" # , \}}} { refuse "$key has no value" }
        if {[dict exists $table $key]} { refuse "$key given twice in an inline table" }
        lassign [value $text $index 0] item index
        dict set table $key $item

        set index [blank $text $index]
        switch -- [string index $text $index] {
            , { set index [blank $text [incr index]] }
            \} { return [list [node table $table] [incr index]] }
            "" - # { refuse "an inline table must close on its own line" }
            default { refuse "expected , or \} in an inline table" }
        }
    }
}

proc ::casmire::spec::plain {node} {
    lassign $node type value
    switch -- $type {
        array - tables { return [lmap item $value {plain $item}] }
        table { return [dict map {key item} $value {plain $item}] }
        default { return $value }
    }
}

# specification

proc ::casmire::spec::read {path} {
    variable top_keys
    variable kind
    variable kit
    set root [parse $path]
    known $root $top_keys "at the top level"

    set found [setting $root kind]
    if {$found ne $kind} {
        refuse "kind is \"$found\", and only $kind is read" [line $root kind]
    }
    set found [setting $root kit]
    if {$found ne $kit} {
        refuse "kit $found is not $kit" [line $root kit]
    }

    set corners [lmap table [tables $root corner] {corner_of $table}]
    unique $corners [tables $root corner] corner
    set specs [lmap table [tables $root spec] {row_of $table $corners}]
    unique $specs [tables $root spec] row

    return [dict create kind $kind kit $kit corners $corners specs $specs]
}

# typed fields

proc ::casmire::spec::line {table key} {
    return [lindex [dict get $table $key] 2]
}

proc ::casmire::spec::known {table keys where} {
    foreach key [dict keys $table] {
        if {$key ni $keys} { refuse "unknown key $key $where" [line $table $key] }
    }
}

proc ::casmire::spec::need {table keys what line} {
    foreach key $keys {
        if {![dict exists $table $key]} { refuse "$what has no $key" $line }
    }
}

# the plain value of a field of one of the given types, or the default when it is absent
proc ::casmire::spec::field {table key types {default ""}} {
    if {![dict exists $table $key]} { return $default }
    lassign [dict get $table $key] type value line
    if {$type ni $types} { refuse "$key must be [join $types { or }], not $type" $line }
    return [plain [dict get $table $key]]
}

proc ::casmire::spec::setting {table key} {
    need $table $key "the file" ""
    return [field $table $key string]
}

proc ::casmire::spec::choice {table key choices {default ""}} {
    set value [field $table $key string $default]
    if {[dict exists $table $key] && $value ni $choices} {
        refuse "$key \"$value\" is not one of $choices" [line $table $key]
    }
    return $value
}

proc ::casmire::spec::tables {root key} {
    if {![dict exists $root $key]} { refuse "no \[\[$key\]\] tables" "" }
    lassign [dict get $root $key] type items line
    if {$type ne "tables"} { refuse "$key must be an array of tables (\[\[$key\]\])" $line }
    return $items
}

proc ::casmire::spec::unique {entries tables what} {
    set seen [dict create]
    foreach entry $entries table $tables {
        set name [dict get $entry name]
        set line [line [lindex $table 1] name]
        if {[dict exists $seen $name]} {
            refuse "$what $name given twice (first on line [dict get $seen $name])" $line
        }
        dict set seen $name $line
    }
}

proc ::casmire::spec::items {table key types} {
    lassign [dict get $table $key] type value line
    set nodes [expr {$type eq "table" ? [dict values $value] : $value}]
    foreach item $nodes {
        if {[lindex $item 0] ni $types} {
            refuse "every item of $key must be [join $types { or }]" $line
        }
    }
}

# corners and rows

proc ::casmire::spec::corner_of {node} {
    variable corner_keys
    variable processes
    variable extremes
    lassign $node type table line
    known $table $corner_keys "in a corner"
    need $table name "a corner" $line
    set name [field $table name string]
    need $table {process vdd temp} "corner $name" $line

    set corner [dict create name $name process [choice $table process $processes]]
    foreach key {vdd temp} {
        dict set corner $key [field $table $key {integer float}]
    }
    foreach key {res cap hbt} {
        dict set corner $key [choice $table $key $extremes typical]
    }

    set params [field $table params table]
    if {$params ne ""} { items $table params {integer float} }
    dict set corner params $params
    return $corner
}

proc ::casmire::spec::row_of {node corners} {
    variable row_keys
    variable statistics
    lassign $node type table line
    known $table $row_keys "in a spec row"
    need $table name "a spec row" $line
    set name [field $table name string]
    need $table figure "spec row $name" $line

    set figure [field $table figure string]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*\.[A-Za-z_][A-Za-z0-9_]*$} $figure]} {
        refuse "figure $figure of spec row $name is not BENCH.NAME or CELL.area_um2" [line $table figure]
    }

    set min [field $table min {integer float}]
    set max [field $table max {integer float}]
    if {$min eq "" && $max eq ""} { refuse "spec row $name has neither min nor max" $line }
    if {$min ne "" && $max ne "" && $min > $max} {
        refuse "spec row $name has min $min above max $max" [line $table min]
    }

    set samples [field $table samples integer]
    if {$samples ne "" && $samples < 1} {
        refuse "samples of spec row $name must be 1 or more" [line $table samples]
    }
    set statistic [choice $table statistic $statistics]
    if {$statistic ne "" && $samples eq ""} {
        refuse "spec row $name has a statistic but no samples" [line $table statistic]
    }

    set names [lmap corner $corners {dict get $corner name}]
    if {[dict exists $table corners]} {
        items $table corners string
        set where [field $table corners array]
        if {[llength $where] == 0} { refuse "spec row $name names no corner" [line $table corners] }
        foreach corner $where {
            if {$corner ni $names} {
                refuse "spec row $name names $corner, which is not a corner" [line $table corners]
            }
        }
    } elseif {$samples ne ""} {
        set where [typical $corners]
        if {$where eq ""} { refuse "spec row $name has samples but there is no typical corner" $line }
    } else {
        set where $names
    }

    return [dict create name $name figure $figure min $min max $max \
        unit [field $table unit string] about [field $table about string] \
        stretch [field $table stretch boolean false] samples $samples statistic $statistic \
        corners $where reason [field $table reason string]]
}

# mismatch samples are run at the typical corner unless the row names its corners
proc ::casmire::spec::typical {corners} {
    set names {}
    foreach corner $corners {
        set passives [list [dict get $corner res] [dict get $corner cap] [dict get $corner hbt]]
        if {[dict get $corner process] eq "tt" && $passives eq {typical typical typical}} {
            lappend names [dict get $corner name]
        }
    }
    return $names
}

# queries

proc ::casmire::spec::corner {spec name} {
    foreach corner [dict get $spec corners] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "no corner $name in the specification"
}

proc ::casmire::spec::row {spec name} {
    foreach row [dict get $spec specs] {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "no spec row $name in the specification"
}

proc ::casmire::spec::binding {spec} {
    return [lmap row [dict get $spec specs] {
        if {[dict get $row stretch]} continue
        set row
    }]
}

proc ::casmire::spec::limit {row} {
    return [list [dict get $row min] [dict get $row max]]
}

# only finite decimal numbers are taken, because Tcl would read 010 as octal,
# NaN compares false and an overflow to Inf passes a min-only row
proc ::casmire::spec::check {row value} {
    set decimal {^\s*[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?\s*$}
    if {![regexp $decimal $value]} {
        error "spec row [dict get $row name]: \"$value\" is not a number"
    }
    scan $value %g number
    if {!(abs($number) < Inf)} {
        error "spec row [dict get $row name]: \"$value\" is not a number of finite size"
    }
    lassign [limit $row] min max
    if {$min ne "" && $number < $min} { return fail }
    if {$max ne "" && $number > $max} { return fail }
    return pass
}
