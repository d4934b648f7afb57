Rowmend power-up: current drawn from VREF and VREFOUT while the supply ramps from zero
.include rig/power_ramp.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/dark_test.spice
.param code=0 t_start={t_power}

* The supply, both references and the controls ramp over t_power. The window runs on for 0.5 us after it,
* so that the bias filter's settling current is counted too.
.tran 1n {t_power + 0.5u}
.save i(vref) i(vrefout) v(vdd) v(vrefout)
.meas tran vref_high max i(vref) from=0 to={t_power + 0.5u}
.meas tran vref_low min i(vref) from=0 to={t_power + 0.5u}
.meas tran vrefout_high max i(vrefout) from=0 to={t_power + 0.5u}
.meas tran vrefout_low min i(vrefout) from=0 to={t_power + 0.5u}
.meas tran vref_peak_ua param='max(abs(vref_high), abs(vref_low))*1e6'
.meas tran vrefout_peak_ua param='max(abs(vrefout_high), abs(vrefout_low))*1e6'

.control
set num_threads=1
.endc
.end
