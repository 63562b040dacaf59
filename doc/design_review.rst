Design review
=============

Two readings of the plan, by readers who had no part in it, worked concrete
cases through it before design work. Each fault below was shown with a failing
case. The table keeps the case, its severity, what we changed, and the
test or run that covers it. A part that a later issue builds says "not built
yet", and its row stays on ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - NMOS widths between 0.655 and 0.84 um cannot be drawn. One finger stops
       at 0.655 um, and two equal fingers fall under the 0.42 um that the
       combined models bin.
     - high
     - The rule table lists the buildable widths. ``wellsized.sizing`` snaps
       each derived width to the nearest one, the narrower on a tie, and the
       generator refuses a finger under 0.42 um. A snap of more than 5% is a
       sizing case and a listed miss.
     - ``tests/test_sizing.py`` (0.655 and 0.66 um, 0.415 and 0.42 um, the tie,
       0.735 um), ``tests/test_generate.py::test_finger_under_042_refused``
       (two fingers of 0.35 um). The sizing check against extracted devices is
       not built yet.
   * - R2
     - ``make`` refreshing committed views would leave ``[[rebuilt]]`` unable
       to fail.
     - high
     - ``make`` and ``make check`` write under ``build/`` only, and
       ``make views`` copies built LEF files over the committed ones. Liberty
       and Verilog follow the same rule when they are built.
     - The ``[[rebuilt]]`` entry for LEF in ``signoff/wegates.toml``. On a
       clone with the pin A rectangle of the committed we_nand2_1 LEF moved by
       0.005 um, ``signoff run --only rebuilt`` failed on that file after
       ``python -m wellsized.build``. The ``[[rebuilt]]`` entries for Liberty
       and Verilog compare ``lib/`` with ``build/lib/`` and ``cells/*/*.v``
       with ``build/verilog/``. On a clone of 3dd3c22 with ``build/`` copied
       from a full build, ``signoff run --only rebuilt`` passed 10 of 10 items.
       With the pin A rectangle of the committed we_nand2_1 LEF moved by
       0.005 um and ``python -m wellsized.build`` run again, it failed on that
       file alone. With the LEF restored and one cell_rise entry of
       we_aoi21_1 in the committed tt Liberty raised by 2.0% (0.2073400 to
       0.2114900 ns), it failed on that entry, and raised by 0.48% (to
       0.2083400 ns) it passed, inside the 1% that rebuilt allows.
   * - R3
     - Swapping A1 and B1 in the gate order is no fault, because any Euler
       order draws the same circuit.
     - high
     - The planted fault swaps the nets on the A1 and B1 gates, so the layout
       computes a different function with the pins in place.
     - The ``[[fault]]`` entry ``a1_b1_swap`` (``tests/faults/a1_b1_swap.patch``),
       which names ``lvs:we_aoi21_1``. The patch exchanges A1 and B1 in both
       the expression and the gate order of the cell's generator, so every
       gate, bar and pin shape stays where it was and only the nets change.
       signoff's faults check reports it caught by lvs. The second entry,
       ``a1_b1_swap_logic``, applies the same patch and names
       ``logic:we_aoi21_1``, which compares the extracted transistors with
       the Verilog model.
   * - R4
     - CI did not fit 60 minutes on two cores.
     - high
     - Slowest side state chosen at one table point, jobs split by arc, the
       kit comparison moved out of CI, the budget set for two cores and
       measured on two pinned cores at every landing.
     - The CI timing table in the README, where characterisation of the four
       central cells at both corners is a row of its own. Only B1 of
       we_aoi21_1 and we_oai21_1 has side states to compare.
   * - R5
     - The power check could not resolve a halved entry with two loads and a
       relative tolerance.
     - medium
     - Every tt entry integrated independently with a tighter step, an
       absolute plus relative tolerance derived from two time steps.
     - Not built yet.
   * - R6
     - The first sizing figures came from saturation currents, not the stated
       effective current.
     - medium
     - r and k_N are measured from effective currents by
       ``benches/drive_ratio.sp``, and snapped by ``wellsized.sizing``. The
       module measures again at each snapped finger until the snap no longer
       moves (three bench runs today), so every k is measured at the finger
       width its depth is drawn with.
     - ``tests/test_sizing.py``: the rule table's widths and figures against
       a fresh bench run, r from two DC points against the bench's figure,
       and each k against a second calculation, in which a deck of single
       devices is swept and the stack is solved by bisection in Python
       (within 0.5%, so a doubled k fails).
   * - R7
     - The sky130hd flow maps the comparator onto the kit's half adders
       despite ``DONT_USE_CELLS``.
     - medium
     - ``ADDER_MAP_FILE`` empty in the block's config, and a test of the
       netlist's masters with a case holding ha_1. The kit's logic cells
       other than inverters and buffers are dont-use from synthesis on, and
       before the floorplan's timing repair too.
     - ``tests/test_block.py``: the masters of the synthesised netlist and of
       the final database of ``make block`` against the allowed set, and
       ``tests/cases/block/half_adder.v``, which must fail. A scratch
       synthesis with the platform's adder map put back gave ten
       sky130_fd_sc_hd__ha_1 among 121 instances, which the check refused,
       and the ``adder_map`` fault of ``signoff/wegates.toml`` plants that
       change in a copy and builds the block again.

Second review
-------------

These cases came from a second reading of the plan and the specification.
Each was checked with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan sized the unit PMOS at r times the unit NMOS, about 1.6 um,
       although the specification sizes for switched capacitance. we_nor2_1
       would carry about 3.4 um of series PMOS.
     - high
     - Both unit devices are 0.42 um. The measured stack factors stay, and r
       is a reported figure only. Every central cell is now drawn with one
       finger per device.
     - The rule table's ``[sizing]`` section and its fresh-bench test. The
       note "Energy-first unit devices", section "NOR2 at fanout one", gives
       the input capacitance, energy and delay of both sizings from
       ``benches/nor2_unit_study.sp``: 9.7 fJ against 23.5 fJ per output
       cycle, 1.55 fF against 4.07 fF of input, and about the same mean delay.
   * - S2
     - The CI budget took 0.25 s per transient where 0.43 s was measured, and
       left out one model load per job. Characterisation would take about 26
       minutes, and CI about 72.
     - high
     - Characterisation is budgeted at 0.43 s per transient plus 9 s of model
       load per job, on two cores, before it is built. If that passes the
       budget, the tables narrow (5 by 5) before any check is dropped.
     - Not built yet; a row on ``signoff/pending``.
   * - S3
     - The LEF carried no antenna data, so a router could not see an antenna
       violation on our inputs.
     - high
     - ``wellsized.lef`` writes ANTENNAGATEAREA on every input and
       ANTENNADIFFAREA on the output, from the drawn gates and diffusion.
     - ``tests/test_generate.py::test_antenna_areas_by_hand`` holds the areas
       to a hand calculation. ``tests/test_antenna_net.py`` routes about
       300 um of met1 to input A of we_nand2_1, and OpenROAD's
       ``check_antennas`` flags it (ratio 1320 against 400 with the three-site cell). The same net on
       a copy of the LEF without the antenna lines is not flagged.
   * - S4
     - ngspice's default gmin (1e-12 S) adds picoamps per junction and can
       decide the worst leakage state.
     - medium
     - The leakage decks of the characteriser and of the leakage check run
       with gmin at 1e-15 S, and the worst state and its value must hold when
       gmin is cut tenfold.
     - Not built yet; a row on ``signoff/pending``.
   * - S5
     - With the first sizing, we_oai21_1 had even finger counts that no gate
       order can put on one unbroken strip.
     - high
     - With S1 every device of we_oai21_1 is one finger, and the order
       (A2, A1, B1) draws it on unbroken strips. The generator refuses an
       order that is no Euler path, and an input whose NMOS and PMOS finger
       counts differ, with a clear error. It draws no diffusion break yet, so
       we_nor3_1 (two PMOS fingers against one NMOS) is still refused.
     - A trial build of we_oai21_1 passed drc, lvs, lef and abutment in
       ``signoff run --only``. ``tests/test_generate.py`` covers the refusals.
       we_nor3_1 and we_aoi211_1 stay on ``signoff/pending``.

Review of the compact template
------------------------------

One reader who had no part in the change read the specification and the
revised plan after we_nand2_1 and we_nor2_1 had landed at four sites. The
change puts the gates on their own contacted pitch, so that a cell reaches
the kit's site count, and widens the grid check to the GDS pin shapes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The kit's site count cannot hold the three-input cells as they are
       sized. As the reader worked it, we_nand3_1 had six NMOS gates in
       series (7 sites against the kit's 4), we_nor3_1 nine PMOS gates and
       we_aoi211_1 twelve. With the snap of R10, we_nor3_1 has six.
     - high
     - A cell is as wide as the fewest sites that hold its gate columns and
       its Y crossing. The kit's count is reached with one finger per input,
       and the README and the datasheet give both widths. A fingered cell
       can need more sites than the kit's, so the rule table states every
       cell's site count, and a cell keeps the kit's count wherever one
       finger per device and a gap for Y allow it.
     - The grid check holds every cell's width to the count that the rule
       table states and prints the kit cell's count beside it.
       ``tests/test_grid.py``: ``test_width_against_stated_sites`` (one site
       more or fewer fails), ``test_central_cells_keep_kit_sites`` and
       ``test_kit_width_reported_not_judged``. As built on commit 4918bcd,
       we_nand2_1 and we_nor2_1 are 3 sites, as the kit's, and we_oai22_1
       is 6 against the kit's 5.
   * - R9
     - Y cannot cross the contact row between three gate contacts on li1
       (0.505 um of room against the 0.51 um that li.1 and twice li.3 need).
     - high
     - The plan's fix was a vertical met1 strap, or a second contact height.
       Working the case in the generator showed a third way. With the outer
       pads pushed to the ends of their room, and the gates set apart by
       the slack of the last site, the gap in the row is at least 0.51 um,
       so Y crosses on li1 and no met1 strap is drawn. The generator searches
       pad positions, slack and strip positions for such a gap.
     - ``tests/test_generate.py::test_three_gates_cross_on_li1``, and
       we_aoi21_1 (``(A2 & A1) | B1``, order B1 A1 A2) and we_oai21_1
       (``B1 & (A1 | A2)``, order B1 A2 A1), whose Y crosses on li1 in the
       whole ``signoff run`` of CI.
   * - R10
     - The snap ignored finger count. The PMOS three-stack snapped to
       3 x 0.425 um rather than 2 x 0.645 um, adding a third of drain
       diffusion on Y to save 1% of gate width.
     - medium
     - Among buildable widths within 5% of the derived width, the snap takes
       the fewest fingers and then the nearest. With none within 5% it takes
       the nearest, the narrower on a tie, and the case is a listed miss.
     - ``tests/test_sizing.py``: the PMOS three-stack (1.2755 um) snaps to
       2 x 0.64 um although 3 x 0.425 um is nearer, fewer fingers win with
       the nearer three-finger width on either side, NMOS 0.727 um has no
       width within 5% and snaps to 0.655 um as a miss, and the band's edge
       is tried just inside and just outside on both sides of the NMOS gap.
       The rule table's ``[sizing]`` section now holds 2 x 0.64 um for
       PMOS depth 3.
   * - R11
     - The contact row forbids a 1.00 um PMOS finger. Magic's full rules keep
       a poly contact 0.235 um from P-diffusion (licon.9 with psdm.5a), and
       the KLayout deck does not code the rule.
     - low
     - PMOS fingers are at most 0.975 um, with diffusion from y 1.51 to
       2.485 um.
     - ``tests/test_generate.py::test_finger_limits`` builds 0.975 um and
       refuses 0.98 um. On a scratch copy, a NAND2 with one 0.975 um PMOS
       and one 0.655 um NMOS finger per input passed drc, lvs, lef and
       abutment under ``signoff run --only``, and the same cell with the
       limit raised to 1.00 um failed Magic's licon.9 + psdm.5a at six
       places. The trial cell was not committed.
   * - R12
     - The planned internal_power convention differed from the kit's, which
       subtracts half of C_L VDD^2 on both edges.
     - low
     - Follow the kit's convention and state it in the Liberty header.
     - ``tests/test_characterise.py::test_energy_follows_the_kits_convention``
       (a rising and a falling output at 10 fF, each less 16.2 fJ). signoff's
       arcs check compares rise plus fall energy of each pin with ngspice
       within a factor of 1.35, which the convention does not change. The
       check of every entry is the power check, not built yet.

Found while building the template
---------------------------------

This case was not found by a reader. It came from the trial run of the
two three-gate cells under signoff's drc.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A 0.42 um finger beside a wider one in the same strip, at the
       contacted pitch. In we_aoi21_1 the B1 NMOS beside 0.655 um fingers
       failed Magic's poly.7 (0.25 um of diffusion beyond the wider gate).
       The same step in the PMOS strip of we_oai21_1 passed both decks, but
       poly.7 is written for diffusion of either type. Widening the
       diffusion to meet poly.7 then failed poly.4 against the narrower
       gate in both cells.
     - high
     - A gate pitch of 0.475 um where the diffusion changes width
       (poly.1a, poly.7 and poly.4). On gate columns shared by both strips,
       three gates with one such step need 1.855 um, 0.015 um more than
       4 sites. Each strip now keeps its own pitch where that saves a site,
       and a gate jogs between its NMOS and PMOS centres along its bar in
       the contact row. The step lies in one strip only, so we_aoi21_1
       and we_oai21_1 are 4 sites, as the kit's, with one gate jogging by
       0.015 um.
     - ``tests/test_generate.py::test_width_step_widens_pitch``,
       ``test_strips_keep_their_own_pitch`` and
       ``test_jogged_gate_meets_its_bar``, and drc, lvs, lef and abutment
       of both cells in the whole ``signoff run`` of CI.

Review of the template change
-----------------------------

One reader who had no part in the change read the specification, the plan
and the changed generator, and built trial cells on a scratch copy under
``signoff run --only drc,lvs,lef,abutment,original,pex``: both trial
three-gate cells, every order of the AOI21 and OAI21 functions, NAND3, NOR3,
AOI22, OAI22 and AOI211 in their orders, two-finger inputs, and 120 cells of
random orders and widths up to both finger limits. The generator's spacing
aid let no DRC error through in any of them. Four faults were shown. After
the fixes below, the same copy rebuilt 204 of the reader's trial cells with
the fixed generator, and all passed drc, lvs and lef in one
``signoff run --only drc,lvs,lef``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The fingers of one input were never joined. A NAND2 with two 0.42 um
       NMOS and PMOS fingers on A built without error and failed lvs (three
       devices of each type against two) and lef (PIN A off its net), because
       each finger had its own gate contact and pin rectangle.
     - high
     - The fingers of one input share one gate contact, whose poly pad
       spans their gates across the contact row.
     - ``tests/test_generate.py::test_fingers_of_one_input_share_a_pad``.
       On the reader's copy, the three two-finger trial cells then passed
       drc, lvs, lef, abutment, original and pex.
   * - V2
     - A finger count of 0 or 1.5, in a cell's sizes or in the rule table,
       crashed in the LEF writer or with a division by zero, and the error
       named the generator where the rule table was at fault.
     - low
     - The count must be a whole number of at least 1, checked where it is
       read, with the error naming the cell or the rule table.
     - ``test_finger_count_must_be_whole`` (0, 1.5 and True) and
       ``test_rule_table_finger_count_must_be_whole``.
   * - V3
     - ANTENNADIFFAREA left out the poly.7 overhang that a wider finger
       keeps at a width step, so it was up to 18% under the drawn Y
       diffusion.
     - low
     - The figure is now the drawn diffusion of every Y source/drain,
       taken from the stack template's own shapes.
     - ``test_output_diffusion_at_a_width_step_by_hand`` (0.419175 um2 from a
       hand calculation for the AOI21 trial, which the reader's GDS measure
       also gave).
       The committed cells' figures did not change.
   * - V4
     - Some Euler orders of the central functions were refused, for example
       ``(A2 & A1) | B1`` in the order A1 A2 B1, whose NMOS strip
       Y-n1-VGND-Y has no li1 path between its two Y contacts.
     - low
     - Y is joined on a met1 track where a strip reaches it more than once,
       as the inner nets are, and the li1 strip then needs only one of
       those contacts.
     - ``test_output_joined_on_met1_where_a_strip_reaches_it_twice``. On
       the reader's copy that order and the OAI21 order A1 A2 B1 then passed
       drc, lvs, lef, abutment, original and pex with hand-written CDL.


Review of the jogged gates
--------------------------

One reader who had no part in the change read the specification, the plan
and the changed generator of commit f887ae4, where each strip may keep its
own gate pitch and a gate jogs along its bar in the contact row. On a
scratch copy the reader built 38 trial cells with jogged gates (every
4-site Euler order of AOI21 and OAI21 in both operand orders, NAND3 and
NOR3 with a width step in one strip, two-finger B1 variants at 5 sites with
0.03 um jogs, and the finger limits), and all passed drc, lvs, lef and
abutment in two ``signoff run --only drc,lvs,lef,abutment`` runs of 11 and
27 cells. ANTENNADIFFAREA of five jogged cells agreed with the Y drain areas
of ``signoff extract`` to 0.00001 um2. About 2,700 cells were put through
the generator alone, and none had a narrower placement that routed while
the generator returned a wider one. The reader did not run pex, original
or rebuilt on the trial cells, or three-finger inputs under signoff.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - Commit f887ae4 added the two cells but not their test updates, so
       ``pytest tests/test_grid.py tests/test_build.py`` failed 9 tests
       there, and ``make check`` would stop on that commit.
     - low
     - None in the history. The next commit, 6dbbb8c, updates the tests,
       and CI runs on the last commit of a landing.
     - ``.ci/run`` on a clean clone of the landing's last commit.
   * - J2
     - The tests of f887ae4 did not catch a wrong bar. With the bar's span
       taken from the NMOS centres only, and the largest jog tried first,
       the A2 bar of we_oai21_1 stopped short of its PMOS gate and every
       test but one passed.
     - medium
     - Tests that look at both strips' centres.
     - ``test_jogged_gate_meets_its_bar`` (both committed cells) and
       ``test_forced_jog_joined_on_the_bar``, where gate B of we_nand2_1 is
       made to jog by 0.1 um. With the NMOS-only span, the second fails.
   * - J3
     - The generator tried every placement of the first strip order before
       the next strip order, so a first order that routes only at 5 sites
       would have won over a later order that routes at 4. The reader
       found this by reading and met no cell where it happened.
     - low
     - Candidates are now sorted by width first, then by strip order, then
       by placement.
     - ``test_narrower_cell_wins_over_strip_order``, which refuses the first
       of two strip orders at every width and fails on the old order of
       the search.


Review of pin access
--------------------

A routed trial of a small block on the four central cells stopped at the
router's pin access, with DRT-0073 on Y of we_oai21_1, so the plan's pin rule
changed: a pin's port holds all of its net's li1, and inner nets keep off
met1. One reader who had no part in the change read the specification and
the revised plan, and tried the rule with OpenROAD on scratch copies of the
landed abstracts of commit 9e006a7. Four faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With Y's li1 in its port, the one Y rectangle of we_oai21_1 on a track
       crossing (x 1.065 to 1.235, y 0.34 to 0.68 um) still lay under the met1
       bar that joined n1, so the router landed Y where half of the via's li1
       pad hung off Y. The grid check read no met1 and passed it.
     - medium
     - One rectangle of every pin is centred on an li1 track crossing and is
       a clear landing: the met1 pad of L1M1_PR keeps 0.14 um from every met1
       shape of the cell. The generator refuses a candidate without one and
       ranks Y's rectangles on it before the li1 they add. The grid check
       reads the pad from the technology LEF and tests the LEF and the GDS
       pin shapes alike.
     - ``tests/test_grid.py::test_pin_under_met1_in_lef_and_gds``,
       ``test_met1_beside_the_landing`` (0.14 um passes, 0.135 um fails),
       ``test_pin_without_its_track_rectangle`` and
       ``test_pin_of_several_rectangles_passes``;
       ``tests/test_generate.py::test_met1_join_keeps_clear_of_the_output_landing``,
       where n1 of we_oai21_1 is forced onto met1 and Y lands elsewhere.
   * - P2
     - The li1 join could pass only a shortened rail contact, but the NMOS
       strip of we_oai21_1 is VGND-n1-Y-n1, so its two n1 contacts lie on
       either side of Y and the join fell back to met1.
     - medium
     - An li1 join may pass a contact of any net, rail or Y, cut back to its
       own side of the lane, and is tried before met1. Met1 that joins Y is
       part of Y's port.
     - ``test_oai21_joins_n1_under_a_cut_output_contact`` (n1 at y 0.255 to
       0.425 um),
       ``test_rail_side_lane_refused_past_a_rail_contact`` (p1 of
       we_aoi21_1), ``test_central_cells_join_inner_nets_on_li1`` and
       ``test_pins_hold_every_li1_shape_of_their_net``; drc, lvs, lef and
       abutment of the four cells in the whole ``signoff run`` of CI; the
       README's table of met1 area per cell.
   * - P3
     - The CI budget summed to 66 minutes with the rates measured, and had
       no pin-access row.
     - medium
     - The plan's budget is re-derived from the measured rates with a
       pin-access row. Its 43 minutes assume one ngspice process per worker
       and corner holding a queue of arcs. The characteriser now runs
       ngspice in pipe mode, one process per worker and corner, with queues
       of neighbouring arcs cut by their count of transients. A process
       reads the models once per cell it holds, because one circuit holding
       several cells made every transient slower (0.4 s for a kit nand2_1
       alone, 1.5 s beside three idle cells, scratch runs).
     - The README's CI timing table on two pinned cores (commit 352c259:
       characterisation 4 min 24 s with 8 model reads, where 36 processes
       took 5 min 8 s). ``tests/test_characterise.py``:
       ``test_queues_hold_neighbours_of_near_equal_transients``,
       ``test_queues_cut_at_the_heavier_side_in_either_order``,
       ``test_queue_count_leaves_the_library_unchanged`` and
       ``test_a_failed_block_stops_the_run_naming_the_arc``, on stub
       sessions. ``tests/test_session.py`` on ngspice itself, with a block
       past the pipe buffers. The committed Liberty files and those of a run
       with one arc per process are the same byte for byte.
   * - P4
     - DRT-0073 is an error that ends ``pin_access``, so a run with the
       landed we_oai21_1 abstract stopped after four errors and reported no
       access points for any other pin.
     - low
     - ``wellsized.checks.pin_access`` runs ``pin_access`` once per cell
       inside ``catch``, counts access points per pin from the database,
       states its limit per unique instance, and places our own cells as
       neighbours as well as the kit's.
     - ``tests/test_pin_access.py::test_landed_oai21_fails_on_y``, with the
       committed LEF of we_oai21_1 from commit 9e006a7: Y fails in all four
       orientations while the other pins and cells are still counted.
       ``test_one_orientation_without_access`` (R180 only),
       ``test_kit_nearest_cells_pass`` and ``test_fewest_and_mean``
       ([3, 1] and [1, 3]). ``make pin-access`` in every ``make check``.
       OpenROAD 26Q2 does not let a neighbour remove an access point, so
       access beside each neighbour is not shown by the check and is on
       ``signoff/pending``.

The GDS of every cell is also flat now. The stacks had been written as
subcells with their implants in the parent, so Magic reading a block's GDS
hierarchically, as a user's block LVS does, extracted our NMOS devices as
pfet_01v8 in the routed trial. ``tests/test_build.py::test_every_cell_is_flat``
reads every built GDS and fails on any cell reference, and the grid check
reports one too.

Review of the routed comparator
-------------------------------

One reader who had no part in the plan read the specification, the plan's
block section with its first draft of block checks (a Yosys proof against
the RTL, dual-master faults, antenna and timing checks) and the landed
block, and ran Yosys and the flow's scripts on trial cases. Five faults
were shown, and the draft was cut back.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - signoff's block kind has its own proof of the final netlist against
       the RTL, its antenna check and its slack with extracted parasitics.
       The draft wrote each again as one of our own checks, for a block
       whose routed check is run by the cells configuration, and the
       specification asks for none of them.
     - high
     - We claim none of them. The README lists the routed check's gaps
       (timing, antennas and density) as not judged by signoff.
       ``make block-report`` gives the flow's antenna count and OpenSTA's
       worst setup and hold slack at tt as figures, and a non-zero antenna
       count is a row on ``signoff/pending``. The block's own testbench
       stays, with pairs that share their upper k bits for every k from 0
       to 16, so that every bit position decides the outcome.
     - The README's section on what signoff does not judge, and the block
       report's figures from ``make block-report`` on a clean clone of
       commit 19b115d (no antenna violation in either block, worst setup
       slack 1.647 ns on ours).
       ``tests/test_block_report.py``: ``test_log_and_metrics_that_disagree_fail``,
       ``test_missing_antenna_section_fails_the_run``,
       ``test_non_zero_antenna_count_is_printed``,
       ``test_unconstrained_slack_fails`` and
       ``test_slack_readings_that_disagree_fail``.
       ``tests/test_block_tb.py::test_one_bit_apart_pairs_catch_an_eq_that_ignores_bit_9``.
   * - B2
     - The library has no OAI211 beside we_aoi211_1 and no double-drive
       NOR2 beside we_nand2_2, so pairing we_nand2_2 with we_nand2_1 plants
       a fault that changes no function. On commit 1bb4a1d the bench caught
       every output inversion and the first instance's swap of each master,
       yet passed 18 of the 107 swaps.
     - high
     - Every instance of our cells, one at a time, is given its dual's
       master where the library holds one, and otherwise has its output
       inverted by an added kit inv_1. The gt and lt exchange stays. A
       fault that passes the testbench is judged by a Yosys miter and stays
       as a ``blockfault:`` row on ``signoff/pending``.
     - ``make block-faults`` in every ``make check``. On a clean clone of
       commit 19b115d the testbench failed 107 of the 108 copies, and the
       one miss changes no output and is listed.
       ``tests/test_block_faults.py``:
       ``test_plant_exchanges_first_then_swaps_each_of_our_instances``,
       ``test_cell_without_drawn_dual_is_inverted``,
       ``test_unlisted_miss_fails``, ``test_listed_miss_passes`` and
       ``test_miter_gives_inputs_where_a_swap_changes_an_output``, on a
       two-bit comparator of real cells.
   * - B3
     - With a filler module the routed top has an extra output, so a miter
       against the comparator's RTL stops with "No matching port in gold
       module", and the testbench never looks at that output.
     - medium
     - The filler module is part of the block's RTL top, its cells' outputs
       are folded by XOR into its one extra output, and the testbench
       compares that output too.
     - The filler module instantiates we_nand2_2, which synthesis leaves
       out of the comparator, and the testbench compares ``fill`` with its
       own expression of a and b. Unit tests give it an inverted ``fill``
       and a filler with we_nor2_1 in place of we_nand2_2, which the bench
       must fail, and the block fault list inverts the filler's cell.
   * - B4
     - The flow's antenna repair inserts sky130_fd_sc_hd__diode_2, which
       the masters test refuses. The ``check`` recipe stopped there, so the
       landing got no signoff verdict at all.
     - medium
     - Diodes and decap cells are dont-use, and the flow's antenna repair
       is off, so a violation shows as a figure. ``make check`` runs every
       step, signoff last, and fails at the end if any step failed.
     - ``make check`` through ``.ci/run`` on a clean clone of commit 19b115d,
       which ended with ``SIGNOFF PASS``.
       ``tests/test_block.py::test_diode_and_decap_netlists_fail``.
   * - B5
     - The kit's DRC deck as signoff runs it holds every drawn shape to the
       0.005 um grid and reads no labels, while Magic rescaled our GDS by 5
       on reading because pin labels lay off that grid (Y of we_nor2_1 at
       2.187 um). The unit tests took 3 min 37 s against a 3-minute budget,
       with no miss stated.
     - low
     - The generator snaps every label to the grid inside its shape, and
       the grid check holds labels to the grid and leaves shapes and the
       GDS-against-LEF comparison to signoff. Block checks leave the unit
       tests for make steps of their own, and the timing table states any
       overrun.
     - ``tests/test_grid.py``: ``test_label_off_grid`` (2.187 um fails,
       2.185 um passes), ``test_labels_of_commit_5510020`` and
       ``test_generated_labels_on_grid_inside_their_shapes``. The timing
       table of the note "CI timing", measured on commit 19b115d (unit tests
       2 min 9 s on two pinned cores).

Found in the landed Liberty
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Rising entries followed the falling edge by 0.6 ns, before inner PMOS
       nodes settled (we_aoi22_1 A1 at ss, Liberty of commit 91fa7ba: 158.6
       against 174.0 ps).
     - medium
     - Every output edge runs alone from the DC state.
     - ``tests/test_tables_from_dc.py``
