# Compact cell template

The cell template now puts the gates on their own contacted pitch of 0.43 um rather than one to a 0.46 um site, and a short li1 jog takes a gate contact that lies off its track to its pin. we_nand2_1 and we_nor2_1 come down from 4 sites (1.84 um) to the kit's 3 sites (1.38 um), and their parallel devices now share one drain on Y. This note compares both cells before and after the change with the nearest kit cells, on width, wiring capacitance and energy at fanout four.

## Results

Width is in unithd sites of 0.46 um. wiring_fF is signoff's figure for our cells. It equals the total of the Cw capacitors in the netlist that `signoff extract` writes, and the kit's rows give that total. Energy per cycle is taken from the testbench below, with leakage removed.

### NAND2

| Cell | Width (sites) | wiring_fF | Energy per cycle (fJ) |
|---|---|---|---|
| we_nand2_1, before | 4 | 2.18263 | 35.57 |
| we_nand2_1, after | 3 | 1.84255 | 35.16 |
| sky130_fd_sc_hd__nand2_1 | 3 | 1.97431 | 43.67 |

### NOR2

| Cell | Width (sites) | wiring_fF | Energy per cycle (fJ) |
|---|---|---|---|
| we_nor2_1, before | 4 | 2.16201 | 37.70 |
| we_nor2_1, after | 3 | 1.83505 | 37.32 |
| sky130_fd_sc_hd__nor2_1 | 3 | 1.91705 | 46.07 |

We read the figures as follows:

- The compact template takes a quarter off the area of both cells, 0.34 fF (NAND2) and 0.33 fF (NOR2) off the wiring capacitance, and about 1 % off the energy per cycle (35.57 to 35.16 fJ, and 37.70 to 37.32 fJ). Most of the energy charges the four load inputs, which the template does not change.
- Our wiring capacitance is now 0.13 fF (NAND2) and 0.08 fF (NOR2) below the kit's, where it was 0.21 fF and 0.24 fF above it on a cell one site wider.
- Against the kit, we_nand2_1 draws 19.5 % less energy per cycle than nand2_1, and we_nor2_1 19.0 % less than nor2_1. Almost all of the energy is drawn in the rising half, where Y charges four load inputs. Input A of we_nand2_1 has 1.075 um of gate width and that of we_nor2_1 1.265 um, against 1.65 um on both kit cells.
- In we_nand2_1 input A drives the NMOS next to VGND and B the one next to Y. The kit's nand2_1 has them the other way round. With B held high, our stack node is charged at every rising output and discharged at every falling one, while the kit's stays at VGND. Our figure includes that charge.

## Three-input cells

we_aoi21_1 and we_oai21_1 stay at 4 sites (1.84 um), as wide as the kit's a21oi_1 and o21ai_1. From commit 5dc2491 their inner nets (p1 of we_aoi21_1, n1 of we_oai21_1) are joined on li1, where commit 9e006a7 joined them with a met1 bar. At 5dc2491 the generator kept the first row plan that routed, which took the Y strip of we_aoi21_1 through the gap between A1 and A2 and round the p1 lane. From commit 3c92365 it keeps the routed row plan with the least li1 on Y, which puts that strip back beside B1. we_oai21_1 is the same at both commits. The devices are the same in every netlist. Here wiring_fF is the total of the Cw capacitors in each netlist from `signoff extract`, and the energy per cycle comes from the testbench below with A1 switching.

### AOI21

| Cell | Width (sites) | wiring_fF | Energy per cycle (fJ) |
|---|---|---|---|
| we_aoi21_1, before (met1 join) | 4 | 2.53122 | 44.39 |
| we_aoi21_1, li1 join, first plan found | 4 | 2.47095 | 45.78 |
| we_aoi21_1, after (li1 join, least li1 on Y) | 4 | 2.34327 | 44.19 |
| sky130_fd_sc_hd__a21oi_1 | 4 | 2.59017 | 50.09 |

### OAI21

| Cell | Width (sites) | wiring_fF | Energy per cycle (fJ) |
|---|---|---|---|
| we_oai21_1, before | 4 | 2.56854 | 43.56 |
| we_oai21_1, after | 4 | 2.44602 | 43.33 |
| sky130_fd_sc_hd__o21ai_1 | 4 | 2.60474 | 48.55 |

