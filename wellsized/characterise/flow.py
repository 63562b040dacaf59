import math
import os
import shutil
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
TARGET_SLEW = 1.5                   # ns, output slew at the largest load at tt
CALIBRATION_LOADS = (0.01, 0.04)    # pF
MID = 3                             # index of the mid-table point, on both axes
SETTLE_FIXED = 0.5                  # ns after the input ramp, and SETTLE_SLEWS expected output slews
SETTLE_SLEWS = 7
SLOW_CORNER = 2.0                   # output slew at a corner other than tt, as a multiple of tt's
CALIBRATION_SLEW_PER_PF = 40.0      # ns, an output slew per load above any cell's at tt
STEP_SHARE = 1 / 40                 # of the input ramp, as the largest time step
STEP_MIN, STEP_MAX = 2e-4, 5e-3     # ns


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    label: str
    folder: Path
    deck: str
    wanted: tuple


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
    if not any(corner.process == "tt" for corner in found):
        raise CharacteriseError(f"{path}: no [[corner]] with process tt, which sets the loads")
    return found


def typical(corner_list):
    return next(corner for corner in corner_list if corner.process == "tt")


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


def timing(slew, load, largest, corner):
    """Settling time and largest time step of a run, in ns.

    The settling time follows the output slew expected. The step follows the
    input ramp only, and ngspice shortens its steps on the output edge by itself.
    """
    scale = 1.0 if corner.process == "tt" else SLOW_CORNER
    if largest is None:
        expected = CALIBRATION_SLEW_PER_PF * load
    else:
        expected = TARGET_SLEW * scale * load / largest
    ramp = slew / decks.RAMP_SHARE
    step = min(STEP_MAX, max(STEP_MIN, ramp * STEP_SHARE))
    return SETTLE_FIXED + SETTLE_SLEWS * expected, step


def switching_run(tag, pin, state, slew, load, largest, corner):
    return Run(tag, pin, state, slew, load, *timing(slew, load, largest, corner), True)


def quiet_run(tag, pin, state, slew, load, corner):
    """Y holds, so only the input ramp needs resolving."""
    return Run(tag, pin, state, slew, load, SETTLE_FIXED, timing(slew, 0, 1, corner)[1], False)


# JOBS

def run_job(job):
    try:
        values, log = spice.run(job.deck, job.folder, "deck.sp", None, job.label, job.wanted)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None
    bad = [name for name in job.wanted if not math.isfinite(values[name])]
    if bad:
        raise CharacteriseError(f"{job.label}: ngspice printed no finite value for {', '.join(bad[:3])}, "
                                f"see {log}")
    return values, log


def _transient_job(cell, corner, models, folder, label, runs, rising_output):
    deck = decks.transient(cell, corner, models, runs, rising_output, label)
    wanted = tuple(name for run in runs for name in decks.measures(run))
    return Job(label, folder, deck, wanted)


def _results(job, cell, corner, runs, rising_output, leakage):
    values, log = run_job(job)
    try:
        return {run.tag: measure.result(run, cell, corner, values, rising_output, leakage, log) for run in runs}
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None


def calibrate(cell, corner, models, leakage, char_dir):
    """Loads of one cell: output slews at two loads, every arc and side state, at tt."""
    runs = []
    arcs = cell.arcs()
    for arc in arcs:
        for number, state in enumerate(arc.states):
            for index, load in enumerate(CALIBRATION_LOADS):
                tag = f"{arc.pin.lower()}_s{number}_c{index}"
                runs.append(switching_run(tag, arc.pin, state, SLEWS[MID], load, None, corner))

    # Every arc of one cell shares the unate sense here, so one deck serves.
    senses = {arc.rising_output for arc in arcs}
    if len(senses) != 1:
        raise CharacteriseError(f"{cell.name}: arcs of both senses, which the load calibration does not handle")
    rising_output = senses.pop()
    label = f"{cell.name} loads, {corner.name}"
    job = _transient_job(cell, corner, models, Path(char_dir) / corner.name / cell.name / "loads", label,
                         runs, rising_output)
    results = _results(job, cell, corner, runs, rising_output, leakage)

    fits = []
    for arc in arcs:
        for number in range(len(arc.states)):
            for edge in ("rise", "fall"):
                low = results[f"{arc.pin.lower()}_s{number}_c0"].edges[edge].slew
                high = results[f"{arc.pin.lower()}_s{number}_c1"].edges[edge].slew
                fits.append((low, high))
    try:
        return largest_load(fits)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell.name} {corner.name}: {error}") from None


