# Residual drift

The trim search sets each column's code at 27 C and 1.8 V, so the residual at the other conditions is the drift of the trimmed dark level, the same on every die, plus each die's spread. This note splits the trimmed dark level of the die without mismatch into its sources at 0, 27 and 70 C and 1.7 and 1.9 V.

The OTA's systematic offset is the pair's and mirror's drain-voltage asymmetry, about -8 mV at COL. Fourteen fixed DAC units used to cancel it with a current into the diode node, but that current grows with temperature while the asymmetry shrinks, and the trimmed level drifted by -1.0 mV at 0 C and 1.7 V and +1.2 mV at 70 C and 1.9 V (1.82 mV at |mean| + 3 sigma). The column now cancels it with a charge: CC on X takes CC (VREFOUT - DIODE) from the diode node when PHI1O falls, and that voltage is the asymmetry that makes the offset, so the cancellation follows it over temperature and supply. doc/failures/residual-stretch.md records the attempts that led there.

Every figure below comes from the schematic cells with the core's layout extracted by Magic, at tt without mismatch, and was made by `make drift`, which runs

```
signoff sim signoff/rowmend.toml drift --corner tt --samples 0 --out build/drift -j 1
python3 -m rowmend.drift table --run build/drift/spec/drift/tt/drift.json
```

The search found code 0. The drift bench prints every figure of the table and writes drift.json, and no row reads it.

## Method

