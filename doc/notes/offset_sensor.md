# Offset sensor

The offset sensor decides the sign of the DAC's zero-half differential offset. Two 2 pF capacitors track OUTN and OUTP late in each zero half and hold them through the data half. Three resistively loaded nfet stages amplify the held difference, and each stage's output offset is stored on a series capacitor during offset storage. Source followers drive a StrongARM latch that fires on the rising clock edge that ends a strobe cycle, and an SR latch keeps the answer on DECISION until the next firing. After each firing the sensor clears its hold and its slow stage, so every trial starts from zero whatever the previous trial's input was. With SWAP high, a second pair of select switches exchanges the two inputs ahead of the hold, so that the search logic can run its second search with the sensor's own offset reversed. Every part is in one schematic, `cells/offset_sensor.sch`.

## Ports

| Port | Direction | Use |
|---|---|---|
| INP | in | OUTN of the DAC |
| INN | in | OUTP of the DAC |
| CLKD | in | DAC clock, taken from the CLK pin ahead of the clock buffer |
| SENSE_EN | in | enables the clock, the bias and the track delay |
| AUTOZERO | in | offset storage request from the search logic |
| STROBE_EN | in | strobe request from the search logic |
| SWAP | in | exchanges INP and INN ahead of the hold; static during a trial |
| IBSENSE | in | 20 uA sourced into an nfet diode |
| DECISION | out | 1 (DVDD) when the held V(INP) > V(INN), after SWAP |
| AVDD, AVSS | supply | hold, preamplifier, StrongARM and switch drivers |
| DVDD, DVSS | supply | clock gating, retiming latches and the SR latch |

## Track and hold

Each side has a select switch from its pin to a midpoint, a series switch from the midpoint to the hold capacitor, and a clamp switch that ties the midpoint to `clamp_reference`, a 10 kohm replica of the pin level, while the side is not tracking. All are pfets with L = 0.15 um, because the pins sit near AVDD - 0.1 V. The select and series switches are 30 um wide, so the hold leaves 0.16 of a step untracked after one zero half at tt, 0.36 at ss_cold and 0.08 at ff_hot (the `sensor_noise` bench measures it). The hold capacitors are returned to AVDD.

The cross select switches MSELXP and MSELXN connect INN to the INP side and INP to the INN side. Two NOR gates on DVDD let only one pair track: the straight pair while SWAP is low, the cross pair while it is high. Everything after the select switches, the hold, the preamplifier, the stored offsets and the StrongARM, therefore sees the DAC's v_od with its sign set by SWAP, while its own offset keeps its sign.

Tracking starts when a current ramp from the bias crosses an inverter threshold, 1.12 ns after the falling CLK edge at tt and 1.54 ns at ss_cold. The clamp switches open one gate ahead of the select switches. Had they closed together, the midpoint would divide the pin difference for a moment and the held difference would lose part of itself at every tracking start.

The hold must stop tracking before the data half reaches the pins. The series switches' gate is driven by a NAND with a 40 um pull-up, whose clock input comes from a stage of its own (a 20/10 um NAND on the CLK pin), so the hold opens one fast gate after the pin. A pfet switch cuts off when its gate rises within its threshold of the higher terminal, so the bench reads the cut-off from the switches' own threshold and terminal voltages: 62 ps after the CLK pin's edge at tt, 72 ps at ss_cold and 63 ps at ff_hot. The clock buffer holds the data half back by two extra inverters, while the latches capture the data on a clock of their own (clock buffer note), so the pins first move by 10 uV 185 ps after the pin's edge at tt, 237 ps at ss_cold and 124 ps at ff_hot. The select switches open about 0.1 ns after the series switches, so the select switches' own kick on the pins never reaches the hold.

## Preamplifier and offset storage

Stage 1 is a 160/0.5 nfet pair in weak inversion (gm/Id near 22 at tt) under two lvt cascodes whose gates sit at AVDD. The cascodes keep the Miller charge of the wide pair off the hold capacitors. Each branch carries 80 uA, 50 uA of it from pfet bleeders, so the 13 kohm loads drop 0.4 V and the stage gain is 16 to 28.

