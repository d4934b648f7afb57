# Search read: the column's rise kicks the sinks' line

The first search read on the hold follower raised HOLD 0.6 us into the read, after the replica's first reset. Until then SEL and HOLD were both low, so the sinks had pulled COL to 0 V and sat in triode. When the hold follower lifted COL to its dark level, the sinks' gate-drain capacitance kicked VBNS up by 13 mV, and VBNS recovered with a time constant of about 0.4 us. The follower's gate-source voltage follows the sink current, so the held COL kept rising by 0.58 mV between the sample and the read at tt (schematic cells with the extracted core, frames bench, a scratch deck saving COL, VBNS and VHOLD).

A second fault showed in the same runs. The replica's follower copies, which load its node as the pixel's follower loads the photodiode, had their sources tied together and left floating. The floating source charged slowly through the devices and pulled VHOLD up by about 8 mV over 3 us through their gate-source capacitance.

## Fix

- HOLD is high from power-up in every search read (benches/rig/dark_test.spice), and the replica's first reset runs under it with XFER high. COL then dips for the 0.1 us flush but never leaves the sinks' saturation, and the sample comes 1 us after the replica's transfer ends.
- The follower copies have source and drain at VDD, so they load the node with their gates and carry no current.

After both, COL moved by -0.003 mV between the sample and the read at tt (offset bench with the same added measures).
