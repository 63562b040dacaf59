# Routed comparator

`block/comparator16/` holds a 16-bit unsigned magnitude comparator (outputs gt, eq and lt of the words a and b) with a filler module (output fill), its OpenROAD-flow-scripts configuration for the sky130hd platform and an SDC with a virtual clock. `make block` runs the flow from `$FLOW_HOME` (synthesis, floorplan, placement, CTS, routing and the final GDS merge, where CTS finds no clock net and inserts nothing) in `build/block/comparator16/flow/`, and copies the synthesised netlist (`1_synth.v`) and the final `6_final.odb`, `.gds`, `.v`, `.def`, `.sdc` and `.spef` beside it. Routed results are never committed. The flow reads our committed LEF and tt Liberty and the GDS of `make layout`, and places the kit's tap and fill cells.

Every block build first writes `provenance.txt` beside `6_final.odb`, with the commit it was built from and whether the tree was clean (`python -m wellsized.provenance`). `make block-report` and `make block-energy` take both blocks (`build/block/comparator16/6_final.odb` and `build/block/comparator16-kit/6_final.odb`) as real prerequisites and name the commits the blocks were built from. A figure made on a tree with uncommitted code is not quoted in the README.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| `ADDER_MAP_FILE` | empty | the platform's adder map instantiates sky130_fd_sc_hd__ha_1 and fa_1 by name, past `DONT_USE_CELLS` (design review R7) |
| `DONT_USE_CELLS` | 409 of the 428 cells of the platform's tt Liberty | every kit cell but inv, buf and clkbuf, which with our cells, taps and fill is the set the specification allows. Decap and diode cells are dont-use too, and tap and fill cells have no Liberty entry |
| `PRE_FLOORPLAN_TCL` | `set_dont_use $::env(DONT_USE_CELLS)` | the floorplan step runs repair_timing (unbuffer, sizeup, swap) before its own first `set_dont_use` |
| `LIB_FILES` | our Liberty ahead of the kit's | see below |
| `SKIP_ANTENNA_REPAIR`, `SKIP_ANTENNA_REPAIR_POST_DRT` | 1 | the repair has no diode to insert, so a violation stays in the routed block, where `make block-report` counts it |
| Virtual clock | 5 ns, a fifth of it as each port's budget | the block has no register |
| Port drivers and loads | sky130_fd_sc_hd__inv_1, 5 fF | |
| `CORE_UTILIZATION`, `PLACE_DENSITY`, `OR_SEED` | 40%, 0.60, 1 | |

The dont-use count is the list that `config.mk` reads from the platform's tt Liberty under this machine's `$FLOW_HOME`, less the 19 inv, buf and clkbuf cells that it keeps.

Yosys 0.69 merges the Liberty files into one cached SCL file for ABC. Where the first file keeps only one-input cells after dont-use, which the kit's does here, the merged file holds the second file's cells alone, so ABC has no inverter and stops with status B. With ours first the merge held all 23 cells on the four central cells, a count not taken again on the seven. In a scratch run with the kit's file first the cached SCL had the 18,761 bytes of our four cells, and with fewer than 403 dont-use names it held the kit's remaining cells as well.

## Masters

`config.mk` gives the flow every drawn cell (each `cells/we_*` folder) and stops on one without its committed LEF. signoff's routed check needs every drawn cell in the block. Built from the comparator alone on commit 089e172, synthesis used six of the seven cells (37 we_nand2_1, 31 we_nor2_1, 13 we_aoi21_1, 11 we_oai21_1, 6 we_aoi22_1 and 3 we_oai22_1) and left we_nand2_2 out.

### Filler module

`comparator16_fill`, in `comparator16.v` beside the comparator, reaches the cells that synthesis leaves out. It instantiates each such cell once by name, today one we_nand2_2 on a[0] and b[0], and folds the cells' outputs by XOR into the top's extra output fill, so that a wrong cell inside it changes fill. Synthesis keeps a Liberty cell instantiated by name, and the instance reaches `6_final.v` as `filler.nand2_2`. The testbench compares fill with its own expression of the cells' functions, ~(a[0] & b[0]), not with the cell models. A cell that the comparator takes up by itself later is removed from the filler, and the expression in the testbench and in `block_energy.expected` follows it.

