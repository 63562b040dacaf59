import copy

import pytest

from wellsized import build, generate, rules, templates


def cell(name, inputs, expression, order, sizes=None):
    return generate.Cell(name, inputs, expression, order, sizes or {})


def test_central_cells_draw(table):
    for name in build.cell_names():
        layout = generate.generate(build.load_cell(name), table)
        site = rules.nm(table, "template", "site")
        assert layout.width % site == 0
        assert "Y" in layout.sequences["nfet"] and "Y" in layout.sequences["pfet"]


@pytest.mark.parametrize("name, sites", [("we_nand2_1", 3), ("we_nor2_1", 3), ("we_aoi21_1", 4), ("we_oai21_1", 4)])
def test_central_cells_at_kit_sites(table, name, sites):
    layout = generate.generate(build.load_cell(name), table)
    assert layout.width == sites * rules.nm(table, "template", "site")


def test_nand2_strips(table):
    # The parallel PMOS share one drain on Y, which is least output diffusion
    layout = generate.generate(build.load_cell("we_nand2_1"), table)
    assert layout.sequences == {"nfet": ["VGND", "n1", "Y"], "pfet": ["VPWR", "Y", "VPWR"]}


def test_nor2_strips(table):
    layout = generate.generate(build.load_cell("we_nor2_1"), table)
    assert layout.sequences == {"nfet": ["VGND", "Y", "VGND"], "pfet": ["VPWR", "p1", "Y"]}


def test_gate_pitch(table):
    layout = generate.generate(build.load_cell("we_nand2_1"), table)
    # poly.1a + 2 x licon.11 + licon.1, with the PMOS VPWR contact between the gates
    assert layout.gate_x["nfet"] == layout.gate_x["pfet"]
    assert layout.gate_x["nfet"][1] - layout.gate_x["nfet"][0] == 430


def test_pitch_without_contact(table):
    # 1.31 um of gates and diffusion, centred in three sites
    both = lambda gate_x: {"nfet": gate_x, "pfet": gate_x}
    assert generate.place_gates(table, {"nfet": [True, False, True], "pfet": [True, False, True]}) == \
        (both([510, 870]), 1380)
    assert generate.place_gates(table, {"nfet": [True, False, True], "pfet": [True, True, True]}) == \
        (both([475, 905]), 1380)


def test_finger_under_042_refused(table):
    narrow = cell("we_test", ["A", "B"], "A & B", ["A", "B"],
                  {"A": {"nfet": (2, 0.35), "pfet": (2, 0.42)}, "B": {"nfet": (2, 0.35), "pfet": (2, 0.42)}})
    with pytest.raises(generate.GenerateError, match="0.350 um is under 0.42 um"):
        generate.generate(narrow, table)


def test_finger_at_042_accepted(table):
    fine = cell("we_test", ["A", "B"], "A | B", ["A", "B"],
                {"A": {"nfet": (1, 0.42), "pfet": (1, 0.42)}, "B": {"nfet": (1, 0.42), "pfet": (1, 0.42)}})
    assert generate.generate(fine, table).devices


def sized(nfet, pfet, fingers=(1, 1)):
    return {name: {"nfet": (fingers[0], nfet), "pfet": (fingers[1], pfet)} for name in ("A", "B")}


@pytest.mark.parametrize("nfet, pfet, built", [
    (0.415, 0.42, False), (0.42, 0.415, False), (0.42, 0.42, True),
    (0.655, 0.42, True), (0.66, 0.42, False),
    (0.42, 0.975, True), (0.42, 0.98, False),
])
def test_finger_limits(table, nfet, pfet, built):
    nand2 = cell("we_test_nand2", ["A", "B"], "A & B", ["A", "B"], sized(nfet, pfet))
    if built:
        layout = generate.generate(nand2, table)
        assert {(kind, width) for kind, _, _, width in layout.devices} == \
            {("nfet", round(nfet * 1000)), ("pfet", round(pfet * 1000))}
    else:
        with pytest.raises(generate.GenerateError, match=r"we_test_nand2: (nfet|pfet) A finger of 0\.9?[0-9]+ um is (under|over)"):
            generate.generate(nand2, table)


