rustle tank impedance, oscillator off

* Corner and cells, written by the model bench beside the run
.include corner.inc

* Receiver with the core's tail held off and a test current across the tank
* The instances are those of the top level in spice/rustle.spice, but for the
* tail of x_core.
.subckt rustle rf_in bb_out en settle bank3 bank2 bank1 bank0 vtune iref vdd vss

* Match and injection
x_match rf_in gate match_coil
x_inj gate outp outn iinj vdd vss inj

* Oscillator and detector
x_core outp outn vtune bank3 bank2 bank1 bank0 tail_off idet det_out vdd vss core
x_coil outp outn vdd coil

* Baseband
x_bb det_out bb_out idet ib1 ib2 settle en vdd vss bb

* Bias
x_bias iref en itail idet iinj ib1 ib2 det_out vdd vss bias

* Wire loads
x_wires outp outn gate det_out bb_out itail idet iinj ib1 ib2 vss wire_loads

* Tail held off, test current across the tank
v_tail_off tail_off vss 0
i_test outn outp dc 0 ac 1
.ends rustle

.include harness.inc
.include enable.inc

.param code=7 vtune={vdd/2} t_enable=0 t_settle_end=0
v_rf rf_source 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 901 2.0g 2.9g
let impedance = mag(v(x_dut.outp) - v(x_dut.outn))
wrdata tank_ac.txt impedance
.endc

.end
