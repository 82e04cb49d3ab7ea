import shutil
from pathlib import Path

import pytest

from wimnpath import flow_bench
from wimnpath.flow_bench import ReportError

CASES = Path(__file__).parent / "cases"


def case(tmp_path, name):
    """A copy of a case folder, to edit one report of it."""
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWERS

def test_clean_run():
    values = flow_bench.figures(CASES / "flow_clean", CASES / "flow_clean")
    assert values["violations"] == 0
    assert values["worst_slack_ns"] == pytest.approx(0.2504)
    assert values["slow_setup_slack_ns"] == pytest.approx(47.7647)
    assert values["slow_hold_slack_ns"] == pytest.approx(0.8478)
    assert values["fast_setup_slack_ns"] == pytest.approx(49.3123)
    assert values["fast_hold_slack_ns"] == pytest.approx(0.2504)


def test_violations_add_up():
    values = flow_bench.figures(CASES / "flow_violations", CASES / "flow_violations")
    assert values["route_drc_markers"] == 3
    assert values["antenna_nets"] == 1
    assert values["drv_violations"] == 3
    assert values["violations"] == 7
    assert values["worst_slack_ns"] == pytest.approx(-0.0310)


@pytest.mark.parametrize("slow_hold, fast_hold", [(0.1, 0.3), (0.3, 0.1), (-0.2, 0.4), (0.4, -0.2)])
def test_worst_slack_in_either_order(tmp_path, slow_hold, fast_hold):
    folder = case(tmp_path, "flow_clean")
    edit(folder / "6_corner_slack.rpt", "slow hold 0.8478", f"slow hold {slow_hold}")
    edit(folder / "6_corner_slack.rpt", "fast hold 0.2504", f"fast hold {fast_hold}")
    assert flow_bench.figures(folder, folder)["worst_slack_ns"] == pytest.approx(min(slow_hold, fast_hold))


def test_worst_slack_can_be_setup(tmp_path):
    folder = case(tmp_path, "flow_clean")
    edit(folder / "6_corner_slack.rpt", "fast setup 49.3123", "fast setup 0.0500")
    assert flow_bench.figures(folder, folder)["worst_slack_ns"] == pytest.approx(0.05)


# REPORTS THAT MUST FAIL

@pytest.mark.parametrize("report", ["5_route_drc.rpt", "6_finish.rpt", "6_corner_slack.rpt", "6_final.sdc"])
def test_missing_report(tmp_path, report):
    folder = case(tmp_path, "flow_clean")
    (folder / report).unlink()
    with pytest.raises(ReportError, match=report):
        flow_bench.figures(folder, folder)


def test_missing_section(tmp_path):
    folder = case(tmp_path, "flow_clean")
    edit(folder / "6_finish.rpt", "finish max_cap_violation_count", "finish max_cap_violations")
    with pytest.raises(ReportError, match="max_cap_violation_count"):
        flow_bench.figures(folder, folder)


@pytest.mark.parametrize("report, old, new", [
    ("6_finish.rpt", "max slew violation count 0", "max slew violation count O"),
    ("6_finish.rpt", "max fanout violation count 0", "max fanout violation count 0 1"),
    ("6_corner_slack.rpt", "slow setup 47.7647", "slow setup 47.76.47"),
    ("6_corner_slack.rpt", "fast hold 0.2504", "fast hold nan"),
    ("6_corner_slack.rpt", "antenna_nets 0", "antenna_nets -1"),
    ("6_final.sdc", "-late 1.0500", "-late 1,05"),
])
def test_garbled_number(tmp_path, report, old, new):
    folder = case(tmp_path, "flow_clean")
    edit(folder / report, old, new)
    with pytest.raises(ReportError):
        flow_bench.figures(folder, folder)


def test_missing_corner(tmp_path):
    folder = case(tmp_path, "flow_clean")
    edit(folder / "6_corner_slack.rpt", "fast setup 49.3123\nfast hold 0.2504\n", "")
    with pytest.raises(ReportError, match="fast setup, fast hold"):
        flow_bench.figures(folder, folder)


def test_untimed_corner(tmp_path):
    folder = case(tmp_path, "flow_clean")
    edit(folder / "6_corner_slack.rpt", "slow hold 0.8478", "slow hold 1000000000000000019884624838656.0000")
    with pytest.raises(ReportError, match="no hold path"):
        flow_bench.figures(folder, folder)


def test_unparsed_drc_line(tmp_path):
    folder = case(tmp_path, "flow_violations")
    edit(folder / "5_route_drc.rpt", "violation type: Short", "1 violation: Short")
    with pytest.raises(ReportError, match="line 1"):
        flow_bench.figures(folder, folder)


def test_weaker_derate(tmp_path):
    folder = case(tmp_path, "flow_clean")
    edit(folder / "6_final.sdc", "-early 0.9500", "-early 0.9800")
    with pytest.raises(ReportError, match="early derate"):
        flow_bench.figures(folder, folder)


# COMMAND

def test_main_prints_figures(monkeypatch, capsys):
    monkeypatch.setattr(flow_bench, "REPORTS", CASES / "flow_clean")
    monkeypatch.setattr(flow_bench, "RESULTS", CASES / "flow_clean")
    assert flow_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["violations = 0", "worst_slack_ns = 0.2504"]


def test_main_fails_without_reports(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow_bench, "REPORTS", tmp_path)
    monkeypatch.setattr(flow_bench, "RESULTS", tmp_path)
    assert flow_bench.main() != 0
    assert capsys.readouterr().out.startswith("Error: flow bench")
