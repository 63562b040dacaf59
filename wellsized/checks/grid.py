import argparse
import json
import os
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import gdstk

from .. import build, gds, generate, grids, rules

KIT_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")   # under $PDK_ROOT
TECH_LEF = Path("platforms/sky130hd/lef/sky130_fd_sc_hd.tlef")                 # under $FLOW_HOME
LANDING_VIA = "L1M1_PR"


class CheckError(ValueError):
    pass


# LEF READER
@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"             # the LEF default when USE is absent
    direction: str = ""
    rects: list = field(default_factory=list)   # (layer, x0, y0, x1, y1, line), values in um


@dataclass
class Macro:
    name: str
    size: tuple = None              # (width, height, line), in um
    origin: tuple = None            # (x, y, line)
    site: str = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


HEADER = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE"}
MACRO_STATEMENTS = {"CLASS", "FOREIGN", "SYMMETRY"}
ANTENNA = {"ANTENNAGATEAREA", "ANTENNADIFFAREA"}


def _numbers(tokens, count, where):
    if len(tokens) != count + 2 or tokens[-1] != ";":
        raise CheckError(f"{where}: expected {tokens[0]} with {count} value(s) and a closing ';'")
    try:
        values = tuple(Decimal(token) for token in tokens[1:-1])
    except InvalidOperation:
        values = ()
    if len(values) != count or not all(value.is_finite() for value in values):
        raise CheckError(f"{where}: {tokens[0]} values must be numbers")
    return values


def _word(tokens, where):
    if len(tokens) != 3 or tokens[-1] != ";":
        raise CheckError(f"{where}: expected {tokens[0]} NAME ;")
    return tokens[1]


def _read_lines(path, missing, unreadable):
    if not path.is_file():
        raise CheckError(f"{path}: {missing} not found")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read {unreadable} ({error})") from None


def read_lef(path):
    """Macros of a LEF file, for the subset of LEF the generator writes."""
    path = Path(path)
    lines = _read_lines(path, "LEF file", "LEF")

    macros = {}
    macro = pin = None
    block = None                    # None, "PORT" or "OBS"
    layer = None
    ended = False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        tokens = text.split()
        keyword = tokens[0]
        if ended:
            raise CheckError(f"{where}: text after END LIBRARY")

        # OUTSIDE A MACRO
        if macro is None:
            if keyword in HEADER and tokens[-1] == ";":
                continue
            if keyword == "MACRO" and len(tokens) == 2:
                macro = Macro(tokens[1])
                if macro.name in macros:
                    raise CheckError(f"{where}: MACRO {macro.name} is defined twice")
                continue
            if tokens == ["END", "LIBRARY"]:
                ended = True
                continue
            raise CheckError(f"{where}: cannot parse '{text}' outside a MACRO")

        # PORT AND OBS GEOMETRY
        if block is not None:
            if keyword == "LAYER":
                layer = _word(tokens, where)
            elif keyword == "RECT":
                if layer is None:
                    raise CheckError(f"{where}: RECT before any LAYER")
                rect = (layer, *_numbers(tokens, 4, where), number)
                (pin.rects if block == "PORT" else macro.obstructions).append(rect)
            elif tokens == ["END"]:
                block = layer = None
            else:
                raise CheckError(f"{where}: cannot parse '{text}' inside {block} of MACRO {macro.name}")
            continue

        # PIN STATEMENTS
        if pin is not None:
            if keyword in ANTENNA:
                _numbers(tokens, 1, where)
            elif keyword == "SHAPE":
                _word(tokens, where)
            elif keyword == "DIRECTION":
                pin.direction = _word(tokens, where)
            elif keyword == "USE":
                pin.use = _word(tokens, where)
            elif tokens == ["PORT"]:
                block = "PORT"
            elif keyword == "END" and len(tokens) == 2:
                if tokens[1] != pin.name:
                    raise CheckError(f"{where}: END {tokens[1]} closes PIN {pin.name}")
                macro.pins[pin.name] = pin
                pin = None
            else:
                raise CheckError(f"{where}: cannot parse '{text}' inside PIN {pin.name} of MACRO {macro.name}")
            continue

        # MACRO STATEMENTS
        if keyword in MACRO_STATEMENTS and tokens[-1] == ";" and len(tokens) >= 3:
            continue
        if keyword == "SIZE" and len(tokens) == 5 and tokens[2] == "BY" and tokens[4] == ";":
            width, height = _numbers([keyword, tokens[1], tokens[3], ";"], 2, where)
            macro.size = (width, height, number)
        elif keyword == "ORIGIN":
            macro.origin = (*_numbers(tokens, 2, where), number)
        elif keyword == "SITE":
            macro.site = _word(tokens, where)
        elif keyword == "PIN" and len(tokens) == 2:
            if tokens[1] in macro.pins:
                raise CheckError(f"{where}: PIN {tokens[1]} is defined twice in MACRO {macro.name}")
            pin = Pin(tokens[1])
        elif tokens == ["OBS"]:
            block = "OBS"
        elif keyword == "END" and len(tokens) == 2:
            if tokens[1] != macro.name:
                raise CheckError(f"{where}: END {tokens[1]} closes MACRO {macro.name}")
            macros[macro.name] = macro
            macro = None
        else:
            raise CheckError(f"{where}: cannot parse '{text}' inside MACRO {macro.name}")

    if macro is not None:
        raise CheckError(f"{path}: file ends inside MACRO {macro.name}")
    return macros


