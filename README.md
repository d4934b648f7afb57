# Rowmend

Rowmend is a trimmed column readout macro for a SKY130 CMOS image sensor. One column holds a 3T pixel on a
column line loaded by 1023 other rows, the column's current-source load, a gain-of-four switched-capacitor
amplifier on a long-channel 5T OTA with a low-threshold input pair, and a 6-bit sign-magnitude current trim
DAC in the OTA's load mirror. Its main figure is the column offset after production trim. It runs from 1.7
to 1.9 V over 0 to 70 C.

```
 RSTD RST          SEL                    VBN        PHI1X                      PHI1O
  |    |            |                      |           |                          |
 [MRST]--PD--[MSF]--[MSEL]--COL--+--[sink 4 uA]   Cs   X|          Cf             |
  lvt    |    lvt                |           +----||---+--[SX]--VREF              |
     photodiode             1023 rows,       |         |                          |
     (about 5 fF)           2 pF of wire   [TEST]      +--(-)                     |
                                             |  VREF------(+) OTA --+-- OUT --[SO, pfet]--VREFOUT
                                            VREF      TRIM[5:0]      |
                                                      -> DAC in      C_next 0.5 pF
                                                         the mirror
 trim_ctrl.sv: clk rst_n shift_en shift_in -> code[5:0] = TRIM[5:0]
```

The readout is signal-first. With SEL high the exposed level of the pixel is on COL while X is held at
VREF (0.66 V) and OUT at VREFOUT (VDD - 0.33 V). PHI1X falls and then PHI1O, so the signal level is stored on
Cs. The pixel is then reset, COL rises by the signal dV, and OUT falls by 4 dV from VREFOUT. Every reset is
flushed: RSTD, the reset device's drain, is low for 0.1 us while RST is high and TEST holds COL at VREF, then
RSTD returns to VDD and the reset ends softly 0.4 us later, so the reset level does not depend on what the
pixel held before. The OTA's offset reaches OUT multiplied by 1 + (Cs + Cp)/Cf', about 6.9, and the DAC
removes it at production test. For the trim search the TEST switch holds COL at VREF with SEL low, so no
pixel leakage is trimmed out. VREFOUT is referred to VDD, so OUT's dark level follows the mirror's diode node
and the offset holds over the supply range. VREFOUT must never exceed VDD, because SO's source and M4's
drains would then forward bias into the n-well. Fourteen fixed DAC units cancel the OTA's systematic offset,
so the trim range serves mismatch. After a trim code is loaded the column needs 3 us before a dark read,
because switching the DAC groups disturbs the bias for about that long.

The OTA and the trim DAC are drawn as one core by layout/core.py (43.2 by 215.5 um), checked in KLayout,
Magic and netgen, and extracted. Every row below simulates that extracted core with the other cells as
schematics.

## Results

All figures below come from the sign-off run that `make test` made on a clean clone at commit 1bf57a9
(`signoff run signoff/rowmend.toml` and `signoff run signoff/core.toml`, both ending SIGNOFF OPEN). The core
passes DRC in KLayout and Magic, LVS in netgen and extraction. The core is the extracted layout, and the pixel, column load, bias and capacitor network are
hand-written schematics with junction areas and estimated wire loads, so signoff labels these rows "met on
the schematic". Offset and residual rows are over 30 dies of signoff's fixed-seed mismatch; the others are
one die without mismatch. Noise is an estimate from .noise.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| offset sigma before trim at COL (mV) | at most 3 | 2.06 | 2.11 | 2.05 | 2.05 |
| trim range up / down at COL (mV) | at least 9 | 14.8 / 15.4 | 12.9 / 13.5 | 13.8 / 14.3 | 17.4 / 18.1 |
| largest trim step at COL (mV) | at most 0.8 | 0.50 | 0.44 | 0.47 | 0.59 |
| trimmed residual, \|mean\| + 3 sigma (mV), worst of 0 and 70 C, 1.7 and 1.9 V | within 2 | 1.87 (70 C, 1.9 V) | | | |
| stretch: the same within 1 mV | within 1 | missed, 1.87 | | | |
| gain | 3.88 to 4.12 | 4.029 | 4.051 | 4.032 | 3.993 |
| settling to 0.1% (us), from the start of the flushed reset | at most 1 | 0.81 | 0.78 | 0.77 | 0.84 |
| noise at COL, rms (uV) | at most 500 | 207 | 194 | 255 | 277 |
| supply current (uA) | at most 40 | 17.0 | | | |
| whole column at tt after the trim search, dark level (mV) | within 0.8 | -0.057 | | | |
| whole column, bright and dark row error (% of full scale) | at most 3 | 0.77 | 1.53 | 0.79 | 0.94 |
| phase margin (deg) | at least 60 | 86.2 | 87.1 | 86.9 | 85.4 |
| model against transistors (mV) | at most 0.3 | not built | | | |
| trim logic: bench, reset test, slack, routing | | not built | | | |

