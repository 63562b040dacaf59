import json
import re
import shutil
import time
from pathlib import Path

import pytest

from wellsized import block_energy, block_report, provenance
from conftest import stand_in_tool

ROOT = Path(__file__).resolve().parents[1]
COMPLETE = "\n".join(f"REPORT {name} 1.5" for name in block_report.FIGURES) + "\nREPORT END\n"
COMMIT = "5510020cbf40755f5fa7837c5577ff0c226d03a3"
METRIC = {key: metric for key, (_, _, metric) in block_report.ANTENNAS.items()}


# READING THE REPORT
def test_complete_report_is_read():
    figures = block_report.parse("openroad banner\n" + COMPLETE, "case")
    assert figures["power_uw"] == 1.5 and len(figures) == len(block_report.FIGURES)


def test_report_without_end_fails():
    with pytest.raises(block_report.ReportError, match="stopped early"):
        block_report.parse(COMPLETE.replace("REPORT END\n", ""), "case")


def test_report_missing_a_figure_fails():
    with pytest.raises(block_report.ReportError, match="worst_delay_ns"):
        block_report.parse(re.sub(r"REPORT worst_delay_ns .*\n", "", COMPLETE), "case")


def test_report_with_garbled_value_fails():
    with pytest.raises(block_report.ReportError, match="not a number"):
        block_report.parse(COMPLETE.replace("REPORT power_uw 1.5", "REPORT power_uw -nan(x)"), "case")


def test_report_with_unknown_figure_fails():
    with pytest.raises(block_report.ReportError, match="cannot read"):
        block_report.parse(COMPLETE + "REPORT slack_ns 0.2\n", "case")


@pytest.mark.parametrize("line", ["REPORT cells 168 cells", "REPORT cells", "REPORT  setup_slack_ns 1.0 ns"])
def test_garbled_report_line_fails(line):
    with pytest.raises(block_report.ReportError, match="cannot read"):
        block_report.parse(COMPLETE.replace("REPORT END", f"{line}\nREPORT END"), "case")


def test_figure_given_twice_fails():
    with pytest.raises(block_report.ReportError, match="cannot read 'REPORT power_uw 2.0'"):
        block_report.parse(COMPLETE.replace("REPORT END", "REPORT power_uw 2.0\nREPORT END"), "case")


def test_energy_from_power_by_hand():
    # 250 uW over 4 ns is 1 pJ.
    assert block_report.energy_fj(250.0, 4.0) == pytest.approx(1000.0)


def test_ratio_in_both_orders():
    ours = {key: 2.0 for _, key, _, _ in block_report.ROWS}
    kit = {key: 1.0 for _, key, _, _ in block_report.ROWS}
    assert "| 2.000 |" in block_report.table(ours, kit)
    assert "| 0.500 |" in block_report.table(kit, ours)


# SLACK FROM REPORT.TCL
@pytest.mark.parametrize("name", block_report.SLACKS)
def test_report_missing_a_slack_fails(name):
    with pytest.raises(block_report.ReportError, match=name):
        block_report.parse(re.sub(rf"REPORT {name} .*\n", "", COMPLETE), "case")


@pytest.mark.parametrize("name", block_report.SLACKS)
@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1.2.3", "MET"])
def test_report_with_garbled_slack_fails(name, value):
    with pytest.raises(block_report.ReportError, match=f"{name} is not a number"):
        block_report.parse(COMPLETE.replace(f"REPORT {name} 1.5", f"REPORT {name} {value}"), "case")


@pytest.mark.parametrize("name", block_report.SLACKS)
def test_negative_slack_is_a_figure(name):
    figures = block_report.parse(COMPLETE.replace(f"REPORT {name} 1.5", f"REPORT {name} -0.2500"), "case")
    assert figures[name] == -0.25


@pytest.mark.parametrize("name", block_report.SLACKS)
@pytest.mark.parametrize("sign", ["", "-"])
def test_unconstrained_slack_fails(name, sign):
    # OpenSTA's INF as report.tcl prints it in ns on a block without constraints
    infinite = f"{sign}1000000043329398908{'0' * 20}.0000"
    with pytest.raises(block_report.ReportError, match="no constrained path"):
        block_report.parse(COMPLETE.replace(f"REPORT {name} 1.5", f"REPORT {name} {infinite}"), "case")


