import re
import subprocess
import sys

import pytest

from wellsized import fanout_energy, spice

ROOT = fanout_energy.ROOT
CELL = "we_nand2_1"
THREE_INPUT = "we_aoi21_1"
FOUR_INPUT = "we_aoi22_1"
VDD = 1.8
EXTRA_LOAD = 20e-15                 # F, added for the second run
PERIOD = 10e-9                      # s, of the deck's stimulus
WAVEFORM = "fanout4_energy.raw"     # supply current of the cell under test
TOLERANCE = 0.005                   # fJ, on the cycle and on each half
LEAK_TOLERANCE = 0.001              # fJ


# HAND CALCULATION
# An extra 20 fF on Y is charged from the cell's VPWR once per cycle, in the
# rising half, so it adds 20 fF x VDD^2 = 64.8 fJ there and nothing in the
# falling half. One two-input and one three-input cell, two runs each.

@pytest.fixture(scope="module", params=[CELL, THREE_INPUT])
def loaded(request, tmp_path_factory):
    cell = request.param
    needed = [fanout_energy.EXTRACTED / f"{name}.spice" for name in (cell, fanout_energy.DRIVER)]
    absent = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if absent:
        pytest.fail(f"{', '.join(absent)} not found: run 'signoff extract signoff/wegates.toml {cell} "
                    f"{fanout_energy.DRIVER}' from the repository root after make")
    runs = []
    for name, load in (("base", fanout_energy.LOAD), ("heavy", fanout_energy.LOAD + EXTRA_LOAD)):
        folder = tmp_path_factory.mktemp(name)
        runs.append((fanout_energy.run_cell(cell, run_dir=folder, load=load), folder))
    return runs


def test_extra_load_by_hand(loaded):
    (base, _), (heavy, _) = loaded
    expected = EXTRA_LOAD * VDD ** 2 * 1e15
    assert heavy.cycle - base.cycle == pytest.approx(expected, rel=0.02)
    assert heavy.rise - base.rise == pytest.approx(expected, rel=0.02)
    assert abs(heavy.fall - base.fall) < 0.02 * expected


# CYCLE AGAINST THE WAVEFORM
# The deck writes the supply current of the cell under test, which we
# integrate here by the trapezoidal rule over the second period and over each
# half, with window ends of our own. Every half keeps half of the leakage
# that the deck removes. ngspice's meas integ uses Simpson's rule wherever
# steps are equal, so on the same points the two differ by up to 0.0024 fJ
# over the cells of FANOUT_CELLS at 1 and 21 fF. TOLERANCE allows twice that.
# A falling half that ends a quarter period early moves we_aoi21_1 by 1.8 fJ.

def supply_current(path):
    """Time and supply current from the binary raw file the deck writes."""
    waveforms = spice.read_raw(path)
    assert list(waveforms) == ["time", "i(vcut)"], f"{path}: {list(waveforms)}"
    return waveforms["time"], waveforms["i(vcut)"]


def drawn(time, current, start, stop):
    """Energy drawn from VDD between start and stop, in fJ."""
    return spice.drawn_energy(time, current, start, stop, VDD) * 1e15


def test_cycle_against_waveform(loaded):
    for result, folder in loaded:
        time, current = supply_current(folder / WAVEFORM)
        spans = {"cycle": (PERIOD, 2 * PERIOD), "rise": (PERIOD, 1.5 * PERIOD), "fall": (1.5 * PERIOD, 2 * PERIOD)}
        shares = {"cycle": 1, "rise": 0.5, "fall": 0.5}
        for name, (start, stop) in spans.items():
            figure = getattr(result, name) + shares[name] * result.leak
            expected = drawn(time, current, start, stop)
            assert figure == pytest.approx(expected, abs=TOLERANCE), (
                f"{result.cell}: {name} energy {figure:.4f} fJ with its leakage, against {expected:.4f} fJ "
                f"from the supply current over {start * 1e9:g} to {stop * 1e9:g} ns")
        assert result.rise > 0


