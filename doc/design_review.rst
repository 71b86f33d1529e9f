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
     - The VBC regulator and lvt mirrors bring the bias's settling to 96 to 101 ns with the drawn array. Reset must be released at least 150 ns after the supplies and IREF are up, so that storage, which runs 180 ns from reset release, starts after the bias has settled.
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
     - Reset must be released at least 150 ns after the supplies and IREF are up, which covers the bias's settling at every corner and crossing (127 ns at most), so the sensor always starts from a settled bias.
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

Crossings
---------

``make crossings`` runs each block's shortest testbench once, without mismatch, at seven crossings of the specification's ranges (``signoff/extra/crossings.toml``). The table was run with 0.3 um switch pairs, before they were lengthened to 0.45 um (finding 7), and was not repeated with them. Every bench uses the extracted array except the unit bench, whose probes on the drains inside the array exist only in the schematic. Supplies are AVDD and DVDD, passives are the kit's resistor and capacitor corners.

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
     - 0.183
     - 0.112
     - 0.150
     - 0.128
     - 0.167
     - 0.193
     - 0.122
   * - clock duty error (%)
     - 2.5
     - 0.01
     - 0.07
     - 0.05
     - 0.03
     - 0.05
     - 0.13
     - 0.04
   * - clock power (mW)
     - 1.2
     - 0.49
     - 0.73
     - 0.52
     - 0.74
     - 0.48
     - 0.46
     - 0.79
   * - latch clock to output (ns)
     - 0.45 at ss_cold
     - 0.144
     - 0.066
     - 0.113
     - 0.080
     - 0.116
     - 0.125
     - 0.084
   * - latch power (mW)
     - 0.06
     - 0.031
     - 0.045
     - 0.033
     - 0.045
     - 0.030
     - 0.030
     - 0.051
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
     - 148
     - 135
     - 141
     - 137
     - 159
     - 121
     - 190
   * - unit output resistance (Mohm), schematic
     - 10
     - 166
     - 145
     - 228
     - 191
     - 148
     - 142
     - 230
   * - bias settling (ns)
     - 100
     - **126.7**
     - 46.9
     - **113.0**
     - **106.0**
     - 62.4
     - **102.4**
     - 77.5
   * - VBC ripple (mV)
     - 2
     - **2.15**
     - **2.13**
     - **2.26**
     - **2.16**
     - **2.06**
     - 1.69
     - **2.38**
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
     - 0.132
     - 0.119
     - 0.125
     - 0.126
     - 0.134
     - 0.119
   * - half-step cell (LSB)
     - 0.0625
     - 0.056
     - 0.064
     - 0.055
     - 0.060
     - 0.060
     - 0.065
     - 0.055
   * - sensor decisions at +0.1 and -0.1 LSB
     - 1 and 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
   * - sensor power enabled (mW)
     - 1 at tt
     - 0.77
     - 1.05
     - 0.81
     - 0.78
     - 1.04
     - 0.74
     - 1.14
   * - sensor power disabled (uW)
     - 1 at tt
     - 0.34
     - -0.14
     - 3.39
     - 0.65
     - 0.81
     - 0.12
     - 7.39
   * - sensor noise (uV rms, estimate)
     - 60
     - 58.9
     - 50.6
     - **69.2**
     - 53.2
     - 53.9
     - 46.8
     - **60.9**
   * - settling, full-scale step (ns)
     - 1.5
     - 0.98
     - 0.55
     - 0.72
     - 0.67
     - 0.81
     - 0.92
     - 0.58

Every block works at every crossing. The misses, in bold, are the bias generator's settling and VBC ripple, its power at ff with -40 C and 1.98 V, and the sensor noise at the fast hot crossings. These have the same causes as the corner misses in ``signoff/pending`` and stand there as rows of their own (bias_gen-crossings, offset_sensor-crossings). The power budgets of the glorz architecture (Budgets) are set at tt, so the sensor's enabled power at a 1.98 V supply and its leakage at 125 C are shown for the datasheet, not judged. The sensor's disabled power of -0.14 uW at ff with -40 C is printed as the bench measured it, as a mean over 5 ns of the supply power, and its sign was not looked into.

Calibration with the sensor's noise
-----------------------------------

ngspice's devices are silent in a transient, so ``make calibration-noise`` first runs the ``sensor_noise`` bench at the corner and reads the noise per cycle at the pins that the chain filters down to the decision noise. It then runs the calibration bench with that noise added as a differential current at the pins, a new Gaussian value each clock cycle (trrandom), five mismatch samples a corner with the noise seeds 1 to 5. The pin noise was 90.2 uV rms at ss_cold, for a decision noise of 39.7 uV, and 149.7 uV rms at ff_hot, for 69.2 uV, which misses its 60 uV row and was injected as it is. The table below was run with 0.3 um switch pairs. The same run with 0.45 um switch pairs (pin noise 89.6 and 149.4 uV rms) ends with at most 0.116 LSB at ss_cold and 0.225 LSB at ff_hot over the five samples, and its per-sample table was not written out here.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 14 22

   * - Corner
     - Sample
     - Untrimmed (LSB)
     - Trim code
     - After calibration (LSB)
   * - ss_cold
     - 1
     - -0.742
     - +6
     - +0.164
   * - ss_cold
     - 2
     - +1.154
     - -10
     - +0.006
   * - ss_cold
     - 3
     - -0.362
     - +3
     - +0.040
   * - ss_cold
     - 4
     - -0.239
     - 0
     - -0.314
   * - ss_cold
     - 5
     - -0.110
     - +1
     - +0.033
   * - ff_hot
     - 1
     - -0.541
     - +5
     - +0.228
   * - ff_hot
     - 2
     - +0.822
     - -8
     - +0.178
   * - ff_hot
     - 3
     - -0.280
     - +3
     - +0.082
   * - ff_hot
     - 4
     - -0.197
     - +1
     - -0.202
   * - ff_hot
     - 5
     - -0.009
     - +1
     - +0.126

Every sample stays within the specification's 0.5 LSB, and three of the ten exceed the 0.2 LSB that every noise-free run meets, the worst by 0.31 LSB. Sample 4 at ss_cold ended at trim 0 for an untrimmed -0.239 LSB, so its sign decision went the wrong way. The offsets after calibration are averages over zero halves that carry the injected noise as well.

Recalibration
-------------

``make recalibration`` calibrates five mismatch samples at tt and -40 C, then holds each sample's trim code and measures the zero-half offset with it at 27 C and 125 C, beside a fresh calibration at each temperature. It was run with 0.3 um switch pairs, before they were lengthened to 0.45 um (finding 7), and was not repeated with them.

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

``make power-up`` ramps the supplies and IREF from zero in 10 ns and releases reset 152.5 ns later, between two clock edges and past the 150 ns that a chip must wait after power-up. It runs the calibration bench at code 255 with the extracted array and 0.45 um switch pairs at ss_cold and at ss with 125 C and 1.62 V (ss_hot_low), the two corners where the bias settles last, five mismatch samples each.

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
