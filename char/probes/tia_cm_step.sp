tia common-mode step at ff_cold_high, 20 uA into each output for 2 us
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.include ../../build/netlist/tia.spice
.temp -40
.param vdd=1.32
vsupply vdd 0 {vdd}
iref vdd iref 20.4u
xdut inp inn outp outn vdd 0 iref tia
ip 0 outp dc 0 pulse(0 20u 1u 1n 1n 2u 10u)
in 0 outn dc 0 pulse(0 20u 1u 1n 1n 2u 10u)
.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.6 v(inn)=0.6
.options itl1=400
.control
set num_threads=1
tran 1n 6u
let cm = (v(outp) + v(outn)) / 2
meas tran cm_before_v find cm at=0.9u
meas tran cm_peak_v max cm from=1u to=3u
meas tran cm_step_end_v find cm at=2.9u
meas tran cm_after_v find cm at=5.9u
meas tran cm_undershoot_v min cm from=3u to=6u
.endc
.end
