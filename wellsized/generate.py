"""Draws a cell from its pull-down expression and gate order."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import laygo2
from laygo2.object.physical import Pin, Rect, Text

from . import grids, network, rules, templates


class GenerateError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    inputs: list
    pull_down: str
    order: list
    sizes: dict = field(default_factory=dict)   # gate -> {"nfet": (fingers, um), "pfet": ...}
    kit: str = ""                               # nearest kit macro, as sky130_fd_sc_hd__nand2_1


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
            sizes[name, kind] = (fingers, finger_nm)
        if sizes[name, "nfet"][0] != sizes[name, "pfet"][0]:
            raise GenerateError(
                f"{cell.name}: input {name} has {sizes[name, 'nfet'][0]} NMOS and "
                f"{sizes[name, 'pfet'][0]} PMOS fingers; gate columns are shared, so the counts must agree")
    return sizes


# EULER PATH
def strip_sequence(cell, net, columns):
    """Source/drain nets along one strip; the output must end it on the right."""
    walks = []
    first = net.devices[columns[0]].ends
    for start in dict.fromkeys(first):
        nets, ok = [start], True
        for name in columns:
            a, b = net.devices[name].ends
            if nets[-1] == a:
                nets.append(b)
            elif nets[-1] == b:
                nets.append(a)
            else:
                ok = False
                break
        if ok:
            walks.append(nets)
    if not walks:
        raise GenerateError(
            f"{cell.name}: gate order {' '.join(cell.order)} is no Euler path of the "
            f"{net.kind} network; it would need a diffusion break, which this generator does not draw")
    for nets in walks:
        if nets[-1] == "Y":
            return nets
    raise GenerateError(
        f"{cell.name}: gate order {' '.join(cell.order)} ends the {net.kind} strip on "
        f"{walks[0][-1]}; the output Y must end both strips on the right")


# LAYOUT
def generate(cell, table=None):
    table = table or rules.load()
    gate = network.build(cell.name, cell.inputs, cell.pull_down)
    if sorted(cell.order) != sorted(cell.inputs):
        raise GenerateError(f"{cell.name}: gate order {cell.order} must name each input once")
    sizes = _sizes(table, cell, gate)

    columns = [name for name in cell.order for _ in range(sizes[name, "nfet"][0])]
    n = len(columns)
    site = rules.nm(table, "template", "site")
    height = rules.nm(table, "template", "height")
    width = (n + 2) * site

    def um(key, section="rules"):
        return rules.nm(table, section, key)

    design = laygo2.object.database.Design(name=cell.name, libname="wellsized")
    place = grids.placement(table)
    li1_tracks = grids.li1(table)
    shapes = []

    def add(layer, x0, y0, x1, y1, net=None):
        rect = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net)
        design.append(rect)
        shapes.append((layer, x0, y0, x1, y1, net))

    # STACKS
    sequences, stubs, stacks, devices = {}, {}, [], []
    for kind, net in (("nfet", gate.nmos), ("pfet", gate.pmos)):
        nets = strip_sequence(cell, net, columns)
        contacts = [name in ("VGND", "VPWR", "Y") or nets.count(name) > 1 for name in nets]
        widths = [sizes[name, kind][1] for name in columns]
        params = {"table": table, "kind": kind, "widths": widths, "contacts": contacts,
                  "nets": nets, "cellname": f"{cell.name}_{kind}"}
        instance = templates.STACK.generate(name=f"{kind}_stack", params=params)
        design.place(instance, place, [1, 0])
        origin = tuple(int(v) for v in instance.xy)
        stacks.append((f"{cell.name}_{kind}", origin))
        sequences[kind] = nets
        for column, pin in instance.pins.items():
            (x0, y0), (x1, y1) = pin.xy
            stubs[kind, int(column[2:])] = [int(x0), int(y0), int(x1), int(y1)]
        for name in cell.order:
            devices.append((kind, name, sizes[name, kind][0], sizes[name, kind][1]))

    # RAILS
    rail_half = um("rail_width", "template") // 2
    li_rail = um("li_rail_half", "template")
    mcon = um("mcon") // 2
    add("met1", 0, -rail_half, width, rail_half, "VGND")
    add("met1", 0, height - rail_half, width, height + rail_half, "VPWR")
    add("li1", 0, -li_rail, width, li_rail, "VGND")
    add("li1", 0, height - li_rail, width, height + li_rail, "VPWR")
    for k in range(width // site):
        x, _ = li1_tracks[k, 0]
        for y in (0, height):
            add("mcon", x - mcon, y - mcon, x + mcon, y + mcon)

    # SOURCE/DRAIN WIRING
    half_li = um("li_width") // 2
    x_out = int(li1_tracks[n + 1, 0][0])
    pad_y = um("y", "pads")
    met1_end = um("met1_mcon_enclosure_end")
    met1_side = um("met1_mcon_enclosure")
    tracks = {"nfet": [um("nmos_met1_y", "wiring")],
              "pfet": [rules.to_nm(table, y, "[wiring] pmos_met1_y") for y in rules.value(table, "wiring", "pmos_met1_y")]}
    for kind, rail in (("nfet", "VGND"), ("pfet", "VPWR")):
        nets = sequences[kind]
        shared = [name for name in dict.fromkeys(nets)
                  if name != rail and (nets.count(name) > 1)]
        if len(shared) > len(tracks[kind]):
            raise GenerateError(
                f"{cell.name}: {kind} nets {', '.join(shared)} each need a met1 join, "
                f"and the strip has {len(tracks[kind])} track(s) for them")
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
                add("mcon", x - mcon, bars[name] - mcon, x + mcon, bars[name] + mcon)
            add("li1", x0, y0, x1, y1, name)
            stubs[kind, column] = [x0, y0, x1, y1]
        for name, y in bars.items():
            xs = [(stubs[kind, c][0] + stubs[kind, c][2]) // 2 for c, net in enumerate(nets) if net == name]
            add("met1", min(xs) - mcon - met1_end, y - mcon - met1_side,
                max(xs) + mcon + met1_end, y + mcon + met1_side, name)
        x0, y0, x1, y1 = stubs[kind, n]
        add("li1", x0, y0, x_out + half_li, y1, "Y")

    # OUTPUT STRIP
    reach = um("output_half_height", "wiring")
    strip = (x_out - half_li, pad_y - reach, x_out + half_li, pad_y + reach)
    add("li1", *strip, "Y")

    # GATE PADS
    step = um("step", "pads")
    max_offset = um("max_offset", "pads")
    licon = um("licon") // 2
    pad_x = licon + um("licon_poly_enclosure")
    pad_y_half = licon + um("licon_poly_enclosure_end")
    pin_half = um("li_half_height", "pads")
    npc = um("npc_licon_enclosure")
    pins, centres = {}, []
    for index, name in enumerate(columns):
        x = int(li1_tracks[index + 1, 0][0])
        offset = step * (2 * index - (n - 1)) // 2
        if abs(offset) > max_offset:
            raise GenerateError(f"{cell.name}: {n} gates need pad offsets past {max_offset / rules.NM} um")
        centre = x + offset
        centres.append(centre)
        add("poly", centre - pad_x, pad_y - pad_y_half, centre + pad_x, pad_y + pad_y_half)
        add("licon", centre - licon, pad_y - licon, centre + licon, pad_y + licon)
        rect = (x - licon - abs(offset), pad_y - pin_half, x + licon + abs(offset), pad_y + pin_half)
        add("li1", *rect, name)
        pins.setdefault(name, {"layer": "li1", "rects": [], "direction": "INPUT", "use": "SIGNAL"})
        pins[name]["rects"].append(rect)
    add("npc", centres[0] - licon - npc, pad_y - licon - npc, centres[-1] + licon + npc, pad_y + licon + npc)

    pins["Y"] = {"layer": "li1", "rects": [strip], "direction": "OUTPUT", "use": "SIGNAL"}
    pins["VGND"] = {"layer": "met1", "rects": [(0, -rail_half, width, rail_half)], "direction": "INOUT", "use": "GROUND"}
    pins["VPWR"] = {"layer": "met1", "rects": [(0, height - rail_half, width, height + rail_half)],
                    "direction": "INOUT", "use": "POWER"}

    # WELL, IMPLANTS, MARKERS
    margin = um("nwell_x_margin", "well")
    nwell_y = [rules.to_nm(table, y, "[well] nwell_y") for y in rules.value(table, "well", "nwell_y")]
    add("nwell", -margin, nwell_y[0], width + margin, nwell_y[1])
    for layer in ("nsdm", "psdm", "hvtp"):
        low, high = (rules.to_nm(table, y, f"[well] {layer}_y") for y in rules.value(table, "well", f"{layer}_y"))
        add(layer, 0, low, width, high)
    add("standardc", 0, 0, width, height)
    add("prboundary", 0, 0, width, height)
    pins["VPB"] = {"layer": "nwell", "rects": [(-margin, nwell_y[0], width + margin, nwell_y[1])],
                   "direction": "INOUT", "use": "POWER"}
    pins["VNB"] = {"layer": "pwell", "rects": [(0, -rail_half, width, rail_half)],
                   "direction": "INOUT", "use": "GROUND"}

    # LABELS
    for name, pin in pins.items():
        x0, y0, x1, y1 = pin["rects"][0]
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        if name in ("VPB",):
            y = (nwell_y[0] + nwell_y[1]) // 2
        design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[pin["layer"], "pin"], netname=name, name=name))
        design.append(Text(xy=[x, y], layer=[pin["layer"], "label"], text=name))

    # LEF OBSTRUCTIONS
    pin_rects = {(pin["layer"], *rect) for pin in pins.values() for rect in pin["rects"]}
    obstructions = [(layer, x0, y0, x1, y1) for layer, x0, y0, x1, y1, _ in shapes
                    if layer in ("li1", "met1") and (layer, x0, y0, x1, y1) not in pin_rects]

    antenna = _antenna(table, cell, columns, sizes, sequences)
    return Layout(cell, gate, design, width, height, pins, obstructions, stacks, devices, antenna, sequences)


def _antenna(table, cell, columns, sizes, sequences):
    """Gate area on each input and drain diffusion on the output, in um2."""
    site = rules.nm(table, "template", "site") / rules.NM
    length = rules.value(table, "device", "l")
    end = (rules.nm(table, "rules", "licon") / 2 + rules.nm(table, "rules", "licon_diff_enclosure_end")) / rules.NM
    half = site / 2 - length / 2
    areas = {name: ("gate", 0.0) for name in cell.inputs}
    diff = 0.0
    for kind in ("nfet", "pfet"):
        widths = [sizes[name, kind][1] / rules.NM for name in columns]
        for index, name in enumerate(columns):
            areas[name] = ("gate", areas[name][1] + widths[index] * length)
        for column, net in enumerate(sequences[kind]):
            if net != "Y":
                continue
            if column > 0:
                diff += widths[column - 1] * half
            if column < len(columns):
                diff += widths[column] * half
            if column in (0, len(columns)):
                diff += widths[min(column, len(columns) - 1)] * end
    areas["Y"] = ("diff", diff)
    return areas


# COMMAND LINE
def main(cell, argv=None):
    from . import build
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else Path("build")
    table = rules.load()
    try:
        layout = build.build(cell.name, out, table)
    except (ValueError, OSError) as error:
        sys.exit(f"{cell.name}: {error}")
    print(f"{cell.name}: {layout.width / rules.NM:.2f} x {layout.height / rules.NM:.2f} um")
    return layout
