Rowmend step: a 0.25 V light step through the pixel into the next stage's load
.include rig/supply.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/pixel_readout.spice
.param code=0 light=8n

.control
set num_threads=1
save out xcolumn.col

* LIGHT FOR A 0.25 V STEP
* The step at COL is affine in the light, so two runs give the light for 0.25 V by the secant.
* Results are kept in the const plot, because every tran opens a plot of its own.
let light_first = 8e-9
let light_second = 11e-9
let step_first = 0
let step_second = 0
let light_step = 0
let column_low = 0
alterparam light = $&const.light_first
reset
tran 1n 3u
meas tran signal find v(xcolumn.col) at=1.15u
meas tran level find v(xcolumn.col) at=3u
let const.step_first = level - signal
alterparam light = $&const.light_second
reset
tran 1n 3u
meas tran signal find v(xcolumn.col) at=1.15u
meas tran level find v(xcolumn.col) at=3u
let const.step_second = level - signal
let const.light_step = const.light_first + (0.25 - const.step_first)*(const.light_second - const.light_first)/(const.step_second - const.step_first)
let light_na = const.light_step*1e9
echo "light_na = $&light_na"

* STEP
alterparam light = $&const.light_step
reset
tran 1n 3u
wrdata step.txt v(out) v(xcolumn.col)

* HEADROOM OF THE COLUMN
* COL is lowest at the bright sample, where the sink must still be saturated. The sink's saturation
* voltage is read at the operating point, because it hardly moves with its drain in weak inversion.
meas tran column_low find v(xcolumn.col) at=1.15u
let const.column_low = column_low
save @m.xcolumn.xload.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
op
let margin_column = const.column_low - @m.xcolumn.xload.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_column = $&margin_column"
.endc

* WINDOW FOR THE POST SCRIPT
.meas tran step_start param='t_rst'
.meas tran step_final param='t_end'
.end