@pytest.mark.parametrize("name", block_report.SLACKS)
def test_slack_just_below_infinity_is_read(name):
    figures = block_report.parse(COMPLETE.replace(f"REPORT {name} 1.5", f"REPORT {name} 9.99e29"), "case")
    assert figures[name] == 9.99e29
    with pytest.raises(block_report.ReportError, match="no constrained path"):
        block_report.parse(COMPLETE.replace(f"REPORT {name} 1.5", f"REPORT {name} 1e30"), "case")


# SLACK FROM REPORT_CHECKS
def checks_text(*slacks):
    """report_checks output of OpenROAD, one path per slack, as in the comparator's setup report."""
    paths = []
    for slack in slacks:
        state = "MET" if slack >= 0 else "VIOLATED"
        paths.append("Startpoint: a[15] (input port clocked by vclk)\n"
                     "Endpoint: gt (output port clocked by vclk)\n"
                     "Path Group: vclk\nPath Type: max\n\n"
                     "             4.0000   data required time\n"
                     "            -2.3527   data arrival time\n"
                     "-------------------------------------------------------------\n"
                     f"{slack:17.4f}   slack ({state})\n\n")
    return "".join(paths)


def write_checks(folder, setup=1.6473, hold=2.4564):
    (folder / "setup.rpt").write_text(checks_text(setup))
    (folder / "hold.rpt").write_text(checks_text(hold))


def test_checks_slack_is_read(tmp_path):
    (tmp_path / "setup.rpt").write_text(checks_text(1.6473))
    assert block_report.checks_slack(tmp_path / "setup.rpt") == 1.6473
    (tmp_path / "setup.rpt").write_text(checks_text(-0.0125))
    assert block_report.checks_slack(tmp_path / "setup.rpt") == -0.0125


@pytest.mark.parametrize("slacks", [(0.5, 0.2), (0.2, 0.5)])
def test_checks_slack_is_the_least_in_both_orders(tmp_path, slacks):
    (tmp_path / "setup.rpt").write_text(checks_text(*slacks))
    assert block_report.checks_slack(tmp_path / "setup.rpt") == 0.2


def test_missing_checks_fail(tmp_path):
    with pytest.raises(block_report.ReportError, match="setup.rpt is missing"):
        block_report.checks_slack(tmp_path / "setup.rpt")


@pytest.mark.parametrize("text", ["", "No paths found.\n"])
def test_checks_without_a_path_fail(tmp_path, text):
    (tmp_path / "hold.rpt").write_text(text)
    with pytest.raises(block_report.ReportError, match="no slack, so report_checks found no constrained path"):
        block_report.checks_slack(tmp_path / "hold.rpt")


@pytest.mark.parametrize("line", ["   INF   slack (MET)", "   1.2x   slack (MET)", "   1.6473   slack (MET) extra",
                                  "slack (MET)"])
def test_garbled_checks_slack_fails(tmp_path, line):
    (tmp_path / "setup.rpt").write_text(checks_text(1.0) + line + "\n")
    with pytest.raises(block_report.ReportError, match="cannot read"):
        block_report.checks_slack(tmp_path / "setup.rpt")


@pytest.mark.parametrize("name", block_report.SLACKS)
@pytest.mark.parametrize("offset", [0.0, 0.0001, -0.0001])
def test_readings_one_step_apart_agree(tmp_path, name, offset):
    write_checks(tmp_path)
    figures = {"setup_slack_ns": 1.6473, "hold_slack_ns": 2.4564}
    figures[name] = round(figures[name] + offset, 4)
    block_report.check_slacks(figures, tmp_path, "case")


@pytest.mark.parametrize("name", block_report.SLACKS)
@pytest.mark.parametrize("offset", [0.0002, -0.0002])
def test_readings_two_steps_apart_fail(tmp_path, name, offset):
    write_checks(tmp_path)
    figures = {"setup_slack_ns": 1.6473, "hold_slack_ns": 2.4564}
    figures[name] = round(figures[name] + offset, 4)
    with pytest.raises(block_report.ReportError, match=f"{name} is .* by sta::worst_slack but .* by report_checks"):
        block_report.check_slacks(figures, tmp_path, "case")


