import time
from pathlib import Path

import pytest

from wellsized.checks import masters
from conftest import stand_in_tool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"


# THE ALLOWED SET AT ITS EDGES
@pytest.mark.parametrize("master", [
    "we_nand2_1", "we_oai21_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_16",
    "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__fill_8",
])
def test_allowed_master(master):
    assert masters.allowed(master, masters.drawn_cells())


@pytest.mark.parametrize("master", [
    "sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__bufinv_8",
    "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__decap_12",
    "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_1x",
    "sky130_fd_sc_hdll__inv_1", "nokit__inv_1", "we_nand3_1", "we_nand2_1_kit",
])
def test_master_outside_the_set(master):
    assert not masters.allowed(master, masters.drawn_cells())


def test_half_adder_netlist_fails():
    found = masters.netlist_masters(CASES / "half_adder.v")
    assert found["sky130_fd_sc_hd__ha_1"] == 1
    assert masters.outside(found, masters.drawn_cells()) == ["sky130_fd_sc_hd__ha_1"]
    assert masters.main(["--netlist", str(CASES / "half_adder.v")]) == 1


@pytest.mark.parametrize("case, master", [("diode.v", "sky130_fd_sc_hd__diode_2"),
                                          ("decap.v", "sky130_fd_sc_hd__decap_3")])
def test_diode_and_decap_netlists_fail(capsys, case, master):
    found = masters.netlist_masters(CASES / case)
    assert found[master] == 1
    assert masters.outside(found, masters.drawn_cells()) == [master]
    assert masters.main(["--netlist", str(CASES / case)]) == 1
    assert f"      1  {master}  OUTSIDE THE ALLOWED SET" in capsys.readouterr().out.splitlines()


def test_instance_first_in_the_body_is_counted():
    found = masters.netlist_masters(CASES / "instance_first.v")
    assert found == {"sky130_fd_sc_hd__ha_1": 1, "we_nand2_1": 1}
    assert masters.main(["--netlist", str(CASES / "instance_first.v")]) == 1


def test_line_format_of_a_refused_master(capsys):
    assert masters.main(["--netlist", str(CASES / "half_adder.v")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"netlist {CASES / 'half_adder.v'}: 3 instances of 3 masters"
    assert "      1  sky130_fd_sc_hd__ha_1  OUTSIDE THE ALLOWED SET" in lines
    assert "      1  we_nand2_1" in lines


# INPUTS THAT CANNOT BE READ
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(masters.MastersError, match="missing"):
        masters.netlist_masters(tmp_path / "1_synth.v")
    assert masters.main(["--netlist", str(tmp_path / "1_synth.v")]) == 1


def test_truncated_netlist_fails():
    with pytest.raises(masters.MastersError, match="no module"):
        masters.netlist_masters(CASES / "truncated.v")


def test_unreadable_statement_fails():
    with pytest.raises(masters.MastersError, match="cannot read the statement"):
        masters.netlist_masters(CASES / "unreadable.v")


@pytest.mark.parametrize("case", ["parameter_header.v", "header_without_semicolon.v"])
def test_unreadable_module_header_fails(capsys, case):
    with pytest.raises(masters.MastersError, match="cannot read the module header"):
        masters.netlist_masters(CASES / case)
    assert masters.main(["--netlist", str(CASES / case)]) == 1
    assert "cannot read the module header" in capsys.readouterr().err


def test_netlist_without_instances_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("module comparator16(a, gt);\n  input a;\n  output gt;\n  assign gt = a;\nendmodule\n")
    with pytest.raises(masters.MastersError, match="no cell instance"):
        masters.netlist_masters(path)


def test_missing_database_fails(tmp_path):
    with pytest.raises(masters.MastersError, match="missing"):
        masters.odb_masters(tmp_path / "6_final.odb")


def test_garbled_database_fails(tmp_path):
    path = tmp_path / "6_final.odb"
    path.write_bytes(b"not an OpenROAD database\n" * 8)
    with pytest.raises(masters.MastersError, match="could not read"):
        masters.odb_masters(path)


# OPENROAD THAT HANGS OR CRASHES
def fake_openroad(tmp_path, monkeypatch, body):
    stand_in_tool(tmp_path, monkeypatch, "openroad", body)
    database = tmp_path / "6_final.odb"
    database.write_bytes(b"stand-in")
    return database


def test_openroad_time_out_fails(tmp_path, monkeypatch):
    database = fake_openroad(tmp_path, monkeypatch, "sleep 60")
    monkeypatch.setattr(masters, "OPENROAD_TIMEOUT", 1)
    started = time.monotonic()
    with pytest.raises(masters.MastersError, match=f"openroad did not finish reading {database} within 1 s"):
        masters.odb_masters(database)
    assert time.monotonic() - started < 30


def test_openroad_crash_fails(tmp_path, monkeypatch, capsys):
    database = fake_openroad(tmp_path, monkeypatch, "echo MASTER we_nand2_1\nkill -SEGV $$")
    with pytest.raises(masters.MastersError, match=f"openroad was killed by SIGSEGV while reading {database}"):
        masters.odb_masters(database)
    assert masters.main(["--odb", str(database)]) == 1
    assert capsys.readouterr().err.startswith("masters: openroad was killed by SIGSEGV")


def test_openroad_missing_fails(tmp_path, monkeypatch):
    database = tmp_path / "6_final.odb"
    database.write_bytes(b"stand-in")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(masters.MastersError, match="openroad is not on PATH"):
        masters.odb_masters(database)
