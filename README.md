# Rowmend

Rowmend is a trimmed column readout macro for a SKY130 CMOS image sensor. One column holds a 3T pixel on a
column line loaded by 1023 other rows, the column's current-source load with a hold follower, a
gain-of-four switched-capacitor amplifier on a long-channel 5T OTA with a low-threshold input pair, and a
6-bit sign-magnitude current trim DAC in the OTA's load mirror. A replica dark pixel, one for the sensor,
sets the hold follower's gate. Its main figure is the column offset after production trim. It runs from 1.7
to 1.9 V over 0 to 70 C.

```
 RSTD RST          SEL            HOLD  VHOLD<--[replica dark pixel]<-- RSTR RSTDR XFER
  |    |            |               |     |
 [MRST]--PD--[MSF]--[MSEL]--COL--+--[MSEL copy]--[MSF copy]--VDD
  lvt    |    lvt                +--[low clamp]--VDD, gate VCLAMP = VHOLD - 0.8 V
     photodiode             1023 rows, 2 pF of wire, [sinks 4 uA on VBNS]
     (about 5 fF)                |
                                 |      PHI1X                      PHI1O
                                 |  Cs    |   Cf                     |
                                 +--||----X---||--+                  |
                                          |       |                  |
                                  VREF--[SX]      |                  |
                                          +--(-)  |                  |
                                  VREF------(+) OTA --+-- OUT --[SO, pfet]--VREFOUT
                                            TRIM[5:0]  |
                                            -> DAC     C_next 0.5 pF
 trim_ctrl.sv: clk rst_n shift_en shift_in -> code[5:0] = TRIM[5:0]
 bias: IREF -> diode -> VBN (OTA tail, DAC) and VBNS (sinks), each with its own filter
```

The readout is signal-first. With SEL high the exposed level of the pixel is on COL while X is held at VREF
(0.635 V) and OUT at VREFOUT (VDD - 0.278 V). PHI1X falls and then PHI1O, so the signal level is stored on
Cs. The pixel is then reset, COL rises by the signal dV, and OUT falls by 4 dV from VREFOUT. Every reset is
flushed: RSTD, the reset device's drain, is low for 0.1 us while RST is high and HOLD holds COL at the
pixel's own dark level, then RSTD returns to VDD and the reset ends softly 0.4 us later, so the reset level
does not depend on what the pixel held before. The hold follower is a copy of the pixel's follower and
select device. Its gate line VHOLD is the reset level of the replica, 256 copies of the pixel's reset node
reset with the pixel's own timing before every hold and passed to a hold capacitor, so a held COL sits at a
dark pixel's level at every corner. The sample and the read each come 0.8 us after their own reset, so the
photodiode's droop after a reset is the same in both. Light that falls after the read's reset is subtracted
for the same reason, so the pixel must be lit only within its exposure. A steadily lit pixel reads almost
nothing. The OTA's offset reaches OUT multiplied by 1 + (Cs + Cp)/Cf', about 6.9, and the DAC removes it at
production test. For the trim search HOLD holds COL with SEL low, so no pixel leakage is trimmed out and the
search reads the same dark level as a read through the pixel. VREFOUT is referred to VDD, so OUT's dark
level follows the mirror's diode node and the offset holds over the supply range. VREFOUT must never exceed
VDD, because SO's source and M4's drains would then forward bias into the n-well. The OTA's systematic
offset comes from the pair's and mirror's drain-voltage asymmetry between OUT's dark level and the mirror's
diode node. A small capacitor CC on X takes a charge of CC (VREFOUT - DIODE) when PHI1O falls, which cancels
that offset and follows it over temperature and supply, so the trim range serves mismatch and the trimmed
level holds from 0 to 70 C. After a trim code is loaded, the first dark read's PHI1X must fall at least 7 us
after the load's last clock edge, because switching the DAC groups kicks the bias and a held read recovers
at about 1.2 us per e-fold (doc/datasheet.md, section Operating conditions, from a probe on the extracted
core with schematic cells). The column sinks have a bias line of their own, so an over-exposed column that
drops them into triode kicks neither the OTA's tail nor the DAC.

