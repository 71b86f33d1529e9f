# Current array

The current array holds the 255 unit current sources of the DAC and the 19 switch pairs that steer them. Cells 0 to 14 are unary cells of 16 units each and are driven by the thermometer bits. Cells 15 to 18 are binary cells of 1, 2, 4 and 8 units and are driven by D_B0 to D_B3. One unit is 15.69 uA, so the full scale is 4.00 mA.

Every unit is one nfet_01v8 source with its own nfet_01v8 cascode, drawn as instance arrays (`MS3[15:0]`, `MC3[15:0]`) so that every device gets its own mismatch draw. The sources take their gate from VBN and the cascodes from VBC, both made by the bias generator. The cascode drains of a cell meet at the common source of its switch pair. The switch whose gate is DPk takes the cell current from OUTP and the one whose gate is DNk takes it from OUTN. A bit of 1 therefore sinks the cell current from OUTP, so v_od = V(OUTN) - V(OUTP) rises with the code. In the zero half both gates are high and the current splits between the pins.

The 16 x 16 common-centroid grid has one spare slot, and a ring of 68 dummies surrounds it. The spare slot holds a source and a cascode dummy, and the ring holds source-sized dummies. Every dummy terminal is tied to AVSS.

## Ports

| Port | Direction | Description |
|---|---|---|
| DP0 to DP18 | in | switch gates towards OUTP, one per cell |
| DN0 to DN18 | in | switch gates towards OUTN, one per cell |
| VBN | in | source gate bias |
| VBC | in | cascode gate bias |
| OUTP, OUTN | inout | current outputs |
| AVSS | inout | analog ground |

The `.subckt` order is `DP0 ... DP18 DN0 ... DN18 VBN VBC OUTP OUTN AVSS`.

## Devices

| Devices | W/L (um) | Reason |
|---|---|---|
| MS0 to MS18, 255 in all | 3 / 1.5 | 4.5 um2 of gate for about 1.3% sigma(I)/I |
| MC0 to MC18, 255 in all | 4 / 0.5 | low Vdsat, leaves room for the source margin |
| MP0 to MP14, MN0 to MN14 | 24 / 0.3 | 0.3 um long for the zero-half offset, about 0.15 V overdrive |
| MP15 to MP18, MN15 to MN18 | 1.5, 3, 6, 12 / 0.3 | width scaled with the cell current |
| MDS[68:0], MDC | 3 / 1.5, 4 / 0.5 | ring and spare-slot dummies |

The gate capacitance of a unary switch is about 37 fF when it conducts and 16 fF when it is off (from the model at tt). That is well under the 100 fF that the latch is sized for. The small-signal capacitance of one output pin is 0.22 pF at tt in the zero half, under the 0.3 pF budget.

## Results

The unit testbench (`benches/unit.sp`) runs the bias generator and the array with the board load, and drives every gate through its own sky130_fd_sc_hd__buf_2. It steps through code 255, code 0, code 1, the zero half and code 255 again. Output resistance comes from lowering OUTP by 0.3 V at code 255. You run it from the project root with `signoff sim signoff/glorz.toml unit --corner CORNER --out build/sim -j 1`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OUTP current at code 255 (mA) | 4.001 | 3.999 | 4.002 |
| OUTN current at code 0 (mA) | 4.001 | 4.001 | 4.003 |
| Unit current from code 1 (uA) | 15.69 | 15.68 | 15.70 |
| Zero-half split, OUTP minus OUTN (uA) | 0.0003 | 0.00004 | 0.0006 |
| v_od at code 255, 0, 1 (mV) | 100.0, -100.0, -99.23 | 99.97, -100.0, -99.20 | 100.1, -100.1, -99.28 |
| v_od in the zero half (mV) | 0.000 | 0.000 | 0.000 |
| Unit output resistance (Mohm) | 33.9 | 28.0 | 39.7 |
| Smallest source margin above Vdsat (mV) | 147 | 126 | 167 |
| CPU time of the run (s) | 23.6 | 22.4 | 22.4 |

Note that Vdsat is read from the one-unit cell, because ngspice cannot address arrayed instance names in `@` vectors. Every source has the same size and nearly the same drain voltage (within 0.2 mV), so the margin holds for all of them.

A 100 ns transient of the array, the bias generator and 38 gate buffers, with RZ switching at 200 MS/s, takes 15 s of analysis time at tt with a 0.1 ns step limit.

## Mismatch

A fixed-seed experiment with the kit's tt_mm section, run outside CI on copies of one unary cell (seeds 1 and 2, 48 cells and 128 units in all), gave the figures below.

| Figure | Value |
|---|---|
| Unit sigma(I)/I | 1.07% and 1.18% (64 units per seed) |
| Unit sigma(I)/I, 150 devices at 0.5 V drain | 1.29% tt, 1.51% ss at -40 C, 1.08% ff at 125 C |
| Zero-half offset of one unary cell, 1 sigma | 0.12 LSB |
| Untrimmed offset of 19 cells, 3 sigma | 1.43 LSB |

The untrimmed offset is 0.03 LSB over its 1.4 LSB budget but well inside the +/-1.875 LSB trim range. A longer or wider switch would close it, at the cost of gate capacitance that the latch would have to drive.

## Design notes

At ss_cold the common source of a switch pair sits near 0.66 V, as planned. With a 2 um wide cascode the cascode and the source shared that room badly, and in an operating-point check at ss with 125 C the cascode went into triode. A 4 um cascode lowers its own Vdsat and Vgs, which gives about 0.07 V more room to share between the two devices.
