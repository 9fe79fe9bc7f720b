* Tuning range of every bank code

.include ../spice/rustle.spice
.include tuning.inc

* Bench settings
* en is high from t = 0, so the operating point has the bias on
.param code=0 vtune={vtune_low} t_enable=0 t_settle_end=1
.csparam vtune_low={vtune_low}
.include harness.inc
.include enable.inc

* Antenna at rest
v_rf rf_source 0 0

* Start the tank near its amplitude
* The operating point puts the offset across the coil's 5.1 ohm halves, and
* the coil current it leaves rings the tank at 12 to 15 times the offset, so
* 10 mV starts the tank at 0.12 to 0.15 V single-ended.
.ic v(x_dut.outp)={vdd+0.01} v(x_dut.outn)={vdd-0.01}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @v_supply[dc]

* Run each code at both ends of vtune
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach level 0 1
    let tuning = vtune_low + $level * (supply - vtune_low)
    alterparam code = $code
    alterparam vtune = $&tuning
    reset

    * Save the tank and both sides of every bank switch
    save v(x_dut.outp) v(x_dut.outn)
+ v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus)
+ v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus)
+ v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus)
+ v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus)

    * Step 10 ps by the trapezoidal rule
    * It reads the frequency 0.2% low, as gear did at 5 ps, in half the
    * steps. reset restores the deck's options, so the rule is set after it.
    option method=trap trtol=20
    tran 10p 15n
    wrdata tune-{$code}-{$level}.txt v(x_dut.outp) v(x_dut.outn)
+ v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus)
+ v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus)
+ v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus)
+ v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus)
    echo "point code $code vtune $&tuning done"
    destroy all
  end
end

* Device voltages at the largest amplitude
* Code 0 has the highest tank resistance and so the largest amplitude, and
* the lowest vtune puts the most voltage across the varactors. The run is
* long enough for the amplitude to settle from its start.
alterparam code = 0
alterparam vtune = $&vtune_low
reset
save v(x_dut.outp) v(x_dut.outn) v(x_dut.x_core.x_osc_tail) v(vdd) v(vtune)
+ v(bank0) v(bank1) v(bank2) v(bank3) v(x_dut.itail) v(x_dut.idet) v(x_dut.det_out)
+ v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus)
+ v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus)
+ v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus)
+ v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus)
option method=trap trtol=20
tran 10p 100n
wrdata tune-devices.txt v(x_dut.outp) v(x_dut.outn) v(x_dut.x_core.x_osc_tail) v(vdd) v(vtune)
+ v(bank0) v(bank1) v(bank2) v(bank3) v(x_dut.itail) v(x_dut.idet) v(x_dut.det_out)
+ v(x_dut.x_core.x_osc_switch0_plus) v(x_dut.x_core.x_osc_switch0_minus)
+ v(x_dut.x_core.x_osc_switch1_plus) v(x_dut.x_core.x_osc_switch1_minus)
+ v(x_dut.x_core.x_osc_switch2_plus) v(x_dut.x_core.x_osc_switch2_minus)
+ v(x_dut.x_core.x_osc_switch3_plus) v(x_dut.x_core.x_osc_switch3_minus)
echo "device run at code 0 and vtune $&vtune_low done"
.endc

.end
