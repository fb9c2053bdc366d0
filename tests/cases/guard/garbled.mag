magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect 0 0 40
rect this is not a rectangle
<< end >>