ABC leaves we_nand2_2 out of the comparator itself, so the filler stays. The flow adds a buffer at each of the 36 ports.

| Master | Instances |
|---|---|
| we_nand2_1 | 31 |
| we_nor2_1 | 31 |
| we_aoi21_1 | 12 |
| we_oai21_1 | 12 |
| we_aoi22_1 | 7 |
| we_oai22_1 | 4 |
| we_nand2_2 | 1 (in the filler) |
| sky130_fd_sc_hd__inv_1 | 25 |
| sky130_fd_sc_hd__buf_1 (port buffers) | 36 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 14 |
| sky130_fd_sc_hd__fill_1, _2, _4, _8 | 139 |

The counts are from `python -m wellsized.checks.masters` on `1_synth.v` and the final database of `make block` on a clean clone of commit af600b6, with decap and diode cells dont-use and the flow's antenna repair off. Synthesis gives the same 123 logic cells, so no step after it swapped a cell.

## Checks

signoff's routed check (the `[routed]` entry of `signoff/wegates.toml`) finds every row cell in the block as it is now drawn, Magic and KLayout find no DRC violation in the block's GDS, and Magic and Netgen match its 686 devices (commit eb984a8). The flow's own `make lvs` is not run. On sky130hd its deck cannot read a resistor of the kit cells' CDL, so it fails as installed. What the routed check leaves out (timing, antennas and density) is listed in the README under "What signoff does not judge".

The block's own checks run as steps of `make check`, outside pytest. Every tool call of these checks, of `make block-report` and of `make block-energy` (iverilog, vvp, openroad, yosys, Magic and ngspice) runs under a time-out, and a tool that hangs or crashes fails the step with one line naming the tool.

The masters check (`python -m wellsized.checks.masters`, `make block-masters`) reads the masters of `1_synth.v` and of `6_final.odb` (through openroad) and fails on any master outside the specification's set: our cells, the kit's inverters, buffers and clock buffers, tapvpwrvgnd_1 and the fill cells. Decap and diode cells are refused. It does not ask that the block use every drawn cell, because signoff's routed check does. In its unit tests `tests/cases/block/half_adder.v` holds a sky130_fd_sc_hd__ha_1 and must fail, and a missing, cut-off or unreadable netlist and a missing or garbled database fail with one line naming the file. The `adder_map` fault puts the platform's adder map back, builds the block again in the copy, and the masters check must refuse the half adders in its `1_synth.v`.

### Testbench

`block/comparator16/tb/comparator16_tb.v`, run by `python -m wellsized.checks.block_tb` (`make block-tb`), checks the routed netlist `6_final.v` against the RTL in Icarus Verilog, with our cells' Verilog models and the kit's functional models. gt, eq and lt are compared with the RTL's, and fill with the testbench's own expression. Its vectors come from seed 20261220:
- the upper five bits of both words through all 1,024 pairs, each with eight lower halves (random, equal, and b one above or below a)
- for every k from 0 to 16, 64 pairs that share their upper k bits and differ below, each applied in both orders (for k below 16, a holds 1 and b holds 0 at bit 15-k, and every second pair keeps the bits below equal, so that the words differ in that bit alone; k = 16 gives equal words)
- four corner words

That makes 10,372 vectors. Only 32 of the 1,024 upper pairs are equal, so on the first group alone the lower bits decide the outcome on about 256 vectors. The shared-prefix pairs let every bit position decide the outcome on many vectors. On commit 1bb4a1d the bench held only the first and last groups (8,196 vectors). Pairs whose lower bits were all drawn apart were not enough: with them the bench passed six of the swaps below, and a Yosys miter showed that five of those need two words that differ in one bit alone (swap of `_245_`, NOR2 to NAND2, at a = 16'h5f99, b = 16'h5fd9). A unit test runs the bench on a comparator whose eq ignores bit 9, which the bench of commit 1bb4a1d passed. Others give it an inverted fill, a filler with we_nor2_1 in place of we_nand2_2, which must miss exactly where a[0] and b[0] differ, and a netlist without fill, which must not compile.

