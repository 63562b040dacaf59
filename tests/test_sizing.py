import os
import re
import shutil
import subprocess
import tomllib

import numpy
import pytest

from wellsized import sizing


@pytest.fixture(scope="module")
def rules():
    return sizing.load_rules()


@pytest.fixture(scope="module")
def fresh(rules, tmp_path_factory):
    return sizing.measure(rules, tmp_path_factory.mktemp("sizing"))


# SNAPPING

def test_snap_single_finger_limit(rules):
    assert sizing.snap(0.655, rules, "nfet") == sizing.Snap(1, 0.655, 0.655)


def test_snap_past_finger_limit(rules):
    # 0.66 cannot be drawn at all, one finger is too wide and two are too narrow
    assert 0.66 not in [choice.width for choice in sizing.buildable_widths(rules, "nfet")]
    result = sizing.snap(0.66, rules, "nfet")
    assert result == sizing.Snap(1, 0.655, 0.655)
    assert result.finger_width <= rules["device"]["nfet_finger_max"]


def test_snap_pfet_finger_limit(rules):
    assert sizing.snap(0.975, rules, "pfet") == sizing.Snap(1, 0.975, 0.975)
    assert sizing.snap(0.98, rules, "pfet") == sizing.Snap(1, 0.975, 0.975)


def test_snap_below_minimum_goes_up(rules):
    assert sizing.snap(0.415, rules, "nfet") == sizing.Snap(1, 0.42, 0.42)
    assert sizing.snap(0.42, rules, "nfet") == sizing.Snap(1, 0.42, 0.42)


def test_snap_tie_takes_narrower(rules):
    # 0.655 is one finger and 0.84 is the narrowest pair
    assert sizing.snap((0.655 + 0.84) / 2, rules, "nfet") == sizing.Snap(1, 0.655, 0.655)

    # 0.845 is off every finger count, halfway between 2 x 0.42 and 2 x 0.425
    assert sizing.snap(0.845, rules, "nfet") == sizing.Snap(2, 0.42, 0.84)


def test_snap_gap_either_side_of_midpoint(rules):
    assert sizing.snap(0.747, rules, "nfet") == sizing.Snap(1, 0.655, 0.655)
    assert sizing.snap(0.748, rules, "nfet") == sizing.Snap(2, 0.42, 0.84)


def test_snap_tie_within_band(rules):
    assert sizing.snap(1.055, rules, "nfet") == sizing.Snap(2, 0.525, 1.05)
    assert sizing.snap(1.0549, rules, "nfet") == sizing.Snap(2, 0.525, 1.05)
    assert sizing.snap(1.0551, rules, "nfet") == sizing.Snap(2, 0.53, 1.06)


def test_snap_example(rules):
    assert sizing.snap(0.735, rules, "nfet") == sizing.Snap(1, 0.655, 0.655)


def test_snap_rejects_nonsense(rules):
    for width in (0, -0.5, float("nan"), float("inf")):
        with pytest.raises(sizing.SizingError):
            sizing.snap(width, rules, "nfet")


def test_buildable_fingers_on_grid(rules):
    grid = round(rules["kit"]["grid"] * sizing.NM)
    for device in sizing.DEVICES:
        limit = rules["device"][f"{device}_finger_max"]
        for choice in sizing.buildable_widths(rules, device):
            assert rules["device"]["w_min"] <= choice.finger_width <= limit
            assert round(choice.finger_width * sizing.NM) % grid == 0
            assert round(choice.fingers * choice.finger_width * sizing.NM) == round(choice.width * sizing.NM)
            assert choice.fingers <= rules["buildable"]["max_fingers"]
            assert sizing.buildable(rules, device, choice.fingers, choice.finger_width) == choice


# BUILDABLE DEVICES

@pytest.mark.parametrize("device", sizing.DEVICES)
def test_finger_under_minimum_refused(rules, device):
    with pytest.raises(sizing.SizingError, match=r"finger of 0\.415 um is under w_min"):
        sizing.buildable(rules, device, 2, 0.415)
    assert sizing.buildable(rules, device, 2, 0.42) == sizing.Snap(2, 0.42, 0.84)
    assert 0.415 not in [choice.finger_width for choice in sizing.buildable_widths(rules, device)]


