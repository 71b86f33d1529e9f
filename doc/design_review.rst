Design review
=============

The glorz architecture was reviewed before any circuit was drawn, by reading and hand calculation, and fixed where a reviewer could show a failing case. A second review of the architecture added five cases. The first landed circuit was then reviewed as netlists and records, and the changes that followed from it were reviewed once more, by a reviewer who had only the specification, the plan, its changes and the project. This page keeps each case with what was done about it and the run that covers it. Figures name the testbench and the corner. Where a figure comes from the sign-off run of CI, the README names that run; the array is simulated from its extracted layout and every other block from its schematic.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The sensor tracks the data-to-zero transition, so at code 255 every decision reads v_od above zero.
     - serious
     - Tracking runs from about 1.1 ns after the sensor's clock falls until it rises. The hold switches are series pairs with a clamped midpoint. The sensor's clock is taken ahead of the clock buffer, so the hold opens before the latches move the output.
     - ``calibration`` (data at code 255) at every corner over five samples, rows zero_offset and zero_offset_accuracy. ``make calibration-zero`` runs the same two samples at tt with the data at code 0 and compares the trim codes. With 0.45 um switch pairs it gives trim code +2 for both samples and offsets after calibration of 0.033 and 0.054 LSB at code 0 (row zero_offset_code0, at most 0.5 LSB).
   * - 2
     - The StrongARM fires one edge late and a decision reads the previous comparison.
     - serious
     - The sensor retimes STROBE_EN and AUTOZERO on the falling clock edge, the latch fires on the rising edge that ends the strobe cycle, and DECISION is read one edge later. Bridges carry explicit 50 ps edges and delays.
     - ``logic`` bench, whose sensor model has the same one-edge latency; ``calibration`` at every corner
   * - 3
     - One resistively loaded preamplifier cannot reach a gain of 50.
     - serious
     - Three resistively loaded nfet stages, each storing its output offset on a series capacitor. Stage 1 alone has a gain of 16 to 24.
     - ``sensor`` bench with its neighbours, rows sensor_gain_first, sensor_gain_second, sensor_residual and sensor_latch_offset over five samples a corner
   * - 4
     - Quarter-LSB steps, sensor residual and noise exceed 0.5 LSB.
     - serious
     - Sign-and-magnitude trim with 0.125 LSB steps, and a rounding trial on a half-step cell so that the search ends at the nearer of the last two codes. The majority vote was dropped, because strobes one cycle apart see correlated noise.
     - ``trim`` bench: 0.126 LSB a step at tt, 0.060 LSB for the half-step cell (``signoff sim signoff/glorz.toml trim --corner tt``); row zero_offset_accuracy
   * - 5
     - Trim cells leave the pins on the edge that opens the hold switches.
     - serious
     - The trim array's zero-half signal comes from an rz_latch with D tied high, so it moves with the main cells.
     - ``trim`` bench at the crossings (0.119 to 0.134 LSB a step); ``calibration`` at every corner
   * - 6
     - Trimming a board or wiring mismatch moves it into an fs spur.
     - moderate
     - The trim is not claimed to absorb load mismatch; termination must match to 0.1%. The drawn array's OUTP and OUTN wiring differ by 1.2 fF (67.9 and 66.7 fF extracted).
     - ``make load-mismatch``, the model with the two 50 ohm loads 1% apart (0.64 LSB on both halves), nominal at each corner: the trim cancels the zero half only, so the first-zone SFDR falls to 46.2 to 47.3 dBc, the second-zone SFDR to 38.2 to 39.2 dBc and the spur at fs to -41.6 to -42.4 dBc. The datasheet asks for 0.1%.
   * - 7
     - Minimum-length switches exceed the untrimmed offset budget.
     - moderate
     - Switch pairs are 0.45 um long. At 0.3 um the untrimmed offset's 3 sigma was 1.54, 1.75 and 1.33 LSB at tt, ss_cold and ff_hot over 30 samples, against the 1.4 LSB budget, and 0.35 um was not enough (current array note, Design notes).
     - ``make mismatch-30``: the untrimmed offset (DC, every gate high) has a standard deviation of 0.263, 0.304 and 0.223 LSB at tt, ss_cold and ff_hot over 30 samples, so 3 sigma is 0.79, 0.91 and 0.67 LSB; the largest of the 90 samples is 0.68 LSB (ss_cold, sample 8).
   * - 8
     - CI runs past its 30-minute aim.
     - moderate
     - See finding 11.
     - the CI run's CPU and wall time, in the README

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 52

   * - #
     - Case
     - Status
     - What was done
   * - 1
     - The calibrated-offset row passes any negative offset.
     - fixed
     - ``offset_after_lsb`` is the magnitude of the averaged offset and the signed value is printed as ``offset_after_signed_lsb``. The script test ``calibration-3`` feeds -1.4 LSB and expects 1.4.
   * - 2
     - A fitted line hides full-scale and data-half offset errors.
     - fixed
     - ``max_error_lsb`` compares each sample with the fixed line (code - 127.5) x 0.784 mV. The fitted gain and offset are printed as diagnostics. Script tests ``pattern-2`` and ``pattern-3`` plant a 10% gain error and a 2 LSB offset.
   * - 3
     - A code found at -40 C misses 0.5 LSB at 125 C.
     - checked
     - ``make recalibration`` (see Recalibration below): with the code found at -40 C, the offset stays within 0.17 LSB up to 125 C.
   * - 4
     - The noise budget assumes a vote that the first three decisions do not get.
     - still open at ff_hot
     - No trial takes a vote. The noise one decision sees, stored noise included, is estimated at 54, 40 and 69 uV rms at tt, ss_cold and ff_hot, so ff_hot misses the 60 uV budget after three recorded attempts (``signoff/pending``). ``make calibration-noise`` shows what it does to the calibrated offset (see below).
   * - 5
     - The fast, hot, low-supply crossing is never run.
     - run
     - ``make crossings`` (see Crossings below).

