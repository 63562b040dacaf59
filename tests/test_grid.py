import dataclasses
import functools
import os
import re
import runpy
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from wellsized import gds, generate, lef, rules
from wellsized.checks import grid

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.py").is_file())
KIT_CELLS = {"we_aoi21_1": "sky130_fd_sc_hd__a21oi_1", "we_aoi22_1": "sky130_fd_sc_hd__a22oi_1",
             "we_nand2_1": "sky130_fd_sc_hd__nand2_1", "we_nand2_2": "sky130_fd_sc_hd__nand2_2",
             "we_nor2_1": "sky130_fd_sc_hd__nor2_1", "we_oai21_1": "sky130_fd_sc_hd__o21ai_1",
             "we_oai22_1": "sky130_fd_sc_hd__o22ai_1"}
KIT_SITES = {"we_aoi21_1": 4, "we_aoi22_1": 6, "we_nand2_1": 3, "we_nand2_2": 5, "we_nor2_1": 3, "we_oai21_1": 4,
             "we_oai22_1": 5}


@pytest.fixture(scope="module")
def table():
    return rules.load()


def build(table, folder, name="we_nand2_1"):
    cell = runpy.run_path(str(ROOT / "cells" / name / f"{name}.py"))["CELL"]
    layout = generate.generate(cell, table)
    gds_path = gds.write(layout, folder / "gds" / f"{name}.gds", table)
    lef_path = lef.write(layout, folder / "lef" / f"{name}.lef", table)
    return layout, gds_path, lef_path


@functools.cache
def via_pad():
    return grid.read_via_pad(grid.tech_lef_path(None))


def check(gds_path, lef_path, table):
    return grid.check_cell(gds_path, lef_path, table, via_pad())


def kit_lef(folder, widths):
    """A kit LEF holding one macro of each given width (database units)."""
    lines = ["VERSION 5.7 ;", '  NOWIREEXTENSIONATPIN ON ;']
    for macro, width in widths.items():
        lines += [f"MACRO {macro}", "  CLASS CORE ;", f"  SIZE {width / rules.NM:.3f} BY 2.720 ;",
                  "  PIN A", "    DIRECTION INPUT ;", "  END A", f"END {macro}"]
    path = folder / "kit.lef"
    path.write_text("\n".join(lines + ["END LIBRARY"]) + "\n")
    return path


def kit_as_built(folder, *cells):
    """A kit LEF whose cell for each function is exactly as wide as the built cell."""
    widths = {}
    for name in cells:
        width = grid.read_lef(folder / "lef" / f"{name}.lef")[name].size[0]
        widths[grid.kit_cell(name)] = int(width * rules.NM)
    return kit_lef(folder, widths)


def run_cli(folder, *cells, kit=None):
    kit = kit or kit_as_built(folder, *cells)
    return subprocess.run([sys.executable, "-m", "wellsized.checks.grid", "--build", str(folder),
                           "--kit-lef", str(kit), *cells], cwd=ROOT, capture_output=True, text=True)


def run_main(capsys, *args):
    status = grid.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def pin_block(text, name):
    return re.search(rf"  PIN {name}\n.*?  END {name}\n", text, re.S).group(0)


def edit_lef(path, old, new, pin=None):
    text = path.read_text()
    scope = pin_block(text, pin) if pin else text
    assert scope.count(old) == 1, old
    path.write_text(text.replace(scope, scope.replace(old, new)))


def rect_line(rect):
    return "RECT " + " ".join(f"{value / rules.NM:.3f}" for value in rect) + " ;"


def shifted(rect, dx=0, dy=0):
    x0, y0, x1, y1 = rect
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def same_box(polygon, box):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return all(abs(a - b) < 1e-6 for a, b in zip((x0, y0, x1, y1), box))


def edit_top(path, change):
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == path.stem)
    change(top)
    library.write_gds(str(path))


def move_template(top, suffix, dx, dy):
    """Moves every shape of one template, and the origin in its GDS property, by dx and dy."""
    for polygon in top.polygons:
        value = polygon.get_gds_property(gds.TEMPLATE_PROPERTY)
        if value is None:
            continue
        name, x, y = value.rstrip("\0").split()
        if name.endswith(suffix):
            polygon.translate(dx / rules.NM, dy / rules.NM)
            polygon.set_gds_property(gds.TEMPLATE_PROPERTY, f"{name} {int(x) + dx} {int(y) + dy}")


def move_lef_pin(layout, path, name, dx=0, dy=0):
    rect = layout.pins[name]["rects"][0]
    edit_lef(path, rect_line(rect), rect_line(shifted(rect, dx, dy)), pin=name)


def resize(table, layout, gds_path, lef_path, width):
    """Sets the cell width in the LEF SIZE, rails and prBoundary, and in the GDS rails and rail pin shapes."""
    edit_lef(lef_path, f"SIZE {layout.width / rules.NM:.3f} BY", f"SIZE {width / rules.NM:.3f} BY")
    for rail in ("VGND", "VPWR"):
        x0, y0, _, y1 = layout.pins[rail]["rects"][0]
        edit_lef(lef_path, rect_line((x0, y0, layout.width, y1)), rect_line((x0, y0, width, y1)), pin=rail)
    layers = {rules.layer(table, name) for name in ("met1", "met1_pin", "prboundary")}

    def change(top):
        for polygon in list(top.polygons):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if (polygon.layer, polygon.datatype) in layers and round(x1 * rules.NM) == layout.width and x0 == 0:
                top.remove(polygon)
                top.add(gdstk.rectangle((0, y0), (width / rules.NM, y1),
                                        layer=polygon.layer, datatype=polygon.datatype))

    edit_top(gds_path, change)


