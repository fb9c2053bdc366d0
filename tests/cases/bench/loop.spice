** a subcircuit that instantiates itself
.subckt amp in out vss
XM1 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xinner in out vss amp
.ends
