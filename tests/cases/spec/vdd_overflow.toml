kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = -1.2e400
temp = 27

[[spec]]
name = "row_a"
figure = "bench.figure_a"
max = 5
