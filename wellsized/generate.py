import itertools
import math
from dataclasses import dataclass, field

import laygo2
from laygo2.object.physical import Pin, Rect, Text

from . import grids, network, rules, templates


class GenerateError(ValueError):
    pass


class RouteError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    inputs: list
    pull_down: str
    order: list
    sizes: dict = field(default_factory=dict)   # gate -> {"nfet": (fingers, um), "pfet": ...}
    kit: str = ""                               # nearest sky130_fd_sc_hd cell


@dataclass
class Layout:
    cell: Cell
    gate: network.Gate
    design: object                  # laygo2 Design
    width: int
    height: int
    pins: dict                      # name -> {"layer", "rects", "direction", "use"}
    obstructions: list              # (layer, x0, y0, x1, y1)
    stacks: list                    # (template cell name, origin)
    devices: list                   # (kind, gate, fingers, finger width)
    antenna: dict                   # pin -> ("gate" | "diff", um2)
    sequences: dict                 # "nfet" / "pfet" -> source/drain nets along the strip
    gate_x: list                    # gate centres, left to right


@dataclass
class Shape:
    layer: str
    box: tuple                      # x0, y0, x1, y1 in database units
    net: str = None
    pin: bool = False               # the LEF pin rectangle of its net


# SIZING
def device_size(table, kind, depth):
    sizing = table.get("sizing")
    if not sizing:
        raise GenerateError(f"{table['_path']}: section [sizing] is missing; run python -m wellsized.sizing")
    key = f"{kind}_depth{depth}"
    if key not in sizing:
        raise GenerateError(f"{table['_path']}: [sizing] {key} is missing")
    entry = sizing[key]
    try:
        fingers, width = int(entry["fingers"]), float(entry["width"])
    except (KeyError, TypeError, ValueError):
        raise GenerateError(f"{table['_path']}: [sizing] {key} needs width and fingers") from None
    return fingers, width / fingers


def _sizes(table, cell, gate):
    sizes = {}
    w_min = rules.nm(table, "device", "w_min")
    for name in cell.inputs:
        for kind, net in (("nfet", gate.nmos), ("pfet", gate.pmos)):
            fingers, finger = cell.sizes.get(name, {}).get(kind) or device_size(table, kind, net.devices[name].depth)
            finger_nm = rules.to_nm(table, finger, f"{cell.name} {kind} {name} finger")
            if finger_nm < w_min:
                raise GenerateError(
                    f"{cell.name}: {kind} {name} finger of {finger:.3f} um is under "
                    f"{w_min / rules.NM:.2f} um, the narrowest width the combined models bin")
            limit = rules.nm(table, "device", f"{kind}_finger_max")
            if finger_nm > limit:
                raise GenerateError(
                    f"{cell.name}: {kind} {name} finger of {finger:.3f} um is over "
                    f"{limit / rules.NM:.3f} um, the widest that fits between the rail and the contact row")
            sizes[name, kind] = (fingers, finger_nm)
        if sizes[name, "nfet"][0] != sizes[name, "pfet"][0]:
            raise GenerateError(
                f"{cell.name}: input {name} has {sizes[name, 'nfet'][0]} NMOS and "
                f"{sizes[name, 'pfet'][0]} PMOS fingers; gate columns are shared, so the counts must agree")
    return sizes


# EULER PATHS
def strip_walks(cell, net, columns):
    """Every source/drain sequence that the gate order allows on one strip."""
    walks = []
    for start in dict.fromkeys(net.devices[columns[0]].ends):
        nets = [start]
        for name in columns:
            a, b = net.devices[name].ends
            if nets[-1] == a:
                nets.append(b)
            elif nets[-1] == b:
                nets.append(a)
            else:
                break
        else:
            walks.append(nets)
    if not walks:
        raise GenerateError(
            f"{cell.name}: gate order {' '.join(cell.order)} is no Euler path of the "
            f"{net.kind} network; it would need a diffusion break, which this generator does not draw")
    return walks


def contacted(nets, rail):
    return [name in (rail, "Y") or nets.count(name) > 1 for name in nets]


