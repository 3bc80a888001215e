"""Plot measurement tests"""

import json

import numpy as np
import pytest
from scipy.stats import norm

from doc import plot_bathtub, plot_margin_scan, plot_training
from model import params as model_params
from model.link import Codes
from model.params import PERIOD

PS = 1e-12
STEP = 0.5 * PS
NOISE = 0.020
CLOCK = 100 * PS
BUFFER = 40 * PS
LINE_START = 150 * PS
LINE_STEP = 2 * PS


def plateau(centre, level, width=24 * PS):
    """A pulse table flat at level within width of centre, zero elsewhere. The 1.5 ps of random
    jitter reaches 12 ps out about once in 10^15 decisions, so the default plateau is flat for it."""
    time = np.arange(round(4 * PERIOD / STEP)) * STEP
    volts = np.where(np.abs(time - centre) <= width / 2, level, 0.0)
    return {"start": 0.0, "step": STEP, "volts": volts.tolist()}


def even_instant(code):
    return CLOCK + LINE_START + LINE_STEP * code + BUFFER


def odd_pulse_time(code):
    """Where the odd pulse table must sit for the odd amplifier to sample it at this code: the
    odd edge lies one UI after the even one, and odd bits leave one UI late."""
    return even_instant(code)


def params(even_centre, odd_centre, offset_even=0.0, offset_odd=0.0, noise=NOISE, width=24 * PS):
    """A line of 2 ps a code, no crosstalk, fixed offsets and an aperture of one point on the edge."""
    line = (LINE_START + LINE_STEP * np.arange(64)).tolist()
    base = model_params.synthetic(
        clock={"rise": CLOCK, "fall": CLOCK},
        delay={name: {"rise": line, "fall": line} for name in ("even", "odd")},
        buffer={"ck_e": BUFFER, "ck_o": BUFFER},
        crosstalk={"start": 0.0, "step": STEP, "volts": [0.0] * round(PERIOD / STEP)},
        offset={"even": [offset_even] * 64, "odd": [offset_odd] * 64},
        aperture={name: {"offsets": [0.0, 1 * PS], "weights": [1.0, 0.0]} for name in ("even", "odd")},
        noise_v_rms=noise,
        supply_s_per_v=0.0)
    return model_params.merged(base, {"pulse": {"even": plateau(even_centre, 0.100, width),
                                                "odd": plateau(odd_centre, 0.100, width)}})


# bathtub

def test_bathtub_reads_the_gaussian_tail_at_the_plateau():
    codes = Codes(0, 0, 20, 20)
    link = plot_bathtub.PhaseLink(params(even_instant(20), odd_pulse_time(20)))
    curve = plot_bathtub.bathtub(link, "even", codes, [0.0, 30 * PS])
    print(f"bathtub {curve}")

    # 100 mV against 20 mV rms, then no pulse at all
    assert curve[0] == pytest.approx(np.log10(norm.sf(0.100 / NOISE)), abs=0.01)
    assert curve[1] == pytest.approx(np.log10(0.5), abs=0.01)


def test_bathtub_moves_the_named_amplifier_the_right_way():
    codes = Codes(0, 0, 20, 20)
    link = plot_bathtub.PhaseLink(params(even_instant(20) + 8 * PS, odd_pulse_time(20) - 8 * PS))
    even = plot_bathtub.bathtub(link, "even", codes, [-8 * PS, 8 * PS])
    odd = plot_bathtub.bathtub(link, "odd", codes, [-8 * PS, 8 * PS])
    print(f"even {even}, odd {odd}")
    assert even[1] < -6 and even[0] == pytest.approx(np.log10(0.5), abs=0.01)
    assert odd[0] < -6 and odd[1] == pytest.approx(np.log10(0.5), abs=0.01)


# The same two cases on the 10 ps plateaus they were written with, for the slope model, which
# charged no jitter on a plateau. They fail on the corrected model and stay in as listed misses
# (signoff/pending, test-jitter-free-cases).
JITTER_FREE = "written for the slope model: 1.5 ps rms of jitter reaches past a 10 ps plateau"


