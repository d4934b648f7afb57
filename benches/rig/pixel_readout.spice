* ONE ROW THROUGH THE PIXEL
* RST opens the exposure, the light discharges PD, the amplifier samples the signal level, and a second
* reset brings COL back up to the reset level, which OUT then follows down by four times the step.
* Both resets are flushed. For t_flush RSTD is low and HOLD holds COL at the pixel's dark level, so PD and
* COL start the soft part of the reset from the same levels whatever the pixel held. RSTD then stays at
* VDD for t_soft before RST falls. The read comes t_delay after its own reset ends and the sample
* t_exposure after the first, t_delay unless a bench sets it, so that the droop after a reset is the same
* in both.
* The replica resets with the same flush and soft reset, each time ending t_lead before a hold, and XFER
* passes its level to VHOLD until the hold's flush ends. Before the row, HOLD holds COL with SEL low while
* the replica's first reset runs with XFER high throughout, so the row opens on a column at its dark level,
* as it does after the row before it in the sensor.
* The soft part sets the offset between the exposure's reset and the read's, 0.45% of full scale at ss_cold
* for 0.4 us against 0.83% for 0.2 us. The light starts 0.2 us after RST falls, once COL has settled to 0.5 mV.
.param light=0 t_flush=0.1u t_soft=0.4u t_delay=0.8u t_exposure=0.8u t_lead=0.1u
.param t_init=50n t_start={t_init+t_flush+t_soft+t_lead}
.param t_open={t_start+t_flush+t_soft} t_light={t_start+0.7u} t_dark={t_start+0.9u}
.param t_x={t_open+t_exposure} t_o={t_x+0.1u} t_rst={t_o+10n} t_step={t_rst+t_flush} t_rst_end={t_step+t_soft}
.param t_read={t_rst_end+t_delay} t_end={t_read+0.1u}
.param t_replica={t_rst-t_lead-t_soft-t_flush}

* PIXEL
vrst rst_source 0 pwl(0 {vdd} {t_open} {vdd} {t_open+edge} 0 {t_rst} 0 {t_rst+edge} {vdd} {t_rst_end} {vdd} {t_rst_end+edge} 0)
vrstd rstd_source 0 pwl(0 {vdd} {t_start} {vdd} {t_start+edge} 0 {t_start+t_flush} 0 {t_start+t_flush+edge} {vdd}
+ {t_rst} {vdd} {t_rst+edge} 0 {t_step} 0 {t_step+edge} {vdd})
vhold hold_source 0 pwl(0 {vdd} {t_start+t_flush} {vdd} {t_start+t_flush+edge} 0
+ {t_rst} 0 {t_rst+edge} {vdd} {t_step} {vdd} {t_step+edge} 0)
vsel sel_source 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd})

* REPLICA
vrstr rstr_source 0 pwl(0 {vdd} {t_start-t_lead} {vdd} {t_start-t_lead+edge} 0
+ {t_replica} 0 {t_replica+edge} {vdd} {t_rst-t_lead} {vdd} {t_rst-t_lead+edge} 0)
vrstdr rstdr_source 0 pwl(0 {vdd} {t_init} {vdd} {t_init+edge} 0 {t_init+t_flush} 0 {t_init+t_flush+edge} {vdd}
+ {t_replica} {vdd} {t_replica+edge} 0 {t_replica+t_flush} 0 {t_replica+t_flush+edge} {vdd})
vxfer xfer_source 0 pwl(0 {vdd} {t_start+t_flush} {vdd} {t_start+t_flush+edge} 0
+ {t_rst-t_lead+edge} 0 {t_rst-t_lead+2*edge} {vdd} {t_step} {vdd} {t_step+edge} 0)

* AMPLIFIER RESET
vphi1x phi1x_source 0 pwl(0 {vdd} {t_x} {vdd} {t_x+edge} 0)
vphi1o phi1o_source 0 pwl(0 {vdd} {t_o} {vdd} {t_o+edge} 0)

* SOURCE IMPEDANCE
rrst rst_source rst 1k
rrstd rstd_source rstd 1k
rhold hold_source hold 1k
rsel sel_source sel 1k
rphi1x phi1x_source phi1x 1k
rphi1o phi1o_source phi1o 1k
ilight pd vss pwl(0 0 {t_light} 0 {t_light+edge} {light} {t_dark} {light} {t_dark+edge} 0)
