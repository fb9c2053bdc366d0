class-AB floating control stack, ss, -40 C, VDD 1.08 V, L 0.5 um
.lib cornerMOSlv.lib mos_ss
.temp -40

vdd vdd 0 1.08

* nmos output device as a diode, floating nmos on its gate with bulk at vss
ion vdd gn 70u
xmon gn gn 0 0 sg13_lv_nmos w=25u l=0.5u ng=5
ifn vdd fn 14u
xmfn fn fn gn 0 sg13_lv_nmos w=4u l=0.5u ng=1

* pmos output device as a diode, floating pmos on its gate with bulk at vdd
iop gp 0 54u
xmop gp gp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
ifp fp 0 9u
xmfp fp fp gp vdd sg13_lv_pmos w=10u l=0.5u ng=2

* same floating pmos in its own well tied to its source
ifpw fpw 0 9u
xmfpw fpw fpw gp gp sg13_lv_pmos w=10u l=0.5u ng=2

.control
set num_threads=1
op

let vdsat = 0.1

let vgs_out_n_v = v(gn)
let vgs_float_n_v = v(fn) - v(gn)
let stack_n_v = v(fn)
let gmid_out_n = @n.xmon.nsg13_lv_nmos[gm] / @n.xmon.nsg13_lv_nmos[ids]
let gmid_float_n = @n.xmfn.nsg13_lv_nmos[gm] / @n.xmfn.nsg13_lv_nmos[ids]
let headroom_n_mv = 1000 * (v(vdd) - vdsat - stack_n_v)

let vsg_out_p_v = v(vdd) - v(gp)
let vsg_float_p_v = v(gp) - v(fp)
let stack_p_v = v(vdd) - v(fp)
let gmid_out_p = @n.xmop.nsg13_lv_pmos[gm] / @n.xmop.nsg13_lv_pmos[ids]
let gmid_float_p = @n.xmfp.nsg13_lv_pmos[gm] / @n.xmfp.nsg13_lv_pmos[ids]
let headroom_p_mv = 1000 * (v(vdd) - vdsat - stack_p_v)

let vsg_float_p_own_well_v = v(gp) - v(fpw)
let gmid_float_p_own_well = @n.xmfpw.nsg13_lv_pmos[gm] / @n.xmfpw.nsg13_lv_pmos[ids]
let stack_p_own_well_v = v(vdd) - v(fpw)
let headroom_p_own_well_mv = 1000 * (v(vdd) - vdsat - stack_p_own_well_v)

print vgs_out_n_v vgs_float_n_v stack_n_v gmid_out_n gmid_float_n headroom_n_mv
print vsg_out_p_v vsg_float_p_v stack_p_v gmid_out_p gmid_float_p headroom_p_mv
print vsg_float_p_own_well_v gmid_float_p_own_well stack_p_own_well_v headroom_p_own_well_mv
.endc
.end
