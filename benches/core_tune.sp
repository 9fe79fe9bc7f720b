* Tuning range of the core alone

.include ../spice/lumped.spice
.include ../build/netlist/core.spice
.include ../build/netlist/inj.spice
.include ../build/netlist/bb.spice
.include tuning.inc

* Bench settings
.param code=0 vtune={vtune_low}
.csparam vtune_low={vtune_low}

* Supply
v_supply vdd 0 {vdd}

* Oscillator and detector
x_core outp outn vtune bank3 bank2 bank1 bank0 itail idet det_out vdd 0 core
x_coil outp outn vdd coil

* Reference currents in place of the bias block
* Each comes from its own source at vdd, as iref does in the receiver, at the
* value of the bias block's branch: 17 uA tail, 2 uA detector, 5 uA for the
* injection stage, 4 uA for the first baseband stage and 2 uA for the second.
v_tail_reference vdd_tail_reference 0 {vdd}
i_tail_reference vdd_tail_reference itail 17u
r_tail_reference vdd_tail_reference itail 10meg
v_detector_reference vdd_detector_reference 0 {vdd}
i_detector_reference vdd_detector_reference idet 2u
r_detector_reference vdd_detector_reference idet 10meg
v_injection_reference vdd_injection_reference 0 {vdd}
i_injection_reference vdd_injection_reference iinj 5u
r_injection_reference vdd_injection_reference iinj 10meg
v_stage1_reference vdd_stage1_reference 0 {vdd}
i_stage1_reference vdd_stage1_reference ib1 4u
r_stage1_reference vdd_stage1_reference ib1 10meg
v_stage2_reference vdd_stage2_reference 0 {vdd}
i_stage2_reference vdd_stage2_reference ib2 2u
r_stage2_reference vdd_stage2_reference ib2 10meg

* Bank code, 15 is the lowest frequency
v_bank3 bank3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
v_bank2 bank2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
v_bank1 bank1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
v_bank0 bank0_drive 0 {vdd*(code-2*floor(code/2))}
r_bank3 bank3_drive bank3 1k
r_bank2 bank2_drive bank2 1k
r_bank1 bank1_drive bank1 1k
r_bank0 bank0_drive bank0 1k

* Tuning voltage from a filtered DAC
v_vtune vtune_drive 0 {vtune}
r_vtune vtune_drive vtune 10k

* Injection stage with its match, antenna at rest
v_rf rf_source 0 0
r_source rf_source rf_in 50
x_match rf_in gate match_coil
x_inj gate outp outn iinj vdd 0 inj

* Baseband enabled, with settle low and the slicer load
v_en en 0 {vdd}
v_settle settle_drive 0 0
r_settle settle_drive settle 1k
x_bb det_out bb_out idet ib1 ib2 settle en vdd 0 bb
c_slicer bb_out 0 1p

* Route estimates as in the receiver
* Every port of wire_loads has its own net here, the bias routes on the
* reference currents that stand for the bias block, so the core sees the
* loads of the tune bench.
x_wires outp outn gate det_out bb_out itail idet iinj ib1 ib2 0 wire_loads

* Start the tank near its amplitude
* The operating point puts the offset across the coil's 5.1 ohm halves, and
* the coil current it leaves rings the tank at 12 to 15 times the offset, so
* 10 mV starts the tank at 0.12 to 0.15 V single-ended.
.ic v(outp)={vdd+0.01} v(outn)={vdd-0.01}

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
    save v(outp) v(outn)
+ v(x_core.x_osc_switch0_plus) v(x_core.x_osc_switch0_minus)
+ v(x_core.x_osc_switch1_plus) v(x_core.x_osc_switch1_minus)
+ v(x_core.x_osc_switch2_plus) v(x_core.x_osc_switch2_minus)
+ v(x_core.x_osc_switch3_plus) v(x_core.x_osc_switch3_minus)

    * Step 10 ps by the trapezoidal rule, as the tune bench does
    option method=trap trtol=20
    tran 10p 15n
    wrdata tune-{$code}-{$level}.txt v(outp) v(outn)
+ v(x_core.x_osc_switch0_plus) v(x_core.x_osc_switch0_minus)
+ v(x_core.x_osc_switch1_plus) v(x_core.x_osc_switch1_minus)
+ v(x_core.x_osc_switch2_plus) v(x_core.x_osc_switch2_minus)
+ v(x_core.x_osc_switch3_plus) v(x_core.x_osc_switch3_minus)
    echo "point code $code vtune $&tuning done"
    destroy all
  end
end
.endc

.end