# ANTENNA COUNTS
ROUTED = {"detailedroute__route__wirelength": 1291,
          "detailedroute__antenna__violating__nets": 0,
          "detailedroute__antenna__violating__pins": 0}


def antenna_log(nets, pins):
    return ("[INFO DRT-0180] Post processing.\n"
            f"[INFO ANT-0002] Found {nets} net violations.\n"
            f"[INFO ANT-0001] Found {pins} pin violations.\n"
            "Design area 694 um^2 59% utilization.\n")


def metrics_folder(tmp_path, log=None, **metrics):
    path = tmp_path / block_report.METRICS
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(metrics))
    if log is None:
        log = antenna_log(metrics.get(METRIC["antenna_nets"], 0), metrics.get(METRIC["antenna_pins"], 0))
    (tmp_path / block_report.ROUTE_LOG).write_text(log)
    return tmp_path


def test_antenna_counts_are_read(tmp_path):
    folder = metrics_folder(tmp_path, **dict(ROUTED, detailedroute__antenna__violating__nets=2,
                                              detailedroute__antenna__violating__pins=3))
    assert block_report.antennas(folder) == {"antenna_nets": 2, "antenna_pins": 3}


def test_whole_float_antenna_count_is_read(tmp_path):
    folder = metrics_folder(tmp_path, log=antenna_log(0, 4), **dict(ROUTED, detailedroute__antenna__violating__pins=4.0))
    assert block_report.antennas(folder)["antenna_pins"] == 4


def test_last_check_antennas_counts(tmp_path):
    # With antenna repair on, the flow checks after every repair pass, and the last check stands.
    folder = metrics_folder(tmp_path, log=antenna_log(5, 7) + antenna_log(1, 2), **dict(
        ROUTED, detailedroute__antenna__violating__nets=1, detailedroute__antenna__violating__pins=2))
    assert block_report.antennas(folder) == {"antenna_nets": 1, "antenna_pins": 2}


def test_missing_route_log_fails(tmp_path):
    metrics_folder(tmp_path, **ROUTED)
    (tmp_path / block_report.ROUTE_LOG).unlink()
    with pytest.raises(block_report.ReportError, match="detailed route log .*5_2_route.log is missing"):
        block_report.antennas(tmp_path)


@pytest.mark.parametrize("code", ["ANT-0002", "ANT-0001"])
def test_route_log_without_antenna_check_fails(tmp_path, code):
    log = "".join(line + "\n" for line in antenna_log(0, 0).splitlines() if code not in line)
    folder = metrics_folder(tmp_path, log=log, **ROUTED)
    with pytest.raises(block_report.ReportError, match=f"no {code} line, so the flow's check_antennas"):
        block_report.antennas(folder)


@pytest.mark.parametrize("line", ["[INFO ANT-0002] Found no net violations.", "[INFO ANT-0001] Found 3 net violations.",
                                  "[WARNING ANT-0001] Found 3 pin violations.", "[INFO ANT-0002] Found -1 net violations."])
def test_garbled_antenna_line_fails(tmp_path, line):
    folder = metrics_folder(tmp_path, log=antenna_log(0, 0) + line + "\n", **ROUTED)
    with pytest.raises(block_report.ReportError, match="cannot read"):
        block_report.antennas(folder)


@pytest.mark.parametrize("key", ["antenna_nets", "antenna_pins"])
@pytest.mark.parametrize("logged, recorded", [(1, 0), (0, 1)])
def test_log_and_metrics_that_disagree_fail(tmp_path, key, logged, recorded):
    counts = {"nets": 0, "pins": 0}
    counts[key.split("_")[1]] = logged
    folder = metrics_folder(tmp_path, log=antenna_log(**counts), **dict(ROUTED, **{METRIC[key]: recorded}))
    with pytest.raises(block_report.ReportError, match="check_antennas printed .* but the route metrics hold"):
        block_report.antennas(folder)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(block_report.ReportError, match="5_2_route.json are missing"):
        block_report.metric_antennas(tmp_path)
    with pytest.raises(block_report.ReportError, match="5_2_route.json are missing"):
        block_report.wirelength(tmp_path)


