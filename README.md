# wellsized-gates

wellsized-gates is a small library of static CMOS complex gates for SKY130 that drops into sky130_fd_sc_hd rows. Cells carry the prefix `we_`. Every cell is drawn by a Python generator on laygo2 placement and routing grids, from one rule table, and is signed off by `signoff run`. Devices are sized for least switched capacitance at 1.8 V rather than for speed, so both unit devices are the narrowest modelled width (0.42 um) and only series stacks are widened, by stack factors measured in ngspice.

## Set-up

Two commands do all the set-up on a fresh machine:

```
make          # Python environment, sizing bench, GDS and LEF of every cell, all under build/
make check    # the above, the extracted netlists, the Liberty files, the Verilog models, the routed block,
              # the unit tests, the grid check, the pin-access check, then signoff run signoff/wegates.toml
```

`make check` is the test command, and `.ci/run` calls it. `make views` builds the LEF and Liberty files again, copies them over the committed ones in `cells/` and `lib/`, writes the Verilog models from the Liberty just copied, and copies those into `cells/`, for a developer to commit. `make fanout-energy`, outside `make check`, runs the fanout-four energy bench on our cells and the kit's (see the note "Compact cell template"). `make block-kit`, `make block-report` and `make block-energy`, also outside it, build the comparator on the kit's cells and compare the two blocks (see "Routed block"). Neither `make` nor `make check` writes a tracked file. They write `build/` and `.venv/`, pip's editable install writes `wellsized.egg-info/`, and pytest writes `.pytest_cache/`, and `.gitignore` hides all four.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with venv | the `wellsized` package, laygo2 0.6.9, gdstk, numpy, PyYAML, matplotlib, pytest (installed by `make` from `pyproject.toml`) |
| ngspice 45 | characterisation, the sizing bench, the stack-factor and drive-ratio hand checks, and the fanout-four energy bench |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the unit tests of the Verilog models and the block's testbench; where either is missing, `.ci/run` installs Debian's `iverilog` package, as it does make, patch and git |
| `signoff` | sign-off: DRC (KLayout and Magic), abutment, LVS (Magic and Netgen), extraction, LEF, logic, Liberty (OpenSTA and Yosys read it), arcs re-simulated in ngspice, committed views and the planted faults; `signoff extract` writes the netlists that the characteriser and the energy bench simulate |
| Magic, Netgen, KLayout | run by `signoff` |
| OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | the routed comparator on the sky130hd platform, the pin-access check and the long-net antenna test, with the sky130hd technology LEF and the platform's tracks; the grid check reads L1M1_PR from the same technology LEF; OpenSTA inside openroad gives the block's delay and power |
| Yosys 0.69 | the flow's synthesis of the comparator |
| SKY130 PDK in `$PDK_ROOT` | sky130A: the combined models, the kit's rule decks and the sky130_fd_sc_hd cells that abutment places beside ours |
| GNU make, patch | the build, and the planted fault patches |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and no cell is signed off before a run says so. `SIGNOFF OPEN` means every failing item is on `signoff/pending` with its reason, and that list is printed at the end of every CI run. Since the routed block passes, a whole run on the four central cells ends with `SIGNOFF PASS` (the CI run of commit 8e6c4d3). That verdict covers the checks that `signoff/wegates.toml` configures today. The specification's power and leakage proofs, its other cells and corners and the datasheets are not built yet, each is a project row on `signoff/pending`, and no release is cut while that list holds a row.

GDS is written with gdstk, because laygo2's own GDS export needs gdspy, which is no longer maintained.

## Cells

| Cell | Function | Width (sites) | Nearest kit cell | Kit width (sites) | met1 besides the rails, before (um2) | after (um2) |
|---|---|---|---|---|---|---|
| we_nand2_1 | Y = !(A & B) | 3 | sky130_fd_sc_hd__nand2_1 | 3 | 0 | 0 |
| we_nor2_1 | Y = !(A \| B) | 3 | sky130_fd_sc_hd__nor2_1 | 3 | 0 | 0 |
| we_aoi21_1 | Y = !((A1 & A2) \| B1) | 4 | sky130_fd_sc_hd__a21oi_1 | 4 | 0.268 | 0 |
| we_oai21_1 | Y = !((A1 \| A2) & B1) | 4 | sky130_fd_sc_hd__o21ai_1 | 4 | 0.268 | 0 |

Widths are from `python -m wellsized.build` in the CI run on commit e453938, and the kit widths from the kit's LEF. The grid check holds each width to the kit's. Pin order is the kit's (inputs, VGND, VNB, VPB, VPWR, Y). The met1 areas are the drawn met1 of the built GDS less the two rails, before from `python -m wellsized.build` on commit 9e006a7 (the met1 bar that joined p1 of we_aoi21_1 and n1 of we_oai21_1, 1.165 by 0.23 um) and after on commit 5dc2491, where every inner net of the four cells is joined on li1.

