Design review
=============

The plan was reviewed twice before and during the first cut, by reading and hand arithmetic, with each
finding worked as a concrete failing case. The table keeps every finding with its fix and the bench or
test that covers it. Figures in the last column come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Cgd of M2 (gate on X, drain on OUT) and the X to OUT wire sit across Cf, so Cs = 4 Cf gives a gain of 3.5 to 3.8 at every corner.
     - blocker
     - Cs carries an extra MIM piece so that Cs = 4 Cf'. The piece also holds the OTA's finite-gain error, 1/(A beta) of about 2%.
     - step bench, gain row at every corner (4.00 at tt)
   * - 2
     - At 1.7 V and ss the pair's Vgs leaves the tail no saturation voltage, and M4 runs out of room at the top of the swing.
     - blocker
     - Tail and mirror in weak inversion. With the signal-first readout (case 10) VREF (0.66 V) and the reset level of OUT (VREFOUT, VDD - 0.33 V) are set apart, which opens the window.
     - core_op and step benches, the headroom window at ss_cold and ss_hot (doc/first-cut.md)
   * - 3
     - The offset factor with Cp near Cf is about 1.55 at COL and multiplies the trim step, which reaches 0.75 to 0.85 mV at ss_hot.
     - major
     - One Cp carried through every budget. The DAC unit is sized for 0.5 mV at COL at tt.
     - trim bench, trim_step and trim_range rows at every corner
   * - 4
     - Extracted netlists renumber devices and split them into fingers, so a probe by instance name voids every run.
     - major
     - Devices are mapped to roles by their nets, fingers are averaged by area, and an unmapped role fails.
     - tests/test_roles.py on a schematic netlist and a fingered case
   * - 5
     - A bit-order or sign slip between the register, code[5] and TRIM5 passes every bench that drives TRIM directly.
     - major
     - The trimmed and readout benches co-simulate rtl/trim_ctrl.sv through d_cosim from power-up and shift each code in. TRIM5 = 1 raises OUT.
     - cosim bench (codes read back), trimmed (function_tt) and readout (function) rows
   * - 6
     - Offset +2.0 mV with a 0.52 mV step: the binary search keeps code 3 (+0.44 mV) and never reads code 4 (-0.08 mV).
     - minor
     - After the binary search ends on c, c + 1 (clamped at 31) is read and the nearer of the two is kept.
     - tests/test_trim.py (this case, both signs, the clamp, a failing read)
   * - 7
     - A 1 Tohm resistor across Cf loses to ngspice's gmin on X, so OUT sits near 1.1 V in the noise and loop runs.
     - minor
     - A noiseless 1 Gohm resistor across Cf, with a series source that sets the level meant, and a bench that fails if OUT is more than 10 mV off.
     - noise and loop benches, rows noise_output_level, loop_output_level_dark and loop_output_level_bright
   * - 8
     - About 1,400 whole-column readouts a run could exceed the CI time.
     - minor
     - A run-count table in the plan, and one readout's CPU time kept under 3 s.
     - CI's time at each landing, readout CPU time in doc/first-cut.md
   * - 9
     - The supply moves M4's drain-source voltage at the dark level, about 0.3 to 0.5 mV at COL per 0.1 V.
     - minor
     - VREFOUT is referred to VDD (VDD - 0.33 V), so the dark level follows the mirror's diode node and the OTA's drain voltages keep their balance. The nominal offset moves 1.3 mV/V (it moved 12 mV/V with a fixed VREFOUT, doc/failures/residual-supply.md).
     - residual rows at 1.7 and 1.9 V, offset bench at tt with vdd 1.7 and 1.9
   * - 10
     - A reset-first readout keeps X's reset charge from a row's reset to its read, so the column can expose one of its 1024 rows at a time (1.25 ms a row at 1 pA for 0.25 V on 5 fF).
     - major
     - The readout is signal-first. The exposed level is sampled on X, the pixel is reset, and OUT falls by four times the step from its own reference VREFOUT through a pfet switch, while X and INP stay at VREF.
     - readout bench, rows exposure_outside_readout, amplifier_busy and function
   * - 11
     - In .noise the photodiode has no DC path, so PD sinks, the follower turns off, COL collapses and the follower's and sink's noise is lost, while the OUT check still passes.
     - major
     - PD is tied through a second noiseless 1 Gohm resistor to a source at the dark level found in the transient, and the bench fails if COL is more than 10 mV from its transient value.
     - noise bench, rows noise_column_level and noise_output_level (the bench also fails by itself)
   * - 12
     - A floating dark pixel read during the trim search drifts with leakage or stray light (1.7 mV at COL after 10 us at 1 pA), and the search trims it into every row of the column.
     - major
     - A TEST switch holds COL at VREF, with SEL low, during every read of the search and in the offset, trim, residual and trimmed benches.
     - leak bench, rows search_leak_shift and search_column_held, and the dark_test rig of the offset, trim, residual and trimmed benches
