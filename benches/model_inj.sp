rustle injection stage at f0, outputs held

* Corner and cells, written by the model bench beside the run
.include corner.inc

* Supply, reference, enable and bias
.include model_bias.inc

* Branches of the other blocks at their diode voltages
v_itail itail 0 0.45
v_idet idet 0 0.4
v_ib1 ib1 0 0.35
v_ib2 ib2 0 0.35
v_det_out det_out 0 0.6

* Source EMF of 1 V through the match
v_rf rf_source 0 dc 0 ac 1
r_source rf_source rf_in 50
x_match rf_in gate match_coil
x_inj gate outp outn iinj vdd 0 inj

* Frequency and tank level, written by the model bench beside the run
.include model_inj.param

* Outputs held at the tank's level
v_outp outp 0 {tank_level}
v_outn outn 0 {tank_level}
x_wires outp outn gate det_out 0 itail idet iinj ib1 ib2 0 wire_loads

* One frequency, given as a card so that it keeps every digit
.ac lin 1 {f_inj} {f_inj}

.control
set num_threads=1
run
let g_inj = mag(i(v_outp) - i(v_outn)) / 2
let outp_share = mag(i(v_outp)) / mag(i(v_outp) - i(v_outn))
echo "g_inj = $&g_inj"
echo "outp_share = $&outp_share"
.endc

.end
