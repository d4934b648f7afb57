# Simulator leakage: the default gmin drained every held node

ngspice puts gmin, 1e-12 S by default, across every junction. On the pixel's PD at 1.3 V that draws 1.3 pA
out of the reset device's source alone, where the kit's own leakage is 0.7 fA, and the photodiode's own
dark current is 14.8 fA at 27 C. Every node that holds charge (PD, the replica's copies, its hold
capacitor, X) drooped at the simulator's rate. A dark read with an exposure longer than the testbenches'
0.8 us then read dark as light (-0.52 mV at COL for 3 us and -275 mV for 1 ms at tt, case 48 of
doc/design_review.rst), and the replica's droop that XFER was built against (doc/failures/replica-droop.md)
was mostly the same artefact at 27 C.

## Fix

Both configurations set gmin to 1e-15 in their spice options. Every bench converged at every corner with
it, and no run needed other options. The kit's own leakage is then what droops a held node.

| node, tt | default gmin | gmin 1e-15 |
|---|---|---|
| the replica's copies alone, reset once, 27 C (mV/us) | 0.18 | 0.003 |
| the same at 70 C (mV/us) | 0.39 | 0.20 |
| PD in the first microsecond after its reset, 27 C (mV/us) | 0.92 | 0.54 |

The copies' figures are from a scratch deck of the replica alone, and PD's from the dark bench's PD. PD's
rate right after a reset is mostly the tail of the soft reset, which the sample and the read see alike.
At 70 C the kit's photodiode leaks for real, 1.50 pA at tt (the pixel_column bench, datasheet section
Dark current), and the dark read after a row slot's exposure (row dark_readout_slot) carries that dark
signal.

## Rows before and after

Before is the sign-off run at 1bd0269 with the default gmin (the README's tables at f0234dd), after is the
sign-off run at 514caee on a clean clone, which also carries the 20 ns read guard, the low clamp and the new
benches. Both are schematic cells with the extracted core, and each figure is the worst corner or condition
of its row. The table keeps the rows that read held charge or draw dies, and no row of either run moved by
more than a tenth of its limit's width.

| row | limit | before | after |
|---|---|---|---|
| held COL against a dark pixel's COL (mV) | within 5 | -3.33 (ss_hot) | -3.51 (ss_hot) |
| dark read through the pixel against the trim search's read (mV) | within 0.2 | 0.127 (ff_hot) | 0.128 (ff_hot) |
| the same at 0 and 70 C, 1.7 and 1.9 V (mV) | within 0.2 | 0.119 | 0.119 |
| lag (% of full scale) | at most 1 | 0.0142 (ss_cold) | 0.0140 (ss_cold) |
| every frame's read against its own light (% of full scale) | at most 3 | 1.82 (ss_hot) | 1.88 (ss_hot) |
| dark read after a 20x over-exposed frame (% of full scale) | at most 0.1 | 0.0469 (ss_hot) | 0.0465 (ss_hot) |
| trimmed residual, 30 dies (mV) | within 2 | 0.791 | 0.757 |
| residual read through the pixel, 30 dies (mV) | within 2 | 1.382 | 1.145 |
| offset sigma before trim, 30 dies (mV) | at most 3 | 1.398 (ff_hot) | 1.355 (ff_hot) |
| the amplifier's hold of a row (us) | at most 3 | 1.508 | 1.488 |

The 30-die rows draw their dies anew whenever a device is added, and the low clamp added one to every
column, so their change is mostly a new draw. The amplifier's hold is shorter by the read guard.