@pytest.mark.parametrize("fingers", [(2, 1), (1, 2)])
def test_finger_counts_must_agree(table, fingers):
    nor2 = cell("we_test_nor2", ["A", "B"], "A | B", ["A", "B"], sized(0.42, 0.42, fingers))
    with pytest.raises(generate.GenerateError, match=f"we_test_nor2: input A has {fingers[0]} NMOS and {fingers[1]} PMOS fingers"):
        generate.generate(nor2, table)


def test_no_euler_path_is_refused(table):
    aoi22 = cell("we_aoi22_1", ["A1", "A2", "B1", "B2"], "(A1 & A2) | (B1 & B2)", ["A1", "B1", "A2", "B2"])
    with pytest.raises(generate.GenerateError, match="no Euler path.*diffusion break"):
        generate.generate(aoi22, table)


def test_three_gates_cross_on_li1(table):
    # The pads take the ends of their room, so Y finds a gap in a row of three gate contacts
    aoi21 = cell("we_test_aoi21", ["A1", "A2", "B1"], "(A2 & A1) | B1", ["B1", "A1", "A2"])
    layout = generate.generate(aoi21, table)
    low, high = templates.row_li(table)
    inputs = [box for name in ("A1", "A2", "B1") for box in layout.pins[name]["rects"]]
    crossing = [rect for rect in layout.design.rects.values()
                if rect.layer[0] == "li1" and rect.netname == "Y" and rect.xy[0][1] <= low and rect.xy[1][1] >= high]
    assert crossing
    for rect in crossing:
        (x0, _), (x1, _) = rect.xy
        assert all(x1 + 170 <= box[0] or box[2] + 170 <= x0 for box in inputs)
    drawn = {tuple(int(value) for point in rect.xy for value in point) for rect in layout.design.rects.values()
             if rect.layer[0] == "li1" and rect.netname == "Y"}
    assert set(layout.pins["Y"]["rects"]) == drawn


def test_width_step_widens_pitch(table):
    # The 0.42 um B1 finger beside 0.655 um fingers keeps poly.7 (0.25 um) and poly.4 (0.075 um)
    aoi21 = cell("we_test_aoi21", ["A1", "A2", "B1"], "(A2 & A1) | B1", ["B1", "A1", "A2"])
    layout = generate.generate(aoi21, table)
    assert layout.gate_x["nfet"][1] - layout.gate_x["nfet"][0] >= 150 + 250 + 75
    flags = {"nfet": [True, True, False], "pfet": [True, True, False]}
    pitch = lambda widths: (lambda x: x["nfet"][1] - x["nfet"][0])(generate.place_gates(table, flags, widths)[0])
    assert pitch({"nfet": [420, 655], "pfet": [845, 845]}) == 475
    assert pitch({"nfet": [655, 420], "pfet": [845, 845]}) == 475
    assert pitch({"nfet": [655, 655], "pfet": [845, 420]}) == 475
    assert pitch({"nfet": [655, 655], "pfet": [845, 845]}) == 430


# JOGGED GATES
AOI21_FLAGS = {"nfet": [True, True, False, True], "pfet": [True, templates.FAR, True, templates.FAR]}
AOI21_WIDTHS = {"nfet": [420, 655, 655], "pfet": [845, 845, 845]}


def test_strips_keep_their_own_pitch(table):
    # NMOS VGND-B1-Y-A1-n1-A2-VGND needs 0.475 + 0.36 um and PMOS Y-B1-p1-A1-VPWR-A2-p1 0.43 + 0.43 um.
    # Shared columns would need 0.475 + 0.43 um, 1.855 um in all, one site more.
    gate_x, width = generate.place_gates(table, AOI21_FLAGS, AOI21_WIDTHS)
    assert width == 4 * rules.nm(table, "template", "site")
    nfet, pfet = gate_x["nfet"], gate_x["pfet"]
    assert nfet[1] - nfet[0] >= 475 and nfet[2] - nfet[1] >= 360
    assert pfet[1] - pfet[0] >= 430 and pfet[2] - pfet[1] >= 430
    assert nfet != pfet


