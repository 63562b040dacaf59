import argparse
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from wellsized import netlist as structural
from wellsized import provenance, tools
from wellsized.checks import block_tb
from wellsized.checks.masters import drawn_cells

ROOT = Path(__file__).resolve().parents[2]
OUR_LIBERTY = ROOT / "lib" / "wellsized__tt_025C_1v80.lib"
INVERTER = "sky130_fd_sc_hd__inv_1"
PLANTED_WIRE = "planted_y"
PLANTED_INVERTER = "planted_inverter"
EXCHANGE = "exchange:gt_lt"
MARKER = ".block_faults"

# DUAL FUNCTIONS
# A cell takes its dual's master only where both are drawn, at the same drive.
DUALS = {"nand2": "nor2", "nor2": "nand2", "aoi21": "oai21", "oai21": "aoi21",
         "aoi22": "oai22", "oai22": "aoi22", "nand3": "nor3", "nor3": "nand3"}

# The miter of the comparator takes under a second, so a Yosys run still
# going after this long has hung.
MITER_TIMEOUT = 300

OUTPUT_NAME = re.compile(r"(?<![\w$.\\])(gt|lt)(?![\w$])")
ROW = re.compile(r"blockfault:(\S+)\s+(\S.*)")
FAULT_NAME = re.compile(r"(swap|invert):\S+|" + re.escape(EXCHANGE))
INPUT_ROW = re.compile(r"^\s*\\in_(\S+)\s+\S+\s+\S+\s+([01xz]+)\s*$", re.M)


class FaultError(Exception):
    pass


@dataclass
class Fault:
    name: str
    change: str
    text: str


@dataclass
class Result:
    fault: Fault
    passed: bool
    vectors: int
    misses: int
    miter: str = ""


# NETLIST READING
def parse(text, path="netlist"):
    try:
        return structural.read(text, path)
    except structural.NetlistError as error:
        raise FaultError(str(error)) from None


def _spliced(text, edits):
    for start, end, replacement in sorted(edits, reverse=True):
        text = text[:start] + replacement + text[end:]
    return text


# FAULT RULE
def dual(master, drawn):
    """The dual master of one of our cells where both are drawn, else None."""
    match = re.fullmatch(r"we_([a-z]+\d+)_(\w+)", master)
    if not match or match.group(1) not in DUALS or master not in drawn:
        return None
    partner = f"we_{DUALS[match.group(1)]}_{match.group(2)}"
    return partner if partner in drawn else None


def exchanged(text, netlist, path):
    """The netlist with the nets of gt and lt exchanged wherever a cell or assign names them."""
    for port in ("gt", "lt"):
        if port not in netlist.ports:
            raise FaultError(f"{path}: the module has no port {port}")
    spans = [(start, end) for instance in netlist.instances for _, start, end in instance.pins.values()]
    spans += [assign.span for assign in netlist.assigns]
    edits, seen = [], set()
    for start, end in spans:
        part = text[start:end]
        swapped = OUTPUT_NAME.sub(lambda m: {"gt": "lt", "lt": "gt"}[m.group(1)], part)
        if swapped != part:
            seen.update(OUTPUT_NAME.findall(part))
            edits.append((start, end, swapped))
    if seen != {"gt", "lt"}:
        raise FaultError(f"{path}: no cell or assign connects both gt and lt")
    return _spliced(text, edits)


def inverted(text, instance, path):
    """The netlist with one instance's Y driving a new wire into an added inverter that drives Y's net."""
    if "Y" not in instance.pins:
        raise FaultError(f"{path}: instance {instance.name} has no named connection to Y")
    net, net_start, net_end = instance.pins["Y"]
    start, end = instance.statement_span
    indent = text[text.rfind("\n", 0, start) + 1:start]
    # An escaped net name ends at white space, so one is added before the ')'.
    ending = " " if net.startswith("\\") else ""
    inverter = (f"\n{indent}{INVERTER} {PLANTED_INVERTER} (.A({PLANTED_WIRE}),\n"
                f"{indent}    .Y({net}{ending}));")
    return _spliced(text, [(start, start, f"wire {PLANTED_WIRE};\n{indent}"),
                           (net_start, net_end, PLANTED_WIRE),
                           (end, end, inverter)])


def plant(text, drawn, path="netlist"):
    """Every fault of the rule on this netlist: gt and lt exchanged, then each of our instances in turn."""
    netlist = parse(text, path)
    for name in (PLANTED_WIRE, PLANTED_INVERTER):
        if re.search(rf"(?<![\w$]){name}(?![\w$])", text):
            raise FaultError(f"{path}: the name {name} is taken, so no cell can be inverted")
    faults = [Fault(EXCHANGE, "gt and lt exchanged", exchanged(text, netlist, path))]
    for instance in netlist.instances:
        if not instance.master.startswith("we_"):
            continue
        partner = dual(instance.master, drawn)
        if partner:
            start, end = instance.master_span
            faults.append(Fault(f"swap:{instance.name}", f"{instance.master} to {partner}",
                                _spliced(text, [(start, end, partner)])))
        else:
            faults.append(Fault(f"invert:{instance.name}", f"{instance.master} output inverted",
                                inverted(text, instance, path)))
    return faults


