# Characterisation

`python -m wellsized.characterise` (`make lib`) writes `build/lib/wellsized__tt_025C_1v80.lib` and `build/lib/wellsized__ss_100C_1v60.lib` from ngspice runs on the netlists that `signoff extract` writes in `build/extracted/`, with the combined SKY130 models. The corners come from the `[[corner]]` list of `signoff/wegates.limits.toml`. The corners, the input ramp, the thresholds and the slew axis are given in the README under "Characterisation". VPB shares the VPWR source and VNB is ground, so the supply current includes the well taps.

Every delay, transition and output power entry comes from a run of one input edge that starts at the DC operating point, with the input at its level before the edge and the side inputs held, so the tables describe a cell that has been idle. The load runs and the side-state comparison start the same way. Only the input-pin energy starts after a toggle (see "Internal power"). A unit test re-simulates the first cell_rise and rise_transition entries of A1 of we_aoi22_1 and we_aoi21_1 and of B1 of we_oai22_1 at both corners in a deck of its own, from the DC state in the side state that the table sweeps, and requires each table entry within 5% or 2 ps. These arcs have an inner PMOS node that Y charges through a side input's PMOS, so their rising output is the slowest to settle.

## Loads

The loads run geometrically from 0.5 fF to the cell's largest load at that corner, which is the load at which the slowest output edge of any arc and side state reaches a 1.5 ns slew at an input slew of 0.1225 ns. It is extrapolated linearly from runs at 10 and 40 fF at the same corner, and written as the output's max_capacitance, so every corner has its own load index, as the kit's Liberty files do.

| Cell | Largest load at tt (fF) | at ss (fF) | Kit cell | Kit max_capacitance at tt (fF) | at ss (fF) |
|---|---|---|---|---|---|
| we_nand2_1 | 58.2 | 36.2 | nand2_1 | 166.6 | 93.4 |
| we_nor2_1 | 59.7 | 41.1 | nor2_1 | 86.1 | 50.4 |
| we_aoi21_1 | 58.6 | 40.0 | a21oi_1 | 74.2 | 44.9 |
| we_oai21_1 | 56.1 | 34.0 | o21ai_1 | 80.6 | 47.6 |
| we_aoi22_1 | 57.2 | 38.6 | a22oi_1 | 88.8 | 55.9 |
| we_oai22_1 | 55.6 | 36.8 | o22ai_1 | 73.3 | 43.0 |
| we_nand2_2 | 116.2 | 72.3 | nand2_2 | 295.7 | 184.0 |

Our loads are from `make lib` on a clean clone of commit af600b6, which wrote the committed Liberty files byte for byte, and the kit's from its tt and ss Liberty files. Our PMOS devices are the narrowest modelled width, so the rising output limits every cell. A unit test reads both committed files and checks that the slowest output slew at max_capacitance and the mid slew lies within 2% of 1.5 ns. It misses on we_oai21_1 and we_oai22_1 at ss (1.465 and 1.456 ns), which are listed on `signoff/pending`. In both the table sweeps the side state slowest in delay, while the load fit is set by another state whose slew is larger at the same load.

## Side states

Every arc is characterised in the slowest side state that lets its input switch Y. The side states are compared at the mid-table point (0.1225 ns, fourth load), separately for the rising and the falling output, and only the slowest is swept over the whole table. Of the four central cells only B1 of we_aoi21_1 and of we_oai21_1 has more than one such state, and the four-input cells have more. In we_oai21_1 the falling output is slowest with A1=1, A2=0 and the rising output with A1=1, A2=1, where only the B1 PMOS pulls Y up, so both states are swept (`make lib` on a clean clone of commit af600b6, both corners). Input capacitance is charge over swing, from the input source in the mid-table run of each input edge, in the state swept for the output edge that it makes.

## Internal power

Internal power follows the kit's convention, which the Liberty header states. Each output entry is the energy drawn from VPWR during the event less half of C_L VDD^2, so falling-output entries are mostly negative. Input pins carry the energy of a transition that leaves Y unchanged, over the seven slews, in the quiet side state that draws most at the mid slew. Leakage is subtracted from every energy, as the mean of the DC leakage of the states before and after the event over the run's window.

Input-pin energy is measured from a steady state. Each quiet run toggles its input once, rise and fall, before the two edges it measures, because a node that the side state cuts off keeps the charge that the last edge left. In we_nand2_1 with A = 0, n1 lies between the two NMOS devices and is cut off while B is low, so its level depends on the last edge of B. A unit test simulates B toggling ten times with A = 0 in a deck of its own and requires the Liberty's rise plus fall entries of B at the mid slew to match the last cycle's energy within 0.1 fJ. That deck gives 0.004 fJ per cycle. The committed tt Liberty gives 0.033 fJ, and the tt Liberty of commit f1c0403, whose quiet runs started from the DC operating point, gave 0.960 fJ. The same test runs B of we_nand2_2, whose n1 carries three contacts and a met1 bar. signoff's arcs check takes an input's energy from a run that starts at the DC state. On B of we_nand2_2 it finds 3.14 fJ at tt against our 0.10 fJ, past its factor of 1.35, while on B of we_nand2_1 the gap (0.95 fJ against 0.03 fJ) stays inside what it passes. The kit's nand2_2 gives 2.8 fJ rise plus fall on its input next to Y, close to signoff's figure. The item stays open on `signoff/pending` as a tool row, and the steady-toggling test stands in for it.

