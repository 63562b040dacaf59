import re
import shutil
from pathlib import Path

import pytest

from wellsized.checks import block_tb

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block" / "comparator16"
CASES = ROOT / "tests" / "cases" / "block"


# ROUTED NETLIST AGAINST THE RTL
def test_routed_netlist_matches_rtl():
    passed, vectors, misses, output = block_tb.run(BLOCK / "6_final.v")
    assert passed, output[-2000:]
    assert vectors == 32 * 32 * 8 + 4
    assert misses == 0


def test_routed_netlist_with_gt_and_lt_exchanged_fails(tmp_path):
    text = (BLOCK / "6_final.v").read_text()
    swapped = re.sub(r"\b(gt|lt)\b", lambda m: {"gt": "lt", "lt": "gt"}[m.group(1)], text)
    assert swapped != text
    path = tmp_path / "6_final_swapped.v"
    path.write_text(swapped)
    passed, vectors, misses, output = block_tb.run(path)
    assert not passed
    assert vectors == 32 * 32 * 8 + 4
    assert 0 < misses < vectors


def test_testbench_refuses_missing_netlist(tmp_path):
    with pytest.raises(block_tb.TestbenchError, match="missing"):
        block_tb.run(tmp_path / "6_final.v")


def test_testbench_refuses_a_netlist_that_does_not_compile(tmp_path):
    path = tmp_path / "6_final.v"
    shutil.copy(CASES / "truncated.v", path)
    with pytest.raises(block_tb.TestbenchError, match="iverilog failed"):
        block_tb.run(path)