# Leakage is the mean of the quiet currents over the last 1 ns before each
# input edge, drawn for a whole period. The two integrals agree to 0.0001 fJ.
def test_leakage_against_waveform(loaded):
    for result, folder in loaded:
        time, current = supply_current(folder / WAVEFORM)
        quiet = [drawn(time, current, edge - 1e-9, edge) for edge in (1.25 * PERIOD, 1.75 * PERIOD)]
        expected = sum(quiet) / 2 * PERIOD / 1e-9
        assert result.leak == pytest.approx(expected, abs=LEAK_TOLERANCE), (
            f"{result.cell}: leakage {result.leak:.4f} fJ, against {expected:.4f} fJ from the quiet supply current")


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

STUB_DECK_THREE = (STUB_DECK.replace("cload=1f\n", "cload=1f\n.param level_c=0\n")
                   .replace(".subckt cell a b vgnd", ".subckt cell a b c vgnd")
                   .replace("xcut a b 0", "xcut a b c 0")
                   .replace("vb b 0 {level_b*vdd}\n", "vb b 0 {level_b*vdd}\nvc c 0 {level_c*vdd}\n"))

STUB_DECK_FOUR = (STUB_DECK_THREE.replace(".param level_c=0\n", ".param level_c=0\n.param level_d=0\n")
                  .replace(".subckt cell a b c vgnd", ".subckt cell a b c d vgnd")
                  .replace("xcut a b c 0", "xcut a b c d 0")
                  .replace("vc c 0 {level_c*vdd}\n", "vc c 0 {level_c*vdd}\nvd d 0 {level_d*vdd}\n"))

STUB_CELL = """\
* {cell}, stub
.subckt {cell} {ports}
r1 {input} Y 1k
r2 Y VGND 1k
.ends {cell}
"""

GOOD = {"ecycle_fj": "35.5", "erise_fj": "34.2", "efall_fj": "1.3", "leak_fj": "0.06",
        "low_level": "7e-06", "high_level": "0.99997"}


def stub_extracted(folder, cells=("we_nand2_1", "we_nor2_1", fanout_energy.DRIVER), ports=None):
    folder.mkdir(exist_ok=True)
    for cell in cells:
        order = ports or (fanout_energy.DRIVER_PORTS if cell == fanout_energy.DRIVER
                          else fanout_energy.function(cell).ports)
        (folder / f"{cell}.spice").write_text(STUB_CELL.format(cell=cell, ports=" ".join(order), input=order[0]))
    return folder


@pytest.fixture
def stub(tmp_path, monkeypatch):
    models = tmp_path / "stub.lib"
    models.write_text(".lib tt\n.endl tt\n")
    monkeypatch.setattr(fanout_energy, "models_path", lambda: models)
    return tmp_path


def stub_bench(folder, values=GOOD, analysis="op", deck=STUB_DECK):
    bench = folder / "stub.sp"
    lines = "\n".join(f"echo {name} = {value}" for name, value in values.items())
    bench.write_text(deck.replace("{analysis}", analysis).replace("{lines}", lines))
    return bench


def run_stub(folder, values=GOOD, cell=CELL, analysis="op", deck=STUB_DECK):
    return fanout_energy.run_cell(cell, stub_extracted(folder / "extracted", cells=(cell, fanout_energy.DRIVER)),
                                  folder / "run", bench=stub_bench(folder, values, analysis, deck))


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
    assert fanout_energy.held_levels("sky130_fd_sc_hd__nand2_1") == {"B": 1}
    assert fanout_energy.held_levels("sky130_fd_sc_hd__nor2_1") == {"B": 0}


# The drive strength suffix does not change the function.
@pytest.mark.parametrize("cell", ["we_nand2_2", "sky130_fd_sc_hd__nand2_2"])
def test_double_drive_nand2(cell):
    assert fanout_energy.function(cell) is fanout_energy.FUNCTIONS["nand2"]
    assert fanout_energy.held_levels(cell) == {"B": 1}


def test_run_copy_double_drive(stub):
    extracted = stub_extracted(stub / "extracted", cells=("we_nand2_2", fanout_energy.DRIVER))
    text = fanout_energy.run_copy("we_nand2_2", extracted, 1e-15, fanout_energy.BENCH)
    assert re.search(r"^\.param vdd=1\.8 level_b=1 cload=1e-15$", text, re.MULTILINE), text
    assert re.search(r"^xcell a b vgnd vnb vpb vpwr y we_nand2_2$", text, re.MULTILINE), text


