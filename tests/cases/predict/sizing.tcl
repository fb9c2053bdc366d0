# a small sizing of the form that bin/casmire size tia writes
set sizes {
    Mn {cell tia type sg13_lv_nmos w 10 l 0.5 ng 2 m 3}
    Mp {cell tia type sg13_lv_pmos w 20 l 1 ng 4 m 1}
    R1 {cell tia type rppd w 1 l 10 b 0 m 1}
}
set voltages {
    tt {
        Mn {vgs 0.5 vds 0.6 vsb 0.1}
        Mp {vgs 0.55 vds 0.4 vsb 0.0}
    }
}
set predicted {
    tt {idd_ma 1.0}
}
