import argparse
import re
import signal
import sys
import time

import pytest

from wellsized import tools


def test_output_and_status():
    status, stdout, stderr = tools.run([sys.executable, "-c", "import sys; print('out'); "
                                        "print('err', file=sys.stderr); sys.exit(3)"], 30, merge=False)
    assert (status, stdout, stderr) == (3, "out\n", "err\n")


def test_merged_output():
    status, stdout, stderr = tools.run([sys.executable, "-c", "import sys; print('out'); "
                                        "print('err', file=sys.stderr)"], 30)
    assert status == 0
    assert sorted(stdout.split()) == ["err", "out"]
    assert stderr == ""


def test_hang_stops_the_tool_and_its_children(tmp_path):
    # The child keeps the output pipe open, so killing the shell alone would
    # leave communicate() waiting for it.
    script = tmp_path / "hang.sh"
    script.write_text("#!/bin/sh\necho started\nsleep 60 &\nsleep 60\n")
    script.chmod(0o755)
    began = time.monotonic()
    with pytest.raises(tools.Hung, match=r"hang.sh did not finish within 1 s") as caught:
        tools.run([str(script)], 1)
    assert time.monotonic() - began < 10
    assert caught.value.output == "started\n"


def test_crash_is_a_negative_status():
    status, _, _ = tools.run([sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGSEGV)"], 30)
    assert status == -signal.SIGSEGV
    assert tools.signal_name(status) == "SIGSEGV"


def test_unknown_signal_is_named_by_number():
    assert tools.signal_name(-200) == "signal 200"


def test_missing_tool_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        tools.run([str(tmp_path / "missing-tool")], 30)


# WHOLE COUNTS
@pytest.mark.parametrize("text, message", [("0", "0: need at least 1"), ("-3", "-3: need at least 1"),
                                           ("two", "'two' is not a whole number"), ("", "'' is not a whole number")])
def test_count_refused(text, message):
    with pytest.raises(argparse.ArgumentTypeError, match=re.escape(message)):
        tools.count(text)


def test_count_of_one():
    assert tools.count("1") == 1


# KIT LIBERTY
def test_kit_liberty_without_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(tools.Missing, match="FLOW_HOME is not set"):
        tools.kit_liberty()


def test_kit_liberty_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(tools.Missing, match=f"kit Liberty {re.escape(str(tmp_path / tools.KIT_LIBERTY))} is missing"):
        tools.kit_liberty()


def test_kit_liberty_found(tmp_path, monkeypatch):
    path = tmp_path / tools.KIT_LIBERTY
    path.parent.mkdir(parents=True)
    path.write_text("library (x) { }\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert tools.kit_liberty() == path
