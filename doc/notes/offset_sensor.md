# Offset sensor

The offset sensor decides the sign of the DAC's zero-half differential offset. Its hold capacitors track the output pins late in each zero half, two resistively loaded nfet stages amplify the held difference, and a StrongARM latch fires on the rising CLKD edge that ends a strobe cycle. An SR latch keeps the answer on DECISION until the next firing. Every part is in one schematic, `cells/offset_sensor.sch`.

## Ports

| Port | Direction | Use |
|---|---|---|
| INP | in | OUTN of the DAC |
| INN | in | OUTP of the DAC |
| CLKD | in | buffered DAC clock |
| SENSE_EN | in | enables clock, bias and delay |
| AUTOZERO | in | offset storage request from the search logic |
| STROBE_EN | in | strobe request from the search logic |
| IBSENSE | in | 20 uA sourced into an nfet diode |
| DECISION | out | 1 (DVDD) when V(INP) > V(INN) |
| AVDD, AVSS | supply | hold, preamplifier, StrongARM and switch drivers |
| DVDD, DVSS | supply | clock gating, retiming latches and the SR latch |

## Track and hold

Each side holds on a 1 pF cap_mim_m3_1 returned to AVDD. The pins sit near AVDD - 0.1 V, so every switch is a pfet with its gate driven from AVDD. Each side has a series pair with its midpoint pulled to AVDD while holding, so the data-half swing sees only an off switch into an AC ground. Tracking starts when a current ramp from the bias crosses an inverter threshold, about 1.2 ns after CLKD falls at tt (1.0 ns at ff_hot, 1.6 ns at ss_cold), and ends at the next rising edge through a dedicated NAND gate, so the hold opens about 0.2 ns after CLKD rises.

While offset storage is active, the INP-side hold capacitor tracks INN through its own switch (MSELX). The pedestal of the hold switches is then the same in both states and is removed with the preamplifier offsets. A dummy switch (MSELY) keeps both pins and both midpoints equally loaded.

## Preamplifier and offset storage

Both stages are nfet pairs in weak inversion with res_high_po loads. A pfet mirror supplies part of each branch current (30 of 80 uA in stage 1, 20 of 40 uA in stage 2), so the resistors can be larger for the same 0.55 V drop and each stage keeps a gain above 8 at ff_hot. The stage 2 inputs are reset to a 0.1 V replica of the input common mode, and the StrongARM inputs are reset to AVDD.

The sensor retimes AUTOZERO on falling CLKD edges and again on the following rising edge. Stage 2 input storage ends on the falling edge, and the StrongARM input storage and the input selection end on the next rising edge. Storage therefore ends at the same point of the clock cycle where the StrongARM later fires, so any periodic disturbance of the held inputs is stored and cancelled.

## StrongARM and DECISION

STROBE_EN is sampled by a latch that is transparent while CLKD is low. The StrongARM clock is CLKD gated by that sample, delayed by a few gates so that it fires after the hold has opened. Inverters isolate the StrongARM outputs from the SR latch, so both outputs see the same load whatever the stored state.

When SENSE_EN is low the clock is stopped, IBSENSE is pulled to AVSS and the pfet bias is pulled to AVDD, so no bias current flows.

## Results

The `sensor` testbench runs one decision at +0.2 LSB and one at -0.2 LSB with a +100 mV data-half swing in every cycle. You run it, and the noise testbench, from the project root with `signoff sim signoff/glorz.toml sensor --corner tt` (then `ss_cold` and `ff_hot`). The noise figures are estimates from `.noise` with the preamplifier in its amplify state, integrated from 1 MHz to 10 GHz at the StrongARM input and divided by the 1 MHz gain, plus sqrt(2kT/C) of the hold capacitors.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| decision at +0.2 LSB | 1 | 1 | 1 | 1 |
| decision at -0.2 LSB | 0 | 0 | 0 | 0 |
| gain of stage 1 | 10.9 | 15.6 | 9.2 | 8 at ff_hot |
| gain of stage 2 | 12.7 | 15.7 | 9.6 | 8 at ff_hot |
| residual offset, nominal (uV) | 8.4 | -20 | 2.2 | 100 at 3 sigma |
| kickback on held inputs (uV) | 34 | 229 | 81 | 39 |
| hold feedthrough (uV) | 16 | 216 | 30 | 39 |
| power enabled (mW) | 0.72 | 0.61 | 0.90 | 1 |
| power disabled (uW) | 3.4 | 2.8 | 36 | 1 |
| preamplifier noise estimate (uV rms) | 71 | 56 | 99 | |
| hold kT/C (uV rms) | 91 | 80 | 105 | |
| total noise estimate (uV rms) | 116 | 98 | 144 | 60 |

Note that the ss_cold gains are taken from the held inputs while the testbench's data edge races the opening hold, so the per-stage split at that corner is not reliable. The noise testbench gives a chain gain of 210 there. The residual offset is nominal only, since no mismatch samples have been run.

## Known limits

The noise estimate misses its budget at every corner. The kT/C of two 1 pF hold capacitors alone is 91 uV rms at tt, and the `.noise` figure also counts part of the same switch noise, so the sum is pessimistic. Reaching 60 uV needs about 2.5 pF per side, which slows tracking through the pin switches.

Kickback and feedthrough are within budget at tt, and over it at ss_cold and ff_hot, because the testbench's data swing starts 0.15 ns after CLKD at ss_cold while the hold opens about 0.2 ns after CLKD. Power when disabled exceeds 1 uW from leakage (3.4 uW at tt, 36 uW at ff_hot).

## Design notes

**Preamplifier offset storage did not settle.** The stage 1 output drives the storage capacitor directly while stage 2 is reset, so its time constant was R x C = 18 kohm x 0.8 pF, about 15 ns, against 20 ns of storage. The stored value kept drifting after release. The stage currents were doubled with the resistors halved, and the storage capacitors were reduced to 0.5 pF and 0.2 pF, which gives about 5 ns.

**The SR latch made the StrongARM remember its last answer.** With NAND gates on the StrongARM outputs, one output saw a conducting stack and more gate capacitance depending on the stored state. The -0.2 LSB decision came out as 1. Equal inverters now separate the StrongARM from a NOR latch.

**The inverter delay line spread too far over corners.** Long-channel inverter chains gave 2 ns at tt and would close the tracking window at ss_cold. A bias-current ramp on a small capacitor now sets the delay. It first gated the ramp with a series pfet whose source node dumped its charge at each release, which again widened the spread. The current source now stays on and an nfet sinks its current while CLKD is high.

**The hold switches tracked too slowly.** With 6 um pfets, the two switches in series had about 1 kohm and 1.5 ns against a 1.4 pF load, so the hold reached only 60% of a new input each cycle. Switches of 20 um give about 0.8 ns.

**The hold opened after the data swing arrived.** The gated clock fanned out to the latches, the delay and the switch gates, so the hold opened 0.2 to 0.5 ns after CLKD. A separate NAND gate of CLKD and SENSE_EN now drives only the switch gates.

**The pin switches had different gate edges.** The INN side took its gate from a two-input NAND and the INP side from three-input NANDs. This left a differential pedestal on the hold capacitors. All three pin switches now use matching three-input NANDs.
