import itertools
import math
import os
import shutil
import threading
import tomllib
from concurrent import futures
from dataclasses import dataclass
from pathlib import Path

from .. import rules as rule_table
from .. import spice
from . import cells as cell_models
from . import decks, measure
from .decks import Corner, Run

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "wegates.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
LEF_DIR = ROOT / "build" / "lef"
CHAR_DIR = ROOT / "build" / "char"
LIB_DIR = ROOT / "build" / "lib"

SLEWS = tuple(round(0.01 * 150 ** (index / 6), 7) for index in range(7))    # ns, the kit's
LOAD_FIRST = 0.0005                 # pF
LOAD_COUNT = 7
TARGET_SLEW = 1.5                   # ns, output slew at the largest load, at every corner
CALIBRATION_LOADS = (0.01, 0.04)    # pF
MID = 3                             # index of the mid-table point, on both axes
SETTLE_FIXED = 0.5                  # ns after the input ramp, and SETTLE_SLEWS expected output slews
SETTLE_SLEWS = 7
CALIBRATION_SLEW_PER_PF = 40.0      # ns, an output slew per load above any cell's at any corner
QUIET_WARM = 1                      # full input cycles ahead of a measured quiet cycle
STEP_SHARE = 1 / 40                 # of the input ramp, as the largest time step
STEP_MIN, STEP_MAX = 2e-4, 5e-3     # ns


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Item:
    corner: Corner
    cell: object                    # CellModel
    arc: object                     # Arc
    transients: int                 # estimated, with the cell's load runs on its first arc


@dataclass
class ArcTables:
    pin: str
    rising_output: bool
    states: dict                    # output edge -> side state swept
    compared: dict                  # output edge -> {state: delay at the mid point}
    edges: dict                     # (output edge, slew index, load index) -> Edge
    input_energy: dict              # (pin edge, slew index) -> pJ
    quiet_state: tuple              # side state of the input energy table, or None
    capacitance: dict               # pin edge -> pF


# CORNERS AND LOADS

def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: limits file not found")
    try:
        table = tomllib.loads(path.read_text())
        found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                 for entry in table.get("corner", [])]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: corners cannot be read ({error})") from None
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return found


def loads(largest):
    ratio = (largest / LOAD_FIRST) ** (1 / (LOAD_COUNT - 1))
    return tuple(round(LOAD_FIRST * ratio ** index, 7) for index in range(LOAD_COUNT))


def largest_load(fits):
    """The load at which the first of the fitted output slews reaches TARGET_SLEW.

    fits holds (slew at the first calibration load, slew at the second) for
    every arc, side state and output edge.
    """
    first, second = CALIBRATION_LOADS
    found = []
    for low, high in fits:
        slope = (high - low) / (second - first)
        if not slope > 0:
            raise CharacteriseError(f"output slew does not grow with load ({low:.4g} ns at {first} pF, "
                                    f"{high:.4g} ns at {second} pF)")
        found.append(first + (TARGET_SLEW - low) / slope)
    largest = round(min(found), 4)
    if not largest > LOAD_FIRST:
        raise CharacteriseError(f"the output slew reaches {TARGET_SLEW} ns below {LOAD_FIRST} pF")
    return largest


def timing(slew, load, largest):
    """Settling time and largest time step of a run, in ns.

    The settling time follows the output slew expected. The step follows the
    input ramp only, and ngspice shortens its steps on the output edge by itself.
    """
    if largest is None:
        expected = CALIBRATION_SLEW_PER_PF * load
    else:
        expected = TARGET_SLEW * load / largest
    ramp = slew / decks.RAMP_SHARE
    step = min(STEP_MAX, max(STEP_MIN, ramp * STEP_SHARE))
    return SETTLE_FIXED + SETTLE_SLEWS * expected, step


def switching_run(tag, pin, state, slew, load, largest, rising):
    """One edge of the pin from the DC operating point, so Y leaves a cell that was idle."""
    return Run(tag, pin, state, slew, load, *timing(slew, load, largest), True, rising=rising, edges=1)


