"""Tests of the training step times"""

import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.train import step_ends  # noqa: E402

HELD = (3, 40)


def row(time_ns, step, dly=32, trims=HELD):
    return {"time_ns": str(time_ns), "step": step, "trim_e": str(trims[0]), "trim_o": str(trims[1]),
            "held_e": str(HELD[0]), "held_o": str(HELD[1]), "dly_e": str(dly), "dly_o": str(dly)}


def trace(margin=True, recheck=True):
    """A whole training: sweep from 1000 ns, 50 ns a code, rechecks, two margin sweeps."""
    rows = [row(100, "scan"), row(150, "scan"), row(200, "measure"), row(260, "measure"), row(600, "watch")]
    rows += [row(1000 + 50 * code, "check", code) for code in range(64)]
    if recheck:
        rows += [row(4300, "check", 12), row(4350, "check", 40)]
    if margin:
        rows += [row(4400 + 50 * index, "check", 20 + index, (45, 2)) for index in range(12)]
        rows += [row(5000 + 50 * index, "check", 20 + index, (9, 46)) for index in range(12)]
    rows += [row(9300, "quiet"), row(9400, "measure"), row(9700, "measure"), row(9900, "align")]
    return rows


def test_each_step_ends_at_its_last_answer():
    ends = step_ends(trace())
    assert ends == {"scan": 150.0, "trim": 260.0, "watch": 600.0, "sweep": 4150.0, "recheck": 4350.0,
                    "margin": 5550.0, "quiet": 9300.0, "retrim": 9700.0, "align": 9900.0}


def test_rows_in_any_order_give_the_same_ends():
    rows = trace()
    expected = step_ends(rows)
    assert step_ends(list(reversed(rows))) == expected
    random.Random(7).shuffle(rows)
    assert step_ends(rows) == expected


def test_a_repeated_sweep_code_stays_in_the_sweep():
    rows = trace()
    rows.insert(20, row(1750 + 25, "check", 15))
    ends = step_ends(rows)
    assert ends["sweep"] == 4150.0 and ends["recheck"] == 4350.0


def test_no_second_measurement_ends_with_the_sweep():
    ends = step_ends(trace(recheck=False))
    assert ends["recheck"] == ends["sweep"] == 4150.0 and ends["margin"] == 5550.0


def test_a_trace_without_margin_sweeps_fails():
    with pytest.raises(ValueError, match="margin"):
        step_ends(trace(margin=False))


def test_a_sweep_missing_a_code_fails():
    rows = [r for r in trace() if not (r["step"] == "check" and r["dly_e"] == "30" and r["trim_e"] == "3")]
    with pytest.raises(ValueError, match="64 codes"):
        step_ends(rows)


@pytest.mark.parametrize("field, value", [("time_ns", "late"), ("dly_e", ""), ("held_o", None)])
def test_a_garbled_field_fails(field, value):
    rows = trace()
    rows[30][field] = value
    with pytest.raises(ValueError, match="garbled"):
        step_ends(rows)


def test_a_missing_field_or_unknown_step_fails():
    rows = trace()
    del rows[3]["trim_o"]
    with pytest.raises(ValueError, match="garbled"):
        step_ends(rows)
    rows = trace()
    rows[-1]["step"] = "?"
    with pytest.raises(ValueError, match="unknown"):
        step_ends(rows)
    with pytest.raises(ValueError):
        step_ends([])
