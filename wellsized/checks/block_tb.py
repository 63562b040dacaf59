import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "block" / "comparator16"
TB = BLOCK / "tb" / "comparator16_tb.v"
RTL = BLOCK / "comparator16.v"
RESULT = re.compile(r"^(PASS (\d+) vectors.*|FAIL (\d+) of (\d+) vectors miss)$", re.M)


class TestbenchError(Exception):
    pass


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
    # RTL UNDER ITS OWN NAME
    # The routed netlist's module is comparator16 too, so the RTL is compiled
    # from a copy whose module is comparator16_rtl.
    text, count = re.subn(r"\bmodule\s+comparator16\b", "module comparator16_rtl", RTL.read_text())
    if count != 1:
        raise TestbenchError(f"{RTL} holds {count} modules named comparator16, not one")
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
        compile_ = subprocess.run(
            ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "comparator16_tb",
             "-o", str(folder / "tb.vvp"), *map(str, sources)],
            capture_output=True, text=True)
        if compile_.returncode != 0:
            raise TestbenchError("iverilog failed:\n" + compile_.stderr[-3000:])
        sim = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")],
                             capture_output=True, text=True)
        output = sim.stdout + sim.stderr
        if sim.returncode != 0:
            raise TestbenchError(f"vvp exited with {sim.returncode}:\n{output[-3000:]}")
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
