import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wellsized.checks import pin_access
from conftest import stand_in_tool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pin_access"
LANDED_OAI21 = CASES / "we_oai21_1_9e006a7.lef"         # Y under the n1 met1 bar
ORIENTATION_CASE = CASES / "orientation_case.lef"
KIT_NEAREST = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__a21oi_1",
               "sky130_fd_sc_hd__o21ai_1"]
NO_ACCESS = re.compile(r"(\S+) (\S+): no access point in (R0|MX|MY|R180) \((\d+) of (\d+) placements\)")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Today's LEF of every cell, from the generator."""
    folder = tmp_path_factory.mktemp("built")
    result = subprocess.run([sys.executable, "-m", "wellsized.build", "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def run_main(capsys, *args):
    status = pin_access.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def table(out):
    """Rows of the printed table by cell and pin: fewest, mean, then the kit cell's three fields."""
    assert out[1].split() == ["cell", "pin", "fewest", "mean", "kit", "cell", "fewest", "mean"]
    assert out[-1].startswith("errors = ")
    rows = {}
    for line in out[2:-1]:
        cell, pin, fewest, mean, *kit = line.split()
        rows[cell, pin] = (int(fewest), float(mean), *kit)
    return rows


# FIGURES
@pytest.mark.parametrize("counts, figures", [([3, 1], (1, 2.0)), ([1, 3], (1, 2.0)), ([0, 4, 2], (0, 2.0)),
                                             ([5], (5, 5.0))])
def test_fewest_and_mean(counts, figures):
    assert pin_access.fewest_and_mean(counts) == figures


def test_fewest_and_mean_without_placements():
    with pytest.raises(ValueError):
        pin_access.fewest_and_mean([])


# TABLE
# Every figure differs from every other, so a column printed from the wrong field shows.
def test_table_rows_and_columns():
    layout = pin_access.placements([])
    cells = {name: pin_access.Cell(name, 460, ["A"], []) for name in ("probe", "lone", "kit_probe")}
    results = {
        "probe": pin_access.Result(counts={("R0_alone", "A"): 6, ("MX_alone", "A"): 2, ("MY_alone", "A"): 1,
                                           ("R180_alone", "A"): 3}),
        "kit_probe": pin_access.Result(counts={("R0_alone", "A"): 4, ("MX_alone", "A"): 7, ("MY_alone", "A"): 5,
                                               ("R180_alone", "A"): 6}),
        "lone": pin_access.Result(counts={("R0_alone", "A"): 2, ("MX_alone", "A"): 2, ("MY_alone", "A"): 2},
                                  failures={("MX_alone", "A")}),
    }
    rows = pin_access.table_rows(["probe", "lone"], {"probe": "kit_probe"}, cells, results, layout)
    assert rows == [("probe", "A", "1", "3.0", "kit_probe", "4", "5.5"), ("lone", "A", "-", "-", "", "", "")]

    results["lone"].counts["R180_alone", "A"] = 4
    rows = pin_access.table_rows(["lone", "probe"], {"probe": "kit_probe"}, cells, results, layout)
    assert rows[0] == ("lone", "A", "0", "2.0", "", "", "")
    lines = pin_access.table(rows)
    assert [line.split() for line in lines] == [["cell", "pin", "fewest", "mean", "kit", "cell", "fewest", "mean"],
                                                ["lone", "A", "0", "2.0"],
                                                ["probe", "A", "1", "3.0", "kit_probe", "4", "5.5"]]


# LOG READER
LOG = """PA: pass 1 0
PA: count R0_alone A 0 2
PA: count MX_alone A 0 3
PA: count MY_alone A 0 2
PA: count R180_alone A 0 3
PA: end
"""


def judged(log):
    cell = pin_access.Cell("probe", 460, ["A"], [])
    return pin_access.judge(log, cell, pin_access.placements([]), Path("probe.log"))


def test_log_read():
    result = judged(LOG)
    assert (result.errors, result.failures) == ([], set())
    assert result.counts == {("R0_alone", "A"): 2, ("MX_alone", "A"): 3, ("MY_alone", "A"): 2, ("R180_alone", "A"): 3}


def test_log_without_access():
    result = judged(LOG.replace("MX_alone A 0 3", "MX_alone A 0 0"))
    assert (result.errors, result.failures) == ([], {("MX_alone", "A")})


@pytest.mark.parametrize("old, new, says", [
    ("PA: count MX_alone A 0 3\n", "", "probe: no report line for MX_alone/A in probe.log"),
    ("PA: end\n", "", "probe: the report in probe.log ends before the access points are counted"),
    ("PA: end", "PA: count R0_alone A 0 2 extra\nPA: end", "probe: cannot parse report line 'PA: count R0_alone"),
    ("PA: end", "[ERROR ODB-0421] DEF parser returns an error!\nPA: end", "probe: OpenROAD error: [ERROR ODB-0421]"),
    ("PA: pass 1 0", "PA: pass 1 1", "probe: pin_access failed without a DRT-0073 line"),
    ("R180_alone A 0 3", "R180_alone A 1 3", "probe: R180_alone has pin access index 1"),
])
def test_log_faults(old, new, says):
    assert LOG.count(old) == 1
    errors = judged(LOG.replace(old, new)).errors
    assert len(errors) == 1 and errors[0].startswith(says), errors


# OPENROAD RUNS
def test_landed_oai21_fails_on_y(built, tmp_path, capsys):
    status, out, err = run_main(capsys, "--build", built, "--out", tmp_path, "--lef", LANDED_OAI21)
    assert status == 1

    misses = [NO_ACCESS.fullmatch(line) for line in err]
    assert all(misses), err
    assert sorted(match[3] for match in misses if match[1] == "we_oai21_1") == ["MX", "MY", "R0", "R180"]
    assert {match[2] for match in misses if match[1] == "we_oai21_1"} == {"Y"}
    assert all(match[4] == match[5] for match in misses if match[1] == "we_oai21_1")
    assert out[-1] == f"errors = {len(err)}"

    rows = table(out)
    assert rows["we_oai21_1", "Y"][:2] == (0, 0.0)
    for pin in ("A1", "A2", "B1"):
        assert rows["we_oai21_1", pin][0] > 0
    for cell, pins in (("we_nand2_1", "A B Y"), ("we_nor2_1", "A B Y"), ("we_aoi21_1", "A1 A2 B1 Y")):
        for pin in pins.split():
            fewest, mean, kit, kit_fewest, _ = rows[cell, pin]
            assert mean >= fewest >= 0 and kit.startswith("sky130_fd_sc_hd__") and int(kit_fewest) > 0


def test_one_orientation_without_access(built, tmp_path, capsys):
    status, out, err = run_main(capsys, "--build", built, "--out", tmp_path, "--lef", ORIENTATION_CASE,
                                "--kit", "orientation_case=sky130_fd_sc_hd__inv_1", "orientation_case")
    assert status == 1
    assert len(err) == 1
    match = NO_ACCESS.fullmatch(err[0])
    assert match and match.group(1, 2, 3) == ("orientation_case", "A", "R180") and match[4] == match[5]

    fewest, mean, kit, kit_fewest, kit_mean = table(out)["orientation_case", "A"]
    assert fewest == 0 and mean > 0
    assert kit == "sky130_fd_sc_hd__inv_1" and float(kit_mean) >= int(kit_fewest) > 0


def test_kit_nearest_cells_pass(built, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    status, out, err = run_main(capsys, "--build", built, "--out", "run", *KIT_NEAREST)
    assert (status, err, out[-1]) == (0, [], "errors = 0")
    rows = table(out)
    assert {cell for cell, _ in rows} == set(KIT_NEAREST)
    assert all(fewest > 0 for fewest, *_ in rows.values())


def fake_openroad(tmp_path, monkeypatch, body):
    stand_in_tool(tmp_path, monkeypatch, "openroad", body)


def test_crash_fails(built, tmp_path, capsys, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, "kill -SEGV $$")
    status, out, err = run_main(capsys, "--build", built, "--out", tmp_path / "run", "we_nand2_1")
    assert status == 1
    for cell in ("we_nand2_1", "sky130_fd_sc_hd__nand2_1"):
        assert any(line.startswith(f"{cell}: openroad was killed by SIGSEGV") for line in err)
        assert any(line.startswith(f"{cell}: the report in ") for line in err)
    assert out[-1] == f"errors = {len(err)}"


def test_time_out_fails(built, tmp_path, capsys, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, "sleep 60")
    monkeypatch.setattr(pin_access, "TIMEOUT", 1)
    status, out, err = run_main(capsys, "--build", built, "--out", tmp_path / "run", "we_nand2_1")
    assert status == 1
    assert sorted(line.split(" (log")[0] for line in err) == [
        "sky130_fd_sc_hd__nand2_1: openroad did not finish within 1 s",
        "we_nand2_1: openroad did not finish within 1 s"]


# CHECKS THAT CANNOT RUN
def test_missing_lef(tmp_path, capsys):
    status, out, err = run_main(capsys, "--build", tmp_path, "--out", tmp_path / "run")
    first = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.py").is_file())[0]
    assert (status, out) == (2, [])
    assert err == [f"pin access check: {tmp_path / 'lef' / first}.lef: LEF file not found"]


def test_truncated_lef(built, tmp_path, capsys):
    shutil.copytree(built / "lef", tmp_path / "lef")
    lef = tmp_path / "lef" / "we_nand2_1.lef"
    text = lef.read_text()
    lef.write_text(text[:text.index("  PIN VGND")])
    status, out, err = run_main(capsys, "--build", tmp_path, "--out", tmp_path / "run")
    assert (status, out) == (2, [])
    assert err == [f"pin access check: {lef}: file ends inside MACRO we_nand2_1"]


def test_garbled_lef(built, tmp_path, capsys):
    lef = tmp_path / "we_nand2_1.lef"
    text, count = re.subn(r"SIZE (\S+) BY \S+ ;", r"SIZE \1 BY ;", (built / "lef" / "we_nand2_1.lef").read_text())
    assert count == 1
    lef.write_text(text)
    status, out, err = run_main(capsys, "--build", built, "--out", tmp_path / "run", "--lef", lef)
    assert (status, out, len(err)) == (2, [], 1)
    assert err[0].startswith(f"pin access check: {lef}:") and "SIZE" in err[0]


def test_macro_without_signal_pin(built, tmp_path, capsys):
    text = ORIENTATION_CASE.read_text()
    lef = tmp_path / "orientation_case.lef"
    lef.write_text(text[:text.index("  PIN A")] + text[text.index("  PIN VGND"):])
    with pytest.raises(pin_access.CheckError, match="MACRO orientation_case has no signal pin"):
        pin_access.our_cell(lef)
    status, out, err = run_main(capsys, "--build", built, "--out", tmp_path / "run", "--lef", lef,
                                "--kit", "orientation_case=sky130_fd_sc_hd__inv_1", "orientation_case")
    assert (status, out) == (2, [])
    assert err == [f"pin access check: {lef}: MACRO orientation_case has no signal pin"]


def test_no_openroad(built, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    result = subprocess.run([sys.executable, "-m", "wellsized.checks.pin_access", "--build", str(built),
                             "--out", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert (result.returncode, result.stdout) == (2, "")
    assert result.stderr.splitlines() == ["pin access check: openroad is not on PATH"]


@pytest.mark.parametrize("variable, says", [
    ("FLOW_HOME", "FLOW_HOME is not set, so the sky130hd platform files cannot be found"),
    ("PDK_ROOT", "PDK_ROOT is not set, so the kit LEF of the PDK cannot be found")])
def test_unset_environment(built, tmp_path, capsys, monkeypatch, variable, says):
    monkeypatch.delenv(variable, raising=False)
    assert run_main(capsys, "--build", built, "--out", tmp_path / "run") == (2, [], [f"pin access check: {says}"])
