import re
from dataclasses import dataclass, field

KINDS = ("input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
STATEMENT = re.compile(r"[^;]*;", re.S)
DECLARATION = re.compile(rf"({'|'.join(KINDS)})\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
                         rf"({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)\s*;", re.S)
ASSIGN = re.compile(r"assign\s+(.*?)\s*=\s*(.*?)\s*;", re.S)
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*(?:\[[^\]]*\]\s*)?\((.*)\)\s*", re.S)
CONNECTION = re.compile(r"\.\s*([A-Za-z_][\w$]*)\s*\(\s*([^()]*?)\s*\)", re.S)


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    master: str
    name: str
    master_span: tuple
    statement_span: tuple
    pins: dict = field(default_factory=dict)   # pin -> (net text, start, end)


@dataclass
class Declaration:
    kind: str
    names: tuple
    bits: tuple                                 # (high, low), or None for a scalar


@dataclass
class Assign:
    target: str
    source: str
    span: tuple


@dataclass
class Module:
    name: str
    ports: list
    declarations: list
    instances: list
    assigns: list


def masked(text):
    """The text with comments and attributes blanked, so that offsets stay those of the text."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group())
    return re.sub(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", blank, text, flags=re.S)


def read(text, path="netlist"):
    """One flat structural Verilog module: ports, declarations, instances and assigns, with offsets in text."""
    hidden = masked(text)
    modules = list(re.finditer(r"\bmodule\b(.*?)\bendmodule\b", hidden, flags=re.S))
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules, where one is expected")
    module = modules[0]
    if (hidden[:module.start()] + hidden[module.end():]).strip():
        raise NetlistError(f"{path}: text outside the module")
    statements = list(STATEMENT.finditer(hidden, module.start(1), module.end(1)))
    if not statements or hidden[statements[-1].end():module.end(1)].strip():
        raise NetlistError(f"{path}: statement without ';' before endmodule")
    header = re.fullmatch(rf"\s*({IDENTIFIER})\s*(?:\((.*)\))?\s*;", statements[0].group(), flags=re.S)
    if not header:
        raise NetlistError(f"{path}: cannot read the module header")
    ports = [port.strip() for port in (header.group(2) or "").split(",") if port.strip()]

    declarations, instances, assigns, names = [], [], [], set()
    for statement in statements[1:]:
        body = statement.group().strip()
        if body == ";":
            continue
        first = statement.start() + len(statement.group()) - len(statement.group().lstrip())
        words = body.split(None, 1)

        if words[0] == "module":
            raise NetlistError(f"{path}: a module begins inside module {header.group(1)}")

        # DECLARATIONS AND ASSIGNS
        if words[0] in KINDS:
            declared = DECLARATION.fullmatch(body)
            if not declared:
                raise NetlistError(f"{path}: cannot read the declaration {' '.join(body.split())[:60]!r}")
            kind, high, low, listed = declared.groups()
            bits = None if high is None else (int(high), int(low))
            declarations.append(Declaration(kind, tuple(re.split(r"\s*,\s*", listed.strip())), bits))
            continue
        if words[0] == "assign":
            assigned = ASSIGN.fullmatch(body)
            if not assigned or not assigned.group(1) or not assigned.group(2):
                raise NetlistError(f"{path}: cannot read the assign {' '.join(body.split())[:60]!r}")
            assigns.append(Assign(assigned.group(1), assigned.group(2), (first, statement.end())))
            continue

        # INSTANCES
        match = INSTANCE.fullmatch(hidden, first, statement.end() - 1)
        if not match:
            raise NetlistError(f"{path}: cannot read the statement {body[:60]!r}")
        name = match.group(2).lstrip("\\")
        if name in names:
            raise NetlistError(f"{path}: two instances named {name}")
        names.add(name)
        instance = Instance(match.group(1).lstrip("\\"), name, match.span(1), (first, statement.end()))
        for pin in CONNECTION.finditer(hidden, match.start(3), match.end(3)):
            if pin.group(1) in instance.pins:
                raise NetlistError(f"{path}: instance {name} connects {pin.group(1)} twice")
            instance.pins[pin.group(1)] = (pin.group(2), pin.start(2), pin.end(2))
        if CONNECTION.sub("", match.group(3)).replace(",", "").strip():
            raise NetlistError(f"{path}: instance {name} has a connection that is not by name")
        instances.append(instance)
    if not instances:
        raise NetlistError(f"{path}: no cell instance")
    return Module(header.group(1), ports, declarations, instances, assigns)
