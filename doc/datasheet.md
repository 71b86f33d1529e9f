# glorz datasheet

glorz is an 8-bit, 200 MS/s return-to-zero current-steering DAC on SKY130 for the IF transmit path of an automotive V2X transceiver. It sinks 4.00 mA full scale from a doubly terminated 50 ohm differential load, so one LSB is 15.69 uA or 0.784 mV of differential output. The output returns to zero in every clock-low half, because each cell's latch drives both of its switch gates high there. After reset the IP calibrates the offset of that zero half by itself, in 110 clock cycles, to within a few hundredths of an LSB, and then holds its trim code.

```
 CLK ──┬─► clock_buffer ──CLKD, CLKM──► rz_latch x20 ──DP/DN──► current_array ──┬──► OUTP, OUTN
       │   D_T[14:0], D_B[3:0] ──►                            ▲ VBN, VBC   │
       │   IREF ──► bias_gen ─────────────────────────────────┘            │
       │               └── IBSENSE ──┐   trim_array (zero half only) ◄─────┤
       │                             │        ▲ TRIM[4:0], ZERO            │
       └────────────────────────► offset_sensor ◄──────────────────────────┘
 RST_N ──► trim_search ◄── DECISION ──┘   SENSE_EN, AUTOZERO, STROBE_EN ──► sensor;  CAL_DONE ──► pin
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.62 to 1.98 V: current array, bias, trim sources, sensor |
| DVDD, DVSS | supply | digital supply, 1.62 to 1.98 V: clock buffer, latches, trim drivers, search logic |
| CLK | in | 200 MHz, 50% duty, CMOS levels on DVDD |
| D_T0 to D_T14 | in | thermometer bits, one for each unary cell of 16 LSB |
| D_B0 to D_B3 | in | binary bits of weight 1, 2, 4 and 8 |
| RST_N | in | active low; asserting it restarts calibration |
| IREF | in | reference current, 62.75 uA sourced into the pin; full scale is 255/4 x IREF |
| OUTP, OUTN | out | current outputs into the board's load |
| CAL_DONE | out | high once the trim code is final |

A data bit of 1 sinks its cell's current from OUTP, so v_od = V(OUTN) - V(OUTP) rises with the code, from -100 mV at code 0 to +100 mV at code 255.

## Load and termination

Each output needs 50 ohm to AVDD and a 100 ohm differential load (the transformer's 50 ohm referred to the line), with up to 1 pF on each pin. The pins then sit 50 to 150 mV below AVDD.

The two 50 ohm loads must match to 0.1%. Calibration nulls the offset of the zero half, but a load mismatch offsets both halves alike, so the trim moves it into the data half and it appears as a spur at fs. A 1% mismatch offsets both halves by 0.64 LSB. The model run with that mismatch (`make load-mismatch`, nominal devices at each corner, run on an earlier revision and not rerun on this one) gave a first-zone SFDR of 46.2 to 47.3 dBc, a second-zone SFDR of 38.2 to 39.2 dBc and a spur at fs of -41.6 to -42.4 dBc, so both SFDR limits failed. At 0.1% the offset is 0.06 LSB, below the calibration's own residual. The OUTP and OUTN wiring of the drawn array differs by 1.2 fF.

## Timing

| Parameter | Value | Note |
|---|---|---|
| Clock | 200 MHz, 50% duty | the data half is CLK high, the zero half CLK low |
| Data setup, hold at the pins | 0.3 ns, 0.2 ns at most | data are captured at the rising CLK edge and appear in the data half that follows it; the latches capture 0.09 ns after the CLK pin's edge at tt (0.12 ns at ss_cold; clock bench, schematic, the run that the clock buffer note names), and the latch bench captures every bit with data that change 0.2 ns after the edge at every corner (row latch_capture, CI run, schematic) |
| Output sample instant | 2.0 ns after the rising CLK edge | the switch gates move at most 0.37 ns after the edge at tt (0.51 ns at ss_cold): the clock buffer's delay plus the latch's clock to output, each the slower of its two edges (clock and latch benches, schematic, the runs that their notes name); the full-scale step settles to 1 LSB within 1.16 ns at ss_cold (CI run, settling bench, extracted array) |
| RST_N release after power-up | at least 150 ns after the supplies and IREF are up | the power-up runs release RST_N 152.5 ns after the supplies and IREF and trim to within 0.184 LSB (design review, From power-up, run before the two searches) |
| Calibration | 110 cycles from RST_N release to CAL_DONE | the data may carry any code meanwhile; the calibration runs hold code 255, and runs at code 0 reach the same code within a half step (design review, Calibration at code 0) |
| Recalibration after a temperature step | not needed within -40 to 125 C | a code found at -40 C leaves at most 0.170 LSB up to 125 C (`make recalibration`, tt only, with 0.3 um switch pairs) |

RST_N is asynchronous. It clears the trim code at once, and the search logic releases its reset two clock edges after the pin rises. During calibration the output still follows the data, and only the zero half moves by the trial trim codes, by at most 1.875 LSB.

## Performance

Figures come from the CI run that the README names (`signoff run signoff/glorz.toml` and `signoff run signoff/current_array.toml` on a clean clone). The current array is simulated from its extracted layout and every other block from its schematic. Rows with mismatch take the worst of five fixed-seed samples at each corner (ten for INL and DNL). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives) and ff_hot (1.98 V, 125 C, low passives). The model runs the transistors' own mismatch samples, with the sensor offset fitted on each.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Pattern, worst data-half sample against the ideal line | 0.5 LSB | 0.106 | 0.148 | 0.084 | transistors, extracted array | pattern |
| Full-scale step settled to 1 LSB | 1.5 ns | 0.907 | 1.157 | 0.776 | extracted array | settling |
| INL, untrimmed | 1 LSB | 0.273 | 0.318 | 0.232 | transistors, extracted array | linearity |
| DNL, untrimmed | 0.75 LSB | 0.180 | 0.208 | 0.153 | transistors, extracted array | linearity |
| Zero-half offset after calibration | 0.5 LSB (0.1 of the project's own) | 0.025 | 0.041 | 0.031 | transistors, extracted array | calibration |
| Zero-half offset before calibration (largest sample) | printed | 0.899 | 1.039 | 0.775 | transistors, extracted array | calibration |
| Cycles from reset release to CAL_DONE | 200 | 110 | 110 | 110 | transistors, extracted array | calibration |
| SFDR, DC to fs/2, DC bin excluded | 48 dBc | 57.7 | 56.3 | 59.0 | model | model |
| SFDR, fs/2 to fs | 42 dBc (50 stretch) | 54.7 | 55.4 | 53.9 | model | model |
| Spur at fs after calibration | -60 dBc stretch | **-57.8** | **-58.6** | **-57.1** | model | model |
| Model against transistors, 64 data-half samples | 0.3 LSB rms | 0.138 | 0.140 | 0.157 | model and extracted array | agreement |
| Same over whole cycles, transitions included | 2.5 LSB rms | 1.66 | 2.01 | 1.56 | model and extracted array | agreement |
| Total power at 200 MS/s | 18 mW at tt | 10.05 | | | transistors, extracted array | pattern |

The spur at fs is met in 12 of the 15 model samples. In sample 3 of each corner the data half's mean over the tone's codes sits 0.10 to 0.13 LSB from zero, from the array's static INL, and the zero half is nulled against zero, not against that mean (design review, finding 28). DC is printed apart from the spurs, at -57.7 dBc or lower. The search logic, routed on sky130_fd_sc_hd (`make flow-bench`, 269 cells, 2527 um2), has 0.210 ns of setup slack at the slow corner and 0.120 ns of hold slack at the fast corner, each with a 5% derate, and no routing, DRC or antenna violation.

![SFDR against output frequency](sfdr_vs_frequency.png)

SFDR of the six test tones and their images in the model run with the least margin, ss_cold sample 3 of the CI run. Each record is 1,024 cycles at 32 points a cycle.

![Spectrum of one tone](tone_spectrum.png)

The 19.7 MHz tone of the same run, up to fs, with DC, the spur at fs and the worst spur of each zone marked. The image at 180.3 MHz is the second zone's carrier.

![INL and DNL](inl_dnl.png)

INL and DNL of mismatch sample 1 at tt in the CI run's linearity bench, untrimmed, from the 19 segment levels of the transistors.

![Current array layout](current_array_layout.png)

The current array as drawn in Magic (10965 um2): 255 unit sources and cascodes in a 16 x 16 common-centroid grid with a ring of dummies, and the 19 switch pairs (`make layout-picture`). It passes DRC and LVS and is simulated extracted in every row above.

![Routed search logic](search_logic_layout.png)

The search logic routed by the stock OpenROAD flow (`make flow-picture`).

The plots are drawn by `scripts/datasheet_figures.tcl` (`make datasheet-figures`) from the CI run's records.

## Power by block

| Block | Power at tt (mW) | Run |
|---|---|---|
| Output current, 4.00 mA drawn from AVDD at 1.8 V through the load | 7.2 | hand calculation, not a run |
| Bias generator, sensor bias on | 0.36 | CI run, bias bench |
| Clock buffer, latch clock inputs included | 0.79 | clock bench (clock buffer note) |
| 20 RZ latches at 0.041 mW | 0.82 | latch bench (RZ latch note) |
| Offset sensor while calibrating, largest of five samples | 0.99 | CI run, sensor bench |
| Offset sensor after CAL_DONE, largest of five samples | 0.0003 | CI run, sensor bench |
| Whole DAC, larger of the calibration and pattern windows | 10.05 | CI run, pattern bench |

The clock bench is not run in CI, and its figure comes from the run that its note names; the latch bench runs in CI for its capture row, and its power figure is the note's.

## Calibration accuracy and sensor noise

The trim is a signed array of 0.125 LSB steps over plus or minus 1.875 LSB, with a half-step cell. The search runs twice, the second time with the sensor's inputs exchanged ahead of its hold, and keeps the mean of the two codes in half steps, which removes the sensor's own offset, its hold path included. In the CI run every calibration ends within 0.041 LSB of zero. The largest untrimmed offset of the CI run's 15 samples is 1.039 LSB (ss_cold, sample 4, trim code -7.5). Over 30 samples a corner, on the circuit before the chopped search, the untrimmed offset has a 3 sigma of 0.79, 0.91 and 0.67 LSB at tt, ss_cold and ff_hot (`make mismatch-30`, extracted array), inside the range.

The noise that decides the code is an estimate from `.noise` on the schematic plus kT/C of the hold capacitors, because ngspice's devices are silent in a transient: 32.7, 29.3 and 39.1 uV rms at tt, ss_cold and ff_hot (CI run, sensor_noise bench), against a budget of 60 uV. It counts the hold's memory from cycle to cycle and the mean of the two searches. With the per-cycle noise injected as a seeded random current at the pins, 15 runs (five seeds at each corner, `make calibration-noise`) end within 0.124 LSB, 0.056 LSB rms, against the 0.5 LSB limit; 13 of them end within 0.1 LSB (design review, Calibration with the sensor's noise; runs outside CI on the revision of the CI run).

The real-number model's comparator carries the sensor offset fitted on each corner and sample, and the model's trim code equals the transistors' in 13 of 15 samples (design review, Model and transistors).

## Known limits

These stand in `signoff/pending` with their recorded attempts:

- VBC ripples by 2.45, 2.03 and 2.83 mV against a 2 mV budget, and the bias bench, without the trim array's load, settles in 101.1 ns at ss_cold against 100 ns.
- The array's output pins read 302 fF at ss_cold against a 0.3 pF budget.
- The stretch spur at fs is missed in three of 15 model samples, by up to 2.9 dB, from the array's static INL (above).
- The clock buffer's delay is 0.27 ns at tt against the plan's 0.15 ns, on purpose, so that the sensor's hold opens before the data half; the data pins' timing is unchanged.
