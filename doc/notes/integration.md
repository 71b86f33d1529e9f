# Integration notes

These notes cover failures met once the blocks ran together in the top cell `glorz`, and in the benches around it. Block failures are in each block's own note.

## Time step held at the print step

The first whole-circuit runs took about 4.3 s of CPU per ns of transient. ngspice caps the internal step at the `.tran` print step unless a maximum step is given, so every run crawled at 5 to 10 ps. The transient benches now give a 50 ps maximum step. The settling bench's samples at 2 ns and its zero-half means agree with the 5 ps run within 1 uV, and its settling time within 1 ps, while the run is about three times faster.

## vlnggen output name

vlnggen names its shared library after the first `.v` source. With SystemVerilog sources it finds none and writes a file named `.so`. The Makefile renames it to `build/logic/trim_search.so`.

## Trim step

The trim unit was first drawn as an array unit with four times its length (3/6), for a quarter of the unit current. At the array's overdrive the current does not scale as 1/L, and the step came out at 0.151 LSB. A length of 7.3 um gives 0.126 LSB at tt, 0.134 at ss_cold and 0.119 at ff_hot (the `trim` bench).

## Sensor decisions in the whole circuit

The sensor's first cut decided correctly in its own bench, but in the whole DAC every strobe read 1, so the search always ended at code -15. Saving the sensor's inner nodes in a 150 ns run of the whole circuit showed that the held inputs drifted by 3.4 mV over each +100 mV data half, that the hold opened 130 ps after CLKD while the fast latches had already moved the output, and that offset storage loaded only one pin. The sensor was reworked (its note has the details), and its clock now comes from the CLK pin, ahead of the clock buffer, so that the hold opens before the latches move the output.

## Gain step at CAL_DONE

The pattern bench missed its row with a worst sample of 0.511 LSB. The per-sample error was a gain error that appeared at CAL_DONE: the full-scale error was 0.05 LSB while the sensor was enabled and 0.36 LSB after it was disabled. The first-cut sensor left its select switches closed while disabled, so the hold path and its clamp loaded both pins. The reworked sensor opens the select switches while SENSE_EN is low.

## Sensor offset over mismatch

With mismatch samples, the sensor bench decided 0 for a +0.2 LSB input in two of five samples at tt, although the StrongARM input then held +12 to +15 mV. Widening the StrongARM's pairs made it worse. The cause was the StrongARM's firing charge, which pulled the second stage's storage nodes down and erased the stored offset before the latch decided. Source followers now drive the StrongARM, and the sensor rows hold over five samples at every corner (the sensor's note has the details).

## CPU time of the whole-circuit benches

The calibration and pattern runs dominate CI. Almost all of their time goes into evaluating about 1,400 transistors at every time point, and the time points cluster in the few hundred picoseconds after each clock edge. Four changes to the decks cut the cost, none of them to the circuit:

- KLU in place of the sparse solver.
- A maximum step of 200 ps in place of 50 ps.
- Resistors in place of the 19 kit buffers that hold the data in the calibration runs, and that drive it from the d_source bridges in the pattern run. The buffers only added devices to every time point, and in the pattern run they also added their own switching power to the DVDD figure.
- A charge tolerance of 1e-13 C for the time step in place of 1e-14 C. The default is met first by the many small gate nodes, so it set about half of the time points. Changing `trtol`, `itl4`, `bypass`, the print step or the integration method made no difference, or a worse one.

The figures before and after, from runs made side by side on one machine with the same circuit (the drawn array, five other blocks as in the previous landing):

| Run | Figure | Old deck | New deck |
|---|---|---|---|
| calibration, tt, mismatch seed 1, sparse and 50 ps against KLU, 200 ps and 1e-13 C | offset before (LSB) | -0.67668 | -0.67688 |
| | offset after (LSB) | -0.05284 | -0.05227 |
| | trim code | +5 | +5 |
| | CPU time (s) | 510 | 214 |
| pattern, tt, all four changes | worst sample (LSB) | 0.1706 | 0.1679 |
| | power (mW) | 9.56 | 9.52 |
| | CPU time (s) | 1004 | 303 |

Each figure moves by less than a tenth of its margin. The pattern's power falls by 0.05 mW because the bench's own buffers no longer draw from DVDD. The kit buffers draw mismatch too, so with mismatch on, a deck with and one without them simulate different samples; the driver change is therefore compared on the pattern run, which has no mismatch.
