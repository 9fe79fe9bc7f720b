rustle baseband output range

* Corner and cells, written by the model bench beside the run
.include corner.inc

* Supply, reference, enable and bias
.include model_bias.inc
v_itail itail 0 0.45
v_iinj iinj 0 0.45

* Steps of the tank level, written by the model bench beside the run
* Step n leaves vdd from on_n to up_n for vdd + level_n, and comes back
* from off_n to down_n.
.include model_bb_tran.param
.csparam t_stop={t_stop}

* Detector with its oscillator off, its gates stepped through the coil
v_centre centre 0 pwl(0 {vdd}
+ {on_1} {vdd} {up_1} {vdd + level_1} {off_1} {vdd + level_1} {down_1} {vdd}
+ {on_2} {vdd} {up_2} {vdd + level_2} {off_2} {vdd + level_2} {down_2} {vdd}
+ {on_3} {vdd} {up_3} {vdd + level_3} {off_3} {vdd + level_3} {down_3} {vdd}
+ {on_4} {vdd} {up_4} {vdd + level_4} {off_4} {vdd + level_4} {down_4} {vdd}
+ {on_5} {vdd} {up_5} {vdd + level_5} {off_5} {vdd + level_5} {down_5} {vdd}
+ {on_6} {vdd} {up_6} {vdd + level_6} {off_6} {vdd + level_6} {down_6} {vdd}
+ {on_7} {vdd} {up_7} {vdd + level_7} {off_7} {vdd + level_7} {down_7} {vdd}
+ {on_8} {vdd} {up_8} {vdd + level_8} {off_8} {vdd + level_8} {down_8} {vdd}
+ {on_9} {vdd} {up_9} {vdd + level_9} {off_9} {vdd + level_9} {down_9} {vdd}
+ {on_10} {vdd} {up_10} {vdd + level_10} {off_10} {vdd + level_10} {down_10} {vdd})
x_coil outp outn centre coil
x_core outp outn 0 0 0 0 0 0 idet det_out vdd 0 core

* Baseband with settle low and the slicer load
r_settle settle 0 1k
x_bb det_out bb_out idet ib1 ib2 settle en vdd 0 bb
c_slicer bb_out 0 1p
x_wires outp outn 0 det_out bb_out itail idet iinj ib1 ib2 0 wire_loads

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(det_out) v(bb_out)
tran 1n $&t_stop 0 1n
wrdata bb_tran.txt v(det_out) v(bb_out)
.endc

.end
