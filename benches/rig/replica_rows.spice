* REPLICA
* One reset from power-up, with XFER high throughout, then one ending t_lead before each hold of
* the rows from t_pixel on. XFER then passes the replica's level to VHOLD until the hold's flush ends.
vrstr_first rstr_first 0 pwl(0 {vdd} {t_init + t_open} {vdd} {t_init + t_open + edge} 0)
vrstr_open rstr_open rstr_first pulse(0 {vdd} {t_pixel - t_replica} {edge} {edge} {t_open - edge} {t_row})
vrstr_read rstr_source rstr_open pulse(0 {vdd} {t_pixel + t_rst - t_replica} {edge} {edge} {t_open - edge} {t_row})
vrstdr_first rstdr_first 0 pwl(0 {vdd} {t_init} {vdd} {t_init + edge} 0 {t_init + t_flush} 0 {t_init + t_flush + edge} {vdd})
vrstdr_open rstdr_open rstdr_first pulse(0 {-vdd} {t_pixel - t_replica} {edge} {edge} {t_flush - edge} {t_row})
vrstdr_read rstdr_source rstdr_open pulse(0 {-vdd} {t_pixel + t_rst - t_replica} {edge} {edge} {t_flush - edge} {t_row})
vxfer_first xfer_first 0 pwl(0 {vdd} {t_transfer} {vdd} {t_transfer + edge} 0)
vxfer_open xfer_open xfer_first pulse(0 {vdd} {t_pixel - t_lead + edge} {edge} {edge} {t_lead + t_flush - 2*edge} {t_row})
vxfer_read xfer_source xfer_open pulse(0 {vdd} {t_pixel + t_rst - t_lead + edge} {edge} {edge} {t_lead + t_flush - 2*edge} {t_row})
