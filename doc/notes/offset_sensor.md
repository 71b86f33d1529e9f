# Offset sensor

The offset sensor decides the sign of the DAC's zero-half differential offset. Two 2 pF capacitors track OUTN and OUTP late in each zero half and hold them through the data half. Three resistively loaded nfet stages amplify the held difference, and each stage's output offset is stored on a series capacitor during offset storage. Source followers drive a StrongARM latch that fires on the rising clock edge that ends a strobe cycle, and an SR latch keeps the answer on DECISION until the next firing. After each firing the sensor clears its hold and its two slow stages, so every trial starts from zero whatever the previous trial's input was. Every part is in one schematic, `cells/offset_sensor.sch`.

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

Each side has a select switch from its pin to a midpoint, a series switch from the midpoint to the hold capacitor, and a clamp switch that ties the midpoint to `clamp_reference`, a 10 kohm replica of the pin level, while the side is not tracking. All are pfets with L = 0.15 um, because the pins sit near AVDD - 0.1 V. The select and series switches are 30 um wide, so the hold leaves about 0.2 of its error per cycle at tt and 0.35 at ss_cold. The hold capacitors are returned to AVDD.

Tracking starts when a current ramp from the bias crosses an inverter threshold, 1.12 ns after the falling CLK edge at tt and 1.54 ns at ss_cold. The clamp switches open one gate ahead of the select switches. Had they closed together, the midpoint would divide the pin difference for a moment and the held difference would lose part of itself at every tracking start. The hold opens through two gates from the CLK pin, 115 ps after the pin edge at tt, 152 ps at ss_cold and 103 ps at ff_hot.

## Preamplifier and offset storage

Stage 1 is a 160/0.5 nfet pair in weak inversion (gm/Id near 22 at tt) under two lvt cascodes whose gates sit at AVDD. The cascodes keep the Miller charge of the wide pair off the hold capacitors. Each branch carries 80 uA, 50 uA of it from pfet bleeders, so the 13 kohm loads drop 0.4 V and the stage gain is 15 to 25.

Stages 2 and 3 are 10/0.5 nfet pairs at 40 uA with bleeders. Stage 2 has 52 kohm loads and 0.25 pF on each output, and this node sets the noise bandwidth of the chain (about 15 MHz). Stage 3 has 26 kohm loads and a gain of 4.6 to 7.5, and its small load drop limits the swing that reaches the followers.

The storage capacitors are 1 pF after stage 1 and 0.2 pF after stages 2 and 3. The inputs of stages 2 and 3 are reset to `reference`, 0.25 V below AVDD. The follower inputs are reset through nfets to `latch_reference`, an lvt nfet diode near 0.4 V. At these levels no storage node swings past a rail during a large trial, which matters at ff_hot, where a node above AVDD loses charge through the junction of its reset switch.

While AUTOZERO is high, the select switches stay open and the clamp switches stay closed, so both hold capacitors track `clamp_reference` through the series switches with the same clocking as in normal tracking. The pedestal that the series switches leave when they open is therefore stored with the offsets. The stage 2 inputs are released on a falling edge, and the stage 3 and follower inputs on the next rising edge.

## StrongARM and DECISION

The StrongARM is driven through lvt pfet source followers (32/1, 10 uA each), so its nfet input pair (16/1) sits near 1.0 to 1.2 V at every corner and regenerates well within a data half. When the StrongARM fires, its pair draws its channel charge from the followers, not from the storage nodes. Equal inverters separate the StrongARM from a NOR latch that drives DECISION.

The followers and the StrongARM together have an offset of 4.1 mV at tt, 4.4 mV at ss_cold and 4.0 mV at ff_hot, at 1 sigma. These figures come from a 30-sample fixed-seed Monte Carlo of that part of the schematic alone, run by hand at each corner with a bisection on its input and not run in CI. The sensor testbench refers the 3-sigma value, 13.3 mV, to the input through the gain it measures at the strobe.

## Clearing between trials

The sensor samples STROBE_EN on a falling edge, fires on the next rising edge, and carries the request to the following rising edge and then to the following falling edge. From that falling edge, 2.5 ns after the firing, to the falling edge after the read edge, the hold capacitors are shorted and do not track, and the outputs of stages 1 and 2 are shorted. The next trial's code reaches the pins after the read edge, so the hold first tracks it in the zero half just after the clear ends. The clear makes every trial independent of the one before, so the settling time does not grow with the step between trial codes. It also means that a trial takes exactly one strobe.

When SENSE_EN is low, the clock is stopped, IBSENSE is pulled to AVSS and the pfet bias is pulled to AVDD, so no bias current flows.

