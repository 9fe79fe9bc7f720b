rustle core pulled by a test current

* Receiver on the run's corner, harness and fixed edges
* The model bench writes ../spice/rustle.spice into its run folder, holding
* the corner's models and cells under the receiver's top level.
.include ../spice/rustle.spice
.include harness.inc

* Test current across the tank, into outp and out of outn
* The source reaches the tank through the flattened names of its nodes,
* because the receiver has no port on the tank.
b_test x_dut.outn x_dut.outp i = v(test_level) * sin(2 * pi * f_test * time)

.include enable.inc

* Steps of the test current, written by the model bench beside the run
* From each step's start to its end, 1 ns later, the amplitude ramps to
* i_pull, then i_strong, then zero.
.include model_core.param

* Test current amplitude in amperes, as a voltage
v_test_level test_level 0 pwl(0 0 {t_pull} 0 {t_pull_end} {i_pull}
+ {t_strong} {i_pull} {t_strong_end} {i_strong} {t_release} {i_strong} {t_release_end} 0)

.param code=7 vtune={vdd/2} t_enable=0 t_settle_end=0.2u
.param f_test=2.44g
.csparam t_stop={t_stop}

* No carrier, only the kick that starts the oscillator near its amplitude
v_rf rf_source 0 pwl(0 0 1n 0 1.1n 0.3 1.3n 0.3 1.4n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Free-running frequency and tank level
* Both runs integrate by the trapezoidal rule at 20 ps, as the OOK deck
* does, so that the fitted f0 and the transistor OOK share one frequency.
* reset restores the deck's options, so the rule is set again after it.
option method=trap trtol=20
save v(x_dut.outp) v(x_dut.outn)
tran 20p 50n
meas tran t_early when v(x_dut.outp)=v(x_dut.outn) rise=80
meas tran t_late when v(x_dut.outp)=v(x_dut.outn) rise=100
let f0 = 20 / (t_late - t_early)
echo "f0 = $&f0"

* Test currents at f0
alterparam f_test=$&f0
reset
option method=trap trtol=20
save v(x_dut.outp) v(x_dut.outn) v(x_dut.det_out)
tran 20p $&t_stop 0 20p
wrdata core_tran.txt v(x_dut.outp) v(x_dut.outn) v(x_dut.det_out)
.endc

.end
