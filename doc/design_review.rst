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
     - ``calibration`` (data at code 255) at every corner over five samples, rows zero_offset and zero_offset_accuracy. ``make calibration-zero`` runs the same two samples at tt with the data at code 0 and compares the trim codes.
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
     - the model run with a 1% load mismatch is not built yet (pending with the model)
   * - 7
     - Minimum-length switches exceed the untrimmed offset budget.
     - moderate
     - Switch pairs are 0.3 um long.
     - ``make mismatch-30``: the untrimmed offset (DC, every gate high) has a standard deviation of 0.51, 0.58 and 0.44 LSB at tt, ss_cold and ff_hot over 30 samples, so 3 sigma is 1.53, 1.74 and 1.32 LSB against the 1.4 LSB budget; the largest of the 90 samples is 1.23 LSB, inside the 1.875 LSB trim range. The budget miss is in ``signoff/pending``.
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
     - KLU, a 200 ps maximum step, resistors in place of the front-end buffers, and a charge tolerance of 1e-13 C in the whole-circuit decks (integration note, CPU time). The search is 85 cycles, ten more than before, because offset storage must outlast the sensor's start-up.
     - first 100 ns of the calibration bench, tt, mismatch seed 3, side by side: 101 s of CPU for the landed deck against 44 s for the new one, 2.3 times less, where a third was asked. The whole CI's CPU time is in the README.
   * - 12
     - The sensor bench does not see what the sensor sees in glorz.
     - moderate
     - The bench runs the sensor with the array, the bias generator, the clock buffer, the latches and the trim array, and sets its inputs through trim codes chosen from the array's own offset.
     - the ``sensor`` rows
   * - 13
     - Full-swing switch gates shape every transition.
     - moderate
     - not built yet: the model that must carry the shape is pending
     - ``signoff/pending`` (model)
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
     - not mended: 40 pF on VBC met the ripple but left the regulator unsettled after a load step at ff_hot (bias generator note). Shielding the bias straps from the common-source trunks in the layout is the next attempt.
     - rows bias_ripple and bias_startup, in ``signoff/pending``
   * - 17
     - In the whole DAC the sensor's residual offset, inferred from the codes and the zero-half v_od at each trial, lies between -116 and -72 uV at tt and 125 C (sample 5) and between +69 and +124 uV at ss_cold (sample 4), 2 to 15 times the sensor bench's figures. With 3 sigma of noise at ff_hot the offset budget reaches 0.53 LSB.
     - moderate
     - not found yet; the calibration rows hold in every noise-free run, and in the noise runs the worst offset is 0.31 LSB
     - ``signoff/pending`` (offset_sensor-residual-in-dac)
   * - 18
     - The unary switch gates are 3.9 kohm of poly contacted at one end, which no simulation includes, because the array is extracted for capacitance only. The zero-half pin capacitance grows with the resistance that holds the gate.
     - minor
     - not mended: the settling row keeps 0.5 ns of margin at ss_cold. Contacting the gates at both ends is the layout's next change.
     - the array's ``pins`` bench