Findings of the review of the first landed circuit
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - Decisions at ss_cold are taken before the sensor has recovered from offset storage, and the StrongARM's offset is referred through too little gain. One sample kept +0.354 LSB with its sign lost.
     - serious
     - Hold capacitors of 2 pF with 30 um switches, three preamplifier stages (about 1,300 from the pins to the StrongARM at tt), lvt pfet followers that lift the StrongARM's input, and a clear after every firing, so that each trial starts from zero. Offset storage runs once, for 36 cycles from reset release, and each trial settles for six cycles. The search ends at the nearer of its last two codes through the half-step cell.
     - ``calibration`` at every corner over five samples: rows zero_offset and zero_offset_accuracy (0.2 LSB). ``sensor`` bench: decisions at inputs of at least +0.1 and at most -0.1 LSB, StrongARM offset referred to the input (row sensor_latch_offset, 39 uV).
   * - 10
     - The sensor noise is twice its budget and no row sees it.
     - serious
     - Larger hold capacitors and a narrower chain bandwidth. The estimate now counts the noise stored during offset storage and the build-up after the clear.
     - row sensor_noise: 54, 40 and 69 uV rms, missed at ff_hot after three recorded attempts. ``make calibration-noise``.
   * - 11
     - CI costs too much to land on a small machine.
     - serious for landing
     - KLU, a 200 ps maximum step, resistors in place of the front-end buffers, and a charge tolerance of 1e-13 C in the whole-circuit decks (integration note, CPU time). The search is 85 cycles, ten more than before, because offset storage must outlast the sensor's start-up. A two-stage reset synchroniser, added with the routed logic, makes it 87.
     - first 100 ns of the calibration bench, tt, mismatch seed 3, side by side: 101 s of CPU for the landed deck against 44 s for the new one, 2.3 times less, where a third was asked. The whole CI's CPU time is in the README.
   * - 12
     - The sensor bench does not see what the sensor sees in glorz.
     - moderate
     - The bench runs the sensor with the array, the bias generator, the clock buffer, the latches and the trim array, and sets its inputs through trim codes chosen from the array's own offset.
     - the ``sensor`` rows
   * - 13
     - Full-swing switch gates shape every transition.
     - moderate
     - The model carries an overshoot at each data-half start and a spike at its end, each a fitted bump on the settling step, from the settling bench's circuit at the corner and sample under test (model note).
     - ``model_waveform``, a row of the project's own on the ``agreement`` bench: the rms difference over whole cycles, transitions included, at most 2.5 LSB at every corner. Without the bumps the model reads 4.2 LSB at tt.
   * - 14
     - Offset storage starts before the bias has settled.
     - moderate
     - The VBC regulator and lvt mirrors bring the bias's settling to 96 to 101 ns with the drawn array in the bias bench, without the trim array's load. Reset must be released at least 150 ns after the supplies and IREF are up, the wait of the power-up runs.
     - ``make power-up``: supplies and IREF ramped from zero and reset released 150 ns later, at ss_cold and at ss with 125 C and 1.62 V, five samples each (see From power-up below). Row bias_startup, missed by 1.1 ns at ss_cold with the drawn array (``signoff/pending``).

Findings of the review of the changes
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 15
     - Every calibration bench starts with the supplies and IREF settled, so the 36-cycle storage was never tried with reset released at power-up. At ss_cold, 24 cycles of storage from reset release lost the sign of -154 uV in one sample even with the bias already settled, so the sensor itself needs 120 to 180 ns after SENSE_EN rises.
     - serious
     - Reset must be released at least 150 ns after the supplies and IREF are up, which covers the bias bench's settling, without the trim array's load, at every corner and crossing (127 ns at most).
     - ``make power-up``
   * - 16
     - With the drawn array, the VBC ripple is 2.07 and 2.36 mV at tt and ff_hot and the bias settles in 101.1 ns at ss_cold, over their rows. The switch pairs' common sources couple 84 fF into VBN and 136 fF into VBC through the extracted wiring.
     - moderate
     - not mended after three attempts (bias generator note). Most of the ripple is a spike about 150 ps wide at each edge into the data half, too fast for any loop, so only capacitance on VBC lowers it. 40 pF, and 36 pF with a longer gain resistor, met the ripple but slowed the start-up at ss_cold to 103 to 105 ns, and a series resistor between the regulator and the VBC pin slowed the loop. Shielding the bias straps from the common-source trunks in the layout is not tried.
     - rows bias_ripple and bias_startup, in ``signoff/pending``
   * - 17
     - In the whole DAC the sensor's residual offset, inferred from the codes and the zero-half v_od at each trial, lies between -116 and -72 uV at tt and 125 C (sample 5) and between +69 and +124 uV at ss_cold (sample 4), 2 to 15 times the sensor bench's figures. With 3 sigma of noise at ff_hot the offset budget reaches 0.53 LSB.
     - moderate
     - none needed: these figures could not be reproduced. Read at the StrongARM's input between the two trials nearest zero, the sensor in the whole DAC switches at a residual of -58.5 uV at ss_cold (sample 4) and -25.9 uV at tt and 125 C (sample 5), within 6 uV of the sensor bench at the same samples. Most of it comes from the hold path, which offset storage cannot see (offset sensor note, Design notes).
     - the calibration deck rerun by hand at those two points with the sensor's nodes saved; ``sensor`` bench, row sensor_residual
   * - 18
     - The unary switch gates are 3.9 kohm of poly contacted at one end, which no simulation includes, because the array is extracted for capacitance only. The zero-half pin capacitance grows with the resistance that holds the gate.
     - minor
     - not mended: the settling row keeps 0.5 ns of margin at ss_cold. Contacting the gates at both ends is the layout's next change.
     - the array's ``pins`` bench

