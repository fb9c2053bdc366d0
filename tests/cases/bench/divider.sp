resistor divider that prints a voltage but no current
vsupply top 0 {vdd}
r1 top mid 1k
r2 mid 0 1k
.control
set num_threads=1
op
let mid_v = v(mid)
print mid_v
.endc
.end
