# Rowmend

Rowmend is a trimmed column readout macro for a SKY130 CMOS image sensor. One column holds a 3T pixel on a
column line loaded by 1023 other rows, the column's current-source load, a gain-of-four switched-capacitor
amplifier on a long-channel 5T OTA with a low-threshold input pair, and a 6-bit sign-magnitude current trim
DAC in the OTA's load mirror. Its main figure is the column offset after production trim. It runs from 1.7
to 1.9 V over 0 to 70 C.

```
 VDD  RST          SEL                    VBN        PHI1X                      PHI1O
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
Cs. RST then resets the pixel, COL rises by the signal dV, and OUT falls by 4 dV from VREFOUT. The OTA's
offset reaches OUT multiplied by 1 + (Cs + Cp)/Cf', about 6.9, and the DAC removes it at production test.
For the trim search the TEST switch holds COL at VREF with SEL low, so no pixel leakage is trimmed out.
VREFOUT is referred to VDD, so OUT's dark level follows the mirror's diode node and the offset holds over
the supply range. Fourteen fixed DAC units cancel the OTA's systematic offset, so the trim range serves
mismatch. After a trim code is loaded the column needs 3 us before a dark read, because switching the DAC
groups disturbs the bias for about that long.

## Results

All figures below come from the schematic (hand-written netlists with junction areas and estimated wire
loads, no extracted layout) in the sign-off run that `make test` made on a clean clone at commit 3c762aa
(`signoff run signoff/rowmend.toml`, verdict SIGNOFF OPEN). Offset and residual rows are over 30 dies of
signoff's fixed-seed mismatch; the others are one die without mismatch. Noise is an estimate from .noise.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| offset sigma before trim at COL (mV) | at most 3 | 1.35 | 1.38 | 1.34 | 1.35 |
| trim range up / down at COL (mV) | at least 9 | 14.8 / 15.4 | 12.8 / 13.4 | 13.8 / 14.3 | 17.3 / 18.1 |
| largest trim step at COL (mV) | at most 0.8 | 0.50 | 0.44 | 0.46 | 0.59 |
| trimmed residual, \|mean\| + 3 sigma (mV), worst of 0 and 70 C, 1.7 and 1.9 V | within 2 | 1.67 (70 C, 1.9 V) | | | |
| stretch: the same within 1 mV | within 1 | missed, 1.67 | | | |
| gain | 3.88 to 4.12 | 4.003 | 4.021 | 4.006 | 3.971 |
| settling to 0.1% (us) | at most 1 | 0.39 | 0.34 | 0.53 | 0.43 |
| noise at COL, rms (uV) | at most 500 | 219 | 208 | 277 | 275 |
| supply current (uA) | at most 40 | 17.5 | | | |
| whole column at tt after the trim search, dark level (mV) | within 0.8 | -0.008 | | | |
| whole column, bright and dark row error (% of full scale) | at most 3 | 0.26 | 1.06 | 0.27 | 1.46 |
| phase margin (deg) | at least 60 | 84.6 | 85.5 | 85.4 | 83.6 |
| model against transistors (mV) | at most 0.3 | not built | | | |
| trim logic: bench, reset test, slack, routing | | not built | | | |

The residual row is run at tt only, at each of its four temperature and supply conditions, as the
specification sets it. The stretch row is printed and gates nothing. Rows that are not built yet stand in
signoff/pending with their reasons, together with the core's layout and the four planted faults. The
project's own rows (the readout's exposure window, the operating-point levels of the noise and loop benches,
the trim search's leak bench, and the column load's capacitance) are met at every corner. doc/first-cut.md has the operating points and the
headroom window, doc/mismatch.md the offset decomposition, and doc/datasheet.md the main curves.

## Set-up and use

Two commands do all set-up on a fresh machine of this kind (Debian with the tools below), from the
project's root:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, builds the trim register, runs `signoff run` on every configuration in signoff/, and prints the table of results |
| `make test` | the same set-up, the project's tests (`pytest`), then `signoff run` on every configuration; .ci/run calls it |

`make mismatch` runs the 30-die mismatch decomposition at tt and writes doc/mismatch.md and doc/mismatch.png.

The project needs these tools where the machine has them:

- `signoff`, the project's sign-off command, which judges every row of signoff/rowmend.limits.toml. Its
  last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is on the pending list, signoff/pending.
- ngspice 45 with the d_cosim code model for Icarus (ivlng), Icarus Verilog 13, and the SKY130 PDK in
  $PDK_ROOT.
- Python 3.11 with pytest and matplotlib, from requirements.txt.

## Files

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: pixel, colload, bias, core, scamp, column |
| rtl/ | trim_ctrl.sv, the column's trim register |
| benches/ | ngspice decks, one a row, and the shared rig under benches/rig/ |
| rowmend/ | the trim search, the readout and residual commands, the mismatch decomposition and the measurements |
| signoff/ | the locked limits (an equal copy), the sign-off configuration and the pending list |
| tools/ | setup.sh and the gm/ID table generator with its generated tables |
| doc/ | the design review, the first cut's notes, the mismatch decomposition and one note a design failure |
