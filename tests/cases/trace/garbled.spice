+ in in__1 10
.subckt cell in out vss
Rw0 in in__1 10
.ends
