# Bias generator

The bias generator makes the two gate voltages of the current array from the reference current, and the switched bias current of the offset sensor. IREF (62.75 uA) is sourced into the IREF pin and flows through a diode of four units. Each unit is the array's source device under a copy of the array's cascode, so the source drains sit at the same voltage as in the array. The diode node drives the array's VBN line through a 50 ohm res_high_po resistor, which only keeps the two pins apart. The array gates load VBN with about 7 pF.

One more unit copy at the diode node feeds a pmos diode of 15.7 uA, and half a unit of its mirror flows into the VBC reference diode (nfet, W/L 0.8 / 3.8). That small node, vbc_ref, sets VBC. Its overdrive places the array's source drains 0.12 V above Vdsat at ss_cold and 0.15 V at tt. The cascode copies in the reference diode take their gate from vbc_ref, so VBN does not wait for the large VBC node.

A regulator copies vbc_ref onto VBC. It is a five-transistor amplifier with an nfet pair and an lvt pmos mirror, whose output drives an lvt pmos pass device against a pull-down of three units. A 140 kohm res_high_po between the two load nodes limits the gain for phase margin. VBC carries six nfet_01v8 capacitors of 120 x 5 um in 12 fingers (30 pF), which hold the ripple from the switch pairs near 2 mV. The common source of every switch pair moves by about 45 mV at each clock edge and couples into VBC through the cascodes. The regulator is far too slow for the clock edges, so only the capacitance on VBC holds that ripple.

The sensor bias is switched in its nmos branch. A unit copy at the diode node and a series nfet, whose gate is SENSE_EN, feed an lvt pmos diode of L = 2 um, and its mirror sources 20 uA out of IBSENSE. The lvt devices and the long channel keep the mirror saturated at 1.62 V. A long pmos, also gated by SENSE_EN, pulls the pmos diode up when SENSE_EN is low, so the mirror stops within a few ns instead of leaking for microseconds.

pfet_01v8 needs 1.2 to 1.4 V of Vsg for 15.7 uA at W/L 4, so every pmos that carries bias current is pfet_01v8_lvt.

## Start-up

Two kicks speed up the start. Each is a weak pull-up pmos (about 1 to 3 uA over the corners) against two copies, in series, of the device that sets the node. While the node is low, the detector output is high and a kick device charges the node from AVDD. An lvt nfet follower kicks VBN, since a standard follower stalls below VBN at ss_cold. A pmos behind a minimum inverter kicks VBC. The kicks stop short of the final values and then draw no current. The regulator finishes VBC, and a small nfet from AVDD lifts vbc_ref while the diode node overshoots during the IREF ramp.

The last part of the approach is the VBN diode itself, whose time constant is about 15 ns (7 pF against the transconductance of four units). VBC follows vbc_ref, which follows the diode node, so VBC settles a little after VBN.

## VBC loop

The regulator is the only feedback loop in the block. Its dominant pole is VBC, and the resistor between the load nodes keeps the pole at the pass device's gate above the crossover. You check it with the loop testbench (`benches/bias_loop.sp`), which holds the bias at its operating point with the array at code 255 and the board load, and draws 20 uA from VBC between 100 ns and 200 ns. It prints the VBC dip and the overshoot past the final value on the way back, as a share of the excursion, for both edges. The `bias_loop_ringing` row limits that overshoot to 25%. Start-up at every corner is covered by the `bias_startup` row.

You run it with `signoff sim signoff/glorz.toml bias_loop --corner CORNER --out build/sim -j 1`. The figures below come from the bias generator's schematic with the extracted array.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| VBC dip for the 20 uA step (mV) | 5.6 | 4.3 | 8.2 | |
| Overshoot on the way back (%) | 9.7 | 15.9 | 14.4 | 25 |

## Ports

| Port | Direction | Description |
|---|---|---|
| IREF | in | 62.75 uA reference current, sourced into the pin |
| SENSE_EN | in | sensor bias enable, 0 to DVDD |
| VBN | out | array source gate bias |
| VBC | out | array cascode gate bias |
| IBSENSE | out | 20 uA into the sensor's nfet diode while SENSE_EN is high |
| AVDD, AVSS | inout | analog supply and ground |

