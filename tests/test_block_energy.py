import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from wellsized import block_energy, provenance, spice
from wellsized.block_energy import BlockEnergyError, Delay
from conftest import stand_in_tool

ROOT = Path(__file__).resolve().parent.parent
VDD = block_energy.VDD
PORT_LIST = " ".join(["VDD", "VSS", *block_energy.INPUTS, "eq", "fill", "gt", "lt"])


# COMPARATOR FUNCTION

def test_function_of_unequal_values_in_both_orders():
    assert block_energy.expected(0x8000, 0x7FFF) == {"gt": 1, "eq": 0, "lt": 0, "fill": 1}
    assert block_energy.expected(0x7FFF, 0x8000) == {"gt": 0, "eq": 0, "lt": 1, "fill": 1}
    assert block_energy.expected(0x0001, 0x0000) == {"gt": 1, "eq": 0, "lt": 0, "fill": 1}
    assert block_energy.expected(0x0000, 0x0001) == {"gt": 0, "eq": 0, "lt": 1, "fill": 1}
    assert block_energy.expected(0xBEEF, 0xBEEF) == {"gt": 0, "eq": 1, "lt": 0, "fill": 0}


@pytest.mark.parametrize("a, b, fill", [(0, 0, 1), (1, 0, 1), (0, 1, 1), (1, 1, 0), (0xFFFE, 0xFFFF, 1)])
def test_fill_is_nand2_of_the_lowest_bits(a, b, fill):
    assert block_energy.expected(a, b)["fill"] == fill


def test_sequence_is_fixed_and_holds_every_outcome():
    pairs = block_energy.sequence(block_energy.SEED, block_energy.VECTORS)
    assert pairs == block_energy.sequence(block_energy.SEED, block_energy.VECTORS)
    assert len(pairs) == block_energy.VECTORS + 1
    outcomes = {tuple(block_energy.expected(a, b)[output] for output in ("gt", "eq", "lt")) for a, b in pairs[1:]}
    assert outcomes == {(1, 0, 0), (0, 1, 0), (0, 0, 1)}


def test_each_chunk_leads_in_with_the_last_vector_of_the_one_before():
    pairs = block_energy.sequence(1, 10)
    parts = block_energy.chunks("we", pairs, 3)
    assert [part.measured for part in parts] == [4, 3, 3]
    for before, after in zip(parts, parts[1:]):
        assert after.pairs[0] == before.pairs[-1]
        assert after.first == before.first + before.measured
    with pytest.raises(BlockEnergyError):
        block_energy.chunks("we", pairs, 11)


# OUTPUT CHECK

def test_outputs_at_the_right_rails_pass():
    block_energy.check_outputs({"gt": 1.79, "eq": 0.01, "lt": 0.0, "fill": 0.02}, (5, 3), "vector 1")


def test_outputs_refuse_one_wrong_bit():
    with pytest.raises(BlockEnergyError, match="lt is 1, expected 0"):
        block_energy.check_outputs({"gt": 1.8, "eq": 0.0, "lt": 1.8, "fill": 0.0}, (5, 3), "vector 1")


def test_outputs_refuse_a_wrong_fill():
    with pytest.raises(BlockEnergyError, match="fill is 0, expected 1"):
        block_energy.check_outputs({"gt": 1.8, "eq": 0.0, "lt": 0.0, "fill": 0.0}, (5, 2), "vector 1")


def test_outputs_refuse_a_mid_rail_level():
    with pytest.raises(BlockEnergyError, match="eq at 0.900 V"):
        block_energy.check_outputs({"gt": 0.0, "eq": 0.9, "lt": 0.0, "fill": 0.0}, (7, 7), "vector 1")


# OPERATING POINT

def control_lines(tmp_path):
    netlist = block_energy.Netlist(tmp_path / "comparator16.spice", tuple(PORT_LIST.split()), 1, 0.0)
    chunk = block_energy.chunks("we", block_energy.sequence(1, 2), 1)[0]
    lines = block_energy.deck(chunk, netlist, tmp_path / "models.lib").splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_operating_point_runs_at_low_gmin_and_abstol_and_the_transient_at_the_defaults(tmp_path):
    lines = control_lines(tmp_path)
    steps = [line.split()[0] for line in lines if line.split()[0] in ("option", "op", "tran")]
    assert steps == ["option", "op", "option", "tran"]
    assert lines[lines.index("op") - 1] == "option gmin=1e-15 abstol=1e-15"
    assert [line for line in lines if line.startswith("option")][-1] == "option gmin=1e-12 abstol=1e-12"


