import os
import re
import shutil
from pathlib import Path

import pytest

from wellsized import network, verilog
from wellsized import spice as wellsized_spice
from wellsized.characterise import __main__ as command
from wellsized.characterise import cells, decks, flow, liberty, measure
from wellsized.characterise.decks import Corner, Run

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
LEF_DIR = ROOT / "build" / "lef"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
TYPICAL = ROOT / "lib" / "wellsized__tt_025C_1v80.lib"
LIBRARIES = sorted((ROOT / "lib").glob("wellsized__*.lib"))
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if path.name.startswith("we_"))


def model(name, inputs, pull_down):
    gate = network.build(name, inputs, pull_down)
    ports = tuple(inputs) + ("VGND", "VNB", "VPB", "VPWR", "Y")
    return cells.CellModel(name, tuple(inputs), ports, gate.function(), gate, Path(f"{name}.spice"), 3.7536,
                           1.38, 2.72)


NAND2 = model("we_nand2_1", ["A", "B"], "A & B")
AOI21 = model("we_aoi21_1", ["A1", "A2", "B1"], "(A2 & A1) | B1")


# ARCS AND SIDE STATES

def test_nand2_arcs_have_one_side_state_each():
    arcs = {arc.pin: arc for arc in NAND2.arcs()}
    assert arcs["A"].states == ((("B", 1),),)
    assert arcs["A"].quiet == ((("B", 0),),)
    assert not arcs["A"].rising_output


def test_aoi21_b1_has_three_side_states():
    arcs = {arc.pin: arc for arc in AOI21.arcs()}
    assert set(arcs["B1"].states) == {(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}
    assert arcs["A1"].states == ((("A2", 1), ("B1", 0)),)
    assert len(arcs["A1"].quiet) == 3


def test_when_strings():
    assert cells.when((("A", 0), ("B", 1))) == "!A&B"


# PICKS

def test_slowest_picks_the_larger_delay_in_either_order():
    assert measure.slowest({"first": 0.20, "second": 0.21}) == "second"
    assert measure.slowest({"second": 0.21, "first": 0.20}) == "second"
    assert measure.slowest({"first": 0.21, "second": 0.20}) == "first"
    assert measure.slowest({"second": 0.20, "first": 0.21}) == "first"


def test_slowest_keeps_the_first_on_a_tie():
    assert measure.slowest({"first": 0.2, "second": 0.2}) == "first"


def test_slowest_of_nothing_fails():
    with pytest.raises(measure.MeasureError, match="no side state"):
        measure.slowest({})


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError, match="no state to pick the worst of"):
        measure.worst({})


def test_worst_leakage_in_either_order():
    assert measure.worst({"!A&!B": 0.002, "A&B": 0.008}) == "A&B"
    assert measure.worst({"A&B": 0.008, "!A&!B": 0.002}) == "A&B"


# LOADS

def test_largest_load_from_the_steeper_fit():
    # 1.5 ns at 0.0595 pF on the first fit, at 0.07 pF on the second
    fits = [(0.3, 1.2), (0.2, 0.8)]
    first, second = flow.CALIBRATION_LOADS
    expected = first + (flow.TARGET_SLEW - 0.3) / ((1.2 - 0.3) / (second - first))
    assert flow.largest_load(fits) == pytest.approx(round(expected, 4))
    assert flow.largest_load(list(reversed(fits))) == pytest.approx(round(expected, 4))


def test_largest_load_needs_slew_growing_with_load():
    with pytest.raises(flow.CharacteriseError, match="does not grow with load"):
        flow.largest_load([(0.3, 0.3)])


def test_largest_load_below_the_first_load_fails():
    # Reaches 1.5 ns at 0.0004 pF, just under the first table load
    slope = 10.0
    low = flow.TARGET_SLEW + slope * (flow.CALIBRATION_LOADS[0] - 0.0004)
    high = low + slope * (flow.CALIBRATION_LOADS[1] - flow.CALIBRATION_LOADS[0])
    with pytest.raises(flow.CharacteriseError, match="below 0.0005 pF"):
        flow.largest_load([(low, high)])


def test_loads_run_from_half_a_femtofarad_to_the_largest():
    found = flow.loads(0.0582)
    assert found[0] == 0.0005 and found[-1] == 0.0582 and len(found) == 7
    assert all(later > earlier for earlier, later in zip(found, found[1:]))


def test_slews_are_the_kits():
    assert flow.SLEWS == (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)


