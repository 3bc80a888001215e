"""Delay line measurement on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import delay_post  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
WINDOW = 750e-12
EDGE = 10e-12
STEP = 1e-12


def edge_wave(time, edges, start_high=False):
    """Trapezoid clock with its 50 % crossings at the given edge times."""
    knots_t, knots_v = [time[0]], [VDD if start_high else 0.0]
    level = start_high
    for t in edges:
        knots_t += [t - EDGE / 2, t + EDGE / 2]
        knots_v += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    knots_t.append(time[-1])
    knots_v.append(knots_v[-1])
    return np.interp(time, knots_t, knots_v)


def write_case(path, rise_ps, fall_ps, codes=64, invert=False):
    """Write a wrdata-style file for a line with the given delays per code, in ps."""
    time = np.arange(0, 10e-12 + codes * WINDOW + 400e-12, STEP)
    code = np.clip(np.floor((time - 10e-12) / WINDOW), 0, codes - 1)
    in_edges, out_edges = [], []
    t = 120e-12
    rising = True
    while t < time[-1] - 450e-12:
        c = int(np.clip(np.floor((t - 10e-12) / WINDOW), 0, codes - 1))
        delay = (rise_ps if rising else fall_ps)[c] * 1e-12
        in_edges.append(t)
        out_edges.append(t + delay)
        t += PERIOD / 2
        rising = not rising
    ck_in = edge_wave(time, in_edges)
    ck_out = edge_wave(time, out_edges, start_high=invert)
    supply = np.full_like(time, VDD)
    rows = np.column_stack([time, supply, ck_in, ck_out, code])
    header = "time v(vdd_rxck) v(ck_in) v(ck_out) code"
    np.savetxt(path, rows, header=header, comments=" ", fmt="%.8e")
    return path


def run_figures(path):
    data = delay_post.read_data(path)
    rise, fall, period = delay_post.delays(data)
    return delay_post.figures(rise, fall, period)


def linear(base, slope):
    return np.array([base + slope * c for c in range(64)])


def test_known_delay_per_code(tmp_path):
    print("known delays: 100 ps + 3 ps per code on both edges, fall 2 ps later")
    path = write_case(tmp_path / "delay.data", linear(100, 3), linear(102, 3))
    fig = run_figures(path)
    assert fig["step_max_ps"] == pytest.approx(3, abs=0.05)
    assert fig["step_min_ps"] == pytest.approx(3, abs=0.05)
    assert fig["range_ps"] == pytest.approx(189, abs=0.1)
    assert fig["delay_min_ps"] == pytest.approx(100, abs=0.1)
    assert fig["duty_shift_pct"] == pytest.approx(0.8, abs=0.05)


def test_edges_are_not_swapped(tmp_path):
    print("rise and fall edges with different slopes and offsets")
    path = write_case(tmp_path / "delay.data", linear(100, 3), linear(150, 2))
    fig = run_figures(path)
    assert fig["range_ps"] == pytest.approx(126, abs=0.1)
    assert fig["step_max_ps"] == pytest.approx(3, abs=0.05)
    assert fig["step_min_ps"] == pytest.approx(2, abs=0.05)
    assert fig["duty_shift_pct"] == pytest.approx(20, abs=0.1)


def test_factor_of_two(tmp_path):
    print("doubling every delay doubles the steps and the range")
    path = write_case(tmp_path / "delay.data", linear(60, 2.5), linear(60, 2.5))
    single = run_figures(path)
    path = write_case(tmp_path / "double.data", linear(120, 5), linear(120, 5))
    double = run_figures(path)
    assert single["range_ps"] == pytest.approx(157.5, abs=0.1)
    assert double["range_ps"] == pytest.approx(315, abs=0.1)
    assert double["step_max_ps"] == pytest.approx(2 * single["step_max_ps"], abs=0.05)


@pytest.mark.parametrize("edge, code", [("rise", 20), ("fall", 50)])
def test_non_monotonic_either_edge(tmp_path, edge, code):
    print(f"a 4 ps drop on the {edge} edge at code {code}")
    rise, fall = linear(100, 3), linear(100, 3)
    bent = rise if edge == "rise" else fall
    bent[code + 1:] -= 4
    path = write_case(tmp_path / "delay.data", rise, fall)
    fig = run_figures(path)
    assert fig["step_min_ps"] == pytest.approx(-1, abs=0.05)
    assert fig["step_max_ps"] == pytest.approx(3, abs=0.05)


@pytest.mark.parametrize("edge, code", [("rise", 60), ("fall", 10)])
def test_largest_step_either_edge(tmp_path, edge, code):
    print(f"a 5 ps jump on the {edge} edge at code {code}")
    rise, fall = linear(100, 3), linear(100, 3)
    bent = rise if edge == "rise" else fall
    bent[code + 1:] += 5
    path = write_case(tmp_path / "delay.data", rise, fall)
    fig = run_figures(path)
    assert fig["step_max_ps"] == pytest.approx(8, abs=0.05)
    assert fig["step_min_ps"] == pytest.approx(3, abs=0.05)
    assert fig["range_ps"] == pytest.approx(189, abs=0.1)


def test_missing_file_fails(tmp_path):
    print("no data file")
    assert delay_post.main(["delay_post", str(tmp_path / "none.data")]) == 1


def test_garbled_file_fails(tmp_path):
    print("a data file with text in a number column")
    path = write_case(tmp_path / "delay.data", linear(100, 3), linear(100, 3))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert delay_post.main(["delay_post", str(path)]) == 1


def test_wrong_header_fails(tmp_path):
    print("a data file without the code column")
    path = write_case(tmp_path / "delay.data", linear(100, 3), linear(100, 3))
    text = path.read_text().replace(" code", " count", 1)
    path.write_text(text)
    assert delay_post.main(["delay_post", str(path)]) == 1


def test_truncated_run_fails(tmp_path):
    print("a run that stopped after 40 codes")
    path = write_case(tmp_path / "delay.data", linear(100, 3), linear(100, 3), codes=40)
    assert delay_post.main(["delay_post", str(path)]) == 1


def test_inverted_output_fails(tmp_path):
    print("an output that starts at the other level")
    path = write_case(tmp_path / "delay.data", linear(100, 3), linear(100, 3), invert=True)
    assert delay_post.main(["delay_post", str(path)]) == 1


@pytest.mark.parametrize("rise_base, fall_base, expected", [(100, 102, 100), (104, 101, 101)])
def test_shortest_delay_either_edge(tmp_path, rise_base, fall_base, expected):
    print(f"rise from {rise_base} ps and fall from {fall_base} ps at code 0")
    path = write_case(tmp_path / "delay.data", linear(rise_base, 3), linear(fall_base, 3))
    fig = run_figures(path)
    assert fig["delay_min_ps"] == pytest.approx(expected, abs=0.1)
    assert fig["duty_shift_pct"] == pytest.approx(abs(fall_base - rise_base) / 250 * 100, abs=0.05)


@pytest.mark.parametrize("rise_slope, fall_slope", [(3, 2), (2, 3)])
def test_range_takes_the_shorter_edge(rise_slope, fall_slope):
    print(f"rise slope {rise_slope} ps and fall slope {fall_slope} ps per code")
    fig = delay_post.figures(linear(100, rise_slope) * 1e-12, linear(100, fall_slope) * 1e-12, PERIOD)
    assert fig["range_ps"] == pytest.approx(126, abs=1e-6)
    assert fig["step_max_ps"] == pytest.approx(3, abs=1e-6)
    assert fig["step_min_ps"] == pytest.approx(2, abs=1e-6)


def test_crossings_after_full_swings():
    print("a clock with known 50 % crossings gives them as rises and falls")
    time = np.arange(0, 1000e-12, STEP)
    edges = [100e-12, 230e-12, 350e-12, 480e-12]
    rises, falls = delay_post.crossings(time, edge_wave(time, edges), VDD / 2, 0.1 * VDD, 0.9 * VDD)
    assert rises == pytest.approx([100e-12, 350e-12], abs=0.01e-12)
    assert falls == pytest.approx([230e-12, 480e-12], abs=0.01e-12)


def test_crossings_reject_short_swing():
    print("a pulse that tops out at 70 % of the supply")
    time = np.arange(0, 1000e-12, STEP)
    wave = edge_wave(time, [100e-12, 230e-12, 350e-12, 480e-12])
    wave[(time > 330e-12) & (time < 500e-12)] = np.minimum(wave[(time > 330e-12) & (time < 500e-12)], 0.7 * VDD)
    with pytest.raises(delay_post.DelayError):
        delay_post.crossings(time, wave, VDD / 2, 0.1 * VDD, 0.9 * VDD)


def test_crossings_reject_garbled_wave():
    print("crossings of a non-finite or mismatched wave")
    time = np.arange(0, 1000e-12, STEP)
    wave = edge_wave(time, [100e-12, 230e-12])
    broken = wave.copy()
    broken[150] = np.nan
    with pytest.raises(delay_post.DelayError):
        delay_post.crossings(time, broken, VDD / 2, 0.1 * VDD, 0.9 * VDD)
    with pytest.raises(delay_post.DelayError):
        delay_post.crossings(time, wave[:-1], VDD / 2, 0.1 * VDD, 0.9 * VDD)


def test_output_before_input_fails():
    print("an output edge ahead of its input edge")
    time = np.arange(0, 1000e-12, STEP)
    with pytest.raises(delay_post.DelayError):
        delay_post.pair_delays(time, np.zeros_like(time), [200e-12, 400e-12], [150e-12, 450e-12])


@pytest.mark.parametrize("rise, fall, period", [
    (linear(100, 3)[:40] * 1e-12, linear(100, 3)[:40] * 1e-12, PERIOD),
    (np.r_[linear(100, 3)[:63], np.nan] * 1e-12, linear(100, 3) * 1e-12, PERIOD),
    (linear(100, 3) * 1e-12, linear(100, 3) * 1e-12, float("nan")),
    (linear(100, 3) * 1e-12, linear(100, 3) * 1e-12, 0.0),
])
def test_figures_reject_garbled_delays(rise, fall, period):
    with pytest.raises(delay_post.DelayError):
        delay_post.figures(rise, fall, period)
