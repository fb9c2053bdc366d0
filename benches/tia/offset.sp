tia output offset with the inputs open
vsupply vdd 0 {vdd}
iref vdd iref {20u*iref_scale}
xdut inp inn outp outn vdd 0 iref tia
* the feedback loops leave ngspice without a solution from zero, so it starts near VCM
.nodeset v(outp)={0.62*vdd} v(outn)={0.62*vdd} v(inp)={0.62*vdd} v(inn)={0.62*vdd}
.options itl1=400

.control
set num_threads=1
op

* RF returns each output to its input at DC, so the differential output is the input offset
let vos_mv = (v(outp) - v(outn)) * 1000
print vos_mv
.endc
.end