@pytest.mark.parametrize("text", ["", "{\"detailedroute__antenna__violating__nets\": 0", "[0, 0]"])
def test_garbled_route_metrics_fail(tmp_path, text):
    metrics_folder(tmp_path, **ROUTED)
    (tmp_path / block_report.METRICS).write_text(text)
    with pytest.raises(block_report.ReportError, match="5_2_route.json (is not JSON|holds no metrics)"):
        block_report.antennas(tmp_path)


@pytest.mark.parametrize("metric", METRIC.values())
def test_missing_antenna_metric_fails(tmp_path, metric):
    folder = metrics_folder(tmp_path, log=antenna_log(0, 0),
                            **{key: value for key, value in ROUTED.items() if key != metric})
    with pytest.raises(block_report.ReportError, match=f"no {metric}, so the flow's check_antennas"):
        block_report.antennas(folder)


@pytest.mark.parametrize("metric", METRIC.values())
@pytest.mark.parametrize("value", [-1, 2.5, "3", None, True, float("nan"), float("inf"), [0]])
def test_antenna_metric_that_is_no_count_fails(tmp_path, metric, value):
    folder = metrics_folder(tmp_path, log=antenna_log(0, 0), **dict(ROUTED, **{metric: value}))
    with pytest.raises(block_report.ReportError, match=f"{metric} is .*, not a count"):
        block_report.antennas(folder)


@pytest.mark.parametrize("value", [0, -5, None, "1291"])
def test_wirelength_that_is_no_length_fails(tmp_path, value):
    folder = metrics_folder(tmp_path, **dict(ROUTED, detailedroute__route__wirelength=value))
    with pytest.raises(block_report.ReportError, match="no routed wirelength"):
        block_report.wirelength(folder)


def antenna_results(ours, kit):
    return {"we": {"antenna_nets": ours[0], "antenna_pins": ours[1]},
            "kit": {"antenna_nets": kit[0], "antenna_pins": kit[1]}}


def test_zero_antenna_count_says_so():
    assert block_report.antenna_lines(antenna_results((0, 0), (0, 0))) == [
        "The flow's check_antennas found no antenna violation in either block."]


@pytest.mark.parametrize("ours, kit, flagged", [((2, 3), (0, 0), "Our cells"), ((0, 0), (2, 3), "Kit cells"),
                                                 ((0, 1), (0, 0), "Our cells"), ((0, 0), (1, 0), "Kit cells")])
def test_non_zero_antenna_count_is_named(ours, kit, flagged):
    lines = block_report.antenna_lines(antenna_results(ours, kit))
    assert len(lines) == 1 and lines[0].startswith(f"{flagged}: the antenna count is not zero.")
    assert "drt_antennas.log" in lines[0] and "signoff/pending" in lines[0]


def test_antenna_and_slack_rows_have_no_ratio():
    ours = {key: 1.0 for _, key, _, _ in block_report.ROWS}
    kit = dict(ours, antenna_nets=0.0, antenna_pins=0.0, setup_slack_ns=0.0, hold_slack_ns=0.0)
    rows = {line.split(" | ")[0][2:]: line for line in block_report.table(ours, kit).splitlines()}
    for title in ("Antenna violations after detailed route, nets", "Worst setup slack at tt, own SDC (ns)",
                  "Worst hold slack at tt, own SDC (ns)"):
        assert rows[title].endswith("|  |")


# PERIOD AND ACTIVITY
def test_default_period_is_the_energy_runs():
    assert block_report.arguments([]).period == pytest.approx(block_energy.PERIOD / 1e-9)
    assert block_report.arguments([]).period == pytest.approx(4.0)


def test_default_period_follows_the_energy_run(monkeypatch):
    monkeypatch.setattr(block_energy, "PERIOD", 3e-9)
    assert block_report.arguments([]).period == pytest.approx(3.0)


@pytest.mark.parametrize("option, value, valid", [("--period", "0", False), ("--period", "1e-6", True),
                                                  ("--period", "-4", False), ("--period", "nan", False),
                                                  ("--activity", "-0.01", False), ("--activity", "0", True),
                                                  ("--activity", "inf", False), ("--activity", "half", False)])
def test_options_at_their_limits(capsys, option, value, valid):
    if valid:
        assert getattr(block_report.arguments([option, value]), option[2:]) == float(value)
        return
    with pytest.raises(SystemExit) as stopped:
        block_report.arguments([option, value])
    assert stopped.value.code == 2
    assert f"argument {option}: {value!r} is not" in capsys.readouterr().err


