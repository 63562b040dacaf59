import re
from pathlib import Path

import pytest

from wellsized.checks import block_faults
from wellsized.checks.block_faults import FaultError
from wellsized.checks.masters import drawn_cells
from conftest import stand_in_tool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
CASE = CASES / "comparator2.v"
OUR_CELLS = ["_14_", "_15_", "_16_", "_17_", "_18_", "_19_", "_20_", "_21_", "_22_"]
DRAWN = {"we_nand2_1", "we_nor2_1", "we_aoi21_1", "we_oai21_1"}
SEVEN = DRAWN | {"we_aoi22_1", "we_oai22_1", "we_nand2_2"}


def instances(text):
    return {instance.name: instance for instance in block_faults.parse(text).instances}


def net(instance, pin):
    return instance.pins[pin][0]


# READING THE NETLIST
def test_parse_reads_ports_instances_and_nets():
    text = CASE.read_text()
    netlist = block_faults.parse(text)
    assert netlist.name == "comparator2"
    assert netlist.ports == ["eq", "gt", "lt", "a", "b"]
    assert len(netlist.instances) == 15
    found = {instance.name: instance for instance in netlist.instances}
    assert found["_20_"].master == "we_oai21_1"
    assert {pin: net(found["_20_"], pin) for pin in found["_20_"].pins} == \
        {"A1": "_6_", "A2": "_8_", "B1": "_5_", "Y": "gt"}
    assert net(found["_22_"], "Y") == "\\eq_n"
    assert found["TAP_0"].pins == {}
    for instance in netlist.instances:
        assert text[slice(*instance.master_span)] == instance.master
        for name, start, end in instance.pins.values():
            assert text[start:end] == name


@pytest.mark.parametrize("case, message", [
    ("truncated.v", "0 modules"),
    ("unreadable.v", "cannot read the statement"),
])
def test_unreadable_netlists_fail(case, message):
    with pytest.raises(FaultError, match=message):
        block_faults.parse((CASES / case).read_text())


