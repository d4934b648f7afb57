Rowmend step: a 0.25 V light step through the pixel into the next stage's load
.include rig/supply.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/pixel_readout.spice
.param code=0 light=7n
.csparam signal_time={t_rst - 50n}
.csparam level_time={t_end}
.csparam stop_time={t_end}

.control
set num_threads=1
save out xcolumn.col xcolumn.xamp.x

* LIGHT FOR A 0.25 V STEP
* The flushed reset leaves the same level after the exposure and after the read, so the step at COL is
* proportional to the light, and one run from a fresh reset gives the light for 0.25 V.
* Results are kept in the const plot, because every tran opens a plot of its own.
let light_first = 7e-9
let light_step = 0
let column_low = 0
alterparam light = $&const.light_first
reset
tran 1n $&stop_time
meas tran signal find v(xcolumn.col) at=$&signal_time
meas tran level find v(xcolumn.col) at=$&level_time
let const.light_step = const.light_first*0.25/(level - signal)
let light_na = const.light_step*1e9
echo "light_na = $&light_na"

* STEP
* The flush takes COL to the held dark level and OUT out of its range, so the excursion is printed with the
* settling.
alterparam light = $&const.light_step
reset
tran 1n $&stop_time
wrdata step.txt v(out) v(xcolumn.col)
meas tran out_max max v(out) from=$&signal_time to=$&level_time
meas tran out_min min v(out) from=$&signal_time to=$&level_time
meas tran x_min min v(xcolumn.xamp.x) from=$&signal_time to=$&level_time
meas tran column_low find v(xcolumn.col) at=$&signal_time
let const.column_low = column_low

* DARK ROW
* The read's reset starts 10 ns after PHI1O falls, before OUT has settled from SO's release, so the gain is
* taken against a dark row's read at the same moment rather than against OUT before the step.
alterparam light = 0
reset
tran 1n $&stop_time
wrdata step_dark.txt v(out) v(xcolumn.col)

* HEADROOM OF THE COLUMN
* COL is lowest at the bright sample, where the sink must still be saturated. The sink's saturation
* voltage is read at the operating point, because it hardly moves with its drain in weak inversion.
save @m.xcolumn.xload.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
op
let margin_column = const.column_low - @m.xcolumn.xload.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_column = $&margin_column"
.endc

* WINDOW FOR THE POST SCRIPT
.meas tran step_start param='t_rst'
.meas tran step_final param='t_end'
.end
