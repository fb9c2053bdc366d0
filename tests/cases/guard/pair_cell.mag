magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 70 0 96 200
<< ndiff >>
rect 0 0 70 200
rect 96 0 166 200
<< end >>
