import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wellsized import verilog
from wellsized.verilog import VerilogError

ROOT = verilog.ROOT
FIXTURE = Path(__file__).resolve().parent / "cases" / "verilog" / "fixture_tt_025C_1v80.lib"
PATH_LINE = re.compile(r"^        \((\w+) => Y\) = \(([^,()]+), ([^,()]+)\);$", re.MULTILINE)


# FIXTURE
# fixture_tt_025C_1v80.lib is made by hand, not characterised. Every table
# entry in it is unique and reads 0.CAKRL00: cell C, arc A (related pin in
# Liberty order), table kind K (1 cell_rise, 3 cell_fall), row R and column L,
# all counted from 1.

CELLS = {                           # number in the fixture, inputs in Liberty order, Liberty function
    "we_nand2_1": (1, ("A", "B"), lambda a, b: not (a and b)),
    "we_aoi21_1": (2, ("A1", "A2", "B1"), lambda a1, a2, b1: not ((a2 and a1) or b1)),
}
KINDS = {"cell_rise": 1, "cell_fall": 3}


def entry(cell, arc, kind, row, column):
    return f"0.{CELLS[cell][0]}{arc + 1}{KINDS[kind]}{row + 1}{column + 1}00"


def edited(tmp_path, old, new):
    text = FIXTURE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def line_of(path, message):
    match = re.match(rf"{re.escape(str(path))}:(\d+): ", message)
    assert match, message
    return path.read_text().splitlines()[int(match.group(1)) - 1].strip()


# SPECIFY ENTRY

def check_paths(folder, row, column):
    for cell, (_, inputs, _) in CELLS.items():
        paths = PATH_LINE.findall((folder / f"{cell}.v").read_text())
        assert [pin for pin, _, _ in paths] == list(inputs)
        for arc, (pin, rise, fall) in enumerate(paths):
            assert rise == entry(cell, arc, "cell_rise", row, column), (cell, pin)
            assert fall == entry(cell, arc, "cell_fall", row, column), (cell, pin)


def test_specify_entry_is_fourth_slew_and_load(tmp_path):
    assert verilog.SPECIFY_ENTRY == (3, 3)
    verilog.write(FIXTURE, tmp_path)
    check_paths(tmp_path, *verilog.SPECIFY_ENTRY)


# The stated entry sits on the diagonal, where a transposed table reads the
# same, so rows and columns are also checked off it.
@pytest.mark.parametrize("specify_entry", [(1, 5), (5, 1), (0, 6), (6, 0)])
def test_row_is_slew_and_column_is_load(tmp_path, monkeypatch, specify_entry):
    monkeypatch.setattr(verilog, "SPECIFY_ENTRY", specify_entry)
    verilog.write(FIXTURE, tmp_path)
    check_paths(tmp_path, *specify_entry)


def test_fixture_entries_are_distinct():
    def values(group):
        for attribute in group.attributes:
            if attribute.name == "values":
                for row in attribute.values:
                    yield from (item.strip() for item in row.split(","))
        for child in group.groups:
            yield from values(child)

    found = list(values(verilog.read(FIXTURE)))
    assert len(found) == (2 + 3) * 6 * 49 + (2 + 3) * 2 * 7
    assert len(set(found)) == len(found)


# MODULE TEXT

def test_module_header_and_ports(tmp_path):
    verilog.write(FIXTURE, tmp_path)
    lines = (tmp_path / "we_aoi21_1.v").read_text().splitlines()
    assert lines[0].startswith("// we_aoi21_1 ")
    assert lines[1:12] == [
        "`timescale 1ns / 1ps",
        "",
        "module we_aoi21_1 (",
        "    output Y,",
        "    input  A1,",
        "    input  A2,",
        "    input  B1",
        "`ifdef USE_POWER_PINS",
        "  , inout  VPWR",
        "  , inout  VGND",
        "  , inout  VPB",
    ]
    assert "    assign Y = ~((A2 & A1) | B1);" in lines