A sensor drives the column with three rules of its own. HOLD must be high whenever no row is selected (from
power-up, in blanking and after the search), so that the first row after an idle column reads as a steady
one. After power-up the bias filters settle for some row times. The column idles with HOLD high until then,
because the first row read after one idle row is off a steady one. RST, RSTD and SEL are row lines, because
a reset drain shared between rows would drain every unselected photodiode at each flush. The next stage's
read of OUT must end at least 20 ns before PHI1X and PHI1O rise, because OUT leaves its level as soon as SO
closes. A low clamp in the column load keeps an over-exposed COL near 0.08 V instead of VSS, because at VSS
the unselected rows' select devices reach the edge of conduction and move their photodiodes. A row's
exposure can be longer than the testbenches' 0.8 us, and the pixel then adds its own dark signal, 14.8 fA of
dark current at 27 C and 1.50 pA at 70 C at tt, so an exposure of at most 14.8 us keeps the dark signal
within 1% of full scale at 70 C (12.7 us at ff_hot), from the pixel_column bench of the sign-off run below
on the schematic pixel. Every run simulates with gmin at 1e-15 S, because ngspice's default of 1e-12 S
across a junction leaked far more than the kit's own junctions at 27 C (doc/failures/simulator-leakage.md).

The OTA and the trim DAC are drawn as one core by layout/core.py (43.2 by 215.5 um), checked in KLayout,
Magic and netgen, and extracted. Every row below simulates that extracted core with the other cells as
schematics.

## Results

The core passes DRC in KLayout and Magic, LVS in netgen and extraction. Every row of the column simulates
the extracted core with the pixel, replica, column load, bias and capacitor network as hand-written schematics with
junction areas and estimated wire loads, so signoff labels these rows "met on the schematic". Offset,
residual and model rows are over 30 dies of signoff's fixed-seed mismatch, and the others are one die
without mismatch. Noise is an estimate from .noise. The model row holds the Python model (rowmend/model.py)
against the transistors of each die. The tables are written by `make docs` from the run named above each.

<!-- results: written by tools/results.py -->
Made at commit 37f5bc6 on a clean clone (make test) by `signoff run signoff/rowmend.toml` (SIGNOFF PASS).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status | from |
|---|---|---|---|---|---|---|---|
| offset sigma before trim, 30 dies (mV) | at most 3 | 1.342 | 1.338 | 1.32 | 1.355 | met | extracted core with schematic cells |
| trim range up (mV) | at least 9 | 14.25 | 12.23 | 13.14 | 16.85 | met | extracted core with schematic cells |
| trim range down (mV) | at least 9 | 14.94 | 12.84 | 13.7 | 17.71 | met | extracted core with schematic cells |
| largest trim step (mV) | at most 0.8 | 0.4873 | 0.42 | 0.4467 | 0.5775 | met | extracted core with schematic cells |
| trimmed residual, \|mean\| + 3 sigma of 30 dies, 0 and 70 C, 1.7 and 1.9 V (mV) | within 2 | 0.7572 (70 C, 1.9 V) | – | – | – | met | extracted core with schematic cells |
| stretch: the same within 1 mV (mV) | within 1 | 0.7572 (70 C, 1.9 V) | – | – | – | met (stretch, gates nothing) | extracted core with schematic cells |
| gain | 3.88 to 4.12 | 4.029 | 4.048 | 4.038 | 3.994 | met | extracted core with schematic cells |
| settling of the step to 0.1% (us) | at most 1 | 0.8095 | 0.7915 | 0.7925 | 0.8345 | met | extracted core with schematic cells |
| noise at COL, rms, from .noise (uV) | at most 500 | 218 | 204 | 263.6 | 286.7 | met | extracted core with schematic cells |
| supply current (uA) | at most 40 | 16.81 | – | – | – | met | extracted core with schematic cells |
| whole column after the trim search, dark read (mV) | within 0.8 | 0.006311 | – | – | – | met | extracted core with schematic cells |
| whole column, bright and dark row error, of full scale (%) | at most 3 | 0.6302 | 0.8687 | 0.7917 | 0.08246 | met | extracted core with schematic cells |
| phase margin (deg) | at least 60 | 85.58 | 87.25 | 87.36 | 84.7 | met | extracted core with schematic cells |
| model against transistors, each die's offset (mV) | at most 0.3 | 0.0613 (die 13) | – | – | – | met | model against the extracted core with schematic cells |
| trim logic: failed checks in its bench | at most 0 | 0 | – | – | – | met | RTL in Icarus |
| trim logic: unknown outputs after reset | at most 0 | 0 | – | – | – | met | RTL in Icarus |
| trim logic: setup slack after the flow (ns) | at least 0 | 5.852 | – | – | – | met | the stock OpenROAD flow |
| trim logic: hold slack after the flow (ns) | at least 0 | 0.1533 | – | – | – | met | the stock OpenROAD flow |
| trim logic: routing and DRC violations | at most 0 | 0 | – | – | – | met | the stock OpenROAD flow |

