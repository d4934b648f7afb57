# One row from power-up: the first reset starts from the wrong column level

The benches that read one row through the pixel (benches/rig/pixel_readout.spice) started the row at power-up with the pixel in a long soft reset, so COL sat at 0.75 V at tt, above the dark level. The exposure's flush could not bring it down in 0.1 us, because the sink pulls COL down at about 2 V/us and the hold follower can only pull it up, so the exposure's soft reset began from a different COL than the read's. A dark read through the pixel came out -1.39 mV at COL against a held read of -0.05 mV at the same code (residual bench at tt, one die without mismatch), where the frames bench, whose rows follow one another, gave +0.09 mV.

The same change of the rig then broke the operating point of the noise and loop benches, which set every control to its level in the amplify phase but left SEL at its level at time zero, now low. COL sat at 0 V in the operating point, and the noise bench's own check refused it (col_op_error_mv = -624).

## Fix

- Before the row, HOLD holds COL at the replica's level with SEL low while the replica's first reset runs, and SEL rises as the exposure's flush begins. The row then opens on a column at its dark level, as it does after the row before it in the sensor. The same read gave +0.085 mV against +0.09 mV from the frames bench.
- The noise and loop benches set SEL high for their operating points.
