# Step bench: column step half the size meant

A fixed light pulse gave a column step of 0.12 V instead of 0.25 V at tt. The pixel's soft reset creeps in weak inversion, so the short second reset pulse leaves the photodiode about 0.18 V below the level that the first, long reset reached. The step bench now runs the readout twice with two light levels and sets the light for a 0.25 V step by the secant, because the step is affine in the light.