The figure at each corner is the row's worst there, with its condition where the row sweeps any. A dash marks a corner that the row does not run at. Every figure is from a transistor-level simulation unless its source says model.
<!-- end of results -->

The residual row is run at tt only, at each of its four temperature and supply conditions, as the
specification sets it. The stretch row is printed and gates nothing, and it is met on the held read that the
trim search takes. On a read through the pixel, the sensor's own read, the same measure is the project's
residual_readout row, met against 2 mV and missed against the 1 mV stretch (doc/failures/residual-stretch.md).
The extracted netlist numbers its devices anew, so the fixed seeds draw a new set of dies whenever the core
is redrawn, and a 30-die sigma is itself uncertain by about 13%. The project's own rows follow, from the
same runs:

<!-- own results: written by tools/results.py -->
Made at commit 37f5bc6 on a clean clone (make test) by `signoff run signoff/rowmend.toml` (SIGNOFF PASS) and `signoff run signoff/core.toml` (SIGNOFF PASS).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status | from | run |
|---|---|---|---|---|---|---|---|---|
| COL at the .noise operating point against the readout (mV) | within 10 | -0.02292 | -0.01772 | -1.137 | -1.23 | met | extracted core with schematic cells | rowmend |
| OUT at the .noise operating point against its level (mV) | within 10 | 0.003587 | 0.002631 | 0.07941 | 0.08081 | met | extracted core with schematic cells | rowmend |
| OUT at the loop bench's dark operating point (mV) | within 10 | 0.0006164 | 0.0006524 | 4.223e-5 | 0.0004235 | met | extracted core with schematic cells | rowmend |
| OUT at the loop bench's bright operating point (mV) | within 10 | 0.03462 | 0.03896 | 0.0405 | 0.03261 | met | extracted core with schematic cells | rowmend |
| capacitance on COL (pF) | 1.9 to 2.1 | 1.992 | 2.023 | 2.028 | 1.957 | met | schematic | rowmend |
| the low clamp's pull on COL at a read of 1.05 times full scale (mV) | within 0.25 | 0.0001 | -0.002 | 0.0015 | 0.002 | met | schematic | rowmend |
| COL's fall in that read (mV) | at least 262.5 | 282.4 | 282.4 | 283.6 | 273.4 | met | schematic | rowmend |
| the pixel's dark current, from the kit's leakage (fA) | none | 1500 (70 C) | – | – | – | printed, gates nothing | schematic | rowmend |
| longest exposure whose dark signal stays within 1% of full scale, at 70 C (us) | none | 14.82 (70 C) | – | 17.21 (70 C) | 12.68 (70 C) | printed, gates nothing | schematic | rowmend |
| lag, a dark frame after a full-scale one against the dark frames before, of full scale (%) | at most 1 | 0.00271 | 0.01398 | 0.007559 | 0.002061 | met | extracted core with schematic cells | rowmend |
| history, a full-scale frame after a full-scale one against one after dark frames (%) | at most 1 | 0.0005163 | 0.001772 | 0.001499 | 0.00052 | met | extracted core with schematic cells | rowmend |
| the amplifier's hold of a row, on the waveforms (us) | at most 3 | 1.488 | 1.488 | 1.488 | 1.488 | met | extracted core with schematic cells | rowmend |
| light on a frame inside the amplifier's hold of it (us) | 0 | 0 | 0 | 0 | 0 | met | extracted core with schematic cells | rowmend |
| every frame's read against its own light, of full scale (%) | at most 3 | 1.17 | 1.798 | 1.883 | 0.2006 | met | extracted core with schematic cells | rowmend |
| held COL against a dark pixel's COL (mV) | within 5 | -2.434 | -3.038 | -3.506 | -1.99 | met | extracted core with schematic cells | rowmend |
| dark read through the pixel against the trim search's read (mV) | within 0.2 | 0.1007 | 0.05578 | 0.07656 | 0.1278 | met | extracted core with schematic cells | rowmend |
| the same at 0 and 70 C, 1.7 and 1.9 V (mV) | within 0.2 | 0.1192 (70 C, 1.9 V) | – | – | – | met | extracted core with schematic cells | rowmend |
| the same after a row slot's exposure (3.8 us), with the pixel's own dark signal added back (mV) | within 0.2 | 0.09893 (exposure 3.8 us) | 0.05911 (exposure 3.8 us) | 0.07013 (exposure 3.8 us) | 0.1298 (exposure 3.8 us) | met | extracted core with schematic cells | rowmend |
| the pixel's own dark signal at COL over that exposure beyond 0.8 us (mV) | none | 7.578e-5 (exposure 3.8 us) | -0.009737 (exposure 3.8 us) | 0.4166 (exposure 3.8 us) | 0.603 (exposure 3.8 us) | printed, gates nothing | extracted core with schematic cells | rowmend |
| first row after an idle column with HOLD high, against the steady rows (mV) | within 0.2 | 0.03258 | 0.03973 | 0.04226 | 0.02189 | met | extracted core with schematic cells | rowmend |
| the same with HOLD left low while the column is idle (mV) | none | 4.394 | 3.924 | 4.17 | 3.592 | printed, gates nothing | extracted core with schematic cells | rowmend |
| residual read through the pixel, \|mean\| + 3 sigma of 30 dies, 0 and 70 C, 1.7 and 1.9 V (mV) | within 2 | 1.145 (70 C, 1.9 V) | – | – | – | met | extracted core with schematic cells | rowmend |
| stretch: the same within 1 mV (mV) | within 1 | 1.145 (70 C, 1.9 V) | – | – | – | missed (stretch, gates nothing) | extracted core with schematic cells | rowmend |
| peak current from VREF while the supply ramps (uA) | at most 20 | 3.369 | 3.252 | 2.671 | 2.223 | met | extracted core with schematic cells | rowmend |
| peak current from VREFOUT while the supply ramps (uA) | at most 20 | 9.217 | 11.18 | 11.41 | 8.868 | met | extracted core with schematic cells | rowmend |
| largest trim step, each of 30 dies (mV) | at most 0.8 | 0.5603 (die 23) | – | – | – | met | extracted core with schematic cells | rowmend |
| trim range up, each of 30 dies (mV) | at least 9 | 14.16 (die 13) | – | – | – | met | extracted core with schematic cells | rowmend |
| trim range down, each of 30 dies (mV) | at least 9 | 14.82 (die 13) | – | – | – | met | extracted core with schematic cells | rowmend |
| gain at ff_hot with a 1.7 V supply | 3.88 to 4.12 | – | – | – | 3.971 (1.7 V) | met | extracted core with schematic cells | rowmend |
| dark read after a 5x over-exposed frame against the dark reads before it, of full scale (%) | at most 0.1 | 0.006779 (over 5) | 0.04419 (over 5) | 0.04643 (over 5) | 0.005619 (over 5) | met | extracted core with schematic cells | rowmend |
| full-scale read after a 5x over-exposed frame against one before it, of full scale (%) | at most 0.1 | 0.0003278 (over 5) | 0.001456 (over 5) | 0.001031 (over 5) | 0.0004161 (over 5) | met | extracted core with schematic cells | rowmend |
| dark read after a 20x over-exposed frame, of full scale (%) | at most 0.1 | 0.01022 (over 20) | 0.04424 (over 20) | 0.04653 (over 20) | 0.005581 (over 20) | met | extracted core with schematic cells | rowmend |
| full-scale read after a 20x over-exposed frame, of full scale (%) | at most 0.1 | 0.001212 (over 20) | 0.001447 (over 20) | 0.001015 (over 20) | 0.0004115 (over 20) | met | extracted core with schematic cells | rowmend |
| an unselected pixel's PD over a slot of the selected row, beyond its own dark current (mV) | at most 0.01 | 0.0004919 | 3.534e-5 | 0.0003641 | 0.00438 | met | extracted core with schematic cells | rowmend |
| an unselected pixel's dark read after a 20x over-exposed row against one after a dark row, of full scale (%) | at most 0.1 | 0.006718 | 0.05223 | 0.05357 | 0.007148 | met | extracted core with schematic cells | rowmend |
| core alone: open-loop gain at the bottom of the swing (dB) | at least 37.8 | 43.84 | 42.64 | – | 44.51 | met | extracted core | core |
| core alone: open-loop gain at the top of the swing (dB) | at least 37.8 | 39.55 | 40.12 | – | 38.58 | met | extracted core | core |
| core alone: open-loop gain at the bottom of the swing, ff_hot at 1.7 V (dB) | at least 37.8 | – | – | – | 37.98 (1.7 V) | met | extracted core | core |
| core alone: open-loop gain at the top of the swing, ff_hot at 1.7 V (dB) | at least 37.8 | – | – | – | 38.59 (1.7 V) | met | extracted core | core |
<!-- end of own results -->

