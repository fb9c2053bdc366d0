* a wire resistor between two different nets
.subckt cell in out vss
Rw0 in in__1 10
Rw1 in__1 out 20
.ends
