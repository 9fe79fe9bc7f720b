rustle current with en low

.include ../spice/rustle.spice
.include harness.inc

* Listening settings
.param code=7 vtune={vdd/2}

* en high at the operating point, falling with a CMOS edge
.param t_disable=0.2u
v_en en_drive 0 pwl(0 {vdd} {t_disable} {vdd} {t_disable+0.2n} 0)
v_settle settle_drive 0 0

* Antenna at rest
v_rf rf_source 0 0

.control
set num_threads=1
let supply = @v_supply[dc]

* Current 15 to 20 us after en falls
* The idle current is taken from a transient, because a failed operating
* point with en low would silently become one. Whatever still recharges
* after en falls is counted, so the figure errs high.
save i(v_supply) i(v_reference)
tran 1n 20.2u
meas tran supply_off avg i(v_supply) from=15.2u to=20.2u
meas tran reference_off avg i(v_reference) from=15.2u to=20.2u
let supply_na = -supply_off * 1e9
let reference_na = -reference_off * 1e9
let off_uw = (supply_na + reference_na) * supply * 1e-3
echo "supply_na = $&supply_na"
echo "reference_na = $&reference_na"
echo "off_uw = $&off_uw"
.endc

.end
