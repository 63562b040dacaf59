import re
from collections import Counter
from pathlib import Path

import pytest

from wellsized import block_report
from wellsized.checks import masters

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "build" / "block" / "comparator16"


# FIGURES OF THE BUILT BLOCK AGAINST A SECOND READING
def lef_areas():
    areas = {}
    for lef in [*ROOT.glob("cells/we_*/we_*.lef"),
                Path(block_report.kit_lib()).parents[1] / "lef" / "sky130_fd_sc_hd_merged.lef"]:
        macro = None
        for line in lef.read_text().splitlines():
            words = line.split()
            if words[:1] == ["MACRO"]:
                macro = words[1]
            elif words[:1] == ["SIZE"] and macro:
                areas[macro] = float(words[1]) * float(words[3])
    return areas


def def_wirelength(path):
    """Sum of routed segment lengths in the DEF's NETS section, in um."""
    text = path.read_text()
    nets = text[text.index("\nNETS "):text.index("\nEND NETS")]
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    total = 0
    point = r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)"
    for first_x, first_y, second_x, second_y in re.findall(
            r"(?:ROUTED|NEW)\s+\S+\s+" + point + r"\s*" + point, nets):
        second_x = first_x if second_x == "*" else second_x
        second_y = first_y if second_y == "*" else second_y
        total += abs(int(second_x) - int(first_x)) + abs(int(second_y) - int(first_y))
    return total / units


def test_block_figures_against_masters_lef_and_def():
    period = block_report.arguments([]).period
    figures = block_report.measure("we", period=period, activity=0.5)
    found = masters.odb_masters(BLOCK / "6_final.odb")
    logic = Counter({name: count for name, count in found.items()
                     if not re.match(r"sky130_fd_sc_hd__(fill|decap|tap)", name)})
    assert figures["cells"] == sum(logic.values())
    assert figures["taps"] == found["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    areas = lef_areas()
    assert figures["cell_area_um2"] == pytest.approx(sum(areas[name] * count for name, count in logic.items()), abs=0.01)
    rows = [tuple(map(int, row)) for row in re.findall(
        r"^ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", (BLOCK / "6_final.def").read_text(), re.M)]
    left = min(x for x, _, _, _ in rows)
    right = max(x + count * step for x, _, count, step in rows)
    bottom = min(y for _, y, _, _ in rows)
    top = max(y for _, y, _, _ in rows) + 2720
    assert figures["core_area_um2"] == pytest.approx((right - left) * (top - bottom) / 1e6, rel=1e-3)
    assert figures["wirelength_um"] == pytest.approx(def_wirelength(BLOCK / "6_final.def"), rel=0.02)
    assert figures["energy_fj"] == pytest.approx(figures["power_uw"] * period)