# THREE-INPUT CELLS

@pytest.mark.parametrize("cell, levels", [
    ("we_aoi21_1", {"A2": 1, "B1": 0}),
    ("sky130_fd_sc_hd__a21oi_1", {"A2": 1, "B1": 0}),
    ("we_oai21_1", {"A2": 0, "B1": 1}),
    ("sky130_fd_sc_hd__o21ai_1", {"A2": 0, "B1": 1}),
])
def test_held_levels_three_input(cell, levels):
    assert fanout_energy.held_levels(cell) == levels


# Every other setting of the held inputs either fixes Y or leaves an input
# out, and must be refused before ngspice runs.
@pytest.mark.parametrize("name, held", [
    ("aoi21", {"A2": 0, "B1": 0}),
    ("aoi21", {"A2": 1, "B1": 1}),
    ("aoi21", {"A2": 0, "B1": 1}),
    ("aoi21", {"A2": 1}),
    ("oai21", {"A2": 1, "B1": 1}),
    ("oai21", {"A2": 0, "B1": 0}),
    ("oai21", {"A2": 1, "B1": 0}),
    ("oai21", {"B1": 1, "B": 0}),
])
def test_wrong_held_level(stub, monkeypatch, name, held):
    logic = fanout_energy.FUNCTIONS[name]
    monkeypatch.setitem(fanout_energy.FUNCTIONS, name, fanout_energy.Function(logic.inputs, logic.output, held))
    cell = f"we_{name}_1"
    with pytest.raises(fanout_energy.FanoutError, match=f"{cell}: held levels .* do not let A1 switch Y"):
        run_stub(stub, cell=cell, deck=STUB_DECK_THREE)


def test_run_copy_three_input(stub):
    extracted = stub_extracted(stub / "extracted", cells=("we_aoi21_1", "we_oai21_1", fanout_energy.DRIVER))
    bench = stub_bench(stub, deck=STUB_DECK_THREE)
    for cell, level_b, level_c in (("we_aoi21_1", 1, 0), ("we_oai21_1", 0, 1)):
        text = fanout_energy.run_copy(cell, extracted, 1e-15, bench)
        assert re.search(rf"^\.param .*\blevel_b={level_b} cload=1e-15$", text, re.MULTILINE), text
        assert re.search(rf"^\.param level_c={level_c}$", text, re.MULTILINE), text
        assert re.search(rf"^xcell a b c vgnd vnb vpb vpwr y {cell}$", text, re.MULTILINE), text


# The testbench itself: A2 on node b and B1 on node c, each held by a source
# of its own, on the cell under test and on every load copy.
@pytest.mark.parametrize("cell, level_b, level_c", [
    ("we_aoi21_1", 1, 0),
    ("sky130_fd_sc_hd__a21oi_1", 1, 0),
    ("we_oai21_1", 0, 1),
    ("sky130_fd_sc_hd__o21ai_1", 0, 1),
])
def test_testbench_holds_a2_and_b1(stub, cell, level_b, level_c):
    extracted = stub_extracted(stub / "extracted", cells=(cell, fanout_energy.DRIVER))
    text = fanout_energy.run_copy(cell, extracted, 1e-15, fanout_energy.BENCH)
    assert re.search(rf"^\.param vdd=1\.8 level_b={level_b} cload=1e-15$", text, re.MULTILINE), text
    assert re.search(rf"^\.param level_c={level_c}$", text, re.MULTILINE), text
    assert re.search(rf"^xcell a b c vgnd vnb vpb vpwr y {cell}$", text, re.MULTILINE), text
    assert re.search(r"^vb b 0 \{level_b\*vdd\}$", text, re.MULTILINE), text
    assert re.search(r"^vc c 0 \{level_c\*vdd\}$", text, re.MULTILINE), text
    copies = re.findall(r"^x(cut|load\d) (\w+) (\w+) (\w+) .* cell$", text, re.MULTILINE)
    assert copies == [("cut", "a", "b", "c")] + [(f"load{index}", "y", "b", "c") for index in range(1, 5)]


