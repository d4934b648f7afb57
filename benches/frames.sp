Rowmend frames: one pixel read over eight frames with the readout's own resets
.include rig/supply.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/frames.spice
.include rig/frames_light.spice
.param code=0
.csparam stop_time={t_end}
.csparam sample_time={bright_first + t_x}
.csparam calibration_time={bright_first + t_x + 20n}
.csparam light_start={bright_first + t_light}

.control
set num_threads=1
save out vrefout xcolumn.col phi1x hold read i(vlight)

* LIGHT FOR A FULL-SCALE FRAME
* The light's own step at COL is close to proportional to the light, so two runs up to the first full-scale
* sample bring it near 0.24 V. Results are kept in the const plot, because every tran opens a plot of its own.
let light_now = 6e-9
repeat 2
  alterparam light = $&const.light_now
  reset
  tran 1n $&calibration_time
  meas tran col_dark find v(xcolumn.col) at=$&light_start
  meas tran col_lit find v(xcolumn.col) at=$&sample_time
  let const.light_now = const.light_now*0.24/(col_dark - col_lit)
end
let light_na = const.light_now*1e9
echo "light_na = $&light_na"

* FRAMES
alterparam light = $&const.light_now
reset
tran 1n $&stop_time
wrdata frames.txt v(out) v(vrefout) v(xcolumn.col) v(phi1x) v(hold) v(read) i(vlight)
.endc
.end
