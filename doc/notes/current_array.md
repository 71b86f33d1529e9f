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
| MP0 to MP14, MN0 to MN14 | 24 / 0.45 | 0.45 um long for the untrimmed zero-half offset budget of 1.4 LSB (3 sigma) |
| MP15 to MP18, MN15 to MN18 | 1.5, 3, 6, 12 / 0.45 | width scaled with the cell current |
| MDS[68:0], MDC | 3 / 1.5, 4 / 0.5 | ring and spare-slot dummies |

At 0.3 um length the gate capacitance of a unary switch was 37 fF when it conducts and 16 fF when it is off (from the model at tt). The 0.45 um gate has 1.5 times the area, so it conducts with about 55 fF by scaling, which is still under the 100 fF that the latch is sized for. The output pin capacitance is given under Layout results, for the schematic and the extracted layout alike.

## Results

The unit testbench (`benches/unit.sp`) runs the bias generator and the array with the board load, and drives every gate through its own sky130_fd_sc_hd__buf_2. It steps through code 255, code 0, code 1, the zero half and code 255 again. Output resistance comes from lowering OUTP by 0.3 V at code 255. You run it from the project root with `signoff sim signoff/glorz.toml unit --corner CORNER --schematic --out build/sim -j 1`. It runs on the schematic array only, because its probes on the drains inside the array have no labels in the layout. The table comes from that command at the three corners with 0.45 um switches.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OUTP current at code 255 (mA) | 3.996 | 3.993 | 3.997 |
| OUTN current at code 0 (mA) | 3.996 | 3.995 | 3.998 |
| Unit current from code 1 (uA) | 15.67 | 15.66 | 15.68 |
| Zero-half split, OUTP minus OUTN (uA) | 0.0007 | 0.0001 | -0.0004 |
| v_od at code 255, 0, 1 (mV) | 99.89, -99.89, -99.10 | 99.82, -99.87, -99.05 | 99.93, -99.94, -99.15 |
| v_od in the zero half (mV) | 0.000 | 0.000 | 0.000 |
| Unit output resistance (Mohm) | 127 | 111 | 211 |
| Smallest source margin above Vdsat (mV) | 151 | 122 | 188 |

Note that Vdsat is read from the one-unit cell, because ngspice cannot address arrayed instance names in `@` vectors. Every source has the same size and nearly the same drain voltage (within 0.2 mV), so the margin holds for all of them.

A 100 ns transient of the array, the bias generator and 38 gate buffers, with RZ switching at 200 MS/s, takes 15 s of analysis time at tt with a 0.1 ns step limit.

## Layout

The array is drawn by `layout/current_array.tcl`, which Magic runs in batch. It paints the devices and its own straight wires, and `make layout` writes build/layout/current_array.gds. The GDS is never committed. `make layout-picture` renders doc/current_array_layout.png with KLayout.

![Current array layout](../current_array_layout.png)

### Unit grid

The units sit on a grid of 18 x 18 slots, each 5.0 um wide and 4.0 um high. The inner 16 x 16 slots hold the 255 units and the spare slot, and the outer ring holds the 68 source-sized dummies. In every slot the source and its cascode share one diffusion, with the source (3/1.5) below the cascode (4/0.5), and the node between them has no contact. A substrate tap strip runs along the bottom of every slot row and carries the AVSS strap. The gate contacts of a slot sit in the gap on its right, so that every slot is drawn alike and the ring and spare slots differ only in their local interconnect, which ties all of their terminals to AVSS.

The cells are placed as follows, with grid rows counted from the bottom (0 to 15) inside the ring.

| Cells | Rows in the lower half | Rows in the upper half |
|---|---|---|
| 0 to 3 | 0 and 7 | 15 and 8 |
| 4 to 7 | 1 and 6 | 14 and 9 |
| 8 to 11 | 2 and 5 | 13 and 10 |
| 12 to 14, and the binary cells | 3 and 4 | 12 and 11 |

In each of its rows a cell holds four units, one in every fourth column, and every unit in the lower half has its point mirror about the array centre in the same cell. The centroid of every unary cell and of the binary cells of 2, 4 and 8 units is therefore exactly at the centre, and a linear gradient in either direction cancels in each of them. The single unit of cell 15 lies opposite the spare slot, so its centroid cannot be at the centre. Because the four rows of a cell are r, 7 - r, 8 + r and 15 - r, every cell sees the same mean distance from the top of the array, where VBN, VBC and AVSS enter.