def folder_name(name):
    return re.sub(r"[^\w.-]", "_", name.replace(":", "-"))


# PENDING ROWS
def read_pending(path):
    """blockfault:NAME rows of the pending list, by fault name, with line number and reason."""
    path = Path(path)
    if not path.is_file():
        raise FaultError(f"pending list {path} is missing")
    rows, garbled = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text.lower().startswith("blockfault"):
            continue
        match = ROW.fullmatch(text)
        if not match or not FAULT_NAME.fullmatch(match.group(1)):
            garbled.append(f"{path}:{number}: cannot read the row {text[:60]!r}; "
                           "a row is blockfault:NAME and a reason")
        elif match.group(1) in rows:
            garbled.append(f"{path}:{number}: blockfault:{match.group(1)} is listed twice")
        else:
            rows[match.group(1)] = (number, match.group(2))
    return rows, garbled


def unmatched(results, rows, pending):
    """Misses with no row, and rows with no miss."""
    problems = []
    names = {result.fault.name: result for result in results}
    for result in results:
        if result.passed and result.fault.name not in rows:
            problems.append(f"{result.fault.name} passes the testbench and has no row; add to {pending}: "
                            f"blockfault:{result.fault.name}  {result.miter}")
    for name, (number, _) in sorted(rows.items(), key=lambda item: item[1][0]):
        if name not in names:
            problems.append(f"{pending}:{number}: blockfault:{name} names no fault of this netlist; "
                            "remove the row")
        elif not names[name].passed:
            problems.append(f"{pending}:{number}: blockfault:{name} fails the testbench now; remove the row")
    return problems


# TESTBENCH RUNS
def copied(netlist, folder):
    folder.mkdir(parents=True)
    shutil.copy(netlist, folder / "6_final.v")
    return folder


def bench(folder):
    passed, vectors, misses, output = block_tb.run(folder / "6_final.v", folder)
    (folder / "tb.log").write_text(output)
    return passed, vectors, misses


def run_faults(faults, out, jobs):
    """Run the testbench on every planted copy, each in its own folder, jobs at a time."""
    folders = [out / folder_name(fault.name) for fault in faults]
    if len(set(folders)) != len(folders):
        raise FaultError("two faults share a run folder name")
    for fault, folder in zip(faults, folders):
        folder.mkdir(parents=True)
        (folder / "6_final.v").write_text(fault.text)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(bench, folder) for folder in folders]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future in done and future.exception():
                for other in futures:
                    other.cancel()
                raise future.exception()
    return [Result(fault, *future.result()) for fault, future in zip(faults, futures)]


# MITER
MITER_SCRIPT = """\
read_liberty "{ours}"
read_liberty -ignore_miss_func "{kit}"
read_verilog "{original}"
rename {module} gold
read_verilog "{planted}"
rename {module} gate
miter -equiv -flatten -make_outputs gold gate miter
hierarchy -check -top miter
sat -prove trigger 0 -show-inputs miter
"""


def kit_liberty():
    try:
        return tools.kit_liberty()
    except tools.Missing as error:
        raise FaultError(f"{error}; the miter reads it") from None


def miter(original, planted, module, folder):
    """Prove a planted copy equal to the original from the cells' Liberty functions, or give inputs that differ."""
    if shutil.which("yosys") is None:
        raise FaultError("yosys is not on PATH")
    if not OUR_LIBERTY.is_file():
        raise FaultError(f"Liberty {OUR_LIBERTY} is missing")
    folder = Path(folder).resolve()
    script = folder / "miter.ys"
    log = folder / "miter.log"
    script.write_text(MITER_SCRIPT.format(ours=OUR_LIBERTY, kit=kit_liberty(), module=module,
                                          original=Path(original).resolve(),
                                          planted=Path(planted).resolve()))
    try:
        status, stdout, stderr = block_tb.run_tool(["yosys", "-q", "-l", str(log), str(script)],
                                                   MITER_TIMEOUT, cwd=folder)
    except block_tb.TestbenchError as error:
        raise FaultError(f"miter of {planted}: {error}") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    if status != 0:
        raise FaultError(f"yosys failed on the miter of {planted} (log {log}):\n"
                         + (text + stdout + stderr)[-2000:])
    if "SAT proof finished - no model found: SUCCESS!" in text:
        return None
    if "SAT proof finished - model found: FAIL!" not in text:
        raise FaultError(f"the miter of {planted} gave no verdict (log {log})")
    inputs = INPUT_ROW.findall(text)
    if not inputs:
        raise FaultError(f"the miter of {planted} found a difference but printed no inputs (log {log})")
    return dict(inputs)


