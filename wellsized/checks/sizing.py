import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from .. import build, generate, network, rules, sizing

KINDS = ("nfet", "pfet")
PARAMETERS = ("w", "l")
NUMBER = re.compile(r"\d+\.?\d*|\.\d+")


class CheckError(ValueError):
    pass


# CDL READER
@dataclass
class Device:
    name: str
    gate: str
    model: str
    width: Decimal                  # um
    length: Decimal                 # um
    line: int


def _statements(path):
    """Lines of a CDL file with their line numbers, continuations joined and comments left out."""
    if not path.is_file():
        raise CheckError(f"{path}: CDL file not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the CDL ({error})") from None
    statements = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise CheckError(f"{path}:{number}: continuation line with no statement before it")
            statements[-1][1].extend(text[1:].split())
            continue
        statements.append((number, text.split()))
    return statements


def _device(tokens, path, number):
    where = f"{path}:{number}"
    if len(tokens) < 6 or any("=" in token for token in tokens[:6]):
        raise CheckError(f"{where}: cannot parse '{' '.join(tokens)}'; expected "
                         f"M... drain gate source bulk model w=W l=L")
    name, _, gate, _, _, model, *rest = tokens
    values = {}
    for token in rest:
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or key not in PARAMETERS:
            raise CheckError(f"{where}: cannot parse '{token}' on device {name}; only w=W and l=L are read")
        if key in values:
            raise CheckError(f"{where}: device {name} gives {key} twice")
        if not NUMBER.fullmatch(value) or Decimal(value) <= 0:
            raise CheckError(f"{where}: device {name} has {key}={value}, which is not a plain number of um")
        values[key] = Decimal(value)
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise CheckError(f"{where}: device {name} has no {' or '.join(missing)}")
    return Device(name, gate, model, values["w"], values["l"], number)


def read_cdl(path, name):
    """Devices of the .SUBCKT name in a hand-written CDL file."""
    path = Path(path)
    devices = []
    found = None
    current = None                  # (name, line) of the open .SUBCKT
    for number, tokens in _statements(path):
        keyword = tokens[0].upper()
        if keyword == ".SUBCKT":
            if current is not None:
                raise CheckError(f"{path}:{number}: .SUBCKT inside .SUBCKT {current[0]}")
            if len(tokens) < 2:
                raise CheckError(f"{path}:{number}: .SUBCKT names no cell")
            current = (tokens[1], number)
            if tokens[1].lower() == name.lower():
                if found is not None:
                    raise CheckError(f"{path}:{number}: .SUBCKT {name} is defined twice (first on line {found})")
                found = number
            continue
        if keyword == ".ENDS":
            if current is None:
                raise CheckError(f"{path}:{number}: .ENDS outside a .SUBCKT")
            if len(tokens) > 1 and tokens[1].lower() != current[0].lower():
                raise CheckError(f"{path}:{number}: .ENDS {tokens[1]} closes .SUBCKT {current[0]}")
            current = None
            continue
        if current is None or current[0].lower() != name.lower():
            continue
        if keyword.startswith("M"):
            devices.append(_device(tokens, path, number))
        else:
            raise CheckError(f"{path}:{number}: cannot parse '{' '.join(tokens)}' inside .SUBCKT {name}; "
                             f"only M devices are read")
    if current is not None:
        raise CheckError(f"{path}:{current[1]}: .SUBCKT {current[0]} has no .ENDS")
    if found is None:
        raise CheckError(f"{path}: no .SUBCKT {name}")
    return devices


# RULE TABLE
@dataclass
class Expected:
    depth: int
    derived: float                  # um, single drive
    fingers: int                    # single drive
    finger: int                     # nm


