# Open-loop gain at the bottom of the swing, fast and hot at 1.7 V

The crossing runs of the extracted core showed M2 37 mV from triode at the bottom of the swing at ff,
70 C and 1.7 V, and the core's open-loop gain there was 26.6 dB against the row's 37.2 dB. The
closed-loop gain at that crossing still read 3.947. M4 at the top of the swing had 169 mV of margin at
the same crossing, so the window was split badly rather than too small: VREF (0.66 V) set the tail, and
VREFOUT (VDD - 0.33 V) left the top far more room than the bottom.

We tried the following, each reviewed before it was built and run on the extracted core with the
core_gain bench, and the trim bench for the real levels of a full code.

| try | VREF | VREFOUT | bench levels (top / bottom) | least gain at an end | result |
|---|---|---|---|---|---|
| 1 | 0.66 V | VDD - 0.265 V | VDD - 0.201 V / VDD - 1.329 V | 36.7 dB at ff_hot top, at the real full-code level | fails: at ff and 70 C a full code moves OUT by 72 mV, not 64 mV, and the window that holds 37.2 dB at the crossing is 1.136 V against 1.140 V needed |
| 2 | 0.645 V | VDD - 0.273 V | VDD - 0.201 V / VDD - 1.342 V | 37.55 dB at ff_hot top | meets 37.2 dB, misses the corrected 37.8 dB |
| 3 | 0.638 V | VDD - 0.276 V | VDD - 0.204 V / VDD - 1.345 V | 37.72 dB at ff_hot top at its own full-code level (VDD - 0.2027 V) | misses 37.8 dB by 0.08 dB |
| built | 0.635 V | VDD - 0.278 V | VDD - 0.204 V / VDD - 1.347 V | 37.85 dB at ff_hot top | met at every core corner and at the crossing |

The first review also found the row's bound wrong. The comment took beta as 0.2, but the circuit's is
0.15, and with 1/(1 + A beta) the incremental gain at an end of the swing falls by 3% (the whole gain
row) between 42 dB and 37.8 dB, not 37.2 dB. The core's rows are now 37.8 dB at both ends.

Note that the window at the crossing is nearly used up. The gain near either end falls by about 0.1 dB
per mV, and the tail at ss, 0 C has about 20 mV of margin left, with its current 2.5% below its value at
0.66 V. The 14 fixed DAC units no longer centre the systematic offset, which moved by about -0.56 mV at
COL at every corner. The trim range covers it.