@pytest.mark.parametrize("old, new, message", [
    (".Y(gt));", ".Y(gt), .Y(lt));", "connects Y twice"),
    ("we_oai21_1 _20_ (.A1(_6_),", "we_oai21_1 _20_ (_6_,", "not by name"),
    ("endmodule", "endmodule\nmodule other; endmodule", "2 modules"),
    (" wire _9_;", " wire _9_;\n we_nand2_1 _15_ (.A(a[0]), .B(b[0]), .Y(_9_));", "two instances named _15_"),
])
def test_malformed_instances_fail(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(FaultError, match=message):
        block_faults.parse(text.replace(old, new, 1))


# THE RULE
@pytest.mark.parametrize("master, drawn, partner", [
    ("we_nand2_1", DRAWN, "we_nor2_1"),
    ("we_nor2_1", DRAWN, "we_nand2_1"),
    ("we_aoi21_1", DRAWN, "we_oai21_1"),
    ("we_oai21_1", DRAWN, "we_aoi21_1"),
    ("we_aoi22_1", {"we_aoi22_1", "we_oai22_1"}, "we_oai22_1"),
    ("we_oai22_1", SEVEN, "we_aoi22_1"),
    ("we_aoi22_1", SEVEN - {"we_oai22_1"}, None),
    ("we_nand2_2", SEVEN, None),
    ("we_nand2_2", SEVEN | {"we_nor2_2"}, "we_nor2_2"),
    ("we_nor3_1", {"we_nand3_1", "we_nor3_1"}, "we_nand3_1"),
    ("we_nand3_1t", {"we_nand3_1t", "we_nor3_1t"}, "we_nor3_1t"),
    ("we_nand3_1", {"we_nand3_1", "we_nor3_1t"}, None),
    ("we_oai21_1", DRAWN - {"we_aoi21_1"}, None),
    ("we_aoi21_1", DRAWN - {"we_aoi21_1"}, None),
    ("we_aoi211_1", {"we_aoi211_1"}, None),
    ("sky130_fd_sc_hd__nand2_1", DRAWN, None),
])
def test_dual_only_where_both_are_drawn(master, drawn, partner):
    assert block_faults.dual(master, drawn) == partner


@pytest.mark.parametrize("cell, partner", [
    ("we_nand2_1", "we_nor2_1"), ("we_nor2_1", "we_nand2_1"), ("we_aoi21_1", "we_oai21_1"),
    ("we_oai21_1", "we_aoi21_1"), ("we_aoi22_1", "we_oai22_1"), ("we_oai22_1", "we_aoi22_1"),
    ("we_nand2_2", None),
])
def test_rule_of_each_drawn_cell(cell, partner):
    drawn = drawn_cells()
    assert cell in drawn
    assert block_faults.dual(cell, drawn) == partner


def test_plant_exchanges_first_then_swaps_each_of_our_instances():
    text = CASE.read_text()
    faults = block_faults.plant(text, DRAWN)
    assert [fault.name for fault in faults] == ["exchange:gt_lt"] + [f"swap:{name}" for name in OUR_CELLS]
    original = instances(text)
    for fault in faults[1:]:
        name = fault.name.split(":")[1]
        planted = instances(fault.text)
        partner = block_faults.dual(original[name].master, DRAWN)
        assert fault.change == f"{original[name].master} to {partner}"
        assert planted[name].master == partner
        assert planted[name].pins.keys() == original[name].pins.keys()
        assert {other: planted[other].master for other in planted if other != name} == \
            {other: original[other].master for other in original if other != name}


def test_cell_without_drawn_dual_is_inverted():
    drawn = DRAWN - {"we_aoi21_1"}
    faults = {fault.name: fault for fault in block_faults.plant(CASE.read_text(), drawn)}
    assert "invert:_20_" in faults and "invert:_21_" in faults
    assert "swap:_20_" not in faults and "swap:_14_" in faults
    planted = instances(faults["invert:_21_"].text)
    assert planted["_21_"].master == "we_aoi21_1"
    assert net(planted["_21_"], "Y") == "planted_y"
    assert planted["planted_inverter"].master == "sky130_fd_sc_hd__inv_1"
    assert net(planted["planted_inverter"], "A") == "planted_y"
    assert net(planted["planted_inverter"], "Y") == "lt"
    assert re.search(r"^ wire planted_y;\n we_aoi21_1 _21_", faults["invert:_21_"].text, re.M)
    assert faults["invert:_21_"].change == "we_aoi21_1 output inverted"


def double_drive_case():
    text = CASE.read_text().replace("we_nand2_1 _15_", "we_nand2_2 _15_", 1)
    assert "we_nand2_2 _15_" in text
    return text


def test_double_drive_nand2_is_inverted_and_the_rest_swapped():
    text = double_drive_case()
    faults = {fault.name: fault for fault in block_faults.plant(text, SEVEN)}
    assert list(faults) == ["exchange:gt_lt", "swap:_14_", "invert:_15_"] + \
        [f"swap:{name}" for name in OUR_CELLS[2:]]
    planted = instances(faults["invert:_15_"].text)
    assert planted["_15_"].master == "we_nand2_2"
    assert net(planted["_15_"], "Y") == "planted_y"
    assert net(planted["planted_inverter"], "A") == "planted_y"
    assert net(planted["planted_inverter"], "Y") == "_5_"
    assert faults["invert:_15_"].change == "we_nand2_2 output inverted"


def test_inverted_escaped_net_keeps_its_ending_space():
    netlist = block_faults.parse(CASE.read_text())
    found = {instance.name: instance for instance in netlist.instances}
    text = block_faults.inverted(CASE.read_text(), found["_22_"], "case")
    assert ".Y(\\eq_n ));" in text
    assert net(instances(text)["planted_inverter"], "Y") == "\\eq_n"


def test_inverting_a_cell_with_no_named_y_fails():
    found = instances(CASE.read_text())
    with pytest.raises(FaultError, match="TAP_0 has no named connection to Y"):
        block_faults.inverted(CASE.read_text(), found["TAP_0"], "case")


def test_taken_planted_name_is_refused():
    text = CASE.read_text().replace("_9_", "planted_y")
    with pytest.raises(FaultError, match="planted_y is taken"):
        block_faults.plant(text, DRAWN)


def test_exchange_swaps_the_nets_and_keeps_the_ports():
    text = CASE.read_text()
    exchanged = block_faults.plant(text, DRAWN)[0].text
    found = instances(exchanged)
    assert net(found["_20_"], "Y") == "lt"
    assert net(found["_21_"], "Y") == "gt"
    assert (net(found["_22_"], "A"), net(found["_22_"], "B")) == ("lt", "gt")
    assert block_faults.parse(exchanged).ports == ["eq", "gt", "lt", "a", "b"]
    assert " output gt;\n output lt;" in exchanged


@pytest.mark.parametrize("old, new, message", [
    ("lt", "less", "no port lt"),
    ("gt", "more", "no port gt"),
])
def test_exchange_without_gt_or_lt_fails(old, new, message):
    text = re.sub(rf"\b{old}\b", new, CASE.read_text())
    with pytest.raises(FaultError, match=message):
        block_faults.plant(text, DRAWN)


def test_exchange_with_gt_on_no_cell_fails():
    text = CASE.read_text().replace(".Y(gt));", ".Y(_9_));").replace(".A(gt),", ".A(_9_),")
    with pytest.raises(FaultError, match="connects both gt and lt"):
        block_faults.plant(text, DRAWN)


# PENDING ROWS
def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# Open items\ncell:we_nand3_1  not drawn yet\n\n"
                    "# BLOCK FAULTS THAT THE TESTBENCH PASSES\n" + "".join(row + "\n" for row in rows))
    return path


