from pathlib import Path

import pytest

from wellsized.checks import masters

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block" / "comparator16"
CASES = ROOT / "tests" / "cases" / "block"


# CELL MASTERS OF THE BUILT BLOCK
# make block runs before the tests in make check; a missing block fails here.
def test_synthesised_netlist_holds_allowed_masters_only():
    found = masters.netlist_masters(BLOCK / "1_synth.v")
    assert masters.outside(found, masters.drawn_cells()) == []


def test_final_database_holds_allowed_masters_and_every_drawn_cell():
    found = masters.odb_masters(BLOCK / "6_final.odb")
    cells = masters.drawn_cells()
    assert masters.outside(found, cells) == []
    assert cells <= set(found), f"cells the block leaves out: {sorted(cells - set(found))}"
    assert found["sky130_fd_sc_hd__tapvpwrvgnd_1"] > 0


# THE ALLOWED SET AT ITS EDGES
@pytest.mark.parametrize("master", [
    "we_nand2_1", "we_oai21_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_16",
    "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__fill_8",
])
def test_allowed_master(master):
    assert masters.allowed(master, masters.drawn_cells())


@pytest.mark.parametrize("master", [
    "sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__bufinv_8",
    "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_1x",
    "sky130_fd_sc_hdll__inv_1", "nokit__inv_1", "we_nand3_1", "we_nand2_1_kit",
])
def test_master_outside_the_set(master):
    assert not masters.allowed(master, masters.drawn_cells())


def test_half_adder_netlist_fails():
    found = masters.netlist_masters(CASES / "half_adder.v")
    assert found["sky130_fd_sc_hd__ha_1"] == 1
    assert masters.outside(found, masters.drawn_cells()) == ["sky130_fd_sc_hd__ha_1"]
    assert masters.main(["--netlist", str(CASES / "half_adder.v")]) == 1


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
