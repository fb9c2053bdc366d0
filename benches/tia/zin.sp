tia differential input impedance
vsupply vdd 0 {vdd}
iref vdd iref {20u*iref_scale}
xdut inp inn outp outn vdd 0 iref tia
iin inp inn dc 0 ac 1
* the feedback loops leave ngspice without a solution from zero, so it starts near VCM
.nodeset v(outp)={0.62*vdd} v(outn)={0.62*vdd} v(inp)={0.62*vdd} v(inn)={0.62*vdd}
.options itl1=400

.control
set num_threads=1
ac dec 20 1k 1g
let zin = mag(v(inp) - v(inn))
meas ac zin_100k find zin at=100e3
meas ac zin_20m find zin at=20e6

let zin_100k_ohm = zin_100k
let zin_20m_ohm = zin_20m
let zin_ratio_db = 20 * log10(zin_20m / zin_100k)
print zin_100k_ohm zin_20m_ohm zin_ratio_db
.endc
.end
