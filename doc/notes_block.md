# Routed comparator

`block/comparator16/` holds a 16-bit unsigned magnitude comparator (outputs gt, eq and lt of the words a and b), its OpenROAD-flow-scripts configuration for the sky130hd platform and an SDC with a virtual clock. `make block` runs the flow from `$FLOW_HOME` (synthesis, floorplan, placement, CTS, routing and the final GDS merge, where CTS finds no clock net and inserts nothing) in `build/block/comparator16/flow/`, and copies the synthesised netlist (`1_synth.v`) and the final `6_final.odb`, `.gds`, `.v`, `.def`, `.sdc` and `.spef` beside it. Routed results are never committed. The flow reads our committed LEF and tt Liberty and the GDS of `make layout`, and places the kit's tap and fill cells.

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

Yosys 0.69 merges the Liberty files into one cached SCL file for ABC. Where the first file keeps only one-input cells after dont-use, which the kit's does here, the merged file holds the second file's cells alone, so ABC has no inverter and stops with status B. With ours first the merge holds all 23 cells. In a scratch run with the kit's file first the cached SCL had the 18,761 bytes of our four cells, and with fewer than 403 dont-use names it held the kit's remaining cells as well.

## Masters

The comparator uses every central cell by itself, so the block needs no extra module to reach one. The flow adds a buffer at each of the 35 ports.

| Master | Instances |
|---|---|
| we_nand2_1 | 37 |
| we_nor2_1 | 33 |
| we_aoi21_1 | 21 |
| we_oai21_1 | 16 |
| sky130_fd_sc_hd__inv_1 | 26 |
| sky130_fd_sc_hd__buf_1 (port buffers) | 35 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 14 |
| sky130_fd_sc_hd__fill_1, _2, _4, _8 | 133 |

The counts are from `python -m wellsized.checks.masters` on the final database of `make block` at commit 3604af9. Synthesis gives the same 133 logic cells, so no step after it swapped a cell. That block was built while decap and diode cells were still usable and the flow's antenna repair was on, and it holds neither cell.

## Checks

signoff's routed check (the `[routed]` entry of `signoff/wegates.toml`) finds every row cell in the block as it is now drawn, Magic and KLayout find no DRC violation in the block's GDS, and Magic and Netgen match its 694 devices. The flow's own `make lvs` is not run. On sky130hd its deck cannot read a resistor of the kit cells' CDL, so it fails as installed. What the routed check leaves out (timing, antennas and density) is listed in the README under "What signoff does not judge".

The block's own checks run as steps of `make check`, outside pytest. Every tool call of these checks, of `make block-report` and of `make block-energy` (iverilog, vvp, openroad, yosys, Magic and ngspice) runs under a time-out, and a tool that hangs or crashes fails the step with one line naming the tool.

The masters check (`python -m wellsized.checks.masters`, `make block-masters`) reads the masters of `1_synth.v` and of `6_final.odb` (through openroad) and fails on any master outside the specification's set: our cells, the kit's inverters, buffers and clock buffers, tapvpwrvgnd_1 and the fill cells. Decap and diode cells are refused. It does not ask that the block use every drawn cell, because signoff's routed check does. In its unit tests `tests/cases/block/half_adder.v` holds a sky130_fd_sc_hd__ha_1 and must fail, and a missing, cut-off or unreadable netlist and a missing or garbled database fail with one line naming the file. The `adder_map` fault puts the platform's adder map back, builds the block again in the copy, and the masters check must refuse the half adders in its `1_synth.v`.

### Testbench

`block/comparator16/tb/comparator16_tb.v`, run by `python -m wellsized.checks.block_tb` (`make block-tb`), checks the routed netlist `6_final.v` against the RTL in Icarus Verilog, with our cells' Verilog models and the kit's functional models. Its vectors come from seed 20261220:
- the upper five bits of both words through all 1,024 pairs, each with eight lower halves (random, equal, and b one above or below a)
- for every k from 0 to 16, pairs that share their upper k bits and differ below, each applied in both orders
- four corner words