# GDS READER
def read_gds(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: GDS file not found")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:  # gdstk raises bare RuntimeError or OSError on a damaged stream
        raise CheckError(f"{path}: cannot read GDS ({error})") from None
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise CheckError(f"{path}: top cell {name} is missing")


# GRID ARITHMETIC
class Units:
    """Converts um to database units, and records every value off the kit grid."""

    def __init__(self, table, errors):
        self.grid = rules.nm(table, "kit", "grid")
        self.errors = errors

    def on_grid(self, value):
        exact = Decimal(str(value)) * rules.NM
        units = int(exact.to_integral_value())
        # GDS coordinates arrive as floats, so allow far less than a database unit of noise
        return abs(exact - units) <= Decimal("0.001") and units % self.grid == 0

    def nm(self, value, what):
        if not self.on_grid(value):
            self.errors.append(f"{what}: {float(value):.4f} um is off the {self.grid / rules.NM:.3f} um grid")
        return int((Decimal(str(value)) * rules.NM).to_integral_value())


def _um(value):
    return f"{value / rules.NM:.3f}"


def _position(value):
    """A coordinate in um, to the picometre where the nm are not whole."""
    whole, fraction = f"{value:.6f}".split(".")
    return f"{whole}.{fraction.rstrip('0').ljust(3, '0')}"


def _box(box):
    return " ".join(_um(value) for value in box)


# STATED WIDTH
def stated_sites(table, name):
    """Site count of one cell from the rule table's [sites]."""
    where = table.get("_path", rules.RULES)
    sites = table.get("sites")
    if not isinstance(sites, dict):
        raise CheckError(f"{where}: the rule table has no [sites] table, so no site count is stated for {name}")
    if name not in sites:
        raise CheckError(f"{where}: [sites] states no site count for {name}")
    count = sites[name]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        shown = json.dumps(count, default=str)
        raise CheckError(f"{where}: [sites] {name} = {shown} is not a whole number of at least 1")
    return count


def built_macro(lef_path, name):
    macro = read_lef(lef_path).get(name)
    if macro is None:
        raise CheckError(f"{lef_path}: MACRO {name} is missing")
    if macro.size is None:
        raise CheckError(f"{lef_path}: MACRO {name} has no SIZE")
    return macro


# CELL CHECK
def check_cell(gds_path, lef_path, table, via):
    """Grid errors of one built cell.

    Raises CheckError when a file is missing or unreadable, or when the rule table states no site count
    for the cell. via is the met1 pad of the router's li1 via, (x0, y0, x1, y1) about its centre in
    database units.
    """
    gds_path, lef_path = Path(gds_path), Path(lef_path)
    name = gds_path.stem
    stated = stated_sites(table, name)
    macro = built_macro(lef_path, name)
    top = read_gds(gds_path, name)

    errors = []
    units = Units(table, errors)
    site = rules.nm(table, "template", "site")
    height = rules.nm(table, "template", "height")
    rail = rules.nm(table, "template", "rail_width")
    placement = grids.placement(table)
    li1_tracks = grids.li1(table)
    met1 = rules.layer(table, "met1")
    boundary_layer = rules.layer(table, "prboundary")

    # TEMPLATE ORIGINS
    # The cell is flat. Each template shape carries its template and origin as a GDS property.
    for reference in top.references:
        target = reference.cell.name if isinstance(reference.cell, gdstk.Cell) else reference.cell
        errors.append(f"{gds_path}: top cell {name} references cell {target}; a cell must be flat")
    origins = {}
    for polygon in top.polygons:
        value = polygon.get_gds_property(gds.TEMPLATE_PROPERTY)
        if value is None:
            continue
        # GDS pads a string of odd length with a NUL
        value = value.rstrip("\0")
        words = value.split()
        try:
            target, x, y = words[0], int(words[1]), int(words[2])
        except (IndexError, ValueError):
            errors.append(f"{gds_path}: template property '{value}' is not TEMPLATE X Y")
            continue
        if len(words) != 3:
            errors.append(f"{gds_path}: template property '{value}' is not TEMPLATE X Y")
            continue
        origins.setdefault((target, x, y), None)
    if not origins:
        errors.append(f"{gds_path}: top cell {name} holds no template shapes")
    for target, x, y in origins:
        if not grids.on_grid(placement, x, y):
            errors.append(f"{gds_path}: origin of {target} at ({_um(x)}, {_um(y)}) is off the placement grid "
                          f"(site {_um(site)}, row {_um(height)})")

    # OUTLINE
    width_um, height_um, line = macro.size
    width = units.nm(width_um, f"{lef_path}:{line}: SIZE width")
    size_height = units.nm(height_um, f"{lef_path}:{line}: SIZE height")
    if width <= 0 or width % site:
        errors.append(f"{lef_path}:{line}: width {_um(width)} is not a whole number of "
                      f"{_um(site)} um sites")
    elif width != stated * site:
        errors.append(f"{lef_path}:{line}: width {_um(width)} um is {width // site} sites, but [sites] of "
                      f"{table['_path']} states {stated} for {name}")
    if size_height != height:
        errors.append(f"{lef_path}:{line}: height {_um(size_height)} is not the row height {_um(height)}")
    if macro.site != rules.value(table, "template", "site_name"):
        errors.append(f"{lef_path}: MACRO {name} has SITE {macro.site}, expected "
                      f"{rules.value(table, 'template', 'site_name')}")
    if macro.origin is not None and any(macro.origin[:2]):
        errors.append(f"{lef_path}:{macro.origin[2]}: ORIGIN must be 0 0, as the cell is drawn "
                      f"from its lower-left corner")
    boundaries = top.get_polygons(depth=0, layer=boundary_layer[0], datatype=boundary_layer[1])
    if len(boundaries) != 1:
        errors.append(f"{gds_path}: top cell has {len(boundaries)} prBoundary polygons on "
                      f"{boundary_layer[0]}/{boundary_layer[1]}, expected exactly one")
    else:
        box = _rectangle(boundaries[0], units, f"{gds_path}: prBoundary")
        if box is None:
            errors.append(f"{gds_path}: prBoundary is not a rectangle")
        elif box != (0, 0, width, size_height):
            errors.append(f"{gds_path}: prBoundary {_box(box)} differs from the LEF SIZE "
                          f"{_um(width)} BY {_um(size_height)}")

    # SIGNAL PINS
    # Every pin needs one LEF rectangle centred on an li1 track crossing where the router's via keeps
    # met1 spacing from every met1 RECT and OBS of the LEF. The GDS is not read here, because signoff
    # holds the LEF true of the layout. An li1 obstruction that touches a pin is part of its net left
    # out of the port.
    lef_metal = [tuple(units.nm(value, f"{lef_path}:{line}: met1 RECT") for value in values)
                 for pin in macro.pins.values() for layer, *values, line in pin.rects if layer == "met1"]
    lef_metal += [tuple(units.nm(value, f"{lef_path}:{line}: met1 OBS") for value in values)
                  for layer, *values, line in macro.obstructions if layer == "met1"]
    li1_obstructions = [(tuple(units.nm(value, f"{lef_path}:{line}: li1 OBS") for value in values), line)
                        for layer, *values, line in macro.obstructions if layer == "li1"]
    for pin in macro.pins.values():
        if pin.use != "SIGNAL":
            continue
        shapes = [rect for rect in pin.rects if rect[0] == "li1"]
        if not shapes:
            errors.append(f"{lef_path}: signal pin {pin.name} has no li1 RECT")
            continue
        boxes = [tuple(units.nm(value, f"{lef_path}:{line}: pin {pin.name} RECT") for value in values)
                 for _, *values, line in shapes]
        error = _landing_error(boxes, lef_metal, via, li1_tracks, table)
        if error:
            errors.append(f"{lef_path}: pin {pin.name} {error}")
        for obstruction, line in li1_obstructions:
            if any(_touch(obstruction, box) for box in boxes):
                errors.append(f"{lef_path}:{line}: li1 OBS {_box(obstruction)} touches pin {pin.name}, "
                              f"so part of its net is left out of its port")

    # RAILS
    half = rail // 2
    metal = top.get_polygons(depth=0, layer=met1[0], datatype=met1[1])
    for pin_name, centre in (("VGND", 0), ("VPWR", height)):
        expected = (0, centre - half, width, centre + half)
        pin = macro.pins.get(pin_name)
        if pin is None:
            errors.append(f"{lef_path}: MACRO {name} has no {pin_name} pin")
        else:
            shapes = [rect for rect in pin.rects if rect[0] == "met1"]
            boxes = [(tuple(units.nm(value, f"{lef_path}:{line}: {pin_name} RECT") for value in values), line)
                     for _, *values, line in shapes]
            if len(boxes) != 1:
                errors.append(f"{lef_path}: {pin_name} has {len(boxes)} met1 RECTs, expected one rail")
            for box, line in boxes:
                if box != expected:
                    errors.append(f"{lef_path}:{line}: {pin_name} rail {_box(box)} is not the "
                                  f"{_um(rail)} um rail {_box(expected)}")
        drawn = _rail_cover(metal, expected, units, f"{gds_path}: {pin_name} met1")
        if drawn:
            errors.append(f"{gds_path}: {pin_name} {drawn}, expected met1 covering exactly {_box(expected)}")

    # LABELS
    # The DRC deck reads no text, while Magic rescales its internal grid on reading one label off
    # the manufacturing grid. Every label of the cell is held to the grid, whatever its layer.
    for label in top.labels:
        x, y = label.origin
        if not (units.on_grid(x) and units.on_grid(y)):
            errors.append(f"{gds_path}: label {label.text} on {label.layer}/{label.texttype} at "
                          f"({_position(x)}, {_position(y)}) is off the {_um(units.grid)} um grid")
    return errors


def _landing_error(boxes, metal, via, tracks, table):
    """None where one box is centred on a track crossing with a clear landing, else what is wrong."""
    space = rules.nm(table, "rules", "met1_space")
    on_track = [box for box in boxes if _on_crossing(tracks, box)]
    if not on_track:
        return f"has no rectangle centred on an li1 track crossing (first at {_box(boxes[0])})"
    for box in on_track:
        x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        pad = (x + via[0], y + via[1], x + via[2], y + via[3])
        if all(_gap(pad, other) >= space for other in metal):
            return None
    return (f"has no clear landing: the via's met1 pad on each track crossing it covers "
            f"{', '.join(_centre(box) for box in on_track)} comes within {_um(space)} um of met1")


def _gap(a, b):
    """Edge-to-edge distance of two boxes, or -1 where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    if dx > 0 and dy > 0:
        return (dx * dx + dy * dy) ** 0.5
    if dx > 0 or dy > 0:
        return max(dx, dy)
    return -1


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _on_crossing(tracks, box):
    x0, y0, x1, y1 = box
    if (x0 + x1) % 2 or (y0 + y1) % 2:
        return False
    return grids.on_grid(tracks, (x0 + x1) // 2, (y0 + y1) // 2)


def _centre(box):
    x0, y0, x1, y1 = box
    return f"({(x0 + x1) / 2 / rules.NM:.4f}, {(y0 + y1) / 2 / rules.NM:.4f})"


def _rectangle(polygon, units, what):
    points = [(units.nm(x, what), units.nm(y, what)) for x, y in polygon.points]
    xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
    if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
        return None
    return (xs[0], ys[0], xs[1], ys[1])


def _rail_cover(polygons, box, units, what):
    """None when the met1 overlapping the rail box is exactly that box, else what is drawn."""
    x0, y0, x1, y1 = (value / rules.NM for value in box)
    touching = []
    for polygon in polygons:
        (px0, py0), (px1, py1) = polygon.bounding_box()
        if px0 < x1 and px1 > x0 and py0 < y1 and py1 > y0:
            for value in polygon.points.flatten():
                units.nm(value, what)
            touching.append(polygon)
    if not touching:
        return "rail has no met1 in the top cell"
    rectangle = gdstk.rectangle((x0, y0), (x1, y1))
    extra = gdstk.boolean(touching, rectangle, "not", precision=1e-4)
    missing = gdstk.boolean(rectangle, touching, "not", precision=1e-4)
    extra = [shape for shape in extra if shape.area() > 1e-8]
    missing = [shape for shape in missing if shape.area() > 1e-8]
    if not extra and not missing:
        return None
    lower = [min(p.bounding_box()[0][i] for p in touching) for i in (0, 1)]
    upper = [max(p.bounding_box()[1][i] for p in touching) for i in (0, 1)]
    gaps = " and leaves part of the rail uncovered" if missing else ""
    return f"rail met1 spans {lower[0]:.3f} {lower[1]:.3f} {upper[0]:.3f} {upper[1]:.3f}{gaps}"


# KIT WIDTH
class KitLef:
    """Macro widths of the kit LEF, read from each macro's SIZE only."""

    def __init__(self, path):
        self.path = Path(path)
        self.lines = _read_lines(self.path, "kit LEF", "kit LEF")
        self.starts = {}
        for index, line in enumerate(self.lines):
            tokens = line.split("#", 1)[0].split()
            if len(tokens) == 2 and tokens[0] == "MACRO":
                self.starts.setdefault(tokens[1], []).append(index)

    def width(self, name):
        """Width of one macro in database units."""
        starts = self.starts.get(name, [])
        if not starts:
            raise CheckError(f"{self.path}: kit LEF has no MACRO {name}")
        if len(starts) > 1:
            raise CheckError(f"{self.path}: MACRO {name} is defined {len(starts)} times")
        for index in range(starts[0] + 1, len(self.lines)):
            where = f"{self.path}:{index + 1}"
            tokens = self.lines[index].split("#", 1)[0].split()
            if tokens == ["END", name]:
                break
            if tokens[:1] == ["MACRO"]:
                raise CheckError(f"{where}: MACRO {name} has no END before the next MACRO")
            if tokens[:1] == ["SIZE"]:
                if len(tokens) != 5 or tokens[2] != "BY":
                    raise CheckError(f"{where}: expected SIZE WIDTH BY HEIGHT ;")
                width, _ = _numbers(["SIZE", tokens[1], tokens[3], tokens[4]], 2, where)
                if width <= 0:
                    raise CheckError(f"{where}: SIZE width of {name} must be positive")
                return width * rules.NM
        else:
            raise CheckError(f"{self.path}: file ends inside MACRO {name}")
        raise CheckError(f"{self.path}: MACRO {name} has no SIZE")


def under_root(variable, relative, what, option=None, flag=None):
    """A file below the folder an environment variable names, unless an option gives it."""
    if option is not None:
        return option
    root = os.environ.get(variable, "")
    if not root:
        hint = f"; set it or give {flag}" if flag else ""
        raise CheckError(f"{variable} is not set, so the {what} cannot be found{hint}")
    return Path(root) / relative


def kit_lef_path(option):
    return under_root("PDK_ROOT", KIT_LEF, "kit LEF", option, "--kit-lef")


# TECHNOLOGY LEF
def read_via_pad(path, name=LANDING_VIA):
    """The met1 RECT of one fixed VIA of a technology LEF, about its centre in database units."""
    path = Path(path)
    lines = _read_lines(path, "technology LEF", "technology LEF")
    inside = found = False
    layer = None
    pads = []
    for number, line in enumerate(lines, 1):
        tokens = line.split("#", 1)[0].split()
        if not tokens:
            continue
        if tokens[0] == "VIA" and len(tokens) >= 2:
            inside = tokens[1] == name
            found = found or inside
            continue
        if not inside:
            continue
        if tokens == ["END", name]:
            break
        if tokens[0] == "LAYER":
            layer = _word(tokens, f"{path}:{number}")
        elif tokens[0] == "RECT" and layer == "met1":
            pads.append(tuple(int(value * rules.NM) for value in _numbers(tokens, 4, f"{path}:{number}")))
    else:
        if not found:
            raise CheckError(f"{path}: technology LEF has no VIA {name}")
        raise CheckError(f"{path}: file ends inside VIA {name}")
    if len(pads) != 1:
        raise CheckError(f"{path}: VIA {name} has {len(pads)} met1 RECTs, expected one")
    return pads[0]


def tech_lef_path(option):
    return under_root("FLOW_HOME", TECH_LEF, "technology LEF", option, "--tech-lef")


def kit_cell(name):
    cell = build.load_cell(name)
    kit = getattr(cell, "kit", "")
    if not isinstance(kit, str) or not kit.strip():
        generator = rules.ROOT / "cells" / name / f"{name}.py"
        raise CheckError(f"{generator}: cell {name} names no kit cell in its Cell field kit")
    return kit.strip()


def kit_line(lef_path, name, kit, kit_width, site):
    """Sites of one built cell beside those of its kit cell, for information."""
    width = built_macro(lef_path, name).size[0] * rules.NM
    return f"{name} {_sites(width, site)}, kit cell {kit} {_sites(kit_width, site)}"


def _sites(width, site):
    count = width / site
    return f"{int(count)} sites" if count == int(count) else f"{count:.2f} sites"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wellsized.checks.grid",
                                     description="Grid check of built cells.")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.add_argument("--rules", type=Path, default=rules.RULES, help="rule table")
    parser.add_argument("--kit-lef", type=Path, help=f"kit LEF (default $PDK_ROOT/{KIT_LEF})")
    parser.add_argument("--tech-lef", type=Path, help=f"technology LEF (default $FLOW_HOME/{TECH_LEF})")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    try:
        table = rules.load(args.rules)
        kit_lef = KitLef(kit_lef_path(args.kit_lef))
        via = read_via_pad(tech_lef_path(args.tech_lef))
        site = rules.nm(table, "template", "site")
        errors, widths = [], []
        for cell in args.cells:
            gds_path, lef_path = args.build / "gds" / f"{cell}.gds", args.build / "lef" / f"{cell}.lef"
            errors += check_cell(gds_path, lef_path, table, via)
            kit = kit_cell(cell)
            widths.append(kit_line(lef_path, cell, kit, kit_lef.width(kit), site))
    except (CheckError, rules.RuleError, generate.GenerateError) as error:
        print(f"grid check: {error}", file=sys.stderr)
        return 2

    for line in widths:
        print(line)
    for error in errors:
        print(error, file=sys.stderr)
    print(f"errors = {len(errors)}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
