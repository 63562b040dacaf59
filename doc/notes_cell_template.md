# Cell template and generator

The gates stand on their own pitch, not on the li1 track columns: 0.43 um where a source/drain contact lies between two gates (poly.1a, twice licon.11 and licon.1), and 0.36 um over shared diffusion (poly.2). Where the diffusion changes width between two gates, the pitch is 0.475 um, so that the wider finger keeps poly.7's 0.25 um beyond its gate and the narrower gate keeps poly.4's 0.075 um from that diffusion. Diffusion ends 0.265 um beyond the outer gates (licon.11, licon.1 and licon.5a) and 0.135 um from the cell edge, so two gates with a contact between them fill exactly 3 sites. The cell is the fewest whole sites that hold the gates. The NMOS and PMOS strips first share their gate columns, each on the pitch that both strips need there. Where each strip on its own pitch fits in fewer sites, each keeps its own gate centres, and a gate whose centres differ jogs between them along its poly bar in the contact row. In we_aoi21_1 the NMOS strip needs 0.475 um beside the 0.42 um B1 finger and the PMOS strip 0.43 um, and on shared columns the three gates would need 1.855 um, 0.015 um more than 4 sites. On their own pitches the A1 gate jogs by 0.015 um and the cell is 4 sites, as the kit's. we_oai21_1 is the same with the strips exchanged, and there the A2 gate jogs. NMOS diffusion stands on y = 0.235 um and PMOS diffusion hangs from y = 2.485 um, so every gate's poly runs the same length. A PMOS finger is at most 0.975 um, because Magic's full rules keep a poly contact 0.235 um from P-diffusion.

## Contacts and inner nets

The gate contacts share one row between the strips, licon from y = 1.105 to 1.275 um, with npc from cell edge to cell edge. Each input pin is an li1 rectangle centred on an li1 track crossing in that row. The fingers of one input share one gate contact, whose poly joins their gates across the row. Where a gate contact lies more than half an li1 width off its track, a short li1 jog joins it to the pin. Source and drain contacts stay li.3 clear of the rails and the contact row. Those that carry a rail run on li1 into the li1 rail under the met1 rail. An inner net that a strip reaches at more than one contact is joined on li1, as the kit joins its inner nets, by a horizontal lane of li1 from its first to its last column. Each contact of another net between them is cut back to its own side of the lane, a rail contact towards its rail and any other towards the contact row, and carries li1 0.33 um wide across the column that ends with its licon, so the lane can pass li.3 from it. The joined net's own contacts get one licon each, as near the lane as their diffusion allows. The lanes tried lie on the li1 tracks and at each end of the strip's free height, with room for zero, one or more wires beyond them. In we_oai21_1 n1 runs at y 0.255 to 0.425 um under the Y contact between its columns, and in we_aoi21_1 p1 runs at y 1.865 to 2.035 um under the cut VPWR contact, which leaves room for the Y jog below it. Only where no lane fits is a net joined on a met1 track (y = 0.51 um in the NMOS strip, 2.21 or 1.84 um in the PMOS strip), with one licon at the rail end of each of its columns, and no central cell needs one. The second PMOS track was 1.87 um at first, where the mcon bars on 1.87 and 2.21 um stand 0.11 um apart, under m1.2's 0.14 um. At 1.84 um they keep exactly 0.14 um. A lane that passes a contact of a met1-joined net (Y, or an inner net on a met1 track) is also tried as an inner lane, after the plain one. Such a contact is then cut back to its rail with wide li1 and reaches its net through the met1 bar, so the lane runs between it and the contact row. This is the only way past it on a finger too narrow for a lane beside the rail (licon.5a under the cut contact), and none of the seven cells drawn so far takes one.

## Output

The output Y is one vertical li1 strip that crosses the contact row in a gap between the gate contacts, and short li1 jogs reach the Y contacts that lie off the strip. Where the strip stands on an li1 track, its part centred on the contact row is the rectangle the router lands on. Otherwise it is the li1 rectangle, 0.17 by 0.34 um and centred on a track crossing, that adds the least li1 to Y. Where Y is joined on met1 in a strip, the li1 strip needs to reach only one of its contacts there. Y may sit anywhere along a strip, so the parallel devices of a NAND2 or NOR2 share one drain on Y (VPWR-Y-VPWR, VGND-Y-VGND), which takes about half the output diffusion of Y at both ends.

