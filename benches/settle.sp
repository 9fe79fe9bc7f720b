rustle settling from enable on a real supply

.include ../spice/rustle.spice
.include harness.inc
.include enable.inc

* Supply through 2 ohm with 1 uF on the pin
.param supply_ohms=2 supply_farads=1u

* Enable at 10 ns, settle high for settle_us after it, then after_us more
* A settle_us of 1.25 is two cycles of the logic's 1.6 MHz clock, the
* shortest settle that the sniff mode is designed for. A short check of the
* deck may set a lower after_us.
.param code=7 vtune={vdd/2} t_enable=10n settle_us=1.25 after_us=9
* signoff reads a .param's expression only to its first space when it checks
* that the deck uses a parameter of the run, so these are written without.
.param t_settle_end={t_enable+settle_us*1u}
.param t_stop={t_settle_end+after_us*1u}
.csparam t_stop={t_stop}
v_rf rf_source 0 0

* Tank thermal noise, sized as the start-up bench's seed
* Each value is held for 200 ps here, where the start-up bench holds it for
* 600 ps. The recorded settle runs used this hold.
* Without it the tank at ss_cold stayed at rest through the whole run,
* because nothing in the deck breaks the tank's symmetry.
.param noise_rp=1.2k noise_dt=200p noise_kt={1.380649e-23*253.15}
.param noise_x={3.14159265*2.4e9*noise_dt}
.param noise_sigma={sqrt(2*noise_kt/(noise_rp*noise_dt))*noise_x/sin(noise_x)}
i_noise x_dut.outp x_dut.outn trrandom(2 {noise_dt} 0 {noise_sigma} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep the waveforms on the 50 ps grid only
* The grid samples the tail's ripple at twice the tank's frequency finely
* enough to average it out.
option interp

* Step 20 ps by the trapezoidal rule, as the start-up bench does
option method=trap trtol=20

* Baseband, detector, pins, supply and the coil's centre tap
save v(bb_out) v(x_dut.det_out) v(en) v(settle) v(vdd) i(v_supply)
save i(l.x_dut.x_coil.l_plus) i(l.x_dut.x_coil.l_minus) @n.x_dut.x_inj.xm_injection.nsg13_lv_nmos[ids]
tran 50p $&t_stop 0 20p
wrdata settle_tran.txt v(bb_out) v(x_dut.det_out) v(en) v(settle) v(vdd) i(v_supply) i(l.x_dut.x_coil.l_plus) i(l.x_dut.x_coil.l_minus) @n.x_dut.x_inj.xm_injection.nsg13_lv_nmos[ids]
.endc

.end
