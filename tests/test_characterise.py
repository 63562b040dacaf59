import os
import re
import shutil
from pathlib import Path

import pytest

from wellsized import network, rules, verilog
from wellsized import spice as wellsized_spice
from wellsized.characterise import __main__ as command
from wellsized.characterise import cells, decks, flow, liberty, measure
from wellsized.characterise.decks import Corner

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

def run_values(tag, vdd=1.8, offset=0.0, rising=True):
    """Printed values of a NAND2 run with B high: Y falls 40 ps after A rises, or rises 60 ps after A falls.

    offset is how far Y ends from the rail it settles to, as a share of VDD.
    """
    if rising:
        return {f"{tag}_tin1": 0.1e-9, f"{tag}_tout1": 0.14e-9, f"{tag}_tlow1": 0.16e-9, f"{tag}_thigh1": 0.12e-9,
                f"{tag}_e1": -1e-15 / vdd, f"{tag}_q1": -3.6e-15, f"{tag}_y0": vdd, f"{tag}_y1": offset * vdd}
    return {f"{tag}_tin1": 0.1e-9, f"{tag}_tout1": 0.16e-9, f"{tag}_tlow1": 0.13e-9, f"{tag}_thigh1": 0.21e-9,
            f"{tag}_e1": -20e-15 / vdd, f"{tag}_q1": 3.4e-15, f"{tag}_y0": 0.0, f"{tag}_y1": (1 - offset) * vdd}


LEAKAGE = {(("A", 0), ("B", 1)): 0.0002, (("A", 1), ("B", 1)): 0.008}


def nand2_run(load=0.01, rising=True):
    return flow.switching_run("s0_3_3", "A", (("B", 1),), 0.1224745, load, 0.05, rising)


def nand2_result(offset=0.0, rising=True):
    run = nand2_run(rising=rising)
    return measure.result(run, NAND2, TT, run_values(run.tag, offset=offset, rising=rising), False, LEAKAGE, "log")


def test_a_switching_run_measures_one_edge():
    assert nand2_run().edges == 1
    assert [name.split("_")[-1] for name in decks.measures(nand2_run())] == \
        ["y0", "tin1", "e1", "q1", "y1", "tout1", "tlow1", "thigh1"]


def test_edges_of_a_negative_unate_arc():
    falling = nand2_result(rising=True).edges
    assert list(falling) == ["fall"]
    assert falling["fall"].delay == pytest.approx(0.04)
    assert falling["fall"].slew == pytest.approx(0.04)
    rising = nand2_result(rising=False).edges
    assert list(rising) == ["rise"]
    assert rising["rise"].delay == pytest.approx(0.06)
    assert rising["rise"].slew == pytest.approx(0.08)


def test_energy_follows_the_kits_convention():
    # Rising Y: 20 fJ from VPWR less half of C VDD^2 (16.2 fJ at 10 fF), less leakage
    leak = (0.0002 + 0.008) / 2 * 1e-9 * nand2_run().window * 1e-9 / 1e-12
    assert nand2_result(rising=False).edges["rise"].power == pytest.approx(0.020 - 0.0162 - leak, abs=1e-9)
    assert nand2_result(rising=True).edges["fall"].power == pytest.approx(0.001 - 0.0162 - leak, abs=1e-9)


def test_input_capacitance_is_charge_over_swing():
    assert nand2_result(rising=True).capacitance == {"rise": pytest.approx(2.0e-3)}
    assert nand2_result(rising=False).capacitance == {"fall": pytest.approx(3.4e-3 / 1.8)}


@pytest.mark.parametrize("rising", [True, False], ids=["falling_y", "rising_y"])
def test_output_just_inside_the_settling_bound_passes(rising):
    nand2_result(offset=0.0099, rising=rising)


@pytest.mark.parametrize("rising", [True, False], ids=["falling_y", "rising_y"])
def test_output_just_past_the_settling_bound_fails(rising):
    with pytest.raises(measure.MeasureError, match="window is too short"):
        nand2_result(offset=0.0101, rising=rising)


