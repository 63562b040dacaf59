# wellsized-gates

wellsized-gates is a small library of static CMOS complex gates for SKY130 that drops into sky130_fd_sc_hd rows. Cells carry the prefix `we_`. Devices are sized for least switched capacitance at 1.8 V rather than for speed, so both unit devices are the narrowest modelled width (0.42 um) and only series stacks are widened, by stack factors measured in ngspice. Every cell is drawn by a Python generator on laygo2 placement and routing grids, from one rule table, and ships with a CDL schematic, LEF, Liberty at two corners and a Verilog model. A 16-bit comparator, placed and routed with OpenROAD-flow-scripts, proves the cells in a real block.

Seven cells are built: the four central cells and three second-stage cells whose strips have equal finger counts (we_aoi22_1, we_oai22_1 and the double-drive we_nand2_2). The specification's other cells and corners, its power and leakage proofs and the datasheets are not built yet, and each is a row on `signoff/pending`.

GDS is written with gdstk rather than by laygo2, because laygo2's own GDS export needs gdspy, which is no longer maintained. The note [Cell template and generator](doc/notes_cell_template.md) says where else laygo2 is not used.

## Set-up

### Tools

| Tool | Used for | Installed |
|---|---|---|
| Python 3.11 with venv | the `wellsized` package, with laygo2 0.6.9, gdstk, numpy, PyYAML, matplotlib and pytest | `make` writes `.venv/` and installs the packages from `pyproject.toml` with pip |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the unit tests of the Verilog models, the block testbench and its planted faults | Debian's `iverilog` package |
| GNU make, patch, git | the build and the planted fault patches | Debian packages |
| `signoff` | sign-off (see below), and `signoff extract`, which writes the netlists that the characteriser simulates | the machine's own command |
| ngspice 45 | characterisation, the sizing bench, the hand checks and the energy benches | machine image |
| Magic 8.3, Netgen 1.5, KLayout 0.30 | run by `signoff`, and Magic extracts the routed blocks for the energy run | machine image |
| OpenROAD 26Q2 and OpenROAD-flow-scripts in `$FLOW_HOME` | the routed comparator on the sky130hd platform, the pin-access check, and the block's delay, slack and power from OpenSTA | machine image |
| Yosys 0.69 | the flow's synthesis, and the miters of the planted block faults | machine image |
| SKY130 PDK in `$PDK_ROOT` | sky130A: the combined models, the rule decks and the sky130_fd_sc_hd cells | machine image |

`.ci/run` installs the Debian packages that are missing (and python3-venv where Python lacks it). The tools of the machine image are not installed by the project. On another machine they must be installed by their own projects' instructions, and the versions above are those of the project's machine. `.ci/run` stops with one line when one of them is not on PATH, or when `PDK_ROOT` or `FLOW_HOME` does not hold sky130A or the sky130hd platform.

### Build

```
make
```

`make` writes the Python environment in `.venv/`, the sizing bench's result in `build/sizing.json`, and the GDS and LEF of every cell in `build/gds/` and `build/lef/`. Neither `make` nor `make check` writes a tracked file. Besides `build/` and `.venv/`, pip's editable install writes `wellsized.egg-info/` and pytest writes `.pytest_cache/`, and `.gitignore` hides all four.

Developers use a few targets outside `make check`:
- `make views` builds the LEF and Liberty files again, copies them over the committed ones in `cells/` and `lib/`, and writes the Verilog models from the Liberty just copied into `cells/`, for a commit.
- `make fanout-energy` runs the fanout-four energy bench on our cells and the kit's.
- `make block-kit`, `make block-report`, `make block-energy` and `make block-leakage` build the comparator on the kit's cells and compare the two blocks.

## Test

```
make check
```

`make check` is the test command, and `.ci/run` calls it. It runs the steps all, extracted, lib, verilog, block, test, block-masters, block-figures, block-tb, block-faults, grid, pin-access and sizing-check in that order, each whatever failed before it, and then `signoff run signoff/wegates.toml` last. It fails at the end, naming the failed steps, if any step failed, so that a failing step never hides the signoff verdict. Its last line is `SIGNOFF PASS` only when every step passed and signoff signed the library off. `.ci/run` then prints `signoff/pending`.