def expected(table, kind, depth):
    """Derived width and snapped fingers of one device kind and depth, from the rule table."""
    unit = rules.value(table, "sizing", f"unit_{kind}")
    if depth == 1:
        derived = unit
    else:
        factor = rules.value(table, "sizing", f"{kind}_k{depth}")
        if not isinstance(factor, dict) or not isinstance(factor.get("value"), (int, float)):
            raise rules.RuleError(f"{table.get('_path', rules.RULES)}: [sizing] {kind}_k{depth} needs a value")
        derived = factor["value"] * unit
    try:
        fingers, finger = generate.device_size(table, kind, depth)
    except generate.GenerateError as error:
        raise rules.RuleError(str(error)) from None
    return Expected(depth, derived, fingers, rules.to_nm(table, finger, f"[sizing] {kind}_depth{depth} finger"))


# CELL CHECK
@dataclass
class Row:
    cell: str
    kind: str
    gate: str
    expected: Expected
    drive: int
    widths: list                    # nm of every CDL finger, possibly fractional
    faults: list = field(default_factory=list)

    @property
    def snapped(self):
        return self.expected.fingers * self.expected.finger / rules.NM

    @property
    def distance(self):
        return (self.snapped - self.expected.derived) / self.expected.derived * 100

    @property
    def miss(self):
        return sizing.is_miss(self.expected.derived, self.snapped)

    @property
    def key(self):
        return f"sizing:{self.cell}:{self.kind}:{self.gate}"


def _um(nm):
    value = Decimal(nm) / rules.NM
    return f"{value:.3f}" if value == round(value, 3) else str(value.normalize())


def cell_statement(name, root):
    cell = build.load_cell(name, root)
    try:
        generate.drive_of(cell)
    except generate.GenerateError as error:
        raise CheckError(f"{build.generator_path(name, root)}: {error}") from None
    return cell, network.build(name, cell.inputs, cell.pull_down)


def check_cell(name, root, table):
    """Report rows and mismatches of one cell; raises CheckError when an input cannot be read."""
    cell, gate = cell_statement(name, root)
    path = Path(root) / "cells" / name / f"{name}.cdl"
    devices = read_cdl(path, name)

    models = {rules.value(table, "kit", kind).lower(): kind for kind in KINDS}
    length = rules.nm(table, "device", "l")
    grid = rules.nm(table, "kit", "grid")
    inputs = {pin.upper(): pin for pin in cell.inputs}

    # CDL DEVICES BY INPUT AND KIND
    errors = []
    found = {}
    for device in devices:
        where = f"{path}:{device.line}: {device.name}"
        kind = models.get(device.model.lower())
        pin = inputs.get(device.gate.upper())
        faults = []
        if kind is None:
            faults.append(f"{where} has model {device.model}, expected {rules.value(table, 'kit', 'nfet')} "
                          f"or {rules.value(table, 'kit', 'pfet')}")
        if pin is None:
            faults.append(f"{where} has gate {device.gate}, which is not an input of {name} "
                          f"({', '.join(cell.inputs)})")
        if device.length * rules.NM != length:
            faults.append(f"{where} has l={device.length}, expected the drawn length {_um(length)} um")
        errors += faults
        if kind and pin:
            found.setdefault((kind, pin), []).append((device, faults))

    # AGAINST THE RULE TABLE
    report = []
    for kind in KINDS:
        net = gate.nmos if kind == "nfet" else gate.pmos
        for pin in cell.inputs:
            want = expected(table, kind, net.devices[pin].depth)
            listed = found.get((kind, pin), [])
            row = Row(name, kind, pin, want, cell.drive, [device.width * rules.NM for device, _ in listed])
            report.append(row)
            count = want.fingers * cell.drive
            own = []
            if len(listed) != count:
                own.append(f"{path}: {kind} {pin} has {len(listed)} device(s), expected {count} "
                           f"({want.fingers} finger(s) x drive {cell.drive})")
            for device, _ in listed:
                width = device.width * rules.NM
                if width != want.finger:
                    off_grid = "" if width % grid == 0 else f", off the {_um(grid)} um grid"
                    own.append(f"{path}:{device.line}: {device.name} has w={device.width}{off_grid}, expected "
                               f"the snapped finger {_um(want.finger)} um of {kind} {pin} (depth {want.depth})")
            errors += own
            row.faults = own + [fault for _, faults in listed for fault in faults]
    return report, errors


