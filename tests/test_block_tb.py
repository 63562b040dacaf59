import shutil
from pathlib import Path

import pytest

from wellsized.checks import block_tb
from conftest import stand_in_tool

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "block" / "comparator16" / "comparator16.v"
CASES = ROOT / "tests" / "cases" / "block"
VECTORS = 32 * 32 * 8 + 17 * 64 * 2 + 4


# THE BENCH ON HAND-WRITTEN COMPARATORS
# The routed netlist runs in make block-tb and make block-faults, outside pytest.
def test_rtl_as_netlist_passes_every_vector():
    passed, vectors, misses, output = block_tb.run(RTL)
    assert passed, output[-2000:]
    assert vectors == VECTORS
    assert misses == 0


def test_one_bit_apart_pairs_catch_an_eq_that_ignores_bit_9():
    passed, vectors, misses, output = block_tb.run(CASES / "comparator16_eq_bit9.v")
    assert not passed
    assert vectors == VECTORS
    assert misses == 64
    for line in output.splitlines():
        if line.startswith("MISS"):
            a, b = (int(word.split("=")[1], 16) for word in line.split()[1:3])
            assert a ^ b == 1 << 9


# THE FILLER OUTPUT
def changed_rtl(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    path = tmp_path / "6_final.v"
    path.write_text(text.replace(old, new, 1))
    return path


def test_inverted_fill_misses_every_vector(tmp_path):
    passed, vectors, misses, output = block_tb.run(changed_rtl(tmp_path, "assign fill = ^y;", "assign fill = ~^y;"))
    assert not passed
    assert misses == vectors == VECTORS
    assert "fill=" in output


def test_wrong_filler_cell_misses_where_its_function_differs(tmp_path):
    passed, vectors, misses, output = block_tb.run(changed_rtl(tmp_path, "we_nand2_2 nand2_2", "we_nor2_1 nand2_2"))
    assert not passed
    assert 0 < misses < vectors
    for line in output.splitlines():
        if line.startswith("MISS"):
            a, b = (int(word.split("=")[1], 16) for word in line.split()[1:3])
            assert (a ^ b) & 1


def test_netlist_without_fill_fails(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text("module comparator16(a, b, gt, eq, lt);\n  input [15:0] a;\n  input [15:0] b;\n"
                    "  output gt;\n  output eq;\n  output lt;\n"
                    "  assign gt = a > b;\n  assign eq = a == b;\n  assign lt = a < b;\nendmodule\n")
    with pytest.raises(block_tb.TestbenchError, match="(?s)iverilog failed.*fill.* is not a port of routed"):
        block_tb.run(path)


# INPUTS THAT CANNOT BE READ
def test_testbench_refuses_missing_netlist(tmp_path):
    with pytest.raises(block_tb.TestbenchError, match="missing"):
        block_tb.run(tmp_path / "6_final.v")


def test_testbench_refuses_a_netlist_that_does_not_compile(tmp_path):
    path = tmp_path / "6_final.v"
    shutil.copy(CASES / "truncated.v", path)
    with pytest.raises(block_tb.TestbenchError, match="iverilog failed"):
        block_tb.run(path)


# STAND-IN TOOLS THAT HANG OR CRASH
# The hanging stand-in leaves a child sleeping on the output pipe, so that the
# test also shows the whole process group is stopped.
STAND_INS = {
    "hang": "#!/bin/sh\nsleep 60\n",
    "crash": "#!/bin/sh\nulimit -c 0\nkill -SEGV $$\n",
}


def stand_in(tmp_path, monkeypatch, tool, behaviour):
    stand_in_tool(tmp_path, monkeypatch, tool, STAND_INS[behaviour])


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_hanging_tool_is_stopped(tmp_path, monkeypatch, tool):
    stand_in(tmp_path, monkeypatch, tool, "hang")
    monkeypatch.setattr(block_tb, "TOOL_TIMEOUT", 1)
    with pytest.raises(block_tb.TestbenchError, match=f"{tool} hung"):
        block_tb.run(RTL, tmp_path / "run")


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_crashing_tool_fails(tmp_path, monkeypatch, tool):
    stand_in(tmp_path, monkeypatch, tool, "crash")
    with pytest.raises(block_tb.TestbenchError, match=f"{tool} crashed: killed by SIGSEGV"):
        block_tb.run(RTL, tmp_path / "run")