Stages 2 and 3 are 10/0.5 nfet pairs at 40 uA with bleeders. Stage 2 has 52 kohm loads and a gain of 12 to 17. Stage 3 has 26 kohm loads and 0.5 pF on each output, and this node sets the noise bandwidth of the chain (12 to 17 MHz). Its small load drop limits the swing that reaches the followers.

The storage capacitors are 1 pF after stage 1 and 0.2 pF after stages 2 and 3. The inputs of stages 2 and 3 are reset to `reference`, 0.25 V below AVDD. The follower inputs are reset through nfets to `latch_reference`, an lvt nfet diode near 0.4 V. At these levels no storage node swings past a rail during a large trial, which matters at ff_hot, where a node above AVDD loses charge through the junction of its reset switch.

While AUTOZERO is high, every select switch stays open and the clamp switches stay closed, so both hold capacitors track `clamp_reference` through the series switches with the same clocking as in normal tracking. The pedestal that the series switches leave when they open is therefore stored with the offsets. The stage 2 inputs are released on a falling edge, and the stage 3 and follower inputs on the next rising edge.

## StrongARM and DECISION

The StrongARM is driven through lvt pfet source followers (32/1, 10 uA each), so its nfet input pair (16/1) sits near 1.0 to 1.2 V at every corner and regenerates well within a data half. When the StrongARM fires, its pair draws its channel charge from the followers, not from the storage nodes. Equal inverters separate the StrongARM from a NOR latch that drives DECISION.

The followers and the StrongARM together have an offset of 4.1 mV at tt, 4.4 mV at ss_cold and 4.0 mV at ff_hot, at 1 sigma. These figures come from a 30-sample fixed-seed Monte Carlo of that part of the schematic alone, run by hand at each corner with a bisection on its input and not run in CI. The sensor testbench refers the 3-sigma value, 13.3 mV, to the input through the gain it measures at the strobe.

## Clearing between trials

The sensor samples STROBE_EN on a falling edge, fires on the next rising edge, and carries the request to the following rising edge and then to the following falling edge. From that falling edge, 2.5 ns after the firing, to the falling edge after the read edge, the hold capacitors are shorted and do not track, and the outputs of stage 3 are shorted. Stages 1 and 2 have no slow node, so with their input shorted they return to their own stored operating point within a few nanoseconds. The next trial's code reaches the pins after the read edge, so the hold first tracks it in the zero half just after the clear ends. The clear makes every trial independent of the one before, so the settling time does not grow with the step between trial codes. It also means that a trial takes exactly one strobe.

Stage 3's output offset was stored at the end of offset storage, and the clear shorts it away, so the stage returns to it with the chain's time constant after every clear. Because the stage follows two stored gains, that recovery is divided by about 300 on its way back to the input, and it is the same in every trial.

When SENSE_EN is low, the clock is stopped, IBSENSE is pulled to AVSS and the pfet bias is pulled to AVDD, so no bias current flows.

## Sequence for the search logic

| Step | Cycles | Reason |
|---|---|---|
| AUTOZERO high from SENSE_EN rising, which is the third edge after reset release, after the logic's two-stage reset synchroniser | 36 | the storage time constant is near 20 ns, and storage must go on for about four of them after the bias has settled (97 ns after power-up at ss_cold in the bias bench, which leaves out the trim array's load) |
| Settling after each trial code, S | 5 | the chain builds up from zero after the clear with a time constant of 15 to 20 ns, and the hold leaves 0.36 of its error per cycle at ss_cold; the sign is clear long before the build-up ends |
| Strobes per trial, N | 1 | strobes one cycle apart see correlated noise, and the clear follows every firing |
| Read | 1 | DECISION is read one rising edge after the firing |
| Trials | 5 with SWAP low, then 5 with SWAP high | a sign trial and four magnitude trials a search; the search logic keeps the mean of the two codes |

A trial therefore takes S + N + 1 = 7 cycles. The trial code changes just after edge e0, STROBE_EN is high from just after e0 + 5 to just after e0 + 6, the StrongARM fires at e0 + 6, and the logic reads DECISION and applies the next code at e0 + 7. SWAP changes with the first code of the second search, on a read edge, while the clear holds the hold shorted. With ten trials after 36 cycles of storage, the two cycles of the reset synchroniser and one cycle for the mean, CAL_DONE rises 110 cycles after reset release.

