# Other rows: an over-exposed read moved an unselected photodiode at ff_hot

The two-row bench places a second, dark pixel with its own row lines on the column, and reads the first
row dark and then 20 times over-exposed. Row other_row_drift allows the unselected pixel's PD to move by
0.01 mV a slot beyond its own dark current. Without a clamp it moved by 0.0005 mV at tt, 0.00004 mV at
ss_cold and 0.0004 mV at ss_hot, but by 0.028 mV at ff_hot, all of it in the over-exposed slot
(`signoff sim signoff/rowmend.toml two_rows --corner CORNER`, schematic cells with the extracted core).

## Cause

The over-exposed read turns the selected follower off, and the sinks pull COL to about 0 V. The unselected
pixel's select device then has its gate and its column end both at VSS, at the edge of conduction at ff
with the lowest threshold. When COL rose again at the read's flush, the row's follower source moved by
-0.25 mV, about ten electrons, and the follower, still in moderate inversion while its source charges up
after the row's last read, carried 0.15 of that onto PD. With the select device's drain on a fixed 0.8 V
instead of COL the drift fell to 0.0012 mV, so the path is the off select device.

## Attempts

1. The select device at L = 0.5 um instead of 0.15 um (a scratch copy of the pixel): 0.029 mV at ff_hot.
   Removing its junctions left PD's move just after the flush about the same (-41 against -38 uV), so it
   is channel charge and not leakage (scratch decks of the ff_hot run).
2. A low clamp in the column load, an lvt nfet from VDD with its gate on a fixed 0.7 V: COL stopped at
   0.086 V and the drift fell to 0.0037 mV at ff_hot. The review of the change before it was built found
   that a fixed gate level pulls an in-range read at the ss corners, by 0.79 mV at COL at full scale at
   ss_cold in the review's own deck, because the clamp does not follow the dark level over the corners.
3. The same clamp with its gate 0.8 V below VHOLD, so that it follows the dark level. COL stops near
   0.08 V at ff_hot and the drift is 0.0044 mV there. A read at 1.05 times full scale moves by at most
   0.0024 mV at COL when the clamp is added (row clamp_pull, the pixel_column bench at tt, ss_cold, ss_hot
   and ff_hot).

We built the third. The one-column testbenches make VCLAMP from VHOLD with an ideal source. In a sensor it
must come from the VHOLD buffer at the sensor's edge, which is listed in signoff/pending with the
shared-reference work.

The pixel_column bench also left COL undriven before SEL rose, against the rule that HOLD is high whenever
no row is selected, so the sinks pulled COL to VSS and the clamp's first runs there read its pull on that
idle column as well (0.48 mV at tt). The bench now holds COL until SEL rises, which moved its follower gain
from 0.86 to 0.83 at tt.