def quiet_run(tag, pin, state, slew, load):
    """Y holds, so only the input ramp needs resolving.

    The measured cycle follows a full toggle of the same input, because a
    node cut off by the side state keeps the charge that the last edge left.
    """
    return Run(tag, pin, state, slew, load, SETTLE_FIXED, timing(slew, 0, 1)[1], False, QUIET_WARM)


# SESSION BLOCKS

def _results(session, label, log, cell, corner, runs, rising_output, leakage):
    """Every run in one block of the session, measured."""
    lines = [line for run in runs for line in decks.run_block(corner, run, rising_output)]
    wanted = tuple(name for run in runs for name in decks.measures(run))
    try:
        values, log = session.block(lines, label, log, wanted)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    bad = [name for name in wanted if not math.isfinite(values[name])]
    if bad:
        raise CharacteriseError(f"{label}: ngspice printed no finite value for {', '.join(bad[:3])}, see {log}")
    try:
        return {run.tag: measure.result(run, cell, corner, values, rising_output, leakage, log) for run in runs}
    except measure.MeasureError as error:
        raise CharacteriseError(f"{label}: {error}") from None


def leakage(session, cell, corner, char_dir):
    states = cell.input_states()
    label = f"{cell.name} leakage, {corner.name}"
    log = Path(char_dir) / corner.name / cell.name / "leakage.log"
    names = decks.leakage_names(states)
    try:
        values, log = session.block(decks.leakage_block(corner, states), label, log, names)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    found = {}
    for state, name in zip(states, names):
        power = values[name] * corner.vdd / 1e-9       # nW
        if not power > 0:
            raise CharacteriseError(f"{label}: leakage {power:.4g} nW in state {cell_models.when(state)}, "
                                    f"which must be positive, see {log}")
        found[tuple(sorted(state))] = power
    return found


def calibrate(session, cell, corner, leakage, char_dir):
    """Largest load of one cell at one corner: output slews at two loads, every arc and side state."""
    arcs = cell.arcs()

    # Every arc of one cell shares the unate sense here, so one block serves.
    senses = {arc.rising_output for arc in arcs}
    if len(senses) != 1:
        raise CharacteriseError(f"{cell.name}: arcs of both senses, which the load calibration does not handle")
    rising_output = senses.pop()

    runs = []
    for arc in arcs:
        for number, state in enumerate(arc.states):
            for index, load in enumerate(CALIBRATION_LOADS):
                for edge in ("rise", "fall"):
                    tag = f"{arc.pin.lower()}_s{number}_c{index}_{edge}"
                    runs.append(switching_run(tag, arc.pin, state, SLEWS[MID], load, None,
                                              decks.across(edge, rising_output) == "rise"))
    label = f"{cell.name} loads, {corner.name}"
    log = Path(char_dir) / corner.name / cell.name / "loads.log"
    results = _results(session, label, log, cell, corner, runs, rising_output, leakage)

    fits = []
    for arc in arcs:
        for number in range(len(arc.states)):
            for edge in ("rise", "fall"):
                low = results[f"{arc.pin.lower()}_s{number}_c0_{edge}"].edges[edge].slew
                high = results[f"{arc.pin.lower()}_s{number}_c1_{edge}"].edges[edge].slew
                fits.append((low, high))
    try:
        return largest_load(fits)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell.name} {corner.name}: {error}") from None