Besides what `make` writes, the steps write the extracted netlists of our cells and the kit's nearest ones (`build/extracted/`), the Liberty files (`build/lib/`, with logs in `build/char/`), the Verilog models (`build/verilog/`), the routed comparator and its fault copies (`build/block/comparator16/`), the pin-access runs (`build/pin_access/`) and signoff's report (`build/signoff/wegates/`). The time of each step on two cores is in [CI timing](doc/notes_ci_timing.md).

## Using the cells in an OpenROAD-flow-scripts design

A design on the sky130hd platform reads the cells through the flow's variables for added views. The LEF and the Liberty files are committed. The GDS is not, so `make` must write it first. `WELLSIZED` names the checkout of this project, here beside the design's own folder.

```make
WELLSIZED ?= $(abspath ../wellsized-gates)
WE_CELLS := we_nand2_1 we_nor2_1 we_aoi21_1 we_oai21_1 we_aoi22_1 we_oai22_1 we_nand2_2
export ADDITIONAL_LEFS = $(foreach c,$(WE_CELLS),$(WELLSIZED)/cells/$(c)/$(c).lef)
export ADDITIONAL_LIBS = $(WELLSIZED)/lib/wellsized__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach c,$(WE_CELLS),$(WELLSIZED)/build/gds/$(c).gds)
override export LIB_FILES = $(ADDITIONAL_LIBS) $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export ADDER_MAP_FILE :=
```

Two settings besides the views are needed:
- Our Liberty must come ahead of the kit's in `LIB_FILES`. Yosys 0.69 merges the Liberty files into one cached SCL file for ABC, and where the first file keeps only one-input cells after dont-use, the merged file holds the second file's cells alone, so ABC has no inverter and stops.
- `ADDER_MAP_FILE` must be empty, because the platform's adder map instantiates sky130_fd_sc_hd__ha_1 and fa_1 by name, past `DONT_USE_CELLS`.

`block/comparator16/config.mk` is the worked example. It also makes every kit cell dont-use but the inverters, buffers and clock buffers, applies that list ahead of the floorplan step's repair_timing, and turns the flow's antenna repair off. A routed netlist is simulated with the Verilog models in `cells/CELL/CELL.v`, whose supply pins are ports only when `USE_POWER_PINS` is defined, as in sky130_fd_sc_hd.

## Cells

| Cell | Function | Width (sites) | wiring_fF | Energy at fanout four (fJ) | Nearest kit cell | Kit width (sites) | Kit wiring_fF | Kit energy (fJ) |
|---|---|---|---|---|---|---|---|---|
| we_nand2_1 | Y = !(A & B) | 3 | 1.84255 | 35.16 | sky130_fd_sc_hd__nand2_1 | 3 | 1.97431 | 43.67 |
| we_nor2_1 | Y = !(A \| B) | 3 | 1.83505 | 37.32 | sky130_fd_sc_hd__nor2_1 | 3 | 1.91705 | 46.07 |
| we_aoi21_1 | Y = !((A1 & A2) \| B1) | 4 | 2.34327 | 44.19 | sky130_fd_sc_hd__a21oi_1 | 4 | 2.59017 | 50.09 |
| we_oai21_1 | Y = !((A1 \| A2) & B1) | 4 | 2.44602 | 43.33 | sky130_fd_sc_hd__o21ai_1 | 4 | 2.60474 | 48.55 |
| we_aoi22_1 | Y = !((A1 & A2) \| (B1 & B2)) | 6 | 3.42071 | 48.36 | sky130_fd_sc_hd__a22oi_1 | 6 | 3.63056 | 55.68 |
| we_oai22_1 | Y = !((A1 \| A2) & (B1 \| B2)) | 6 | 3.48375 | 50.79 | sky130_fd_sc_hd__o22ai_1 | 5 | 3.24686 | 53.13 |
| we_nand2_2 | Y = !(A & B), double drive | 5 | 3.16758 | 62.88 | sky130_fd_sc_hd__nand2_2 | 5 | 3.12613 | 80.25 |

Widths are the rule table's site counts, which the grid check holds every built cell to (`[sites]` in `rules/sky130_hd.toml`), and the kit widths come from the kit's LEF. A cell keeps the kit's count wherever one finger per device and a gap for Y allow it. we_oai22_1 needs one site more than o22ai_1, because its four gate contacts leave Y no gap in the row at 5 sites, and we_aoi22_1 takes 6 sites rather than the 5 that its gate pitches allow, for the same reason (the note "Cell template and generator"). wiring_fF is the sum of the wiring capacitors in the netlist that `signoff extract` writes. The energy is per cycle of the fanout-four testbench at tt with leakage removed, A or A1 switching (the note "Compact cell template"). Both come from `make fanout-energy` on a clean clone of commit 32a1ba3, which repeats the run of commit 549ee5f to the digit. Pin order is the kit's (inputs, VGND, VNB, VPB, VPWR, Y).

