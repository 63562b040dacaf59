import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .. import build, generate, rules, tools
from .grid import KIT_LEF, TECH_LEF, CheckError, KitLef, kit_cell, read_lef, under_root

KIT_CELLS_LEF = Path("platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef")        # under $FLOW_HOME
TRACKS = Path("platforms/sky130hd/make_tracks.tcl")                              # under $FLOW_HOME

KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_NEIGHBOURS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__tapvpwrvgnd_1")
ORIENTATIONS = (("R0", "N"), ("MX", "FS"), ("MY", "FN"), ("R180", "S"))   # one row each, N and FS rows alternate
ROUTING_LAYERS = "met1-met5"    # MIN_ROUTING_LAYER and MAX_ROUTING_LAYER of the platform
SIGNAL_USES = ("SIGNAL", "CLOCK")
SITE = 460                      # database units
ROW = 2720
GAP = 3 * SITE                  # empty sites between two placements in a row
TIMEOUT = 120                   # seconds for one OpenROAD run; a run that takes longer fails


@dataclass
class Cell:
    name: str
    width: int                      # database units
    pins: list                      # signal pins in LEF order
    lines: list                     # the MACRO block
    lef: Path = None                # file that OpenROAD reads, None for a kit cell


@dataclass
class Placement:
    name: str
    orientation: str
    neighbour: str = None


@dataclass
class Result:
    counts: dict = field(default_factory=dict)      # (placement, pin) -> access points
    failures: set = field(default_factory=set)      # (placement, pin) without an access point
    errors: list = field(default_factory=list)


# FIGURES
def fewest_and_mean(counts):
    """Fewest and mean access points of one pin over its placements."""
    counts = list(counts)
    if not counts:
        raise ValueError("no placements to count")
    return min(counts), sum(counts) / len(counts)


# LEF TEXT
def read_lines(path, what):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: {what} not found")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read {what} ({error})") from None