def test_testbench_two_input_leaves_c_open(stub):
    extracted = stub_extracted(stub / "extracted", cells=(CELL, fanout_energy.DRIVER))
    text = fanout_energy.run_copy(CELL, extracted, 1e-15, fanout_energy.BENCH)
    assert re.search(r"^\.param vdd=1\.8 level_b=1 cload=1e-15$", text, re.MULTILINE), text
    assert re.search(rf"^xcell a b vgnd vnb vpb vpwr y {CELL}$", text, re.MULTILINE), text


def test_three_input_values_read(stub):
    result = run_stub(stub, cell=THREE_INPUT, deck=STUB_DECK_THREE)
    assert result == fanout_energy.Energy(THREE_INPUT, 35.5, 34.2, 1.3, 0.06)


# A held level that blocks A1 leaves Y at one rail, which the settled-output
# check reports.
def test_three_input_output_stuck(stub):
    with pytest.raises(fanout_energy.FanoutError, match=rf"{THREE_INPUT}: output high at 0\.0000 VDD"):
        run_stub(stub, {**GOOD, "high_level": "0"}, cell=THREE_INPUT, deck=STUB_DECK_THREE)


def test_three_input_port_order(stub):
    order = ("A1", "B1", "A2", "VGND", "VNB", "VPB", "VPWR", "Y")
    extracted = stub_extracted(stub / "extracted", cells=(THREE_INPUT, fanout_energy.DRIVER))
    stub_extracted(extracted, cells=(THREE_INPUT,), ports=order)
    with pytest.raises(fanout_energy.FanoutError, match=re.escape(str(extracted / f"{THREE_INPUT}.spice"))
                       + ": ports are A1 B1 A2 VGND VNB VPB VPWR Y, expected A1 A2 B1 VGND VNB VPB VPWR Y$"):
        fanout_energy.run_cell(THREE_INPUT, extracted, stub / "run", bench=stub_bench(stub, deck=STUB_DECK_THREE))


def test_three_input_cell_with_two_input_ports(stub):
    extracted = stub_extracted(stub / "extracted", cells=(fanout_energy.DRIVER,))
    stub_extracted(extracted, cells=(THREE_INPUT,), ports=("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"))
    with pytest.raises(fanout_energy.FanoutError, match="ports are A B VGND VNB VPB VPWR Y, expected A1 A2 B1"):
        fanout_energy.run_cell(THREE_INPUT, extracted, stub / "run", bench=stub_bench(stub, deck=STUB_DECK_THREE))


def test_deck_without_third_input(stub):
    extracted = stub_extracted(stub / "extracted", cells=(THREE_INPUT, fanout_energy.DRIVER))
    bench = stub_bench(stub, deck=STUB_DECK.replace("cload=1f\n", "cload=1f\n.param level_c=0\n"))
    with pytest.raises(fanout_energy.FanoutError, match=f"wrapper of the cell has no port c for {THREE_INPUT}"):
        fanout_energy.run_cell(THREE_INPUT, extracted, stub / "run", bench=bench)


# FOUR-INPUT CELLS

@pytest.mark.parametrize("cell, levels", [
    ("we_aoi22_1", {"A2": 1, "B1": 0, "B2": 0}),
    ("sky130_fd_sc_hd__a22oi_1", {"A2": 1, "B1": 0, "B2": 0}),
    ("we_oai22_1", {"A2": 0, "B1": 1, "B2": 1}),
    ("sky130_fd_sc_hd__o22ai_1", {"A2": 0, "B1": 1, "B2": 1}),
])
def test_held_levels_four_input(cell, levels):
    assert fanout_energy.held_levels(cell) == levels


# The check reads the function, so the other settings of B1 and B2 that leave
# A1 in control pass as well.
@pytest.mark.parametrize("name, held", [
    ("aoi22", {"A2": 1, "B1": 1, "B2": 0}),
    ("aoi22", {"A2": 1, "B1": 0, "B2": 1}),
    ("oai22", {"A2": 0, "B1": 1, "B2": 0}),
    ("oai22", {"A2": 0, "B1": 0, "B2": 1}),
])
def test_other_held_levels_four_input(monkeypatch, name, held):
    logic = fanout_energy.FUNCTIONS[name]
    monkeypatch.setitem(fanout_energy.FUNCTIONS, name, fanout_energy.Function(logic.inputs, logic.output, held))
    assert fanout_energy.held_levels(f"we_{name}_1") == held


