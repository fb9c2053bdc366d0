tia operating point with the inputs open
vsupply vdd 0 {vdd}
iref vdd iref {20u*iref_scale}
xdut inp inn outp outn vdd 0 iref tia
* the feedback loops leave ngspice without a solution from zero, so it starts near VCM
.nodeset v(outp)={0.62*vdd} v(outn)={0.62*vdd} v(inp)={0.62*vdd} v(inn)={0.62*vdd}
.options itl1=400

.control
set num_threads=1
op

* common mode and supply
let out_cm_v = (v(outp) + v(outn)) / 2
let vcm_v = v(xdut.vcm)
let idd_ma = -i(vsupply) * 1000
print out_cm_v vcm_v idd_ma

* input transconductance of the half circuit, one direct half and K mirrored
let gm_half_ms = (@n.xdut.xpair.xm1a.nsg13_lv_nmos[gm] + 3 * @n.xdut.xpair.xm2b.nsg13_lv_nmos[gm]) * 1000
let gmid_input = @n.xdut.xpair.xm1a.nsg13_lv_nmos[gm] / @n.xdut.xpair.xm1a.nsg13_lv_nmos[ids]
let core_ma = (@n.xdut.xmt.nsg13_lv_nmos[ids] + @n.xdut.xmk1.nsg13_lv_nmos[ids] + @n.xdut.xmk2.nsg13_lv_nmos[ids]) * 1000
print gm_half_ms gmid_input core_ma

* tail bias, for a second look at one margin
let tail_v = v(xdut.tail)
let ref_v = v(iref)
print tail_v ref_v

