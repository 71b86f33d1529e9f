# Trim search

The trim search (`logic/trim_search.sv`) nulls the DAC's zero-half offset once after reset. It sets the trim array's sign-and-magnitude code by successive approximation from the offset sensor's DECISION, and then holds the code until the next reset. Two searches are run, the second with the sensor's inputs exchanged through SWAP. The sensor's own offset therefore enters the two searches with opposite signs, and the mean of their codes, which the block applies at the end, is free of it. The block is standard-cell logic on DVDD, and its synthesis, placement and timing are described in the search logic flow note.

## Ports

| Port | Direction | Use |
|---|---|---|
| clk | in | DAC clock after the clock buffer, through a clkbuf_2 |
| rst_n | in | RST_N, asserts reset at once and is released through a two-stage synchroniser |
| decision | in | DECISION, 1 when the sensor sees v_od above zero in the zero half |
| trim[4:0] | out | TRIM4 is the sign (1 adds +m/8 LSB to the zero-half v_od, 0 adds -m/8 LSB), TRIM3 to TRIM0 the magnitude m |
| trim_half | out | TRIM_HALF, a further 1/16 LSB in the sign's direction |
| sense_enable | out | SENSE_EN, the sensor's clock and bias |
| autozero | out | AUTOZERO, the sensor's offset storage |
| strobe_enable | out | STROBE_EN, one strobe request per trial |
| swap | out | SWAP, exchanges the sensor's inputs ahead of its hold during search B |
| done | out | CAL_DONE, high once the code is final |

Every output comes straight from a register, and every register is cleared by reset.

| Parameter | Default | Use |
|---|---|---|
| AutozeroCycles | 36 | cycles with AUTOZERO high |
| SettleCycles | 4 | cycles from a new trial code to the strobe request |
| Strobes | 1 | strobes per trial, decided by majority |

## Sequence

The cycles below are rising clk edges counted from the release of RST_N.

| Step | Cycles | Reason |
|---|---|---|
| reset synchroniser | 2 | every register leaves reset together on a clock edge |
| first edge out of reset | 1 | SENSE_EN and AUTOZERO rise |
| offset storage | 36 | storage must outlast the bias's settling and the sensor's start-up (offset sensor note, Sequence for the search logic) |
| search A, SWAP low | 5 trials of 6 | sign trial and magnitude bits 3 to 0 |
| search B, SWAP high | 5 trials of 6 | the same with the sensor's inputs exchanged |
| mean | 1 | the final code is formed from registers, off DECISION's path |
| total to CAL_DONE | 100 | |

SWAP rises on edge 69, where search A's last decision is read, together with search B's first trial code. It falls on edge 100 together with SENSE_EN, when CAL_DONE rises and the final code is applied.

A trial starts on the edge e0 that applies its code. STROBE_EN is high from e0 + 4 to e0 + 5, the sensor retimes it on the falling edge and fires on e0 + 5, and the logic reads DECISION and applies the next code on e0 + 6. A trial therefore takes SettleCycles + Strobes + 1 = 6 cycles. With more than one strobe, the decisions of one trial are counted and the majority is used.

Each search runs these trials:

| Trial | Code tried | Use of the decision |
|---|---|---|
| sign | TRIM4 0, magnitude 0 | TRIM4 becomes the inverse of the decision |
| bit 3 | magnitude so far with bit 3 set | bit 3 is kept if the decision equals the sign trial's |
| bit 2 | magnitude so far with bit 2 set | as bit 3 |
| bit 1 | magnitude so far with bit 1 set | as bit 3 |
| bit 0 | magnitude so far with bit 0 set | as bit 3 |

TRIM_HALF is low in both searches.

## Chop

Let v be the zero-half v_od in LSB with the trial code applied, and o the sensor's offset in its own frame. With SWAP low the sensor decides on v + o. With SWAP high it sees -v + o, and the logic inverts DECISION before using it, so search B decides on v - o. Search A therefore nulls v + o and search B nulls v - o, in the DAC's frame in both cases.

## Mean

Each search gives a signed code c = s m in trim steps of 1/8 LSB, where s is +1 when its TRIM4 was 1 and -1 otherwise. The sign s is the one found by the sign trial, even where the magnitude ended at 0. A search keeps a bit only while the decision keeps its first value, so it stops short of its offset. The code that would null the offset lies between c and c + s, which is c + s/2 within half a step. The mean of both searches in half steps (1/16 LSB) is therefore

