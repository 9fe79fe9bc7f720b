* Start-up from enable at the lowest loop gain

.include ../spice/rustle.spice

* Lowest loop gain: code 15, varactors at their largest capacitance
.param code=15 vtune=0 t_enable=10n t_settle_end=1
.include harness.inc

* Antenna at rest
v_rf rf_source 0 0

* Tank thermal noise, the only start-up seed
* A seeded random current across the tank with the single-sided density
* 4kT/Rp of the budgeted 1.2 kohm tank, sized at -20 C so that no corner gets
* a larger seed than its own. Each value is held for dt, which gives a
* variance of 2kT/(Rp dt) and a density that falls as sinc^2(f dt). The hold
* is 200 ps, because every new value is a breakpoint that costs the run four
* short steps. The variance is raised by 1/sinc^2 at 2.4 GHz to keep the
* density right at the tank.
.param noise_rp=1.2k noise_dt=200p noise_kt={1.380649e-23*253.15}
.param noise_x={3.14159265*2.4e9*noise_dt}
.param noise_sigma={sqrt(2*noise_kt/(noise_rp*noise_dt))*noise_x/sin(noise_x)}
i_noise x_dut.outp x_dut.outn trrandom(2 {noise_dt} 0 {noise_sigma} 0)

* Integrate by the trapezoidal rule, which does not damp the tank
* Its truncation tolerance is loosened so that the 20 ps step limit sets the
* pace, which halves the run. Over the first 0.6 us at tt this moved t90, the
* amplitude and the peak device voltage by under 0.5% from trtol=7.
.options method=trap trtol=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Save the tank and every device voltage on it
save v(x_dut.outp) v(x_dut.outn) v(x_dut.x_core.x_osc_tail)
+ v(x_dut.x_inj.cascode_p) v(x_dut.x_inj.cascode_n)
+ v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus)
+ v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus)
+ v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus)
+ v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus)
+ v(vdd) v(x_dut.det_out)

* Step 20 ps at most, 20 steps a cycle
tran 20p 2.51u
wrdata startup.txt v(x_dut.outp) v(x_dut.outn) v(x_dut.x_core.x_osc_tail)
+ v(x_dut.x_inj.cascode_p) v(x_dut.x_inj.cascode_n)
+ v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus)
+ v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus)
+ v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus)
+ v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus)
+ v(vdd) v(x_dut.det_out)
.endc

.end
