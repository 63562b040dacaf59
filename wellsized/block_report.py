import argparse
import json
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from . import block_energy
from . import provenance
from . import tools

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "comparator16" / "report.tcl"
OUR_LIB = ROOT / "lib" / "wellsized__tt_025C_1v80.lib"
BLOCKS = {"we": ROOT / "build" / "block" / "comparator16",
          "kit": ROOT / "build" / "block" / "comparator16-kit"}
NAMES = {"we": "Our cells", "kit": "Kit cells"}
TITLES = {"we": "The block of our cells", "kit": "The kit block"}
REPORT_FILE = ROOT / "build" / "block" / "report.md"
FLOW_LOGS = Path("flow/logs/sky130hd/comparator16/base")
ROUTE_LOG = FLOW_LOGS / "5_2_route.log"
METRICS = FLOW_LOGS / "5_2_route.json"
ANTENNA_LOG = Path("flow/reports/sky130hd/comparator16/base/drt_antennas.log")
FIGURES = ("cells", "taps", "cell_area_um2", "core_area_um2", "setup_slack_ns", "hold_slack_ns",
           "worst_delay_ns", "power_uw")
SLACKS = {"setup_slack_ns": "setup.rpt", "hold_slack_ns": "hold.rpt"}
NS = 1e-9                           # s

# antenna figure: check_antennas message, what it counts, route metric
ANTENNAS = {"antenna_nets": ("ANT-0002", "net", "detailedroute__antenna__violating__nets"),
            "antenna_pins": ("ANT-0001", "pin", "detailedroute__antenna__violating__pins")}

# OpenSTA's INF slack is 1e30 s, which report.tcl prints as about 1e39 ns.
UNCONSTRAINED = 1e30                # ns

# Both readings of a slack are printed to four decimals, so they may differ by one step.
SLACK_STEP = 1e-4                   # ns
SLACK_AGREE = 1.5 * SLACK_STEP

# Only catches a hang. A normal run takes about half a second per block.
OPENROAD_TIMEOUT = 120              # s


class ReportError(Exception):
    pass


def kit_lib():
    try:
        return tools.kit_liberty()
    except tools.Missing as error:
        raise ReportError(str(error)) from None


def number(text):
    try:
        value = float(text)
    except ValueError:
        return math.nan
    return value


# REPORT LINES OF REPORT.TCL
def parse(text, label):
    """REPORT lines of report.tcl as floats; every figure and the end mark must be there."""
    figures = {}
    ended = False
    for line in text.splitlines():
        if not line.startswith("REPORT "):
            continue
        words = line.split()
        if words == ["REPORT", "END"]:
            ended = True
            continue
        if len(words) != 3 or words[1] not in FIGURES or words[1] in figures:
            raise ReportError(f"{label}: cannot read {line!r}")
        value = number(words[2])
        if not math.isfinite(value):
            raise ReportError(f"{label}: {words[1]} is not a number: {words[2]!r}")
        figures[words[1]] = value
    missing = [name for name in FIGURES if name not in figures]
    if not ended or missing:
        raise ReportError(f"{label}: the report stopped early; missing {missing or ['END']}")
    for name in SLACKS:
        if abs(figures[name]) >= UNCONSTRAINED:
            raise ReportError(f"{label}: {name} is {figures[name]:g}, so OpenSTA found no constrained path")
    return figures


# SLACK FROM REPORT_CHECKS
SLACK_LINE = re.compile(r"\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*")


def checks_slack(path):
    """Least slack in one report_checks output, in ns."""
    if not path.is_file():
        raise ReportError(f"report_checks output {path} is missing")
    slacks = []
    for line in path.read_text(errors="replace").splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.fullmatch(line)
        value = number(match.group(1)) if match else math.nan
        if not math.isfinite(value):
            raise ReportError(f"{path}: cannot read {line.strip()!r}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{path}: no slack, so report_checks found no constrained path")
    return min(slacks)


def check_slacks(figures, folder, label):
    for name, file in SLACKS.items():
        second = checks_slack(folder / file)
        if not abs(figures[name] - second) < SLACK_AGREE:
            raise ReportError(f"{label}: {name} is {figures[name]:.4f} by sta::worst_slack "
                              f"but {second:.4f} by report_checks")


