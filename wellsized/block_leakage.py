import argparse
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from . import block_energy, provenance, tools, verilog
from . import netlist as structural

ROOT = Path(__file__).resolve().parent.parent
TOP = block_energy.TOP
COMMAND = "python -m wellsized.block_leakage"
NETLIST = "6_final.v"
OUR_LIB = ROOT / "lib" / "wellsized__tt_025C_1v80.lib"
BLOCKS = {block: gds.parent for block, gds in block_energy.BLOCKS.items()}
NAMES = {"we": "ours (we_)", "kit": "kit (sky130_fd_sc_hd)"}
OUR_PREFIX = "we_"

POWER_UNITS = {"mW": 1e6, "uW": 1e3, "nW": 1.0, "pW": 1e-3, "fW": 1e-6}


class BlockLeakageError(Exception):
    pass


# LIBERTY EXPRESSIONS
# Read by the Verilog writer's parser, so that a function or a when means the
# same here as in the models.

def expression(text, pins, source):
    """Tree of a Liberty boolean expression over pins; refuses what it cannot read."""
    try:
        return verilog.function_tree(text, pins, source, kind="a pin of the cell")
    except verilog.VerilogError as error:
        raise BlockLeakageError(str(error)) from None


def evaluate(tree, state):
    if isinstance(tree, str):
        return state[tree]
    if isinstance(tree, int):
        return tree
    if tree[0] == "~":
        return 1 - evaluate(tree[1], state)
    values = [evaluate(operand, state) for operand in tree[1]]
    if tree[0] == "&":
        return int(all(values))
    if tree[0] == "|":
        return int(any(values))
    return sum(values) % 2


# LIBERTY CELLS

@dataclass(frozen=True)
class Leakage:
    when: str
    condition: tuple
    value: float                    # nW


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    functions: dict                 # output pin: expression tree
    leakage: tuple

    def leakage_at(self, state, where):
        """The one leakage_power entry whose when holds in state, in nW."""
        matches = [entry for entry in self.leakage if evaluate(entry.condition, state)]
        if len(matches) != 1:
            shown = " ".join(f"{pin}={state[pin]}" for pin in self.inputs)
            found = "no when matches" if not matches else \
                f"{len(matches)} whens match ({', '.join(repr(entry.when) for entry in matches)})"
            raise BlockLeakageError(f"{where}: {self.name} at {shown}: {found}")
        return matches[0].value


def power_scale(library, path):
    unit = library.value("leakage_power_unit")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(mW|uW|nW|pW|fW)\s*", unit or "")
    if not match:
        raise BlockLeakageError(f"{path}: leakage_power_unit {unit!r} not understood")
    return float(match.group(1)) * POWER_UNITS[match.group(2)]


def read_cells(path, masters):
    """The Liberty cells named in masters, from path; refuses a master the file does not hold."""
    path = Path(path)
    if not path.is_file():
        raise BlockLeakageError(f"{path}: Liberty file not found")
    try:
        library = verilog.read(path)
    except verilog.VerilogError as error:
        raise BlockLeakageError(str(error)) from None
    scale = power_scale(library, path)

    found = {}
    for group in library.children("cell"):
        if len(group.names) == 1 and group.names[0] in masters:
            if group.names[0] in found:
                raise BlockLeakageError(f"{path}:{group.line}: cell {group.names[0]} appears twice")
            found[group.names[0]] = group
    missing = sorted(set(masters) - set(found))
    if missing:
        raise BlockLeakageError(f"{path}: no Liberty cell for {', '.join(missing)}")
    return {name: cell(group, scale, path) for name, group in found.items()}