The `.subckt` order is `IREF SENSE_EN VBN VBC IBSENSE AVDD AVSS`.

## Devices

| Devices | W/L (um) | Reason |
|---|---|---|
| MSR[3:0], MCR[3:0] | 3 / 1.5, 4 / 0.5 | array source and cascode, four units |
| RVBN | res_high_po 5.73 / 0.9 | about 50 ohm between the IREF and VBN pins |
| MNR, MPD | 3 / 1.5, 4 / 1 (lvt) | one unit into the pmos diode |
| MPR, MBR | 2 / 1 (lvt), 0.8 / 3.8 | half a unit into the VBC reference diode |
| MRPU | 1 / 0.5 | lifts vbc_ref while the diode node overshoots |
| MT, MI1, MI2 | 3 / 1.5, 8 / 0.5 | one unit tail, low Vgs keeps the tail saturated |
| ML1, ML2, RXD | 12 / 0.5 (lvt), res_high_po 0.35 / 150 | mirror load, the resistor sets the gain |
| MPO, MSK | 36 / 0.5 (lvt), 9 / 1.5 | three units at the load density |
| MCAP[5:0] | 120 / 5, 12 fingers | 30 pF on VBC |
| MNE, MSW, MPE, MPS | 3 / 1.5, 1 / 1, 4 / 2 (lvt), 5.2 / 2 (lvt) | switched sensor bias, 20 uA |
| MPOFF | 0.42 / 2 (pmos) | turns the sensor mirror off, leaks little at 0.36 V of Vsg |
| MPU, MPU2 | 0.42 / 6 (pmos) | detector pull-ups |
| MDET0, MDET1 | 3 / 1.5 | VBN detector, trips below the final VBN |
| MDET2, MDET3 | 0.8 / 2 | VBC detector, trips well below the final VBC |
| MK1 | 1.2 / 0.15 (nfet lvt) | VBN kick |
| MIP, MIN, MK2 | 0.42 / 0.35 (lvt), 0.42 / 0.15, 20 / 0.5 (lvt) | VBC kick |

## Results

The bias testbench (`benches/bias.sp`) ramps AVDD, DVDD and IREF from zero in 10 ns, with the array and the board load connected and the gates held at code 255. It leaves out the trim array's load on VBN and VBC, so its settling figures understate the settling in the top cell. It then switches the array through RZ cycles of codes 255 and 0 from 150 ns, and enables the sensor bias from 200 ns to 250 ns. Settling is the last time that VBN is more than 1 mV, or VBC more than 2 mV, away from a second bias generator that sits at its operating point. Ripple is the peak to peak of VBC from 170 ns to 200 ns. Power includes IREF. You run it with `signoff sim signoff/glorz.toml bias --corner CORNER --out build/sim -j 1`. The bias generator is simulated from its schematic, and the array from its extracted layout.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| VBN (V) | 0.826 | 0.861 | 0.787 | |
| VBC (V) | 1.184 | 1.155 | 1.231 | |
| Settling after power-up (ns) | 96.0 | 101.1 | 79.4 | 100 |
| VBC ripple while switching, peak to peak (mV) | 2.07 | 1.69 | 2.36 | 2 |
| VBN ripple while switching, peak to peak (mV) | 1.60 | 1.35 | 1.89 | |
| IBSENSE enabled (uA) | 20.8 | 20.3 | 21.2 | 20 to 22 |
| IBSENSE 30 ns after disable (nA) | 2.9 | 2.8 | 14.6 | |
| Power, sensor bias off (mW) | 0.292 | 0.263 | 0.323 | |
| Power, sensor bias on (mW) | 0.358 | 0.321 | 0.396 | 0.4 |

The unit testbench (`signoff sim signoff/glorz.toml unit --corner CORNER --schematic`) reads a smallest source margin above Vdsat of 151 mV at tt and 122 mV at ss_cold with this generator.

The bias bench also runs at the seven crossings of `make crossings`, whose table is in the design review.

## Unmet budgets

