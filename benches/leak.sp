Rowmend leak: the trim search's dark read against leakage on the column and a late read
.include rig/supply.spice
.include rig/amplify_column.spice
.include rig/trim_static.spice
.include rig/dark_test.spice
.param code=0

* CORE
xcore vref x out vbn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss core

* LEAKAGE
* 1 pA on the selected row's photodiode and 1 pA on the column line (other rows' junctions, stray light),
* with the tester reading 10 us after PHI1X falls. SEL is low and the hold follower holds COL, so neither may
* reach the offset that the trim search sees.
.param leak=0
.csparam sample_time={t_x}
.csparam late_start={t_x + 9.9u}
.csparam late_end={t_x + 10.1u}
.csparam stop_time={t_x + 10.2u}
ileak_pd pd vss {leak}
ileak_col col vss {leak}

.control
set num_threads=1
save out vrefout col
let offset_clean = 0

* The operating-point ties are for .noise and the loop, and stay open here.
alter rtie_cf = 1e15
alter rtie_pd = 1e15

* CLEAN
alterparam leak = 0
reset
alter rtie_cf = 1e15
alter rtie_pd = 1e15
tran 1n $&stop_time 0 10n
meas tran out_clean avg v(out) from=$&late_start to=$&late_end
meas tran reference_clean avg v(vrefout) from=$&late_start to=$&late_end
let const.offset_clean = (out_clean - reference_clean)*1000/4

* LEAKING
alterparam leak = 1p
reset
alter rtie_cf = 1e15
alter rtie_pd = 1e15
tran 1n $&stop_time 0 10n
meas tran out_leak avg v(out) from=$&late_start to=$&late_end
meas tran reference_leak avg v(vrefout) from=$&late_start to=$&late_end
meas tran col_sample find v(col) at=$&sample_time
meas tran col_late avg v(col) from=$&late_start to=$&late_end
let offset_leak = (out_leak - reference_leak)*1000/4
let col_drift_mv = (col_late - col_sample)*1000
echo "col_drift_mv = $&col_drift_mv"
let shift_mv = offset_leak - const.offset_clean
echo "offset_clean_mv = $&const.offset_clean"
echo "offset_leak_mv = $&offset_leak"
echo "shift_mv = $&shift_mv"
.endc
.end