h = cA + cB + k, with k = sA when sA = sB and k = 0 otherwise.

The final code is TRIM4 = 1 when h > 0, magnitude |h| div 2 and TRIM_HALF = |h| mod 2, and h = 0 gives all zeros. Because |h| is at most 31, the code always fits. The logic forms h as a sign and a size: with equal signs the size is mA + mB + 1, and with opposite signs it is |mA - mB| with the sign of the larger search.

Each search's half-step estimate is off by at most half a step, so the mean leaves at most 1/16 LSB plus the trim array's own weight errors, whatever the sensor offset. This holds while |v ± o| is at most 2 LSB before trimming, that is while neither search runs out of its 15 steps. Beyond that, a search stops at magnitude 15, and the mean is off by a further half of the excess.

Examples, with v before trimming:

| v (LSB) | o (LSB) | search A (s, m) | search B (s, m) | h | TRIM4, magnitude, TRIM_HALF | residual (LSB) |
|---|---|---|---|---|---|---|
| 0.5 | 0.1 | -1, 4 | -1, 3 | -8 | 0, 4, 0 | 0.000 |
| 0.5 | 0.3 | -1, 6 | -1, 1 | -8 | 0, 4, 0 | 0.000 |
| 0.05 | 0.1 | -1, 1 | +1, 0 | -1 | 0, 0, 1 | -0.0125 |
| 0.06 | -0.25 | +1, 1 | -1, 2 | -1 | 0, 0, 1 | -0.0025 |
| -0.8 | 0.25 | +1, 4 | +1, 8 | 13 | 1, 6, 1 | 0.0125 |
| 1.9 | 0.25 | -1, 15 | -1, 13 | -29 | 0, 14, 1 | 0.0875 (search A runs out) |

## Testbench

You run the logic testbench from the project root:

```
make logic-bench
```

It simulates `logic/tb_trim_search.sv` in Icarus, which shows unknown values, with the model's comparator (`model/offset_comparator.sv`) as the sensor. The comparator fires on the edge after a strobe request and decides on (SWAP ? -v : v) + o. The testbench takes its schedule from the logic's parameters, prints its progress, and ends with `failures` and `unknown_outputs`, which the sign-off reads as the rows logic_bench and logic_reset.

| Case | Runs | Checks |
|---|---|---|
| sweep | v from -2.2875 to +2.3125 LSB in steps of 0.1 LSB, each 0.0125 LSB clear of every decision threshold, against o of 0, ±0.1, ±0.25 and ±0.6 LSB | CAL_DONE after 100 cycles, with 36 cycles of AUTOZERO and 10 strobes. SWAP rises on edge 69 and stays high for 31 cycles and 5 strobes. Every sensor output and SWAP is low after CAL_DONE. The code equals the mean of two ideal searches, and the residual is within 1/16 LSB + 0.001 LSB plus half of any excess past 2 LSB. The code stays unchanged for 20 cycles after CAL_DONE while v changes sign. |
| noisy sensor | v from 0.31 to 0.49 LSB, o = 0.1 LSB, uniform noise of ±0.02 LSB drawn at every zero half | as the sweep, with the residual allowed a further 0.02 LSB and no exact code |
| reset during a search | RST_N asserted 50 cycles (search A) and 80 cycles (search B) after release, then a full calibration | every output low at once |
| clock stopped | clock held low for four periods at cycle 50 and at cycle 80 | as the sweep |
| unknown outputs | every output at every clock edge after reset release, and at CAL_DONE | counted in unknown_outputs, and an unknown code, SWAP or CAL_DONE at CAL_DONE is also a failure |

The expected code is found by a linear scan over the 16 magnitudes of each search, not by the logic's bit order.

The testbench reports `failures = 0` and `unknown_outputs = 0`. Where neither search runs out of steps, the worst residual is 0.050 LSB.

The planted fault `tests/faults/search_keeps_wrong_bit.patch` keeps a trial bit when the decision has changed, and the testbench reports 644 failures with it.

## Known limits

The comparator model settles at once and keeps one offset in its own frame. Whether four settling cycles are enough for the sensor at ss_cold, and whether the sensor's offset and pedestals keep their frame when SWAP exchanges the inputs, can only be seen in the sensor and whole-circuit benches.
