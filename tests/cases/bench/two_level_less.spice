** the two-level amplifier with stage device XMa deleted
.subckt amp in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMp out out vdd vdd sg13_lv_pmos
+ w=4u l=0.5u ng=1 m=1
xstage in mid out vss stage
XR1 out in vss rppd w=0.5u l=10u m=1 b=0
XC1 out vss cap_cmim w=10u l=10u m=1
.ends

.subckt stage a b c vss
xleft a c vss cell
xright a c vss cell
.ends

* defined after its first use
.subckt cell a b vss
XMn b a vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends

.subckt unused a vss
XMu a a vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