def cell(group, scale, path):
    name = group.names[0]
    directions = {}
    outputs = {}
    for pin in group.children("pin"):
        direction = pin.value("direction")
        for pin_name in pin.names:
            if direction not in ("input", "output"):
                raise BlockLeakageError(f"{path}:{pin.line}: pin {pin_name} of {name} has direction {direction!r}")
            directions[pin_name] = direction
            if direction == "output":
                outputs[pin_name] = pin
    inputs = tuple(pin for pin, direction in directions.items() if direction == "input")
    if not outputs:
        raise BlockLeakageError(f"{path}:{group.line}: {name} has no output pin")

    functions = {}
    for pin_name, pin in outputs.items():
        text = pin.value("function")
        if text is None:
            raise BlockLeakageError(f"{path}:{pin.line}: output {pin_name} of {name} has no function")
        functions[pin_name] = expression(text, inputs, f"{path}:{pin.line}: function of {name} {pin_name}")

    entries = []
    for power in group.children("leakage_power"):
        when = power.value("when")
        value = power.value("value")
        if when is None:
            raise BlockLeakageError(f"{path}:{power.line}: a leakage_power group of {name} has no when")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise BlockLeakageError(f"{path}:{power.line}: leakage_power of {name} has value {value!r}") from None
        condition = expression(when, inputs + tuple(outputs), f"{path}:{power.line}: when of {name}")
        entries.append(Leakage(when, condition, number * scale))
    if not entries:
        raise BlockLeakageError(f"{path}:{group.line}: {name} has no leakage_power group")
    return Cell(name, inputs, functions, tuple(entries))


# STRUCTURAL NETLIST

@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    pins: dict                      # pin: net, None where left open


@dataclass(frozen=True)
class Netlist:
    path: Path
    module: str
    inputs: tuple                   # bit names, a[0] style
    outputs: tuple
    instances: tuple
    aliases: dict                   # net: net it is assigned from


NET = re.compile(r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)(?:\s*\[\s*\d+\s*\])?|1'b[01]")


def net_name(text, where):
    """A net or bit as the netlist names it, without spaces; refuses an expression."""
    if not NET.fullmatch(text.strip()):
        raise BlockLeakageError(f"{where}: {' '.join(text.split())!r} not understood, where a net is expected")
    return re.sub(r"\s+", "", text)


def read_netlist(path):
    """Ports and instances of the one module of a flat structural netlist, buses split into bits."""
    path = Path(path)
    if not path.is_file():
        raise BlockLeakageError(f"{path}: netlist not found")
    try:
        module = structural.read(path.read_text(), path)
    except structural.NetlistError as error:
        raise BlockLeakageError(str(error)) from None

    ports = {"input": [], "output": []}
    for declaration in module.declarations:
        if declaration.kind == "wire":
            continue
        if declaration.kind not in ports:
            raise BlockLeakageError(f"{path}: {declaration.kind} {', '.join(declaration.names)} not understood, "
                                    "where only input, output and wire are read")
        for name in declaration.names:
            if declaration.bits is None:
                ports[declaration.kind].append(name)
            else:
                high, low = declaration.bits
                step = 1 if high >= low else -1
                ports[declaration.kind] += [f"{name}[{bit}]" for bit in range(low, high + step, step)]

    aliases = {}
    for assign in module.assigns:
        where = f"{path}: assign to {assign.target}"
        aliases[net_name(assign.target, where)] = net_name(assign.source, where)

    instances = []
    for item in module.instances:
        pins = {pin: net_name(text, f"{path}: {item.name}/{pin}") if text else None
                for pin, (text, _, _) in item.pins.items()}
        instances.append(Instance(item.name, item.master, pins))
    return Netlist(path, module.name, tuple(ports["input"]), tuple(ports["output"]), tuple(instances), aliases)


# LOGIC STATE

