import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import network, spice
from ..checks.grid import CheckError, read_lef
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

def lef_size(path, cell):
    try:
        macro = read_lef(path).get(cell)
    except CheckError as error:
        raise CellError(str(error)) from None
    if macro is None or macro.size is None:
        raise CellError(f"{path}: no MACRO {cell} with a SIZE")
    return float(macro.size[0]), float(macro.size[1])


def load(cell, extracted, lef_dir):
    try:
        source = load_cell(cell)
        gate = network.build(source.name, source.inputs, source.pull_down)
    except (GenerateError, network.NetworkError) as error:
        raise CellError(str(error)) from None

    netlist = Path(extracted) / f"{cell}.spice"
    try:
        ports = spice.subckt_ports(netlist, cell)
    except spice.SpiceError as error:
        raise CellError(str(error)) from None
    expected = set(gate.inputs) | set(SUPPLIES) | {OUTPUT}
    if set(ports) != expected or len(ports) != len(expected):
        raise CellError(f"{netlist}: ports are {' '.join(ports)}, expected {' '.join(sorted(expected))}")

    width, height = lef_size(Path(lef_dir) / f"{cell}.lef", cell)
    return CellModel(cell, tuple(gate.inputs), ports, gate.function(), gate, netlist,
                     round(width * height, 6), width, height)


def when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)
