import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "comparator16" / "report.tcl"
OUR_LIB = ROOT / "lib" / "wellsized__tt_025C_1v80.lib"
BLOCKS = {"we": ROOT / "build" / "block" / "comparator16",
          "kit": ROOT / "build" / "block" / "comparator16-kit"}
METRICS = Path("flow/logs/sky130hd/comparator16/base/5_2_route.json")
FIGURES = ("cells", "taps", "cell_area_um2", "core_area_um2", "worst_delay_ns", "power_uw")


class ReportError(Exception):
    pass


def kit_lib():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise ReportError("FLOW_HOME is not set")
    path = Path(flow) / "platforms" / "sky130hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        raise ReportError(f"kit Liberty {path} is missing")
    return path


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
        if len(words) != 3 or words[1] not in FIGURES:
            raise ReportError(f"{label}: cannot read {line!r}")
        try:
            figures[words[1]] = float(words[2])
        except ValueError:
            raise ReportError(f"{label}: {words[1]} is not a number: {words[2]!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if not ended or missing:
        raise ReportError(f"{label}: the report stopped early; missing {missing or ['END']}")
    return figures


def wirelength(folder):
    path = folder / METRICS
    if not path.is_file():
        raise ReportError(f"detailed route metrics {path} are missing")
    value = json.loads(path.read_text()).get("detailedroute__route__wirelength")
    if not isinstance(value, (int, float)) or value <= 0:
        raise ReportError(f"{path}: no routed wirelength")
    return float(value)


def energy_fj(power_uw, period_ns):
    """Energy per period in fJ from a mean power in uW (uW times ns is fJ)."""
    return power_uw * period_ns


def measure(name, period, activity):
    folder = BLOCKS[name]
    for view in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (folder / view).is_file():
            raise ReportError(f"{folder / view} is missing; run make block{'' if name == 'we' else '-kit'}")
    if shutil.which("openroad") is None:
        raise ReportError("openroad is not on PATH")
    libs = [kit_lib()] + ([OUR_LIB] if name == "we" else [])
    env = dict(os.environ, BLOCK_DIR=str(folder), LIBS=" ".join(map(str, libs)),
               PERIOD=str(period), ACTIVITY=str(activity))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                          capture_output=True, text=True, env=env)
    if done.returncode != 0:
        raise ReportError(f"openroad failed on {folder}:\n{(done.stdout + done.stderr)[-2000:]}")
    figures = parse(done.stdout, str(folder))
    figures["wirelength_um"] = wirelength(folder)
    figures["energy_fj"] = energy_fj(figures["power_uw"], period)
    return figures


ROWS = (("Cells (tap and fill apart)", "cells", "{:.0f}"),
        ("Standard-cell area (um2)", "cell_area_um2", "{:.1f}"),
        ("Core area (um2)", "core_area_um2", "{:.1f}"),
        ("Routed wirelength (um)", "wirelength_um", "{:.0f}"),
        ("Worst path delay at tt (ns)", "worst_delay_ns", "{:.3f}"),
        ("Total power at tt (uW)", "power_uw", "{:.1f}"),
        ("Energy per comparison from that power (fJ)", "energy_fj", "{:.0f}"))


def table(ours, kit):
    lines = ["| Figure | Our cells | Kit cells | Ours / kit |", "|---|---|---|---|"]
    for title, key, form in ROWS:
        lines.append(f"| {title} | {form.format(ours[key])} | {form.format(kit[key])} | "
                     f"{ours[key] / kit[key]:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA and layout figures of both routed comparators")
    parser.add_argument("--period", type=float, default=4.0, help="virtual clock period for power, ns")
    parser.add_argument("--activity", type=float, default=0.5,
                        help="input transitions per period (0.5 for random words)")
    args = parser.parse_args(argv)
    try:
        ours = measure("we", args.period, args.activity)
        kit = measure("kit", args.period, args.activity)
    except ReportError as error:
        print(f"block report: {error}", file=sys.stderr)
        return 2
    print(f"Power at {args.period} ns, input activity {args.activity}, tt, with the flow's SPEF.")
    print(table(ours, kit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