With the drawn array, the VBC ripple is over its 2 mV budget at tt and ff_hot (2.07 and 2.36 mV), and the settling at ss_cold is 101.1 ns against 100 ns. On the schematic array both are met (1.05 to 1.53 mV, 84 to 97 ns). Settling also misses 100 ns at four of the seven crossings (the design review has the table). The diode's own time constant of 15 ns sets the VBN tail, and the VBC tail is the regulator's recovery from the overshoot that VBC takes from vbc_ref. Three attempts at a faster start are recorded under Design notes.

Three attempts at the ripple with the drawn array are recorded under Design notes, and none is kept. The ripple is almost all a spike about 150 ps wide at every edge into the data half, which only the capacitance on VBC can hold, so every attempt that met 2 mV at ff_hot added capacitance and lost settling time at ss_cold. The best, 36 pF with a larger gain resistor, read 1.78, 1.46 and 2.00 mV at tt, ss_cold and ff_hot, but settled in 103.1 ns at ss_cold.

## Design notes

The first regulator took the gate of the reference diode's cascode copies from VBC and its pull-down from the diode node. At ss_cold the second generator of the bias bench then solved to a false operating point, with the diode node at 8 V, VBC at 0.67 V and the pull-down fully on. The cascode copies now take vbc_ref, which does not depend on VBC.

Broken-loop .ac runs on an edited copy of the netlist, which is not a testbench of the project, gave the regulator 17 deg of phase margin at tt without the resistor between the load nodes. With 140 kohm and 30 pF on VBC they gave crossovers of 19, 26 and 13 MHz and margins of 52, 46 and 63 deg at tt, ss_cold and ff_hot. They were not repeated with the drawn array.

