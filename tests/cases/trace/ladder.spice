* a resistor between two wired nets, with wire capacitance to vss and between the nets
.subckt load p n
R1 p n 1k
.ends

.subckt cell in out vss
Rw0 in in__1 10
Rw1 in__1 in__2 20
Xload in__2 out__1 load
Rw2 out__1 out 5
Cw0 in__1 vss 1n
Cw1 in__2
+ out__1 0.5p
Rw3 vss vss__1 3
Cw2 vss__1 vss 1p
.ends