### Planted block faults

The planted block faults (`python -m wellsized.checks.block_faults`, `make block-faults`) follow one rule, so the list is the same on every design and grows with the library. Each fault is a copy of `6_final.v` that the testbench must fail:
- gt and lt exchanged
- every instance of our cells, one at a time, given its dual's master where the library holds one (NAND2 and NOR2, AOI21 and OAI21, AOI22 and OAI22, NAND3 and NOR3)
- every instance of a cell without a drawn dual, one at a time, with its output inverted by an added sky130_fd_sc_hd__inv_1

Every instance is needed. On commit 1bb4a1d the bench of 8,196 vectors caught every output inversion and the first instance's swap of each master, yet passed 18 of the 107 single swaps of our masters (NAND2 with NOR2, AOI21 with OAI21). The unplanted netlist runs first and must pass. The copies, their logs and `report.md`, which gives each fault with the count of vectors that caught it, are written under `build/block/comparator16/faults/`.

A copy that passes is a miss. For each miss a Yosys miter of the copy against the unplanted netlist, with every cell read from its Liberty function, says whether the change reaches an output at all, and gives the inputs where it does. A miss stays in the list as a row on `signoff/pending`, keyed `blockfault:` and the fault's name, with that reason. The step fails on a miss without a row, on a row that names no fault of the netlist, and on a row whose fault the testbench now catches. A fault that changes no output (one of the 18 swaps on commit 1bb4a1d does) cannot be caught by any vector, and its row says so.

On commit af600b6 with a clean tree the rule gives 99 faults: the gt and lt exchange, 97 swaps, and the output inversion of the filler's we_nand2_2, which has no drawn dual because the library holds no we_nor2_2. The testbench failed all 99, in 38 s on two jobs (the `make check` run of CI on two pinned cores), so no `blockfault:` row stands on `signoff/pending`. The inverted `filler.nand2_2` was caught on every vector. On commit 19b115d, on the four central cells, the one miss had been a swap that changed no output. Instance names change with every build, so such a row has to be written again from the new run. The unit tests run the rule, the pending rows and the miter on a two-bit comparator of real cells (`tests/cases/block/comparator2.v`), with stand-in tools for a hang and a crash of iverilog, vvp and yosys.

### Routing

The detailed router ended with no violation. Every instance of our cells stands in orientation N or FS, because the rows alternate and the placer does not mirror a cell about its vertical axis, so the block shows access to our pins in those two orientations beside the neighbours its placement gave, and no more (see `signoff/pending`).

## Against the kit's cells

`make block-kit` runs the same RTL, SDC and flow with the kit's cells of our seven functions (nand2_1, nor2_1, a21oi_1, o21ai_1, a22oi_1, o22ai_1 and nand2_2) in place of ours and everything else equal, into `build/block/comparator16-kit/`. It is outside CI. The filler instantiates our cells by name, so the kit variant also reads `block/comparator16/kit_cells.v`, which gives the kit's nand2_2 under the name we_nand2_2. `make block-report` reads both routed databases in OpenROAD with their SPEF, and gives the figures below, from a run on a clean clone of commit af600b6, whose two blocks were built from that clean tree.

| Figure | Our cells | Kit cells | Ours / kit |
|---|---|---|---|
| Cells (tap and fill apart) | 159 | 179 | 0.888 |
| Standard-cell area (um2) | 670.6 | 750.7 | 0.893 |
| Core area (um2) | 1171.1 | 1366.3 | 0.857 |
| Routed wirelength (um) | 1245 | 1317 | 0.945 |
| Antenna violations after detailed route, nets | 0 | 0 | |
| Antenna violations after detailed route, pins | 0 | 0 | |
| Worst setup slack at tt, own SDC (ns) | 1.569 | 1.860 | |
| Worst hold slack at tt, own SDC (ns) | 2.285 | 2.250 | |
| Worst path delay at tt (ns) | 1.431 | 1.140 | 1.255 |
| Total power at tt (uW) | 285.9 | 354.1 | 0.807 |
| Energy per comparison from that power (fJ) | 1143 | 1416 | 0.807 |