## Sequence for the search logic

| Step | Cycles | Reason |
|---|---|---|
| AUTOZERO high from SENSE_EN rising, which is the third edge after reset release, after the logic's two-stage reset synchroniser | 36 | the storage time constant is near 20 ns, and storage must go on for about four of them after the bias has settled (97 ns after power-up at ss_cold) |
| Settling after each trial code, S | 6 | the chain builds up from zero after the clear with a time constant of 13 to 18 ns, and the hold leaves about 0.35 of its error per cycle at ss_cold |
| Strobes per trial, N | 1 | strobes one cycle apart see noise correlated by about 0.8, so a majority of three would lower the noise by 6%, and the clear follows every firing |
| Read | 1 | DECISION is read one rising edge after the firing |

A trial therefore takes S + N + 1 = 8 cycles. The trial code changes just after edge e0, STROBE_EN is high from just after e0 + 6 to just after e0 + 7, the StrongARM fires at e0 + 7, and the logic reads DECISION and applies the next code at e0 + 8. With six trials after 36 cycles of storage and the two cycles of the reset synchroniser, CAL_DONE rises 87 cycles after reset release.

## Results

The `sensor` testbench runs the sensor with its neighbours as wired in the top cell: the current array, the bias generator, the clock buffer, the 19 RZ latches, the trim array's latch and the trim array, with the top cell's wire loads and the board load on the pins. CLK comes from a 50 ohm source with 60 ps edges, the data sit at code 255 behind 200 ohm, and the logic outputs come from bench sources through sky130_fd_sc_hd__buf_2 as in the top cell. Its control block first finds the array's own zero-half offset at codes 0, +8 and -8 from three operating points and picks the trim codes whose trials lie just beyond -0.1 and +0.1 LSB. It then runs three cycles with the sensor disabled and reads power and v_od in the last one. The main run starts from a settled operating point with AUTOZERO high, stores for 12 clocked cycles, and runs a negative trial and then a positive one with S = 6 and N = 1. The runs add up to 157.5 ns, and a run takes about 70 s of CPU.

You run it from the project root with `signoff sim signoff/glorz.toml sensor --corner tt --samples 5 -j 2` (then `ss_cold` and `ff_hot`). The table gives the nominal run and the worst of five fixed-seed mismatch samples, with the sensor on its schematic. The rows that the sign-off judges (trial inputs, gains of stages 1 and 2, residual, StrongARM offset, unremoved pedestal, kickback, feedthrough, and power at tt) come from the CI run of this revision, with the extracted array and 0.45 um switch pairs. The other rows come from an earlier run with 0.3 um switch pairs and were not rerun.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| positive trial input, smallest (LSB) | 0.158 | 0.113 | 0.119 | at least 0.1 |
| negative trial input, smallest size (LSB) | 0.168 | 0.119 | 0.113 | at least 0.1 |
| decisions, positive and negative, all samples | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| StrongARM input at the trials, smallest size (mV) | 143 | 97 | 61 | |
| gain of stage 1, smallest | 21.7 | 25.7 | 16.1 | 8 |
| gain of stage 2, smallest | 11.5 | 10.9 | 10.6 | 8 |
| gain of stage 3, nominal | 6.4 | 7.2 | 5.0 | |
| gain from the pins to the StrongARM at the strobe, smallest | 1251 | 1479 | 647 | |
| residual input offset, largest (uV) | 16.8 | 51.0 | 34.5 | 100 |
| StrongARM offset referred to the input, 3 sigma, largest (uV) | 9.2 | 6.8 | 16.7 | 39 |
| growth of the StrongARM input over the last cycle, referred (uV) | 18.5 | 26.1 | 17.1 | |
| hold pedestal, largest (uV) | 46.2 | 37.9 | 60.7 | |
| hold pedestal not removed by storage, largest (uV) | 23.7 | 22.2 | 33.1 | 39 |
| kickback while the StrongARM fires, largest (uV) | 6.6 | 3.8 | 17.1 | 39 |
| hold feedthrough over a data half, largest (uV) | 4.5 | 3.0 | 12.4 | 39 |
| zero-half v_od shift while tracking, largest (uV) | 2.6 | 7.0 | 1.8 | |
| zero-half v_od shift while storing, largest (uV) | 0.16 | 0.19 | 0.15 | |
| power enabled (mW), largest sample at tt, nominal elsewhere | 0.90 | 0.66 | 1.10 | 1 at tt |
| power disabled (uW), largest sample at tt, nominal elsewhere | 0.27 | 0.06 | 7.5 | 1 at tt |

