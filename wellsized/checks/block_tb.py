import argparse
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from wellsized import netlist as structural
from wellsized import tools

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "block" / "comparator16"
TB = BLOCK / "tb" / "comparator16_tb.v"
RTL = BLOCK / "comparator16.v"
RESULT = re.compile(r"^(PASS (\d+) vectors.*|FAIL (\d+) of (\d+) vectors miss)$", re.M)

# Each of iverilog and vvp takes well under a second on the comparator, so a
# tool still running after this long has hung.
TOOL_TIMEOUT = 120


class TestbenchError(Exception):
    pass


def run_tool(command, timeout, cwd=None):
    """Run one tool under a time-out; return its exit status and output, refusing a hang or a crash."""
    tool = Path(command[0]).name
    try:
        status, stdout, stderr = tools.run(command, timeout, cwd=cwd, merge=False)
    except tools.Hung as error:
        raise TestbenchError(f"{tool} hung: no exit after {timeout} s, so it was stopped\n"
                             + error.output[-3000:]) from None
    if status < 0:
        raise TestbenchError(f"{tool} crashed: killed by {tools.signal_name(status)}\n"
                             + (stdout + stderr)[-3000:])
    return status, stdout, stderr


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TestbenchError("PDK_ROOT is not set; the kit's Verilog models live under it")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise TestbenchError(f"kit model {model} is missing")
    return models


def renamed_rtl(folder):
    # RTL UNDER ITS OWN NAMES
    # The routed netlist's module is comparator16 too, and a netlist that keeps
    # the filler's module would clash with the RTL's, so every module of the
    # RTL is compiled from a copy that adds _rtl to its name.
    text = RTL.read_text()
    names = re.findall(r"\bmodule\s+([A-Za-z_]\w*)", structural.masked(text))
    if names.count("comparator16") != 1:
        raise TestbenchError(f"{RTL} holds {names.count('comparator16')} modules named comparator16, not one")
    for name in names:
        text = re.sub(rf"\b{name}\b", f"{name}_rtl", text)
    path = folder / "comparator16_rtl.v"
    path.write_text(text)
    return path


def run(netlist, folder=None):
    """Compile and run the testbench; return (passed, vectors, misses, output)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise TestbenchError(f"netlist {netlist} is missing; run make block first")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TestbenchError(f"{tool} is not on PATH")
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="comparator16_tb.")) if own else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cells = sorted(ROOT.glob("cells/we_*/we_*.v"))
        if not cells:
            raise TestbenchError("no cell models in cells/we_*/")
        sources = [TB, renamed_rtl(folder), netlist, *cells, *kit_models()]
        status, _, stderr = run_tool(
            ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "comparator16_tb",
             "-o", str(folder / "tb.vvp"), *map(str, sources)], TOOL_TIMEOUT)
        if status != 0:
            raise TestbenchError("iverilog failed:\n" + stderr[-3000:])
        status, stdout, stderr = run_tool(["vvp", "-n", str(folder / "tb.vvp")], TOOL_TIMEOUT)
        output = stdout + stderr
        if status != 0:
            raise TestbenchError(f"vvp exited with {status}:\n{output[-3000:]}")
        found = RESULT.findall(output)
        if len(found) != 1:
            raise TestbenchError("the testbench printed no PASS or FAIL line:\n" + output[-3000:])
        line, passed_vectors, misses, failed_vectors = found[0]
        if line.startswith("PASS"):
            return True, int(passed_vectors), 0, output
        return False, int(failed_vectors), int(misses), output
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routed comparator against its RTL in Icarus Verilog")
    parser.add_argument("--netlist", required=True, help="routed netlist, such as 6_final.v")
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        passed, vectors, misses, output = run(args.netlist, args.folder)
    except TestbenchError as error:
        print(f"block testbench: {error}", file=sys.stderr)
        return 2
    print(output.strip())
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
