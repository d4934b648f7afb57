* SUPPLY
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 0.5
