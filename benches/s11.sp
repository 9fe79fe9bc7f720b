rustle input match

.include ../spice/rustle.spice
.include harness.inc
.include enable.inc

* Listen with code and vtune at mid range
.param code=8 vtune={vdd/2} t_enable=0 t_settle_end=0

* Drive the antenna port
v_rf rf_source 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Report the injection device current
op
let injection_ua = @n.x_dut.x_inj.xm_injection.nsg13_lv_nmos[ids] * 1e6
echo "injection device at $&injection_ua uA"

* Sweep the input impedance at rf_in
save v(rf_in) i(v_rf)
ac lin 121 2.38g 2.5g
let z_in = v(rf_in) / (-i(v_rf))
let z_in_real = real(z_in)
let z_in_imag = imag(z_in)
wrdata s11_z.txt z_in_real z_in_imag
.endc

.end