# PENDING ROWS
def read_pending(path):
    """sizing:CELL:KIND:INPUT rows of the pending list, with their line numbers."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: pending list not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the pending list ({error})") from None
    rows = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0].startswith("sizing:"):
            continue
        parts = words[0].split(":")
        if len(parts) != 4 or not all(parts[1:]) or parts[2] not in KINDS or "*" in words[0]:
            raise CheckError(f"{path}:{number}: '{words[0]}' is not sizing:CELL:nfet|pfet:INPUT")
        if words[0] in rows:
            raise CheckError(f"{path}:{number}: {words[0]} is listed twice")
        rows[words[0]] = number
    return rows


def judge_pending(report, cells, rows, pending):
    """Misses with their rows, and an error for a miss without a row or a row without a miss."""
    misses, errors = [], []
    by_key = {row.key: row for row in report}
    for row in report:
        if row.miss and row.key in rows:
            misses.append(row)
        elif row.miss:
            errors.append(f"{row.key}: snapped {row.snapped:.3f} um lies {abs(row.distance):.1f}% from the derived "
                          f"{row.expected.derived:.3f} um, and {pending} has no row for it")
    for key, number in rows.items():
        cell = key.split(":")[1]
        if cell not in cells:
            continue
        if key not in by_key:
            errors.append(f"{pending}:{number}: {key} is listed, but {cell} has no such device; remove the row")
        elif not by_key[key].miss:
            errors.append(f"{pending}:{number}: {key} is listed, but its snap lies within "
                          f"{sizing.MISS_PERCENT:g}% of the derived width; remove the row")
    return misses, errors


# REPORT
HEADINGS = ("cell", "kind", "input", "depth", "derived", "snapped", "drive", "cdl", "distance", "result")


def _widths(widths):
    if not widths:
        return "none"
    if len(set(widths)) == 1:
        return f"{len(widths)} x {_um(widths[0])}"
    return " + ".join(_um(width) for width in widths)


def _result(row, listed):
    if row.faults:
        return "mismatch"
    if row.miss:
        return "listed miss" if row.key in listed else "miss, not listed"
    return "ok"


def table_lines(report, listed):
    lines = [HEADINGS]
    for row in report:
        want = row.expected
        result = _result(row, listed)
        lines.append((row.cell, row.kind, row.gate, str(want.depth), f"{want.derived:.3f}",
                      f"{want.fingers} x {_um(want.finger)}", str(row.drive), _widths(row.widths),
                      f"{row.distance:+.1f}%", result))
    sizes = [max(len(line[index]) for line in lines) for index in range(len(HEADINGS))]
    return ["  ".join(text.ljust(size) for text, size in zip(line, sizes)).rstrip() for line in lines]


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wellsized.checks.sizing",
                                     description="Hand-written CDL widths against the rule table's snapped widths.")
    parser.add_argument("--root", type=Path, default=rules.ROOT, help="project root holding cells/ (default: this one)")
    parser.add_argument("--rules", type=Path, default=rules.RULES, help="rule table")
    parser.add_argument("--pending", type=Path, help="pending list, whose sizing:CELL:KIND:INPUT rows list sizing misses")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    try:
        table = rules.load(args.rules)
        rows = read_pending(args.pending) if args.pending else {}
        report, errors = [], []
        for cell in args.cells:
            cell_report, cell_errors = check_cell(cell, args.root, table)
            report += cell_report
            errors += cell_errors
    except (CheckError, rules.RuleError, generate.GenerateError, network.NetworkError) as error:
        print(f"sizing check: {error}", file=sys.stderr)
        return 2

    misses, pending_errors = judge_pending(report, set(args.cells), rows, args.pending or "the pending list")
    for line in table_lines(report, rows):
        print(line)
    for row in misses:
        print(f"listed miss: {row.key}: snapped {row.snapped:.3f} um, derived {row.expected.derived:.3f} um "
              f"({abs(row.distance):.1f}% {'narrow' if row.distance < 0 else 'wide'})")
    errors += pending_errors
    for error in errors:
        print(error, file=sys.stderr)
    print(f"errors = {len(errors)}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