@pytest.mark.parametrize("device, widest, past", [("nfet", 0.655, 0.66), ("pfet", 0.975, 0.98)])
def test_one_finger_limit(rules, device, widest, past):
    assert sizing.buildable(rules, device, 1, widest) == sizing.Snap(1, widest, widest)
    with pytest.raises(sizing.SizingError, match=rf"finger of {past} um is over {device}_finger_max"):
        sizing.buildable(rules, device, 1, past)
    assert past not in [choice.width for choice in sizing.buildable_widths(rules, device) if choice.fingers == 1]


def test_buildable_rejects_nonsense(rules):
    with pytest.raises(sizing.SizingError, match="off the 0.005 um grid"):
        sizing.buildable(rules, "nfet", 1, 0.4225)
    for fingers in (0, rules["buildable"]["max_fingers"] + 1, 2.0, True, "2"):
        with pytest.raises(sizing.SizingError, match="fingers, expected a whole number"):
            sizing.buildable(rules, "nfet", fingers, 0.42)
    for width in (float("nan"), "0.42", None):
        with pytest.raises(sizing.SizingError, match="is not a number"):
            sizing.buildable(rules, "nfet", 1, width)
    with pytest.raises(ValueError, match="unknown device type"):
        sizing.buildable(rules, "nofet", 1, 0.42)


# SNAP RULE

def test_pfet_three_stack_takes_two_fingers(rules):
    # k_3 = 3.037 at 0.42 um; the nearest buildable width is 3 x 0.425 (1.275)
    derived = 1.2755
    nearest = min(sizing.buildable_widths(rules, "pfet"), key=lambda choice: abs(choice.width - derived))
    assert nearest == sizing.Snap(3, 0.425, 1.275)

    result = sizing.snap(derived, rules, "pfet")
    assert result == sizing.Snap(2, 0.64, 1.28)
    assert not sizing.is_miss(derived, result.width)


@pytest.mark.parametrize("derived, expected", [
    (1.276, sizing.Snap(2, 0.64, 1.28)),            # 3 x 0.425 nearer and below
    (1.274, sizing.Snap(2, 0.635, 1.27)),           # 3 x 0.425 nearer and above
])
def test_fewest_fingers_either_side(rules, derived, expected):
    assert sizing.snap(derived, rules, "pfet") == expected


def test_fewest_fingers_over_exact_width(rules):
    # 3 x 0.445 and 2 x 0.5 are exact, the fewer fingers are within 5%
    assert sizing.snap(1.335, rules, "nfet") == sizing.Snap(2, 0.655, 1.31)
    assert sizing.snap(1.0, rules, "pfet") == sizing.Snap(1, 0.975, 0.975)


def test_no_candidate_within_band(rules):
    result = sizing.snap(0.727, rules, "nfet")
    assert result == sizing.Snap(1, 0.655, 0.655)
    assert sizing.is_miss(0.727, result.width)


@pytest.mark.parametrize("derived, width, miss", [
    (0.6894, 0.655, False),                         # 0.655 is 4.99% narrow
    (0.6895, 0.655, True),                          # 5.004% narrow
    (0.8001, 0.84, False),                          # 2 x 0.42 is 4.99% wide
    (0.7999, 0.84, True),                           # 5.01% wide, and still the nearest
])
def test_band_edge_in_nfet_gap(rules, derived, width, miss):
    result = sizing.snap(derived, rules, "nfet")
    assert result.width == width
    assert sizing.is_miss(derived, result.width) is miss


def test_miss_exactly_at_limit():
    assert not sizing.is_miss(1.0, 0.95)
    assert not sizing.is_miss(1.0, 1.05)