# ONE RUN

def run_values(tag, vdd=1.8, y1=0.0, energy_rise=-20e-15, energy_fall=-1e-15):
    """Printed values of a NAND2 run: Y falls 40 ps after the input rises and rises 60 ps after it falls."""
    return {f"{tag}_tin1": 0.1e-9, f"{tag}_tin2": 2.0e-9,
            f"{tag}_tout1": 0.14e-9, f"{tag}_tlow1": 0.16e-9, f"{tag}_thigh1": 0.12e-9,
            f"{tag}_tout2": 2.06e-9, f"{tag}_tlow2": 2.03e-9, f"{tag}_thigh2": 2.11e-9,
            f"{tag}_e1": energy_fall / vdd, f"{tag}_e2": energy_rise / vdd,
            f"{tag}_q1": -3.6e-15, f"{tag}_q2": 3.4e-15,
            f"{tag}_y0": vdd, f"{tag}_y1": y1 * vdd, f"{tag}_y2": vdd}


LEAKAGE = {(("A", 0), ("B", 1)): 0.0002, (("A", 1), ("B", 1)): 0.008}


def nand2_run(load=0.01):
    return Run("s0_3_3", "A", (("B", 1),), 0.1224745, load, 1.0, 0.005, True)


def test_edges_of_a_negative_unate_run():
    run = nand2_run()
    result = measure.result(run, NAND2, TT, run_values(run.tag), False, LEAKAGE, "log")
    assert result.edges["fall"].delay == pytest.approx(0.04)
    assert result.edges["fall"].slew == pytest.approx(0.04)
    assert result.edges["rise"].delay == pytest.approx(0.06)
    assert result.edges["rise"].slew == pytest.approx(0.08)


def test_energy_follows_the_kits_convention():
    # Rising Y: 20 fJ from VPWR less half of C VDD^2 (16.2 fJ at 10 fF), less leakage
    run = nand2_run()
    result = measure.result(run, NAND2, TT, run_values(run.tag), False, LEAKAGE, "log")
    leak = (0.0002 + 0.008) / 2 * 1e-9 * run.window * 1e-9 / 1e-12
    assert result.edges["rise"].power == pytest.approx(0.020 - 0.0162 - leak, abs=1e-9)
    assert result.edges["fall"].power == pytest.approx(0.001 - 0.0162 - leak, abs=1e-9)


def test_input_capacitance_is_charge_over_swing():
    run = nand2_run()
    result = measure.result(run, NAND2, TT, run_values(run.tag), False, LEAKAGE, "log")
    assert result.capacitance["rise"] == pytest.approx(2.0e-3)
    assert result.capacitance["fall"] == pytest.approx(3.4e-3 / 1.8)


def test_output_just_inside_the_settling_bound_passes():
    run = nand2_run()
    measure.result(run, NAND2, TT, run_values(run.tag, y1=0.0099), False, LEAKAGE, "log")


def test_output_just_past_the_settling_bound_fails():
    run = nand2_run()
    with pytest.raises(measure.MeasureError, match="window is too short"):
        measure.result(run, NAND2, TT, run_values(run.tag, y1=0.0101), False, LEAKAGE, "log")


def test_a_missing_value_fails():
    run = nand2_run()
    values = run_values(run.tag)
    del values[f"{run.tag}_tout2"]
    with pytest.raises(measure.MeasureError, match="printed no s0_3_3_tout2"):
        measure.result(run, NAND2, TT, values, False, LEAKAGE, "log")


def test_a_run_in_a_state_that_does_not_switch_fails():
    run = Run("s0_3_3", "A", (("B", 0),), 0.1224745, 0.01, 1.0, 0.005, True)
    with pytest.raises(measure.MeasureError, match="does not switch Y"):
        measure.result(run, NAND2, TT, run_values(run.tag), False, LEAKAGE, "log")


# DECKS

def test_deck_ties_the_wells_to_the_rails():
    run = nand2_run()
    text = decks.transient(NAND2, TT, "models.lib", [run], False, "title")
    assert "xcell a b 0 0 vpwr vpwr y we_nand2_1" in text
    assert '.lib "models.lib" tt' in text
    assert "alter @vin_b[pulse] = [ 1.8 1.8" in text
    assert "meas tran s0_3_3_tout1 when v(y)=0.9 fall=1" in text