## Characterisation

`lib/wellsized__tt_025C_1v80.lib` and `lib/wellsized__ss_100C_1v60.lib` come from our own ngspice runs on the netlists that `signoff extract` writes.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

Each input is a straight ramp whose 20% to 80% time is the table's input slew, with delays at 50% and slews from 20% to 80% (slew_derate_from_library 1.0), as in sky130_fd_sc_hd. Tables are 7 by 7, over the kit's input slews (0.01 to 1.5 ns) and a load index of each corner's own. Note that cell_leakage_power is the worst input state, as the specification asks, where sky130_fd_sc_hd gives the mean of its states. The method is in [Characterisation](doc/notes_characterisation.md).

## Sign-off

Sign-off is the machine's `signoff` command, which the project configures and never wraps or repeats. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and no cell is signed off before a run says so. `SIGNOFF OPEN` means that every failing item is on `signoff/pending` with its reason. That file is the one list of what is open. The CI run of commit af600b6 on two pinned cores ended with `SIGNOFF OPEN` on the seven cells and the routed block: every check passed but two items of arcs, the input energy of B of we_nand2_2 at both corners. signoff takes that energy from the DC state and the project from steady toggling, so the item is a tool row on `signoff/pending`, and the characteriser's steady-toggling test stands in for it (the note "Characterisation"). The CI run of commit 19b115d ended with `SIGNOFF PASS` on the four central cells. Each verdict covers the checks that `signoff/wegates.toml` configured on its commit, and no release is cut while `signoff/pending` holds a row.

`signoff/wegates.limits.toml` is the specification's part, an exact copy of the locked file, and is never edited here. `signoff/wegates.toml` includes it and lists the cells, views, each corner's Liberty file, the routed block (`[routed]`), the `[[rebuilt]]` comparisons of LEF, Liberty and Verilog, and the planted faults. Each `[[fault]]` applies a patch to a copy of the project, and a named check must fail on that copy:
- a template half a site off grid (grid check)
- one CDL finger of we_aoi22_1 a grid step wide (sizing check)
- A1 and B1 of we_aoi21_1 exchanged (lvs, and logic as a second entry)
- in the characteriser, the fastest side state swept in place of the slowest, a 10% lower slew threshold, and B of we_nand2_1 with its input energy taken from the DC operating point (the unit test that guards each)
- each of three checks removed from the Verilog writer (its unit tests)
- a fanout bench whose falling half ends a quarter period early (its unit test)
- the platform's adder map put back into the comparator's configuration, which builds the block again in the copy (masters check)

## What signoff does not judge

signoff's routed check runs DRC and LVS on the block's GDS and finds every row cell in it. Its notes say that it checks neither the block's timing, its antennas nor its density, and signoff's drc check on the cells runs the kit's rules with antennas aside. The specification asks for none of these, so the project claims none of them:
- The block's timing is not judged. `make block-report` gives OpenSTA's worst setup and hold slack at tt as figures.
- The block's antennas are not judged. `make block-report` gives the flow's own antenna count as a figure, and a non-zero count is a row on `signoff/pending`. Diode cells are dont-use and the flow's antenna repair is off, because the allowed set holds no cell that the repair could insert, so a violation stays in the block where it can be counted.
- The block's density is not checked, because the kit's density rules apply to a whole chip after its fill step.
- Antenna rules are not run on the cells. Each LEF gives ANTENNAGATEAREA and ANTENNADIFFAREA, so that a user's flow can check antennas in its own block.

## Own checks

