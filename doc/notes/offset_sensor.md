# Offset sensor

The offset sensor decides the sign of the DAC's zero-half differential offset. Its hold capacitors track the output pins late in each zero half, two resistively loaded nfet stages amplify the held difference, and a StrongARM latch fires on the rising clock edge that ends a strobe cycle. An SR latch keeps the answer on DECISION until the next firing. Every part is in one schematic, `cells/offset_sensor.sch`.

## Ports

| Port | Direction | Use |
|---|---|---|
| INP | in | OUTN of the DAC |
| INN | in | OUTP of the DAC |
| CLKD | in | DAC clock, taken from the CLK pin ahead of the clock buffer |
| SENSE_EN | in | enables the clock, the bias and the track delay |
| AUTOZERO | in | offset storage request from the search logic |
| STROBE_EN | in | strobe request from the search logic |
| IBSENSE | in | 20 uA sourced into an nfet diode |
| DECISION | out | 1 (DVDD) when V(INP) > V(INN) |
| AVDD, AVSS | supply | hold, preamplifier, StrongARM and switch drivers |
| DVDD, DVSS | supply | clock gating, retiming latches and the SR latch |

## Track and hold

Each side holds on a 1 pF cap_mim_m3_1 returned to AVDD. The pins sit near AVDD - 0.1 V, so every switch is a 20 um pfet with its gate driven from AVDD. Each side has a select switch from its pin to a midpoint and a series switch from the midpoint to the hold capacitor. While the series switch is open, a clamp switch ties the midpoint to `clamp_reference`, a 10 kohm replica of the pin level (AVDD - 0.1 V). The off series switch then has almost no voltage across it, so it neither leaks nor passes the data-half swing.

The sensor's clock must come from the CLK pin, ahead of the clock buffer, because the array moves the output 0.2 to 0.35 ns after that pin. A NAND of CLKD and SENSE_EN feeds one NAND that drives both series gates, so the hold is open about 0.11 ns after the pin edge at tt (0.15 ns at ss_cold). Tracking starts when a current ramp from the bias crosses an inverter threshold, 0.95 ns after the falling pin edge at tt, 1.34 ns at ss_cold and 0.81 ns at ff_hot. At ss_cold the array has returned to zero about 0.8 ns after the pin edge. When SENSE_EN is low, the ramp is held at AVSS and every switch stays open.

## Preamplifier and offset storage

Both stages are nfet pairs in weak inversion with res_high_po loads. A pfet mirror supplies part of each branch current (30 of 80 uA in stage 1, 20 of 40 uA in stage 2), so the resistors can be larger for the same 0.55 V drop and each stage keeps a gain above 8 at ff_hot. The stage 2 inputs are reset to a 0.1 V replica of the input common mode, and the follower inputs ahead of the StrongARM are reset to AVDD.

During offset storage the select switches stay open and the clamp switches stay closed, so both hold capacitors track `clamp_reference` through the same series switches as in normal tracking. Both pins then see exactly the same load, and the series-switch pedestal is stored with the preamplifier offsets. The clamp switches are as wide as the select switches, so the held difference settles as fast during storage as during tracking.

The sensor retimes AUTOZERO on falling clock edges and again on the following rising edge. Stage 2 input storage ends on the falling edge, and the StrongARM input storage and the change from clamp to pins end on the next rising edge, while the hold is open.

## StrongARM and DECISION

The StrongARM is driven through a pair of nfet source followers (8/1, 10 uA each from IBSENSE units, 0.1 pF on each output), so its inputs sit near 0.95 V at tt and 1.15 V at ff_hot. The followers isolate the storage nodes from the latch. When the StrongARM fires, its input pair draws its channel charge from whatever drives the gates. Without the followers, that charge came through CSTORE2 from the stage 2 outputs, pulled both of them down by about 0.6 V and changed the stored stage 2 offset. The input pair is 8/1, so the followers and the pair together give about 2 mV (1 sigma).

STROBE_EN is sampled by a latch that is transparent while the clock is low. The StrongARM clock is the clock gated by that sample, delayed by a few gates so that it fires after the hold has opened. Inverters isolate the StrongARM outputs from the SR latch, so both outputs see the same load whatever the stored state.