def described(counterexample):
    if counterexample is None:
        return "changes no output: a Yosys miter proves the copy equal to the routed netlist"
    words = []
    for port, bits in counterexample.items():
        if set(bits) <= {"0", "1"}:
            words.append(f"{port}={len(bits)}'h{int(bits, 2):0{(len(bits) + 3) // 4}x}")
        else:
            words.append(f"{port}={len(bits)}'b{bits}")
    return f"changes an output on {' '.join(words)} (Yosys miter), a vector the testbench lacks"


# REPORT
def report(path, netlist, sources, results, problems, seconds, jobs):
    caught = sum(not result.passed for result in results)
    lines = [
        "# Planted faults of the routed comparator", "",
        f"Each fault is a copy of `{netlist}` changed by one rule, run through the block's testbench. "
        f"The netlist was built from {sources[0]}, and the testbench and the rule ran from {sources[1]}. "
        f"The testbench failed {caught} of {len(results)} copies, in {seconds:.0f} s on {jobs} jobs. "
        "A copy that passes is a miss, and a Yosys miter against the unplanted netlist, with every cell "
        "read from its Liberty function, says whether the change reaches an output.", "",
        "| Fault | Change | Testbench |", "|---|---|---|",
    ]
    for result in results:
        verdict = (f"miss, passes {result.vectors} vectors" if result.passed
                   else f"caught on {result.misses} of {result.vectors} vectors")
        lines.append(f"| `{result.fault.name}` | {result.fault.change} | {verdict} |")
    misses = [result for result in results if result.passed]
    if misses:
        lines += ["", "## Misses", "", "| Fault | Miter |", "|---|---|"]
        lines += [f"| `{result.fault.name}` | {result.miter} |" for result in misses]
    if problems:
        lines += ["", "## Pending list", ""] + [f"- {problem}" for problem in problems]
    Path(path).write_text("\n".join(lines) + "\n")


def prepared(out):
    """The run folder, emptied when this command wrote it before, refused when it holds anything else."""
    out = Path(out)
    if out.exists() and not out.is_dir():
        raise FaultError(f"--out {out} is a file, not a folder")
    if out.exists():
        if not (out / MARKER).is_file() and any(out.iterdir()):
            raise FaultError(f"--out {out} holds files that this command did not write")
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / MARKER).write_text("")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Planted faults of the routed comparator against its testbench")
    parser.add_argument("--netlist", required=True, type=Path, help="routed netlist, such as 6_final.v")
    parser.add_argument("--pending", required=True, type=Path, help="pending list with blockfault:NAME rows")
    parser.add_argument("--out", required=True, type=Path, help="folder for the planted copies and report.md")
    parser.add_argument("--jobs", type=tools.count, default=2, help="testbench runs at a time (default 2)")
    args = parser.parse_args(argv)
    started = time.monotonic()

    # PENDING ROWS AND FAULT LIST
    try:
        rows, garbled = read_pending(args.pending)
        if garbled:
            for problem in garbled:
                print(f"block faults: {problem}", file=sys.stderr)
            return 1
        if not args.netlist.is_file():
            raise FaultError(f"netlist {args.netlist} is missing; run make block first")
        text = args.netlist.read_text()
        netlist = parse(text, args.netlist)
        faults = plant(text, drawn_cells(), args.netlist)
        kit_liberty()
        if shutil.which("yosys") is None:
            raise FaultError("yosys is not on PATH")
        built = (provenance.read(args.netlist.parent).label
                 if (args.netlist.parent / provenance.FILE).is_file() else "a tree that it does not record")
        sources = (built, provenance.current().label)
        out = prepared(args.out)

        # UNPLANTED NETLIST FIRST
        passed, vectors, _ = bench(copied(args.netlist, out / "unplanted"))
        if not passed:
            print(f"block faults: the unplanted netlist {args.netlist} fails the testbench "
                  f"(log {out / 'unplanted' / 'tb.log'}), so no fault can be judged", file=sys.stderr)
            return 1

        # PLANTED COPIES AND MITERS OF THE MISSES
        results = run_faults(faults, out, args.jobs)
        for result in results:
            if result.passed:
                folder = out / folder_name(result.fault.name)
                result.miter = described(miter(args.netlist, folder / "6_final.v", netlist.name, folder))
    except (FaultError, block_tb.TestbenchError, provenance.ProvenanceError) as error:
        print(f"block faults: {error}", file=sys.stderr)
        return 2

    problems = unmatched(results, rows, args.pending)
    seconds = time.monotonic() - started
    report(out / "report.md", args.netlist, sources, results, problems, seconds, args.jobs)
    caught = sum(not result.passed for result in results)
    print(f"caught {caught} of {len(results)} planted faults on {vectors} vectors "
          f"in {seconds:.1f} s with {args.jobs} jobs (report {out / 'report.md'})")
    for result in results:
        if result.passed:
            listed = "listed" if result.fault.name in rows else "NOT LISTED"
            print(f"  miss {result.fault.name} ({result.fault.change}), {listed}: {result.miter}")
    for problem in problems:
        print(f"block faults: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
