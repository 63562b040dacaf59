import argparse
import sys
import time
from pathlib import Path

from ..build import cell_names
from . import flow, liberty

GENERATOR = "python -m wellsized.characterise"


def library_path(out, corner):
    return Path(out) / f"wellsized__{corner.name}.lib"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Liberty files of the cells at every corner, from ngspice "
                                                 "runs on the extracted netlists.")
    parser.add_argument("--extracted", default=str(flow.EXTRACTED), help="folder of CELL.spice (signoff extract)")
    parser.add_argument("--lef", default=str(flow.LEF_DIR), help="folder of the built CELL.lef, for the area")
    parser.add_argument("--runs", default=str(flow.CHAR_DIR), help="folder of the ngspice runs")
    parser.add_argument("--out", default=str(flow.LIB_DIR), help="folder of the Liberty files")
    parser.add_argument("--limits", default=str(flow.LIMITS), help="the [[corner]] list")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: usable cores)")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="default every cell under cells/")
    options = parser.parse_args(arguments)

    started = time.monotonic()
    names = sorted(options.cells or cell_names())
    try:
        corners = flow.corners(options.limits)
    except flow.CharacteriseError as error:
        raise SystemExit(f"wellsized.characterise: {error}") from None

    # No Liberty file stands from an earlier run once this one starts
    targets = [library_path(options.out, corner) for corner in corners]
    for target in targets:
        target.unlink(missing_ok=True)

    try:
        cells, loads, results = flow.characterise(names, corners, options.extracted, options.lef, options.runs,
                                                  options.jobs)
    except flow.CharacteriseError as error:
        raise SystemExit(f"wellsized.characterise: {error}") from None

    Path(options.out).mkdir(parents=True, exist_ok=True)
    for corner, target in zip(corners, targets):
        entries = []
        for name in names:
            arcs, leakage = results[corner.name, name]
            entries.append((cells[name], arcs, leakage, flow.SLEWS, loads[corner.name, name]))
        target.write_text(liberty.library(corner, entries, GENERATOR))
        print(f"wrote {target}")
    print(f"characterised {len(names)} cells at {len(corners)} corners in {time.monotonic() - started:.0f} s "
          f"with {options.jobs or flow.workers()} workers")


if __name__ == "__main__":
    sys.exit(main())