# CLEAN CELLS
@pytest.mark.parametrize("name", CELLS)
def test_real_cells_pass(table, tmp_path, name):
    _, gds_path, lef_path = build(table, tmp_path, name)
    assert check(gds_path, lef_path, table) == []


def test_cli_prints_one_figure(table, tmp_path):
    for name in CELLS:
        build(table, tmp_path, name)
    result = run_cli(tmp_path, *CELLS)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(CELLS) + 1 and lines[-1] == "errors = 0"
    assert result.stderr == ""


def test_cli_as_make_grid(table, tmp_path):
    for name in CELLS:
        build(table, tmp_path, name)
    result = subprocess.run([sys.executable, "-m", "wellsized.checks.grid", "--build", str(tmp_path), *CELLS],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"{name} {table['sites'][name]} sites, kit cell {KIT_CELLS[name]} {KIT_SITES[name]} sites"
        for name in CELLS] + ["errors = 0"]
    assert result.stderr == ""


# PLANTED ERRORS
def test_pin_off_track(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path)
    rect = layout.pins["A"]["rects"][0]
    edit_lef(lef_path, rect_line(rect), rect_line(shifted(rect, dx=5)))
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 1
    assert str(lef_path) in errors[0] and "pin A" in errors[0] and "li1 track" in errors[0]


def test_pin_off_manufacturing_grid(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path)
    rect = layout.pins["B"]["rects"][0]
    x0, y0, x1, y1 = (value / rules.NM for value in rect)
    edit_lef(lef_path, rect_line(rect), f"RECT {x0 + 0.0005:.4f} {y0:.3f} {x1 + 0.0005:.4f} {y1:.3f} ;")
    errors = check(gds_path, lef_path, table)
    assert any("off the 0.005 um grid" in error for error in errors)


