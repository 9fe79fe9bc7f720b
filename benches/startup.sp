* Start-up from enable at the lowest loop gain

.include ../spice/rustle.spice
.include tuning.inc

* Lowest loop gain: code 15, varactors at their largest capacitance
.param code=15 vtune={vtune_low}
.include harness.inc

* Clock at 1.6 MHz and reset, with real edges
.param clock_hz=1.6e6 t_release=5n t_clock=10n
v_clock clock_drive 0 pulse(0 {vdd} {t_clock} 0.2n 0.2n {0.5/clock_hz-0.2n} {1/clock_hz})
r_clock clock_drive clock 1k
c_clock clock 0 10f
v_reset reset_drive 0 pwl(0 0 {t_release} 0 {t_release+0.2n} {vdd})
r_reset reset_drive reset_n 1k
c_reset reset_n 0 10f

* Enable and settle from the duty cycle in Icarus
* The logic comes out of reset in its on-phase, so en rises on the first
* clock edge. An on-time of 5 cycles holds settle high throughout and lets
* en fall 3.125 us later, inside the run. Each bridge samples
* at vdd/2 alone, because an unknown state between two thresholds would
* give Verilog a second rising clock edge. The bridges' default 1 ns delays
* are cut to 1 ps.
a_sample [clock reset_n] [clock_digital reset_digital] sample
.model sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
a_logic [clock_digital reset_digital] [en_digital settle_digital] duty_cycle
.model duty_cycle d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/logic/wake_enable.vvp" "+period=1024" "+on_time=5"]
a_drive [en_digital settle_digital] [en_drive settle_drive] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* Antenna at rest
v_rf rf_source 0 0

* Tank thermal noise, the only start-up seed
* A seeded random current across the tank with the single-sided density
* 4kT/Rp of the budgeted 1.2 kohm tank, sized at -20 C so that no corner gets
* a larger seed than its own. Each value is held for dt, which gives a
* variance of 2kT/(Rp dt) and a density that falls as sinc^2(f dt). The hold
* is 600 ps, because every new value is a breakpoint that costs the run four
* short steps. It puts 2.4 GHz near the peak of the first side lobe, where the
* density varies by under 10% across the tank's band. The variance is raised
* by 1/sinc^2 at 2.4 GHz to keep the density right at the tank.
.param noise_rp=1.2k noise_dt=600p noise_kt={1.380649e-23*253.15}
.param noise_x={3.14159265*2.4e9*noise_dt}
.param noise_sigma={abs(sqrt(2*noise_kt/(noise_rp*noise_dt))*noise_x/sin(noise_x))}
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

* Save the tank and every terminal of the core and bias devices
save v(en) v(vdd)
+ v(x_dut.outp) v(x_dut.outn) v(x_dut.x_core.x_osc_tail)
+ v(x_dut.x_inj.cascode_p) v(x_dut.x_inj.cascode_n)
+ v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus)
+ v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus)
+ v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus)
+ v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus)
+ v(x_dut.det_out) v(vtune) v(bank0) v(bank1) v(bank2) v(bank3) v(iref)
+ v(x_dut.itail) v(x_dut.idet) v(x_dut.iinj) v(x_dut.ib1) v(x_dut.ib2)
+ v(x_dut.x_bias.en_bar) v(x_dut.x_bias.en_fast) v(x_dut.x_bias.nor_mid)
+ v(x_dut.x_bias.delayed) v(x_dut.x_bias.kick) v(x_dut.x_bias.mirror)

* Keep the truncation tolerance with the logic in the run
* ngspice cuts trtol to 1 once a deck has XSPICE devices, unless xtrtol
* says otherwise. The bridges act only at the clock edges.
set xtrtol=20

* Step 20 ps at most, 20 steps a cycle
* The run ends 0.3 us after en falls, which is 3.135 us after the first
* clock edge at t_clock. The post script checks both spans from the saved
* en edges.
tran 20p 3.45u
wrdata startup.txt v(en) v(vdd)
+ v(x_dut.outp) v(x_dut.outn) v(x_dut.x_core.x_osc_tail)
+ v(x_dut.x_inj.cascode_p) v(x_dut.x_inj.cascode_n)
+ v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus)
+ v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus)
+ v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus)
+ v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus)
+ v(x_dut.det_out) v(vtune) v(bank0) v(bank1) v(bank2) v(bank3) v(iref)
+ v(x_dut.itail) v(x_dut.idet) v(x_dut.iinj) v(x_dut.ib1) v(x_dut.ib2)
+ v(x_dut.x_bias.en_bar) v(x_dut.x_bias.en_fast) v(x_dut.x_bias.nor_mid)
+ v(x_dut.x_bias.delayed) v(x_dut.x_bias.kick) v(x_dut.x_bias.mirror)
.endc

.end
