import itertools

import pytest

from wellsized import block_energy, block_leakage, tools
from wellsized.block_leakage import BlockLeakageError

# Leakage values are powers of two, so that a sum tells which entries it took.
CELLS = {
    "t_nand2": ("A B", {"Y": "!(A&B)"}, {"!A&!B": 1, "!A&B": 2, "A&!B": 4, "A&B": 8}),
    "t_inv": ("A", {"Y": "!A"}, {"!A": 16, "A": 32}),
    "t_ao21": ("A1 A2 B1", {"X": "(A1 & A2) | B1"}, {"X": 64, "!X": 128}),
}


def liberty_cell(name, inputs, functions, entries):
    lines = [f'    cell ("{name}") {{']
    for when, value in entries.items():
        lines.append(f'        leakage_power () {{ value : {value}; when : "{when}"; }}')
    lines += [f'        pin ("{pin}") {{ direction : "input"; }}' for pin in inputs.split()]
    lines += [f'        pin ("{pin}") {{ direction : "output"; function : "{function}"; }}'
              for pin, function in functions.items()]
    return "\n".join(lines + ["    }"])


def liberty(cells=CELLS, unit="1nW"):
    body = "\n".join(liberty_cell(name, *cell) for name, cell in cells.items())
    return f'library (tiny) {{\n    leakage_power_unit : "{unit}";\n{body}\n}}\n'


def write_liberty(folder, cells=CELLS, unit="1nW", name="tiny.lib"):
    path = folder / name
    path.write_text(liberty(cells, unit))
    return path


def read(folder, cells=CELLS, unit="1nW"):
    return block_leakage.read_cells(write_liberty(folder, cells, unit), set(cells))


# Instances are out of order, so that evaluation must follow the nets.
TINY = """\
module tiny (y, z, a, b);
 output y;
 output z;
 input [1:0] a;
 input b;
 wire n1;
 wire n2;
 t_ao21 u3 (.A1(n2), .A2(b), .B1(1'b0), .X(y));
 t_inv u2 (.A(n1), .Y(n2));
 t_nand2 u1 (.A(a[0]), .B(a[1]), .Y(n1));
 assign z = n2;
endmodule
"""


def netlist(folder, text=TINY):
    path = folder / "6_final.v"
    path.write_text(text)
    return block_leakage.read_netlist(path)


def tiny_leakage(folder, levels, text=TINY):
    design = netlist(folder, text)
    _, states = block_leakage.settle(design, read(folder), levels)
    return block_leakage.leakage(design, read(folder), states)


# LIBERTY ENTRIES

def test_every_state_picks_its_own_entry(tmp_path):
    nand = read(tmp_path)["t_nand2"]
    for a, b in itertools.product((0, 1), repeat=2):
        state = {"A": a, "B": b, "Y": 1 - (a & b)}
        assert nand.leakage_at(state, "u1") == {(0, 0): 1, (0, 1): 2, (1, 0): 4, (1, 1): 8}[a, b]


def test_when_on_an_output_pin(tmp_path):
    ao21 = read(tmp_path)["t_ao21"]
    assert ao21.leakage_at({"A1": 1, "A2": 1, "B1": 0, "X": 1}, "u3") == 64
    assert ao21.leakage_at({"A1": 1, "A2": 0, "B1": 0, "X": 0}, "u3") == 128


def test_expression_precedence():
    pins = ("A", "B", "C")
    xor_first = block_leakage.expression("A^B&C", pins, "test")
    assert block_leakage.evaluate(xor_first, {"A": 1, "B": 0, "C": 0}) == 0
    or_last = block_leakage.expression("A|B&C", pins, "test")
    assert block_leakage.evaluate(or_last, {"A": 1, "B": 0, "C": 0}) == 1
    assert block_leakage.evaluate(block_leakage.expression("!A*1+0", pins, "test"), {"A": 0}) == 1


def test_operands_side_by_side_are_and():
    side_by_side = block_leakage.expression("A B", ("A", "B"), "test")
    assert block_leakage.evaluate(side_by_side, {"A": 1, "B": 1}) == 1
    assert block_leakage.evaluate(side_by_side, {"A": 1, "B": 0}) == 0


def test_power_unit_is_applied(tmp_path):
    assert read(tmp_path, unit="1pW")["t_inv"].leakage_at({"A": 1, "Y": 0}, "u2") == pytest.approx(0.032)
    assert read(tmp_path, unit="10uW")["t_inv"].leakage_at({"A": 0, "Y": 1}, "u2") == pytest.approx(16e4)