Only 32 of the 1,024 upper pairs are equal, so on the first group alone the lower bits decide the outcome on about 256 vectors. The shared-prefix pairs let every bit position decide the outcome on many vectors. On commit 1bb4a1d the bench held only the first and last groups (8,196 vectors).

### Planted block faults

The planted block faults (`python -m wellsized.checks.block_faults`, `make block-faults`) follow one rule, so the list is the same on every design and grows with the library. Each fault is a copy of `6_final.v` that the testbench must fail:
- gt and lt exchanged
- every instance of our cells, one at a time, given its dual's master where the library holds one (NAND2 and NOR2, AOI21 and OAI21, AOI22 and OAI22, NAND3 and NOR3)
- every instance of a cell without a drawn dual, one at a time, with its output inverted by an added sky130_fd_sc_hd__inv_1

Every instance is needed. On commit 1bb4a1d the bench of 8,196 vectors caught every output inversion and the first instance's swap of each master, yet passed 18 of the 107 single swaps of our masters (NAND2 with NOR2, AOI21 with OAI21). The unplanted netlist runs first and must pass. The copies, their logs and `report.md`, which gives each fault with the count of vectors that caught it, are written under `build/block/comparator16/faults/`.

A copy that passes is a miss. For each miss a Yosys miter of the copy against the unplanted netlist, with every cell read from its Liberty function, says whether the change reaches an output at all, and gives the inputs where it does. A miss stays in the list as a row on `signoff/pending`, keyed `blockfault:` and the fault's name, with that reason. The step fails on a miss without a row, on a row that names no fault of the netlist, and on a row whose fault the testbench now catches. A fault that changes no output (one of the 18 swaps on commit 1bb4a1d does) cannot be caught by any vector, and its row says so.

### Routing

The detailed router ended with no violation. Every instance of our cells stands in orientation N or FS, because the rows alternate and the placer does not mirror a cell about its vertical axis, so the block shows access to our pins in those two orientations beside the neighbours its placement gave, and no more (see `signoff/pending`).

## Against the kit's cells

`make block-kit` runs the same RTL, SDC and flow with the kit's nand2_1, nor2_1, a21oi_1 and o21ai_1 in place of ours and everything else equal, into `build/block/comparator16-kit/`. It is outside CI. `make block-report` reads both routed databases in OpenROAD with their SPEF, and gives the figures below, from a run on commit 3604af9, whose blocks were built from the tree that commit holds.

| Figure | Our cells | Kit cells | Ours / kit |
|---|---|---|---|
| Cells (tap and fill apart) | 168 | 168 | 1.000 |
| Standard-cell area (um2) | 676.9 | 676.9 | 1.000 |
| Core area (um2) | 1186.1 | 1186.1 | 1.000 |
| Routed wirelength (um) | 1291 | 1196 | 1.079 |
| Worst path delay at tt (ns) | 1.353 | 1.256 | 1.077 |
| Total power at tt (uW) | 282.7 | 313.9 | 0.900 |
| Energy per comparison from that power (fJ) | 1131 | 1256 | 0.900 |

That run predates the slack and antenna figures below. ABC chose the same cells, function by function, on both libraries (37 NAND2, 33 NOR2, 21 AOI21, 16 OAI21 and 26 inverters), and our cells' areas equal the kit's. The wirelength is the detailed router's figure. The worst path is from an input port to an output port with the SDC's driver and load and no port budget. Total power is OpenSTA's at tt with every input toggling with probability 0.5 in each 4 ns period, the period of the energy run below, and energy per comparison is that power times the period. A unit test compares the cell count, the standard-cell area, the core area and the wirelength of our block with a second reading (the masters from the database, the cell sizes from the LEFs, the rows and the routed segments of `6_final.def`).