def settle(netlist, cells, levels):
    """Level of every net read, and the pin levels of every instance, from levels of the module inputs.

    Refuses an input without a level, a net driven twice, a loop, and a net
    that an instance or an output reads but nothing drives.
    """
    missing = [port for port in netlist.inputs if port not in levels]
    if missing:
        raise BlockLeakageError(f"{netlist.path}: no level for input {', '.join(missing)}")
    drivers = {}

    def drive(net, source):
        if net in drivers or net in netlist.inputs:
            first = drivers.get(net, ("module input", net))
            raise BlockLeakageError(f"{netlist.path}: net {net} is driven by {'/'.join(source)} "
                                    f"and by {'/'.join(first)}")
        drivers[net] = source

    for item in netlist.instances:
        if item.master not in cells:
            raise BlockLeakageError(f"{netlist.path}: no Liberty cell for {item.master} of instance {item.name}")
        library_cell = cells[item.master]
        for pin in item.pins:
            if pin not in library_cell.inputs and pin not in library_cell.functions:
                raise BlockLeakageError(f"{netlist.path}: {item.name} connects pin {pin}, "
                                        f"which {item.master} does not have")
        for pin in library_cell.functions:
            if item.pins.get(pin):
                drive(item.pins[pin], (item.name, pin))
    for target, source in netlist.aliases.items():
        drive(target, ("assign", source))

    by_name = {item.name: item for item in netlist.instances}
    known = {port: int(levels[port]) for port in netlist.inputs}
    known.update({"1'b0": 0, "1'b1": 1})
    states = {}
    visiting = set()

    def level(net, reader):
        if net in known:
            return known[net]
        if net not in drivers:
            raise BlockLeakageError(f"{netlist.path}: net {net}, read by {reader}, is undriven")
        if net in visiting:
            raise BlockLeakageError(f"{netlist.path}: net {net} lies on a combinational loop")
        visiting.add(net)
        source, pin = drivers[net]
        if source == "assign":
            known[net] = level(pin, reader)
        else:
            known[net] = state(by_name[source])[pin]
        visiting.discard(net)
        return known[net]

    def state(item):
        if item.name not in states:
            library_cell = cells[item.master]
            pins = {}
            for pin in library_cell.inputs:
                net = item.pins.get(pin)
                if net is None:
                    raise BlockLeakageError(f"{netlist.path}: input {pin} of {item.name} is not connected")
                pins[pin] = level(net, f"{item.name}/{pin}")
            pins.update({pin: evaluate(tree, pins) for pin, tree in library_cell.functions.items()})
            states[item.name] = pins
        return states[item.name]

    for item in netlist.instances:
        state(item)
    for port in netlist.outputs:
        level(port, f"output {port}")
    return known, states


def leakage(netlist, cells, states):
    """Sum of the matching leakage_power entries over every instance, in nW, and the sum by master."""
    by_master = {}
    for item in netlist.instances:
        value = cells[item.master].leakage_at(states[item.name], f"{netlist.path}: {item.name}")
        by_master[item.master] = by_master.get(item.master, 0.0) + value
    return sum(by_master.values()), by_master


# BLOCKS

@dataclass(frozen=True)
class State:
    vector: int                     # index in block_energy's sequence
    pair: tuple
    total: float                    # nW
    by_master: dict


def lead_in(seed, vectors, chunk_count):
    """The lead-in vectors of block_energy's runs, as (sequence index, pair)."""
    pairs = block_energy.sequence(seed, vectors)
    try:
        parts = block_energy.chunks("we", pairs, chunk_count)
    except block_energy.BlockEnergyError as error:
        raise BlockLeakageError(str(error)) from None
    return [(part.first, part.pairs[0]) for part in parts]


def input_levels(pair):
    return {port: block_energy.bit_level(pair, port) for port in block_energy.INPUTS}


def check_outputs(levels, pair, where):
    """Refuses outputs of the evaluated netlist that the comparator function does not give for pair."""
    a, b = pair
    wanted = block_energy.expected(a, b)
    wrong = [f"{output} is {levels.get(output)}, expected {wanted[output]}"
             for output in block_energy.OUTPUTS if levels.get(output) != wanted[output]]
    if wrong:
        raise BlockLeakageError(f"{where}, a=0x{a:04x} b=0x{b:04x}: {', '.join(wrong)}")


def block_states(netlist, cells, vectors):
    states = []
    for index, pair in vectors:
        known, pins = settle(netlist, cells, input_levels(pair))
        check_outputs(known, pair, f"{netlist.path}: vector {index}")
        states.append(State(index, pair, *leakage(netlist, cells, pins)))
    return states


