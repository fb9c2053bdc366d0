tia output offset with the inputs open
vsupply vdd 0 {vdd}
iref vdd iref {20u*iref_scale}
xdut inp inn outp outn vdd 0 iref tia
* the feedback loops leave ngspice without a solution from zero, so every bias
* net starts between its tt and ss_cold_low values; the extracted netlist then
* needs about 10 iterations instead of several hundred
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65 v(iref)=0.36 v(xdut.taila)=0.3 v(xdut.tailb)=0.29 v(xdut.y1)=0.23 v(xdut.y2)=0.23 v(xdut.vcmfb)=0.34
+ v(xdut.ctail)=0.28 v(xdut.vr)=0.26 v(xdut.vbnc)=0.62 v(xdut.vcm)=0.64 v(xdut.vsense)=0.65 v(xdut.su)=0 v(xdut.x1)={vdd-0.22} v(xdut.x2)={vdd-0.22}
+ v(xdut.p1)={vdd-0.22} v(xdut.p2)={vdd-0.22} v(xdut.qm)={vdd-0.21} v(xdut.d1b)={vdd-0.5} v(xdut.d2b)={vdd-0.5} v(xdut.vbp)={vdd-0.52} v(xdut.cma)={vdd-0.54} v(xdut.cmb)={vdd-0.54}
+ v(xdut.vbpc)={vdd-0.69}
.options itl1=400

.control
set num_threads=1
op

* supply and output common mode
let idd_ma = -i(vsupply) * 1000
let out_cm_v = (v(outp) + v(outn)) / 2
print idd_ma out_cm_v

* the live op draws 2.5 to 3.0 mA with its outputs at 0.48 to 0.70 V and the core off 0.25 to 0.37 mA, so 1 to 5 mA and 0.3 to 0.9 V part them with room for mismatch
if idd_ma lt 1 or idd_ma gt 5 or out_cm_v lt 0.3 or out_cm_v gt 0.9
  echo "Error: the op draws $&idd_ma mA with its outputs at $&out_cm_v V, outside the band of 1 to 5 mA and 0.3 to 0.9 V"
else
* RF returns each output to its input at DC, so the differential output is the input offset
  let vos_mv = (v(outp) - v(outn)) * 1000
  print vos_mv
end
.endc
.end
