# Real-number model

The model (`model/glorz_model.sv`) is a real-number SystemVerilog description of the whole DAC, output in LSB of 0.784 mV. It carries what the transistors do in each half cycle, with parameters fitted from block benches at the corner and mismatch sample under test, and it runs the search logic itself, so that its spectra are taken after its own calibration. Icarus Verilog runs it. The spectra of 1,024-cycle records would take hours of ngspice per tone, and the model takes a few seconds.

## Equations

The data half that follows a rising clock edge settles towards the code's level, and the zero half that follows a falling edge settles back towards the zero-half level:

```
D(code) = D0 + sum of segment[s] over the cells that the code turns on
Z(trim) = D0 + sum of split[s] over all 19 cells + trim_offset + trim(TRIM4, magnitude, half step)
v_od(t) = settled + sum over the last four edges of (L_e - L_(e-1)) x h_dir(t - t_e)
h(t)    = 1 - (1 + x) exp(-x), x = (t - delay) / tau, for t > delay
          + bump x y exp(1 - y), y = (t - bump_delay) / bump_tau, for t > bump_delay
```

`segment[s]` is the v_od step of cell s switched on alone from code 0 and `split[s]` is the step when cell s has both switch gates high, so the zero-half level is the sum of every cell's split. The trim array adds its fitted weight for each set bit of the code, with separate weights for each sign. `trim_offset` is what the zero half keeps beyond the sum of the splits at trim code 0. The bump carries the overshoot at the start of each data half (15 to 20% of the step) and the spike at its end (16 to 31% of the step, against the step), which come from the full swing of the switch gates and which set much of the second Nyquist zone. A rising and a falling edge each have their own five shape parameters.

The sensor is modelled as a comparator (`model/offset_comparator.sv`). It retimes STROBE_EN on the falling clock edge, fires on the rising edge that ends the strobe cycle and holds its answer until the logic reads it one edge later, as the transistor sensor does. It compares the zero-half level that the trim leaves, plus its input offset, with zero. The logic bench uses the same comparator.

## Fit

The model bench (`scripts/model.tcl`, the `model` bench in `signoff/glorz.toml`) runs two decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every block comes from the corner and mismatch sample under test and the array from its layout.

| Deck | Analysis | Gives |
|---|---|---|
| `benches/model_levels.inc` | DC over 52 rows: each cell alone, codes 0 and 255, each cell with both gates high, the zero half at trim code 0, and each trim bit alone in both signs | D0, segment[s], split[s], trim weights, superposition check |
| `benches/settling_circuit.inc` with `benches/board.inc` | the settling bench's circuit, whole DAC with reset held, 20.5 ns of full-scale RZ cycles | shape of each edge direction |

The edge shapes are fitted to the averaged, normalised responses after each clock edge with a fixed count of 300 simplex steps, starting from the 10%, 50% and 90% crossings and the largest excursion. The fit error is printed (`shape_error_rise_pct`, `shape_error_fall_pct`) and stays near 1% of the step.

The model then calibrates with the data at code 255, as the calibration bench does, and records six tones of 1,024 cycles at 32 points a cycle, at bins 23, 101, 199, 293, 389 and 487 (4.5 to 95.1 MHz). Each record gives the first zone, with the tone as carrier and spurs from DC to fs/2, and the second zone, with the image at fs minus the tone as carrier and spurs above fs/2 up to and including fs. The worst of the six is printed. The FFT and the SFDR search are in `scripts/spectrum.tcl`, with their tests in `tests/spectrum.test`.

The sensor's input offset is not fitted. The sensor bench costs about 90 s of CPU for each sample, and CI runs the model 30 times (its rows and the planted trim-sign fault). The comparator instead carries the sensor's residual offset budget of 0.1 mV (3 sigma, 0.13 LSB) in one sign. That is near the -116 to +124 uV that the design review reads from the whole DAC's calibration runs, but every sample gets the same sign, so the model's calibrated offset and its spur at fs are on the pessimistic side. It stands in `signoff/pending`.

## Agreement with the transistors

The agreement bench (`scripts/agreement.tcl`) fits the model as above, then runs the 64-sample pattern for 70 cycles on the whole DAC with the extracted array and reset held, so that the trim stays at code 0 as in the model. The model plays the same codes. `agreement.rms_lsb` is the rms difference of the 64 data-half samples, 2.0 ns after each rising edge. `agreement.waveform_rms_lsb` compares every model point of the same 64 cycles, transitions included, with the transistors at the same time after the edge. Its limit of 2.5 LSB is a row of the project's own. Without its bump terms the model reads 4.2 LSB there at tt, so the row fails when the model loses the transition shape.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The model's search ended at trim code 0 whatever the offset | Icarus evaluates an initialiser in the declaration of a variable inside an automatic function once, so the zero-half level lost its base after the first call | variables are declared bare and assigned in the body |
| The trim weights added to nothing | a `+=` rewritten as `level = level + c ? a : b` parsed as `(level + c) ? a : b` | parentheses around the conditional |
| A parameter file was read as all zeros | Icarus mishandles `case` on strings | an `if` chain on the parameter name |
| The agreement compare stopped at the last cycle | the transistor run ended 30 ps before the last model point | the run goes 1.5 ns past the last edge |
