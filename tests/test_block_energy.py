import numpy as np
import pytest

from wellsized import block_energy, spice
from wellsized.block_energy import BlockEnergyError, Delay

VDD = block_energy.VDD
PORT_LIST = " ".join(["VDD", "VSS", *block_energy.INPUTS, "eq", "gt", "lt"])


# COMPARATOR FUNCTION

def test_function_of_unequal_values_in_both_orders():
    assert block_energy.expected(0x8000, 0x7FFF) == {"gt": 1, "eq": 0, "lt": 0}
    assert block_energy.expected(0x7FFF, 0x8000) == {"gt": 0, "eq": 0, "lt": 1}
    assert block_energy.expected(0x0001, 0x0000) == {"gt": 1, "eq": 0, "lt": 0}
    assert block_energy.expected(0x0000, 0x0001) == {"gt": 0, "eq": 0, "lt": 1}
    assert block_energy.expected(0xBEEF, 0xBEEF) == {"gt": 0, "eq": 1, "lt": 0}


def test_sequence_is_fixed_and_holds_every_outcome():
    pairs = block_energy.sequence(block_energy.SEED, block_energy.VECTORS)
    assert pairs == block_energy.sequence(block_energy.SEED, block_energy.VECTORS)
    assert len(pairs) == block_energy.VECTORS + 1
    outcomes = {tuple(block_energy.expected(a, b).values()) for a, b in pairs[1:]}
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
    block_energy.check_outputs({"gt": 1.79, "eq": 0.01, "lt": 0.0}, (5, 3), "vector 1")


def test_outputs_refuse_one_wrong_bit():
    with pytest.raises(BlockEnergyError, match="lt is 1, expected 0"):
        block_energy.check_outputs({"gt": 1.8, "eq": 0.0, "lt": 1.8}, (5, 3), "vector 1")


def test_outputs_refuse_a_mid_rail_level():
    with pytest.raises(BlockEnergyError, match="eq at 0.900 V"):
        block_energy.check_outputs({"gt": 0.0, "eq": 0.9, "lt": 0.0}, (7, 7), "vector 1")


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
