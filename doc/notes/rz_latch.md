# RZ latch

The RZ latch turns one data bit into the two gate drives of a switch pair, and returns both gates high for the second half of every clock period. It is a master latch followed by two NAND output stages.

The master is a transfer gate into a static latch, clocked by CLKM, the capture clock from the clock buffer. It is transparent while CLKM is low and holds, through a clocked keeper, while CLKM is high. A local inverter makes CLKB from CLKM for the master only. CLKM rises two gates after the CLK pin, so data are captured about 0.1 ns after the pin's rising edge (0.12 ns at ss_cold), while CLK (CLKD of the clock buffer) rises two gates later still and starts the data half. CLKM falls only after CLKD has fallen, so the master never opens while the outputs show data. The outputs see CLK directly, and the clock-to-output path is one gate.

Each output stage is a NAND of CLK and one master output: DP is the NAND of CLK and QB, and DN is the NAND of CLK and Q. While CLK is high (the data half), DP follows the captured bit and DN its complement. While CLK is low (the zero half), the CLK pfet of each stage pulls its output to DVDD and the series CLK nfet cuts its path to DVSS, so both switch gates are high whatever the data. Only one output moves at each clock edge, and the two outputs never change together.

Because the master is static, a clock stopped high keeps the captured bit on the outputs, and a clock stopped low keeps both outputs high.

## Ports

| Port | Direction | Description |
|---|---|---|
| D | in | data bit, captured at the rising CLK edge |
| CLK | in | output clock from the clock buffer (CLKD): high for the data half |
| CLKM | in | capture clock from the clock buffer (CLKM): rises ahead of CLK, falls after it |
| DP | out | switch gate, high in the data half when D was 1, high in the zero half |
| DN | out | switch gate, high in the data half when D was 0, high in the zero half |
| DVDD | supply | digital supply |
| DVSS | supply | digital ground |

The symbol's pin order is the `.subckt` order `D CLK CLKM DP DN DVDD DVSS`.

## Devices

| Devices | W/L (um) | Reason |
|---|---|---|
| MCKP, MCKN | 1 / 0.15, 0.5 / 0.15 | CLKB from CLKM, for the master and keeper only |
| MTP, MTN | 1 / 0.15 | transfer gate into one inverter |
| MSP, MSN | 2 / 0.15, 1 / 0.15 | makes QB, drives 8 um of gates |
| MKP1, MKP2, MKN1, MKN2 | 0.42 / 0.15 | keeper, holds STORE only |
| MQP, MQN | 2 / 0.15, 1 / 0.15 | makes Q, drives 4 um of gates |
| MP1, MP2 | 8 / 0.15 | zero-half pull-up of DP and DN, low enough in resistance to hold the switch gates against the pins (see Design notes) |
| MPD1, MPD2 | 1 / 0.15 | hold the high output in the data half |
| MN1, MN2 | 3 / 0.15 | zero-half cut, placed next to the output |
| MND1, MND2 | 3 / 0.15 | data pull-down, in series with MN1 and MN2 |

The CLK nfet sits next to the output, so its internal node is already discharged when CLK rises and only the output has to fall. The data pfets never raise an output on their own, so they are kept small.

## Load

Each output drives one switch gate of nfet_01v8 with W = 24 um and L = 0.45 um, plus 10 fF of wire. The testbench builds this as a switch pair with a 251 uA tail and 50 ohm pull-ups. If the switch in the current array changes, the load in the testbench must change with it.

## Testbench

Run the testbench from the project root at one corner at a time:

```
signoff sim signoff/glorz.toml latch --corner tt
```

The clock enters through 50 ohm and the clock buffer, which also carries 18 more latches on gate loads, 150 fF of estimated wire on CLKD, 100 fF on CLKM and the sensor's 20 fF. Two latches take the same bit pattern (1 0 1 0 1 1 1 0) from 50 ohm sources straight into D, as the DAC's data pins are wired. One gets data that change 0.2 ns after each clock pin edge, at the hold limit. The other gets data that change 0.3 ns before each edge, at the setup limit. The clock then stops high for 100 ns while the data toggle twice. The bench reads DP in the middle of each data half and counts the bits that differ from the pattern.

| Figure | Meaning |
|---|---|
| setup_pin_ns, hold_pin_ns | pin timing used, from the clock pin crossing to the D pin crossing |
| capture_errors | data-half bits of both latches that differ from the pattern |
| dn_fall_ns, dn_rise_ns | CLK at the latch to DN, data step from 0 to 1 |
| dp_fall_ns, dp_rise_ns | CLK at the latch to DP, after a run of ones |
| clock_to_output_ns | worst of the four |
| setup_dn_fall_ns, setup_dp_fall_ns | the same edges on the latch at the setup limit |
| zero_dp_pct, zero_dn_pct | lowest output in the zero half while the sensor tracks, in percent of DVDD |
| data_low_mv, data_high_pct | data-half low level, and high level in percent of DVDD |
| stopped_dp_mv, stopped_dn_pct | outputs during the 100 ns with the clock stopped high |
| latch_power_mw | DVDD power of one latch over seven whole cycles |