### Wiring

Each unit's drain rises through a metal2 jumper to its cell's metal3 track over the same row, and a row carries at most six tracks. One metal4 trunk a cell drops from its tracks to the common source of its switch pair. VBN, VBC and AVSS run on metal1 straps along every row. The straps are fed from both sides by metal2 feeders (metal3 for AVSS), and metal3 bars across the top join the two sides and carry the VBN, VBC and AVSS pins at the centre line.

### Switch row

The 15 unary switch pairs share one diffusion below the grid. Contact columns at 0.73 um pitch (the gate length plus 0.28 um) alternate between drain and common source, each drain is shared by two neighbouring pairs, and the pairs alternate in orientation. The row is therefore mirror-symmetric about the array's centre line: every OUTP drain and DP gate has an OUTN drain and a DN gate at its mirror position. The binary pairs stand at the ends of the row, cells 18 and 16 on the left with OUTP on their left side and cells 15 and 17 on the right, drawn mirrored. Each drain reaches its rail in metal3, OUTP 15 um and OUTN 9 um above the bottom of the unary diffusion, and both rails cross the same columns. The OUTP and OUTN pins are labelled at the centre of their rails, and the DP and DN pins on metal2 at the bottom edge.

Two parts are not exact mirror images. Each rail spans the whole row, since an OUTP net that reaches both halves cannot avoid the centre line, and the binary pairs on the left and right differ in width. The extracted wiring capacitance of OUTP and OUTN differs by 1.8% (see below).

Each switch gate is contacted at its bottom end only, because the drain and common columns leave no room for a strap over the gates. A unary gate is 53 squares of poly (48.2 ohm a square), about 2.6 kohm end to end, so its far end lags the contact by roughly RC/2 = 70 ps with about 55 fF of gate. The extraction is capacitance only, so no simulation in this project includes that delay.

## Layout results

The configuration signoff/current_array.toml checks the drawn array alone. Its settling testbench (`benches/array_settling.sp`) is the DAC's settling run without the trim array and sensor: the clock buffer, the 19 RZ latches and the bias generator, all from their schematics, drive the extracted array into the board load, with data stepping between code 255 and code 0 every cycle. The settling time counts from the rising clock edge at the clock buffer's input. You run the whole check with `signoff run signoff/current_array.toml -j 2` and one corner with `signoff sim signoff/current_array.toml settling --corner CORNER -j 1`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Full-scale step settled to 1 LSB, extracted array (ns) | 0.769 | 0.964 | 0.658 |

| Check or figure | Result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation |
| LVS, Magic extraction against the schematic with netgen | 618 devices and 43 ports match |
| Area of the bounding box (um2) | 10965 (102.0 x 107.5 um) |
| Wiring capacitance of all nets (fF) | 1617 |
| Wiring capacitance on OUTP, OUTN (fF) | 67.9, 66.7 |
| Wiring capacitance between OUTP and OUTN (fF) | 2.6 |
| Planted fault (one unit wired to its neighbour cell) | caught by LVS |

The area, wiring total and checks come from `signoff run signoff/current_array.toml -j 2`. The per-pin wiring is the sum of the extracted capacitors on each pin, which you get from the netlist that `signoff extract signoff/current_array.toml current_array` writes:

    awk -v pin=OUTP '/^C/ && ($2 == pin || $3 == pin) {sum += $4} END {print sum * 1e15 " fF"}' build/extracted/current_array.spice

The extracted netlist keeps all 70 dummies as devices, each with every terminal on AVSS. LVS matches them against the dummies of the schematic, so the extracted array has exactly the schematic's 618 devices, and every bench that simulates it evaluates the dummies too. The whole-DAC settling run at tt took 63 s of CPU with the extracted array against 55 s with the schematic.

The pin testbench (`benches/array_pins.sp`) holds both pins 0.1 V below AVDD, as in the zero half, with the latches holding both gates of every pair high, and reads each pin's small-signal capacitance at 100 MHz. You run it with `signoff sim signoff/current_array.toml pins --corner tt -j 1`, adding `--schematic` for the schematic.

