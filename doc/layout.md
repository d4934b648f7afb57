# Core layout

The core (the OTA and the trim DAC) is drawn by layout/core.py, a gdstk script that places every
shape from the SKY130 layers and rules. `make layout` writes build/gds/core.gds, and
`signoff run signoff/core.toml` checks it in KLayout and Magic, matches it in netgen and extracts
its capacitance. Every row of signoff/rowmend.toml simulates that extraction.

## Floorplan

The core is a strip 43.2 um wide and 215.5 um tall (9311 um2, the `core.area_um2` figure of
`signoff run signoff/core.toml`). Each block sits in its own guard ring, and every ring spans the
full width. From the top:

| block | ring | height (um) |
|---|---|---|
| load mirror, two rows of pfet fingers | n-well ring (ntap) | 56 |
| input pair, two rows, over the tail row | substrate ring (ptap) | 36 |
| inverters, pfet row | n-well ring | 4.2 |
| inverters, nfet row, enable and steering switches | substrate ring | 11 |
| trim DAC array | substrate ring | 104 |

VSS runs in met2 over the left sides of the rings and VDD over the right sides. VBN runs just
inside the left sides, and tail, diode and OUT just inside the right sides, so OUT stays on the far
side of the core from the pair's INN routing. The sink lines of the DAC run up its right edge into
the switch block.

A single row of cores serves a column pitch of 43.2 um. Cores stacked in two or four tiers serve
21.6 um or 10.8 um.

## Ports

Every port is labelled on metal in the top cell.

| port | layer | place |
|---|---|---|
| INP, INN | met2 | the links between the pair's two rows |
| OUT | met2 | trunk at x = 41.4 um |
| VBN | met2 | trunk at x = 1.6 um |
| TRIM5 to TRIM0 | met2 | the inverter input links, left to right |
| VDD | met2 | trunk over the right ring sides |
| VSS | met2 | trunk over the left ring sides |

## Matching

- The pair's eight fingers (W/L 6/4) are drawn as ABBA over BAAB, one row each, with A on INP.
  Each row has a dummy finger at each end.
- The mirror uses the same pattern in two rows, each 50 um finger drawn as two 25 um pieces.
- The tail's six 16/4 units stand side by side in one row, with a dummy at each end.
- The DAC's 45 units (W/L 1/16) form a 15 by 3 array. Sink0 sits at the centre, and every other
  group (14 spare, 16, 8, 4 and 2 units) takes point-symmetric pairs of places about it, handed
  out in turn from the centre outward so that each group spreads over the array. The 14 spare units
  once cancelled the OTA's systematic offset, and their drains now sit on VSS, because CC in the SC
  network cancels it instead. The diode node is labelled DIODE on its trunk and is a port of the core.
  A full dummy column stands at each side and a dummy row at each end.
- Every dummy has all its terminals on one net, so LVS drops it. The pair's dummies are on VSS and
  the mirror's on VDD, each on its own diffusion. The DAC's dummy columns and bottom dummy row
  are on VSS. The top dummy row shares its column's gate, so its source and drain are on VBN too.
- Tap strips beside the pair and mirror rows and along both sides of the DAC keep every diffusion
  within 15 um of a tap (Magic's LU.2 and LU.3).

![Core layout](layout.png)

`make layout-png` draws the picture with tools/layout_png.py.

## Extracted capacitance

The wiring capacitance below is from the netlist that `signoff run signoff/core.toml` extracts
(Magic, capacitance only, `netlists/core.spice` in the run folder). The estimates are the ones the
schematic carried before the layout existed. The 2 fF of X to OUT wiring that the column
schematic holds (scnet) is outside the core and stays.

| net | estimate (fF) | extracted wiring (fF) |
|---|---|---|
| INN, total | 5 | 11.3 |
| INN to OUT | none | 1.9 |
| OUT, total | 10 | 39.1 |
| diode node | 5 | 94.1 |
| tail | 5 | 18.1 |
| trim_sum | 3 | 6.5 |

The diode node carries the trunk from the DAC to the mirror, about 110 um of met2, which is small
against the mirror's gate capacitance. OUT carries its trunk from the mirror down to the steering
switch.

The core bench measures the device and wiring capacitance together at the core's terminals
(`signoff sim signoff/core.toml core_gain --corner tt --samples 0`, extracted layout, and the same
with `--schematic`):

| figure at tt | schematic (fF) | extracted layout (fF) |
|---|---|---|
| Cgd2, X to OUT with INN held, top of swing | 6.80 | 8.71 |
| Cgd2, bottom of swing | 16.19 | 18.11 |
| Cp, INN to all but OUT, top of swing | 299.8 | 307.8 |
| Cp, bottom of swing | 297.9 | 305.9 |

The layout adds about 1.9 fF to Cf', which costs about 0.9% of closed-loop gain at 0.5% per fF.

## Open-loop gain

The core's rows in signoff/core.toml bound the open-loop gain at both ends of the swing at 37.8 dB. Cs is
sized for the closed-loop gain at the gain of the dark level, about 42 dB. With beta = 0.15 the
incremental gain at an end of the swing falls by 3%, the gain row's whole budget, between 42 and 37.8 dB.
The top is a full trim code above the dark level at ff_hot (OUT = VDD - 0.204 V), the bottom a full-scale
read and a full code below it (OUT = VDD - 1.347 V). The figures below are from `signoff run
signoff/core.toml` in the clean-clone run that `make test` made at commit 4596f59, on the extracted
layout:

| corner | gain at the top of the swing (dB) | gain at the bottom (dB) |
|---|---|---|
| tt | 39.00 | 43.83 |
| ss_cold | 39.68 | 42.63 |
| ff_hot | 37.85 | 44.50 |
| ff, 70 C, 1.7 V | 37.87 | 38.06 |

The window is nearly used up at 70 C. The gain near either end falls by about 0.1 dB per mV, so the top
at ff_hot keeps about 0.7 mV of OUT in hand (doc/failures/open-loop-gain-low-supply.md).
