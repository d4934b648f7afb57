Rowmend dark: the trim search's read, then dark frames through the pixel
.include rig/supply.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/frames.spice
.param code=0 frames=3

* NO LIGHT
* vlight carries the photodiode's light, none here, so that the post script reads the same record as frames.sp.
vlight pd light 0
ilight light vss 0
.csparam stop_time={t_end}
.csparam exposure={t_exposure}

.control
set num_threads=1
save out vrefout xcolumn.col phi1x hold read i(vlight) rst pd
tran 1n $&stop_time
wrdata frames.txt v(out) v(vrefout) v(xcolumn.col) v(phi1x) v(hold) v(read) i(vlight)
wrdata exposure.txt v(rst) v(pd)
let exposure_us = $&exposure*1e6
print exposure_us
.endc
.end
