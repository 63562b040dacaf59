# CI timing

Measured on a clean clone of commit af600b6 with an empty HOME, on this project's machine with the work pinned to two cores (`taskset -c 0,1`). Each step is the make command in the table, run in order on that clone. The total is one whole run of `.ci/run` on a second clean clone of the same commit, pinned to two other cores (`taskset -c 2,3`) while the steps ran, and it ended with `SIGNOFF OPEN` (every check passed but two items of arcs, a tool row on `signoff/pending`). The other four cores were idle. The budgets are the plan's, for ten cells and the block.

| Step | Command | Time on 2 cores | Budget on 2 cores |
|---|---|---|---|
| Python environment | `make .venv/.installed` | 32 s | 1 min |
| Sizing bench (three passes to the fixed point) | `make sizing` | 28 s | 1 min |
| Layout and LEF | `make layout` | 12 s | 1 min, with extraction |
| Extracted netlists | `make extracted` | 8.0 s | |
| Characterisation, 7 cells, 2 corners | `make lib` | 14 min 5 s | 13 min for 10 cells |
| Verilog models | `make verilog` | 1.6 s | |
| Routed comparator | `make block` | 1 min 27 s | 5 min |
| Unit tests | `make test` (1,054 tests) | 4 min 0 s | 3 min |
| Masters check | `make block-masters` | 0.3 s | |
| Block figures against a second reading | `make block-figures` | 3.3 s | |
| Block testbench (10,372 vectors) | `make block-tb` | 1.4 s | |
| Planted block faults (99 copies) | `make block-faults` | 33 s | 1 min |
| Grid check | `make grid` | 0.9 s | |
| Pin-access check | `make pin-access` | 11 s | 1 min |
| Sizing check | `make sizing-check` | 1.6 s | |
| `signoff run`, whole, with its twelve faults | `make signoff` | 4 min 7 s | 6 min |
| Steps above, one after another | | 25 min 50 s | |
| Total | `.ci/run` | 26 min 20 s | 43 min with the power check |

The total is close to the sum of the steps, because each step above starts make and checks its prerequisites afresh, while `make check` does the same once per step. `make verilog` takes a second, because the writer reads the characteriser's slew axis and so imports laygo2. The block fault list has no budget of its own in the plan, which put it at about a minute on two cores, and it takes 33 s.

Characterisation runs two ngspice processes, one per worker, each holding the arcs of one corner, and each reads the models once per cell. Every switching run is one input edge from the DC operating point, so each corner's queue holds 2,600 transients of one window, besides the 420 quiet runs of four windows that measure input energy. The seven cells (20 input pins) take 14 min 5 s, 42 s per pin.

Every step took longer than in the measurement of commit 32a1ba3 (the sizing bench 28 s against 12 s, the block 1 min 27 s against 41 s). In the same hour and on two pinned cores, `make lib` of commit 91fa7ba, whose switching runs took both edges in one transient, took 15 min 38 s, while its unit tests took 4 min 30 s on two other cores. The one-edge runs do not make characterisation slower.

The block takes 1 min 27 s on two cores. Four clean clones of commit af600b6, each built on two cores, gave the same `6_final.def` and `6_final.v` byte for byte, because the flow's only seed is fixed.

Most of the unit tests' time goes to ngspice (the sizing fixed point, the stack-factor, drive-ratio and fanout-energy hand checks, the steady-toggling check of input energy, the rising entries from the DC state, the energy run's integrator and options, and the characteriser's run that must fail on a measure, each loading the models once) and to builds run as separate processes, each of which spends about 1.7 s importing laygo2 and the matplotlib it pulls in. Every check of the built block runs as its own make step, so the unit tests need no routed block.

The unit tests take 4 min 0 s, a minute over the plan's 3 minutes. On commit 32a1ba3 they took 2 min 2 s, and those of commit 91fa7ba took 4 min 30 s in the same hour as this run. The rising entries from the DC state add two ngspice runs of about 10 s each. No test was dropped to fit.

The twelve faults take 202 s of `signoff run`. Ten of them run one of our own tests or checks on a patched copy, `adder_map` after building the block again in its copy, and two are caught by signoff's lvs and logic.

## Budget for the parts not built yet

The first library of ten cells has 30 input pins. At the 42 s per pin of the seven cells measured here, the three cells still to come (10 pins, with three- and four-input side states) would bring characterisation to about 21 minutes on two cores, 8 minutes past the plan's 13. With the power check (12 minutes) and the rest of the run as measured here (12 min 15 s besides characterisation, with the block, its fault list and signoff's faults), the whole run would come to about 45 minutes, inside the 60 minutes of CI. The plan narrows the tables to 6 by 6 if the measured total on two cores passes 50 minutes, and no check is dropped.
