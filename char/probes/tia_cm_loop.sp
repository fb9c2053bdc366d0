common-mode loop gain of the tia, broken at the gate of the CMFB input device
* cmnet.spice is build/netlist/tia.spice with the gate of Ma brought out as a port:
* sed 's/^.subckt tia inp inn outp outn vdd vss iref$/& cmin vsense/; s/^XMa cma vsense ctail/XMa cma cmin ctail/' ../../build/netlist/tia.spice > cmnet.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cmnet.spice
.param supply=1.2 iref_scale=1.0
.temp 27
vsupply vdd 0 {supply}
iref vdd iref {20u*iref_scale}
xdut inp inn outp outn vdd 0 iref cmin vsns tia
* the inductor closes the loop at DC and opens it for AC, the capacitor injects
lbreak vsns cmin 1k
cinject cmin ac 1
vac ac 0 dc 0 ac 1
.nodeset v(outp)={0.62*supply} v(outn)={0.62*supply} v(inp)={0.62*supply} v(inn)={0.62*supply}
.options itl1=400
.control
set num_threads=1
ac dec 20 1k 1g
let loop = -v(vsns)/v(cmin)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac cm_dc_gain_db find loop_db at=1k
meas ac cm_ugf_hz when loop_db=0 fall=1
meas ac cm_phase_deg find loop_deg when loop_db=0 fall=1
.endc
.end
