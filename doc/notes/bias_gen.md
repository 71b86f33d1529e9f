# Bias generator

The bias generator makes the two gate voltages of the current array from the reference current, and the switched bias current of the offset sensor. IREF (62.75 uA) is sourced into the IREF pin and flows through a diode of four units. Each unit is the array's source device under a copy of the array's cascode, whose gate is VBC, so the source drains sit at the same voltage as in the array. The diode node is IREF itself, and it reaches the array's VBN line through a 1 kohm res_high_po resistor that keeps the kickback of the array off the diode.

One more unit copy at VBN feeds a pmos diode of 15.7 uA. Its mirror puts four units (62.75 uA) into four diode-connected nfets of W/L 0.8 / 2, and their gate voltage is VBC. The large overdrive of these diodes places the array's source drains about 0.15 V above Vdsat at tt and at ss_cold. The reference branch of the pmos mirror has no cascode, because a cascode at VBC there would let the circuit rest with all currents at zero. Two nfet_01v8 capacitors of 10 x 10 um decouple VBC.

The sensor bias is switched in its nmos branch. A unit copy at VBN and a series nfet, whose gate is SENSE_EN, feed a second pmos diode, and its mirror sources 20 uA out of IBSENSE. The series nfet sits near AVSS, so it switches fully whether DVDD is above or below AVDD. A long pmos, also gated by SENSE_EN, pulls the pmos diode up when SENSE_EN is low, so the mirror stops within a few ns instead of leaking for microseconds.

## Start-up

The array gates load VBN with about 10 pF, which IREF alone would charge in well over 100 ns. Two detectors speed up the start. Each is a weak pull-up pmos (2 to 7 uA over the corners) against two copies, in series, of the device that sets the node (two units for VBN, two VBC diodes for VBC). While the node is low, the detector output is high and a kick device charges the node from AVDD. An nfet follower kicks VBN, and a pmos behind a minimum inverter kicks VBC, since a follower cannot reach VBC at low AVDD. The series pair carries half of the node's final current, and the pull-up is always below that, so the kick stops short of the final value at every corner and then draws no current. In steady state the two pull-ups draw a few uA.

VBN and VBC depend on each other only through the cascode replica, whose effect on VBN is the source's output conductance over its transconductance. That loop gain is far below one, so the bias has no stability concern.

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
| RVBN | res_high_po 1 / 3 | about 1 kohm between the diode and the array line |
| MNR, MPD | 3 / 1.5, 4 / 1 | one unit into the pmos diode |
| MPB[3:0] | 4 / 1 | four units for the VBC slew |
| MB[3:0] | 0.8 / 2 | overdrive sets the source margin |
| MCAP[1:0] | 10 / 10 | VBC decoupling, 1.7 pF |
| MNE, MSW, MPE, MPS | 3 / 1.5, 1 / 1, 4 / 1, 5.1 / 1 | switched sensor bias, 20 uA |
| MPOFF | 0.42 / 2 (pmos) | turns the sensor mirror off, leaks little at 0.36 V of Vsg |
| MPU, MPU2 | 0.42 / 3 (pmos) | detector pull-ups, 2 to 7 uA |
| MDET0, MDET1 | 3 / 1.5 | VBN detector, trips below the final VBN |
| MDET2, MDET3 | 0.8 / 2 | VBC detector, trips below the final VBC |
| MK1 | 4 / 0.15 | VBN kick |
| MIP, MIN, MK2 | 0.42 / 0.15, 0.42 / 0.15, 4 / 0.15 (pmos) | VBC kick |

## Results

The bias testbench (`benches/bias.sp`) ramps AVDD, DVDD and IREF from zero in 10 ns, with the array and the board load connected and the gates held at code 255. It then switches the array through RZ cycles of codes 255 and 0 from 150 ns, and enables the sensor bias from 200 ns to 250 ns. Settling is the last time that VBN is more than 1 mV, or VBC more than 2 mV, away from a second bias generator that sits at its operating point. Power includes IREF. You run it with `signoff sim signoff/glorz.toml bias --corner CORNER --out build/sim -j 1`.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| VBN (V) | 0.826 | 0.860 | 0.788 | |
| VBC (V) | 1.180 | 1.158 | 1.208 | |
| Settling after power-up (ns) | 103 | 140 | 137 | 100 |
| VBC ripple while switching, peak to peak (mV) | 12.5 | 10.3 | 15.6 | 2 |
| VBN ripple while switching, peak to peak (mV) | 0.48 | 0.58 | 0.56 | |
| IBSENSE enabled (uA) | 19.3 | 17.1 | 19.7 | 20 |
| IBSENSE 30 ns after disable (nA) | 3.1 | 2.9 | 3.4 | |
| Power, sensor bias off (mW) | 0.267 | 0.227 | 0.306 | |
| Power, sensor bias on (mW) | 0.330 | 0.278 | 0.376 | 0.4 |
| CPU time of the run (s) | 75 | 64 | 78 | |

## Unmet budgets

The VBC ripple and the settling time are both missed. The ripple comes from the common source of every switch pair, which moves by about 45 mV at every clock edge and dips further while a gate falls. It couples into VBC through the cascodes. About 25 pF on VBC would hold it to 2 mV, but VBC is driven by diodes of about 5 kohm, so the settling tail would then last several hundred ns. The ripple is the same in every cycle and for every code, so it acts as a small gain error rather than a code-dependent one. A low-impedance VBC driver, or a relaxed settling budget with a large cap_mim_m3_1, is needed to meet both.

The settling at ss_cold and ff_hot is limited by the tails of VBN (about 10 pF behind the four-unit diode) and of VBC. Both kicks stop short of the final values by design, so the last part of the approach runs at the diode time constants of 20 to 35 ns.

IBSENSE is 15% low at ss_cold, where the 1.62 V supply leaves little drain voltage on the pmos mirror.

## Design notes

The first version had no start-up help. VBN took about 80 ns to slew on IREF alone, overshot to 0.95 V because VBC was still near zero and the cascode replicas could not conduct, and settled after 150 ns. The VBN and VBC kicks fixed the slew. Their detectors were first single copies, which tripped far below the final voltages, and then series pairs, which trip closer while still tripping at every corner.

An nfet follower first kicked VBC as well. It stalled near 0.63 V because its own threshold, raised by body effect, left too little gate drive. It was replaced by a pmos behind a minimum inverter.

With the sensor switch at minimum length, IBSENSE still carried 67 nA 30 ns after SENSE_EN fell. The cause was the pmos diode of the sensor mirror, which discharges only through its own subthreshold current once its branch opens. MPOFF now pulls that diode up while SENSE_EN is low, and the residual is 3 nA.
