package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout route.tcl]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance}
}

# hand calculation
#
# metal3 10 um long and 2 um wide is 5 squares of 0.088 ohm, and 4 via2 cuts
# of 9 ohm in parallel are 2.25 ohm; both take 3500 ppm/K about 26.85 C
#
# 125 C: 1 + 3500e-6 * 98.15 = 1.343525
#   metal3 5 * 0.088 * 1.343525 = 0.591151 ohm
#   via2   9 / 4 * 1.343525     = 3.02293125 ohm
#   route                         3.61408225 ohm
#
# 27 C: 1 + 3500e-6 * 0.15 = 1.000525
#   metal3 5 * 0.088 * 1.000525 = 0.440231 ohm
#   via2   9 / 4 * 1.000525     = 2.25118125 ohm
#   route                         2.69141225 ohm
set hand {{metal3 length 10.0 width 2.0} {via2 cuts 4}}

test route-hot {metal3 10 um x 2 um and 4 via2 cuts at 125 C match the hand calculation to 0.1 %} -body {
    near [::layout::route_resistance $hand 125] 3.61408225 0.001
} -result 1

test route-room {the same route at 27 C matches the hand calculation to 0.1 %} -body {
    near [::layout::route_resistance $hand 27] 2.69141225 0.001
} -result 1

# the input route that layout/tia.tcl prints: the Metal1 pad from the pin
# to RF's contact, 0.9 um long and 1.4 um wide (RF is 2 um wide, less 0.3 um
# each side), is 0.642857 squares of 0.110 ohm
#   125 C: 1 + 3400e-6 * 98.15 = 1.33371
#   0.642857 * 0.110 * 1.33371 = 0.094312 ohm
test route-input {the input route of the layout matches the hand calculation to 0.1 %, far inside its 1 ohm budget} -body {
    set route {{metal1 length 0.900 width 1.400}}
    list [near [::layout::route_resistance $route 125] 0.094312 0.001] \
        [::layout::route_report inp $route 125 1.0]
} -result {1 {input route inp: 0.094 ohm at 125 C (budget 1 ohm): metal1 0.64 squares}}

test route-order {pieces in either order give the same sum} -body {
    set forward {{metal1 length 3 width 0.5} {via1 cuts 6} {metal2 length 40 width 1.5} {via2 cuts 6} {topmetal2 length 90 width 4}}
    near [::layout::route_resistance $forward 125] [::layout::route_resistance [lreverse $forward] 125] 1e-12
} -result 1

# 20 via2 cuts leave 1 - 9 / 20 * 1.343525 ohm for metal3 2 um wide at 125 C
set factor 1.343525
set length [expr {2.0 * (1 - 9.0 / 20 * $factor) / (0.088 * $factor)}]
set met [list {via2 cuts 20} [list metal3 length $length width 2.0]]

test route-budget-met {a route of exactly 1 ohm passes a 1 ohm budget} -body {
    ::layout::route_report inp $met 125 1
} -result {input route inp: 1.000 ohm at 125 C (budget 1 ohm): via2 20 cuts of 0.19 um, metal3 3.34 squares}

test route-budget-over {a route 0.1 % over its budget fails and names the route} -body {
    ::layout::route_report inp $met 125 [expr {1 / 1.001}]
} -returnCodes error -match glob -result {input route inp: 1.000 ohm at 125 C is over the budget of 0.999001 ohm (*)}

test route-garbled {garbled pieces are refused, naming the piece} -body {
    lmap piece {
        {metal9 length 10 width 2}
        {via7 cuts 4}
        {metal3 length ten width 2}
        {metal3 length 10 width 0}
        {metal3 length -10 width 2}
        {via2 cuts 0}
        {via2 cuts 2.5}
        {metal3 length 10}
        {metal3 length 10 width 2 depth 1}
        {via2 cuts 4 cuts 4}
    } {
        catch {::layout::route_resistance [list $piece] 125} message
        set message
    }
} -result {{route piece {metal9 length 10 width 2}: unknown layer or via metal9} {route piece {via7 cuts 4}: unknown layer or via via7} {route piece {metal3 length ten width 2}: length ten is not a positive number} {route piece {metal3 length 10 width 0}: width 0 is not a positive number} {route piece {metal3 length -10 width 2}: length -10 is not a positive number} {route piece {via2 cuts 0}: cuts 0 is not a positive whole number} {route piece {via2 cuts 2.5}: cuts 2.5 is not a positive whole number} {route piece {metal3 length 10} needs exactly the fields length and width} {route piece {metal3 length 10 width 2 depth 1} needs exactly the fields length and width} {route piece {via2 cuts 4 cuts 4} needs exactly the fields cuts}}

test route-garbled-report {a garbled piece in a report names the route too} -body {
    ::layout::route_report inn {{metal3 length 10 width 2} {via2 cuts none}} 125 1
} -returnCodes error -result {input route inn: route piece {via2 cuts none}: cuts none is not a positive whole number}

test route-temperature {temperatures outside -55 to 150 C are refused} -body {
    lmap temp {-56 151 hot -55 150} {
        catch {::layout::route_resistance $hand $temp} message
        expr {[string is double $message] ? "ok" : $message}
    }
} -result {{temperature -56 C is outside -55 to 150 C} {temperature 151 C is outside -55 to 150 C} {temperature hot C is outside -55 to 150 C} ok ok}

test route-names {process and magic names of the top layers agree, and unknown names are refused} -body {
    list [expr {[::layout::sheet_resistance topmetal1 125] == [::layout::sheet_resistance metal6 125]}] \
        [expr {[::layout::via_resistance topvia2 125] == [::layout::via_resistance via6 125]}] \
        [catch {::layout::sheet_resistance via2 27} message] $message \
        [catch {::layout::via_resistance metal3 27} message] $message
} -result {1 1 1 {unknown metal via2} 1 {unknown via metal3}}

# the kit's magic extraction lists its typical figures first, in milliohm
test route-kit {figures at 300 K agree with the typical resistances of the kit's magic extraction} -body {
    set fid [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]
    set text [read $fid]
    close $fid
    set differ {}
    foreach n {1 2 3 4 5 6 7} {
        if {![regexp -line "^\\s*resist \\(allm$n\\)/metal$n\\s+(\\d+)" $text -> milliohm]} { error "no metal$n resistance in the extraction" }
        if {!([near [::layout::sheet_resistance metal$n 26.85] [expr {$milliohm / 1000.0}] 1e-9])} { lappend differ metal$n }
    }
    foreach {via kit} {cont alldiffcont via1 via1 via2 via2 via3 via3 via4 via4 via5 via5 via6 via6} {
        if {![regexp -line "^\\s*contact $kit\\s+(\\d+)" $text -> milliohm]} { error "no $kit resistance in the extraction" }
        if {!([near [::layout::via_resistance $via 26.85] [expr {$milliohm / 1000.0}] 1e-9])} { lappend differ $via }
    }
    set differ
} -result {}

cleanupTests