# RUNS ON A STAND-IN TOOL
FAKE_REPORT = "\n".join(f"echo REPORT {name} 2.5" for name in block_report.FIGURES) + "\necho REPORT END"
FAKE_CHECKS = "".join(f"printf '%s\\n' '{line}' >> \"$CHECKS_DIR/{file}\"\n"
                      for file in block_report.SLACKS.values() for line in checks_text(2.5).splitlines())


@pytest.fixture
def blocks(tmp_path, monkeypatch):
    """Two block folders that hold every file the report reads, and a report file in tmp_path."""
    for name in block_report.BLOCKS:
        folder = tmp_path / name
        folder.mkdir()
        for view in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            (folder / view).write_text("")
        (folder / provenance.FILE).write_text(f"commit {COMMIT}\nclean yes\n")
        metrics_folder(folder, **ROUTED)
        monkeypatch.setitem(block_report.BLOCKS, name, folder)
    monkeypatch.setattr(block_report, "REPORT_FILE", tmp_path / "report.md")
    return tmp_path


def fake_openroad(tmp_path, monkeypatch, body):
    stand_in_tool(tmp_path, monkeypatch, "openroad", body)


def test_report_on_stand_in_tool(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"echo \"$PERIOD\" >> {blocks}/periods\n{FAKE_CHECKS}{FAKE_REPORT}")
    assert block_report.main([]) == 0
    out = capsys.readouterr().out
    assert (blocks / "periods").read_text().split() == [str(block_energy.PERIOD / 1e-9)] * 2
    assert (blocks / "report.md").read_text() == out
    assert f"- Our cells: {blocks / 'we'}, built from commit 5510020, clean tree." in out
    assert f"- Kit cells: {blocks / 'kit'}, built from commit 5510020, clean tree." in out
    assert re.search(r"^- Report run from commit [0-9a-f]{7}", out, re.M)
    assert "| Worst setup slack at tt, own SDC (ns) | 2.500 | 2.500 |  |" in out
    assert "| Worst hold slack at tt, own SDC (ns) | 2.500 | 2.500 |  |" in out
    assert "| Antenna violations after detailed route, pins | 0 | 0 |  |" in out
    assert "| Energy per comparison from that power (fJ) | 10 | 10 | 1.000 |" in out
    assert "\n\nThe flow's check_antennas found no antenna violation in either block.\n\n" in out
    assert "was built from a tree with uncommitted changes" not in out


@pytest.mark.parametrize("name, title", [("we", "The block of our cells"), ("kit", "The kit block")])
def test_block_from_a_changed_tree_is_said_plainly(blocks, monkeypatch, capsys, name, title):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS}{FAKE_REPORT}")
    (blocks / name / provenance.FILE).write_text(f"commit {COMMIT}\nclean no\n")
    assert block_report.main([]) == 0
    out = capsys.readouterr().out
    assert "built from commit 5510020 with uncommitted changes." in out
    assert (f"\n\n{title} was built from a tree with uncommitted changes, so no commit reproduces its figures "
            "and they must not be quoted.\n\n") in out
    assert out.count("was built from a tree with uncommitted changes") == 1


def test_report_from_a_changed_tree_is_said_plainly(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS}{FAKE_REPORT}")
    monkeypatch.setattr(provenance, "current", lambda: provenance.Provenance(COMMIT, False))
    assert block_report.main([]) == 0
    out = capsys.readouterr().out
    assert "- Report run from commit 5510020 with uncommitted changes." in out
    assert "This report was run from a tree with uncommitted changes" in out
    assert "was built from a tree" not in out


def test_non_zero_antenna_count_is_printed(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS}{FAKE_REPORT}")
    metrics_folder(blocks / "kit", **dict(ROUTED, detailedroute__antenna__violating__nets=1,
                                          detailedroute__antenna__violating__pins=1))
    assert block_report.main([]) == 0
    out = capsys.readouterr().out
    assert "| Antenna violations after detailed route, nets | 0 | 1 |  |" in out
    assert "Kit cells: the antenna count is not zero. The flow's check_antennas found 1 nets and 1 pins" in out


