* DARK READOUT WITH COL HELD AT VREF
* TEST holds COL at VREF and SEL is low, so the amplifier alone sets OUT. The controls that are high
* ramp with the supply.
.param t_start=0 t_x={t_start+1u} t_o={t_start+1.1u} t_read={t_start+1.9u} t_end={t_start+2u}
vphi1x phi1x_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd} {t_x} {vdd} {t_x+edge} 0)
vphi1o phi1o_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd} {t_o} {vdd} {t_o+edge} 0)
vtest test_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd})
vsel sel_source 0 0
vrst rst_source 0 0
vrstd rstd_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd})
rphi1x phi1x_source phi1x 1k
rphi1o phi1o_source phi1o 1k
rtest test_source test 1k
rsel sel_source sel 1k
rrst rst_source rst 1k
rrstd rstd_source rstd 1k
ilight pd vss 0
