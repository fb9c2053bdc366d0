# the streams are written as .gdsii, because the repository ignores *.gds

proc rppd_at {x y name w l} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
}

proc write_case {name} {
    gds write $name
    file rename -force $name.gds $name.gdsii
}

proc make_cases {} {
    drc off

    cellname create one_rppd
    load one_rppd
    rppd_at 0 0 R1 2 10
    write_case one_rppd

    cellname create two_rppd
    load two_rppd
    rppd_at 0 0 R1 2 10
    rppd_at 10 0 R2 1 5
    write_case two_rppd

    # the same resistors, drawn in the other order
    cellname create two_rppd_swapped
    load two_rppd_swapped
    rppd_at 10 0 R2 1 5
    rppd_at 0 0 R1 2 10
    write_case two_rppd_swapped

    cellname create pair_rppd
    load pair_rppd
    rppd_at 0 0 R1 2 10
    rppd_at 10 0 R2 2 10
    write_case pair_rppd

    cellname create no_rppd
    load no_rppd
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh R1 w 1 l 5 bar 0 guard 0
    write_case no_rppd

    cellname create drawn_rppd
    load drawn_rppd
    rppd_at 0 0 R1 2 10
    flatten flat_rppd
    load flat_rppd
    write_case flat_rppd
}

# magic returns 0 after a script error, so the exit code is set here
if {[catch make_cases message]} {
    puts stderr "make_cases: $message"
    exit 1
}
quit -noprompt
