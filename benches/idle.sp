Rowmend idle: the first row after an idle column against the steady rows after it
.include rig/supply.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/frames.spice
.param code=0 frames=6 t_idle={t_row}

* NO LIGHT
vlight pd light 0
ilight light vss 0
.csparam stop_time={t_end}

.control
set num_threads=1
save out vrefout xcolumn.col phi1x hold read i(vlight)

* COLUMN HELD WHILE IDLE
tran 1n $&stop_time
wrdata frames.txt v(out) v(vrefout) v(xcolumn.col) v(phi1x) v(hold) v(read) i(vlight)

* COLUMN LEFT TO THE SINKS WHILE IDLE
* HOLD low with no row selected lets the sinks pull COL to VSS, against the datasheet's rule.
alterparam hold_idle = 0
reset
tran 1n $&stop_time
wrdata frames_unheld.txt v(out) v(vrefout) v(xcolumn.col) v(phi1x) v(hold) v(read) i(vlight)
.endc
.end
