import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import rules as rule_table
from . import spice

ROOT = Path(__file__).resolve().parent.parent
RULES = rule_table.RULES
BENCH = ROOT / "benches" / "drive_ratio.sp"
RUN_DIR = ROOT / "build" / "sizing"
REPORT = ROOT / "build" / "sizing.json"

NM = 1000                           # nm per um
DEVICES = ("nfet", "pfet")
DEPTHS = (1, 2, 3)
STACKS = (2, 3)
MISS_PERCENT = 5.0                  # snapped width this far from derived is a sizing miss
PASSES = 4                          # bench runs of the fixed point, at most
BENCH_TIMEOUT = 120                 # seconds

REQUIRED = {
    "kit": ("pdk", "nfet", "pfet", "models", "grid"),
    "device": ("l", "w_min", "nfet_finger_max", "pfet_finger_max"),
    "buildable": ("max_fingers",),
}


class SizingError(Exception):
    pass


class RuleTableError(SizingError):
    pass


class BenchError(SizingError):
    pass


@dataclass(frozen=True)
class Snap:
    fingers: int
    finger_width: float             # um
    width: float                    # um, total


# RULE TABLE

def load_rules(path=RULES):
    try:
        table = rule_table.load(path)
    except rule_table.RuleError as error:
        raise RuleTableError(str(error)) from None
    path = Path(path)

    for section, keys in REQUIRED.items():
        if not isinstance(table.get(section), dict):
            raise RuleTableError(f"{path}: section [{section}] is missing")
        for key in keys:
            if key not in table[section]:
                raise RuleTableError(f"{path}: [{section}] {key} is missing")

    for key in REQUIRED["device"]:
        _positive(table, path, "device", key)
    _positive(table, path, "kit", "grid")
    fingers = table["buildable"]["max_fingers"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise RuleTableError(f"{path}: [buildable] max_fingers must be a whole number of at least 1")

    grid = _nm(table["kit"]["grid"])
    for key in ("w_min", "nfet_finger_max", "pfet_finger_max"):
        value = table["device"][key]
        if abs(value * NM - _nm(value)) > 1e-6 or _nm(value) % grid:
            raise RuleTableError(f"{path}: [device] {key} = {value} is off the {table['kit']['grid']} um grid")
        if _nm(value) < _nm(table["device"]["w_min"]):
            raise RuleTableError(f"{path}: [device] {key} = {value} is below w_min")

    return table


def _positive(table, path, section, key):
    value = table[section][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise RuleTableError(f"{path}: [{section}] {key} must be a positive number, found {value!r}")


def _nm(value):
    return round(value * NM)


# BUILDABLE WIDTHS

def buildable_widths(rules, device):
    """Every buildable total width, with the fewest fingers that reach it."""
    if device not in DEVICES:
        raise ValueError(f"unknown device type {device!r}, expected one of {DEVICES}")
    grid = _nm(rules["kit"]["grid"])
    narrowest = _nm(rules["device"]["w_min"])
    widest = _nm(rules["device"][f"{device}_finger_max"])

    totals = {}
    for fingers in range(1, rules["buildable"]["max_fingers"] + 1):
        for finger in range(narrowest, widest + 1, grid):
            totals.setdefault(fingers * finger, (fingers, finger))
    return [Snap(fingers, finger / NM, total / NM) for total, (fingers, finger) in sorted(totals.items())]


def buildable(rules, device, fingers, finger_width):
    """The device as a Snap, or a SizingError that names the rule it breaks."""
    if device not in DEVICES:
        raise ValueError(f"unknown device type {device!r}, expected one of {DEVICES}")
    limit = rules["buildable"]["max_fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= limit:
        raise SizingError(f"{device}: {fingers!r} fingers, expected a whole number from 1 to {limit}")
    if isinstance(finger_width, bool) or not isinstance(finger_width, (int, float)) \
            or not math.isfinite(finger_width):
        raise SizingError(f"{device}: finger width {finger_width!r} is not a number")

    grid = _nm(rules["kit"]["grid"])
    finger = _nm(finger_width)
    if abs(finger_width * NM - finger) > 1e-6 or finger % grid:
        raise SizingError(f"{device}: finger of {finger_width} um is off the {rules['kit']['grid']} um grid")
    if finger < _nm(rules["device"]["w_min"]):
        raise SizingError(f"{device}: finger of {finger_width} um is under w_min, "
                          f"{rules['device']['w_min']} um")
    if finger > _nm(rules["device"][f"{device}_finger_max"]):
        raise SizingError(f"{device}: finger of {finger_width} um is over {device}_finger_max, "
                          f"{rules['device'][f'{device}_finger_max']} um")
    return Snap(fingers, finger / NM, fingers * finger / NM)


def snap(width, rules, device):
    """The buildable width for a derived one.

    Among the buildable widths within MISS_PERCENT of the derived width the
    one with the fewest fingers wins, then the nearest, then the narrower.
    Where none lies that close, the nearest wins, the narrower on a tie, and
    the result is a miss.
    """
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
        raise SizingError(f"cannot snap a {device} width of {width!r} um")
    return pick([(choice, width) for choice in buildable_widths(rules, device)])


def pick(candidates):
    """The snap rule over (Snap, derived width) pairs, each with its own derived width."""
    if not candidates:
        raise SizingError("no buildable width to choose from")

    # Distances are rounded to a femtometre so that float noise cannot break a tie.
    def distance(pair):
        choice, derived = pair
        return round(abs(choice.width - derived) * NM, 6)

    near = [pair for pair in candidates if not is_miss(pair[1], pair[0].width)]
    if near:
        return min(near, key=lambda pair: (pair[0].fingers, distance(pair), pair[0].width))[0]
    return min(candidates, key=lambda pair: (distance(pair), pair[0].width))[0]


def is_miss(derived, snapped):
    return distance_percent(derived, snapped) > MISS_PERCENT


def distance_percent(derived, snapped):
    # Rounded so that a width exactly MISS_PERCENT away counts as within it.
    return round(abs(snapped - derived) / derived * 100, 9)


# BENCH

def models_path(rules):
    try:
        return spice.models(rules, BENCH)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def _set_parameters(text, values, bench):
    lines = text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        for name, value in values.items():
            pattern = re.compile(rf"(?<=\s){name}=\S+")
            if pattern.search(line):
                line = pattern.sub(f"{name}={value:g}", line)
                found.add(name)
        lines[index] = line
    missing = sorted(set(values) - found)
    if missing:
        raise BenchError(f"{bench}: no .param line sets {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def _set_models(text, models, bench):
    pattern = re.compile(r"^\.lib\s+\S+(\s+\w+)\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"{bench}: expected exactly one '.lib <models> <corner>' line")
    return pattern.sub(lambda match: f'.lib "{models}"{match.group(1)}', text)


def run_bench(rules, widths, run_dir=RUN_DIR, bench=BENCH):
    """One ngspice run of the drive bench at the given widths (um).

    widths holds wr (the r reference width) and w<n|p><depth> for depths 2
    and 3. Returns the effective currents (A) the deck prints.
    """
    bench = Path(bench)
    run_dir = Path(run_dir)
    if not bench.is_file():
        raise BenchError(f"{bench}: deck not found")
    text = _set_parameters(bench.read_text(), {**widths, "l": rules["device"]["l"]}, bench)
    text = _set_models(text, models_path(rules), bench)
    expected = [f"{device}_ref" for device in DEVICES]
    expected += [f"{device}_{kind}{depth}" for device in DEVICES for kind in ("single", "stack") for depth in STACKS]
    try:
        values, log = spice.run(text, run_dir, bench.name, BENCH_TIMEOUT, bench, expected)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    bad = [name for name in expected if not values[name] > 0]
    if bad:
        raise BenchError(f"{bench}: non-positive current for {', '.join(bad)}, see {log}")
    return {name: values[name] for name in expected}


def _bench_widths(reference, stacks):
    widths = {"wr": reference}
    for device in DEVICES:
        for depth in STACKS:
            widths[f"w{device[0]}{depth}"] = stacks[device][depth]
    return widths


def _stack_factors(currents):
    return {device: {depth: currents[f"{device}_single{depth}"] / currents[f"{device}_stack{depth}"]
                     for depth in STACKS}
            for device in DEVICES}


# SIZING

def measure(rules, run_dir=RUN_DIR):
    """r, the stack factors and the snapped widths, by a fixed point of the bench.

    Every pass measures each stack at the finger width the previous pass
    snapped it to, starting from w_min. A depth has settled when the k
    measured at a finger width snaps back to that same finger width. The
    passes stop once every depth has settled, or after PASSES.
    """
    run_dir = Path(run_dir)
    unit = rules["device"]["w_min"]
    wide = rules["device"]["pfet_finger_max"]
    widths = {device: {depth: unit for depth in STACKS} for device in DEVICES}
    history = {device: {depth: [] for depth in STACKS} for device in DEVICES}
    ratios = []

    # Fixed point
    for number in range(1, PASSES + 1):
        reference = unit if number == 1 else wide
        currents = run_bench(rules, _bench_widths(reference, widths), run_dir / f"pass{number}")
        if number <= 2:
            ratios.append({"width": reference, "value": currents["nfet_ref"] / currents["pfet_ref"]})

        factors = _stack_factors(currents)
        for device in DEVICES:
            for depth in STACKS:
                history[device][depth].append({
                    "width": widths[device][depth],
                    "value": factors[device][depth],
                    "snap": snap(factors[device][depth] * unit, rules, device),
                })

        moving = [(device, depth) for device in DEVICES for depth in STACKS
                  if not _settled(history[device][depth][-1])]
        if number >= 2 and not moving:
            break
        widths = {device: {depth: history[device][depth][-1]["snap"].finger_width for depth in STACKS}
                  for device in DEVICES}

    # Results
    results = {
        "bench": BENCH.relative_to(ROOT).as_posix(),
        "passes": number,
        "r": ratios,
        "k": {},
        "devices": {},
        "misses": [],
    }
    for device in DEVICES:
        results["k"][device] = {}
        results["devices"][device] = {}
        for depth in DEPTHS:
            if depth == 1:
                factor = 1.0
                chosen = snap(unit, rules, device)
            else:
                passes = history[device][depth]
                entry, chosen = _resolve(passes, unit)
                factor = entry["value"]
                settled = _settled(passes[-1])
                results["k"][device][str(depth)] = {
                    "value": factor,
                    "width": entry["width"],
                    "settled": settled,
                    "passes": [{"width": item["width"], "value": item["value"],
                                "snapped": _snap_record(item["snap"])} for item in passes],
                }
                if not settled:
                    alternates = _alternates(passes)
                    results["misses"].append({
                        "device": device,
                        "depth": depth,
                        "kind": "unsettled",
                        "widths": alternates,
                        "chosen": _snap_record(chosen),
                        "text": f"{device} k_{depth} did not settle in {len(passes)} passes and moves between "
                                f"fingers of {' and '.join(f'{width:g}' for width in alternates)} um. "
                                f"The snap rule chose {chosen.fingers} x {chosen.finger_width:g} um",
                    })

            derived = factor * unit
            distance = distance_percent(derived, chosen.width)
            results["devices"][device][str(depth)] = {
                "derived": derived,
                "width": chosen.width,
                "fingers": chosen.fingers,
                "finger_width": chosen.finger_width,
                "distance_percent": distance,
                "miss": is_miss(derived, chosen.width),
            }
            if is_miss(derived, chosen.width):
                results["misses"].append({
                    "device": device,
                    "depth": depth,
                    "kind": "width",
                    "derived": derived,
                    "width": chosen.width,
                    "distance_percent": distance,
                    "text": f"{device} depth {depth} derives at {derived:.3f} um and is drawn at "
                            f"{chosen.fingers} x {chosen.finger_width:g} um ({distance:.1f}% away)",
                })
    return results


def _settled(entry):
    return _nm(entry["snap"].finger_width) == _nm(entry["width"])


def _resolve(passes, unit):
    """The pass whose k belongs to the drawn device, and that device.

    A settled depth takes its last pass. Otherwise every pass after the
    first measured the finger width of the snap before it, so that snap is
    a candidate with its own k, and the snap rule picks among them. The k
    reported is then always measured at the drawn finger width.
    """
    if _settled(passes[-1]):
        return passes[-1], passes[-1]["snap"]

    candidates = {}
    for before, entry in zip(passes, passes[1:]):
        candidates[before["snap"]] = entry
    chosen = pick([(choice, entry["value"] * unit) for choice, entry in candidates.items()])
    return candidates[chosen], chosen


def _alternates(passes):
    widths = []
    for entry in passes[1:]:
        if entry["width"] not in widths:
            widths.append(entry["width"])
    return widths


def _snap_record(choice):
    return {"width": choice.width, "fingers": choice.fingers, "finger_width": choice.finger_width}


def sizing_section(results, rules):
    """The [sizing] section of the rule table for these results."""
    unit = float(rules["device"]["w_min"])
    lines = [
        "# SIZING",
        "# Energy-first sizing. Both unit devices are w_min, and a device in a",
        "# series path of depth N is k_N x w_min, snapped to the buildable width",
        "# with the fewest fingers within 5%, then the nearest. Each k_N is",
        "# measured at the finger width its depth is drawn with, r at w_min and",
        "# at pfet_finger_max. Figures from benches/drive_ratio.sp through",
        "# python -m wellsized.sizing, at tt, 1.8 V, 25 C.",
    ]
    if results["misses"]:
        lines.append("# Listed misses:")
        lines += [f"#   {miss['text']}" for miss in results["misses"]]
    lines += [
        "[sizing]",
        f"unit_nfet = {unit}",
        f"unit_pfet = {unit}",
    ]
    for device in DEVICES:
        for depth in DEPTHS:
            entry = results["devices"][device][str(depth)]
            lines.append(f"{device}_depth{depth} = {{ width = {float(entry['width'])}, fingers = {entry['fingers']} }}")
    for name, entry in zip(("r_unit", "r_wide"), results["r"]):
        lines.append(f"{name} = {{ value = {entry['value']:.3f}, width = {float(entry['width'])} }}")
    for device in DEVICES:
        for depth in STACKS:
            entry = results["k"][device][str(depth)]
            lines.append(f"{device}_k{depth} = {{ value = {entry['value']:.3f}, width = {float(entry['width'])} }}")
    return "\n".join(lines) + "\n"


def _summary(results):
    lines = ["r  " + "  ".join(f"{entry['value']:.3f} at {entry['width']:g} um" for entry in results["r"])]
    for device in DEVICES:
        for depth in STACKS:
            entry = results["k"][device][str(depth)]
            steps = ", ".join(f"{item['value']:.4f} at {item['width']:g}" for item in entry["passes"])
            state = "settled" if entry["settled"] else "not settled"
            lines.append(f"{device} k{depth} {entry['value']:.3f} at {entry['width']:g} um, {state} ({steps})")
    lines.append("device depth derived  width fingers x finger  distance")
    for device in DEVICES:
        for depth in DEPTHS:
            entry = results["devices"][device][str(depth)]
            lines.append(f"{device:6} {depth:5} {entry['derived']:7.4f} {entry['width']:6g} "
                         f"{entry['fingers']:7} x {entry['finger_width']:<6g} {entry['distance_percent']:6.2f}%"
                         + ("  miss" if entry["miss"] else ""))
    for miss in results["misses"]:
        lines.append(f"miss: {miss['text']}")
    return "\n".join(lines)


def main():
    try:
        rules = load_rules()
        results = measure(rules)
    except SizingError as error:
        raise SystemExit(f"wellsized.sizing: {error}") from None
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(json.dumps(results, indent=2) + "\n")
    print(_summary(results))
    print(f"\nwrote {REPORT.relative_to(ROOT)}\n")
    print(sizing_section(results, rules), end="")


if __name__ == "__main__":
    sys.exit(main())
