# Over-exposure: the run stops when the photodiode is forward biased

With 10 times the full-scale light the frames deck stopped at tt and ss_cold with "timestep too small", reported at RSTD. The light's ideal current source pulls PD below VSS, and the run stops exactly when PD reaches -0.1 V. In the sensor the photodiode's own forward current would take the light near -0.2 V.

The cause is ngspice's level-3 diode, not the circuit. Above fcs*php of forward bias (0.5 x 0.2 V on the kit's sky130_fd_pr__diode_pw2nd_05v5) ngspice computes the sidewall depletion charge with the bottom junction's F1 (pb 0.729 V, mj 0.44) instead of the sidewall's own (php 0.2 V, mjsw 0.0009). The charge therefore steps at 0.1 V, and the current through the junction no longer converges. The figures below are from scratch decks with the kit's tt models (`ngspice -b`, source: schematic):

| scratch deck | result |
|---|---|
| pixel alone, 100 nA of light, RST at 0 V, RSTD at 1.8 V through 1 kohm | stops at PD = -0.0999 V (trouble with node pd) |
| the photodiode alone, 100 nA | stops at PD = -0.0998 V |
| the photodiode with perim = 0, 100 nA | runs, PD rests at -0.370 V |
| the photodiode with area = 0.001, PD ramped 0.05 to -0.15 V in 1 us | 66 pA of charging current up to -0.1 V, then +-211 nA on alternate steps |
| the reset device alone on 5 fF, 100 nA | runs, PD rests at -0.184 V |

The over-exposure deck reproduced the failure on the present column, `signoff sim signoff/rowmend.toml overexposure --corner tt --samples 0 --at over=10` (and ss_cold): "Timestep too small; time = 1.92314e-05 ... trouble with node rstd", with PD at -0.0999 V. At 5 times full scale PD stops at 0.16 V at tt and the run completes.

## Fix

The pixel is unchanged. In benches/rig/overexposure_light.spice the light is a behavioural current source, and it fades out as PD nears VSS (a tanh centred 0.02 V below VSS, 10 mV wide). It stands in for the photodiode's forward clamp, and the deck says so. The column follower is already cut off at that PD, so the column sees the same over-exposure. Above 0.3 V on PD the source equals the plain light to double precision, so the calibration and every frame up to full scale are unchanged.

At 20 times full scale PD rests at -0.073 V at tt and -0.065 V at ss_cold. In scratch copies of those two run decks with the fade centred 0.04 V below VSS, PD rests at -0.092 V and -0.084 V, and the ghost moves by 0.005% of full scale at tt and by nothing at ss_cold. Every run of `signoff sim signoff/rowmend.toml overexposure --corner tt,ss_cold,ss_hot,ff_hot --samples 0` at 5 and 20 times full scale now completes all nine frames.