## Search

The generator searches a small space and keeps the first layout that holds every li1, met1 and poly spacing it draws and gives every pin a clear landing. It tries the narrowest cell first, then cells one and two sites wider (`[template] search_sites`). Within one width it tries every layout whose inner nets join on li1 before any that needs a met1 join, then the strip orders that the gate order allows (fewest Y contacts first, then fewest contacts), then the gate placements (least jog first), the slack of the last site (centred, at either end, then between two gates), and last the lanes of the li1 joins (rail side first, and every plain lane before any inner lane). For each layout it tries every assignment of input tracks and pad positions (each pad nearest its track or at either end of its room) with every strip position in each gap of the row (on a track, over a Y contact, then at the gap's ends), and keeps the one that routes with the least li1 on Y, the first found on a tie, because Y is the net that switches at every output edge. Keeping the first that routed had taken the Y strip of we_aoi21_1 round its p1 lane, with 0.18 um2 more li1 on Y and 1.59 fJ more energy per cycle at fanout four (the note "Compact cell template"). The first-plan figure of that note (45.78 fJ) was run on a tree with uncommitted code, and that layout is no longer drawn. The figure of the kept layout (44.19 fJ) is from `make fanout-energy` on commit 19b115d. The li1 areas come from the generator of commits 5dc2491 and 3c92365. With three gates, pushing the outer pads to the ends of their room leaves Y a gap of at least 0.51 um in the row, which the plan had taken to be 0.505 um at most. The spacing rules held during the search are the generator's own aid to placement, and signoff's drc judges the result.

## Networks and refusals

The generator takes the pull-down network as a series-parallel expression (`&` series, `|` parallel) and the gate order. In a series chain the first operand is nearest the rail. It refuses, each with one error naming the cell (or the rule table, where the fault is there), an order that is no Euler path of both networks, an input named like a fixed pin, a finger count that is no whole number of at least 1, an input whose NMOS and PMOS finger counts differ, a finger under 0.42 um or over the finger limit, a drive that is no whole number of at least 1, and a cell that no candidate routes. It draws no diffusion break.

A build that fails leaves neither GDS nor LEF of that cell in `build/`, prints one line naming the file at fault (the generator, the rule table or the view), and ends with a non-zero status.

## Second-stage cells with equal strips

we_aoi22_1, we_oai22_1 and we_nand2_2 have as many fingers in the NMOS strip as in the PMOS strip, so the generator draws them as it draws the central cells. The rule table's `[sites]` states each cell's count, and the grid check holds the cell to it.

| Cell | Gate order | NMOS strip | PMOS strip | met1 join | Sites | Kit cell | Kit sites |
|---|---|---|---|---|---|---|---|
| we_aoi22_1 | A2 A1 B1 B2 | VGND n1 Y n2 VGND | p1 VPWR p1 Y p1 | p1 at 2.21 um | 6 | sky130_fd_sc_hd__a22oi_1 | 6 |
| we_oai22_1 | B1 B2 A2 A1 | n1 Y n1 VGND n1 | VPWR p2 Y p1 VPWR | n1 at 0.51 um | 6 | sky130_fd_sc_hd__o22ai_1 | 5 |
| we_nand2_2 | A B, two fingers each | n1 VGND n1 Y n1 | VPWR Y VPWR Y VPWR | n1 at 0.51 um, Y at 2.21 um | 5 | sky130_fd_sc_hd__nand2_2 | 5 |

Of the gate orders that are Euler paths of both networks, each cell takes the one with the fewest met1 joins and then the least drawn diffusion on Y (0.42 um2 on we_aoi22_1, 0.76 um2 on we_oai22_1). These figures, and those of every gate order below, come from a scratch script that ran the generator over every gate order on a clean clone of commit 3883abd (not committed), reading the drawn met1 and the antenna area of Y. A double-drive cell repeats the single-drive cell's snapped fingers (`drive = 2` in its statement), so we_nand2_2 has two 0.655 um NMOS and two 0.42 um PMOS fingers per input and keeps the 9.9% sizing miss of we_nand2_1. Its n1 lies at both ends and in the middle of the NMOS strip, between VGND and Y contacts, and no li1 lane fits past them on a 0.655 um finger, so n1 is joined on met1.

we_aoi22_1 is 6 sites, one more than the pitches allow, because the single row of gate contacts leaves Y no li1 path at 5. Every contact in its PMOS strip is needed, so the four gates stand 0.43 um apart and fill 2.24 um of the 2.30 um of 5 sites. Each gate contact's poly pad (0.27 um) must cover its own gate and keep poly.2's 0.21 um from the next pad, which holds every inner pad within 0.01 um of its gate. Y's li1 strip needs 0.51 um between two pads' li1, so it cannot pass between gates 0.43 um apart. It fits only at one end of the row, and then each input's li1 jog from its pad to its track comes within 0.08 um (Y at the left) or 0.01 um (Y at the right) of the next pad, against li.3's 0.17 um. The search at 5 sites finds no layout in any of the eight gate orders that are Euler paths. It now tries up to `[template] search_sites` (2) sites past the narrowest, and every one of the eight routes at 6. we_oai22_1 fails at 5 sites for the same reason, as the plan's review found, and two of its orders need 7.

## Pins

Pins are drawn as the kit draws them. The LEF port of a signal pin holds every li1 shape of its net, and any met1 that joins Y, so the router can land an mcon anywhere on the net. One of its rectangles is centred on an li1 track crossing and is a clear landing: the met1 pad of the technology LEF's L1M1_PR via (0.29 by 0.23 um), centred there, keeps m1.2's 0.14 um from every met1 shape of the cell. The generator refuses any candidate without one, and ranks the Y rectangles on that before the li1 they add. The GDS has a pin shape (67/16) and a label on every rectangle of the port, as the kit labels its pins at several places. The LEF writes the li1 rails, the inner nets and any met1 join of an inner net as OBS, cut into rectangles around the pins, so that no OBS covers a pin. ANTENNAGATEAREA is the drawn gate area of each input, and ANTENNADIFFAREA on Y the drawn diffusion of every Y source/drain between its gates, the poly.7 overhang at a width step included.

## met1 besides the rails

| Cell | Before (um2) | After (um2) |
|---|---|---|
| we_nand2_1 | 0 | 0 |
| we_nor2_1 | 0 | 0 |
| we_aoi21_1 | 0.268 | 0 |
| we_oai21_1 | 0.268 | 0 |
| we_aoi22_1 | | 0.582 |
| we_oai22_1 | | 0.582 |
| we_nand2_2 | | 0.727 |

The met1 areas are the drawn met1 of the built GDS less the two rails, before from `python -m wellsized.build` on commit 9e006a7 (the met1 bar that joined p1 of we_aoi21_1 and n1 of we_oai21_1, 1.165 by 0.23 um) and after on commit 5dc2491, where every inner net of the four cells is joined on li1. The three second-stage cells are from the same scratch run on commit 3883abd, where each met1 join is one bar 0.23 um high.

## Where laygo2 is not used

- GDS output is gdstk, because laygo2's own GDS export needs gdspy, which is no longer maintained.
- The GDS cell is flat, as the kit's are. laygo2 places each stack as a template instance, and `wellsized.gds` writes the template's shapes straight into the cell at its origin, each with a GDS property (attribute 1, "TEMPLATE X Y") that the grid check reads. A hierarchical cell would be extracted wrongly by Magic when a user's block is read without flattening, because the implants lie in the parent.
- Wells, implants, the npc layer, the areaid.standardc and prBoundary markers, the contact arrays and the gate pads are drawn as plain rectangles at rule-table coordinates, because they do not lie on a routing grid. They are still laygo2 `Rect` objects in the design, written by `wellsized.gds`.
- li1 and met1 wires and mcon cuts are drawn as plain rectangles, the pins centred on crossings of the laygo2 li1 track grid, because a laygo2 `RoutingGrid` needs via templates of the kit that we do not have. The search for a legal arrangement is the generator's own, not laygo2's.

## Grid check

The grid check (`python -m wellsized.checks.grid`, `make grid`) reads each built GDS and LEF. It holds the width to whole sites and to the count that the rule table's `[sites]` states for the cell, the rails to the rule table, and the GDS to one flat cell whose template shapes all carry an origin on the placement grid. Every signal pin must have a rectangle in the LEF, which is what the router reads, centred on an li1 track crossing whose landing is clear of every met1 RECT of the pins and obstructions. The via's met1 pad is read from L1M1_PR in the technology LEF, not from the rule table that the generator uses. An li1 obstruction that touches a pin fails, even where it only shares an edge with it, because it is part of the pin's net left out of the port.

A cell missing from `[sites]`, or stated as anything but a whole number of at least 1, stops the check with exit status 2. Beside each cell the check prints its site count and its kit cell's, read from the kit LEF through the cell's `kit` field. The kit's count is information only and fails nothing. As built on commit 4918bcd, we_oai22_1 is 6 sites and sky130_fd_sc_hd__o22ai_1 is 5.

Every label in the GDS, on any layer, must lie on the 0.005 um manufacturing grid. Magic rescales its internal grid by 5 when it reads a label off that grid, and the kit's DRC deck as signoff runs it reads no labels. The generator places each pin label at the centre of its shape, snapped down to the grid and kept inside the shape (Y of we_nor2_1 is at 0.690, 2.185 um, where the centre of its shape is at 2.1875 um). On commit 5510020 that label lay at 2.187 um, and every extraction log of our cells held Magic's message that units were rescaled by 5. A test puts the labels of that commit back and expects exactly the two errors, Y and VPB of we_nor2_1.

The check leaves to signoff what signoff judges. signoff's lef check holds the LEF true to the layout, so the GDS pin shapes are not compared with the LEF RECTs here, and signoff's drc holds every drawn shape to the grid. The grid check reads geometry rather than a netlist, so it is no `[[bench]]` of `signoff/wegates.toml`. It runs as `make grid`, and as the command of its fault's `[[fault]]` entry (`grid_offset`, a template placed half a site off grid).

## Pin-access check

The pin-access check (`python -m wellsized.checks.pin_access`, `make pin-access`) places every cell in four rows, one per orientation (R0 and MY in N rows, MX and R180 in FS rows). In each row the cell stands alone and between two of each neighbour, our seven cells and the kit's inv_1, nand2_1 and tapvpwrvgnd_1, which makes 44 placements per cell. OpenROAD reads the sky130hd technology LEF, the platform's merged kit LEF and our built LEF, sources the platform's `make_tracks.tcl`, and runs `pin_access` once per cell on one thread inside `catch`. Each orientation is placed as a master of its own, so that the access points of a master pin belong to exactly one unique instance. After a DRT-0073 the pins it names are disconnected and `pin_access` runs once more, so that the cell's other pins are still counted. The check fails on any DRT-0073, on any signal pin without an access point, on a pin access index other than 0, and on any OpenROAD error, crash, missing report line or run over 120 s. The kit's nearest cell is placed and counted the same way.

| Cell | Pin | Fewest | Mean | Kit cell | Fewest | Mean |
|---|---|---|---|---|---|---|
| we_aoi21_1 | A1 | 3 | 3.0 | sky130_fd_sc_hd__a21oi_1 | 3 | 3.0 |
| we_aoi21_1 | A2 | 9 | 9.0 | sky130_fd_sc_hd__a21oi_1 | 16 | 16.0 |
| we_aoi21_1 | B1 | 9 | 9.0 | sky130_fd_sc_hd__a21oi_1 | 9 | 9.0 |
| we_aoi21_1 | Y | 3 | 3.0 | sky130_fd_sc_hd__a21oi_1 | 6 | 7.0 |
| we_aoi22_1 | A1 | 3 | 3.0 | sky130_fd_sc_hd__a22oi_1 | 10 | 10.0 |
| we_aoi22_1 | A2 | 9 | 9.0 | sky130_fd_sc_hd__a22oi_1 | 12 | 12.0 |
| we_aoi22_1 | B1 | 3 | 3.0 | sky130_fd_sc_hd__a22oi_1 | 3 | 3.0 |
| we_aoi22_1 | B2 | 9 | 9.0 | sky130_fd_sc_hd__a22oi_1 | 4 | 4.0 |
| we_aoi22_1 | Y | 6 | 6.0 | sky130_fd_sc_hd__a22oi_1 | 6 | 6.0 |
| we_nand2_1 | A | 9 | 9.0 | sky130_fd_sc_hd__nand2_1 | 16 | 16.0 |
| we_nand2_1 | B | 9 | 9.0 | sky130_fd_sc_hd__nand2_1 | 6 | 6.0 |
| we_nand2_1 | Y | 7 | 7.0 | sky130_fd_sc_hd__nand2_1 | 6 | 6.0 |
| we_nand2_2 | A | 3 | 3.0 | sky130_fd_sc_hd__nand2_2 | 3 | 3.0 |
| we_nand2_2 | B | 9 | 9.0 | sky130_fd_sc_hd__nand2_2 | 3 | 3.0 |
| we_nand2_2 | Y | 6 | 6.0 | sky130_fd_sc_hd__nand2_2 | 5 | 5.0 |
| we_nor2_1 | A | 9 | 9.0 | sky130_fd_sc_hd__nor2_1 | 4 | 4.0 |
| we_nor2_1 | B | 9 | 9.0 | sky130_fd_sc_hd__nor2_1 | 4 | 4.0 |
| we_nor2_1 | Y | 8 | 8.0 | sky130_fd_sc_hd__nor2_1 | 6 | 6.0 |
| we_oai21_1 | A1 | 9 | 9.0 | sky130_fd_sc_hd__o21ai_1 | 14 | 14.0 |
| we_oai21_1 | A2 | 3 | 3.0 | sky130_fd_sc_hd__o21ai_1 | 4 | 4.0 |
| we_oai21_1 | B1 | 9 | 9.0 | sky130_fd_sc_hd__o21ai_1 | 10 | 10.0 |
| we_oai21_1 | Y | 3 | 3.0 | sky130_fd_sc_hd__o21ai_1 | 4 | 4.0 |
| we_oai22_1 | A1 | 9 | 9.0 | sky130_fd_sc_hd__o22ai_1 | 4 | 4.0 |
| we_oai22_1 | A2 | 3 | 3.0 | sky130_fd_sc_hd__o22ai_1 | 3 | 3.0 |
| we_oai22_1 | B1 | 9 | 9.0 | sky130_fd_sc_hd__o22ai_1 | 4 | 4.0 |
| we_oai22_1 | B2 | 3 | 3.0 | sky130_fd_sc_hd__o22ai_1 | 3 | 3.0 |
| we_oai22_1 | Y | 4 | 4.0 | sky130_fd_sc_hd__o22ai_1 | 7 | 7.0 |

The figures are access points per pin over the 44 placements, from `make pin-access` on a clean clone of commit 32a1ba3 pinned to two cores (14 OpenROAD runs, 6.5 s). Every pin of our cells has access in every orientation, and our counts are equal in all four orientations. The kit's a21oi_1 Y has 6 points in R0 and MX and 8 in MY and R180, because the router rounds pin centres in chip coordinates. The thinnest of our pins have 3 points each: Y and one input of we_aoi21_1 and we_oai21_1, A1 and B1 of we_aoi22_1, A2 and B2 of we_oai22_1 and A of we_nand2_2. On the same pins the kit's cells give 3 to 6 at the fewest for the central cells, 10 and 3 on a22oi_1 (A1, B1), 3 and 3 on o22ai_1 (A2, B2) and 3 on nand2_2 (A). With seven cells as neighbours, each cell stands in 44 placements, where four cells gave 32.

Note that OpenROAD 26Q2 does not let a neighbouring instance take away an access point. A neighbour with a met1 obstruction 0.09 um from a via pad left the counts unchanged, while the same obstruction inside the cell removed the access (a scratch run of the check, not committed). The neighbours are placed as the plan asks, but today they cannot change the result, so access beside every neighbour is not proven by this check and stays on `signoff/pending` until a routed block shows it. With the committed LEF of we_oai21_1 from commit 9e006a7 (kept in `tests/cases/pin_access/`), Y has no access point in any orientation, while the cell's other pins and every other cell are still reported.