def test_operating_point_options_reach_ngspice(tmp_path):
    # A reverse-biased diode draws its gmin times VDD, so the printed leakage
    # shows which gmin the operating point ran at.
    lines = control_lines(tmp_path)
    point = lines[lines.index("op") - 1:lines.index(f"print {block_energy.LEAKAGE}") + 1]
    text = "\n".join(["* Diode leakage at the deck's operating point options", f"vdd vdd 0 {VDD}", "d1 0 vdd dmod",
                      ".model dmod d is=1e-20", ".control", "set num_threads=1", "op",
                      f"let default_nw = -i(vdd) * {VDD} * 1e9", "print default_nw", *point, ".endc", ".end", ""])
    values, _ = spice.run(text, tmp_path, "diode.sp", 60, "diode", ("default_nw", block_energy.LEAKAGE))
    assert values["default_nw"] == pytest.approx(1e-12 * VDD * VDD * 1e9, rel=0.01)
    assert values[block_energy.LEAKAGE] == pytest.approx(1e-15 * VDD * VDD * 1e9, rel=0.01)


# SUPPLY ENERGY BY HAND
# A capacitor charged from 0 V through a resistor draws C x VDD^2 from the
# supply, half of it stored and half lost in the resistor.

CAPACITANCE = 100e-15
RESISTANCE = 1e3


def test_energy_of_a_synthetic_rc_charge():
    tau = RESISTANCE * CAPACITANCE
    moments = np.concatenate((np.linspace(0, 2 * tau, 400), np.linspace(2 * tau, 30 * tau, 300)[1:]))
    current = -VDD / RESISTANCE * np.exp(-moments / tau)
    energy = spice.drawn_energy(moments, current, 0, 30 * tau, VDD)
    assert energy == pytest.approx(CAPACITANCE * VDD ** 2, rel=0.002)


RC_DECK = f"""\
* Capacitor charged from the supply through a resistor
vdd vdd 0 {VDD}
r1 vdd top {RESISTANCE:g}
c1 top 0 {CAPACITANCE:g} ic=0
.control
set num_threads=1
tran 1p 3n 0 5p uic
write rc.raw i(vdd) v(top)
.endc
.end
"""


def test_energy_of_an_rc_charge_in_ngspice(tmp_path):
    spice.run(RC_DECK, tmp_path, "rc.sp", 60, "rc", ())
    waveforms = spice.read_raw(tmp_path / "rc.raw")
    assert waveforms["top"][-1] == pytest.approx(VDD, rel=1e-6)
    # With uic the waveform begins at the first step, 10 fs in, not at zero.
    moments = waveforms["time"]
    energy = spice.drawn_energy(moments, waveforms["i(vdd)"], moments[0], 3e-9, VDD)
    assert energy == pytest.approx(CAPACITANCE * VDD ** 2, rel=0.005)


def test_energy_window_outside_the_waveform_fails():
    moments = np.linspace(0, 1e-9, 11)
    with pytest.raises(spice.SpiceError, match="outside the waveform"):
        spice.drawn_energy(moments, np.zeros(11), 0, 2e-9, VDD)


# DELAY

def test_worst_delay_of_two_in_both_orders():
    short, long = Delay(0.8e-9, 3, "gt"), Delay(1.2e-9, 7, "eq")
    assert block_energy.worst_delay([short, long]) == long
    assert block_energy.worst_delay([long, short]) == long
    with pytest.raises(BlockEnergyError):
        block_energy.worst_delay([])


