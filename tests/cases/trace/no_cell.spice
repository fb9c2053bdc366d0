* no subcircuit named cell
.subckt other in out vss
Rw0 in in__1 10
.ends