| Pin capacitance, zero half, data 0 (fF) | Schematic, tt | Extracted, tt | Extracted, ss_cold | Extracted, ff_hot |
|---|---|---|---|---|
| OUTP | 278.0 | 273.5 | 301.6 | 251.4 |
| OUTN | 274.2 | 268.4 | 295.0 | 247.1 |
| OUTP to OUTN transfer | 29.0 | 56.0 | 71.1 | 46.7 |

These come from `signoff sim signoff/current_array.toml pins --corner tt,ss_cold,ff_hot -j 3` and the same at tt with `--schematic`, with 0.45 um switches and the latches' 8 um zero-half pull-ups.

The pins exceed the 0.3 pF budget of the glorz architecture (Blocks) at ss_cold. Most of the pin capacitance is not wiring. A change of the pin voltage moves the switch gate through its gate-drain capacitance and the latch's output resistance, and the switch's transconductance turns that into a current at the pin. With the 38 gates held at DVDD by ideal sources instead of latches (a copy of the deck edited by hand) the pin capacitance is 243 fF on the schematic and 234 fF extracted. With data 0 the output stage of DP has one pull-up conducting and that of DN two, and OUTP reads the higher. The shared drains of the switch row remove about as much junction capacitance as the wiring adds.

With the array drawn, the whole-DAC benches in signoff/glorz.toml simulate the extracted array. At tt, `signoff sim signoff/glorz.toml settling --corner tt -j 1` gives 0.728 ns (0.663 ns with `--schematic`), and `signoff sim signoff/glorz.toml linearity --corner tt --samples 2 -j 1` gives INL 0.115 and 0.332 LSB and DNL 0.097 and 0.195 LSB for the two samples.

## Mismatch

A fixed-seed experiment with the kit's tt_mm section, run outside CI on copies of one unary cell (seeds 1 and 2, 48 cells and 128 units in all), gave the figures below.

| Figure | Value |
|---|---|
| Unit sigma(I)/I | 1.07% and 1.18% (64 units per seed) |
| Unit sigma(I)/I, 150 devices at 0.5 V drain | 1.29% tt, 1.51% ss at -40 C, 1.08% ff at 125 C |
| Zero-half offset of one unary cell, 1 sigma | 0.12 LSB |
| Untrimmed offset of 19 cells, 3 sigma, 0.3 um switches | 1.43 LSB |

The whole-DAC figure comes from 30 fixed-seed samples of the extracted array at each corner. With 0.45 um switches the untrimmed zero-half offset is as follows.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Untrimmed zero-half offset, 1 sigma (LSB) | 0.263 | 0.304 | 0.223 |
| Untrimmed zero-half offset, 3 sigma (LSB) | 0.79 | 0.91 | 0.67 |
| Largest sample (LSB) | 0.59 | 0.68 | 0.50 |

You get these from the single-point copy of the trim deck (`benches/zero_offset.sp`), which holds the trim bench's circuit unchanged, so each seed gives exactly the trim bench's `zero_offset_lsb` in about 5 s instead of 90 s:

    signoff sim signoff/extra/mismatch30.toml zero_offset --samples 30 --corner tt,ss_cold,ff_hot -j 2 --out build/offset-zero

Note that a seed does not draw the same devices once the switch size changes, because the extracted netlist is reordered, so two sizes are never compared sample by sample. A sigma from 30 samples carries a sampling error of about 13% (1 sigma).

## Design notes

At ss_cold the common source of a switch pair sits near 0.66 V, as planned. With a 2 um wide cascode the cascode and the source shared that room badly, and in an operating-point check at ss with 125 C the cascode went into triode. A 4 um cascode lowers its own Vdsat and Vgs, which gives about 0.07 V more room to share between the two devices.

The first layout left the middle node of the spare slot floating. Its source and cascode dummies were then no longer shorted, so LVS kept them and found 550 devices against 548. The spare slot now contacts its middle diffusion and ties it to AVSS with the other terminals.

The port labels were first placed on the gate straps inside the switch cells, and the match refused them, since a port must be labelled on a shape of the top cell. The top cell now draws a short metal2 stub under each DP and DN label.

The first switch row had one diffusion for each pair, with unshared drains and a gate strap on either side. The extracted OUTP capacitance was 343 fF against 243 fF for the schematic (gates held by ideal sources, 100 MHz). Sharing the drains of neighbouring pairs halved the drain junction area and brought it to 234 fF, below the schematic.

