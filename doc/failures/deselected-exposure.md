# Exposure: a row reset while deselected reads far off

Every testbench exposes a row while it is selected. SEL rises at the start of the row's slot, before the
exposure's flushed reset, and a longer exposure (t_exposure in benches/rig/row_timing.spice) lengthens the
row with SEL high throughout. The rows dark_readout_slot and dark_signal_slot are met on that drive. A
sensor that exposes a row for longer than its own slot would instead reset it during an earlier slot,
while another row is selected and this one is not, and that case fails by far.

## Probe

A scratch copy of the two-row bench moved row 2's exposure reset (RST2 and RSTD2) one slot earlier, into
row 1's slot, so that row 2 was reset with SEL2 low and read 3.8 us later in its own slot. Everything else,
HOLD included, kept the bench's timing (`signoff sim signoff/rowmend.toml two_rows --corner tt --at
t_early=3u` on that copy, schematic cells with the extracted core).

| corner | row 2's dark read, reset in its own slot (OUT - VREFOUT) | reset one slot earlier, deselected | PD2 when SEL2 rises |
|---|---|---|---|
| tt | 0.52 mV | -648 mV | -170 mV |
| ff_hot | -0.86 mV | -765 mV | -194 mV |

## Cause

With SEL low, the follower's source is cut off from COL. During and after the deselected reset it charges
up towards PD less a threshold, and the follower's gate charge follows it. When SEL rises, the source is
pulled down to COL's level, about 0.6 V lower, and the follower's gate capacitance takes PD down with it,
by 170 mV at tt. The read's own reset happens with SEL high, so the read sees the whole kick as signal.

## Status

Not fixed. Every row of the specification is met on the testbenches' drive, but the datasheet limits the
exposure to a row that is selected from before its exposure's flush to the end of its read. A longer
exposure needs the exposure's reset taken with the row's follower source in the state it has at the sample,
for example with the row's SEL high through its exposure reset in another row's slot, which puts two
followers on COL during that reset. That change to the architecture is listed in signoff/pending
(exposure_deselected) and needs its review before it is built.