We read the figures as follows:

- On we_oai21_1 the li1 join takes 0.12 fF off the wiring capacitance and 0.23 fJ (0.5 %) off the energy per cycle. The Cw capacitors on n1 drop from 0.379 to 0.250 fF.
- With the first plan found, the li1 join took 0.06 fF off the wiring capacitance of we_aoi21_1 but added 1.39 fJ (3.1 %) to the energy per cycle. Its netlist shows capacitance moving from p1 to the nets that switch in this testbench. The Cw capacitors on p1 dropped from 0.391 to 0.229 fF, while those on Y grew from 0.386 to 0.568 fF (0.042 to 0.106 fF between A1 and Y alone) and those on A1 from 0.355 to 0.380 fF. The total wiring_fF therefore does not predict the energy of this cell, and this run is why the generator now ranks its row plans on the li1 of Y.
- With the least li1 on Y, we_aoi21_1 has 0.19 fF less wiring capacitance than before the change and draws 0.20 fJ (0.5 %) less per cycle.
- Both cells stay below the kit on wiring capacitance, we_aoi21_1 by 0.25 fF and we_oai21_1 by 0.16 fF. we_aoi21_1 now draws 11.8 % less energy per cycle than a21oi_1 (11.4 % before the change), and we_oai21_1 10.8 % less than o21ai_1 (10.3 % before). Input A1 has 1.5 um of gate width on both our cells, against 1.65 um on both kit cells.

## Second-stage cells

we_aoi22_1, we_oai22_1 and we_nand2_2 are drawn with equal strips, as the note "Cell template and generator" describes in its section "Second-stage cells with equal strips". Each of them joins one inner net on a met1 bar (p1 of we_aoi22_1, n1 of we_oai22_1 and of we_nand2_2). wiring_fF is the total of the Cw capacitors in each netlist from `signoff extract`. The energy per cycle comes from the testbench below with A1 (or A) switching.

### AOI22

| Cell | Width (sites) | wiring_fF | Energy per cycle (fJ) |
|---|---|---|---|
| we_aoi22_1 | 6 | 3.42071 | 48.36 |
| sky130_fd_sc_hd__a22oi_1 | 6 | 3.63056 | 55.68 |

### OAI22

| Cell | Width (sites) | wiring_fF | Energy per cycle (fJ) |
|---|---|---|---|
| we_oai22_1 | 6 | 3.48375 | 50.79 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 3.24686 | 53.13 |

### NAND2, double drive

| Cell | Width (sites) | wiring_fF | Energy per cycle (fJ) |
|---|---|---|---|
| we_nand2_2 | 5 | 3.16758 | 62.88 |
| sky130_fd_sc_hd__nand2_2 | 5 | 3.12613 | 80.25 |

We read the figures as follows:

- we_aoi22_1 draws 13.1 % less energy per cycle than a22oi_1 at the same width, with 0.21 fF less wiring capacitance. Y carries 0.42 um2 of drain diffusion against 0.86 um2 on the kit cell, and its Cw capacitors add up to 0.42 fF against 1.19 fF. p1 follows Y in this testbench, and its met1 bar gives it 0.70 fF of Cw against 0.37 fF on the kit's net.
- we_oai22_1 is one site wider than o22ai_1, has 0.24 fF more wiring capacitance and draws 4.4 % less energy per cycle, less than half the margin of we_oai21_1. With B1 and B2 high, n1 follows Y. n1 carries 0.68 fF of Cw against 0.51 fF on the kit's net, and Y carries 0.76 um2 of drain diffusion against 0.65 um2. Input A1 has 1.5 um of gate width on both our four-input cells, against 1.65 um on both kit cells.
- we_nand2_2 draws 21.6 % less energy per cycle than nand2_2 at the same width, with 0.04 fF more wiring capacitance. Input A has 2.15 um of gate width against 3.3 um.
- As in we_nand2_1, input A of we_nand2_2 drives the NMOS next to VGND. With B held high, n1 is charged at every rising output, while the kit's nand2_2 has B next to VGND and its inner net stays at VGND. The met1 bar gives n1 0.58 fF of Cw (0.35 fF of it to VGND), against 0.015 fF in we_nand2_1, and our figure includes that charge. With B switching instead, the kit cell's inner net would toggle and ours would not. That case was not run.

