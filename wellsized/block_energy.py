import argparse
import os
import random
import re
import shlex
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import provenance
from . import rules as rule_table
from . import spice
from . import tools
from .characterise.decks import DEFAULT_OPTIONS, LEAKAGE_OPTIONS

ROOT = Path(__file__).resolve().parent.parent
TOP = "comparator16"
EXTRACT_SCRIPT = ROOT / "block" / TOP / "extract.tcl"
BLOCKS = {
    "we": ROOT / "build" / "block" / TOP / "6_final.gds",
    "kit": ROOT / "build" / "block" / f"{TOP}-kit" / "6_final.gds",
}
MAGICRC = "libs.tech/magic/sky130A.magicrc"
COMMAND = "python -m wellsized.block_energy"

BITS = 16
INPUTS = tuple(f"{bus}[{bit}]" for bus in "ab" for bit in range(BITS))
OUTPUTS = ("gt", "eq", "lt", "fill")
SUPPLIES = ("VDD", "VSS")
PORTS = frozenset(INPUTS + OUTPUTS + SUPPLIES)

VDD = 1.8                           # V
SEED = 16
VECTORS = 256
CHUNKS = 4
JOBS = 4
PERIOD = 4e-9                       # s, worst routed path about 1.4 ns
SLEW = 100e-12                      # s, linear ramp from rail to rail
LOAD = 5e-15                        # F, on each output, as the block's SDC
MAX_STEP = 20e-12                   # s
HIGH = 0.9                          # of VDD, least level read as 1
LOW = 0.1                           # of VDD, greatest level read as 0
EQUAL_SHARE = 8                     # one pair in 8 equal, one in 8 a single bit apart

# Timeouts only catch a tool that hangs. A chunk of 64 vectors takes minutes.
MAGIC_TIMEOUT = 1800                # s
SPICE_TIMEOUT = 4 * 3600            # s

DECK = "chunk.sp"
RAW = "chunk.raw"
LEAKAGE = "leak_nw"


class BlockEnergyError(Exception):
    pass


@dataclass(frozen=True)
class Netlist:
    path: Path
    ports: tuple                    # in Magic's order
    transistors: int
    capacitance: float              # F, every extracted capacitor


@dataclass(frozen=True)
class Delay:
    seconds: float
    vector: int                     # index in the whole sequence
    output: str


@dataclass(frozen=True)
class Chunk:
    block: str
    number: int
    first: int                      # sequence index of the lead-in vector
    pairs: tuple                    # lead-in first, then the measured vectors

    @property
    def measured(self):
        return len(self.pairs) - 1

    @property
    def label(self):
        return f"{self.block} chunk {self.number}"


@dataclass(frozen=True)
class ChunkResult:
    chunk: Chunk
    energy: float                   # J, over the measured vectors
    leakage: float                  # W, at the lead-in vector
    delays: tuple


@dataclass(frozen=True)
class BlockResult:
    block: str
    netlist: Netlist
    vectors: int
    energy: float                   # J per comparison
    leakage: float                  # W, mean over the lead-in states
    worst: Delay


# COMPARATOR FUNCTION

def expected(a, b):
    # fill is the filler's one we_nand2_2, on a[0] and b[0]
    return {"gt": int(a > b), "eq": int(a == b), "lt": int(a < b), "fill": 1 - (a & b & 1)}


def sequence(seed, count):
    """count + 1 pairs (a, b), the first only a starting state.

    Uniform random pairs are almost never equal, and seldom decided by a low
    bit, so one pair in EQUAL_SHARE is equal and one more is a single bit apart.
    """
    generator = random.Random(seed)
    pairs = []
    for _ in range(count + 1):
        a = generator.getrandbits(BITS)
        kind = generator.randrange(EQUAL_SHARE)
        if kind == 0:
            b = a
        elif kind == 1:
            b = a ^ (1 << generator.randrange(BITS))
        else:
            b = generator.getrandbits(BITS)
        pairs.append((a, b))
    return pairs


def chunks(block, pairs, count):
    measured = len(pairs) - 1
    if not 1 <= count <= measured:
        raise BlockEnergyError(f"{count} chunks for {measured} vectors: need between 1 and {measured}")
    result = []
    first = 0
    for number in range(count):
        size = measured // count + (1 if number < measured % count else 0)
        result.append(Chunk(block, number, first, tuple(pairs[first:first + size + 1])))
        first += size
    return result