def test_committed_liberty_gives_one_entry_in_every_state():
    masters = {"we_nand2_1", "we_nor2_1", "we_aoi21_1", "we_oai21_1"}
    cells = block_leakage.read_cells(block_leakage.OUR_LIB, masters)
    for cell in cells.values():
        for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
            state = dict(zip(cell.inputs, levels))
            state.update({pin: block_leakage.evaluate(tree, state) for pin, tree in cell.functions.items()})
            assert cell.leakage_at(state, "test") > 0
    assert cells["we_nand2_1"].leakage_at({"A": 1, "B": 1, "Y": 0}, "test") == pytest.approx(0.0081104040)


# LIBERTY REFUSALS

def test_state_without_an_entry_fails(tmp_path):
    cells = dict(CELLS, t_nand2=("A B", {"Y": "!(A&B)"}, {"!A&!B": 1, "!A&B": 2, "A&!B": 4}))
    nand = read(tmp_path, cells)["t_nand2"]
    with pytest.raises(BlockLeakageError, match="no when matches"):
        nand.leakage_at({"A": 1, "B": 1, "Y": 0}, "u1")


def test_state_with_two_entries_fails(tmp_path):
    cells = dict(CELLS, t_inv=("A", {"Y": "!A"}, {"!A": 16, "A": 32, "A|!A": 48}))
    inverter = read(tmp_path, cells)["t_inv"]
    with pytest.raises(BlockLeakageError, match="2 whens match"):
        inverter.leakage_at({"A": 1, "Y": 0}, "u2")


def test_master_missing_from_the_liberty_fails(tmp_path):
    with pytest.raises(BlockLeakageError, match="no Liberty cell for t_nor2"):
        block_leakage.read_cells(write_liberty(tmp_path), {"t_inv", "t_nor2"})


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BlockLeakageError, match="not found"):
        block_leakage.read_cells(tmp_path / "absent.lib", {"t_inv"})


@pytest.mark.parametrize("garble, match", [
    (lambda text: text[:-3], "not closed"),
    (lambda text: text.replace('when : "A&B"', 'when : "A&C"'), "not a pin"),
    (lambda text: text.replace('when : "A&B"', 'when : "A&B)"'), "unexpected"),
    (lambda text: text.replace('when : "A&B"', 'when : "A&(B"'), "unclosed"),
    (lambda text: text.replace('when : "A&B"', 'when : "A&"'), "no operand"),
    (lambda text: text.replace('when : "A&B"', 'when : "A\'"'), "cannot read"),
    (lambda text: text.replace("value : 8;", "value : eight;"), "value 'eight'"),
    (lambda text: text.replace('when : "!A"; ', ""), "has no when"),
    (lambda text: text.replace('function : "!A"; ', ""), "has no function"),
    (lambda text: text.replace('pin ("B") { direction : "input"; }', 'pin ("B") { direction : "inout"; }'),
     "direction 'inout'"),
    (lambda text: text.replace("library (tiny) {", "library (tiny) {\n" + liberty_cell("t_inv", *CELLS["t_inv"])),
     "appears twice"),
    (lambda text: text.replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1nJ"'), "not understood"),
    (lambda text: text.replace('    leakage_power_unit : "1nW";\n', ""), "not understood"),
])
def test_garbled_liberty_fails(tmp_path, garble, match):
    path = tmp_path / "garbled.lib"
    path.write_text(garble(liberty()))
    with pytest.raises(BlockLeakageError, match=match):
        block_leakage.read_cells(path, set(CELLS))


def test_cell_without_leakage_fails(tmp_path):
    cells = dict(CELLS, t_inv=("A", {"Y": "!A"}, {}))
    with pytest.raises(BlockLeakageError, match="no leakage_power group"):
        read(tmp_path, cells)


# NETLIST STATE

def test_small_netlist_sums_the_entries_its_states_pick(tmp_path):
    # a = 3: n1 = 0, n2 = 1, y = 0 since b = 0
    total, by_master = tiny_leakage(tmp_path, {"a[0]": 1, "a[1]": 1, "b": 0})
    assert by_master == {"t_nand2": 8, "t_inv": 16, "t_ao21": 128}
    assert total == 152

    # a = 1: n1 = 1, n2 = 0, y = 0
    total, _ = tiny_leakage(tmp_path, {"a[0]": 1, "a[1]": 0, "b": 1})
    assert total == 4 + 32 + 128

    # a = 3, b = 1: y = 1
    total, _ = tiny_leakage(tmp_path, {"a[0]": 1, "a[1]": 1, "b": 1})
    assert total == 8 + 16 + 64


def test_net_levels_follow_assign_and_constants(tmp_path):
    design = netlist(tmp_path)
    known, states = block_leakage.settle(design, read(tmp_path), {"a[0]": 1, "a[1]": 1, "b": 1})
    assert (known["n1"], known["z"], known["y"]) == (0, 1, 1)
    assert states["u3"] == {"A1": 1, "A2": 1, "B1": 0, "X": 1}


def test_netlist_buses_and_ports(tmp_path):
    design = netlist(tmp_path)
    assert design.module == "tiny"
    assert design.inputs == ("a[0]", "a[1]", "b")
    assert design.outputs == ("y", "z")
    assert [item.name for item in design.instances] == ["u3", "u2", "u1"]


def test_unknown_master_in_netlist_fails(tmp_path):
    design = netlist(tmp_path, TINY.replace("t_inv u2", "t_buf u2"))
    with pytest.raises(BlockLeakageError, match="no Liberty cell for t_buf"):
        block_leakage.settle(design, read(tmp_path), {"a[0]": 0, "a[1]": 0, "b": 0})


@pytest.mark.parametrize("change, levels, match", [
    (("", ""), {"a[0]": 0, "b": 0}, "no level for input a\\[1\\]"),
    ((".A(n1)", ".A(n3)"), None, "n3, read by u2/A, is undriven"),
    ((".A(n1)", ".A(n2)"), None, "combinational loop"),
    (("assign z = n2", "assign n1 = b"), None, "driven by"),
    ((".A(n1)", ".A(n1), .C(b)"), None, "pin C, which t_inv does not have"),
    ((".A(n1)", ".A()"), None, "input A of u2 is not connected"),
])
def test_bad_netlist_state_fails(tmp_path, change, levels, match):
    design = netlist(tmp_path, TINY.replace(*change))
    levels = levels or {"a[0]": 0, "a[1]": 0, "b": 0}
    with pytest.raises(BlockLeakageError, match=match):
        block_leakage.settle(design, read(tmp_path), levels)


@pytest.mark.parametrize("change, match", [
    (("endmodule", ""), "0 modules"),
    (("wire n2;", "wire n2"), "cannot read the declaration"),
    ((".B(a[1])", ".B({a[1], b})"), "not understood"),
    (("t_inv u2", "t_inv u1"), "two instances named u1"),
    ((".A(n1)", ".A(n1), .A(b)"), "connects A twice"),
    (("endmodule", "module other (x);\nendmodule"), "a module begins inside module"),
])
def test_garbled_netlist_fails(tmp_path, change, match):
    with pytest.raises(BlockLeakageError, match=match):
        netlist(tmp_path, TINY.replace(*change))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockLeakageError, match="not found"):
        block_leakage.read_netlist(tmp_path / "6_final.v")


