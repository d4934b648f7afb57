# Pixel: reset level remembers the previous frame

The first cut's soft reset (gate and drain of MRST at VDD) ends in weak inversion, so the photodiode's reset level creeps as UT ln(accumulated reset time) and depends on what the pixel held before. The signal-first read reports the new reset level minus the signal, so a bright frame after dark frames read short, later bright frames read differently, and a dark frame after a bright one read a signal of its own.

The frames bench (benches/frames.sp) reads one pixel over an offset read and seven 3 us frames (three dark, full scale, dark, full scale, dark), with only the readout's own resets, and refers every read to the offset read that the trim takes out. On the first cut's pixel, with the soft reset at 0 to 0.3 us and 1.2 to 1.4 us and the light near 0.24 V at COL, it gave these figures (schematic of every cell, `signoff sim signoff/rowmend.toml frames --corner CORNER --samples 0`):

| figure (% of full scale) | tt | ff_hot | limit |
|---|---|---|---|
| lag, dark frame after a full-scale one | 2.38 | 2.55 | 1 |
| history, later full-scale frame against the first | 4.93 | 5.59 | 1 |
| worst read against its own light | 17.5 | 20.6 | 3 |

The first full-scale frame read 787 mV at OUT at tt for a light that moved COL by 240 mV (960 mV meant).

## Fix

Both resets are now flushed. For the first 0.1 us of each reset RSTD, the reset device's drain, is low while TEST holds COL at VREF, so PD is pulled to VSS in strong inversion whatever it held, and COL sits at a level of its own. RSTD then returns to VDD for 0.4 us before RST falls, and the reset ends softly from those same starting levels.

A flush alone was not enough. In trial runs of the same bench with RSTD at a flush level of 0.85 V for 0.5 us, a 0.2 us soft part and no hold on COL, the history figure fell to 0.01% but every dark read sat 1.2 to 1.9% of full scale off over the four corners, because COL, which the sink can only pull down at about 2 V/us, pulls PD up through the follower's gate while the reset device is already in weak inversion. COL's load differs between the exposure reset (amplifier in reset) and the read reset (amplifier saturated), so the two resets ended at different levels. Holding COL at VREF for the flush gives both resets the same start, and it keeps the column sink saturated, so VBN takes no kick.

After the fix (schematic pixel, same command, with the core's extracted layout that the configuration now simulates):

| figure (% of full scale) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| lag | 0.063 | 0.448 | 0.101 | 0.425 |
| history | 0.002 | 0.004 | 0.004 | 0.001 |
| worst read against its own light | 1.00 | 0.45 | 0.77 | 2.25 |

With the core's schematic as well (`--schematic`) the worst read is 0.17% at tt and 1.28% at ff_hot, and lag and history are unchanged, so the extracted core accounts for about 1% at ff_hot. The lag that remains is a fixed offset between the exposure reset and the read reset, not memory, and it falls as the soft part of the reset grows (trial runs at ss_cold with the light 0.1 us later: 0.83% with a 0.2 us soft part, 0.60% with 0.3 us and 0.42% with 0.4 us).