## Testbench

The testbench `benches/fanout4_energy.sp` runs at tt, 1.8 V and 25 C on the combined SKY130 models. Every cell in it is a netlist written by `signoff extract`. The setup is as follows:

- A pulse source (0 to 1.8 V, 100 ps edges, 10 ns period, 50 % duty cycle) drives sky130_fd_sc_hd__inv_1, which drives the switching input of the cell under test (A, or A1 on a three-input cell).
- Y drives the switching input of four copies of the same cell, with their outputs open, and 1 fF to ground.
- Input B of a two-input cell is held at its non-controlling level (1.8 V for a NAND2, 0 V for a NOR2) by a source of its own, on every copy.
- On a three-input cell, A2 and B1 of every copy are held by a source each, at the levels that let A1 switch Y. These are A2 = 1.8 V and B1 = 0 V for an AOI21, and A2 = 0 V and B1 = 1.8 V for an OAI21.
- On a four-input cell, A2, B1 and B2 of every copy are held by a source each, at A2 = 1.8 V and B1 = B2 = 0 V for an AOI22, and A2 = 0 V and B1 = B2 = 1.8 V for an OAI22. B1 and B2 are held at one level so that their series stack is off whole, and its inner net does not switch whichever of the two stands next to Y.
- The cell under test, the driver and the four loads each have their own VPWR source, so the energy is that of the cell under test alone. VPB is tied to the cell's VPWR and VNB to ground.
- The first period settles. The second is measured in two halves of 5 ns, the rising half from 10 to 15 ns (Y rises at 12.5 ns) and the falling half from 15 to 20 ns (Y falls at 17.5 ns). The energy of a half is 1.8 V times the charge drawn from the VPWR source of the cell under test over it.
- Leakage is the mean supply current over the last 1 ns before each input edge (11.5 to 12.5 ns with Y low, 16.5 to 17.5 ns with Y high). The mean of the two, times 5 ns, is removed from each half.
- The time step is at most 2 ps (`tran 1p 20n 0 2p`), on one thread.

Note that the quiet currents of the two-input cells are up to 7 nA, while a DC operating point of each of these cells alone draws under 10 pA at either level. The rest is charge still settling below threshold at the end of each half, and it is removed with the leakage. The removal takes at most 0.09 fJ (0.2 %) off a two-input figure. The three-input cells show quiet currents up to 16 nA (o21ai_1), and the removal takes at most 0.20 fJ (0.4 %) off their figures.

`python -m wellsized.fanout_energy` runs the deck once per cell, each in its own folder under `build/fanout_energy/`, and rewrites the include, model and cell lines and the held levels in a run copy. It knows NAND2, NOR2, AOI21, OAI21, AOI22 and OAI22 cells of any drive strength by name, and checks the held levels against the logic function before a run. It stops with an error on a cell of any other function, held levels that do not let the switching input drive Y, a missing or garbled netlist, ports that are not in the kit's order, an ngspice error, a time-out of 120 s, a value that ngspice did not print, or an output more than 1 % of VDD from its rail at either input edge.

## Hand check

An extra 20 fF on Y must add 20 fF x (1.8 V)^2 = 64.8 fJ per cycle, all of it in the rising half. The tests in `tests/test_fanout_energy.py` run we_nand2_1 with 1 fF and with 21 fF. They hold the differences per cycle and in the rising half to 64.8 fJ within 2 %, and the difference in the falling half to under 2 % of 64.8 fJ. At commit 4514fa4 the cycle grew by 64.85 fJ, of which 64.61 fJ fell in the rising half and 0.24 fJ in the falling half.

The same tests run we_aoi21_1 with its three-input setup and hold it to the same limits. On the tree of commit 5dc2491 with the extended testbench, that pair of runs grew the cycle by 64.97 fJ, 64.62 fJ in the rising half and 0.35 fJ in the falling half.

