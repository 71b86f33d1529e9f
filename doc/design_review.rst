Design review
=============

The glorz architecture was reviewed before any circuit was drawn, by reading and hand calculation, and fixed where a reviewer could show a failing case. A second review of the architecture added five cases. This table keeps each case with what was done about it and the run that covers it. Figures name the testbench and the corner; every one comes from the schematic netlists.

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
     - Tracking runs from about 1 ns after the sensor's clock falls until it rises. The hold switches are series pairs with a quiet midpoint. The sensor's clock is taken ahead of the clock buffer, so the hold opens before the latches move the output.
     - ``calibration`` (code 255) and ``calibration_zero`` (code 0), tt, two mismatch samples: both reach trim codes -2 and -9, and leave 0.016 and 0.088 LSB (``signoff sim signoff/glorz.toml calibration_zero --corner tt --samples 2``, row zero_offset_code0)
   * - 2
     - The StrongARM fires one edge late and a decision reads the previous comparison.
     - serious
     - The sensor retimes STROBE_EN and AUTOZERO on the falling clock edge, the latch fires on the rising edge that ends the strobe cycle, and DECISION is read one edge later (11 cycles a decision). Bridges carry explicit 50 ps edges and delays.
     - ``logic`` bench (its sensor model has the same one-edge latency): 0 failures. ``calibration`` at ss_cold and ff_hot, five samples each in the CI run: at most 0.348 and 0.096 LSB after calibration (row zero_offset)
   * - 3
     - One resistively loaded preamplifier cannot reach a gain of 50.
     - serious
     - Two resistively loaded nfet stages, each storing its output offset on cap_mim_m3_1.
     - ``sensor`` bench, rows sensor_gain_first and sensor_gain_second: 10.4 and 12.7 at tt, 10.4 and 15.9 at ss_cold, 8.8 and 9.5 at ff_hot. Row sensor_residual over five samples a corner: at most 43, 34 and 68 uV
   * - 4
     - Quarter-LSB steps, sensor residual and noise exceed 0.5 LSB.
     - serious
     - Sign-and-magnitude trim with 0.125 LSB steps, a majority of three strobes on the last two bits.
     - ``trim`` bench: 0.126 LSB a step at tt, monotonic over all 32 codes (``signoff sim signoff/glorz.toml trim --corner tt``). ``sensor_noise``: an estimate of 115 uV rms at tt from ``.noise`` and kT/C, over the 60 uV budget and listed in ``signoff/pending``
   * - 5
     - Trim cells leave the pins on the edge that opens the hold switches.
     - serious
     - The trim array's zero-half signal comes from an rz_latch with D tied high, so it moves with the main cells.
     - ``trim`` bench (0.134 LSB a step at ss_cold, 0.119 at ff_hot); ``calibration`` at every corner
   * - 6
     - Trimming a board or wiring mismatch moves it into an fs spur.
     - moderate
     - The trim is not claimed to absorb load mismatch; termination must match to 0.1%.
     - the model run with a 1% load mismatch is not built yet (pending with the model)
   * - 7
     - Minimum-length switches exceed the untrimmed offset budget.
     - moderate
     - Switch pairs are 0.3 um long.
     - ``calibration`` prints offset_before_lsb (row zero_offset_untrimmed): at most 1.22, 1.37 and 1.05 LSB at tt, ss_cold and ff_hot over five samples in the CI run, inside the trim range of 1.875 LSB. The 30-sample run is not built yet and is listed in ``signoff/pending``
   * - 8
     - CI runs past its 30-minute aim.
     - moderate
     - The calibration bench stops soon after CAL_DONE, benches limit the time step to 50 ps, faults aim at short benches.
     - the CI run's time, in the README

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
     - not built yet
     - A run that calibrates cold and measures hot is listed in ``signoff/pending``.
   * - 4
     - The noise budget assumes a vote that the first three decisions do not get.
     - still open
     - The estimate is 115 uV rms at tt, so even the 60 uV budget of the glorz architecture (Blocks) is not reached. Neither a quieter sensor nor a vote on every decision (181 cycles) is built. Listed in ``signoff/pending``.
   * - 5
     - The fast, hot, low-supply crossing is never run.
     - not built yet
     - The crossings (ff at 125 C with both supplies at 1.62 V, AVDD 1.98 V with DVDD 1.62 V, and the others of the glorz architecture, Corners) are listed in ``signoff/pending``.