When SENSE_EN is low the clock is stopped, IBSENSE is pulled to AVSS and the pfet bias is pulled to AVDD, so no bias current flows, the followers' included.

## Results

The `sensor` testbench drives the clock pin through 50 ohm and loads it with the project's clock buffer. The data-half swing of +100 mV starts 0.2 ns after the pin edge at every corner and returns to zero 0.65 ns after the falling edge. It runs one decision at +0.2 LSB and one at -0.2 LSB. You run it, and the noise testbench, from the project root with `signoff sim signoff/glorz.toml sensor --corner tt --samples 5` (then `ss_cold` and `ff_hot`). The nominal run and five fixed-seed mismatch samples are made at each corner. The noise figures are estimates from `.noise` with the preamplifier in its amplify state, integrated from 1 MHz to 10 GHz at the StrongARM input and divided by the 1 MHz gain, plus sqrt(2kT/C) of the hold capacitors.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| decision at +0.2 LSB, 5 samples | 1 | 1 | 1 | 1 |
| decision at -0.2 LSB, 5 samples | 0 | 0 | 0 | 0 |
| StrongARM input at +0.2 LSB, smallest of 5 samples (mV) | 14.6 | 16.4 | 7.2 | |
| hold open after the pin edge (ps) | 113 | 147 | 103 | 200 |
| tracking start after the falling pin edge (ns) | 0.95 | 1.34 | 0.81 | 0.8 at ss_cold |
| gain of stage 1 | 10.4 | 10.4 | 8.8 | 8 |
| gain of stage 2 | 12.7 | 15.9 | 9.5 | 8 |
| residual offset, nominal (uV) | -4.7 | -14.5 | -1.5 | |
| residual offset, largest of 5 samples (uV) | 42.8 | 34.0 | 67.5 | 100 |
| held error at the strobe, +0.2 LSB input (uV) | -6.2 | -20.5 | -3.2 | |
| kickback peak on held inputs, nominal (uV) | 4.1 | 5.1 | 17.5 | 39 |
| kickback peak on held inputs, largest of 5 samples (uV) | 156 | 149 | 170 | 39 |
| kickback left 2 ns after firing, nominal (uV) | 0.7 | 2.8 | 1.1 | 39 |
| hold feedthrough over a data half, nominal (uV) | 3.3 | 6.9 | 15.6 | 39 |
| zero-half v_od shift, tracking (uV) | 1.0 | 2.4 | 0.6 | 39 |
| zero-half v_od shift, storage (uV) | 0.0 | 0.0 | 0.0 | 39 |
| power enabled (mW) | 0.78 | 0.66 | 0.96 | 1 |
| power disabled (uW) | 6.8 | 6.7 | 12 | 1 |
| preamplifier noise estimate (uV rms) | 70 | 55 | 95 | |
| hold kT/C (uV rms) | 91 | 80 | 105 | |
| total noise estimate (uV rms) | 115 | 97 | 142 | 60 |

The residual is the mean StrongARM input of the two opposite decisions divided by the chain gain. The held error is a loss of gain of a few percent (13% at ss_cold, where the tracking window is shortest), not an offset.

In the whole DAC at tt (calibration at code 255, one mismatch sample), the held difference at the end of tracking is -576 uV against a zero-half v_od of -587 uV, it moves by 40 uV over a data half, and the sign decision at 145 ns is correct. Tracking moves the zero-half v_od by 4 uV and storage by less than 1 uV, compared with the sensor disabled.

## Known limits

The noise estimate misses its budget at every corner. The kT/C of two 1 pF hold capacitors alone is 91 uV rms at tt, and the `.noise` figure also counts part of the same switch noise, so the sum is pessimistic. Reaching 60 uV needs about 2.5 pF per side, which slows tracking through the pin switches.

With mismatch, the kickback figure exceeds 39 uV in every sample (23 to 170 uV). Most of it is not kickback. It is the differential pedestal that the series switches leave on the hold capacitors when they open, just before the StrongARM fires, and it ends up in the figure because the figure is referred to the held value before the hold opens. The pedestal also appears during offset storage, so most of it is stored with the preamplifier offsets. The part that is not stored, because stage 1 is still settling when stage 2 storage ends on a falling edge, appears to be most of the residual offset, which reaches 67 uV at ff_hot in the sample with the largest pedestal.