In the shared-drain row the binary pairs first sat centred on the unary pairs, so the OUTN drains of the short pairs ran down past their own gate contacts and broke the metal1 and metal2 spacing. The binary pairs now start 8.5 um up, and each drain reaches its rail upwards.

The output pin capacitance missed its 0.3 pF budget in three attempts and stays open at ss_cold. With ideal sources holding the gates, the first switch row gave 343 fF extracted and the shared-drain row 234 fF. With the latches driving the gates, as in the DAC, the shared-drain row gave 326 fF extracted against 325 fF on the schematic, so the excess came from the latch's output resistance and the switch's gate-drain capacitance, not from the wiring. The third attempt doubled the RZ latch's zero-half pull-ups to 8 um, which brought the pins to 278 and 273 fF at tt, 307 and 300 fF at ss_cold and 255 and 250 fF at ff_hot (`signoff sim signoff/current_array.toml pins --corner tt,ss_cold,ff_hot -j 2`). A wider pull-up would load the clock buffer past its 0.15 ns delay budget at tt.

The untrimmed zero-half offset missed its 1.4 LSB (3 sigma) budget with 0.3 um switches. The 30-sample run gave a sigma of 0.514, 0.583 and 0.442 LSB at tt, ss_cold and ff_hot (3 sigma 1.54, 1.75 and 1.33 LSB, largest sample 1.55 LSB). At a fixed current the split error of a pair falls as 1/L in the square law, so three switch lengths were tried with the widths unchanged, in the schematic and the layout together. Each was run with the single-point deck given under Mismatch, the pins and settling benches of signoff/current_array.toml, the glorz settling bench, and the unit bench with `--schematic`, all at the three corners. The table holds the figures, with ss_cold for the costs.

| Switch length (um) | 0.3 | 0.35 | 0.4 | 0.45 |
|---|---|---|---|---|
| Offset sigma at tt, ss_cold, ff_hot (LSB) | 0.514, 0.583, 0.442 | 0.502, 0.573, 0.430 | 0.346, 0.398, 0.296 | 0.263, 0.304, 0.223 |
| Offset 3 sigma at tt, ss_cold, ff_hot (LSB) | 1.54, 1.75, 1.33 | 1.51, 1.72, 1.29 | 1.04, 1.19, 0.89 | 0.79, 0.91, 0.67 |
| Largest sample (LSB) | 1.55 | 1.41 | 0.86 | 0.68 |
| OUTP and OUTN pin capacitance, extracted (fF) | 306.8, 299.7 | 304.6, 297.7 | 302.9, 296.2 | 301.6, 295.0 |
| Array settling, extracted (ns) | 0.904 | 0.924 | 0.939 | 0.964 |
| glorz settling, extracted array (ns) | 0.923 | 0.943 | 0.958 | 0.978 |
| Smallest source margin above Vdsat (mV) | 122.2 | 122.2 | 122.1 | 122.1 |
| Unit output resistance (Mohm) | 131 | 123 | 116 | 111 |

At 0.35 um the offset barely moved and stayed over the budget at tt and ss_cold, so that length was dropped. The 0.4 um and 0.45 um switches both met it at every corner. The 0.45 um switch is kept, because the 1/L estimate from the 0.3 um run (1.17 LSB at ss_cold) meets the budget as well, whereas at 0.4 um it gives 1.31 LSB, too close to 1.4 LSB for a figure with 13% sampling error. The switch Vov rises with L at a fixed width, but the cascode absorbs it, so the source margin does not change. The pin capacitance falls by 5 fF, most likely because the longer gate lowers the switch transconductance that turns gate movement into pin current. Settling at ss_cold loses 60 ps and keeps 0.52 ns of margin. A spot check of the glorz linearity bench with two samples at each corner (`signoff sim signoff/glorz.toml linearity --corner tt,ss_cold,ff_hot --samples 2 -j 2`) gave INL of at most 0.31 LSB and DNL of at most 0.21 LSB, and the ten-sample rows were not run. The switch row stays in the same model bin (0.25 to 0.5 um), and its contact pitch follows the gate length in `layout/current_array.tcl`. DRC, LVS, extraction, the settling row and the planted fault give the same verdict as at 0.3 um (`signoff run signoff/current_array.toml -j 2`).