def test_shared_columns_when_no_site_is_saved(table):
    flags = {"nfet": [True, False, True], "pfet": [True, True, True]}
    options = list(generate.placements(table, flags, {"nfet": [655, 655], "pfet": [420, 420]}))
    assert all(gate_x["nfet"] == gate_x["pfet"] for gate_x, _ in options)


def test_placements_narrowest_then_least_jog(table):
    options = list(generate.placements(table, AOI21_FLAGS, AOI21_WIDTHS))
    widths = [width for _, width in options]
    assert widths == sorted(widths) and widths[0] < widths[-1]
    jogs = [sum(abs(a - b) for a, b in zip(gate_x["nfet"], gate_x["pfet"])) for gate_x, width in options
            if width == widths[0]]
    assert jogs == sorted(jogs) and jogs[0] == 15
    assert all(gate_x["nfet"] == gate_x["pfet"] for gate_x, width in options if width > widths[0])


@pytest.mark.parametrize("name", ["we_aoi21_1", "we_oai21_1"])
def test_jogged_gate_meets_its_bar(table, name):
    layout = generate.generate(build.load_cell(name), table)
    low, high = templates.row_poly(table)
    columns = layout.cell.order
    jogged = [c for c in range(len(columns)) if layout.gate_x["nfet"][c] != layout.gate_x["pfet"][c]]
    assert jogged
    poly = [rect for rect in layout.design.rects.values() if rect.layer[0] == "poly"]
    for column, gate in enumerate(columns):
        nfet, pfet = layout.gate_x["nfet"][column], layout.gate_x["pfet"][column]
        bar = [rect for rect in poly if rect.netname == gate and rect.xy[0][1] == low and rect.xy[1][1] == high]
        assert len(bar) == 1
        (x0, _), (x1, _) = bar[0].xy
        assert x0 <= min(nfet, pfet) - 75 and x1 >= max(nfet, pfet) + 75
        below = [rect for rect in poly if rect.xy[1][1] == low and rect.xy[0][0] == nfet - 75]
        above = [rect for rect in poly if rect.xy[0][1] == high and rect.xy[0][0] == pfet - 75]
        assert len(below) == 1 and len(above) == 1


def test_forced_jog_joined_on_the_bar(table, monkeypatch):
    # Gate B jogs 0.1 um, with its NMOS centre right of its PMOS centre
    forced = {"nfet": [475, 1005], "pfet": [475, 905]}
    monkeypatch.setattr(generate, "placements", lambda table, flags, widths=None: iter([(forced, 1840)]))
    layout = generate.generate(build.load_cell("we_nand2_1"), table)
    assert layout.gate_x == forced
    low, high = templates.row_poly(table)
    for column, name in enumerate(["A", "B"]):
        bar = [rect for rect in layout.design.rects.values()
               if rect.layer[0] == "poly" and rect.netname == name and rect.xy[0][1] == low and rect.xy[1][1] == high]
        (x0, _), (x1, _) = bar[0].xy
        assert x0 <= min(forced["nfet"][column], forced["pfet"][column]) - 75
        assert x1 >= max(forced["nfet"][column], forced["pfet"][column]) + 75


def test_narrower_cell_wins_over_strip_order(table, monkeypatch):
    # Two copies of the one strip order of we_aoi21_1, of which the first is refused at every width
    choices, draw, tried = generate._choices, generate._draw, []
    monkeypatch.setattr(generate, "_choices", lambda *args: [dict(pair) for pair in choices(*args) for _ in range(2)])

    def refuse_first(cell, table, gate, sizes, columns, sequences, flags, joins, gate_x, width):
        tried.append((sequences, width))
        if sequences is tried[0][0]:
            raise generate.RouteError("refused by the test")
        return draw(cell, table, gate, sizes, columns, sequences, flags, joins, gate_x, width)

    monkeypatch.setattr(generate, "_draw", refuse_first)
    layout = generate.generate(build.load_cell("we_aoi21_1"), table)
    assert layout.width == 1840
    assert tried[-1][0] is not tried[0][0]
    assert all(width == 1840 for _, width in tried)


def narrowest_only(table):
    narrow = copy.deepcopy(table)
    narrow["template"]["search_sites"] = 0
    return narrow


