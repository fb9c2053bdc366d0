** the amplifier cut short inside its subcircuit
.subckt amp in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMp out out vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
