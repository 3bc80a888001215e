"""Drift bench measurement tests"""

import copy

import numpy as np
import pytest

from benches import drift
from model import params as model_params
from model.link import Codes, LinkModel, Table
from putik.measure import MeasureError

PS = 1e-12
CODES = Codes(trim_e=20, trim_o=20, dly_e=30, dly_o=30)


def bump(peak, step=0.5 * PS):
    """A pulse table with one rounded positive peak at `peak` and a negative lobe after it."""
    time = np.arange(400) * step
    volts = 0.1 * np.exp(-((time - peak) / (8 * PS)) ** 2) - 0.04 * np.exp(-((time - peak - 30 * PS) / (10 * PS)) ** 2)
    return {"start": 0.0, "step": step, "volts": volts.tolist()}


def quiet(params):
    return LinkModel(params, noise_mv=0.0)


# peak of a pulse table

def test_peak_time_finds_a_peak_between_samples():
    assert drift.peak_time(Table(bump(61.3 * PS))) / PS == pytest.approx(61.3, abs=0.05)
    assert drift.peak_time(Table(bump(40.0 * PS, step=1 * PS))) / PS == pytest.approx(40.0, abs=0.05)


def test_peak_time_refuses_garbled_tables():
    table = Table(bump(60 * PS))
    table.volts[10] = np.nan
    with pytest.raises(MeasureError):
        drift.peak_time(table)
    with pytest.raises(MeasureError):
        drift.peak_time(Table({"start": 0.0, "step": PS, "volts": [-0.1, -0.2, -0.1, -0.05]}))
    with pytest.raises(MeasureError):
        drift.peak_time(Table({"start": 0.0, "step": PS, "volts": [0.0, 0.01, 0.02, 0.03]}))


# sampling instant against the pulse peak

def test_a_later_clock_moves_both_instants_late():
    base = model_params.synthetic()
    late = copy.deepcopy(base)
    for edge in ("rise", "fall"):
        late["clock"][edge] += 20 * PS
    moves = drift.drift_figures(quiet(base), quiet(late), CODES)
    for name in ("even", "odd"):
        assert moves[name]["move"] / PS == pytest.approx(20.0, abs=0.01)
        assert moves[name]["run"] - moves[name]["train"] == pytest.approx(moves[name]["move"])


def test_a_later_pulse_moves_the_instants_early():
    base = model_params.synthetic()
    late = copy.deepcopy(base)
    for name in ("even", "odd"):
        late["pulse"][name]["start"] += 7 * PS
    moves = drift.drift_figures(quiet(base), quiet(late), CODES)
    assert moves["even"]["move"] / PS == pytest.approx(-7.0, abs=0.01)
    assert moves["odd"]["move"] / PS == pytest.approx(-7.0, abs=0.01)


def test_the_same_corner_does_not_move():
    base = model_params.synthetic()
    moves = drift.drift_figures(quiet(base), quiet(base), CODES)
    assert moves["even"]["move"] == 0.0 and moves["odd"]["move"] == 0.0


def test_instant_from_peak_known_answer():
    base = model_params.synthetic()
    link = quiet(base)
    tap = link.paths(CODES)["even"].main
    parity = "even" if tap % 2 == 0 else "odd"
    expected = (link.clock_edge("even", CODES) + link.centroid("even")
                - drift.peak_time(link.pulse[parity]) - tap * 125 * PS)
    assert drift.instant_from_peak(link, "even", CODES, tap) == pytest.approx(expected)
    assert abs(drift.instant_from_peak(link, "even", CODES, tap)) < 62.5 * PS


# worst move, in both orders

def test_worst_move_keeps_the_larger_size_and_its_sign():
    assert drift.worst_move({"even": 3e-12, "odd": -7e-12}) == ("odd", -7e-12)
    assert drift.worst_move({"even": -7e-12, "odd": 3e-12}) == ("even", -7e-12)
    assert drift.worst_move({"odd": 9e-12, "even": 2e-12}) == ("odd", 9e-12)


def test_worst_move_refuses_garbled_input():
    with pytest.raises(MeasureError):
        drift.worst_move({"even": 1e-12})
    with pytest.raises(MeasureError):
        drift.worst_move({"even": 1e-12, "odd": float("nan")})


# room and outcome

def test_line_room_counts_to_the_nearer_end():
    assert [drift.line_room(code) for code in (0, 1, 24, 40, 62, 63)] == [0, 1, 24, 23, 1, 0]


def test_line_room_refuses_codes_off_the_line():
    for code in (-1, 64, 2.5):
        with pytest.raises(MeasureError):
            drift.line_room(code)


def test_outcome_needs_no_errors_and_the_pulse_row():
    assert drift.outcome(0, 86.0)
    assert drift.outcome(0, 50.0)
    assert not drift.outcome(1, 86.0)
    assert not drift.outcome(0, 49.9)
    with pytest.raises(MeasureError):
        drift.outcome(0, float("nan"))


# replica ring periods

def ring_edges(periods):
    """Rising edges of a ring that runs each code's period through its hold."""
    edges, t = [], drift.RING_START + 0.3e-9
    for k, code in enumerate(drift.RING_CODES):
        end = drift.RING_START + (k + 1) * drift.RING_HOLD
        while t < end:
            edges.append(t)
            t += periods[code]
    return np.array(edges)


