import argparse
import os
import signal
import subprocess
from pathlib import Path

KIT_LIBERTY = Path("platforms") / "sky130hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"   # under $FLOW_HOME


class Missing(LookupError):
    pass


class Hung(Exception):
    def __init__(self, command, timeout, output):
        super().__init__(f"{Path(command[0]).name} did not finish within {timeout} s and was stopped")
        self.output = output


def run(command, timeout, *, cwd=None, env=None, merge=True):
    """Exit status, stdout and stderr of one tool run; a run past timeout raises Hung.

    With merge, stderr goes into stdout and the third value is empty.
    """
    # The tool gets a process group of its own, so that stopping it also ends
    # whatever it started, and no child is left holding the output pipe open.
    process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT if merge else subprocess.PIPE, text=True,
                               errors="replace", start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        stdout, stderr = stop(process)
        raise Hung(command, timeout, (stdout or "") + (stderr or "")) from None
    except BaseException:
        stop(process)
        raise
    return process.returncode, stdout, stderr or ""


def stop(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    return process.communicate()


def signal_name(status):
    """Name of the signal that ended a process with this negative exit status."""
    try:
        return signal.Signals(-status).name
    except ValueError:
        return f"signal {-status}"


def count(text):
    """A whole number of at least 1, as an argparse type."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value}: need at least 1")
    return value


def kit_liberty():
    """The kit's tt Liberty of the sky130hd platform, under $FLOW_HOME."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise Missing("FLOW_HOME is not set, so the kit's Liberty cannot be found")
    path = Path(flow) / KIT_LIBERTY
    if not path.is_file():
        raise Missing(f"kit Liberty {path} is missing")
    return path
