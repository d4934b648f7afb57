# Rowmend datasheet

Rowmend reads one column of a SKY130 image sensor. A 3T pixel drives the column line (COL), a 4 uA
sink loads it, and a switched-capacitor amplifier with a gain of four reads each row signal first, then
reset. A hold follower, a copy of the pixel's follower and select device, holds COL at the pixel's own
dark level during every flush and the trim search. Its gate line VHOLD comes from a replica dark pixel,
one for the sensor, and a low clamp keeps an over-exposed COL off VSS. The amplifier is a long-channel 5T OTA with a low-threshold input pair. Its offset reaches OUT
multiplied by about 6.9, and a 6-bit sign-magnitude current DAC in the OTA's load mirror removes it at
production test. The code is held in a small serial register, trim_ctrl. Every level below is referred
to COL unless it names OUT.

OUT rests at VREFOUT in the dark and falls by four times the pixel's signal, so a full-scale read is
0.25 V at COL and 1 V at OUT. VREFOUT follows the supply at VDD - 0.278 V, which keeps the OTA's dark
operating point and its offset over the supply range. The OTA's systematic offset, from the drain-voltage
asymmetry between OUT and the mirror's diode node, is cancelled by a charge that a small capacitor on X
takes from the diode node when PHI1O falls, so it is cancelled at every temperature and supply.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | supply of the column |
| VSS | supply | 0 V | ground and substrate |
| VREF | reference input | 0.635 V | reset level of X and the OTA's non-inverting input, and nothing else |
| VREFOUT | reference input | VDD - 0.278 V, never above VDD | reset and dark level of OUT |
| IREF | bias input | 2 uA into the pin | reference current of the column's bias diode, which sets the sink (through its own filtered line VBNS), the OTA tail and the DAC units (through VBN) |
| VHOLD | reference input | the replica's reset level, about 1.18 V (ss_cold) to 1.48 V (ff_hot) | gate of the hold follower, from the replica dark pixel |
| VCLAMP | reference input | VHOLD - 0.8 V | gate of the column's low clamp, which stops an over-exposed COL near 0.08 V at ff_hot. It draws no current, and it must come from the sensor's edge with VHOLD's buffer so that it follows the dark level |
| RST | control input | VSS or VDD | pixel reset gate |
| RSTD | control input | VSS or VDD | pixel reset drain, a row line like RST, low during the row's flush and at VDD otherwise |
| SEL | control input | VSS or VDD | row select, high while the pixel drives COL |
| PHI1X | control input | VSS or VDD | holds X at VREF while high |
| PHI1O | control input | VSS or VDD | holds OUT at VREFOUT while high |
| HOLD | control input | VSS or VDD | holds COL at the dark level through the hold follower while high. It must be high for the flush of every reset, for the trim search's dark reads and whenever no row is selected (from power-up, in blanking and after the search) |
| TRIM5 | static input | VSS or VDD | trim sign (code[5]), high raises OUT |
| TRIM4 | static input | VSS or VDD | trim magnitude bit 4 (code[4]), 16 DAC units |
| TRIM3 | static input | VSS or VDD | trim magnitude bit 3 (code[3]), 8 units |
| TRIM2 | static input | VSS or VDD | trim magnitude bit 2 (code[2]), 4 units |
| TRIM1 | static input | VSS or VDD | trim magnitude bit 1 (code[1]), 2 units |
| TRIM0 | static input | VSS or VDD | trim magnitude bit 0 (code[0]), 1 unit |
| OUT | analog output | VREFOUT down to VREFOUT - 1 V | amplifier output, four times COL's signal below VREFOUT |
| PD | analog, no connection | | the photodiode node, brought out only so that a testbench can draw the light current from it to VSS |

The TRIM pins are driven by trim_ctrl (rtl/trim_ctrl.sv), one register a column:

| pin | direction | function |
|---|---|---|
| clk | input | shift clock, rising edge |
| rst_n | input | asynchronous reset, active low, sets code to 0 |
| shift_en | input | code shifts by one bit on each rising clk edge while high |
| shift_in | input | serial data, code[5] first |
| shift_out | output | code[5], to chain the registers of several columns |
| code[5:0] | output | to TRIM5 to TRIM0 |

The replica dark pixel (cells/replica.spice) is placed once for the sensor and drives VHOLD:

| pin | direction | function |
|---|---|---|
| VHOLD | output | the replica's reset level, kept on a 0.31 pF hold capacitor between transfers |
| RSTR | input | reset gate of the replica's 256 pixel copies, timed as RST |
| RSTDR | input | reset drain of the copies, timed as RSTD |
| XFER | input | joins the copies to VHOLD while high: from RSTR falling to the end of the hold's flush, and through the whole first reset after power-up |
| VDD, VSS | supply | as the column's |