The residual is the input at which the StrongARM input would be zero, from the two trials. The pedestal not removed by storage compares the pedestal at each trial's hold opening with the one at an opening two cycles before storage ends. The growth over the last cycle shows that the trial is still building up after the clear (to about 85% at ss_cold), which lowers the gain at the strobe but not the sign.

## Noise estimate

Transient runs are silent, so the noise is an estimate from `.noise` and kT/C. The `sensor_noise` testbench holds the same circuit still and prints `decision_noise_uv`, the rms noise that one decision sees, referred to the input. It counts the following.

- The preamplifier's noise at the StrongARM input with the hold open (CLK high), integrated from 1 MHz to 10 GHz and divided by the low-frequency gain from the pins. Noise below 1 MHz changes little between storage and a decision and is left out.
- The hold's kT/C, 2kT/C per sample for the pair, held for a cycle and filtered by the chain. A held sequence of independent samples passed through a chain of noise bandwidth B keeps at most a fraction 2BT of its variance, T being the clock period, and B comes from an `.ac` run with the hold tracking.
- The noise stored during offset storage, common to every trial of a search. It is stage 1's noise as the storage capacitors keep it (the output noise times the transfer from stage 1's output to the stored voltage, from an `.ac` run in storage), the hold's kT/C filtered by that same storage bandwidth, and kT/C of the 1 pF storage capacitors divided by the stage 1 gain.
- The build-up after the clear. Signal and fresh noise grow from zero with the chain's time constant tau = 1/(4B), so at the strobe, (S + 0.5)T after the clear ends, the fresh noise is scaled by sqrt(1 - exp(-2x)) / (1 - exp(-x)) with x = (S + 0.5)T/tau.

The decision noise is the root sum of squares of the stored noise and the scaled fresh noise. No majority is taken. The sparse solver is used for `.noise`, because KLU breaks it. You run it with `signoff sim signoff/glorz.toml sensor_noise --corner tt` (then `ss_cold` and `ff_hot`). The figures are estimates from `.noise` on the schematic.

| Figure (uV rms) | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| preamplifier, per strobe | 25.4 | 15.3 | 34.8 | |
| hold kT/C, per strobe | 24.9 | 20.0 | 30.6 | |
| build-up factor | 1.16 | 1.22 | 1.12 | |
| stored, preamplifier | 27.3 | 21.6 | 37.2 | |
| stored, hold kT/C | 22.1 | 16.4 | 29.2 | |
| stored, storage capacitor kT/C | 4.2 | 3.4 | 6.3 | |
| decision noise | 54.2 | 41.2 | 70.4 | 60 |

## Known limits

The decision noise misses its budget at ff_hot (70.4 uV against 60 uV). Three attempts were recorded, each run by hand on the noise testbench of its day.

| Attempt | Circuit | Decision noise |
|---|---|---|
| 1 | 2 pF hold, cascoded 160/0.5 stage 1, 55 MHz chain, majority of three strobes one cycle apart | 64 uV at tt; the strobes correlate by 0.37 and the majority lowers the fresh noise only by a factor 1.24 |
| 2 | as 1 with 0.5 pF on the stage 2 outputs (16 MHz chain) and 2 pF storage capacitors | 43 uV at tt (other corners not run), but by its time constants a trial then needs about 11 settling cycles after a 1 LSB step and storage about 30 cycles, so the search would pass 120 cycles and the sensor testbench could not show storage within its time budget |
| 3 | the present circuit: clear between trials, 16 MHz chain, 1 pF storage capacitors, one strobe | 54.2, 41.2 and 70.4 uV at tt, ss_cold and ff_hot |

Stage 1's thermal noise and the hold's kT/C share the noise about equally at ff_hot. By the same accounting, 60 uV there would need about 3 pF hold capacitors and 2 pF storage capacitors, with longer storage and wider switches to match, or more current in stage 1, for which the power budget leaves no room.

The raw hold pedestal reaches 61 uV with mismatch at ff_hot, and most of it is stored. The part that storage leaves is at most 31 uV.

Power is within budget at tt. At ff_hot the sensor takes 1.10 mW enabled and 7.5 uW disabled, the latter from the leakage of about 70 minimum-size gates at 125 C. The disabled power is read in the third cycle after a static start. In one ss_cold sample that cycle still carries a start-up transient of the DVDD logic (4.4 uW), which falls to the 0.1 uW level by the sixth cycle in a hand rerun.

The testbench starts offset storage from a settled operating point, which stands for the storage during the 16-cycle wait, and then stores for 12 clocked cycles so that the clocked pedestal settles. It does not simulate the bias turning on.

## Design notes

