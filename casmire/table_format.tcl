namespace eval ::casmire::table {
    variable kit ihp-sg13g2
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable corners {tt ss ff sf fs}
    variable order {temp l vsb vds vgs}
    # capacitances are totals with the overlaps, and cdd holds the drain
    # junction of one finger
    variable columns {sweep id gm gds gmb cgg cgs cgd cdd vth sid sfl vdss}
    variable model_files {
        ngspice/models/cornerMOSlv.lib ngspice/models/sg13g2_moslv_mod.lib
        ngspice/models/sg13g2_moslv_parm.lib ngspice/osdi/psp103.osdi ngspice/osdi/psp103_nqs.osdi
    }
}
# md5sum instead of tcllib's md5, which takes seconds over the compiled models
proc ::casmire::table::models_checksum {} {
    variable kit
    variable model_files
    global env
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set, so the kit's models cannot be found" }
    set paths {}
    foreach name $model_files {
        set path [file join $env(PDK_ROOT) $kit libs.tech $name]
        if {![file exists $path]} { error "model file $path is missing" }
        lappend paths $path
    }
    set sums {}
    foreach line [split [exec md5sum {*}$paths] \n] {
        lappend sums [lindex $line 0] [file tail [lindex $line 1]]
    }
    return [lindex [exec md5sum << $sums] 0]
}