Findings of the review of the built specification
--------------------------------------------------

Findings 29 (the bias bench's neighbours) and 30 (schematics as drawings) are not repaired by this change and stay with the drawn driver row and the schematic redraw that follow it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - The hold stopped tracking after the data half had reached the pins. At ff_hot the series switches cut off 130 ps after the CLK pin's edge, while v_od had moved by 10 uV at 42 ps and by -4 mV at 120 ps, and the held difference took -37 uV of the data half's edge (126 against 52 ps at tt, 146 against 62 ps at ss_cold).
     - serious
     - A NAND of its own on the CLK pin drives the series switches' gate through a 40 um pull-up, so the switches cut off 62 to 72 ps after the pin's edge, and two inverters ahead of CLKD hold the data half back by 0.13 to 0.19 ns (clock buffer note). The select switches open about 0.1 ns after the series switches. The first version of this fix delayed the latches' capture with the data half, and the data pins lost their 0.2 ns hold at every corner: in CI the array's settling bench read no full-scale step at ss_cold, and the whole-circuit pattern at ss_cold ended 159.6 LSB off, while the latch bench, whose data passed through a kit buffer, still passed. The masters now capture on CLKM, two gates after the pin, and the latch bench drives D straight from 50 ohm and counts wrong bits (RZ latch note, Problems met).
     - row sensor_hold_margin (at least 50 ps, every corner, five samples): smallest margin 123.4, 164.6 and 61.1 ps at tt, ss_cold and ff_hot in the CI run; row latch_capture (no wrong bit with 0.3 ns setup and 0.2 ns hold at the D pins): 0 at every corner. ``make calibration-zero`` against the calibration bench, sample by sample, in Calibration at code 0 below: 14 of 15 codes equal, one a half step apart.
   * - 20
     - The calibration often ended on the farther of the two nearest codes, up to +0.146 LSB, because the sensor's effective offset in the whole DAC was 60 to 100 uV of both signs, mostly from the hold path that offset storage cannot see.
     - serious
     - The search runs twice, the second time with the sensor's inputs exchanged by SWAP ahead of the hold, and keeps the mean of the two codes in half steps. Every offset after the select switches cancels, and the mean leaves half a trim step. Each trial now settles for five cycles (four left a recovery offset after the clear, offset sensor note). Calibration takes 110 cycles. The sensor bench takes its residual from the two trials that bracket zero.
     - rows zero_offset_accuracy (now 0.1 LSB) and zero_offset over the 15 calibration runs of CI: at most 0.041 LSB (ss_cold, sample 4). Crossings below.
   * - 21
     - The noise estimate treated the held samples as independent, although the hold keeps 0.2 to 0.35 of its error from cycle to cycle.
     - serious
     - The noise bench measures the hold's memory a in a short transient and grows the held kT/C power by (1 + a)/(1 - a). The stored noise cancels in the mean of the two searches, and their fresh noise averages down by the square root of two.
     - row sensor_noise: 32.7, 29.3 and 39.1 uV at tt, ss_cold and ff_hot (one search alone, stored noise included, 59.3, 51.7 and 73.5 uV). ``make calibration-noise``, below: with that noise injected, 13 of 15 calibrations end within 0.1 LSB, the worst at 0.124 LSB, 0.056 LSB rms.
   * - 22
     - Every model sample carried one sensor offset of +0.1275 LSB.
     - serious
     - The model bench fits the sensor's offset at each corner and sample from a whole-circuit deck on the same draw: 24 cycles of offset storage from a settled operating point, then two trials just below and just above zero, chosen from the static levels, with the offset interpolated at the StrongARM input (model note). The pending row model-sensor-offset is closed.
     - CI run: fitted offsets from -107 uV (ss_cold, sample 4) to +66 uV (ss_cold, sample 2). ``make model-samples`` on the CI run's records: the model's trim code equals the transistors' in 13 of 15 samples, in Model and transistors below.
   * - 23
     - The first zone counted the DC bin as a spur.
     - moderate
     - Spurs are searched from bin 1, as SFDR is defined in the field, and the DC level is printed as a figure of its own (``dc_dbc``). The datasheet's tone spectrum marks DC, fs and the worst spur.
     - CI run: worst first-zone SFDR 57.7, 56.3 and 59.0 dBc at tt, ss_cold and ff_hot, DC between -57.7 and -101.5 dBc; spectrum tests in ``tests/spectrum.test``.
   * - 24
     - Model sample N was not transistor sample N, because its decks created the devices in another order than the top cell.
     - serious
     - The top cell creates the array, the bias generator and the trim array first, and both fit decks create the top cell's devices in the top cell's order before anything else that draws mismatch; the levels deck holds only the first three blocks. A first version kept the clock buffer and the 20 latches idle in the levels deck, which cost its DC sweep a gmin stepping at every point.
     - ``listing e`` of both fit decks and the calibration deck at tt, sample 1: ``delvto`` equal for 758 of 758 MOS devices of the levels deck and 1,516 of 1,516 of the whole-circuit deck (model note). ``make model-samples``: untrimmed offsets within 0.0048 LSB rms of the transistors', 13 of 15 trim codes equal.
   * - 25
     - The model could not be picked up by a system designer.
     - moderate
     - not repaired by this change; it stays with the schematic redraw and the model's user guide that follow.
     - none yet
   * - 26
     - The reset test counted unknown outputs only while reset was held.
     - serious
     - Unknowns are counted on every output at every clock edge after reset release and at every CAL_DONE, and an unknown code, SWAP or CAL_DONE at CAL_DONE is a failure. With ``ones <= '0`` removed from the reset branch by hand, the bench now prints 20 lines naming the unknown bits, ``failures = 1`` and ``unknown_outputs = 132``.
     - rows logic_bench and logic_reset
   * - 27
     - DECISION was loaded into ``sign`` and ``first_decision`` on the same edge.
     - moderate
     - One register keeps the sign trial's decision, and the sign is derived from it.
     - row logic_bench
   * - 28
     - The spur at fs is the zero half against the data half's mean over the tone, so a perfect zero-half null still leaves the static INL over the tone's codes.
     - serious for the stretch row
     - Decided by analysis, not mended. ``make fs-floor`` splits the zero half against the data half's mean into the INL's share, the trim step's share (a calibration with an ideal sensor) and the sensor's. In the three samples that miss (sample 3 at each corner) the data half's mean over the tone's codes is 0.097 to 0.132 LSB from the static INL alone, so even a perfect zero-half null leaves -58 dBc. A target at the data half's midscale (codes 127 and 128 in alternate cycles) would null the zero half against the mean of two codes, not against the tone's mean, which depends on the signal; a smaller INL needs larger unit sources. The zero-half target is kept, and with it the binding 0.5 LSB row.
     - ``make fs-floor`` on the CI run's records, in Model and transistors below: worst spur at fs -57.13 dBc (ff_hot, sample 3), 12 of 15 samples at -60 dBc or below. The stretch row stays open in ``signoff/pending`` (fs-spur-stretch).
   * - 31
     - The calibration was never run at the crossings, and ended at +0.31 LSB at ff, 125 C, 1.98 V with high passives.
     - serious
     - ``make crossings`` now runs the calibration bench over five samples at each of the seven crossings. The cause at ff with high passives was the hold capturing the start of the data half (finding 19), which the fast hold opening and the later data half mend, and the two searches remove what is left of the sensor's offset. The worst crossing is recorded, not kept as a CI row, because five more calibration runs would take CI past its CPU budget.
     - ``make crossings``: all 35 runs within 0.065 LSB (AVDD 1.62 V, DVDD 1.98 V, sample 5), in Crossings below.
   * - 32
     - The bias bench omits the trim array's load on VBN and VBC, yet its settling justified the 150 ns RST_N wait.
     - moderate
     - That settling is named as the bench's; the power-up runs justify the wait.
     - ``make power-up``

Model and transistors
---------------------

``make model-samples MODEL_RUNS=... SPEC=...`` and ``make fs-floor MODEL_RUNS=...`` were run on the records of the CI run that the README names. The first table sets the model's untrimmed offset, trim code and offset after calibration beside the calibration bench's on the same corner and sample; the model's sensor offset is the one fitted on that sample. Untrimmed offsets differ by 0.0048 LSB rms, and 13 of 15 trim codes are equal. The two that differ, ss_cold sample 5 and ff_hot sample 1, differ by a half step, and the model ends 0.031 and 0.046 LSB from zero where the transistors end 0.038 and 0.014 LSB away.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 9 9 12 12 12

   * - Run
     - Untrimmed, model (LSB)
     - Untrimmed, transistors (LSB)
     - Trim code, model
     - Trim code, transistors
     - After, model (LSB)
     - After, transistors (LSB)
     - Sensor offset, model (LSB)
   * - tt 1
     - +0.2952
     - +0.2938
     - -2.5
     - -2.5
     - -0.0205
     - -0.0190
     - -0.0105
   * - tt 2
     - -0.1888
     - -0.1899
     - +1.5
     - +1.5
     - -0.0007
     - +0.0015
     - +0.0265
   * - tt 3
     - +0.3053
     - +0.3047
     - -2.5
     - -2.5
     - -0.0066
     - -0.0045
     - +0.0162
   * - tt 4
     - +0.8990
     - +0.8987
     - -7.0
     - -7.0
     - +0.0234
     - +0.0246
     - -0.0396
   * - tt 5
     - -0.3158
     - -0.3176
     - +2.5
     - +2.5
     - -0.0040
     - -0.0017
     - +0.0099
   * - ss_cold 1
     - +0.3421
     - +0.3422
     - -2.5
     - -2.5
     - +0.0042
     - +0.0038
     - -0.0193
   * - ss_cold 2
     - -0.2192
     - -0.2196
     - +1.5
     - +1.5
     - -0.0175
     - -0.0161
     - +0.0836
   * - ss_cold 3
     - +0.3541
     - +0.3537
     - -2.5
     - -2.5
     - +0.0207
     - +0.0225
     - +0.0090
   * - ss_cold 4
     - +1.0380
     - +1.0390
     - -7.5
     - -7.5
     - +0.0417
     - +0.0413
     - -0.1365
   * - ss_cold 5
     - -0.3644
     - -0.3650
     - +2.5
     - +3.0
     - -0.0314
     - +0.0382
     - -0.0112
   * - ff_hot 1
     - +0.2506
     - +0.2590
     - -2.5
     - -2.0
     - -0.0464
     - +0.0135
     - -0.0031
   * - ff_hot 2
     - -0.1595
     - -0.1516
     - +1.5
     - +1.5
     - +0.0168
     - +0.0230
     - +0.0073
   * - ff_hot 3
     - +0.2588
     - +0.2669
     - -2.5
     - -2.5
     - -0.0351
     - -0.0314
     - +0.0198
   * - ff_hot 4
     - +0.7658
     - +0.7748
     - -6.5
     - -6.5
     - -0.0018
     - +0.0017
     - -0.0277
   * - ff_hot 5
     - -0.2700
     - -0.2621
     - +2.5
     - +2.5
     - +0.0238
     - +0.0232
     - +0.0092

The second table splits, for the tone of largest difference, the zero half after calibration against the data half's mean over the tone's codes: the INL's share (minus the data half's mean), what a calibration with an ideal sensor leaves (the trim step) and the sensor's share. The static spur is a square wave of that difference at fs against a full-scale RZ tone; the model's spur at fs is the worst of the six tones.

