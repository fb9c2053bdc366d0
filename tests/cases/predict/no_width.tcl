set sizes {
    Mn {cell tia type sg13_lv_nmos l 0.5 ng 2 m 3}
}
set voltages {}
