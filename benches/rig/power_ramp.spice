* SUPPLY RAMP
* The references and controls follow the ramp from zero, as they would from the chip's own rail.
.param t_power=1u supply_start=0
vvdd vdd_source 0 pwl(0 0 {t_power} {vdd})
rdd vdd_source vdd 0.5