def test_unroutable_cell_names_the_narrowest_tries(table):
    # At 5 sites the four gate contacts of an AOI22 leave Y no gap in the contact row
    aoi22 = cell("we_test_aoi22", ["A1", "A2", "B1", "B2"], "(A1 & A2) | (B1 & B2)", ["A1", "A2", "B2", "B1"])
    with pytest.raises(generate.GenerateError, match=r"^we_test_aoi22: no strip order routes in 54 layouts") as error:
        generate.generate(aoi22, narrowest_only(table))
    assert str(error.value).count("with gates at") == 3
    assert "2.300" not in str(error.value).split(":")[0]


def test_cell_one_site_wider_where_the_narrowest_does_not_route(table):
    layout = generate.generate(build.load_cell("we_aoi22_1"), table)
    site = rules.nm(table, "template", "site")
    assert layout.width == 6 * site
    with pytest.raises(generate.GenerateError, match="no strip order routes"):
        generate.generate(build.load_cell("we_aoi22_1"), narrowest_only(table))


@pytest.mark.parametrize("count", [-1, 1.5, True, "two"])
def test_search_sites_must_be_whole(table, count):
    garbled = copy.deepcopy(table)
    garbled["template"]["search_sites"] = count
    with pytest.raises(generate.GenerateError, match="search_sites must be a whole number"):
        generate.generate(build.load_cell("we_nand2_1"), garbled)


# DOUBLE DRIVE
def test_double_drive_takes_the_single_fingers_twice(table):
    layout = generate.generate(build.load_cell("we_nand2_2"), table)
    assert sorted(layout.devices) == [("nfet", "A", 2, 655), ("nfet", "B", 2, 655),
                                      ("pfet", "A", 2, 420), ("pfet", "B", 2, 420)]
    assert layout.sequences["nfet"] in (["n1", "VGND", "n1", "Y", "n1"], ["n1", "Y", "n1", "VGND", "n1"])
    assert layout.width == 5 * rules.nm(table, "template", "site")


@pytest.mark.parametrize("drive", [0, 1.5, True, "2"])
def test_drive_must_be_whole(table, drive):
    nand = generate.Cell("we_test", ["A", "B"], "A & B", ["A", "B"], drive=drive)
    with pytest.raises(generate.GenerateError, match="drive .* must be a whole number of at least 1"):
        generate.generate(nand, table)


# PMOS JOIN TRACKS
def met1_bar(table, y):
    mcon = rules.nm(table, "rules", "mcon") // 2
    side = rules.nm(table, "rules", "met1_mcon_enclosure")
    return (0, y - mcon - side, 1000, y + mcon + side)


def test_pmos_join_tracks_keep_met1_spacing(table):
    low, high = sorted(rules.to_nm(table, y, "pmos_met1_y") for y in rules.value(table, "wiring", "pmos_met1_y"))
    space = rules.nm(table, "rules", "met1_space")
    assert generate._gap(met1_bar(table, low), met1_bar(table, high)) == space
    # The earlier second track at 1.87 um left 0.11 um between the bars
    assert generate._gap(met1_bar(table, 1870), met1_bar(table, high)) == space - 30


def test_two_pmos_met1_joins_at_once(table):
    # Y and p1 of we_aoi22_1 in order B1 A1 A2 B2 both recur on the PMOS strip
    aoi22 = cell("we_test_aoi22", ["A1", "A2", "B1", "B2"], "(A1 & A2) | (B1 & B2)", ["B1", "A1", "A2", "B2"])
    layout = generate.generate(aoi22, table)
    assert layout.sequences["pfet"] == ["Y", "p1", "VPWR", "p1", "Y"]
    bars = sorted((box[1] + box[3]) // 2 for pin in layout.pins.values() for layer, box in pin.get("extra", [])
                  if layer == "met1") + sorted((y0 + y1) // 2 for layer, x0, y0, x1, y1 in layout.obstructions
                                               if layer == "met1" and y0 > 1360)
    assert 2210 in bars