# ROUTE LOG AND METRICS
def route_metrics(folder):
    path = folder / METRICS
    if not path.is_file():
        raise ReportError(f"detailed route metrics {path} are missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return path, metrics


def wirelength(folder):
    path, metrics = route_metrics(folder)
    value = metrics.get("detailedroute__route__wirelength")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ReportError(f"{path}: no routed wirelength")
    return float(value)


def logged_antennas(folder):
    """Nets and pins in violation as the flow's last check_antennas printed them."""
    path = folder / ROUTE_LOG
    if not path.is_file():
        raise ReportError(f"detailed route log {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    counts = {}
    for key, (code, kind, _) in ANTENNAS.items():
        for line in lines:
            if code not in line:
                continue
            match = re.fullmatch(rf"\[INFO {code}\] Found (\d+) {kind} violations\.", line.strip())
            if not match:
                raise ReportError(f"{path}: cannot read {line.strip()!r}")
            counts[key] = int(match.group(1))
        if key not in counts:
            raise ReportError(f"{path}: no {code} line, so the flow's check_antennas result is unknown")
    return counts


def metric_antennas(folder):
    path, metrics = route_metrics(folder)
    counts = {}
    for key, (_, _, metric) in ANTENNAS.items():
        if metric not in metrics:
            raise ReportError(f"{path}: no {metric}, so the flow's check_antennas result is unknown")
        value = metrics[metric]
        whole = (not isinstance(value, bool) and isinstance(value, (int, float))
                 and math.isfinite(value) and value == int(value) and value >= 0)
        if not whole:
            raise ReportError(f"{path}: {metric} is {value!r}, not a count")
        counts[key] = int(value)
    return counts


def antennas(folder):
    """Antenna counts of the flow's check_antennas after detailed route, read from its log and its metrics."""
    logged = logged_antennas(folder)
    recorded = metric_antennas(folder)
    if logged != recorded:
        raise ReportError(f"{folder}: check_antennas printed {logged} in {ROUTE_LOG.name} "
                          f"but the route metrics hold {recorded}")
    return logged


def energy_fj(power_uw, period_ns):
    """Energy per period in fJ from a mean power in uW (uW times ns is fJ)."""
    return power_uw * period_ns


# OPENROAD
def openroad(env, label):
    if shutil.which("openroad", path=env.get("PATH")) is None:
        raise ReportError("openroad is not on PATH")
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    try:
        status, stdout, stderr = tools.run(command, OPENROAD_TIMEOUT, env=env, merge=False)
    except tools.Hung:
        raise ReportError(f"openroad on {label} did not finish within {OPENROAD_TIMEOUT} s "
                          "and was stopped") from None
    tail = (stdout + stderr)[-2000:]
    if status < 0:
        raise ReportError(f"openroad on {label} was killed by {tools.signal_name(status)}:\n{tail}")
    if status != 0:
        raise ReportError(f"openroad on {label} exited with {status}:\n{tail}")
    return stdout


def measure(name, period, activity):
    folder = BLOCKS[name]
    for view in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (folder / view).is_file():
            raise ReportError(f"{folder / view} is missing; run make block{'' if name == 'we' else '-kit'}")
    libs = [kit_lib()] + ([OUR_LIB] if name == "we" else [])
    with tempfile.TemporaryDirectory(prefix="block_report_") as checks:
        env = dict(os.environ, BLOCK_DIR=str(folder), LIBS=" ".join(map(str, libs)),
                   PERIOD=str(period), ACTIVITY=str(activity), CHECKS_DIR=checks)
        figures = parse(openroad(env, str(folder)), str(folder))
        check_slacks(figures, Path(checks), str(folder))
    figures["wirelength_um"] = wirelength(folder)
    figures.update(antennas(folder))
    figures["energy_fj"] = energy_fj(figures["power_uw"], period)
    return figures


# TABLE
ROWS = (("Cells (tap and fill apart)", "cells", "{:.0f}", True),
        ("Standard-cell area (um2)", "cell_area_um2", "{:.1f}", True),
        ("Core area (um2)", "core_area_um2", "{:.1f}", True),
        ("Routed wirelength (um)", "wirelength_um", "{:.0f}", True),
        ("Antenna violations after detailed route, nets", "antenna_nets", "{:.0f}", False),
        ("Antenna violations after detailed route, pins", "antenna_pins", "{:.0f}", False),
        ("Worst setup slack at tt, own SDC (ns)", "setup_slack_ns", "{:.3f}", False),
        ("Worst hold slack at tt, own SDC (ns)", "hold_slack_ns", "{:.3f}", False),
        ("Worst path delay at tt (ns)", "worst_delay_ns", "{:.3f}", True),
        ("Total power at tt (uW)", "power_uw", "{:.1f}", True),
        ("Energy per comparison from that power (fJ)", "energy_fj", "{:.0f}", True))


def table(ours, kit):
    lines = ["| Figure | Our cells | Kit cells | Ours / kit |", "|---|---|---|---|"]
    for title, key, form, ratio in ROWS:
        share = f"{ours[key] / kit[key]:.3f}" if ratio else ""
        lines.append(f"| {title} | {form.format(ours[key])} | {form.format(kit[key])} | {share} |")
    return "\n".join(lines)


# REPORT
def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def describe(found):
    return f"{found.label}, clean tree" if found.clean else found.label


def tree_lines(built, here):
    lines = [f"{TITLES[name]} was built from a tree with uncommitted changes, so no commit reproduces "
             "its figures and they must not be quoted."
             for name, found in built.items() if not found.clean]
    if not here.clean:
        lines.append("This report was run from a tree with uncommitted changes, so no commit reproduces "
                     "its figures and they must not be quoted.")
    return lines


def antenna_lines(results):
    lines = []
    for name, figures in results.items():
        nets, pins = figures["antenna_nets"], figures["antenna_pins"]
        if nets or pins:
            lines.append(f"{NAMES[name]}: the antenna count is not zero. The flow's check_antennas found "
                         f"{nets} nets and {pins} pins in violation, listed in "
                         f"{shown(BLOCKS[name] / ANTENNA_LOG)}. A non-zero count is a row on signoff/pending.")
    return lines or ["The flow's check_antennas found no antenna violation in either block."]


def report(built, here, results, period, activity):
    sources = [f"- {NAMES[name]}: {shown(BLOCKS[name])}, built from {describe(found)}."
               for name, found in built.items()]
    sources.append(f"- Report run from {describe(here)}.")
    conditions = ("Slack is taken at tt with each block's own SDC and the flow's SPEF, by sta::worst_slack "
                  "and again by report_checks, and the two agree. The antenna counts are those of the "
                  f"flow's check_antennas after detailed route, read from {ROUTE_LOG.name} and again from "
                  f"{METRICS.name}, and the two agree. The worst path delay is taken with the port budgets "
                  f"off, and power at {period:g} ns with input activity {activity:g}.")
    parts = ["# Routed comparator figures",
             "Written by python -m wellsized.block_report.",
             "\n".join(sources),
             *tree_lines(built, here),
             *antenna_lines(results),
             conditions,
             table(results["we"], results["kit"])]
    return "\n\n".join(parts) + "\n"


def positive(text):
    value = number(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def not_negative(text):
    value = number(text)
    if not (math.isfinite(value) and value >= 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not zero or a positive number")
    return value


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wellsized.block_report",
                                     description="OpenSTA and layout figures of both routed comparators")
    parser.add_argument("--period", type=positive, default=block_energy.PERIOD / NS,
                        help="virtual clock period for power, ns (the block energy run's period)")
    parser.add_argument("--activity", type=not_negative, default=0.5,
                        help="input transitions per period (0.5 for random words)")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        built = {}
        for name, folder in BLOCKS.items():
            try:
                built[name] = provenance.read(folder)
            except provenance.ProvenanceError as error:
                raise ReportError(str(error)) from None
        try:
            here = provenance.current()
        except provenance.ProvenanceError as error:
            raise ReportError(f"cannot tell which tree runs the report: {error}") from None
        results = {name: measure(name, args.period, args.activity) for name in BLOCKS}
    except ReportError as error:
        REPORT_FILE.unlink(missing_ok=True)
        print(f"block report: {error}", file=sys.stderr)
        return 2
    text = report(built, here, results, args.period, args.activity)
    REPORT_FILE.parent.mkdir(parents=True, exist_ok=True)
    REPORT_FILE.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