The replica drives the hold of the one column that the testbenches simulate. It cannot drive a thousand
columns, whose holds draw about 1 pC from VHOLD in each flush (case 37 of doc/design_review.rst), so a full
array needs a buffer for VHOLD at the sensor's edge, which is not built yet.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.7 to 1.9 V |
| temperature | 0 to 70 C |
| VREF | 0.635 V |
| VREFOUT | VDD - 0.278 V, at most VDD at every moment, power-up included |
| IREF | 2 uA |
| control edges | 2 ns, through a 1 kohm source, as in every testbench |
| next stage | 0.5 pF on OUT for the whole row, read from 2.71 to 2.79 us of the row. A stage that samples OUT must track it from PHI1O falling or earlier until the end of its read, because a capacitor joined to OUT only for the read shares its charge with OUT and the read is then far off |
| read guard | the next stage's read ends at least 20 ns before PHI1X and PHI1O rise |
| VHOLD | from the replica, refreshed before every hold |
| row time | 3 us |
| light on the pixel | only within each row's exposure, 0.5 to 1.3 us of its slot |
| trim load | 100 ns clock period, six bits MSB first, then at least 7 us from the last clock edge to the first dark read's PHI1X falling |
| trim search | at 27 C and 1.8 V, 4 reads averaged at each code, for a tester with about 0.18 mV rms at COL |

VREFOUT above VDD forward biases the source of the pfet switch SO and the drains of the mirror's output
devices into their n-well. Both references must therefore ramp with the supply at power-up, and a
supply-ramp testbench bounds the current drawn from each reference meanwhile (results below).

Switching the DAC groups kicks the bias line VBN, and VBN recovers through the bias filter. A held read
recovers at about 1.2 us per e-fold at tt (1.0 us at ff and 1.3 us at ss), so the first dark read after
every change of code must wait as the trim load row gives. That keeps the read within a tenth of a trim
step of a settled one at the trim search's 27 C and 1.8 V. The table gives the
read against the same code's read 30 us after the load, the worst of +31 and -31 loaded from code 0 (a
probe at commit 32fad9b on one die without mismatch, extracted core with schematic cells: the trimmed
bench's held read with the load 20 us after power-up and PHI1X stepped from 2 to 10 us after its last
clock edge, ss and ff with their corners' resistors and capacitors).

| PHI1X after the last clock edge | tt | ss | ff |
|---|---|---|---|
| 3 us | -0.70 mV | -0.78 mV | -0.58 mV |
| 5 us | -0.13 mV | -0.17 mV | -0.08 mV |
| 7 us | -0.023 mV | -0.038 mV | -0.011 mV |
| a tenth of the smallest mean trim step | 0.046 mV | 0.042 mV | 0.051 mV |

### One row

Times are from the start of the row's slot. SEL is high for the whole row, and HOLD is high outside the
table's holds only while no row is selected (from power-up, in blanking and after the search).

| time (us) | event |
|---|---|
| -0.6 | the replica's reset: RSTR high, RSTDR low for 0.1 us, then high for 0.4 us |
| -0.1 | RSTR falls and XFER rises |
| 0 | flush: RST high, RSTD low and HOLD high, so PD is pulled to VSS and COL is held at the dark level. PHI1X and PHI1O are high |
| 0.1 | RSTD returns to VDD, HOLD and XFER fall, and the soft reset starts |
| 0.5 | RST falls and the exposure starts |
| 0.81 | the replica's reset for the read's hold |
| 1.3 | PHI1X falls, 0.8 us after RST fell |
| 1.4 | PHI1O falls, so COL's exposed level is stored on Cs |
| 1.41 | the read's flushed reset, with the same timing as at 0 |
| 1.91 | RST falls, COL is back at its reset level and OUT moves to VREFOUT - 4 dV |
| 2.4 | the replica's reset for the next row's exposure |
| 2.71 to 2.79 | the next stage reads OUT, from 0.8 us after RST fell until 20 ns before the release |
| 2.81 | PHI1X and PHI1O rise |
| 3.0 | the next row's flush, or HOLD high with SEL low if no row follows |