A cell that toggles every few nanoseconds differs from the tables on both output edges, because an inner node does not return to its DC level between edges. In a scratch run (a script on the tree of commit af600b6, not committed) every table point of every arc at both corners was run again with one full toggle of the input ahead of the measured edge, one window earlier, in the state that the table sweeps. Of 3,920 rising-output entries 144 moved by more than 5% and 2 ps, and of 3,920 falling-output entries 222. No delay came out slower than its table by more than 0.1 ps. The largest rising-output change is in cell_rise of A1 of we_aoi22_1 at ss, 8.9% faster at the first slew and load (174.0 to 158.6 ps) and 36.5 ps faster at the slowest slew. The largest falling-output change is in cell_fall of A of we_nand2_2, whose n1 lies between the two NMOS devices, 20.4 ps faster at ss at the slowest slew and the smallest load (135.1 to 114.8 ps). Transitions move both ways, up to 10.5% slower on a rising output (rise_transition of A1 of we_aoi22_1 at ss) and 13.4% on a falling one (fall_transition of A of we_nand2_2 at ss).

## Leakage

Leakage is a DC operating point for every input state, at gmin 1e-15 S and abstol 1e-15 A, because the default abstol of 1 pA is as large as the leakage. Each leakage_power group gives one state in its `when`. cell_leakage_power is the worst state, as the specification asks, where sky130_fd_sc_hd gives the mean of its states (nand2_1 at tt: 0.00211796 nW, the mean of four). The Liberty header says so. A user comparing cell_leakage_power of our cells with the kit's compares a worst state with a mean.

## ngspice sessions

ngspice runs in pipe mode (`ngspice -p`), so that a process keeps its circuit and models while the characteriser sends it one block of commands after another, each with every point of one step in a `.control`-style list. The steps of one cell and corner are leakage, the two load runs, the side-state comparison of each arc and each arc's tables, and the characteriser decides between them. The arcs of every corner are laid out by corner, cell and pin and cut into one queue per worker, each of neighbouring arcs with a near-equal count of transients. A worker runs one process per corner that its queue holds, and sources a cell's circuit once when its queue reaches that cell, so a process reads the models once for each cell it holds. The leakage and loads of a cell and corner are made by the first queue that reaches them and shared with any other. A circuit cannot hold two cells without cost: in a scratch run the per-transient time of a kit nand2_1 grew from 0.4 s alone to 1.5 s with three idle cells beside it, and sourcing a second circuit reads the models again. Each process sets `num_threads=1`, because ngspice starts two OpenMP threads otherwise and ignores OMP_NUM_THREADS. A block's commands are written from a thread of their own, because a block's output can fill the pipe before ngspice has read the commands. Each block writes its commands and output to its own log under `build/char/CORNER/CELL/`. A failed measure, an error line from ngspice, an ngspice exit, an output that has not settled to within 1% of VDD at the end of a window, or a missing extracted netlist stops the run with one line naming the block and its log, and no Liberty file is written.

Each switching run is one input edge, so an arc's table is 98 transients, one per output edge and table point, besides the quiet runs. With two workers the queues are the tt and the ss arcs (2,600 estimated transients each), and the run reads the models 14 times. With eight workers it reads them 18 times. The Liberty files do not depend on the cut. On commit af600b6 the files of `make lib` on two pinned cores and those of a run with one arc per process (`--jobs 40`, 40 processes, 338 s on four cores) are the same byte for byte as the committed ones.

## Time step

The largest time step is 1/40 of the input ramp, between 0.2 and 5 ps, and the window after each ramp is 0.5 ns plus seven expected output slews. On the whole tables of B1 of we_aoi21_1 and A of we_nor2_1 at tt, a run with an about fivefold tighter step (1/200 of the ramp, between 0.05 and 1 ps) moved no delay by more than 0.04 of signoff's arc tolerance (5% or 2 ps), no slew by more than 0.15 of it, and no power entry by more than 0.007 fJ. Both runs were scratch runs of `characterise_arc` with the step constants changed, on the tree of commit 3dd3c22, and are not committed.

## Verilog models

`python -m wellsized.verilog` (`make verilog`) writes `build/verilog/CELL.v` for every cell from the committed `lib/wellsized__tt_025C_1v80.lib`, so that a Liberty figure that moves within rebuilt's 1% cannot change the Verilog. `assign Y` is the output's Liberty function. The `specify` block has one path per arc, whose rise and fall delays are cell_rise and cell_fall at the fourth input slew (0.1225 ns) and the fourth load of the tt table, copied as the Liberty file writes them. The supply pins are ports only when `USE_POWER_PINS` is defined, as in sky130_fd_sc_hd.

The writer refuses a Liberty file, with one line naming the file, line, cell, arc and table, and writes no model, when a cell_rise or cell_fall table has no index_1 or index_2, an index that is not seven increasing numbers, a fourth slew other than the characteriser's 0.1224745 ns, a last load other than the output's max_capacitance, or an entry that is not a finite number. The copied entry must also be a real that Verilog accepts as written.

| Port | Direction | Present |
|---|---|---|
| Y | output | always |
| A, B or A1, A2, B1 | input | always |
| VPWR, VGND, VPB, VNB | inout | with `USE_POWER_PINS` |
