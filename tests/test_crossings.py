"""Crossed corners summary"""

import pytest

from benches import crossings
from benches.crossings import CrossingError

DELAY_LOG = """# command: python3 benches/crossings.py deck-delay --corner ff_low_hot
crossings: deck-delay at ff_low_hot in build/crossings/ff_low_hot/delay
step_max_ps = 5.12
step_min_ps = 1.04
range_ps = 201.5
delay_min_ps = 60.2
duty_shift_pct = 1.1
cpu_s = 98.0
crossing_exit = 0
crossing_cpu_s = 99.3
"""


def delay_log(**changes):
    text = DELAY_LOG
    for name, value in changes.items():
        text = text.replace(f"{name} = ", f"{name} = {value}\n# was ", 1)
    return text


# known answer

def test_log_figures_read():
    values = crossings.read_log(DELAY_LOG)
    assert values["step_max_ps"] == pytest.approx(5.12)
    assert values["range_ps"] == pytest.approx(201.5)
    assert values["crossing_cpu_s"] == pytest.approx(99.3)
    assert crossings.judge("delay", values) == []


def test_row_misses_named():
    values = crossings.read_log(delay_log(range_ps="150.0"))
    assert crossings.judge("delay", values) == ["target range: range_ps 150"]
    values = crossings.read_log(delay_log(range_ps="120.0"))
    assert crossings.judge("delay", values) == ["limit delay_range: range_ps 120", "target range: range_ps 120"]


def test_exact_count_rows():
    values = {"crossing_exit": 0, "ck2_edges_min": 7, "ck2_edges_max": 8, "runt_pulses": 0,
              "gate_segments_ok": 8, "word_errors": 0}
    assert crossings.judge("r1_gate", values) == ["target fewest ck2_rx edges: ck2_edges_min 7"]


def test_stretch_miss_is_no_failure():
    values = {"crossing_exit": 0, "errors": 0, "bits": 1_000_000, "ber_log10": -9.3}
    misses = crossings.judge("model", values)
    assert misses == ["stretch ber_estimate: ber_log10 -9.3"]
    assert not crossings.failing(misses)
    assert crossings.verdict(misses).startswith("pass, stretch")
    assert crossings.failing(misses + ["limit model_errors: errors 2"])


# worst in both orders

@pytest.mark.parametrize("entries", [[("a", 3.0), ("b", 1.0)], [("b", 1.0), ("a", 3.0)]])
def test_worst_of_a_lower_bound(entries):
    assert crossings.worst(entries, "min") == ("b", 1.0)


@pytest.mark.parametrize("entries", [[("a", 3.0), ("b", 1.0)], [("b", 1.0), ("a", 3.0)]])
def test_worst_of_an_upper_bound(entries):
    assert crossings.worst(entries, "max") == ("a", 3.0)


def test_worst_skips_missing_values():
    assert crossings.worst([("a", None), ("b", 2.0)], "min") == ("b", 2.0)
    with pytest.raises(CrossingError):
        crossings.worst([("a", None)], "max")


# garbled or short input fails

def test_garbled_figure_fails():
    with pytest.raises(CrossingError):
        crossings.read_log(delay_log(range_ps="2O1.5"))


def test_unfinished_run_fails():
    with pytest.raises(CrossingError):
        crossings.read_log(DELAY_LOG.replace("crossing_exit = 0\n", ""))


def test_failed_bench_is_no_pass():
    values = crossings.read_log(DELAY_LOG.replace("crossing_exit = 0", "crossing_exit = 1"))
    assert crossings.judge("delay", values) == ["bench exited 1"]


def test_missing_figure_fails():
    values = crossings.read_log(DELAY_LOG.replace("step_min_ps = 1.04\n", ""))
    assert crossings.judge("delay", values) == ["no step_min_ps"]


def test_missing_log_fails(tmp_path):
    (tmp_path / "ff_low_hot").mkdir()
    (tmp_path / "ff_low_hot" / "delay.log").write_text("step_max_ps = 5\n")
    results = crossings.collect(tmp_path, crossings=["ff_low_hot", "ss_high_cold"], benches=["delay"])
    assert results[("ff_low_hot", "delay")][1][0].startswith("cannot read")
    assert results[("ss_high_cold", "delay")][1] == ["no log, the bench did not run"]
    table = crossings.summary_table(results, crossings=["ff_low_hot", "ss_high_cold"], benches=["delay"])
    assert "pass" not in table