# EXTRACTED NETLIST

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def read_netlist(path):
    """Ports, transistor count and total capacitance of the flat comparator16 subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise BlockEnergyError(f"{path}: extracted netlist not found")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    headers = [index for index, line in enumerate(lines)
               if re.match(rf"\.subckt\s+{TOP}(\s|$)", line, re.IGNORECASE)]
    if len(headers) != 1:
        raise BlockEnergyError(f"{path}: expected one .subckt {TOP} line, found {len(headers)}")
    start = headers[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.IGNORECASE)]
    if not ends:
        raise BlockEnergyError(f"{path}: .subckt {TOP} has no .ends")
    ports = tuple(lines[start].split()[2:])

    missing = sorted(PORTS - set(ports), key=port_order)
    unknown = sorted(set(ports) - PORTS)
    if missing or unknown or len(ports) != len(PORTS):
        problems = []
        if missing:
            problems.append(f"no port {' '.join(missing)}")
        if unknown:
            problems.append(f"unexpected port {' '.join(unknown)}")
        if not problems:
            problems.append("a port named twice")
        raise BlockEnergyError(f"{path}: .subckt {TOP} has {', '.join(problems)}")

    transistors = 0
    capacitance = 0.0
    for line in lines[start + 1:ends[0]]:
        fields = line.split("$", 1)[0].split()
        if not fields:
            continue
        if fields[0][0] in "Xx" and any(re.fullmatch(r"sky130_fd_pr__[np]fet\w*", field) for field in fields):
            transistors += 1
        elif fields[0][0] in "Cc":
            try:
                capacitance += spice_number(fields[3])
            except (IndexError, ValueError):
                raise BlockEnergyError(f"{path}: capacitor line not understood: {line.strip()}") from None
    if transistors == 0:
        raise BlockEnergyError(f"{path}: .subckt {TOP} holds no transistor")
    return Netlist(path, ports, transistors, capacitance)


def port_order(port):
    match = re.fullmatch(r"([ab])\[(\d+)\]", port)
    return (0, match.group(1), int(match.group(2))) if match else (1, port, 0)


# MAGIC EXTRACTION

def pdk_folder():
    table = rule_table.load()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockEnergyError("PDK_ROOT is not set, so neither the Magic technology nor the models can be found")
    return Path(root) / table["kit"]["pdk"]


def extract(block, gds, run_dir):
    gds = Path(gds)
    if not gds.is_file():
        raise BlockEnergyError(f"{block}: routed GDS {gds} not found")
    if not EXTRACT_SCRIPT.is_file():
        raise BlockEnergyError(f"{block}: Magic script {EXTRACT_SCRIPT} not found")
    magic = shutil.which("magic")
    if magic is None:
        raise BlockEnergyError(f"{block}: magic is not on PATH")
    rcfile = pdk_folder() / MAGICRC
    if not rcfile.is_file():
        raise BlockEnergyError(f"{block}: Magic start-up file {rcfile} not found")

    # Stale .ext files would be read back by ext2spice, so the folder starts empty.
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    log = run_dir / "magic.log"
    environment = dict(os.environ, BLOCK_GDS=str(gds.resolve()), BLOCK_TOP=TOP)

    try:
        status, output, _ = tools.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(EXTRACT_SCRIPT)],
                                      MAGIC_TIMEOUT, cwd=run_dir, env=environment)
    except tools.Hung as error:
        log.write_text(error.output)
        raise BlockEnergyError(f"{block}: Magic did not finish within {MAGIC_TIMEOUT} s, see {log}") from None
    log.write_text(output)

    if status < 0:
        raise BlockEnergyError(f"{block}: Magic was killed by {tools.signal_name(status)}, see {log}")
    error = re.search(r"^Error: (.*)$", output, re.MULTILINE)
    if error:
        raise BlockEnergyError(f"{block}: Magic stopped: {error.group(1).strip()}, see {log}")
    if status != 0 or "EXTRACT FINISHED" not in output:
        raise BlockEnergyError(f"{block}: Magic exited with status {status} before the end "
                               f"of {EXTRACT_SCRIPT.name}, see {log}")
    return read_netlist(run_dir / f"{TOP}.spice")


# DECK

def node(port):
    """Deck node of a block port.

    gt, eq and lt are comparison operators in ngspice's control language, and
    v(eq) fails to parse there, so output nodes carry a prefix.
    """
    if port == "VSS":
        return "0"
    if port in OUTPUTS:
        return f"out_{port}"
    return re.sub(r"[\[\]]", "", port).lower()


def bit_level(pair, port):
    bus, bit = port[0], int(port[2:-1])
    return (pair["ab".index(bus)] >> bit) & 1


def seconds(value):
    return f"{value * 1e12:.3f}p"


def ramp(levels, period=PERIOD, slew=SLEW, vdd=VDD):
    """PWL points of one input: levels[0] from time zero, levels[k] ramped in from k periods on."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points += [(index * period, levels[index - 1]), (index * period + slew, levels[index])]
    return " ".join(f"{seconds(moment)} {level * vdd:g}" for moment, level in points)