@pytest.mark.xfail(strict=True, reason=JITTER_FREE)
def test_bathtub_reads_the_gaussian_tail_at_a_10ps_plateau():
    codes = Codes(0, 0, 20, 20)
    link = plot_bathtub.PhaseLink(params(even_instant(20), odd_pulse_time(20), width=10 * PS))
    curve = plot_bathtub.bathtub(link, "even", codes, [0.0, 30 * PS])
    assert curve[0] == pytest.approx(np.log10(norm.sf(0.100 / NOISE)), abs=0.01)


@pytest.mark.xfail(strict=True, reason=JITTER_FREE)
def test_bathtub_moves_the_named_amplifier_on_a_10ps_plateau():
    codes = Codes(0, 0, 20, 20)
    link = plot_bathtub.PhaseLink(params(even_instant(20) + 8 * PS, odd_pulse_time(20) - 8 * PS, width=10 * PS))
    even = plot_bathtub.bathtub(link, "even", codes, [-8 * PS, 8 * PS])
    odd = plot_bathtub.bathtub(link, "odd", codes, [-8 * PS, 8 * PS])
    assert even[1] < -6 and odd[0] < -6


def test_bathtub_leaves_the_trained_instant_alone_at_zero_shift():
    codes = Codes(0, 0, 20, 20)
    link = plot_bathtub.PhaseLink(params(even_instant(20), odd_pulse_time(20), offset_even=0.005))
    expected = link.ber_log10(codes)["ber_log10_even"]
    link.error_log10("odd", codes, 30 * PS)
    assert link.error_log10("even", codes, 0.0) == pytest.approx(expected, abs=1e-9)


def test_eye_width_interpolates_both_edges():
    shifts = np.arange(-10, 11) * PS
    curve = np.abs(shifts / PS) * 2.0 - 20.0
    # floor -12 is crossed at +-4 ps
    assert plot_bathtub.eye_width(shifts, curve) / PS == pytest.approx(8.0, abs=1e-9)
    assert plot_bathtub.eye_width(shifts, curve + 0.5 * (shifts > 0)) / PS < 8.0
    assert plot_bathtub.eye_width(shifts, curve - 0.5 * (shifts < 0)) / PS > 8.0


def test_eye_width_is_zero_when_the_floor_is_never_reached():
    shifts = np.arange(-10, 11) * PS
    assert plot_bathtub.eye_width(shifts, np.full(shifts.size, -5.0)) == 0.0


def test_eye_width_refuses_an_eye_open_at_the_sweep_end_or_garbled_input():
    shifts = np.arange(-10, 11) * PS
    with pytest.raises(ValueError):
        plot_bathtub.eye_width(shifts, np.full(shifts.size, -20.0))
    with pytest.raises(ValueError):
        plot_bathtub.eye_width(shifts, np.r_[np.full(20, -20.0), np.nan])
    with pytest.raises(ValueError):
        plot_bathtub.eye_width(shifts[::-1], np.abs(shifts / PS) - 20.0)


# run folders

def write_run(folder, result):
    (folder / "blocks").mkdir(parents=True)
    model_params.save(params(even_instant(20), odd_pulse_time(20)), folder / "blocks" / "params.json")
    if result is not None:
        (folder / "train" / "train").mkdir(parents=True)
        (folder / "train" / "train" / "result.json").write_text(result)
    return folder / "blocks" / "params.json"


def test_read_run_takes_the_trained_codes(tmp_path):
    path = write_run(tmp_path, json.dumps({"trained": True, "trim_e": 3, "trim_o": 4, "dly_e": 24, "dly_o": 27}))
    _, codes = plot_bathtub.read_run(path)
    assert codes == Codes(3, 4, 24, 27)


@pytest.mark.parametrize("result", [None, "{not json", json.dumps({"trained": False, "status": 4}),
                                    json.dumps({"trained": True, "trim_e": 3})])