def test_slack_readings_that_disagree_fail(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS.replace('2.5000', '2.4000', 1)}{FAKE_REPORT}")
    assert block_report.main([]) == 2
    assert capsys.readouterr().err == (f"block report: {blocks / 'we'}: setup_slack_ns is 2.5000 by "
                                       "sta::worst_slack but 2.4000 by report_checks\n")
    assert not (blocks / "report.md").exists()


def test_tool_that_writes_no_checks_fails(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, FAKE_REPORT)
    assert block_report.main([]) == 2
    assert re.fullmatch(r"block report: report_checks output \S+/setup.rpt is missing\n", capsys.readouterr().err)


@pytest.mark.parametrize("name", list(block_report.BLOCKS))
def test_block_without_provenance_fails(blocks, monkeypatch, capsys, name):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS}{FAKE_REPORT}")
    (blocks / "report.md").write_text("figures of an older run\n")
    (blocks / name / provenance.FILE).unlink()
    assert block_report.main([]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"block report: {blocks / name / provenance.FILE} is missing")
    assert not (blocks / "report.md").exists()


def test_garbled_provenance_fails(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS}{FAKE_REPORT}")
    (blocks / "kit" / provenance.FILE).write_text("commit 5510020\nclean yes\n")
    assert block_report.main([]) == 2
    assert "is not a commit" in capsys.readouterr().err


def test_report_tree_unknown_fails(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS}{FAKE_REPORT}")

    def unknown():
        raise provenance.ProvenanceError("git is not on PATH")
    monkeypatch.setattr(provenance, "current", unknown)
    assert block_report.main([]) == 2
    assert capsys.readouterr().err == "block report: cannot tell which tree runs the report: git is not on PATH\n"


def test_missing_antenna_section_fails_the_run(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS}{FAKE_REPORT}")
    (blocks / "kit" / block_report.ROUTE_LOG).write_text("[INFO DRT-0180] Post processing.\n")
    assert block_report.main([]) == 2
    assert "no ANT-0002 line" in capsys.readouterr().err
    assert not (blocks / "report.md").exists()


def running(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().split(") ")[1][0] != "Z"
    except FileNotFoundError:
        return False


def test_hang_is_stopped(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, "sleep 60")
    monkeypatch.setattr(block_report, "OPENROAD_TIMEOUT", 1)
    started = time.monotonic()
    assert block_report.main([]) == 2
    assert time.monotonic() - started < 30
    assert capsys.readouterr().err == (f"block report: openroad on {blocks / 'we'} did not finish within 1 s "
                                       "and was stopped\n")


def test_hang_stops_the_tools_children(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"sleep 60 >/dev/null 2>&1 &\necho $! > {blocks}/child\nwait")
    monkeypatch.setattr(block_report, "OPENROAD_TIMEOUT", 1)
    assert block_report.main([]) == 2
    assert "did not finish within 1 s" in capsys.readouterr().err
    child = int((blocks / "child").read_text())
    for _ in range(50):
        if not running(child):
            break
        time.sleep(0.1)
    assert not running(child)


def test_crash_fails(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, "echo REPORT cells 168\nkill -SEGV $$")
    assert block_report.main([]) == 2
    assert capsys.readouterr().err.startswith(
        f"block report: openroad on {blocks / 'we'} was killed by SIGSEGV:\nREPORT cells 168")


def test_tool_error_fails(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS}{FAKE_REPORT}\necho 'Error: report.tcl, 3 no such file' >&2\nexit 1")
    assert block_report.main([]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"block report: openroad on {blocks / 'we'} exited with 1:")
    assert "no such file" in err


def test_short_report_fails(blocks, monkeypatch, capsys):
    fake_openroad(blocks, monkeypatch, f"{FAKE_CHECKS}{FAKE_REPORT.replace('echo REPORT hold_slack_ns 2.5', '')}")
    assert block_report.main([]) == 2
    assert "missing ['hold_slack_ns']" in capsys.readouterr().err


def test_missing_tool_fails(blocks, monkeypatch, capsys):
    (blocks / "git").mkdir()
    (blocks / "git" / "git").symlink_to(shutil.which("git"))
    monkeypatch.setenv("PATH", str(blocks / "git"))
    assert block_report.main([]) == 2
    assert capsys.readouterr().err == "block report: openroad is not on PATH\n"