def deck(chunk, netlist, models, period=PERIOD, slew=SLEW, load=LOAD, max_step=MAX_STEP):
    """Operating point at the lead-in vector, then the transient over the chunk.

    The operating point runs at the characteriser's leakage gmin and abstol,
    because at ngspice's defaults the gmin shunts across the junctions draw
    about 0.9 nW, three times the block's own leakage. The transient goes back
    to the defaults.
    """
    stop = len(chunk.pairs) * period
    last = chunk.first + chunk.measured
    lines = [
        f"* {TOP} energy, {chunk.label}: vectors {chunk.first + 1} to {last} after lead-in vector {chunk.first}",
        f"* Written by {COMMAND}",
        f'.lib "{models}" tt',
        f'.include "{Path(netlist.path).resolve()}"',
        ".option klu noinit",
        ".temp 25",
        "",
        "* SUPPLY",
        f"vdd vdd 0 {VDD:g}",
        "",
        "* BLOCK",
        f"xblock {' '.join(node(port) for port in netlist.ports)} {TOP}",
        "",
        "* OUTPUT LOADS",
        *(f"c{node(output)} {node(output)} 0 {load * 1e15:g}f" for output in OUTPUTS),
        "",
        "* INPUTS",
    ]
    for port in INPUTS:
        levels = [bit_level(pair, port) for pair in chunk.pairs]
        lines.append(f"v{node(port)} {node(port)} 0 pwl({ramp(levels, period, slew)})")
    saved = " ".join(f"v({node(output)})" for output in OUTPUTS)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save i(vdd) {saved}",
        f"option {LEAKAGE_OPTIONS}",
        "op",
        f"let {LEAKAGE} = -i(vdd) * {VDD:g} * 1e9",
        f"print {LEAKAGE}",
        f"option {DEFAULT_OPTIONS}",
        f"tran 1p {seconds(stop)} 0 {seconds(max_step)}",
        f"write {RAW} i(vdd) {saved}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vector(waveforms, name, path):
    if name not in waveforms:
        raise BlockEnergyError(f"{path}: no vector {name} (holds {', '.join(waveforms)})")
    return waveforms[name]


# MEASUREMENTS

def logic_level(volts, vdd=VDD):
    if volts >= HIGH * vdd:
        return 1
    if volts <= LOW * vdd:
        return 0
    return None


def check_outputs(levels, pair, where, vdd=VDD):
    """Refuses an output that is mid-rail or wrong for the pair at the end of its vector."""
    a, b = pair
    wanted = expected(a, b)
    for output in OUTPUTS:
        level = logic_level(levels[output], vdd)
        if level is None:
            raise BlockEnergyError(f"{where}, a=0x{a:04x} b=0x{b:04x}: {output} at {levels[output]:.3f} V "
                                   f"at the end of the vector, between {LOW * vdd:.2f} and {HIGH * vdd:.2f} V")
        if level != wanted[output]:
            raise BlockEnergyError(f"{where}, a=0x{a:04x} b=0x{b:04x}: {output} is {level}, "
                                   f"expected {wanted[output]}")


def last_crossing(moments, volts, level, start, stop):
    """Time of the last crossing of level within (start, stop], or None."""
    inside = np.flatnonzero((moments > start) & (moments <= stop))
    if inside.size == 0:
        return None
    indices = np.concatenate(([inside[0] - 1], inside)) if inside[0] > 0 else inside
    above = volts[indices] >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        return None
    left, right = indices[changes[-1]], indices[changes[-1] + 1]
    share = (level - volts[left]) / (volts[right] - volts[left])
    return moments[left] + share * (moments[right] - moments[left])


def worst_delay(delays):
    delays = list(delays)
    if not delays:
        raise BlockEnergyError("no output edge in any vector, so no delay")
    return max(delays, key=lambda delay: delay.seconds)


