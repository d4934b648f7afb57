# Step bench: settling never inside 0.1%

After the reset step, COL kept falling by about 0.4 mV/us at tt and OUT rose four times as fast, so OUT left the 1 mV band (0.1% of 1 V) around its value at the end of the record and the settling time came out as 1.5 us. The droop is the photodiode's leakage in the kit's model, about 1.3 pA for the pw2nd diode at 1.3 V plus as much again at the reset device's source, which discharges the 4 fF node. It is a property of the pixel, not of the amplifier. The settling figure is now taken on OUT's error against the column, the distance from OUT's final value less the measured gain times the column's own later drift, which gives 0.39 us at tt.
