tia start-up after a supply ramp or a late reference, one case a run
* The case is set by benches/tia/startup.tcl: the supply ramps from 0 in
* ramp, the reference current arrives at delay, the outputs are held at 0 V
* until then when held is 1, the run ends 50 us after settled, the end of
* the ramp or step, and no step is longer than maxstep. Each source gives the
* operating point its settled value (dc), so the op is the case's own
* reference.
.param ramp=1u delay=1n held=0 settled=1u maxstep=2u
.csparam settled={settled}
.csparam tend={settled + 50u}
.csparam maxstep={maxstep}

vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vdd iref dc {20u*iref_scale} pwl(0 {held > 0.5 ? 0 : 20u*iref_scale} {delay} {held > 0.5 ? 0 : 20u*iref_scale} {delay + 0.1u} {20u*iref_scale})
xdut inp inn outp outn vdd 0 iref tia
vhold hold 0 dc 0 pwl(0 {held} {delay} {held} {delay + 0.1u} 0)
shp outp 0 hold 0 holdswitch
shn outn 0 hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* the feedback loops leave ngspice without a solution from zero, so every bias
* net starts between its tt and ss_cold_low values
.nodeset v(outp)=0.65 v(outn)=0.65 v(inp)=0.65 v(inn)=0.65 v(iref)=0.36 v(xdut.taila)=0.3 v(xdut.tailb)=0.29 v(xdut.y1)=0.23 v(xdut.y2)=0.23 v(xdut.vcmfb)=0.34
+ v(xdut.ctail)=0.28 v(xdut.vr)=0.26 v(xdut.vbnc)=0.62 v(xdut.vcm)=0.64 v(xdut.vsense)=0.65 v(xdut.su)=0 v(xdut.x1)={vdd-0.22} v(xdut.x2)={vdd-0.22}
+ v(xdut.p1)={vdd-0.22} v(xdut.p2)={vdd-0.22} v(xdut.qm)={vdd-0.21} v(xdut.d1b)={vdd-0.5} v(xdut.d2b)={vdd-0.5} v(xdut.vbp)={vdd-0.52} v(xdut.cma)={vdd-0.54} v(xdut.cmb)={vdd-0.54}
+ v(xdut.vbpc)={vdd-0.69}
.options itl1=400 reltol=1e-4
* trapezoidal steps stopped at 13 us on a copy without the start-up path at tt, so Gear is used
.options method=gear

.control
set num_threads=1
op

* operating point
let idd_op_ma = -i(vsupply) * 1000
let cm_op = (v(outp) + v(outn)) / 2
let iref_op = v(iref)
let vbp_op = v(xdut.vbp)
let vbpc_op = v(xdut.vbpc)
let vbnc_op = v(xdut.vbnc)
let vcm_op = v(xdut.vcm)
let vr_op = v(xdut.vr)
let vcmfb_op = v(xdut.vcmfb)
print idd_op_ma

* steps of at most maxstep, refined by ngspice at the ramps and steps
tran 2u $&tend 0 $&maxstep uic

* ngspice 45 reads max() as a function of two numbers, so the largest element of a vector is vecmax()
define larger(first, second) (first + second + abs(first - second)) / 2

* the run must reach its end, or the window below would read nothing
let end_us = time[length(time) - 1] * 1e6

* distance from the operating point
let cm = abs((v(outp) + v(outn)) / 2 - op1.cm_op)
let bias = larger(abs(v(iref) - op1.iref_op), abs(v(xdut.vbp) - op1.vbp_op))
let bias = larger(bias, larger(abs(v(xdut.vbpc) - op1.vbpc_op), abs(v(xdut.vbnc) - op1.vbnc_op)))
let bias = larger(bias, larger(abs(v(xdut.vcm) - op1.vcm_op), abs(v(xdut.vr) - op1.vr_op)))
let bias = larger(bias, abs(v(xdut.vcmfb) - op1.vcmfb_op))

* the last 10 us of the run
let window = (time ge tend - 10u) * (time le tend)
let cm_mv = vecmax(cm * window) * 1000
let bias_mv = vecmax(bias * window) * 1000

* settling from the end of the ramp or step to the last time a net was out of its band
let late = vecmax(time * (((cm ge 0.02) + (bias ge 0.01)) gt 0))
let settle_us = larger(0, late - settled) * 1e6
if end_us lt tend * 1e6 - 0.001
  echo "Error: the transient stopped at $&end_us us, before the last window"
else
  print cm_mv bias_mv settle_us
end
.endc
.end
