package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire schematic.tcl]

set symbolCases [file join $root tests cases symbol]
set pairSymbol [file join $root design tia tia_pair.sym]
set pairSchematic [file join $root design tia tia_pair.sch]
set tiaSymbol [file join $root design tia tia.sym]
set tiaSchematic [file join $root design tia tia.sch]
set pairPorts {inp inn taila tailb d1a d1b d2a d2b vss}

# a copy of a file with one edit, in a scratch folder
proc edited {path name map} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base casmire_symbol_[pid]]
    file mkdir $folder
    set fid [open $path]
    set text [read $fid]
    close $fid
    set changed [string map $map $text]
    if {$changed eq $text} { error "edit of $name changed nothing" }
    set copy [file join $folder $name]
    set fid [open $copy w]
    puts -nonewline $fid $changed
    close $fid
    return $copy
}

test symbol-1.1 {tia_pair symbol pins are the subcircuit ports in order} -body {
    ::casmire::schematic::pins $pairSymbol
} -result $pairPorts

test symbol-1.2 {tia_pair schematic ports are the subcircuit ports in order} -body {
    ::casmire::schematic::ports $pairSchematic
} -result $pairPorts

test symbol-1.3 {tia_pair symbol matches its schematic} -body {
    ::casmire::schematic::check $pairSymbol $pairSchematic
} -result $pairPorts

set d2bPin "B 5 57.5 -82.5 62.5 -77.5 {name=d2b dir=inout}\n"

test symbol-2.1 {a symbol without the pin d2b is refused} -body {
    ::casmire::schematic::check [edited $pairSymbol missing_pin.sym [list $d2bPin ""]] $pairSchematic
} -returnCodes error -match glob -result {*port d2b of the schematic is not a pin of the symbol*}

test symbol-2.2 {the missing pin is the only difference reported} -body {
    ::casmire::schematic::compare [edited $pairSymbol missing_pin.sym [list $d2bPin ""]] $pairSchematic
} -result {{port d2b of the schematic is not a pin of the symbol}}

test symbol-2.3 {a pin named twice is reported with the one it replaced} -body {
    ::casmire::schematic::compare [edited $pairSymbol duplicate_pin.sym {name=d2b name=d2a}] $pairSchematic
} -result {{d2a appears 2 times in the symbol} {port d2b of the schematic is not a pin of the symbol}}

test symbol-2.4 {the symbol with one tail is refused by the schematic with two} -body {
    ::casmire::schematic::compare [file join $symbolCases numbered.sym] $pairSchematic
} -result {{pin tail of the symbol is not a port of the schematic} {port taila of the schematic is not a pin of the symbol} {port tailb of the schematic is not a pin of the symbol}}

test symbol-3.1 {symbol pins in another order are refused} -body {
    ::casmire::schematic::check [edited $pairSymbol swapped_order.sym {name=inp name=inn name=inn name=inp}] $pairSchematic
} -returnCodes error -match glob -result {*order differs: symbol {inn inp taila*}, schematic {inp inn taila*}*}

test symbol-3.2 {schematic ports in another order are refused} -body {
    ::casmire::schematic::check $pairSymbol [edited $pairSchematic swapped_ports.sch {lab=taila lab=tailb lab=tailb lab=taila}]
} -returnCodes error -match glob -result {*order differs: symbol {inp inn taila tailb*}, schematic {inp inn tailb taila*}*}

test symbol-4.1 {sim_pinnumber sets the order when every pin has one} -body {
    ::casmire::schematic::pins [file join $symbolCases numbered.sym]
} -result {inp inn tail d1a d1b d2a d2b vss}

test symbol-4.2 {sim_pinnumber on only some pins is refused} -body {
    ::casmire::schematic::pins [file join $symbolCases partly_numbered.sym]
} -returnCodes error -match glob -result {*only 1 of 2 pins carry sim_pinnumber}

test symbol-5.1 {a missing symbol file is an error} -body {
    ::casmire::schematic::check [file join $symbolCases nothere.sym] $pairSchematic
} -returnCodes error -match glob -result {*nothere.sym: no such file}

test symbol-5.2 {a missing schematic file is an error} -body {
    ::casmire::schematic::check $pairSymbol [file join $symbolCases nothere.sch]
} -returnCodes error -match glob -result {*nothere.sch: no such file}

test symbol-5.3 {an unterminated brace is an error with its line} -body {
    ::casmire::schematic::pins [file join $symbolCases unterminated_brace.sym]
} -returnCodes error -match glob -result {*unterminated_brace.sym:12: unterminated brace}

test symbol-5.4 {a coordinate that is not a number is an error with its line} -body {
    ::casmire::schematic::pins [file join $symbolCases bad_coordinate.sym]
} -returnCodes error -match glob -result {*bad_coordinate.sym:12: expected a number, found '-97,5'}

test symbol-5.5 {a file that is not xschem text is an error} -body {
    ::casmire::schematic::pins [file join $symbolCases not_xschem.sym]
} -returnCodes error -match glob -result {*not_xschem.sym:1: unparsed record starting with '.'}

test symbol-5.6 {a symbol without pins is an error} -body {
    ::casmire::schematic::check [file join $symbolCases no_pins.sym] $pairSchematic
} -returnCodes error -match glob -result {*no_pins.sym: no pins}

test symbol-5.7 {a port without a lab attribute is an error} -body {
    ::casmire::schematic::ports [file join $symbolCases unlabelled_port.sch]
} -returnCodes error -match glob -result {*unlabelled_port.sch:8: port without a lab attribute}

test symbol-6.1 {tia symbol pins are the subcircuit ports in order} -body {
    ::casmire::schematic::pins $tiaSymbol
} -result {inp inn outp outn vdd vss iref}

test symbol-6.2 {tia schematic ports are the subcircuit ports in order} -body {
    ::casmire::schematic::ports $tiaSchematic
} -result {inp inn outp outn vdd vss iref}

test symbol-6.3 {tia symbol matches its schematic} -body {
    ::casmire::schematic::check $tiaSymbol $tiaSchematic
} -result {inp inn outp outn vdd vss iref}

file delete -force [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] casmire_symbol_[pid]]

cleanupTests
