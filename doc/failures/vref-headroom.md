# Core: tail in triode at VREF = 0.53 V

With the longer pair (gm/ID 17 instead of 24) its gate-source voltage rose to 0.52 V at tt, so at VREF = 0.53 V the tail had 40 mV and carried 8 uA of its 12 uA. The signal-first readout resets OUT to its own reference (VREFOUT), so VREF no longer sets the top of the output swing. We raised VREF to 0.66 V and lowered VREFOUT to 1.42 V. The core bench's headroom margins (drain-source voltage less the model's saturation voltage, at OUT = 1.49 V and 0.35 V) are then positive at every corner, the smallest being the tail's 38 mV at ss_cold and M2's 79 mV at ff_hot. VREFOUT later became VDD - 0.33 V (residual-supply.md).