def test_pick_with_own_derived_widths():
    two = (sizing.Snap(2, 0.645, 1.29), 1.2756)
    three = (sizing.Snap(3, 0.425, 1.275), 1.2928)
    assert sizing.pick([two, three]) == two[0]
    assert sizing.pick([three, two]) == two[0]

    # two fingers out of band against their own derived width, three within
    far = (sizing.Snap(2, 0.645, 1.29), 1.40)
    assert sizing.pick([far, three]) == three[0]
    assert sizing.pick([three, far]) == three[0]

    with pytest.raises(sizing.SizingError, match="no buildable width"):
        sizing.pick([])


# RULE TABLE ERRORS

def test_missing_rule_table(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(sizing.RuleTableError, match=re.escape(str(path)) + ".*not found"):
        sizing.load_rules(path)


def test_garbled_rule_table(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(sizing.RULES.read_text().replace("[device]", "[device", 1))
    with pytest.raises(sizing.RuleTableError, match=re.escape(str(path)) + ".*not a readable rule table"):
        sizing.load_rules(path)


def test_rule_table_missing_key(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text(re.sub(r"(?m)^w_min = .*$", "", sizing.RULES.read_text()))
    with pytest.raises(sizing.RuleTableError, match=re.escape(str(path)) + r".*\[device\] w_min is missing"):
        sizing.load_rules(path)


# FIXED POINT
# A stand-in bench whose stack factors depend on the stack width, so the
# passes can be followed without ngspice.

MEASURED = {
    ("nfet", 2): {420: 1.752},
    ("nfet", 3): {420: 2.506},
    ("pfet", 2): {420: 2.034, 855: 2.010},
    ("pfet", 3): {420: 3.078, 645: 3.0371, 640: 3.0375},
}
DEFAULTS = {("nfet", 2): 1.7313, ("nfet", 3): 2.5143, ("pfet", 2): 2.0103, ("pfet", 3): 3.0375}


def stand_in_bench(monkeypatch, measured):
    calls = []

    def run_bench(rules, widths, run_dir, bench=None):
        calls.append(dict(widths))
        currents = {"nfet_ref": 3.8 if widths["wr"] == rules["device"]["w_min"] else 4.2, "pfet_ref": 1.0}
        for device in sizing.DEVICES:
            for depth in sizing.STACKS:
                width = round(widths[f"w{device[0]}{depth}"] * sizing.NM)
                factor = measured[device, depth].get(width, DEFAULTS[device, depth])
                currents[f"{device}_single{depth}"] = 1e-4
                currents[f"{device}_stack{depth}"] = 1e-4 / factor
        return currents

    monkeypatch.setattr(sizing, "run_bench", run_bench)
    return calls


def test_fixed_point_settles(rules, tmp_path, monkeypatch):
    calls = stand_in_bench(monkeypatch, MEASURED)
    results = sizing.measure(rules, tmp_path)

    assert len(calls) == results["passes"] == 3
    assert [call["wp3"] for call in calls] == [0.42, 0.645, 0.64]
    assert results["r"] == [{"width": 0.42, "value": 3.8}, {"width": 0.975, "value": 4.2}]

    drawn = {(device, depth): (entry["fingers"], entry["finger_width"])
             for device in sizing.DEVICES for depth, entry in results["devices"][device].items()}
    assert drawn == {("nfet", "1"): (1, 0.42), ("nfet", "2"): (1, 0.655), ("nfet", "3"): (2, 0.53),
                     ("pfet", "1"): (1, 0.42), ("pfet", "2"): (1, 0.845), ("pfet", "3"): (2, 0.64)}
    for device in sizing.DEVICES:
        for depth in sizing.STACKS:
            entry = results["k"][device][str(depth)]
            assert entry["settled"]
            assert entry["width"] == results["devices"][device][str(depth)]["finger_width"]
            assert entry["value"] == pytest.approx(DEFAULTS[device, depth])

    assert [(miss["kind"], miss["device"], miss["depth"]) for miss in results["misses"]] == [("width", "nfet", 2)]


def test_fixed_point_unsettled_is_a_miss(rules, tmp_path, monkeypatch):
    # k_3 at 0.64 um snaps to 2 x 0.645 and k_3 at 0.645 um to 2 x 0.64
    measured = dict(MEASURED)
    measured["pfet", 3] = {420: 3.078, 645: 3.0371, 640: 3.078}
    calls = stand_in_bench(monkeypatch, measured)
    results = sizing.measure(rules, tmp_path)

    assert len(calls) == results["passes"] == sizing.PASSES
    entry = results["k"]["pfet"]["3"]
    assert not entry["settled"]
    assert [item["width"] for item in entry["passes"]] == [0.42, 0.645, 0.64, 0.645]

    # 2 x 0.64 against its own 1.2928 um is nearer than 2 x 0.645 against 1.2756 um
    device = results["devices"]["pfet"]["3"]
    assert (device["fingers"], device["finger_width"]) == (2, 0.64)
    assert entry["width"] == 0.64
    assert entry["value"] == pytest.approx(3.078)

    unsettled = [miss for miss in results["misses"] if miss["kind"] == "unsettled"]
    assert len(unsettled) == 1
    assert (unsettled[0]["device"], unsettled[0]["depth"], unsettled[0]["widths"]) == ("pfet", 3, [0.645, 0.64])
    assert "0.645 and 0.64 um" in unsettled[0]["text"]

    section = sizing.sizing_section(results, rules)
    assert "did not settle" in section
    assert tomllib.loads(section)["sizing"]["pfet_k3"] == {"value": 3.078, "width": 0.64}


# HAND CALCULATION
# Four drain currents at exactly the two bias points, averaged here rather
# than in ngspice, so that a slip in the bench or in the module shows up.

HAND_DECK = """\
* Drain currents of one nfet and one pfet at the two effective-current points
.temp 25
.lib "{models}" tt
vvdd vdd 0 1.8
vhalf half 0 0.9
vnh half dnh 0
xnh dnh vdd 0 0 {nfet} l={length} w={width}
vnl vdd dnl 0
xnl dnl half 0 0 {nfet} l={length} w={width}
vph dph half 0
xph dph 0 vdd vdd {pfet} l={length} w={width}
vpl dpl 0 0
xpl dpl half vdd vdd {pfet} l={length} w={width}
.control
set num_threads=1
op
print i(vnh) i(vnl) i(vph) i(vpl)
.endc
.end
"""


def test_r_by_hand(rules, fresh, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "hand_r.sp"
    deck.write_text(HAND_DECK.format(models=sizing.models_path(rules), nfet=rules["kit"]["nfet"],
                                     pfet=rules["kit"]["pfet"], length=rules["device"]["l"],
                                     width=rules["device"]["w_min"]))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=sizing.BENCH_TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr

    currents = {name: float(value) for name, value in
                re.findall(r"^i\((\w+)\) = (\S+)\s*$", result.stdout, re.MULTILINE)}
    assert set(currents) == {"vnh", "vnl", "vph", "vpl"}, result.stdout
    nfet = (currents["vnh"] + currents["vnl"]) / 2
    pfet = (currents["vph"] + currents["vpl"]) / 2

    reported = fresh["r"][0]
    assert reported["width"] == rules["device"]["w_min"]
    assert nfet / pfet == pytest.approx(reported["value"], rel=0.02)


# STACKS SOLVED FROM SINGLE DEVICES
# No stack is simulated here. A deck of single devices sweeps the voltage on
# one terminal (.dc, bodies on their rail), and the stack is solved in Python
# by bisection for the internal nodes at which every device carries the same
# current, with linear interpolation between sweep points. The three-stack's
# middle device has both ends free, so it is swept over a grid of both.
# The deck shares nothing with benches/drive_ratio.sp but the models.

VDD = 1.8
HALF = VDD / 2
OUTPUT = {"nfet": {"h": HALF, "l": VDD}, "pfet": {"h": HALF, "l": 0.0}}
GATE = {"nfet": {"h": "vdd", "l": "half"}, "pfet": {"h": "0", "l": "half"}}
OUTPUT_NODE = {"nfet": {"h": "half", "l": "vdd"}, "pfet": {"h": "half", "l": "0"}}
SWEEP_STEP = 0.001                  # V, rail and output devices
GRID_STEP = 0.01                    # V, middle device


def stack_deck(rules, devices):
    """devices: (name, kind, width, positions), positions from rail, output, middle."""
    lines = [
        "* Single fets for a hand solution of series stacks",
        ".temp 25",
        f'.lib "{sizing.models_path(rules)}" tt',
        f"vvdd vdd 0 {VDD}",
        f"vhalf half 0 {HALF}",
        "vx x 0 0",
        "vlow low 0 0",
        "vhigh high 0 0",
    ]
    length = rules["device"]["l"]
    sweep, grid = [], []
    for name, kind, width, positions in devices:
        model = rules["kit"][kind]
        for bias in ("h", "l"):
            gate, out = GATE[kind][bias], OUTPUT_NODE[kind][bias]
            tag = f"{name}{bias}"
            # Sense sources carry the current from the higher node to the lower one
            if kind == "nfet":
                terminals = {"rail": ("x", "0"), "output": (out, "x"), "middle": ("high", "low")}
                body = "0"
            else:
                terminals = {"rail": ("vdd", "x"), "output": ("x", out), "middle": ("high", "low")}
                body = "vdd"
            for position in positions:
                upper, lower = terminals[position]
                source = f"v{tag}{position[0]}"
                if kind == "nfet":
                    lines += [f"{source} {upper} d{tag}{position[0]} 0",
                              f"x{tag}{position[0]} d{tag}{position[0]} {gate} {lower} {body} {model} "
                              f"l={length} w={width}"]
                else:
                    lines += [f"{source} d{tag}{position[0]} {lower} 0",
                              f"x{tag}{position[0]} d{tag}{position[0]} {gate} {upper} {body} {model} "
                              f"l={length} w={width}"]
                (grid if position == "middle" else sweep).append(f"i({source})")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vx 0 {VDD} {SWEEP_STEP}",
        "wrdata sweep.txt " + " ".join(sweep),
    ]
    if grid:
        lines += [f"dc vlow 0 {VDD} {GRID_STEP} vhigh 0 {VDD} {GRID_STEP}",
                  "wrdata grid.txt v(low) v(high) " + " ".join(grid)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path):
    assert path.is_file(), f"{path} was not written"
    names = path.read_text().splitlines()[0].split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    assert data.shape[1] == len(names), f"{path}: {len(names)} names for {data.shape[1]} columns"
    return {name: data[:, index] for index, name in enumerate(names)}


def bisect(function, low, high, clamp=False):
    """Root of a monotonic function; with clamp, the nearer end when there is none inside."""
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        assert clamp, f"no root between {low:.4f} and {high:.4f} V"
        return low if abs(at_low) < abs(at_high) else high
    for _ in range(60):
        middle = (low + high) / 2
        at_middle = function(middle)
        if (at_middle > 0) == (at_low > 0):
            low, at_low = middle, at_middle
        else:
            high = middle
    return (low + high) / 2


class Plane:
    def __init__(self, columns, name):
        low, high = numpy.round(columns["v(low)"], 6), numpy.round(columns["v(high)"], 6)
        self.lows, self.highs = numpy.unique(low), numpy.unique(high)
        assert self.lows.size * self.highs.size == low.size, "middle-device grid is not complete"
        self.values = numpy.empty((self.lows.size, self.highs.size))
        self.values[numpy.searchsorted(self.lows, low), numpy.searchsorted(self.highs, high)] = columns[name]

    def __call__(self, low, high):
        i = min(max(numpy.searchsorted(self.lows, low) - 1, 0), self.lows.size - 2)
        j = min(max(numpy.searchsorted(self.highs, high) - 1, 0), self.highs.size - 2)
        s = (low - self.lows[i]) / (self.lows[i + 1] - self.lows[i])
        t = (high - self.highs[j]) / (self.highs[j + 1] - self.highs[j])
        return (self.values[i, j] * (1 - s) * (1 - t) + self.values[i + 1, j] * s * (1 - t)
                + self.values[i, j + 1] * (1 - s) * t + self.values[i + 1, j + 1] * s * t)


def stack_current(kind, depth, rail, output, middle, bias):
    """Current of a depth-2 or depth-3 stack from its single-device curves."""
    end = OUTPUT[kind][bias]
    supply = 0.0 if kind == "nfet" else VDD
    if depth == 2:
        node = bisect(lambda v: output(v) - rail(v), supply, end)
        return rail(node)

    # Outer node next to the rail device, inner node next to the output device
    def between(outer, inner):
        return middle(outer, inner) if kind == "nfet" else middle(inner, outer)

    def inner_node(outer):
        return bisect(lambda v: between(outer, v) - rail(outer), outer, end, clamp=True)

    outer = bisect(lambda v: output(inner_node(v)) - rail(v), supply, end)
    return rail(outer)


@pytest.fixture(scope="module")
def hand(rules, fresh, tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    devices = [(f"{kind[0]}{depth}", kind, fresh["k"][kind][str(depth)]["width"],
                ("rail", "output", "middle") if depth == 3 else ("rail", "output"))
               for kind in sizing.DEVICES for depth in sizing.STACKS]
    devices.append(("nw", "nfet", fresh["r"][1]["width"], ("rail",)))
    devices.append(("pw", "pfet", fresh["r"][1]["width"], ("rail",)))

    folder = tmp_path_factory.mktemp("hand_stacks")
    deck = folder / "hand_stacks.sp"
    deck.write_text(stack_deck(rules, devices))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=sizing.BENCH_TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_columns(folder / "sweep.txt"), read_columns(folder / "grid.txt")


def sweep_curve(sweep, name):
    return lambda v: float(numpy.interp(v, sweep["v-sweep"], sweep[f"i({name})"]))


@pytest.mark.parametrize("kind, depth", [(kind, depth) for kind in sizing.DEVICES for depth in sizing.STACKS])
def test_k_by_hand(hand, fresh, kind, depth):
    sweep, grid = hand
    singles, stacks = [], []
    for bias in ("h", "l"):
        tag = f"{kind[0]}{depth}{bias}"
        rail, output = sweep_curve(sweep, f"v{tag}r"), sweep_curve(sweep, f"v{tag}o")
        middle = Plane(grid, f"i(v{tag}m)") if depth == 3 else None
        singles.append(rail(OUTPUT[kind][bias]))
        stacks.append(stack_current(kind, depth, rail, output, middle, bias))
    factor = numpy.mean(singles) / numpy.mean(stacks)

    # 0.5% is far inside a doubled or halved k
    assert factor == pytest.approx(fresh["k"][kind][str(depth)]["value"], rel=0.005)


def test_r_wide_by_hand(rules, hand, fresh):
    sweep, _ = hand
    nfet = numpy.mean([sweep_curve(sweep, f"vnw{bias}r")(OUTPUT["nfet"][bias]) for bias in ("h", "l")])
    pfet = numpy.mean([sweep_curve(sweep, f"vpw{bias}r")(OUTPUT["pfet"][bias]) for bias in ("h", "l")])
    reported = fresh["r"][1]
    assert reported["width"] == rules["device"]["pfet_finger_max"]
    assert nfet / pfet == pytest.approx(reported["value"], rel=0.005)


# RULE TABLE AGAINST A FRESH RUN

def test_rule_table_matches_fresh_run(rules, fresh):
    table = rules["sizing"]
    assert table["unit_nfet"] == rules["device"]["w_min"]
    assert table["unit_pfet"] == rules["device"]["w_min"]
    for device in sizing.DEVICES:
        for depth in sizing.DEPTHS:
            entry = fresh["devices"][device][str(depth)]
            assert table[f"{device}_depth{depth}"] == {"width": entry["width"], "fingers": entry["fingers"]}, \
                f"{device} depth {depth}"


def test_rule_table_figures_match_fresh_run(rules, fresh):
    table = rules["sizing"]
    section = tomllib.loads(sizing.sizing_section(fresh, rules))["sizing"]
    assert set(section) == set(table)
    for name, entry in section.items():
        if isinstance(entry, dict) and "value" in entry:
            assert table[name]["width"] == entry["width"], name
            assert table[name]["value"] == pytest.approx(entry["value"], abs=0.0015), name


def test_rule_table_k_at_drawn_finger(rules):
    table = rules["sizing"]
    for device in sizing.DEVICES:
        for depth in sizing.DEPTHS:
            entry = table[f"{device}_depth{depth}"]
            finger = entry["width"] / entry["fingers"]
            assert sizing.buildable(rules, device, entry["fingers"], round(finger, 3)).width == entry["width"]
            if depth > 1:
                assert table[f"{device}_k{depth}"]["width"] == pytest.approx(finger, abs=1e-9), f"{device} k{depth}"
    assert table["r_unit"]["width"] == rules["device"]["w_min"]
    assert table["r_wide"]["width"] == rules["device"]["pfet_finger_max"]


def test_fresh_run_consistent(rules, fresh):
    unsettled = {(miss["device"], miss["depth"]) for miss in fresh["misses"] if miss["kind"] == "unsettled"}
    widths = {(miss["device"], miss["depth"]) for miss in fresh["misses"] if miss["kind"] == "width"}
    for device in sizing.DEVICES:
        for depth in sizing.DEPTHS:
            entry = fresh["devices"][device][str(depth)]
            assert entry["fingers"] * entry["finger_width"] == pytest.approx(entry["width"])
            assert entry["miss"] == (entry["distance_percent"] > sizing.MISS_PERCENT)
            assert entry["miss"] == ((device, depth) in widths)
        for depth in sizing.STACKS:
            factor = fresh["k"][device][str(depth)]
            drawn = fresh["devices"][device][str(depth)]
            assert 1 < factor["value"] < 2 * depth
            assert factor["width"] == drawn["finger_width"]
            assert factor["settled"] == ((device, depth) not in unsettled)
            if factor["settled"]:
                choice = sizing.snap(factor["value"] * rules["device"]["w_min"], rules, device)
                assert (choice.fingers, choice.finger_width) == (drawn["fingers"], drawn["finger_width"])


def test_fresh_pfet_three_stack(fresh):
    entry = fresh["devices"]["pfet"]["3"]
    assert entry["fingers"] == 2
    assert not entry["miss"]


# BENCH ERRORS

STUB_DECK = """\
* Stub bench that prints nothing the sizing module asks for
.param wr=0.42 wn2=0.42 wn3=0.42 wp2=0.42 wp3=0.42
.param l=0.15
.lib stub.lib tt
vsupply a 0 1
rload a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
.end
"""

WIDTHS = {"wr": 0.42, "wn2": 0.42, "wn3": 0.42, "wp2": 0.42, "wp3": 0.42}


def stub_bench(tmp_path, monkeypatch, library):
    models = tmp_path / "stub.lib"
    models.write_text(library)
    monkeypatch.setattr(sizing, "models_path", lambda rules: models)
    bench = tmp_path / "stub.sp"
    bench.write_text(STUB_DECK)
    return bench


def test_bench_missing_value(rules, tmp_path, monkeypatch):
    bench = stub_bench(tmp_path, monkeypatch, ".lib tt\n.endl tt\n")
    with pytest.raises(sizing.BenchError, match=re.escape(str(bench)) + ".*no value for nfet_ref"):
        sizing.run_bench(rules, WIDTHS, tmp_path / "run", bench)


def test_bench_ngspice_failure(rules, tmp_path, monkeypatch):
    bench = stub_bench(tmp_path, monkeypatch, ".lib ff\n.endl ff\n")
    with pytest.raises(sizing.BenchError, match=re.escape(str(bench)) + ".*ngspice exited with status"):
        sizing.run_bench(rules, WIDTHS, tmp_path / "run", bench)


def test_bench_without_models(rules, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_pdk"))
    with pytest.raises(sizing.BenchError, match=r"drive_ratio\.sp.*models not found"):
        sizing.run_bench(rules, WIDTHS, tmp_path / "run")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sizing.BenchError, match=r"drive_ratio\.sp.*PDK_ROOT is not set"):
        sizing.run_bench(rules, WIDTHS, tmp_path / "run")
