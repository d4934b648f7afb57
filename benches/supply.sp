Rowmend supply: current per column over one readout cycle
.include rig/supply.spice
.include rig/column.spice
.include rig/trim_static.spice
.include rig/pixel_readout.spice
.param code=0 light=10n

* The reference current is drawn from vdd in the rig, so it counts as the column's own.
.tran 1n {t_end}
.save i(vdd)
.meas tran idd avg i(vdd) from={t_start} to={t_end}
.meas tran idd_ua param='-idd*1e6'
.meas tran idd_peak min i(vdd) from={t_start} to={t_end}
.meas tran idd_peak_ua param='-idd_peak*1e6'
.end
