* ROW TIMING
* Times within a row, from the start of its exposure's flush. Each reset is a 0.1 us flush and a 0.4 us soft
* part, and the replica's reset ends t_lead before each hold. The exposure runs from the end of the first
* reset to the sample, and the read comes t_delay after its own reset, so with the default exposure the
* droop after a reset is the same in both. The read's reset starts 10 ns after PHI1O falls, and PHI1X and
* PHI1O rise at t_release, 0.19 us before the next row's flush, because an amplifier clipped by an
* over-exposed read must not be reset while the next flush holds COL. The next stage's read ends t_guard
* before the release, because OUT leaves its level as soon as SO closes. A longer t_exposure lengthens the
* row with SEL high throughout, which is the only exposure the column supports.
.param t_flush=0.1u t_soft=0.4u t_open={t_flush + t_soft} t_delay=0.8u t_exposure=0.8u t_lead=0.1u
.param t_guard=20n t_next=0.19u
.param t_light=0.7u t_light_end=0.9u t_x={t_open + t_exposure} t_o={t_x + 0.1u}
.param t_rst={t_o + 10n} t_rst_end={t_rst + t_open} t_read={t_rst_end + t_delay} t_release={t_read + 0.1u}
.param t_read_end={t_release - t_guard} t_row={t_release + t_next} t_replica={t_open + t_lead}
