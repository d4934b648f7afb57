# Residual stretch: the trimmed dark level drifts with temperature

The stretch row misses at 1.817 mV (70 C, 1.9 V, 30 dies at tt) against 1 mV. Its mean, +1.29 mV there and -0.97 mV at 0 C and 1.7 V, is the same on every die. doc/residual-drift.md splits it. About two thirds is the pair's and mirror's drain-voltage asymmetry shrinking as M3's source-gate voltage falls with temperature (1.6 mV/K, against a dark level fixed at VDD - 0.278 V). Most of the rest is the 14 fixed units' cancellation and the trim code, which are DAC current over gm1 and grow with temperature.

We tried three changes on scratch copies of the cells, outside the project, in a scratch folder that is not kept. Each netlist is the one that `signoff sim signoff/rowmend.toml residual --corner tt --samples 0` writes, with the extracted core replaced by the changed schematic core. The baseline therefore uses the schematic core too. rowmend.drift's split judges each attempt on the nominal die at the residual's four conditions and the search's (27 C, 1.8 V), together with its estimate of 30 dies (the mean is the nominal die's move from its trimmed level at 27 C and 1.8 V, and the sigma is quantization plus each die's code and k_off drift, with the offset row's 2.05 mV). The runs were made by

scratch scripts that ran rowmend.drift's bench on each attempt's cells and rig. The rig and the cells came from the attempt's folder, because attempts 2 and 3 change the ports of core and scnet.

## Results

| attempt | change | code | mean at 0 C 1.7 V / 0 C 1.9 V / 70 C 1.7 V / 70 C 1.9 V (mV) | largest sigma (mV) | worst \|mean\| + 3 sigma (mV) | stretch |
|---|---|---|---|---|---|---|
| baseline | as built, schematic core | 34 (+2) | -0.978 / -0.644 / +1.029 / +1.286 | 0.182 | 1.834 (70 C, 1.9 V) | missed |
| 1 | M3 and M4 as pfet_01v8_lvt, same sizes | 6 (-6) | -0.835 / -0.676 / +1.060 / +1.172 | 0.173 | 1.692 (70 C, 1.9 V) | missed |
| 2 | charge cancellation of the asymmetry, CC 2 x 2 um, fixed units removed | 1 (-1) | -0.306 / +0.053 / -0.066 / +0.197 | 0.183 | 0.805 (0 C, 1.7 V) | met |
| 3 | attempt 2 with CC 1.87 x 1.87 um and SO 4 um wide | 0 | -0.249 / -0.008 / +0.012 / +0.205 | 0.178 | 0.740 (70 C, 1.9 V) | met |

The same estimate on the extracted core as built gives 1.830 mV, against the row's 1.817 mV.

### Attempt 1: low-threshold mirror

A mirror with a lower threshold raises the diode node, so the drain asymmetry OUT - diode falls from 0.80 to 0.25 V and the asymmetry part from -7.92 to -4.10 mV at 27 C. The code moves to -6 to take up the fixed units' surplus. The drift does not fall with it, because it comes from the change of M3's source-gate voltage, not from its size. The asymmetry part still moves by +0.96 mV from 27 C, 1.8 V to 70 C, 1.9 V (the baseline moves by +0.81 mV). The mean improves only because the DAC's net cancellation is smaller. pfet_01v8_lvt also has the kit's largest threshold mismatch, 10.89 mV um against 5.856 mV um, which would nearly double the mirror's share of the offset sigma. The estimate above leaves that out.

### Attempt 2: cancellation from the asymmetry itself

A capacitor CC joins X to a node Q. Q sits at VREFOUT, OUT's dark level, through the reset, and moves to the mirror's diode node when PHI1O falls, after SX has opened. X then gives up CC (VREFOUT - diode), a charge proportional to the drain asymmetry that makes the offset, and it follows M3's source-gate voltage over temperature as the offset does. The 14 fixed units are removed, so no DAC current has to cancel a systematic offset.