The residual row is run at tt only, at each of its four temperature and supply conditions, as the
specification sets it. The stretch row is printed and gates nothing. The offset sigma of the 30 dies is above
the plan's 1.4 mV budget and above the 1.52 mV that Pelgrom's law predicts for these sizes (doc/mismatch.md).
The extracted netlist numbers its devices anew, so the fixed seeds draw a new set of dies, and a second
draw of 30 (`signoff sim signoff/rowmend.toml offset --corner tt --seed 2`) reads 1.52 mV at tt. The
30-die sigma is itself uncertain by about 13%. The
project's own rows, each met at every corner it names in the same run:

| row | limit | worst |
|---|---|---|
| lag, a dark frame after a full-scale one (% of full scale) | at most 1 | 0.47 (ss_cold) |
| history, a full-scale frame after a full-scale one against one after dark frames (%) | at most 1 | 0.005 (ss_cold) |
| every frame's read against its own light (%) | at most 3 | 1.04 (ss_cold) |
| the amplifier's hold of a row, measured on the waveforms (us) | at most 3 | 1.80 |
| light on a frame inside the amplifier's hold of it (us) | 0 | 0 |
| peak current from VREF / VREFOUT while the supply ramps (uA) | at most 20 | 8.4 / 10.1 |
| trim step on each of 30 dies at tt (mV) | at most 0.8 | 0.61 |
| trim range up / down on each of 30 dies at tt (mV) | at least 9 | 14.7 / 15.3 |
| gain at ff_hot with a 1.7 V supply | 3.88 to 4.12 | 3.947 |
| core alone: open-loop gain at the bottom of the swing (dB), extracted | at least 37.2 | 39.7 (ss_cold) |
| the same at ff, 70 C, 1.7 V | at least 37.2 | missed, 26.6 (pending) |

The operating-point levels of the noise and loop benches, the trim search's leak bench and the column
load's capacitance are met too. The core's open-loop gain at the fast, hot, low-supply crossing is missed
at the conservative bottom of the swing (a full-scale read a full trim code below the dark level), where M2
is 37 mV from triode. The closed-loop gain at that crossing holds (3.947), and the row stays in
signoff/pending until the headroom window is widened. Rows that are not built yet stand in signoff/pending with their reasons,
together with the two planted faults that come with the model and the logic. The layout fault
(signoff/core.toml) and the circuit fault (signoff/rowmend.toml) are caught.

doc/corners.md has the crossings and the residual at the other processes, doc/mismatch.md the offset
decomposition, doc/layout.md the floorplan and the extracted capacitances, doc/first-cut.md the first cut's
operating points and headroom window, and doc/datasheet.md the main curves.

## Set-up and use

Two commands do all set-up on a fresh machine of this kind (Debian with the tools below), from the
project's root:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, builds the trim register and the core's layout, runs `signoff run` on every configuration in signoff/, and prints the table of results |
| `make test` | the same set-up, the project's tests (`pytest`), then `signoff run` on every configuration; .ci/run calls it |

Longer runs, outside CI, whose results are recorded in doc/:

| command | what it writes |
|---|---|
| `make mismatch` | the 30-die mismatch decomposition at tt on the extracted core, doc/mismatch.md and doc/mismatch.png |
| `make crossings`, `make residual-corners`, `make corners-doc` | each block's shortest bench at the four crossings, the residual over 30 dies at tt, ss and ff, and doc/corners.md from both |
| `make layout-png` | doc/layout.png from the core's layout |

The project needs these tools where the machine has them:

- `signoff`, the project's sign-off command, which judges every row of signoff/rowmend.limits.toml and
  checks the drawn core in signoff/core.toml. Its last line is the verdict, and only SIGNOFF PASS is signed
  off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.
- ngspice 45 with the d_cosim code model for Icarus (ivlng), Icarus Verilog 13, Magic, netgen, KLayout, and
  the SKY130 PDK in $PDK_ROOT.
- Python 3.11 with pytest, matplotlib and gdstk, from requirements.txt.

## Files

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: pixel, colload, bias, core, scamp, column |
| layout/ | core.py, the gdstk script that draws the core (build/gds/core.gds, never committed) |
| rtl/ | trim_ctrl.sv, the column's trim register |
| benches/ | ngspice decks, one a row, and the shared rig under benches/rig/ |
| rowmend/ | the trim search, the readout and residual commands, the mismatch decomposition and the measurements |
| signoff/ | the locked limits (an equal copy), the two sign-off configurations and the pending list |
| tests/ | the tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| tools/ | setup.sh, the gm/ID table generator with its generated tables, and the generators of the plots and of doc/corners.md |
| doc/ | the design review, the datasheet, the layout, corners and mismatch notes, the first cut's notes, and one note a design failure |