The amplifier holds a row only from the fall of PHI1X to the end of the read (1.49 us), so other rows can
expose while it serves this one. Both resets of a row must use exactly this timing, because the exposure
and the read must start from the same reset level, and the sample and the read must come equally late
after their resets, because PD keeps moving after a reset, first as the soft reset settles and then by the
photodiode's dark current. The amplifier is reset 0.19 us before the next row's flush, because after an over-exposed read X
sits about 135 mV from VREF, and resetting it during the flush would couple into the held column and leave
a ghost in the next row. OUT leaves its range while COL is held during the read's flush, and its recovery is
counted in the settling time, which runs from 1.41 us.

The next stage's read must end at least 20 ns before PHI1X and PHI1O rise, because OUT leaves its level as
soon as SO closes. A sampling edge 2 ns late read OUT 297 mV off at tt in a probe (case 50 of
doc/design_review.rst). Every testbench's strobe and read measure end 20 ns before the release.

Every row's exposure runs from the fall of its first reset's RST to PHI1X falling, 0.8 us in the table
above. Light that falls after the read's reset is subtracted from the read, because the read comes as long
after that reset as the exposure lasts. The pixel must therefore be lit only within its exposure, for
example by a light pulsed with the rows. A steadily lit pixel reads almost nothing.

The exposure can be made longer only by keeping the row selected from before its exposure's flush to the end
of its read, and the read is still taken 0.8 us after its own reset, so only the pixel's own dark signal
over the longer exposure is added to the read (section Dark current below). A row must never be reset while
it is deselected and read later: SEL rising then pulls PD down through the follower's gate, by 170 mV at tt
in a probe, which reads as light (doc/failures/deselected-exposure.md).

### Idle column and other rows

HOLD must be high whenever no row is selected, so that COL stays at the dark level while the column is idle
and the first row after it reads as a steady one. After power-up the bias filters settle for some row times.
The column idles with HOLD high until then, because the first row read after one idle row is off a steady
one. The amplifier and the replica keep their timing through idle rows. The project's idle testbench holds
the column for one row time with SEL low before the first row. With HOLD left low instead, COL has no driver
between rows and the sinks pull it towards VSS, and the first row then read 4.39 mV at COL off a steady row
at tt (printed row idle_first_row_unheld in the results below, extracted core with schematic cells).

RST, RSTD and SEL are row lines, and rows must not share RSTD. A probe (case 56) joined a second, unselected dark
pixel's reset drain to the selected row's RSTD, and every flush of the selected row drained it through its
off reset device by 0.081 mV at 70 C beyond its own dark current, 83 mV over a frame of 1024 rows. With
its own row lines, the two-row testbench's second pixel moves by at most 0.01 mV a slot while another row is
read (row other_row_drift), and its dark read after a 20 times over-exposed read of the other row stays
within 0.1% of full scale of its dark read after a dark row (row other_row_ghost).

The low clamp serves the other rows as well. An over-exposed read would pull COL to VSS, where every
unselected row's select device, its gate at VSS, comes to the edge of conduction. Its channel charge then
moves that row's follower source and, through the follower's gate, PD, by 0.028 mV in the over-exposed slot
at ff_hot without the clamp. The clamp stops COL near 0.08 V there, and it is the follower's kind of device
with its gate 0.8 V below VHOLD, so at every corner it leaves a read at 1.05 times full scale within 0.25 mV
at COL (row clamp_pull). The testbenches make VCLAMP from VHOLD with an ideal source, where the sensor's
edge must make it from the VHOLD buffer, which is not built yet (doc/failures/other-row-drift.md).

### Dark current

The photodiode is the kit's pw2nd diode, and its junction and the reset device's source junction set the
pixel's dark current. The figures below are from the kit's models at tt, through the schematic pixel, in
the pixel_column bench of the sign-off run that made the results below (rows pixel_dark_current and
dark_exposure).

| quantity | 27 C | 70 C |
|---|---|---|
| dark current out of PD at its reset level | 14.8 fA | 1.50 pA |
| capacitance on PD | 7.23 fF | 7.29 fF |
| the follower's gain | 0.83 | 0.82 |
| dark signal at COL | 0.0017 mV/us | 0.169 mV/us |
| longest exposure with a dark signal within 1% of full scale (2.5 mV at COL) | 1.5 ms | 14.8 us |

The dark signal belongs to the pixel, not to the column's offset. At a 3.8 us exposure it adds up to about
0.6 mV at COL at 70 C (ff_hot, printed row dark_signal_slot). The row dark_readout_slot takes it back out of
the dark read after that exposure and holds the rest within 0.2 mV of the trim search's read.

## Production trim

