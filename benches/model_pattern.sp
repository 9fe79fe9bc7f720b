rustle envelope model under a pattern

* Corner and fitted receiver, written by the model bench beside the run
.include corner.inc
.include receiver.inc

* Run length, written by the model bench beside the run
.include model_pattern.param
.csparam t_stop={t_stop}
.csparam t_step={t_step}

* EMF of the pattern, a PWL source that the model bench writes beside the run
.include pattern.inc

v_offset offset 0 pwl(0 0 {t_stop} 0)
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