def test_last_crossing_follows_a_glitch_to_its_end():
    moments = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    volts = np.array([0.0, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert block_energy.last_crossing(moments, volts, 0.9, 0.0, 5.0) == pytest.approx(3.5)
    assert block_energy.last_crossing(moments, np.zeros(6), 0.9, 0.0, 5.0) is None


# INPUTS THAT CANNOT BE READ

def netlist_text(ports=PORT_LIST, body="X0 gt a[0] VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                                       "C0 gt VSS 0.5f\nC1 eq lt 0\n"):
    return f"* extracted\n.subckt comparator16 {ports}\n{body}.ends\n"


def test_netlist_ports_transistors_and_capacitance(tmp_path):
    path = tmp_path / "comparator16.spice"
    words = PORT_LIST.split()
    path.write_text(netlist_text(" ".join(words[:20]) + "\n+ " + " ".join(words[20:])))
    netlist = block_energy.read_netlist(path)
    assert netlist.ports == tuple(words)
    assert netlist.transistors == 1
    assert netlist.capacitance == pytest.approx(0.5e-15)


def test_netlist_without_a_port_fails(tmp_path):
    path = tmp_path / "comparator16.spice"
    path.write_text(netlist_text(PORT_LIST.replace(" lt", "")))
    with pytest.raises(BlockEnergyError, match="no port lt"):
        block_energy.read_netlist(path)


@pytest.mark.parametrize("text", [
    "* no subcircuit\n",
    netlist_text().replace(".ends\n", ""),
    netlist_text(body="C0 gt VSS half\n"),
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "comparator16.spice"
    path.write_text(text)
    with pytest.raises(BlockEnergyError):
        block_energy.read_netlist(path)


def test_missing_gds_netlist_and_raw_fail(tmp_path):
    with pytest.raises(BlockEnergyError, match="routed GDS .* not found"):
        block_energy.extract("we", tmp_path / "6_final.gds", tmp_path / "extract")
    with pytest.raises(BlockEnergyError, match="not found"):
        block_energy.read_netlist(tmp_path / "comparator16.spice")
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.read_raw(tmp_path / "chunk.raw")


def raw_bytes(points, data_points=None):
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              f"No. Points: {points}\nVariables:\n\t0\ttime\ttime\n\t1\ti(vdd)\tcurrent\nBinary:\n")
    values = np.arange(2 * (points if data_points is None else data_points), dtype=np.float64)
    return header.encode() + values.tobytes()


@pytest.mark.parametrize("content, says", [
    (b"", "no Binary"),
    (raw_bytes(10).replace(b"No. Points", b"Points"), "header not understood"),
    (raw_bytes(10, data_points=6), "bytes of data"),
    (raw_bytes(0), "no waveform"),
])
def test_garbled_raw_fails(tmp_path, content, says):
    path = tmp_path / "chunk.raw"
    path.write_bytes(content)
    with pytest.raises(spice.SpiceError, match=says):
        spice.read_raw(path)


def test_two_point_raw_is_read_and_one_point_refused(tmp_path):
    path = tmp_path / "chunk.raw"
    path.write_bytes(raw_bytes(2))
    waveforms = spice.read_raw(path)
    assert list(waveforms["time"]) == [0.0, 2.0]
    assert list(waveforms["i(vdd)"]) == [1.0, 3.0]
    path.write_bytes(raw_bytes(1))
    with pytest.raises(spice.SpiceError, match="1 points, no waveform"):
        spice.read_raw(path)


# SPICE NUMBERS

@pytest.mark.parametrize("text, value", [
    ("7", 7.0), ("-0.25", -0.25), ("1e-3", 1e-3), ("2.5m", 2.5e-3), ("2.5M", 2.5e-3), ("3meg", 3e6),
    ("3MEG", 3e6), ("4u", 4e-6), ("0.5f", 0.5e-15), ("0.5fF", 0.5e-15), ("12p", 12e-12), ("1.5e2f", 150e-15),
])
def test_spice_number(text, value):
    assert block_energy.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "half", "1.2.3f", "f"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        block_energy.spice_number(text)


# CROSSINGS BY HAND
# Level 0.45 V on a fall from 1.8 V to 0 is three quarters of the way down,
# and on a fall from 1.6 V to 0.2 V, 0.55 V is too.

def test_last_crossing_of_a_fall():
    moments = np.array([0.0, 2.0, 6.0, 8.0])
    assert block_energy.last_crossing(moments, np.array([1.8, 1.8, 0.0, 0.0]), 0.45, 0.0, 8.0) == pytest.approx(5.0)
    assert block_energy.last_crossing(moments, np.array([1.6, 1.6, 0.2, 0.2]), 0.55, 0.0, 8.0) == pytest.approx(5.0)


def test_last_crossing_of_a_rise_off_the_middle():
    moments = np.array([0.0, 2.0, 6.0, 8.0])
    assert block_energy.last_crossing(moments, np.array([0.0, 0.0, 1.8, 1.8]), 0.45, 0.0, 8.0) == pytest.approx(3.0)


def test_last_crossing_is_the_fall_after_a_rise():
    moments = np.array([0.0, 1.0, 2.0, 3.0, 5.0, 6.0])
    volts = np.array([0.0, 1.8, 1.8, 1.8, 0.0, 0.0])
    assert block_energy.last_crossing(moments, volts, 0.45, 0.0, 6.0) == pytest.approx(4.5)


def test_last_crossing_reads_the_point_before_the_window():
    # The fall starts at 2, before the window opens at 3
    moments = np.array([0.0, 2.0, 6.0, 8.0])
    volts = np.array([1.8, 1.8, 0.0, 0.0])
    assert block_energy.last_crossing(moments, volts, 0.45, 3.0, 8.0) == pytest.approx(5.0)
    assert block_energy.last_crossing(moments, volts, 0.45, 6.0, 8.0) is None


# ANALYSIS OF A SYNTHETIC TRANSIENT
# The lead-in pair has gt high. At the second vector gt falls with its 50%
# point 200 ps after the 50% point of the input ramp, and lt rises 300 ps after
# it. The supply draws 2 uA throughout.

PERIOD = block_energy.PERIOD
EDGE = PERIOD + block_energy.SLEW / 2
DRAWN = 2e-6


def synthetic(stop=2 * PERIOD):
    moments = np.linspace(0, stop, int(round(stop / 10e-12)) + 1)

    def ramp(middle, start, end):
        return np.interp(moments, [middle - 50e-12, middle + 50e-12], [start, end])

    return {"time": moments, "i(vdd)": np.full(moments.size, -DRAWN),
            "out_gt": ramp(EDGE + 200e-12, VDD, 0.0), "out_eq": np.zeros(moments.size),
            "out_lt": ramp(EDGE + 300e-12, 0.0, VDD), "out_fill": np.full(moments.size, VDD)}


SYNTHETIC_CHUNK = block_energy.Chunk("we", 0, 5, ((0x0001, 0x0000), (0x0000, 0x0001)))


def test_analyse_a_synthetic_transient(tmp_path):
    energy, delays = block_energy.analyse(SYNTHETIC_CHUNK, synthetic(), tmp_path / "chunk.raw")
    assert energy == pytest.approx(VDD * DRAWN * PERIOD, rel=1e-9)
    found = {delay.output: delay for delay in delays}
    assert set(found) == {"gt", "lt"}
    assert found["gt"].seconds == pytest.approx(200e-12, abs=1e-15)
    assert found["lt"].seconds == pytest.approx(300e-12, abs=1e-15)
    assert found["lt"].vector == 6
    assert block_energy.worst_delay(delays) == found["lt"]


def test_analyse_a_transient_that_ends_early_fails(tmp_path):
    with pytest.raises(BlockEnergyError, match="waveform ends at 7.000 ns"):
        block_energy.analyse(SYNTHETIC_CHUNK, synthetic(7e-9), tmp_path / "chunk.raw")


def test_analyse_a_wrong_output_fails(tmp_path):
    waveforms = synthetic()
    waveforms["out_eq"] = waveforms["out_lt"]
    with pytest.raises(BlockEnergyError, match="vector 6, a=0x0000 b=0x0001: eq is 1, expected 0"):
        block_energy.analyse(SYNTHETIC_CHUNK, waveforms, tmp_path / "chunk.raw")


# REPORT

CLEAN = provenance.Provenance("0123456789abcdef0123456789abcdef01234567", True)
CHANGED = provenance.Provenance("fedcba9876543210fedcba9876543210fedcba98", False)


def block_result(block, energy):
    netlist = block_energy.Netlist(Path(f"{block}.spice"), (), 1200, 2.5e-12)
    return block_energy.BlockResult(block, netlist, 8, energy, 3e-9, Delay(1.1e-9, 4, "gt"))


def test_report_names_the_run_time_and_every_source():
    results = {"we": block_result("we", 60e-15), "kit": block_result("kit", 80e-15)}
    lines = block_energy.report(results, 16, 2, 12.34, {"we": CLEAN, "kit": CHANGED}, CLEAN,
                                "python -m wellsized.block_energy --out run").splitlines()
    assert "| Run time | 12.3 min |" in lines
    assert f"| routed block, ours (we_) | {CLEAN.commit} | clean |" in lines
    assert f"| routed block, kit (sky130_fd_sc_hd) | {CHANGED.commit} | uncommitted changes |" in lines
    assert f"| energy run | {CLEAN.commit} | clean |" in lines
    assert "Energy ratio (ours / kit): 0.750" in lines
    assert "| Vectors | 8 measured, in 2 runs per block, each after a lead-in vector |" in lines


def stand_in_blocks(tmp_path, monkeypatch, written=("we", "kit")):
    blocks = {}
    for block in ("we", "kit"):
        folder = tmp_path / block
        folder.mkdir()
        (folder / "6_final.gds").write_bytes(b"stand-in")
        if block in written:
            (folder / provenance.FILE).write_text(f"commit {CLEAN.commit}\nclean yes\n")
        blocks[block] = folder / "6_final.gds"
    monkeypatch.setattr(block_energy, "BLOCKS", blocks)
    return blocks


def test_sources_of_the_built_blocks(tmp_path, monkeypatch):
    blocks = stand_in_blocks(tmp_path, monkeypatch)
    (blocks["kit"].parent / provenance.FILE).write_text(f"commit {CHANGED.commit}\nclean no\n")
    assert block_energy.sources(blocks) == {"we": CLEAN, "kit": CHANGED}


def test_garbled_provenance_fails(tmp_path, monkeypatch):
    blocks = stand_in_blocks(tmp_path, monkeypatch)
    (blocks["kit"].parent / provenance.FILE).write_text("commit 5510020\nclean yes\n")
    with pytest.raises(BlockEnergyError, match="'5510020' is not a commit"):
        block_energy.sources(blocks)


# COMMAND LINE

@pytest.mark.parametrize("options, says", [
    (["--jobs", "0"], "argument --jobs: 0: need at least 1"),
    (["--jobs", "-2"], "argument --jobs: -2: need at least 1"),
    (["--jobs", "two"], "argument --jobs: 'two' is not a whole number"),
    (["--vectors", "0"], "argument --vectors: 0: need at least 1"),
    (["--vectors", "4", "--chunks", "0"], "argument --chunks: 0: need at least 1"),
    (["--vectors", "4", "--chunks", "5"], "--chunks 5 for 4 vectors: need at most 4"),
])
def test_options_out_of_range_fail_in_one_line(tmp_path, capsys, options, says):
    with pytest.raises(SystemExit) as stop:
        block_energy.main(["--out", str(tmp_path / "run"), *options])
    assert stop.value.code == 2
    assert capsys.readouterr().err.splitlines()[-1] == f"{block_energy.COMMAND}: error: {says}"
    assert not (tmp_path / "run").exists()


def test_no_jobs_on_the_command_line_ends_without_a_traceback(tmp_path):
    done = subprocess.run([sys.executable, "-m", "wellsized.block_energy", "--out", str(tmp_path), "--jobs", "0"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stdout) == (2, "")
    lines = done.stderr.splitlines()
    assert lines[0].startswith(f"usage: {block_energy.COMMAND} ")
    assert lines[-1] == f"{block_energy.COMMAND}: error: argument --jobs: 0: need at least 1"
    assert "Traceback" not in done.stderr


# A WHOLE RUN ON STAND-IN TOOLS
# Extraction and the chunk runs are replaced, and the clock reads 738 s between
# the start and the report, which is 12.3 min.

def test_whole_run_writes_the_report(tmp_path, monkeypatch):
    stand_in_blocks(tmp_path, monkeypatch)
    drawn = {"we": 60e-15, "kit": 80e-15}
    moments = iter([1000.0, 1738.0])

    def extract(block, gds, run_dir):
        return block_energy.Netlist(Path(f"{block}.spice"), (), 1200, 2.5e-12)

    def run_chunk(chunk, netlist, models, out):
        delay = Delay(1e-9 + chunk.number * 1e-12, chunk.first + 1, "gt")
        return block_energy.ChunkResult(chunk, drawn[chunk.block] * chunk.measured, 3e-9, (delay,))

    monkeypatch.setattr(block_energy, "extract", extract)
    monkeypatch.setattr(block_energy, "run_chunk", run_chunk)
    monkeypatch.setattr(block_energy.spice, "models", lambda table, label: tmp_path / "models.lib")
    monkeypatch.setattr(block_energy.provenance, "current", lambda: CHANGED)
    monkeypatch.setattr(block_energy, "time", SimpleNamespace(monotonic=lambda: next(moments)))
    block_energy.main(["--out", str(tmp_path / "run"), "--vectors", "6", "--chunks", "3", "--jobs", "1"])

    lines = (tmp_path / "run" / "report.md").read_text().splitlines()
    assert "| Run time | 12.3 min |" in lines
    assert f"| routed block, ours (we_) | {CLEAN.commit} | clean |" in lines
    assert f"| energy run | {CHANGED.commit} | uncommitted changes |" in lines
    assert "Energy ratio (ours / kit): 0.750" in lines
    assert "| Vectors | 6 measured, in 3 runs per block, each after a lead-in vector |" in lines
    assert "| ours (we_) | 1200 | 2.500 | 60.0 | 3.00 | 1002 | 5, gt |" in lines


def test_missing_provenance_fails_before_any_simulation(tmp_path, monkeypatch):
    stand_in_blocks(tmp_path, monkeypatch, written=("we",))

    def refuse(*arguments):
        raise AssertionError("a tool ran")

    monkeypatch.setattr(block_energy, "extract", refuse)
    monkeypatch.setattr(block_energy, "run_chunk", refuse)
    with pytest.raises(SystemExit) as stop:
        block_energy.main(["--out", str(tmp_path / "run"), "--vectors", "4", "--chunks", "1"])
    assert stop.value.code == (f"{block_energy.COMMAND}: {tmp_path / 'kit' / provenance.FILE} is missing, "
                               "so the tree that built it is unknown; build it again")
    assert not (tmp_path / "run").exists()


# TOOLS THAT HANG OR CRASH

def stand_in_magic(tmp_path, monkeypatch, body):
    stand_in_tool(tmp_path, monkeypatch, "magic", body)
    pdk = tmp_path / "pdk"
    (pdk / block_energy.MAGICRC).parent.mkdir(parents=True)
    (pdk / block_energy.MAGICRC).write_text("# stand-in\n")
    monkeypatch.setattr(block_energy, "pdk_folder", lambda: pdk)
    gds = tmp_path / "6_final.gds"
    gds.write_bytes(b"stand-in")
    return gds


def test_magic_time_out_fails(tmp_path, monkeypatch):
    gds = stand_in_magic(tmp_path, monkeypatch, "echo started\nsleep 60")
    monkeypatch.setattr(block_energy, "MAGIC_TIMEOUT", 1)
    started = time.monotonic()
    with pytest.raises(BlockEnergyError, match="we: Magic did not finish within 1 s, see "):
        block_energy.extract("we", gds, tmp_path / "extract")
    assert time.monotonic() - started < 30
    assert (tmp_path / "extract" / "magic.log").read_text() == "started\n"


def test_magic_crash_fails(tmp_path, monkeypatch):
    gds = stand_in_magic(tmp_path, monkeypatch, "echo EXTRACT FINISHED\nkill -SEGV $$")
    with pytest.raises(BlockEnergyError, match="we: Magic was killed by SIGSEGV, see "):
        block_energy.extract("we", gds, tmp_path / "extract")


def test_magic_exiting_non_zero_fails(tmp_path, monkeypatch):
    gds = stand_in_magic(tmp_path, monkeypatch, "echo EXTRACT FINISHED\nexit 3")
    with pytest.raises(BlockEnergyError, match="we: Magic exited with status 3 before the end of extract.tcl"):
        block_energy.extract("we", gds, tmp_path / "extract")


def stand_in_chunk(tmp_path):
    netlist = block_energy.Netlist(tmp_path / "comparator16.spice", tuple(PORT_LIST.split()), 1, 0.0)
    return block_energy.Chunk("we", 0, 0, ((1, 0), (0, 1))), netlist


def test_ngspice_time_out_fails(tmp_path, monkeypatch):
    stand_in_tool(tmp_path, monkeypatch, "ngspice", "exec sleep 60")
    monkeypatch.setattr(block_energy, "SPICE_TIMEOUT", 1)
    chunk, netlist = stand_in_chunk(tmp_path)
    with pytest.raises(BlockEnergyError, match="we chunk 0: ngspice did not finish within 1 s"):
        block_energy.run_chunk(chunk, netlist, tmp_path / "models.lib", tmp_path / "run")


def test_ngspice_crash_fails(tmp_path, monkeypatch):
    stand_in_tool(tmp_path, monkeypatch, "ngspice", "kill -SEGV $$")
    chunk, netlist = stand_in_chunk(tmp_path)
    with pytest.raises(BlockEnergyError, match="we chunk 0: ngspice exited with status -11"):
        block_energy.run_chunk(chunk, netlist, tmp_path / "models.lib", tmp_path / "run")
