* DARK READOUT WITH COL HELD
* SEL is low and the hold follower holds COL at the pixel's dark level, so the amplifier alone sets OUT.
* HOLD is high from power-up. The replica's first reset runs with XFER high, so VHOLD starts at the
* replica's level and COL dips for the flush but never leaves the sinks' saturation. XFER falls
* t_lead + t_flush after the replica's reset gate, and VHOLD then keeps its level through the read. The
* controls that are high ramp with the supply.
.param t_start=0 t_flush=0.1u t_soft=0.4u t_lead=0.1u t_wait=1u
.param t_replica={t_power+0.1u} t_transfer={t_replica+t_flush+t_soft+t_lead+t_flush}
.param t_x={max(t_start, t_transfer)+t_wait} t_o={t_x+0.1u} t_read={t_o+0.8u} t_end={t_read+0.1u}
vphi1x phi1x_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd} {t_x} {vdd} {t_x+edge} 0)
vphi1o phi1o_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd} {t_o} {vdd} {t_o+edge} 0)
vhold hold_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd})
vsel sel_source 0 0
vrst rst_source 0 0
vrstd rstd_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd})
vrstr rstr_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd} {t_replica+t_flush+t_soft} {vdd} {t_replica+t_flush+t_soft+edge} 0)
vrstdr rstdr_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd} {t_replica} {vdd} {t_replica+edge} 0
+ {t_replica+t_flush} 0 {t_replica+t_flush+edge} {vdd})
vxfer xfer_source 0 pwl(0 {supply_start*vdd} {t_power} {vdd} {t_transfer} {vdd} {t_transfer+edge} 0)
rphi1x phi1x_source phi1x 1k
rphi1o phi1o_source phi1o 1k
rhold hold_source hold 1k
rsel sel_source sel 1k
rrst rst_source rst 1k
rrstd rstd_source rstd 1k
ilight pd vss 0