def test_output_not_at_its_dc_level_at_the_start_fails():
    run = nand2_run(rising=False)
    values = run_values(run.tag, rising=False)
    values[f"{run.tag}_y0"] = 0.02 * 1.8
    with pytest.raises(measure.MeasureError, match="at y0"):
        measure.result(run, NAND2, TT, values, False, LEAKAGE, "log")


def test_a_missing_value_fails():
    run = nand2_run()
    values = run_values(run.tag)
    del values[f"{run.tag}_tout1"]
    with pytest.raises(measure.MeasureError, match="printed no s0_3_3_tout1"):
        measure.result(run, NAND2, TT, values, False, LEAKAGE, "log")


def test_a_run_in_a_state_that_does_not_switch_fails():
    run = flow.switching_run("s0_3_3", "A", (("B", 0),), 0.1224745, 0.01, 0.05, True)
    with pytest.raises(measure.MeasureError, match="does not switch Y"):
        measure.result(run, NAND2, TT, run_values(run.tag), False, LEAKAGE, "log")


def test_a_quiet_run_gives_the_energy_of_both_pin_edges():
    run = flow.quiet_run("q0_3", "B", (("A", 0),), flow.SLEWS[flow.MID], 0.0005)
    values = {f"q0_3_{name}": figure for name, figure in
              (("tin1", 1e-9), ("tin2", 2e-9), ("e1", -3e-15 / 1.8), ("e2", 1e-15 / 1.8), ("q1", -1.8e-15),
               ("q2", 1.7e-15), ("y0", 1.8), ("y1", 1.8), ("y2", 1.8))}
    leakage = {(("A", 0), ("B", 0)): 0.0, (("A", 0), ("B", 1)): 0.0}
    found = measure.result(run, NAND2, TT, values, False, leakage, "log")
    assert found.edges == {}
    assert found.input_energy == {"rise": pytest.approx(3e-3), "fall": pytest.approx(-1e-3)}
    assert found.capacitance == {"rise": pytest.approx(1e-3), "fall": pytest.approx(1.7e-3 / 1.8)}


# DECKS

def test_circuit_ties_the_wells_to_the_rails():
    text = decks.circuit(NAND2, TT, "models.lib", "title")
    assert "xcell a b 0 0 vpwr vpwr y we_nand2_1" in text
    assert '.lib "models.lib" tt' in text
    assert ".control" not in text


def test_edges_across_an_arc_of_either_sense():
    assert [decks.across(edge, False) for edge in ("rise", "fall")] == ["fall", "rise"]
    assert [decks.across(edge, True) for edge in ("rise", "fall")] == ["rise", "fall"]


def test_run_block_holds_the_side_inputs_and_measures_the_first_cycle():
    text = "\n".join(decks.run_block(TT, nand2_run(), False))
    assert "alter @vin_b[pulse] = [ 1.8 1.8" in text
    assert "meas tran s0_3_3_tout1 when v(y)=0.9 fall=1" in text
    assert "meas tran s0_3_3_e1 integ i(vpwr) from=5.000000e-11 " in text


def test_a_falling_edge_starts_from_the_dc_state_with_the_pin_high():
    run = nand2_run(rising=False)
    lines = decks.run_block(TT, run, False)
    text = "\n".join(lines)
    assert "alter @vin_a[pulse] = [ 1.8 0 5.000000e-11 " in text
    assert "meas tran s0_3_3_tin1 when v(a)=0.9 fall=1" in text
    assert "meas tran s0_3_3_tout1 when v(y)=0.9 rise=1" in text
    assert "tin2" not in text and "_e2 " not in text
    assert run.stop == pytest.approx(decks.START + run.window + decks.TAIL)

    # The pin holds its new level past the end of the run
    pulse = [line for line in lines if line.startswith("alter @vin_a")][0].split()
    delay, ramp, width = (float(pulse[index]) for index in (6, 7, 9))
    held = (delay + ramp + width) / 1e-9
    assert held > run.stop


