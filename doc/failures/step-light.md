# Step bench: column step half the size meant

A fixed light pulse gave a column step of 0.12 V instead of 0.25 V at tt. The pixel's soft reset creeps in weak inversion, so the short second reset pulse leaves the photodiode about 0.18 V below the level that the first, long reset reached. The step bench then ran the readout twice with two light levels and set the light for a 0.25 V step by the secant, because the step is affine in the light.

The flushed reset (pixel-history.md) leaves the same level after the exposure and after the read, so the step is now proportional to the light. The bench runs the readout once from a fresh reset, scales the light to 0.25 V, and runs the step with that light. The step it then measures is 249.2 mV at tt, 248.1 mV at ss_cold, 250.9 mV at ss_hot and 250.0 mV at ff_hot (col_step_mv, schematic pixel, `signoff sim signoff/rowmend.toml step --corner CORNER --samples 0`).
