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

Every figure below comes from the CI run of commit 247e81d (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/glorz.toml` and `signoff run signoff/current_array.toml`). The commits after it add the datasheet, its plot script and tests, and documents, merge the two layout renderers, and drop a parameter that the model read but never used. They change no circuit, bench or logic. The model bench was rerun by hand at tt after the last of them, and CI was not rerun. The current array is simulated from its layout, extracted by Magic for capacitance, and every other block from its schematic. Offset rows use five fixed-seed mismatch samples a corner, INL and DNL ten.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Pattern, worst data-half sample against the ideal line | 0.5 LSB | 0.097 | 0.099 | 0.126 | extracted array | pattern |
| Zero-half offset after calibration, worst sample | 0.5 LSB | 0.082 | 0.146 | 0.069 | extracted array | calibration |
| Zero-half offset before calibration, largest sample | printed | 0.567 | 0.657 | 0.483 | extracted array | calibration |
| Cycles from reset release to CAL_DONE | 200 | 87 | 87 | 87 | extracted array | calibration |
| INL, untrimmed, worst sample | 1 LSB | 0.273 | 0.318 | 0.232 | extracted array | linearity |
| DNL, untrimmed, worst sample | 0.75 LSB | 0.180 | 0.208 | 0.153 | extracted array | linearity |
| Full-scale step settled to 1 LSB | 1.5 ns | 0.783 | 0.978 | 0.673 | extracted array | settling |
| Same, array alone with its drivers | 1.5 ns | 0.769 | 0.964 | 0.658 | extracted array | current_array settling |
| Total power at 200 MS/s | 18 mW at tt | 9.77 | | | extracted array | pattern |
| Sensor noise, estimate from `.noise` and kT/C | 60 uV rms | 53.4 | 39.4 | **69.1** | schematic | sensor_noise |
| VBC ripple while switching | 2 mV | **2.45** | **2.03** | **2.83** | extracted array | bias |
| Bias settling after power-up | 100 ns | 96.1 | **101.1** | 79.3 | extracted array | bias |
| SFDR, DC to fs/2, worst of six tones | 48 dBc | 54.5 | 53.9 | 54.0 | model | model |
| SFDR, fs/2 to fs, worst of six images | 42 dBc | 51.6 | 55.7 | 53.8 | model | model |
| Spur at fs after calibration (stretch) | -60 dBc | **-54.8** | **-59.1** | **-56.9** | model | model |
| Model against transistors, 64 data-half samples | 0.3 LSB rms | 0.147 | 0.139 | 0.155 | model and extracted array | agreement |
| Same over whole cycles (row of the project's own) | 2.5 LSB rms | 1.70 | 2.03 | 1.42 | model and extracted array | agreement |
| Search logic, routed: setup slack (slow), hold slack (fast), violations | 0 ns, 0 ns, 0 | 0.285, 0.088, 0 | | | routed sky130_fd_sc_hd | flow |
| Search logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus | logic |

Figures in bold miss their limits and stand in `signoff/pending` with their recorded attempts. The spur at fs is a stretch row, and the model reaches it pessimistically, because its sensor carries the sensor's offset budget in one sign in place of a fitted offset (pending row model-sensor-offset). The datasheet, `doc/datasheet.md`, gives the pins, timing, curves and power by block. The noise of the offset sensor is an estimate from `.noise` on the schematic plus kT/C of the hold capacitors, because ngspice's devices are silent in a transient. The untrimmed offset over 30 samples a corner, with the extracted array (`make mismatch-30`, run outside CI on this revision's circuit), has a 3 sigma of 0.79, 0.91 and 0.67 LSB, and the design review gives the runs that are made outside CI.

You must release RST_N at least 150 ns after the supplies and IREF are up, so that offset storage starts from a settled bias (design review, From power-up).

## Commands

Build everything and run the main job, the pattern testbench at the typical corner:

```
make
```

Run the tests, from source to sign-off, as CI does:

```
make test
```

`make test` builds the netlists, the layout of the array, the search logic and the stimulus, runs the measurement-script tests, then `signoff`, the project's sign-off command, with `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each row with its reason.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: corners, mismatch samples, limits and planted faults |
| ngspice 45 with XSPICE and `vlnggen` | every testbench; the search logic runs in it through d_cosim |
| Verilator | compiles the search logic for d_cosim |
| Icarus Verilog | the real-number model, the logic testbench and the reset test |
| OpenROAD flow scripts with Yosys and OpenROAD | the search logic synthesised, placed, routed and timed on sky130_fd_sc_hd |
| xschem | netlists of the leaf cells |
| Magic and Netgen | the array's layout, its DRC, extraction and LVS |
| KLayout | the kit's DRC decks and the pictures of the layouts |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots, by `make datasheet-figures`, outside CI |
| Tcl 8.6 with tcltest | measurement scripts and their tests |
| the sky130A kit under `PDK_ROOT` | device models and sky130_fd_sc_hd cells |

`.ci/run` installs make, g++, Tcl and rsync from Debian and checks that the other tools are on the path and the flow scripts under `FLOW_HOME`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `layout/` | the Tcl script that draws the current array in Magic, and its renderer |
| `top/` | the top cell `glorz`, hand-written SPICE above the leaves |
| `logic/` | the trim search in SystemVerilog, its d_cosim wrapper and its testbench |
| `model/` | the real-number model of the DAC, its sensor model and its testbench |
| `flow/` | the search logic's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl measurement scripts, the model's fit and spectra, the stimulus writer and the datasheet plots |
| `tests/` | tests of the measurement scripts, their cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, block notes and plots |

## Run times

The CI run of this revision took 1593 s of wall time on 8 cores of an AMD EPYC machine, with 9260 s (154.3 min) of CPU time, user and system, children included, as `.ci/run` prints it. On a two-core machine of the same speed that is about 77 minutes, inside the 120 minutes that CI allows. The model and agreement benches, the flow and the trim-sign fault add about 24 CPU minutes to the 129.9 of the run before them. The calibration and pattern runs still take most of it (integration note, CPU time).
