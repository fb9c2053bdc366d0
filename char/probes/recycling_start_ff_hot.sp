recycling core common-mode half circuit, start-up with iref after vdd, ff, 125 C, VDD 1.32 V
.lib cornerMOSlv.lib mos_ff
.temp 125

* supply ramp, then the reference current at 5 us (iref_scale 1.02)
vdd vdd 0 dc 1.32 pwl(0 0 1u 1.32)
iref vdd nref dc 20.4u pwl(0 0 5u 0 5.1u 20.4u)
xmref nref nref 0 0 sg13_lv_nmos w=2u l=1u ng=1
cref nref 0 0.1p

* tail and the two input halves of one side
xmtail tail nref 0 0 sg13_lv_nmos w=50u l=1u ng=10
xm1a fold in tail 0 sg13_lv_nmos w=40u l=0.26u ng=8
xm1b diode in tail 0 sg13_lv_nmos w=40u l=0.26u ng=8

* 1:3 pmos mirror, standing in for the crossed mirror of the other side, which carries the same current in common mode
vcore vdd core 0
xm3b diode diode core core sg13_lv_pmos w=120u l=0.5u ng=24
xm3a fold diode core core sg13_lv_pmos w=360u l=0.5u ng=72

* cascodes and output sink
bcp vcp 0 v = max(v(vdd) - 0.72, 0)
bcn vcn 0 v = min(0.6, v(vdd))
xmcp out vcp fold core sg13_lv_pmos w=240u l=0.26u ng=48
xmcn out vcn sink 0 sg13_lv_nmos w=100u l=0.26u ng=20
xmsink sink gate 0 0 sg13_lv_nmos w=160u l=0.5u ng=32

* ideal common-mode feedback around a sink replica fed with 25 times iref
* the sink gate stays between 0 and twice the replica voltage, so with the output low the loop can only turn the sink off
irep vdd gref dc 510u pwl(0 0 5u 0 5.1u 510u)
xmrep gref gref 0 0 sg13_lv_nmos w=160u l=0.5u ng=32
bvcm vcm 0 v = 0.62 * v(vdd)
bcmfb gate 0 v = v(gref) * (1 + tanh(40 * (v(out) - v(vcm))))

* feedback resistor and common-mode capacitances
rf out in 1.3k
cin in 0 0.7p
cout out 0 2p

* outputs held at 0 V until iref arrives
vhold hold 0 dc 0 pwl(0 1 5u 1 5.01u 0)
sclamp out 0 hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12

* start-up path (enabled by ven), an inverter on the output that pulls the mirror diode while the output is low
xmdp det out vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xmdn det out 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ven enable 0 dc 0
bsu sugate 0 v = v(det) * v(enable)
xmsu diode sugate 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

.nodeset v(out)=0.82 v(in)=0.82

.control
set num_threads=1

op
let vout_op_v = v(out)
let vcm_v = v(vcm)
let icore_op_ua = 1e6 * i(vcore)
print vout_op_v vcm_v icore_op_ua
set vop = "$&vout_op_v"
let vlow = vout_op_v - 0.02
set vlowval = "$&vlow"

tran 0.1u 155u 0 0.1u
meas tran vout_5us_v find v(out) at=4.99u
meas tran vout_end_v avg v(out) from=145u to=155u
meas tran icore_end_ua avg i(vcore) from=145u to=155u
let icore_end_ua = 1e6 * icore_end_ua
let started = (abs(vout_end_v - $vop) lt 0.02) and (op1.icore_op_ua gt 100)
print vout_5us_v vout_end_v icore_end_ua started
if started
  meas tran settled_at when v(out)=$vlowval cross=last
  let settle_us = 1e6 * settled_at - 5
  print settle_us
end

alter ven dc = 1
op
let startup_leak_na = 1e9 * @n.xmsu.nsg13_lv_nmos[ids]
let vout_op_startup_v = v(out)
print startup_leak_na vout_op_startup_v

tran 0.1u 155u 0 0.1u
meas tran vout_end_startup_v avg v(out) from=145u to=155u
meas tran icore_end_startup_ua avg i(vcore) from=145u to=155u
meas tran vout_max_startup_v max v(out) from=5u to=155u
meas tran settled_at when v(out)=$vlowval cross=last
let icore_end_startup_ua = 1e6 * icore_end_startup_ua
let settle_startup_us = 1e6 * settled_at - 5
let started_startup = (abs(vout_end_startup_v - $vop) lt 0.02) and (op1.icore_op_ua gt 100)
print vout_end_startup_v vout_max_startup_v icore_end_startup_ua settle_startup_us started_startup
.endc
.end