The column is trimmed once at 27 C and 1.8 V with HOLD high and SEL low. COL is then held at the pixel's
dark level, so no pixel leakage is trimmed out, and a dark read gives OUT - VREFOUT, four times the column
offset. HOLD stays high for the whole search, and the replica is reset once with XFER high before the first
read and not under a read. Every code is loaded through trim_ctrl and read after the trim load's wait in
section Operating conditions. The search (rowmend.trim) runs as follows:

1. Read at code 0. A negative read sets the sign bit (TRIM5), so that the DAC raises OUT.
2. Search the magnitude from TRIM4 down to TRIM0, keeping each bit whose read still has the sign of the
   read at code 0.
3. Read the magnitude c + 1 above the last kept code c, and keep whichever of c and c + 1 reads nearer
   to zero.

A search takes at most seven codes. The tester must read each code 4 times and take the mean, so a search
takes at most 28 reads. A tester's read carries about 0.18 mV rms of noise at COL. With 4 reads a code the
model gives a trimmed residual on the held read (\|mean\| + 3 sigma over 10,000 dies at tt, worst of 0 and
70 C and 1.7 and 1.9 V) of 0.749 mV, against 0.712 mV with noiseless reads and 0.856 mV with one read a
code, so four reads a code keep the held read within the 1 mV stretch. doc/model.md has the table against
read noise and count (`make model-records`, model).

## Results

Every figure below is from a transistor-level simulation in ngspice with the core (the OTA and the trim
DAC) extracted from its layout, unless its source says otherwise. The pixel, the column load, the bias and
the capacitor network are hand-written schematics with junction areas and estimated wire loads, so
signoff reports those rows as met on the schematic.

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

The project's own rows hold the operating points of the small-signal testbenches, the trim search's
leakage, the column's load, the pixel over several frames, power-up, the DAC over 30 dies and the core
at the crossing that leaves it the least headroom.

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

The corners are:

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | 0 C | high |
| ss_hot | ss | 1.7 V | 70 C | high |
| ff_hot | ff | 1.9 V | 70 C | low |

## Area

Only the core is drawn. The other parts below are estimates of their devices' own area, from the
schematics, and leave out spacing and routing.

| part | drawn or estimated | area (um2) |
|---|---|---|
| core, OTA and trim DAC, 43.2 by 215.5 um (doc/layout.md) | drawn | 9311 |
| Cs and Cf, MIM, four 9.85 um squares and a 6.4 um square, and one 9.85 um square | estimate, plates | 526 |
| bias decoupling capacitor, MIM, 32 by 32 um | estimate, plate | 1024 |
| column sinks and bias diode, three nfets of W/L 16/4 | estimate, gates | 192 |
| bias filter resistors, high-resistance poly, two of 0.35 by 108 um | estimate, body | 76 |
| sinks' decoupling capacitor, MIM, 32 by 32 um | estimate, plate | 1024 |
| switches SX, SO and SO's inverter, CC's two switches, the hold follower and its select device | estimate | under 10 |
| CC, MIM, a 1.87 um square | estimate, plate | 4 |

The pixel belongs to the array and is not counted. Its schematic has a 2.3 um square photodiode and
three small nfets. The column line's 1.6 pF of wire and the 1023 other rows' select devices are the
array's too.

## Plots

tools/plots.py writes the first five plots from the rowmend run named above the results, and prints that
run's command and commit in each plot's lower corner. The model's two plots are written by rowmend/model.py
and mismatch.png by `make mismatch`, and doc/model.md and doc/mismatch.md name their runs. layout.png is
drawn from build/gds/core.gds by `make layout-png`.

![Trim transfer at the four corners, one die without mismatch, extracted core with schematic cells](trim.png)

![A bright row at tt, COL's 0.25 V step and OUT's 1 V response, extracted core with schematic cells](step.png)

![Settling of OUT to its final value at the four corners, on a log scale against the 0.1% band, extracted core with schematic cells](settling.png)

![Noise density at tt referred to COL, the amplify phase, the reset sampled on X and COL at the signal sample, with each part's rms, an estimate from .noise on the extracted core with schematic cells](noise.png)

![The pixel over seven frames after the offset read, each frame's light at COL and its read error, extracted core with schematic cells](frames.png)

![Offset before trim over the model's dies at tt, with the trim's reach, from the model](model_offset.png)

![Trimmed residual of the model's dies at tt, and the worst residual against the tester's read noise, from the model](model_residual.png)

![Offset before trim against its pair and load parts over 30 dies, extracted core with schematic cells](mismatch.png)

![The core's layout, mirror, pair over the tail, switch drivers and the DAC array, drawn](layout.png)
