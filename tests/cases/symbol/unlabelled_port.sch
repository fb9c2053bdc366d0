v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -80 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -50 0 0 {name=p2}