def test_quiet_run_measures_the_cycle_after_a_full_toggle():
    run = flow.quiet_run("q0_3", "B", (("A", 0),), flow.SLEWS[flow.MID], 0.0005)
    assert run.warm == 1
    text = "\n".join(decks.run_block(TT, run, False))
    ns = 1e-9
    period = 2 * run.window
    assert f" {period * ns:.6e} ]" in text
    assert "meas tran q0_3_tin1 when v(b)=0.9 rise=2" in text
    assert "meas tran q0_3_tin2 when v(b)=0.9 fall=2" in text
    begin = decks.START + period
    assert f"meas tran q0_3_e1 integ i(vpwr) from={begin * ns:.6e} to={(begin + run.window) * ns:.6e}" in text
    assert f"meas tran q0_3_e2 integ i(vpwr) from={(begin + run.window) * ns:.6e} to={(begin + period) * ns:.6e}" \
        in text
    assert run.stop == pytest.approx(begin + period + decks.TAIL)


def test_leakage_block_sets_gmin_and_abstol_and_restores_the_defaults():
    lines = decks.leakage_block(TT, NAND2.input_states())
    assert lines[0] == "option gmin=1e-15 abstol=1e-15"
    assert lines[-1] == "option gmin=1e-12 abstol=1e-12"
    assert lines.count("op") == 4


def test_sessions_run_one_thread():
    # ngspice starts two OpenMP threads unless told, and OMP_NUM_THREADS does not reach it
    assert decks.load_commands("we_nand2_1.sp")[0] == "set num_threads=1"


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
    # Y cut from the devices inside the cell and held low, so it never crosses 50%
    extracted, lef, limits = copy_inputs(tmp_path)
    netlist = extracted / "we_nand2_1.spice"
    lines = netlist.read_text().splitlines()
    cut = [lines[0], lines[1]] + [re.sub(r"(?<=\s)Y(?=\s)", "Y_cut", line) for line in lines[2:]]
    cut.insert(-1, "Rhold Y VGND 1meg")
    netlist.write_text("\n".join(cut) + "\n")
    message = run_command(tmp_path, extracted, lef, limits)
    assert "printed no value for a_s0_c0_rise_tout1" in message, message
    assert "failed!" in message, message


# STUB SESSIONS
# A stand-in for the ngspice session that answers each block from the cell's
# logic: delays from a table per side state, output slews that grow with the
# load, and fixed energies and charges. It runs the characteriser's queues
# and picks without ngspice.

SS = Corner("ss_100C_1v60", "ss", 1.6, 100.0)


class StubSession:
    slope = {"tt": 25.0, "ss": 38.0}            # ns of output slew per pF
    delays = {}                                 # side state -> ns
    fail = None                                 # a block label that fails
    opened = []

    def __init__(self, run_dir, label):
        self.run_dir = Path(run_dir)
        self.cell = None
        self.process = None
        StubSession.opened.append(label)

    def block(self, commands, label, log, wanted=()):
        if self.fail and self.fail in label:
            raise wellsized_spice.SpiceError(f"{label}: ngspice printed 'stub failure', see {log}")
        values = {}
        source = [line for line in commands if line.startswith("source ")]
        if source:
            text = (self.run_dir / source[0].split()[1]).read_text()
            self.process = re.search(r"^\.lib \S+ (\w+)$", text, re.MULTILINE).group(1)
            self.vdd = float(re.search(r"^vpwr vpwr 0 (\S+)$", text, re.MULTILINE).group(1))
            self.cell = re.search(r"^xcell .* (\w+)$", text, re.MULTILINE).group(1)
        for line in commands:
            match = re.match(r"let (leak\d+) = ", line)
            if match:
                values[match.group(1)] = 1e-12 * (1 + int(match.group(1)[4:]))
        runs = []
        for line in commands:
            match = re.match(r"\* (\w+): (\w+) (rises|falls|rises and falls), (.*)$", line)
            if match:
                tag, pin, moves, side = match.groups()
                state = tuple((name, int(level)) for name, level in (item.split("=") for item in side.split()))
                runs.append([tag, pin, moves.split(" and "), state, None])
            if line.startswith("alter cload "):
                runs[-1][4] = float(line.split()[2]) / 1e-12
        for run in runs:
            values.update(self.run(*run))
        return values, log

    def run(self, tag, pin, moves, state, load):
        model = {"we_nand2_1": NAND2, "we_aoi21_1": AOI21}[self.cell]
        start = 0 if moves[0] == "rises" else 1
        before = model.output(state + ((pin, start),))
        after = model.output(state + ((pin, 1 - start),))
        delay = self.delays.get(state, 0.05) * 1e-9
        slew = (0.05 + self.slope[self.process] * (load or 0.0)) * 1e-9
        vdd = self.vdd
        values = {f"{tag}_y0": before * vdd}
        for index, move in enumerate(moves, 1):
            begin = 0.1e-9 + 1.9e-9 * (index - 1)
            values.update({f"{tag}_tin{index}": begin, f"{tag}_tout{index}": begin + delay,
                           f"{tag}_tlow{index}": begin + delay - slew / 2,
                           f"{tag}_thigh{index}": begin + delay + slew / 2,
                           f"{tag}_e{index}": (-2e-15 if move == "rises" else -1e-15) / vdd,
                           f"{tag}_q{index}": -3.6e-15 if move == "rises" else 3.4e-15,
                           f"{tag}_y{index}": (after if index == 1 else before) * vdd})
        return values

    def close(self):
        pass

    def kill(self):
        pass