def test_leakage_deck_sets_gmin_and_abstol():
    text = decks.leakage(NAND2, TT, "models.lib", NAND2.input_states(), "title")
    assert ".option gmin=1e-15 abstol=1e-15" in text
    assert text.count("\nop\n") == 4


def test_decks_run_one_thread():
    # ngspice starts two OpenMP threads unless told, and OMP_NUM_THREADS does not reach it
    for text in (decks.transient(NAND2, TT, "models.lib", [nand2_run()], False, "title"),
                 decks.leakage(NAND2, TT, "models.lib", NAND2.input_states(), "title")):
        assert ".control\nset num_threads=1\n" in text


# FAILURES OF A WHOLE RUN

def copy_inputs(tmp_path, cell="we_nand2_1"):
    extracted = tmp_path / "extracted"
    lef = tmp_path / "lef"
    extracted.mkdir()
    lef.mkdir()
    source = EXTRACTED / f"{cell}.spice"
    if not source.is_file():
        pytest.fail(f"{source} is missing: run make extracted before the tests")
    shutil.copy(source, extracted)
    shutil.copy(LEF_DIR / f"{cell}.lef", lef)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    return extracted, lef, limits


def run_command(tmp_path, extracted, lef, limits, cell="we_nand2_1"):
    out = tmp_path / "lib"
    out.mkdir(exist_ok=True)
    stale = out / "wellsized__tt_025C_1v80.lib"
    stale.write_text("stale\n")
    with pytest.raises(SystemExit) as error:
        command.main(["--extracted", str(extracted), "--lef", str(lef), "--limits", str(limits),
                      "--runs", str(tmp_path / "char"), "--out", str(out), "--jobs", "2", cell])
    assert not list(out.glob("*.lib")), "a failed run left a Liberty file"
    return str(error.value)


def test_missing_extracted_netlist_fails_and_writes_no_liberty(tmp_path):
    extracted, lef, limits = copy_inputs(tmp_path)
    (extracted / "we_nand2_1.spice").unlink()
    message = run_command(tmp_path, extracted, lef, limits)
    assert re.search(r"we_nand2_1\.spice: extracted netlist not found", message), message


def test_ngspice_exiting_non_zero_fails_and_writes_no_liberty(tmp_path, monkeypatch):
    extracted, lef, limits = copy_inputs(tmp_path)
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\necho 'Error: stub ngspice for a test'\nexit 3\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}{os.pathsep}{os.environ['PATH']}")
    message = run_command(tmp_path, extracted, lef, limits)
    assert "ngspice exited with status 3" in message, message


def test_failed_measure_in_ngspice_fails_and_writes_no_liberty(tmp_path):
    # Y cut from the devices inside the cell, so it never crosses 50%
    extracted, lef, limits = copy_inputs(tmp_path)
    netlist = extracted / "we_nand2_1.spice"
    lines = netlist.read_text().splitlines()
    cut = [lines[0], lines[1]] + [re.sub(r"(?<=\s)Y(?=\s)", "Y_cut", line) for line in lines[2:]]
    netlist.write_text("\n".join(cut) + "\n")
    message = run_command(tmp_path, extracted, lef, limits)
    assert "printed no value for a_s0_c0_tout1" in message, message
    assert "failed!" in message, message


# LIBERTY TEXT

def test_library_reads_back():
    edges = {}
    for edge in ("rise", "fall"):
        for row in range(7):
            for column in range(7):
                edges[edge, row, column] = measure.Edge(0.01 * (row + 1) + 0.001 * column, 0.02, 0.003)
    arcs = [flow.ArcTables(pin, False, {}, {}, edges, {(edge, row): 0.001 for edge in ("rise", "fall")
                                                       for row in range(7)}, (("B", 0),),
                           {"rise": 0.002, "fall": 0.0019}) for pin in ("A", "B")]
    leakage = {tuple(sorted(state)): 0.001 * (index + 1) for index, state in enumerate(NAND2.input_states())}
    text = liberty.library(TT, [(NAND2, arcs, leakage, flow.SLEWS, flow.loads(0.05))], "a test")
    path = Path("/dev/null")
    top = verilog.parse(text, path)
    library = top.groups[0]
    cell = library.children("cell")[0]
    assert cell.value("cell_leakage_power") == "0.0040000000"
    output = [pin for pin in cell.children("pin") if pin.names == ("Y",)][0]
    assert output.value("function") == "!(A&B)"
    assert output.value("max_capacitance") == "0.0500000"
    assert library.value("slew_derate_from_library") == "1.0"