def characterise_arc(session, cell, arc, corner, load_index, leakage, char_dir):
    """Slowest side state of each output edge at the mid point, then the full table of that edge in it."""
    largest = load_index[-1]
    folder = Path(char_dir) / corner.name / cell.name / arc.pin
    label = f"{cell.name} {arc.pin} to {cell_models.OUTPUT}, {corner.name}"

    # Side states at the mid point, each output edge from its own DC state
    compared = {"rise": {}, "fall": {}}
    if len(arc.states) > 1:
        runs = [switching_run(f"s{number}_{edge}", arc.pin, state, SLEWS[MID], load_index[MID], largest,
                              decks.across(edge, arc.rising_output) == "rise")
                for number, state in enumerate(arc.states) for edge in ("rise", "fall")]
        results = _results(session, label + ", side states", folder / "states.log", cell, corner, runs,
                           arc.rising_output, leakage)
        for number, state in enumerate(arc.states):
            for edge in ("rise", "fall"):
                compared[edge][state] = results[f"s{number}_{edge}"].edges[edge].delay
        chosen = {edge: measure.slowest(compared[edge]) for edge in ("rise", "fall")}
    else:
        chosen = {"rise": arc.states[0], "fall": arc.states[0]}

    # Full table of each output edge in the state chosen for it, and the quiet states over the slews
    runs = []
    for edge, state in chosen.items():
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(load_index):
                runs.append(switching_run(f"y{edge}_{row}_{column}", arc.pin, state, slew, load, largest,
                                          decks.across(edge, arc.rising_output) == "rise"))
    quiet = []
    for number, state in enumerate(arc.quiet):
        for row, slew in enumerate(SLEWS):
            quiet.append(quiet_run(f"q{number}_{row}", arc.pin, state, slew, load_index[0]))
    results = _results(session, label, folder / "table.log", cell, corner, runs + quiet, arc.rising_output,
                       leakage)

    tables = ArcTables(arc.pin, arc.rising_output, chosen, compared, {}, {}, None, {})
    for edge in chosen:
        for row in range(len(SLEWS)):
            for column in range(len(load_index)):
                tables.edges[edge, row, column] = results[f"y{edge}_{row}_{column}"].edges[edge]

    # Input capacitance at the mid point, from the run in which the pin makes that edge
    for edge in chosen:
        pin_edge = decks.across(edge, arc.rising_output)
        tables.capacitance[pin_edge] = results[f"y{edge}_{MID}_{MID}"].capacitance[pin_edge]

    # Input energy of the quiet state that draws most at the mid slew
    if arc.quiet:
        totals = {state: sum(results[f"q{number}_{MID}"].input_energy.values())
                  for number, state in enumerate(arc.quiet)}
        tables.quiet_state = measure.worst(totals)
        number = arc.quiet.index(tables.quiet_state)
        for row in range(len(SLEWS)):
            for edge, energy in results[f"q{number}_{row}"].input_energy.items():
                tables.input_energy[edge, row] = energy
    return tables


# QUEUES

def transients(cell, arc, first):
    """Transients of one arc, with the cell's load runs on its first arc.

    Each output edge is a run of its own, so every side state compared, every
    table point and every load run counts twice.
    """
    count = 2 * len(arc.states) if len(arc.states) > 1 else 0
    count += 2 * len(SLEWS) * LOAD_COUNT + len(SLEWS) * len(arc.quiet)
    if first:
        count += 2 * len(CALIBRATION_LOADS) * sum(len(other.states) for other in cell.arcs())
    return count


def queues(items, count):
    """Items cut into at most count runs of neighbours with near-equal transients.

    Neighbours share a cell, so each queue loads the models once per cell it holds.
    """
    count = max(1, min(count, len(items)))
    total = sum(item.transients for item in items)
    reached = list(itertools.accumulate(item.transients for item in items))
    cuts = [0]
    for number in range(1, count):
        target = total * number / count
        candidates = range(cuts[-1] + 1, len(items) - (count - number) + 1)
        cuts.append(min(candidates, key=lambda cut: abs(reached[cut - 1] - target)))
    cuts.append(len(items))
    return [items[start:end] for start, end in zip(cuts, cuts[1:])]


class Shared:
    """Leakage and loads of each cell and corner, made once by the first queue that needs them."""

    def __init__(self):
        self.lock = threading.Lock()
        self.locks = {}
        self.found = {}

    def get(self, key, make):
        with self.lock:
            key_lock = self.locks.setdefault(key, threading.Lock())
        with key_lock:
            if key not in self.found:
                self.found[key] = make()
            return self.found[key]


