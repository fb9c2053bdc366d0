* stand-in for tia at a chosen op: the supply draws supply_ma, iref included,
* and both outputs sit at out_v
.subckt tia inp inn outp outn vdd vss iref
rinp inp vss 1meg
rinn inn vss 1meg
rload vdd vss {vdd / (supply_ma * 1e-3 - 20u)}
riref iref vss 10k
voutp outp vss {out_v}
voutn outn vss {out_v}
* the other nets of the tia, so that the deck's nodesets find them
rnet_taila taila vss 1meg
rnet_tailb tailb vss 1meg
rnet_y1 y1 vss 1meg
rnet_y2 y2 vss 1meg
rnet_vcmfb vcmfb vss 1meg
rnet_ctail ctail vss 1meg
rnet_vr vr vss 1meg
rnet_vbnc vbnc vss 1meg
rnet_vcm vcm vss 1meg
rnet_vsense vsense vss 1meg
rnet_su su vss 1meg
rnet_x1 x1 vss 1meg
rnet_x2 x2 vss 1meg
rnet_p1 p1 vss 1meg
rnet_p2 p2 vss 1meg
rnet_qm qm vss 1meg
rnet_d1b d1b vss 1meg
rnet_d2b d2b vss 1meg
rnet_vbp vbp vss 1meg
rnet_cma cma vss 1meg
rnet_cmb cmb vss 1meg
rnet_vbpc vbpc vss 1meg
.ends
