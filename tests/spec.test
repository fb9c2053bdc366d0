package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire spec.tcl]
set cases [file join $root tests cases spec]
set tia_limits [file join $root signoff tia.limits.toml]
set buffer_limits [file join $root signoff buffer.limits.toml]

# every substring of the expected list must be in the result
proc match_contains {expected actual} {
    foreach part $expected {
        if {[string first $part $actual] < 0} { return 0 }
    }
    return 1
}
customMatch contains match_contains

proc case {name} {
    global cases
    return [file join $cases $name.toml]
}

proc file_text {path} {
    set fid [open $path]
    set text [read $fid]
    close $fid
    return $text
}

# a second reading of the limits file by plain pattern matching, so that no limit is typed here
proc raw_field {path name key} {
    foreach block [split [string map [list "\n\[\[" \x01] [file_text $path]] \x01] {
        if {[string first "\nname = \"$name\"\n" $block] < 0} continue
        if {[regexp -line "^$key = (\\S+)\$" $block -> value]} { return $value }
        return ""
    }
    error "no block named $name in $path"
}

proc raw_count {path pattern} {
    return [llength [lsearch -all -regexp [split [file_text $path] \n] $pattern]]
}

proc names {entries} {
    return [lmap entry $entries {dict get $entry name}]
}

proc just_past {limit side} {
    set step [expr {1e-9 * max(1.0, abs($limit))}]
    return [expr {$side eq "max" ? $limit + $step : $limit - $step}]
}

set tia [::casmire::spec::read $tia_limits]
set buffer [::casmire::spec::read $buffer_limits]

# locked TIA limits

test spec-tia-counts {five corners, eleven rows, nine binding} -body {
    list [llength [dict get $tia corners]] [llength [dict get $tia specs]] \
        [llength [::casmire::spec::binding $tia]]
} -result {5 11 9}

test spec-tia-header {kind and kit} -body {
    list [dict get $tia kind] [dict get $tia kit]
} -result {analog ihp-sg13g2}

test spec-tia-corner-names {corners in file order} -body {
    names [dict get $tia corners]
} -result {tt ss_cold_low ss_hot_low ff_cold_high ff_hot_high}

test spec-tia-ss-cold-low {corner conditions and params} -body {
    set corner [::casmire::spec::corner $tia ss_cold_low]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] \
        [dict get $corner res] [dict get $corner cap] [dict get $corner params]
} -result {ss 1.08 -40 wcs wcs {iref_scale 0.98}}

test spec-tia-tt-passives {absent res and cap read as typical} -body {
    set corner [::casmire::spec::corner $tia tt]
    list [dict get $corner res] [dict get $corner cap] [dict get $corner params]
} -result {typical typical {iref_scale 1.0}}

test spec-tia-zin-100k {max-only row} -body {
    set row [::casmire::spec::row $tia zin_100k]
    list [::casmire::spec::limit $row] [dict get $row figure] [dict get $row stretch] \
        [llength [dict get $row corners]]
} -result [list [list "" [raw_field $tia_limits zin_100k max]] zin.zin_100k_ohm false 5]

test spec-tia-model-zin {corners and reason} -body {
    set row [::casmire::spec::row $tia model_zin]
    list [dict get $row corners] [expr {[dict get $row reason] ne ""}]
} -result {tt 1}

test spec-tia-offset {statistic row with min and max} -body {
    set row [::casmire::spec::row $tia offset_3sigma]
    list [dict get $row samples] [dict get $row statistic] [dict get $row stretch] \
        [::casmire::spec::limit $row] [dict get $row corners]
} -result [list 40 3sigma true [list [raw_field $tia_limits offset_3sigma min] \
    [raw_field $tia_limits offset_3sigma max]] tt]

test spec-tia-binding {binding rows leave out the stretch rows} -body {
    names [::casmire::spec::binding $tia]
} -result {zin_100k zin_ratio dc_gain phase_margin cm_phase_margin noise_10m supply_current starts model_zin}

test spec-tia-every-limit {every min and max as a plain reading of the file gives it} -body {
    set misses {}
    foreach row [dict get $tia specs] {
        set name [dict get $row name]
        set raw [list [raw_field $tia_limits $name min] [raw_field $tia_limits $name max]]
        if {[::casmire::spec::limit $row] ne $raw} { lappend misses $name }
    }
    set misses
} -result {}

# locked buffer limits

