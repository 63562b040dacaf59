import argparse
import math
import re
import sys
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from . import rules as rule_table
from . import sizing, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "fanout4_energy.sp"
EXTRACTED = ROOT / "build" / "extracted"
RUN_DIR = ROOT / "build" / "fanout_energy"

DRIVER = "sky130_fd_sc_hd__inv_1"
DRIVER_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR", "Y")
HELD_NODES = ("b", "c", "d")        # deck nodes of the held inputs, in port order
LOAD = 1e-15                        # F, beside the four copies
SETTLED = 0.01                      # of VDD, from the rail before each input edge
BENCH_TIMEOUT = 120                 # seconds
RESULTS = ("ecycle_fj", "erise_fj", "efall_fj", "leak_fj", "low_level", "high_level")


class FanoutError(Exception):
    pass


@dataclass(frozen=True)
class Function:
    inputs: tuple                   # kit order, the switching input first
    output: Callable                # Y from the input levels, in input order
    held: dict                      # level of every other input, in VDD

    @property
    def ports(self):
        return self.inputs + SUPPLY_PORTS


# B1 and B2 of a four-input cell are held at one level, which turns their
# series stack off whole, so that its inner net does not switch whichever
# device of it stands next to Y.
FUNCTIONS = {
    "nand2": Function(("A", "B"), lambda a, b: not (a and b), {"B": 1}),
    "nor2": Function(("A", "B"), lambda a, b: not (a or b), {"B": 0}),
    "aoi21": Function(("A1", "A2", "B1"), lambda a1, a2, b1: not ((a1 and a2) or b1), {"A2": 1, "B1": 0}),
    "oai21": Function(("A1", "A2", "B1"), lambda a1, a2, b1: not ((a1 or a2) and b1), {"A2": 0, "B1": 1}),
    "aoi22": Function(("A1", "A2", "B1", "B2"), lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2)),
                      {"A2": 1, "B1": 0, "B2": 0}),
    "oai22": Function(("A1", "A2", "B1", "B2"), lambda a1, a2, b1, b2: not ((a1 or a2) and (b1 or b2)),
                      {"A2": 0, "B1": 1, "B2": 1}),
}
KIT_NAMES = {"a21oi": "aoi21", "o21ai": "oai21", "a22oi": "aoi22", "o22ai": "oai22"}


@dataclass(frozen=True)
class Energy:
    cell: str
    cycle: float                    # fJ, leakage removed
    rise: float                     # fJ, half with the rising output
    fall: float                     # fJ, half with the falling output
    leak: float                     # fJ, removed over the whole cycle


# INPUTS

def function(cell):
    names = "|".join([*FUNCTIONS, *KIT_NAMES])
    match = re.search(rf"(?:^|_)({names})_\d+$", cell)
    if not match:
        raise FanoutError(f"{cell}: no non-controlling level known for this cell "
                          f"(only NAND2, NOR2, AOI21, OAI21, AOI22 and OAI22 cells)")
    return FUNCTIONS[KIT_NAMES.get(match.group(1), match.group(1))]


def held_levels(cell):
    """Levels of the held inputs, checked against the function of the cell.

    The deck expects Y to invert the switching input, so a level that blocks
    it or turns it into a buffer is refused here rather than at the run.
    """
    logic = function(cell)
    switching, *others = logic.inputs
    levels = [logic.held.get(name) for name in others]
    inverts = (set(logic.held) == set(others) and all(level in (0, 1) for level in levels)
               and logic.output(0, *levels) and not logic.output(1, *levels))
    if not inverts:
        shown = " ".join(f"{name}={level}" for name, level in logic.held.items())
        raise FanoutError(f"{cell}: held levels {shown} do not let {switching} switch Y")
    return dict(zip(others, levels))


def netlist(extracted, cell, ports):
    path = Path(extracted) / f"{cell}.spice"
    try:
        found = spice.subckt_ports(path, cell)
    except spice.SpiceError as error:
        raise FanoutError(str(error)) from None
    if found != ports:
        raise FanoutError(f"{path}: ports are {' '.join(found)}, expected {' '.join(ports)}")
    return path


def models_path():
    try:
        return spice.models(rule_table.load(), BENCH)
    except spice.SpiceError as error:
        raise FanoutError(str(error)) from None


# RUN COPY

