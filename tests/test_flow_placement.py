"""Flow check after placement and the flow script's thread counts."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def place_report(paths, worst=None, periods=("ck2_tx period_min = 315.67 fmax = 3167.87",)):
    """A detailed-placement report with the given setup paths, each a library and a slack in ps."""
    worst = min(slack for _, slack in paths) if worst is None else worst
    rule = "=" * 74
    dash = "-" * 74
    lines = ["", rule, "detailed place report_worst_slack", dash, f"worst slack max {worst:.2f}", "",
             rule, "detailed place report_clock_min_period", dash, *periods, "",
             rule, "detailed place report_checks -path_delay max", dash]
    for number, (corner, slack) in enumerate(paths):
        verdict = "MET" if slack >= 0 else "VIOLATED"
        lines += [f"Startpoint: first{number}", f"Endpoint: second{number}", "Path Group: ck2_tx",
                  "Path Type: max", f"Corner: {corner}", "", f"{500 - slack:.2f}   data arrival time",
                  f"{slack:10.2f}   slack ({verdict})", ""]
    lines += [rule, "detailed place report_checks -unconstrained", dash, "", rule,
              "detailed place setup_violation_count", dash, "setup violation count 0", ""]
    return "\n".join(lines)


def write(tmp_path, text, name="3_detailed_place.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_clean_transmit_report():
    slack, corner = flow.placement_slack(CASES / "detailed_place.rpt")
    assert slack == pytest.approx(0.16636)
    assert corner == "slow"


def test_faulted_transmit_report():
    slack, corner = flow.placement_slack(CASES / "detailed_place_fault.rpt")
    assert slack == pytest.approx(-0.30047)
    assert corner == "slow"


@pytest.mark.parametrize("slack", [20.58, -83.25])
def test_known_slack_in_ns(tmp_path, slack):
    path = write(tmp_path, place_report([("slow", 275.96), ("slow", slack)]))
    assert flow.placement_slack(path) == (pytest.approx(slack * 1e-3), "slow")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_names_its_library(tmp_path, order):
    paths = [("slow", 20.58), ("fast", -3.10), ("slow", 100.61)][::order]
    slack, corner = flow.placement_slack(write(tmp_path, place_report(paths)))
    assert slack == pytest.approx(-0.0031)
    assert corner == "fast"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_line_against_paths_fails(tmp_path, order):
    paths = [("slow", 20.58), ("slow", 100.61)][::order]
    with pytest.raises(flow.FlowError, match="worst listed path"):
        flow.placement_slack(write(tmp_path, place_report(paths, worst=-20.58)))


def test_report_in_ns_fails(tmp_path):
    text = place_report([("slow", 0.17)], periods=("ck2_tx period_min = 0.32 fmax = 3167.87",))
    with pytest.raises(flow.FlowError, match="not in ps"):
        flow.placement_slack(write(tmp_path, text))


@pytest.mark.parametrize("garble, match", [
    (lambda text: text.replace("worst slack max 20.58", "worst slack max twenty"), "unparsed worst slack"),
    (lambda text: text.replace("worst slack max 20.58", "worst slack max 20.58\nworst slack max 20.58"),
     "unparsed worst slack"),
    (lambda text: text.replace("Corner: slow", "Corner slow"), "without a library"),
    (lambda text: text.replace("   slack (MET)", "   slack"), "without a slack"),
    (lambda text: text.replace("report_clock_min_period", "report_clocks"), "no section"),
    (lambda text: text.replace("period_min = 315.67 fmax = 3167.87", "period_min = 0.00 fmax = 0.00"),
     "no clock period"),
    (lambda text: text.replace("period_min = 315.67", "period_min = 315,67"), "convert"),
    (lambda text: text[:text.index("Startpoint: first1")], "worst listed path"),
    (lambda text: text.replace("report_checks -path_delay max\n" + "-" * 74, "report_checks -path_delay max"),
     "without a title"),
    (lambda text: "", "no section"),
])
def test_garbled_report_fails(tmp_path, garble, match):
    text = place_report([("slow", 275.96), ("slow", 20.58)])
    with pytest.raises(flow.FlowError, match=match):
        flow.placement_slack(write(tmp_path, garble(text)))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.placement_slack(tmp_path / "3_detailed_place.rpt")


def block_folders(work, block):
    reports = work / block / "reports" / "asap7" / block / "base"
    results = work / block / "results" / "asap7" / block / "base"
    reports.mkdir(parents=True)
    results.mkdir(parents=True)
    return reports, results


def test_flow_short_of_placement_fails(tmp_path):
    reports, _ = block_folders(tmp_path, "putik_tx")
    write(reports, place_report([("slow", 166.36)]))
    with pytest.raises(flow.FlowError, match="did not reach"):
        flow.placement_figures(tmp_path, "putik_tx")


def test_placement_figures(tmp_path):
    reports, results = block_folders(tmp_path, "putik_tx")
    write(reports, place_report([("slow", 166.36)]))
    (results / "3_place.odb").write_bytes(b"odb")
    assert flow.placement_figures(tmp_path, "putik_tx") == (pytest.approx(0.16636), "slow")


def fake_flow(monkeypatch, slack=None, error=None):
    """Stand in for the stock flow: lay out a placed block, or fail."""
    def run(work, blocks, target="all"):
        assert target == "place"
        if error:
            raise flow.FlowError(error)
        for block in blocks:
            reports, results = block_folders(work, block)
            if slack is not None:
                write(reports, place_report([("slow", slack)]))
            (results / "3_place.odb").write_bytes(b"odb")
    monkeypatch.setattr(flow, "run_flow", run)


@pytest.mark.parametrize("slack, code", [(166.36, 0), (-300.47, 1), (-0.01, 1)])
def test_check_on_slack(tmp_path, monkeypatch, capsys, slack, code):
    fake_flow(monkeypatch, slack=slack)
    assert flow.check_placement(tmp_path, ["putik_tx"], 0.0) == code
    output = capsys.readouterr().out
    assert f"tx_place_setup_slack_ns = {slack * 1e-3:.6g}" in output
    assert ("flow check failed" in output) == bool(code)


@pytest.mark.parametrize("slack, error", [(None, None), (166.36, "flow/run.sh exited with 2")])
def test_check_without_report_fails(tmp_path, monkeypatch, capsys, slack, error):
    fake_flow(monkeypatch, slack=slack, error=error)
    assert flow.check_placement(tmp_path, ["putik_tx"], 0.0) == 1
    assert "flow check failed" in capsys.readouterr().out


def run_script(tmp_path, cores, blocks=(), target=None, fail=""):
    """flow/run.sh on a stand-in flow that records each make call's block, threads and target."""
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    (home / "Makefile").write_text(
        "all grt place:\n"
        "\t@echo $(notdir $(basename $(DESIGN_CONFIG))) $(NUM_CORES) $@ >> $(CALLS)\n"
        f"\t@test $@ != '{fail}'\n")
    calls = tmp_path / "calls"
    calls.unlink(missing_ok=True)
    environment = dict(os.environ, FLOW_HOME=str(home), FLOW_WORK=str(tmp_path / "work"),
                       FLOW_CORES=str(cores), CALLS=str(calls))
    if target:
        environment["FLOW_TARGET"] = target
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), *blocks], env=environment,
                            capture_output=True, text=True)
    recorded = sorted(calls.read_text().splitlines()) if calls.exists() else []
    return result.returncode, recorded


def test_receive_router_takes_every_core(tmp_path):
    assert run_script(tmp_path, 8) == (0, ["putik_rx 2 grt", "putik_rx 8 all", "putik_tx 1 all", "putik_tx 1 grt"])


def test_three_cores_are_never_exceeded_before_routing(tmp_path):
    assert run_script(tmp_path, 3) == (0, ["putik_rx 2 grt", "putik_rx 3 all", "putik_tx 1 all", "putik_tx 1 grt"])


def test_one_core(tmp_path):
    assert run_script(tmp_path, 1) == (0, ["putik_rx 1 all", "putik_rx 1 grt", "putik_tx 1 all", "putik_tx 1 grt"])


def test_transmit_to_placement(tmp_path):
    assert run_script(tmp_path, 8, ["putik_tx"], target="place") == (0, ["putik_tx 1 place"])


def test_failed_stage_fails_the_script(tmp_path):
    code, calls = run_script(tmp_path, 8, fail="grt")
    assert code != 0
    assert calls == ["putik_rx 2 grt", "putik_tx 1 grt"]


def test_unknown_block_fails(tmp_path):
    assert run_script(tmp_path, 8, ["putik_ser"]) == (1, [])