def test_template_half_site_off(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)
    edit_top(gds_path, lambda top: move_template(top, "_nfet", rules.nm(table, "template", "site") // 2, 0))
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 1
    assert "we_nand2_1_nfet" in errors[0] and "placement grid" in errors[0]


def test_no_template(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)

    def strip(top):
        for polygon in top.polygons:
            polygon.delete_gds_property(gds.TEMPLATE_PROPERTY)

    edit_top(gds_path, strip)
    errors = check(gds_path, lef_path, table)
    assert errors == [f"{gds_path}: top cell we_nand2_1 holds no template shapes"]


def test_garbled_template_property(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)

    def garble(top):
        polygon = next(polygon for polygon in top.polygons if polygon.get_gds_property(gds.TEMPLATE_PROPERTY))
        polygon.set_gds_property(gds.TEMPLATE_PROPERTY, "we_nand2_1_nfet zero 0")

    edit_top(gds_path, garble)
    errors = check(gds_path, lef_path, table)
    assert errors == [f"{gds_path}: template property 'we_nand2_1_nfet zero 0' is not TEMPLATE X Y"]


def test_cell_reference_refused(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)
    library = gdstk.read_gds(str(gds_path))
    top = library.cells[0]
    sub = library.new_cell("we_nand2_1_pfet")
    sub.add(gdstk.rectangle((0, 0), (0.1, 0.1), layer=65, datatype=20))
    top.add(gdstk.Reference(sub))
    library.write_gds(str(gds_path))
    errors = check(gds_path, lef_path, table)
    assert errors == [f"{gds_path}: top cell we_nand2_1 references cell we_nand2_1_pfet; a cell must be flat"]


# A 1.855 um we_aoi21_1 is the width its gates need on one pitch shared by both strips
@pytest.mark.parametrize("name, width", [("we_nand2_1", 1480), ("we_aoi21_1", 1855)])
def test_width_not_whole_sites(table, tmp_path, name, width):
    layout, gds_path, lef_path = build(table, tmp_path, name)
    edit_lef(lef_path, f"SIZE {layout.width / rules.NM:.3f} BY", f"SIZE {width / rules.NM:.3f} BY")
    errors = check(gds_path, lef_path, table)
    assert any("not a whole number of" in error for error in errors)
    assert any("prBoundary" in error for error in errors)


def test_cell_not_whole_sites_in_gds_and_lef(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path, "we_aoi21_1")
    resize(table, layout, gds_path, lef_path, 1855)
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 1
    assert "1.855" in errors[0] and "not a whole number of 0.460 um sites" in errors[0]


def test_height_not_row(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path)
    edit_lef(lef_path, f"BY {layout.height / rules.NM:.3f} ;", f"BY {(layout.height + 340) / rules.NM:.3f} ;")
    errors = check(gds_path, lef_path, table)
    assert any("row height" in error for error in errors)


def test_lef_rail_wrong_width(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path)
    rect = layout.pins["VGND"]["rects"][0]
    edit_lef(lef_path, rect_line(rect), rect_line((rect[0], rect[1] + 40, rect[2], rect[3] - 40)), pin="VGND")
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 1
    assert "VGND rail" in errors[0] and str(lef_path) in errors[0]


def test_gds_rail_wrong_width(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path)
    met1 = rules.layer(table, "met1")
    x0, y0, x1, y1 = (value / rules.NM for value in layout.pins["VPWR"]["rects"][0])

    def narrow(top):
        rail = next(polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == met1
                    and same_box(polygon, (x0, y0, x1, y1)))
        top.remove(rail)
        top.add(gdstk.rectangle((x0, y0 + 0.05), (x1, y1), layer=met1[0], datatype=met1[1]))

    edit_top(gds_path, narrow)
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 1
    assert "VPWR rail met1" in errors[0] and str(gds_path) in errors[0]


@pytest.mark.parametrize("rail_first", [False, True])
def test_two_lef_edits_in_either_order(table, tmp_path, rail_first):
    layout, gds_path, lef_path = build(table, tmp_path)
    rail = layout.pins["VGND"]["rects"][0]
    pin = layout.pins["A"]["rects"][0]
    edit_lef(lef_path, rect_line(rail), rect_line((rail[0], rail[1], rail[2], rail[3] + 10)), pin="VGND")
    edit_lef(lef_path, rect_line(pin), rect_line(shifted(pin, dy=5)))
    if rail_first:
        text = lef_path.read_text()
        block = pin_block(text, "VGND")
        text = text.replace(block, "").replace("  PIN A\n", block + "  PIN A\n")
        lef_path.write_text(text)
        assert text.index("PIN VGND") < text.index("PIN A")
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 2
    assert sum("pin A" in error and "li1 track" in error for error in errors) == 1
    assert sum("VGND rail" in error for error in errors) == 1

    result = run_cli(tmp_path, "we_nand2_1")
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["we_nand2_1 3 sites, kit cell sky130_fd_sc_hd__nand2_1 3 sites",
                                          "errors = 2"]
    assert len(result.stderr.splitlines()) == 2


# PIN LANDINGS
def add_lef_metal(lef_path, box):
    text = lef_path.read_text()
    end = text.rindex("  END\nEND ")
    lef_path.write_text(text[:end] + f"    LAYER met1 ;\n      {rect_line(box)}\n" + text[end:])


def test_pin_of_several_rectangles_passes(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path, "we_aoi21_1")
    assert len(layout.pins["Y"]["rects"]) > 3
    assert pin_block(lef_path.read_text(), "Y").count("RECT ") == len(layout.pins["Y"]["rects"])
    assert check(gds_path, lef_path, table) == []


def test_pin_without_its_track_rectangle(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path, "we_aoi21_1")
    landing = layout.pins["Y"]["rects"][0]
    assert not any(grid._on_crossing(grid.grids.li1(table), box) for box in layout.pins["Y"]["rects"][1:])
    edit_lef(lef_path, f"        {rect_line(landing)}\n", "", pin="Y")
    errors = check(gds_path, lef_path, table)
    assert errors[0] == f"{lef_path}: pin Y has no rectangle centred on an li1 track crossing " \
                        f"(first at {' '.join(f'{v / rules.NM:.3f}' for v in layout.pins['Y']['rects'][1])})"
    assert all("pin Y" in error for error in errors)


@pytest.mark.parametrize("gap, caught", [(140, False), (135, True)])
def test_met1_beside_the_landing(table, tmp_path, gap, caught):
    # The L1M1_PR pad on pin A reaches 0.115 um above its centre at y 1.19
    layout, gds_path, lef_path = build(table, tmp_path)
    x0, y0, x1, y1 = layout.pins["A"]["rects"][0]
    top = (y0 + y1) // 2 + 115
    add_lef_metal(lef_path, (x0, top + gap, x1, top + gap + 140))
    errors = check(gds_path, lef_path, table)
    assert errors == ([f"{lef_path}: pin A has no clear landing: the via's met1 pad on each track crossing it "
                       f"covers ({(x0 + x1) / 2 / rules.NM:.4f}, 1.1900) comes within 0.140 um of met1"]
                      if caught else [])


def test_pin_under_met1_reported_from_lef(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path)
    x0, y0, x1, y1 = layout.pins["A"]["rects"][0]
    cover = (x0, y0 + 100, x1, y1 - 100)
    add_lef_metal(lef_path, cover)
    met1 = rules.layer(table, "met1")
    edit_top(gds_path, lambda top: top.add(gdstk.rectangle((cover[0] / rules.NM, cover[1] / rules.NM),
                                                           (cover[2] / rules.NM, cover[3] / rules.NM),
                                                           layer=met1[0], datatype=met1[1])))
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 1
    assert errors[0].startswith(f"{lef_path}: pin A has no clear landing")


def test_li1_of_a_pin_written_as_obstruction(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path, "we_aoi21_1")
    piece = layout.pins["Y"]["rects"][-1]
    edit_lef(lef_path, f"        {rect_line(piece)}\n", "", pin="Y")
    anchor = "  OBS\n    LAYER li1 ;\n"
    text = lef_path.read_text()
    assert text.count(anchor) == 1
    lef_path.write_text(text.replace(anchor, f"{anchor}      {rect_line(piece)}\n"))
    errors = check(gds_path, lef_path, table)
    assert any("li1 OBS" in error and "touches pin Y" in error for error in errors)


# Pin A of we_nand2_1 is 0.135 1.025 0.325 1.355 on li1, with no other li1 within 0.1 um of it
@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
@pytest.mark.parametrize("gap, caught", [(0, True), (5, False)])
def test_li1_obstruction_beside_a_pin(table, tmp_path, side, gap, caught):
    layout, gds_path, lef_path = build(table, tmp_path)
    x0, y0, x1, y1 = layout.pins["A"]["rects"][0]
    obstruction = {"left": (x0 - gap - 100, y0, x0 - gap, y1), "right": (x1 + gap, y0, x1 + gap + 100, y1),
                   "below": (x0, y0 - gap - 100, x1, y0 - gap), "above": (x0, y1 + gap, x1, y1 + gap + 100)}[side]
    anchor = "  OBS\n    LAYER li1 ;\n"
    text = lef_path.read_text()
    assert text.count(anchor) == 1
    lef_path.write_text(text.replace(anchor, f"{anchor}      {rect_line(obstruction)}\n"))
    line = lef_path.read_text().splitlines().index(f"      {rect_line(obstruction)}") + 1
    box = " ".join(f"{value / rules.NM:.3f}" for value in obstruction)
    assert check(gds_path, lef_path, table) == ([f"{lef_path}:{line}: li1 OBS {box} touches pin A, so part of "
                                                 f"its net is left out of its port"] if caught else [])


# LABELS
def move_label(path, text, origin, precision=None):
    """Moves the one label of a text to origin (um), writing the GDS at a finer precision if given."""
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.cells if cell.name == path.stem)
    (label,) = [label for label in top.labels if label.text == text]
    label.origin = origin
    if precision:
        library.precision = precision
    library.write_gds(str(path))


@pytest.mark.parametrize("x, y, shown", [(0.690, 2.187, "(0.690, 2.187)"), (0.690, 2.185, None),
                                         (0.692, 2.185, "(0.692, 2.185)"), (0.690, 2.1851, "(0.690, 2.1851)"),
                                         (0.6901, 2.185, "(0.6901, 2.185)")])
def test_label_off_grid(table, tmp_path, x, y, shown):
    _, gds_path, lef_path = build(table, tmp_path, "we_nor2_1")
    move_label(gds_path, "VPB", (x, y), precision=1e-10)
    errors = check(gds_path, lef_path, table)
    assert errors == ([f"{gds_path}: label VPB on 64/5 at {shown} is off the 0.005 um grid"] if shown else [])


@pytest.mark.parametrize("layer, texttype", [(68, 20), (235, 4), (0, 0)])
def test_label_off_grid_on_any_layer(table, tmp_path, layer, texttype):
    _, gds_path, lef_path = build(table, tmp_path)
    edit_top(gds_path, lambda top: top.add(gdstk.Label("note", (0.5, 1.003), layer=layer, texttype=texttype)))
    assert check(gds_path, lef_path, table) == [
        f"{gds_path}: label note on {layer}/{texttype} at (0.500, 1.003) is off the 0.005 um grid"]


@pytest.mark.parametrize("first, second", [((0.501, 1.0), (0.5, 1.004)), ((0.5, 1.004), (0.501, 1.0))])
def test_each_label_off_grid_reported(table, tmp_path, first, second):
    _, gds_path, lef_path = build(table, tmp_path)

    def add(top):
        top.add(gdstk.Label("one", first, layer=67, texttype=5), gdstk.Label("two", second, layer=67, texttype=5))

    edit_top(gds_path, add)
    assert check(gds_path, lef_path, table) == [
        f"{gds_path}: label one on 67/5 at ({first[0]:.3f}, {first[1]:.3f}) is off the 0.005 um grid",
        f"{gds_path}: label two on 67/5 at ({second[0]:.3f}, {second[1]:.3f}) is off the 0.005 um grid"]


# Labels of we_nor2_1 as built on commit 5510020, at the integer-nm centre of each pin shape
LABELS_5510020 = [("A", 67, 5, 230, 1190), ("B", 67, 5, 1150, 1190), ("VGND", 68, 5, 690, 0),
                  ("VNB", 64, 59, 690, 0), ("VPB", 64, 5, 690, 2107), ("VPWR", 68, 5, 690, 2720),
                  ("Y", 67, 5, 690, 465), ("Y", 67, 5, 690, 1190), ("Y", 67, 5, 690, 2187),
                  ("Y", 67, 5, 905, 2210), ("Y", 67, 5, 1120, 2040)]


def centre_labels(table, layout):
    labels = []
    for name, pin in layout.pins.items():
        boxes = generate.pin_boxes(pin) if pin["use"] == "SIGNAL" else [(pin["layer"], pin["rects"][0])]
        for layer, (x0, y0, x1, y1) in boxes:
            number, texttype = gds._layer(table, layer, "label")
            labels.append(gdstk.Label(name, ((x0 + x1) // 2 / rules.NM, (y0 + y1) // 2 / rules.NM),
                                      layer=number, texttype=texttype))
    return labels


def test_labels_of_commit_5510020(table, tmp_path, capsys):
    layout, gds_path, _ = build(table, tmp_path, "we_nor2_1")
    labels = centre_labels(table, layout)
    assert sorted((label.text, label.layer, label.texttype, *(round(value * rules.NM) for value in label.origin))
                  for label in labels) == LABELS_5510020

    def replace(top):
        top.remove(*top.labels)
        top.add(*labels)

    edit_top(gds_path, replace)
    assert run_main(capsys, "--build", tmp_path, "we_nor2_1") == (
        1, ["we_nor2_1 3 sites, kit cell sky130_fd_sc_hd__nor2_1 3 sites", "errors = 2"], [
        f"{gds_path}: label Y on 67/5 at (0.690, 2.187) is off the 0.005 um grid",
        f"{gds_path}: label VPB on 64/5 at (0.690, 2.107) is off the 0.005 um grid"])


@pytest.mark.parametrize("name", CELLS)
def test_generated_labels_on_grid_inside_their_shapes(table, name):
    layout = generate.generate(runpy.run_path(str(ROOT / "cells" / name / f"{name}.py"))["CELL"], table)
    shapes = [(pin.netname, pin.layer[0], pin.xy.tolist()) for pin in layout.design.pins.values()]
    texts = list(layout.design.texts.values())
    assert len(texts) == len(shapes)
    for text in texts:
        x, y = (int(value) for value in text.xy)
        assert x % 5 == 0 and y % 5 == 0, (text.text, x, y)
        assert any(net == text.text and layer == text.layer[0] and x0 <= x <= x1 and y0 <= y <= y1
                   for net, layer, [[x0, y0], [x1, y1]] in shapes), (text.text, x, y)


@pytest.mark.parametrize("box, point", [
    ((600, 1655, 780, 2720), [690, 2185]),         # centre (690, 2187.5) snapped down
    ((600, 1655, 784, 2719), [690, 2185]),
    ((1001, 0, 1005, 100), [1005, 50]),            # the one grid point at the box edge
    ((1001, 1001, 1009, 1009), [1005, 1005]),
    ((1003, 0, 1003, 100), None),
    ((1001, 0, 1004, 100), None),
    ((0, 1001, 100, 1004), None),
])
def test_label_point(box, point):
    if point is None:
        with pytest.raises(generate.GenerateError, match="holds no point of the 0.005 um grid"):
            generate.label_point(5, box, "shape")
    else:
        assert generate.label_point(5, box, "shape") == point


def test_label_without_grid_point_refused(table):
    design = generate.laygo2.object.database.Design(name="we_test", libname="wellsized")
    pins = {"A": {"layer": "li1", "rects": [(135, 1025, 325, 1355)], "use": "SIGNAL"},
            "Y": {"layer": "li1", "rects": [(605, 470, 775, 1910)], "extra": [("li1", (1001, 470, 1004, 640))],
                  "use": "SIGNAL"}}
    with pytest.raises(generate.GenerateError) as caught:
        generate._labels(table, design, pins)
    assert str(caught.value) == ("we_test: li1 shape 1.001 0.470 1.004 0.640 of pin Y holds no point of the "
                                 "0.005 um grid, so its label cannot be placed")


# TECHNOLOGY LEF
def test_landing_via_from_the_technology_lef():
    assert grid.read_via_pad(grid.tech_lef_path(None)) == (-145, -115, 145, 115)


VIA_TEXT = """VIA L1M1_PR DEFAULT
  LAYER mcon ;
  RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
  RECT -0.145 -0.115 0.145 0.115 ;
END L1M1_PR
"""


@pytest.mark.parametrize("text, says", [
    (VIA_TEXT.replace("L1M1_PR", "M1M2_PR"), "has no VIA L1M1_PR"),
    (VIA_TEXT.replace("END L1M1_PR\n", ""), "file ends inside VIA L1M1_PR"),
    (VIA_TEXT.replace("  RECT -0.145", "  RECT -0.145 -0.115 0.145 0.115 ;\n  RECT -0.145"), "2 met1 RECTs"),
    (VIA_TEXT.replace("-0.145 -0.115 0.145 0.115", "-0.145 -0.115 wide 0.115"), "values must be numbers"),
])
def test_garbled_technology_lef(tmp_path, text, says):
    path = tmp_path / "tech.lef"
    path.write_text(text)
    with pytest.raises(grid.CheckError, match=says):
        grid.read_via_pad(path)


def test_technology_lef_missing(table, tmp_path, capsys):
    for name in CELLS:
        build(table, tmp_path, name)
    status, out, err = run_main(capsys, "--build", tmp_path, "--kit-lef", kit_as_built(tmp_path, *CELLS),
                                "--tech-lef", tmp_path / "none.tlef", *CELLS)
    assert status == 2 and out == []
    assert err == [f"grid check: {tmp_path / 'none.tlef'}: technology LEF not found"]


def test_no_flow_home(table, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    build(table, tmp_path)
    status, _, err = run_main(capsys, "--build", tmp_path, "--kit-lef", kit_as_built(tmp_path, "we_nand2_1"),
                              "we_nand2_1")
    assert status == 2
    assert err == ["grid check: FLOW_HOME is not set, so the technology LEF cannot be found; "
                   "set it or give --tech-lef"]


# ONE GRID STEP AND WHOLE PITCHES
@pytest.mark.parametrize("dx, dy", [(5, 0), (0, 5)])
def test_template_one_step_off(table, tmp_path, dx, dy):
    _, gds_path, lef_path = build(table, tmp_path)
    edit_top(gds_path, lambda top: move_template(top, "_pfet", dx, dy))
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 1
    assert "we_nand2_1_pfet" in errors[0] and "off the placement grid" in errors[0]


def test_template_whole_site(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)
    edit_top(gds_path, lambda top: move_template(top, "_nfet", rules.nm(table, "template", "site"), 0))
    assert check(gds_path, lef_path, table) == []


@pytest.mark.parametrize("dx, dy", [(5, 0), (0, -5)])
def test_pin_one_step_off(table, tmp_path, dx, dy):
    layout, gds_path, lef_path = build(table, tmp_path)
    move_lef_pin(layout, lef_path, "B", dx, dy)
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 1
    assert errors[0].startswith(f"{lef_path}:") and "pin B" in errors[0] and "li1 track" in errors[0]


@pytest.mark.parametrize("dx, dy", [(-460, 0), (0, 340)])
def test_pin_whole_pitch(table, tmp_path, dx, dy):
    layout, gds_path, lef_path = build(table, tmp_path)
    assert (abs(dx), abs(dy)) in ((rules.nm(table, "tracks", "li1_x_pitch"), 0),
                                  (0, rules.nm(table, "tracks", "li1_y_pitch")))
    move_lef_pin(layout, lef_path, "A", dx, dy)
    assert check(gds_path, lef_path, table) == []


@pytest.mark.parametrize("step", [5, -5])
def test_width_one_step(table, tmp_path, step):
    layout, gds_path, lef_path = build(table, tmp_path)
    resize(table, layout, gds_path, lef_path, layout.width + step)
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 1
    assert "not a whole number of 0.460 um sites" in errors[0]


@pytest.mark.parametrize("rail, dy", [("VGND", 5), ("VPWR", -5)])
def test_rail_one_step(table, tmp_path, rail, dy):
    layout, gds_path, lef_path = build(table, tmp_path)
    met1 = rules.layer(table, "met1")
    rect = layout.pins[rail]["rects"][0]
    box = tuple(value / rules.NM for value in rect)
    edit_lef(lef_path, rect_line(rect), rect_line(shifted(rect, dy=dy)), pin=rail)

    def move(top):
        drawn = next(polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == met1
                     and same_box(polygon, box))
        drawn.translate(0, dy / rules.NM)

    edit_top(gds_path, move)
    errors = check(gds_path, lef_path, table)
    assert len(errors) == 2
    assert f"{rail} rail" in errors[0] and str(lef_path) in errors[0]
    assert f"{rail} rail met1 spans" in errors[1] and str(gds_path) in errors[1]


# STATED WIDTH
# we_oai22_1 is the one cell wider than its kit cell, 6 sites against 5
@pytest.mark.parametrize("name", ["we_nand2_1", "we_oai22_1"])
@pytest.mark.parametrize("step", [-1, 0, 1])
def test_width_against_stated_sites(table, tmp_path, capsys, name, step):
    layout, gds_path, lef_path = build(table, tmp_path, name)
    site = rules.nm(table, "template", "site")
    stated = table["sites"][name]
    assert layout.width == stated * site
    sites = stated + step
    resize(table, layout, gds_path, lef_path, sites * site)
    error = (f"{lef_path}:8: width {sites * site / rules.NM:.3f} um is {sites} sites, but [sites] of "
             f"{table['_path']} states {stated} for {name}")
    assert check(gds_path, lef_path, table) == ([error] if step else [])
    assert run_main(capsys, "--build", tmp_path, name) == (
        1 if step else 0, [f"{name} {sites} sites, kit cell {KIT_CELLS[name]} {KIT_SITES[name]} sites",
                           f"errors = {1 if step else 0}"], [error] if step else [])


def test_stated_sites(table):
    assert {name: grid.stated_sites(table, name) for name in CELLS} == {
        "we_aoi21_1": 4, "we_aoi22_1": 6, "we_nand2_1": 3, "we_nand2_2": 5, "we_nor2_1": 3, "we_oai21_1": 4,
        "we_oai22_1": 6}


@pytest.mark.parametrize("name", ["we_nand2_1", "we_nor2_1", "we_aoi21_1", "we_oai21_1"])
def test_central_cells_keep_kit_sites(table, name):
    kit = grid.KitLef(grid.kit_lef_path(None))
    assert grid.stated_sites(table, name) * rules.nm(table, "template", "site") == kit.width(grid.kit_cell(name))


def rule_table(folder, old, new):
    text = rules.RULES.read_text()
    assert text.count(old) == 1, old
    path = folder / "rules.toml"
    path.write_text(text.replace(old, new))
    return path


def test_no_sites_entry(table, tmp_path, capsys):
    _, gds_path, lef_path = build(table, tmp_path)
    path = rule_table(tmp_path, "we_nand2_1 = 3\n", "")
    with pytest.raises(grid.CheckError) as caught:
        check(gds_path, lef_path, rules.load(path))
    assert str(caught.value) == f"{path}: [sites] states no site count for we_nand2_1"
    assert run_main(capsys, "--build", tmp_path, "--rules", path, "we_nand2_1") == (
        2, [], [f"grid check: {path}: [sites] states no site count for we_nand2_1"])


def test_no_sites_table(table, tmp_path, capsys):
    build(table, tmp_path)
    path = rule_table(tmp_path, "[sites]\n", "[stated_sites]\n")
    assert run_main(capsys, "--build", tmp_path, "--rules", path, "we_nand2_1") == (
        2, [], [f"grid check: {path}: the rule table has no [sites] table, so no site count is stated for "
                f"we_nand2_1"])


@pytest.mark.parametrize("value", ["0", "2.5", '"six"', "true"])
def test_garbled_sites_entry(table, tmp_path, capsys, value):
    build(table, tmp_path)
    path = rule_table(tmp_path, "we_nand2_1 = 3\n", f"we_nand2_1 = {value}\n")
    assert run_main(capsys, "--build", tmp_path, "--rules", path, "we_nand2_1") == (
        2, [], [f"grid check: {path}: [sites] we_nand2_1 = {value} is not a whole number of at least 1"])


# KIT WIDTH
def test_kit_lef_widths():
    kit = grid.KitLef(grid.kit_lef_path(None))
    assert {name: grid.kit_cell(name) for name in CELLS} == KIT_CELLS
    assert {name: kit.width(KIT_CELLS[name]) / 460 for name in CELLS} == KIT_SITES


@pytest.mark.parametrize("step, sites", [(-460, "2"), (-5, "2.99"), (5, "3.01"), (460, "4")])
def test_kit_width_reported_not_judged(table, tmp_path, capsys, step, sites):
    layout, _, _ = build(table, tmp_path)
    kit = kit_lef(tmp_path, {"sky130_fd_sc_hd__nand2_1": layout.width + step})
    assert run_main(capsys, "--build", tmp_path, "--kit-lef", kit, "we_nand2_1") == (
        0, [f"we_nand2_1 3 sites, kit cell sky130_fd_sc_hd__nand2_1 {sites} sites", "errors = 0"], [])


# KIT INPUT
@pytest.mark.parametrize("unset", [True, False])
def test_no_pdk_root(table, tmp_path, capsys, monkeypatch, unset):
    build(table, tmp_path)
    if unset:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", "")
    assert run_main(capsys, "--build", tmp_path, "we_nand2_1") == (
        2, [], ["grid check: PDK_ROOT is not set, so the kit LEF cannot be found; set it or give --kit-lef"])


def test_no_pdk_root_in_cli(table, tmp_path):
    build(table, tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "wellsized.checks.grid", "--build", str(tmp_path), "we_nand2_1"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    assert (result.returncode, result.stdout) == (2, "")
    assert len(result.stderr.splitlines()) == 1 and "PDK_ROOT is not set" in result.stderr


def test_kit_lef_missing(table, tmp_path, capsys, monkeypatch):
    build(table, tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    missing = tmp_path / "pdk" / grid.KIT_LEF
    assert run_main(capsys, "--build", tmp_path, "we_nand2_1") == (
        2, [], [f"grid check: {missing}: kit LEF not found"])
    assert run_main(capsys, "--build", tmp_path, "--kit-lef", tmp_path / "none.lef", "we_nand2_1") == (
        2, [], [f"grid check: {tmp_path / 'none.lef'}: kit LEF not found"])


@pytest.mark.parametrize("kit, says", [("nokit", "kit LEF has no MACRO nokit"),
                                       ("", "cell we_nand2_1 names no kit cell in its Cell field kit"),
                                       ("  ", "cell we_nand2_1 names no kit cell in its Cell field kit")])
def test_kit_cell_unusable(table, tmp_path, capsys, monkeypatch, kit, says):
    build(table, tmp_path)
    load_cell = grid.build.load_cell
    monkeypatch.setattr(grid.build, "load_cell", lambda name: dataclasses.replace(load_cell(name), kit=kit))
    status, out, err = run_main(capsys, "--build", tmp_path, "we_nand2_1")
    assert (status, out, len(err)) == (2, [], 1)
    assert err[0].startswith("grid check: ") and err[0].endswith(says)


@pytest.mark.parametrize("size, says", [
    ("  SIZE 1.380 BY ;", ":5: expected SIZE WIDTH BY HEIGHT ;"),
    ("  SIZE wide BY 2.720 ;", ":5: SIZE values must be numbers"),
    ("  SIZE 1.380 BY 2.720", ":5: expected SIZE WIDTH BY HEIGHT ;"),
    ("  SIZE 0 BY 2.720 ;", ":5: SIZE width of sky130_fd_sc_hd__nand2_1 must be positive"),
    ("", ": MACRO sky130_fd_sc_hd__nand2_1 has no SIZE"),
])
def test_garbled_kit_size(tmp_path, size, says):
    path = kit_lef(tmp_path, {"sky130_fd_sc_hd__nand2_1": 1380})
    path.write_text(path.read_text().replace("  SIZE 1.380 BY 2.720 ;", size))
    with pytest.raises(grid.CheckError) as caught:
        grid.KitLef(path).width("sky130_fd_sc_hd__nand2_1")
    assert str(caught.value) == f"{path}{says}"


NAND2 = "MACRO sky130_fd_sc_hd__nand2_1\n  CLASS CORE ;\n"
NOR2 = "MACRO sky130_fd_sc_hd__nor2_1\n  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__nor2_1\n"


@pytest.mark.parametrize("text, says", [
    (NAND2 + NOR2 + "END LIBRARY\n", ":3: MACRO sky130_fd_sc_hd__nand2_1 has no END before the next MACRO"),
    (NOR2 + NAND2 + "END LIBRARY\n", ": file ends inside MACRO sky130_fd_sc_hd__nand2_1"),
    (NOR2 + (NAND2 + "  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__nand2_1\n") * 2,
     ": MACRO sky130_fd_sc_hd__nand2_1 is defined 2 times"),
    (NOR2, ": kit LEF has no MACRO sky130_fd_sc_hd__nand2_1"),
])
def test_garbled_kit_macros(tmp_path, text, says):
    path = tmp_path / "kit.lef"
    path.write_text(text)
    with pytest.raises(grid.CheckError) as caught:
        grid.KitLef(path).width("sky130_fd_sc_hd__nand2_1")
    assert str(caught.value) == f"{path}{says}"


def test_unreadable_kit_lef(tmp_path):
    path = tmp_path / "kit.lef"
    path.write_bytes(b"MACRO \xff\xfe\n")
    with pytest.raises(grid.CheckError, match="cannot read kit LEF"):
        grid.KitLef(path)


def test_garbled_kit_lef_in_cli(table, tmp_path, capsys):
    build(table, tmp_path)
    kit = kit_as_built(tmp_path, "we_nand2_1")
    kit.write_text(kit.read_text().replace(" BY 2.720 ;", " BY 2.720"))
    assert run_main(capsys, "--build", tmp_path, "--kit-lef", kit, "we_nand2_1") == (
        2, [], [f"grid check: {kit}:5: expected SIZE WIDTH BY HEIGHT ;"])


# UNREADABLE INPUT
def test_missing_gds(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)
    gds_path.unlink()
    with pytest.raises(grid.CheckError, match=re.escape(f"{gds_path}: GDS file not found")):
        check(gds_path, lef_path, table)

    result = run_cli(tmp_path, "we_nand2_1")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "we_nand2_1.gds: GDS file not found" in result.stderr


def test_truncated_gds(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)
    gds_path.write_bytes(gds_path.read_bytes()[:100])
    with pytest.raises(grid.CheckError, match="we_nand2_1.gds"):
        check(gds_path, lef_path, table)


def test_missing_top_cell(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)
    edit_top(gds_path, lambda top: setattr(top, "name", "other"))
    with pytest.raises(grid.CheckError, match="top cell we_nand2_1 is missing"):
        check(gds_path, lef_path, table)


def test_garbled_lef(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)
    kit = kit_as_built(tmp_path, "we_nand2_1")
    lines = lef_path.read_text().splitlines()
    number = lines.index("  PIN B") + 1
    lines.insert(number, "    RECT 0.1 oops ;")
    lef_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(grid.CheckError, match=re.escape(f"{lef_path}:{number + 1}: cannot parse")):
        check(gds_path, lef_path, table)

    result = run_cli(tmp_path, "we_nand2_1", kit=kit)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"we_nand2_1.lef:{number + 1}" in result.stderr


def test_lef_without_size(table, tmp_path):
    layout, gds_path, lef_path = build(table, tmp_path)
    edit_lef(lef_path, f"  SIZE {layout.width / rules.NM:.3f} BY {layout.height / rules.NM:.3f} ;\n", "")
    with pytest.raises(grid.CheckError, match="has no SIZE"):
        check(gds_path, lef_path, table)
    with pytest.raises(grid.CheckError, match="MACRO we_nand2_1 has no SIZE"):
        grid.kit_line(lef_path, "we_nand2_1", "sky130_fd_sc_hd__nand2_1", 1380, 460)


def test_truncated_lef(table, tmp_path):
    _, gds_path, lef_path = build(table, tmp_path)
    text = lef_path.read_text()
    lef_path.write_text(text[:text.index("  PIN VGND")])
    with pytest.raises(grid.CheckError, match="ends inside MACRO we_nand2_1"):
        check(gds_path, lef_path, table)


# PLANTED FAULT
def test_offset_patch_is_caught(tmp_path):
    for folder in ("wellsized", "cells", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "faults", tmp_path / "tests" / "faults")

    def rebuild():
        for name in ("we_nand2_1", "we_nor2_1"):
            subprocess.run([sys.executable, f"cells/{name}/{name}.py", "build"],
                           cwd=tmp_path, check=True, capture_output=True)

    def figure(name):
        result = subprocess.run([sys.executable, "-m", "wellsized.checks.grid", name],
                                cwd=tmp_path, capture_output=True, text=True)
        count = int(result.stdout.splitlines()[-1].removeprefix("errors = "))
        assert result.returncode == (1 if count else 0), result.stderr
        return count, result.stderr

    rebuild()
    assert figure("we_nand2_1") == (0, "")

    patch = ["patch", "-p1", "-i", "tests/faults/grid_offset.patch"]
    subprocess.run([*patch, "--dry-run"], cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(patch, cwd=tmp_path, check=True, capture_output=True)
    rebuild()
    count, errors = figure("we_nand2_1")
    assert count > 0 and "off the placement grid" in errors
    assert figure("we_nor2_1") == (0, "")