def analyse(chunk, waveforms, path, period=PERIOD, slew=SLEW, vdd=VDD):
    """Supply energy, output check and delays of one chunk's transient."""
    moments = vector(waveforms, "time", path)
    current = vector(waveforms, "i(vdd)", path)
    outputs = {output: vector(waveforms, node(output), path) for output in OUTPUTS}
    stop = len(chunk.pairs) * period
    if moments[-1] < stop * (1 - 1e-9):
        raise BlockEnergyError(f"{path}: waveform ends at {moments[-1] * 1e9:.3f} ns, "
                               f"before the last vector at {stop * 1e9:.3f} ns")

    delays = []
    for index, pair in enumerate(chunk.pairs):
        end = (index + 1) * period
        where = f"{chunk.label}, vector {chunk.first + index}"
        check_outputs({output: float(np.interp(end, moments, volts)) for output, volts in outputs.items()},
                      pair, where, vdd)
        if index == 0:
            continue
        edge = index * period + slew / 2
        for output, volts in outputs.items():
            crossing = last_crossing(moments, volts, vdd / 2, index * period, end)
            if crossing is not None:
                delays.append(Delay(crossing - edge, chunk.first + index, output))

    energy = spice.drawn_energy(moments, current, period, stop, vdd)
    return energy, tuple(delays)


# RUNS

def run_chunk(chunk, netlist, models, out):
    run_dir = Path(out) / chunk.block / f"chunk{chunk.number}"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / RAW).unlink(missing_ok=True)

    # ngbehavior must be set before the netlist is read, so it goes in the
    # folder's .spiceinit rather than the deck's control block.
    (run_dir / ".spiceinit").write_text(f"* Written by {COMMAND}\nset ngbehavior=hsa\n")
    try:
        values, log = spice.run(deck(chunk, netlist, models), run_dir, DECK, SPICE_TIMEOUT, chunk.label,
                                (LEAKAGE,))
    except spice.SpiceError as error:
        raise BlockEnergyError(str(error)) from None
    problem = spice.ERROR_LINE.search(log.read_text())
    if problem:
        raise BlockEnergyError(f"{chunk.label}: ngspice printed '{problem.group(1).strip()}', see {log}")

    leakage = values[LEAKAGE] * 1e-9
    if not leakage > 0:
        raise BlockEnergyError(f"{chunk.label}: leakage {values[LEAKAGE]} nW at the lead-in vector, see {log}")
    path = run_dir / RAW
    energy, delays = analyse(chunk, spice.read_raw(path), path)
    if not energy > 0:
        raise BlockEnergyError(f"{chunk.label}: {energy} J drawn from VDD over {chunk.measured} vectors, see {path}")
    return ChunkResult(chunk, energy, leakage, delays)


def combine(block, netlist, results):
    results = sorted(results, key=lambda result: result.chunk.number)
    vectors = sum(result.chunk.measured for result in results)
    energy = sum(result.energy for result in results) / vectors
    leakage = sum(result.leakage for result in results) / len(results)
    worst = worst_delay(delay for result in results for delay in result.delays)
    return BlockResult(block, netlist, vectors, energy, leakage, worst)


def sources(blocks):
    """The tree each routed block was built from, by block, from the provenance beside its GDS."""
    try:
        return {block: provenance.read(Path(gds).parent) for block, gds in blocks.items()}
    except provenance.ProvenanceError as error:
        raise BlockEnergyError(str(error)) from None


# REPORT

def tree(found):
    return "clean" if found.clean else "uncommitted changes"


