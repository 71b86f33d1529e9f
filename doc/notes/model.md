# Real-number model

The model (`model/glorz_model.sv`) is a real-number SystemVerilog description of the whole DAC, output in LSB of 0.784 mV. It carries what the transistors do in each half cycle, with parameters fitted from transistor decks at the corner and mismatch sample under test, and it runs the search logic itself against a modelled offset sensor, so that its spectra are taken after its own calibration. Icarus Verilog runs it. The spectra of 1,024-cycle records would take hours of ngspice per tone, and the model takes a few seconds.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | DAC clock; the data half follows the rising edge, the zero half the falling edge |
| rst_n | in | search logic reset, active low |
| code[7:0] | in | data code, captured at the rising edge |
| sample | in | each rising edge updates vod_lsb |
| vod_lsb | out | v_od in LSB at the last sample strobe |
| trim[4:0], trim_half | out | trim code from the search logic |
| cal_done | out | high once the code is final |

The model reads its parameters from the file named by `+parameters=`. The model bench writes that file (`model.params`) in each run folder.

## Equations

The data half that follows a rising clock edge settles towards the code's level, and the zero half that follows a falling edge settles back towards the zero-half level:

```
D(code) = D0 + sum of segment[s] over the cells that the code turns on
Z(trim) = D0 + sum of split[s] over all 19 cells + trim_offset + trim(TRIM4, magnitude, half step)
v_od(t) = settled + sum over the last four edges of (L_e - L_(e-1)) x h_dir(t - t_e)
h(t)    = 1 - (1 + x) exp(-x), x = (t - delay) / tau, for t > delay
          + bump x y exp(1 - y), y = (t - bump_delay) / bump_tau, for t > bump_delay
```

`segment[s]` is the v_od step of cell s switched on alone from code 0 and `split[s]` is the step when cell s has both switch gates high, so the zero-half level is the sum of every cell's split. The trim array adds its fitted weight for each set bit of the code, with separate weights for each sign. `trim_offset` is what the zero half keeps beyond the sum of the splits at trim code 0. The bump carries the overshoot at the start of each data half and the spike at its end, which come from the full swing of the switch gates and set much of the second Nyquist zone. A rising and a falling edge each have their own five shape parameters.

The sensor is modelled as a comparator (`model/offset_comparator.sv`). It retimes STROBE_EN on the falling clock edge, fires on the rising edge that ends the strobe cycle and holds its answer until the logic reads it one edge later. It decides on (SWAP ? -Z : Z) + o, where Z is the zero-half level that the trim leaves and o is the sensor's input offset in its own frame, fitted as described below. The logic testbench uses the same comparator.

## Fit

The model bench (`scripts/model.tcl`, the `model` bench in `signoff/glorz.toml`) runs two decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every block comes from the corner and mismatch sample under test and the array from its layout.

| Deck | Analysis | Gives |
|---|---|---|
| `benches/model_levels.inc` | DC over 52 rows with KLU: each cell alone, codes 0 and 255, each cell with both gates high, the zero half at trim code 0, and each trim bit alone in both signs | D0, segment[s], split[s], trim weights, superposition check |
| `benches/model_circuit.inc`, first run | the whole DAC wired as in the top cell, sensor off, 20.5 ns of full-scale RZ cycles with the settling bench's time step | shape of each edge direction |
| `benches/model_circuit.inc`, second run | offset storage for 24 cycles from a settled operating point, then two trials of the trim code at code 255, with the calibration bench's time step settings (chgtol of 1e-13 C, 200 ps maximum step) | sensor offset o |

The edge shapes are fitted to the averaged, normalised responses after each clock edge with a fixed count of 300 simplex steps. The fit error is printed (`shape_error_rise_pct`, `shape_error_fall_pct`) and stays near 1% of the step.

The model then calibrates with the data at code 255, as the calibration bench does, and records six tones of 1,024 cycles at 32 points a cycle, at bins 23, 101, 199, 293, 389 and 487 (4.5 to 95.1 MHz). The FFT and the SFDR search are in `scripts/spectrum.tcl`, with their tests in `tests/spectrum.test`.

| Figure | Definition |
|---|---|
| `sfdr_nyquist1_dbc` | tone against the largest other bin from bin 1 to fs/2; DC is left out |
| `sfdr_nyquist2_dbc` | image at fs minus the tone against the largest other bin above fs/2, up to and including fs |
| `fs_spur_dbc` | bin at fs against the tone |
| `dc_dbc` | bin 0 against the tone |
| `toneN_data_mean_lsb` | static data-half level averaged over the tone's 1,024 codes |
| `offset_after_ideal_sensor_lsb` | zero half after a second calibration with o = 0 |

