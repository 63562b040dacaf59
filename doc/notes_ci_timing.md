# CI timing

Measured on a clean clone of commit 19b115d with an empty HOME, on this project's machine with the work pinned to two cores (`taskset -c 0,1`). Each step is the make command in the table, run in order on that clone. The total is one whole run of `.ci/run` on a second clean clone of the same commit, pinned to two other cores (`taskset -c 2,3`) while the steps ran, and it passed with `SIGNOFF PASS`. Four further cores ran the block energy run of the same commit at the time. The budgets are the plan's, for ten cells and the block.

| Step | Command | Time on 2 cores | Budget on 2 cores |
|---|---|---|---|
| Python environment | `make .venv/.installed` | 20 s | 1 min |
| Sizing bench (three passes to the fixed point) | `make sizing` | 17 s | 1 min |
| Layout and LEF | `make layout` | 3.3 s | 1 min, with extraction |
| Extracted netlists | `make extracted` | 3.2 s | |
| Characterisation, 4 cells, 2 corners | `make lib` | 3 min 14 s | 13 min for 10 cells |
| Verilog models | `make verilog` | 1.1 s | |
| Routed comparator | `make block` | 48 s | 5 min |
| Unit tests | `make test` (866 tests) | 2 min 9 s | 3 min |
| Masters check | `make block-masters` | 0.3 s | |
| Block figures against a second reading | `make block-figures` | 2.6 s | |
| Block testbench (10,372 vectors) | `make block-tb` | 0.5 s | |
| Planted block faults (108 copies) | `make block-faults` | 27 s | 1 min |
| Grid check | `make grid` | 1.1 s | |
| Pin-access check | `make pin-access` | 5.0 s | 1 min |
| `signoff run`, whole, with its eleven faults | `make signoff` | 2 min 14 s | 6 min |
| Steps above, one after another | | 9 min 46 s | |
| Total | `.ci/run` | 9 min 50 s | 43 min with the power check |

The total is close to the sum of the steps, because each step above starts make and checks its prerequisites afresh, while `make check` does the same once per step. `make verilog` takes a second, because the writer reads the characteriser's slew axis and so imports laygo2. The block fault list has no budget of its own in the plan, which put it at about a minute on two cores, and it takes 27 s.

Characterisation runs two ngspice processes, one per worker, each holding the arcs of one corner. Each reads the models four times, once per cell. Every transient holds a rising and a falling input edge. The tables hold 1,078 transients (20 tables of 49 points, and 49 more for B1 of we_oai21_1 at each corner, whose rising and falling outputs are slowest in different side states). The input transitions that leave Y unchanged hold 252, each now twice as long because of the toggle ahead of the measured one. The side-state comparison of the two B1 arcs holds 12, and the load runs hold 56, 28 at each corner. The run took 4 min 24 s on commit 352c259, where the same cells took 5 min 8 s with 36 processes on commit 020b7fd. The 28 model reads saved (about 4 minutes of CPU time, 2 minutes on two cores) are partly spent again on the toggles ahead of the quiet runs and the load runs at ss.

The block takes 48 s on two cores, of which the flow's own summary gives 18 s to its steps. The routed result on two cores is the same as on eight (the same 1,291 um of wire and the same database hashes after routing), because the flow's only seed is fixed.

Most of the unit tests' time goes to ngspice (the sizing fixed point, the stack-factor, drive-ratio and fanout-energy hand checks, the steady-toggling check of input energy, the energy run's integrator and options, and the characteriser's run that must fail on a measure, each loading the models once) and to builds run as separate processes, each of which spends about 1.7 s importing laygo2 and the matplotlib it pulls in. Every check of the built block runs as its own make step, so the unit tests need no routed block.

On commit 1bb4a1d the unit tests took 3 min 37 s, 37 s over the plan's 3 minutes, on two cores while six other cores were busy, and the table of that time did not show it. On commit 19b115d they take 2 min 9 s on two pinned cores, 51 s inside the budget, with 866 tests where commit 8e6c4d3 had 541. The block's own tests left them, and no test was dropped to fit.

The eleven faults take 111 s of `signoff run`. Eight of them run one of our own tests on a patched copy, and `adder_map` first builds the block again in its copy.

## Budget for the parts not built yet

The four central cells (10 input pins) took 4 to 5 minutes to characterise on two cores on earlier commits, and 3 min 14 s on commit 19b115d. The first library of ten cells has 30 input pins, and its three- and four-input cells have more side states to compare, so at the slower rate per pin it needs about 13 minutes, the plan's figure, and more for the extra side states. With that, the power check (12 minutes) and the rest of the run as measured here (6 min 31 s besides characterisation, with the block, its fault list and signoff's faults), the whole run would come to about 32 minutes, inside the 60 minutes of CI. The plan narrows the tables to 6 by 6 if the measured total on two cores passes 50 minutes, and no check is dropped.