`make block-report` also gives, for both blocks, OpenSTA's worst setup and hold slack at tt with the block's own SDC (port budgets and drivers included), and the flow's own antenna count, the nets and pins that its antenna check after detailed routing finds in violation. These are figures, not checks, because signoff's routed check leaves the block's timing and antennas out. A non-zero antenna count on our block is a row on `signoff/pending`. Every figure of the report names the commit that each block was built from and whether its tree was clean.

## Energy per comparison at transistor level

The library's headline figure does not rest on two Liberty files made by different characterisers. `make block-energy` (`python -m wellsized.block_energy`, outside CI) extracts both routed blocks with Magic (`block/comparator16/extract.tcl`: capacitance and coupling to every wire, no resistance, flat), checks that each netlist has exactly the 37 ports, and simulates both in ngspice 45 at tt, 1.8 V and 25 C on the same 256 input pairs from seed 16, one pair every 4 ns. One pair in eight is equal and one in eight differs in a single bit, because uniform random pairs are almost never equal, so the sequence holds 103 gt, 37 eq and 116 lt. Inputs are ideal ramps of 100 ps from rail to rail, and each output carries 5 fF. Each block runs as four ngspice processes of 64 vectors, each after a lead-in vector that is the last vector of the run before, with `ngbehavior=hsa`, KLU, one thread and a 20 ps largest step. At the end of every vector gt, eq and lt must lie within 0.1 VDD of the rail that the comparator's function gives, and any miss stops the run. Energy is the charge drawn from VDD over the measured vectors times VDD, so it includes leakage, and the energy that the ideal sources deliver into the input pins is not counted.

### Run on a tree with uncommitted code

The figures below come from a tree with uncommitted code, so the README does not quote them. A run of `make block-energy` on a committed tree will replace them.

| Block | Transistors | Extracted capacitance (pF) | Energy per comparison (fJ) | Leakage (nW) | Worst delay seen (ps) |
|---|---|---|---|---|---|
| Our cells | 694 | 0.450 | 999.7 | 1.26 | 1415 (vector 68, gt) |
| Kit cells | 694 | 0.460 | 1123.2 | 1.22 | 1455 (vector 99, gt) |

Our block draws 0.890 of the kit block's energy per comparison. The figures are from one run of `make block-energy` on the blocks of commit 3604af9, which took 11.4 minutes with four processes. The module and the Magic script were not committed yet, and went into f918267 unchanged but for comments and one debugging line of the script removed after the run. The four runs of 64 vectors gave 960 to 1021 fJ per comparison for ours and 1072 to 1156 fJ for the kit's, and on the same vectors every run ranks the blocks the same way. One run of four vectors at a 5 ps largest step moved the energy by 0.08% and the worst delay by 4 ps. Leakage, from a DC operating point at each lead-in vector, is 0.005 fJ per period and does not matter here. A unit test holds the integrator to C VDD^2 for a capacitor charged through a resistor in ngspice (within 0.5%), and others refuse a wrong or mid-rail output, a netlist without a port and a cut-off raw file.

OpenSTA's power in the table above, times the period, gives 1131 fJ for ours and 1256 fJ for the kit's, 13.1% and 11.8% above the transistor-level figures, and a ratio of 0.900 against 0.890. Both differences are under 20%. The two methods differ in the input drivers (the SDC's inv_1 against ideal ramps), in the parasitics (the flow's SPEF against Magic's extraction) and in activity, which OpenSTA propagates as a probability while the simulation has the real glitches.

The worst delay seen is a different measure from OpenSTA's worst path. It runs from the 50% point of an input ramp to the last 50% crossing of any output in that vector, over these 256 vectors only. For our block it is 1.415 ns against OpenSTA's 1.353 ns (4.6% more), and for the kit's 1.455 ns against 1.256 ns (15.8% more). Our Liberty was made on Magic's extraction of our cells, as this simulation is, while the kit's comes from the kit's own characterisation. We have not traced the kit block's gap to a path.
