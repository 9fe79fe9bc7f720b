rustle tail noise by source

.include ../spice/rustle.spice
.include baseband_chain.inc

* Source left out of the run
* 0 leaves every source in, 1 replaces the gated reference by an ideal
* 10 uA source, and 2 feeds the core's tail diode from an ideal source of
* the branch's own current, which leaves the diode's noise alone.
.param quiet=0 tail_current=17u
.param vtune={vdd/2}

* Supply, enable and the core at rest
v_supply vdd 0 {vdd}
v_en en 0 {vdd}
x_core outp outn vtune 0 0 0 0 itail idet det_out vdd 0 core
x_coil outp outn vdd coil
v_vtune vtune 0 {vtune}

* Reference into iref
.if (quiet == 1)
i_reference 0 iref 10u
.else
v_reference vdd_reference 0 {vdd}
v_reference_input vdd_reference_input 0 {vdd}
x_reference iref en vdd_reference vdd_reference_input 0 reference
.endif

* Bias, its tail branch metered into the core
* With quiet=2 the branch sinks into a source at the diode's voltage, and
* an ideal source of the same current feeds the diode.
x_bias iref en branch idet iinj ib1 ib2 det_out vdd 0 bias
.if (quiet == 2)
v_branch branch 0 0.35
i_tail vdd itail {tail_current}
.else
v_branch branch itail 0
.endif

* Sink the injection and baseband branches at their diode voltages
v_iinj iinj 0 0.45
v_ib1 ib1 0 0.35
v_ib2 ib2 0 0.35

* Input for the noise analysis
v_input input 0 dc 0 ac 1
r_input input 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Baseband gain from det_out through the test chain
ac dec 20 10 100meg
let gain = mag(v(chain_out) / v(chain_det_out))
wrdata tail_noise_gain.txt gain

* Tail branch current as built
op
let tail_ua = i(v_branch) * 1e6
echo "tail_branch_ua = $&tail_ua"
let tail_amps = i(v_branch)
set tail_amps = $&tail_amps

* Noise at the tail diode with every source
noise v(itail) v_input dec 20 1k 1meg
setplot noise1
wrdata tail_noise_all.txt onoise_spectrum

* Noise without the gated reference
alterparam quiet=1
reset
noise v(itail) v_input dec 20 1k 1meg
setplot noise3
wrdata tail_noise_reference.txt onoise_spectrum

* Noise of the core's diode alone
alterparam quiet=2
alterparam tail_current=$tail_amps
reset
noise v(itail) v_input dec 20 1k 1meg
setplot noise5
wrdata tail_noise_diode.txt onoise_spectrum
.endc

.end
