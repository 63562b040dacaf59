import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from wellsized import network, rules

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.py").is_file())
SIZES = {"we_nand2_1": "1.38", "we_nor2_1": "1.38", "we_aoi21_1": "1.84", "we_oai21_1": "1.84",
         "we_aoi22_1": "2.76", "we_oai22_1": "2.76", "we_nand2_2": "2.30"}
CELL_LINE = 'CELL = Cell(name="we_nand2_1", inputs=["A", "B"], pull_down="A & B", order=["A", "B"],'


@pytest.fixture
def project(tmp_path):
    for folder in ("wellsized", "cells", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path.resolve()


def run(project, *args):
    return subprocess.run([sys.executable, "-m", "wellsized.build", *args],
                          cwd=project, capture_output=True, text=True, timeout=600)


def view_files(project, name):
    found = []
    for kind in ("gds", "lef"):
        for suffix in ("", ".part"):
            path = project / "build" / kind / f"{name}.{kind}{suffix}"
            if path.is_file():
                found.append(path)
    return found


def plant(project, name, kinds=("gds", "lef")):
    for kind in kinds:
        path = project / "build" / kind / f"{name}.{kind}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")


def edit_generator(project, new_line):
    path = project / "cells" / "we_nand2_1" / "we_nand2_1.py"
    text = path.read_text()
    assert text.count(CELL_LINE) == 1
    path.write_text(text.replace(CELL_LINE, new_line))
    return path, text.splitlines().index(CELL_LINE) + 1


def assert_failures(result, project, patterns):
    """One error line for each failed cell, in build order, and every other cell built."""
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == len(patterns), result.stderr
    for line, pattern in zip(lines, patterns.values()):
        assert re.fullmatch(pattern, line), line
    for name in CELLS:
        if name in patterns:
            assert view_files(project, name) == []
        else:
            assert f"{name}: {SIZES[name]} x 2.72 um" in result.stdout.splitlines()
            assert len(view_files(project, name)) == 2


def assert_one_failure(result, project, failed, pattern):
    assert_failures(result, project, {failed: pattern})


# CLEAN BUILD
def test_clean_build(project):
    plant(project, "we_nand2_1")
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout.splitlines() == [f"{name}: {SIZES[name]} x 2.72 um" for name in CELLS]
    for name in CELLS:
        assert len(view_files(project, name)) == 2
    assert "stale" not in (project / "build" / "lef" / "we_nand2_1.lef").read_text()


def test_every_cell_is_flat(project):
    result = run(project)
    assert result.returncode == 0, result.stderr
    for name in CELLS:
        library = gdstk.read_gds(str(project / "build" / "gds" / f"{name}.gds"))
        assert [cell.name for cell in library.cells] == [name]
        assert not library.cells[0].references


def test_rules_option(project, tmp_path_factory):
    moved = tmp_path_factory.mktemp("elsewhere") / "table.toml"
    shutil.move(project / "rules" / "sky130_hd.toml", moved)
    result = run(project, "--rules", str(moved), "--out", "views", "we_nor2_1")
    assert result.returncode == 0, result.stderr
    assert (project / "views" / "lef" / "we_nor2_1.lef").is_file()


