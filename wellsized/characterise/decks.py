from dataclasses import dataclass

from .cells import OUTPUT

START = 0.05                        # ns, first input ramp starts
TAIL = 0.01                         # ns past the last window, so that its end is inside the run
RAMP_SHARE = 0.6                    # of the full ramp between 20% and 80%, with slew_derate 1.0
LOW, MID, HIGH = 0.2, 0.5, 0.8      # thresholds, share of VDD
LEAKAGE_OPTIONS = "gmin=1e-15 abstol=1e-15"
DEFAULT_OPTIONS = "gmin=1e-12 abstol=1e-12"   # ngspice's, for the transients


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Run:
    tag: str
    pin: str                        # the input that switches
    side: tuple                     # ((pin, level), ...) held
    slew: float                     # ns, 20% to 80% of the input ramp
    load: float                     # pF
    settle: float                   # ns, after each input ramp ends
    step: float                     # ns, largest time step
    switching: bool                 # Y follows the pin
    warm: int = 0                   # full input cycles ahead of the measured edges
    rising: bool = True             # the pin's first edge rises
    edges: int = 2                  # measured edges, one window each

    @property
    def ramp(self):
        return self.slew / RAMP_SHARE

    @property
    def window(self):
        return self.ramp + self.settle

    @property
    def begin(self):
        return START + 2 * self.window * self.warm

    @property
    def stop(self):
        return self.begin + self.edges * self.window + TAIL

    def pin_edges(self):
        """The pin's measured edges in order, "rise" or "fall"."""
        first, second = ("rise", "fall") if self.rising else ("fall", "rise")
        return (first, second)[:self.edges]


def across(edge, rising_output):
    """The edge at the other end of an arc: Y's for an edge of the pin, or the pin's for an edge of Y."""
    if rising_output:
        return edge
    return "fall" if edge == "rise" else "rise"


def node(pin):
    return pin.lower()


def source(pin):
    return f"vin_{pin.lower()}"


def hold(pin, value):
    """An input source set to a steady level."""
    return f"alter @{source(pin)}[pulse] = [ {value} {value} 0 1e-12 1e-12 1 2 ]"


# MEASURES

def measures(run):
    """Names that a run prints, each as TAG_NAME."""
    names = ["y0"]
    for index in range(1, run.edges + 1):
        names += [f"tin{index}", f"e{index}", f"q{index}", f"y{index}"]
        if run.switching:
            names += [f"tout{index}", f"tlow{index}", f"thigh{index}"]
    return [f"{run.tag}_{name}" for name in names]


def run_block(corner, run, rising_output):
    """Commands of one run, for a session that holds the cell's circuit.

    The transient starts from the DC operating point with the pin at the level
    before its first edge, so a single-edge run measures a cell that was idle.
    """
    vdd = corner.vdd
    ns = 1e-9
    tag = run.tag
    moves = " and ".join(("rises" if edge == "rise" else "falls") for edge in run.pin_edges())
    lines = [f"* {tag}: {run.pin} {moves}, " + (" ".join(f"{pin}={level}" for pin, level in run.side)
                                                or "no side input")]

    # Sources and load
    if run.edges == 2:
        high, period = run.window - run.ramp, 2 * run.window
    else:
        high, period = run.stop, 2 * (run.stop + run.ramp)
    low, peak = (0, vdd) if run.rising else (vdd, 0)
    lines.append(f"alter @{source(run.pin)}[pulse] = [ {low} {peak} {START * ns:.6e} {run.ramp * ns:.6e} "
                 f"{run.ramp * ns:.6e} {high * ns:.6e} {period * ns:.6e} ]")
    lines += [hold(pin, vdd if level else 0) for pin, level in run.side]
    lines.append(f"alter cload {run.load * 1e-12:.6e}")
    lines.append(f"tran {run.step * ns:.4e} {run.stop * ns:.6e} 0 {run.step * ns:.4e}")

    # Input and output edges, each counted past the warm cycles
    pin = node(run.pin)
    y = node(OUTPUT)
    count = run.warm + 1
    ends = [run.begin + index * run.window for index in range(run.edges + 1)]
    for index, edge in enumerate(run.pin_edges(), 1):
        lines.append(f"meas tran {tag}_tin{index} when v({pin})={MID * vdd} {edge}={count}")
        if run.switching:
            output = across(edge, rising_output)
            lines += [
                f"meas tran {tag}_tout{index} when v({y})={MID * vdd} {output}={count}",
                f"meas tran {tag}_tlow{index} when v({y})={LOW * vdd} {output}={count}",
                f"meas tran {tag}_thigh{index} when v({y})={HIGH * vdd} {output}={count}",
            ]

    # Supply energy, input charge and settling
    for index in range(1, run.edges + 1):
        start, end = ends[index - 1] * ns, ends[index] * ns
        lines += [
            f"meas tran {tag}_e{index} integ i(vpwr) from={start:.6e} to={end:.6e}",
            f"meas tran {tag}_q{index} integ i({source(run.pin)}) from={start:.6e} to={end:.6e}",
        ]
    for index, moment in enumerate(ends):
        lines.append(f"meas tran {tag}_y{index} find v({y}) at={moment * ns:.6e}")
    for name in measures(run):
        lines.append(f'echo "{name} = $&{name}"')
    lines.append("destroy all")
    return lines


# CIRCUIT AND LEAKAGE

def _instance(cell):
    nets = []
    for port in cell.ports:
        if port in ("VGND", "VNB"):
            nets.append("0")
        elif port in ("VPWR", "VPB"):
            nets.append("vpwr")
        else:
            nets.append(node(port))
    return f"xcell {' '.join(nets)} {cell.name}"


def circuit(cell, corner, models, title):
    """The circuit that a session sources once per cell: models, cell, a pulse source per input and the load.

    VPB shares the VPWR source and VNB is ground, so the supply current
    includes the well taps.
    """
    lines = [f"* {title}",
             f'.lib "{models}" {corner.process}',
             f'.include "{cell.netlist.resolve()}"',
             f".temp {corner.temp}",
             f"vpwr vpwr 0 {corner.vdd}"]
    for pin in cell.inputs:
        lines.append(f"{source(pin)} {node(pin)} 0 pulse(0 0 0 1e-12 1e-12 1 2)")
    lines.append(_instance(cell))
    lines.append(f"cload {node(OUTPUT)} 0 1e-15")
    lines += [".end", ""]
    return "\n".join(lines)


def load_commands(deck):
    return ["set num_threads=1", f"source {deck}"]


def leakage_block(corner, states):
    """DC operating points for every input state, at the low gmin and abstol that pA leakage needs.

    The transients after it run at ngspice's defaults, so the block restores them.
    """
    lines = [f"option {LEAKAGE_OPTIONS}"]
    for index, state in enumerate(states):
        lines += [hold(pin, corner.vdd if level else 0) for pin, level in state]
        lines += ["op",
                  f"let leak{index} = -i(vpwr)",
                  f'echo "leak{index} = $&leak{index}"',
                  "destroy all"]
    lines.append(f"option {DEFAULT_OPTIONS}")
    return lines


def leakage_names(states):
    return [f"leak{index}" for index in range(len(states))]