@pytest.fixture
def stub(monkeypatch):
    monkeypatch.setattr(flow.spice, "Session", StubSession)
    monkeypatch.setattr(StubSession, "delays", {})
    monkeypatch.setattr(StubSession, "fail", None)
    monkeypatch.setattr(StubSession, "opened", [])
    return StubSession


def aoi21_session(tmp_path):
    session = StubSession(tmp_path, "stub")
    (tmp_path / "we_aoi21_1.sp").write_text(decks.circuit(AOI21, TT, "models.lib", "stub"))
    session.block(decks.load_commands("we_aoi21_1.sp"), "load", tmp_path / "load.log")
    return session


AOI21_LEAKAGE = {tuple(sorted(state)): 0.001 for state in AOI21.input_states()}
B1_STATES = [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]


@pytest.mark.parametrize("slow", [0, 2], ids=["first_slowest", "last_slowest"])
def test_characterise_arc_sweeps_the_slowest_side_state(stub, tmp_path, slow):
    stub.delays = {state: 0.05 for state in B1_STATES}
    stub.delays[B1_STATES[slow]] = 0.09
    arc = {arc.pin: arc for arc in AOI21.arcs()}["B1"]
    tables = flow.characterise_arc(aoi21_session(tmp_path), AOI21, arc, TT, flow.loads(0.05), AOI21_LEAKAGE,
                                   tmp_path)
    assert tables.states == {"rise": B1_STATES[slow], "fall": B1_STATES[slow]}
    assert tables.edges["rise", flow.MID, flow.MID].delay == pytest.approx(0.09)


# Seven slews by seven loads make a table of 49 runs for each output edge, and
# each quiet state adds one run per slew. A single side state needs no
# comparison run, and two need two for each output edge.
TWO_STATES = cells.Arc("A", ((("B", 1), ("C", 0)), (("B", 0), ("C", 1))), ((("B", 0), ("C", 0)),), False)


def test_transients_of_an_arc_with_one_side_state():
    arc = {arc.pin: arc for arc in NAND2.arcs()}["A"]
    assert flow.transients(NAND2, arc, False) == 98 + 7
    assert flow.transients(NAND2, arc, True) == 98 + 7 + 2 * 2 * (1 + 1)


def test_transients_of_an_arc_with_two_side_states():
    assert flow.transients(NAND2, TWO_STATES, False) == 4 + 98 + 7


def test_transients_of_the_aoi21_arcs():
    arcs = {arc.pin: arc for arc in AOI21.arcs()}
    assert flow.transients(AOI21, arcs["A1"], False) == 98 + 3 * 7
    assert flow.transients(AOI21, arcs["B1"], False) == 6 + 98 + 7
    assert flow.transients(AOI21, arcs["B1"], True) == 6 + 98 + 7 + 2 * 2 * (1 + 1 + 3)


