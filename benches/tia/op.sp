tia operating point with the inputs open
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
