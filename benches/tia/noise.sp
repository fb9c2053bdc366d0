tia input noise, open-circuit voltage at the input port
vsupply vdd 0 {vdd}
iref vdd iref {20u*iref_scale}
xdut inp inn outp outn vdd 0 iref tia
iin inp inn dc 0 ac 1
* the feedback loops leave ngspice without a solution from zero, so it starts near VCM
.nodeset v(outp)={0.62*vdd} v(outn)={0.62*vdd} v(inp)={0.62*vdd} v(inn)={0.62*vdd}
.options itl1=400

.control
set num_threads=1
noise v(inp,inn) iin lin 1 10e6 10e6

* one frequency, so the spectrum is a scalar and cannot be indexed
setplot noise1
let vn_10m_nv = onoise_spectrum * 1e9
print vn_10m_nv
.endc
.end
