* TWO ROWS ON ONE COLUMN
* Row 1 is read in slots 1 and 4 (dark, then over times the full-scale light) and row 2, dark, in slots 2
* and 5. Every read slot opens with its row's flushed reset, samples on the fall of PHI1X and then PHI1O,
* resets the row again and ends with the next stage's read. row1_read = 0 leaves row 1 idle in its slots,
* with its lines at rest and HOLD high throughout, and changes nothing else.
* Slot 3 selects no row and holds COL. Row 2's follower keeps charging its source for microseconds after
* SEL2 falls and lifts PD2 with it, so the slot keeps row 1's select edge away from that of row 2, and the
* deselect is the same in both runs.
.include references.spice
.include row_timing.spice
.param row1_read=1 light=8.8n over=20 photo_floor=0.02 photo_knee=0.01
.param t_init=0.1u t_wait=0.1u t_transfer={t_init + t_replica + t_flush}
.param t_pixel={t_transfer + t_wait + t_replica} t_cycle={3*t_row} t_over={t_pixel + 3*t_row}
.param t_end={t_pixel + 4*t_row + t_release + 50n}

* COLUMN BY BLOCKS
* colload already lumps the select drains of 1023 unselected rows on COL, and the second pixel adds one
* row's drain to them.
xpixel1 col rst1 rstd1 sel1 pd1 vdd vss pixel
xpixel2 col rst2 rstd2 sel2 pd2 vdd vss pixel
xload col vbns hold vhold vclamp vdd vss colload
xbias iref vbn vbns vss bias
xamp col out vref vrefout phi1x phi1o vbn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss scamp
.include ../../cells/scamp.spice

* POWER-UP
* Both rows are reset with the replica's first reset, while HOLD holds the column and neither row is
* selected, so that row 2 starts slot 1 from its reset level.
vrst_power rst_power 0 pwl(0 {vdd} {t_init + t_open} {vdd} {t_init + t_open + edge} 0)
vrstd_power rstd_power 0 pwl(0 {vdd} {t_init} {vdd} {t_init + edge} 0 {t_init + t_flush} 0 {t_init + t_flush + edge} {vdd})
vhold_power hold_power 0 pwl(0 {vdd} {t_pixel} {vdd} {t_pixel + edge} 0)

* ROW 1
vrst1_open rst1_open rst_power pulse(0 {row1_read*vdd} {t_pixel} {edge} {edge} {t_open - edge} {t_cycle})
vrst1_read rst1_source rst1_open pulse(0 {row1_read*vdd} {t_pixel + t_rst} {edge} {edge} {t_open - edge} {t_cycle})
vrstd1_open rstd1_open rstd_power pulse(0 {-row1_read*vdd} {t_pixel} {edge} {edge} {t_flush - edge} {t_cycle})
vrstd1_read rstd1_source rstd1_open pulse(0 {-row1_read*vdd} {t_pixel + t_rst} {edge} {edge} {t_flush - edge} {t_cycle})
vsel1 sel1_source 0 pulse(0 {row1_read*vdd} {t_pixel} {edge} {edge} {t_row - edge} {t_cycle})

* ROW 2
vrst2_open rst2_open rst_power pulse(0 {vdd} {t_pixel + t_row} {edge} {edge} {t_open - edge} {t_cycle})
vrst2_read rst2_source rst2_open pulse(0 {vdd} {t_pixel + t_row + t_rst} {edge} {edge} {t_open - edge} {t_cycle})
vrstd2_open rstd2_open rstd_power pulse(0 {-vdd} {t_pixel + t_row} {edge} {edge} {t_flush - edge} {t_cycle})
vrstd2_read rstd2_source rstd2_open pulse(0 {-vdd} {t_pixel + t_row + t_rst} {edge} {edge} {t_flush - edge} {t_cycle})
vsel2 sel2_source 0 pulse(0 {vdd} {t_pixel + t_row} {edge} {edge} {t_row - edge} {t_cycle})

* HOLD
* The sum of the power-up hold, each row's flush and read holds, and the holds through the idle slots.
* Edges that meet are timed to add up to VDD.
vhold_gap hold_gap hold_power pulse(0 {vdd} {t_pixel + 2*t_row} {edge} {edge} {t_row - edge} {t_cycle})
vhold_idle hold_idle hold_gap pulse(0 {(1 - row1_read)*vdd} {t_pixel} {edge} {edge} {t_row - edge} {t_cycle})
vhold1_open hold1_open hold_idle pulse(0 {row1_read*vdd} {t_pixel} {edge} {edge} {t_flush - edge} {t_cycle})
vhold1_read hold1_read hold1_open pulse(0 {row1_read*vdd} {t_pixel + t_rst} {edge} {edge} {t_flush - edge} {t_cycle})
vhold2_open hold2_open hold1_read pulse(0 {vdd} {t_pixel + t_row} {edge} {edge} {t_flush - edge} {t_cycle})
vhold2_read hold_source hold2_open pulse(0 {vdd} {t_pixel + t_row + t_rst} {edge} {edge} {t_flush - edge} {t_cycle})

* AMPLIFIER
vphi1x phi1x_source 0 pulse({vdd} 0 {t_pixel + t_x} {edge} {edge} {t_release - t_x - edge} {t_row})
vphi1o phi1o_source 0 pulse({vdd} 0 {t_pixel + t_o} {edge} {edge} {t_release - t_o - edge} {t_row})

* NEXT STAGE SAMPLE
* high while the next stage reads OUT, and drives nothing
vread read 0 pulse(0 {vdd} {t_pixel + t_read} {edge} {edge} {t_read_end - t_read - 2*edge} {t_row})

.include replica_rows.spice

* SOURCE IMPEDANCE
rrst1 rst1_source rst1 1k
rrstd1 rstd1_source rstd1 1k
rsel1 sel1_source sel1 1k
rrst2 rst2_source rst2 1k
rrstd2 rstd2_source rstd2 1k
rsel2 sel2_source sel2 1k
rhold hold_source hold 1k
rphi1x phi1x_source phi1x 1k
rphi1o phi1o_source phi1o 1k

* LIGHT ON ROW 1
* over times the full-scale light in slot 4. vlight carries it, so that its current can be saved.
vlight pd1 light 0
vphoto photo 0 pwl(0 0
+ {t_over + t_light} 0 {t_over + t_light + edge} {row1_read*over*light}
+ {t_over + t_light_end} {row1_read*over*light} {t_over + t_light_end + edge} 0)

* PHOTODIODE CLAMP
* The bench stands in for the photodiode's forward clamp, as in the over-exposure rig: ngspice cannot follow
* PD more than 0.1 V forward, so the light fades out between about 0.02 and -0.06 V on PD.
blight light vss i = v(photo)*0.5*(1 + tanh((v(pd1) + {photo_floor})/{photo_knee}))
