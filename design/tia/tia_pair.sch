v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row-end dummies of the layout array} -20 140 0 0 0.3 0.3 {}
N 20 -80 20 -30 {lab=d1a}
N 20 30 20 80 {lab=taila}
N 20 0 80 0 {lab=vss}
N 220 -80 220 -30 {lab=d1b}
N 220 30 220 80 {lab=tailb}
N 220 0 280 0 {lab=vss}
N 420 -80 420 -30 {lab=d2a}
N 420 30 420 80 {lab=taila}
N 420 0 480 0 {lab=vss}
N 620 -80 620 -30 {lab=d2b}
N 620 30 620 80 {lab=tailb}
N 620 0 680 0 {lab=vss}
N 20 180 20 210 {lab=vss}
N 20 180 110 180 {lab=vss}
N 110 180 110 240 {lab=vss}
N 20 240 110 240 {lab=vss}
N 110 240 110 300 {lab=vss}
N -20 240 -20 300 {lab=vss}
N -20 300 20 300 {lab=vss}
N 20 270 20 300 {lab=vss}
N 20 300 110 300 {lab=vss}
N 220 180 220 210 {lab=vss}
N 220 180 310 180 {lab=vss}
N 310 180 310 240 {lab=vss}
N 220 240 310 240 {lab=vss}
N 310 240 310 300 {lab=vss}
N 180 240 180 300 {lab=vss}
N 180 300 220 300 {lab=vss}
N 220 270 220 300 {lab=vss}
N 220 300 310 300 {lab=vss}
N 420 180 420 210 {lab=vss}
N 420 180 510 180 {lab=vss}
N 510 180 510 240 {lab=vss}
N 420 240 510 240 {lab=vss}
N 510 240 510 300 {lab=vss}
N 380 240 380 300 {lab=vss}
N 380 300 420 300 {lab=vss}
N 420 270 420 300 {lab=vss}
N 420 300 510 300 {lab=vss}
N 620 180 620 210 {lab=vss}
N 620 180 710 180 {lab=vss}
N 710 180 710 240 {lab=vss}
N 620 240 710 240 {lab=vss}
N 710 240 710 300 {lab=vss}
N 580 240 580 300 {lab=vss}
N 580 300 620 300 {lab=vss}
N 620 270 620 300 {lab=vss}
N 620 300 710 300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1a
l=0.26u
w=1600u
ng=320
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 0 0 1 {name=p2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -80 3 1 {name=p3 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 20 80 1 1 {name=p26 sig_type=std_logic lab=taila}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1b
l=0.26u
w=800u
ng=160
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=p4 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 0 0 1 {name=p5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -80 3 1 {name=p6 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 220 80 1 1 {name=p27 sig_type=std_logic lab=tailb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2a
l=0.26u
w=1600u
ng=320
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=p7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 0 0 1 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -80 3 1 {name=p9 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 420 80 1 1 {name=p28 sig_type=std_logic lab=taila}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2b
l=0.26u
w=800u
ng=160
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=p10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 680 0 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -80 3 1 {name=p12 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 620 80 1 1 {name=p13 sig_type=std_logic lab=tailb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MD1
l=0.26u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 110 300 0 1 {name=p14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MD2
l=0.26u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 310 300 0 1 {name=p15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MD3
l=0.26u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 510 300 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MD4
l=0.26u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 710 300 0 1 {name=p17 sig_type=std_logic lab=vss}
C {ipin.sym} -260 -80 0 0 {name=p18 lab=inp}
C {ipin.sym} -260 -50 0 0 {name=p19 lab=inn}
C {iopin.sym} -300 -20 0 0 {name=p20 lab=taila}
C {iopin.sym} -300 10 0 0 {name=p29 lab=tailb}
C {iopin.sym} -300 40 0 0 {name=p21 lab=d1a}
C {iopin.sym} -300 70 0 0 {name=p22 lab=d1b}
C {iopin.sym} -300 100 0 0 {name=p23 lab=d2a}
C {iopin.sym} -300 130 0 0 {name=p24 lab=d2b}
C {iopin.sym} -300 160 0 0 {name=p25 lab=vss}
