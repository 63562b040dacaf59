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
    drive: int = 1                              # copies of every snapped finger


@dataclass
class Layout:
    cell: Cell
    gate: network.Gate
    design: object                  # laygo2 Design
    width: int
    height: int
    pins: dict                      # name -> {"layer", "rects", "extra", "direction", "use"}
    obstructions: list              # (layer, x0, y0, x1, y1)
    stacks: list                    # (template cell name, origin)
    devices: list                   # (kind, gate, fingers, finger width)
    antenna: dict                   # pin -> ("gate" | "diff", um2)
    sequences: dict                 # "nfet" / "pfet" -> source/drain nets along the strip
    gate_x: dict                    # "nfet" / "pfet" -> gate centres, left to right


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
        fingers, width = entry["fingers"], float(entry["width"])
    except (KeyError, TypeError, ValueError):
        raise GenerateError(f"{table['_path']}: [sizing] {key} needs width and fingers") from None
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise GenerateError(f"{table['_path']}: [sizing] {key} fingers must be a whole number of at least 1")
    return fingers, width / fingers


def drive_of(cell):
    """The cell's drive, a whole number of at least 1."""
    drive = cell.drive
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise GenerateError(f"{cell.name}: drive {drive!r} must be a whole number of at least 1")
    return drive


def _sizes(table, cell, gate):
    sizes = {}
    w_min = rules.nm(table, "device", "w_min")
    drive = drive_of(cell)
    for name in cell.inputs:
        for kind, net in (("nfet", gate.nmos), ("pfet", gate.pmos)):
            fingers, finger = cell.sizes.get(name, {}).get(kind) or device_size(table, kind, net.devices[name].depth)
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise GenerateError(f"{cell.name}: {kind} {name} has {fingers!r} fingers, "
                                    f"where a whole number of at least 1 is needed")
            # A stronger drive repeats the single-drive cell's snapped fingers rather than snapping a wider device
            fingers *= drive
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
    """Full contacts on a rail or Y, one licon on an inner net that recurs, none elsewhere."""
    return [True if name in (rail, "Y") else templates.FAR if nets.count(name) > 1 else False for name in nets]


def _choices(cell, gate, columns):
    """Strip pairs, least output diffusion first, then fewest contacts."""
    pairs = []
    for nfet in strip_walks(cell, gate.nmos, columns):
        for pfet in strip_walks(cell, gate.pmos, columns):
            outputs = nfet.count("Y") + pfet.count("Y")
            contacts = sum(map(bool, contacted(nfet, "VGND") + contacted(pfet, "VPWR")))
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


def _overlap(a, b):
    return max(0, min(a[2], b[2]) - max(a[0], b[0])) * max(0, min(a[3], b[3]) - max(a[1], b[1]))


def _um(value):
    return f"{value / rules.NM:.3f}"


SPACES = (("li1", "li_space"), ("poly", "poly_space"), ("met1", "met1_space"))


def _check(table, shapes, new=None):
    """Raises RouteError where two nets short, or two shapes sit closer than their layer's spacing."""
    for layer, key in SPACES:
        space = rules.nm(table, "rules", key)
        mine = [shape for shape in shapes if shape.layer == layer]
        fresh = mine if new is None else [shape for shape in new if shape.layer == layer]
        others = mine if new is None else mine + fresh
        for a in fresh:
            for b in others:
                if a is b:
                    continue
                gap = _gap(a.box, b.box)
                # Shapes of one net may overlap, but not stand apart by less than the spacing
                if a.net == b.net and a.net is not None and gap < 0:
                    continue
                if gap < space:
                    raise RouteError(f"{layer} of {a.net} at {' '.join(map(_um, a.box))} and of {b.net} at "
                                     f"{' '.join(map(_um, b.box))} are under {_um(space)} um apart")


def _clear(table, shapes, new):
    try:
        _check(table, shapes, new)
    except RouteError:
        return False
    return True