.. list-table::
   :header-rows: 1
   :widths: 12 9 12 12 12 14 12 12

   * - Run
     - Trim code
     - INL share, minus the data half mean (LSB)
     - Trim step (LSB)
     - Sensor (LSB)
     - Zero half against the mean (LSB)
     - Static spur at fs (dBc)
     - Model spur at fs (dBc)
   * - tt 1
     - -2.5
     - -0.0038
     - -0.0205
     - +0.0000
     - -0.0243
     - -72.29
     - -71.86
   * - tt 2
     - +1.5
     - +0.0911
     - -0.0007
     - +0.0000
     - +0.0905
     - -60.87
     - -60.38
   * - tt 3
     - -2.5
     - -0.1141
     - -0.0066
     - +0.0000
     - -0.1207
     - -58.36
     - -57.84
   * - tt 4
     - -7.0
     - +0.0361
     - -0.0364
     - +0.0598
     - +0.0595
     - -64.52
     - -63.94
   * - tt 5
     - +2.5
     - -0.0285
     - -0.0040
     - +0.0000
     - -0.0325
     - -69.76
     - -69.23
   * - ss_cold 1
     - -2.5
     - -0.0039
     - +0.0042
     - +0.0000
     - +0.0003
     - -110.72
     - -110.40
   * - ss_cold 2
     - +1.5
     - +0.1062
     - -0.0175
     - +0.0000
     - +0.0887
     - -61.04
     - -60.66
   * - ss_cold 3
     - -2.5
     - -0.1322
     - +0.0207
     - +0.0000
     - -0.1115
     - -59.05
     - -58.64
   * - ss_cold 4
     - -7.5
     - +0.0420
     - +0.0417
     - +0.0000
     - +0.0837
     - -61.55
     - -61.07
   * - ss_cold 5
     - +2.5
     - -0.0328
     - -0.0314
     - +0.0000
     - -0.0642
     - -63.85
     - -63.43
   * - ff_hot 1
     - -2.5
     - -0.0035
     - -0.0464
     - +0.0000
     - -0.0499
     - -66.03
     - -65.66
   * - ff_hot 2
     - +1.5
     - +0.0772
     - +0.0168
     - +0.0000
     - +0.0940
     - -60.53
     - -60.11
   * - ff_hot 3
     - -2.5
     - -0.0971
     - -0.0351
     - +0.0000
     - -0.1323
     - -57.57
     - -57.13
   * - ff_hot 4
     - -6.5
     - +0.0305
     - -0.0018
     - +0.0000
     - +0.0287
     - -70.83
     - -70.34
   * - ff_hot 5
     - +2.5
     - -0.0244
     - +0.0238
     - +0.0000
     - -0.0006
     - -104.44
     - -103.90