def _choices(cell, gate, columns):
    """Strip pairs, least output diffusion first, then fewest contacts."""
    pairs = []
    for nfet in strip_walks(cell, gate.nmos, columns):
        for pfet in strip_walks(cell, gate.pmos, columns):
            outputs = nfet.count("Y") + pfet.count("Y")
            contacts = sum(contacted(nfet, "VGND")) + sum(contacted(pfet, "VPWR"))
            pairs.append((outputs, contacts, {"nfet": nfet, "pfet": pfet}))
    pairs.sort(key=lambda pair: pair[:2])
    return [pair[2] for pair in pairs]


# GEOMETRY HELPERS
def _gap(a, b):
    """Edge-to-edge distance of two boxes, or a negative number where they touch or overlap."""
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    if dx > 0 and dy > 0:
        return math.hypot(dx, dy)
    if dx > 0 or dy > 0:
        return max(dx, dy)
    return -1


def _conflicts(shapes, layer, space):
    """Pairs of shapes of different nets on one layer that short or sit closer than space."""
    found = []
    mine = [shape for shape in shapes if shape.layer == layer]
    for a, b in itertools.combinations(mine, 2):
        if a.net == b.net and a.net is not None:
            continue
        gap = _gap(a.box, b.box)
        if gap < space:
            found.append((a, b, gap))
    return found


def _um(value):
    return f"{value / rules.NM:.3f}"


# LAYOUT
def generate(cell, table=None):
    table = table or rules.load()
    gate = network.build(cell.name, cell.inputs, cell.pull_down)
    if sorted(cell.order) != sorted(cell.inputs):
        raise GenerateError(f"{cell.name}: gate order {cell.order} must name each input once")
    sizes = _sizes(table, cell, gate)
    columns = [name for name in cell.order for _ in range(sizes[name, "nfet"][0])]

    failures = []
    for sequences in _choices(cell, gate, columns):
        try:
            return _draw(cell, table, gate, sizes, columns, sequences)
        except RouteError as error:
            failures.append(f"strips {'-'.join(sequences['nfet'])} / {'-'.join(sequences['pfet'])}: {error}")
    raise GenerateError(f"{cell.name}: no strip order routes; " + "; ".join(failures))


def _draw(cell, table, gate, sizes, columns, sequences):
    flags = {"nfet": contacted(sequences["nfet"], "VGND"), "pfet": contacted(sequences["pfet"], "VPWR")}
    gate_x, width = place_gates(table, flags)
    shapes = []
    stacks, stubs = _stacks(cell, table, sizes, columns, sequences, flags, gate_x, shapes)
    _rails(table, width, shapes)
    _source_drain(cell, table, sequences, stubs, shapes)
    y_track = _output(table, width, sequences, stubs, shapes, gate_x)
    _contact_row(cell, table, width, columns, gate_x, y_track, shapes)
    for layer, space in (("li1", "li_space"), ("poly", "poly_space"), ("met1", "met1_space")):
        found = _conflicts(shapes, layer, rules.nm(table, "rules", space))
        if found:
            a, b, _ = found[0]
            raise RouteError(f"{layer} of {a.net} at {' '.join(map(_um, a.box))} and of {b.net} at "
                             f"{' '.join(map(_um, b.box))} are under {_um(rules.nm(table, 'rules', space))} um apart")
    _wells(table, width, shapes)

    design = laygo2.object.database.Design(name=cell.name, libname="wellsized")
    for instance in stacks:
        design.place(instance, grids.placement(table), [0, 0])
    for shape in shapes:
        x0, y0, x1, y1 = shape.box
        design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[shape.layer, "drawing"], netname=shape.net))
    pins = _pins(table, width, shapes)
    _labels(table, design, pins)
    pin_boxes = {(pin["layer"], *box) for pin in pins.values() for box in pin["rects"]}
    obstructions = [(shape.layer, *shape.box) for shape in shapes
                    if shape.layer in ("li1", "met1") and (shape.layer, *shape.box) not in pin_boxes]
    devices = [(kind, name, *sizes[name, kind]) for kind in ("nfet", "pfet") for name in cell.order]
    origins = [(instance.cellname, tuple(int(v) for v in instance.xy)) for instance in stacks]
    return Layout(cell, gate, design, width, rules.nm(table, "template", "height"), pins, obstructions,
                  origins, devices, _antenna(table, cell, columns, sizes, sequences, gate_x),
                  sequences, gate_x)