* saturation margin of every device
let margin_m3b_mv = (@n.xdut.xm3b.nsg13_lv_pmos[vds] - @n.xdut.xm3b.nsg13_lv_pmos[vdss]) * 1000
let margin_m3a_mv = (@n.xdut.xm3a.nsg13_lv_pmos[vds] - @n.xdut.xm3a.nsg13_lv_pmos[vdss]) * 1000
let margin_m4b_mv = (@n.xdut.xm4b.nsg13_lv_pmos[vds] - @n.xdut.xm4b.nsg13_lv_pmos[vdss]) * 1000
let margin_m4a_mv = (@n.xdut.xm4a.nsg13_lv_pmos[vds] - @n.xdut.xm4a.nsg13_lv_pmos[vdss]) * 1000
let margin_mc1_mv = (@n.xdut.xmc1.nsg13_lv_pmos[vds] - @n.xdut.xmc1.nsg13_lv_pmos[vdss]) * 1000
let margin_mc2_mv = (@n.xdut.xmc2.nsg13_lv_pmos[vds] - @n.xdut.xmc2.nsg13_lv_pmos[vdss]) * 1000
let margin_mn1_mv = (@n.xdut.xmn1.nsg13_lv_nmos[vds] - @n.xdut.xmn1.nsg13_lv_nmos[vdss]) * 1000
let margin_mn2_mv = (@n.xdut.xmn2.nsg13_lv_nmos[vds] - @n.xdut.xmn2.nsg13_lv_nmos[vdss]) * 1000
let margin_mk1_mv = (@n.xdut.xmk1.nsg13_lv_nmos[vds] - @n.xdut.xmk1.nsg13_lv_nmos[vdss]) * 1000
let margin_mk2_mv = (@n.xdut.xmk2.nsg13_lv_nmos[vds] - @n.xdut.xmk2.nsg13_lv_nmos[vdss]) * 1000
let margin_mr_mv = (@n.xdut.xmr.nsg13_lv_nmos[vds] - @n.xdut.xmr.nsg13_lv_nmos[vdss]) * 1000
let margin_mt_mv = (@n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss]) * 1000
let margin_mb1_mv = (@n.xdut.xmb1.nsg13_lv_nmos[vds] - @n.xdut.xmb1.nsg13_lv_nmos[vdss]) * 1000
let margin_mq1_mv = (@n.xdut.xmq1.nsg13_lv_pmos[vds] - @n.xdut.xmq1.nsg13_lv_pmos[vdss]) * 1000
let margin_mq2_mv = (@n.xdut.xmq2.nsg13_lv_pmos[vds] - @n.xdut.xmq2.nsg13_lv_pmos[vdss]) * 1000
let margin_mb2_mv = (@n.xdut.xmb2.nsg13_lv_nmos[vds] - @n.xdut.xmb2.nsg13_lv_nmos[vdss]) * 1000
let margin_mpd_mv = (@n.xdut.xmpd.nsg13_lv_pmos[vds] - @n.xdut.xmpd.nsg13_lv_pmos[vdss]) * 1000
let margin_mps_mv = (@n.xdut.xmps.nsg13_lv_pmos[vds] - @n.xdut.xmps.nsg13_lv_pmos[vdss]) * 1000
let margin_mbn_mv = (@n.xdut.xmbn.nsg13_lv_nmos[vds] - @n.xdut.xmbn.nsg13_lv_nmos[vdss]) * 1000
let margin_ma_mv = (@n.xdut.xma.nsg13_lv_nmos[vds] - @n.xdut.xma.nsg13_lv_nmos[vdss]) * 1000
let margin_mb_mv = (@n.xdut.xmb.nsg13_lv_nmos[vds] - @n.xdut.xmb.nsg13_lv_nmos[vdss]) * 1000
let margin_mct_mv = (@n.xdut.xmct.nsg13_lv_nmos[vds] - @n.xdut.xmct.nsg13_lv_nmos[vdss]) * 1000
let margin_mla_mv = (@n.xdut.xmla.nsg13_lv_pmos[vds] - @n.xdut.xmla.nsg13_lv_pmos[vdss]) * 1000
let margin_mlb_mv = (@n.xdut.xmlb.nsg13_lv_pmos[vds] - @n.xdut.xmlb.nsg13_lv_pmos[vdss]) * 1000
let margin_mlm_mv = (@n.xdut.xmlm.nsg13_lv_pmos[vds] - @n.xdut.xmlm.nsg13_lv_pmos[vdss]) * 1000
let margin_md_mv = (@n.xdut.xmd.nsg13_lv_nmos[vds] - @n.xdut.xmd.nsg13_lv_nmos[vdss]) * 1000
let margin_msd_mv = (@n.xdut.xmsd.nsg13_lv_nmos[vds] - @n.xdut.xmsd.nsg13_lv_nmos[vdss]) * 1000
let margin_mpu_mv = (@n.xdut.xmpu.nsg13_lv_pmos[vds] - @n.xdut.xmpu.nsg13_lv_pmos[vdss]) * 1000
let margin_msu1_mv = (@n.xdut.xmsu1.nsg13_lv_nmos[vds] - @n.xdut.xmsu1.nsg13_lv_nmos[vdss]) * 1000
let margin_msu2_mv = (@n.xdut.xmsu2.nsg13_lv_nmos[vds] - @n.xdut.xmsu2.nsg13_lv_nmos[vdss]) * 1000
let margin_m1a_mv = (@n.xdut.xpair.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xpair.xm1a.nsg13_lv_nmos[vdss]) * 1000
let margin_m1b_mv = (@n.xdut.xpair.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xpair.xm1b.nsg13_lv_nmos[vdss]) * 1000
let margin_m2a_mv = (@n.xdut.xpair.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xpair.xm2a.nsg13_lv_nmos[vdss]) * 1000
let margin_m2b_mv = (@n.xdut.xpair.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xpair.xm2b.nsg13_lv_nmos[vdss]) * 1000
print margin_m3b_mv margin_m3a_mv margin_m4b_mv margin_m4a_mv margin_mc1_mv margin_mc2_mv margin_mn1_mv margin_mn2_mv
print margin_mk1_mv margin_mk2_mv margin_mr_mv margin_mt_mv margin_mb1_mv margin_mq1_mv margin_mq2_mv margin_mb2_mv
print margin_mpd_mv margin_mps_mv margin_mbn_mv margin_ma_mv margin_mb_mv margin_mct_mv margin_mla_mv margin_mlb_mv
print margin_mlm_mv margin_md_mv margin_msd_mv margin_mpu_mv margin_msu1_mv margin_msu2_mv margin_m1a_mv margin_m1b_mv
print margin_m2a_mv margin_m2b_mv
.endc
.end
