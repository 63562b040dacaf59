import re
from pathlib import Path

import pytest

from wellsized import verilog
from wellsized.characterise import decks, liberty
from wellsized.characterise.decks import Corner

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
LIBRARIES = sorted((ROOT / "lib").glob("wellsized__*.lib"))

THRESHOLDS = {                      # Liberty attribute, share of VDD in decks
    "input_threshold_pct_rise": "MID",
    "input_threshold_pct_fall": "MID",
    "output_threshold_pct_rise": "MID",
    "output_threshold_pct_fall": "MID",
    "slew_lower_threshold_pct_rise": "LOW",
    "slew_lower_threshold_pct_fall": "LOW",
    "slew_upper_threshold_pct_rise": "HIGH",
    "slew_upper_threshold_pct_fall": "HIGH",
}
RAMP = re.compile(r"ramp whose (\d+)% to (\d+)% time is the table's input slew")
MEASURED = re.compile(r"delays at (\d+)% and slews from (\d+)% to (\d+)%")


def percent(name):
    return pytest.approx(getattr(decks, name) * 100)


def check_header(library):
    found = {name: library.value(name) for name in THRESHOLDS}
    missing = [name for name, value in found.items() if value is None]
    assert not missing, f"no {', '.join(missing)} in the header"
    for name, constant in THRESHOLDS.items():
        assert float(found[name]) == percent(constant), (name, found[name], constant)
    assert library.value("slew_derate_from_library") == "1.0"


def find(pattern, text, where):
    match = pattern.search(text)
    if match is None:
        pytest.fail(f"{where} no longer has a sentence matching {pattern.pattern!r}")
    return [float(number) for number in match.groups()]


# RAMP

def test_ramp_share_is_the_slew_thresholds():
    assert decks.RAMP_SHARE == pytest.approx(decks.HIGH - decks.LOW)


# LIBERTY HEADER

def test_written_header_has_the_thresholds():
    text = liberty.library(Corner("tt_025C_1v80", "tt", 1.8, 25.0), [], "a test")
    check_header(verilog.parse(text, Path("header.lib")).groups[0])
    assert find(RAMP, text, "The header comment") == [percent("LOW"), percent("HIGH")]


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_committed_liberty_has_the_thresholds(path):
    library = verilog.read(path)
    check_header(library)
    assert find(RAMP, path.read_text(), path.name) == [percent("LOW"), percent("HIGH")]


# README

def test_readme_states_the_thresholds():
    text = README.read_text()
    start = text.find("\n## Characterisation\n")
    if start < 0:
        pytest.fail("README.md has no Characterisation section")
    end = text.find("\n## ", start + 1)
    section = text[start:end if end > 0 else None]

    assert find(RAMP, section, "README's Characterisation section") == [percent("LOW"), percent("HIGH")]
    assert find(MEASURED, section, "README's Characterisation section") == [
        percent("MID"), percent("LOW"), percent("HIGH")]
