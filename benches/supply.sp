rustle supply rejection and tail noise

.include ../spice/rustle.spice
.include harness.inc
.include enable.inc

* Baseband test chain, for the gain only
.param with_chain=1
.if (with_chain == 1)
.include baseband_chain.inc
.endif

* Operating point, en high from the start, no carrier
.param code=7 vtune={vdd/2} t_enable=0 t_settle_end=0.4u
v_rf rf_source carrier dc 0 ac 0
b_carrier carrier 0 v = v(kick)

* Kick the tank through the antenna, as the OOK bench does
v_kick kick 0 pwl(0 0 1n 0 1.1n 0.3 1.3n 0.3 1.4n 0)

* Steps of the transient
* det_out creeps up for about 0.6 us after the kick, so the steps start at
* 1 us, when the creep is gone. The supply first rises by 2 mV, about what
* the macro's own current step sags a 2 ohm supply, for 0.7 us, three time
* constants of the baseband's upper corner. bb_out still recovers from the
* kick, so the supply's effect is read against the straight line through
* bb_out before the pulse and 0.7 us after it. The tail then steps by 0.6% of
* the 17 uA branch into the core's diode, and det_out is read 0.3 us later.
* The post script takes these times from the deck's record and fails the
* supply part when the pulse or the time after it is under three time
* constants of the baseband's upper corner.
* supply.param gives the steps' times and sizes. A run may hold its own
* supply.param in the folder it runs in, which ngspice reads first; the
* model bench gives its run a short pulse, since it reads the tail alone.
.include supply.param
.param t_tail_step={t_supply_step+2*supply_pulse}
.param t_stop={t_tail_step+0.3u}
.csparam t_tail_step={t_tail_step}
.csparam tail_step={tail_step}
.csparam t_supply_step={t_supply_step}
.csparam t_supply_end={t_supply_step + supply_pulse}
.csparam supply_step={supply_step}
.csparam t_stop={t_stop}
i_tail_step 0 x_dut.itail pwl(0 0 {t_tail_step} 0 {t_tail_step+1n} {tail_step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the steps for the post script
echo "t_tail_step $&t_tail_step" > supply_steps.txt
echo "tail_step $&tail_step" >> supply_steps.txt
echo "t_supply_step $&t_supply_step" >> supply_steps.txt
echo "t_supply_end $&t_supply_end" >> supply_steps.txt

* Baseband gain from det_out through the test chain
* settle is low from the start, so the baseband's coupling networks are open.
alterparam t_settle_end=0
reset
ac dec 20 10 100meg
let gain = mag(v(chain_out) / v(chain_det_out))
wrdata supply_gain.txt gain

* Specification's noise estimate, as the OOK bench takes it
alterparam with_chain=0
reset
noise v(bb_out) v_rf dec 20 1k 1meg
setplot noise1
wrdata supply_noise.txt onoise_spectrum

* Noise voltage at the core's tail diode
* It holds the bias branch's noise, the diode's own noise and the harness
* reference's, with the tank at rest. The core's tail device adds its own
* noise after the mirror and is not counted.
reset
noise v(x_dut.itail) v_rf dec 20 1k 1meg
setplot noise3
wrdata supply_itail_noise.txt onoise_spectrum

* Supply to bb_out with the tank at rest
reset
alter @v_supply[acmag]=1
ac dec 20 100 10meg
let supply_gain = mag(v(bb_out))
wrdata supply_ac.txt supply_gain

* Tank running, supply pulse and then tail step
* settle falls at 0.4 us as in the OOK bench. The supply source keeps its
* corner's level and moves with 1 ns edges.
alterparam t_settle_end=0.4u
reset
let supply_low = @v_supply[dc]
let supply_high = supply_low + supply_step
let supply_rise = t_supply_step + 1n
let supply_fall = t_supply_end + 1n
alter @v_supply[pwl] = [ 0 $&supply_low $&t_supply_step $&supply_low $&supply_rise $&supply_high $&t_supply_end $&supply_high $&supply_fall $&supply_low ]
* Integrate by the trapezoidal rule, which does not damp the tank, with a
* loose truncation tolerance so that the 20 ps step limit sets the pace, as
* the start-up bench does
option method=trap trtol=20
save v(x_dut.itail) v(x_dut.det_out) v(bb_out) v(vdd) v(x_dut.outp) v(x_dut.outn) v(x_dut.x_bb.replica)
tran 20p $&t_stop 0 20p
wrdata supply_tran.txt v(x_dut.itail) v(x_dut.det_out) v(bb_out) v(vdd) v(x_dut.outp) v(x_dut.outn) v(x_dut.x_bb.replica)
rusage trantime > supply_cpu.txt
.endc

.end