def result(name, passed):
    return block_faults.Result(block_faults.Fault(name, "change", ""), passed, 100, 0 if passed else 3)


def test_listed_miss_passes(tmp_path):
    path = pending(tmp_path, "blockfault:swap:_16_  changes no output: a Yosys miter proves the copy equal")
    rows, garbled = block_faults.read_pending(path)
    assert garbled == []
    assert rows == {"swap:_16_": (5, "changes no output: a Yosys miter proves the copy equal")}
    results = [result("exchange:gt_lt", False), result("swap:_16_", True), result("swap:_17_", False)]
    assert block_faults.unmatched(results, rows, path) == []


@pytest.mark.parametrize("row", [
    "blockfault:swap:_16_",
    "blockfault:_16_  no kind of fault",
    "blockfault:swap:_16_:",
    "blockfault swap:_16_  no colon",
    "blockfault:flip:_16_  unknown rule",
    "blockfault:exchange:eq_lt  not the exchange of the rule",
])
def test_garbled_row_fails(tmp_path, row):
    rows, garbled = block_faults.read_pending(pending(tmp_path, row))
    assert len(garbled) == 1 and "cannot read the row" in garbled[0]


def test_duplicated_row_fails(tmp_path):
    rows, garbled = block_faults.read_pending(pending(
        tmp_path, "blockfault:swap:_16_  first reason", "blockfault:swap:_16_  second reason"))
    assert len(garbled) == 1 and "listed twice" in garbled[0]


def test_unlisted_miss_fails(tmp_path):
    path = pending(tmp_path)
    rows, _ = block_faults.read_pending(path)
    problems = block_faults.unmatched([result("swap:_16_", True)], rows, path)
    assert len(problems) == 1 and "swap:_16_ passes the testbench and has no row" in problems[0]


def test_row_of_a_caught_fault_is_stale(tmp_path):
    path = pending(tmp_path, "blockfault:swap:_16_  changes no output")
    rows, _ = block_faults.read_pending(path)
    problems = block_faults.unmatched([result("swap:_16_", False)], rows, path)
    assert len(problems) == 1 and "fails the testbench now" in problems[0]


def test_row_of_no_fault_is_stale(tmp_path):
    path = pending(tmp_path, "blockfault:swap:_99_  changes no output")
    rows, _ = block_faults.read_pending(path)
    problems = block_faults.unmatched([result("swap:_16_", False)], rows, path)
    assert len(problems) == 1 and "names no fault of this netlist" in problems[0]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FaultError, match="missing"):
        block_faults.read_pending(tmp_path / "pending")


def test_project_pending_list_reads_cleanly():
    _, garbled = block_faults.read_pending(ROOT / "signoff" / "pending")
    assert garbled == []


# MITER
def test_miter_proves_an_unchanged_copy_equal(tmp_path):
    assert block_faults.miter(CASE, CASE, "comparator2", tmp_path) is None


def test_miter_gives_inputs_where_a_swap_changes_an_output(tmp_path):
    planted = tmp_path / "planted.v"
    planted.write_text({fault.name: fault for fault in block_faults.plant(CASE.read_text(), DRAWN)}
                       ["swap:_14_"].text)
    found = block_faults.miter(CASE, planted, "comparator2", tmp_path)
    assert set(found) == {"a", "b"}
    assert all(re.fullmatch(r"[01]{2}", bits) for bits in found.values())


def test_miter_reads_the_inverted_escaped_net(tmp_path):
    found = {instance.name: instance for instance in block_faults.parse(CASE.read_text()).instances}
    planted = tmp_path / "planted.v"
    planted.write_text(block_faults.inverted(CASE.read_text(), found["_22_"], "case"))
    assert block_faults.miter(CASE, planted, "comparator2", tmp_path) is not None


