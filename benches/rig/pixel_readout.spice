* ONE ROW THROUGH THE PIXEL
* RST opens the exposure, the light discharges PD, the amplifier samples the signal level, and a second
* reset brings COL back up to the reset level, which OUT then follows down by four times the step.
* Both resets are flushed. For t_flush RSTD is low and TEST holds COL at VREF, so PD and COL start the
* soft part of the reset from the same levels whatever the pixel held. RSTD then stays at VDD for t_soft
* before RST falls. The deck starts inside the first flush, so that flush is complete.
* TEST settles COL on its 2.9 pF within about 10 ns, so 0.1 us of flush is ample. The soft part sets the
* offset between the exposure's reset and the read's, 0.45% of full scale at ss_cold for 0.4 us against
* 0.83% for 0.2 us. The light starts 0.2 us after RST falls, once COL has settled to 0.5 mV.
.param t_start=0 light=0 t_flush=0.1u t_soft=0.4u
.param t_open={t_start+t_flush+t_soft} t_light={t_start+0.7u} t_dark={t_start+0.9u}
.param t_x={t_start+1.2u} t_o={t_start+1.3u} t_rst={t_start+1.4u} t_step={t_rst+t_flush} t_rst_end={t_step+t_soft}
.param t_read={t_start+2.9u} t_end={t_start+3u}
vrst rst_source 0 pwl(0 {vdd} {t_open} {vdd} {t_open+edge} 0 {t_rst} 0 {t_rst+edge} {vdd} {t_rst_end} {vdd} {t_rst_end+edge} 0)
vrstd rstd_source 0 pwl(0 0 {t_start+t_flush} 0 {t_start+t_flush+edge} {vdd} {t_rst} {vdd} {t_rst+edge} 0 {t_step} 0 {t_step+edge} {vdd})
vtest test_source 0 pwl(0 {vdd} {t_start+t_flush} {vdd} {t_start+t_flush+edge} 0 {t_rst} 0 {t_rst+edge} {vdd} {t_step} {vdd} {t_step+edge} 0)
vsel sel_source 0 {vdd}
vphi1x phi1x_source 0 pwl(0 {vdd} {t_x} {vdd} {t_x+edge} 0)
vphi1o phi1o_source 0 pwl(0 {vdd} {t_o} {vdd} {t_o+edge} 0)
rrst rst_source rst 1k
rrstd rstd_source rstd 1k
rsel sel_source sel 1k
rphi1x phi1x_source phi1x 1k
rphi1o phi1o_source phi1o 1k
rtest test_source test 1k
ilight pd vss pwl(0 0 {t_light} 0 {t_light+edge} {light} {t_dark} {light} {t_dark+edge} 0)
