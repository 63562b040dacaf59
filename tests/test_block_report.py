import re
from collections import Counter
from pathlib import Path

import pytest

from wellsized import block_report
from wellsized.checks import masters

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block" / "comparator16"
COMPLETE = "\n".join(f"REPORT {name} 1.5" for name in block_report.FIGURES) + "\nREPORT END\n"


# READING THE REPORT
def test_complete_report_is_read():
    figures = block_report.parse("openroad banner\n" + COMPLETE, "case")
    assert figures["power_uw"] == 1.5 and len(figures) == len(block_report.FIGURES)


def test_report_without_end_fails():
    with pytest.raises(block_report.ReportError, match="stopped early"):
        block_report.parse(COMPLETE.replace("REPORT END\n", ""), "case")


def test_report_missing_a_figure_fails():
    with pytest.raises(block_report.ReportError, match="worst_delay_ns"):
        block_report.parse(re.sub(r"REPORT worst_delay_ns .*\n", "", COMPLETE), "case")


def test_report_with_garbled_value_fails():
    with pytest.raises(block_report.ReportError, match="not a number"):
        block_report.parse(COMPLETE.replace("REPORT power_uw 1.5", "REPORT power_uw -nan(x)"), "case")


def test_report_with_unknown_figure_fails():
    with pytest.raises(block_report.ReportError, match="cannot read"):
        block_report.parse(COMPLETE + "REPORT slack_ns 0.2\n", "case")


def test_energy_from_power_by_hand():
    # 250 uW over 4 ns is 1 pJ.
    assert block_report.energy_fj(250.0, 4.0) == pytest.approx(1000.0)


def test_ratio_in_both_orders():
    ours = {key: 2.0 for _, key, _ in block_report.ROWS}
    kit = {key: 1.0 for _, key, _ in block_report.ROWS}
    assert "| 2.000 |" in block_report.table(ours, kit)
    assert "| 0.500 |" in block_report.table(kit, ours)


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
    figures = block_report.measure("we", period=4.0, activity=0.5)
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
    assert figures["energy_fj"] == pytest.approx(figures["power_uw"] * 4.0)