## Cell template

The gates stand on their own pitch, not on the li1 track columns: 0.43 um where a source/drain contact lies between two gates (poly.1a, twice licon.11 and licon.1), and 0.36 um over shared diffusion (poly.2). Where the diffusion changes width between two gates, the pitch is 0.475 um, so that the wider finger keeps poly.7's 0.25 um beyond its gate and the narrower gate keeps poly.4's 0.075 um from that diffusion. Diffusion ends 0.265 um beyond the outer gates (licon.11, licon.1 and licon.5a) and 0.135 um from the cell edge, so two gates with a contact between them fill exactly 3 sites. The cell is the fewest whole sites that hold the gates. The NMOS and PMOS strips first share their gate columns, each on the pitch that both strips need there. Where each strip on its own pitch fits in fewer sites, each keeps its own gate centres, and a gate whose centres differ jogs between them along its poly bar in the contact row. In we_aoi21_1 the NMOS strip needs 0.475 um beside the 0.42 um B1 finger and the PMOS strip 0.43 um, and on shared columns the three gates would need 1.855 um, 0.015 um more than 4 sites. On their own pitches the A1 gate jogs by 0.015 um and the cell is 4 sites, as the kit's. we_oai21_1 is the same with the strips exchanged, and there the A2 gate jogs. NMOS diffusion stands on y = 0.235 um and PMOS diffusion hangs from y = 2.485 um, so every gate's poly runs the same length. A PMOS finger is at most 0.975 um, because Magic's full rules keep a poly contact 0.235 um from P-diffusion.

The gate contacts share one row between the strips, licon from y = 1.105 to 1.275 um, with npc from cell edge to cell edge. Each input pin is an li1 rectangle centred on an li1 track crossing in that row. The fingers of one input share one gate contact, whose poly joins their gates across the row. Where a gate contact lies more than half an li1 width off its track, a short li1 jog joins it to the pin. Source and drain contacts stay li.3 clear of the rails and the contact row. Those that carry a rail run on li1 into the li1 rail under the met1 rail. An inner net that a strip reaches at more than one contact is joined on li1, as the kit joins its inner nets, by a horizontal lane of li1 from its first to its last column. Each contact of another net between them is cut back to its own side of the lane, a rail contact towards its rail and any other towards the contact row, and carries li1 0.33 um wide across the column that ends with its licon, so the lane can pass li.3 from it. The joined net's own contacts get one licon each, as near the lane as their diffusion allows. The lanes tried lie on the li1 tracks and at each end of the strip's free height, with room for zero, one or more wires beyond them. In we_oai21_1 n1 runs at y 0.255 to 0.425 um under the Y contact between its columns, and in we_aoi21_1 p1 runs at y 1.865 to 2.035 um under the cut VPWR contact, which leaves room for the Y jog below it. Only where no lane fits is a net joined on a met1 track (y = 0.51 um in the NMOS strip, 2.21 or 1.87 um in the PMOS strip), with one licon at the rail end of each of its columns, and no central cell needs one.

The output Y is one vertical li1 strip that crosses the contact row in a gap between the gate contacts, and short li1 jogs reach the Y contacts that lie off the strip. Where the strip stands on an li1 track, its part centred on the contact row is the rectangle the router lands on. Otherwise it is the li1 rectangle, 0.17 by 0.34 um and centred on a track crossing, that adds the least li1 to Y. Where Y is joined on met1 in a strip, the li1 strip needs to reach only one of its contacts there. Y may sit anywhere along a strip, so the parallel devices of a NAND2 or NOR2 share one drain on Y (VPWR-Y-VPWR, VGND-Y-VGND), which takes about half the output diffusion of Y at both ends.