# BLOCKS

def test_lead_in_vectors_are_those_of_the_energy_run():
    pairs = block_energy.sequence(block_energy.SEED, block_energy.VECTORS)
    found = block_leakage.lead_in(block_energy.SEED, block_energy.VECTORS, block_energy.CHUNKS)
    parts = block_energy.chunks("we", pairs, block_energy.CHUNKS)
    assert found == [(part.first, part.pairs[0]) for part in parts]
    assert [index for index, _ in found] == [0, 64, 128, 192]
    assert all(pairs[index] == pair for index, pair in found)


def test_levels_of_a_pair():
    levels = block_leakage.input_levels((0x8001, 0x0002))
    assert (levels["a[0]"], levels["a[15]"], levels["a[1]"], levels["b[1]"], levels["b[0]"]) == (1, 1, 0, 1, 0)


def test_outputs_are_checked_against_the_comparator_in_both_orders():
    block_leakage.check_outputs({"gt": 1, "eq": 0, "lt": 0, "fill": 0}, (5, 3), "test")
    block_leakage.check_outputs({"gt": 0, "eq": 0, "lt": 1, "fill": 0}, (3, 5), "test")
    with pytest.raises(BlockLeakageError, match="gt is 1, expected 0, lt is 0, expected 1"):
        block_leakage.check_outputs({"gt": 1, "eq": 0, "lt": 0, "fill": 0}, (3, 5), "test")


# COMPARATOR FROM TINY CELLS
# A ripple comparator from the least significant bit up, so that main runs on
# a netlist whose outputs it can check.

