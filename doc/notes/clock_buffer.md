# Clock buffer

The clock buffer is two inverters in a row, so CLKD is in phase with CLK. It drives the CLK inputs of the 20 RZ latches, the offset sensor's CLKD input and the wire of the clock tree. The input stage is small enough to be driven from a 50 ohm source with a 2 ps time constant, and a fanout near 4 in each stage keeps the delay below 0.15 ns at tt.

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

Schematic simulation with junction areas and estimated wire loads, with the latches' 8 um zero-half pull-ups and switch gates of 0.45 um length (`signoff sim signoff/glorz.toml clock --corner CORNER`, one corner a run).

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| delay_rise_ns | 0.144 | 0.194 | 0.121 | |
| delay_fall_ns | 0.142 | 0.187 | 0.122 | |
| delay_ns | 0.144 | 0.194 | 0.122 | 0.15 at tt |
| duty_pct | 49.96 | 49.87 | 50.04 | |
| duty_error_pct | 0.04 | 0.13 | 0.04 | 2.5 |
| clkd_rise_ps | 145 | 195 | 132 | |
| clkd_fall_ps | 102 | 110 | 105 | |
| power_mw | 0.60 | 0.46 | 0.79 | 1.2 |

Skew to the latches is not shown here. The testbench lumps the tree into one node, so skew depends on the wiring at the top level and must be checked there against its 10 ps limit.