These are the project's checks beyond signoff. Each fails on a missing input, an unread report, a crash or a time-out.
- Grid check (`make grid`): width in whole sites and at the rule table's stated site count (the kit cell's count is printed beside it), rails, template origins on the placement grid, every pin label on the 0.005 um grid, and a clear landing for the router's via on an li1 track crossing of every signal pin in the LEF.
- Pin-access check (`make pin-access`): OpenROAD's `pin_access` on every cell in four orientations, alone and between neighbours, beside the kit's nearest cell. Access beside neighbours is not proven by it and stays on `signoff/pending`.
- Sizing check (`make sizing-check`): each cell's hand-written CDL against the rule table. For every input and device kind the CDL must hold exactly the snapped fingers times the cell's drive, each of the snapped finger width to the nanometre, the drawn length and the kit's nfet or pfet model. The report gives each snap beside its derived width, and a snap more than 5% away must have its `sizing:CELL:KIND:INPUT` row on `signoff/pending`, while a row for a device within 5% fails. The check reads no layout, because signoff's lvs holds the layout to the CDL.
- Masters check (`make block-masters`): fails on any master of the synthesised or the routed comparator outside our cells, the kit's inverters, buffers and clock buffers, tapvpwrvgnd_1 and the fill cells.
- Block testbench (`make block-tb`): the routed netlist against the comparator's RTL in Icarus Verilog, on 10,372 vectors that let every bit position decide the outcome, with the filler's output fill against the testbench's own expression.
- Block figures (`make block-figures`): the block report's cell count, areas and wirelength against a second reading of the database, the LEFs and the DEF.
- Planted block faults (`make block-faults`): copies of the routed netlist, each with one cell changed by a fixed rule, that the testbench must fail. Each instance of a cell with a drawn dual takes the dual's master, and each we_nand2_2 has its output inverted. On commit af600b6 with a clean tree the testbench failed all 99 copies, so no block fault is on `signoff/pending`.
- Unit tests (`make test`): the package's own code, with cases that must fail.

The grid and pin-access checks are described in [Cell template and generator](doc/notes_cell_template.md), and the block's checks in [Routed comparator](doc/notes_block.md).

## Headline figures

The comparator uses six of the seven cells by itself: we_nand2_1, we_nor2_1, we_aoi21_1, we_oai21_1, we_aoi22_1 and we_oai22_1 (`make block` on commit 089e172). Synthesis leaves we_nand2_2 out, and signoff's routed check needs every drawn cell in the block, so a filler module in the block's RTL top instantiates we_nand2_2 once and drives the extra output fill, which the testbench compares. [Routed comparator](doc/notes_block.md) describes the filler.

The figures below compare the comparator on our cells with the same RTL, SDC and flow on the kit's cells of the same seven functions (nand2_1, nor2_1, a21oi_1, o21ai_1, a22oi_1, o22ai_1 and nand2_2). ABC maps the RTL onto 123 logic cells of ours and 143 of the kit's.

| Figure | Our cells | Kit cells | Ours / kit |
|---|---|---|---|
| Cells (tap and fill apart) | 159 | 179 | 0.888 |
| Standard-cell area (um2) | 670.6 | 750.7 | 0.893 |
| Routed wirelength (um) | 1245 | 1317 | 0.945 |
| Antenna violations after detailed route (nets, pins) | 0, 0 | 0, 0 | |
| Worst setup slack at tt, own SDC (ns) | 1.569 | 1.860 | |
| Worst hold slack at tt, own SDC (ns) | 2.285 | 2.250 | |
| Worst path delay at tt (ns) | 1.431 | 1.140 | 1.255 |
| Total power at tt (uW) | 285.9 | 354.1 | 0.807 |

Every figure is from one run of `make block-report` on a clean clone of commit af600b6, whose two blocks were built from that clean tree. Delay, slack and power are OpenSTA's, with the flow's SPEF. Total power assumes every input toggling with probability 0.5 in each 4 ns period. The antenna counts are those of the flow's own check_antennas at the end of detailed route, and they are figures, not a sign-off.

At transistor level, with both blocks extracted by Magic and simulated in ngspice on the same 256 input pairs, our block draws 1008.3 fJ per comparison against the kit block's 1253.0 fJ, a ratio of 0.805. These figures are from `make block-energy` on a clean clone of commit af600b6, whose blocks were built from that clean tree. On the four central cells (commit 19b115d), when both blocks held the same cells, the ratio was 0.890. [Routed comparator](doc/notes_block.md) gives the method, the leakage with its second figure from the Liberty states, and the worst delays.

## Notes

- [Routed comparator](doc/notes_block.md)
- [Cell template and generator](doc/notes_cell_template.md)
- [Characterisation](doc/notes_characterisation.md), with the Verilog models
- [CI timing](doc/notes_ci_timing.md)
- [Compact cell template](doc/notes_compact_template.md), with energy at fanout four against the kit's cells
- [Energy-first unit devices](doc/notes_energy_unit.md)
- [Design review](doc/design_review.rst)