def report(results, seed, chunk_count, minutes, built, running, command):
    ours, kit = results["we"], results["kit"]
    vectors = ours.vectors
    lines = [
        f"# {TOP} energy per comparison",
        "",
        f"Written by `{command}`.",
        "",
        "| Source | Commit | Tree |",
        "|---|---|---|",
        f"| routed block, ours (we_) | {built['we'].commit} | {tree(built['we'])} |",
        f"| routed block, kit (sky130_fd_sc_hd) | {built['kit'].commit} | {tree(built['kit'])} |",
        f"| energy run | {running.commit} | {tree(running)} |",
        "",
        "Both routed blocks were extracted by Magic as flat transistor netlists with every wiring capacitance "
        f"and simulated in ngspice at tt, {VDD:g} V and 25 C, on the same sequence of input pairs.",
        "",
        "| Block | Transistors | Extracted C (pF) | Energy per comparison (fJ) | Leakage (nW) "
        "| Worst delay (ps) | At vector, output |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, result in (("ours (we_)", ours), ("kit (sky130_fd_sc_hd)", kit)):
        lines.append(f"| {name} | {result.netlist.transistors} | {result.netlist.capacitance * 1e12:.3f} "
                     f"| {result.energy * 1e15:.1f} | {result.leakage * 1e9:.2f} "
                     f"| {result.worst.seconds * 1e12:.0f} | {result.worst.vector}, {result.worst.output} |")
    lines += [
        "",
        f"Energy ratio (ours / kit): {ours.energy / kit.energy:.3f}",
        "",
        "| Setting | Value |",
        "|---|---|",
        f"| Seed | {seed} |",
        f"| Vectors | {vectors} measured, in {chunk_count} runs per block, each after a lead-in vector |",
        f"| Pairs | one in {EQUAL_SHARE} equal, one in {EQUAL_SHARE} a single bit apart, the rest independent |",
        f"| Period | {PERIOD * 1e9:g} ns |",
        f"| Input ramp | {SLEW * 1e12:g} ps from rail to rail |",
        f"| Output load | {LOAD * 1e15:g} fF on each of {', '.join(OUTPUTS)} |",
        f"| Maximum time step | {MAX_STEP * 1e12:g} ps |",
        f"| Run time | {minutes:.1f} min |",
        "",
        f"Energy is the charge drawn from VDD over the measured vectors times {VDD:g} V, divided by the number "
        "of vectors, so it includes leakage. Energy delivered by the ideal input sources is not counted. "
        f"Leakage is the mean DC supply power at the lead-in vectors ({LEAKAGE_OPTIONS.replace('=', ' ')}), "
        "and over one period it comes to "
        f"{ours.leakage * PERIOD * 1e15:.4f} fJ for ours and {kit.leakage * PERIOD * 1e15:.4f} fJ for the kit's. "
        "Extracted C is the sum of every capacitor in the netlist, the wiring inside the cells included. "
        "Delay runs from the 50% point of the input ramp to the last 50% crossing of any output within the "
        f"vector. Every output was within {LOW:g} VDD of the expected rail at the end of every vector.",
    ]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description=f"Energy per comparison of the routed {TOP} blocks on our "
                                                 "cells and on the kit's, from Magic extraction and ngspice.")
    parser.add_argument("--out", required=True, help="folder for the run folders and report.md")
    parser.add_argument("--vectors", type=tools.count, default=VECTORS, help=f"measured vectors (default {VECTORS})")
    parser.add_argument("--chunks", type=tools.count, default=CHUNKS,
                        help=f"ngspice runs per block, each with a lead-in vector (default {CHUNKS})")
    parser.add_argument("--jobs", type=tools.count, default=JOBS, help=f"processes at once (default {JOBS})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the input pairs (default {SEED})")
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    options = parser.parse_args(arguments)
    if options.chunks > options.vectors:
        parser.error(f"--chunks {options.chunks} for {options.vectors} vectors: need at most {options.vectors}")
    command = " ".join([COMMAND, *map(shlex.quote, arguments)])
    out = Path(options.out)
    started = time.monotonic()

    try:
        missing = [f"{block}: {gds}" for block, gds in BLOCKS.items() if not gds.is_file()]
        if missing:
            raise BlockEnergyError(f"routed GDS not found ({'; '.join(missing)}); "
                                   "make block and make block-kit write them")
        built = sources(BLOCKS)
        running = provenance.current()
        models = spice.models(rule_table.load(), COMMAND)
        pairs = sequence(options.seed, options.vectors)
        work = {block: chunks(block, pairs, options.chunks) for block in BLOCKS}

        with ThreadPoolExecutor(max_workers=min(options.jobs, len(BLOCKS))) as pool:
            extracting = {block: pool.submit(extract, block, gds, out / block / "extract")
                          for block, gds in BLOCKS.items()}
            netlists = {block: future.result() for block, future in extracting.items()}

        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            simulating = {block: [pool.submit(run_chunk, chunk, netlists[block], models, out)
                                  for chunk in chunk_list]
                          for block, chunk_list in work.items()}
            try:
                results = {block: combine(block, netlists[block], [future.result() for future in futures])
                           for block, futures in simulating.items()}
            except BaseException:
                pool.shutdown(wait=True, cancel_futures=True)
                raise
    except (BlockEnergyError, spice.SpiceError, rule_table.RuleError, provenance.ProvenanceError) as error:
        raise SystemExit(f"{COMMAND}: {error}") from None

    minutes = (time.monotonic() - started) / 60
    text = report(results, options.seed, options.chunks, minutes, built, running, command)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    sys.exit(main())
