** Mp drawn as an NMOS
.subckt tia out in vdd vss
XMn out in vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=3
XMp out in vdd vdd sg13_lv_nmos w=20u l=1u ng=4 m=1
.ends