def test_ring_periods_known_answer():
    periods = {code: (500 + 7 * code) * PS for code in drift.RING_CODES}
    found = drift.ring_periods(ring_edges(periods))
    for code in drift.RING_CODES:
        assert found[code] / PS == pytest.approx(500 + 7 * code, abs=0.01)
    table = drift.ring_table(found)
    assert len(table) == 64
    assert table[39] / PS == pytest.approx(500 + 7 * 39, abs=0.01)


def test_ring_periods_refuse_a_stopped_or_garbled_ring():
    periods = {code: 520 * PS for code in drift.RING_CODES}
    edges = ring_edges(periods)
    with pytest.raises(MeasureError):
        drift.ring_periods(edges[edges < drift.RING_START + 3 * drift.RING_HOLD])
    garbled = edges.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError):
        drift.ring_periods(garbled)
    with pytest.raises(MeasureError):
        drift.ring_table({0: 500 * PS, 1: 507 * PS})


# blending two corners

def test_blend_ends_are_the_corners_and_the_middle_lies_between():
    from model.link import blended
    first = model_params.synthetic()
    second = copy.deepcopy(first)
    second["clock"]["rise"] += 30 * PS
    for name in ("even", "odd"):
        second["pulse"][name]["start"] += 10 * PS
    codes = CODES
    at = {f: quiet(blended(first, second, f)) for f in (0.0, 0.5, 1.0)}
    assert at[0.0].clock_edge("even", codes) == pytest.approx(quiet(first).clock_edge("even", codes))
    assert at[1.0].clock_edge("even", codes) == pytest.approx(quiet(second).clock_edge("even", codes))
    assert at[0.5].clock_edge("even", codes) / PS == pytest.approx(quiet(first).clock_edge("even", codes) / PS + 15)
    peaks = [drift.peak_time(at[f].pulse["even"]) / PS for f in (0.0, 0.5, 1.0)]
    assert peaks[1] - peaks[0] == pytest.approx(5, abs=0.3)
    assert peaks[2] - peaks[0] == pytest.approx(10, abs=0.3)
    with pytest.raises(ValueError):
        blended(first, second, 1.5)


def clock_entry(positive, negative, settled, startup):
    lobe = min(positive, negative)
    return {"peak_positive": positive, "peak_negative": negative, "lobe": lobe, "settled_share": settled,
            "startup_share": startup, "threshold": settled * lobe, "startup_threshold": startup * lobe}


@pytest.mark.parametrize("smaller_first, smaller_second", [("positive", "negative"), ("negative", "positive")])
def test_blend_keeps_the_clock_lobe_and_thresholds_consistent(smaller_first, smaller_second):
    from model.link import blended
    first = model_params.synthetic()
    second = copy.deepcopy(first)
    low, high = 0.200, 0.260
    first["clock"].update(clock_entry(*((low, high) if smaller_first == "positive" else (high, low)), 0.40, 0.50))
    second["clock"].update(clock_entry(*((low, high) if smaller_second == "positive" else (high, low)), 0.60, 0.70))
    middle = blended(first, second, 0.5)["clock"]
    print(f"blended clock: lobe {middle['lobe']:.4f}, thresholds {middle['threshold']:.4f} / "
          f"{middle['startup_threshold']:.4f}")

    # both peaks blend to 0.230, the smaller of them is the lobe, and the shares set the thresholds
    assert middle["peak_positive"] == pytest.approx(0.230) and middle["peak_negative"] == pytest.approx(0.230)
    assert middle["lobe"] == pytest.approx(0.230)
    assert middle["threshold"] == pytest.approx(0.50 * 0.230)
    assert middle["startup_threshold"] == pytest.approx(0.60 * 0.230)
    ends = [blended(first, second, f)["clock"] for f in (0.0, 1.0)]
    assert ends[0]["lobe"] == pytest.approx(low) and ends[1]["threshold"] == pytest.approx(0.60 * low)


def test_move_parts_add_up_to_the_move():
    base = model_params.synthetic()
    other = copy.deepcopy(base)
    other["clock"]["rise"] += 11 * PS
    other["buffer"]["ck_o"] -= 4 * PS
    other["delay"]["even"]["rise"] = [v + 6 * PS for v in other["delay"]["even"]["rise"]]
    for name in ("even", "odd"):
        other["pulse"][name]["start"] += 3 * PS
    first, second = quiet(base), quiet(other)
    moves = drift.drift_figures(first, second, CODES)
    for name in ("even", "odd"):
        split = drift.move_parts(first, second, CODES, name)
        assert sum(split.values()) == pytest.approx(moves[name]["move"], abs=1e-15)
        assert split["pulse"] / PS == pytest.approx(-3, abs=0.01)
    assert drift.move_parts(first, second, CODES, "even")["line"] / PS == pytest.approx(6)
    assert drift.move_parts(first, second, CODES, "even")["arrival"] / PS == pytest.approx(11)
    assert drift.move_parts(first, second, CODES, "odd")["buffer"] / PS == pytest.approx(-4)
