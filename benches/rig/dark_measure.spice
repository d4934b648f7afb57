* DARK LEVEL
* The dark levels hold still, so a 10 ns step limit costs nothing in accuracy (0.2 uV at tt).
.tran 1n {t_end} 0 10n
.save v(out) v(vrefout)
.meas tran out_dark avg v(out) from={t_read} to={t_end}
.meas tran reference avg v(vrefout) from={t_read} to={t_end}
.meas tran offset_mv param='(out_dark-reference)*1000/4'