Any offset that the sensor adds after its select switches keeps its sign while SWAP reverses the DAC's v_od, so the first search settles on -(x + o) and the second on -(x - o) for a DAC offset x and a sensor offset o. Their mean removes o, with the hold path, the pedestal, the stored noise and the clear's recovery in it, and leaves the trim quantisation and the fresh noise of the decisions.

## Results

The `sensor` testbench runs the sensor with its neighbours as wired in the top cell: the current array, the bias generator, the clock buffer, the 19 RZ latches, the trim array's latch and the trim array, with the top cell's wire loads and the board load on the pins. CLK comes from a 50 ohm source with 60 ps edges, the data sit at code 255 behind 200 ohm, and the logic outputs come from bench sources through sky130_fd_sc_hd__buf_2 as in the top cell. Its control block first finds the array's own zero-half offset at codes 0, +8 and -8 from three operating points and picks four trial codes in half steps: just beyond -0.1 LSB, just beyond +0.1 LSB, and the two that bracket zero most closely. It then runs three cycles with the sensor disabled and reads power and v_od in the last one. The main run starts from a settled operating point with AUTOZERO high, stores for 8 clocked cycles, and runs the four trials with S = 5 and N = 1 and SWAP low. The runs add up to 197.5 ns, and a run took about 120 s in the CI run of the README, three loads of the circuit included.

The residual is the input at which the StrongARM input is zero, interpolated between the two trials that bracket zero, where the chain is still linear. The outer trials at 0.1 LSB and more drive the StrongARM input to a few hundred millivolts, where the chain compresses, and a line through them reads the residual up to 40 uV low (ss_cold, sample 1). The gains come from the outer trials. The hold margin takes each series switch's cut-off at every firing edge and the first 10 uV of v_od movement one edge later, where the hold is cleared and its select switches are open, so that the pins move only with the DAC's own data half. At the firing edge itself the series switches' gate edge reaches the pins through the closed select switches by 10 to 25 uV, which the margin leaves out (`scripts/sensor.tcl`, tested in `tests/measure.test`).

You run it from the project root with `signoff sim signoff/glorz.toml sensor --corner tt --samples 5 -j 2` (then `ss_cold` and `ff_hot`). The table gives the range over five fixed-seed mismatch samples at each corner, with the sensor on its schematic and the extracted array, from the CI run of this revision (README).

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| positive trial input, smallest (LSB) | 0.120 | 0.119 | 0.123 | at least 0.1 |
| negative trial input, smallest size (LSB) | 0.111 | 0.132 | 0.112 | at least 0.1 |
| decisions, positive and negative, all samples | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| trials that bracket zero (LSB) | -0.055 to +0.060 | -0.035 to +0.070 | -0.057 to +0.059 | |
| gain of stage 1, smallest | 21.6 | 26.2 | 16.2 | 8 |
| gain of stage 2, smallest | 13.7 | 16.0 | 11.5 | 8 |
| gain of stage 3 at the strobe | 5.1 to 5.4 | 4.9 to 5.4 | 4.5 to 4.8 | |
| gain from the pins to the StrongARM at the strobe, smallest | 1453 | 1955 | 778 | |
| residual input offset, from the trials near zero (uV) | -39.3 to +0.6 | -66.6 to +67.1 | -28.8 to +6.0 | 100 |
| residual from the outer trials, for comparison (uV) | -30.8 to +4.9 | -60.2 to +53.5 | -23.7 to +10.8 | |
| StrongARM offset referred to the input, 3 sigma, largest (uV) | 9.2 | 6.8 | 17.1 | 39 |
| hold pedestal not removed by storage, largest (uV) | 7.9 | 6.3 | 9.5 | 39 |
| kickback while the StrongARM fires, beyond the cycle before, largest (uV) | 0.11 | 0.18 | 0.55 | 39 |
| change of the held input over a data half, largest (uV) | 6.9 | 3.2 | 33.5 | 39 |
| hold cut-off after the CLK pin's edge, latest (ps) | 61.7 | 72.4 | 62.7 | |
| first 10 uV of pin movement after the edge, earliest (ps) | 184.8 | 236.6 | 123.6 | |
| hold margin, smallest (ps) | 123.4 | 164.6 | 61.1 | 50 |
| power enabled (mW) | 0.94 to 0.99 | 0.76 to 0.82 | 1.21 to 1.27 | 1 at tt |
| power disabled (uW) | -0.05 to 0.35 | 0.09 to 3.0 | 8.4 to 9.2 | 1 at tt |

