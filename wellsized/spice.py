import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

MEASURE_FAILED = r"^\s*(meas\b.*\bfailed!)\s*$"


class SpiceError(Exception):
    pass


def run(text, run_dir, name, timeout, label, wanted):
    """Runs one deck in batch mode on one thread, in its own folder.

    Returns the values of the `name = value` lines it prints, and its log.
    Fails, naming label, when ngspice is missing, exits non-zero, runs past
    timeout seconds, or prints no value for a name in wanted.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError(f"{label}: ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / name
    deck.write_text(text)

    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=run_dir, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{label}: ngspice did not finish within {timeout} s, in {run_dir}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{label}: ngspice exited with status {result.returncode}, see {log}")

    failed = re.search(MEASURE_FAILED, result.stdout + result.stderr, re.MULTILINE | re.IGNORECASE)
    return printed(result.stdout, wanted, failed, label, log), log


def printed(text, wanted, failed, label, log):
    """Values of the `name = value` lines in text; fails, naming failed as the cause, when one in wanted is missing."""
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    missing = [key for key in wanted if key not in values]
    if missing:
        cause = f" ({failed.group(1).strip()})" if failed else ""
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise SpiceError(f"{label}: ngspice printed no value for {shown}{cause}, see {log}")
    return values


def subckt_ports(path, cell):
    """Ports of .subckt CELL in an extracted netlist, in upper case."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: extracted netlist not found "
                         f"(signoff extract signoff/wegates.toml {cell}, from the repository root after make)")
    header = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}[ \t]+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not header:
        raise SpiceError(f"{path}: no .subckt {cell} line")
    return tuple(port.upper() for port in header.group(1).split())


def models(table, label):
    """The combined SKY130 model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError(f"{label}: PDK_ROOT is not set, so the SKY130 models cannot be found")
    path = Path(root) / table["kit"]["pdk"] / table["kit"]["models"]
    if not path.is_file():
        raise SpiceError(f"{label}: SKY130 models not found at {path} (from PDK_ROOT and [kit] pdk, models)")
    return path


# SESSIONS

ERROR_LINE = re.compile(r"^\s*(error\b.*|.*\bfailed!|.*no such command.*|.*simulation\(s\) aborted.*|"
                        r".*timestep too small.*)$", re.IGNORECASE | re.MULTILINE)
END_MARK = "@@end"


class Session:
    """One ngspice process in pipe mode, which keeps its circuit and models between blocks of commands.

    Each block's commands and output go to a log of its own. Fails, naming the
    block's label and log, when ngspice ends, prints an error line, or prints
    no value for a name in wanted.
    """

    def __init__(self, run_dir, label):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise SpiceError(f"{label}: ngspice is not on PATH")
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.label = label
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen([ngspice, "-p"], cwd=self.run_dir, env=environment, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def block(self, commands, label, log, wanted=()):
        log = Path(log)
        log.parent.mkdir(parents=True, exist_ok=True)
        lines = []

        # A block's output can pass the pipe's buffer before ngspice has read
        # every command, so the commands go in from a thread of their own.
        def write():
            try:
                self.process.stdin.write("\n".join(list(commands) + [f"echo {END_MARK}"]) + "\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError, ValueError):
                pass

        writer = threading.Thread(target=write, daemon=True)
        writer.start()
        while True:
            line = self.process.stdout.readline()
            if not line or line.strip() == END_MARK:
                break
            lines.append(line)
        writer.join()
        text = "".join(lines)
        log.write_text("\n".join(commands) + "\n\n* OUTPUT\n" + text)
        if not line:
            status = self.process.wait()
            raise SpiceError(f"{label}: ngspice exited with status {status}, see {log}")

        failed = re.search(MEASURE_FAILED, text, re.MULTILINE | re.IGNORECASE) or ERROR_LINE.search(text)
        values = printed(text, wanted, failed, label, log)
        if failed:
            raise SpiceError(f"{label}: ngspice printed '{failed.group(1).strip()}', see {log}")
        return values, log

    def close(self):
        """Ends the process; fails when it exits with a status other than zero."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
        self.process.stdout.read()
        status = self.process.wait()
        if status != 0:
            raise SpiceError(f"{self.label}: ngspice exited with status {status} in {self.run_dir}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()


# RAW FILES AND SUPPLY ENERGY

def read_raw(path):
    """Vectors of a binary real ngspice raw file, by lower-case name without v()."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: raw file not found")
    header, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise SpiceError(f"{path}: no Binary: section, not a binary ngspice raw file")
    lines = header.decode(errors="replace").splitlines()
    fields = {key.strip(): value.strip() for key, _, value in (line.partition(":") for line in lines)}
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(variables)]
    except (KeyError, ValueError, IndexError):
        raise SpiceError(f"{path}: raw header not understood") from None
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    if points < 2:
        raise SpiceError(f"{path}: {points} points, no waveform")
    if len(body) < variables * points * 8:
        raise SpiceError(f"{path}: {len(body)} bytes of data, {variables * points * 8} expected for "
                         f"{points} points of {variables} vectors")
    values = np.frombuffer(body, np.float64, variables * points).reshape(points, variables)
    if not np.isfinite(values).all():
        raise SpiceError(f"{path}: values that are not finite")
    if not (np.diff(values[:, 0]) > 0).all():
        raise SpiceError(f"{path}: time does not rise at every point")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): values[:, index] for index, name in enumerate(names)}


def drawn_energy(moments, current, start, stop, vdd):
    """Energy drawn from the supply between start and stop, in J.

    A source reports the current into its positive node, so the charge it
    delivers is the negated integral, taken by the trapezoidal rule.
    """
    if not moments[0] <= start < stop <= moments[-1]:
        raise SpiceError(f"window {start:.4g} to {stop:.4g} s is outside the waveform, "
                         f"{moments[0]:.4g} to {moments[-1]:.4g} s")
    inside = (moments > start) & (moments < stop)
    points = np.concatenate(([start], moments[inside], [stop]))
    return -vdd * np.trapezoid(np.interp(points, moments, current), points)
