kind = "analog"   # a comment after a value
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"   # the slow corner
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
params = {iref_scale = 0.98, trim = -1, gain = 1e-3}

[[spec]]
name = "row_max"
figure = "bench.figure_max"
max = 5
about = "a \"quoted\" word, a back\\slash, a # sign\nand\ta tab"   # the # in the string is text

[[spec]]
name = "row_min"
figure = "bench.figure_min"
min = 10
corners = ["slow_cold", ]

[[spec]]
name = "row_both"
figure = "bench.figure_both"
min = -2.5e-1
max = +0.75
samples = 8
statistic = "3sigma"
stretch = true