Crossings
---------

``make crossings`` runs each block's shortest testbench once, without mismatch, at seven crossings of the specification's ranges (``signoff/extra/crossings.toml``), and the calibration bench over five mismatch samples at each of them. The clock, latch, sensor, sensor noise and settling rows and the calibration table come from a run made outside CI on the revision of the README's CI run, with the latches on their own capture clock (CLKM). The unit, bias and trim rows come from the run before it, with 0.45 um switch pairs; their testbenches hold none of the blocks that changed since, and without mismatch the order in which devices are created does not matter. Every bench uses the extracted array except the unit bench, whose probes on the drains inside the array exist only in the schematic. Supplies are AVDD and DVDD, passives are the kit's resistor and capacitor corners.

.. list-table::
   :header-rows: 1
   :widths: 22 10 9 9 9 9 9 9 9

   * - Figure
     - Budget
     - ss, 125 C, 1.62 V
     - ff, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - AVDD 1.62, DVDD 1.98
     - AVDD 1.98, DVDD 1.62
     - ss, low passives
     - ff, high passives

   * - clock delay (ns)
     - 0.15 at tt
     - 0.357
     - 0.210
     - 0.284
     - 0.241
     - 0.322
     - 0.381
     - 0.228

   * - clock duty error (%)
     - 2.5
     - 0.38
     - 0.38
     - 0.34
     - 0.35
     - 0.58
     - 0.95
     - 0.24

   * - clock power (mW)
     - 1.2
     - 0.64
     - 0.95
     - 0.68
     - 0.96
     - 0.63
     - 0.60
     - 1.05

   * - latch clock to output (ns)
     - 0.45 at ss_cold
     - 0.154
     - 0.070
     - 0.120
     - 0.085
     - 0.123
     - 0.131
     - 0.090

   * - latch power (mW)
     - 0.06
     - 0.034
     - 0.049
     - 0.036
     - 0.049
     - 0.034
     - 0.033
     - 0.055

   * - unit current (uA), schematic
     - 15.69
     - 15.65
     - 15.68
     - 15.65
     - 15.67
     - 15.67
     - 15.65
     - 15.68

   * - source margin (mV), schematic
     - 100
     - 147
     - 135
     - 141
     - 136
     - 158
     - 121
     - 190

   * - unit output resistance (Mohm), schematic
     - 10
     - 128
     - 120
     - 170
     - 155
     - 120
     - 120
     - 180

   * - bias settling (ns)
     - 100
     - **126.9**
     - 46.8
     - **113.2**
     - **106.0**
     - 62.6
     - **102.5**
     - 77.4

   * - VBC ripple (mV)
     - 2
     - **2.82**
     - **2.55**
     - **2.84**
     - **2.51**
     - **2.53**
     - **2.03**
     - **2.86**

   * - IBSENSE (uA)
     - 20 to 22
     - 20.01
     - 21.37
     - 20.57
     - 20.55
     - 20.77
     - 20.31
     - 21.22

   * - bias power (mW)
     - 0.4
     - 0.316
     - **0.403**
     - 0.317
     - 0.319
     - 0.397
     - 0.321
     - 0.395

   * - trim step (LSB)
     - 0.125
     - 0.121
     - 0.133
     - 0.119
     - 0.126
     - 0.126
     - 0.134
     - 0.119

   * - half-step cell (LSB)
     - 0.0625
     - 0.056
     - 0.065
     - 0.056
     - 0.060
     - 0.060
     - 0.065
     - 0.055

   * - sensor residual, trials near zero (uV)
     - 100
     - -22.0
     - -4.5
     - -5.9
     - -12.1
     - -9.5
     - -8.5
     - -15.3

   * - sensor hold margin (ps)
     - 50
     - 159.9
     - 92.8
     - 127.1
     - 98.7
     - 155.6
     - 166.1
     - 87.9

   * - sensor power enabled (mW)
     - 1 at tt
     - 0.82
     - 1.14
     - 0.87
     - 0.83
     - 1.12
     - 0.80
     - 1.24

   * - sensor power disabled (uW)
     - 1 at tt
     - 0.547
     - -0.378
     - 4.16
     - 0.511
     - 0.737
     - 0.342
     - 8.67

   * - hold memory a
     - 
     - 0.29
     - 0.08
     - 0.14
     - 0.23
     - 0.12
     - 0.29
     - 0.18

   * - sensor decision noise (uV rms, estimate)
     - 60
     - 40.3
     - 27.9
     - 40.7
     - 34.4
     - 32.1
     - 30.5
     - 37.6

   * - settling, full-scale step (ns)
     - 1.5
     - 1.272
     - 0.691
     - 0.956
     - 0.837
     - 1.037
     - 1.162
     - 0.776

   * - sensor decisions at +0.1 and -0.1 LSB
     - 1 and 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0