def test_queues_hold_neighbours_of_near_equal_transients():
    items = [flow.Item(TT, NAND2, arc, count) for arc, count in zip("abcd", (10, 1, 1, 10))]
    found = flow.queues(items, 2)
    assert [[item.arc for item in queue] for queue in found] == [["a", "b"], ["c", "d"]]
    found = flow.queues(items[::-1], 2)
    assert [[item.arc for item in queue] for queue in found] == [["d", "c"], ["b", "a"]]


def test_queues_cut_at_the_heavier_side_in_either_order():
    items = [flow.Item(TT, NAND2, arc, count) for arc, count in zip("abc", (10, 3, 4))]
    assert [len(queue) for queue in flow.queues(items, 2)] == [1, 2]
    assert [len(queue) for queue in flow.queues(items[::-1], 2)] == [2, 1]


def test_queues_never_exceed_the_items():
    items = [flow.Item(TT, NAND2, arc, 5) for arc in "abc"]
    assert [len(queue) for queue in flow.queues(items, 8)] == [1, 1, 1]
    assert [len(queue) for queue in flow.queues(items, 1)] == [3]


def stub_library(tmp_path, jobs, corners=(TT, SS)):
    folder = tmp_path / f"jobs{jobs}"
    folder.mkdir()
    extracted, lef, _ = copy_inputs(folder)
    cells_found, load_index, results = flow.characterise(["we_nand2_1"], list(corners), extracted, lef,
                                                         folder / "char", jobs)
    return {corner.name: liberty.library(corner, [(cells_found["we_nand2_1"], *results[corner.name, "we_nand2_1"],
                                                   flow.SLEWS, load_index[corner.name, "we_nand2_1"])], "a test")
            for corner in corners}, load_index


def test_every_corner_finds_its_own_loads(stub, tmp_path):
    _, load_index = stub_library(tmp_path, 2)
    assert load_index["tt_025C_1v80", "we_nand2_1"][-1] == pytest.approx((1.5 - 0.05) / 25.0, abs=1e-4)
    assert load_index["ss_100C_1v60", "we_nand2_1"][-1] == pytest.approx((1.5 - 0.05) / 38.0, abs=1e-4)


def test_queue_count_leaves_the_library_unchanged(stub, tmp_path):
    # One session per corner, then one per arc and corner
    one, _ = stub_library(tmp_path, 1)
    assert stub.opened == ["worker 0, tt_025C_1v80", "worker 0, ss_100C_1v60"]
    many, _ = stub_library(tmp_path, 8)
    assert len(stub.opened) == 2 + 4
    assert one == many


def test_a_failed_block_stops_the_run_naming_the_arc(stub, tmp_path):
    stub.fail = "we_nand2_1 B to Y, ss_100C_1v60"
    with pytest.raises(flow.CharacteriseError) as error:
        stub_library(tmp_path, 4)
    message = str(error.value)
    assert message.startswith("we_nand2_1 B to Y, ss_100C_1v60: ngspice printed 'stub failure', see ")
    assert "\n" not in message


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
    header = re.sub(r"\s+", " ", path.read_text().split("*/")[0])
    assert "cell_leakage_power is the worst input state, where sky130_fd_sc_hd gives the mean" in header
    for cell in read_library(path).children("cell"):
        inputs = sorted(pin.names[0] for pin in cell.children("pin") if pin.value("direction") == "input")
        states = {group.value("when"): float(group.value("value")) for group in cell.children("leakage_power")}
        assert len(states) == 2 ** len(inputs)
        for when in states:
            assert sorted(term.lstrip("!") for term in when.split("&")) == inputs, when
        assert float(cell.value("cell_leakage_power")) == max(states.values())