- scnet: port DIODE, CC from X to Q (cap_mim_m3_1), Q to VREFOUT through a pfet 0.42/0.15 gated by PHI1O_B, Q to DIODE through an nfet 0.42/0.15 gated by PHI1O_B, 1 fF of wire on Q.
- core: the diode node as a port DIODE, xfixed_0 to xfixed_13 removed.
- rig: core_open_loop.spice connects the new port.

CC's charge falls in the split's remainder: +9.44, +8.96 and +8.18 mV at 0 C and 1.7 V, 27 C and 1.8 V and 70 C and 1.7 V, against an asymmetry part of -8.58, -7.98 and -7.26 mV. The cancellation overshoots by about 0.5 mV at 27 C (code -1). During the reset the OTA now carries its bare offset, about 0.45 uA through SO's on-resistance, which leaves OUT 2.2 mV low when SX opens. The SO part grows to -0.41 to -0.72 mV and follows the supply.

### Attempt 3: attempt 2 re-centred, SO widened

CC is 1.87 x 1.87 um (8.2 fF), so the nominal die trims to code 0, and SO is 4 um wide, which brings its part to -0.09 to -0.16 mV.

| mV at COL | 0 C, 1.7 V | 0 C, 1.9 V | 27 C, 1.8 V | 70 C, 1.7 V | 70 C, 1.9 V |
|---|---|---|---|---|---|
| drain-voltage asymmetry | -8.571 | -8.436 | -7.972 | -7.255 | -7.152 |
| CC's charge (the remainder) | +8.327 | +8.330 | +7.903 | +7.216 | +7.217 |
| SX's charge on X | +0.290 | +0.363 | +0.332 | +0.305 | +0.379 |
| OUT when SX opens | -0.161 | -0.121 | -0.121 | -0.114 | -0.090 |
| core's offset in the column | -0.059 | -0.070 | -0.067 | -0.064 | -0.073 |
| trim read | -0.174 | +0.067 | +0.075 | +0.088 | +0.280 |
| pixel's two reset levels | +0.081 | +0.086 | +0.087 | +0.094 | +0.108 |
| 30-die mean, estimated | -0.249 | -0.008 | 0 | +0.012 | +0.205 |
| 30-die sigma, estimated | 0.160 | 0.147 | 0.135 | 0.164 | 0.178 |
| \|mean\| + 3 sigma, estimated | 0.729 | 0.450 | 0.405 | 0.504 | 0.740 |

The asymmetry and CC's charge now sum to -0.24 to +0.07 mV, and what remains follows the supply (+1.0 to +1.2 mV/V, from SX's charge and the asymmetry's own supply dependence). The floor is the quantization, 3 x step/sqrt(12) = 0.41 mV.

