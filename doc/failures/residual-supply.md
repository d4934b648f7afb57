# Residual: dark level moving with the supply

The first residual runs (two dies at tt) missed the 2 mV limit at 70 C and 1.9 V (+2.4 mV) and at 0 C and 1.7 V (-2.0 mV). The nominal die's offset moved by about 12 mV/V of supply, the same on every die, so the trim at 1.8 V could not hold. OUT's dark level was a fixed 1.42 V while the mirror's diode node follows VDD, so a change of supply moved the drain voltages of M1 and M4 and not those of M2 and M3. The lvt pair's output conductance (gm/gds about 200) made most of it.

VREFOUT is now referred to VDD (VDD - 0.33 V), so the dark level moves with the diode node and every drain voltage of the OTA keeps its balance. The nominal offset now moves by 1.3 mV/V (offset bench at tt, 1.7 and 1.9 V).

The same imbalance leaves a systematic offset of about -6.7 mV at COL at tt, which took 14 of the 31 trim steps. Fourteen fixed DAC units into the diode node now cancel it (offset bench at tt: -0.17 mV). The cancellation, like the trim, is current over gm1 and grows with absolute temperature, so the nominal offset still moves from -1.0 mV at 0 C to +1.0 mV at 70 C (1.8 V).