A dead-zone pull-down on VBC (a copy of the amplifier's load current against a fixed sink) was tried for faster recovery from overshoot. At ff_hot channel-length modulation made the copy larger than the sink, and the pull-down fought the pass device with 37 uA in steady state. It was replaced by a pull-down of three units.

The VBC kick was first an lvt pmos of L = 0.35 um, which leaked 5.6 uA at ff_hot with its gate at AVDD. L = 0.5 um brings that under 1 uA.

The VBC reference diode at half a unit was first 0.8 / 4, which sits on a bin edge of the nfet model and raised VBC by 20 to 36 mV against 0.8 / 2 at a full unit. 0.8 / 3.8 stays within 15 mV at the three corners. An nfet of 0.42 / 20, tried in a detector, gave NaN at ss_cold for the same reason.

The 1 kohm resistor between the diode and the array line doubled the time constant of the VBN tail at ss_cold. It is now 50 ohm.

Three attempts at settling within 70 ns were made on copies of the bias bench run by hand on netlist variants, which are not kept.

1. The diode node was isolated from VBN by a switch during start-up, and a current-mode servo pushed VBN until a quarter unit at VBN carried 95% of one at the diode node. The servo's error node ran at a few uA against tens of fF, so it stopped several ns late, and VBN overshot by 100 to 400 mV at every corner.
2. With the same switch, a start-up diode of 32 units fed with eight times IREF held VBN at the diode node's voltage with a 2 ns time constant, and handed over to the switch once a detector saw VBN ready. VBN settled in 33 to 42 ns at tt, but the design failed elsewhere. The switches at 0.86 V had too little gate drive at ss_cold with a 1.62 V supply, the start-up diode's voltage differed from the diode node by 10 to 30 mV through channel-length modulation, turning the large start-up diode off moved VBN by 8 to 16 mV, and the ready latch could power up set.
3. The design above, with kicks and the VBC regulator, settles in 91.4, 97.0 and 84.1 ns at tt, ss_cold and ff_hot.

An nfet follower first kicked VBN and stalled near 0.75 V at ss_cold, so it is now an lvt device. Its width trades the tail at ss_cold against an overshoot at ff_hot, which VBC then follows through vbc_ref. VBC can only fall at 1.6 mV/ns, so W = 1.2 um keeps ff_hot at 84 ns where 1.8 um gave 111 ns.

With the sensor switch at minimum length, IBSENSE still carried 67 nA 30 ns after SENSE_EN fell. The cause was the pmos diode of the sensor mirror, which discharges only through its own subthreshold current once its branch opens. MPOFF now pulls that diode up while SENSE_EN is low.

With the drawn array in place of the schematic, the switch pairs' common sources couple into VBC and VBN through the extracted wiring as well as through the cascodes. The VBC ripple rose from 1.05 to 1.53 mV to 1.69 to 2.36 mV over the three corners, the VBN ripple from under 0.1 mV to 1.3 to 1.9 mV, and the settling at ss_cold from 97.0 to 101.1 ns (`signoff sim signoff/glorz.toml bias --corner tt,ss_cold,ff_hot`, against the same with `--schematic`). The capacitors are now six devices of 12 fingers in place of 36 devices of two, the same gate area, which the simulator evaluates as six.

The VBC waveform of that run has three parts. At each edge into the data half, VBC dips by 1.5 mV (ss_cold) to 2.1 mV (ff_hot) for about 150 ps, and then sits about 0.6 mV low until the next zero half. The spike is far faster than any loop, so only the capacitance on VBC acts on it. Over the 30 ns window VBC also drifts down by about 0.25 mV, because vbc_ref follows the diode node, whose average rises by about 0.5 mV when the array starts to switch and then decays with the diode's 15 ns time constant. The regulator copies that drift faithfully, so more loop gain cannot remove it.

Three attempts at the ripple were made on copies of the bias and loop benches run by hand on netlist variants, which are not kept. Each was run at tt, ss_cold and ff_hot. The unit testbench was run with `--schematic`, because it reads internal nodes of the array that the extracted netlist does not have.

1. 40 pF on VBC brought the ripple down to 1.34 to 1.76 mV, but the settling grew to 105 and 108 ns at ss_cold and ff_hot, and at ff_hot the loop bench's VBC had not recovered from the 20 uA step within 100 ns, so its overshoot figure read 325%.
2. 36 pF on VBC (MCAP at W = 144 um), with RXD lengthened from 150 to 180 um so that the crossover stays near that of 30 pF. The ripple was 1.78, 1.46 and 2.00 mV at tt, ss_cold and ff_hot, the overshoot on the loop bench 12.5, 18.8 and 24.7% (9.7, 15.9 and 14.4% with 30 pF and the drawn array), the power 0.357, 0.321 and 0.395 mW, and the source margin of the unit testbench at ss_cold 122.9 mV. Settling was 97.2, 103.1 and 93.9 ns, so it missed at ss_cold by more than before, and ff_hot met the ripple by 4 uV and the overshoot by 0.3%. Keeping RXD at 150 um gave 103.6 ns at ss_cold, 220 um gave 103.3 ns, and MI1 and MI2 at twice the width gave 107.3 ns. A stronger VBN kick (MK1 at W = 1.4 um) brought ss_cold to 101.4 ns but ff_hot to 107.3 ns, through the overshoot that VBC then follows. The tail at ss_cold is a sag of VBC below vbc_ref after the loop first reaches it, and a larger capacitor deepens it. The attempt was dropped for the settling.
3. The 36 pF stayed on the VBC pin, and a 100 ohm res_high_po (W = 2.87 um, L = 0.9 um) was put between it and the regulator's own output, which carries the pass device, the pull-down, MI2, the kick and its detector. The series resistor was meant to add a zero below the pole at the pass device's gate. The regulator did not ring, but it became much slower. After the 20 uA step VBC was still falling 40 ns later and settled 9 mV low, against 4 mV without the resistor, so the loop bench's overshoot figure, taken from 115 ns, read several thousand percent at every corner. Settling after power-up was 128.6, 132.0 and 148.1 ns, and the ripple 1.80, 1.58 and 2.40 mV, so the resistor also kept part of the 36 pF from the spike. The source margin at ss_cold stayed at 122.2 mV. 200 ohm was worse at ss_cold (141.8 ns, 1.83 mV). The attempt was dropped.

VBC stays at 30 pF, and both misses stay open. The power leaves no room for a stronger pull-down or pass device, since ff_hot draws 0.396 mW against 0.4 mW, which is 2 uA at 1.98 V.
