* A BRIGHT ROW THEN A DARK ROW THROUGH THE PIXEL
* Each row opens the exposure with a flushed reset, samples the signal level on COL, then resets again so
* that COL rises to the reset level and OUT falls by four times the step. For each flush RSTD is low and
* HOLD holds COL at the pixel's dark level. The replica resets before every hold, ending t_lead before it,
* and XFER passes its level to VHOLD until the hold's flush ends. Its first reset comes with the supply and
* runs with XFER high throughout.
* The controls come up with the supply, as they would from logic on the same rail.
* The bright row's PHI1X falls at t_trim_read, the trim load's wait after its last clock edge.
.include row_timing.spice
.param light=0 t_bright={t_trim_read-t_x} t_dark={t_bright+t_row} t_end={t_dark+t_row}
.param t_init={t_power+0.1u}

* ROW CONTROLS
vrst rst_source 0 pwl(0 0 {t_power} {vdd}
+ {t_bright+t_open} {vdd} {t_bright+t_open+edge} 0 {t_bright+t_rst} 0 {t_bright+t_rst+edge} {vdd}
+ {t_bright+t_rst_end} {vdd} {t_bright+t_rst_end+edge} 0
+ {t_dark} 0 {t_dark+edge} {vdd} {t_dark+t_open} {vdd} {t_dark+t_open+edge} 0
+ {t_dark+t_rst} 0 {t_dark+t_rst+edge} {vdd} {t_dark+t_rst_end} {vdd} {t_dark+t_rst_end+edge} 0)
vrstd rstd_source 0 pwl(0 0 {t_power} {vdd}
+ {t_bright} {vdd} {t_bright+edge} 0 {t_bright+t_flush} 0 {t_bright+t_flush+edge} {vdd}
+ {t_bright+t_rst} {vdd} {t_bright+t_rst+edge} 0 {t_bright+t_rst+t_flush} 0 {t_bright+t_rst+t_flush+edge} {vdd}
+ {t_dark} {vdd} {t_dark+edge} 0 {t_dark+t_flush} 0 {t_dark+t_flush+edge} {vdd}
+ {t_dark+t_rst} {vdd} {t_dark+t_rst+edge} 0 {t_dark+t_rst+t_flush} 0 {t_dark+t_rst+t_flush+edge} {vdd})
vsel sel_source 0 pwl(0 0 {t_power} {vdd})
vhold hold_source 0 pwl(0 0
+ {t_bright} 0 {t_bright+edge} {vdd} {t_bright+t_flush} {vdd} {t_bright+t_flush+edge} 0
+ {t_bright+t_rst} 0 {t_bright+t_rst+edge} {vdd} {t_bright+t_rst+t_flush} {vdd} {t_bright+t_rst+t_flush+edge} 0
+ {t_dark} 0 {t_dark+edge} {vdd} {t_dark+t_flush} {vdd} {t_dark+t_flush+edge} 0
+ {t_dark+t_rst} 0 {t_dark+t_rst+edge} {vdd} {t_dark+t_rst+t_flush} {vdd} {t_dark+t_rst+t_flush+edge} 0)

* REPLICA CONTROLS
vrstr rstr_source 0 pwl(0 0 {t_power} {vdd} {t_init+t_open} {vdd} {t_init+t_open+edge} 0
+ {t_bright-t_replica} 0 {t_bright-t_replica+edge} {vdd} {t_bright-t_lead} {vdd} {t_bright-t_lead+edge} 0
+ {t_bright+t_rst-t_replica} 0 {t_bright+t_rst-t_replica+edge} {vdd} {t_bright+t_rst-t_lead} {vdd} {t_bright+t_rst-t_lead+edge} 0
+ {t_dark-t_replica} 0 {t_dark-t_replica+edge} {vdd} {t_dark-t_lead} {vdd} {t_dark-t_lead+edge} 0
+ {t_dark+t_rst-t_replica} 0 {t_dark+t_rst-t_replica+edge} {vdd} {t_dark+t_rst-t_lead} {vdd} {t_dark+t_rst-t_lead+edge} 0)
vrstdr rstdr_source 0 pwl(0 0 {t_power} {vdd} {t_init} {vdd} {t_init+edge} 0 {t_init+t_flush} 0 {t_init+t_flush+edge} {vdd}
+ {t_bright-t_replica} {vdd} {t_bright-t_replica+edge} 0 {t_bright-t_replica+t_flush} 0 {t_bright-t_replica+t_flush+edge} {vdd}
+ {t_bright+t_rst-t_replica} {vdd} {t_bright+t_rst-t_replica+edge} 0 {t_bright+t_rst-t_replica+t_flush} 0 {t_bright+t_rst-t_replica+t_flush+edge} {vdd}
+ {t_dark-t_replica} {vdd} {t_dark-t_replica+edge} 0 {t_dark-t_replica+t_flush} 0 {t_dark-t_replica+t_flush+edge} {vdd}
+ {t_dark+t_rst-t_replica} {vdd} {t_dark+t_rst-t_replica+edge} 0 {t_dark+t_rst-t_replica+t_flush} 0 {t_dark+t_rst-t_replica+t_flush+edge} {vdd})

vxfer xfer_source 0 pwl(0 0 {t_power} {vdd} {t_init+t_replica+t_flush} {vdd} {t_init+t_replica+t_flush+edge} 0
+ {t_bright-t_lead+edge} 0 {t_bright-t_lead+2*edge} {vdd} {t_bright+t_flush} {vdd} {t_bright+t_flush+edge} 0
+ {t_bright+t_rst-t_lead+edge} 0 {t_bright+t_rst-t_lead+2*edge} {vdd} {t_bright+t_rst+t_flush} {vdd} {t_bright+t_rst+t_flush+edge} 0
+ {t_dark-t_lead+edge} 0 {t_dark-t_lead+2*edge} {vdd} {t_dark+t_flush} {vdd} {t_dark+t_flush+edge} 0
+ {t_dark+t_rst-t_lead+edge} 0 {t_dark+t_rst-t_lead+2*edge} {vdd} {t_dark+t_rst+t_flush} {vdd} {t_dark+t_rst+t_flush+edge} 0)

* AMPLIFIER RESET
vphi1x phi1x_source 0 pwl(0 0 {t_power} {vdd} {t_bright+t_x} {vdd} {t_bright+t_x+edge} 0
+ {t_bright+t_release} 0 {t_bright+t_release+edge} {vdd} {t_dark+t_x} {vdd} {t_dark+t_x+edge} 0)
vphi1o phi1o_source 0 pwl(0 0 {t_power} {vdd} {t_bright+t_o} {vdd} {t_bright+t_o+edge} 0
+ {t_bright+t_release} 0 {t_bright+t_release+edge} {vdd} {t_dark+t_o} {vdd} {t_dark+t_o+edge} 0)

* SOURCE IMPEDANCE
rrst rst_source rst 1k
rrstd rstd_source rstd 1k
rsel sel_source sel 1k
rhold hold_source hold 1k
rphi1x phi1x_source phi1x 1k
rphi1o phi1o_source phi1o 1k

* LIGHT ON THE BRIGHT ROW ONLY
ilight pd vss pwl(0 0 {t_bright+t_light} 0 {t_bright+t_light+edge} {light}
+ {t_bright+t_light_end} {light} {t_bright+t_light_end+edge} 0)
