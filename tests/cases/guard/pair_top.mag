magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 900 100 926 300
<< ndiff >>
rect 830 100 900 300
rect 926 100 996 300
<< psubdiff >>
rect -64 -64 494 0
rect -64 400 494 464
rect -64 0 0 400
rect 430 0 494 400
<< psubdiffcont >>
rect -48 40 -16 360
rect 446 40 478 360
rect 40 -48 390 -16
rect 40 416 390 448
<< metal1 >>
rect -52 -52 482 -12
rect -52 412 482 452
rect -52 -12 -12 412
rect 442 -12 482 412
use pair_cell pair_0
timestamp 1700000000
transform 1 0 130 0 1 100
box 0 0 166 200
<< labels >>
rlabel metal1 -52 -52 -12 -12 0 vss
<< end >>