# LAYOUT
def generate(cell, table=None):
    table = table or rules.load()
    gate = network.build(cell.name, cell.inputs, cell.pull_down)
    if sorted(cell.order) != sorted(cell.inputs):
        raise GenerateError(f"{cell.name}: gate order {cell.order} must name each input once")
    sizes = _sizes(table, cell, gate)
    columns = [name for name in cell.order for _ in range(sizes[name, "nfet"][0])]

    # Narrowest cell first, then the strip order, then the placement
    widths = {kind: [sizes[name, kind][1] for name in columns] for kind in ("nfet", "pfet")}
    # Within one width, every layout whose inner nets join on li1 comes before any that needs met1
    candidates = []
    for rank, sequences in enumerate(_choices(cell, gate, columns)):
        flags = {"nfet": contacted(sequences["nfet"], "VGND"), "pfet": contacted(sequences["pfet"], "VPWR")}
        plans = _join_plans(table, sequences)
        for order, (gate_x, width) in enumerate(placements(table, flags, widths)):
            for lanes, (met1, joins) in enumerate(plans):
                candidates.append((width, met1, rank, order, lanes, sequences, flags, joins, gate_x))
    candidates.sort(key=lambda candidate: candidate[:5])

    failures = []
    for width, _, _, _, _, sequences, flags, joins, gate_x in candidates:
        try:
            return _draw(cell, table, gate, sizes, columns, sequences, flags, joins, gate_x, width)
        except RouteError as error:
            failures.append(f"strips {'-'.join(sequences['nfet'])} / {'-'.join(sequences['pfet'])} "
                            f"with gates at {' '.join(map(_um, gate_x['nfet']))} / "
                            f"{' '.join(map(_um, gate_x['pfet']))} um, {_joins_text(joins)}: {error}")
    raise GenerateError(f"{cell.name}: no strip order routes in {len(failures)} layouts; the narrowest: "
                        + "; ".join(failures[:3]))


def _draw(cell, table, gate, sizes, columns, sequences, flags, joins, gate_x, width):
    shapes = []
    flags = _joined_flags(table, sequences, flags, joins)
    stacks, stubs = _stacks(cell, table, sizes, columns, sequences, flags, gate_x, shapes)
    _rails(table, width, shapes)
    _source_drain(cell, table, sequences, joins, stubs, shapes)
    _check(table, shapes)
    _route(cell, table, width, columns, gate_x, sequences, stubs, shapes)
    _wells(table, width, shapes)

    design = laygo2.object.database.Design(name=cell.name, libname="wellsized")
    for instance in stacks:
        design.place(instance, grids.placement(table), [0, 0])
    for shape in shapes:
        x0, y0, x1, y1 = shape.box
        design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[shape.layer, "drawing"], netname=shape.net))
    pins = _pins(table, width, shapes)
    _labels(table, design, pins)
    devices = [(kind, name, *sizes[name, kind]) for kind in ("nfet", "pfet") for name in cell.order]
    origins = [(instance.cellname, tuple(int(v) for v in instance.xy)) for instance in stacks]
    return Layout(cell, gate, design, width, rules.nm(table, "template", "height"), pins,
                  _obstructions(shapes, pins), origins, devices,
                  _antenna(table, cell, columns, sizes, sequences, gate_x), sequences, gate_x)


# GATE PLACEMENT
def place_gates(table, flags, widths=None):
    """Gate centres of each strip in the first placement tried, with the cell width."""
    return next(placements(table, flags, widths))


def _pitched(table, flags, widths, kinds):
    """Gate centres on the pitch that the strips of kinds need, from the left edge, and the width they take."""
    half = rules.nm(table, "device", "l") // 2
    edge = rules.nm(table, "rules", "edge_diff_space")
    steps = templates.pitch(table)
    gate_x = [edge + steps.end + half]
    for column in range(1, len(flags["nfet"]) - 1):
        joined = any(flags[kind][column] for kind in kinds)
        stepped = widths and any(widths[kind][column - 1] != widths[kind][column] for kind in kinds)
        gate_x.append(gate_x[-1] + max(steps.contacted if joined else steps.plain, steps.stepped if stepped else 0))
    return gate_x, gate_x[-1] + half + steps.end + edge