The same cells with the ss_hot and ff_hot headers (ss and ff with their passives, at the residual's four conditions, each header from `signoff sim signoff/rowmend.toml residual --corner ss_hot --samples 0` or its ff_hot twin) give 0.641 mV (code -2) and 0.851 mV (code +1), against 1.827 and 1.832 mV for the baseline. CC's charge follows the process's mirror voltage (8.7 mV at ss, 7.9 mV at tt and 7.2 mV at ff, at 27 C), and the trim takes up the difference.

The step bench's deck on the scratch cells gives a gain of 4.073 and settling of 0.794 us, against 4.071 and 0.796 us for the baseline, at tt on the schematic core.

Not run on attempt 3: the loop's phase margin, noise, power-up, frames and over-exposure, the model and mismatch benches, any corner crossing, and a layout. CC adds about 8 fF at X and on the diode node. A 10% error in CC moves the trimmed offset, which the trim takes out, and leaves 10% of the asymmetry's drift (about 0.08 mV at 70 C and 1.9 V).

## Built

Attempt 3 is built, after one review (cases 41 to 44 of doc/design_review.rst). The fixed units stay in the schematic and in the layout, with their drains on VSS instead of the diode node, so that the DAC array keeps its 45 sites and LVS matches. The core's diode node is a port, DIODE, labelled on its trunk in layout/core.py, and the core passes DRC, LVS and extraction. rowmend.drift gained a part for CC's charge, the held read less the same read with Q kept on VREFOUT.

On the built cells with the extracted core, `make drift` gives the nominal die code 0 and an estimated worst \|mean\| + 3 sigma of 0.741 mV (70 C, 1.9 V), against 1.830 mV before (doc/residual-drift.md). The residual rows of the sign-off run judge the 30 dies themselves (README).

## Read through the pixel

With attempt 3 built, the residual bench's 30 dies at tt meet the stretch on the held read (0.786 mV at 70 C and 1.9 V) but not on the read through the pixel (residual_readout, 1.379 mV at 70 C and 1.9 V). At that condition the held reads average +0.198 mV with a sigma of 0.196 mV, and a read through the pixel sits above its held read by +0.165 mV on average with a die-to-die sigma of 0.196 mV (`signoff sim signoff/rowmend.toml residual --corner tt --samples 30`, schematic cells with the extracted core).

That difference follows each die's pixel, not its amplifier. A regression of it on the 30 dies' threshold shifts leaves 0.04 mV of 0.19 mV unexplained with five devices only: the hold follower (+7.5 mV/V) and its select copy (+1.3 mV/V) against the pixel's follower (-6.8 mV/V), reset device (-8.6 mV/V) and select device (-1.6 mV/V). All five move the pixel's dark level against the held level, so the difference is about 0.7% of the distance between them. The held level is shared, while every pixel's own level spreads by some 25 mV (the select devices alone draw 55 to 65 mV of threshold sigma), so no replica can follow it.

We tried two changes of the row timing on scratch copies, each judged on 30 dies at 70 C and 1.9 V, the worst condition:

| attempt | change | held read, mean and sigma (mV) | through the pixel less held, mean and sigma (mV) | residual_readout (mV) | stretch |
|---|---|---|---|---|---|
| 3, as built | CC cancellation, HOLD for the 0.1 us flush | +0.198, 0.196 | +0.165, 0.196 | 1.379 | missed |
| 4 | SEL low through each soft reset, HOLD until 10 ns after RST falls, so the pixel resets apart from COL | +0.198, 0.196 | -0.662, 0.139 | 1.327 | missed |
| 5 | HOLD high through the whole soft reset, SEL high | +0.198, 0.196 | +0.218, 0.128 | 1.266 | missed |

Each was run as `signoff sim signoff/rowmend.toml residual --corner tt --samples 30 --at temp=70 --at vdd=1.9` on a scratch copy whose benches/rig/pixel_readout.spice carried the change. Both attempts narrow the spread, as a pixel that resets with less of COL's motion should, but each moves the mean by as much. Attempt 4 also stretches the settling of the bright step to 0.998 us at tt, because the column's last move now comes 0.5 us into the read, and attempt 5 puts the die without mismatch 0.25 mV above its held read at 70 C and 1.9 V, past dark_readout's 0.2 mV.

By analysis the stretch on this measure is out of reach with a shared hold level. The held read alone already spends 0.79 mV, a mean of 0.2 mV and three sigma of 0.59 mV, of which the quantization of a 0.45 mV step is 0.39 mV. A difference from the held read with a sigma of 0.13 mV, the best of the three, adds about 0.15 mV to three sigma in quadrature, and its own mean of 0.17 to 0.22 mV adds to the held read's mean, which leaves about 1.1 to 1.2 mV at the best. The residual_readout row itself is met with 0.62 mV to spare.

With gmin at 1e-15 and the low clamp in the column load, which adds a device to every die's draw, the sign-off
run at 514caee on a clean clone gives residual_readout 1.145 mV at 70 C and 1.9 V, still above the stretch.