Five planted faults are caught in the same runs: the extra MIM piece of Cs left out (gain row), the trim
DAC units drawn at half their length (trim step row, with the model's unit current and step doubled), the
hold follower drawn at standard threshold (hold_level row), the trim register loaded LSB first (logic bench
row), and an outer drain strip of the layout on the wrong node (LVS of signoff/core.toml).

signoff/pending lists what is not built yet: the supply rows with the row drivers' own rail, the
shared-reference bench with a buffer for VHOLD that also makes VCLAMP, the x8 gain mode and the layouts of every block but the
core, and the missed stretch of the read through the pixel.

doc/model.md has the model's parameters and its records over 10,000 dies a corner (offset, trim coverage,
residual held and through the pixel, and the residual against the tester's read noise and averaging).
doc/residual-drift.md splits the trimmed level's drift by its sources. doc/corners.md has the
crossings and the residual at the other processes, run before the hold follower and the offset
cancellation and not run again since, doc/mismatch.md the offset decomposition, doc/layout.md
the floorplan and the extracted capacitances, doc/first-cut.md the first cut's operating points and
headroom window, and doc/datasheet.md the integrator's view with the main curves.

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
| `make model-records` | the model's block runs at every corner and its records over 10,000 dies a corner, doc/model.md and its two plots |
| `make docs` | the results tables of this README and of doc/datasheet.md, and the datasheet's plots, from the last `make signoff` |

The project needs these tools where the machine has them:

- `signoff`, the project's sign-off command, which judges every row of signoff/rowmend.limits.toml and
  checks the drawn core in signoff/core.toml. Its last line is the verdict, and only SIGNOFF PASS is signed
  off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.
- ngspice 45 with the d_cosim code model for Icarus (ivlng), Icarus Verilog 13, Magic, netgen, KLayout, and
  the SKY130 PDK in $PDK_ROOT.
- OpenROAD, Yosys and the stock OpenROAD flow in $FLOW_HOME, for the trim register's flow (sky130hd).
- Python 3.11 with pytest, matplotlib and gdstk, from requirements.txt.

## Files

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: pixel, replica, colload, bias, core, scamp, column |
| layout/ | core.py, the gdstk script that draws the core (build/gds/core.gds, never committed) |
| rtl/ | trim_ctrl.sv, the column's trim register |
| flow/ | the trim register's configuration, constraints and timing script for the stock OpenROAD flow |
| benches/ | ngspice decks, one a row, the shared rig under benches/rig/, and the trim register's testbenches under benches/logic/ |
| rowmend/ | the trim search, the readout and residual commands, the mismatch decomposition, the model, the flow script and the measurements |
| signoff/ | the locked limits (an equal copy), the two sign-off configurations and the pending list |
| tests/ | the tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| tools/ | setup.sh, the gm/ID table generator with its generated tables, and the generators of the plots, of the results tables and of doc/corners.md |
| doc/ | the design review, the datasheet, the layout, corners, mismatch and model notes, the first cut's notes, and one note a design failure |