def macro_lines(lines, name, path):
    """The lines of one MACRO block, from MACRO to its END."""
    starts = [index for index, line in enumerate(lines) if line.split("#", 1)[0].split() == ["MACRO", name]]
    if not starts:
        raise CheckError(f"{path}: no MACRO {name}")
    if len(starts) > 1:
        raise CheckError(f"{path}: MACRO {name} is defined {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split("#", 1)[0].split()
        if words == ["END", name]:
            return lines[starts[0]:index + 1]
        if words[:1] == ["MACRO"]:
            break
    raise CheckError(f"{path}: MACRO {name} has no END {name}")


def whole_sites(path, name, width_um):
    width = Decimal(width_um) * rules.NM
    if width <= 0 or width % SITE:
        raise CheckError(f"{path}: MACRO {name} is {width_um} um wide, not a whole number of "
                         f"{SITE / rules.NM:.2f} um sites")
    return int(width)


def our_cell(path, name=None):
    """One of our cells, from a LEF file that holds its macro alone."""
    path = Path(path)
    macros = read_lef(path)
    if name is None:
        if len(macros) != 1:
            raise CheckError(f"{path}: holds {len(macros)} macros, expected one")
        name = next(iter(macros))
    if name not in macros:
        raise CheckError(f"{path}: MACRO {name} is missing")
    macro = macros[name]
    if macro.size is None:
        raise CheckError(f"{path}: MACRO {name} has no SIZE")
    pins = [pin.name for pin in macro.pins.values() if pin.use in SIGNAL_USES]
    if not pins:
        raise CheckError(f"{path}: MACRO {name} has no signal pin")
    return Cell(name, whole_sites(path, name, macro.size[0]), pins, macro_lines(read_lines(path, "LEF"), name, path),
                path)


def kit_cells(path, names, pdk_lef):
    """Kit cells from the platform's merged LEF, each as wide as the same cell in the PDK."""
    lines = read_lines(path, "kit cell LEF")
    cells = {}
    for name in names:
        block = macro_lines(lines, name, path)
        sizes = [line.split() for line in block if line.split()[:1] == ["SIZE"]]
        if len(sizes) != 1 or len(sizes[0]) != 5 or sizes[0][2] != "BY":
            raise CheckError(f"{path}: MACRO {name} has no SIZE WIDTH BY HEIGHT")
        try:
            width = whole_sites(path, name, Decimal(sizes[0][1]))
        except InvalidOperation:
            raise CheckError(f"{path}: SIZE of MACRO {name} is not a number") from None
        pdk_width = pdk_lef.width(name)
        if width != pdk_width:
            raise CheckError(f"{path}: {name} is {width / rules.NM:.3f} um wide, but {pdk_width / rules.NM:.3f} um "
                             f"in {pdk_lef.path}")
        cells[name] = Cell(name, width, kit_pins(block), block)
    return cells


def kit_pins(block):
    pins, pin, use = [], None, "SIGNAL"
    for line in block:
        words = line.split()
        if words[:1] == ["PIN"] and len(words) == 2:
            pin, use = words[1], "SIGNAL"
        elif pin and words[:1] == ["USE"] and len(words) >= 2:
            use = words[1]
        elif pin and words == ["END", pin]:
            if use in SIGNAL_USES:
                pins.append(pin)
            pin = None
    return pins


# PLACEMENTS
def placements(neighbours):
    """Each orientation alone, then between two of each neighbour."""
    result = []
    for orientation, _ in ORIENTATIONS:
        result.append(Placement(f"{orientation}_alone", orientation))
        for neighbour in neighbours:
            result.append(Placement(f"{orientation}_{neighbour.removeprefix(KIT_PREFIX)}", orientation, neighbour))
    return result


def master(cell, orientation):
    return f"{cell}__{orientation}"


def write_def(path, cell, cells, layout):
    widest = max((cells[placement.neighbour].width for placement in layout if placement.neighbour), default=0)
    slot = GAP + 2 * widest + cell.width
    per_row = len(layout) // len(ORIENTATIONS)
    width = GAP + per_row * slot
    components, nets = [], []
    for index, placement in enumerate(layout):
        row, column = divmod(index, per_row)
        x, y = GAP + column * slot + widest, row * ROW
        components.append(f"- {placement.name} {master(cell.name, placement.orientation)} "
                          f"+ PLACED ( {x} {y} ) {ORIENTATIONS[row][1]} ;")
        if placement.neighbour:
            # a neighbour stands in the row's own orientation
            neighbour, facing = cells[placement.neighbour], ORIENTATIONS[row % 2][1]
            for side, left in (("left", x - neighbour.width), ("right", x + cell.width)):
                components.append(f"- {placement.name}_{side} {neighbour.name} + PLACED ( {left} {y} ) {facing} ;")
        nets += [f"- {placement.name}_{pin} ( {placement.name} {pin} ) ;" for pin in cell.pins]

    rows = [f"ROW row_{name} unithd 0 {index * ROW} {ORIENTATIONS[index % 2][1]} DO {width // SITE} BY 1 "
            f"STEP {SITE} 0 ;" for index, (name, _) in enumerate(ORIENTATIONS)]
    text = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN pin_access_{cell.name} ;",
            f"UNITS DISTANCE MICRONS {rules.NM} ;", f"DIEAREA ( 0 0 ) ( {width} {len(ORIENTATIONS) * ROW} ) ;",
            *rows, f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS",
            f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN"]
    path.write_text("\n".join(text) + "\n")


def write_masters(path, cell):
    """The cell once per orientation under a name of its own."""
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    for orientation, _ in ORIENTATIONS:
        name = master(cell.name, orientation)
        lines += [f"MACRO {name}", *cell.lines[1:-1], f"END {name}"]
    path.write_text("\n".join(lines + ["END LIBRARY"]) + "\n")


# OPENROAD SCRIPT
SCRIPT = """\
# LIBRARIES AND DESIGN
set_thread_count 1
{reads}
read_def {design}
source {tracks}
set_routing_layers -signal {layers}

# PIN ACCESS
# DRT-0073 ends pin_access before any access point reaches the database. The pins it names are
# let go of on every instance of their master and pin_access runs once more, so that the other
# pins are still counted.
set block [ord::get_db_block]
utl::teeStringBegin
set status [catch {{pin_access}} message]
set log [utl::teeStringEnd]
puts "PA: pass 1 $status"
if {{$status}} {{
  set failed 0
  foreach line [split $log "\\n"] {{
    if {{[regexp {{\\[ERROR DRT-0073\\] No access point for ([^/ ]+)/(\\S+) }} $line -> name pin]}} {{
      set master [[$block findInst $name] getMaster]
      foreach inst [$block getInsts] {{
        if {{[$inst getMaster] eq $master}} {{
          [$inst findITerm $pin] disconnect
        }}
      }}
      incr failed
    }}
  }}
  if {{$failed}} {{
    set status [catch {{pin_access}} message]
    puts "PA: pass 2 $status"
  }}
}}

# ACCESS POINTS
# Each orientation has a master of its own, so the access points of a master pin belong to the
# one unique instance of that master. A pin access index other than 0 would show a second one.
set counts [dict create]
foreach point [$block getAccessPoints] {{
  dict incr counts [$point getMPin]
}}
foreach name {{{instances}}} {{
  set inst [$block findInst $name]
  foreach iterm [$inst getITerms] {{
    set mterm [$iterm getMTerm]
    if {{[$mterm getSigType] ni {{{uses}}}}} continue
    set count 0
    foreach mpin [$mterm getMPins] {{
      if {{[dict exists $counts $mpin]}} {{
        incr count [dict get $counts $mpin]
      }}
    }}
    puts "PA: count $name [$mterm getName] [$inst getPinAccessIdx] $count"
  }}
}}
puts "PA: end"
"""


def write_script(path, design, lefs, tracks, layout):
    path.write_text(SCRIPT.format(reads="\n".join(f"read_lef {lef}" for lef in lefs), design=design, tracks=tracks,
                                  layers=ROUTING_LAYERS, uses=" ".join(SIGNAL_USES),
                                  instances=" ".join(placement.name for placement in layout)))


# OPENROAD RUN
COUNT = re.compile(r"PA: count (\S+) (\S+) (-?\d+) (\d+)")
PASS = re.compile(r"PA: pass ([12]) (\d+)")
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for ([^/ ]+)/(\S+) \(")


def run_openroad(openroad, script, log_path, name):
    """The log of one run, or None with an error when the run did not finish."""
    try:
        status, log, _ = tools.run([openroad, "-no_init", "-no_splash", "-exit", str(script.resolve())], TIMEOUT,
                                   cwd=script.parent)
    except tools.Hung as error:
        log_path.write_text(error.output)
        return None, f"{name}: openroad did not finish within {TIMEOUT} s (log {log_path})"
    log_path.write_text(log)
    if status < 0:
        return log, f"{name}: openroad was killed by {tools.signal_name(status)} (log {log_path})"
    if status:
        return log, f"{name}: openroad exited with status {status} (log {log_path})"
    return log, None


def judge(log, cell, layout, log_path):
    """Counts, pins without access and errors of one run, from its log."""
    result = Result()
    names = {placement.name for placement in layout}
    passes, ended = {}, False
    for line in log.splitlines():
        text = line.strip()
        if match := NO_ACCESS.search(text):
            if match[1] in names and match[2] in cell.pins:
                result.failures.add((match[1], match[2]))
            else:
                result.errors.append(f"{cell.name}: DRT-0073 on {match[1]}/{match[2]}, which is no pin under test")
        elif text.startswith(("[ERROR", "Error")) or (text.startswith("[WARNING") and "error" in text.lower()):
            result.errors.append(f"{cell.name}: OpenROAD error: {text}")
        elif match := COUNT.fullmatch(text):
            if match[1] not in names or match[2] not in cell.pins:
                result.errors.append(f"{cell.name}: report line for {match[1]}/{match[2]}, which is no pin under test")
            else:
                if match[3] != "0":
                    result.errors.append(f"{cell.name}: {match[1]} has pin access index {match[3]}, so its access "
                                         f"points cannot be told from another placement's")
                result.counts[match[1], match[2]] = int(match[4])
        elif match := PASS.fullmatch(text):
            passes[match[1]] = match[2]
        elif text == "PA: end":
            ended = True
        elif text.startswith("PA:"):
            result.errors.append(f"{cell.name}: cannot parse report line '{text}' in {log_path}")

    if "1" not in passes or not ended:
        result.errors.append(f"{cell.name}: the report in {log_path} ends before the access points are counted")
        return result
    if passes["1"] != "0" and not result.failures:
        result.errors.append(f"{cell.name}: pin_access failed without a DRT-0073 line (log {log_path})")
    if passes.get("2", "0") != "0":
        result.errors.append(f"{cell.name}: pin_access failed again once the pins without access were let go "
                             f"(log {log_path})")
    for placement in layout:
        for pin in cell.pins:
            count = result.counts.get((placement.name, pin))
            if count is None:
                result.errors.append(f"{cell.name}: no report line for {placement.name}/{pin} in {log_path}")
            elif count == 0:
                result.failures.add((placement.name, pin))
    return result


def run_cell(cell, cells, layout, lefs, tracks, out, openroad):
    design, masters = out / f"{cell.name}.def", out / f"{cell.name}_placed.lef"
    script, log_path = out / f"{cell.name}.tcl", out / f"{cell.name}.log"
    try:
        write_def(design, cell, cells, layout)
        write_masters(masters, cell)
        write_script(script, design.resolve(), [*lefs, masters.resolve()], tracks, layout)
        log, error = run_openroad(openroad, script, log_path, cell.name)
    except OSError as error:
        return Result(errors=[f"{cell.name}: cannot run OpenROAD in {out} ({error})"])
    result = judge(log, cell, layout, log_path) if log is not None else Result()
    if error:
        result.errors.insert(0, error)
    return result


def no_access(name, cell, result, layout):
    """One line per pin and orientation with placements that have no access point."""
    lines = []
    for pin in cell.pins:
        for orientation, _ in ORIENTATIONS:
            placed = [placement for placement in layout if placement.orientation == orientation]
            missed = [placement for placement in placed if (placement.name, pin) in result.failures]
            if missed:
                lines.append(f"{name} {pin}: no access point in {orientation} ({len(missed)} of {len(placed)} "
                             f"placements)")
    return lines


def figures(result, pin, layout):
    counts = [0 if (placement.name, pin) in result.failures else result.counts.get((placement.name, pin))
              for placement in layout]
    if None in counts:
        return "-", "-"
    fewest, mean = fewest_and_mean(counts)
    return str(fewest), f"{mean:.1f}"


def table_rows(under_test, twins, cells, results, layout):
    """Fewest and mean access points of each pin under test, beside those of its kit cell."""
    rows = []
    for name in under_test:
        twin = twins.get(name)
        for pin in cells[name].pins:
            fewest, mean = figures(results[name], pin, layout)
            kit_fewest, kit_mean = figures(results[twin], pin, layout) if twin else ("", "")
            rows.append((name, pin, fewest, mean, twin or "", kit_fewest, kit_mean))
    return rows


def table(rows):
    lines = [("cell", "pin", "fewest", "mean", "kit cell", "fewest", "mean"), *rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return ["  ".join(text.rjust(widths[column]) if column in (2, 3, 5, 6) else text.ljust(widths[column])
                      for column, text in enumerate(line)).rstrip() for line in lines]


# SET-UP
def environment():
    platform = under_root("FLOW_HOME", Path(), "sky130hd platform files")
    paths = {"tech": platform / TECH_LEF, "kit": platform / KIT_CELLS_LEF, "tracks": platform / TRACKS,
             "pdk": under_root("PDK_ROOT", KIT_LEF, "kit LEF of the PDK")}
    for key, what in (("tech", "technology LEF"), ("tracks", "track script")):
        if not paths[key].is_file():
            raise CheckError(f"{paths[key]}: {what} not found")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise CheckError("openroad is not on PATH")
    return paths, openroad


def kit_pairs(pairs):
    result = {}
    for pair in pairs:
        name, _, kit = pair.partition("=")
        if not name or not kit:
            raise CheckError(f"--kit {pair}: expected CELL=KIT")
        result[name] = kit
    return result


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wellsized.checks.pin_access",
                                     description="OpenROAD pin-access check of built cells and the kit's nearest.")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder of lef/ (default build)")
    parser.add_argument("--out", type=Path, default=Path("build/pin_access"),
                        help="run folder (default build/pin_access)")
    parser.add_argument("--lef", type=Path, action="append", default=[], metavar="FILE",
                        help="LEF of one cell, read in place of its built LEF or as a cell of its own")
    parser.add_argument("--kit", action="append", default=[], metavar="CELL=KIT",
                        help="kit cell to compare a cell that has no generator with")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="OpenROAD runs at a time")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells under test, ours or the kit's (default every cell under cells/ and each --lef)")
    args = parser.parse_args(argv)

    try:
        paths, openroad = environment()
        pdk_lef = KitLef(paths["pdk"])
        kits = kit_pairs(args.kit)

        # OUR CELLS
        given = {}
        for path in args.lef:
            cell = our_cell(path)
            if cell.name in given:
                raise CheckError(f"{path}: MACRO {cell.name} is also given in {given[cell.name].lef}")
            given[cell.name] = cell
        generated = build.cell_names()
        ours = {name: given.get(name) or our_cell(args.build / "lef" / f"{name}.lef", name) for name in generated}
        ours.update(given)

        # CELLS UNDER TEST AND THE KIT'S NEAREST
        under_test = list(dict.fromkeys(args.cells)) or list(ours)
        twins = {}
        for name in under_test:
            if name in kits:
                twins[name] = kits[name]
            elif name in generated:
                twins[name] = kit_cell(name)
            elif name in ours:
                raise CheckError(f"{name} has no generator under cells/, so give its kit cell with --kit {name}=KIT")
            elif not name.startswith(KIT_PREFIX):
                raise CheckError(f"{name} is no cell under cells/, no cell given with --lef and no kit cell")
        kit_names = sorted({*KIT_NEIGHBOURS, *twins.values(), *(name for name in under_test if name not in ours)})
        cells = {**kit_cells(paths["kit"], kit_names, pdk_lef), **ours}
        for name, kit in twins.items():
            missing = [pin for pin in cells[name].pins if pin not in cells[kit].pins]
            if missing:
                raise CheckError(f"{kit} has no pin {', '.join(missing)} of {name}")
        runs = list(dict.fromkeys([*under_test, *twins.values()]))

        # RUN FOLDER
        lefs = [paths["tech"].resolve(), paths["kit"].resolve(), *(cell.lef.resolve() for cell in ours.values())]
        # OpenROAD names a library after its file and skips a second library of the same name
        stems = [path.stem for path in lefs] + [f"{name}_placed" for name in runs]
        for stem in stems:
            if stems.count(stem) > 1:
                raise CheckError(f"two LEF files are named {stem}.lef, and OpenROAD would read only the first")
        args.out.mkdir(parents=True, exist_ok=True)
    except (CheckError, generate.GenerateError, rules.RuleError, OSError) as error:
        print(f"pin access check: {error}", file=sys.stderr)
        return 2

    # OPENROAD RUNS
    layout = placements([*ours, *KIT_NEIGHBOURS])
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {name: pool.submit(run_cell, cells[name], cells, layout, lefs, paths["tracks"].resolve(), args.out,
                                     openroad) for name in runs}
        results = {name: future.result() for name, future in futures.items()}
    seconds = time.monotonic() - start

    # REPORT
    errors = []
    for name in runs:
        errors += results[name].errors + no_access(name, cells[name], results[name], layout)
    rows = table_rows(under_test, twins, cells, results, layout)
    print(f"access points over {len(layout)} placements of each cell, {len(runs)} OpenROAD runs in {seconds:.1f} s")
    for line in table(rows):
        print(line)
    for error in errors:
        print(error, file=sys.stderr)
    print(f"errors = {len(errors)}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