The generator searches a small space and keeps the first layout that holds every li1, met1 and poly spacing it draws and gives every pin a clear landing. It tries the narrowest cell first. Within one width it tries every layout whose inner nets join on li1 before any that needs a met1 join, then the strip orders that the gate order allows (fewest Y contacts first, then fewest contacts), then the gate placements (least jog first), the slack of the last site (centred, at either end, then between two gates), and last the lanes of the li1 joins (rail side first). For each layout it tries every assignment of input tracks and pad positions (each pad nearest its track or at either end of its room) with every strip position in each gap of the row (on a track, over a Y contact, then at the gap's ends), and keeps the one that routes with the least li1 on Y, the first found on a tie, because Y is the net that switches at every output edge. Keeping the first that routed had taken the Y strip of we_aoi21_1 round its p1 lane, with 0.18 um2 more li1 on Y and 1.59 fJ more energy per cycle at fanout four (the note "Compact cell template"). The li1 areas come from the generator of commits 5dc2491 and 3c92365. With three gates, pushing the outer pads to the ends of their room leaves Y a gap of at least 0.51 um in the row, which the plan had taken to be 0.505 um at most. The spacing rules held during the search are the generator's own aid to placement, and signoff's drc judges the result.

The generator takes the pull-down network as a series-parallel expression (`&` series, `|` parallel) and the gate order. In a series chain the first operand is nearest the rail. It refuses, each with one error naming the cell (or the rule table, where the fault is there), an order that is no Euler path of both networks, an input named like a fixed pin, a finger count that is no whole number of at least 1, an input whose NMOS and PMOS finger counts differ, a finger under 0.42 um or over the finger limit, and a cell that no candidate routes. It draws no diffusion break.

Pins are drawn as the kit draws them. The LEF port of a signal pin holds every li1 shape of its net, and any met1 that joins Y, so the router can land an mcon anywhere on the net. One of its rectangles is centred on an li1 track crossing and is a clear landing: the met1 pad of the technology LEF's L1M1_PR via (0.29 by 0.23 um), centred there, keeps m1.2's 0.14 um from every met1 shape of the cell. The generator refuses any candidate without one, and ranks the Y rectangles on that before the li1 they add. The GDS has a pin shape (67/16) and a label on every rectangle of the port, as the kit labels its pins at several places. The LEF writes the li1 rails, the inner nets and any met1 join of an inner net as OBS, cut into rectangles around the pins, so that no OBS covers a pin. ANTENNAGATEAREA is the drawn gate area of each input, and ANTENNADIFFAREA on Y the drawn diffusion of every Y source/drain between its gates, the poly.7 overhang at a width step included.

A build that fails leaves neither GDS nor LEF of that cell in `build/`, prints one line naming the file at fault (the generator, the rule table or the view), and ends with a non-zero status.

### Where laygo2 is not used

- GDS output is gdstk (see above).
- The GDS cell is flat, as the kit's are. laygo2 places each stack as a template instance, and `wellsized.gds` writes the template's shapes straight into the cell at its origin, each with a GDS property (attribute 1, "TEMPLATE X Y") that the grid check reads. A hierarchical cell would be extracted wrongly by Magic when a user's block is read without flattening, because the implants lie in the parent.
- Wells, implants, the npc layer, the areaid.standardc and prBoundary markers, the contact arrays and the gate pads are drawn as plain rectangles at rule-table coordinates, because they do not lie on a routing grid. They are still laygo2 `Rect` objects in the design, written by `wellsized.gds`.
- li1 and met1 wires and mcon cuts are drawn as plain rectangles, the pins centred on crossings of the laygo2 li1 track grid, because a laygo2 `RoutingGrid` needs via templates of the kit that we do not have. The search for a legal arrangement is the generator's own, not laygo2's.

## Own checks on geometry

The grid check (`python -m wellsized.checks.grid`, `make grid`) reads each built GDS and LEF. It holds the width to whole sites and to the rule table's count, the rails to the rule table, and the GDS to one flat cell whose template shapes all carry an origin on the placement grid. Every signal pin must have a rectangle centred on an li1 track crossing whose landing is clear, in the LEF against every met1 RECT of the pins and obstructions and in the GDS against the drawn met1. The via's met1 pad is read from L1M1_PR in the technology LEF, not from the rule table that the generator uses. The pin shapes of a signal pin in the GDS must be exactly its LEF RECTs, and an li1 obstruction that touches a pin fails, because it is part of the pin's net left out of the port.

The pin-access check (`python -m wellsized.checks.pin_access`, `make pin-access`) places every cell in four rows, one per orientation (R0 and MY in N rows, MX and R180 in FS rows). In each row the cell stands alone and between two of each neighbour, our four cells and the kit's inv_1, nand2_1 and tapvpwrvgnd_1, which makes 32 placements per cell. OpenROAD reads the sky130hd technology LEF, the platform's merged kit LEF and our built LEF, sources the platform's `make_tracks.tcl`, and runs `pin_access` once per cell on one thread inside `catch`. Each orientation is placed as a master of its own, so that the access points of a master pin belong to exactly one unique instance. After a DRT-0073 the pins it names are disconnected and `pin_access` runs once more, so that the cell's other pins are still counted. The check fails on any DRT-0073, on any signal pin without an access point, on a pin access index other than 0, and on any OpenROAD error, crash, missing report line or run over 120 s. The kit's nearest cell is placed and counted the same way.

| Cell | Pin | Fewest | Mean | Kit cell | Fewest | Mean |
|---|---|---|---|---|---|---|
| we_nand2_1 | A | 9 | 9.0 | sky130_fd_sc_hd__nand2_1 | 16 | 16.0 |
| we_nand2_1 | B | 9 | 9.0 | sky130_fd_sc_hd__nand2_1 | 6 | 6.0 |
| we_nand2_1 | Y | 7 | 7.0 | sky130_fd_sc_hd__nand2_1 | 6 | 6.0 |
| we_nor2_1 | A | 9 | 9.0 | sky130_fd_sc_hd__nor2_1 | 4 | 4.0 |
| we_nor2_1 | B | 9 | 9.0 | sky130_fd_sc_hd__nor2_1 | 4 | 4.0 |
| we_nor2_1 | Y | 8 | 8.0 | sky130_fd_sc_hd__nor2_1 | 6 | 6.0 |
| we_aoi21_1 | A1 | 3 | 3.0 | sky130_fd_sc_hd__a21oi_1 | 3 | 3.0 |
| we_aoi21_1 | A2 | 9 | 9.0 | sky130_fd_sc_hd__a21oi_1 | 16 | 16.0 |
| we_aoi21_1 | B1 | 9 | 9.0 | sky130_fd_sc_hd__a21oi_1 | 9 | 9.0 |
| we_aoi21_1 | Y | 3 | 3.0 | sky130_fd_sc_hd__a21oi_1 | 6 | 7.0 |
| we_oai21_1 | A1 | 9 | 9.0 | sky130_fd_sc_hd__o21ai_1 | 14 | 14.0 |
| we_oai21_1 | A2 | 3 | 3.0 | sky130_fd_sc_hd__o21ai_1 | 4 | 4.0 |
| we_oai21_1 | B1 | 9 | 9.0 | sky130_fd_sc_hd__o21ai_1 | 10 | 10.0 |
| we_oai21_1 | Y | 3 | 3.0 | sky130_fd_sc_hd__o21ai_1 | 4 | 4.0 |

The figures are access points per pin over the 32 placements, from `make pin-access` on the tree of commit e55d9c9 (8 OpenROAD runs, 4.4 s on 8 cores). Every pin of our cells has access in every orientation. Our counts are equal in all four orientations. The kit's a21oi_1 Y has 6 points in R0 and MX and 8 in MY and R180, because the router rounds pin centres in chip coordinates. The thinnest of our pins are Y and one input of we_aoi21_1 and we_oai21_1, at 3 points each, where the kit's cells give 3 to 6 at the fewest on the same pins.

Note that OpenROAD 26Q2 does not let a neighbouring instance take away an access point. A neighbour with a met1 obstruction 0.09 um from a via pad left the counts unchanged, while the same obstruction inside the cell removed the access (a scratch run of the check, not committed). The neighbours are placed as the plan asks, but today they cannot change the result, so access beside every neighbour is not proven by this check and stays on `signoff/pending` until a routed block shows it. With the committed LEF of we_oai21_1 from commit 9e006a7 (kept in `tests/cases/pin_access/`), Y has no access point in any orientation, while the cell's other pins and every other cell are still reported.

## Characterisation

`python -m wellsized.characterise` (`make lib`) writes `build/lib/wellsized__tt_025C_1v80.lib` and `build/lib/wellsized__ss_100C_1v60.lib` from ngspice runs on the netlists that `signoff extract` writes in `build/extracted/`, with the combined SKY130 models. The corners come from the `[[corner]]` list of `signoff/wegates.limits.toml`.

| Corner | Process | VDD | Temperature |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |

Each input is a straight ramp whose 20% to 80% time is the table's input slew, with delays at 50% and slews from 20% to 80% (slew_derate_from_library 1.0), as in sky130_fd_sc_hd. VPB shares the VPWR source and VNB is ground, so the supply current includes the well taps. Tables are 7 by 7. The input slews are the kit's, 0.01 to 1.5 ns. The loads run geometrically from 0.5 fF to the cell's largest load at that corner, which is the load at which the slowest output edge of any arc and side state reaches a 1.5 ns slew at an input slew of 0.1225 ns. It is extrapolated linearly from runs at 10 and 40 fF at the same corner, and written as the output's max_capacitance, so every corner has its own load index, as the kit's Liberty files do.

| Cell | Largest load at tt (fF) | at ss (fF) | Kit cell | Kit max_capacitance at tt (fF) | at ss (fF) |
|---|---|---|---|---|---|
| we_nand2_1 | 58.2 | 36.2 | nand2_1 | 166.6 | 93.4 |
| we_nor2_1 | 59.7 | 41.1 | nor2_1 | 86.1 | 50.4 |
| we_aoi21_1 | 58.6 | 40.0 | a21oi_1 | 74.2 | 44.9 |
| we_oai21_1 | 56.1 | 34.2 | o21ai_1 | 80.6 | 47.6 |

Our loads are from the `make views` run that wrote the committed Liberty files (76 s on 8 workers), and the kit's from its tt and ss Liberty files. Our PMOS devices are the narrowest modelled width, so the rising output limits every cell. A unit test reads both committed files and checks that the slowest output slew at max_capacitance and the mid slew lies within 2% of 1.5 ns.

Every arc is characterised in the slowest side state that lets its input switch Y. The side states are compared at the mid-table point (0.1225 ns, fourth load), separately for the rising and the falling output, and only the slowest is swept over the whole table. Of the four cells only B1 of we_aoi21_1 and of we_oai21_1 has more than one such state. In we_oai21_1 the falling output is slowest with A1=1, A2=0 and the rising output with A1=1, A2=1, where only the B1 PMOS pulls Y up, so both states are swept (characterisation run of commit 58d0155, both corners). Input capacitance is charge over swing, rise and fall, from the input source at the mid-table point in the state swept.

Internal power follows the kit's convention, which the Liberty header states. Each output entry is the energy drawn from VPWR during the event less half of C_L VDD^2, so falling-output entries are mostly negative. Input pins carry the energy of a transition that leaves Y unchanged, over the seven slews, in the quiet side state that draws most at the mid slew. Leakage is subtracted from every energy, as the mean of the DC leakage of the states before and after the event over the run's window.

Input-pin energy is measured from a steady state. Each quiet run toggles its input once, rise and fall, before the two edges it measures, because a node that the side state cuts off keeps the charge that the last edge left. In we_nand2_1 with A = 0, n1 lies between the two NMOS devices and is cut off while B is low, so its level depends on the last edge of B. A unit test simulates B toggling ten times with A = 0 in a deck of its own and requires the Liberty's rise plus fall entries of B at the mid slew to match the last cycle's energy within 0.1 fJ. That deck gives 0.004 fJ per cycle. The committed tt Liberty gives 0.033 fJ, and the tt Liberty of commit f1c0403, whose quiet runs started from the DC operating point, gave 0.960 fJ.

The output tables start from the DC operating point, as signoff's arcs check does. A scratch run of B1 of we_oai21_1 at tt with one full toggle ahead of every measured cycle (not committed) moved three entries of the falling table by more than 5% and 2 ps, up to 8.7% (85.3 to 77.9 ps) at the slowest input slew and the smallest load, and the rise capacitance of B1 by 1.4%. There n1 is charged only through the A1 NMOS while B1 is low, so after a toggle it sits below its DC level. The same run on B1 of we_aoi21_1 moved no entry by more than 3.8%. The tables describe a cell that has been idle, and a cell that toggles every few nanoseconds can be up to that much faster on these entries.

Leakage is a DC operating point for every input state, at gmin 1e-15 S and abstol 1e-15 A, because the default abstol of 1 pA is as large as the leakage. Each leakage_power group gives one state in its `when`. cell_leakage_power is the worst state, as the specification asks, where sky130_fd_sc_hd gives the mean of its states (nand2_1 at tt: 0.00211796 nW, the mean of four). The Liberty header says so. A user comparing cell_leakage_power of our cells with the kit's compares a worst state with a mean.

ngspice runs in pipe mode (`ngspice -p`), so that a process keeps its circuit and models while the characteriser sends it one block of commands after another, each with every point of one step in a `.control`-style list. The steps of one cell and corner are leakage, the two load runs, the side-state comparison of each arc and each arc's tables, and the characteriser decides between them. The arcs of every corner are laid out by corner, cell and pin and cut into one queue per worker, each of neighbouring arcs with a near-equal count of transients. A worker runs one process per corner that its queue holds, and sources a cell's circuit once when its queue reaches that cell, so a process reads the models once for each cell it holds. The leakage and loads of a cell and corner are made by the first queue that reaches them and shared with any other. A circuit cannot hold two cells without cost: in a scratch run the per-transient time of a kit nand2_1 grew from 0.4 s alone to 1.5 s with three idle cells beside it, and sourcing a second circuit reads the models again. Each process sets `num_threads=1`, because ngspice starts two OpenMP threads otherwise and ignores OMP_NUM_THREADS. A block's commands are written from a thread of their own, because a block's output can fill the pipe before ngspice has read the commands. Each block writes its commands and output to its own log under `build/char/CORNER/CELL/`. A failed measure, an error line from ngspice, an ngspice exit, an output that has not settled to within 1% of VDD at the end of a window, or a missing extracted netlist stops the run with one line naming the block and its log, and no Liberty file is written.

With two workers the queues are the tt and the ss arcs (650 estimated transients each), and the run reads the models 8 times, where it started 36 processes before. With eight workers it reads them 12 times. The Liberty files do not depend on the cut. The committed files, from 8 workers, and those of a run with one arc per process (`--jobs 40`, 20 processes, 108 s) are the same byte for byte, and `signoff run --only rebuilt` passed with the latter in `build/lib`.

The largest time step is 1/40 of the input ramp, between 0.2 and 5 ps, and the window after each ramp is 0.5 ns plus seven expected output slews. On the whole tables of B1 of we_aoi21_1 and A of we_nor2_1 at tt, a run with an about fivefold tighter step (1/200 of the ramp, between 0.05 and 1 ps) moved no delay by more than 0.04 of signoff's arc tolerance (5% or 2 ps), no slew by more than 0.15 of it, and no power entry by more than 0.007 fJ. Both runs were scratch runs of `characterise_arc` with the step constants changed, on the tree of commit 3dd3c22, and are not committed.

## Verilog models

`python -m wellsized.verilog` (`make verilog`) writes `build/verilog/CELL.v` for every cell from the committed `lib/wellsized__tt_025C_1v80.lib`, so that a Liberty figure that moves within rebuilt's 1% cannot change the Verilog. `assign Y` is the output's Liberty function. The `specify` block has one path per arc, whose rise and fall delays are cell_rise and cell_fall at the fourth input slew (0.1225 ns) and the fourth load of the tt table, copied as the Liberty file writes them. The supply pins are ports only when `USE_POWER_PINS` is defined, as in sky130_fd_sc_hd.

The writer refuses a Liberty file, with one line naming the file, line, cell, arc and table, and writes no model, when a cell_rise or cell_fall table has no index_1 or index_2, an index that is not seven increasing numbers, a fourth slew other than the characteriser's 0.1224745 ns, a last load other than the output's max_capacitance, or an entry that is not a finite number. The copied entry must also be a real that Verilog accepts as written.

| Port | Direction | Present |
|---|---|---|
| Y | output | always |
| A, B or A1, A2, B1 | input | always |
| VPWR, VGND, VPB, VNB | inout | with `USE_POWER_PINS` |

## Routed block

`block/comparator16/` holds a 16-bit unsigned magnitude comparator (outputs gt, eq and lt of the words a and b), its OpenROAD-flow-scripts configuration for the sky130hd platform and an SDC with a virtual clock. `make block` runs the flow from `$FLOW_HOME` (synthesis, floorplan, placement, CTS, routing and the final GDS merge; CTS finds no clock net and inserts nothing) in `build/block/comparator16/flow/`, and copies the synthesised netlist (`1_synth.v`) and the final `6_final.odb`, `.gds`, `.v`, `.def`, `.sdc` and `.spef` beside it. Routed results are never committed. The flow reads our committed LEF and tt Liberty and the GDS of `make layout`, and places the kit's tap and fill cells.

| Setting | Value | Reason |
|---|---|---|
| `ADDER_MAP_FILE` | empty | the platform's adder map instantiates sky130_fd_sc_hd__ha_1 and fa_1 by name, past `DONT_USE_CELLS` (design review R7) |
| `DONT_USE_CELLS` | 403 of the 428 cells of the platform's tt Liberty | every kit cell but inv, buf, clkbuf, decap and diode; tap and fill cells have no Liberty entry |
| `PRE_FLOORPLAN_TCL` | `set_dont_use $::env(DONT_USE_CELLS)` | the floorplan step runs repair_timing (unbuffer, sizeup, swap) before its own first `set_dont_use` |
| `LIB_FILES` | our Liberty ahead of the kit's | see below |
| Virtual clock | 5 ns, a fifth of it as each port's budget | the block has no register |
| Port drivers and loads | sky130_fd_sc_hd__inv_1, 5 fF | |
| `CORE_UTILIZATION`, `PLACE_DENSITY`, `OR_SEED` | 40%, 0.60, 1 | |

Yosys 0.69 merges the Liberty files into one cached SCL file for ABC. Where the first file keeps only one-input cells after dont-use, which the kit's does here, the merged file holds the second file's cells alone, so ABC has no inverter and stops with status B. With ours first the merge holds all 23 cells. In a scratch run with the kit's file first the cached SCL had the 18,761 bytes of our four cells, and with fewer than 403 dont-use names it held the kit's remaining cells as well.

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

The counts are from `python -m wellsized.checks.masters` on the final database of `make block` at commit 3604af9. Synthesis gives the same 133 logic cells, so no step after it swapped a cell.

Three checks judge the block in CI:
- signoff's routed check (the `[routed]` entry of `signoff/wegates.toml`) finds every row cell in the block as it is now drawn, Magic and KLayout find no DRC violation in the block's GDS, and Magic and Netgen match its 694 devices. The flow's own `make lvs` is not run: on sky130hd its deck cannot read a resistor of the kit cells' CDL, so it fails as installed.
- `tests/test_block.py` reads the masters of `1_synth.v` and of `6_final.odb` (through openroad) and fails on any master outside our cells and the kit's inv, buf, clkbuf, tapvpwrvgnd_1, decap and fill cells. `tests/cases/block/half_adder.v` holds a sky130_fd_sc_hd__ha_1 and must fail, and a missing, cut-off or unreadable netlist and a missing or garbled database fail with one line naming the file. The `adder_map` fault puts the platform's adder map back, builds the block again in the copy and must fail the test.
- `block/comparator16/tb/comparator16_tb.v`, run by `python -m wellsized.checks.block_tb` (`make block-tb`, and a unit test), checks the routed netlist `6_final.v` with our cells' Verilog models and the kit's functional models against the RTL in Icarus Verilog. The upper five bits of both words run through all 1,024 pairs, each with eight lower halves from seed 20261220 (random, equal, and b one above or below a), and four corner words follow: 8,196 vectors. A copy of the netlist with gt and lt exchanged must fail, and does on 8,130 of them.

The detailed router ended with no violation. Every instance of our cells stands in orientation N or FS, because the rows alternate and the placer does not mirror a cell about its vertical axis, so the block shows access to our pins in those two orientations beside the neighbours its placement gave, and no more (see `signoff/pending`).

### Against the kit's cells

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

ABC chose the same cells, function by function, on both libraries (37 NAND2, 33 NOR2, 21 AOI21, 16 OAI21 and 26 inverters), and our cells' areas equal the kit's. The wirelength is the detailed router's figure. The worst path is from an input port to an output port with the SDC's driver and load and no port budget. Total power is OpenSTA's at tt with every input toggling with probability 0.5 in each 4 ns period, the period of the energy run below, and energy per comparison is that power times the period. A unit test compares the cell count, the standard-cell area, the core area and the wirelength of our block with a second reading (the masters from the database, the cell sizes from the LEFs, the rows and the routed segments of `6_final.def`).

### Energy per comparison at transistor level

The library's headline figure does not rest on two Liberty files made by different characterisers. `make block-energy` (`python -m wellsized.block_energy`, outside CI) extracts both routed blocks with Magic (`block/comparator16/extract.tcl`: capacitance and coupling to every wire, no resistance, flat), checks that each netlist has exactly the 37 ports, and simulates both in ngspice 45 at tt, 1.8 V and 25 C on the same 256 input pairs from seed 16, one pair every 4 ns. One pair in eight is equal and one in eight differs in a single bit, because uniform random pairs are almost never equal, so the sequence holds 103 gt, 37 eq and 116 lt. Inputs are ideal ramps of 100 ps from rail to rail, and each output carries 5 fF. Each block runs as four ngspice processes of 64 vectors, each after a lead-in vector that is the last vector of the run before, with `ngbehavior=hsa`, KLU, one thread and a 20 ps largest step. At the end of every vector gt, eq and lt must lie within 0.1 VDD of the rail that the comparator's function gives, and any miss stops the run. Energy is the charge drawn from VDD over the measured vectors times VDD, so it includes leakage, and the energy that the ideal sources deliver into the input pins is not counted.

| Block | Transistors | Extracted capacitance (pF) | Energy per comparison (fJ) | Leakage (nW) | Worst delay seen (ps) |
|---|---|---|---|---|---|
| Our cells | 694 | 0.450 | 999.7 | 1.26 | 1415 (vector 68, gt) |
| Kit cells | 694 | 0.460 | 1123.2 | 1.22 | 1455 (vector 99, gt) |

Our block draws 0.890 of the kit block's energy per comparison. The figures are from one run of `make block-energy` on the blocks of commit 3604af9, which took 11.4 minutes with four processes. The module and the Magic script were not committed yet, and went into f918267 unchanged but for comments and one debugging line of the script removed after the run. The four runs of 64 vectors gave 960 to 1021 fJ per comparison for ours and 1072 to 1156 fJ for the kit's, and on the same vectors every run ranks the blocks the same way. One run of four vectors at a 5 ps largest step moved the energy by 0.08% and the worst delay by 4 ps. Leakage, from a DC operating point at each lead-in vector, is 0.005 fJ per period and does not matter here. A unit test holds the integrator to C VDD^2 for a capacitor charged through a resistor in ngspice (within 0.5%), and others refuse a wrong or mid-rail output, a netlist without a port and a cut-off raw file.

OpenSTA's power in the table above, times the period, gives 1131 fJ for ours and 1256 fJ for the kit's, 13.1% and 11.8% above the transistor-level figures, and a ratio of 0.900 against 0.890. Both differences are under 20%. The two methods differ in the input drivers (the SDC's inv_1 against ideal ramps), in the parasitics (the flow's SPEF against Magic's extraction) and in activity, which OpenSTA propagates as a probability while the simulation has the real glitches.

The worst delay seen is a different measure from OpenSTA's worst path. It runs from the 50% point of an input ramp to the last 50% crossing of any output in that vector, over these 256 vectors only. For our block it is 1.415 ns against OpenSTA's 1.353 ns (4.6% more), and for the kit's 1.455 ns against 1.256 ns (15.8% more). Our Liberty was made on Magic's extraction of our cells, as this simulation is, while the kit's comes from the kit's own characterisation. We have not traced the kit block's gap to a path.

## Sign-off configuration

`signoff/wegates.limits.toml` is the specification's part, an exact copy of the locked file, and is never edited here. `signoff/wegates.toml` includes it and lists the cells, views, each corner's Liberty file, the routed block (`[routed]`), the `[[rebuilt]]` comparisons of LEF, Liberty and Verilog, and the planted faults. The grid check reads geometry rather than a netlist, so it is no `[[bench]]`. It runs as `make grid`, and as the command of its fault's `[[fault]]` entry. The `[[fault]]` list also plants a bug for each own test that guards the characteriser, the Verilog writer and the fanout bench, and runs that test on the copy, which must fail: the fastest side state swept in place of the slowest, a 10% lower slew threshold, each of three checks removed from the Verilog writer, a fanout bench whose falling half ends a quarter period early, B of we_nand2_1 with its input energy as it was from the DC operating point, and the platform's adder map put back into the comparator's configuration, which builds the block again in the copy. `signoff/pending` holds every item that does not pass yet, with its reason, and a row for every cell, corner, fault and proof of the specification that is not built yet.

## CI timing

Measured on a clean clone of commit 8e6c4d3 with an empty HOME, on this project's machine with the work pinned to two cores (`taskset -c 0,1`). Each step is the make command in the table, run in order on that clone. The total is one whole run of `.ci/run` on a second clean clone of the same commit, pinned to two other cores (`taskset -c 2,3`) while the steps ran, and it passed. The budgets are the plan's, for ten cells and the block.

| Step | Command | Time on 2 cores | Budget on 2 cores |
|---|---|---|---|
| Python environment | `make .venv/.installed` | 35 s | 1 min |
| Sizing bench (three passes to the fixed point) | `make sizing` | 22 s | 1 min |
| Layout and LEF | `make layout` | 5.4 s | 1 min, with extraction |
| Extracted netlists | `make extracted` | 4.7 s | |
| Characterisation, 4 cells, 2 corners | `make lib` | 4 min 57 s | 13 min for 10 cells |
| Verilog models | `make verilog` | 1.3 s | |
| Routed comparator | `make block` | 1 min 10 s | 5 min |
| Unit tests | `make test` (541 tests) | 2 min 54 s | 3 min |
| Grid check | `make grid` | 1.0 s | |
| Pin-access check | `make pin-access` | 5.3 s | 1 min |
| `signoff run`, whole, with its eleven faults | `make signoff` | 2 min 30 s | 6 min |
| Steps above, one after another | | 12 min 45 s | |
| Total | `.ci/run` | 12 min 40 s | 43 min with the power check |

The total is less than the sum of the steps, because each step above starts make and checks its prerequisites afresh. `make verilog` takes a second, because the writer reads the characteriser's slew axis and so imports laygo2. `make lib` took 4 min 24 s in the same set-up on commit 352c259, and the characteriser's later commits moved code without adding runs. We take the half minute more here to be the spread between runs of two clones side by side, and did not time it again alone.

Characterisation runs two ngspice processes, one per worker, each holding the arcs of one corner. Each reads the models four times, once per cell. Every transient holds a rising and a falling input edge. The tables hold 1,078 transients (20 tables of 49 points, and 49 more for B1 of we_oai21_1 at each corner, whose rising and falling outputs are slowest in different side states). The input transitions that leave Y unchanged hold 252, each now twice as long because of the toggle ahead of the measured one. The side-state comparison of the two B1 arcs holds 12, and the load runs hold 56, 28 at each corner. The run took 4 min 24 s on commit 352c259, where the same cells took 5 min 8 s with 36 processes on commit 020b7fd. The 28 model reads saved (about 4 minutes of CPU time, 2 minutes on two cores) are partly spent again on the toggles ahead of the quiet runs and the load runs at ss.

The block takes 1 min 10 s on two cores, of which the flow's own summary gives 31 s to its steps. The routed result on two cores is the same as on eight (the same 1,291 um of wire and the same database hashes after routing), because the flow's only seed is fixed.

Most of the unit tests' time goes to ngspice (the sizing fixed point, the stack-factor, drive-ratio and fanout-energy hand checks, the steady-toggling check of input energy, and the characteriser's run that must fail on a measure, each loading the models once) and to builds run as separate processes, each of which spends about 1.7 s importing laygo2 and the matplotlib it pulls in. The block's tests (masters, testbench, figures against the DEF and the energy module's own cases) take about 4 s. The tests fit the plan's 3 minutes on two cores with 6 s to spare, so the next tests that simulate must share runs with these.

The eleven faults take 125 s of `signoff run`. Eight of them run one of our own tests on a patched copy, and `adder_map` first builds the block again in its copy.

### Budget for the parts not built yet

The four central cells (10 input pins) took 4 to 5 minutes to characterise on two cores. The first library of ten cells has 30 input pins, and its three- and four-input cells have more side states to compare, so at the same rate per pin it needs about 13 minutes, the plan's figure, and more for the extra side states. With the power check (12 minutes) and the rest of the run as measured here (7 min 48 s besides characterisation, the block and its fault included), the whole run would come to about 33 minutes, inside the 60 minutes of CI. The plan narrows the tables to 6 by 6 if the measured total on two cores passes 50 minutes, and no check is dropped.
