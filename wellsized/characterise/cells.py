import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import network
from ..generate import GenerateError
from ..build import load_cell

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
OUTPUT = "Y"


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    states: tuple                   # side states that let the pin switch Y, each ((pin, level), ...)
    quiet: tuple                    # side states in which the pin switches and Y does not
    rising_output: bool             # Y rises as the pin rises (a positive-unate arc)


@dataclass(frozen=True)
class CellModel:
    name: str
    inputs: tuple
    ports: tuple                    # order of the extracted .subckt
    function: str                   # Liberty function of Y
    gate: object
    netlist: Path
    area: float                     # um2, from the LEF SIZE
    width: float                    # um
    height: float                   # um

    def output(self, levels):
        return int(self.gate.evaluate(dict(levels)))

    def arcs(self):
        result = []
        for pin in self.inputs:
            others = [other for other in self.inputs if other != pin]
            states, quiet, senses = [], [], set()
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, bits))
                low = self.output(side + ((pin, 0),))
                high = self.output(side + ((pin, 1),))
                if low == high:
                    quiet.append(side)
                else:
                    states.append(side)
                    senses.add(high > low)
            if not states:
                raise CellError(f"{self.name}: input {pin} never switches {OUTPUT}")
            if len(senses) != 1:
                raise CellError(f"{self.name}: input {pin} is not unate, which the characteriser does not handle")
            result.append(Arc(pin, tuple(states), tuple(quiet), senses.pop()))
        return result

    def input_states(self):
        return [tuple(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]


# INPUTS

def subckt_ports(path, cell):
    if not path.is_file():
        raise CellError(f"{path}: extracted netlist of {cell} not found "
                        f"(signoff extract signoff/wegates.toml {cell}, after make)")
    header = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}[ \t]+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not header:
        raise CellError(f"{path}: no .subckt {cell} line")
    return tuple(port.upper() for port in header.group(1).split())


def lef_size(path, cell):
    if not path.is_file():
        raise CellError(f"{path}: LEF of {cell} not found (python -m wellsized.build {cell})")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CellError(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


def load(cell, extracted, lef_dir):
    try:
        source = load_cell(cell)
        gate = network.build(source.name, source.inputs, source.pull_down)
    except (GenerateError, network.NetworkError) as error:
        raise CellError(str(error)) from None

    netlist = Path(extracted) / f"{cell}.spice"
    ports = subckt_ports(netlist, cell)
    expected = set(gate.inputs) | set(SUPPLIES) | {OUTPUT}
    if set(ports) != expected or len(ports) != len(expected):
        raise CellError(f"{netlist}: ports are {' '.join(ports)}, expected {' '.join(sorted(expected))}")

    width, height = lef_size(Path(lef_dir) / f"{cell}.lef", cell)
    return CellModel(cell, tuple(gate.inputs), ports, gate.function(), gate, netlist,
                     round(width * height, 6), width, height)


def when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)