# INNER LANES
def inner_strip(table, lane):
    """A PMOS strip p1 Y p1 Y VPWR with p1 on the lane and Y on the met1 bar at 2.21 um."""
    sequences = {"nfet": ["VGND", "n1", "Y"], "pfet": ["p1", "Y", "p1", "Y", "VPWR"]}
    joins = {("pfet", "p1"): generate.InnerLane(lane)}
    flags = {"nfet": generate.contacted(sequences["nfet"], "VGND"),
             "pfet": generate.contacted(sequences["pfet"], "VPWR")}
    cut = generate._joined_flags(table, sequences, flags, joins)
    shapes, stubs = [], {}
    _, template_stubs, _, _ = templates.stack_geometry(table, "pfet", [845] * 4, cut["pfet"], [505, 935, 1365, 1795])
    for column, box in template_stubs.items():
        stubs["pfet", column] = list(box)
    sequences = {"pfet": sequences["pfet"], "nfet": []}
    generate._source_drain(None, table, sequences, joins, stubs, shapes)
    # The output wiring takes each Y contact's li1 as it stands after the bar has been reached
    shapes += [generate.Shape("li1", tuple(stubs["pfet", column]), "Y")
               for column, net in enumerate(sequences["pfet"]) if net == "Y"]
    return stubs, shapes


def test_inner_lane_is_offered_past_a_met1_contact(table):
    sequences = {"nfet": ["VGND", "n1", "Y"], "pfet": ["p1", "Y", "p1", "Y", "VPWR"]}
    plans = [joins[("pfet", "p1")] for _, joins in generate._join_plans(table, sequences)]
    inner = [lane for lane in plans if isinstance(lane, generate.InnerLane)]
    plain = [lane for lane in plans if lane is not generate.MET1 and not isinstance(lane, generate.InnerLane)]
    assert sorted(inner) == sorted(plain) and inner
    kinds = [isinstance(lane, generate.InnerLane) for lane in plans]
    assert kinds.index(True) > kinds.index(False)


def test_inner_lane_keeps_its_spacing(table):
    li_space = rules.nm(table, "rules", "li_space")
    lane = 1785
    stubs, shapes = inner_strip(table, lane)
    generate._check(table, shapes)
    lane_box = next(shape.box for shape in shapes if shape.layer == "li1" and shape.net == "p1"
                    and shape.box[1] == lane)
    _, row_top = templates.row_li(table)
    assert lane_box[1] - row_top >= li_space
    # The Y contact between the p1 columns is cut back to the rail and reaches the bar at 2.21 um
    y0 = stubs["pfet", 1][1]
    assert y0 - lane_box[3] == li_space
    assert any(shape.layer == "mcon" and shape.net == "Y" and shape.box[1] >= y0 for shape in shapes)


def test_inner_lane_too_near_the_bar(table):
    # One lane step nearer the rail, the Y contact's li1 down to the bar comes within 0.09 um of the lane
    stubs, shapes = inner_strip(table, 1865)
    with pytest.raises(generate.RouteError, match="li1 of .* under 0.170 um apart"):
        generate._check(table, shapes)


def test_inner_net_takes_one_contact_at_the_rail_end(table):
    widths, gate_x = [655, 655], [475, 905]
    for kind in ("nfet", "pfet"):
        shapes, stubs, spans, _ = templates.stack_geometry(table, kind, widths, [True, templates.FAR, True], gate_x)
        full, _, _, _ = templates.stack_geometry(table, kind, widths, [True, True, True], gate_x)
        middle = [shape for shape in shapes if shape[0] == "licon" and shape[1] < 690 < shape[3]]
        assert len(middle) == 1
        every = [shape for shape in full if shape[0] == "licon" and shape[1] < 690 < shape[3]]
        if kind == "nfet":
            assert middle[0][2] <= min(shape[2] for shape in every)
        else:
            assert middle[0][4] >= max(shape[4] for shape in every)


def test_obstructions_clear_of_pins(table):
    for name in build.cell_names():
        layout = generate.generate(build.load_cell(name), table)
        for layer, *box in layout.obstructions:
            for pin in layout.pins.values():
                if pin["layer"] == layer:
                    assert not any(generate._overlap(box, rect) for rect in pin["rects"]), (name, box)


@pytest.mark.parametrize("gap, clear", [(165, False), (170, True)])
def test_one_net_keeps_its_spacing(table, gap, clear):
    shapes = [generate.Shape("li1", (0, 0, 170, 340), "Y"), generate.Shape("li1", (170 + gap, 0, 340 + gap, 340), "Y")]
    assert generate._clear(table, shapes[:1], shapes[1:]) is clear


