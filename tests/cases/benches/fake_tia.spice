* stand-in for tia: every net follows vdd, and each moves by its shift
* parameter from pulse_start to pulse_end of the transient
.subckt tia inp inn outp outn vdd vss iref
rinp inp vss 1meg
rinn inn vss 1meg
* the op draws supply_ma and the extra of its start-up case, known by the
* case's parameters: case 3 holds the outputs and case 2 has the slow ramp
rload vdd vss {vdd / ((supply_ma + (held > 0.5 ? extra3_ma : (ramp > 10u ? extra2_ma : extra1_ma))) * 1e-3 - 20u)}

eoutp outp_fixed vss vdd vss 0.5
eoutn outn_fixed vss vdd vss 0.5
vmovep outp outp_fixed pwl(0 0 {pulse_start} 0 {pulse_start + 1n} {shift_cm} {pulse_end} {shift_cm} {pulse_end + 1n} 0)
vmoven outn outn_fixed pwl(0 0 {pulse_start} 0 {pulse_start + 1n} {shift_cm} {pulse_end} {shift_cm} {pulse_end + 1n} 0)

riref iref_fixed vss 10k
vmove_iref iref iref_fixed pwl(0 0 {pulse_start} 0 {pulse_start + 1n} {shift_iref} {pulse_end} {shift_iref} {pulse_end + 1n} 0)
evbp vbp_fixed vss vdd vss 0.6
vmove_vbp vbp vbp_fixed pwl(0 0 {pulse_start} 0 {pulse_start + 1n} {shift_vbp} {pulse_end} {shift_vbp} {pulse_end + 1n} 0)
evbpc vbpc_fixed vss vdd vss 0.45
vmove_vbpc vbpc vbpc_fixed pwl(0 0 {pulse_start} 0 {pulse_start + 1n} {shift_vbpc} {pulse_end} {shift_vbpc} {pulse_end + 1n} 0)
evbnc vbnc_fixed vss vdd vss 0.4
vmove_vbnc vbnc vbnc_fixed pwl(0 0 {pulse_start} 0 {pulse_start + 1n} {shift_vbnc} {pulse_end} {shift_vbnc} {pulse_end + 1n} 0)
evcm vcm_fixed vss vdd vss 0.5
vmove_vcm vcm vcm_fixed pwl(0 0 {pulse_start} 0 {pulse_start + 1n} {shift_vcm} {pulse_end} {shift_vcm} {pulse_end + 1n} 0)
evr vr_fixed vss vdd vss 0.2
vmove_vr vr vr_fixed pwl(0 0 {pulse_start} 0 {pulse_start + 1n} {shift_vr} {pulse_end} {shift_vr} {pulse_end + 1n} 0)
evcmfb vcmfb_fixed vss vdd vss 0.35
vmove_vcmfb vcmfb vcmfb_fixed pwl(0 0 {pulse_start} 0 {pulse_start + 1n} {shift_vcmfb} {pulse_end} {shift_vcmfb} {pulse_end + 1n} 0)
* the other nets of the tia, so that the deck's nodesets find them
rnet_taila taila vss 1meg
rnet_tailb tailb vss 1meg
rnet_y1 y1 vss 1meg
rnet_y2 y2 vss 1meg
rnet_ctail ctail vss 1meg
rnet_vsense vsense vss 1meg
rnet_su su vss 1meg
rnet_x1 x1 vss 1meg
rnet_x2 x2 vss 1meg
rnet_p1 p1 vss 1meg
rnet_p2 p2 vss 1meg
rnet_qm qm vss 1meg
rnet_d1b d1b vss 1meg
rnet_d2b d2b vss 1meg
rnet_cma cma vss 1meg
rnet_cmb cmb vss 1meg
.ends