Every block works at every crossing. The misses, in bold, are the bias generator's settling and VBC ripple and its power at ff with -40 C and 1.98 V. These have the same causes as the corner misses in ``signoff/pending`` and stand there as the row bias_gen-crossings. The ripple is over 2 mV at all seven crossings, where the earlier table, run with 0.3 um switch pairs, had six. The hold margin is 87.9 ps or more and the decision noise 40.7 uV or less everywhere. The clock buffer's delay of 0.21 to 0.38 ns is over the 0.15 ns that the glorz architecture (Blocks) sets at tt, on purpose, as the pending row clock_buffer-delay says. The power budgets of the glorz architecture (Blocks) are set at tt, so the sensor's enabled power at a 1.98 V supply and its leakage at 125 C are shown for the datasheet, not judged; its disabled power at ff with -40 C reads -0.38 uW, within the bench's error of zero, as the sensor note describes at tt. The full-scale step settles in 1.27 ns at ss with 125 C and 1.62 V, the slowest point, because the delay stage of the clock buffer is slowest there.

The calibration bench at the crossings (finding 31):

.. list-table::
   :header-rows: 1
   :widths: 24 26 26 24

   * - Crossing
     - Trim codes of samples 1 to 5 (steps)
     - After calibration, samples 1 to 5 (LSB)
     - Largest (LSB)

   * - ss, 125 C, 1.62 V
     - -2, +1.5, -2, -6, +2
     - -0.006, +0.018, +0.004, +0.014, -0.024
     - 0.024
   * - ff, -40 C, 1.98 V
     - -2.5, +1.5, -2.5, -8.5, +2.5
     - +0.025, -0.017, +0.042, -0.038, -0.040
     - 0.042
   * - ff, 125 C, 1.62 V
     - -2, +1.5, -2.5, -6.5, +2.5
     - +0.008, +0.021, -0.036, -0.011, +0.029
     - 0.036
   * - AVDD 1.62, DVDD 1.98
     - -2.5, +1.5, -2.5, -7, +3
     - -0.022, +0.002, -0.008, +0.017, +0.065
     - 0.065
   * - AVDD 1.98, DVDD 1.62
     - -2.5, +1.5, -2.5, -7, +2.5
     - -0.023, -0.008, -0.009, +0.023, -0.011
     - 0.023
   * - ss, low passives
     - -2.5, +1.5, -2.5, -8, +3
     - +0.004, -0.016, +0.022, -0.028, +0.038
     - 0.038
   * - ff, high passives
     - -2, +1, -2.5, -6.5, +2
     - +0.014, -0.033, -0.031, +0.002, -0.032
     - 0.033

All 35 runs end within 0.065 LSB and take 110 cycles. The largest, sample 5 at AVDD 1.62 V and DVDD 1.98 V, kept +3 where +2.5 would have left about 0.005 LSB, so it ended on the farther of the two nearest codes, inside the 0.1 LSB row. Before the two searches, two unseen draws ended at +0.308 and +0.238 LSB at ff, 125 C, 1.98 V with high passives. There the hold captured the start of the data half, which the fast hold opening and the later data half now keep out (finding 19). The worst crossing is not kept as a row in CI: five more calibration runs would add about 27 CPU minutes, which the budget of 190 minutes does not allow (README, Run times).

Calibration at code 0
---------------------

