tia supply current
vsupply vdd 0 {vdd}
iref vdd iref {20u*iref_scale}
xdut inp inn outp outn vdd 0 iref tia
* the feedback loops leave ngspice without a solution from zero, so it starts near VCM
.nodeset v(outp)={0.62*vdd} v(outn)={0.62*vdd} v(inp)={0.62*vdd} v(inn)={0.62*vdd}
.options itl1=400

.control
set num_threads=1
op

* iref hangs from vdd, so the supply carries the reference as well
let idd_ma = -i(vsupply) * 1000
print idd_ma
.endc
.end