def test_miter_finds_the_inverted_double_drive_nand2(tmp_path):
    original = tmp_path / "comparator2.v"
    original.write_text(double_drive_case())
    planted = tmp_path / "planted.v"
    planted.write_text({fault.name: fault for fault in block_faults.plant(original.read_text(), SEVEN)}
                       ["invert:_15_"].text)
    assert block_faults.miter(original, original, "comparator2", tmp_path) is None
    found = block_faults.miter(original, planted, "comparator2", tmp_path)
    assert set(found) == {"a", "b"}


@pytest.mark.parametrize("counterexample, words", [
    (None, "changes no output: a Yosys miter proves the copy equal to the routed netlist"),
    ({"a": "0010010111110011", "b": "0010010111110001"},
     "changes an output on a=16'h25f3 b=16'h25f1 (Yosys miter), a vector the testbench lacks"),
    ({"a": "0000000000010000", "b": "0000000000000001"},
     "changes an output on a=16'h0010 b=16'h0001 (Yosys miter), a vector the testbench lacks"),
    ({"a": "101", "b": "1x0"}, "changes an output on a=3'h5 b=3'b1x0 (Yosys miter), a vector the testbench lacks"),
])
def test_described(counterexample, words):
    assert block_faults.described(counterexample) == words


# STAND-IN YOSYS
YOSYS = {
    "silent": "#!/bin/sh\necho 'End of script.'\nexit 0\n",
    "failing": "#!/bin/sh\necho 'ERROR: no such cell'\nexit 1\n",
    "hang": "#!/bin/sh\nsleep 60\n",
    "crash": "#!/bin/sh\nulimit -c 0\nkill -SEGV $$\n",
    "model without inputs": "#!/bin/sh\n"
                            "echo 'SAT proof finished - model found: FAIL!' > \"$3\"\nexit 0\n",
}


@pytest.mark.parametrize("behaviour, message", [
    ("silent", "gave no verdict"),
    ("failing", "yosys failed"),
    ("hang", "yosys hung"),
    ("crash", "yosys crashed: killed by SIGSEGV"),
    ("model without inputs", "printed no inputs"),
])
def test_stand_in_yosys_fails(tmp_path, monkeypatch, behaviour, message):
    stand_in_tool(tmp_path, monkeypatch, "yosys", YOSYS[behaviour])
    monkeypatch.setattr(block_faults, "MITER_TIMEOUT", 1)
    with pytest.raises(FaultError, match=message):
        block_faults.miter(CASE, CASE, "comparator2", tmp_path)


def test_miter_without_kit_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_without_platforms"))
    with pytest.raises(FaultError, match="kit Liberty .* is missing"):
        block_faults.miter(CASE, CASE, "comparator2", tmp_path)


# RUN FOLDER
def test_run_folder_is_made_and_marked(tmp_path):
    out = block_faults.prepared(tmp_path / "faults")
    assert (out / block_faults.MARKER).is_file()


def test_own_run_folder_is_emptied(tmp_path):
    out = block_faults.prepared(tmp_path / "faults")
    (out / "swap-_14_").mkdir()
    block_faults.prepared(out)
    assert [path.name for path in out.iterdir()] == [block_faults.MARKER]


def test_foreign_run_folder_is_refused(tmp_path):
    (tmp_path / "notes.md").write_text("kept\n")
    with pytest.raises(FaultError, match="did not write"):
        block_faults.prepared(tmp_path)
    assert (tmp_path / "notes.md").is_file()


def test_run_folder_that_is_a_file_is_refused(tmp_path):
    (tmp_path / "faults").write_text("")
    with pytest.raises(FaultError, match="is a file"):
        block_faults.prepared(tmp_path / "faults")


def test_faults_that_share_a_folder_name_are_refused(tmp_path):
    faults = [block_faults.Fault("swap:u/1", "change", ""), block_faults.Fault("swap:u_1", "change", "")]
    assert block_faults.folder_name("swap:u/1") == "swap-u_1"
    with pytest.raises(FaultError, match="share a run folder"):
        block_faults.run_faults(faults, tmp_path, 1)


# COMMAND LINE
@pytest.fixture
def stand_in_bench(monkeypatch):
    """The testbench replaced by one that passes the unplanted copy and the folders named in misses."""
    misses = set()

    def bench(folder):
        return folder.name == "unplanted" or folder.name in misses, 100, 0 if folder.name in misses else 7

    monkeypatch.setattr(block_faults, "bench", bench)
    return misses


def arguments(tmp_path, path, *extra):
    return ["--netlist", str(CASE), "--pending", str(path), "--out", str(tmp_path / "faults"), *extra]