The trim read (HOLD high, SEL low, the residual bench's read) holds X's charge from the moment SX opens. Its dark level at COL is therefore

- held = k_charge (vos_read - x_step) + out_step / 4

where x_step is X's step when PHI1X falls, out_step is OUT against VREFOUT at that moment (SO still holds OUT), vos_read is X against VREF at the read, and k_charge is near (Cs + Cf + Cp)/(4 Cf). The bench reads all three on X and OUT in the trim read itself. It takes k_charge from two more trim reads with the pair's thresholds moved by +0.5 and -0.5 mV, as the change of the read over the change of X's charge. The parts are then isolated as follows:

| part | isolated by |
|---|---|
| drain-voltage asymmetry | the core alone (rowmend/model.py's core deck, INN servoed to hold OUT at VDD - 0.278 V) at code 0 with any fixed units turned off, their thresholds raised by 1 V; times k_charge |
| fixed units' cancellation | the same core at code 0 with the units on, less the run with them off; times k_charge. The core as built has no fixed unit on the diode node, so the part is zero |
| CC's charge from the diode node | the held read less the same read with Q kept on VREFOUT (the switch to the diode node held off and the one to VREFOUT held on by threshold shifts of 1 V). The balance of the other parts is taken on that second read |
| trim code's level | the same core at the search's code, less code 0; times k_charge |
| SX's charge on X | X's step when PHI1X falls, with the sign reversed; times k_charge |
| OUT when SX opens | OUT against VREFOUT while SO still holds it, over 4. It is the OTA's current through SO's on-resistance |
| core's offset in the column | X against VREF at the read, less the core alone at the same code; times k_charge. It is mostly the finite gain at the OUT level that the read ends at |
| pixel's two reset levels | the dark bench's deck at the same code, a dark read through the pixel less the trim read (dark.dark_readout_mv) |

The remainder is the held read less the sum of the parts. The bench fails if it exceeds 0.02 mV at any condition, and it is at most 0.003 mV here. The pair's and the mirror's shares of the asymmetry are a first-order estimate, gds (Vds2 - Vds1)/gm1 and gds (Vsd4 - Vsd3)/gm1 from the bare core's operating point. They are not part of the sum, and they add up to within 12% of it.

The 30-die figures are an estimate from the nominal die. Quantization averages out over the dies, so the mean is the nominal die's move from its own trimmed level at 27 C and 1.8 V. Each die keeps its quantization (a step over the square root of 12) and an offset drift of offset x (k_off(T, V)/k_off(27 C, 1.8 V) - step(T, V)/step(27 C, 1.8 V)), with the offset row's 30-die sigma of 2.05 mV. The estimate gives 1.83 mV at 70 C and 1.9 V and 1.47 mV at 0 C and 1.7 V, against 1.817 and 1.428 mV from the residual row's 30 dies (doc/corners.md).

## Split

| mV at COL | 0 C, 1.7 V | 0 C, 1.9 V | 27 C, 1.7 V | 27 C, 1.8 V | 27 C, 1.9 V | 70 C, 1.7 V | 70 C, 1.9 V |
|---|---|---|---|---|---|---|---|
| drain-voltage asymmetry of the pair and mirror | -8.539 | -8.405 | -8.011 | -7.942 | -7.890 | -7.227 | -7.125 |
| of it the pair, first order | -7.59 | -7.37 | -7.02 | -6.90 | -6.83 | -6.16 | -6.01 |
| of it the mirror, first order | -1.77 | -1.77 | -1.85 | -1.85 | -1.85 | -1.97 | -1.97 |
| fixed units' cancellation | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| CC's charge from the diode node | +7.878 | +7.881 | +7.469 | +7.471 | +7.472 | +6.809 | +6.811 |
| trim code's level | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| SX's charge on X | +0.287 | +0.360 | +0.293 | +0.330 | +0.366 | +0.303 | +0.376 |
| OUT against VREFOUT when SX opens | -0.161 | -0.121 | -0.140 | -0.121 | -0.108 | -0.114 | -0.090 |
| core's offset in the column against the core alone | +0.318 | +0.307 | +0.301 | +0.295 | +0.291 | +0.277 | +0.268 |
| remainder | -0.011 | -0.011 | -0.009 | -0.010 | -0.010 | -0.009 | -0.010 |
| trim read (the residual bench's read) | -0.227 | +0.012 | -0.097 | +0.023 | +0.121 | +0.039 | +0.230 |
| pixel's two reset levels (dark bench) | +0.089 | +0.095 | +0.094 | +0.097 | +0.108 | +0.104 | +0.119 |
| dark read through the pixel | -0.138 | +0.107 | -0.003 | +0.120 | +0.230 | +0.143 | +0.349 |
| 30-die mean, estimated | -0.250 | -0.011 | -0.119 | +0.000 | +0.099 | +0.017 | +0.207 |
| 30-die sigma, estimated | 0.160 | 0.147 | 0.135 | 0.135 | 0.135 | 0.164 | 0.178 |
| \|mean\| + 3 sigma, estimated | 0.729 | 0.452 | 0.525 | 0.404 | 0.505 | 0.508 | 0.741 |

- CC's charge and the asymmetry now sum to -0.66 to -0.31 mV, and the sum moves by only 0.35 mV from 0 C to 70 C, against 1.4 mV for the asymmetry alone. CC's charge shrinks with the asymmetry because both follow M3's source-gate voltage.
- What remains of the drift follows the supply more than the temperature (+0.95 to +1.2 mV/V), from SX's charge and the asymmetry's own supply dependence.
- The pixel's two reset levels stay within 0.09 to 0.12 mV and hardly drift.
- The estimated worst \|mean\| + 3 sigma is 0.74 mV at 70 C and 1.9 V. The floor is the quantization, 3 x step / sqrt(12), about 0.4 mV. The residual bench's own 30 dies give the rows' figures in the README.

## Before the change

The same bench on the core with the fixed units on the diode node gave, against 27 C and 1.8 V (mV at COL):

| part | 0 C, 1.7 V | 70 C, 1.9 V |
|---|---|---|
| drain-voltage asymmetry | -0.592 | +0.811 |
| fixed units' cancellation | -0.264 | +0.360 |
| trim code's level | -0.038 | +0.052 |
| SX's charge on X | -0.043 | +0.047 |
| OUT when SX opens | -0.078 | +0.073 |
| core's offset in the column | +0.041 | -0.057 |
| trim read | -0.975 | +1.283 |
| pixel's two reset levels | -0.015 | +0.018 |

- The asymmetry shrinks as the die warms and drove about two thirds of the drift. M3's source-gate voltage falls from 1.130 V at 0 C to 1.016 V at 70 C (1.6 mV/K), while OUT's dark level stays 0.278 V below VDD, so the drain asymmetry OUT - diode falls from 0.847 to 0.734 V.
- The pair's share of the asymmetry is the larger (-6.9 of -7.9 mV at 27 C), because the low-threshold pair's output conductance (0.49 uS a side) is nearly four times the mirror's (0.13 uS).
- The fixed units' cancellation and the trim code's level are DAC current over gm1. They grew by 10% from 0 C and 1.7 V to 70 C and 1.9 V, in the same direction as the asymmetry's drift, and added 0.41 mV to the mean at 70 C and 1.9 V.
