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

## Testbench

The testbench `benches/fanout4_energy.sp` runs at tt, 1.8 V and 25 C on the combined SKY130 models. Every cell in it is a netlist written by `signoff extract`. The setup is as follows:

- A pulse source (0 to 1.8 V, 100 ps edges, 10 ns period, 50 % duty cycle) drives sky130_fd_sc_hd__inv_1, which drives input A of the cell under test.
- Y drives input A of four copies of the same cell, with their outputs open, and 1 fF to ground.
- Input B of every copy is held at its non-controlling level (1.8 V for a NAND2, 0 V for a NOR2) by a source of its own.
- The cell under test, the driver and the four loads each have their own VPWR source, so the energy is that of the cell under test alone. VPB is tied to the cell's VPWR and VNB to ground.
- The first period settles. The second is measured in two halves of 5 ns, the rising half from 10 to 15 ns (Y rises at 12.5 ns) and the falling half from 15 to 20 ns (Y falls at 17.5 ns). The energy of a half is 1.8 V times the charge drawn from the VPWR source of the cell under test over it.
- Leakage is the mean supply current over the last 1 ns before each input edge (11.5 to 12.5 ns with Y low, 16.5 to 17.5 ns with Y high). The mean of the two, times 5 ns, is removed from each half.
- The time step is at most 2 ps (`tran 1p 20n 0 2p`), on one thread.

Note that the quiet currents are up to 7 nA, while a DC operating point of each cell alone draws under 10 pA at either level. The rest is charge still settling below threshold at the end of each half, and it is removed with the leakage. The removal takes at most 0.09 fJ (0.2 %) off a figure.

`python -m wellsized.fanout_energy` runs the deck once per cell, each in its own folder under `build/fanout_energy/`, and rewrites the include, model and cell lines in a run copy. It stops with an error on a missing or garbled netlist, an ngspice error, a time-out of 120 s, a value that ngspice did not print, or an output more than 1 % of VDD from its rail at either input edge.

## Hand check

An extra 20 fF on Y must add 20 fF x (1.8 V)^2 = 64.8 fJ per cycle, all of it in the rising half. The tests in `tests/test_fanout_energy.py` run we_nand2_1 with 1 fF and with 21 fF. They hold the differences per cycle and in the rising half to 64.8 fJ within 2 %, and the difference in the falling half to under 2 % of 64.8 fJ. At commit 4514fa4 the cycle grew by 64.85 fJ, of which 64.61 fJ fell in the rising half and 0.24 fJ in the falling half.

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

DIR holds the netlists that `signoff extract signoff/wegates.toml we_nand2_1 we_nor2_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1` writes on commit 4be5819.
