resistor divider with no control block
vsupply top 0 {vdd}
r1 top mid 1k
r2 mid 0 1k
.op
.end
