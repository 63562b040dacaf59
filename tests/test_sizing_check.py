import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wellsized import build, rules
from wellsized.checks import sizing

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CELLS = build.cell_names()
NAND2_MISSES = "sizing:we_nand2_1:nfet:A    derived 0.727 um\nsizing:we_nand2_1:nfet:B    derived 0.727 um\n"


def project(folder, *names):
    """A copy of the named cells' generators and CDL under folder/cells."""
    for name in names:
        shutil.copytree(ROOT / "cells" / name, folder / "cells" / name,
                        ignore=shutil.ignore_patterns("*.lef", "*.v", "*.md"))
    return folder


def cdl(folder, name):
    return folder / "cells" / name / f"{name}.cdl"


def edit(folder, name, old, new, count=1):
    path = cdl(folder, name)
    text = path.read_text()
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times in {path}"
    path.write_text(text.replace(old, new))


def pending(folder, text=NAND2_MISSES, name="pending"):
    path = folder / name
    path.write_text(text)
    return path


def run(folder, *names, pending_path=PENDING, rule_table=rules.RULES):
    return sizing.main(["--root", str(folder), "--rules", str(rule_table), "--pending", str(pending_path), *names])


# EXACT WIDTHS
@pytest.mark.parametrize("name", CELLS)
def test_committed_cdl_holds(name, capsys):
    assert sizing.main(["--pending", str(PENDING), name]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "errors = 0"


def test_every_cell_in_one_run(capsys):
    assert set(CELLS) >= {"we_aoi21_1", "we_aoi22_1", "we_nand2_1", "we_nand2_2", "we_nor2_1", "we_oai21_1",
                          "we_oai22_1"}
    assert sizing.main(["--pending", str(PENDING), *CELLS]) == 0


def test_report_gives_single_drive_snap_and_drive(capsys):
    assert sizing.main(["--pending", str(PENDING), "we_nand2_2"]) == 0
    out = capsys.readouterr().out
    row = next(line for line in out.splitlines() if line.startswith("we_nand2_2  nfet  A "))
    assert row.split() == ["we_nand2_2", "nfet", "A", "2", "0.727", "1", "x", "0.655", "2", "2", "x", "0.655",
                           "-9.9%", "listed", "miss"]
    assert "listed miss: sizing:we_nand2_2:nfet:B: snapped 0.655 um, derived 0.727 um (9.9% narrow)" in out


def test_command_line():
    done = subprocess.run([sys.executable, "-m", "wellsized.checks.sizing", "--pending", str(PENDING), "we_nor2_1"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert ["we_nor2_1", "pfet", "A", "2", "0.844", "1", "x", "0.845", "1", "1", "x", "0.845", "+0.1%", "ok"] in \
        [line.split() for line in done.stdout.splitlines()]


# WIDTHS OFF BY ONE GRID STEP
@pytest.mark.parametrize("name, old, new", [
    ("we_nand2_1", "MNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.655", "MNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.66"),
    ("we_nand2_1", "MNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.655", "MNA n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65"),
    ("we_nor2_1", "MPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.845", "MPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.85"),
    ("we_nor2_1", "MPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.845", "MPB Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84"),
    ("we_nand2_2", "MNB0 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.655", "MNB0 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.66"),
    ("we_nand2_2", "MNB1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.655", "MNB1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.66"),
    ("we_nand2_2", "MPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42", "MPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.415"),
])
def test_one_grid_step_fails(tmp_path, capsys, name, old, new):
    folder = project(tmp_path, name)
    edit(folder, name, old, new)
    assert run(folder, name) == 1
    captured = capsys.readouterr()
    device = new.split()[0]
    assert re.search(rf"{name}\.cdl:\d+: {device} has w=0\.\d+, expected the snapped finger", captured.err)
    assert "mismatch" in captured.out


def test_width_off_the_grid_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    edit(folder, "we_nand2_1", "MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42",
         "MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.4201")
    assert run(folder, "we_nand2_1") == 1
    assert "MPA has w=0.4201, off the 0.005 um grid" in capsys.readouterr().err


# FINGER COUNTS
def test_missing_finger_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_2")
    edit(folder, "we_nand2_2", "MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15\n", "")
    assert run(folder, "we_nand2_2") == 1
    assert "nfet A has 1 device(s), expected 2 (1 finger(s) x drive 2)" in capsys.readouterr().err


def test_extra_finger_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    edit(folder, "we_nand2_1", "MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n",
         "MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
         "MPB2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n")
    assert run(folder, "we_nand2_1") == 1
    assert "pfet B has 2 device(s), expected 1 (1 finger(s) x drive 1)" in capsys.readouterr().err


def test_drive_two_cell_against_drive_one_cdl_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_2")
    single = (ROOT / "cells" / "we_nand2_1" / "we_nand2_1.cdl").read_text()
    cdl(folder, "we_nand2_2").write_text(single.replace("we_nand2_1", "we_nand2_2"))
    assert run(folder, "we_nand2_2") == 1
    err = capsys.readouterr().err
    for kind in ("nfet", "pfet"):
        for gate in ("A", "B"):
            assert f"{kind} {gate} has 1 device(s), expected 2 (1 finger(s) x drive 2)" in err


def test_drive_one_cell_against_drive_two_cdl_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    double = (ROOT / "cells" / "we_nand2_2" / "we_nand2_2.cdl").read_text()
    cdl(folder, "we_nand2_1").write_text(double.replace("we_nand2_2", "we_nand2_1"))
    assert run(folder, "we_nand2_1") == 1
    assert "nfet A has 2 device(s), expected 1 (1 finger(s) x drive 1)" in capsys.readouterr().err


# LENGTH, MODEL AND GATE
@pytest.mark.parametrize("length", ["0.155", "0.145"])
def test_wrong_length_fails(tmp_path, capsys, length):
    folder = project(tmp_path, "we_nor2_1")
    edit(folder, "we_nor2_1", "MNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
         f"MNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l={length}")
    assert run(folder, "we_nor2_1") == 1
    assert f"MNB has l={length}, expected the drawn length 0.150 um" in capsys.readouterr().err


@pytest.mark.parametrize("device, model, wrong", [
    ("MNA Y A VGND VNB", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"),
    ("MPA p1 A VPWR VPB", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8"),
    ("MNB Y B VGND VNB", "sky130_fd_pr__nfet_01v8", "nokit_nfet"),
])
def test_wrong_model_fails(tmp_path, capsys, device, model, wrong):
    folder = project(tmp_path, "we_nor2_1")
    edit(folder, "we_nor2_1", f"{device} {model} ", f"{device} {wrong} ")
    assert run(folder, "we_nor2_1") == 1
    err = capsys.readouterr().err
    assert f"{device.split()[0]} has model {wrong}, expected sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8_hvt" in err
    assert "has 0 device(s), expected 1" in err


def test_gate_not_an_input_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    edit(folder, "we_nand2_1", "MNB Y B n1", "MNB Y n1 n1")
    assert run(folder, "we_nand2_1") == 1
    assert "MNB has gate n1, which is not an input of we_nand2_1 (A, B)" in capsys.readouterr().err


def test_case_of_names_is_ignored(tmp_path):
    folder = project(tmp_path, "we_nand2_1")
    edit(folder, "we_nand2_1", "MNB Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.655 l=0.15",
         "mnb y b n1 vnb SKY130_FD_PR__NFET_01V8 W=0.655 L=0.15")
    edit(folder, "we_nand2_1", ".SUBCKT", ".subckt")
    assert run(folder, "we_nand2_1") == 0


def test_continuation_line_is_read(tmp_path):
    folder = project(tmp_path, "we_nand2_1")
    edit(folder, "we_nand2_1", "w=0.655 l=0.15\nMNB", "\n+ w=0.655 l=0.15\nMNB")
    assert run(folder, "we_nand2_1") == 0


# UNREADABLE CDL
@pytest.mark.parametrize("old, new, message", [
    ("w=0.655 l=0.15\nMNB", "w=0.6x5 l=0.15\nMNB", "MNA has w=0.6x5, which is not a plain number of um"),
    ("w=0.655 l=0.15\nMNB", "w= l=0.15\nMNB", "MNA has w=, which is not a plain number of um"),
    ("w=0.655 l=0.15\nMNB", "w=0.655u l=0.15\nMNB", "MNA has w=0.655u, which is not a plain number of um"),
    ("w=0.655 l=0.15\nMNB", "w=-0.655 l=0.15\nMNB", "MNA has w=-0.655, which is not a plain number of um"),
    ("w=0.655 l=0.15\nMNB", "w=0 l=0.15\nMNB", "MNA has w=0, which is not a plain number of um"),
    ("w=0.655 l=0.15\nMNB", "w=nan l=0.15\nMNB", "MNA has w=nan, which is not a plain number of um"),
    ("w=0.655 l=0.15\nMNB", "w = 0.655 l=0.15\nMNB", "cannot parse 'w' on device MNA"),
    ("w=0.655 l=0.15\nMNB", "l=0.15\nMNB", "device MNA has no w"),
    ("w=0.655 l=0.15\nMNB", "w=0.655\nMNB", "device MNA has no l"),
    ("w=0.655 l=0.15\nMNB", "w=0.655 w=0.655 l=0.15\nMNB", "device MNA gives w twice"),
    ("w=0.655 l=0.15\nMNB", "w=0.655 l=0.15 m=2\nMNB", "cannot parse 'm=2' on device MNA"),
    ("MNA n1 A VGND VNB", "MNA n1 A VGND", "cannot parse 'MNA n1 A VGND"),
    ("MNA n1", "XNA n1", "cannot parse 'XNA n1 A VGND VNB"),
    (".ENDS we_nand2_1\n", "", ".SUBCKT we_nand2_1 has no .ENDS"),
    (".ENDS we_nand2_1", ".ENDS we_nor2_1", ".ENDS we_nor2_1 closes .SUBCKT we_nand2_1"),
])
def test_garbled_cdl_fails(tmp_path, capsys, old, new, message):
    folder = project(tmp_path, "we_nand2_1")
    edit(folder, "we_nand2_1", old, new)
    assert run(folder, "we_nand2_1") == 2
    err = capsys.readouterr().err
    assert message in err
    assert re.search(r"we_nand2_1\.cdl(:\d+)?: ", err)


def test_garbled_line_names_its_line(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    edit(folder, "we_nand2_1", "w=0.655 l=0.15\nMNB", "w=0.6x5 l=0.15\nMNB")
    assert run(folder, "we_nand2_1") == 2
    assert f"{cdl(folder, 'we_nand2_1')}:4: device MNA has w=0.6x5" in capsys.readouterr().err


def test_missing_subckt_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    edit(folder, "we_nand2_1", "we_nand2_1", "we_nand2_9", count=3)
    assert run(folder, "we_nand2_1") == 2
    assert "we_nand2_1.cdl: no .SUBCKT we_nand2_1" in capsys.readouterr().err


def test_subckt_defined_twice_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    path = cdl(folder, "we_nand2_1")
    path.write_text(path.read_text() * 2)
    assert run(folder, "we_nand2_1") == 2
    assert ".SUBCKT we_nand2_1 is defined twice" in capsys.readouterr().err


def test_other_subckt_is_not_read(tmp_path):
    folder = project(tmp_path, "we_nand2_1")
    path = cdl(folder, "we_nand2_1")
    path.write_text(".SUBCKT other A Y\nR1 A Y 1k\n.ENDS other\n" + path.read_text())
    assert run(folder, "we_nand2_1") == 0


def test_missing_cdl_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    cdl(folder, "we_nand2_1").unlink()
    assert run(folder, "we_nand2_1") == 2
    assert "we_nand2_1.cdl: CDL file not found" in capsys.readouterr().err


def test_missing_generator_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    (folder / "cells" / "we_nand2_1" / "we_nand2_1.py").unlink()
    assert run(folder, "we_nand2_1") == 2
    assert "no generator for cell we_nand2_1" in capsys.readouterr().err


def test_unreadable_cdl_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    cdl(folder, "we_nand2_1").write_bytes(b"\xff\xfe.SUBCKT\n")
    assert run(folder, "we_nand2_1") == 2
    assert "cannot read the CDL" in capsys.readouterr().err


# PENDING ROWS
def test_listed_misses_pass(tmp_path):
    folder = project(tmp_path, "we_nand2_1")
    assert run(folder, "we_nand2_1", pending_path=pending(tmp_path)) == 0


def test_miss_without_its_row_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    path = pending(tmp_path, NAND2_MISSES.splitlines()[0] + "\n")
    assert run(folder, "we_nand2_1", pending_path=path) == 1
    captured = capsys.readouterr()
    assert "sizing:we_nand2_1:nfet:B: snapped 0.655 um lies 9.9% from the derived 0.727 um" in captured.err
    assert "miss, not listed" in captured.out


def test_miss_without_pending_list_fails(tmp_path):
    folder = project(tmp_path, "we_nand2_1")
    assert sizing.main(["--root", str(folder), "we_nand2_1"]) == 1


def test_stale_row_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    path = pending(tmp_path, NAND2_MISSES + "sizing:we_nand2_1:pfet:A    derived 0.42 um\n")
    assert run(folder, "we_nand2_1", pending_path=path) == 1
    assert f"{path}:3: sizing:we_nand2_1:pfet:A is listed, but its snap lies within 5%" in capsys.readouterr().err


def test_row_for_a_missing_device_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    path = pending(tmp_path, NAND2_MISSES + "sizing:we_nand2_1:nfet:C    derived 0.727 um\n")
    assert run(folder, "we_nand2_1", pending_path=path) == 1
    assert "sizing:we_nand2_1:nfet:C is listed, but we_nand2_1 has no such device" in capsys.readouterr().err


def test_rows_of_cells_not_checked_are_left_alone(tmp_path):
    folder = project(tmp_path, "we_nor2_1")
    assert run(folder, "we_nor2_1", pending_path=pending(tmp_path)) == 0


@pytest.mark.parametrize("row", ["sizing:we_nand2_1:nfet", "sizing:we_nand2_1:mosfet:A", "sizing:we_nand2_*:nfet:A",
                                 "sizing::nfet:A"])
def test_garbled_row_fails(tmp_path, capsys, row):
    folder = project(tmp_path, "we_nand2_1")
    path = pending(tmp_path, NAND2_MISSES + f"{row}    reason\n")
    assert run(folder, "we_nand2_1", pending_path=path) == 2
    assert f"{path}:3: '{row}' is not sizing:CELL:nfet|pfet:INPUT" in capsys.readouterr().err


def test_row_listed_twice_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    path = pending(tmp_path, NAND2_MISSES * 2)
    assert run(folder, "we_nand2_1", pending_path=path) == 2
    assert "sizing:we_nand2_1:nfet:A is listed twice" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, capsys):
    folder = project(tmp_path, "we_nand2_1")
    assert run(folder, "we_nand2_1", pending_path=tmp_path / "absent") == 2
    assert "pending list not found" in capsys.readouterr().err


# MISS LIMIT
# nfet_k2 x 0.42 um puts the derived width just inside or just past 5% of the 0.655 um snap.
@pytest.mark.parametrize("factor, miss", [("1.6415", False), ("1.6419", True)])
def test_miss_just_past_limit(tmp_path, factor, miss):
    folder = project(tmp_path, "we_nand2_1")
    text = rules.RULES.read_text()
    assert text.count("nfet_k2 = { value = 1.731,") == 1
    rule_table = tmp_path / "rules.toml"
    rule_table.write_text(text.replace("nfet_k2 = { value = 1.731,", f"nfet_k2 = {{ value = {factor},"))
    listed = pending(tmp_path)
    empty = pending(tmp_path, "", name="empty")
    assert run(folder, "we_nand2_1", pending_path=listed, rule_table=rule_table) == (0 if miss else 1)
    assert run(folder, "we_nand2_1", pending_path=empty, rule_table=rule_table) == (1 if miss else 0)
