v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -80 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -50 0 0 {name=p2 lab=tail}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=inn}
C {iopin.sym} -300 10 0 0 {name=p4 lab=d1a}
C {iopin.sym} -300 40 0 0 {name=p5 lab=d1b}
C {iopin.sym} -300 70 0 0 {name=p6 lab=d2a}
C {iopin.sym} -300 100 0 0 {name=p7 lab=d2b}
C {iopin.sym} -300 130 0 0 {name=p8 lab=vss}