# GATE PLACEMENT
def place_gates(table, flags):
    """Gate centres on their own pitch, and the cell width in whole sites."""
    site = rules.nm(table, "template", "site")
    half = rules.nm(table, "device", "l") // 2
    edge = rules.nm(table, "rules", "edge_diff_space")
    steps = templates.pitch(table)
    count = len(flags["nfet"]) - 1
    gate_x = [edge + steps.end + half]
    for column in range(1, count):
        joined = flags["nfet"][column] or flags["pfet"][column]
        gate_x.append(gate_x[-1] + (steps.contacted if joined else steps.plain))
    need = gate_x[-1] + half + steps.end + edge
    width = -(-need // site) * site
    shift = (width - need) // 2 // 5 * 5
    return [x + shift for x in gate_x], width


# STACKS
def _stacks(cell, table, sizes, columns, sequences, flags, gate_x, shapes):
    instances, stubs = [], {}
    for kind in ("nfet", "pfet"):
        params = {"table": table, "kind": kind, "widths": [sizes[name, kind][1] for name in columns],
                  "contacts": flags[kind], "gate_x": gate_x, "nets": sequences[kind],
                  "cellname": f"{cell.name}_{kind}"}
        try:
            instance = templates.STACK.generate(name=f"{kind}_stack", params=params)
        except templates.TemplateError as error:
            raise GenerateError(f"{cell.name}: {error}") from None
        instances.append(instance)
        _, template_stubs, _, _ = templates.stack_geometry(table, kind, params["widths"], flags[kind], gate_x)
        for column, box in template_stubs.items():
            stubs[kind, column] = list(box)
        for layer, x0, y0, x1, y1 in templates.stack_geometry(table, kind, params["widths"], flags[kind], gate_x)[0]:
            if layer == "poly":
                shapes.append(Shape("poly", (x0, y0, x1, y1), f"gate{gate_x.index((x0 + x1) // 2)}"))
    return instances, stubs


# RAILS
def _rails(table, width, shapes):
    height = rules.nm(table, "template", "height")
    half = rules.nm(table, "template", "rail_width") // 2
    li_rail = rules.nm(table, "template", "li_rail_half")
    mcon = rules.nm(table, "rules", "mcon") // 2
    site = rules.nm(table, "template", "site")
    tracks = grids.li1(table)
    for net, y in (("VGND", 0), ("VPWR", height)):
        shapes.append(Shape("met1", (0, y - half, width, y + half), net, pin=True))
        shapes.append(Shape("li1", (0, y - li_rail, width, y + li_rail), net))
        for k in range(width // site):
            x = int(tracks[k, 0][0])
            shapes.append(Shape("mcon", (x - mcon, y - mcon, x + mcon, y + mcon), net))


# SOURCE/DRAIN WIRING
def _source_drain(cell, table, sequences, stubs, shapes):
    height = rules.nm(table, "template", "height")
    mcon = rules.nm(table, "rules", "mcon") // 2
    met1_end = rules.nm(table, "rules", "met1_mcon_enclosure_end")
    met1_side = rules.nm(table, "rules", "met1_mcon_enclosure")
    tracks = {"nfet": [rules.nm(table, "wiring", "nmos_met1_y")],
              "pfet": [rules.to_nm(table, y, "[wiring] pmos_met1_y") for y in rules.value(table, "wiring", "pmos_met1_y")]}
    for kind, rail in (("nfet", "VGND"), ("pfet", "VPWR")):
        nets = sequences[kind]
        shared = [name for name in dict.fromkeys(nets) if name not in (rail, "Y") and nets.count(name) > 1]
        if len(shared) > len(tracks[kind]):
            raise RouteError(f"{kind} nets {', '.join(shared)} each need a met1 join, and the strip has "
                             f"{len(tracks[kind])} track(s) for them")
        bars = {name: tracks[kind][index] for index, name in enumerate(shared)}
        for column, name in enumerate(nets):
            if (kind, column) not in stubs:
                continue
            x0, y0, x1, y1 = stubs[kind, column]
            if name == rail:
                y0, y1 = (0, y1) if kind == "nfet" else (y0, height)
            if name in bars:
                y0, y1 = min(y0, bars[name] - mcon), max(y1, bars[name] + mcon)
                x = (x0 + x1) // 2
                shapes.append(Shape("mcon", (x - mcon, bars[name] - mcon, x + mcon, bars[name] + mcon), name))
            stubs[kind, column] = [x0, y0, x1, y1]
            if name != "Y":
                shapes.append(Shape("li1", (x0, y0, x1, y1), name))
        for name, y in bars.items():
            xs = [(stubs[kind, c][0] + stubs[kind, c][2]) // 2 for c, net in enumerate(nets) if net == name]
            shapes.append(Shape("met1", (min(xs) - mcon - met1_end, y - mcon - met1_side,
                                         max(xs) + mcon + met1_end, y + mcon + met1_side), name))


# OUTPUT
def _output(table, width, sequences, stubs, shapes, gate_x):
    """Joins every Y contact through one vertical li1 strip on an li1 track, which is the Y pin.

    The strip crosses the contact row between the gate contacts, and short
    li1 jogs reach the Y contacts that lie off its track.
    """
    tracks = grids.li1(table)
    site = rules.nm(table, "template", "site")
    half = rules.nm(table, "rules", "li_width") // 2
    licon = rules.nm(table, "rules", "licon")
    li_end = rules.nm(table, "rules", "li_licon_enclosure_end")
    pin_y = rules.nm(table, "contact_row", "licon_bottom") + licon // 2
    outputs = [(kind, column, stubs[kind, column]) for kind in ("nfet", "pfet")
               for column, name in enumerate(sequences[kind]) if name == "Y"]
    centres = [(box[0] + box[2]) // 2 for _, _, box in outputs]
    candidates = sorted((int(tracks[k, 0][0]) for k in range(width // site)),
                        key=lambda x: (sum(abs(x - c) for c in centres), x))

    failures = []
    for x in candidates:
        trial = []
        low, high = pin_y, pin_y
        for kind, column, (x0, y0, x1, y1) in outputs:
            trial.append(Shape("li1", (x0, y0, x1, y1), "Y"))
            if x0 <= x - half and x + half <= x1:
                reach = (y0, y1)
            else:
                # A jog at the contact's first licon row, the stub's end away from the contact row
                jog_y = y0 + li_end if kind == "nfet" else y1 - li_end - licon
                trial.append(Shape("li1", (min(x - half, x0), jog_y, max(x + half, x1), jog_y + licon), "Y"))
                reach = (jog_y, jog_y + licon)
            low, high = (min(low, reach[0]), high) if kind == "nfet" else (low, max(high, reach[1]))
        reach = min(pin_y - low, high - pin_y)
        pin = (x - half, pin_y - reach, x + half, pin_y + reach)
        trial.append(Shape("li1", pin, "Y", pin=True))
        if low < pin[1]:
            trial.append(Shape("li1", (x - half, low, x + half, pin[1]), "Y"))
        if high > pin[3]:
            trial.append(Shape("li1", (x - half, pin[3], x + half, high), "Y"))
        others = [shape for shape in shapes if shape.layer == "li1"]
        found = _conflicts(others + trial, "li1", rules.nm(table, "rules", "li_space"))
        if not found:
            shapes.extend(trial)
            return x
        failures.append(_um(x))
    raise RouteError(f"Y finds no li1 track that reaches its contacts clear of the other wiring "
                     f"(tried x = {', '.join(failures)} um)")


# GATE CONTACT ROW
def _contact_row(cell, table, width, columns, gate_x, y_track, shapes):
    """Poly pads, gate contacts and input pins, one per gate, each pin centred on an li1 track crossing."""
    tracks = grids.li1(table)
    site = rules.nm(table, "template", "site")
    half_gate = rules.nm(table, "device", "l") // 2
    licon = rules.nm(table, "rules", "licon")
    along = rules.nm(table, "rules", "licon_poly_enclosure")
    npc = rules.nm(table, "rules", "npc_licon_enclosure")
    poly_space = rules.nm(table, "rules", "poly_space")
    li_space = rules.nm(table, "rules", "li_space")
    half_li = rules.nm(table, "rules", "li_width") // 2
    grid = rules.nm(table, "kit", "grid")
    bottom = rules.nm(table, "contact_row", "licon_bottom")
    li_low, li_high = templates.row_li(table)
    poly_low, poly_high = templates.row_poly(table)
    pad = licon // 2 + along
    free = [int(tracks[k, 0][0]) for k in range(width // site)]
    free = [x for x in free if abs(x - y_track) >= 2 * half_li + li_space]

    def plan(assigned):
        """Pad centres nearest their tracks, left to right, or None."""
        placed, last_poly, last_li = [], None, None
        for index, track in enumerate(assigned):
            left, right = gate_x[index] - half_gate, gate_x[index] + half_gate
            low = poly_space // 2 + pad
            high = width - poly_space // 2 - pad
            if index > 0:
                low = max(low, gate_x[index - 1] + half_gate + poly_space + pad)
            if index + 1 < len(gate_x):
                high = min(high, gate_x[index + 1] - half_gate - poly_space - pad)
            if last_poly is not None:
                low = max(low, last_poly + poly_space + pad)
            if last_li is not None:
                low = max(low, last_li + li_space + half_li)
            if low > high:
                return None
            centre = min(max(track, low), high)
            centre -= centre % grid
            if centre < low:
                centre += grid
            if centre > high:
                return None
            poly = (min(centre - pad, left), max(centre + pad, right))
            reach = max(half_li, abs(centre - track) + half_li)
            if abs(centre - track) > half_li:
                li_span = (min(centre - half_li, track - half_li), max(centre + half_li, track + half_li))
            else:
                li_span = (track - reach, track + reach)
            placed.append((centre, track, poly, li_span))
            last_poly, last_li = poly[1], li_span[1]
        return placed

    best = None
    for assigned in itertools.combinations(free, len(gate_x)):
        placed = plan(assigned)
        if placed is None:
            continue
        trial = []
        for index, (centre, track, poly, li_span) in enumerate(placed):
            _row_shapes(trial, columns[index], index, centre, track, poly, li_span,
                        (poly_low, poly_high), (li_low, li_high), bottom, licon, half_li)
        if _conflicts([s for s in shapes if s.layer in ("li1", "poly")] + trial, "li1", li_space) or \
                _conflicts([s for s in shapes if s.layer == "poly"] + trial, "poly", poly_space):
            continue
        cost = sum(abs(centre - track) for centre, track, _, _ in placed)
        if best is None or cost < best[0]:
            best = (cost, trial)
    if best is None:
        raise RouteError(f"the {len(gate_x)} gate contacts find no li1 tracks in the contact row beside "
                         f"the Y strip at x = {_um(y_track)} um")
    shapes.extend(best[1])
    shapes.append(Shape("npc", (0, bottom - npc, width, bottom + licon + npc)))


def _row_shapes(out, name, index, centre, track, poly, li_span, poly_rows, li_rows, bottom, licon, half_li):
    out.append(Shape("poly", (poly[0], poly_rows[0], poly[1], poly_rows[1]), f"gate{index}"))
    out.append(Shape("licon", (centre - licon // 2, bottom, centre + licon // 2, bottom + licon), name))
    if abs(centre - track) > half_li:
        pin = (track - half_li, li_rows[0], track + half_li, li_rows[1])
        jog = (li_span[0], li_rows[0], pin[0], li_rows[1]) if centre < track else \
              (pin[2], li_rows[0], li_span[1], li_rows[1])
        out.append(Shape("li1", jog, name))
    else:
        pin = (li_span[0], li_rows[0], li_span[1], li_rows[1])
    out.append(Shape("li1", pin, name, pin=True))


# WELL, IMPLANTS, MARKERS
def _wells(table, width, shapes):
    height = rules.nm(table, "template", "height")
    margin = rules.nm(table, "well", "nwell_x_margin")
    nwell_y = [rules.to_nm(table, y, "[well] nwell_y") for y in rules.value(table, "well", "nwell_y")]
    shapes.append(Shape("nwell", (-margin, nwell_y[0], width + margin, nwell_y[1]), "VPB"))
    for layer in ("nsdm", "psdm", "hvtp"):
        low, high = (rules.to_nm(table, y, f"[well] {layer}_y") for y in rules.value(table, "well", f"{layer}_y"))
        shapes.append(Shape(layer, (0, low, width, high)))
    shapes.append(Shape("standardc", (0, 0, width, height)))
    shapes.append(Shape("prboundary", (0, 0, width, height)))


# PINS AND LABELS
def _pins(table, width, shapes):
    pins = {}
    for shape in shapes:
        if shape.pin and shape.layer == "li1":
            direction = "OUTPUT" if shape.net == "Y" else "INPUT"
            pins.setdefault(shape.net, {"layer": "li1", "rects": [], "direction": direction, "use": "SIGNAL"})
            pins[shape.net]["rects"].append(shape.box)
    height = rules.nm(table, "template", "height")
    half = rules.nm(table, "template", "rail_width") // 2
    margin = rules.nm(table, "well", "nwell_x_margin")
    nwell_y = [rules.to_nm(table, y, "[well] nwell_y") for y in rules.value(table, "well", "nwell_y")]
    pins["VGND"] = {"layer": "met1", "rects": [(0, -half, width, half)], "direction": "INOUT", "use": "GROUND"}
    pins["VPWR"] = {"layer": "met1", "rects": [(0, height - half, width, height + half)],
                    "direction": "INOUT", "use": "POWER"}
    pins["VPB"] = {"layer": "nwell", "rects": [(-margin, nwell_y[0], width + margin, nwell_y[1])],
                   "direction": "INOUT", "use": "POWER"}
    pins["VNB"] = {"layer": "pwell", "rects": [(0, -half, width, half)], "direction": "INOUT", "use": "GROUND"}
    return pins


def _labels(table, design, pins):
    for name, pin in pins.items():
        x0, y0, x1, y1 = pin["rects"][0]
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[pin["layer"], "pin"], netname=name, name=name))
        design.append(Text(xy=[x, y], layer=[pin["layer"], "label"], text=name))


# ANTENNA AREAS
def _antenna(table, cell, columns, sizes, sequences, gate_x):
    """Gate area on each input and drain diffusion on the output, in um2."""
    length = rules.value(table, "device", "l")
    half = rules.nm(table, "device", "l") // 2
    end = rules.nm(table, "rules", "licon") // 2 + rules.nm(table, "rules", "licon_diff_enclosure")
    areas = {name: ("gate", 0.0) for name in cell.inputs}
    diff = 0.0
    for kind in ("nfet", "pfet"):
        widths = [sizes[name, kind][1] / rules.NM for name in columns]
        for index, name in enumerate(columns):
            areas[name] = ("gate", areas[name][1] + widths[index] * length)
        centres = templates.column_x(table, gate_x)
        for column, net in enumerate(sequences[kind]):
            if net != "Y":
                continue
            if column > 0:
                stop = centres[column] + (end if column == len(columns) else 0)
                diff += widths[column - 1] * (stop - gate_x[column - 1] - half) / rules.NM
            if column < len(columns):
                start = centres[column] - (end if column == 0 else 0)
                diff += widths[column] * (gate_x[column] - half - start) / rules.NM
    areas["Y"] = ("diff", diff)
    return areas