The residual is the offset of one search. The calibration runs the two searches with SWAP low and high and keeps the mean of their codes, which removes it.

## Noise estimate

Transient runs are silent, so the noise is an estimate from `.noise` and kT/C. The `sensor_noise` testbench holds the same circuit still and prints `decision_noise_uv`, the rms noise that decides the calibrated code, referred to the input. It counts the following.

- The preamplifier's noise at the StrongARM input with the hold open (CLK high), integrated from 1 MHz to 10 GHz and divided by the low-frequency gain from the pins. Noise below 1 MHz changes little between storage and a decision and is left out.
- The hold's kT/C, 2kT/C per sample for the pair, held for a cycle and filtered by the chain. The hold keeps a fraction a of its error from one cycle to the next, so its samples are correlated and, below the chain's bandwidth B, their noise power is (1 + a)/(1 - a) times that of independent samples. A sequence of independent held samples passed through the chain keeps a fraction 2BT of its variance, T being the clock period. B comes from an `.ac` run with the hold tracking, and a from a 27.6 ns transient in which the pins step by 100 uV in a data half and the held difference is read at the next three openings.
- The noise stored during offset storage. It is stage 1's noise as the storage capacitors keep it (the output noise times the transfer from stage 1's output to the stored voltage, from an `.ac` run in storage), the hold's kT/C filtered by that same storage bandwidth, and kT/C of the 1 pF storage capacitors divided by the stage 1 gain.
- The build-up after the clear. Signal and fresh noise grow from zero with the chain's time constant tau = 1/(4B), so at the strobe, (S + 0.5)T after the clear ends, the fresh noise is scaled by sqrt(1 - exp(-2x)) / (1 - exp(-x)) with x = (S + 0.5)T/tau.

The stored noise is the same in both searches of a calibration and keeps its sign while SWAP reverses the DAC's, so the mean of the two codes cancels it. Each search's code is set by its own fresh noise, and the mean of two independent searches has 1/sqrt(2) of it. The decision noise is therefore the scaled fresh noise divided by sqrt(2). The noise that one search alone would see, stored noise included, is printed as `single_noise_uv`. The sparse solver is used for `.noise`, because KLU breaks it. You run it with `signoff sim signoff/glorz.toml sensor_noise --corner tt` (then `ss_cold` and `ff_hot`). The figures are estimates from `.noise` on the schematic, from the CI run of this revision.

| Figure (uV rms) | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| hold memory a | 0.160 | 0.362 | 0.077 | |
| preamplifier, per strobe | 24.5 | 13.0 | 33.8 | |
| hold kT/C with its memory, per strobe | 28.8 | 29.0 | 33.2 | |
| build-up factor | 1.23 | 1.30 | 1.16 | |
| stored, preamplifier | 26.3 | 20.0 | 36.0 | |
| stored, hold kT/C | 25.9 | 23.5 | 31.5 | |
| stored, storage capacitor kT/C | 4.0 | 2.9 | 6.0 | |
| one search, stored noise included | 59.4 | 51.8 | 73.3 | |
| decision noise, mean of two searches | 32.8 | 29.3 | 39.0 | 60 |

## Known limits

Power is within budget at tt. At ff_hot the sensor takes 1.26 mW enabled and 9.6 uW disabled, the latter from the leakage of about 80 minimum-size gates at 125 C. The disabled power is read in the third cycle after a static start. In one ss_cold sample that cycle still carries a start-up transient of the DVDD logic (3.0 uW in the CI run of this revision; 4.8 uW in an earlier one, which fell to the 0.1 uW level by the sixth cycle in a hand rerun). At tt the reading is within the solver's error of zero, and one sample reads -0.05 uW.