def listed_load_misses(pending=ROOT / "signoff" / "pending"):
    """maxload:CELL:CORNER rows of the pending list."""
    rows = set()
    for line in pending.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("maxload:"):
            rows.add(tuple(words[0].split(":")[1:]))
    return rows


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.stem)
def test_committed_max_capacitance_gives_the_target_slew(path):
    # A second look at the load fit: the slowest transition at the largest load
    # and the mid slew, as characterised, must be the 1.5 ns the fit aimed at.
    # A listed miss must still miss, so that a stale row fails.
    corner = path.stem.split("__")[1]
    listed = listed_load_misses()
    for cell in read_library(path).children("cell"):
        output = [pin for pin in cell.children("pin") if pin.value("direction") == "output"][0]
        largest = float(output.value("max_capacitance"))
        slowest = 0.0
        for timing in output.children("timing"):
            loads = [float(entry) for entry in timing.children("cell_rise")[0].attribute("index_2").values[0].split(",")]
            assert loads[-1] == largest
            for kind in ("rise_transition", "fall_transition"):
                slowest = max(slowest, table(timing, kind)[flow.MID][-1])
        name = cell.names[0]
        if (name, corner) in listed:
            assert slowest != pytest.approx(flow.TARGET_SLEW, rel=0.02), f"maxload:{name}:{corner} is stale"
        else:
            assert slowest == pytest.approx(flow.TARGET_SLEW, rel=0.02), name


def test_listed_load_misses_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open\nmaxload:we_oai22_1:ss_100C_1v60   reason\ncell:we_nor3_1   reason\n")
    assert listed_load_misses(pending) == {("we_oai22_1", "ss_100C_1v60")}


# STEADY TOGGLING
# A deck of its own, sharing nothing with the characteriser's: B of a NAND2
# toggles ten times with A low, and the last cycle's supply energy, less
# leakage, must equal the rise and fall entries of B at the mid slew. On
# we_nand2_2 this stands in for signoff's arcs check, which takes the energy
# from the DC state instead.

CYCLES = 10
PERIOD = 2.0                        # ns


def steady_deck(netlist, ports, models, slew, name="we_nand2_1"):
    ramp = slew / 0.6
    nets = {"A": "0", "B": "b", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Y": "y"}
    start = 0.1
    return "\n".join([
        f"* {name} B toggling with A low",
        f'.lib "{models}" tt',
        f'.include "{netlist}"',
        ".temp 25",
        "vpwr vpwr 0 1.8",
        f"vb b 0 pulse(0 1.8 {start}n {ramp}n {ramp}n {PERIOD / 2 - ramp}n {PERIOD}n)",
        f"xcell {' '.join(nets[port] for port in ports)} {name}",
        "cy y 0 0.5f",
        ".control",
        "set num_threads=1",
        f"tran 1p {start + CYCLES * PERIOD + 0.01}n 0 1p",
        f"meas tran charge integ i(vpwr) from={start + (CYCLES - 1) * PERIOD}n to={start + CYCLES * PERIOD}n",
        'echo "charge = $&charge"',
        ".endc",
        ".end",
        ""])


@pytest.mark.parametrize("name", ["we_nand2_1", "we_nand2_2"])
def test_input_energy_is_that_of_steady_toggling(tmp_path, name):
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extracted before the tests")
    models = wellsized_spice.models(rules.load(), "steady toggling")
    ports = wellsized_spice.subckt_ports(netlist, name)
    deck = steady_deck(netlist.resolve(), ports, models, flow.SLEWS[flow.MID], name)
    values, _ = wellsized_spice.run(deck, tmp_path, "steady.sp", 300, "steady toggling", ["charge"])

    cell = [group for group in read_library(TYPICAL).children("cell") if group.names == (name,)][0]
    leak = {group.value("when"): float(group.value("value")) for group in cell.children("leakage_power")}
    drawn = -1.8 * values["charge"] / 1e-15 - (leak["!A&!B"] + leak["!A&B"]) / 2 * 1e-9 * PERIOD * 1e-9 / 1e-15
    pin = [group for group in cell.children("pin") if group.names == ("B",)][0]
    power = pin.children("internal_power")[0]
    entries = [table_row(power, kind)[flow.MID] for kind in ("rise_power", "fall_power")]
    assert sum(entries) * 1e3 == pytest.approx(drawn, abs=0.1)


def table_row(group, kind):
    found = group.children(kind)[0]
    return [float(entry) for entry in found.attribute("values").values[0].split(",")]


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


def test_limits_without_a_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('name = "wegates"\n')
    with pytest.raises(flow.CharacteriseError, match="no \\[\\[corner\\]\\]"):
        flow.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(flow.CharacteriseError, match="limits file not found"):
        flow.corners(tmp_path / "missing.toml")

