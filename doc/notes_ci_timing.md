# CI timing

Measured on a clean clone of commit 8e6c4d3 with an empty HOME, on this project's machine with the work pinned to two cores (`taskset -c 0,1`). Each step is the make command in the table, run in order on that clone. The total is one whole run of `.ci/run` on a second clean clone of the same commit, pinned to two other cores (`taskset -c 2,3`) while the steps ran, and it passed. The budgets are the plan's, for ten cells and the block. The block's own steps of `make check` (block-masters, block-tb and block-faults) came after that commit and are not in the table, because they have not been timed on two pinned cores yet.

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

Most of the unit tests' time goes to ngspice (the sizing fixed point, the stack-factor, drive-ratio and fanout-energy hand checks, the steady-toggling check of input energy, and the characteriser's run that must fail on a measure, each loading the models once) and to builds run as separate processes, each of which spends about 1.7 s importing laygo2 and the matplotlib it pulls in. The block's tests (masters, testbench, figures against the DEF and the energy module's own cases) take about 4 s. On commit 8e6c4d3 the tests fit the plan's 3 minutes on two cores with 6 s to spare, so the next tests that simulate must share runs with these.

The unit tests have since overrun their budget. On commit 1bb4a1d, on two cores while six other cores were busy, they took 3 min 37 s, 37 s over the plan's 3 minutes, and the whole run took 16 min 27 s. The table does not show that overrun, because it was measured on commit 8e6c4d3. Whether the tests fit again is known only when the table is measured again on two pinned cores.

The eleven faults take 125 s of `signoff run`. Eight of them run one of our own tests on a patched copy, and `adder_map` first builds the block again in its copy.

## Budget for the parts not built yet

The four central cells (10 input pins) took 4 to 5 minutes to characterise on two cores. The first library of ten cells has 30 input pins, and its three- and four-input cells have more side states to compare, so at the same rate per pin it needs about 13 minutes, the plan's figure, and more for the extra side states. With the power check (12 minutes) and the rest of the run as measured here (7 min 48 s besides characterisation, the block and its fault included), the whole run would come to about 33 minutes, inside the 60 minutes of CI. The plan narrows the tables to 6 by 6 if the measured total on two cores passes 50 minutes, and no check is dropped.
