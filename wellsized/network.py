import itertools
import re
from dataclasses import dataclass, field


FIXED_PINS = ("Y", "VPWR", "VGND", "VPB", "VNB")


class NetworkError(ValueError):
    pass


@dataclass
class Node:
    kind: str                       # "device", "series" or "parallel"
    name: str = ""
    children: list = field(default_factory=list)

    def inputs(self):
        if self.kind == "device":
            return [self.name]
        return [name for child in self.children for name in child.inputs()]

    def longest(self):
        if self.kind == "device":
            return 1
        lengths = [child.longest() for child in self.children]
        return sum(lengths) if self.kind == "series" else max(lengths)

    def dual(self):
        if self.kind == "device":
            return Node("device", self.name)
        kind = "parallel" if self.kind == "series" else "series"
        return Node(kind, children=[child.dual() for child in self.children])

    def text(self):
        if self.kind == "device":
            return self.name
        joiner = " & " if self.kind == "series" else " | "
        return "(" + joiner.join(child.text() for child in self.children) + ")"


@dataclass
class Device:
    gate: str
    kind: str                       # "nfet" or "pfet"
    ends: tuple                     # (net nearer the rail, net nearer the output)
    depth: int                      # longest series path through the device


# PARSER
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif symbol and not symbol.isspace():
            tokens.append(("symbol", symbol))
    return tokens


def parse(expression, inputs=None):
    """Parse a pull-down expression of & (series) and | (parallel)."""
    if not isinstance(expression, str) or not expression.strip():
        raise NetworkError("empty pull-down expression")
    tokens = _tokens(expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", "")

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def operand():
        kind, value = take()
        if kind == "name":
            return Node("device", value)
        if value == "(":
            node = chain()
            if take() != ("symbol", ")"):
                raise NetworkError(f"unbalanced parentheses in '{expression}'")
            return node
        if value in "!~^":
            raise NetworkError(
                f"'{expression}' is not a series-parallel expression: "
                f"'{value}' has no place in a single complementary network")
        raise NetworkError(f"unexpected '{value or 'end'}' in '{expression}'")

    def chain():
        first = operand()
        children, operator = [first], None
        while peek() in (("symbol", "&"), ("symbol", "|")):
            symbol = take()[1]
            if operator and symbol != operator:
                raise NetworkError(
                    f"'{expression}' mixes & and | without parentheses")
            operator = symbol
            children.append(operand())
        if operator is None:
            return first
        kind = "series" if operator == "&" else "parallel"
        flat = []
        for child in children:
            flat.extend(child.children if child.kind == kind else [child])
        return Node(kind, children=flat)

    tree = chain()
    if position != len(tokens):
        kind, value = peek()
        if value in "!~^":
            raise NetworkError(
                f"'{expression}' is not a series-parallel expression: "
                f"'{value}' has no place in a single complementary network")
        raise NetworkError(f"unexpected '{value}' in '{expression}'")

    names = tree.inputs()
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetworkError(
            f"'{expression}' is not a series-parallel network of one device "
            f"per input: {', '.join(repeated)} appears more than once")
    if inputs is not None:
        unknown = [name for name in names if name not in inputs]
        if unknown:
            raise NetworkError(
                f"unknown input {', '.join(unknown)} in '{expression}'; "
                f"the cell's inputs are {', '.join(inputs)}")
        missing = [name for name in inputs if name not in names]
        if missing:
            raise NetworkError(
                f"input {', '.join(missing)} is not used in '{expression}'")
    return tree


# NETWORK GRAPHS
def _depths(node, extra, out):
    if node.kind == "device":
        out[node.name] = 1 + extra
        return
    lengths = [child.longest() for child in node.children]
    for index, child in enumerate(node.children):
        more = sum(lengths) - lengths[index] if node.kind == "series" else 0
        _depths(child, extra + more, out)


def _wire(node, rail_net, out_net, prefix, counter, out):
    """Series children run from the rail (first) to the output (last)."""
    if node.kind == "device":
        out[node.name] = (rail_net, out_net)
        return
    if node.kind == "parallel":
        for child in node.children:
            _wire(child, rail_net, out_net, prefix, counter, out)
        return
    nets = [rail_net]
    for _ in node.children[:-1]:
        nets.append(f"{prefix}{next(counter)}")
    nets.append(out_net)
    for index, child in enumerate(node.children):
        _wire(child, nets[index], nets[index + 1], prefix, counter, out)


@dataclass
class Network:
    kind: str
    tree: Node
    devices: dict                   # gate name -> Device

    def nets(self):
        return sorted({net for device in self.devices.values() for net in device.ends})


@dataclass
class Gate:
    name: str
    inputs: list
    pull_down: Node
    nmos: Network
    pmos: Network

    def function(self):
        """Liberty-style function of the output."""
        return "!" + _function_text(self.pull_down)

    def evaluate(self, values):
        return not _evaluate(self.pull_down, values)

    def truth_table(self):
        rows = []
        for bits in itertools.product([0, 1], repeat=len(self.inputs)):
            values = dict(zip(self.inputs, bits))
            rows.append((values, int(self.evaluate(values))))
        return rows


def _function_text(node):
    if node.kind == "device":
        return node.name
    joiner = "&" if node.kind == "series" else "|"
    return "(" + joiner.join(_function_text(child) for child in node.children) + ")"


def _evaluate(node, values):
    if node.kind == "device":
        return bool(values[node.name])
    results = [_evaluate(child, values) for child in node.children]
    return all(results) if node.kind == "series" else any(results)


def _network(kind, tree, rail, prefix):
    depths, ends = {}, {}
    _depths(tree, 0, depths)
    _wire(tree, rail, "Y", prefix, itertools.count(1), ends)
    devices = {name: Device(name, kind, ends[name], depths[name]) for name in tree.inputs()}
    return Network(kind, tree, devices)


def build(name, inputs, pull_down):
    # Compare without case, because SPICE netlists ignore it.
    taken = [pin for pin in inputs if pin.upper() in FIXED_PINS]
    if taken:
        raise NetworkError(
            f"{name}: input {', '.join(taken)} takes the name of a fixed pin "
            f"({', '.join(FIXED_PINS)})")
    tree = parse(pull_down, inputs)
    nmos = _network("nfet", tree, "VGND", "n")
    pmos = _network("pfet", tree.dual(), "VPWR", "p")
    return Gate(name, list(inputs), tree, nmos, pmos)