**A pfet-input StrongARM did not fire.** The first cut of a StrongARM for the low follower outputs used pfet_01v8 inputs, whose threshold is near 1 V. With its gates near 1 V the pair carried 70 nA, and the latch never left its reset state. The StrongARM is now the nfet latch behind lvt pfet followers.

**The StrongARM was too slow at ss_cold.** With nfet followers its inputs sat near 0.75 V at ss_cold, and a 10 mV input took more than 2 ns to regenerate. The data half ended first, the latch was reset half-way, and DECISION kept the previous answer. The lvt pfet followers now lift the inputs above 1 V.

**Storage nodes lost charge at ff_hot.** The follower inputs were reset to AVDD. During a 1 LSB trial stage 3 lifted them 0.2 V above AVDD, and the reset switch's junction leaked. The stored stage 3 offset moved by 40 mV, a residual of -78 uV. The follower inputs are now reset to 0.4 V through nfets, and the stage 2 and 3 inputs to 0.25 V below AVDD.

**The clamp still conducted when the select switch closed.** At ss_cold a weak inverter turned the clamp off 0.3 ns after the select switch turned on, and in that time the midpoint divided the pin difference. The hold lost 15% of its difference at every tracking start and settled at only half of its error per cycle. A NOR gate now opens the clamp one gate ahead of the select.

**The wide stage 1 pair slowed the hold.** Without cascodes, the Miller charge of the 160 um pair pulled the held difference back as stage 1 responded, and the hold settled no faster than stage 1. The lvt cascodes remove it.

**Closing the select before the series switch started tracking too late.** Two extra inverter delays held the series switch open for 0.45 ns of a 1.1 ns window at ss_cold. The select and series switches close together again.

**A trial inherited the one before.** With the 16 MHz chain, the -0.1 LSB trial that followed a +1 LSB trial still read 1 at ss_cold. The clear was added. Its first cut shorted the hold and stage 2 only, and stage 1's remaining output made stage 2 start the next trial with the wrong sign. Stage 1 is now cleared too, and the hold short is 16 um wide.

**Disabled power was read during the turn-off.** The 6.8 uW first recorded at tt came from the cycles just after SENSE_EN fell, while the internal nodes were still moving. Read in the third cycle after a static start, the steady power is 0.2 to 0.3 uW at tt.

**Operating points left latches balanced.** With CLK held still, some retiming latches are opaque, and at ss_cold the noise testbench's operating point settled them in storage, which reset the chain and hid its noise. Both testbenches now set those latches with `.nodeset`.

**Storage ended before the bias had settled.** With 24 cycles of storage from reset release, the calibration bench at ss_cold lost the sign of a -0.19 LSB offset in one of five mismatch samples and ended one step off in another. The bias generator settles 97 ns after power-up at ss_cold, so storage ended only one storage time constant later, and the stored offsets kept part of the bias's own approach. With 36 cycles (180 ns) the same three samples end at 0.043, 0.089 and 0.073 LSB, and the sensor bench, which starts from a settled operating point, could not show the fault.

**The residual in the whole DAC is the sensor's own.** Finding 17 of the design review puts the residual that the calibration runs imply at -116 to -72 uV (tt at 125 C, sample 5) and +69 to +124 uV (ss_cold, sample 4). To find where this came from, the calibration deck was rerun by hand at those two points with the hold capacitors, stage 1 and the follower outputs saved, and every trial was read at its firing. The table gives the trials. The settled v_od is the mean over the last 1 ns of the zero half that the hold captured, and the StrongARM input is read 10 ps before the firing.

| Point | Trial code | Settled v_od (uV) | Hold at the edge minus settled (uV) | StrongARM input (mV) | DECISION |
|---|---|---|---|---|---|
| ss_cold, sample 4 | 0 | -170.8 | -33.5 | -521.5 | 0 |
| | +8 | +671.3 | -33.3 | +852.6 | 1 |
| | +4 | +248.8 | -39.6 | +472.7 | 1 |
| | +2 | +40.3 | -32.2 | -51.3 | 0 |
| | +3 | +144.5 | -31.8 | +240.8 | 1 |
| | +2 and half step | +91.4 | -31.7 | +92.8 | 1 |
| tt, 125 C, sample 5 | 0 | -115.7 | -9.6 | -139.6 | 0 |
| | +8 | +637.1 | -15.5 | +530.0 | 1 |
| | +4 | +258.9 | -12.8 | +239.6 | 1 |
| | +2 | +71.3 | -10.5 | +49.6 | 1 |
| | +1 | -21.7 | -10.0 | -52.9 | 0 |
| | +1 and half step | +22.0 | -10.2 | -4.2 | 0 |

