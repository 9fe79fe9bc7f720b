* Enable and settle from fixed edges

* Drive both pins like CMOS outputs
* A t_enable of zero or less holds en high from the start, and a
* t_settle_end of zero or less holds settle low from the start. en_edge is
* the rise time of en; a run may set it to try a slow driver.
.param en_edge=0.2n
v_en en_drive 0 pwl(0 {t_enable > 0 ? 0 : vdd}
+ {max(t_enable, 1p)} {t_enable > 0 ? 0 : vdd} {max(t_enable, 1p)+en_edge} {vdd})
v_settle settle_drive 0 pwl(0 {t_settle_end > 0 ? vdd : 0}
+ {max(t_settle_end, 1p)} {t_settle_end > 0 ? vdd : 0} {max(t_settle_end, 1p)+0.2n} 0)