The first four are printed for every tone (`tone101_sfdr_nyquist1_dbc` and so on) and as the worst of the six.

You run the model at one corner while working, and at every corner and sample with the make targets that read its runs:

```
signoff sim signoff/glorz.toml model --corner tt --samples 2 -j 2 --out build/sim-model
make model-runs JOBS=3
make fs-floor
make model-samples SPEC=build/signoff/glorz/spec
```

`make model-runs` runs the model into `build/model-runs` once and reuses that folder until you remove it, or reads the spec folder named by `MODEL_RUNS`.

## Mismatch samples

ngspice draws mismatch per device in the order in which the netlist creates devices. The top cell creates the array, the bias generator and the trim array first, then the clock buffer, the 20 latches, the sensor and the kit buffers of the search logic. The levels deck creates only the first three, and the whole-circuit deck of the fit all of them, in that order, before anything else that draws mismatch. Sample N of the model is then sample N of the calibration, pattern and agreement benches.

This was checked by parsing each deck with `listing e` at tt with seed 1 and comparing the `delvto` of every MOS device with the calibration deck's. Note that the draws also change with `ngbehavior`, so a deck run by hand must use the sign-off run's start-up file (`SPICE_USERINIT_DIR` set to the run's `spice` folder).

| Deck | MOS devices of the top cell compared | Equal |
|---|---|---|
| levels deck before the top cell's order | 758 (array, bias, trim array) | 0 |
| levels deck, with the clock buffer and latches created first in both | 1,162 (clock buffer, latches, array, bias, trim array) | 1,162 |
| levels deck, with the array, bias and trim array created first in both (this revision) | 758 | 758 |
| whole-circuit deck of the fit (this revision) | 1,516 (every MOS device of the top cell) | 1,516 |

The latches and clock buffer left the levels deck because they cost its DC sweep a dynamic gmin stepping at every one of its 52 points: in a hand run at tt, sample 1, the deck took 44 s of CPU with them, idle, and 25 s without.
| whole-circuit deck | 1,473 (the above, sensor and kit buffers) | 1,473 |

With the draws shared, the model's untrimmed offsets reproduce the calibration bench's. You compare every sample with `make model-samples`, which prints the model's untrimmed offset, trim code and offset after calibration beside the calibration bench's figures from the sign-off run in `SPEC` (default `build/signoff/glorz/spec`). Over the 15 runs of `make model-runs` below, against a calibration run of the same circuit before the chopped search was merged (`signoff sim signoff/glorz.toml calibration` at the three corners with five samples, extracted array), the untrimmed offsets differ by 0.0007 LSB rms and at most 0.0011 LSB. The trim codes differ there because the model runs the chopped search and that calibration run the single search. With the single search run in the model on the same parameter files, 12 of the 15 codes are equal:

| Run | Untrimmed, model | Untrimmed, transistors | Code, model | Code, transistors | After, model | After, transistors |
|---|---|---|---|---|---|---|
| tt 1 | -0.2171 | -0.2182 | +2 | +2 | +0.0327 | +0.0322 |
| tt 2 | -0.1974 | -0.1976 | +2 | +2 | +0.0533 | +0.0526 |
| tt 3 | +0.5672 | +0.5673 | -5 | -5 | -0.0595 | -0.0597 |
| tt 4 | +0.3354 | +0.3364 | -2 | -2 | +0.0819 | +0.0820 |
| tt 5 | +0.5642 | +0.5652 | -5 | -5 | -0.0644 | -0.0641 |
| ss_cold 1 | -0.2516 | -0.2515 | +2 | +3 | +0.0142 | +0.1457 |
| ss_cold 2 | -0.2279 | -0.2287 | +2 | +2 | +0.0390 | +0.0368 |
| ss_cold 3 | +0.6561 | +0.6569 | -5 | -5 | -0.0112 | -0.0123 |
| ss_cold 4 | +0.3886 | +0.3889 | -3 | -2 | -0.0152 | +0.1169 |
| ss_cold 5 | +0.6532 | +0.6543 | -5 | -5 | -0.0162 | -0.0172 |
| ff_hot 1 | -0.1843 | -0.1850 | +2 | +2 | +0.0526 | +0.0517 |
| ff_hot 2 | -0.1684 | -0.1681 | +2 | +2 | +0.0692 | +0.0690 |
| ff_hot 3 | +0.4823 | +0.4826 | -4 | -4 | +0.0065 | +0.0057 |
| ff_hot 4 | +0.2847 | +0.2848 | -3 | -2 | -0.0741 | +0.0451 |
| ff_hot 5 | +0.4792 | +0.4800 | -4 | -4 | +0.0031 | +0.0017 |

In the three runs that differ, the transistors' sensor decided the last trial, on the half step, the other way. That takes an offset at least 11 uV (ss_cold 1), 19 uV (ss_cold 4) and 6 uV (ff_hot 4) beyond the fitted one, in the direction of the fit's known storage error. At ss_cold, sample 1, the code +3 needs -60.1 uV or less, and the fit reads -48.8 uV after 24 cycles of storage and -60.3 uV after 36.

## Sensor offset

The sensor's offset is fitted in the model bench, at each corner and sample, with the sensor tracking the real pins, so that it includes the hold path, which offset storage does not see. The two trial codes are those whose static zero-half levels lie nearest to -0.06 and +0.06 LSB. At each trial the fit reads the settled zero-half v_od over the last nanosecond before the firing edge and the StrongARM input (follow_p - follow_n) at that edge, and interpolates the StrongARM input to zero. The offset is minus the v_od at which it crosses zero. DECISION must agree with the StrongARM input wherever the latter exceeds 20 mV, and it is read just before the next rising edge, where the logic reads it, because the StrongARM takes up to 2 ns to resolve at ff_hot.

| Figure | Meaning |
|---|---|
| `sensor_offset_lsb`, `sensor_offset_uv` | o, added to the held level in the sensor's frame |
| `sensor_gain` | StrongARM input over v_od between the trials |
| `sensor_trial_low_lsb`, `sensor_trial_high_lsb` | settled zero-half v_od of each trial |
| `sensor_latch_low_mv`, `sensor_latch_high_mv` | StrongARM input at each firing |
| `sensor_decision_low`, `sensor_decision_high` | DECISION of each trial |

The run below (`make model-runs`, model fitted from the extracted array and the other blocks' schematics) gives these offsets. The model used to carry +0.1275 LSB (+100 uV) in every sample.

| Corner | Offsets of samples 1 to 5 (uV) | Gain from the pins to the StrongARM |
|---|---|---|
| tt | -11.7, -7.9, +2.6, -48.1, +45.0 | 1156 to 1989 |
| ss_cold | -48.8, -30.7, +9.1, -21.2, -19.9 | 1441 to 3529 |
| ff_hot | -14.6, -25.2, +4.5, +17.1, -24.6 | 746 to 991 |

The fit has three known errors. Storage from the operating point settles with a time constant near 50 ns at ss_cold and 20 ns elsewhere, and the fit stores for 24 cycles where the logic stores for 36, to save CPU time. On sample 1 the offset after 16, 24 and 36 cycles reads -29.0, -48.8 and -60.3 uV at ss_cold, and it moves by about 3.5 uV from 16 to 36 cycles at tt and ff_hot. The time step settings move the offset by up to 20 uV, which is why the trials use the calibration bench's settings. The fit runs with SWAP low only, and the comparator takes the same offset with SWAP high.

## Spur at fs

The spur at fs is the zero-half level against the data half's mean over the tone's codes. A difference of x LSB between the two halves reads 20 log10(x) - 40 dBc against a full-scale RZ tone. `make fs-floor` prints, for every run of `make model-runs`, the zero half after calibration, each tone's data-half mean and its spur at fs, and splits the difference between the halves of the tone farthest from the zero half into three shares:

- the static INL over the tone's codes, minus the data-half mean;
- the trim step, the zero half that a calibration with an ideal sensor leaves;
- the sensor, the rest of the zero half after calibration.

The data-half mean is the same for all six tones of a sample, because the codes of an odd-bin tone over 1,024 samples are the same set. Table from `make model-runs` (model), worst tone of each run:

| Run | Trim code | INL | Trim step | Sensor | Difference | Static estimate (dBc) | Model (dBc) |
|---|---|---|---|---|---|---|---|
| tt 1 | +1.5 | +0.0103 | -0.0316 | 0 | -0.0214 | -73.4 | -72.9 |
| tt 2 | +1.5 | -0.1087 | -0.0134 | 0 | -0.1221 | -58.3 | -57.8 |
| tt 3 | -4.5 | +0.0008 | +0.0053 | 0 | +0.0062 | -84.2 | -83.7 |
| tt 4 | -3.0 | -0.0078 | +0.0215 | -0.0651 | -0.0513 | -65.8 | -65.4 |
| tt 5 | -4.5 | +0.0481 | +0.0013 | 0 | +0.0494 | -66.1 | -65.7 |
| ss_cold 1 | +2.0 | +0.0121 | -0.0531 | +0.0673 | +0.0262 | -71.6 | -71.3 |
| ss_cold 2 | +2.0 | -0.1257 | -0.0313 | +0.0702 | -0.0867 | -61.2 | -60.9 |
| ss_cold 3 | -5.0 | +0.0011 | +0.0565 | -0.0677 | -0.0100 | -80.0 | -79.6 |
| ss_cold 4 | -3.0 | -0.0089 | +0.0527 | -0.0679 | -0.0241 | -72.4 | -72.1 |
| ss_cold 5 | -5.0 | +0.0560 | +0.0525 | -0.0687 | +0.0398 | -68.0 | -67.8 |
| ff_hot 1 | +1.5 | +0.0086 | -0.0101 | 0 | -0.0015 | -96.5 | -96.0 |
| ff_hot 2 | +1.5 | -0.0926 | +0.0046 | 0 | -0.0880 | -61.1 | -60.5 |
| ff_hot 3 | -4.5 | +0.0006 | -0.0485 | 0 | -0.0479 | -66.4 | -65.9 |
| ff_hot 4 | -2.5 | -0.0068 | -0.0107 | 0 | -0.0175 | -75.1 | -74.7 |
| ff_hot 5 | -4.0 | +0.0407 | -0.0525 | +0.0556 | +0.0438 | -67.2 | -66.7 |

The worst spur at fs is -57.8 dBc (tt, sample 2), 2.2 dB above the stretch row's -60 dBc, and it is the only run that misses the row. The static INL over the tone's codes sets it: the data-half mean of sample 2 is -0.109 LSB at tt, -0.126 LSB at ss_cold and -0.093 LSB at ff_hot, which alone read -59.3, -58.0 and -60.7 dBc, so a zero half nulled exactly to zero would miss the row at tt and ss_cold. The trim step's remainder is at most 0.057 LSB. The two searches of the logic cancel the sensor offset, so the sensor's share is zero in 8 of the 15 runs. In the other seven it is about one half step (0.056 to 0.070 LSB), where the offset moves one search across a decision threshold. In five of those it makes the zero half smaller, and at ss_cold, sample 2, it moves the zero half towards the data half's mean, which keeps that spur under -60 dBc by chance. The model's spur lies 0.3 to 0.5 dB above the static estimate, from the edge shapes. A calibration that aims at the data half's mean over the signal, or a smaller INL, would be needed to meet -60 dBc in every sample.

## Agreement with the transistors

The agreement bench (`scripts/agreement.tcl`) fits the model's levels and edge shapes as above, then runs the 64-sample pattern for 70 cycles on the whole DAC with the extracted array and reset held, so that the trim stays at code 0 as in the model. The model plays the same codes. `agreement.rms_lsb` is the rms difference of the 64 data-half samples, 2.0 ns after each rising edge. `agreement.waveform_rms_lsb` compares every model point of the same 64 cycles, transitions included, with the transistors at the same time after the edge. Its limit of 2.5 LSB is a row of the project's own. Without its bump terms the model reads 4.2 LSB there at tt, so the row fails when the model loses the transition shape.

## CPU time

One model run at tt, sample 1, took these CPU times on this machine, each deck run alone:

| Part | Before | Now |
|---|---|---|
| levels deck | 66 s (sparse solver) | 40 s (KLU, clock buffer and latches added) |
| steps | 25 s | 17 s |
| sensor storage and trials | none | 60 s |
| Icarus, fits and FFTs | about 15 s | about 15 s |
| whole run | about 106 s | about 132 s |

The 15 runs of `make model-runs` took 2,122 s of CPU, 141 s a run, one at a time while two calibration runs shared the machine.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The model's search ended at trim code 0 whatever the offset | Icarus evaluates an initialiser in the declaration of a variable inside an automatic function once, so the zero-half level lost its base after the first call | variables are declared bare and assigned in the body |
| The trim weights added to nothing | a `+=` rewritten as `level = level + c ? a : b` parsed as `(level + c) ? a : b` | parentheses around the conditional |
| A parameter file was read as all zeros | Icarus mishandles `case` on strings | an `if` chain on the parameter name |
| The agreement compare stopped at the last cycle | the transistor run ended 30 ps before the last model point | the run goes 1.5 ns past the last edge |
| The rise time constant read 63 ps in place of 46 ps | the calibration bench's charge tolerance of 1e-13 C, tried for the steps, takes larger time steps across the edges | the steps run with the default charge tolerance and 50 ps steps |
| The rise delay read 4 ps early and its overshoot 2% high | the sensor was on during the steps and loads the pins | SENSE_EN is low for the steps and raised by `alter` for the trials |
| Each operating point took up to 60 s of source stepping | the sensor enable was a behavioural source multiplying two nodes | plain voltage sources, changed between the runs by `alter` |
| Seven of 15 runs stopped at the DECISION check | DECISION was read 1 ns after the firing edge, before the StrongARM had resolved at ff_hot and in two ss_cold samples | DECISION is read just before the next edge |
