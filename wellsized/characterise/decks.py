from dataclasses import dataclass

from .cells import OUTPUT

START = 0.05                        # ns, first input ramp starts
TAIL = 0.01                         # ns past the second window, so that its end is inside the run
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
    pin: str                        # the input that pulses, low, high, low
    side: tuple                     # ((pin, level), ...) held
    slew: float                     # ns, 20% to 80% of the input ramp
    load: float                     # pF
    settle: float                   # ns, after each input ramp ends
    step: float                     # ns, largest time step
    switching: bool                 # Y follows the pin
    warm: int = 0                   # full input cycles ahead of the measured one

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
        return self.begin + 2 * self.window + TAIL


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
    names = ["tin1", "tin2", "e1", "e2", "q1", "q2", "y0", "y1", "y2"]
    if run.switching:
        names += ["tout1", "tout2", "tlow1", "thigh1", "tlow2", "thigh2"]
    return [f"{run.tag}_{name}" for name in names]


def run_block(corner, run, rising_output):
    """Commands of one run, for a session that holds the cell's circuit."""
    vdd = corner.vdd
    ns = 1e-9
    tag = run.tag
    lines = [f"* {tag}: {run.pin} pulses, " + (" ".join(f"{pin}={level}" for pin, level in run.side) or "no side input")]

    # Sources and load
    high = run.window - run.ramp
    lines.append(f"alter @{source(run.pin)}[pulse] = [ 0 {vdd} {START * ns:.6e} {run.ramp * ns:.6e} "
                 f"{run.ramp * ns:.6e} {high * ns:.6e} {2 * run.window * ns:.6e} ]")
    lines += [hold(pin, vdd if level else 0) for pin, level in run.side]
    lines.append(f"alter cload {run.load * 1e-12:.6e}")
    lines.append(f"tran {run.step * ns:.4e} {run.stop * ns:.6e} 0 {run.step * ns:.4e}")

    # Input and output edges of the measured cycle
    first = "rise" if rising_output else "fall"
    second = "fall" if rising_output else "rise"
    pin = node(run.pin)
    count = run.warm + 1
    begin = run.begin
    end1 = begin + run.window
    end2 = begin + 2 * run.window
    lines += [
        f"meas tran {tag}_tin1 when v({pin})={MID * vdd} rise={count}",
        f"meas tran {tag}_tin2 when v({pin})={MID * vdd} fall={count}",
    ]
    if run.switching:
        y = node(OUTPUT)
        lines += [
            f"meas tran {tag}_tout1 when v({y})={MID * vdd} {first}={count}",
            f"meas tran {tag}_tlow1 when v({y})={LOW * vdd} {first}={count}",
            f"meas tran {tag}_thigh1 when v({y})={HIGH * vdd} {first}={count}",
            f"meas tran {tag}_tout2 when v({y})={MID * vdd} {second}={count}",
            f"meas tran {tag}_tlow2 when v({y})={LOW * vdd} {second}={count}",
            f"meas tran {tag}_thigh2 when v({y})={HIGH * vdd} {second}={count}",
        ]

    # Supply energy, input charge and settling
    lines += [
        f"meas tran {tag}_e1 integ i(vpwr) from={begin * ns:.6e} to={end1 * ns:.6e}",
        f"meas tran {tag}_e2 integ i(vpwr) from={end1 * ns:.6e} to={end2 * ns:.6e}",
        f"meas tran {tag}_q1 integ i({source(run.pin)}) from={begin * ns:.6e} to={end1 * ns:.6e}",
        f"meas tran {tag}_q2 integ i({source(run.pin)}) from={end1 * ns:.6e} to={end2 * ns:.6e}",
        f"meas tran {tag}_y0 find v({node(OUTPUT)}) at={begin * ns:.6e}",
        f"meas tran {tag}_y1 find v({node(OUTPUT)}) at={end1 * ns:.6e}",
        f"meas tran {tag}_y2 find v({node(OUTPUT)}) at={end2 * ns:.6e}",
    ]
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
