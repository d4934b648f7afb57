Design review
=============

The plan was reviewed twice before and during the first cut, by reading and hand arithmetic, with each
finding worked as a concrete failing case. The signal-first readout as built was then reviewed (cases 13
to 16), and the flushed reset that answers case 13 was reviewed once more before it was built, from the
specification and the changed plan only, with small ngspice probes of a pixel written from the plan's
sizes (cases 17 to 21). The headroom window was later split anew between the tail, M2 and M4, and that
change was reviewed three times before it was built, each time from the specification and the plan with
runs on a scratch copy of the extracted core (cases 22 to 26). The finished column was reviewed again, and
so were the plan's next steps (cases 27 to 36). The hold follower and the replica that answer cases 27 and
32 were reviewed once before they were built, from the specification, the plan and the proposed change,
with schematic probes that lumped the other 1023 columns (cases 37 to 39), and case 40 was found when the
first search read was run on them. The offset cancellation that replaced the fixed DAC units was reviewed
once before it was built, with probes on the scratch cells of its attempt (cases 41 to 44). The row timing
that the over-exposure bench showed to be needed (case 45) was reviewed once before it was built, with probes
of the step bench (cases 46 and 47). The column with one dark level was reviewed again with probes on
single benches (cases 48 to 50), and a probe put a second row on the column (case 56). Cases 51 to 55 belong
to the column ADC, which is not built yet, and are answered with it. The two-row bench found case 57, and
the low clamp that answers it was reviewed once before it was built, with probes on scratch copies of the
column (cases 58 and 59). A probe of an exposure reset in an earlier slot found case 60. The table keeps every finding with its fix and the bench or test that
covers it. Figures in the last column of cases 1 to 12 come from the schematic; those of cases 13 to 47
come from the schematic pixel and amplifier on the extracted core, but for the probes of cases 37 to 39 and
41 to 44, which are schematic throughout. Cases 1 to 47 were simulated with ngspice's default gmin of
1e-12 S and cases 48 onwards with 1e-15 S (doc/failures/simulator-leakage.md).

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
     - frames bench, rows amplifier_busy (the hold from PHI1X falling to the end of the next stage's read, measured on the waveforms, 1.80 us), exposure_outside_readout (light against that hold, measured on the waveforms) and frame_reads; readout bench, row function. The first cut computed the first two rows from the bench's own timing parameters, so no circuit could fail them.
   * - 11
     - In .noise the photodiode has no DC path, so PD sinks, the follower turns off, COL collapses and the follower's and sink's noise is lost, while the OUT check still passes.
     - major
     - PD is tied through a second noiseless 1 Gohm resistor to a source at the dark level found in the transient, and the bench fails if COL is more than 10 mV from its transient value.
     - noise bench, rows noise_column_level and noise_output_level (the bench also fails by itself)
   * - 12
     - A floating dark pixel read during the trim search drifts with leakage or stray light (1.7 mV at COL after 10 us at 1 pA), and the search trims it into every row of the column.
     - major
     - COL is held with SEL low during every read of the search and in the offset, trim, residual and trimmed benches, first by a TEST switch to VREF and now by the hold follower (case 27).
     - the dark_test rig of the offset, trim, residual and trimmed benches. The leak bench and its rows search_leak_shift and search_column_held were removed with the hold follower (case 31)
   * - 13
     - The soft reset ends in weak inversion, so its level creeps as UT ln(accumulated reset time) and depends on what the pixel held before. Nine 3 us frames at tt read 38 mV for a bright frame after dark frames, 140 mV and 161 mV for the same light later, and 8.7 to 13.6 mV for dark frames after a bright one.
     - blocker
     - Flushed reset. The pixel's reset drain is a row line RSTD. In both resets of a frame RSTD is pulled to 0 V for 0.1 us while RST is high and TEST holds COL at VREF, then RSTD returns to VDD and the reset ends softly 0.4 us later from that same start.
     - frames bench, rows lag and history at every corner. Today's pixel failed them at tt (lag 2.38%, history 4.93% of full scale, doc/failures/pixel-history.md); the flushed reset gives at most 0.45% and 0.005%.
   * - 14
     - VREFOUT was a DC source while VDD ramped from 0, so SO's source and M4's drains forward biased into the n-well at power-up, a few mA a column through the reference's 100 ohm.
     - minor
     - The references and every control of the dark-test rig ramp with the supply (benches/rig/power_ramp.spice). The README and the datasheet state VREFOUT <= VDD.
     - powerup bench, rows powerup_vref and powerup_vrefout at every corner (at most 10.1 uA against 20 uA; 1243 uA from VREFOUT at tt in the old rig)
   * - 15
     - The trim search reads each code once and the benches are noiseless, but a tester's read carries 0.16 to 0.19 mV rms at COL. At 0.18 mV rms the 27 C residual's 3 sigma grows from 0.43 to 0.58 mV.
     - minor
     - The search averages a set number of reads a code (the reads argument of rowmend.trim.search). The model gives the residual against read noise from 0 to 0.3 mV rms and 1 to 8 reads a code over 10,000 dies. At 0.18 mV rms one read a code keeps the worst residual within 2 mV (1.94 mV), and the datasheet gives the tester 4 reads a code (1.85 mV).
     - make model-records (doc/model.md); the averaging tests of tests/test_trim.py
   * - 16
     - The bias cell's comment claimed a 0.8 MHz filter pole, but about 6 pF of gates on VBN put it near 0.2 MHz, as the 3 us wait after a code load shows.
     - minor
     - Comment corrected (0.8 us time constant).
     - none needed
   * - 17
     - A flush on RSTD alone still leaves the reset level depending on where COL is when RSTD returns, because COL slews at 2 V/us on 2 pF and pulls PD up through the follower while MRST is already in weak inversion. A 100 ns flush to 0 V read 48 to 129 mV of lag over the corners (probe).
     - blocker
     - TEST holds COL at VREF during the flush in both resets, so every soft phase starts from the same PD and COL.
     - frames bench, rows lag and history at every corner
   * - 18
     - No flush level keeps the follower and the sink in saturation with the amplifier linear, because OUT can rise only 0.33 V (about 80 mV at COL). Every probe drove OUT to the rail during the reset.
     - major
     - The saturation-keeping option was dropped and the amplifier's recovery is part of the settling figure, timed from RST rising (0.77 to 0.83 us over the corners against 1 us). X stays at 0.6 V or above (0.605 V at ss_cold), so no junction at X is forward biased.
     - step bench, rows gain and settling; readout bench, row function; frames bench, row frame_reads
   * - 19
     - The plan gave no order or length for RST, RSTD and the exposure's own reset. RSTD still low when RST falls clips the read, and an exposure opened by a reset unlike the one that is read (SEL low) reads about 0.36 V off.
     - major
     - One timing for both resets of a frame: RST and TEST rise as RSTD falls, RSTD and TEST return after 0.1 us, RST falls 0.4 us later. SEL is high in both, so the exposure opens with the same reset that is read.
     - frames bench, rows lag, history and frame_reads
   * - 20
     - The column window at 1.7 V depends on the flush choice: the margin of the sink at the bright sample is 144 mV with a flush to 0 V or a clamp, 76 mV at 0.85 V and 27 mV with the column held at VREF (probe).
     - minor
     - With the flush to 0 V and TEST released 0.4 us before RST falls, COL settles to the pixel's own reset level. The step bench prints margin_column, 137 mV at ss_cold and 192 mV at ss_hot.
     - step bench, margin_column at ss_cold and ss_hot
   * - 21
     - At ff_hot a reset that starts from COL near 0 V can take PD past VDD (1.934 V on 1.9 V in the probe), so RSTD's high level and noise enter the reset read.
     - minor
     - COL now starts every soft phase at VREF, and PD's reset level at ff_hot is 1.478 V. MSEL's headroom near the top of the range at ff_hot was not run.
     - frames bench at ff_hot; MSEL headroom not covered
   * - 22
     - With VREF at 0.66 V and VREFOUT at VDD - 0.33 V, M2 was 37 mV from triode at the bottom of the swing at ff, 70 C and 1.7 V, and the core's open-loop gain there was 26.6 dB. A first fix moved VREFOUT alone to VDD - 0.265 V. At ff and 70 C a full trim code moves OUT by 72 mV, not the 64 mV the core bench assumed, and the window that keeps 37.2 dB at both ends at that crossing is 1.136 V against the 1.140 V the swing needs, so no VREFOUT alone can meet it.
     - major
     - VREF is lowered to 0.635 V as well, which takes about 20 mV from the tail's margin at ss and 0 C, and VREFOUT is VDD - 0.278 V. The core bench's levels are a full code above the dark level at ff_hot (74 mV) and a full-scale read and a full code below it (1.069 V). doc/failures/open-loop-gain-low-supply.md records the tries.
     - core_gain bench, rows open_loop_gain_top and open_loop_gain_bottom at every core corner and at ff, 70 C, 1.7 V (37.85 dB at the least)
   * - 23
     - The core's rows took 37.2 dB from 1/(A beta) with beta = 0.2. The circuit's beta is 0.15, and with 1/(1 + A beta) the incremental gain at an end of the swing falls by 3.6% between 42 and 37.2 dB, more than the gain row's 3%.
     - minor
     - The rows are set at 37.8 dB, where the fall is 3%.
     - signoff/core.toml, the four open-loop gain rows
   * - 24
     - With VREF at 0.638 V and VREFOUT at VDD - 0.276 V, the top of the swing at ff_hot with 1.9 V is VREFOUT + 73.3 mV, above the bench's 72 mV, and the gain there is 37.72 dB.
     - minor
     - VREFOUT is VDD - 0.278 V and the top is taken at VREFOUT + 74 mV from the trim bench's level at code 31. VREF is 0.635 V, so the bottom stays at a full 1.0 V read at every corner.
     - open_loop_gain_top at ff_hot (37.85 dB)
   * - 25
     - benches/pixel_column.sp held its own VREF of 0.66 V, so a change of the shared references did not reach it.
     - minor
     - Set to 0.635 V.
     - pixel_column bench, row column_load
   * - 26
     - Once the window was split anew, the pending row of the core's gain at the low supply no longer failed, so the core's sign-off would end FAIL, and several comments and documents still gave the old levels.
     - minor
     - The pending row is removed, and the levels in the rows' descriptions, the bench comments, the README and the datasheet are updated.
     - signoff run signoff/core.toml
   * - 27
     - The trim and residual read in the dark-test mode, but a dark read through the pixel sat higher: 0.15 mV at COL at tt, 0.83 to 0.92 mV at tt, 70 C, 1.9 V, and 1.4 mV at ff_hot, so the readout's residual was about 2.7 mV at 70 C and 1.9 V.
     - major
     - One dark level. A hold follower in each column (a copy of MSF and MSEL, gate on VHOLD) holds COL in both flushes and in the search, VHOLD comes from a replica dark pixel, and the sample and the read come 0.8 us after their own resets.
     - dark bench, rows hold_level, dark_readout and dark_readout_conditions; residual bench, rows residual_readout and residual_readout_stretch
   * - 28
     - VREFOUT follows VDD, so a 10 mV step of VDD between PHI1O falling and the read moves the read by 0.38 V/V at COL, and between the two resets by about 0.7 V/V through the high level of RST and RSTD.
     - major
     - Not built yet: a VRST pin for the row drivers, and OUT read against a level that does not move between the amplifier's reset and the read.
     - none yet (signoff/pending)
   * - 29
     - An over-exposed pixel (about 5x full scale at ss_cold) pulls COL to 2 mV and kicks VBN by -3.65 mV, so the next reset ends 1.6 mV high at COL. With 10x the frames deck stopped with timestep too small, and the frames post rejected any frame past 1.05 of full scale.
     - major
     - The sinks take their own line VBNS with its own filter, and over-exposed frames run in a bench of their own.
     - overexposure bench, the ghost rows at 5x and 20x at every corner
   * - 30
     - VREF was the OTA's reference and TEST's sink, so every flush dumped 2 pF x (COL - VREF) and the 4 uA sink into it, image-dependent, and the search drew 4 mA from it over 1000 columns.
     - major
     - The hold follower takes the flush and the search from VDD, so VREF carries only the OTA's gate and SX. The shared-reference bench is not built yet.
     - powerup_vref (VREF's peak current); shared-reference bench not yet built (signoff/pending)
   * - 31
     - The lag row compared the dark frame after a full-scale frame with the trim read, so at ss_cold it printed 0.14% of full scale where the true lag was 0.24%. The leak rows read 0 because TEST held the node that leaks.
     - minor
     - Lag is judged against the dark frames before any light, and dark_readout judges the dark read against the trim read. The leak rows are removed, because no circuit change makes them fail: with SEL low the pixel cannot reach COL, and COL is held by the hold follower or, with the hold's select device tied off in a probe, pulled to 0 V by the sinks, so both rows read 0 either way (leak bench at tt on a scratch copy).
     - frames bench, row lag; dark bench, row dark_readout
   * - 32
     - A flush to a fixed level cannot give one dark level, because the dark COL runs from 0.45 V (ss_cold) to 0.82 V (ff_hot), and the sample (0.7 us after its reset) and the read (1.0 us after its own) see different droop.
     - blocker
     - The flush holds COL at the replica's level, and the row is retimed so that both delays are 0.8 us: PHI1X falls at 1.3 us, the read's reset runs from 1.6 to 2.1 us and the next stage reads from 2.9 us.
     - dark bench, rows hold_level and dark_readout at every corner
   * - 33
     - A clamp pin at VREF's level carries every column's sink during the flush (4 mA, 0.4 V across 100 ohm) and about 1.1 pC a full-scale column.
     - major
     - Each column flushes through its own hold follower from VDD, with only its gate on the shared line. The shared-reference bench is not built yet.
     - none yet (signoff/pending)
   * - 34
     - A clamp that keeps the sink saturated has no window at ss_cold: full-scale COL is 0.206 V and the sink's saturation 0.068 V.
     - major
     - No clamp. The sinks' own bias line bounds the kick instead.
     - overexposure bench, the ghost rows
   * - 35
     - The code found at x4 does not serve x1 and x2, because the residual and the step scale with the offset factor.
     - major
     - Not built yet: one extra mode, x8, with x1 and x2 dropped.
     - none yet (signoff/pending)
   * - 36
     - Binary Cs units cannot hold the gain in every mode, and at x8 beta falls to 0.09, so the finite-gain term grows and the loop needs about 1.1 us.
     - major
     - Not built yet: a piece for each mode switched with GAIN, and x8's gain and settling rows.
     - none yet (signoff/pending)
   * - 37
     - Review of the hold follower before it was built: VHOLD floats during every hold, and 1024 columns draw about 1.06 pC from it, so VHOLD falls 255 mV at tt and a held COL sits 124 mV below the dark level (probe with the other columns lumped). One column moves it by 1.1 mV.
     - blocker
     - Not built yet: a buffer for VHOLD at the sensor's edge, with its decap, that delivers the hold's charge within the 0.1 us flush. The one-column benches hold COL from the replica directly.
     - none yet (signoff/pending, with the shared-reference bench)
   * - 38
     - The same review: the 1024 hold followers' gates also load the replica's own node, which then resets 21 to 25 mV low before any hold.
     - major
     - The buffer of case 37 takes the gates off the replica.
     - none yet (signoff/pending, with the shared-reference bench)
   * - 39
     - The same review: with HOLD high for a whole search read, every replica reset under it dropped COL by about 0.14 V, and the read moved by 25 to 37 mV at COL between the sample and the read.
     - blocker
     - The search read keeps HOLD high from power-up and resets the replica once, before the sample.
     - offset, trim and residual benches; dark bench, row dark_readout
   * - 40
     - The replica droops after its reset, as the pixel's photodiode does, through the reset devices' junctions (0.25 mV/us at tt, 0.66 mV/us at ff_hot), and a COL held through a search read followed it by 0.6 mV at ff_hot between the sample and the read.
     - major
     - XFER joins the replica to a hold capacitor on VHOLD after each reset until the hold has drawn its charge, and VHOLD then keeps that level. The search read's COL now moves 0.003 mV at tt and 0.004 mV at ff_hot between the sample and the read.
     - dark bench, row dark_readout at every corner; doc/failures/replica-droop.md. At 27 C most of the droop was the simulator's gmin (case 48).
   * - 41
     - Review of the offset cancellation by CC before it was built: CC's charge reaches OUT as CC dV / Cf', while the OTA's input offset reaches it multiplied by (Cs + Cf' + Cp) / Cf', so the two cancel at one Cs only. At x8 the x4 code would leave about -2.1 mV at COL (probe with Cs at nine units).
     - major
     - Not built yet: the x8 mode must switch a second piece of CC (about 5.5 fF) with GAIN, so that CC follows Cs + Cf' + Cp.
     - none yet (signoff/pending, with the gain mode)
   * - 42
     - The same review: the diode node follows VDD at 1 V/V, and CC couples it into X while Q sits on it, so a VDD step between PHI1O falling and the read moves the read by -0.008 V/V at COL (+0.0015 V/V before).
     - minor
     - Not built yet: Q may be joined to the diode node for about 0.2 us after PHI1O falls and then left floating, or the 0.01 V/V is budgeted in the supply rows.
     - none yet (signoff/pending, with the supply rows)
   * - 43
     - The same review: X now moves by 4.7 mV when Q switches and pushes about 4 fC through Cs onto COL, which the hold follower recovers slowly, so OUT still moves by 84 uV between 0.8 and 1.5 us after PHI1O (21 uV at COL between the search read and a read through the pixel).
     - minor
     - Accepted inside dark_readout's 0.2 mV.
     - dark bench, row dark_readout at every corner
   * - 44
     - The same review: the attempt's figures came from scratch cells that removed the fixed units, which LVS against a layout that keeps them would refuse, and from a sink filter since changed.
     - minor
     - The fixed units stay in the schematic and the layout with their drains on VSS, and the split was run again on the cells as built.
     - core's LVS (signoff/core.toml); `make drift` (doc/residual-drift.md)
   * - 45
     - The over-exposure bench: an over-exposed read clips the OTA and leaves X about 135 mV above VREF, and X was reset at the row's end, together with the next row's flush, so its return coupled through Cs into the held COL and the next dark read sat 0.16 to 0.50% of full scale high. Ideal bias lines left it so.
     - major
     - The row is retimed: the read's reset starts 10 ns after PHI1O falls (1.41 us), the next stage reads from 2.71 to 2.81 us, and PHI1X and PHI1O rise at 2.81 us, 0.19 us before the next flush. The sample and the read each stay 0.8 us after their own resets.
     - overexposure bench, rows ghost_dark_5x, ghost_dark_20x, ghost_bright_5x and ghost_bright_20x at every corner; doc/failures/overexposure-ghost.md
   * - 46
     - Review of that timing before it was built: the frames, readout and over-exposure rigs tied the read window and the amplifier's reset to the row's end, so a release at 2.81 us would have cut into the frames' read window and left the readout bench averaging OUT at VREFOUT for most of its window.
     - major
     - A t_release parameter, 0.1 us after the read starts, ends the read window and raises PHI1X and PHI1O in every rig and in the readout bench's measures.
     - frames, dark, overexposure and readout benches
   * - 47
     - The same review: with the read's reset 10 ns after PHI1O falls, the step bench's gain sampled OUT 20 ns before the step while SO still held it, so SO's release (3 to 7 mV at OUT) entered the gain.
     - minor
     - The step bench runs a dark row as well, and the gain is the bright row's OUT less the dark row's at the record's end, over COL's rise in the bright row less that in the dark one.
     - step bench, rows gain and gain_fast_low_supply; tests/test_post_step.py
   * - 48
     - Review of the column with one dark level: a dark read with an exposure longer than the testbenches' 0.8 us read dark as light, -0.52 mV at COL for 3 us and -275 mV for 1 ms at tt. At 27 C almost all of it was ngspice's default gmin, 1 pS across every junction (1.3 pA at the reset device's source, where the kit's own leakage is 0.7 fA). At 70 C the kit's photodiode leaks about 1.4 pA for real.
     - major
     - gmin is 1e-15 in every configuration, the exposure is a parameter of the pixel rigs, and the datasheet states the pixel's dark current at 27 and 70 C and the longest exposure that keeps the dark signal within 1% of full scale at 70 C. XFER and the hold capacitor were kept (doc/failures/simulator-leakage.md).
     - dark bench, row dark_readout_slot (3.8 us exposure) at every corner with dark_signal_slot printed; pixel_column bench, printed rows pixel_dark_current and dark_exposure
   * - 49
     - The same review: the first row after an idle column read 4.8 mV high at COL at tt, because with SEL and HOLD low the sinks pull COL to 0 V and the exposure's reset then ends high. The datasheet asked for HOLD only in the flushes and the search.
     - major
     - HOLD is high whenever no row is selected (power-up, blanking, after the search), in the datasheet's HOLD pin row and its row timing.
     - idle bench, row idle_first_row at every corner, with idle_first_row_unheld printed (4.39 mV at tt)
   * - 50
     - The same review: the next stage's read ended exactly when PHI1X and PHI1O rise, and a sampling edge 2 ns late read OUT 297 mV off.
     - major
     - The read ends 20 ns before the release (t_guard). The rigs' strobes and the readout bench's measures stop there, the frames reader fails a read inside the guard, and the datasheet states the guard. The step bench takes its gain at the end of its record with no release, so the guard does not apply to it.
     - frames, dark, idle, overexposure, two-row and readout benches; tests/test_frames.py
   * - 56
     - Probe of two rows on one column: with RSTD shared between rows, each flush of the selected row drains every other row's photodiode through its off reset device, 0.081 mV a slot at 70 C beyond the pixel's own leakage, or 83 mV over a frame of 1024 slots.
     - major
     - RSTD is a row line, stated in the datasheet's RSTD pin row.
     - two-row bench, rows other_row_drift and other_row_ghost at every corner
   * - 57
     - The two-row bench: an over-exposed read pulls COL to VSS, where the unselected row's select device, its gate at VSS, reaches the edge of conduction. Its channel charge moved that row's follower source by -0.25 mV and PD by 0.028 mV in the slot at ff_hot, against 0.01 mV. A longer select device did not help.
     - major
     - A low clamp in the column load, an lvt nfet from VDD with its gate on VCLAMP, stops COL near 0.08 V at ff_hot (doc/failures/other-row-drift.md).
     - two-row bench, row other_row_drift at every corner
   * - 58
     - Review of the low clamp before it was built: with its gate on a fixed 0.7 V the clamp does not follow the dark level, and it pulled a full-scale read by 0.79 mV at COL at ss_cold (0.3% of full scale), which no row referred to COL's own step would see.
     - minor
     - VCLAMP sits 0.8 V below VHOLD, so the clamp, the follower's kind of device, follows the dark level. The testbenches take it from an ideal source until the VHOLD buffer is built.
     - pixel_column bench, rows clamp_pull and clamp_read_range at every corner
   * - 59
     - The same review: the change missed two places that place the column load, the model's amplifier deck and the pixel_column bench, and the clamp had no junctions.
     - minor
     - Both place VCLAMP, and the clamp has the pixel's junction areas.
     - model_parameters, model and pixel_column benches
   * - 60
     - Probe of a longer exposure as a sensor would take it: a row reset in an earlier slot with its SEL low, and read 3.8 us later, read a dark pixel at -648 mV at OUT at tt (-765 mV at ff_hot), because SEL rising pulls the follower's source down to COL and PD with it by 170 mV. The testbenches lengthen an exposure with SEL high throughout.
     - blocker
     - Not built yet: the datasheet allows only exposures with the row selected from before its exposure's flush, and the architecture must take the exposure's reset with the follower's source as at the sample (doc/failures/deselected-exposure.md).
     - none yet (signoff/pending)
   * - 61
     - The documents misstated steady light, the wait after a code load, a next stage sampling OUT briefly, and the first row after power-up.
     - minor
     - README and datasheet state each.
     - trimmed and readout benches wait 7 us
