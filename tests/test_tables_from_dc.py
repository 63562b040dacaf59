from pathlib import Path

import pytest

from wellsized import rules, verilog
from wellsized import spice as wellsized_spice

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = {"tt_025C_1v80": ("tt", 1.8, 25.0), "ss_100C_1v60": ("ss", 1.6, 100.0)}
RELATIVE, ABSOLUTE = 0.05, 0.002    # share, ns: the specification's 5% or 2 ps
STEP = 2e-4                         # ns, largest time step
SETTLE = 1.0                        # ns after the input ramp

# RISING OUTPUT FROM THE DC STATE
# A deck of its own, sharing nothing with the characteriser: the input starts
# at its DC operating point, a straight ramp whose 20% to 80% time is the
# smallest index slew takes it low, and Y rises into the smallest load. Each
# side state is the one the characteriser sweeps for the rising output, so the
# cell_rise and rise_transition entries of the first slew and load must match.
# These arcs have an inner PMOS node that Y charges through a side input, so a
# rising edge taken soon after a falling one comes out faster than from DC.

CASES = [
    ("we_aoi22_1", "A1", {"A2": 1, "B1": 1, "B2": 0}),
    ("we_aoi21_1", "A1", {"A2": 1, "B1": 0}),
    ("we_oai22_1", "B1", {"A1": 1, "A2": 0, "B2": 0}),
]


def within(found, expected):
    """Whether a table entry lies within 5% or 2 ps of the re-simulated figure."""
    return abs(found - expected) <= max(RELATIVE * abs(expected), ABSOLUTE)


def rising_deck(corner, models, cases):
    """One deck for every case at one corner, each cell with its own input, side sources and load."""
    process, vdd, temp = LIBRARIES[corner]
    start = 0.05
    lines = [f"* rising outputs from the DC state, {corner}",
             f'.lib "{models}" {process}',
             f".temp {temp}",
             f"vpwr vpwr 0 {vdd}"]
    measures, ramps = [], []
    for number, (netlist, ports, pin, side, slew, load) in enumerate(cases):
        ramp = slew / 0.6
        ramps.append(ramp)
        nets = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Y": f"y{number}", pin: f"in{number}"}
        nets.update({other: f"{other.lower()}{number}" for other in side})
        lines += [f'.include "{netlist}"',
                  f"vin{number} in{number} 0 pwl(0 {vdd} {start}n {vdd} {start + ramp}n 0)",
                  *(f"v{other.lower()}{number} {other.lower()}{number} 0 {vdd * level}"
                    for other, level in side.items()),
                  f"xcell{number} {' '.join(nets[port] for port in ports)} {netlist.stem}",
                  f"cy{number} y{number} 0 {load}p"]
        measures += [f"meas tran tin{number} when v(in{number})={0.5 * vdd} fall=1",
                     f"meas tran tout{number} when v(y{number})={0.5 * vdd} rise=1",
                     f"meas tran tlow{number} when v(y{number})={0.2 * vdd} rise=1",
                     f"meas tran thigh{number} when v(y{number})={0.8 * vdd} rise=1",
                     f"let delay{number} = tout{number} - tin{number}",
                     f"let slew{number} = thigh{number} - tlow{number}",
                     f'echo "delay{number} = $&delay{number}"',
                     f'echo "slew{number} = $&slew{number}"']
    lines += [".control",
              "set num_threads=1",
              f"tran {STEP}n {start + max(ramps) + SETTLE}n 0 {STEP}n",
              *measures,
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def first_entries(corner, cell, pin, folder=ROOT / "lib"):
    path = Path(folder) / f"wellsized__{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    group = [group for group in verilog.read(path).children("cell") if group.names == (cell,)]
    if not group:
        pytest.fail(f"{path} has no cell {cell}")
    output = [port for port in group[0].children("pin") if port.value("direction") == "output"][0]
    timing = [timing for timing in output.children("timing") if timing.value("related_pin") == pin][0]
    found = {}
    for kind in ("cell_rise", "rise_transition"):
        table = timing.children(kind)[0]
        slew = float(table.attribute("index_1").values[0].split(",")[0])
        load = float(table.attribute("index_2").values[0].split(",")[0])
        found[kind] = (slew, load, float(table.attribute("values").values[0].split(",")[0]))
    return found


@pytest.fixture(scope="module")
def from_dc(tmp_path_factory):
    """Delay and slew of every case at a corner, from one ngspice run per corner."""
    found = {}

    def run(corner):
        if corner not in found:
            cases = []
            for cell, pin, side in CASES:
                netlist = EXTRACTED / f"{cell}.spice"
                if not netlist.is_file():
                    pytest.fail(f"{netlist} is missing: run make extracted before the tests")
                entries = first_entries(corner, cell, pin)
                slew, load, _ = entries["cell_rise"]
                assert entries["rise_transition"][:2] == (slew, load)
                ports = wellsized_spice.subckt_ports(netlist, cell)
                cases.append((netlist.resolve(), ports, pin, side, slew, load))
            models = wellsized_spice.models(rules.load(), "rising entries")
            names = [f"{kind}{number}" for number in range(len(CASES)) for kind in ("delay", "slew")]
            values, log = wellsized_spice.run(rising_deck(corner, models, cases), tmp_path_factory.mktemp(corner),
                                              "rising.sp", 300, f"rising outputs from DC, {corner}", names)
            found[corner] = {CASES[number][:2]: (values[f"delay{number}"] / 1e-9, values[f"slew{number}"] / 1e-9,
                                                 log) for number in range(len(CASES))}
        return found[corner]
    return run


@pytest.mark.parametrize("corner", list(LIBRARIES))
@pytest.mark.parametrize("cell, pin", [case[:2] for case in CASES], ids=[f"{cell}_{pin}" for cell, pin, _ in CASES])
def test_first_rising_entries_match_a_run_from_the_dc_state(from_dc, corner, cell, pin):
    delay, transition, log = from_dc(corner)[cell, pin]
    assert 0 < delay < SETTLE and 0 < transition < SETTLE, log
    entries = first_entries(corner, cell, pin)
    table_delay = entries["cell_rise"][2]
    table_slew = entries["rise_transition"][2]
    assert within(table_delay, delay), f"cell_rise {table_delay:.5f} ns, {delay:.5f} ns from the DC state"
    assert within(table_slew, transition), f"rise_transition {table_slew:.5f} ns, {transition:.5f} ns from the DC state"


# TOLERANCE

def test_just_inside_five_percent_passes():
    assert within(0.1049, 0.1)
    assert within(0.0951, 0.1)


def test_just_past_five_percent_fails_in_both_senses():
    assert not within(0.1051, 0.1)
    assert not within(0.0949, 0.1)


def test_two_picoseconds_hold_below_forty():
    assert within(0.0219, 0.02)
    assert not within(0.0221, 0.02)
    assert not within(0.0179, 0.02)


def test_a_missing_cell_fails():
    with pytest.raises(pytest.fail.Exception, match="has no cell we_missing_1"):
        first_entries("tt_025C_1v80", "we_missing_1", "A")


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="wellsized__tt_025C_1v80.lib is missing"):
        first_entries("tt_025C_1v80", "we_aoi22_1", "A1", tmp_path)


def test_a_garbled_liberty_file_fails(tmp_path):
    (tmp_path / "wellsized__tt_025C_1v80.lib").write_text('library (x) {\n  cell ("we_aoi22_1") {\n')
    with pytest.raises(verilog.VerilogError, match="is not closed"):
        first_entries("tt_025C_1v80", "we_aoi22_1", "A1", tmp_path)