def characterise_arc(cell, arc, corner, models, load_index, leakage, char_dir):
    """Slowest side state at the mid point, then the full table for it."""
    largest = load_index[-1]
    folder = Path(char_dir) / corner.name / cell.name / arc.pin
    label = f"{cell.name} {arc.pin} to {cell_models.OUTPUT}, {corner.name}"
    # Side states at the mid point
    compared = {"rise": {}, "fall": {}}
    if len(arc.states) > 1:
        runs = [switching_run(f"s{number}", arc.pin, state, SLEWS[MID], load_index[MID], largest, corner)
                for number, state in enumerate(arc.states)]
        job = _transient_job(cell, corner, models, folder / "states", label + ", side states", runs,
                             arc.rising_output)
        results = _results(job, cell, corner, runs, arc.rising_output, leakage)
        for number, state in enumerate(arc.states):
            for edge in ("rise", "fall"):
                compared[edge][state] = results[f"s{number}"].edges[edge].delay
        chosen = {edge: measure.slowest(compared[edge]) for edge in ("rise", "fall")}
    else:
        chosen = {"rise": arc.states[0], "fall": arc.states[0]}

    # Full table for each state chosen, and the quiet states over the slews
    swept = list(dict.fromkeys(chosen.values()))
    runs = []
    for number, state in enumerate(swept):
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(load_index):
                runs.append(switching_run(f"s{number}_{row}_{column}", arc.pin, state, slew, load, largest, corner))
    quiet = []
    for number, state in enumerate(arc.quiet):
        for row, slew in enumerate(SLEWS):
            quiet.append(quiet_run(f"q{number}_{row}", arc.pin, state, slew, load_index[0], corner))
    job = _transient_job(cell, corner, models, folder, label, runs + quiet, arc.rising_output)
    results = _results(job, cell, corner, runs + quiet, arc.rising_output, leakage)

    tables = ArcTables(arc.pin, arc.rising_output, chosen, compared, {}, {}, None, {})
    for edge, state in chosen.items():
        number = swept.index(state)
        for row in range(len(SLEWS)):
            for column in range(len(load_index)):
                tables.edges[edge, row, column] = results[f"s{number}_{row}_{column}"].edges[edge]

    # Input capacitance at the mid point, from the state swept for each output edge
    middle = {edge: results[f"s{swept.index(state)}_{MID}_{MID}"] for edge, state in chosen.items()}
    first, second = ("rise", "fall") if arc.rising_output else ("fall", "rise")
    tables.capacitance["rise"] = middle[first].capacitance["rise"]
    tables.capacitance["fall"] = middle[second].capacitance["fall"]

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


def leakage(cell, corner, models, char_dir):
    states = cell.input_states()
    label = f"{cell.name} leakage, {corner.name}"
    deck = decks.leakage(cell, corner, models, states, label)
    job = Job(label, Path(char_dir) / corner.name / cell.name / "leakage", deck, tuple(decks.leakage_names(states)))
    values, log = run_job(job)
    found = {}
    for state, name in zip(states, decks.leakage_names(states)):
        power = values[name] * corner.vdd / 1e-9       # nW
        if not power > 0:
            raise CharacteriseError(f"{label}: leakage {power:.4g} nW in state {cell_models.when(state)}, "
                                    f"which must be positive, see {log}")
        found[tuple(sorted(state))] = power
    return found


# POOL

def workers():
    return max(1, len(os.sched_getaffinity(0)))


def _gather(tasks):
    """Results of every task, or the first error, with the tasks not yet started cancelled."""
    done, waiting = futures.wait(tasks, return_when=futures.FIRST_EXCEPTION)
    for task in done:
        if task.exception() is not None:
            for other in waiting:
                other.cancel()
            raise task.exception()
    return {tasks[task]: task.result() for task in tasks}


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
    tt = typical(corner_list)

    with futures.ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        # Leakage first, because every energy figure subtracts it
        tasks = {pool.submit(leakage, cell, corner, models, char_dir): (corner.name, cell.name)
                 for corner in corner_list for cell in models_by_cell.values()}
        leaks = _gather(tasks)

        tasks = {pool.submit(calibrate, cell, tt, models, leaks[tt.name, name], char_dir): name
                 for name, cell in models_by_cell.items()}
        largest = _gather(tasks)
        load_index = {name: loads(largest[name]) for name in names}

        # Arcs with side states to compare take longest, so they start first.
        order = sorted(((corner, cell, arc) for corner in corner_list for cell in models_by_cell.values()
                        for arc in cell.arcs()), key=lambda item: -len(item[2].states))
        tasks = {pool.submit(characterise_arc, cell, arc, corner, models, load_index[cell.name],
                             leaks[corner.name, cell.name], char_dir): (corner.name, cell.name, arc.pin)
                 for corner, cell, arc in order}
        found = _gather(tasks)

    results = {}
    for corner in corner_list:
        for name in names:
            arcs = [found[corner.name, name, arc.pin] for arc in models_by_cell[name].arcs()]
            results[corner.name, name] = (arcs, leaks[corner.name, name])
    return models_by_cell, load_index, results
