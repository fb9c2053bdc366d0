v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input array} -1260 -980 0 0 0.4 0.4 {}
T {recycling mirrors} -680 -980 0 0 0.4 0.4 {}
T {cascodes} 220 -980 0 0 0.4 0.4 {}
T {sinks} 100 -440 0 0 0.4 0.4 {}
T {reference and tail} -1300 -320 0 0 0.4 0.4 {}
T {cascode biases} -900 -380 0 0 0.4 0.4 {}
T {common-mode feedback} 100 -320 0 0 0.4 0.4 {}
T {start-up} -1250 320 0 0 0.4 0.4 {}
T {feedback network} -300 320 0 0 0.4 0.4 {}
N -1260 -720 -1200 -720 {lab=inp}
N -1260 -680 -1200 -680 {lab=inn}
N -1160 -840 -1160 -780 {lab=x1}
N -1120 -840 -1120 -780 {lab=d1b}
N -1080 -840 -1080 -780 {lab=x2}
N -1040 -840 -1040 -780 {lab=d2b}
N -1160 -620 -1160 -560 {lab=taila}
N -1120 -620 -1120 -560 {lab=tailb}
N -1060 -620 -1060 -560 {lab=vss}
N -580 -800 -520 -800 {lab=d1b}
N -480 -770 -480 -690 {lab=p1}
N -550 -800 -550 -740 {lab=d1b}
N -620 -770 -620 -700 {lab=x2}
N -620 -870 -620 -830 {lab=vdd}
N -480 -870 -480 -830 {lab=vdd}
N -680 -870 -420 -870 {lab=vdd}
N -680 -800 -620 -800 {lab=vdd}
N -680 -870 -680 -800 {lab=vdd}
N -480 -800 -420 -800 {lab=vdd}
N -420 -870 -420 -800 {lab=vdd}
N -230 -800 -170 -800 {lab=d2b}
N -270 -770 -270 -690 {lab=p2}
N -200 -800 -200 -740 {lab=d2b}
N -130 -770 -130 -700 {lab=x1}
N -270 -870 -270 -830 {lab=vdd}
N -130 -870 -130 -830 {lab=vdd}
N -560 -660 -520 -660 {lab=vbpc}
N -480 -660 -420 -660 {lab=vdd}
N -480 -630 -480 -580 {lab=d1b}
N -230 -660 -190 -660 {lab=vbpc}
N -330 -660 -270 -660 {lab=vdd}
N -270 -630 -270 -580 {lab=d2b}
N -330 -870 -70 -870 {lab=vdd}
N -330 -800 -270 -800 {lab=vdd}
N -330 -870 -330 -800 {lab=vdd}
N -130 -800 -70 -800 {lab=vdd}
N -70 -870 -70 -800 {lab=vdd}
N 320 -870 320 -830 {lab=x1}
N 240 -800 280 -800 {lab=vbpc}
N 320 -800 380 -800 {lab=vdd}
N 320 -770 320 -700 {lab=outn}
N 320 -700 320 -630 {lab=outn}
N 320 -700 380 -700 {lab=outn}
N 240 -600 280 -600 {lab=vbnc}
N 320 -600 380 -600 {lab=vss}
N 320 -570 320 -500 {lab=y1}
N 320 -500 320 -430 {lab=y1}
N 320 -500 380 -500 {lab=y1}
N 240 -400 280 -400 {lab=vcmfb}
N 320 -370 320 -330 {lab=vss}
N 320 -400 380 -400 {lab=vss}
N 620 -870 620 -830 {lab=x2}
N 540 -800 580 -800 {lab=vbpc}
N 620 -800 680 -800 {lab=vdd}
N 620 -770 620 -700 {lab=outp}
N 620 -700 620 -630 {lab=outp}
N 620 -700 680 -700 {lab=outp}
N 540 -600 580 -600 {lab=vbnc}
N 620 -600 680 -600 {lab=vss}
N 620 -570 620 -500 {lab=y2}
N 620 -500 620 -430 {lab=y2}
N 620 -500 680 -500 {lab=y2}
N 540 -400 580 -400 {lab=vcmfb}
N 620 -370 620 -330 {lab=vss}
N 620 -400 680 -400 {lab=vss}
N -1180 -100 -1120 -100 {lab=iref}
N -1220 -200 -1220 -130 {lab=iref}
N -1150 -160 -1150 -100 {lab=iref}
N -1220 -160 -1150 -160 {lab=iref}
N -1080 -200 -1080 -130 {lab=taila}
N -1220 -70 -1220 -30 {lab=vss}
N -1080 -70 -1080 -30 {lab=vss}
N -1180 100 -1120 100 {lab=iref}
N -1080 30 -1080 70 {lab=tailb}
N -1080 100 -1020 100 {lab=vss}
N -1080 130 -1080 170 {lab=vss}
N -1280 -30 -1020 -30 {lab=vss}
N -1280 -100 -1220 -100 {lab=vss}
N -1280 -100 -1280 -30 {lab=vss}
N -1080 -100 -1020 -100 {lab=vss}
N -1020 -100 -1020 -30 {lab=vss}
N -780 -270 -780 -230 {lab=vdd}
N -780 -200 -720 -200 {lab=vdd}
N -780 -170 -780 -140 {lab=qm}
N -780 -140 -780 -110 {lab=qm}
N -780 -140 -720 -140 {lab=qm}
N -780 -80 -720 -80 {lab=vdd}
N -780 -50 -780 0 {lab=vbpc}
N -780 0 -780 50 {lab=vbpc}
N -860 0 -780 0 {lab=vbpc}
N -860 -80 -860 0 {lab=vbpc}
N -860 -80 -820 -80 {lab=vbpc}
N -860 -200 -860 -80 {lab=vbpc}
N -860 -200 -820 -200 {lab=vbpc}
N -780 0 -720 0 {lab=vbpc}
N -880 80 -820 80 {lab=iref}
N -780 80 -720 80 {lab=vss}
N -780 110 -780 150 {lab=vss}
N -480 -270 -480 -230 {lab=vdd}
N -480 -200 -420 -200 {lab=vdd}
N -480 -170 -480 -60 {lab=vbp}
N -480 -60 -480 50 {lab=vbp}
N -560 -60 -480 -60 {lab=vbp}
N -560 -200 -560 -60 {lab=vbp}
N -560 -200 -520 -200 {lab=vbp}
N -480 -60 -420 -60 {lab=vbp}
N -580 80 -520 80 {lab=iref}
N -480 80 -420 80 {lab=vss}
N -480 110 -480 150 {lab=vss}
N -290 -200 -220 -200 {lab=vbp}
N -180 -270 -180 -230 {lab=vdd}
N -180 -200 -120 -200 {lab=vdd}
N -180 -170 -180 -60 {lab=vbnc}
N -180 -60 -180 50 {lab=vbnc}
N -260 -60 -180 -60 {lab=vbnc}
N -260 -60 -260 80 {lab=vbnc}
N -260 80 -220 80 {lab=vbnc}
N -180 -60 -120 -60 {lab=vbnc}
N -180 80 -120 80 {lab=vss}
N -180 110 -180 150 {lab=vr}
N 180 -170 180 -130 {lab=vdd}
N 120 -100 180 -100 {lab=vdd}
N 220 -100 440 -100 {lab=cma}
N 180 -70 180 0 {lab=vcmfb}
N 180 0 180 30 {lab=vcmfb}
N 110 0 180 0 {lab=vcmfb}
N 110 0 110 60 {lab=vcmfb}
N 110 60 140 60 {lab=vcmfb}
N 180 0 240 0 {lab=vcmfb}
N 180 60 240 60 {lab=vss}
N 180 90 180 130 {lab=vss}
N 480 -170 480 -130 {lab=vdd}
N 480 -100 540 -100 {lab=vdd}
N 480 -70 480 -20 {lab=cma}
N 480 -20 480 30 {lab=cma}
N 410 -20 480 -20 {lab=cma}
N 410 -100 410 -20 {lab=cma}
N 480 -20 540 -20 {lab=cma}
N 380 60 440 60 {lab=vsense}
N 480 60 530 60 {lab=vss}
N 700 60 760 60 {lab=vss}
N 480 90 480 120 {lab=ctail}
N 760 90 760 120 {lab=ctail}
N 480 120 760 120 {lab=ctail}
N 620 120 620 150 {lab=ctail}
N 530 180 580 180 {lab=iref}
N 620 180 680 180 {lab=vss}
N 620 210 620 250 {lab=vss}
N 800 60 860 60 {lab=vcm}
N 760 -170 760 -130 {lab=vdd}
N 700 -100 760 -100 {lab=vdd}
N 760 -70 760 -20 {lab=cmb}
N 760 -20 760 30 {lab=cmb}
N 760 -20 830 -20 {lab=cmb}
N 830 -100 830 -20 {lab=cmb}
N 800 -100 830 -100 {lab=cmb}
N 700 -20 760 -20 {lab=cmb}
N 960 -130 960 -90 {lab=outn}
N 1120 -130 1120 -90 {lab=outp}
N 960 -30 960 0 {lab=vsense}
N 1120 -30 1120 0 {lab=vsense}
N 960 0 1120 0 {lab=vsense}
N 1040 0 1040 40 {lab=vsense}
N -1080 380 -1080 420 {lab=vdd}
N -1180 450 -1120 450 {lab=vbp}
N -1080 450 -1020 450 {lab=vdd}
N -1080 480 -1080 540 {lab=su}
N -1080 540 -1080 590 {lab=su}
N -1080 540 -1020 540 {lab=su}
N -1180 620 -1120 620 {lab=vsense}
N -1080 620 -1020 620 {lab=vss}
N -1080 650 -1080 690 {lab=vss}
N -920 620 -870 620 {lab=su}
N -830 550 -830 590 {lab=d1b}
N -830 620 -770 620 {lab=vss}
N -830 650 -830 690 {lab=vss}
N -630 620 -580 620 {lab=su}
N -540 550 -540 590 {lab=d2b}
N -540 620 -480 620 {lab=vss}
N -540 650 -540 690 {lab=vss}
N -250 480 -250 520 {lab=outn}
N -250 580 -250 620 {lab=inp}
N -100 480 -100 520 {lab=outp}
N -100 580 -100 620 {lab=inn}
N 50 480 50 520 {lab=inp}
N 50 580 50 620 {lab=inn}
N 200 480 200 520 {lab=outp}
N 200 580 200 620 {lab=outn}
N 350 480 350 520 {lab=outp}
N 350 580 350 620 {lab=vss}
N 500 480 500 520 {lab=outn}
N 500 580 500 620 {lab=vss}
N 650 480 650 520 {lab=outp}
N 650 580 650 620 {lab=vsense}
N 800 480 800 520 {lab=outn}
N 800 580 800 620 {lab=vsense}
N 950 480 950 520 {lab=outn}
N 950 580 950 620 {lab=inp}
N 1100 480 1100 520 {lab=outp}
N 1100 580 1100 620 {lab=inn}
N 1250 480 1250 520 {lab=su}
N 1250 580 1250 620 {lab=vss}
C {tia/tia_pair.sym} -1100 -700 0 0 {name=xpair}
C {lab_pin.sym} -1260 -720 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -1260 -680 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -1160 -840 3 1 {name=p3 sig_type=std_logic lab=x1}
C {lab_pin.sym} -1120 -840 3 1 {name=p4 sig_type=std_logic lab=d1b}
C {lab_pin.sym} -1080 -840 3 1 {name=p5 sig_type=std_logic lab=x2}
C {lab_pin.sym} -1040 -840 3 1 {name=p6 sig_type=std_logic lab=d2b}
C {lab_pin.sym} -1160 -560 1 1 {name=p7 sig_type=std_logic lab=taila}
C {lab_pin.sym} -1120 -560 1 1 {name=p204 sig_type=std_logic lab=tailb}
C {lab_pin.sym} -1060 -560 1 1 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -800 0 1 {name=M3a
l=1u
w=430u
ng=86
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -800 0 0 {name=M3b
l=1u
w=430u
ng=86
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -620 -700 1 1 {name=p9 sig_type=std_logic lab=x2}
C {lab_pin.sym} -550 -740 1 1 {name=p10 sig_type=std_logic lab=d1b}
C {lab_wire.sym} -480 -720 3 0 {name=p205 sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -660 0 0 {name=Mcb1
l=0.5u
w=1000u
ng=200
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -560 -660 0 0 {name=p206 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -420 -660 0 1 {name=p207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -580 1 1 {name=p208 sig_type=std_logic lab=d1b}
C {lab_pin.sym} -680 -870 0 0 {name=p11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -800 0 1 {name=M4b
l=1u
w=430u
ng=86
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -800 0 0 {name=M4a
l=1u
w=430u
ng=86
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -200 -740 1 1 {name=p12 sig_type=std_logic lab=d2b}
C {lab_wire.sym} -270 -720 3 0 {name=p209 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -660 0 1 {name=Mcb2
l=0.5u
w=1000u
ng=200
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -190 -660 0 1 {name=p210 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -330 -660 0 0 {name=p211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -270 -580 1 1 {name=p212 sig_type=std_logic lab=d2b}
C {lab_pin.sym} -130 -700 1 1 {name=p13 sig_type=std_logic lab=x1}
C {lab_pin.sym} -70 -870 0 1 {name=p14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=Mc1
l=0.5u
w=1000u
ng=200
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -870 3 1 {name=p15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 240 -800 0 0 {name=p16 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 380 -800 0 1 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -700 0 1 {name=p18 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=Mn1
l=0.5u
w=150u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -600 0 0 {name=p19 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 380 -600 0 1 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -500 0 1 {name=p21 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=Mk1
l=0.5u
w=300u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -400 0 0 {name=p22 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 320 -330 1 1 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -400 0 1 {name=p24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=Mc2
l=0.5u
w=1000u
ng=200
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -870 3 1 {name=p25 sig_type=std_logic lab=x2}
C {lab_pin.sym} 540 -800 0 0 {name=p26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 680 -800 0 1 {name=p27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -700 0 1 {name=p28 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=Mn2
l=0.5u
w=150u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -600 0 0 {name=p29 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 680 -600 0 1 {name=p30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -500 0 1 {name=p31 sig_type=std_logic lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=Mk2
l=0.5u
w=300u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -400 0 0 {name=p32 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 620 -330 1 1 {name=p33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -400 0 1 {name=p34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -100 0 1 {name=Mr
l=2u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -100 0 0 {name=Mta
l=2u
w=15u
ng=3
m=60
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1220 -200 3 1 {name=p35 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1080 -200 3 1 {name=p36 sig_type=std_logic lab=taila}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 100 0 0 {name=Mtb
l=2u
w=15u
ng=3
m=30
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1180 100 0 0 {name=p213 sig_type=std_logic lab=iref}
C {lab_pin.sym} -1080 30 3 1 {name=p214 sig_type=std_logic lab=tailb}
C {lab_pin.sym} -1020 100 0 1 {name=p215 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 170 1 1 {name=p216 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1280 -30 0 0 {name=p37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -200 0 0 {name=Mq1
l=0.86u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -780 -270 3 1 {name=p38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -200 0 1 {name=p39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 -140 0 1 {name=p40 sig_type=std_logic lab=qm}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -80 0 0 {name=Mq2
l=0.36u
w=50u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -720 -80 0 1 {name=p41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -720 0 0 1 {name=p42 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 80 0 0 {name=Mb1
l=2u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 80 0 0 {name=p43 sig_type=std_logic lab=iref}
C {lab_pin.sym} -720 80 0 1 {name=p44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 150 1 1 {name=p45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=Mpd
l=0.5u
w=15u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -480 -270 3 1 {name=p46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -200 0 1 {name=p47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -60 0 1 {name=p48 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 80 0 0 {name=Mb2
l=2u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 80 0 0 {name=p49 sig_type=std_logic lab=iref}
C {lab_pin.sym} -420 80 0 1 {name=p50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 150 1 1 {name=p51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=Mps
l=0.5u
w=15u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -290 -200 0 0 {name=p52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 -270 3 1 {name=p53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -200 0 1 {name=p54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -60 0 1 {name=p55 sig_type=std_logic lab=vbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=Mbn
l=0.5u
w=25u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -120 80 0 1 {name=p56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 150 1 1 {name=p57 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 1 {name=Mlm
l=0.5u
w=45u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -170 3 1 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=p59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 1 {name=p60 sig_type=std_logic lab=vcmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=Md
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 60 0 1 {name=p61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 130 1 1 {name=p62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 0 {name=Mla
l=0.5u
w=45u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 -170 3 1 {name=p63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -100 0 1 {name=p64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -20 0 1 {name=p65 sig_type=std_logic lab=cma}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=Ma
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 60 0 0 {name=p66 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 530 60 0 1 {name=p67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 1 {name=Mb
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 60 0 0 {name=p68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 60 0 1 {name=p69 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 680 120 0 0 {name=p70 sig_type=std_logic lab=ctail}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=Mct
l=2u
w=30u
ng=6
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 530 180 0 0 {name=p71 sig_type=std_logic lab=iref}
C {lab_pin.sym} 680 180 0 1 {name=p72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 1 1 {name=p73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 1 {name=Mlb
l=0.5u
w=45u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -170 3 1 {name=p74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -100 0 0 {name=p75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -20 0 0 {name=p76 sig_type=std_logic lab=cmb}
C {sg13g2_pr/rppd.sym} 960 -60 0 0 {name=Rs1
w=0.5u
l=48u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {lab_pin.sym} 960 -130 3 1 {name=p77 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 1120 -60 0 0 {name=Rs2
w=0.5u
l=48u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {lab_pin.sym} 1120 -130 3 1 {name=p78 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 40 1 1 {name=p79 sig_type=std_logic lab=vsense}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 450 0 0 {name=Mpu
l=3u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -1080 380 3 1 {name=p83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 450 0 0 {name=p84 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1020 450 0 1 {name=p85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 540 0 1 {name=p86 sig_type=std_logic lab=su}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 620 0 0 {name=Msd
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1180 620 0 0 {name=p87 sig_type=std_logic lab=vsense}
C {lab_pin.sym} -1020 620 0 1 {name=p88 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1080 690 1 1 {name=p89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 620 0 0 {name=Msu1
l=0.26u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -920 620 0 0 {name=p90 sig_type=std_logic lab=su}
C {lab_pin.sym} -830 550 3 1 {name=p91 sig_type=std_logic lab=d1b}
C {lab_pin.sym} -770 620 0 1 {name=p92 sig_type=std_logic lab=vss}
C {lab_pin.sym} -830 690 1 1 {name=p93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 620 0 0 {name=Msu2
l=0.26u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -630 620 0 0 {name=p94 sig_type=std_logic lab=su}
C {lab_pin.sym} -540 550 3 1 {name=p95 sig_type=std_logic lab=d2b}
C {lab_pin.sym} -480 620 0 1 {name=p96 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 690 1 1 {name=p97 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -250 550 0 0 {name=RF1
w=2u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -250 480 3 1 {name=p98 sig_type=std_logic lab=outn}
C {lab_pin.sym} -250 620 1 1 {name=p99 sig_type=std_logic lab=inp}
C {sg13g2_pr/rppd.sym} -100 550 0 0 {name=RF2
w=2u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -100 480 3 1 {name=p100 sig_type=std_logic lab=outp}
C {lab_pin.sym} -100 620 1 1 {name=p101 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 50 550 0 0 {name=C1
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 50 480 3 1 {name=p102 sig_type=std_logic lab=inp}
C {lab_pin.sym} 50 620 1 1 {name=p103 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 200 550 0 0 {name=C2
model=cap_cmim
w=75u
l=75u
m=8
spiceprefix=X
}
C {lab_pin.sym} 200 480 3 1 {name=p104 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 620 1 1 {name=p105 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 350 550 0 0 {name=C3
model=cap_cmim
w=75u
l=75u
m=2
spiceprefix=X
}
C {lab_pin.sym} 350 480 3 1 {name=p106 sig_type=std_logic lab=outp}
C {lab_pin.sym} 350 620 1 1 {name=p107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 550 0 0 {name=C4
model=cap_cmim
w=75u
l=75u
m=2
spiceprefix=X
}
C {lab_pin.sym} 500 480 3 1 {name=p108 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 620 1 1 {name=p109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 650 550 0 0 {name=Cs1
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X
}
C {lab_pin.sym} 650 480 3 1 {name=p200 sig_type=std_logic lab=outp}
C {lab_pin.sym} 650 620 1 1 {name=p201 sig_type=std_logic lab=vsense}
C {sg13g2_pr/cap_cmim.sym} 800 550 0 0 {name=Cs2
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 480 3 1 {name=p202 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 620 1 1 {name=p203 sig_type=std_logic lab=vsense}
C {sg13g2_pr/cap_cmim.sym} 950 550 0 0 {name=Cf1
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X
}
C {lab_pin.sym} 950 480 3 1 {name=p217 sig_type=std_logic lab=outn}
C {lab_pin.sym} 950 620 1 1 {name=p218 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 1100 550 0 0 {name=Cf2
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 480 3 1 {name=p219 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 620 1 1 {name=p220 sig_type=std_logic lab=inn}
C {ipin.sym} -1460 -900 0 0 {name=p110 lab=inp}
C {ipin.sym} -1460 -870 0 0 {name=p111 lab=inn}
C {opin.sym} -1500 -840 0 0 {name=p112 lab=outp}
C {opin.sym} -1500 -810 0 0 {name=p113 lab=outn}
C {iopin.sym} -1500 -780 0 0 {name=p114 lab=vdd}
C {iopin.sym} -1500 -750 0 0 {name=p115 lab=vss}
C {ipin.sym} -1460 -720 0 0 {name=p116 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -60 0 0 {name=Mpv
l=0.5u
w=15u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -90 3 1 {name=p301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -60 0 0 {name=p302 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -60 0 1 {name=p303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -30 0 1 {name=p304 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 60 0 0 {name=Mv
l=0.26u
w=35u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 30 0 1 {name=p305 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 60 0 0 {name=p306 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1300 60 0 1 {name=p307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 90 0 1 {name=p308 sig_type=std_logic lab=vr}
C {sg13g2_pr/rppd.sym} 1280 200 0 0 {name=Rv
w=1u
l=23.08u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1280 170 3 1 {name=p309 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1280 230 1 1 {name=p310 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1250 550 0 0 {name=Csu
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1250 480 3 1 {name=p311 sig_type=std_logic lab=su}
C {lab_pin.sym} 1250 620 1 1 {name=p312 sig_type=std_logic lab=vss}
