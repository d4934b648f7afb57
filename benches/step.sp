Rowmend step: a 0.25 V light step through the pixel into the next stage's load
.include rig/supplies.spice
.include rig/trim_static.spice
.include rig/pixel_readout.spice
.param code=0 light=7n

.control
set num_threads=1
save out xcolumn.col
tran 1n 3u
wrdata step.txt v(out) v(xcolumn.col)
.endc

* WINDOW FOR THE POST SCRIPT
.meas tran step_start param='t_rst'
.meas tran step_final param='t_end'
.meas tran before param='t_x'
.end
