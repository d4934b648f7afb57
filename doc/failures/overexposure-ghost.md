# Over-exposure: the dark frame after it reads a ghost

The over-exposure bench (benches/overexposure.sp) reads one pixel through three dark frames, a full-scale frame, a dark frame, a frame of 5 or 20 times the full-scale light, the dark frame after it, a second full-scale frame and a dark frame. The dark read after the over-exposed frame sits off the mean of the dark reads before it by three to five times the row's 0.1% of full scale. The full-scale read after it is within 0.005%. From `signoff sim signoff/rowmend.toml overexposure --corner tt,ss_cold,ss_hot,ff_hot --samples 0` (source: schematic cells with the extracted core):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ghost_dark, 5x (% of full scale) | 0.170 | 0.458 | 0.498 | 0.160 |
| ghost_dark, 20x (% of full scale) | 0.171 | 0.458 | 0.499 | 0.163 |
| ghost_bright, 5x and 20x (% of full scale) | 0.0048 | 0.0010 | 0.0003 | 0.0001 |
| largest VBNS kick, 5x (mV) | 11.1 | -9.8 | -11.0 | 12.8 |
| largest VBN kick, 5x (mV) | 4.7 | 5.9 | 5.3 | 3.8 |

The sinks' own line is not the cause. With VBN and VBNS replaced by ideal sources at their levels, in scratch copies of the run decks, the ghost is 0.156% at tt and 0.479% at ss_hot. VBN's kick comes from the OTA's tail as its output clips, and stays with VBNS ideal.

The cause is the amplifier's reset. An over-exposed frame asks OUT to fall by about 2.5 V, so the OTA clips and X is left about 135 mV above VREF at the end of the read (tt). PHI1X and PHI1O rise at the end of the row, at the same moment as the next row's flush. X's return to VREF through SX couples through Cs into COL while the hold follower holds it. In the tt copy with ideal bias lines, COL undershoots by 29 mV and is still 9 mV low when the flush ends, and the soft reset that follows ends 0.5 mV high on PD. The signal sample then sits 0.45 mV high at COL. After a full-scale frame X is only 5 mV off, which is most of today's lag row (0.157% at ss_cold).

The sink filter cannot remove this. With it at 50 kohm instead of 100 kohm (l = 49) the ghost was 0.157% at tt and 0.491% at ss_hot, and dark_readout rose by 0.007 to 0.016 mV at every corner, so the filter is unchanged.

## Fix

Reset the amplifier at least 0.2 us ahead of the next row's flush. In scratch copies of the run decks, the read's reset was moved to 10 ns after PHI1O falls (t_rst 1.6 to 1.41 us), which keeps the sample and the read each 0.8 us after their own resets, and PHI1X and PHI1O rose 0.1 us after the read began, 0.19 us before the flush:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ghost_dark, 5x (% of full scale) | 0.014 | 0.044 | 0.047 | 0.005 |
| ghost_dark, 20x (% of full scale) | 0.014 | 0.044 | 0.047 | 0.005 |
| ghost_bright, 5x and 20x (% of full scale) | 0.0013 | 0.0015 | 0.0011 | 0.0003 |

The lag of the same runs fell to at most 0.015%. A lead of 0.1 us, with the read itself moved earlier, was not enough (0.12% at ss_cold).

The timing was reviewed once before it was built (cases 45 to 47 of doc/design_review.rst) and is now the row timing of every rig: the read's reset starts 10 ns after PHI1O falls, the next stage reads 0.8 us after its end (2.71 to 2.81 us), and PHI1X and PHI1O rise at 2.81 us. The ghost's margin is thin at ss_hot, where 0.047% leaves the 0.05% budget about 5 ns of lead, so row drivers slower than the testbenches' 2 ns edges through 1 kohm would eat into it. No run with a shorter lead was made on the built rigs.
