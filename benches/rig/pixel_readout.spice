* ONE ROW THROUGH THE PIXEL
* RST opens the exposure, the light discharges PD, the amplifier samples the signal level, and a second
* RST pulse brings COL back up to the reset level, which OUT then follows down by four times the step.
.param t_start=0 light=0 t_light={t_start+0.4u} t_dark={t_start+0.7u}
.param t_x={t_start+1u} t_o={t_start+1.1u} t_rst={t_start+1.2u} t_rst_end={t_start+1.4u}
.param t_read={t_start+2.9u} t_end={t_start+3u}
vrst rst_source 0 pwl(0 {vdd} {t_start+0.3u} {vdd} {t_start+0.3u+edge} 0 {t_rst} 0 {t_rst+edge} {vdd} {t_rst_end} {vdd} {t_rst_end+edge} 0)
vsel sel_source 0 {vdd}
vphi1x phi1x_source 0 pwl(0 {vdd} {t_x} {vdd} {t_x+edge} 0)
vphi1o phi1o_source 0 pwl(0 {vdd} {t_o} {vdd} {t_o+edge} 0)
vtest test_source 0 0
rrst rst_source rst 1k
rsel sel_source sel 1k
rphi1x phi1x_source phi1x 1k
rphi1o phi1o_source phi1o 1k
rtest test_source test 1k
ilight pd vss pwl(0 0 {t_light} 0 {t_light+edge} {light} {t_dark} {light} {t_dark+edge} 0)