def test_command_line_writes_named_cells(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wellsized.verilog", "--lib", str(FIXTURE),
                             "--out", str(tmp_path), "we_aoi21_1"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["we_aoi21_1.v"]


def test_command_line_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wellsized.verilog", "--lib", str(FIXTURE),
                             "--out", str(tmp_path), "we_nor2_1"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.startswith(f"wellsized.verilog: {FIXTURE}: no cell we_nor2_1 "), result.stderr
    assert not list(tmp_path.iterdir())


# FUNCTIONS

@pytest.mark.parametrize("function, expected", [
    ("!(A1&A2)", "~(A1 & A2)"),
    ("!(A1|A2)", "~(A1 | A2)"),
    ("!((A2&A1)|B1)", "~((A2 & A1) | B1)"),
    ("!(B1&(A1|A2))", "~(B1 & (A1 | A2))"),
    ("(!A1&!B1) | (!A2&!B1)", "(~A1 & ~B1) | (~A2 & ~B1)"),
    ("A1 A2 + B1", "(A1 & A2) | B1"),
    ("A1*!A2", "A1 & ~A2"),
    ("!A1 (A2+B1)", "~A1 & (A2 | B1)"),
    ("A1^A2&B1", "(A1 ^ A2) & B1"),                 # ^ binds tighter than & in Liberty
    ("A1&A2^B1", "A1 & (A2 ^ B1)"),
    ("A1|A2^B1", "A1 | (A2 ^ B1)"),
    ("!!A1", "~~A1"),
    ("((A1))", "A1"),
])
def test_function_translation(function, expected):
    assert verilog.translate(function, ("A1", "A2", "B1")) == expected


@pytest.mark.parametrize("function, phrase", [
    ("!(A1&C)", "names C, which is not an input pin"),
    ("!(A1&A2", "unclosed '('"),
    ("A1&", "no operand before its end"),
    ("A1&)", "no operand before ')'"),
    ("A1)", "unexpected ')'"),
    ("A1'", "cannot read function"),
    ("", "no operand before its end"),
])
def test_function_errors(function, phrase):
    with pytest.raises(VerilogError, match=re.escape(phrase)):
        verilog.translate(function, ("A1", "A2", "B1"))


# LIBERTY READER

def test_reader_groups_and_attributes(tmp_path):
    path = tmp_path / "shapes.lib"
    path.write_text('library (small) {\n'
                    '    /* a comment { with braces } and "quotes" */\n'
                    '    capacitive_load_unit(1.0, "pf");\n'
                    '    default_wire_load_mode : top ;\n'
                    '    cell ("we_x") {\n'
                    '        values("1, 2", \\\n'
                    '            "3, 4");\n'
                    '        leakage_power () { when : "!A&B"; }\n'
                    '    }\n'
                    '}\n')
    library = verilog.read(path)
    assert library.names == ("small",)
    assert library.attribute("capacitive_load_unit").values == ("1.0", "pf")
    assert library.value("default_wire_load_mode") == "top"
    cell = library.children("cell")[0]
    assert (cell.names, cell.line) == (("we_x",), 5)
    assert cell.attribute("values").values == ("1, 2", "3, 4")
    assert cell.children("leakage_power")[0].value("when") == "!A&B"


def test_missing_liberty(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(VerilogError, match=f"^{re.escape(str(path))}: Liberty file not found$"):
        verilog.write(path, tmp_path / "out")
    with pytest.raises(SystemExit, match="^wellsized.verilog: .*absent.lib: Liberty file not found$"):
        verilog.main(["--lib", str(path), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


GARBLED = {
    "missing brace": ('library (broken) {\n    cell ("we_x") {\n        area : 3.75;\n\n}\n',
                      1, "library (broken) is not closed by the end of the file"),
    "extra brace": ('library (broken) {\n    cell ("we_x") {\n    }\n    }\n}\n',
                    5, "'}' closes no group"),
    "open comment": ('library (broken) {\n    area : 1;\n    /* never closed\n    area : 2;\n}\n',
                     3, "comment is not closed"),
    "open string": ('library (broken) {\n    cell ("we_x") {\n        function : "!(A&B);\n    }\n}\n',
                    3, "string is not closed on its line"),
    "no colon": ('library (broken) {\n    area 3.75;\n}\n',
                 2, "expected ':' or '(' after 'area'"),
    "no semicolon": ('library (broken) {\n    area : 3.75\n    cell_leakage_power : 1.0;\n}\n',
                     2, "attribute area needs one value and a ';'"),
    "two strings": ('library (broken) {\n    index_1("1, 2"\n        "3");\n}\n',
                    3, "unexpected '3' in a list of values"),
    "stray backslash": ('library (broken) {\n    area : 3.75; \\ x\n}\n',
                        2, "unexpected character '\\\\'"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_liberty(tmp_path, case):
    text, line, phrase = GARBLED[case]
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(VerilogError) as caught:
        verilog.write(path, tmp_path / "out")
    assert str(caught.value) == f"{path}:{line}: {phrase}"


# TIMING AND PIN ERRORS

def test_missing_cell_fall(tmp_path):
    lines = FIXTURE.read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if '"0.1231100,' in line) - 3
    assert lines[first].strip() == 'cell_fall ("del_1_7_7") {' and lines[first + 10].strip() == "}"
    path = tmp_path / "edited.lib"
    path.write_text("".join(lines[:first] + lines[first + 11:]))

    with pytest.raises(VerilogError) as caught:
        verilog.write(path, tmp_path / "out")
    assert str(caught.value).endswith(": we_nand2_1: timing group with no cell_fall tables, expected one")
    assert line_of(path, str(caught.value)) == "timing () {"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, kind, shape", [
    (', 0.1117700"', '"', "cell_rise", "7 rows, 7 + 7 + 7 + 7 + 7 + 7 + 6 entries"),
    ('                        "0.2333100, 0.2333200, 0.2333300, 0.2333400, 0.2333500, 0.2333600, 0.2333700", \\\n',
     "", "cell_fall", "6 rows, 7 + 7 + 7 + 7 + 7 + 7 entries"),
])
def test_table_not_7_by_7(tmp_path, old, new, kind, shape):
    path = edited(tmp_path, old, new)
    with pytest.raises(VerilogError) as caught:
        verilog.write(path, tmp_path / "out")
    assert str(caught.value).endswith(f"{kind} is not 7 by 7 ({shape})")
    assert line_of(path, str(caught.value)) == f'{kind} ("del_1_7_7") {{'


def test_related_pin_not_an_input(tmp_path):
    old = 'timing () {\n                related_pin : "B";'
    path = edited(tmp_path, old, old.replace('"B"', '"VPWR"'))
    with pytest.raises(VerilogError, match="related_pin 'VPWR' of a timing group on Y is not an input pin"):
        verilog.write(path, tmp_path / "out")


def test_function_names_unknown_pin(tmp_path):
    path = edited(tmp_path, 'function : "!(A&B)";', 'function : "!(A&C)";')
    with pytest.raises(VerilogError) as caught:
        verilog.write(path, tmp_path / "out")
    assert "we_nand2_1: function '!(A&C)' names C, which is not an input pin" in str(caught.value)
    assert line_of(path, str(caught.value)) == 'function : "!(A&C)";'


def test_template_variables_swapped(tmp_path):
    old = 'variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";'
    swapped = 'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";'
    path = edited(tmp_path, old, swapped)
    with pytest.raises(VerilogError, match="template del_1_7_7 has variables"):
        verilog.write(path, tmp_path / "out")


# ICARUS
# Every input vector is held for 5 ns. Y is sampled 50 ps after the inputs
# change, ahead of the shortest fixture delay (111 ps), and again at the end of
# the vector, so the early sample still shows the previous output only while
# the specify delays are in effect.

BENCH = """\
`timescale 1ns / 1ps

module bench;
    reg  [{last}:0] inputs;
    wire y;
    integer vector;
`ifdef USE_POWER_PINS
    supply1 vpwr, vpb;
    supply0 vgnd, vnb;
`endif

    {cell} dut (
        .Y(y),
        {connections}
`ifdef USE_POWER_PINS
      , .VPWR(vpwr), .VGND(vgnd), .VPB(vpb), .VNB(vnb)
`endif
    );

    initial begin
        for (vector = 0; vector < {count}; vector = vector + 1) begin
            inputs = vector;
            #0.05 $write("%b %b ", inputs, y);
            #4.95 $display("%b", y);
        end
        $finish;
    end
endmodule
"""


def icarus():
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, found in tools.items() if found is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not found on PATH (Icarus Verilog, /usr/local/bin/iverilog)")
    return tools["iverilog"], tools["vvp"]


@pytest.mark.parametrize("power_pins", [False, True], ids=["plain", "power_pins"])
@pytest.mark.parametrize("cell", CELLS)
def test_icarus_truth_table(tmp_path, cell, power_pins):
    iverilog, vvp = icarus()
    _, inputs, function = CELLS[cell]
    verilog.write(FIXTURE, tmp_path, [cell])
    last = len(inputs) - 1
    connections = ", ".join(f".{pin}(inputs[{last - index}])" for index, pin in enumerate(inputs))
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(cell=cell, last=last, count=2 ** len(inputs), connections=connections))

    defines = ["-DUSE_POWER_PINS"] if power_pins else []
    compiled = subprocess.run([iverilog, "-gspecify", *defines, "-o", "bench.vvp", "bench.v", f"{cell}.v"],
                              cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run([vvp, "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    rows = [line.split() for line in run.stdout.splitlines() if re.fullmatch(r"[01xz]+ [01xz] [01xz]", line)]
    assert [vector for vector, _, _ in rows] == [f"{number:0{len(inputs)}b}" for number in range(2 ** len(inputs))]
    previous = None
    for vector, early, settled in rows:
        expected = "1" if function(*(bit == "1" for bit in vector)) else "0"
        assert settled == expected, (cell, vector)
        if previous is not None:
            assert early == previous, (cell, vector, "output changed before the specify delay")
        previous = settled