``make calibration-zero`` runs the calibration bench with every data bit low, at every corner over the same five mismatch samples as the calibration bench, which holds code 255. The hold sees the largest data-half swing of one sign at code 255 and of the other at code 0, so a code that differs between the two would show the data half leaking into the hold (finding 19). The figures at code 255 are those of the CI run that the README names, at code 0 those of a run outside CI on the same revision and the same mismatch draws.

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 19 19

   * - Corner
     - Sample
     - Untrimmed (LSB), code 255 / code 0
     - Trim code (steps), code 255 / code 0
     - After calibration (LSB), code 255 / code 0
     - Verdict
   * - tt
     - 1
     - +0.294 / +0.299
     - -2.5 / -2.5
     - -0.019 / -0.021
     - same code
   * - tt
     - 2
     - -0.190 / -0.187
     - +1.5 / +1.5
     - +0.002 / -0.001
     - same code
   * - tt
     - 3
     - +0.305 / +0.308
     - -2.5 / -2.5
     - -0.004 / -0.009
     - same code
   * - tt
     - 4
     - +0.899 / +0.902
     - -7 / -7
     - +0.025 / +0.022
     - same code
   * - tt
     - 5
     - -0.318 / -0.314
     - +2.5 / +2.5
     - -0.002 / -0.004
     - same code
   * - ss_cold
     - 1
     - +0.342 / +0.343
     - -2.5 / -2.5
     - +0.004 / +0.002
     - same code
   * - ss_cold
     - 2
     - -0.220 / -0.220
     - +1.5 / +1.5
     - -0.016 / -0.018
     - same code
   * - ss_cold
     - 3
     - +0.354 / +0.354
     - -2.5 / -2.5
     - +0.022 / +0.020
     - same code
   * - ss_cold
     - 4
     - +1.039 / +1.040
     - -7.5 / -7.5
     - +0.041 / +0.041
     - same code
   * - ss_cold
     - 5
     - -0.365 / -0.365
     - +3 / +3
     - +0.038 / +0.038
     - same code
   * - ff_hot
     - 1
     - +0.259 / +0.243
     - -2 / -2.5
     - +0.013 / -0.052
     - 0.5 step apart (CHECK)
   * - ff_hot
     - 2
     - -0.152 / -0.168
     - +1.5 / +1.5
     - +0.023 / +0.011
     - same code
   * - ff_hot
     - 3
     - +0.267 / +0.251
     - -2.5 / -2.5
     - -0.031 / -0.041
     - same code
   * - ff_hot
     - 4
     - +0.775 / +0.759
     - -6.5 / -6.5
     - +0.002 / -0.008
     - same code
   * - ff_hot
     - 5
     - -0.262 / -0.278
     - +2.5 / +2.5
     - +0.023 / +0.022
     - same code

