# glorz

glorz is an 8-bit, 200 MS/s return-to-zero current-steering transmit DAC on SKY130, for the IF transmit path of an automotive V2X transceiver. Full scale is 4 mA into a doubly terminated 50 ohm differential load. Each cell's switch pair is driven by a pseudo-differential RZ latch whose two extra transistors force both switch gates high while the clock is low, so every cell's current splits and the output returns to zero each cycle. After reset the IP nulls its own zero-half offset with a signed trim array, an offset sensor and a successive-approximation search.

```
 CLK ──┬─► clock_buffer ──CLKD──► rz_latch x19 ──DP/DN──► current_array ──┬──► OUTP, OUTN
       │   D_T[14:0], D_B[3:0] ──►                            ▲ VBN, VBC   │
       │   IREF ──► bias_gen ─────────────────────────────────┘            │
       │               └── IBSENSE ──┐   trim_array (zero half only) ◄─────┤
       │                             │        ▲ TRIM[4:0], ZERO            │
       └────────────────────────► offset_sensor ◄──────────────────────────┘
 RST_N ──► trim_search ◄── DECISION ──┘   SENSE_EN, AUTOZERO, STROBE_EN ──► sensor;  CAL_DONE ──► pin
```

## Results

Every figure below comes from the schematic netlists simulated in ngspice by `make test`, the sign-off run of CI (`signoff run signoff/glorz.toml`), with five fixed-seed mismatch samples a corner for the offset rows and ten for INL and DNL. No layout is drawn yet, so nothing here is extracted, and the model rows are not built.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Pattern, worst data-half sample against the ideal line | 0.5 LSB | 0.193 | 0.224 | 0.166 | pattern |
| Zero-half offset after calibration, worst sample | 0.5 LSB | 0.088 | 0.348 | 0.096 | calibration |
| Zero-half offset before calibration, largest sample | printed | 1.22 | 1.37 | 1.05 | calibration |
| Cycles from reset release to CAL_DONE | 200 | 75 | 75 | 75 | calibration |
| INL, untrimmed, worst sample | 1 LSB | 0.256 | 0.299 | 0.217 | linearity |
| DNL, untrimmed, worst sample | 0.75 LSB | 0.186 | 0.217 | 0.157 | linearity |
| Full-scale step settled to 1 LSB | 1.5 ns | 0.663 | 0.833 | 0.548 | settling |
| Total power at 200 MS/s | 18 mW at tt | 9.48 | | | pattern |
| SFDR to fs/2 and from fs/2 to fs | 48 and 42 dBc | not built | | | model |
| Model against extracted array | 0.3 LSB rms | not built | | | agreement |

The noise of the offset sensor is an estimate from `.noise` on the schematic plus kT/C of the hold capacitors, since ngspice's devices are silent in a transient: 115 uV rms at tt, against a budget of 60 uV (`signoff sim signoff/glorz.toml sensor_noise --corner tt`).

## Commands

Build everything and run the main job, the pattern testbench at the typical corner:

```
make
```

Run the tests, from source to sign-off, as CI does:

```
make test
```

`make test` builds the netlists, the search logic and the stimulus, runs the measurement-script tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each row with its reason.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: corners, mismatch samples, limits and planted faults |
| ngspice 45 with XSPICE and `vlnggen` | every testbench; the search logic runs in it through d_cosim |
| Verilator | compiles the search logic for d_cosim |
| Icarus Verilog | the logic testbench and the reset test |
| xschem | netlists of the leaf cells |
| Tcl 8.6 with tcltest | measurement scripts and their tests |
| the sky130A kit under `PDK_ROOT` | device models and sky130_fd_sc_hd cells |

`.ci/run` installs make, g++, Tcl and rsync from Debian and checks that the other tools are on the path.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `top/` | the top cell `glorz`, hand-written SPICE above the leaves |
| `logic/` | the trim search in SystemVerilog, its d_cosim wrapper and its testbench |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl measurement scripts and the stimulus writer |
| `tests/` | tests of the measurement scripts, their cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, block notes |

## Run times

Times of one run on one core, from development runs with eight runs sharing the machine's eight cores. The estimates of the glorz architecture (Benches and runs) are beside them.

| Bench | Runs in CI | Time of one run | Estimate |
|---|---|---|---|
| pattern, whole circuit, 144 cycles | 3 | 14 min | 12 min (with the extracted array) |
| calibration, 85 cycles, code 255 | 18 | 13 to 20 min | 3 min |
| calibration_zero, code 0 | 2 | 13 to 20 min | |
| linearity, 21 DC points | 30, and 30 more for a planted fault | 8 s | 0.5 min |
| settling, 10 cycles | 3 | 50 s | 0.3 min |
| bias, sensor | 3 and 18 | 75 s and 12 s | |
| logic, in Icarus | 1, and 1 more for a planted fault | 5 s | |

The whole of CI took 28 minutes on eight cores, against the 30 minutes that the glorz architecture (Benches and runs) aims at.