def test_generator_as_script(project):
    result = subprocess.run([sys.executable, "cells/we_nor2_1/we_nor2_1.py", "views"],
                            cwd=project, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["we_nor2_1: 1.38 x 2.72 um"]
    assert (project / "views" / "gds" / "we_nor2_1.gds").is_file()


# GENERATOR FAULTS
def test_name_error(project):
    path, number = edit_generator(project, CELL_LINE.replace("Cell(", "Cel("))
    plant(project, "we_nand2_1")
    result = run(project)
    assert_one_failure(result, project, "we_nand2_1",
                       re.escape(f"{path}:{number}: NameError: name 'Cel' is not defined"))


def test_syntax_error(project):
    path, number = edit_generator(project, CELL_LINE.replace(", inputs", " inputs"))
    plant(project, "we_nand2_1")
    result = run(project)
    assert_one_failure(result, project, "we_nand2_1", re.escape(f"{path}:{number}: SyntaxError: ") + ".+")


@pytest.mark.parametrize("change, message", [
    (('order=["A", "B"]', 'order=["A", "C"]'), "gate order ['A', 'C'] must name each input once"),
    (("A & B", "A & C"), "unknown input C in 'A & C'; the cell's inputs are A, B"),
    (('order=["A", "B"]', 'order=["A", "B"], sizes={"A": {"nfet": (1, 2.0), "pfet": (1, 2.0)}}'),
     "nfet A finger of 2.000 um is over"),
], ids=["GenerateError", "NetworkError", "FingerTooWide"])
def test_cell_error(project, change, message):
    path, _ = edit_generator(project, CELL_LINE.replace(*change))
    plant(project, "we_nand2_1")
    result = run(project)
    assert_one_failure(result, project, "we_nand2_1", re.escape(f"{path}: {message}") + ".*")


# RULE TABLE FAULTS
@pytest.mark.parametrize("text, message", [
    ("[template\nheight = 2.72\n", "not a readable rule table"),
    ("\x88\x00binary", "not a readable rule table"),
    ("kit = 1\n", "[kit] is not a table"),
], ids=["toml", "binary", "section"])
def test_garbled_rule_table(project, text, message):
    table = project / "rules" / "sky130_hd.toml"
    table.write_bytes(text.encode("latin-1"))
    for name in CELLS:
        plant(project, name)
    result = run(project)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [result.stderr.strip()]
    assert result.stderr.startswith(f"{table}: {message}")
    for name in CELLS:
        assert view_files(project, name) == []


@pytest.mark.parametrize("given", [False, True], ids=["default", "option"])
def test_missing_rule_table(project, given):
    table = project / "rules" / "sky130_hd.toml"
    if given:
        table = project / "rules" / "absent.toml"
        options = ("--rules", str(table))
    else:
        table.unlink()
        options = ()
    for name in CELLS:
        plant(project, name)
    result = run(project, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"{table}: rule table not found"]
    for name in CELLS:
        assert view_files(project, name) == []


def test_rule_missing_for_some_cells(project):
    # Only we_nand2_1, we_nand2_2 and we_oai21_1 have a PMOS outside any series stack
    table = project / "rules" / "sky130_hd.toml"
    text = table.read_text()
    entry = re.search(r"^pfet_depth1 = .*\n", text, re.M).group(0)
    table.write_text(text.replace(entry, ""))
    plant(project, "we_nand2_1")
    result = run(project)
    message = re.escape(f"{table}: [sizing] pfet_depth1 is missing")
    assert_failures(result, project, {"we_nand2_1": message, "we_nand2_2": message, "we_oai21_1": message})


# UNWRITABLE VIEWS
@pytest.mark.parametrize("kind", ["gds", "lef"])
@pytest.mark.parametrize("blocker", ["view", "part", "folder"])
def test_unwritable_view(project, kind, blocker):
    other = "lef" if kind == "gds" else "gds"
    folder = project / "build" / kind
    target = folder / f"we_nand2_1.{kind}"
    if blocker == "view":
        target.mkdir(parents=True)
        plant(project, "we_nand2_1", [other])
    elif blocker == "part":
        (folder / f"we_nand2_1.{kind}.part").mkdir(parents=True)
        plant(project, "we_nand2_1")
    else:
        folder.parent.mkdir(parents=True)
        folder.write_text("not a folder\n")
        plant(project, "we_nand2_1", [other])
    result = run(project, "we_nand2_1", "we_nor2_1")
    failed = ["we_nand2_1"] if blocker != "folder" else ["we_nand2_1", "we_nor2_1"]
    lines = result.stderr.splitlines()
    assert result.returncode != 0
    assert [line.split(":")[0] for line in lines] == [f"build/{kind}/{name}.{kind}" for name in failed]
    assert all(": cannot write (" in line for line in lines)
    for name in failed:
        assert view_files(project, name) == []
    if blocker != "folder":
        assert result.stdout.splitlines() == ["we_nor2_1: 1.38 x 2.72 um"]
        assert len(view_files(project, "we_nor2_1")) == 2


# FIXED PINS
@pytest.mark.parametrize("pin", ["Y", "VPWR", "VGND", "VPB", "VNB", "vpwr"])
def test_input_named_like_fixed_pin(pin):
    with pytest.raises(network.NetworkError, match=f"^we_test: input {pin} takes the name of a fixed pin"):
        network.build("we_test", ["A", pin], f"A & {pin}")


def test_fixed_pin_through_build(project):
    path, _ = edit_generator(project, CELL_LINE.replace('"B"', '"VGND"').replace("A & B", "A & VGND"))
    plant(project, "we_nand2_1")
    result = run(project)
    assert_one_failure(result, project, "we_nand2_1",
                       re.escape(f"{path}: input VGND takes the name of a fixed pin") + ".*")


# RULE TABLE READER
def test_rule_table_without_kit(tmp_path):
    text = rules.RULES.read_text()
    start = text.index("[kit]")
    end = text.index("\n[", start + 1)
    broken = tmp_path / "table.toml"
    broken.write_text(text[:start] + text[end + 1:])
    with pytest.raises(rules.RuleError, match=r"section \[kit\] is missing"):
        rules.load(broken)
