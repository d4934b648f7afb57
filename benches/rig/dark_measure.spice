* DARK LEVEL
.tran 1n {t_end}
.save v(out)
.meas tran out_dark avg v(out) from={t_read} to={t_end}
.meas tran offset_mv param='(out_dark-vrefout)*1000/4'
