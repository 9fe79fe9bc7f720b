* Receiver harness

* Supply, ideal unless a bench sets supply_ohms
* A bench that sets supply_ohms above zero, after including this file, feeds
* vdd through that resistance with supply_farads on the pin, as a real supply
* does. v_supply meters the supply current either way.
.param supply_ohms=0 supply_farads=1u
.if (supply_ohms > 0)
v_supply vdd_source 0 {vdd}
r_supply vdd_source vdd {supply_ohms}
c_supply vdd 0 {supply_farads}
.else
v_supply vdd 0 {vdd}
.endif

* Reference current, gated by en
* v_reference carries the current into iref alone, and the mirror's input
* branch runs from v_reference_input.
.include reference.inc
v_reference vdd_reference 0 {vdd}
v_reference_input vdd_reference_input 0 {vdd}
x_reference iref en vdd_reference vdd_reference_input 0 reference

* Enable and settle through their source resistance
* Each bench drives en_drive and settle_drive, from enable.inc or from the
* logic.
r_en en_drive en 1k
r_settle settle_drive settle 1k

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

* Antenna side and slicer load
r_source rf_source rf_in 50
c_slicer bb_out 0 1p

x_dut rf_in bb_out en settle bank3 bank2 bank1 bank0 vtune iref vdd 0 rustle