def test_command_passes_with_the_miss_listed(tmp_path, stand_in_bench, capsys):
    stand_in_bench.add("swap-_14_")
    path = pending(tmp_path, "blockfault:swap:_14_  changes an output, a vector the testbench lacks")
    assert block_faults.main(arguments(tmp_path, path, "--jobs", "3")) == 0
    output = capsys.readouterr().out
    assert "caught 9 of 10 planted faults" in output
    assert "miss swap:_14_ (we_nor2_1 to we_nand2_1), listed: changes an output on a=2'h" in output
    report = (tmp_path / "faults" / "report.md").read_text()
    assert "The testbench failed 9 of 10 copies" in report
    assert "The netlist was built from a tree that it does not record, and the testbench and the rule ran " \
        "from commit " in report
    assert "| `swap:_14_` | we_nor2_1 to we_nand2_1 | miss, passes 100 vectors |" in report
    assert "| `swap:_15_` | we_nand2_1 to we_nor2_1 | caught on 7 of 100 vectors |" in report
    assert (tmp_path / "faults" / "swap-_14_" / "miter.log").is_file()


def test_command_names_the_build_of_the_netlist(tmp_path, stand_in_bench):
    folder = tmp_path / "block"
    folder.mkdir()
    (folder / "6_final.v").write_text(CASE.read_text())
    (folder / "provenance.txt").write_text(f"commit {'5510020' + '0' * 33}\nclean yes\n")
    code = block_faults.main(["--netlist", str(folder / "6_final.v"), "--pending", str(pending(tmp_path)),
                              "--out", str(tmp_path / "faults")])
    assert code == 0
    assert "The netlist was built from commit 5510020, and" in (tmp_path / "faults" / "report.md").read_text()


def test_command_fails_on_garbled_provenance(tmp_path, stand_in_bench, capsys):
    folder = tmp_path / "block"
    folder.mkdir()
    (folder / "6_final.v").write_text(CASE.read_text())
    (folder / "provenance.txt").write_text("commit 5510020\nclean yes\n")
    code = block_faults.main(["--netlist", str(folder / "6_final.v"), "--pending", str(pending(tmp_path)),
                              "--out", str(tmp_path / "faults")])
    assert code == 2
    assert "is not a commit" in capsys.readouterr().err


def test_command_fails_on_an_unlisted_miss(tmp_path, stand_in_bench, capsys):
    stand_in_bench.add("swap-_14_")
    assert block_faults.main(arguments(tmp_path, pending(tmp_path))) == 1
    assert "add to" in capsys.readouterr().err
    assert "## Pending list" in (tmp_path / "faults" / "report.md").read_text()


def test_command_fails_on_a_stale_row(tmp_path, stand_in_bench, capsys):
    path = pending(tmp_path, "blockfault:swap:_14_  changes no output")
    assert block_faults.main(arguments(tmp_path, path)) == 1
    assert "fails the testbench now" in capsys.readouterr().err


def test_command_fails_on_a_garbled_row(tmp_path, stand_in_bench, capsys):
    assert block_faults.main(arguments(tmp_path, pending(tmp_path, "blockfault:swap:_14_"))) == 1
    assert "cannot read the row" in capsys.readouterr().err


def test_command_fails_when_the_unplanted_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(block_faults, "bench", lambda folder: (False, 100, 1))
    assert block_faults.main(arguments(tmp_path, pending(tmp_path))) == 1
    assert "the unplanted netlist" in capsys.readouterr().err


def test_command_fails_without_the_netlist(tmp_path, capsys):
    code = block_faults.main(["--netlist", str(tmp_path / "6_final.v"), "--pending", str(pending(tmp_path)),
                              "--out", str(tmp_path / "faults")])
    assert code == 2
    assert "6_final.v is missing" in capsys.readouterr().err


def test_command_fails_without_the_pending_list(tmp_path, capsys):
    assert block_faults.main(arguments(tmp_path, tmp_path / "pending")) == 2
    assert "pending list" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, message", [("0", "need at least 1"), ("-1", "need at least 1"), ("two", "is not a whole number")])
def test_jobs_must_be_a_positive_whole_number(tmp_path, capsys, jobs, message):
    with pytest.raises(SystemExit) as stop:
        block_faults.main(arguments(tmp_path, pending(tmp_path), "--jobs", jobs))
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_testbench_error_stops_the_run(tmp_path, monkeypatch, capsys):
    def bench(folder):
        if folder.name == "swap-_16_":
            raise block_faults.block_tb.TestbenchError("vvp hung: no exit after 1 s, so it was stopped")
        return folder.name == "unplanted", 100, 0
    monkeypatch.setattr(block_faults, "bench", bench)
    assert block_faults.main(arguments(tmp_path, pending(tmp_path))) == 2
    assert "vvp hung" in capsys.readouterr().err
