* rustle top level

.include lumped.spice
.include ../build/netlist/core.spice
.include ../build/netlist/inj.spice
.include ../build/netlist/bb.spice
.include ../build/netlist/bias.spice

.subckt rustle rf_in bb_out en settle bank3 bank2 bank1 bank0 vtune iref vdd vss

* Match and injection
x_match rf_in gate match_coil
x_inj gate outp outn iinj vdd vss inj

* Oscillator and detector
x_core outp outn vtune bank3 bank2 bank1 bank0 itail idet det_out vdd vss core
x_coil outp outn vdd coil

* Baseband
x_bb det_out bb_out idet ib1 ib2 settle en vdd vss bb

* Bias
x_bias iref en itail idet iinj ib1 ib2 det_out vdd vss bias

* Wire loads
x_wires outp outn gate det_out bb_out itail idet iinj ib1 ib2 vss wire_loads

.ends rustle
