rustle settling from enable

.include ../spice/rustle.spice
.include harness.inc
.include enable.inc

* Enable at 10 ns, settle high for the first 3 us after it
.param code=7 vtune={vdd/2} t_enable=10n t_settle_end=3.01u
v_rf rf_source 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bb_out) v(x_dut.det_out) v(en) v(settle)
tran 50p 6u
wrdata settle_tran.txt v(bb_out) v(x_dut.det_out) v(en) v(settle)
.endc

.end
