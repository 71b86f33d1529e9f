# Clock buffer

The clock buffer makes the two clocks of the RZ latches from the CLK pin. CLKD, four inverters from the pin and in phase with it, drives the latches' output stages, so it sets the data half and the zero half. CLKM, the capture clock, drives the latches' masters: it rises two gates after the pin, so the data pins need only a short hold, and it falls only after CLKD has fallen, so no master opens while the outputs still show data.

The offset sensor takes its clock from the CLK pin itself, and its hold must stop tracking before the data half reaches the pins, so CLKD's first two stages are a small delay stage that holds the data half back by about 0.1 ns at tt. Capture does not wait for that delay: CLKM is the NAND of a fast inverter on the pin and the inverse of CLKD. The input stages are small enough to be driven from a 50 ohm source with a 1 ps time constant, and a fanout near 4 in CLKD's last two stages keeps its edges sharp.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | clock pin, 200 MHz, 50% duty |
| CLKD | out | output clock to the 20 latches: high for the data half |
| CLKM | out | capture clock to the 20 latches' masters: rises ahead of CLKD, falls after it |
| DVDD | supply | digital supply |
| DVSS | supply | digital ground |

The symbol's pin order is the `.subckt` order `CLK CLKD CLKM DVDD DVSS`.

## Devices

| Devices | W/L (um) | Fingers | Reason |
|---|---|---|---|
| MD1P, MD1N | 2 / 0.15, 1 / 0.15 | 1, 1 | small input on the 50 ohm pin |
| MD2P, MD2N | 3 / 0.15, 1.5 / 0.15 | 1, 1 | fanout 5 into the input stage; with MD1 it delays the data half so that the sensor's hold opens first |
| M1P, M1N | 16 / 0.15, 8 / 0.15 | 4, 2 | fanout near 4 into the output stage |
| M2P, M2N | 64 / 0.15, 32 / 0.15 | 16, 8 | 20 latches and 170 fF of wire |
| MEP, MEN | 12 / 0.15, 6 / 0.15 | 3, 2 | fast inverter on the pin for CLKM only |
| MFP, MFN | 2 / 0.15, 1 / 0.15 | 1, 1 | CLKD's inverse, which holds CLKM high until CLKD has fallen |
| MMP1 | 32 / 0.15 | 8 | raises CLKM two gates after the pin, into 20 masters and 100 fF |
| MMP2 | 16 / 0.15 | 4 | keeps CLKM high while CLKD is high |
| MMN1, MMN2 | 12 / 0.15 | 3 | series pair; CLKM's falling edge is not timed |

The output stage rises about 30 ps slower than it falls (116 ps against 83 ps, 10% to 90%, at tt). This costs less than 0.3% of duty cycle, so the pfet was not widened.

## Load

CLKD carries 20 rz_latch CLK inputs, each with its own outputs on switch gates, the sensor's 20 fF and an estimated 150 fF of wire for a tree that reaches 20 latches. Each latch's CLK input is about 22 um of gate. CLKM carries the 20 masters (about 3 um of gate each) and an estimated 100 fF of wire.

## Testbench

Run the testbench from the project root at one corner at a time:

```
signoff sim signoff/glorz.toml clock --corner tt
```

The clock enters through 50 ohm with 75 ps edges at 50% duty. Delays are measured from the 50% point of CLK to the 50% point of CLKD. `capture_ns` is the same delay to CLKM's rising edge, `capture_lead_ns` how far CLKM rises ahead of CLKD, and `master_shut_ns` how long after CLKD's falling edge CLKM falls. The duty cycle is the CLKD high time over one period, and the power is the buffer's own DVDD supply, averaged over four whole cycles. It includes the charge of every latch's CLK input.

## Results

Schematic simulation with junction areas and estimated wire loads, with the latches' 8 um zero-half pull-ups and switch gates of 0.45 um length (`signoff sim signoff/glorz.toml clock --corner CORNER`, one corner a run, on this revision).

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| delay_rise_ns | 0.273 | 0.381 | 0.227 | |
| delay_fall_ns | 0.251 | 0.333 | 0.216 | |
| delay_ns | 0.273 | 0.381 | 0.227 | 0.15 at tt |
| capture_ns | 0.089 | 0.118 | 0.075 | |
| capture_lead_ns | 0.185 | 0.263 | 0.153 | |
| master_shut_ns | 0.246 | 0.349 | 0.203 | |
| duty_pct | 49.56 | 49.05 | 49.76 | |
| duty_error_pct | 0.44 | 0.95 | 0.24 | 2.5 |
| clkd_rise_ps | 134 | 179 | 123 | |
| clkd_fall_ps | 97 | 104 | 99 | |
| power_mw | 0.79 | 0.60 | 1.05 | 1.2 |

The glorz architecture (Blocks) budgeted 0.15 ns of delay at tt, when one clock served both the masters and the outputs. The delay stage now adds about 0.13 ns at tt and 0.19 ns at ss_cold to CLKD, so that the offset sensor's hold, clocked from the CLK pin, has cut off at least 50 ps before the data half moves the pins (offset sensor note, Track and hold). The data pins' timing is set by CLKM, which rises 0.09 ns after the pin at tt and 0.12 ns at ss_cold, so the latch testbench captures every bit with data that change 0.2 ns after the pin's edge (RZ latch note). The 0.15 ns budget of the delay at tt is therefore missed on purpose, and the item stays open in signoff/pending; the delay only sets where the data half sits in the period, and the settling row keeps its margin (the current array's settling bench reads 1.149 ns at ss_cold against 1.5 ns, on this revision). The rising edge is slower than the falling one through the small MD2, so the data half is 22 ps shorter than the zero half at tt (48 ps at ss_cold).

Skew to the latches is not shown here. The testbench lumps each tree into one node, so skew depends on the wiring at the top level and must be checked there against its 10 ps limit.

## Problems met

The first delay stage, two inverters ahead of a single clock for masters and outputs, delayed the latches' capture along with the data half, and the data pins lost their 0.2 ns hold at every corner (RZ latch note, Problems met). CLKM now takes capture back to two gates after the pin.