test spec-buffer-counts {counts as a plain reading of the file gives them} -body {
    list [llength [dict get $buffer corners]] [llength [dict get $buffer specs]] \
        [llength [::casmire::spec::binding $buffer]]
} -result [list [raw_count $buffer_limits {^\[\[corner\]\]}] [raw_count $buffer_limits {^\[\[spec\]\]}] \
    [expr {[raw_count $buffer_limits {^\[\[spec\]\]}] - [raw_count $buffer_limits {^stretch = true}]}]]

test spec-buffer-every-limit {every min and max as a plain reading of the file gives it} -body {
    set misses {}
    foreach row [dict get $buffer specs] {
        set name [dict get $row name]
        set raw [list [raw_field $buffer_limits $name min] [raw_field $buffer_limits $name max]]
        if {[::casmire::spec::limit $row] ne $raw} { lappend misses $name }
    }
    set misses
} -result {}

test spec-buffer-corners {same corners as the TIA} -body {
    expr {[dict get $buffer corners] eq [dict get $tia corners]}
} -result 1

# raw toml

test spec-toml-scalars {strings, integers, floats, booleans} -body {
    set raw [::casmire::spec::toml [case raw]]
    lmap key {title count ratio big flag} {dict get $raw $key}
} -result {raw -3 -1.5e-3 2E3 false}

