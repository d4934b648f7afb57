* FRAMES ON ONE PIXEL
* The first frame is the trim search's read: SEL low and HOLD high from power-up, so COL sits at the
* replica's dark level, as in dark_test.spice. The trim takes this offset out in the product. The pixel's
* own frames follow after a gap for the replica's reset, with HOLD kept high through it. Every pixel frame
* opens its exposure with a flushed reset, samples the signal level on COL when PHI1X falls, then resets
* again so that COL rises to the reset level and OUT falls by four times the step. The pixel sees no reset
* but these two, so whatever a frame leaves on the photodiode reaches the next one.
.include row_timing.spice
.param t_wait=1u t_init=0.1u t_transfer={t_init + t_replica + t_flush} t_idle=0 hold_idle=1
.param t_trim_x={t_transfer + t_wait} t_trim_end={t_trim_x + 1u} t_pixel={t_trim_end + t_idle + t_replica}
.param frames=8 t_end={t_pixel + (frames - 1)*t_row + 50n}

* TRIM READ AND IDLE COLUMN
* HOLD stays high after the trim read until the first flush ends, unless hold_idle drops it in between.
vhold_trim hold_trim 0 pwl(0 {vdd} {t_trim_end} {vdd} {t_trim_end + edge} {hold_idle*vdd}
+ {t_pixel - edge} {hold_idle*vdd} {t_pixel} {vdd} {t_pixel + t_flush} {vdd} {t_pixel + t_flush + edge} 0)
vphi1x_trim phi1x_trim 0 pwl(0 {vdd} {t_trim_x} {vdd} {t_trim_x + edge} 0
+ {t_trim_end} 0 {t_trim_end + edge} {vdd})
vphi1o_trim phi1o_trim 0 pwl(0 {vdd} {t_trim_x + 0.1u} {vdd} {t_trim_x + 0.1u + edge} 0
+ {t_trim_end} 0 {t_trim_end + edge} {vdd})
vread_trim read_trim 0 pwl(0 0 {t_trim_end - 0.1u} 0 {t_trim_end - 0.1u + edge} {vdd}
+ {t_trim_end - t_guard - edge} {vdd} {t_trim_end - t_guard} 0)

* PIXEL FRAMES
* Each control repeats a frame from t_pixel on. RST, RSTD and HOLD are each the sum of the exposure's
* pulse and the read's pulse. RSTD is low and HOLD high for the flush, and RSTD is back at VDD t_soft
* before RST falls.
vrst_open rst_open 0 pulse(0 {vdd} {t_pixel} {edge} {edge} {t_open - edge} {t_row})
vrst_read rst_source rst_open pulse(0 {vdd} {t_pixel + t_rst} {edge} {edge} {t_rst_end - t_rst - edge} {t_row})
vrstd_open rstd_open 0 pulse({vdd} 0 {t_pixel} {edge} {edge} {t_flush - edge} {t_row})
vrstd_read rstd_source rstd_open pulse(0 {-vdd} {t_pixel + t_rst} {edge} {edge} {t_flush - edge} {t_row})
vhold_open hold_open hold_trim pulse(0 {vdd} {t_pixel + t_row} {edge} {edge} {t_flush - edge} {t_row})
vhold_read hold_source hold_open pulse(0 {vdd} {t_pixel + t_rst} {edge} {edge} {t_flush - edge} {t_row})
vsel sel_source 0 pwl(0 0 {t_pixel} 0 {t_pixel + edge} {vdd})
vphi1x phi1x_source phi1x_trim pulse(0 {-vdd} {t_pixel + t_x} {edge} {edge} {t_release - t_x - edge} {t_row})
vphi1o phi1o_source phi1o_trim pulse(0 {-vdd} {t_pixel + t_o} {edge} {edge} {t_release - t_o - edge} {t_row})

.include replica_rows.spice

* SOURCE IMPEDANCE
rrst rst_source rst 1k
rrstd rstd_source rstd 1k
rsel sel_source sel 1k
rhold hold_source hold 1k
rphi1x phi1x_source phi1x 1k
rphi1o phi1o_source phi1o 1k

* NEXT STAGE SAMPLE
* high while the next stage reads OUT, and drives nothing. It falls t_guard before PHI1X and PHI1O rise.
vread read read_trim pulse(0 {vdd} {t_pixel + t_read} {edge} {edge} {t_read_end - t_read - 2*edge} {t_row})
