* SUPPLY
* The supply is up from the start, so the references and controls that follow a ramp start at their levels.
.param t_power=1n supply_start=1
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