def test_order_must_name_each_input(table):
    with pytest.raises(generate.GenerateError, match="must name each input once"):
        generate.generate(cell("we_test", ["A", "B"], "A & B", ["A", "A"]), table)


def test_missing_sizing_section(table):
    bare = {key: value for key, value in table.items() if key != "sizing"}
    with pytest.raises(generate.GenerateError, match=r"\[sizing\] is missing"):
        generate.generate(build.load_cell("we_nand2_1"), bare)


def test_garbled_rule_table(tmp_path):
    broken = tmp_path / "sky130_hd.toml"
    broken.write_text("[template\nheight = 2.72\n")
    with pytest.raises(rules.RuleError, match="not a readable rule table"):
        rules.load(broken)


def test_missing_rule_table(tmp_path):
    with pytest.raises(rules.RuleError, match="rule table not found"):
        rules.load(tmp_path / "absent.toml")


def test_off_grid_dimension(table):
    with pytest.raises(rules.RuleError, match="off the 0.005 um grid"):
        rules.to_nm(table, 0.4213, "test width")


def test_antenna_areas_by_hand(table):
    layout = generate.generate(build.load_cell("we_nand2_1"), table)
    (_, nfet), (_, pfet) = (generate.device_size(table, kind, depth) for kind, depth in (("nfet", 2), ("pfet", 1)))
    length = 0.15
    assert layout.antenna["A"] == ("gate", pytest.approx((nfet + pfet) * length))
    # Output drain: the NMOS end beyond gate B (licon.11 0.055, licon.1 0.17 and licon.5a 0.04)
    # and the shared PMOS drain between the gates (0.43 - 0.15 um)
    assert layout.antenna["Y"] == ("diff", pytest.approx(0.265 * nfet + 0.28 * pfet))


def test_failed_build_leaves_no_view(tmp_path, table, monkeypatch):
    out = tmp_path / "build"
    (out / "gds").mkdir(parents=True)
    stale = out / "gds" / "we_nand2_1.gds"
    stale.write_text("stale")
    bare = {key: value for key, value in table.items() if key != "sizing"}
    with pytest.raises(generate.GenerateError):
        build.build("we_nand2_1", out, bare)
    assert not stale.exists()
    assert not (out / "lef" / "we_nand2_1.lef").exists()


def test_fingers_of_one_input_share_a_pad(table):
    nand2 = cell("we_test_nand2", ["A", "B"], "A & B", ["A", "B"],
                 {"A": {"nfet": (2, 0.42), "pfet": (2, 0.42)}, "B": {"nfet": (1, 0.655), "pfet": (1, 0.42)}})
    layout = generate.generate(nand2, table)
    assert len(layout.pins["A"]["rects"]) == 1
    low, high = templates.row_poly(table)
    row_poly = [rect for rect in layout.design.rects.values()
                if rect.layer[0] == "poly" and rect.netname == "A" and rect.xy[0][1] == low and rect.xy[1][1] == high]
    assert len(row_poly) == 1
    (x0, _), (x1, _) = row_poly[0].xy
    assert x0 <= layout.gate_x["nfet"][0] - 75 and x1 >= layout.gate_x["nfet"][1] + 75


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_finger_count_must_be_whole(table, fingers):
    nand2 = cell("we_test_nand2", ["A", "B"], "A & B", ["A", "B"], {"A": {"nfet": (fingers, 0.42), "pfet": (1, 0.42)}})
    with pytest.raises(generate.GenerateError, match=r"we_test_nand2: nfet A has .* fingers, where a whole number"):
        generate.generate(nand2, table)


def test_rule_table_finger_count_must_be_whole(table):
    broken = {**table, "sizing": {**table["sizing"], "nfet_depth2": {"width": 0.655, "fingers": 0}}}
    with pytest.raises(generate.GenerateError, match=r"\[sizing\] nfet_depth2 fingers must be a whole number"):
        generate.generate(build.load_cell("we_nand2_1"), broken)