Delays are taken between 50% points. The power excludes the CLK input, which the clock buffer supplies.

## Results

Schematic simulation with junction areas and estimated wire loads, with the 8 um zero-half pull-ups and a switch load of 0.45 um length (`signoff sim signoff/glorz.toml latch --corner CORNER`, one corner a run, on this revision).

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| setup_pin_ns | 0.296 | 0.296 | 0.296 | at most 0.3 |
| hold_pin_ns | 0.199 | 0.199 | 0.199 | at most 0.2 |
| capture_errors | 0 | 0 | 0 | 0 |
| dn_fall_ns | 0.100 | 0.131 | 0.090 | |
| dn_rise_ns | 0.067 | 0.104 | 0.048 | |
| dp_fall_ns | 0.100 | 0.131 | 0.090 | |
| dp_rise_ns | 0.067 | 0.104 | 0.048 | |
| clock_to_output_ns | 0.100 | 0.131 | 0.090 | 0.25 at tt, 0.45 at ss_cold |
| setup_dn_fall_ns | 0.100 | 0.131 | 0.090 | |
| setup_dp_fall_ns | 0.100 | 0.131 | 0.090 | |
| zero_dp_pct, zero_dn_pct | 100.0 | 100.0 | 100.0 | at least 95 |
| data_low_mv | 0.013 | 0.011 | 1.11 | |
| data_high_pct | 99.99 | 99.99 | 99.99 | |
| stopped_dp_mv | 0.014 | 0.012 | 1.11 | |
| stopped_dn_pct | 99.99 | 99.99 | 99.99 | |
| latch_power_mw | 0.041 | 0.033 | 0.055 | 0.06 |

The clock-to-output delay is taken from CLK at the latch (CLKD). The latch at the setup limit switches with the same delay as the one at the hold limit, so 0.3 ns of setup causes no push-out. The `capture_errors` figure is a row of the project's own (latch_capture), so CI holds the pin timing at every corner.

A scratch sweep of the hold time, outside the testbench, with data stepping into D through 50 ohm at 0.10 to 0.30 ns after the pin's edge, captured every bit from 0.10 ns at tt and ff_hot and from 0.15 ns at ss_cold; the same sweep on the circuit with one clock for master and outputs failed at 0.20 ns at tt and at every step up to 0.30 ns at ss_cold (next section). The bench was not run at the crossed corners (slow and hot, fast and cold, split supplies, passives against transistors).

## Problems met

**The data pins' hold time was lost to the clock buffer's delay.** To make the offset sensor's hold open before the data half, two inverters were added ahead of the clock buffer, which delayed CLKD by 0.1 ns at tt and 0.15 ns at ss_cold. The master, clocked by CLKD, then closed more than 0.3 ns after the pin's edge at ss_cold (the scratch sweep of Results). In CI the array's settling bench, whose data change 0.285 ns after the pin's edge, read no full-scale step at ss_cold, and the whole-circuit pattern at ss_cold ended 159.6 LSB off. The latch testbench had not shown it, because its data reached D through a kit buffer, whose own delay was counted as hold. The master now takes its own capture clock, CLKM, two gates after the pin, and the outputs keep the delayed CLKD; the testbench drives D straight from 50 ohm and counts wrong bits.


A first zero-half reading at ss_cold gave 1.47 V, because its window opened while DP was still rising after the falling clock edge. The window now opens 1 ns after the clock pin falls, where the sensor starts tracking.

A scratch run of the stopped clock, outside the testbench, stopped with "timestep too small" at a data edge of a pulse source with 75 ps edges. Moving the edge and making it 80 ps cleared it. The cause was not investigated. The testbench uses PWL sources and has not shown it.

**The switch gates let the output pins move them.** With 4 um zero-half pull-ups, the extracted array's output pins read 326 fF at tt (the array's `pins` bench), against a 0.3 pF budget. A change of the pin voltage moved each switch gate through the switch's gate-drain capacitance and the pull-up's resistance, and the switch turned that into a current at the pin. With 8 um pull-ups the pins read 278 and 273 fF at tt, 307 and 300 fF at ss_cold and 255 and 250 fF at ff_hot. The clock buffer's delay grows from 0.132 to 0.144 ns at tt and its power from 0.49 to 0.60 mW, both inside their budgets, and the clock-to-output delay of the latch stays at 0.09 ns (0.12 ns at ss_cold).

