import re
import subprocess
import sys

import pytest

from wellsized import fanout_energy

ROOT = fanout_energy.ROOT
CELL = "we_nand2_1"
VDD = 1.8
EXTRA_LOAD = 20e-15                 # F, added for the second run


# HAND CALCULATION
# An extra 20 fF on Y is charged from the cell's VPWR once per cycle, in the
# rising half, so it adds 20 fF x VDD^2 = 64.8 fJ there and nothing in the
# falling half.

@pytest.fixture(scope="module")
def loaded(tmp_path_factory):
    needed = [fanout_energy.EXTRACTED / f"{name}.spice" for name in (CELL, fanout_energy.DRIVER)]
    absent = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if absent:
        pytest.fail(f"{', '.join(absent)} not found: run 'signoff extract signoff/wegates.toml {CELL} "
                    f"{fanout_energy.DRIVER}' from the repository root after make")
    base = fanout_energy.run_cell(CELL, run_dir=tmp_path_factory.mktemp("base"))
    heavy = fanout_energy.run_cell(CELL, run_dir=tmp_path_factory.mktemp("heavy"),
                                   load=fanout_energy.LOAD + EXTRA_LOAD)
    return base, heavy


def test_extra_load_by_hand(loaded):
    base, heavy = loaded
    expected = EXTRA_LOAD * VDD ** 2 * 1e15
    assert heavy.cycle - base.cycle == pytest.approx(expected, rel=0.02)
    assert heavy.rise - base.rise == pytest.approx(expected, rel=0.02)
    assert abs(heavy.fall - base.fall) < 0.02 * expected


def test_halves_add_up(loaded):
    for result in loaded:
        assert result.rise + result.fall == pytest.approx(result.cycle, rel=1e-4)
        assert result.rise > 0


# STUB BENCH
# Stub netlists, models and deck, so that these cases run in well under a
# second each and print exactly the values a case needs.

STUB_DECK = """\
* Stub fanout bench that prints fixed values
.param vdd=1.8 level_b=1 cload=1f
.lib stub.lib tt
.include build/extracted/sky130_fd_sc_hd__inv_1.spice
.include build/extracted/we_nand2_1.spice
.subckt cell a b vgnd vnb vpb vpwr y
xcell a b vgnd vnb vpb vpwr y we_nand2_1
.ends
vcut vcut 0 {vdd}
vb b 0 {level_b*vdd}
xdrv b 0 0 vcut vcut a sky130_fd_sc_hd__inv_1
xcut a b 0 0 vcut vcut y cell
.control
set num_threads=1
{analysis}
{lines}
.endc
.end
"""

STUB_CELL = """\
* {cell}, stub
.subckt {cell} {ports}
r1 A Y 1k
r2 Y VGND 1k
.ends {cell}
"""

GOOD = {"ecycle_fj": "35.5", "erise_fj": "34.2", "efall_fj": "1.3", "leak_fj": "0.06",
        "low_level": "7e-06", "high_level": "0.99997"}


def stub_extracted(folder, cells=("we_nand2_1", "we_nor2_1", fanout_energy.DRIVER), ports=None):
    folder.mkdir(exist_ok=True)
    for cell in cells:
        order = ports or (fanout_energy.DRIVER_PORTS if cell == fanout_energy.DRIVER else fanout_energy.CELL_PORTS)
        (folder / f"{cell}.spice").write_text(STUB_CELL.format(cell=cell, ports=" ".join(order)))
    return folder


@pytest.fixture
def stub(tmp_path, monkeypatch):
    models = tmp_path / "stub.lib"
    models.write_text(".lib tt\n.endl tt\n")
    monkeypatch.setattr(fanout_energy, "models_path", lambda: models)
    return tmp_path


def stub_bench(folder, values=GOOD, analysis="op"):
    bench = folder / "stub.sp"
    lines = "\n".join(f"echo {name} = {value}" for name, value in values.items())
    bench.write_text(STUB_DECK.replace("{analysis}", analysis).replace("{lines}", lines))
    return bench


def run_stub(folder, values=GOOD, cell=CELL, analysis="op"):
    return fanout_energy.run_cell(cell, stub_extracted(folder / "extracted"), folder / "run",
                                  bench=stub_bench(folder, values, analysis))


def test_stub_values_read(stub):
    assert run_stub(stub) == fanout_energy.Energy(CELL, 35.5, 34.2, 1.3, 0.06)


# RUN COPY

def test_run_copy_nand_and_nor(stub):
    extracted = stub_extracted(stub / "extracted")
    bench = stub_bench(stub)
    for cell, level in (("we_nand2_1", 1), ("we_nor2_1", 0)):
        text = fanout_energy.run_copy(cell, extracted, 1e-15, bench)
        assert re.search(rf"^\.param .*\blevel_b={level} cload=1e-15$", text, re.MULTILINE), text
        assert re.search(rf"^xcell a b vgnd vnb vpb vpwr y {cell}$", text, re.MULTILINE), text
        includes = re.findall(r"^\.include \"(.*)\"$", text, re.MULTILINE)
        assert includes == [str((extracted / f"{name}.spice").resolve()) for name in (fanout_energy.DRIVER, cell)]


