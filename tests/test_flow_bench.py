"""Flow bench readers on hand-written reports."""

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def block_tree(root, block, slack_case="corner_slack.rpt"):
    """Lay out one block's reports and logs as the stock flow does."""
    reports = root / block / "reports" / "asap7" / block / "base"
    logs = root / block / "logs" / "asap7" / block / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / slack_case, reports / "6_corner_slack.rpt")
    for name in ["5_2_route.log", "5_2_route.json", "6_report.json"]:
        shutil.copy(CASES / name, logs / name)
    return reports, logs


def test_slack_in_ps_is_read_in_ns():
    slack = flow.corner_slack(CASES / "corner_slack.rpt")
    assert slack["slow", "setup"] == pytest.approx(0.14516)
    assert slack["slow", "hold"] == pytest.approx(0.05401)
    assert slack["fast", "setup"] == pytest.approx(0.29172)
    assert slack["fast", "hold"] == pytest.approx(0.02476)


def test_slack_in_ns_keeps_its_sign():
    slack = flow.corner_slack(CASES / "corner_slack_ns.rpt")
    assert slack["slow", "setup"] == pytest.approx(-0.03)
    assert slack["fast", "hold"] == pytest.approx(0.02)


@pytest.mark.parametrize("case", ["corner_slack_garbled.rpt", "corner_slack_short.rpt", "no_such_report.rpt"])
def test_bad_slack_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(CASES / case)


def test_repeated_slack_line_fails(tmp_path):
    report = tmp_path / "6_corner_slack.rpt"
    report.write_text((CASES / "corner_slack.rpt").read_text() + "slow setup 1.00 ps\n")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(report)


def test_route_violations_are_the_last_count():
    assert flow.route_violations(CASES) == 3


def test_route_count_against_metrics_fails(tmp_path):
    shutil.copy(CASES / "5_2_route.log", tmp_path)
    data = json.loads((CASES / "5_2_route.json").read_text())
    data["detailedroute__route__drc_errors"] = 0
    (tmp_path / "5_2_route.json").write_text(json.dumps(data))
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_router_log_without_count_fails(tmp_path):
    shutil.copy(CASES / "5_2_route.json", tmp_path)
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    (tmp_path / "6_report.json").write_text("{finish")
    with pytest.raises(flow.FlowError):
        flow.metric(tmp_path / "6_report.json", "finish__design__instance__count__stdcell")


def test_block_figures(tmp_path):
    block_tree(tmp_path, "putik_tx")
    figures = flow.block_figures(tmp_path, "putik_tx")
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.14516)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.02476)
    assert figures["route_violations"] == 3
    assert figures["cells"] == 584
    assert figures["area_um2"] == pytest.approx(68.2344)


def test_block_without_reports_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.block_figures(tmp_path, "putik_rx")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_takes_least_slack_and_adds_violations(order):
    blocks = {
        "a": {"setup_slack_slow_ns": 0.145, "hold_slack_slow_ns": 0.054, "setup_slack_fast_ns": 0.292,
              "hold_slack_fast_ns": 0.025, "route_violations": 0},
        "b": {"setup_slack_slow_ns": -0.030, "hold_slack_slow_ns": 0.080, "setup_slack_fast_ns": 0.110,
              "hold_slack_fast_ns": 0.012, "route_violations": 2},
    }
    figures = flow.worst({name: blocks[name] for name in order})
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.030)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.054)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.110)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.012)
    assert figures["route_violations"] == 2


def test_misses_name_each_failing_row():
    figures = {"setup_slack_slow_ns": -0.323, "hold_slack_slow_ns": 0.0, "setup_slack_fast_ns": 0.137,
               "hold_slack_fast_ns": 0.025, "route_violations": 0}
    print(flow.misses(figures))
    assert flow.misses(figures) == ["setup_slack_slow_ns -0.32300 ns"]
    assert flow.misses(dict(figures, setup_slack_slow_ns=0.007)) == []
    assert flow.misses(dict(figures, hold_slack_fast_ns=-0.001, route_violations=2)) == [
        "hold_slack_fast_ns -0.00100 ns", "setup_slack_slow_ns -0.32300 ns", "route_violations 2"]


def test_misses_without_a_figure_fail():
    with pytest.raises(KeyError):
        flow.misses({"setup_slack_slow_ns": 0.1})
