# Search logic flow

The trim search (`logic/trim_search.sv`) is placed in the DAC as sky130_fd_sc_hd logic on DVDD. It is synthesised, placed and routed by the stock OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), with the settings in `flow/config.mk` and the constraints in `flow/constraint.sdc`. The flow bench then times the routed block itself in OpenSTA and counts what is left unrouted or breaks a rule. The RTL is the one that the logic bench and the whole-circuit benches run, and the search itself is described in the trim search note.

## Ports and constraints

The top cell puts a kit buffer at every port: clkbuf_2 on the clock, buf_2 on every other input and output. The offset sensor is clocked from the CLK pin ahead of the clock buffer, so its edges lead this block's clk by the clock buffer's delay (0.19 ns at ss_cold). Every budget below counts from the edge at the clk port.

| Port | Constraint | Reason |
|---|---|---|
| clk | 5 ns clock, driven by clkbuf_2 | the DAC's buffered 200 MHz clock |
| rst_n | at most 2.5 ns from the pin, no removal check | asynchronous reset from a pin |
| decision | input delay 0 to 1.0 ns after the rising edge | the sensor fires on the earlier CLK edge, and its latch and buf_2 settle DECISION within 1 ns |
| sense_enable, autozero, strobe_enable | output delay 0.6 ns before the falling edge | the sensor retimes them on the falling edge of CLK, and its clock lead, buf_2, wire and latch setup take 0.6 ns |
| trim[4:0], trim_half, done | output delay 1.0 ns before the rising edge | static trim drivers and the CAL_DONE pin behind buf_2 |
| swap | output delay 1.0 ns before the rising edge | changes with the trial code and holds through the trial, and the sensor first holds its exchanged inputs at the next rising edge |

Every output is loaded with 5 fF, a buf_2 input beside the block. The 200 um wires to the sensor and the trim array hang on the buffers' outputs and are part of the output budgets.

Because the neighbours are not clocked from this block's tree, the budgets are the same before and after clock tree synthesis. The flow therefore keeps its own timing repair after the tree is built, and the SDC is not sourced again there.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | setup is judged at the slow corner and hold at the fast one |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | the slowest Liberty near ss_cold (DVDD 1.62 V, -40 C), which left 1.1 ns less setup slack than ss_100C_1v60 on the first routed block |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the fastest Liberty, which covers ff_hot |
| DONT_USE_CELLS | or4 and nor4 cells added | ABC maps at tt and still picks them, although four pfets in series take over 1.4 ns at the slow corner |
| ADDER_MAP_FILE | empty | the counter's adders are left to ABC, because chains of half-adder cells are too slow at the slow corner |
| DONT_BUFFER_PORTS | 1 | the top cell already buffers every port |
| CORE_UTILIZATION | 40 | room for repair buffers and routing, as in the flow's gcd example |
| SETUP_SLACK_MARGIN | 0.3 ns | repairs past the 5% derate of the final timing on a 5 ns path |
| HOLD_SLACK_MARGIN | 0.1 ns | the same for the short hold paths |

## Timing and checks

`flow/flow.tcl` runs the flow from an empty `build/flow`, so that no report of an earlier run is read, and then the kit's KLayout DRC deck on the routed GDS. It loads the final database with both Liberty corners and the parasitics that OpenRCX extracted from the routing, reads the SDC and propagates the clock. Early and late delays are derated by 5% on cells and nets. Setup is reported at the slow corner and hold at the fast one, in `build/flow/timing/`. The script exits non-zero if the flow fails or if a report is missing, empty or cannot be read.

The violation count is the sum of:

- the detailed router's violations after its last iteration (from its log),
- nets that break the antenna rule at the flow's last check (from the same log),
- markers of the KLayout DRC deck (from its report database),
- signal nets with two or more pins and no wire.

The router and the antenna checker leave their report files empty when they find nothing, so an empty file cannot be told from a missing result. The script reads their counts from the routing log instead, which must hold them. The report readers are in `flow/reports.tcl`, and `tests/flow.test` checks them on excerpts in `tests/cases/`.

## Running

Run the bench from the project root:

```
make flow-bench
```

It prints progress lines and then `setup_slack_ns`, `hold_slack_ns` and `violations`, which the sign-off judges as the rows flow_setup, flow_hold and flow_violations. `signoff sim signoff/glorz.toml flow` runs the same command once. The flow's own logs and reports are under `build/flow`, and `build/flow/flow.log` holds the flow's output.

