import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .characterise.flow import MID, SLEWS

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "wellsized__tt_025C_1v80.lib"
OUT = ROOT / "build" / "verilog"

SPECIFY_ENTRY = (3, 3)              # zero-based row (index_1, input slew) and column (index_2, load)
TABLE_SIZE = 7
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
NUMBER = re.compile(r"\d+(\.\d+)?([eE][-+]?\d+)?")   # a real that Verilog accepts as it stands
REAL = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?")


class VerilogError(Exception):
    pass


@dataclass
class Attribute:
    name: str
    values: tuple
    line: int


@dataclass
class Group:
    kind: str
    names: tuple
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        found = [attribute for attribute in self.attributes if attribute.name == name]
        return found[-1] if found else None

    def value(self, name):
        attribute = self.attribute(name)
        return attribute.values[0] if attribute and len(attribute.values) == 1 else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def label(self):
        return f"{self.kind} ({', '.join(self.names)})"


# LIBERTY TOKENS

TOKEN = re.compile(r"""
    (?P<blank>(?:\s|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)


def tokens(text, path):
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise VerilogError(f"{path}:{line}: comment is not closed")
            if text[position] == '"':
                raise VerilogError(f"{path}:{line}: string is not closed on its line")
            raise VerilogError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind, token = match.lastgroup, match.group()
        if kind == "string":
            found.append(("value", re.sub(r"\\\r?\n", "", token[1:-1]), line))
        elif kind == "word":
            found.append(("value", token, line))
        elif kind == "mark":
            found.append((token, token, line))
        line += token.count("\n")
        position = match.end()
    return found


# LIBERTY GROUPS

def arguments(items, index, path):
    values = []
    while True:
        kind, token, line = items[index]
        if kind == ")" and not values:
            return (), index + 1
        if kind != "value":
            break
        values.append(token)
        kind, token, line = items[index + 1]
        index += 2
        if kind == ")":
            return tuple(values), index
        if kind != ",":
            break
    raise VerilogError(f"{path}:{line}: unexpected {token!r} in a list of values")


def parse(text, path):
    items = tokens(text, path)
    end = items[-1][2] if items else 1
    items += [("end", "end of file", end)] * 4
    stack = [Group("", (), 0)]
    index = 0
    while items[index][0] != "end":
        kind, name, line = items[index]
        if kind == "}":
            if len(stack) == 1:
                raise VerilogError(f"{path}:{line}: '}}' closes no group")
            stack.pop()
            index += 1
            continue
        if kind != "value":
            raise VerilogError(f"{path}:{line}: expected an attribute or a group, found {name!r}")

        following = items[index + 1][0]
        if following == ":":
            if items[index + 2][0] != "value" or items[index + 3][0] != ";":
                raise VerilogError(f"{path}:{line}: attribute {name} needs one value and a ';'")
            stack[-1].attributes.append(Attribute(name, (items[index + 2][1],), line))
            index += 4
        elif following == "(":
            values, index = arguments(items, index + 2, path)
            if items[index][0] == "{":
                group = Group(name, values, line)
                stack[-1].groups.append(group)
                stack.append(group)
            elif items[index][0] == ";":
                stack[-1].attributes.append(Attribute(name, values, line))
            else:
                raise VerilogError(f"{path}:{line}: {name} (...) is followed by neither '{{' nor ';'")
            index += 1
        else:
            raise VerilogError(f"{path}:{line}: expected ':' or '(' after {name!r}")

    if len(stack) > 1:
        raise VerilogError(f"{path}:{stack[-1].line}: {stack[-1].label()} is not closed by the end of the file")
    return stack[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: Liberty file not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise VerilogError(f"{path}: not a text file") from None
    top = parse(text, path)
    if top.attributes or [group.kind for group in top.groups] != ["library"]:
        raise VerilogError(f"{path}: expected one library group and nothing else at the top level")
    return top.groups[0]


# FUNCTIONS
# Liberty binds ^ tighter than & and Verilog does the opposite, so every
# operand that is itself an operation is written in parentheses.

FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()])")


def translate(function, inputs, source="function"):
    return expression(function_tree(function, inputs, source))


def function_tree(function, names, source="function", kind="an input pin"):
    """Tree of a Liberty boolean expression over names: a name, 0 or 1, ('~', node), or (operator, nodes)."""
    items = []
    position = 0
    while function[position:].strip():
        match = FUNCTION_TOKEN.match(function, position)
        if not match:
            raise VerilogError(f"{source}: cannot read function {function!r} at {function[position:].strip()!r}")
        items.append(match.group(1))
        position = match.end()
    items.append(None)
    index = 0

    def take():
        nonlocal index
        index += 1
        return items[index - 1]

    def starts_operand(item):
        return item is not None and (item in "!(01" or item[0].isalpha() or item[0] == "_")

    def chain(operator, operands):
        return operands[0] if len(operands) == 1 else (operator, operands)

    def either():
        operands = [both()]
        while items[index] in ("|", "+"):
            take()
            operands.append(both())
        return chain("|", operands)

    def both():
        operands = [exclusive()]
        while items[index] in ("&", "*") or starts_operand(items[index]):
            if items[index] in ("&", "*"):
                take()
            operands.append(exclusive())
        return chain("&", operands)

    def exclusive():
        operands = [unary()]
        while items[index] == "^":
            take()
            operands.append(unary())
        return chain("^", operands)

    def unary():
        item = take()
        if item == "!":
            return ("~", unary())
        if item == "(":
            inner = either()
            if take() != ")":
                raise VerilogError(f"{source}: function {function!r} has an unclosed '('")
            return inner
        if item is None or not starts_operand(item):
            found = "its end" if item is None else repr(item)
            raise VerilogError(f"{source}: function {function!r} has no operand before {found}")
        if item in ("0", "1"):
            return int(item)
        if item not in names:
            raise VerilogError(f"{source}: function {function!r} names {item}, which is not {kind}")
        return item

    tree = either()
    if items[index] is not None:
        raise VerilogError(f"{source}: function {function!r} has an unexpected {items[index]!r}")
    return tree


def expression(node, operand=False):
    if isinstance(node, str):
        return node
    if isinstance(node, int):
        return f"1'b{node}"
    if node[0] == "~":
        return "~" + expression(node[1], True)
    text = f" {node[0]} ".join(expression(item, True) for item in node[1])
    return f"({text})" if operand else text


# TIMING

def finite(text):
    return bool(REAL.fullmatch(text)) and math.isfinite(float(text))


def axis(table, name, place, kind):
    index = table.attribute(name)
    if index is None:
        raise VerilogError(f"{place}: {kind} has no {name}")
    entries = [entry.strip() for entry in ",".join(index.values).split(",")]
    if len(entries) != TABLE_SIZE or not all(finite(entry) for entry in entries):
        raise VerilogError(f"{place}: {kind} {name} is not {TABLE_SIZE} numbers ({', '.join(entries)})")
    values = [float(entry) for entry in entries]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise VerilogError(f"{place}: {kind} {name} does not increase ({', '.join(entries)})")
    return values


def delay(timing, kind, templates, path, arc, capacitance):
    tables = timing.children(kind)
    if len(tables) != 1:
        count = "no" if not tables else len(tables)
        raise VerilogError(f"{path}:{timing.line}: {arc}: timing group with {count} {kind} tables, expected one")
    table = tables[0]
    place = f"{path}:{table.line}: {arc}"

    template = templates.get(table.names[0] if table.names else None)
    if template is None:
        raise VerilogError(f"{place}: {kind} uses template {', '.join(table.names)!r}, "
                           f"which the library does not define")
    variables = (template.value("variable_1"), template.value("variable_2"))
    if variables != TABLE_VARIABLES:
        raise VerilogError(f"{place}: {kind} template {template.names[0]} has variables {variables}, "
                           f"expected {TABLE_VARIABLES}")

    # Axes are compared at the 7 places that the characteriser writes
    slews = axis(table, "index_1", place, kind)
    loads = axis(table, "index_2", place, kind)
    if f"{slews[MID]:.7f}" != f"{SLEWS[MID]:.7f}":
        raise VerilogError(f"{place}: {kind} index_1 has {slews[MID]:.7f} ns as slew {MID + 1}, "
                           f"expected the characteriser's {SLEWS[MID]:.7f} ns")
    if f"{loads[-1]:.7f}" != f"{capacitance:.7f}":
        raise VerilogError(f"{place}: {kind} index_2 ends at {loads[-1]:.7f} pF, "
                           f"expected the output's max_capacitance {capacitance:.7f} pF")

    values = table.attribute("values")
    rows = [[entry.strip() for entry in row.split(",")] for row in values.values] if values else []
    if len(rows) != TABLE_SIZE or any(len(row) != TABLE_SIZE for row in rows):
        shape = " + ".join(str(len(row)) for row in rows) or "no"
        raise VerilogError(f"{place}: {kind} is not {TABLE_SIZE} by {TABLE_SIZE} "
                           f"({len(rows)} rows, {shape} entries)")
    for row_number, row in enumerate(rows, 1):
        for column_number, value in enumerate(row, 1):
            if not finite(value):
                raise VerilogError(f"{place}: {kind} entry {value!r} at slew {row_number}, load {column_number} "
                                   f"is not a finite number")

    row, column = SPECIFY_ENTRY
    value = rows[row][column]
    if not NUMBER.fullmatch(value):
        raise VerilogError(f"{place}: {kind} entry {value!r} is not a delay that Verilog can take as written")
    return value


def paths(cell, output, inputs, templates, path):
    name = output.names[0]
    capacitance = output.value("max_capacitance")
    if capacitance is None or not finite(capacitance):
        raise VerilogError(f"{path}:{output.line}: {cell}: output {name} has no max_capacitance that is a number")

    lines = []
    seen = set()
    for timing in output.children("timing"):
        where = f"{path}:{timing.line}: {cell}"
        pin = timing.value("related_pin")
        if pin is None:
            raise VerilogError(f"{where}: timing group without a related_pin")
        if pin not in inputs:
            raise VerilogError(f"{where}: related_pin {pin!r} of a timing group on {name} "
                               f"is not an input pin")
        # Conditional arcs (several groups from one pin, each with a when)
        # are not written, so a second group from a pin is an error
        if pin in seen:
            raise VerilogError(f"{where}: second timing group from {pin} to {name}")
        seen.add(pin)
        timing_type = timing.value("timing_type")
        if timing_type not in (None, "combinational"):
            raise VerilogError(f"{where}: timing_type {timing_type!r}, expected combinational")
        arc = f"{cell}: {pin} to {name}"
        rise = delay(timing, "cell_rise", templates, path, arc, float(capacitance))
        fall = delay(timing, "cell_fall", templates, path, arc, float(capacitance))
        lines.append(f"        ({pin} => {name}) = ({rise}, {fall});")
    if not lines:
        raise VerilogError(f"{path}:{output.line}: {cell}: output {name} has no timing groups")
    return lines


# MODULES

def module(cell, library, path):
    name = cell.names[0]
    templates = {group.names[0]: group for group in library.children("lu_table_template") if group.names}

    inputs, outputs = [], []
    for pin in cell.children("pin"):
        direction = pin.value("direction")
        if len(pin.names) != 1 or direction not in ("input", "output"):
            raise VerilogError(f"{path}:{pin.line}: {name}: {pin.label()} must be one input or output pin")
        (inputs if direction == "input" else outputs).append(pin)
    if not outputs:
        raise VerilogError(f"{path}:{cell.line}: {name} has no output pin")
    input_names = [pin.names[0] for pin in inputs]

    assigns, specify = [], []
    for output in outputs:
        function = output.attribute("function")
        if function is None:
            raise VerilogError(f"{path}:{output.line}: {name}: output {output.names[0]} has no function")
        text = translate(function.values[0], input_names, f"{path}:{function.line}: {name}")
        assigns.append(f"    assign {output.names[0]} = {text};")
        specify += paths(name, output, input_names, templates, path)

    row, column = SPECIFY_ENTRY
    ports = [f"    output {pin.names[0]}" for pin in outputs] + [f"    input  {pin}" for pin in input_names]
    lines = [
        f"// Generated by python -m wellsized.verilog from {library.names[0]}, delays at slew {row + 1}, load {column + 1}.",
        "`timescale 1ns / 1ps",
        "",
        f"module {name} (",
        ",\n".join(ports),
        "`ifdef USE_POWER_PINS",
        *(f"  , inout  {supply}" for supply in SUPPLIES),
        "`endif",
        ");",
        "",
        *assigns,
        "",
        "    specify",
        *specify,
        "    endspecify",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def write(liberty=LIBERTY, out=OUT, names=None):
    path = Path(liberty)
    library = read(path)
    cells = {}
    for cell in library.children("cell"):
        if len(cell.names) != 1:
            raise VerilogError(f"{path}:{cell.line}: {cell.label()} must name one cell")
        cells[cell.names[0]] = cell
    if not cells:
        raise VerilogError(f"{path}: no cell groups")
    unknown = [name for name in names or () if name not in cells]
    if unknown:
        raise VerilogError(f"{path}: no cell {', '.join(unknown)} (cells: {', '.join(cells)})")

    # Every module is built before any file is written, to avoid leaving a
    # partial set behind after an error
    texts = {name: module(cells[name], library, path) for name in names or cells}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        target = out / f"{name}.v"
        target.write_text(text)
        written.append(target)
    return written


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m wellsized.verilog",
                                     description="Verilog models with specify path delays from a Liberty file.")
    parser.add_argument("--lib", default=str(LIBERTY),
                        help="Liberty file (default lib/wellsized__tt_025C_1v80.lib)")
    parser.add_argument("--out", default=str(OUT), help="folder for CELL.v (default build/verilog)")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="default every cell in the Liberty file")
    options = parser.parse_args(arguments)

    try:
        written = write(options.lib, options.out, options.cells)
    except VerilogError as error:
        raise SystemExit(f"wellsized.verilog: {error}") from None
    for target in written:
        print(target)


if __name__ == "__main__":
    sys.exit(main())
