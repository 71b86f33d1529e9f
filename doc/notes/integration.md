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

### Charge tolerance of 1e-12 C in the calibration and pattern runs

With the chopped search (110 cycles) and the sensor's fast hold clock, CI took 16177 s of CPU on 8 cores (269.6 min as `.ci/run` prints it) against 10631 s before them, over the 190 minutes that CI allows. Runs made side by side on one machine, eight at a time, moved the calibration and pattern decks from 1e-13 C to 1e-12 C:

| Run | Figure | 1e-13 C | 1e-12 C |
|---|---|---|---|
| calibration, tt, samples 1 and 2 | trim code | -2.5, -4 | -2.5, -4 |
| | offset before (LSB) | 0.3508, 0.5129 | 0.3495, 0.5115 |
| | offset after (LSB) | 0.03808, 0.00513 | 0.03926, 0.007195 |
| calibration, ss_cold, samples 1 and 2 | trim code | -3, -4 | -3, -4.5 |
| | offset before (LSB) | 0.4056, 0.5913 | 0.4050, 0.5912 |
| | offset after (LSB) | -0.00041, 0.0503 | 0.00289, -0.0158 |
| | CPU time of the two tt runs (s) | 943 | 588 |
| pattern, tt | worst sample (LSB) | 0.1076 | 0.1062 |
| | fitted offset (LSB) | -0.0011 | -0.0171 |
| | power (mW) | 10.05 | 10.05 |
| | CPU time (s) | 644 | 446 |

The untrimmed offsets move by under 0.6 uV and the calibrated ones by under 1.3 uV where the code holds. At ss_cold, sample 2, the search ended a half step lower: its two candidate codes lie on either side of +0.017 LSB, and one of its ten decisions met an input within the solver's own error of the sensor's threshold. Both results lie within the 0.1 LSB row. The same change was tried and not kept on three other decks: in the sensor bench (1e-14 to 1e-13 C) the hold margin moved by 12 ps and the disabled power from 0.98 to 0.35 uW, and in the model's sensor fit (1e-13 to 1e-12 C) the fitted trials moved by 0.4 LSB; a 200 ps maximum step in the sensor bench moved its hold margin by 25 ps.

The agreement bench's transistor run, which is the pattern run with calibration held in reset, keeps 1e-13 C. At 1e-12 C its figures moved at tt from 0.1383 to 0.1521 LSB rms on the 64 samples and from 1.659 to 1.583 LSB rms over whole cycles, and in a CI run the whole-cycle figure at ss_cold read 2.553 LSB against the 2.5 LSB row of the project's own (2.009 at 1e-13 C), so the change was undone. A 200 ps maximum step in that run as well had moved the whole-cycle figure at ss_cold to 2.192 LSB.

Two more cuts change no figure. The model's levels deck no longer creates the clock buffer and the 20 latches (model note, Mismatch samples), which took it from 44 to 25 s of CPU at tt in a hand run, because the idle latches cost its DC sweep a dynamic gmin stepping at every one of its 52 points. The sensor bench reloaded the circuit with `reset` for each of its three operating points; each load takes about 17 s of CPU, most of it in ngspice's front end (a `perf` profile of a parse showed 43% of the time in string comparison). The first load now serves the first operating point, and zero-volt sources in series with TRIM3 and TRIM4, raised by `alter`, set the other two codes, so a run loads the circuit three times, not six. Its figures are those of the old deck to the printed digit (tt, samples 1 and 2; ff_hot, samples 1 to 3, where only the redefined kickback moved).

With these changes the CI run of the README took 9632 s (160.5 min) of CPU as `.ci/run` prints it, against 10631 s (177.2 min) for the run before the chopped search. A CI run of the commit before it, which differed only in the agreement bench's charge tolerance, printed 196.8 min on the same machine, so one machine's figure moves by a fifth from run to run.

