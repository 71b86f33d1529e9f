# Clock buffer

The clock buffer is four inverters in a row, so CLKD is in phase with CLK. It drives the CLK inputs of the 20 RZ latches and the wire of the clock tree. The offset sensor takes its clock from the CLK pin itself, and its hold must stop tracking before the data half reaches the pins, so the first two stages are a small delay stage that holds the data half back by about 0.1 ns at tt. The input stage is small enough to be driven from a 50 ohm source with a 1 ps time constant, and a fanout near 4 in the last two stages keeps CLKD's edges sharp.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | clock pin, 200 MHz, 50% duty |
| CLKD | out | buffered clock to the latches and the sensor |
| DVDD | supply | digital supply |
| DVSS | supply | digital ground |

The symbol's pin order is the `.subckt` order `CLK CLKD DVDD DVSS`.

## Devices

| Devices | W/L (um) | Fingers | Reason |
|---|---|---|---|
| MD1P, MD1N | 2 / 0.15, 1 / 0.15 | 1, 1 | small input on the 50 ohm pin |
| MD2P, MD2N | 6 / 0.15, 3 / 0.15 | 2, 1 | fanout 3 into the input stage; with MD1 it delays the data half so that the sensor's hold opens first |
| M1P, M1N | 16 / 0.15, 8 / 0.15 | 4, 2 | fanout near 4 into the output stage |
| M2P, M2N | 64 / 0.15, 32 / 0.15 | 16, 8 | 20 latches and 170 fF of wire |

The output stage rises about 30 ps slower than it falls (116 ps against 83 ps, 10% to 90%, at tt). This costs less than 0.3% of duty cycle, so the pfet was not widened.

## Load

CLKD carries 20 rz_latch CLK inputs, each with its own outputs on switch gates, the sensor's 20 fF and an estimated 150 fF of wire for a tree that reaches 20 latches. Each latch's CLK input is about 17 um of gate.

## Testbench

Run the testbench from the project root at one corner at a time:

```
signoff sim signoff/glorz.toml clock --corner tt
```

The clock enters through 50 ohm with 75 ps edges at 50% duty. Delays are measured from the 50% point of CLK to the 50% point of CLKD. The duty cycle is the CLKD high time over one period, and the power is the buffer's own DVDD supply, averaged over four whole cycles. It includes the charge of every latch's CLK input.

## Results

Schematic simulation with junction areas and estimated wire loads, with the latches' 8 um zero-half pull-ups and switch gates of 0.45 um length (`signoff sim signoff/glorz.toml clock --corner CORNER`, one corner a run, on this revision).

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| delay_rise_ns | 0.251 | 0.341 | 0.210 | |
| delay_fall_ns | 0.247 | 0.333 | 0.212 | |
| delay_ns | 0.251 | 0.341 | 0.212 | 0.25 at tt |
| duty_pct | 49.93 | 49.83 | 50.02 | |
| duty_error_pct | 0.07 | 0.17 | 0.02 | 2.5 |
| clkd_rise_ps | 146 | 195 | 132 | |
| clkd_fall_ps | 103 | 110 | 106 | |
| power_mw | 0.63 | 0.48 | 0.84 | 1.2 |

The glorz architecture (Blocks) budgeted 0.15 ns at tt. The delay stage adds about 0.1 ns at tt, 0.15 ns at ss_cold and 0.09 ns at ff_hot, so that the offset sensor's hold, clocked from the CLK pin, has cut off at least 50 ps before the data half moves the pins (offset sensor note, Track and hold). The settling row keeps its margin (1.13 ns at ss_cold against 1.5 ns), and the latch testbench still captures data that change 0.2 ns after the pin's edge at every corner.

Skew to the latches is not shown here. The testbench lumps the tree into one node, so skew depends on the wiring at the top level and must be checked there against its 10 ps limit.
