magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 200 100 226 300
<< ndiff >>
rect 130 100 200 300
rect 226 100 296 300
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
rect 330 150 370 250
rect 370 180 442 220
<< labels >>
rlabel metal1 -52 -52 -12 -12 0 vss
rlabel metal1 330 150 370 250 0 tail
rlabel metal1 370 180 442 220 0 M1a_0.D0
<< end >>
