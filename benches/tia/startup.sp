tia start-up after a supply ramp and after a late reference
* reference instance at the settled supply, for the operating point
vref vddr 0 {vdd}
iref_r vddr iref_r {20u*iref_scale}
xref inr inr2 outpr outnr vddr 0 iref_r tia

* case 1: vdd ramped from 0 in 1 us, iref present
v1 vdd1 0 pwl(0 0 1u {vdd})
iref_1 vdd1 iref_1 {20u*iref_scale}
x1 in1 in12 outp1 outn1 vdd1 0 iref_1 tia

* case 2: vdd ramped from 0 in 100 us
v2 vdd2 0 pwl(0 0 100u {vdd})
iref_2 vdd2 iref_2 {20u*iref_scale}
x2 in2 in22 outp2 outn2 vdd2 0 iref_2 tia

* case 3: vdd settled, iref from 10 us, outputs held at 0 V until then
v3 vdd3 0 {vdd}
iref_3 vdd3 iref_3 pwl(0 0 10u 0 10.1u {20u*iref_scale})
x3 in3 in32 outp3 outn3 vdd3 0 iref_3 tia
vhold hold 0 pwl(0 1 10u 1 10.1u 0)
shp outp3 0 hold 0 holdswitch
shn outn3 0 hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* the feedback loops leave ngspice without a solution from zero, so the reference starts near VCM
.nodeset v(outpr)={0.6*vdd} v(outnr)={0.6*vdd} v(inr)={0.6*vdd} v(inr2)={0.6*vdd}
.options itl1=400
* trapezoidal steps stopped at 13 us on a copy without the start-up path at tt, so Gear is used
.options method=gear

.control
set num_threads=1
op

* operating point of the reference
let cm_op = (v(outpr) + v(outnr)) / 2
let idd_op_ma = -i(vref) * 1000
let iref_op = v(iref_r)
let vbp_op = v(xref.vbp)
let vbpc_op = v(xref.vbpc)
let vbnc_op = v(xref.vbnc)
let vcm_op = v(xref.vcm)
let vr_op = v(xref.vr)
let vcmfb_op = v(xref.vcmfb)
print idd_op_ma

tran 20n 150u uic

* ngspice 45 reads max() as a function of two numbers, so the largest element of a vector is vecmax()
define larger(first, second) (first + second + abs(first - second)) / 2

* the run must reach its end, or the windows below would read nothing
let end_us = time[length(time) - 1] * 1e6

* distance of each case from the operating point
let cm1 = abs((v(outp1) + v(outn1)) / 2 - op1.cm_op)
let cm2 = abs((v(outp2) + v(outn2)) / 2 - op1.cm_op)
let cm3 = abs((v(outp3) + v(outn3)) / 2 - op1.cm_op)
let b1 = larger(abs(v(iref_1) - op1.iref_op), abs(v(x1.vbp) - op1.vbp_op))
let b1 = larger(b1, larger(abs(v(x1.vbpc) - op1.vbpc_op), abs(v(x1.vbnc) - op1.vbnc_op)))
let b1 = larger(b1, larger(abs(v(x1.vcm) - op1.vcm_op), abs(v(x1.vr) - op1.vr_op)))
let b1 = larger(b1, abs(v(x1.vcmfb) - op1.vcmfb_op))
let b2 = larger(abs(v(iref_2) - op1.iref_op), abs(v(x2.vbp) - op1.vbp_op))
let b2 = larger(b2, larger(abs(v(x2.vbpc) - op1.vbpc_op), abs(v(x2.vbnc) - op1.vbnc_op)))
let b2 = larger(b2, larger(abs(v(x2.vcm) - op1.vcm_op), abs(v(x2.vr) - op1.vr_op)))
let b2 = larger(b2, abs(v(x2.vcmfb) - op1.vcmfb_op))
let b3 = larger(abs(v(iref_3) - op1.iref_op), abs(v(x3.vbp) - op1.vbp_op))
let b3 = larger(b3, larger(abs(v(x3.vbpc) - op1.vbpc_op), abs(v(x3.vbnc) - op1.vbnc_op)))
let b3 = larger(b3, larger(abs(v(x3.vcm) - op1.vcm_op), abs(v(x3.vr) - op1.vr_op)))
let b3 = larger(b3, abs(v(x3.vcmfb) - op1.vcmfb_op))

* last 10 us of each case, which ends 50 us after its ramp or step
let window1 = (time ge 41u) * (time le 51u)
let window2 = (time ge 140u) * (time le 150u)
let window3 = (time ge 50.1u) * (time le 60.1u)
let cm1_mv = vecmax(cm1 * window1) * 1000
let cm2_mv = vecmax(cm2 * window2) * 1000
let cm3_mv = vecmax(cm3 * window3) * 1000
let bias1_mv = vecmax(b1 * window1) * 1000
let bias2_mv = vecmax(b2 * window2) * 1000
let bias3_mv = vecmax(b3 * window3) * 1000
print cm1_mv cm2_mv cm3_mv bias1_mv bias2_mv bias3_mv

* settling counted from the end of each ramp or step to the last time a net was out of its band
let late1 = vecmax(time * (((cm1 ge 0.02) + (b1 ge 0.01)) gt 0) * (time le 51u))
let late2 = vecmax(time * (((cm2 ge 0.02) + (b2 ge 0.01)) gt 0) * (time le 150u))
let late3 = vecmax(time * (((cm3 ge 0.02) + (b3 ge 0.01)) gt 0) * (time le 60.1u))
let settle1_us = larger(0, late1 - 1u) * 1e6
let settle2_us = larger(0, late2 - 100u) * 1e6
let settle3_us = larger(0, late3 - 10.1u) * 1e6
let settle_us = larger(settle1_us, larger(settle2_us, settle3_us))

* the core off draws only the bias branches, 0.25 to 0.37 mA, against 2.5 mA or more when live
let held = (cm1_mv lt 20) * (cm2_mv lt 20) * (cm3_mv lt 20) * (bias1_mv lt 10) * (bias2_mv lt 10) * (bias3_mv lt 10)
let started = held * (op1.idd_op_ma gt 1)
if end_us lt 149.999
  echo "Error: the transient stopped at $&end_us us, before the last window"
else
  print settle1_us settle2_us settle3_us
  print started settle_us
end
.endc
.end
