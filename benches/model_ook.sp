rustle envelope model, inputs stepped once

* Corner and fitted receiver, written by the model bench beside the run
.include corner.inc
.include receiver.inc

* Inputs and run length, written by the model bench beside the run
* The EMF in volts and the offset in megahertz hold their space values until
* t_key and reach their mark values at t_mark.
.include model_ook.param
.csparam t_stop={t_stop}
.csparam t_step={t_step}

v_emf emf 0 pwl(0 {emf_space} {t_key} {emf_space} {t_mark} {emf_mark} {t_stop} {emf_mark})
v_offset offset 0 pwl(0 {offset_space} {t_key} {offset_space} {t_mark} {offset_mark}
+ {t_stop} {offset_mark})
x_model emf offset det bb receiver_model

.control
pre_osdi ../build/model/mood.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(offset) v(x_model.amplitude) v(x_model.phase) v(det) v(bb)
tran $&t_step $&t_stop 0 $&t_step
wrdata model.txt v(emf) v(offset) v(x_model.amplitude) v(x_model.phase) v(det) v(bb)
.endc

.end
