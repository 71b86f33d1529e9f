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

RESULTS_TABLE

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
