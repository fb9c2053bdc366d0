v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {w=1u ng=2 is text, not an attribute} 0 -200 0 0 0.4 0.4 {}
N 0 -30 0 -60 {lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u   w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
model=sg13_lv_nmos
  w="4u"
l=260n
ng=1
m=1	spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -60 0 0 {name=p1 sig_type=std_logic lab=d}