# COMMITTED VIEWS

def read_library(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return verilog.read(path)


def table(group, kind):
    found = group.children(kind)[0]
    return [[float(entry) for entry in row.split(",")] for row in found.attribute("values").values]


def test_both_corners_are_committed():
    assert [path.name for path in LIBRARIES] == ["wellsized__ss_100C_1v60.lib", "wellsized__tt_025C_1v80.lib"]


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_committed_leakage_is_the_worst_state(path):
    for cell in read_library(path).children("cell"):
        states = {group.value("when"): float(group.value("value")) for group in cell.children("leakage_power")}
        assert len(states) == 2 ** (len(cell.children("pin")) - 1)
        assert float(cell.value("cell_leakage_power")) == max(states.values())


def test_committed_max_capacitance_gives_the_target_slew_at_tt():
    # A second look at the load fit: the slowest transition at the largest load
    # and the mid slew, as characterised, must be the 1.5 ns the fit aimed at.
    for cell in read_library(TYPICAL).children("cell"):
        output = [pin for pin in cell.children("pin") if pin.value("direction") == "output"][0]
        largest = float(output.value("max_capacitance"))
        slowest = 0.0
        for timing in output.children("timing"):
            loads = [float(entry) for entry in timing.children("cell_rise")[0].attribute("index_2").values[0].split(",")]
            assert loads[-1] == largest
            for kind in ("rise_transition", "fall_transition"):
                slowest = max(slowest, table(timing, kind)[flow.MID][-1])
        assert slowest == pytest.approx(flow.TARGET_SLEW, rel=0.02), cell.names[0]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_verilog_delays_are_the_stated_entry(cell):
    library = read_library(TYPICAL)
    group = [group for group in library.children("cell") if group.names == (cell,)][0]
    output = [pin for pin in group.children("pin") if pin.value("direction") == "output"][0]
    row, column = verilog.SPECIFY_ENTRY
    expected = {}
    for timing in output.children("timing"):
        rise = timing.children("cell_rise")[0].attribute("values").values[row].split(",")[column].strip()
        fall = timing.children("cell_fall")[0].attribute("values").values[row].split(",")[column].strip()
        expected[timing.value("related_pin")] = (rise, fall)
    source = ROOT / "cells" / cell / f"{cell}.v"
    if not source.is_file():
        pytest.fail(f"{source} is missing")
    found = {pin: (rise, fall) for pin, rise, fall in
             re.findall(r"\((\w+) => Y\) = \(([^,()]+), ([^,()]+)\);", source.read_text())}
    assert found == expected


# GARBLED INPUTS

def test_negative_input_charge_fails():
    run = nand2_run()
    values = run_values(run.tag)
    values[f"{run.tag}_q1"] = 1e-16
    with pytest.raises(measure.MeasureError, match="must be positive"):
        measure.result(run, NAND2, TT, values, False, LEAKAGE, "log")


def test_netlist_without_the_subckt_fails(tmp_path):
    path = tmp_path / "we_nand2_1.spice"
    path.write_text("* not a netlist\nR1 a b 1k\n")
    with pytest.raises(wellsized_spice.SpiceError, match="no .subckt we_nand2_1 line"):
        wellsized_spice.subckt_ports(path, "we_nand2_1")


def test_netlist_with_other_ports_fails(tmp_path):
    extracted, lef, _ = copy_inputs(tmp_path)
    netlist = extracted / "we_nand2_1.spice"
    netlist.write_text(netlist.read_text().replace(".subckt we_nand2_1 A B ", ".subckt we_nand2_1 A C "))
    with pytest.raises(cells.CellError, match="ports are A C VGND"):
        cells.load("we_nand2_1", extracted, lef)


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "we_nand2_1.lef"
    path.write_text("MACRO we_nand2_1\nEND we_nand2_1\n")
    with pytest.raises(cells.CellError, match="no MACRO we_nand2_1 with a SIZE"):
        cells.lef_size(path, "we_nand2_1")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = \n')
    with pytest.raises(flow.CharacteriseError, match="corners cannot be read"):
        flow.corners(path)


def test_limits_without_a_typical_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "ss_100C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n')
    with pytest.raises(flow.CharacteriseError, match="no \\[\\[corner\\]\\] with process tt"):
        flow.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(flow.CharacteriseError, match="limits file not found"):
        flow.corners(tmp_path / "missing.toml")