The decisions alone put the switching point between +40 and +91 uV of v_od at ss_cold and between +22 and +71 uV at tt and 125 C. Interpolating the StrongARM input between the two trials nearest zero puts it at +58.5 and +25.9 uV, which is a residual of -58.5 and -25.9 uV in the sign that the sensor testbench prints. The sensor testbench at the same two points reads -53.3 and -22.3 uV with its own trials, and -59.5 and -23.3 uV when its trials are moved nearer zero (margin 0.03 in its control block). The whole DAC and the testbench therefore agree within 6 uV, and both points are inside 100 uV. The review's figures could not be reproduced from this circuit with any of the v_od definitions below, and no script that made them is in the project.

The other suspects were measured in the same runs and ruled out:

- The v_od averaged over the track window (from the select switch closing, 1.40 ns after the falling edge at ss_cold and 1.05 ns at tt and 125 C, to the rising edge) lies 3.5 to 5.1 uV above the settled v_od at every trial, and 1.8 to 2.6 uV above it from 1.1 ns.
- The chain has not settled at the firing (the StrongARM input still grows by 5 to 28% over the last cycle), but every trial starts from the clear with the same timing, and the testbench fires at the same point of the build-up.
- The StrongARM fires in the data half, with the hold open and the pins driven through 25 ohm, so its kickback cannot reach the held zero-half value.
- The pins' common mode in the track window is 1.5177 V at ss_cold and 1.6985 V at tt and 125 C, 10 and 11 mV below `clamp_reference`. The sensor testbench has the same array, bias and board load, so its pins sit at the same level (not measured there).
- The sensor loads the pins differently while storing and while tracking. The settled v_od at code 0 reads -177.1 uV in storage and -170.8 uV at the first trial, so a trial v_od taken from the storage window is 6 uV off.

Most of the residual comes from the hold path, which storage cannot see because the select switches stay open while storing. The hold sits 32 uV (ss_cold) and 10 uV (tt, 125 C) below the pins at the opening edge, whatever the trial input, and the step across the hold opening is -78 uV in a trial against -100 uV in storage at ss_cold (+84 against +95 uV at tt and 125 C). Referred to the held difference averaged over a cycle, less the same average in storage, the preamplifier and StrongARM switch at +23 uV (ss_cold) and +0.6 uV (tt, 125 C).

**Inference from the decisions.** Taking each trial's settled v_od and DECISION as a bound gives +40 to +91 uV and +22 to +71 uV. The bound can never be narrower than the last trial step (about 50 uV with the half-step cell), so it cannot show a residual below 100 uV with margin. Kept as the check that the sensor switches where the testbench says.

**Interpolation of the StrongARM input.** The two trials whose StrongARM inputs lie nearest zero give +58.5 uV (gain 2824 from the pins) and +25.9 uV (gain 1091), with the chain linear there. The two-point formula of the sensor testbench, applied to trials of its own size in the same run (-170.8 and +144.5 uV at ss_cold), gives -44.9 uV, because the chain compresses at StrongARM inputs of several hundred millivolts. The testbench therefore reads up to 14 uV low at ss_cold. Kept as the way to infer the residual from a calibration run.

**Sensor testbench with trials near zero.** The testbench deck of ss_cold sample 4 was rerun by hand with `margin = 0.03`, which put its trials at -0.085 and +0.051 LSB. It read -59.5 uV against -53.3 uV with the usual margin of 0.11, and its positive trial decided 0, as the whole DAC does at +40 uV. At tt and 125 C, sample 5, the same margin gave trials at -0.148 and +0.090 LSB and a residual of -23.3 uV against -22.3 uV. The usual margin is kept, because the decision rows need inputs of at least 0.1 LSB.

No circuit change was tried. The residual is inside 100 uV at both points in the whole DAC, and a change would have to be shown on the calibration rows at three corners over five samples before it could be adopted. The probe decks are the calibration and sensor decks with extra saves and seeds 4 and 5, run by hand outside CI. The probe run at ss_cold reached the same result as `signoff sim signoff/glorz.toml calibration --corner ss_cold --samples 4 -j 2`, whose sample 4 ends at code +2 with +0.0463 LSB (36.4 uV in the probe run). The ss_cold testbench figure comes from `signoff sim signoff/glorz.toml sensor --corner ss_cold --samples 4 -j 2`, and the one at tt and 125 C from the same deck run by hand with the tt models, 125 C and seed 5, which is what `signoff sim signoff/glorz.toml sensor --corner tt --at temp=125 --samples 5 -j 2` runs as its fifth sample. The CI run of this revision, with 0.45 um switch pairs, puts the largest residual of the five ss_cold samples at 51.0 uV.