Power when disabled exceeds 1 uW from leakage (6.8 uW at tt, 12 uW at ff_hot). The followers add 20 uA when enabled, 0.04 mW at tt and 0.05 mW at ff_hot.

## Design notes

**Preamplifier offset storage did not settle.** The stage 1 output drives the storage capacitor directly while stage 2 is reset, so its time constant was R x C = 18 kohm x 0.8 pF, about 15 ns, against 20 ns of storage. The stored value kept drifting after release. The stage currents were doubled with the resistors halved, and the storage capacitors were reduced to 0.5 pF and 0.2 pF, which gives about 5 ns.

**The SR latch made the StrongARM remember its last answer.** With NAND gates on the StrongARM outputs, one output saw a conducting stack and more gate capacitance depending on the stored state. The -0.2 LSB decision came out as 1. Equal inverters now separate the StrongARM from a NOR latch.

**The inverter delay line spread too far over corners.** Long-channel inverter chains gave 2 ns at tt and would close the tracking window at ss_cold. A bias-current ramp on a small capacitor now sets the delay, and an nfet sinks the ramp current while the clock is high. A wider ramp source does not shorten the delay, because the ramp capacitance grows with it.

**The pin switches had different gate edges.** The first cut drove the INN side from a two-input NAND and the INP side from three-input NANDs, which left a differential pedestal on the hold capacitors. Both select switches now share one gate net, as do both series switches.

**The held inputs drifted in the data half.** In the whole DAC the held difference moved from +0.5 mV to +3.9 mV while the data half showed +100 mV. The midpoints were pulled to AVDD, 0.1 V above the hold nodes, so the off series pfets conducted in subthreshold, and a 1 um clamp could not hold the midpoints against the select switches. The midpoints are now clamped by 20 um switches to a replica of the pin level, and the drift in the whole DAC is 40 uV.

**The hold did not settle between data halves.** Every data half left an error of a few mV, and tracking removed only 80 to 90% of it. With the drift removed, the held value now starts each window within a few percent of the pin difference.

**The hold opened after the array had moved.** The switch gates were driven from the buffered clock and opened 0.2 ns after it, while the array moves the output about 0.2 ns after the pin. The sensor's clock now comes from the CLK pin, and two gates drive the series switches, which open 0.10 to 0.15 ns after the pin edge.

**Offset storage loaded INN only.** Both hold capacitors tracked INN during storage, which moved the zero-half v_od by 0.45 mV, and asymmetric pin loading during tracking moved it by 0.11 mV. During storage the select switches now stay open and the hold capacitors track the clamp reference, so both pins see the same load in every phase.

**The clock kept toggling when disabled.** The first hold driver was an inverter on the clock pin, which switched 40 um of gate every cycle after calibration. It is now a NAND with SENSE_EN.

**Storage left 20 uV of input on the hold.** With 4 um clamp switches the hold capacitors settled toward the clamp reference with a 3 ns time constant, so storage ended with part of the last trial's input still held. The clamp switches are now as wide as the select switches.

**The StrongARM's firing charge erased the stored stage 2 offset.** With mismatch, two of five samples at tt decided 0 for +0.2 LSB although the StrongARM input read +12 to +15 mV. The inner nodes of a failing sample showed why. When the tail switch closed, the 16/1 input pair drew about 0.18 pC of channel charge through CSTORE2. That charge pulled the StrongARM inputs down by 0.8 V and the stage 2 outputs down by 0.6 V, which pushed stage 2 out of its operating point. The 45 mV output offset that stage 2 had stored on CSTORE2 collapsed to 4 mV, and the StrongARM input went from +16 mV to -18 mV before the latch had decided. Source followers now drive the StrongARM, with 0.1 pF on their outputs, and the input pair is 8/1. The disturbance at the StrongARM input during firing is now 2 to 4 mV in the worst samples, and every sample decides correctly at every corner.
