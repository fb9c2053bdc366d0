set sizes {
    M1a {cell tia_pair type sg13_lv_nmos w 840 l 0.26 ng 168 m 1}
    M1b {cell tia_pair type sg13_lv_nmos w 480 l 0.26 ng 96 m 1}
    M2a {cell tia_pair type sg13_lv_nmos w 840 l 0.26 ng 168 m 1}
    M2b {cell tia_pair type sg13_lv_nmos w 480 l 0.26 ng 96 m 1}
    Mta {cell tia type sg13_lv_nmos w 10 l 2 ng 2 m 51}
    Mtb {cell tia type sg13_lv_nmos w 10 l 2 ng 2 m 29}
}
