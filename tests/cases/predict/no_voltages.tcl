set sizes {
    Mn {cell tia type sg13_lv_nmos w 10 l 0.5 ng 2 m 3}
}
