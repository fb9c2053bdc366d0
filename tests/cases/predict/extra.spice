** a MOS that sizing.tcl lacks, one level down
.subckt tia out in vdd vss
XMn out in vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=3
XMp out in vdd vdd sg13_lv_pmos w=20u l=1u ng=4 m=1
xstage out in vss stage
.ends
.subckt stage out in vss
XMx out in vss vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
.ends