test spec-toml-arrays {inline arrays and inline tables} -body {
    set raw [::casmire::spec::toml [case raw]]
    list [dict get $raw list] [dict get $raw empty] [dict get $raw nothing]
} -result {{a b#c 1 true} {} {}}

test spec-toml-tables {a table and an array of tables} -body {
    set raw [::casmire::spec::toml [case raw]]
    list [dict get $raw group] [dict get $raw item]
} -result {{key-name value} {{n 1} {n 2}}}

test spec-toml-unknown-top-key {the spec layer refuses keys it does not know} -body {
    ::casmire::spec::read [case raw]
} -returnCodes error -match contains -result [list "[case raw] line 1:" "unknown key title"]

# small specification

test spec-good-escapes {escapes and a # inside a string} -body {
    set spec [::casmire::spec::read [case good]]
    dict get [::casmire::spec::row $spec row_max] about
} -result "a \"quoted\" word, a back\\slash, a # sign\nand\ta tab"

test spec-good-comments {comments after values are dropped} -body {
    set spec [::casmire::spec::read [case good]]
    list [dict get $spec kind] [dict get [::casmire::spec::corner $spec slow_cold] name]
} -result {analog slow_cold}

test spec-good-params {inline table of numbers} -body {
    set spec [::casmire::spec::read [case good]]
    dict get [::casmire::spec::corner $spec slow_cold] params
} -result {iref_scale 0.98 trim -1 gain 1e-3}

test spec-good-row-corners {listed corners, every corner, typical corner for samples} -body {
    set spec [::casmire::spec::read [case good]]
    lmap name {row_min row_max row_both} {dict get [::casmire::spec::row $spec $name] corners}
} -result {slow_cold {typical slow_cold} typical}

test spec-good-signed-limits {negative exponent and a plus sign} -body {
    set spec [::casmire::spec::read [case good]]
    ::casmire::spec::limit [::casmire::spec::row $spec row_both]
} -result {-2.5e-1 0.75}

test spec-good-binding {the stretch row is left out} -body {
    names [::casmire::spec::binding [::casmire::spec::read [case good]]]
} -result {row_max row_min}

test spec-unknown-corner-query {asking for a corner that is not there} -body {
    ::casmire::spec::corner $tia nowhere
} -returnCodes error -match contains -result {nowhere}

test spec-unknown-row-query {asking for a row that is not there} -body {
    ::casmire::spec::row $tia nowhere
} -returnCodes error -match contains -result {nowhere}

# refused files: name, line, words in the message

foreach {name line words} {
    garbled                 7  "garbled line"
    unterminated_string     14 "unterminated string"
    bad_escape              14 "unsupported escape"
    dotted_key              9  "dotted key params"
    literal_string          14 "literal strings"
    multiline_array         14 "array must close on its own line"
    multiline_string        14 "multi-line strings"
    header_in_inline        9  "expected a key in an inline table"
    nested_array            9  "nested in an inline value"
    duplicate_key           9  "vdd given twice (first on line 7)"
    duplicate_table         17 "extra is already defined on line 15"
    table_over_key          15 "kit is already defined on line 2"
    trailing_garbage        7  "after the value of vdd"
    trailing_after_string   14 "after the value of unit"
    missing_value           8  "temp has no value"
    missing_value_comment   8  "temp has no value"
    leading_zero            13 "unknown value 05"
    kit_nokit               2  "kit nokit"
    kind_block              1  "kind is \"block\""
    corner_without_vdd      4  "corner tt has no vdd"
    bad_process             6  "process \"typical\""
    bad_extreme             9  "res \"typical\""
    no_limit                10 "row_a has neither min nor max"
    min_above_max           14 "min 6 above max 5"
    duplicate_row           16 "row row_a given twice (first on line 11)"
    duplicate_corner        11 "corner tt given twice (first on line 5)"
    unknown_corner          14 "names nowhere"
    unknown_key             14 "unknown key mx"
    bad_figure              12 "figure_a"
    string_limit            13 "max must be integer or float"
    corners_empty           14 "row_a names no corner"
    limit_overflow          13 "1e999 is out of range"
    vdd_overflow            7  "-1.2e400 is out of range"
} {
    test spec-refuse-$name "refused with file and line: $words" -body {
        ::casmire::spec::read [case $name]
    } -returnCodes error -match contains -result [list "[case $name] line $line: " $words]
}

test spec-refuse-empty {a file with only a comment} -body {
    ::casmire::spec::read [case empty]
} -returnCodes error -match contains -result [list "[case empty]: " "no kind"]

test spec-refuse-missing-file {a file that does not exist} -body {
    ::casmire::spec::read [case absent]
} -returnCodes error -match contains -result [list "[case absent]: no such file"]

test spec-refuse-missing-file-raw {the raw reader refuses it too} -body {
    ::casmire::spec::toml [case absent]
} -returnCodes error -match contains -result [list "[case absent]: no such file"]

test spec-refuse-raw-duplicate-table {the raw reader refuses a table given twice} -body {
    ::casmire::spec::toml [case duplicate_table]
} -returnCodes error -match contains -result [list "[case duplicate_table] line 17: "]

# check against a row

set zin [::casmire::spec::row $tia zin_100k]
set ratio [::casmire::spec::row $tia zin_ratio]
set offset [::casmire::spec::row $tia offset_3sigma]

test spec-check-max-at {max-only row, exactly at the limit} -body {
    ::casmire::spec::check $zin [dict get $zin max]
} -result pass

test spec-check-max-past {max-only row, just past the limit} -body {
    ::casmire::spec::check $zin [just_past [dict get $zin max] max]
} -result fail

test spec-check-min-at {min-only row, exactly at the limit} -body {
    ::casmire::spec::check $ratio [dict get $ratio min]
} -result pass

test spec-check-min-past {min-only row, just past the limit} -body {
    ::casmire::spec::check $ratio [just_past [dict get $ratio min] min]
} -result fail

test spec-check-both-at {min-and-max row, exactly at either limit} -body {
    list [::casmire::spec::check $offset [dict get $offset min]] \
        [::casmire::spec::check $offset [dict get $offset max]]
} -result {pass pass}

test spec-check-both-past {min-and-max row, just past either limit} -body {
    list [::casmire::spec::check $offset [just_past [dict get $offset min] min]] \
        [::casmire::spec::check $offset [just_past [dict get $offset max] max]]
} -result {fail fail}

test spec-check-largest {the largest finite value is a number, and a min-only row takes it} -body {
    ::casmire::spec::check $ratio 1.7e308
} -result pass

test spec-check-exponent {a value written with an exponent} -body {
    set spec [::casmire::spec::read [case good]]
    set row [::casmire::spec::row $spec row_max]
    list [::casmire::spec::check $row [dict get $row max]e0] \
        [::casmire::spec::check $row [expr {[dict get $row max] * 10}]e-1]
} -result {pass pass}

test spec-check-leading-zero {a value with a leading zero is decimal, not octal} -body {
    set spec [::casmire::spec::read [case good]]
    set row [::casmire::spec::row $spec row_min]
    ::casmire::spec::check $row 0[dict get $row min]
} -result pass

foreach {name value} {
    word       abc
    empty      ""
    unit       1.0V
    nan        NaN
    infinity   Inf
    hex        0x10
    overflow   1e400
    negative_overflow -1e400
} {
    test spec-check-not-a-number-$name "value \"$value\" is an error" -body {
        ::casmire::spec::check $zin $value
    } -returnCodes error -match contains -result {is not a number}
}

cleanupTests
