tia start-up at ss_cold_low with iref arriving after vdd and the outputs at 0 V
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.include ../../build/netlist/tia.spice
.temp -40
vsupply vdd 0 pwl(0 0 1u 1.08)
iref vdd iref pwl(0 0 5u 0 5.1u 19.6u)
xdut inp inn outp outn vdd 0 iref tia
.ic v(outp)=0 v(outn)=0 v(inp)=0 v(inn)=0
.control
set num_threads=1
tran 5n 60u uic
meas tran out_end_v avg v(outp) from=50u to=60u
meas tran idd_end_a avg i(vsupply) from=50u to=60u
meas tran t_cross_s when v(outp)=0.6 cross=1
.endc
.end
