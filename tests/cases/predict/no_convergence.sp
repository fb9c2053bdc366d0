tia operating point without Newton iterations, gmin or source stepping, and 2 ns of transient op
vsupply vdd 0 {vdd}
iref vdd iref {20u*iref_scale}
xdut inp inn outp outn vdd 0 iref tia
* the feedback loops leave ngspice without a solution from zero, so it starts near VCM
.nodeset v(outp)={0.62*vdd} v(outn)={0.62*vdd} v(inp)={0.62*vdd} v(inn)={0.62*vdd}
.options itl1=400

.control
set num_threads=1
optran 0 0 0 100p 2n 0
op

* common mode and supply
let out_cm_v = (v(outp) + v(outn)) / 2
let vcm_v = v(xdut.vcm)
let vr_v = v(xdut.vr)
let idd_ma = -i(vsupply) * 1000
print out_cm_v vcm_v vr_v idd_ma

* input transconductance of the half circuit, one direct half and K mirrored
let gm_half_ms = (@n.xdut.xpair.xm1a.nsg13_lv_nmos[gm] + 3 * @n.xdut.xpair.xm2b.nsg13_lv_nmos[gm]) * 1000
let gmid_input = @n.xdut.xpair.xm1a.nsg13_lv_nmos[gm] / @n.xdut.xpair.xm1a.nsg13_lv_nmos[ids]
let core_ma = (@n.xdut.xmta.nsg13_lv_nmos[ids] + @n.xdut.xmtb.nsg13_lv_nmos[ids] + @n.xdut.xmk1.nsg13_lv_nmos[ids] + @n.xdut.xmk2.nsg13_lv_nmos[ids]) * 1000
print gm_half_ms gmid_input core_ma

* tail bias, for a second look at one margin
let tail_v = v(xdut.taila)
let tailb_v = v(xdut.tailb)
let ref_v = v(iref)
print tail_v tailb_v ref_v

* run_op.tcl adds the saturation margin of every MOS in the netlist here
.endc
.end