@pytest.mark.parametrize("name, held", [
    ("aoi22", {"A2": 0, "B1": 0, "B2": 0}),
    ("aoi22", {"A2": 1, "B1": 1, "B2": 1}),
    ("aoi22", {"A2": 0, "B1": 1, "B2": 1}),
    ("aoi22", {"A2": 1, "B1": 0}),
    ("aoi22", {"A2": 1, "B1": 0, "B2": 0.5}),
    ("oai22", {"A2": 1, "B1": 1, "B2": 1}),
    ("oai22", {"A2": 0, "B1": 0, "B2": 0}),
    ("oai22", {"A2": 1, "B1": 0, "B2": 0}),
    ("oai22", {"A2": 0, "B1": 1, "B": 1}),
])
def test_wrong_held_level_four_input(stub, monkeypatch, name, held):
    logic = fanout_energy.FUNCTIONS[name]
    monkeypatch.setitem(fanout_energy.FUNCTIONS, name, fanout_energy.Function(logic.inputs, logic.output, held))
    cell = f"we_{name}_1"
    with pytest.raises(fanout_energy.FanoutError, match=f"{cell}: held levels .* do not let A1 switch Y"):
        run_stub(stub, cell=cell, deck=STUB_DECK_FOUR)


def test_run_copy_four_input(stub):
    extracted = stub_extracted(stub / "extracted", cells=("we_aoi22_1", "we_oai22_1", fanout_energy.DRIVER))
    bench = stub_bench(stub, deck=STUB_DECK_FOUR)
    for cell, level_b, level_c, level_d in (("we_aoi22_1", 1, 0, 0), ("we_oai22_1", 0, 1, 1)):
        text = fanout_energy.run_copy(cell, extracted, 1e-15, bench)
        assert re.search(rf"^\.param .*\blevel_b={level_b} cload=1e-15$", text, re.MULTILINE), text
        assert re.search(rf"^\.param level_c={level_c}$", text, re.MULTILINE), text
        assert re.search(rf"^\.param level_d={level_d}$", text, re.MULTILINE), text
        assert re.search(rf"^xcell a b c d vgnd vnb vpb vpwr y {cell}$", text, re.MULTILINE), text


# The testbench itself: A2, B1 and B2 on nodes b, c and d, each held by a
# source of its own, on the cell under test and on every load copy.
@pytest.mark.parametrize("cell, level_b, level_c, level_d", [
    ("we_aoi22_1", 1, 0, 0),
    ("sky130_fd_sc_hd__a22oi_1", 1, 0, 0),
    ("we_oai22_1", 0, 1, 1),
    ("sky130_fd_sc_hd__o22ai_1", 0, 1, 1),
])
def test_testbench_holds_a2_b1_and_b2(stub, cell, level_b, level_c, level_d):
    extracted = stub_extracted(stub / "extracted", cells=(cell, fanout_energy.DRIVER))
    text = fanout_energy.run_copy(cell, extracted, 1e-15, fanout_energy.BENCH)
    assert re.search(rf"^\.param vdd=1\.8 level_b={level_b} cload=1e-15$", text, re.MULTILINE), text
    assert re.search(rf"^\.param level_c={level_c}$", text, re.MULTILINE), text
    assert re.search(rf"^\.param level_d={level_d}$", text, re.MULTILINE), text
    assert re.search(rf"^xcell a b c d vgnd vnb vpb vpwr y {cell}$", text, re.MULTILINE), text
    assert re.search(r"^vd d 0 \{level_d\*vdd\}$", text, re.MULTILINE), text
    copies = re.findall(r"^x(cut|load\d) (\w+) (\w+) (\w+) (\w+) 0 0 .* cell$", text, re.MULTILINE)
    assert copies == [("cut", "a", "b", "c", "d")] + [(f"load{index}", "y", "b", "c", "d") for index in range(1, 5)]