def test_level_of_kit_cells():
    assert fanout_energy.level_b("sky130_fd_sc_hd__nand2_1") == 1
    assert fanout_energy.level_b("sky130_fd_sc_hd__nor2_1") == 0


def test_unknown_function(stub):
    with pytest.raises(fanout_energy.FanoutError, match="sky130_fd_sc_hd__inv_1: no non-controlling level"):
        run_stub(stub, cell="sky130_fd_sc_hd__inv_1")


def test_deck_with_three_includes(stub):
    extracted = stub_extracted(stub / "extracted")
    bench = stub_bench(stub)
    bench.write_text(bench.read_text().replace(".include build", ".include extra.spice\n.include build", 1))
    with pytest.raises(fanout_energy.FanoutError, match=re.escape(str(bench)) + ".*expected two .include lines"):
        fanout_energy.run_cell(CELL, extracted, stub / "run", bench=bench)


# MISSING AND GARBLED INPUT

def test_missing_cell_netlist(stub):
    extracted = stub_extracted(stub / "extracted", cells=(fanout_energy.DRIVER,))
    with pytest.raises(fanout_energy.FanoutError,
                       match=re.escape(str(extracted / f"{CELL}.spice")) + ": extracted netlist not found"):
        fanout_energy.run_cell(CELL, extracted, stub / "run", bench=stub_bench(stub))


def test_missing_driver_netlist(stub):
    extracted = stub_extracted(stub / "extracted", cells=(CELL,))
    with pytest.raises(fanout_energy.FanoutError, match=re.escape(str(extracted / f"{fanout_energy.DRIVER}.spice"))
                       + ": extracted netlist not found"):
        fanout_energy.run_cell(CELL, extracted, stub / "run", bench=stub_bench(stub))


def test_netlist_in_other_port_order(stub):
    order = ("A", "B", "VGND", "VNB", "VPB", "Y", "VPWR")
    extracted = stub_extracted(stub / "extracted", cells=(CELL,), ports=order)
    with pytest.raises(fanout_energy.FanoutError, match="ports are A B VGND VNB VPB Y VPWR, expected"):
        fanout_energy.run_cell(CELL, extracted, stub / "run", bench=stub_bench(stub))


def test_garbled_netlist(stub):
    extracted = stub_extracted(stub / "extracted")
    (extracted / f"{CELL}.spice").write_text("* we_nand2_1, cut short\nr1 A Y 1k\n")
    with pytest.raises(fanout_energy.FanoutError, match=f"{CELL}.spice: no .subckt {CELL} line"):
        fanout_energy.run_cell(CELL, extracted, stub / "run", bench=stub_bench(stub))


def test_missing_deck(stub):
    with pytest.raises(fanout_energy.FanoutError, match="absent.sp: deck not found"):
        fanout_energy.run_cell(CELL, stub_extracted(stub / "extracted"), stub / "run", bench=stub / "absent.sp")


def test_cli_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wellsized.fanout_energy", "--extracted", str(tmp_path), CELL],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{tmp_path / CELL}.spice: extracted netlist not found" in result.stderr


# NGSPICE FAILURES

def test_ngspice_failure(stub):
    (stub / "stub.lib").write_text(".lib ff\n.endl ff\n")
    with pytest.raises(fanout_energy.FanoutError, match=f"{CELL}: ngspice exited with status"):
        run_stub(stub)


def test_missing_measure(stub):
    values = {name: value for name, value in GOOD.items() if name != "erise_fj"}
    with pytest.raises(fanout_energy.FanoutError, match=f"{CELL}: ngspice printed no value for erise_fj"):
        run_stub(stub, values)


def test_garbled_value(stub):
    with pytest.raises(fanout_energy.FanoutError, match="printed no value for ecycle_fj"):
        run_stub(stub, {**GOOD, "ecycle_fj": "35.5fJ"})


def test_infinite_value(stub):
    with pytest.raises(fanout_energy.FanoutError, match="printed no finite value for efall_fj"):
        run_stub(stub, {**GOOD, "efall_fj": "inf"})


def test_time_out(stub, monkeypatch):
    monkeypatch.setattr(fanout_energy, "BENCH_TIMEOUT", 1)
    with pytest.raises(fanout_energy.FanoutError, match="did not finish within 1 s"):
        run_stub(stub, analysis="tran 1p 1 0 1p")


# SETTLED OUTPUT

def test_low_level_limit(stub):
    assert run_stub(stub, {**GOOD, "low_level": "0.0099"}).cycle == 35.5
    with pytest.raises(fanout_energy.FanoutError, match=r"output low at 0\.0101 VDD"):
        run_stub(stub, {**GOOD, "low_level": "0.0101"})


def test_high_level_limit(stub):
    assert run_stub(stub, {**GOOD, "high_level": "0.9901"}).cycle == 35.5
    with pytest.raises(fanout_energy.FanoutError, match=r"output high at 0\.9899 VDD"):
        run_stub(stub, {**GOOD, "high_level": "0.9899"})
