# the kit rc builds its model and library paths from env(PDK), which a shared shell may set to another kit
set ::env(PDK) ihp-sg13g2

# xschem carries on after an error in an rc file, exits 0 and netlists every kit device as missing, so stop here instead
if {![info exists ::env(PDK_ROOT)] || ![file readable $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc]} {
  puts stderr "xschemrc: the kit's xschemrc is not under PDK_ROOT/ihp-sg13g2"
  exit 1
}

# the kit rc reads env(PWD), which some job runners leave unset
if {![info exists ::env(PWD)]} {
  set ::env(PWD) [pwd]
}
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project cells are placed as tia/NAME.sym and buffer/NAME.sym
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