class Worker:
    """One queue, run by one ngspice session per corner that it holds."""

    def __init__(self, number, queue, models, char_dir, shared):
        self.number = number
        self.queue = queue
        self.models = models
        self.char_dir = Path(char_dir)
        self.shared = shared
        self.session = None
        self.stopped = threading.Event()

    def stop(self):
        self.stopped.set()
        session = self.session
        if session is not None:
            session.kill()

    def run(self):
        found = {}
        for corner, group in itertools.groupby(self.queue, key=lambda item: item.corner):
            folder = self.char_dir / corner.name / f"worker{self.number}"
            try:
                self.session = spice.Session(folder, f"worker {self.number}, {corner.name}")
            except spice.SpiceError as error:
                raise CharacteriseError(str(error)) from None
            try:
                loaded = None
                for item in group:
                    if self.stopped.is_set():
                        return found
                    cell = item.cell
                    if cell.name != loaded:
                        self._load(folder, cell, corner)
                        loaded = cell.name
                    leaks, load_index = self.shared.get((corner.name, cell.name),
                                                        lambda: self._prelude(cell, corner))
                    found[corner.name, cell.name, item.arc.pin] = characterise_arc(
                        self.session, cell, item.arc, corner, load_index, leaks, self.char_dir)
                self.session.close()
            except spice.SpiceError as error:
                raise CharacteriseError(str(error)) from None
            finally:
                self.session.kill()
        return found

    def _load(self, folder, cell, corner):
        label = f"{cell.name} circuit, {corner.name}"
        deck = folder / f"{cell.name}.sp"
        folder.mkdir(parents=True, exist_ok=True)
        deck.write_text(decks.circuit(cell, corner, self.models, label))
        try:
            self.session.block(decks.load_commands(deck.name), label, folder / f"{cell.name}.log")
        except spice.SpiceError as error:
            raise CharacteriseError(str(error)) from None

    def _prelude(self, cell, corner):
        # Leakage first, because every energy figure subtracts it
        leaks = leakage(self.session, cell, corner, self.char_dir)
        largest = calibrate(self.session, cell, corner, leaks, self.char_dir)
        return leaks, loads(largest)


# POOL

def workers():
    return max(1, len(os.sched_getaffinity(0)))


def characterise(names, corner_list, extracted=EXTRACTED, lef_dir=LEF_DIR, char_dir=CHAR_DIR, jobs=None):
    try:
        models = spice.models(rule_table.load(), "characterisation")
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    try:
        models_by_cell = {name: cell_models.load(name, extracted, lef_dir) for name in names}
    except cell_models.CellError as error:
        raise CharacteriseError(str(error)) from None

    char_dir = Path(char_dir)
    if char_dir.exists():
        shutil.rmtree(char_dir)

    items = []
    for corner in corner_list:
        for name in names:
            cell = models_by_cell[name]
            for number, arc in enumerate(cell.arcs()):
                items.append(Item(corner, cell, arc, transients(cell, arc, number == 0)))
    shared = Shared()
    crew = [Worker(number, queue, models, char_dir, shared)
            for number, queue in enumerate(queues(items, jobs or workers()))]

    with futures.ThreadPoolExecutor(max_workers=len(crew)) as pool:
        tasks = [pool.submit(worker.run) for worker in crew]
        futures.wait(tasks, return_when=futures.FIRST_EXCEPTION)
        failed = [task for task in tasks if task.done() and task.exception() is not None]
        if failed:
            for worker in crew:
                worker.stop()
            raise failed[0].exception()
        found = {}
        for task in tasks:
            found.update(task.result())

    load_index = {}
    results = {}
    for corner in corner_list:
        for name in names:
            leaks, load_index[corner.name, name] = shared.found[corner.name, name]
            arcs = [found[corner.name, name, arc.pin] for arc in models_by_cell[name].arcs()]
            results[corner.name, name] = (arcs, leaks)
    return models_by_cell, load_index, results
