rustle baseband start with the tank held still

.include ../spice/rustle.spice
.include harness.inc
.include enable.inc

* Supply through 2 ohm with 1 uF on the pin
.param supply_ohms=2 supply_farads=1u

* Enable at 10 ns, settle high for settle_us after it, then after_us more
.param code=7 vtune={vdd/2} t_enable=10n settle_us=1.25 after_us=3
.param t_settle_end={t_enable+settle_us*1u}
.param t_stop={t_settle_end+after_us*1u}
.csparam t_stop={t_stop}
v_rf rf_source 0 0

* Hold the tank still with 20 ohm across it
* The detector and the replica then sit at their quiet levels, and the run
* can take 1 ns steps, so the baseband's own start is seen in about a minute
* instead of the two hours of the settle bench.
r_still x_dut.outp x_dut.outn 20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Pins and the baseband's inner nodes
save v(bb_out) v(en) v(settle) v(x_dut.det_out) v(x_dut.ib1)
save v(x_dut.x_bb.gate1) v(x_dut.x_bb.gate1_replica) v(x_dut.x_bb.replica)
save v(x_dut.x_bb.gate2) v(x_dut.x_bb.load1) v(x_dut.x_bb.drain1)
tran 1n $&t_stop
wrdata settle_still_tran.txt v(bb_out) v(en) v(settle) v(x_dut.det_out) v(x_dut.ib1)
+ v(x_dut.x_bb.gate1) v(x_dut.x_bb.gate1_replica) v(x_dut.x_bb.replica)
+ v(x_dut.x_bb.gate2) v(x_dut.x_bb.load1) v(x_dut.x_bb.drain1)
.endc

.end
