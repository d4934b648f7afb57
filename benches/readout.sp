Rowmend readout: a bright row then a dark row through the pixel, with the trim code shifted in from power-up
.include rig/trim_sequence.spice
.include rig/trim_logic.spice
.include rig/column.spice
.include rig/readout_rows.spice

* TRIM CODE AND LIGHT
* Code 33 raises OUT by one step (about 0.5 mV at COL). The nominal die needs no trim, so the code stands
* for a trimmed die and sets the first and the last bit shifted in.
* The light is fixed, because the register allows one analysis and so no calibration runs as in step.sp.
* 8.8 nA for 0.2 us gives 0.24 V at COL at ff_hot, the corner with the most step per light, and 0.17 to
* 0.21 V at the others, so no corner is driven past full scale.
.param code=33 light=8.8n

* The d_cosim register runs once per process, so this is the deck's only analysis and .control holds no run.
.tran 1n {t_end}
.save v(out) v(vrefout) v(xcolumn.col)

* BRIGHT ROW
.meas tran col_sample_bright find v(xcolumn.col) at={t_bright+t_x}
.meas tran out_held_bright find v(out) at={t_bright+t_rst}
.meas tran col_read_bright avg v(xcolumn.col) from={t_bright+t_read} to={t_bright+t_read_end}
.meas tran out_read_bright avg v(out) from={t_bright+t_read} to={t_bright+t_read_end}
.meas tran vrefout_bright avg v(vrefout) from={t_bright+t_read} to={t_bright+t_read_end}

* DARK ROW
.meas tran col_sample_dark find v(xcolumn.col) at={t_dark+t_x}
.meas tran out_held_dark find v(out) at={t_dark+t_rst}
.meas tran col_read_dark avg v(xcolumn.col) from={t_dark+t_read} to={t_dark+t_read_end}
.meas tran out_read_dark avg v(out) from={t_dark+t_read} to={t_dark+t_read_end}
.meas tran vrefout_dark avg v(vrefout) from={t_dark+t_read} to={t_dark+t_read_end}

.control
set num_threads=1
.endc
.end
