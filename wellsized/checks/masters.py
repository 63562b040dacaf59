import argparse
import re
import shutil
import sys
import tempfile
from collections import Counter
from pathlib import Path

from wellsized import tools

ROOT = Path(__file__).resolve().parents[2]
OPENROAD_TIMEOUT = 300              # s, reading the routed block takes under a second

# ALLOWED MASTERS
# Our drawn cells, and of the kit only inverters, buffers, clock buffers, the
# tap and the fill cells. Every other kit cell is outside the set: the half and
# full adders, and also the decap and diode cells, which the block's flow has
# as dont-use with its antenna repair off.
KIT_ALLOWED = re.compile(r"sky130_fd_sc_hd__(inv_\d+|buf_\d+|clkbuf_\d+|tapvpwrvgnd_1|fill_\d+)")
DECLARATIONS = ("input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "assign")
INSTANCE = re.compile(r"^(\\?[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*(\[[^\]]*\]\s*)?\((.*)\)$", re.S)


class MastersError(Exception):
    pass


def drawn_cells(root=ROOT):
    return {path.name for path in (root / "cells").glob("we_*") if path.is_dir()}


def allowed(master, cells):
    return master in cells or KIT_ALLOWED.fullmatch(master) is not None


def netlist_masters(path):
    """Count the masters of a structural Verilog netlist; refuse what it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise MastersError(f"netlist {path} is missing")
    text = path.read_text(errors="replace")
    # COMMENTS AND ATTRIBUTES
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if not modules:
        raise MastersError(f"{path}: no module ... endmodule")
    rest = re.sub(r"\bmodule\b.*?\bendmodule\b", " ", text, flags=re.S)
    if rest.strip():
        raise MastersError(f"{path}: text outside any module: {rest.strip()[:60]!r}")
    masters = Counter()
    for body in modules:
        statements = [s.strip() for s in body.split(";")]
        if statements[-1]:
            raise MastersError(f"{path}: statement without ';' before endmodule: {statements[-1][:60]!r}")
        # The port list may hold no parentheses, so that a header which has lost its ';'
        # cannot swallow the instance after it.
        header = statements[0]
        if not re.fullmatch(r"\\?[A-Za-z_][\w$]*\s*(\([^()]*\))?", header):
            raise MastersError(f"{path}: cannot read the module header {header[:60]!r}")
        for statement in statements[1:-1]:
            if not statement:
                continue
            word = statement.split(None, 1)[0]
            if word in DECLARATIONS:
                continue
            match = INSTANCE.match(statement)
            if not match:
                raise MastersError(f"{path}: cannot read the statement {statement[:60]!r}")
            masters[match.group(1).lstrip("\\")] += 1
    if not masters:
        raise MastersError(f"{path}: no cell instance")
    return masters


ODB_SCRIPT = """\
if {[catch {read_db %s} message]} {
    puts "MASTERS-ERROR $message"
    exit 1
}
set block [ord::get_db_block]
if {$block eq "NULL"} {
    puts "MASTERS-ERROR the database holds no block"
    exit 1
}
foreach inst [$block getInsts] {
    puts "MASTER [[$inst getMaster] getName]"
}
puts "MASTERS-END"
exit 0
"""


def odb_masters(path):
    """Count the masters of an OpenROAD database through openroad."""
    path = Path(path)
    if not path.is_file():
        raise MastersError(f"database {path} is missing")
    if shutil.which("openroad") is None:
        raise MastersError("openroad is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "masters.tcl"
        script.write_text(ODB_SCRIPT % ("{" + str(path.resolve()) + "}"))
        status, output = run_openroad(script, folder, path)
    lines = output.splitlines()
    if status < 0:
        raise MastersError(f"openroad was killed by {tools.signal_name(status)} while reading {path}")
    if status != 0 or "MASTERS-END" not in lines:
        tail = "\n".join(lines[-10:])
        raise MastersError(f"openroad could not read {path}:\n{tail}")
    masters = Counter(line.split()[1] for line in lines if line.startswith("MASTER "))
    if not masters:
        raise MastersError(f"{path}: the block has no instance")
    return masters


def run_openroad(script, folder, path):
    """Exit status and output of the openroad run that reads path; a run past OPENROAD_TIMEOUT fails."""
    try:
        status, output, _ = tools.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                      OPENROAD_TIMEOUT, cwd=folder)
    except OSError as error:
        raise MastersError(f"cannot start openroad ({error})") from None
    except tools.Hung:
        raise MastersError(f"openroad did not finish reading {path} within {OPENROAD_TIMEOUT} s") from None
    return status, output


def outside(masters, cells):
    return sorted(master for master in masters if not allowed(master, cells))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cell masters of the routed block against the allowed set")
    parser.add_argument("--netlist", action="append", default=[], help="structural Verilog netlist")
    parser.add_argument("--odb", action="append", default=[], help="OpenROAD database")
    args = parser.parse_args(argv)
    if not args.netlist and not args.odb:
        parser.error("give at least one --netlist or --odb")
    cells = drawn_cells()
    failed = False
    for kind, reader, paths in (("netlist", netlist_masters, args.netlist),
                                ("database", odb_masters, args.odb)):
        for path in paths:
            try:
                masters = reader(path)
            except MastersError as error:
                print(f"masters: {error}", file=sys.stderr)
                failed = True
                continue
            bad = outside(masters, cells)
            print(f"{kind} {path}: {sum(masters.values())} instances of {len(masters)} masters")
            for master, count in sorted(masters.items()):
                print(f"  {count:5d}  {master}{'  OUTSIDE THE ALLOWED SET' if master in bad else ''}")
            failed = failed or bool(bad)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