On the four central cells (commit 19b115d) ABC chose the same cells, function by function, on both libraries, and the blocks had equal area. With seven functions it no longer does. Our block holds 31 NAND2, 31 NOR2, 12 AOI21, 12 OAI21, 7 AOI22, 4 OAI22, the filler's one we_nand2_2 and 25 inverters. The kit's holds 32 NAND2, 34 NOR2, 11 AOI21, 15 OAI21, 7 AOI22, 7 OAI22, the filler's one nand2_2 and 36 inverters (`6_final.v` of both blocks of that run). ABC maps the same RTL onto 123 logic cells of ours and 143 of the kit's, so area, wirelength and power come out lower on our block, while its worst path is 26% slower. Each of our cells has its kit cell's area except we_oai22_1, one site wider than o22ai_1. The wirelength is the detailed router's figure. The worst path is from an input port to an output port with the SDC's driver and load and no port budget. Total power is OpenSTA's at tt with every input toggling with probability 0.5 in each 4 ns period, the period of the energy run below, and energy per comparison is that power times the period. The `block-figures` step of `make check` (`tests/block/`, outside the unit tests) compares the cell count, the standard-cell area, the core area and the wirelength of our block with a second reading (the masters from the database, the cell sizes from the LEFs, the rows and the routed segments of `6_final.def`).

`make block-report` also gives, for both blocks, OpenSTA's worst setup and hold slack at tt with the block's own SDC (port budgets and drivers included), and the flow's own antenna count, the nets and pins that its antenna check after detailed routing finds in violation. Slack is read by sta::worst_slack and again by report_checks, and the run fails unless the two agree within one step of the fourth decimal. The flow runs check_antennas once, at the end of detailed route, and its final report holds no antenna section, so the count is read from the route log (ANT-0001 and ANT-0002) and again from the route metrics, and the two must agree. A missing reading fails the run and is never taken as zero. These are figures, not checks, because signoff's routed check leaves the block's timing and antennas out. A non-zero antenna count on our block is a row on `signoff/pending`. Every figure of the report names the commit that each block was built from and whether its tree was clean.

## Energy per comparison at transistor level

The library's headline figure does not rest on two Liberty files made by different characterisers. `make block-energy` (`python -m wellsized.block_energy`, outside CI) extracts both routed blocks with Magic (`block/comparator16/extract.tcl`: capacitance and coupling to every wire, no resistance, flat), checks that each netlist has exactly the block's 38 ports (fill included), and simulates both in ngspice 45 at tt, 1.8 V and 25 C on the same 256 input pairs from seed 16, one pair every 4 ns. One pair in eight is equal and one in eight differs in a single bit, because uniform random pairs are almost never equal, so the sequence holds 103 gt, 37 eq and 116 lt. Inputs are ideal ramps of 100 ps from rail to rail, and each output carries 5 fF. Each block runs as four ngspice processes of 64 vectors, each after a lead-in vector that is the last vector of the run before, with `ngbehavior=hsa`, KLU, one thread and a 20 ps largest step. At the end of every vector each output must lie within 0.1 VDD of the rail that the comparator's function gives (fill included since the filler), and any miss stops the run. Energy is the charge drawn from VDD over the measured vectors times VDD, so it includes leakage, and the energy that the ideal sources deliver into the input pins is not counted.

### Run on commit af600b6

| Block | Transistors | Extracted capacitance (pF) | Energy per comparison (fJ) | Leakage (nW) | Worst delay seen (ps) |
|---|---|---|---|---|---|
| Our cells | 682 | 0.443 | 1008.3 | 0.30 | 1393 (vector 173, gt) |
| Kit cells | 756 | 0.511 | 1253.0 | 0.31 | 1323 (vector 85, gt) |

