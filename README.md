# glorz

glorz is an 8-bit, 200 MS/s return-to-zero current-steering transmit DAC on SKY130, for the IF transmit path of an automotive V2X transceiver. Full scale is 4 mA into a doubly terminated 50 ohm differential load. Each cell's switch pair is driven by a pseudo-differential RZ latch whose two extra transistors force both switch gates high while the clock is low, so every cell's current splits and the output returns to zero each cycle. After reset the IP nulls its own zero-half offset with a signed trim array, an offset sensor and a successive-approximation search.

```
 CLK ──┬─► clock_buffer ──CLKD, CLKM──► rz_latch x20 ──DP/DN──► current_array ──┬──► OUTP, OUTN
       │   D_T[14:0], D_B[3:0] ──►                            ▲ VBN, VBC   │
       │   IREF ──► bias_gen ─────────────────────────────────┘            │
       │               └── IBSENSE ──┐   trim_array (zero half only) ◄─────┤
       │                             │        ▲ TRIM[4:0], ZERO            │
       └────────────────────────► offset_sensor ◄──────────────────────────┘
 RST_N ──► trim_search ◄── DECISION ──┘   SENSE_EN, AUTOZERO, STROBE_EN ──► sensor;  CAL_DONE ──► pin
```

## Results

Every figure below comes from the CI run of commit 4fd8671 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/current_array.toml` and `signoff run signoff/glorz.toml`). The current array is simulated from its layout, extracted by Magic for capacitance, and every other block from its schematic. Offset rows use five fixed-seed mismatch samples a corner, INL and DNL ten. The model's mismatch sample N is the transistors' sample N, and its comparator carries the sensor offset fitted on that sample.

| Row of the specification | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Pattern, worst data-half sample against the ideal line | 0.5 LSB | 0.106 | 0.148 | 0.084 | extracted array | pattern |
| Zero-half offset after calibration, worst sample | 0.5 LSB | 0.025 | 0.041 | 0.031 | extracted array | calibration |
| Same, row of the project's own | 0.1 LSB | 0.025 | 0.041 | 0.031 | extracted array | calibration |
| Zero-half offset before calibration, largest sample | printed | 0.899 | 1.039 | 0.775 | extracted array | calibration |
| Cycles from reset release to CAL_DONE | 200 | 110 | 110 | 110 | extracted array | calibration |
| INL, untrimmed, worst sample | 1 LSB | 0.273 | 0.318 | 0.232 | extracted array | linearity |
| DNL, untrimmed, worst sample | 0.75 LSB | 0.180 | 0.208 | 0.153 | extracted array | linearity |
| Full-scale step settled to 1 LSB | 1.5 ns | 0.907 | 1.157 | 0.776 | extracted array | settling |
| Total power at 200 MS/s | 18 mW at tt | 10.05 | | | extracted array | pattern |
| Sensor noise that decides the code, estimate from `.noise` and kT/C | 60 uV rms | 32.7 | 29.3 | 39.1 | schematic | sensor_noise |
| VBC ripple while switching | 2 mV | **2.45** | **2.03** | **2.83** | extracted array | bias |
| Bias settling after power-up | 100 ns | 96.1 | **101.1** | 79.3 | extracted array | bias |
| SFDR, DC to fs/2, worst of six tones | 48 dBc | 57.7 | 56.3 | 59.0 | model | model |
| SFDR, fs/2 to fs, worst of six images | 42 dBc | 54.7 | 55.4 | 53.9 | model | model |
| Spur at fs after calibration (stretch) | -60 dBc | **-57.8** | **-58.6** | **-57.1** | model | model |
| Model against transistors, 64 data-half samples | 0.3 LSB rms | 0.138 | 0.140 | 0.157 | model and extracted array | agreement |
| Same over whole cycles (row of the project's own) | 2.5 LSB rms | 1.66 | 2.01 | 1.56 | model and extracted array | agreement |
| Search logic, routed: setup slack (slow), hold slack (fast), violations | 0 ns, 0 ns, 0 | 0.210, 0.120, 0 | | | routed sky130_fd_sc_hd | flow |
| Search logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus | logic |

Figures in bold miss their limits and stand in `signoff/pending` with their recorded attempts. The spur at fs is a stretch row: 12 of the 15 model samples meet it, and the three that miss (sample 3 at each corner) carry a data-half mean of about 0.1 LSB over the tone's codes, from the array's static INL, which a zero-half null cannot remove (design review, finding 28). The zero-half offset after calibration is at most 0.041 LSB, because the search runs twice with the sensor's inputs exchanged and keeps the mean of the two codes. With the sensor's estimated noise injected, 13 of 15 calibrations end within 0.1 LSB and all within 0.124 LSB (`make calibration-noise`, run outside CI on this revision). The datasheet, `doc/datasheet.md`, gives the pins, timing, curves and power by block. The noise of the offset sensor is an estimate from `.noise` on the schematic plus kT/C of the hold capacitors, because ngspice's devices are silent in a transient. The untrimmed offset over 30 samples a corner, with the extracted array (`make mismatch-30`, run outside CI on the circuit before the chopped search), has a 3 sigma of 0.79, 0.91 and 0.67 LSB, and the design review gives the runs that are made outside CI.

Mismatch samples are drawn per device in the order in which the netlist creates devices. The latches' capture clock (CLKM) added devices to the clock buffer, and the top cell now creates the array, bias and trim array first, so every sample differs from the ones of earlier revisions; the design review says beside each table which circuit it was run on.

You must release RST_N at least 150 ns after the supplies and IREF are up; the power-up calibration runs, which release it 152.5 ns after them, trim to within 0.184 LSB (design review, From power-up, run before the two searches).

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

The CI run of commit 4fd8671 took 1381 s of wall time on 8 cores of an AMD EPYC machine, with 9632 s (160.5 min) of CPU time, user and system, children included, as `.ci/run` prints it. The run before the chopped search (commit 9988959), on the same kind of machine, printed 10631 s (177.2 min), so this revision takes 91% of it. A later CI run of commit 4c456c8, whose circuits, benches and scripts are those of 4fd8671, printed 1307 s of wall time and 9053 s (150.9 min) of CPU time and the same figures, and a run of d529565, which adds only a test of the latch bench's capture check and documents, printed 1510 s and 10462 s (174.4 min), again with the same figures, so the same work varies by about 16% in CPU time from run to run; the first CI run of the chopped search printed 16177 s (269.6 min). On a two-core machine of the same speed that is about 80 minutes, inside the 120 minutes that CI allows. The same machine's speed varies from run to run: a CI run of the commit before, which differed only in the agreement bench's charge tolerance, printed 11810 s (196.8 min). A CI run of 55ba627, which changes documents only, on a machine of the same kind but another day, printed 1946 s of wall time and 13198 s (220.0 min) of CPU time with the same figures, over the budget of 190 minutes, and a run of 132eee2, which adds only that reading to this section and to the pending list, printed 1909 s and 13009 s (216.8 min); on two cores of that speed CI would take about 110 minutes. The calibration runs take about a third of the CPU, the model bench a fifth and the sensor bench a tenth (integration note, CPU time).
