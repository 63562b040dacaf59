from dataclasses import dataclass

from .cells import OUTPUT

START = 0.05                        # ns, first input ramp starts
TAIL = 0.01                         # ns past the second window, so that its end is inside the run
RAMP_SHARE = 0.6                    # of the full ramp between 20% and 80%, with slew_derate 1.0
LOW, MID, HIGH = 0.2, 0.5, 0.8      # thresholds, share of VDD
LEAKAGE_OPTIONS = "gmin=1e-15 abstol=1e-15"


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

    @property
    def ramp(self):
        return self.slew / RAMP_SHARE

    @property
    def window(self):
        return self.ramp + self.settle

    @property
    def stop(self):
        return START + 2 * self.window + TAIL


def node(pin):
    return pin.lower()


def source(pin):
    return f"vin_{pin.lower()}"


# MEASURES

def measures(run):
    """Names that a run prints, each as TAG_NAME."""
    names = ["tin1", "tin2", "e1", "e2", "q1", "q2", "y0", "y1", "y2"]
    if run.switching:
        names += ["tout1", "tout2", "tlow1", "thigh1", "tlow2", "thigh2"]
    return [f"{run.tag}_{name}" for name in names]


def _run_block(cell, corner, run, rising_output):
    vdd = corner.vdd
    ns = 1e-9
    tag = run.tag
    lines = [f"* {tag}: {run.pin} pulses, " + (" ".join(f"{pin}={level}" for pin, level in run.side) or "no side input")]

    # Sources and load
    high = run.window - run.ramp
    lines.append(f"alter @{source(run.pin)}[pulse] = [ 0 {vdd} {START * ns:.6e} {run.ramp * ns:.6e} "
                 f"{run.ramp * ns:.6e} {high * ns:.6e} 1 ]")
    for pin, level in run.side:
        value = vdd if level else 0
        lines.append(f"alter @{source(pin)}[pulse] = [ {value} {value} 0 1e-12 1e-12 1 2 ]")
    lines.append(f"alter cload {run.load * 1e-12:.6e}")
    lines.append(f"tran {run.step * ns:.4e} {run.stop * ns:.6e} 0 {run.step * ns:.4e}")

    # Input and output edges
    first = "rise" if rising_output else "fall"
    second = "fall" if rising_output else "rise"
    pin = node(run.pin)
    end1 = START + run.window
    end2 = START + 2 * run.window
    lines += [
        f"meas tran {tag}_tin1 when v({pin})={MID * vdd} rise=1",
        f"meas tran {tag}_tin2 when v({pin})={MID * vdd} fall=1",
    ]
    if run.switching:
        y = node(OUTPUT)
        lines += [
            f"meas tran {tag}_tout1 when v({y})={MID * vdd} {first}=1",
            f"meas tran {tag}_tlow1 when v({y})={LOW * vdd} {first}=1",
            f"meas tran {tag}_thigh1 when v({y})={HIGH * vdd} {first}=1",
            f"meas tran {tag}_tout2 when v({y})={MID * vdd} {second}=1",
            f"meas tran {tag}_tlow2 when v({y})={LOW * vdd} {second}=1",
            f"meas tran {tag}_thigh2 when v({y})={HIGH * vdd} {second}=1",
        ]

    # Supply energy, input charge and settling
    lines += [
        f"meas tran {tag}_e1 integ i(vpwr) from={START * ns:.6e} to={end1 * ns:.6e}",
        f"meas tran {tag}_e2 integ i(vpwr) from={end1 * ns:.6e} to={end2 * ns:.6e}",
        f"meas tran {tag}_q1 integ i({source(run.pin)}) from={START * ns:.6e} to={end1 * ns:.6e}",
        f"meas tran {tag}_q2 integ i({source(run.pin)}) from={end1 * ns:.6e} to={end2 * ns:.6e}",
        f"meas tran {tag}_y0 find v({node(OUTPUT)}) at=0",
        f"meas tran {tag}_y1 find v({node(OUTPUT)}) at={end1 * ns:.6e}",
        f"meas tran {tag}_y2 find v({node(OUTPUT)}) at={end2 * ns:.6e}",
    ]
    for name in measures(run):
        lines.append(f'echo "{name} = $&{name}"')
    lines.append("destroy all")
    return lines


# DECKS

def _header(cell, corner, models, title):
    lines = [f"* {title}",
             f'.lib "{models}" {corner.process}',
             f'.include "{cell.netlist.resolve()}"',
             f".temp {corner.temp}",
             f"vpwr vpwr 0 {corner.vdd}"]
    return lines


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


def transient(cell, corner, models, runs, rising_output, title):
    """One deck for one ngspice process: every run in a .control loop, the models read once.

    VPB shares the VPWR source and VNB is ground, so the supply current
    includes the well taps.
    """
    lines = _header(cell, corner, models, title)
    for pin in cell.inputs:
        lines.append(f"{source(pin)} {node(pin)} 0 pulse(0 0 0 1e-12 1e-12 1 2)")
    lines.append(_instance(cell))
    lines.append(f"cload {node(OUTPUT)} 0 1e-15")
    lines += [".control", "set num_threads=1"]
    for run in runs:
        lines += _run_block(cell, corner, run, rising_output)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage(cell, corner, models, states, title):
    """DC operating points for every input state, at the low gmin and abstol that pA leakage needs."""
    lines = _header(cell, corner, models, title)
    lines.append(f".option {LEAKAGE_OPTIONS}")
    for pin in cell.inputs:
        lines.append(f"{source(pin)} {node(pin)} 0 0")
    lines.append(_instance(cell))
    lines += [".control", "set num_threads=1"]
    for index, state in enumerate(states):
        for pin, level in state:
            lines.append(f"alter {source(pin)} {corner.vdd if level else 0}")
        lines += ["op",
                  f"let leak{index} = -i(vpwr)",
                  f'echo "leak{index} = $&leak{index}"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_names(states):
    return [f"leak{index}" for index in range(len(states))]
