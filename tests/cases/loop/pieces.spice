** the single-pole tia of feedback_cap.spice with its nets cut into pieces joined by
* 10 mohm, as an extraction with wire resistance names them (NET__PIECE)
* the kit's names as plain elements: rppd at 260 ohm/sq, cap_cmim at 1.5 fF/um2,
* and an nmos that is a transconductance of 1 mS per um of width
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

.subckt tia inp inn outp outn vdd vss iref
* one stage, half-circuit gm 20 mS
gp outp vss inn inp 10m
gn outn vss inp inn 10m
rop outp vss 50k
ron outn vss 50k
cop outp vss 100p
con outn vss 100p
cip inp vss 2p
cin inn vss 2p
XRF1 outn__a1 inp__b1 vss rppd w=2u l=10u m=1 b=0
XRF2 outp__a1 inn__b1 vss rppd w=2u l=10u m=1 b=0
XCfb1 inp__b2 outn__a2 cap_cmim w=30u l=30u m=1
XCfb2 outp__a2 inn__b2 cap_cmim
+ w=30u l=30u m=1
rw1 outn outn__a1 10m
rw2 outn outn__a2 10m
rw3 outp outp__a1 10m
rw4 outp outp__a2 10m
rw5 inp inp__b1 10m
rw6 inp inp__b2 10m
rw7 inn inn__b1 10m
rw8 inn inn__b2 10m
* common mode: sense, amplifier, cascodes and sinks
XRs1 outn vsense vss rppd w=0.5u l=1000u m=1 b=0
XRs2 outp vsense vss rppd w=0.5u l=1000u m=1 b=0
XCf1 outp vsense cap_cmim w=10u l=10u m=1
XCf2 outn vsense cap_cmim w=10u l=10u m=1
gcm vss vcmfb vsense vss 0.2m
rcm vcmfb vss 10k
ccm vcmfb vss 0.1p
XMn1 outn__a3 vbnc y1__c1 vss sg13_lv_nmos w=20u
XMk1 y1__c2 vcmfb__d1 vss vss sg13_lv_nmos w=1u cg=0.1p
XMn2 outp__a3 vbnc y2__c1 vss sg13_lv_nmos w=20u
XMk2 y2__c2 vcmfb__d2 vss vss sg13_lv_nmos w=1u cg=0.1p
* one finger of a cascode and one of a sink with their ends the other way
* round, as an extraction may name them, too narrow to change the loop; the
* cascode finger on its own piece of outn
XMn1b y1__c1 vbnc outn__a4 vss sg13_lv_nmos w=1p
XMk1b vss vcmfb__d1 y1__c2 vss sg13_lv_nmos w=1p
rw9 outn outn__a3 10m
rw10 outp outp__a3 10m
rw15 outn outn__a4 10m
rw11 y1__c1 y1__c2 10m
rw12 y2__c1 y2__c2 10m
rw13 vcmfb vcmfb__d1 10m
rw14 vcmfb vcmfb__d2 10m
rbias vbnc vss 1k
rref iref vss 10k
rsupply vdd vss 10k
.ends
