package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root casmire passive.tcl]

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $base casmire_passive_[pid]]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) < $tolerance}
}

# One deck per corner holds both rppd and one cap_cmim. The resistors are
# biased at 0.1 V because rppd has a small voltage coefficient.
proc simulated {res cap temp} {
    global env folder memo
    set key [list $res $cap $temp]
    if {[info exists memo($key)]} { return $memo($key) }
    set run [file join $folder $res]
    file mkdir $run
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $run .spiceinit]
    set fid [open [file join $run deck.sp] w]
    puts $fid "rppd and cap_cmim at $res, $cap, $temp C
.lib cornerRES.lib $res
.lib cornerCAP.lib $cap
.temp $temp
vstraight straight 0 dc 0.1
xstraight straight 0 0 rppd w=2u l=10u b=0 m=1
vbent bent 0 dc 0.1
xbent bent 0 0 rppd w=0.5u l=48u b=3 m=1
vcap top 0 dc 0 ac 1
xcap top 0 cap_cmim w=75u l=75u
.control
set num_threads=1
op
let straight_ohm = -0.1 / i(vstraight)
let bent_ohm = -0.1 / i(vbent)
print straight_ohm bent_ohm
ac lin 1 1meg 1meg
let cap_pf = mag(i(vcap)) / (2 * pi * 1e6) * 1e12
print cap_pf
.endc
.end"
    close $fid
    set here [pwd]
    cd $run
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} output]
    cd $here
    set fid [open [file join $run ngspice.log] w]
    puts $fid $output
    close $fid
    if {$status} { error "ngspice failed at $res: see [file join $run ngspice.log]" }
    set figures [dict create]
    foreach name {straight_ohm bent_ohm cap_pf} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name at $res: see [file join $run ngspice.log]"
        }
        dict set figures $name $value
    }
    set memo($key) $figures
    return $figures
}

# rppd

test passive-rppd-typical {rppd w = 2 um, l = 10 um at res_typ, 27 C is within 0.5 % of ngspice} -body {
    near [::casmire::passive::rppd 2 10 0 typical 27] [dict get [simulated res_typ cap_typ 27] straight_ohm] 0.005
} -result 1

test passive-rppd-wcs {rppd w = 2 um, l = 10 um at res_wcs, 125 C is within 0.5 % of ngspice} -body {
    near [::casmire::passive::rppd 2 10 0 wcs 125] [dict get [simulated res_wcs cap_wcs 125] straight_ohm] 0.005
} -result 1

test passive-rppd-bcs {rppd w = 2 um, l = 10 um at res_bcs, -40 C is within 0.5 % of ngspice} -body {
    near [::casmire::passive::rppd 2 10 0 bcs -40] [dict get [simulated res_bcs cap_bcs -40] straight_ohm] 0.005
} -result 1

test passive-rppd-bends {rppd w = 0.5 um, l = 48 um with three bends at res_typ, 27 C is within 0.5 % of ngspice} -body {
    near [::casmire::passive::rppd 0.5 48 3 typical 27] [dict get [simulated res_typ cap_typ 27] bent_ohm] 0.005
} -result 1

test passive-rppd-sizes {zero, negative and garbled sizes are refused} -body {
    lmap size {{0 10 0} {2 -10 0} {2 10 -1} {2u 10 0}} {
        catch {::casmire::passive::rppd {*}$size typical 27} message
        set message
    }
} -result {{rppd w of 0 is not a size} {rppd l of -10 is not a size} {rppd b of -1 is not a size} {rppd w of 2u is not a size}}

test passive-rppd-corner {an unknown corner is refused} -body {
    ::casmire::passive::rppd 2 10 0 fast 27
} -returnCodes error -result {no rppd corner fast}

# cap_cmim

test passive-cmim-typical {cap_cmim 75 um square at cap_typ, 27 C is within 0.5 % of ngspice} -body {
    near [::casmire::passive::cmim 75 75 1 typical 27] [expr {[dict get [simulated res_typ cap_typ 27] cap_pf] * 1e-12}] 0.005
} -result 1

test passive-cmim-wcs {cap_cmim 75 um square at cap_wcs, 125 C is within 0.5 % of ngspice} -body {
    near [::casmire::passive::cmim 75 75 1 wcs 125] [expr {[dict get [simulated res_wcs cap_wcs 125] cap_pf] * 1e-12}] 0.005
} -result 1

test passive-cmim-bcs {cap_cmim 75 um square at cap_bcs, -40 C is within 0.5 % of ngspice} -body {
    near [::casmire::passive::cmim 75 75 1 bcs -40] [expr {[dict get [simulated res_bcs cap_bcs -40] cap_pf] * 1e-12}] 0.005
} -result 1

test passive-cmim-sizes {zero, negative and garbled sizes are refused} -body {
    lmap size {{0 75 1} {75 -75 1} {75 75 0} {75 75u 1}} {
        catch {::casmire::passive::cmim {*}$size typical 27} message
        set message
    }
} -result {{cap_cmim w of 0 is not a size} {cap_cmim l of -75 is not a size} {cap_cmim m of 0 is not a size} {cap_cmim l of 75u is not a size}}

test passive-cmim-corner {an unknown corner is refused} -body {
    ::casmire::passive::cmim 75 75 1 fast 27
} -returnCodes error -result {no cap_cmim corner fast}

# units of a large capacitor

test passive-units-c2 {30 pF gives four or more units of at most 75 um and at least 30 pF at each corner} -body {
    lmap {corner temp} {typical 27 wcs 125 bcs -40} {
        lassign [::casmire::passive::cmim_units 30e-12 $corner $temp] side m
        set total [::casmire::passive::cmim $side $side $m $corner $temp]
        expr {$m >= 4 && $side <= 75.0 && $total >= 30e-12}
    }
} -result {1 1 1}

test passive-units-full {one unit of exactly 75 um square is one unit} -body {
    ::casmire::passive::cmim_units [::casmire::passive::cmim 75 75 1 typical 27] typical 27
} -result {75.0 1}

test passive-units-over {just over one full unit gives two units of at most 75 um} -body {
    set farad [expr {[::casmire::passive::cmim 75 75 1 typical 27] * (1 + 1e-6)}]
    lassign [::casmire::passive::cmim_units $farad typical 27] side m
    list $m [expr {$side <= 75.0}] [expr {[::casmire::passive::cmim $side $side $m typical 27] >= $farad}]
} -result {2 1 1}

test passive-units-garbled {a garbled or negative capacitance is refused} -body {
    lmap farad {30p -30e-12} {
        catch {::casmire::passive::cmim_units $farad typical 27} message
        set message
    }
} -result {{capacitance 30p is not a capacitance} {capacitance -30e-12 is not a capacitance}}

cleanupTests
file delete -force $folder
