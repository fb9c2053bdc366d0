magic
tech ihp-sg13g2
timestamp 1797810657
<< checkpaint >>
rect -850 1450 1946 1734
rect -850 -600 2150 1450
rect -850 -840 1946 -600
<< nwell >>
rect -90 -90 1190 990
<< nsubdiff >>
rect -36 926 1136 936
rect -36 910 7 926
rect 1093 910 1136 926
rect -36 900 1136 910
rect -36 893 0 900
rect -36 7 -26 893
rect -10 7 0 893
rect 1100 893 1136 900
rect 1100 450 1110 893
rect 1126 450 1136 893
rect -36 0 0 7
rect 1100 7 1110 400
rect 1126 7 1136 400
rect 1100 0 1136 7
rect -36 -10 1136 0
rect -36 -26 7 -10
rect 1093 -26 1136 -10
rect -36 -36 1136 -26
<< nsubdiffcont >>
rect 7 910 1093 926
rect -26 7 -10 893
rect 1110 450 1126 893
rect 1110 7 1126 400
rect 7 -26 1093 -10
<< metal1 >>
rect -30 926 1130 930
rect -30 910 7 926
rect 1093 910 1130 926
rect -30 906 1130 910
rect -30 893 -6 906
rect -30 7 -26 893
rect -10 7 -6 893
rect 1106 893 1130 906
rect 1106 450 1110 893
rect 1126 450 1130 893
rect -30 -6 -6 7
rect 1106 7 1110 400
rect 1126 7 1130 400
rect 1106 -6 1130 7
rect -30 -10 1130 -6
rect -30 -26 7 -10
rect 1093 -26 1130 -10
rect -30 -30 1130 -26
use ntap_pmos  pmos_0
timestamp 1797810657
transform 1 0 548 0 1 447
box -398 -287 398 287
<< labels >>
flabel metal1 -30 400 -6 500 0 FreeSans 80 0 0 0 vdd
<< end >>