def comparator(prefix):
    nand, inv = f"{prefix}nand2", "t_inv"
    lines = ["module comparator16 (eq, gt, lt, fill, a, b);", " output eq;", " output gt;", " output lt;",
             " output fill;", " input [15:0] a;", " input [15:0] b;"]
    count = itertools.count()

    def place(master, **pins):
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f" {master} u{next(count)} ({connections});")

    for bit in range(16):
        a, b = f"a[{bit}]", f"b[{bit}]"
        place(inv, A=a, Y=f"na{bit}")
        place(inv, A=b, Y=f"nb{bit}")
        place(nand, A=a, B=f"nb{bit}", Y=f"ng{bit}")
        place(nand, A=f"na{bit}", B=b, Y=f"nl{bit}")
        place(nand, A=f"ng{bit}", B=f"nl{bit}", Y=f"ne{bit}")
        place(inv, A=f"ne{bit}", Y=f"e{bit}")
        if bit == 0:
            place(inv, A="ng0", Y="g0")
            place(inv, A="nl0", Y="l0")
            place(inv, A="ne0", Y="q0")
            continue
        place(nand, A=f"e{bit}", B=f"g{bit - 1}", Y=f"kg{bit}")
        place(nand, A=f"ng{bit}", B=f"kg{bit}", Y=f"g{bit}")
        place(nand, A=f"e{bit}", B=f"l{bit - 1}", Y=f"kl{bit}")
        place(nand, A=f"nl{bit}", B=f"kl{bit}", Y=f"l{bit}")
        place(nand, A=f"e{bit}", B=f"q{bit - 1}", Y=f"nq{bit}")
        place(inv, A=f"nq{bit}", Y=f"q{bit}")
    place(nand, A="a[0]", B="b[0]", Y="fill")
    lines += [" assign gt = g15;", " assign lt = l15;", " assign eq = q15;", "endmodule"]
    return "\n".join(lines) + "\n"


COMMIT = "0123456789abcdef0123456789abcdef01234567"


@pytest.fixture
def blocks(tmp_path, monkeypatch):
    ours = dict(CELLS)
    ours["we_nand2"] = ours.pop("t_nand2")
    our_lib = write_liberty(tmp_path, {"we_nand2": ours["we_nand2"]}, name="ours.lib")
    flow = tmp_path / "flow"
    kit_lib = flow / tools.KIT_LIBERTY
    kit_lib.parent.mkdir(parents=True)
    write_liberty(kit_lib.parent, name=kit_lib.name)

    folders = {}
    for block, prefix in (("we", "we_"), ("kit", "t_")):
        folder = tmp_path / block
        folder.mkdir()
        (folder / block_leakage.NETLIST).write_text(comparator(prefix))
        (folder / "provenance.txt").write_text(f"commit {COMMIT}\nclean yes\n")
        folders[block] = folder
    monkeypatch.setattr(block_leakage, "BLOCKS", folders)
    monkeypatch.setattr(block_leakage, "OUR_LIB", our_lib)
    monkeypatch.setenv("FLOW_HOME", str(flow))
    return folders


def test_report_of_two_blocks(blocks, tmp_path, capsys):
    out = tmp_path / "leakage.md"
    block_leakage.main(["--out", str(out)])
    text = out.read_text()
    assert text == capsys.readouterr().out
    assert "| ours (we_) | commit 0123456 | 190 |" in text
    assert "| kit (sky130_fd_sc_hd) | we_nand2 |" not in text
    assert "| ours (we_) | we_nand2 | 124 |" in text
    rows = [line for line in text.splitlines() if line.startswith(("| 0 |", "| 64 |", "| 128 |", "| 192 |"))]
    assert len(rows) == 4
    for row in rows:
        ours, kit = row.split("|")[4:6]
        assert ours == kit


def test_wrong_block_output_fails(blocks):
    netlist_path = blocks["kit"] / block_leakage.NETLIST
    netlist_path.write_text(comparator("t_").replace("assign gt = g15", "assign gt = l15")
                            .replace("assign lt = l15", "assign lt = g15"))
    with pytest.raises(SystemExit, match="vector 0, a=0x5c8c b=0x7b00: gt is 1, expected 0"):
        block_leakage.main([])


def test_block_without_fill_fails(blocks):
    netlist_path = blocks["we"] / block_leakage.NETLIST
    netlist_path.write_text(comparator("we_").replace(" output fill;", "").replace(", fill, a, b)", ", a, b)"))
    with pytest.raises(SystemExit, match="vector 0, a=0x5c8c b=0x7b00: fill is None, expected 1"):
        block_leakage.main([])


def test_block_without_provenance_fails(blocks):
    (blocks["we"] / "provenance.txt").unlink()
    with pytest.raises(SystemExit, match="provenance.txt is missing"):
        block_leakage.main([])


def test_kit_liberty_without_flow_home_fails(blocks, monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(SystemExit, match="FLOW_HOME is not set"):
        block_leakage.main([])
