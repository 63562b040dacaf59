import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wellsized import rules  # noqa: E402


@pytest.fixture(scope="session")
def table():
    return rules.load()


def stand_in_tool(tmp_path, monkeypatch, name, body):
    """A shell script under a tool's name, ahead of the real tool on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text(body if body.startswith("#!") else f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder), prepend=os.pathsep)
    return tool
