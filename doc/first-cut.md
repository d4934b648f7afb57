# First cut: operating points and notes

Every figure here comes from the schematic (hand-written netlists with junction areas and estimated wire
loads) and names the bench that made it. A bench run is `signoff sim signoff/rowmend.toml BENCH --corner
CORNER --samples 0`, without mismatch unless a sample count is given.

## Core operating point

The core bench (core_op) holds OUT with a slow servo on INN and reads the operating point at the top of the
swing (OUT = VDD - 0.266 V, a full trim code above the dark level) and at the bottom (OUT = VDD - 1.394 V,
a 0.25 V step and a full trim code below it).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tail current (uA) | 11.8 | 11.5 | 11.7 | 12.1 |
| gm1 (uS) | 95.9 | 100.0 | 88.4 | 89.6 |
| gm3/gm1 | 0.96 | 0.97 | 0.93 | 0.94 |
| Vgs of the pair (V) | 0.524 | 0.553 | 0.522 | 0.487 |
| open-loop gain, top / bottom (dB) | 42.2 / 42.6 | 42.4 / 39.7 | 41.7 / 33.3 | 41.8 / 43.8 |
| Cp, INN to all but OUT (fF) | 305 | 314 | 302 | 296 |
| Cgd2, top / bottom (fF) | 6.8 / 16.2 | 6.6 / 32.1 | 6.6 / 66.1 | 7.0 / 12.0 |
| DAC unit (nA) | 27.4 | 24.3 | 23.7 | 30.4 |

The open-loop gain is only about 42 dB, because the lvt device's gm/gds levels off near 200 beyond
L = 4 um. The extra MIM piece on Cs therefore holds the finite-gain error (about 4% at a feedback factor of
0.15) as well as Cgd2 and the X to OUT wire. The gain at the bottom of the swing falls at ss_hot, where M2
nears triode and Cgd2 grows, but the closed-loop gain stays within the row (step bench below).

## Headroom window

VREF is 0.66 V and VREFOUT is VDD - 0.33 V. Each margin is a drain-source voltage less the model's saturation
voltage at the operating point, and a negative one would mean triode.

| side | condition | ss_cold | ss_hot |
|---|---|---|---|
| bottom | tail: VREF - Vgs1 - Vdsat,tail | 39 mV | 54 mV |
| top | M4 at the top of the swing: VSD4 - Vdsat4 | 185 mV | 171 mV |
| output bottom | M2 at the bottom of the swing: VDS2 - Vdsat2 | 120 mV | 69 mV |
| column | sink at the bright sample: COL - Vdsat,sink | 143 mV | 195 mV |

The first three come from core_op at each corner, the last from the step bench (margin_column). At the
crossing of fast and hot with the low supply (ff_hot at 1.7 V, `--at vdd=1.7`), M2's margin at the bottom
is 37 mV and the step bench gives a gain of 3.93 and a settling time of 0.38 us. The crossing of the passives
against the transistors (high res and cap with fast devices) was not run.

## Row figures without mismatch

From the clean-clone sign-off run named in the README (commit 3c762aa):

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| step: gain | 4.003 | 4.021 | 4.006 | 3.971 |
| step: settling to 0.1% (us) | 0.39 | 0.34 | 0.53 | 0.43 |
| noise (uV rms at COL, .noise estimate) | 219 | 208 | 277 | 275 |
| loop: phase margin (deg) | 84.6 | 85.5 | 85.4 | 83.6 |

The noise estimate adds three parts as powers: the amplify phase's output noise from 30 Hz to 1 GHz over
four, the reset-phase noise on X times (Cs + Cf' + Cp)/Cf' over four, and the reset-phase noise on COL, which
the signal sample freezes on Cs. At tt they are 145, 114 and 120 uV. The last part is counted whole,
although the part below about 100 kHz is correlated with the amplify phase's own noise and partly cancels.
The noise bench lowers gmin to 1e-15 S for .noise, because ngspice counts the photodiode's gmin current as
shot noise, which would add about 90 uV at COL.

## Readout time and CPU

One dark readout with COL held at VREF (the trim search's read) takes 0.8 s of CPU at tt, and one read of
the trimmed bench, which runs the column from power-up and shifts the code in through the register in
Icarus, takes 1.3 s (read_cpu_s of the residual and trimmed benches at tt). Both are under the 3 s that the
run-count plan allows.

## Notes for the next step

- Loading a trim code kicks VBN, and a dark read soon after the load comes out low, so the logic-driven
  benches and production test wait after every load as the datasheet's trim load row gives.
- The bias filter's res_high_po makes noise of its own, about 47 uV at COL, more than the diode it filters
  (38 uV). The largest parts of the 219 uV at tt are M2 (59 uV), the pixel's select switch (52 uV, mostly
  1/f), M1 (48 uV), the filter resistor, each column sink (43 uV) and M4 (42 uV).
- The phase margin is 83 to 86 deg against the plan's 85 deg. The mirror's diode node carries about 3.4 pF,
  which puts a pole-zero pair near 4 and 8 MHz, close to the 2.9 MHz crossing.
- Pelgrom's law gives 1.51 mV of offset sigma at COL for these sizes, above the plan's 1.4 mV (doc/mismatch.md).
- The dark-read rig drives PHI1X, PHI1O and TEST at VDD from time 0. In the benches that ramp the supply
  from power-up (trimmed, through the register) these gates sit above the rising supply for the first
  microsecond. They drive gates only, and no junction is forward biased, but the rig does not yet follow the
  supply as the readout rig does.
- The photodiode's leakage in the kit's model (about 1.3 pA at 27 C, with as much again at the reset
  device's source) makes COL droop by 0.4 mV/us, so the settling figure is taken against the column's own
  drift (doc/failures/settling-drift.md).

## Since the first cut

These notes describe the first cut on its schematic core and stand as they were measured. Four changes
came after them, and the README's results are the current figures:
- Every reset of the pixel is flushed (doc/failures/pixel-history.md), which moved the sample and the read's
  reset later in the row. Settling is now timed from the start of the flushed reset and includes the
  amplifier's recovery from the flush, 0.77 to 0.84 us over the corners.
- The core is drawn and extracted (doc/layout.md), and the extra MIM piece of Cs was re-sized for it
  (doc/failures/gain-extracted.md).
- The dark-read rig's controls and both references now ramp with the supply, as the readout rig's do.
- VREF is 0.635 V and VREFOUT is VDD - 0.278 V, which split the headroom window anew so that the core keeps
  37.8 dB of open-loop gain at both ends of the swing at ff, 70 C and 1.7 V
  (doc/failures/open-loop-gain-low-supply.md). The tail keeps about 20 mV at ss_cold.