`make flow-picture` renders doc/search_logic_layout.png from the routed GDS with KLayout and `layout/render.py` at 640 x 640 pixels, and runs the bench first if the GDS is missing or older than the sources. The GDS is never committed.

## Results

Figures from the flow bench of the CI run that the README names (`make flow-bench`, settling wait of five cycles a trial):

| Figure | Value | Row |
|---|---|---|
| setup_slack_ns, slow corner, 5% derate | 0.210 | at least 0 |
| hold_slack_ns, fast corner, 5% derate | 0.120 | at least 0 |
| violations | 0 | at most 0 |
| cells, without fill and tap cells | 269 | |
| cell area | 2527 um2 | |
| die | 79.2 um x 79.2 um | |
| CPU time, user and system | 142 s (the hand run with a four-cycle wait; the CI run's flow bench took about 174 s of wall time on a loaded machine) | |

The block is the chopped search, with SWAP, the second search's registers and the mean. A hand run of `make flow-bench` with a four-cycle wait, from which the cell counts, paths and picture (`make flow-picture`) below come, had 278 cells in 2638 um2, with 0.181 and 0.104 ns of slack: 40 registers, 8 clock buffers and inverters, 17 repair buffers and 213 logic gates, inverters and tie cells. The single search with a rounding trial that came before had 175 cells in 1942 um2, with 0.285 ns of setup slack and 0.088 ns of hold slack.

In that hand run the worst setup paths ran from DECISION into trim[3] (0.181 ns) and trim[2] (0.230 ns). The hold repair put a delay gate on DECISION (dlygate4sd3_1, 1.16 ns at the slow corner), because DECISION may change right at the edge and the clock reaches the registers later. The three outputs that the sensor retimes follow, at 0.250 to 0.287 ns. The worst hold slack is the removal check from the second synchroniser stage. The clock tree has two levels of clkbuf_16 and a latency of 0.76 ns at the slow corner.

![Routed search logic](../search_logic_layout.png)

## Known limits

RST_N asserts reset at once and is released through a two-stage synchroniser, so the registers leave reset together on a clock edge. The bound on rst_n keeps the net into the synchroniser short. The first stage can still go metastable for a release near an edge, which costs at most one cycle of calibration time.

The output and input budgets rest on the sensor's clock lead at ss_cold and on estimates for buf_2, the wires and the sensor's retiming latch. They are not drawn from a simulation of the sensor's latch at the slow corner.

## Design notes

**Setup missed by 1.9 ns.** The first run gave DECISION half a period and used the flow's default synthesis. At ss_n40C_1v60 a path from DECISION through three half-adder cells and two or3_4 gates (about 1 ns each) reached the trim registers 1.9 ns late. DECISION's budget was set to 1.0 ns, the adders were left to ABC, and or4 and nor4 cells were barred. A lower clock target for ABC (ABC_CLOCK_PERIOD_IN_PS of 2000 and 3500 ps) gave the same netlist, and mapping with the slow Liberty in place of tt still chose or4 gates (-0.39 ns), so neither is kept.

**Sensor outputs missed the falling edge by 0.35 ns.** The flow had put a buf_12 or buf_6 (0.31 ns) on every port, and the outputs carried 32 fF because the top cell's 200 um wires had been counted on the block's side of the buf_2. The first budget also counted the top cell's clkbuf_2 twice, once in the clock's driving cell and once in the sensor's lead. With DONT_BUFFER_PORTS, a 5 fF load and a 0.6 ns budget, the three outputs meet the falling edge by 0.29 ns.

**Mean on DECISION's path.** The first chopped search applied the mean on the edge that reads the last decision. Its path ran from SWAP through the inversion of DECISION, the kept bit, a two's-complement sum of both codes and an absolute value into trim, and missed setup by 3.24 ns at the slow corner, while the repair grew the block to 443 cells. The mean now takes a cycle of its own and is formed from registers only, as sign and size, with one adder and two subtractors side by side.

**A file left in the flow's folder.** The flow's final report writes and then deletes `trim_search.totCap` in the current folder. The script therefore runs the flow's Makefile from `build/flow`, not from `$FLOW_HOME`.

**Picture too large.** `layout/render.py` draws 900 x 1000 pixels, which gave 211 kB for this layout, mostly the stipples of the routing. The same script now takes the size from SIZE, and this picture is drawn at 640 x 640 pixels (105 kB) with its generator named in the PNG.