The testbench starts offset storage from a settled operating point, which stands for the storage during the 16-cycle wait, and then stores for 8 clocked cycles so that the clocked pedestal settles. It does not simulate the bias turning on.

The cross select switches are different devices from the straight ones, so the mean of the two searches does not remove what the select switches themselves leave on the hold. They open about 0.1 ns after the series switches, so their own charge reaches the hold only through the track window's settling.

The decision noise missed its 60 uV budget at ff_hot before the chopped search, with one search of single strobes (70.4 uV). Three attempts were recorded on the circuit of that time, each run by hand on the noise testbench of its day.

| Attempt | Circuit | Decision noise |
|---|---|---|
| 1 | 2 pF hold, cascoded 160/0.5 stage 1, 55 MHz chain, majority of three strobes one cycle apart | 64 uV at tt; the strobes correlate by 0.37 and the majority lowers the fresh noise only by a factor 1.24 |
| 2 | as 1 with 0.5 pF on the stage 2 outputs (16 MHz chain) and 2 pF storage capacitors | 43 uV at tt (other corners not run), but by its time constants a trial then needs about 11 settling cycles after a 1 LSB step and storage about 30 cycles, so the search would pass 120 cycles and the sensor testbench could not show storage within its time budget |
| 3 | clear between trials, 16 MHz chain, 1 pF storage capacitors, one strobe | 54.2, 41.2 and 70.4 uV at tt, ss_cold and ff_hot, without the hold's memory (about 60, 51 and more than 70 uV with it) |
| 4 | the present circuit: two searches with SWAP, the mean of their codes kept | 32.8, 29.3 and 39.0 uV |

## Design notes

**A pfet-input StrongARM did not fire.** The first cut of a StrongARM for the low follower outputs used pfet_01v8 inputs, whose threshold is near 1 V. With its gates near 1 V the pair carried 70 nA, and the latch never left its reset state. The StrongARM is now the nfet latch behind lvt pfet followers.

**The StrongARM was too slow at ss_cold.** With nfet followers its inputs sat near 0.75 V at ss_cold, and a 10 mV input took more than 2 ns to regenerate. The data half ended first, the latch was reset half-way, and DECISION kept the previous answer. The lvt pfet followers now lift the inputs above 1 V.

**Storage nodes lost charge at ff_hot.** The follower inputs were reset to AVDD. During a 1 LSB trial stage 3 lifted them 0.2 V above AVDD, and the reset switch's junction leaked. The stored stage 3 offset moved by 40 mV, a residual of -78 uV. The follower inputs are now reset to 0.4 V through nfets, and the stage 2 and 3 inputs to 0.25 V below AVDD.

**The clamp still conducted when the select switch closed.** At ss_cold a weak inverter turned the clamp off 0.3 ns after the select switch turned on, and in that time the midpoint divided the pin difference. The hold lost 15% of its difference at every tracking start and settled at only half of its error per cycle. A NOR gate now opens the clamp one gate ahead of the select.

**The wide stage 1 pair slowed the hold.** Without cascodes, the Miller charge of the 160 um pair pulled the held difference back as stage 1 responded, and the hold settled no faster than stage 1. The lvt cascodes remove it.

**Closing the select before the series switch started tracking too late.** Two extra inverter delays held the series switch open for 0.45 ns of a 1.1 ns window at ss_cold. The select and series switches close together again.

**A trial inherited the one before.** With the 16 MHz chain, the -0.1 LSB trial that followed a +1 LSB trial still read 1 at ss_cold. The clear was added. Its first cut shorted the hold and stage 2 only, and stage 1's remaining output made stage 2 start the next trial with the wrong sign. Stage 1 was then cleared too, and the hold short is 16 um wide. The slow node has since moved to stage 3 (below).

**Disabled power was read during the turn-off.** The 6.8 uW first recorded at tt came from the cycles just after SENSE_EN fell, while the internal nodes were still moving. Read in the third cycle after a static start, the steady power is 0.2 to 0.3 uW at tt.