## Runs

| Figure | Run |
|---|---|
| Width, before | `python -m wellsized.build` through `make` on commit 4be5819, 1.84 um for both cells |
| Width, kit | SIZE in the kit's LEF, 1.38 um for both cells |
| wiring_fF, before | `signoff run signoff/wegates.toml` on commit 4be5819, figure CELL.wiring_fF of its report |
| wiring_fF, kit | the Cw capacitors summed over the kit cell's netlist from `signoff extract` on commit 4be5819 (the same sum over our netlists gives the before figures exactly) |
| Energy per cycle, before and kit | `.venv/bin/python -m wellsized.fanout_energy --extracted DIR we_nand2_1 we_nor2_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1` at commit 4514fa4 |
| Width, after | `python -m wellsized.build` through `make` on commit 2a44510, 1.38 um for both cells |
| wiring_fF, after | `signoff run signoff/wegates.toml` on commit 2a44510, figure CELL.wiring_fF of its report |
| Energy per cycle, after | `make fanout-energy` on commit 2a44510 (the kit rows repeat to the digit) |
| Width, AOI21 and OAI21, before | `.venv/bin/python -m wellsized.build we_aoi21_1 we_oai21_1` in a worktree of commit 9e006a7 (WORKTREE below), 1.84 um for both cells |
| Width, AOI21 and OAI21, after | `python -m wellsized.build` through `make` on commits 5dc2491 and 3c92365, 1.84 um for both cells |
| Width, a21oi_1 and o21ai_1 | SIZE in the kit's LEF, 1.84 um for both cells |
| wiring_fF, AOI21 and OAI21, before | the Cw capacitors summed over the netlists from `signoff extract signoff/wegates.toml we_aoi21_1 we_oai21_1` in that worktree, after the build above |
| wiring_fF, AOI21 first plan found | the Cw capacitors summed over the netlist from `signoff extract signoff/wegates.toml we_aoi21_1` on the tree of commit 5dc2491 with the extended bench, which held uncommitted code |
| wiring_fF, AOI21 and OAI21 after, and kit | the Cw capacitors summed over the netlists that `make fanout-energy` extracts on commit 19b115d (the same sum over its we_nand2_1 netlist gives 1.84255, the after figure above) |
| Energy per cycle, AOI21 and OAI21, before | `signoff extract signoff/wegates.toml sky130_fd_sc_hd__inv_1` in the worktree for the driver (identical to the one on 5dc2491), then `.venv/bin/python -m wellsized.fanout_energy --extracted WORKTREE/build/extracted we_aoi21_1 we_oai21_1` from the tree of commit 5dc2491 with the extended bench, which held uncommitted code |
| Energy per cycle, AOI21 first plan found | `.venv/bin/python -m wellsized.fanout_energy we_aoi21_1` on the tree of commit 5dc2491 with the extended bench, which held uncommitted code, on the netlist of the wiring_fF row above |
| Energy per cycle, AOI21 and OAI21 after, and kit | `make fanout-energy` on commit 19b115d, on a clean clone |
| Width, second-stage cells | `python -m wellsized.build` through `make` on commit 549ee5f, 2.76 um (we_aoi22_1, we_oai22_1) and 2.30 um (we_nand2_2) |
| Width, a22oi_1, o22ai_1 and nand2_2 | SIZE in the kit's LEF, 2.76, 2.30 and 2.30 um |
| wiring_fF, second-stage cells and kit | the Cw capacitors summed over the netlists that `make fanout-energy` extracts on commit 549ee5f |
| Energy per cycle, second-stage cells and kit | `make fanout-energy` on commit 549ee5f, on a tree with no uncommitted change (the eight earlier rows repeat to the digit), and again on a clean clone of commit 32a1ba3, which repeats every row and every wiring_fF to the digit |

The before and first-plan rows of AOI21 and OAI21 come from layouts that no committed generator draws any more, so no committed tree can repeat them. The after and kit rows were first run on a tree with uncommitted code, and the run of commit 19b115d repeats them to the digit.

DIR holds the netlists that `signoff extract signoff/wegates.toml we_nand2_1 we_nor2_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1` writes on commit 4be5819.
