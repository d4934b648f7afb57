Rowmend over-exposure: one pixel lit past full scale between dark and full-scale frames
.include rig/supply.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/frames.spice
* The light fades out as PD nears 0 V, where the bench stands in for the photodiode's forward clamp.
.include rig/overexposure_light.spice
.param code=0
* nine pixel frames after the trim read
.csparam stop_time={t_pixel + 9*t_row + 50n}
.csparam sample_time={bright_first + t_x}
.csparam calibration_time={bright_first + t_x + 20n}
.csparam light_start={bright_first + t_light}

.control
set num_threads=1
save out vrefout xcolumn.col phi1x hold read i(vlight) xcolumn.vbn xcolumn.vbns

* LIGHT FOR A FULL-SCALE FRAME
* As in frames.sp. The runs stop at the first full-scale sample, ahead of the over-exposed frame, so they see
* none of the over-exposed light.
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
wrdata bias.txt v(xcolumn.vbn) v(xcolumn.vbns)
.endc
.end