def kit_lib():
    try:
        return tools.kit_liberty()
    except tools.Missing as error:
        raise BlockLeakageError(str(error)) from None


def libraries(masters, our_lib, kit_library):
    """Cells of every master, ours from our Liberty and the rest from the kit's."""
    ours = {master for master in masters if master.startswith(OUR_PREFIX)}
    cells = {}
    if ours:
        cells.update(read_cells(our_lib, ours))
    if masters - ours:
        cells.update(read_cells(kit_library, masters - ours))
    return cells


def report(results, seed, vectors, chunk_count, revision, libraries_read, command):
    lines = [
        f"# {TOP} leakage from Liberty",
        "",
        f"Written by `{command}` on {revision}.",
        "",
        "Each routed netlist was evaluated as logic at the lead-in vectors of the block energy run "
        f"(seed {seed}, {vectors} vectors, {chunk_count} runs), and every instance adds the leakage_power "
        "entry whose when holds for its pin levels. Tap and fill cells are not in the netlist and hold no "
        "transistor. Liberty files read: " + ", ".join(f"`{path}`" for path in libraries_read) + ".",
        "",
        "| Block | Built from | Instances | Mean leakage (nW) |",
        "|---|---|---|---|",
    ]
    for block, (built, netlist, states) in results.items():
        mean = sum(state.total for state in states) / len(states)
        lines.append(f"| {NAMES[block]} | {built.label} | {len(netlist.instances)} | {mean:.4f} |")

    lines += ["", "| Vector | a | b | " + " | ".join(f"{NAMES[block]} (nW)" for block in results) + " |",
              "|---|---|---|" + "---|" * len(results)]
    for row in zip(*(states for _, _, states in results.values())):
        a, b = row[0].pair
        lines.append(f"| {row[0].vector} | 0x{a:04x} | 0x{b:04x} | "
                     + " | ".join(f"{state.total:.4f}" for state in row) + " |")

    lines += ["", "| Block | Master | Instances | Mean leakage (nW) |", "|---|---|---|---|"]
    for block, (_, netlist, states) in results.items():
        for master in sorted(states[0].by_master):
            count = sum(1 for item in netlist.instances if item.master == master)
            mean = sum(state.by_master[master] for state in states) / len(states)
            lines.append(f"| {NAMES[block]} | {master} | {count} | {mean:.4f} |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description=f"Leakage of the routed {TOP} blocks from their netlists and "
                                                 "the leakage_power entries of the Liberty files.")
    parser.add_argument("--out", type=Path, help="file to write the report to, besides printing it")
    parser.add_argument("--seed", type=int, default=block_energy.SEED,
                        help=f"seed of the input pairs (default {block_energy.SEED})")
    parser.add_argument("--vectors", type=int, default=block_energy.VECTORS,
                        help=f"measured vectors of the energy run (default {block_energy.VECTORS})")
    parser.add_argument("--chunks", type=int, default=block_energy.CHUNKS,
                        help=f"runs of the energy run, each led in by one vector (default {block_energy.CHUNKS})")
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    options = parser.parse_args(arguments)
    command = " ".join([COMMAND, *map(shlex.quote, arguments)])

    try:
        vectors = lead_in(options.seed, options.vectors, options.chunks)
        kit_library = kit_lib()
        results = {}
        for block, folder in BLOCKS.items():
            built = provenance.read(folder)
            netlist = read_netlist(folder / NETLIST)
            cells = libraries({item.master for item in netlist.instances}, OUR_LIB, kit_library)
            results[block] = (built, netlist, block_states(netlist, cells, vectors))
        revision = provenance.current(ROOT).label
    except (BlockLeakageError, provenance.ProvenanceError) as error:
        raise SystemExit(f"{COMMAND}: {error}") from None

    text = report(results, options.seed, options.vectors, options.chunks, revision, (OUR_LIB, kit_library), command)
    if options.out:
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