def test_read_run_refuses_a_run_without_trained_codes(tmp_path, result):
    path = write_run(tmp_path, result)
    with pytest.raises(plot_bathtub.RunError):
        plot_bathtub.read_run(path)


def test_read_run_refuses_missing_or_garbled_parameters(tmp_path):
    with pytest.raises(plot_bathtub.RunError):
        plot_bathtub.read_run(tmp_path / "params.json", codes=(0, 0, 0, 0))
    (tmp_path / "params.json").write_text('{"corner": "tt"}')
    with pytest.raises(plot_bathtub.RunError):
        plot_bathtub.read_run(tmp_path / "params.json", codes=(0, 0, 0, 0))


# margin scan

def test_margin_scan_finds_each_amplifier_on_its_own_code():
    link = plot_margin_scan.LinkModel(params(even_instant(20), odd_pulse_time(40), 0.005, -0.003, width=10 * PS),
                                      noise_mv=0.0)
    bits = np.random.default_rng(1).integers(0, 2, 256)
    scan = plot_margin_scan.margin_scan(link, Codes(0, 0, 0, 0), bits)
    print(f"even {np.round(scan['even'] * 1e3, 1)}")
    print(f"odd {np.round(scan['odd'] * 1e3, 1)}")

    # 100 mV less the offset inside the 10 ps plateau, the offset alone outside
    assert scan["even"][20] == pytest.approx(0.095, abs=1e-6)
    assert scan["odd"][40] == pytest.approx(0.097, abs=1e-6)
    assert scan["even"][40] == pytest.approx(-0.005, abs=1e-6)
    assert scan["odd"][20] == pytest.approx(-0.003, abs=1e-6)
    assert list(np.flatnonzero(scan["even"] > 0)) == [18, 19, 20, 21, 22]
    assert list(np.flatnonzero(scan["odd"] > 0)) == [38, 39, 40, 41, 42]


# training trace

TRACE_HEADER = "time_ns,step,trim_e,trim_o,dly_e,dly_o,ones_e,ones_o,errors_e,errors_o,held_e,held_o\n"


def test_threshold_steps_follow_the_sign_bit():
    assert [plot_training.threshold_steps(code) for code in (0, 5, 31, 32, 37, 63)] == [0, -5, -31, 0, 5, 31]


def test_trim_steps_split_extremes_first_and_second_trim(tmp_path):
    rows = ["1,scan,31,31,24,22,128,128,0,0,0,0", "2,scan,63,63,24,22,0,0,0,0,0,0",
            "3,measure,0,0,32,32,10,60,0,0,0,0", "4,measure,16,48,32,32,64,0,0,0,0,0",
            "5,watch,43,43,60,60,0,0,0,0,4,4", "6,check,4,4,0,0,0,0,128,128,4,4",
            "7,quiet,43,43,24,27,0,0,0,0,4,4", "8,measure,0,0,24,27,30,40,0,0,4,4"]
    path = tmp_path / "trace.csv"
    path.write_text(TRACE_HEADER + "\n".join(rows) + "\n")
    steps = plot_training.trim_steps(plot_training.read_trace(path))
    assert [phase for phase, _ in steps] == [0, 0, 1, 1, 2]
    assert steps[3][1]["trim_o"] == 48 and steps[4][1]["ones_o"] == 40


def test_trace_without_second_trim_or_garbled_fails(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE_HEADER + "1,scan,31,31,24,22,128,128,0,0,0,0\n2,scan,63,63,24,22,0,0,0,0,0,0\n"
                    "3,measure,0,0,32,32,10,60,0,0,0,0\n")
    with pytest.raises(plot_training.TraceError):
        plot_training.trim_steps(plot_training.read_trace(path))
    path.write_text(TRACE_HEADER + "1,measure,x,31,32,32,64,64,0,0,0,0\n")
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(path)
    path.write_text("time_ns,step\n1,measure\n")
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(path)
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(tmp_path / "missing.csv")