Fourteen of the fifteen codes are equal. The one that differs, ff_hot sample 1, differs by the half-step cell, less than the one step that the review asks to mend: at code 0 the search kept -2.5 and ended at -0.052 LSB, where -2 would have left about -0.003 LSB (from the code-255 run's step), so this run ended on the farther of the two nearest codes, inside the 0.1 LSB row. At ff_hot the zero half before calibration sits 0.016 LSB lower with the data at code 0 than at code 255 in every sample, and at most 0.005 LSB apart at tt and ss_cold: the zero half keeps a trace of the data half before it, and both calibrations follow it, so the offsets after calibration at ff_hot differ by about 0.01 LSB as well.

Calibration with the sensor's noise
-----------------------------------

ngspice's devices are silent in a transient, so ``make calibration-noise`` first runs the ``sensor_noise`` bench at the corner and reads ``pin_noise_uv``, the per-cycle noise at the pins that the chain filters down to one search's fresh decision noise. It then runs the calibration bench with that noise added as a differential current at the pins, a new Gaussian value each clock cycle (trrandom), over five mismatch samples a corner with the noise seeds 1 to 5. The noise stored during offset storage is not injected, because it keeps its sign while SWAP reverses the DAC's and the mean of the two searches cancels it. The injected noise stops at CAL_DONE, so the offset after calibration is read without it, while the offset before calibration still carries it. The pin noise was 98.9, 90.6, 114.5 uV rms at tt, ss_cold and ff_hot. The noise-free columns are the calibration bench of the CI run that the README names, on the same samples; the noisy runs were made outside CI on the same revision.

.. list-table::
   :header-rows: 1
   :widths: 14 10 38 38

   * - Corner
     - Sample
     - Without noise: code (steps), after calibration (LSB)
     - With noise: code (steps), after calibration (LSB)
   * - tt
     - 1
     - -2.5, -0.019
     - -2, +0.042
   * - tt
     - 2
     - +1.5, +0.002
     - +1.5, +0.002
   * - tt
     - 3
     - -2.5, -0.004
     - -2.5, -0.005
   * - tt
     - 4
     - -7, +0.025
     - -7, +0.025
   * - tt
     - 5
     - +2.5, -0.002
     - +3.5, +0.124
   * - ss_cold
     - 1
     - -2.5, +0.004
     - -2, +0.070
   * - ss_cold
     - 2
     - +1.5, -0.016
     - +1.5, -0.017
   * - ss_cold
     - 3
     - -2.5, +0.022
     - -2.5, +0.022
   * - ss_cold
     - 4
     - -7.5, +0.041
     - -7.5, +0.041
   * - ss_cold
     - 5
     - +3, +0.038
     - +3.5, +0.104
   * - ff_hot
     - 1
     - -2, +0.013
     - -2, +0.014
   * - ff_hot
     - 2
     - +1.5, +0.023
     - +0.5, -0.098
   * - ff_hot
     - 3
     - -2.5, -0.031
     - -2.5, -0.031
   * - ff_hot
     - 4
     - -6.5, +0.002
     - -6.5, +0.002
   * - ff_hot
     - 5
     - +2.5, +0.023
     - +2.5, +0.023

Thirteen of the fifteen runs end within 0.1 LSB. Sample 5 at tt ends at +0.124 LSB and sample 5 at ss_cold at +0.104 LSB, and the rms over the fifteen is 0.056 LSB. Ten codes are those of the noise-free runs, three moved by half a step and two (tt sample 5 and ff_hot sample 2) by one step. The noise that decides the final code is estimated at 32.7, 29.3 and 39.1 uV rms (0.042, 0.037 and 0.050 LSB; CI run, sensor_noise bench), inside its 60 uV row, and with half a step of quantisation a calibration ends within 0.1 LSB in most draws but not in all. Every run meets the binding 0.5 LSB row four times over. Four searches in place of two would lower that noise by a factor of 1.4 and take about 180 cycles, inside the 200-cycle budget, but CI's calibration runs would grow by about 60% and its pattern runs by about 40%, which takes CI past its CPU budget of 190 minutes (README, Run times), so it was not tried. The spread of these fifteen runs is what the spur at fs sees with noise (Model and transistors, above), and it stands in ``signoff/pending`` beside the INL's share, under fs-spur-stretch.

Recalibration
-------------

``make recalibration`` calibrates five mismatch samples at tt and -40 C, then holds each sample's trim code and measures the zero-half offset with it at 27 C and 125 C, beside a fresh calibration at each temperature. It was run with 0.3 um switch pairs and the single search, before the switch pairs were lengthened to 0.45 um (finding 7) and before the two searches with SWAP, and was not repeated with either.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 12 16 12 18

   * - Sample
     - Temperature (C)
     - Untrimmed (LSB)
     - Own code
     - Own result (LSB)
     - Cold code
     - Cold code held (LSB)
   * - 1
     - -40
     - -0.781
     - +6
     - +0.017
     - +6
     - +0.017
   * - 2
     - -40
     - +1.233
     - -9
     - +0.045
     - -9
     - +0.045
   * - 3
     - -40
     - -0.362
     - +3
     - +0.035
     - +3
     - +0.035
   * - 4
     - -40
     - -0.227
     - +2
     - +0.038
     - +2
     - +0.038
   * - 5
     - -40
     - -0.198
     - +2
     - +0.070
     - +2
     - +0.070
   * - 1
     - 27
     - -0.677
     - +5
     - -0.050
     - +6
     - +0.075
   * - 2
     - 27
     - +1.070
     - -9
     - -0.052
     - -9
     - -0.052
   * - 3
     - 27
     - -0.313
     - +3
     - +0.061
     - +3
     - +0.061
   * - 4
     - 27
     - -0.196
     - +2
     - +0.054
     - +2
     - +0.054
   * - 5
     - 27
     - -0.171
     - +2
     - +0.081
     - +2
     - +0.081
   * - 1
     - 125
     - -0.571
     - +5
     - +0.028
     - +6
     - +0.148
   * - 2
     - 125
     - +0.901
     - -8
     - -0.051
     - -9
     - -0.170
   * - 3
     - 125
     - -0.264
     - +2
     - -0.024
     - +3
     - +0.095
   * - 4
     - 125
     - -0.167
     - +1
     - -0.046
     - +2
     - +0.075
   * - 5
     - 125
     - -0.145
     - +2
     - +0.095
     - +2
     - +0.095

The untrimmed offset shrinks by about a quarter from -40 C to 125 C, so a held code over-corrects as the chip warms. With the code found at -40 C, the offset stays within 0.170 LSB up to 125 C, inside the 0.2 LSB that calibration itself aims at. A code held over the whole 165 C range of the specification therefore stays within 0.5 LSB, and RST_N need not restart calibration after a temperature step. The run covers tt only, so a step at the slow or fast corner is not measured.

From power-up
-------------

``make power-up`` ramps the supplies and IREF from zero in 10 ns and releases reset 152.5 ns later, between two clock edges and past the 150 ns that a chip must wait after power-up. It runs the calibration bench at code 255 with the extracted array and 0.45 um switch pairs at ss_cold and at ss with 125 C and 1.62 V (ss_hot_low), the two corners where the bias settles last, five mismatch samples each. The table below was run with the single search of 85 cycles, before the two searches with SWAP, and was not repeated with them.

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 18 18

   * - Corner
     - Sample
     - Trim code
     - After calibration (LSB)
     - Cycles to CAL_DONE
   * - ss_cold
     - 1
     - +3
     - 0.146
     - 85
   * - ss_cold
     - 2
     - +2
     - 0.037
     - 85
   * - ss_cold
     - 3
     - -5
     - 0.012
     - 85
   * - ss_cold
     - 4
     - -2
     - 0.117
     - 85
   * - ss_cold
     - 5
     - -5
     - 0.017
     - 85
   * - ss_hot_low
     - 1
     - +3
     - 0.184
     - 85
   * - ss_hot_low
     - 2
     - +2
     - 0.080
     - 85
   * - ss_hot_low
     - 3
     - -4
     - 0.013
     - 85
   * - ss_hot_low
     - 4
     - -2
     - 0.035
     - 85
   * - ss_hot_low
     - 5
     - -4
     - 0.016
     - 85

Every sample trims to 0.184 LSB or less, inside the 0.2 LSB of the row zero_offset_from_power_up, so a chip that waits 150 ns after power-up before it releases reset gets the same accuracy as the benches that start with the supplies settled.

Thirty mismatch samples
-----------------------

``make mismatch-30`` runs the linearity bench and the single-point offset bench over 30 mismatch samples at each corner, with the extracted array and 0.45 um switch pairs. The offset bench holds the trim bench's circuit at trim code zero, so its untrimmed offset is the zero-half v_od at DC with every switch gate high.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 16

   * - Figure, 30 samples
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - INL, worst sample (LSB)
     - 0.319
     - 0.371
     - 0.271
     - 1
   * - DNL, worst sample (LSB)
     - 0.268
     - 0.312
     - 0.228
     - 0.75
   * - untrimmed offset, largest (LSB)
     - 0.585
     - 0.677
     - 0.498
     - 1.875 (trim range)
   * - untrimmed offset, standard deviation (LSB)
     - 0.263
     - 0.304
     - 0.223
     - 0.467 (1.4 LSB at 3 sigma)

INL and DNL keep more than half their limits over the 90 samples, and the untrimmed offset meets its 1.4 LSB (3 sigma) budget of the glorz architecture (Blocks) at every corner.