Our block draws 0.805 of the kit block's energy per comparison. The figures are from one run of `make block-energy` on a clean clone of commit af600b6, whose two blocks were built from that clean tree. It took 20.7 minutes with four processes on four cores, two of which were also running a scratch simulation. On the four central cells (commit 19b115d, 694 transistors in each block) the figures were 999.7 and 1123.2 fJ, a ratio of 0.890, when both blocks held the same cells. A unit test holds the integrator to C VDD^2 for a capacitor charged through a resistor in ngspice (within 0.5%), and others refuse a wrong or mid-rail output, a netlist without a port and a cut-off raw file. On commit 19b115d one run of four vectors at a 5 ps largest step moved the energy by 0.08% and the worst delay by 4 ps. That was not repeated on af600b6.

OpenSTA's power in the table of the block report, times the period, gives 1143 fJ for ours and 1416 fJ for the kit's, 13.4% and 13.0% above the transistor-level figures, and a ratio of 0.807 against 0.805. The two methods differ in the input drivers (the SDC's inv_1 against ideal ramps), in the parasitics (the flow's SPEF against Magic's extraction) and in activity, which OpenSTA propagates as a probability while the simulation has the real glitches.

### Leakage

Leakage is the DC supply power at each lead-in vector, at gmin 1e-15 S and abstol 1e-15 A as in characterisation, and the transient then goes back to ngspice's defaults, so energy and delay are unchanged. Over one period it comes to about 0.001 fJ and does not matter to the energy. At ngspice's default gmin of 1e-12 S the shunts added about 0.94 nW, which gave the 1.26 and 1.22 nW of the first run, while a tenfold smaller gmin than 1e-15 S moves the figures by 0.3% (scratch operating points on the extracted blocks, not committed). A unit test runs a reverse-biased diode in ngspice to show that the options reach the solver.

`make block-leakage` (`python -m wellsized.block_leakage`) gives a second figure. Each routed netlist is evaluated as logic at the same lead-in vectors, the outputs are checked against the comparator's function, and every instance adds the leakage_power entry whose `when` holds for its pin levels. On commit af600b6 it gives 0.337 nW for ours and 0.421 nW for the kit's, 12% and 36% above the simulated figures (on commit 19b115d, with the four central cells, 0.365 and 0.363 nW). Our cells' Liberty agrees with ngspice in every state, because it is made the same way, while the kit's does not (inv_1 with A high is 10.5 pW in the kit's Liberty and 2.7 pW in ngspice on Magic's extraction), and both blocks hold the kit's inverters and port buffers. On commit 19b115d, summing ngspice's per-cell values at each instance's state instead gave 0.315 and 0.289 nW, within 0.6% and 0.1% of the block simulations (scratch runs, not committed, and not repeated on af600b6).

### Worst delay

The worst delay seen is a different measure from OpenSTA's worst path. It runs from the 50% point of an input ramp to the last 50% crossing of any output in that vector, over these 256 vectors only. On commit af600b6 it is 1.393 ns for our block against OpenSTA's 1.431 ns (2.7% less), and 1.323 ns for the kit's against 1.140 ns (16.1% more). On the four-cell blocks of commit 19b115d it was 1.415 against 1.353 ns, and 1.455 against 1.256 ns. In a scratch run on the blocks of that commit with every net saved, our block's worst vector followed OpenSTA's worst path, with stages from 14% faster to 24% slower than OpenSTA that net to 4.9% more.

On the blocks of commit 5510020 the kit block's worst vector (99) raised gt after b[15] falls, through the port buffer, `_134_` (nor2_1), `_135_` (inv_1) and `_139_` (a21oi_1, input A1). From `_139_` on, through `_226_` (o21ai_1) and `_262_` (nor2_1), this is OpenSTA's worst path, which enters `_139_` at A2 from a[15], and OpenSTA gives the vector's path 1.244 ns. Every stage is 8% to 30% slower in ngspice than in the kit's Liberty, most where the output rises through series PMOS. Single arcs of the kit's cells on Magic's extraction, at 0.1225 ns and 3.47 fF, agree: the rising output of nor2_1 from A is 1.24 times the kit's Liberty, of o21ai_1 from A1 1.21 times and of a21oi_1 from A1 1.13 times, and falling outputs lie within 7%. These were scratch runs on the blocks of commit 5510020 (a resimulation of vector 99 after vector 98 with every net saved, and the single arcs), and are not committed. Why the kit's own characterisation is faster than ngspice on Magic's extraction of its cells is not traced.
