rustle baseband bandwidth through the detector

.include ../spice/rustle.spice
.include baseband_chain.inc

* Second bias for start-up from en, branches held at diode voltages
* With en low the bias ties its outputs to vss, so the held branches then
* read the sources' current into those switches, and the off current is
* taken from the bias supply, which also carries the current into iref.
v_start_supply start_vdd 0 {vdd}
v_start_reference_input start_reference_vdd 0 {vdd}
v_start_en start_en_drive 0 pwl(0 0 100n 0 100.2n {vdd})
r_start_en start_en_drive start_en 1k
x_start_reference start_iref start_en start_vdd start_reference_vdd 0 reference
x_start_bias start_iref start_en start_itail start_idet start_iinj start_ib1 start_ib2
+ start_det_out start_vdd 0 bias
v_start_itail start_itail 0 0.45
v_start_idet start_idet 0 0.4
v_start_iinj start_iinj 0 0.45
v_start_ib1 start_ib1 0 0.35
v_start_ib2 start_ib2 0 0.35
v_start_det_out start_det_out 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Bias branches at the operating point
op
let itail_ua = i(v_chain_itail) * 1e6
let idet_ua = i(v_chain_idet) * 1e6
let iinj_ua = i(v_chain_iinj) * 1e6
let ib1_ua = i(v_chain_ib1) * 1e6
let ib2_ua = i(v_chain_ib2) * 1e6
let bias_ua = -i(v_chain_bias_supply) * 1e6
echo "itail_ua = $&itail_ua"
echo "idet_ua = $&idet_ua"
echo "iinj_ua = $&iinj_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "bias_ua = $&bias_ua"

* Gain of the baseband driven by the detector
ac dec 40 10 100meg
let gain = mag(v(chain_out) / v(chain_det_out))
wrdata bb_gain.txt gain

* Output noise of detector, baseband and bias
noise v(chain_out) v_chain_centre dec 40 1k 1meg
setplot noise1
wrdata bb_noise.txt onoise_spectrum

* Bias start-up, en rising at 100 ns
save i(v_start_itail) i(v_start_idet) i(v_start_iinj) i(v_start_ib1) i(v_start_ib2) i(v_start_supply)
tran 1n 1u
wrdata bb_start.txt i(v_start_itail) i(v_start_idet) i(v_start_iinj) i(v_start_ib1) i(v_start_ib2) i(v_start_supply)
.endc

.end
