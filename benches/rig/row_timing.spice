* ROW TIMING
* Times within a 3 us row, from the start of its exposure's flush. Each reset is a 0.1 us flush and a
* 0.4 us soft part, the sample and the read each come t_delay after their own reset, and the replica's reset
* ends t_lead before each hold. The read's reset starts 10 ns after PHI1O falls, and PHI1X and PHI1O rise at
* t_release, 0.19 us before the next row's flush, because an amplifier clipped by an over-exposed read must
* not be reset while the next flush holds COL.
.param t_row=3u t_flush=0.1u t_soft=0.4u t_open={t_flush + t_soft} t_delay=0.8u t_lead=0.1u
.param t_light=0.7u t_light_end=0.9u t_x={t_open + t_delay} t_o={t_x + 0.1u}
.param t_rst={t_o + 10n} t_rst_end={t_rst + t_open} t_read={t_rst_end + t_delay} t_release={t_read + 0.1u}
.param t_replica={t_open + t_lead}
