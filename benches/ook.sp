rustle OOK demodulation at -30 dBm

.include ../spice/rustle.spice
.include harness.inc
.include enable.inc

* Baseband test chain, for the gain only, because it would slow every
* transient step by about 40%
.param with_chain=1
.if (with_chain == 1)
.include baseband_chain.inc
.endif

* Operating point, en high from the start
.param code=7 vtune={vdd/2} t_enable=0 t_settle_end=0.4u

* Carrier from the 50 ohm antenna, -30 dBm available is 20 mV peak EMF
* ook.param gives the EMF, the carrier's offset from the free-running
* frequency that the control section measures, and the end of the run. A run
* may hold its own ook.param in the folder it runs in, which ngspice reads
* first; the model bench gives its runs their own.
.include ook.param
.param f_free=2.44g f_carrier={f_free + carrier_offset} carrier_on=1
.csparam t_stop={t_stop}
v_keying keying 0 pwl(0 0 1u 0 1.005u 1)
b_carrier carrier 0 v = carrier_on * emf * v(keying) * sin(2 * pi * f_carrier * time) + v(kick)
v_rf rf_source carrier dc 0 ac 0

* Kick the tank through the antenna, so the oscillator starts near its
* amplitude without an initial condition on the coil.
v_kick kick 0 pwl(0 0 1n 0 1.1n 0.3 1.3n 0.3 1.4n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Injection device current at the operating point
op
let inj_ua = @n.x_dut.x_inj.xm_injection.nsg13_lv_nmos[ids] * 1e6
echo "inj_ua = $&inj_ua"

* Baseband midband gain through the test chain
alterparam t_settle_end=0
reset
ac dec 20 10 100meg
let gain = mag(v(chain_out) / v(chain_det_out))
wrdata ook_gain.txt gain

* Detector and baseband noise at the operating point
alterparam with_chain=0
reset
noise v(bb_out) v_rf dec 20 1k 1meg
setplot noise1
wrdata ook_noise.txt onoise_spectrum

* Free-running frequency
* Both runs of the tank integrate by the trapezoidal rule at 20 ps with a
* loose truncation tolerance, as the start-up bench does, which cuts the run
* to a third of gear at 5 ps. The rule reads the tank's frequency 0.8% low at
* this step, so f0 is measured with the same rule as the mark that it
* places. reset restores the deck's options, so the rule is set after it.
alterparam carrier_on=0
reset
option method=trap trtol=20
save v(x_dut.outp) v(x_dut.outn)
tran 20p 50n
meas tran t_early when v(x_dut.outp)=v(x_dut.outn) rise=80
meas tran t_late when v(x_dut.outp)=v(x_dut.outn) rise=100
let f0 = 20 / (t_late - t_early)
let f0_ghz = f0 / 1e9
echo "f0_ghz = $&f0_ghz"

* Space and mark with the carrier at f0 and the given offset
alterparam f_free=$&f0
alterparam carrier_on=1
alterparam t_settle_end=0.4u
reset
save v(x_dut.outp) v(x_dut.outn) v(x_dut.det_out) v(bb_out) i(v_supply) i(v_reference) v(x_dut.x_core.x_osc_tail) v(x_dut.x_inj.cascode_p) v(x_dut.x_inj.cascode_n) v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus) v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus) v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus) v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus) v(vdd)
* Currents of the coil and the baseband stages, for the power by branch
save i(l.x_dut.x_coil.l_plus) i(l.x_dut.x_coil.l_minus) @n.x_dut.x_inj.xm_injection.nsg13_lv_nmos[ids] @n.x_dut.x_bb.xmstage1.nsg13_lv_nmos[ids] @n.x_dut.x_bb.xmstage2.nsg13_lv_pmos[ids]
option method=trap trtol=20
tran 20p $&t_stop 0 20p
wrdata ook_tran.txt v(x_dut.outp) v(x_dut.outn) v(x_dut.det_out) v(bb_out) i(v_supply) i(v_reference) v(x_dut.x_core.x_osc_tail) v(x_dut.x_inj.cascode_p) v(x_dut.x_inj.cascode_n) v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus) v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus) v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus) v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus) v(vdd)
wrdata ook_branches.txt i(v_supply) i(v_reference) i(l.x_dut.x_coil.l_plus) i(l.x_dut.x_coil.l_minus) @n.x_dut.x_inj.xm_injection.nsg13_lv_nmos[ids] @n.x_dut.x_bb.xmstage1.nsg13_lv_nmos[ids] @n.x_dut.x_bb.xmstage2.nsg13_lv_pmos[ids]
.endc

.end
