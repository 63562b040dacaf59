import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from wellsized import build, generate, rules, sizing
from wellsized.checks.sizing import expected

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"


@dataclass
class Miss:
    depth: int
    derived: float
    snapped: float                  # single drive
    fingers: int                    # single drive
    finger: float
    drive: int
    drawn: tuple                    # (fingers, finger nm) in the layout


def misses(table):
    """Every sizing miss, judged per single-drive device, with the fingers the layout draws."""
    found = {}
    for name in build.cell_names():
        layout = generate.generate(build.load_cell(name), table)
        drawn = {(kind, gate): (fingers, finger) for kind, gate, fingers, finger in layout.devices}
        for kind, network in (("nfet", layout.gate.nmos), ("pfet", layout.gate.pmos)):
            for gate, device in network.devices.items():
                want = expected(table, kind, device.depth)
                snapped = want.fingers * want.finger / rules.NM
                if sizing.is_miss(want.derived, snapped):
                    found[name, gate, kind] = Miss(device.depth, want.derived, snapped, want.fingers,
                                                   want.finger / rules.NM, layout.cell.drive, drawn[kind, gate])
    return found


def cases():
    found = {}
    for path in sorted(CASES.glob("*.toml")):
        case = tomllib.loads(path.read_text())
        for device in case["device"]:
            found[case["cell"], device["gate"], device["kind"]] = {**device, "drive": case.get("drive", 1)}
    return found


@pytest.fixture(scope="module")
def current(table):
    return misses(table)


def test_every_miss_is_a_case(current):
    assert set(current) == set(cases())


def test_cases_hold_current_widths(current):
    for key, device in cases().items():
        miss = current[key]
        assert device["depth"] == miss.depth
        assert device["derived"] == pytest.approx(miss.derived, abs=0.0005)
        assert device["snapped"] == pytest.approx(miss.snapped, abs=0.0005)
        assert device["drive"] == miss.drive


def test_drawn_fingers_follow_drive(current):
    for key, miss in current.items():
        assert miss.drawn == (miss.fingers * miss.drive, round(miss.finger * rules.NM)), key


@pytest.mark.parametrize("snapped, miss", [(0.9505, False), (0.9495, True), (1.0495, False), (1.0505, True)])
def test_miss_just_past_limit(snapped, miss):
    assert sizing.is_miss(1.0, snapped) is miss
