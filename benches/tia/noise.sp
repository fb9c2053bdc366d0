tia input noise, open-circuit voltage at the input port
vsupply vdd 0 {vdd}
iref vdd iref {20u*iref_scale}
xdut inp inn outp outn vdd 0 iref tia
iin inp inn dc 0 ac 1
* the feedback loops leave ngspice without a solution from zero, so every bias
* net starts between its tt and ss_cold_low values; the extracted netlist then
* needs about 10 iterations instead of several hundred
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65 v(iref)=0.36 v(xdut.taila)=0.3 v(xdut.tailb)=0.29 v(xdut.y1)=0.23 v(xdut.y2)=0.23 v(xdut.vcmfb)=0.34
+ v(xdut.ctail)=0.28 v(xdut.vr)=0.26 v(xdut.vbnc)=0.62 v(xdut.vcm)=0.64 v(xdut.vsense)=0.65 v(xdut.su)=0 v(xdut.x1)={vdd-0.22} v(xdut.x2)={vdd-0.22}
+ v(xdut.p1)={vdd-0.22} v(xdut.p2)={vdd-0.22} v(xdut.qm)={vdd-0.21} v(xdut.d1b)={vdd-0.5} v(xdut.d2b)={vdd-0.5} v(xdut.vbp)={vdd-0.52} v(xdut.cma)={vdd-0.54} v(xdut.cmb)={vdd-0.54}
+ v(xdut.vbpc)={vdd-0.69}
.options itl1=400
* ngspice aborts .noise under the KLU solver that signoff selects, so this deck
* goes back to the sparse solver
.options sparse

.control
set num_threads=1
noise v(inp,inn) iin lin 1 10e6 10e6

* one frequency, so the spectrum is a scalar and cannot be indexed
setplot noise1
let vn_10m_nv = onoise_spectrum * 1e9
print vn_10m_nv
.endc
.end
