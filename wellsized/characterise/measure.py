from dataclasses import dataclass

from .decks import across

SETTLED = 0.01                      # share of VDD from the rail at the end of each window
NS, PF, PJ = 1e-9, 1e-12, 1e-12


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    delay: float                    # ns, 50% input to 50% output
    slew: float                     # ns, 20% to 80% of the output
    power: float                    # pJ, supply energy less leakage and half of C VDD^2


@dataclass(frozen=True)
class Result:
    edges: dict                     # "rise" or "fall" of Y -> Edge, for each edge measured; empty for a quiet run
    input_energy: dict              # "rise" or "fall" of the pin -> pJ, supply energy less leakage
    capacitance: dict               # "rise" or "fall" of the pin -> pF, charge over swing


def _levels(run, cell):
    """Y before and after the pin's first edge."""
    side = tuple(run.side)
    start = 0 if run.rising else 1
    before = cell.output(side + ((run.pin, start),))
    after = cell.output(side + ((run.pin, 1 - start),))
    if run.switching and before == after:
        raise MeasureError(f"{cell.name}: run {run.tag} holds {run.pin} in a state where it does not switch Y")
    if not run.switching and before != after:
        raise MeasureError(f"{cell.name}: quiet run {run.tag} switches Y")
    return before, after


def result(run, cell, corner, values, rising_output, leakage, log):
    """Delay, slew and energy of each measured edge; leakage maps each full input state to nW."""
    def value(name):
        key = f"{run.tag}_{name}"
        if key not in values:
            raise MeasureError(f"{cell.name} {corner.name}: ngspice printed no {key}, see {log}")
        return values[key]

    vdd = corner.vdd
    before, after = _levels(run, cell)
    pin_edges = run.pin_edges()

    # Output settled at the start and at the end of each window
    levels = (before, after, before)[:run.edges + 1]
    for index, level in enumerate(levels):
        found = value(f"y{index}") / vdd
        if abs(found - level) > SETTLED:
            raise MeasureError(f"{cell.name} {corner.name}: run {run.tag} has Y at {found:.5f} VDD at y{index}, "
                               f"not within {SETTLED} VDD of {level}; the window is too short, see {log}")

    # Leakage over each window, the mean of the states at its ends
    states = [tuple(sorted(run.side + ((run.pin, level),))) for level in (0, 1)]
    try:
        low, high = (leakage[state] * 1e-9 for state in states)
    except KeyError as error:
        raise MeasureError(f"{cell.name} {corner.name}: no leakage for state {error}") from None
    leak = (low + high) / 2 * run.window * NS
    supply = {edge: -vdd * value(f"e{index}") - leak for index, edge in enumerate(pin_edges, 1)}

    # Input charge: the source gives it on a rising edge and takes it back on a falling one
    capacitance = {}
    for index, edge in enumerate(pin_edges, 1):
        charge = value(f"q{index}")
        figure = (-charge if edge == "rise" else charge) / vdd / PF
        if not figure > 0:
            raise MeasureError(f"{cell.name} {corner.name}: run {run.tag} gives input capacitance {figure:.4g} pF "
                               f"on the {edge} of {run.pin}, which must be positive, see {log}")
        capacitance[edge] = figure

    if not run.switching:
        return Result({}, {edge: supply[edge] / PJ for edge in pin_edges}, capacitance)

    half = 0.5 * run.load * PF * vdd * vdd
    edges = {}
    for index, edge in enumerate(pin_edges, 1):
        output = across(edge, rising_output)
        delay = (value(f"tout{index}") - value(f"tin{index}")) / NS
        slew = abs(value(f"thigh{index}") - value(f"tlow{index}")) / NS
        if not slew > 0:
            raise MeasureError(f"{cell.name} {corner.name}: run {run.tag} gives output slew {slew} ns, see {log}")
        edges[output] = Edge(delay, slew, (supply[edge] - half) / PJ)
    return Result(edges, {}, capacitance)


# PICKS

def _largest(values, empty):
    if not values:
        raise MeasureError(empty)
    best = None
    for key, value in values.items():
        if best is None or value > values[best]:
            best = key
    return best


def slowest(delays):
    """The key of the largest delay; the first such key on a tie."""
    return _largest(delays, "no side state to compare")


def worst(values):
    """The key of the largest value; the first such key on a tie."""
    return _largest(values, "no state to pick the worst of")
