rustle settling from enable

* Typical corner, for a plain ngspice run outside sign-off
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.0
.temp 27

.include ../spice/rustle.spice
.include harness.inc

* Enable at 10 ns, settle high for the first 3 us after it
.param code=7 vtune={vdd/2} t_enable=10n t_settle_end=3.01u
v_rf rf_source 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(bb_out) v(x_dut.det_out)
tran 50p 8u
wrdata settle_tran.txt v(bb_out) v(x_dut.det_out)
.endc

.end
