# CI timing

Measured on a clean clone of commit 32a1ba3 with an empty HOME, on this project's machine with the work pinned to two cores (`taskset -c 0,1`). Each step is the make command in the table, run in order on that clone. The total is one whole run of `.ci/run` on a second clean clone of the same commit, pinned to two other cores (`taskset -c 2,3`) while the steps ran, and it ended with `SIGNOFF OPEN` (every check passed but two items of arcs, a tool row on `signoff/pending`). Four further cores built both blocks and ran the block report, leakage, energy and fanout runs of the same commit at the time. The budgets are the plan's, for ten cells and the block.

| Step | Command | Time on 2 cores | Budget on 2 cores |
|---|---|---|---|
| Python environment | `make .venv/.installed` | 17 s | 1 min |
| Sizing bench (three passes to the fixed point) | `make sizing` | 12 s | 1 min |
| Layout and LEF | `make layout` | 5.4 s | 1 min, with extraction |
| Extracted netlists | `make extracted` | 4.6 s | |
| Characterisation, 7 cells, 2 corners | `make lib` | 9 min 0 s | 13 min for 10 cells |
| Verilog models | `make verilog` | 0.7 s | |
| Routed comparator | `make block` | 41 s | 5 min |
| Unit tests | `make test` (1,032 tests) | 2 min 2 s | 3 min |
| Masters check | `make block-masters` | 0.3 s | |
| Block figures against a second reading | `make block-figures` | 2.1 s | |
| Block testbench (10,372 vectors) | `make block-tb` | 0.5 s | |
| Planted block faults (99 copies) | `make block-faults` | 20 s | 1 min |
| Grid check | `make grid` | 0.7 s | |
| Pin-access check | `make pin-access` | 7.5 s | 1 min |
| Sizing check | `make sizing-check` | 0.7 s | |
| `signoff run`, whole, with its twelve faults | `make signoff` | 1 min 52 s | 6 min |
| Steps above, one after another | | 14 min 46 s | |
| Total | `.ci/run` | 14 min 53 s | 43 min with the power check |

The total is close to the sum of the steps, because each step above starts make and checks its prerequisites afresh, while `make check` does the same once per step. `make verilog` takes a second, because the writer reads the characteriser's slew axis and so imports laygo2. The block fault list has no budget of its own in the plan, which put it at about a minute on two cores, and it takes 20 s.

Characterisation runs two ngspice processes, one per worker, each holding the arcs of one corner, and each reads the models once per cell. The seven cells (20 input pins) take 9 min 0 s, 27 s per pin, where the four central cells (10 pins) took 3 min 14 s on commit 19b115d, 19 s per pin. The four-input cells have more side states to compare and more quiet states to measure for their input energy. On the four central cells (commit 352c259) the tables held 1,078 transients, the input transitions that leave Y unchanged 252, each twice as long because of the toggle ahead of the measured one, the side-state comparison of the two B1 arcs 12 and the load runs 56. That run took 4 min 24 s, where the same cells took 5 min 8 s with 36 processes on commit 020b7fd.

The block takes 41 s on two cores. The routed result on two cores is the same as on four (the same `6_final.def` and `6_final.v`, byte for byte, from the three clean clones of commit 32a1ba3), because the flow's only seed is fixed.

Most of the unit tests' time goes to ngspice (the sizing fixed point, the stack-factor, drive-ratio and fanout-energy hand checks, the steady-toggling check of input energy, the energy run's integrator and options, and the characteriser's run that must fail on a measure, each loading the models once) and to builds run as separate processes, each of which spends about 1.7 s importing laygo2 and the matplotlib it pulls in. Every check of the built block runs as its own make step, so the unit tests need no routed block.

On commit 1bb4a1d the unit tests took 3 min 37 s, 37 s over the plan's 3 minutes, on two cores while six other cores were busy, and the table of that time did not show it. On commit 19b115d they took 2 min 9 s on two pinned cores with 866 tests, and on commit 32a1ba3 they take 2 min 2 s with 1,032, 58 s inside the budget. The block's own tests left them, and no test was dropped to fit.

The twelve faults take 87 s of `signoff run`. Ten of them run one of our own tests or checks on a patched copy, `adder_map` after building the block again in its copy, and two are caught by signoff's lvs and logic.

## Budget for the parts not built yet

The first library of ten cells has 30 input pins. At the 27 s per pin of the seven cells, the three cells still to come (10 pins, with three- and four-input side states) would bring characterisation to about 13.5 minutes on two cores, half a minute past the plan's 13. With the power check (12 minutes) and the rest of the run as measured here (5 min 46 s besides characterisation, with the block, its fault list and signoff's faults), the whole run would come to about 31 minutes, inside the 60 minutes of CI. The plan narrows the tables to 6 by 6 if the measured total on two cores passes 50 minutes, and no check is dropped.
