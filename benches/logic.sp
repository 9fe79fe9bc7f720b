* Logic bench: wake-up logic around the receiver model

* Case, written by benches/logic.py beside the run
* It holds the receiver model's include, the case's parameters, the carrier
* envelope v_emf and the logic's d_cosim model with its settings.
.include case.inc
.param vdd=1.0
.csparam t_stop={t_stop}

* Carrier offset, 1 V a megahertz
v_offset offset 0 {offset}

* Receiver and its slicer load
x_receiver emf offset det bb receiver_model
c_slicer bb 0 1p

* Bench slicer against a running mean of bb
* The slicer is a bench part outside the macro. Its threshold sits a little
* over the mean, so that it reads space when no carrier comes.
r_mean bb mean 100k
c_mean mean 0 200p
a_slicer [%vd(bb mean)] [sliced] slicer
.model slicer adc_bridge in_low={threshold} in_high={threshold}

* Clock at 1.6 MHz and reset, with real edges
v_clock clock_drive 0 pulse(0 {vdd} 0 1n 1n {0.5/clock_hz-1n} {1/clock_hz})
r_clock clock_drive clock 1k
c_clock clock 0 10f
v_reset reset_drive 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vdd})
r_reset reset_drive reset_n 1k
c_reset reset_n 0 10f

* Sample both at vdd/2
* One threshold keeps each edge from passing through an unknown state,
* which Verilog would count as a second rising edge.
a_inputs [clock reset_n] [clock_digital reset_digital] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}

* Logic in Icarus
a_logic [clock_digital reset_digital sliced] [en_digital settle_digital listen_digital wake_digital] wake_logic

* Outputs back to volts
a_outputs [en_digital settle_digital listen_digital wake_digital] [en settle listen wake] levels
.model levels dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi ../build/model/mood.osdi
save v(emf) v(bb) v(mean) v(en) v(settle) v(listen) v(wake)
tran 10n $&t_stop
wrdata logic.txt v(emf) v(bb) v(mean) v(en) v(settle) v(listen) v(wake)
.endc

.end