def test_output_diffusion_at_a_width_step_by_hand(table):
    # NMOS Y between B1 (0.42 um) and A1 (0.655 um) at the 0.475 um pitch: 0.325 um of the narrow
    # finger, and the wide finger's 0.25 um overhang above it. PMOS Y at the strip end: 0.265 um of 0.845 um.
    aoi21 = cell("we_test_aoi21", ["A1", "A2", "B1"], "(A2 & A1) | B1", ["B1", "A1", "A2"])
    layout = generate.generate(aoi21, table)
    assert layout.sequences["nfet"].index("Y") == 1 and layout.sequences["pfet"].index("Y") == 0
    hand = 0.42 * 0.325 + (0.655 - 0.42) * 0.25 + 0.265 * 0.845
    assert layout.antenna["Y"] == ("diff", pytest.approx(hand))


def test_output_joined_on_met1_where_a_strip_reaches_it_twice(table):
    # NMOS Y-n1-VGND-Y has no li1 path between its two Y contacts past the VGND contact
    aoi21 = cell("we_test_aoi21", ["A1", "A2", "B1"], "(A2 & A1) | B1", ["A1", "A2", "B1"])
    layout = generate.generate(aoi21, table)
    assert layout.sequences["nfet"] == ["Y", "n1", "VGND", "Y"]
    assert any(rect.layer[0] == "met1" and rect.netname == "Y" for rect in layout.design.rects.values())


# PINS AND INNER NETS
def test_pins_hold_every_li1_shape_of_their_net(table):
    for name in build.cell_names():
        layout = generate.generate(build.load_cell(name), table)
        for rect in layout.design.rects.values():
            net = rect.netname
            if rect.layer[0] in ("li1", "met1") and net in layout.pins and layout.pins[net]["use"] == "SIGNAL":
                box = tuple(int(value) for point in rect.xy for value in point)
                assert (rect.layer[0], box) in generate.pin_boxes(layout.pins[net]), (name, net, box)
        signal = [(layer, box) for pin in layout.pins.values() if pin["use"] == "SIGNAL"
                  for layer, box in generate.pin_boxes(pin)]
        for layer, *box in layout.obstructions:
            assert not any(generate._gap(box, other) < 0 for other_layer, other in signal if other_layer == layer), \
                (name, box)
        # An inner net's met1 may cross a pin's li1, but never its clear landing
        bars = [generate.Shape(layer, tuple(box)) for layer, *box in layout.obstructions if layer == "met1"]
        for pin in layout.pins.values():
            if pin["use"] == "SIGNAL":
                assert generate.landing_clear(table, pin["rects"][0], bars), name


def test_central_cells_join_inner_nets_on_li1(table):
    for name in ("we_nand2_1", "we_nor2_1", "we_aoi21_1", "we_oai21_1"):
        layout = generate.generate(build.load_cell(name), table)
        metal = [rect for rect in layout.design.rects.values() if rect.layer[0] == "met1"]
        assert {rect.netname for rect in metal} == {"VGND", "VPWR"}, name


def test_oai21_joins_n1_under_a_cut_output_contact(table):
    # NMOS VGND B1 n1 A1 Y A2 n1: n1 passes below the Y contact between its two columns
    layout = generate.generate(build.load_cell("we_oai21_1"), table)
    assert layout.sequences["nfet"] == ["VGND", "n1", "Y", "n1"]
    lanes = [rect.xy for rect in layout.design.rects.values() if rect.layer[0] == "li1" and rect.netname == "n1"
             and rect.xy[1][0] - rect.xy[0][0] > 500]
    assert [(int(a[1]), int(b[1])) for a, b in lanes] == [(255, 425)]
    licon = [shape for shape in templates.stack_geometry(table, "nfet", [655] * 3, *_flags(table, layout, "nfet"))[0]
             if shape[0] == "licon"]
    column = templates.column_x(table, layout.gate_x["nfet"])[2]
    # li.3 above the lane, which ends at 0.425 um
    assert min(shape[2] for shape in licon if shape[1] < column < shape[3]) >= 595