def _shifted(gate_x, slack, grid, every=False):
    """The gates with the slack centred, then at either end, then between two gates; every grid step too if asked."""
    count = len(gate_x)
    options = [[slack // 2 // grid * grid] * count, [slack] * count, [0] * count]
    options += [[0] * gap + [slack] * (count - gap) for gap in range(1, count)]
    if every:
        options += [[shift] * count for shift in range(0, slack + 1, grid)]
    found = {}
    for shifts in options:
        placed = tuple(x + shift for x, shift in zip(gate_x, shifts))
        found.setdefault(placed, None)
    return [list(placed) for placed in found]


def placements(table, flags, widths=None):
    """Gate centres of each strip, narrowest cell first.

    The two strips first share their gate columns, each column on the
    pitch that both strips need there. Where each strip on its own pitch
    fits in fewer sites, the strips also get their own centres, and a gate
    jogs between its NMOS and PMOS centres along its bar in the contact
    row; those placements come least jog first. Within one width the slack
    of the last site is centred, then at either end, then between two gates.
    Cells up to [template] search_sites wider than the narrowest are tried
    too, because the row of gate contacts may leave Y no gap at the least width.
    """
    site = rules.nm(table, "template", "site")
    grid = rules.nm(table, "kit", "grid")
    sites = lambda need: -(-need // site) * site
    shared, need = _pitched(table, flags, widths, ("nfet", "pfet"))
    found = []
    for extra in range(_search_sites(table) + 1):
        width = sites(need) + extra * site
        found += [(width, 0, len(found), {"nfet": placed, "pfet": placed})
                  for placed in _shifted(shared, width - need, grid)]
    own = {kind: _pitched(table, flags, widths, (kind,)) for kind in ("nfet", "pfet")}
    narrow = sites(max(need for _, need in own.values()))
    if narrow < sites(need):
        options = {kind: _shifted(gate_x, narrow - need, grid, every=True) for kind, (gate_x, need) in own.items()}
        for nfet in options["nfet"]:
            for pfet in options["pfet"]:
                jog = sum(abs(a - b) for a, b in zip(nfet, pfet))
                found.append((narrow, jog, len(found), {"nfet": nfet, "pfet": pfet}))
    found.sort(key=lambda option: option[:3])
    for width, _, _, gate_x in found:
        yield gate_x, width


def _search_sites(table):
    count = rules.value(table, "template", "search_sites")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise GenerateError(f"{table['_path']}: [template] search_sites must be a whole number of at least 0")
    return count


# STACKS
def _stacks(cell, table, sizes, columns, sequences, flags, gate_x, shapes):
    instances, stubs = [], {}
    for kind in ("nfet", "pfet"):
        params = {"table": table, "kind": kind, "widths": [sizes[name, kind][1] for name in columns],
                  "contacts": flags[kind], "gate_x": gate_x[kind], "nets": sequences[kind],
                  "cellname": f"{cell.name}_{kind}"}
        try:
            instance = templates.STACK.generate(name=f"{kind}_stack", params=params)
        except templates.RoomError as error:
            raise RouteError(str(error)) from None
        except templates.TemplateError as error:
            raise GenerateError(f"{cell.name}: {error}") from None
        instances.append(instance)
        _, template_stubs, _, _ = templates.stack_geometry(table, kind, params["widths"], flags[kind], gate_x[kind])
        for column, box in template_stubs.items():
            stubs[kind, column] = list(box)
        for layer, x0, y0, x1, y1 in templates.stack_geometry(table, kind, params["widths"], flags[kind],
                                                              gate_x[kind])[0]:
            if layer == "poly":
                shapes.append(Shape("poly", (x0, y0, x1, y1), columns[gate_x[kind].index((x0 + x1) // 2)]))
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


# INNER-NET JOINS
MET1 = None                         # a join on a met1 track rather than an li1 lane


def _lanes(table, kind):
    """Bottom of every li1 lane that a join may take along a strip, from the rail side to the contact row."""
    li_width = rules.nm(table, "rules", "li_width")
    li_space = rules.nm(table, "rules", "li_space")
    rail = rules.nm(table, "template", "li_rail_half")
    height = rules.nm(table, "template", "height")
    row_bottom, row_top = templates.row_li(table)
    if kind == "nfet":
        low, high = rail + li_space, row_bottom - li_space - li_width
    else:
        low, high = row_top + li_space, height - rail - li_space - li_width
    # Lanes on the li1 tracks, and at each end with room for one, two or more wires beyond it
    pitch = rules.nm(table, "tracks", "li1_y_pitch")
    tracks = [y - li_width // 2 for y in range(rules.nm(table, "tracks", "li1_y0"), height, pitch)]
    steps = range(0, high - low + 1, li_width + li_space)
    lanes = sorted({*(y for y in tracks if low <= y <= high), *(low + step for step in steps),
                    *(high - step for step in steps)})
    return lanes if kind == "nfet" else lanes[::-1]


class InnerLane(int):
    """An li1 lane that passes every met1-joined contact between its ends on the contact-row side.

    Those contacts are cut back to the rail with wide li1 and reach their
    net through the met1 bar, so the lane needs no room above them. This is
    the one way past such a contact on a finger too narrow for a lane beside
    the rail.
    """


def _met1_joined(kind, nets, net, joins):
    rail = "VGND" if kind == "nfet" else "VPWR"
    return net != rail and nets.count(net) > 1 and (net == "Y" or joins.get((kind, net), MET1) is MET1)


def _passes_met1(kind, nets, name, joins):
    """True where the lane of name has a met1-joined contact of another net between its ends."""
    where = [column for column, net in enumerate(nets) if net == name]
    return any(nets[column] != name and _met1_joined(kind, nets, nets[column], joins)
               for column in range(where[0], where[-1] + 1))


def _join_plans(table, sequences):
    """Every way to join the inner nets that recur in a strip, fewest met1 joins first.

    Y is left out: where it recurs in a strip it is joined on met1, which is
    then part of its pin. A lane that passes a met1-joined contact is also
    tried as an inner lane, after the plain one.
    """
    options = []
    for kind, rail in (("nfet", "VGND"), ("pfet", "VPWR")):
        nets = sequences[kind]
        for name in dict.fromkeys(nets):
            if name not in (rail, "Y") and nets.count(name) > 1:
                options.append([(kind, name, lane) for lane in _lanes(table, kind)] + [(kind, name, MET1)])
    plans = []
    for choice in itertools.product(*options):
        joins = {(kind, name): lane for kind, name, lane in choice}
        inner = [key for key, lane in joins.items()
                 if lane is not MET1 and _passes_met1(key[0], sequences[key[0]], key[1], joins)]
        met1 = sum(lane is MET1 for lane in joins.values())
        for flips in itertools.product((False, True), repeat=len(inner)):
            plan = dict(joins)
            for key, flip in zip(inner, flips):
                if flip:
                    plan[key] = InnerLane(joins[key])
            plans.append((met1, sum(flips), plan))
    plans.sort(key=lambda plan: plan[:2])
    return [(met1, plan) for met1, _, plan in plans]


def _joins_text(joins):
    if not joins:
        return "no joins"
    return ", ".join(f"{name} on " + ("met1" if lane is MET1 else f"li1 at {_um(lane)}"
                                      + (" inside met1 contacts" if isinstance(lane, InnerLane) else ""))
                     for (_, name), lane in joins.items())


def _joined_flags(table, sequences, flags, joins):
    """Contact flags that keep each li1 lane clear.

    The joined net's contacts get one licon as near the lane as they allow.
    Every other contact between them is cut back to its own side of the
    lane, a rail contact to the rail and any other to the contact row, and
    carries wide li1 so that it needs no li1 beyond its licon along the strip.
    An inner lane cuts a met1-joined contact back to the rail as well.
    """
    li_width = rules.nm(table, "rules", "li_width")
    li_space = rules.nm(table, "rules", "li_space")
    out = {kind: list(values) for kind, values in flags.items()}
    for (kind, name), lane in joins.items():
        if lane is MET1:
            continue
        rail = "VGND" if kind == "nfet" else "VPWR"
        nets = sequences[kind]
        where = [column for column, net in enumerate(nets) if net == name]
        for column in range(where[0], where[-1] + 1):
            if nets[column] == name:
                out[kind][column] = _merge(out[kind][column], templates.Span(near=lane + li_width // 2))
            elif out[kind][column]:
                railward = nets[column] == rail or (isinstance(lane, InnerLane)
                                                    and _met1_joined(kind, nets, nets[column], joins))
                below = railward == (kind == "nfet")
                cut = templates.Span(high=lane - li_space, wide=True) if below else \
                    templates.Span(low=lane + li_width + li_space, wide=True)
                out[kind][column] = _merge(out[kind][column], cut)
    return out


def _merge(flag, span):
    if not isinstance(flag, templates.Span):
        return span
    low = [value for value in (flag.low, span.low) if value is not None]
    high = [value for value in (flag.high, span.high) if value is not None]
    near = flag.near if flag.near is not None else span.near
    return templates.Span(low=max(low) if low else None, high=min(high) if high else None,
                          near=near, wide=near is None and (flag.wide or span.wide))


# SOURCE/DRAIN WIRING
def _source_drain(cell, table, sequences, joins, stubs, shapes):
    height = rules.nm(table, "template", "height")
    li_width = rules.nm(table, "rules", "li_width")
    mcon = rules.nm(table, "rules", "mcon") // 2
    met1_end = rules.nm(table, "rules", "met1_mcon_enclosure_end")
    met1_side = rules.nm(table, "rules", "met1_mcon_enclosure")
    tracks = {"nfet": [rules.nm(table, "wiring", "nmos_met1_y")],
              "pfet": [rules.to_nm(table, y, "[wiring] pmos_met1_y") for y in rules.value(table, "wiring", "pmos_met1_y")]}
    for kind, rail in (("nfet", "VGND"), ("pfet", "VPWR")):
        nets = sequences[kind]
        shared = [name for name in dict.fromkeys(nets) if name != rail and nets.count(name) > 1]
        lanes = {name: joins[kind, name] for name in shared if joins.get((kind, name), MET1) is not MET1}
        shared = [name for name in shared if name not in lanes]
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
            if name in lanes:
                y0, y1 = min(y0, lanes[name]), max(y1, lanes[name] + li_width)
            stubs[kind, column] = [x0, y0, x1, y1]
            if name != "Y":
                shapes.append(Shape("li1", (x0, y0, x1, y1), name))
        for name, y in lanes.items():
            boxes = [stubs[kind, column] for column, net in enumerate(nets) if net == name]
            shapes.append(Shape("li1", (min(box[0] for box in boxes), y, max(box[2] for box in boxes),
                                        y + li_width), name))
        for name, y in bars.items():
            xs = [(stubs[kind, c][0] + stubs[kind, c][2]) // 2 for c, net in enumerate(nets) if net == name]
            shapes.append(Shape("met1", (min(xs) - mcon - met1_end, y - mcon - met1_side,
                                         max(xs) + mcon + met1_end, y + mcon + met1_side), name))


# GATE CONTACT ROW AND OUTPUT
@dataclass
class Row:
    licon: int
    bottom: int                     # licon bottom
    pad: int                        # half the poly pad along the row
    poly: tuple                     # poly pad bottom and top
    li: tuple                       # li1 bottom and top
    half_li: int
    li_space: int
    poly_space: int
    half_gate: int
    grid: int


def _row(table):
    licon = rules.nm(table, "rules", "licon")
    return Row(licon=licon, bottom=rules.nm(table, "contact_row", "licon_bottom"),
               pad=licon // 2 + rules.nm(table, "rules", "licon_poly_enclosure"),
               poly=templates.row_poly(table), li=templates.row_li(table),
               half_li=rules.nm(table, "rules", "li_width") // 2,
               li_space=rules.nm(table, "rules", "li_space"),
               poly_space=rules.nm(table, "rules", "poly_space"),
               half_gate=rules.nm(table, "device", "l") // 2,
               grid=rules.nm(table, "kit", "grid"))


def _route(cell, table, width, columns, gate_x, sequences, stubs, shapes):
    """Gate contacts with their pins, then the Y strip through a gap that they leave in the row.

    Each plan gives every gate a pin track and a pad, nearest its track or
    pushed to either end of its room, and plans with the shortest jogs are
    tried first. The first plan whose row leaves Y a way through wins.
    """
    row = _row(table)
    site = rules.nm(table, "template", "site")
    li_tracks = grids.li1(table)
    tracks = [int(li_tracks[k, 0][0]) for k in range(width // site)]
    outputs = {kind: [(column, stubs[kind, column]) for column, name in enumerate(sequences[kind]) if name == "Y"]
               for kind in ("nfet", "pfet")}
    centres = [(box[0] + box[2]) // 2 for kind in outputs for _, box in outputs[kind]]

    groups = _groups(columns)
    # Each gate column's poly spans both strips' centres, which differ where the gate jogs
    spans = [(min(gate_x["nfet"][c], gate_x["pfet"][c]) - row.half_gate,
              max(gate_x["nfet"][c], gate_x["pfet"][c]) + row.half_gate) for c in range(len(columns))]
    best = None
    for plan in _pad_plans(row, width, spans, groups, tracks):
        trial = _row_shapes(row, groups, plan)
        if not _clear(table, shapes, trial):
            continue
        if not all(landing_clear(table, shape.box, shapes) for shape in trial if shape.pin):
            continue
        base = shapes + trial
        for x in _strip_positions(table, row, width, plan, tracks, centres):
            output = _output(table, row, x, outputs, sequences, base)
            if output is None:
                continue
            pin = _output_pin(table, row, output, base, width, tracks)
            if pin is None:
                continue
            # Y switches at every output edge, so the least li1 on Y wins, the first found on a tie
            area = sum(_area(box) for box in _cells([shape.box for shape in pin if shape.layer == "li1"]))
            if best is None or area < best[0]:
                best = (area, trial + pin)
    if best is None:
        raise RouteError(f"the gate contacts of {len(groups)} inputs leave Y no li1 path through the contact row "
                         f"to every strip")
    shapes.extend(best[1])
    npc = rules.nm(table, "rules", "npc_licon_enclosure")
    shapes.append(Shape("npc", (0, row.bottom - npc, width, row.bottom + row.licon + npc)))


def _groups(columns):
    """Input, first and last gate column of each run of fingers of one input."""
    found = []
    for index, name in enumerate(columns):
        if found and found[-1][0] == name:
            found[-1][2] = index
        else:
            found.append([name, index, index])
    return [tuple(group) for group in found]


def _pad_plans(row, width, spans, groups, tracks):
    """Pad centre, pin track, poly span and li1 span of every input, shortest jogs first.

    The fingers of one input share one pad, whose poly joins their gates
    across the contact row.
    """
    plans = []

    def extend(index, assigned, placed, last_poly, last_li):
        if index == len(groups):
            plans.append(list(placed))
            return
        _, first, last = groups[index]
        left, right = spans[first][0], spans[last][1]
        low = row.poly_space // 2 + row.pad
        high = width - row.poly_space // 2 - row.pad
        if index > 0:
            low = max(low, spans[groups[index - 1][2]][1] + row.poly_space + row.pad)
        if index + 1 < len(groups):
            high = min(high, spans[groups[index + 1][1]][0] - row.poly_space - row.pad)
        if last_poly is not None:
            low = max(low, last_poly + row.poly_space + row.pad)
        low, high = -(-low // row.grid) * row.grid, high // row.grid * row.grid
        track = assigned[index]
        for centre in dict.fromkeys((min(max(track, low), high), low, high)):
            if not low <= centre <= high:
                continue
            offset = abs(centre - track)
            if offset > row.half_li:
                span = (min(centre, track) - row.half_li, max(centre, track) + row.half_li)
            else:
                span = (track - offset - row.half_li, track + offset + row.half_li)
            if last_li is not None and span[0] - last_li < row.li_space:
                continue
            poly = (min(centre - row.pad, left), max(centre + row.pad, right))
            placed.append((centre, track, poly, span))
            extend(index + 1, assigned, placed, poly[1], span[1])
            placed.pop()

    for assigned in itertools.combinations(tracks, len(groups)):
        extend(0, assigned, [], None, None)
    plans.sort(key=lambda plan: sum(abs(centre - track) for centre, track, _, _ in plan))
    return plans


def _row_shapes(row, groups, plan):
    out = []
    for (name, _, _), (centre, track, poly, span) in zip(groups, plan):
        out.append(Shape("poly", (poly[0], row.poly[0], poly[1], row.poly[1]), name))
        out.append(Shape("licon", (centre - row.licon // 2, row.bottom, centre + row.licon // 2,
                                   row.bottom + row.licon), name))
        pin = (track - row.half_li, row.li[0], track + row.half_li, row.li[1])
        if abs(centre - track) > row.half_li:
            jog = (span[0], row.li[0], pin[0], row.li[1]) if centre < track else \
                  (pin[2], row.li[0], span[1], row.li[1])
            out.append(Shape("li1", jog, name))
        else:
            pin = (span[0], row.li[0], span[1], row.li[1])
        out.append(Shape("li1", pin, name, pin=True))
    return out


def _strip_positions(table, row, width, plan, tracks, centres):
    """Left edges for the Y strip in the row's gaps: on a track first, then over a Y contact, then at a gap's ends."""
    edge = rules.nm(table, "rules", "edge_li_space")
    strip = 2 * row.half_li
    bounds = [(None, edge - row.li_space)] + [(span[0], span[1]) for _, _, _, span in plan] + \
             [(width - edge + row.li_space, None)]
    found = []
    for (_, left), (right, _) in zip(bounds, bounds[1:]):
        low, high = left + row.li_space, right - row.li_space - strip
        if low > high:
            continue
        low, high = -(-low // row.grid) * row.grid, high // row.grid * row.grid
        near = lambda x: sum(abs(x + row.half_li - c) for c in centres)
        on_track = sorted((t - row.half_li for t in tracks if low <= t - row.half_li <= high), key=near)
        on_column = sorted((c - row.half_li for c in centres if low <= c - row.half_li <= high), key=near)
        found.append((0, on_track))
        found.append((1, on_column))
        found.append((2, sorted((low, high), key=near)))
    ordered = []
    for rank in (0, 1, 2):
        for group_rank, group in found:
            if group_rank == rank:
                ordered.extend(group)
    return list(dict.fromkeys(ordered))


def _output(table, row, x, outputs, sequences, base):
    """The Y strip from x, reaching the Y contacts straight or by a jog, or None.

    A strip whose Y contacts are joined on met1 needs only one of them.
    """
    x1 = x + 2 * row.half_li
    li_end = rules.nm(table, "rules", "li_licon_enclosure_end")
    height = rules.nm(table, "template", "height")
    rail = rules.nm(table, "template", "li_rail_half")
    low, high = row.li
    new = [Shape("li1", tuple(box), "Y") for kind in outputs for _, box in outputs[kind]]
    for kind in ("nfet", "pfet"):
        boxes = sorted((box for _, box in outputs[kind]), key=lambda box: not (box[0] < x1 and box[2] > x))
        joined = sequences[kind].count("Y") > 1
        reached = 0
        for box in boxes:
            if joined and reached:
                break
            if box[0] < x1 and box[2] > x:
                low, high = (min(low, box[1]), high) if kind == "nfet" else (low, max(high, box[3]))
                reached += 1
                continue
            if kind == "nfet":
                levels = (box[1] + li_end, box[3] - li_end - row.licon,
                          row.li[0] - row.li_space - row.licon, rail + row.li_space)
            else:
                levels = (box[3] - li_end - row.licon, box[1] + li_end,
                          row.li[1] + row.li_space, height - rail - row.li_space - row.licon)
            for y in dict.fromkeys(levels):
                jog = Shape("li1", (min(x, box[0]), y, max(x1, box[2]), y + row.licon), "Y")
                stub = Shape("li1", (box[0], min(box[1], y), box[2], max(box[3], y + row.licon)), "Y")
                reach = (min(low, y), high) if kind == "nfet" else (low, max(high, y + row.licon))
                strip = Shape("li1", (x, reach[0], x1, reach[1]), "Y")
                # The stub grown to the jog takes the place of the contact's own li1
                kept = [shape for shape in new if shape.box != tuple(box)]
                if _clear(table, base, kept + [jog, stub, strip]):
                    new = kept + [jog, stub]
                    low, high = reach
                    reached += 1
                    break
            else:
                if not joined:
                    return None
        if not reached:
            return None
    strip = Shape("li1", (x, low, x1, high), "Y")
    if not _clear(table, base, new + [strip]):
        return None
    return new + [strip]


def _output_pin(table, row, output, base, width, tracks):
    """The Y rectangle that the router lands on, centred on an li1 track crossing with a clear landing.

    Where the strip stands on a track, its part centred on the contact row
    comes first. Otherwise, or where met1 lies too near it, the rectangle on
    a crossing that adds least li1 to Y is taken.
    """
    strip = output[-1]
    x0, low, x1, high = strip.box
    centre = row.bottom + row.licon // 2
    if (x0 + x1) // 2 in tracks:
        reach = min(centre - low, high - centre)
        pin = (x0, centre - reach, x1, centre + reach)
        if reach >= row.half_li and landing_clear(table, pin, base):
            pieces = [Shape("li1", pin, "Y", pin=True)]
            if low < pin[1]:
                pieces.append(Shape("li1", (x0, low, x1, pin[1]), "Y"))
            if high > pin[3]:
                pieces.append(Shape("li1", (x0, pin[3], x1, high), "Y"))
            return output[:-1] + pieces

    li_tracks = grids.li1(table)
    height = rules.nm(table, "template", "height")
    rows = [int(li_tracks[0, j][1]) for j in range(1, height // rules.nm(table, "tracks", "li1_y_pitch"))]
    boxes = [shape.box for shape in output]
    best = None
    for x in tracks:
        for y in rows:
            box = (x - row.half_li, y - 2 * row.half_li, x + row.half_li, y + 2 * row.half_li)
            if not any(_overlap(box, other) for other in boxes) or not landing_clear(table, box, base):
                continue
            added = _area(box) - _area(box, within=boxes)
            candidate = Shape("li1", box, "Y", pin=True)
            if not _clear(table, base + output, [candidate]):
                continue
            rank = (added, abs(y - centre) + abs(x - (x0 + x1) // 2))
            if best is None or rank < best[0]:
                best = (rank, candidate)
    if best is None:
        return None
    return output + [best[1]]


def landing_pad(table, box):
    """The met1 pad of the router's li1 via, centred on a pin rectangle."""
    width, height = (rules.to_nm(table, value, "[landing] via_met1") for value in rules.value(table, "landing", "via_met1"))
    x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
    return (x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def landing_clear(table, box, shapes):
    """True where the via pad on the rectangle keeps met1 spacing from every met1 shape."""
    pad = landing_pad(table, box)
    space = rules.nm(table, "rules", "met1_space")
    return all(_gap(pad, shape.box) >= space for shape in shapes if shape.layer == "met1")


def _cells(boxes, holes=()):
    """Rectangles covering the union of boxes less the union of holes, on a compressed grid."""
    xs = sorted({v for box in list(boxes) + list(holes) for v in (box[0], box[2])})
    ys = sorted({v for box in list(boxes) + list(holes) for v in (box[1], box[3])})
    inside = lambda px, py, group: any(b[0] <= px < b[2] and b[1] <= py < b[3] for b in group)
    runs = []
    for j in range(len(ys) - 1):
        start = None
        for i in range(len(xs)):
            filled = i < len(xs) - 1 and inside(xs[i], ys[j], boxes) and not inside(xs[i], ys[j], holes)
            if filled and start is None:
                start = xs[i]
            elif not filled and start is not None:
                runs.append([start, ys[j], xs[i], ys[j + 1]])
                start = None
    merged = []
    for run in runs:
        for other in merged:
            if other[0] == run[0] and other[2] == run[2] and other[3] == run[1]:
                other[3] = run[3]
                break
        else:
            merged.append(run)
    return [tuple(box) for box in merged]


def _area(box, within=None):
    if within is None:
        return (box[2] - box[0]) * (box[3] - box[1])
    clipped = [(max(box[0], b[0]), max(box[1], b[1]), min(box[2], b[2]), min(box[3], b[3])) for b in within]
    clipped = [b for b in clipped if b[0] < b[2] and b[1] < b[3]]
    return sum(_area(b) for b in _cells(clipped))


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
    """Every signal pin holds all li1 of its net, its landing rectangle first, and any met1 that joins it."""
    pins = {}
    for shape in shapes:
        if shape.pin and shape.layer == "li1":
            direction = "OUTPUT" if shape.net == "Y" else "INPUT"
            pins.setdefault(shape.net, {"layer": "li1", "rects": [], "extra": [], "direction": direction,
                                        "use": "SIGNAL"})
            pins[shape.net]["rects"].append(shape.box)
    for shape in shapes:
        if shape.net in pins and shape.layer == "li1" and shape.box not in pins[shape.net]["rects"]:
            pins[shape.net]["rects"].append(shape.box)
        elif shape.net in pins and shape.layer == "met1" and ("met1", shape.box) not in pins[shape.net]["extra"]:
            pins[shape.net]["extra"].append(("met1", shape.box))
    height = rules.nm(table, "template", "height")
    half = rules.nm(table, "template", "rail_width") // 2
    margin = rules.nm(table, "well", "nwell_x_margin")
    nwell_y = [rules.to_nm(table, y, "[well] nwell_y") for y in rules.value(table, "well", "nwell_y")]
    rail = {"extra": [], "direction": "INOUT"}
    pins["VGND"] = {"layer": "met1", "rects": [(0, -half, width, half)], "use": "GROUND", **rail}
    pins["VPWR"] = {"layer": "met1", "rects": [(0, height - half, width, height + half)], "use": "POWER", **rail}
    pins["VPB"] = {"layer": "nwell", "rects": [(-margin, nwell_y[0], width + margin, nwell_y[1])],
                   "use": "POWER", **rail}
    pins["VNB"] = {"layer": "pwell", "rects": [(0, -half, width, half)], "use": "GROUND", **rail}
    return pins


def pin_boxes(pin):
    """Every (layer, box) of a pin."""
    return [(pin["layer"], box) for box in pin["rects"]] + list(pin.get("extra", []))


def _obstructions(shapes, pins):
    """li1 and met1 outside the pins. A shape that overlaps a pin is cut into rectangles around it."""
    found = []
    for layer in ("li1", "met1"):
        holes = [box for pin in pins.values() for pin_layer, box in pin_boxes(pin) if pin_layer == layer]
        for shape in shapes:
            if shape.layer != layer or shape.box in holes:
                continue
            if any(_overlap(shape.box, hole) for hole in holes):
                found += [(layer, *box) for box in _cells([shape.box], holes)]
            else:
                found.append((layer, *shape.box))
    return list(dict.fromkeys(found))


def _labels(table, design, pins):
    """A pin shape and a label on every rectangle of a signal pin, and one on each rail and well."""
    grid = rules.nm(table, "kit", "grid")
    for name, pin in pins.items():
        boxes = pin_boxes(pin) if pin["use"] == "SIGNAL" else [(pin["layer"], pin["rects"][0])]
        for index, (layer, box) in enumerate(boxes):
            x0, y0, x1, y1 = box
            point = label_point(grid, box, f"{design.name}: {layer} shape {' '.join(map(_um, box))} of pin {name}")
            design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=name, name=f"{name}.{index}"))
            design.append(Text(xy=point, layer=[layer, "label"], text=name))


def label_point(grid, box, what):
    """The centre of a box snapped down to the manufacturing grid, and kept inside the box."""
    # Magic rescales its internal grid by 5 on reading one label off the 0.005 um grid, so a label
    # never takes the integer-nm centre of its box.
    point = []
    for low, high in ((box[0], box[2]), (box[1], box[3])):
        value = max((low + high) // 2 // grid * grid, -(-low // grid) * grid)
        if value > high:
            raise GenerateError(f"{what} holds no point of the {grid / rules.NM:.3f} um grid, "
                                f"so its label cannot be placed")
        point.append(value)
    return point


# ANTENNA AREAS
def _antenna(table, cell, columns, sizes, sequences, gate_x):
    """Gate area on each input, and on the output the drawn diffusion of every Y source/drain, in um2."""
    length = rules.value(table, "device", "l")
    half = rules.nm(table, "device", "l") // 2
    areas = {name: ("gate", 0.0) for name in cell.inputs}
    diff = 0
    for kind in ("nfet", "pfet"):
        widths = [sizes[name, kind][1] for name in columns]
        for index, name in enumerate(columns):
            areas[name] = ("gate", areas[name][1] + widths[index] / rules.NM * length)
        flags = contacted(sequences[kind], "VGND" if kind == "nfet" else "VPWR")
        shapes, _, _, _ = templates.stack_geometry(table, kind, widths, flags, gate_x[kind])
        diffusion = [shape[1:] for shape in shapes if shape[0] == "diff"]
        for column, net in enumerate(sequences[kind]):
            if net != "Y":
                continue
            left = gate_x[kind][column - 1] + half if column > 0 else min(box[0] for box in diffusion)
            right = gate_x[kind][column] - half if column < len(columns) else max(box[2] for box in diffusion)
            clipped = [(max(box[0], left), box[1], min(box[2], right), box[3]) for box in diffusion]
            diff += sum(_area(box) for box in _cells([box for box in clipped if box[0] < box[2]]))
    areas["Y"] = ("diff", diff / rules.NM ** 2)
    return areas
