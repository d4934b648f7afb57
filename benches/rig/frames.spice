* FRAMES ON ONE PIXEL
* Every frame opens its exposure with a flushed reset, samples the signal level on COL when PHI1X falls,
* then resets again so that COL rises to the reset level and OUT falls by four times the step. The pixel
* sees no reset but these two, so whatever a frame leaves on the photodiode reaches the next one.
.param t_row=3u t_flush=0.1u t_soft=0.4u t_open={t_flush + t_soft} t_light=0.7u t_light_end=0.9u
.param t_x=1.2u t_o=1.3u t_rst=1.4u t_rst_end={t_rst + t_flush + t_soft} t_read=2.9u
.param frames=8 t_end={frames*t_row + 50n}

* ROW CONTROLS
* Each control repeats a frame. RST, RSTD and TEST are each the sum of the exposure's pulse and the read's
* pulse. RSTD is low and TEST high for the flush, and RSTD is back at VDD t_soft before RST falls. The
* timing is that of pixel_readout.spice, where the reasons for it are given.
vrst_open rst_open 0 pulse({vdd} 0 {t_open} {edge} {edge} {t_row - t_open - edge} {t_row})
vrst_read rst_source rst_open pulse(0 {vdd} {t_rst} {edge} {edge} {t_rst_end - t_rst - edge} {t_row})
vrstd_open rstd_open 0 pulse(0 {vdd} {t_flush} {edge} {edge} {t_row - t_flush - edge} {t_row})
vrstd_read rstd_source rstd_open pulse(0 {-vdd} {t_rst} {edge} {edge} {t_flush - edge} {t_row})

* OFFSET READ
* The first frame is the trim search's read, with TEST holding COL at VREF and SEL low. The trim takes
* this offset out in the product, so the pixel's reads are referred to it. TEST's flush pulses start with
* the second frame and take over from the offset read's level on the same edge.
vsel sel_source 0 pwl(0 0 {t_row} 0 {t_row + edge} {vdd})
vtest_offset test_offset 0 pwl(0 {vdd} {t_row} {vdd} {t_row + edge} 0)
vtest_open test_open test_offset pulse(0 {vdd} {t_row} {edge} {edge} {t_flush - edge} {t_row})
vtest_read test_source test_open pulse(0 {vdd} {t_row + t_rst} {edge} {edge} {t_flush - edge} {t_row})

* AMPLIFIER RESET
vphi1x phi1x_source 0 pulse({vdd} 0 {t_x} {edge} {edge} {t_row - t_x - edge} {t_row})
vphi1o phi1o_source 0 pulse({vdd} 0 {t_o} {edge} {edge} {t_row - t_o - edge} {t_row})

* SOURCE IMPEDANCE
rrst rst_source rst 1k
rrstd rstd_source rstd 1k
rsel sel_source sel 1k
rtest test_source test 1k
rphi1x phi1x_source phi1x 1k
rphi1o phi1o_source phi1o 1k

* NEXT STAGE SAMPLE
* high while the next stage reads OUT, and drives nothing
vread read 0 pulse(0 {vdd} {t_read} {edge} {edge} {t_row - t_read - 2*edge} {t_row})

* LIGHT
* After the offset read come three dark frames, a full-scale frame, a dark frame, a second full-scale frame
* and a last dark frame. vlight carries the light, so that its current can be saved.
.param light=6n
.param bright_first={4*t_row} bright_second={6*t_row}
vlight pd light 0
ilight light vss pwl(0 0
+ {bright_first + t_light} 0 {bright_first + t_light + edge} {light}
+ {bright_first + t_light_end} {light} {bright_first + t_light_end + edge} 0
+ {bright_second + t_light} 0 {bright_second + t_light + edge} {light}
+ {bright_second + t_light_end} {light} {bright_second + t_light_end + edge} 0)
