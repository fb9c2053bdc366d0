# Generates ntap_ring.mag, ntap_cut.mag and their device cell ntap_pmos.mag
# in this folder. Run it here with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ntap_cells.tcl
# and look for errors in its output, because magic exits with 0 after one.

drc off
cd [file dirname [file normalize [info script]]]

proc rect {type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# one kit pmos in an n-well, inside an n-tap ring of 0.36 um diffusion and
# 0.24 um metal1 whose inner edge is 0 0 11 9 um
proc draw {name} {
    cellname create $name
    load $name
    units microns

    box values 1.5um 1.6um 1.5um 1.6um
    if {[cellname list exists ntap_pmos] eq "0"} {
        magic::gencell sg13g2::sg13_lv_pmos pmos_0 w 5 l 0.5 nf 8 conn_gates 1 guard 0
        cellname rename [instance list celldef pmos_0] ntap_pmos
        load $name
    } else {
        getcell ntap_pmos
        identify pmos_0
    }
    select cell pmos_0
    move to 1.5um 1.6um
    select clear

    rect nwell -0.9 -0.9 11.9 9.9

    rect nsubdiff -0.36 -0.36 11.36 0
    rect nsubdiff -0.36 9 11.36 9.36
    rect nsubdiff -0.36 0 0 9
    rect nsubdiff 11 0 11.36 9

    # contacts stop short of the corners to keep Cnt.b between the sides
    rect nsubdiffcont 0.07 -0.26 10.93 -0.10
    rect nsubdiffcont 0.07 9.10 10.93 9.26
    rect nsubdiffcont -0.26 0.07 -0.10 8.93
    rect nsubdiffcont 11.10 0.07 11.26 8.93

    rect metal1 -0.30 -0.30 11.30 -0.06
    rect metal1 -0.30 9.06 11.30 9.30
    rect metal1 -0.30 -0.06 -0.06 9.06
    rect metal1 11.06 -0.06 11.30 9.06

    box values -0.30um 4.0um -0.06um 5.0um
    label vdd FreeSans 0.1um 0 0 0 c metal1
}

draw ntap_ring
load ntap_pmos
save ntap_pmos
load ntap_ring
save ntap_ring

# a 0.5 um cut through every layer of the right side
draw ntap_cut
box values 10.9um 4.0um 11.5um 4.5um
erase nsubdiffcont
erase nsubdiff
erase metal1
save ntap_cut

quit -noprompt