def _wrapper_ports(text, bench):
    found = re.findall(r"^\.subckt[ \t]+cell[ \t]+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise FanoutError(f"{bench}: expected exactly one .subckt cell line, the wrapper of the cell")
    return found[0].lower().split()


def _set_netlists(text, cell, cell_path, driver_path, bench):
    pattern = re.compile(r"^\.include[ \t]+(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
    stems = [Path(path.strip('"')).stem for path in pattern.findall(text)]
    if len(stems) != 2 or stems.count(DRIVER) != 1:
        raise FanoutError(f"{bench}: expected two .include lines, one of them for {DRIVER}")

    def include(match):
        path = driver_path if Path(match.group(1).strip('"')).stem == DRIVER else cell_path
        return f'.include "{path}"'

    text = pattern.sub(include, text)

    placed = re.compile(r"^xcell[ \t].*$", re.MULTILINE | re.IGNORECASE)
    if len(placed.findall(text)) != 1:
        raise FanoutError(f"{bench}: expected exactly one xcell line, in the wrapper of the cell")

    # Wrapper nodes of the cell's ports
    held = len(function(cell).inputs) - 1
    nodes = ["a", *HELD_NODES[:held], *(port.lower() for port in SUPPLY_PORTS)]
    missing = [node for node in nodes if node not in _wrapper_ports(text, bench)]
    if missing:
        raise FanoutError(f"{bench}: the wrapper of the cell has no port {' '.join(missing)} for {cell}")
    return placed.sub(lambda match: f"xcell {' '.join(nodes)} {cell}", text)


def run_copy(cell, extracted, load, bench):
    levels = held_levels(cell)
    cell_path = netlist(extracted, cell, function(cell).ports)
    driver_path = netlist(extracted, DRIVER, DRIVER_PORTS)
    parameters = {f"level_{node}": level for node, level in zip(HELD_NODES, levels.values())}
    try:
        text = sizing._set_parameters(bench.read_text(), {**parameters, "cload": load}, bench)
        text = sizing._set_models(text, models_path(), bench)
    except sizing.BenchError as error:
        raise FanoutError(str(error)) from None
    return _set_netlists(text, cell, cell_path.resolve(), driver_path.resolve(), bench)


# BENCH

def run_cell(cell, extracted=EXTRACTED, run_dir=None, load=LOAD, bench=BENCH):
    """One ngspice run of the fanout-four bench on one cell, in its own folder."""
    bench = Path(bench)
    run_dir = Path(run_dir) if run_dir else RUN_DIR / cell
    if not bench.is_file():
        raise FanoutError(f"{bench}: deck not found")
    text = run_copy(cell, extracted, load, bench)
    try:
        values, log = spice.run(text, run_dir, bench.name, BENCH_TIMEOUT, cell, RESULTS)
    except spice.SpiceError as error:
        raise FanoutError(str(error)) from None
    bad = [name for name in RESULTS if not math.isfinite(values[name])]
    if bad:
        raise FanoutError(f"{cell}: ngspice printed no finite value for {', '.join(bad)}, see {log}")

    # Output settled at both levels
    if not values["low_level"] < SETTLED:
        raise FanoutError(f"{cell}: output low at {values['low_level']:.4f} VDD before the rising input edge, "
                          f"not within {SETTLED} VDD of VGND, see {log}")
    if not values["high_level"] > 1 - SETTLED:
        raise FanoutError(f"{cell}: output high at {values['high_level']:.4f} VDD before the falling input edge, "
                          f"not within {SETTLED} VDD of VPWR, see {log}")

    return Energy(cell, values["ecycle_fj"], values["erise_fj"], values["efall_fj"], values["leak_fj"])


# REPORT

def table(results):
    lines = [f"{'cell':32} {'cycle (fJ)':>10} {'rising (fJ)':>11} {'falling (fJ)':>12} {'leakage (fJ)':>12}"]
    for result in results:
        lines.append(f"{result.cell:32} {result.cycle:10.2f} {result.rise:11.2f} {result.fall:12.2f} "
                     f"{result.leak:12.3f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m wellsized.fanout_energy",
                                     description="Energy per cycle of extracted NAND2, NOR2, AOI21, OAI21, "
                                                 "AOI22 and OAI22 cells at fanout four.")
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="folder of CELL.spice from signoff extract (default build/extracted)")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(arguments)

    results = []
    try:
        for cell in options.cells:
            results.append(run_cell(cell, Path(options.extracted)))
    except FanoutError as error:
        raise SystemExit(f"wellsized.fanout_energy: {error}") from None
    print(table(results))


if __name__ == "__main__":
    sys.exit(main())