**Operating points left latches balanced.** With CLK held still, some retiming latches are opaque, and at ss_cold the noise testbench's operating point settled them in storage, which reset the chain and hid its noise. Both testbenches now set those latches with `.nodeset`.

**Storage ended before the bias had settled.** With 24 cycles of storage from reset release, the calibration bench at ss_cold lost the sign of a -0.19 LSB offset in one of five mismatch samples and ended one step off in another. The bias generator settles 97 ns after power-up at ss_cold, so storage ended only one storage time constant later, and the stored offsets kept part of the bias's own approach. With 36 cycles (180 ns) the same three samples end at 0.043, 0.089 and 0.073 LSB, and the sensor bench, which starts from a settled operating point, could not show the fault.

**The residual in the whole DAC came from the hold path.** With one search, the calibration runs implied sensor offsets of 60 to 100 uV of both signs. Rerunning the calibration deck with the sensor's nodes saved showed that the hold sat 10 to 33 uV below the pins at every opening edge, whatever the trial input, and that the step across the opening differed between tracking and storage (-78 against -100 uV at ss_cold). Storage cannot see either, because the select switches stay open while storing. The sensor testbench's line through its two outer trials read the same switching point up to 14 uV low. The testbench now interpolates between trials near zero, and the calibration takes the mean of two searches with the inputs exchanged, which removes every offset after the select switches.

**The hold opened after the pins had moved.** The series switches' gate came through two gates from the CLK pin, and their pfets cut off only when the gate had risen within a threshold of the pins' level, 126 ps after the pin's edge at tt, 146 ps at ss_cold and 130 ps at ff_hot. The pins had moved by 10 uV 42 to 62 ps after the edge, and by -4 mV at 120 ps at ff_hot, where the held difference took -37 uV of the data half's edge. That part depends on the code and reverses between codes 255 and 0, so no offset cancellation removes it. A NAND of its own on the CLK pin now drives the series switches' NAND, whose pull-up is 40 um (cut-off at 62 to 72 ps), and two inverters ahead of the clock buffer delay the data half by 0.1 ns at tt. The hold margin was then 59 ps at ff_hot and more elsewhere. That delay also delayed the latches' capture, and the data pins lost their hold (RZ latch note, Problems met); the latches now capture on CLKM, and the margin is 61 ps at ff_hot.

**Four settling cycles left an offset from the clear.** With the slow pole on stage 2 and its outputs shorted by the clear, a trial of four settling cycles read offsets up to 118 uV at tt and 138 uV at ss_cold, against 64 and 74 uV with six cycles. Stage 2's outputs carry a stored offset of up to 90 mV, and the short pulled them away from it, so every trial began with a recovery of about 400 uV at the input that decayed with the 13 ns pole. The pole and the clear moved to stage 3, whose recovery is divided by the gain of stages 1 and 2, and stage 1's own clear was removed, because it kicked stage 2, which no longer has a slow node to smooth it, into stage 3. Five settling cycles keep the residual within 90 uV at every corner and sample, where four still reached 138 uV at ss_cold.

**The enabled power rose with the fast hold driver.** The first sizes of the fast stage (24/12 um NAND, 50 um pull-up) took the enabled power at tt to 1.000 mW in one sample. A 20/10 um NAND and a 40 um pull-up bring it to 0.99 mW at the same cut-off time within 1 ps.

**The kickback figure counted the hold's own settling.** In the CI run before this change, one ff_hot sample read 47.6 uV of kickback against 39 uV. A rerun with the held nodes saved showed the held difference moving by 16 to 49 uV over every hold at ff_hot, from the opening step towards a level of its own with a time constant near 0.6 ns, and by the same amount in the cycle before the firing, with the same trial code and no firing. That settling is the same in every cycle, so storage takes it in (the pedestal not removed by storage stays under 10 uV). The kickback is now the change after the firing edge less the change over the same times one cycle earlier: 0.2 to 0.5 uV in the three ff_hot samples of that rerun. The change over a data half keeps its old definition and so includes the settling (33.5 uV in the same sample).