# A cell with fewer inputs leaves d open and its level at the deck's own.
@pytest.mark.parametrize("cell, xcell", [
    (CELL, f"xcell a b vgnd vnb vpb vpwr y {CELL}"),
    ("we_nand2_2", "xcell a b vgnd vnb vpb vpwr y we_nand2_2"),
    (THREE_INPUT, f"xcell a b c vgnd vnb vpb vpwr y {THREE_INPUT}"),
    ("sky130_fd_sc_hd__o21ai_1", "xcell a b c vgnd vnb vpb vpwr y sky130_fd_sc_hd__o21ai_1"),
])
def test_testbench_fewer_inputs_leave_d_open(stub, cell, xcell):
    extracted = stub_extracted(stub / "extracted", cells=(cell, fanout_energy.DRIVER))
    text = fanout_energy.run_copy(cell, extracted, 1e-15, fanout_energy.BENCH)
    assert re.search(rf"^{xcell}$", text, re.MULTILINE), text
    assert re.search(r"^\.subckt cell a b c d vgnd vnb vpb vpwr y$", text, re.MULTILINE), text
    assert re.search(r"^\.param level_d=0$", text, re.MULTILINE), text


def test_four_input_values_read(stub):
    result = run_stub(stub, cell=FOUR_INPUT, deck=STUB_DECK_FOUR)
    assert result == fanout_energy.Energy(FOUR_INPUT, 35.5, 34.2, 1.3, 0.06)


def test_four_input_output_stuck(stub):
    with pytest.raises(fanout_energy.FanoutError, match=rf"{FOUR_INPUT}: output low at 1\.0000 VDD"):
        run_stub(stub, {**GOOD, "low_level": "1"}, cell=FOUR_INPUT, deck=STUB_DECK_FOUR)


def test_four_input_netlist_missing_b2(stub):
    extracted = stub_extracted(stub / "extracted", cells=(fanout_energy.DRIVER,))
    stub_extracted(extracted, cells=(FOUR_INPUT,), ports=("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"))
    with pytest.raises(fanout_energy.FanoutError, match=re.escape(str(extracted / f"{FOUR_INPUT}.spice"))
                       + ": ports are A1 A2 B1 VGND VNB VPB VPWR Y, expected A1 A2 B1 B2 VGND VNB VPB VPWR Y$"):
        fanout_energy.run_cell(FOUR_INPUT, extracted, stub / "run", bench=stub_bench(stub, deck=STUB_DECK_FOUR))


def test_four_input_port_order(stub):
    order = ("A1", "A2", "B2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y")
    extracted = stub_extracted(stub / "extracted", cells=(fanout_energy.DRIVER,))
    stub_extracted(extracted, cells=("we_oai22_1",), ports=order)
    with pytest.raises(fanout_energy.FanoutError, match="ports are A1 A2 B2 B1 VGND VNB VPB VPWR Y, expected"):
        fanout_energy.run_cell("we_oai22_1", extracted, stub / "run", bench=stub_bench(stub, deck=STUB_DECK_FOUR))


def test_deck_without_fourth_input(stub):
    extracted = stub_extracted(stub / "extracted", cells=(FOUR_INPUT, fanout_energy.DRIVER))
    bench = stub_bench(stub, deck=STUB_DECK_THREE.replace(".param level_c=0\n", ".param level_c=0\n.param level_d=0\n"))
    with pytest.raises(fanout_energy.FanoutError, match=f"wrapper of the cell has no port d for {FOUR_INPUT}"):
        fanout_energy.run_cell(FOUR_INPUT, extracted, stub / "run", bench=bench)


def test_deck_without_fourth_level(stub):
    extracted = stub_extracted(stub / "extracted", cells=(FOUR_INPUT, fanout_energy.DRIVER))
    bench = stub_bench(stub, deck=STUB_DECK_FOUR.replace(".param level_d=0\n", ""))
    with pytest.raises(fanout_energy.FanoutError, match="no .param line sets level_d"):
        fanout_energy.run_cell(FOUR_INPUT, extracted, stub / "run", bench=bench)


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
