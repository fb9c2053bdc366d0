** the single-pole tia of one_pole.spice with a second common-mode loop: pmos
* cascodes carry 0.14 mS of the input common mode to each output, so that the
* loop through RF has a gain of about 7 with the common-mode feedback open
* the kit's names as plain elements: rppd at 260 ohm/sq, cap_cmim at 1.5 fF/um2,
* and an nmos and a pmos that are transconductances of 1 mS per um of width
.subckt rppd 1 2 bn w=1u l=1u m=1 b=0
r1 1 2 {260*l/w}
.ends

.subckt cap_cmim plus minus w=1u l=1u m=1
c1 plus minus {1.5e-3*w*l*m}
.ends

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1 cg=1e-18
gd d s g s {1e3*w*m}
cg g s {cg}
.ends

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1 cg=1e-18
gd s d s g {1e3*w*m}
cg g s {cg}
.ends

.subckt tia inp inn outp outn vdd vss iref
* one stage, half-circuit gm 20 mS
gp outp vss inn inp 10m
gn outn vss inp inn 10m
rop outp vss 50k
ron outn vss 50k
cop outp vss 20p
con outn vss 20p
cip inp vss 2f
cin inn vss 2f
XRF1 outn inp vss rppd w=2u l=10u m=1 b=0
XRF2 outp inn vss rppd w=2u l=10u m=1 b=0
* common mode: sense, amplifier, cascodes and sinks
XRs1 outn vsense vss rppd w=0.5u l=1000u m=1 b=0
XRs2 outp vsense vss rppd w=0.5u l=1000u m=1 b=0
XCf1 outp vsense cap_cmim w=10u l=10u m=1
XCf2 outn vsense cap_cmim w=10u l=10u m=1
gcm vss vcmfb vsense vss 0.2m
rcm vcmfb vss 10k
ccm vcmfb vss 0.1p
XMn1 outn vbnc y1 vss sg13_lv_nmos w=20u
XMk1 y1 vcmfb vss vss sg13_lv_nmos w=1u cg=0.1p
XMn2 outp vbnc y2 vss sg13_lv_nmos w=20u
XMk2 y2 vcmfb vss vss sg13_lv_nmos w=1u cg=0.1p
* second loop: the input common mode into the sources of the pmos cascodes
gq1a vss x1 inp vss 0.07m
gq1b vss x1 inn vss 0.07m
gq2a vss x2 inp vss 0.07m
gq2b vss x2 inn vss 0.07m
rx1 x1 vss 10k
rx2 x2 vss 10k
XMc1 outn vbpc x1 vdd sg13_lv_pmos w=20u
XMc2 outp vbpc x2 vdd sg13_lv_pmos w=20u
rbiasp vbpc vss 1k
rbias vbnc vss 1k
rref iref vss 10k
rsupply vdd vss 10k
.ends