def _flags(table, layout, kind):
    flags = {"nfet": generate.contacted(layout.sequences["nfet"], "VGND"),
             "pfet": generate.contacted(layout.sequences["pfet"], "VPWR")}
    plans = generate._join_plans(table, layout.sequences)
    joins = next(joins for met1, joins in plans if met1 == 0 and joins["nfet", "n1"] == 255)
    return generate._joined_flags(table, layout.sequences, flags, joins)[kind], layout.gate_x[kind]


def test_rail_side_lane_refused_past_a_rail_contact(table):
    # PMOS Y B1 p1 A1 VPWR A2 p1: the VPWR contact between the p1 columns must reach its rail
    layout = generate.generate(build.load_cell("we_aoi21_1"), table)
    assert layout.sequences["pfet"] == ["Y", "p1", "VPWR", "p1"]
    rail_side = generate._lanes(table, "pfet")[0]
    plans = generate._join_plans(table, layout.sequences)
    joins = next(joins for met1, joins in plans if joins.get(("pfet", "p1")) == rail_side)
    flags = {"nfet": generate.contacted(layout.sequences["nfet"], "VGND"),
             "pfet": generate.contacted(layout.sequences["pfet"], "VPWR")}
    cut = generate._joined_flags(table, layout.sequences, flags, joins)["pfet"]
    with pytest.raises(templates.RoomError, match="pfet source/drain 2 has no room"):
        templates.stack_geometry(table, "pfet", [845] * 3, cut, layout.gate_x["pfet"])
    lanes = [rect.xy for rect in layout.design.rects.values() if rect.layer[0] == "li1" and rect.netname == "p1"
             and rect.xy[1][0] - rect.xy[0][0] > 500]
    assert len(lanes) == 1 and lanes[0][0][1] < rail_side


def test_met1_join_keeps_clear_of_the_output_landing(table, monkeypatch):
    # With no li1 lane, n1 of we_oai21_1 joins on met1 over the NMOS strip, and the Y pin must land elsewhere
    monkeypatch.setattr(generate, "_lanes", lambda table, kind: [])
    layout = generate.generate(build.load_cell("we_oai21_1"), table)
    bars = [generate.Shape(layer, tuple(box)) for layer, *box in layout.obstructions if layer == "met1"]
    assert len(bars) == 1
    for name in ("A1", "A2", "B1", "Y"):
        assert generate.landing_clear(table, layout.pins[name]["rects"][0], bars), name
    assert not generate.landing_clear(table, (1065, 340, 1235, 680), bars)


@pytest.mark.parametrize("gap, clear", [(135, False), (140, True)])
def test_landing_just_past_met1_spacing(table, gap, clear):
    pin = (65, 1025, 235, 1355)                  # centred on (0.15, 1.19)
    pad = generate.landing_pad(table, pin)
    metal = generate.Shape("met1", (pad[2] + gap, 1000, pad[2] + gap + 140, 1400), "n1")
    assert generate.landing_clear(table, pin, [metal]) is clear


def test_shortened_contact_carries_wide_li1(table):
    widths, gate_x = [655, 655], [475, 905]
    flags = [True, templates.Span(low=595, wide=True), True]
    shapes, stubs, _, columns = templates.stack_geometry(table, "nfet", widths, flags, gate_x)
    licon = [shape for shape in shapes if shape[0] == "licon" and shape[1] < columns[1] < shape[3]]
    assert len(licon) == 1 and licon[0][2] >= 595
    x0, y0, x1, y1 = stubs[1]
    assert (x1 - x0, y0, y1) == (330, licon[0][2], licon[0][4])


def test_contact_near_a_lane(table):
    widths, gate_x = [845, 845], [475, 905]
    flags = [True, templates.Span(near=1950), True]
    shapes, stubs, _, columns = templates.stack_geometry(table, "pfet", widths, flags, gate_x)
    licon = [shape for shape in shapes if shape[0] == "licon" and shape[1] < columns[1] < shape[3]]
    assert [(shape[2], shape[4]) for shape in licon] == [(1865, 2035)]
    assert stubs[1][2] - stubs[1][0] == 330


def test_cut_contact_without_room(table):
    flags = [True, templates.Span(high=400, wide=True), True]
    with pytest.raises(templates.RoomError, match="nfet source/drain 1 has no room"):
        templates.stack_geometry(table, "nfet", [655, 655], flags, [475, 905])
