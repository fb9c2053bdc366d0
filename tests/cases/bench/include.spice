** a netlist that takes its stage from another file
.include stage.spice
.subckt amp in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xstage in mid out vss stage
.ends
