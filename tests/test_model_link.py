"""Link model tests"""

import json

import numpy as np
import pytest
from scipy.stats import norm

from model import params as model_params
from model.link import Codes, LinkModel
from model.params import PERIOD, UI, ParamsError
from putik.measure import prbs7

PS = 1e-12
STEP = 0.5 * PS
CODES = Codes(trim_e=0, trim_o=0, dly_e=32, dly_o=32)


def plateaus(edge, levels, width=20 * PS):
    """A pulse table that is flat at levels[m] around edge + m * UI, zero elsewhere."""
    time = np.arange(round(4 * PERIOD / STEP)) * STEP
    volts = np.zeros_like(time)
    for m, level in enumerate(levels):
        volts[np.abs(time - edge - m * UI) <= width / 2] = level
    return {"start": 0.0, "step": STEP, "volts": volts.tolist()}


def aligned(**overrides):
    """Synthetic parameters with the odd instant exactly one UI after the even one, no
    crosstalk, zero offsets and an aperture of one point on the clock edge."""
    flat = [150 * PS] * 64
    base = model_params.synthetic(
        clock={"rise": 100 * PS, "fall": 100 * PS},
        delay={name: {"rise": flat, "fall": flat} for name in ("even", "odd")},
        buffer={"ck_e": 40 * PS, "ck_o": 40 * PS},
        crosstalk={"start": 0.0, "step": STEP, "volts": [0.0] * round(PERIOD / STEP)},
        offset={"even": [0.0] * 64, "odd": [0.0] * 64},
        aperture={name: {"offsets": [0.0, 1 * PS], "weights": [1.0, 0.0]} for name in ("even", "odd")},
        noise_v_rms=0.0)
    return model_params.merged(base, overrides)


EVEN_EDGE = 100 * PS + 150 * PS + 40 * PS
# a plateau this wide lies flat wherever the jitter can move the instant
WIDE = 100 * PS


def triangle(peak, half_width, height=0.100):
    """A pulse table that falls linearly from height at peak through zero half_width either
    side, and on to -height, so no instant within twice half_width of the peak is a tie."""
    time = np.arange(round(4 * PERIOD / STEP)) * STEP
    volts = np.where(np.abs(time - peak) < 2 * half_width, height * (1 - np.abs(time - peak) / half_width), 0.0)
    return {"start": 0.0, "step": STEP, "volts": volts.tolist()}


def test_known_pulse_and_isi_give_the_known_margin():
    pulse = plateaus(EVEN_EDGE, [0.100, 0.020])
    params = aligned(pulse={"even": pulse, "odd": pulse}, offset={"even": [0.005] * 64, "odd": [-0.003] * 64})
    model = LinkModel(params)
    bits = prbs7(254)
    margins = model.margins(bits, CODES)
    print(f"margins {margins}")

    # a 1 after a 0 reads 100 - 20 mV against +5 mV, a 0 after a 1 reads -80 mV against -3 mV
    assert margins["even"] == pytest.approx(0.075, abs=1e-6)
    assert margins["odd"] == pytest.approx(0.077, abs=1e-6)
    assert model.pulse_min(bits, CODES) == pytest.approx(0.080, abs=1e-6)
    assert np.array_equal(model.run(bits, CODES), bits)


def test_offset_is_taken_at_the_trim_code():
    pulse = plateaus(EVEN_EDGE, [0.100])
    offset = [0.0] * 64
    offset[40] = 0.030
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, offset={"even": offset}))
    bits = prbs7(254)
    assert model.margins(bits, CODES)["even"] == pytest.approx(0.100, abs=1e-6)
    assert model.margins(bits, CODES._replace(trim_e=40))["even"] == pytest.approx(0.070, abs=1e-6)
    assert model.margins(bits, CODES._replace(trim_e=40))["odd"] == pytest.approx(0.100, abs=1e-6)


def test_swapped_sign_is_caught():
    pulse = plateaus(EVEN_EDGE, [0.100])
    negative = plateaus(EVEN_EDGE, [-0.100])
    bits = prbs7(254)
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}))
    assert np.array_equal(model.run(bits, CODES), bits)
    flipped = LinkModel(aligned(pulse={"even": negative, "odd": negative}))
    assert np.all(flipped.margins(bits, CODES)["even"] < 0)


def driven_table(even, odd, width=40 * PS):
    """A driven level of `even` about the even instant's phase and `odd` about the odd one's."""
    phase = np.arange(round(PERIOD / STEP)) * STEP
    volts = np.zeros_like(phase)
    for level, at in ((even, EVEN_EDGE % PERIOD), (odd, (EVEN_EDGE + UI) % PERIOD)):
        volts[np.abs(phase - at) <= width / 2] = level
    return {"start": 0.0, "step": STEP, "volts": volts.tolist()}


def test_driven_level_adds_at_each_amplifier_s_phase():
    pulse = plateaus(EVEN_EDGE, [0.100])
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, driven=driven_table(0.010, -0.020)))
    assert model.paths(CODES)["even"].driven == pytest.approx(0.010)
    assert model.paths(CODES)["odd"].driven == pytest.approx(-0.020)

    # ones read 110 and 80 mV, zeros -90 and -120 mV
    bits = prbs7(254)
    margins = model.margins(bits, CODES)
    print(f"margins with the driven level {margins}")
    assert margins["even"] == pytest.approx(0.090, abs=1e-6)
    assert margins["odd"] == pytest.approx(0.080, abs=1e-6)
    assert model.pulse_min(bits, CODES) == pytest.approx(0.080, abs=1e-6)
    inputs = model.amplifier_inputs(np.ones(8, dtype=int), CODES)
    assert np.allclose(inputs["even"][1], 0.110) and np.allclose(inputs["odd"][1], 0.080)


def test_driven_level_moves_the_ber_like_an_offset():
    # +2 mV of driven level on a 10 mV pulse is the case of a -2 mV offset
    pulse = plateaus(EVEN_EDGE, [0.010], width=WIDE)
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, noise_v_rms=1e-3,
                              driven=driven_table(0.002, 0.002)))
    expected = np.log10((norm.sf(8) + norm.sf(12)) / 2)
    assert model.ber_log10(CODES)["ber_log10"] == pytest.approx(expected, abs=1e-3)


def test_driven_level_only_while_the_driver_is_on():
    # a level of +150 mV outweighs a zero's -100 mV, and the offsets are 20 mV either way
    pulse = plateaus(EVEN_EDGE, [0.100])
    flat = {"start": 0.0, "step": STEP, "volts": [0.150] * round(PERIOD / STEP)}
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, driven=flat,
                              offset={"even": [0.020] * 64, "odd": [-0.020] * 64}))
    driver = [False] * 30 + [True] * 30 + [False] * 30
    words = np.array([model.nibble([0, 0, 0, 0], on, CODES, False) for on in driver])

    # driver off reads each offset's sign, driver on reads the level through the zeros
    print(f"words with the driver off, on, off: {words[25].tolist()}, {words[55].tolist()}, {words[85].tolist()}")
    for k in (range(20, 30), range(80, 90)):
        assert not words[list(k)][:, [0, 2]].any() and words[list(k)][:, [1, 3]].all()
    assert words[40:60].all()

    # the same stream without the level reads zeros with the driver on
    plain = LinkModel(aligned(pulse={"even": pulse, "odd": pulse},
                              offset={"even": [0.020] * 64, "odd": [-0.020] * 64}))
    words = np.array([plain.nibble([0, 0, 0, 0], on, CODES, False) for on in driver])
    assert not words[40:60].any()


def test_driven_level_is_zero_in_the_made_up_set():
    params = model_params.synthetic()
    assert len(params["driven"]["volts"]) * params["driven"]["step"] == pytest.approx(PERIOD)
    assert not np.any(params["driven"]["volts"])


@pytest.mark.parametrize("garble", ["missing", "short", "nan"])
def test_garbled_driven_level_fails(garble):
    params = json.loads(json.dumps(model_params.synthetic()))
    if garble == "missing":
        del params["driven"]
    elif garble == "short":
        params["driven"]["volts"] = params["driven"]["volts"][:-10]
    else:
        params["driven"]["volts"][3] = float("nan")
    with pytest.raises(ParamsError):
        model_params.validate(params)


def test_even_and_odd_bits_take_their_own_pulses():
    # even bits leave 100 mV, odd bits 60 mV; each amplifier sees the other's bits as ISI
    even = plateaus(EVEN_EDGE, [0.100, 0.010])
    odd = plateaus(EVEN_EDGE, [0.060, 0.004])
    model = LinkModel(aligned(pulse={"even": even, "odd": odd}))
    bits = prbs7(254)
    margins = model.margins(bits, CODES)
    assert model.paths(CODES)["even"].main == 0
    assert model.paths(CODES)["odd"].main == 1
    assert margins["even"] == pytest.approx(0.100 - 0.004, abs=1e-6)
    assert margins["odd"] == pytest.approx(0.060 - 0.010, abs=1e-6)


def test_aperture_weights_the_input_about_the_edge():
    # a ramp of 1 mV/ps through the instant: the weighted input is its value at the centroid
    time = np.arange(round(4 * PERIOD / STEP)) * STEP
    ramp = np.where(np.abs(time - EVEN_EDGE) < 40 * PS, 0.100 + (time - EVEN_EDGE) / PS * 1e-3, 0.0)
    pulse = {"start": 0.0, "step": STEP, "volts": ramp.tolist()}
    aperture = {"offsets": [-2 * PS, 4 * PS, 10 * PS, 16 * PS], "weights": [0.1, 0.2, 0.3, 0.4]}
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, aperture={"even": aperture}))
    centroid = 0.1 * -2 + 0.2 * 4 + 0.3 * 10 + 0.4 * 16
    assert model.centroid("even") == pytest.approx(centroid * PS)
    weighted = model.paths(CODES)["even"].volts[model.paths(CODES)["even"].taps == 0][0]
    assert weighted == pytest.approx(0.100 + centroid * 1e-3, abs=1e-6)
    point = model.cursors("even", CODES, weighted=False)
    assert point.volts[point.taps == 0][0] == pytest.approx(0.100 + centroid * 1e-3, abs=1e-6)

    # doubling the aperture's offsets moves the input by the centroid again
    doubled = {"offsets": [2 * x for x in aperture["offsets"]], "weights": aperture["weights"]}
    wide = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, aperture={"even": doubled}))
    path = wide.paths(CODES)["even"]
    assert path.volts[path.taps == 0][0] == pytest.approx(0.100 + 2 * centroid * 1e-3, abs=1e-6)


def test_ber_of_a_gaussian_case():
    pulse = plateaus(EVEN_EDGE, [0.010], width=WIDE)
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, noise_v_rms=1e-3))
    estimate = model.ber_log10(CODES)
    print(f"estimate {estimate}")
    assert estimate["ber_log10"] == pytest.approx(np.log10(norm.sf(10)), abs=1e-3)

    # an offset of 2 mV on both: half the bits see 8 mV and half 12 mV
    shifted = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, noise_v_rms=1e-3,
                                offset={"even": [0.002] * 64, "odd": [0.002] * 64}))
    expected = np.log10((norm.sf(8) + norm.sf(12)) / 2)
    assert shifted.ber_log10(CODES)["ber_log10"] == pytest.approx(expected, abs=1e-3)
    assert estimate["rj_ps_rms"] == 1.5
    assert estimate["supply_jitter_ps_rms"] == pytest.approx(5 * estimate["supply_ps_per_mv"])


def test_ber_counts_jitter_on_a_slope():
    # a ramp of 1 mV/ps with no amplifier noise: sigma is the slope times the total jitter
    time = np.arange(round(4 * PERIOD / STEP)) * STEP
    ramp = np.where(np.abs(time - EVEN_EDGE) < 40 * PS, 0.010 + (time - EVEN_EDGE) / PS * 1e-3, 0.0)
    pulse = {"start": 0.0, "step": STEP, "volts": ramp.tolist()}
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, supply_s_per_v=0.4e-9))
    estimate = model.ber_log10(CODES)
    jitter = np.hypot(1.5, 2.0)
    assert estimate["jitter_ps_rms"] == pytest.approx(jitter)
    assert estimate["ber_log10"] == pytest.approx(np.log10(norm.sf(10 / jitter)), abs=1e-3)


def test_nibble_puts_even_decisions_in_rxd0_and_rxd2():
    # the even amplifier holds a large offset, so it decides 0 on every bit
    pulse = plateaus(EVEN_EDGE, [0.100])
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, offset={"even": [0.5] * 64}))
    stream = prbs7(400)
    words = [model.nibble(list(stream[4 * k:4 * k + 4]), True, CODES, False) for k in range(100)]
    words = np.array(words[10:])
    assert not words[:, 0].any() and not words[:, 2].any()
    assert words[:, 1].any() and words[:, 3].any()


def test_nibble_stream_follows_the_sent_stream():
    model = LinkModel(model_params.synthetic(), noise_mv=0)
    codes = Codes(12, 9, 31, 30)
    stream = prbs7(4 * 300)
    received = np.array([model.nibble(list(stream[4 * k:4 * k + 4]), True, codes, False)
                         for k in range(300)]).reshape(-1)
    shifts = [s for s in range(16) if np.array_equal(received[s + 40:1000], stream[40:1000 - s])]
    print(f"received stream lags by {shifts} bits")
    assert len(shifts) == 1

    # extra bits add to that lag
    later = LinkModel(model_params.synthetic(), noise_mv=0, extra_bits=3)
    received = np.array([later.nibble(list(stream[4 * k:4 * k + 4]), True, codes, False)
                         for k in range(300)]).reshape(-1)
    base = shifts[0] + 3
    assert np.array_equal(received[base + 40:1000], stream[40:1000 - base])


def test_gate_holds_rxd_and_ck2_rx_runs_on():
    model = LinkModel(model_params.synthetic(), noise_mv=0)
    codes = Codes(12, 9, 31, 30)
    stream = prbs7(4 * 200)
    words = []
    for k in range(200):
        gated = 100 <= k < 120
        words.append(model.nibble(list(stream[4 * k:4 * k + 4]), True, codes, gated))
    held = words[104:121]
    assert all(word == held[0] for word in held)
    assert words[130] != words[131] or words[131] != words[132]


def test_driver_off_reads_the_offsets_sign():
    model = LinkModel(model_params.synthetic(), noise_mv=0)
    # trim codes that leave the even threshold 20 mV up and the odd one 20 mV down
    up = 32 | 0
    down = 0 | 2
    codes = Codes(up, down, 31, 30)
    words = np.array([model.nibble([1, 1, 1, 1], False, codes, False) for _ in range(40)][10:])
    assert not words[:, [0, 2]].any()
    assert words[:, [1, 3]].all()


def test_clock_runs_only_with_enough_lobe():
    assert LinkModel(model_params.synthetic()).clock_runs
    weak = LinkModel(model_params.synthetic(coupling=0.3))
    assert not weak.clock_runs
    assert weak.nibble([1, 0, 1, 0], True, Codes(0, 0, 32, 32), False) == [0, 0, 0, 0]
    model = LinkModel(model_params.synthetic())
    model.clock_strength = 1
    assert not model.clock_runs


def shares(settled, startup):
    lobe = model_params.synthetic()["clock"]["lobe"]
    return {"clock": {"settled_share": settled, "startup_share": startup,
                      "threshold": settled * lobe, "startup_threshold": startup * lobe}}


@pytest.mark.parametrize("settled, startup", [(0.42, 0.61), (0.61, 0.42)])
def test_clock_runs_needs_the_lobe_to_clear_both_thresholds(settled, startup):
    # at full strength the lobe scales with the coupling, so the clock runs from the larger share up
    for coupling, runs in ((0.63, True), (0.59, False), (0.50, False), (0.40, False)):
        model = LinkModel(model_params.synthetic(coupling=coupling, **shares(settled, startup)))
        print(f"settled {settled}, start-up {startup}, coupling {coupling}: runs {model.clock_runs}")
        assert model.clock_runs == runs


@pytest.mark.parametrize("change", [{"startup_threshold": None}, {"settled_missed_sign": "sideways"},
                                    {"settled_share": 1.2, "threshold": 1.2 * 0.22},
                                    {"threshold": 0.2}, {"lobe": 0.231}, {"peak_negative": -0.231}])
def test_params_refuse_a_missing_or_garbled_clock_threshold(change):
    clock = dict(model_params.synthetic()["clock"])
    for key, value in change.items():
        if value is None:
            del clock[key]
        else:
            clock[key] = value
    with pytest.raises(model_params.ParamsError):
        model_params.validate(dict(model_params.synthetic(), clock=clock))


def test_run_on_the_made_up_parameters_follows_the_estimate():
    model = LinkModel(model_params.synthetic(), seed=2)
    codes = Codes(12, 9, 31, 30)
    bits = np.random.default_rng(5).integers(0, 2, 10 ** 6)
    errors = int(np.count_nonzero(model.run(bits, codes) != bits))
    expected = len(bits) * 10 ** model.ber_log10(codes)["ber_log10"]
    print(f"{errors} errors against {expected:.1f} expected")
    assert abs(errors - expected) <= 4 * np.sqrt(expected) + 1


# Cases written for the slope model, which charged no jitter on a flat pulse or at a peak. The
# corrected model charges the jitter's reach past a narrow pulse, so they fail and stay in as
# listed misses (signoff/pending, test-jitter-free-cases); the wide-pulse cases above and the
# triangle cases below hold the known answers.
JITTER_FREE = "written for the slope model: the jitter reaches past the 20 ps plateau or the made-up pulse"


@pytest.mark.xfail(strict=True, reason=JITTER_FREE)
def test_ber_of_a_gaussian_case_on_a_20ps_plateau():
    pulse = plateaus(EVEN_EDGE, [0.010])
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, noise_v_rms=1e-3))
    assert model.ber_log10(CODES)["ber_log10"] == pytest.approx(np.log10(norm.sf(10)), abs=1e-3)


@pytest.mark.xfail(strict=True, reason=JITTER_FREE)
def test_driven_level_moves_the_ber_like_an_offset_on_a_20ps_plateau():
    pulse = plateaus(EVEN_EDGE, [0.010])
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, noise_v_rms=1e-3,
                              driven=driven_table(0.002, 0.002)))
    expected = np.log10((norm.sf(8) + norm.sf(12)) / 2)
    assert model.ber_log10(CODES)["ber_log10"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.xfail(strict=True, reason=JITTER_FREE)
def test_run_is_fast_and_error_free_when_placed():
    model = LinkModel(model_params.synthetic(), seed=2)
    bits = np.random.default_rng(5).integers(0, 2, 10 ** 6)
    decisions = model.run(bits, Codes(12, 9, 31, 30))
    assert np.count_nonzero(decisions != bits) == 0


# jitter as a shift of the sampling instant

def test_triangle_at_its_peak_gives_the_closed_form_rate():
    # no noise and no ISI: a decision fails when the jitter moves it more than 10 ps off the peak
    pulse = triangle(EVEN_EDGE, 10 * PS)
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, supply_s_per_v=0.4e-9), seed=7)
    estimate = model.ber_log10(CODES)
    expected = 2 * norm.sf(10 / np.hypot(1.5, 2.0))
    print(f"estimate {estimate['ber_log10']:.4f} against {np.log10(expected):.4f}")
    assert estimate["jitter_ps_rms"] == pytest.approx(2.5)
    assert estimate["ber_log10"] == pytest.approx(np.log10(expected), abs=1e-3)

    # the long run draws the same shifts
    bits = np.random.default_rng(8).integers(0, 2, 10 ** 6)
    errors = int(np.count_nonzero(model.run(bits, CODES) != bits))
    print(f"{errors} errors in {len(bits)} bits against {len(bits) * expected:.1f}")
    assert abs(errors - len(bits) * expected) <= 4 * np.sqrt(len(bits) * expected)

    # twice the supply sensitivity
    doubled = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, supply_s_per_v=0.8e-9))
    expected = 2 * norm.sf(10 / np.hypot(1.5, 4.0))
    assert doubled.ber_log10(CODES)["ber_log10"] == pytest.approx(np.log10(expected), abs=1e-3)


def test_triangle_with_noise_follows_the_long_run():
    pulse = triangle(EVEN_EDGE, 10 * PS, height=0.010)
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, noise_v_rms=2e-3, supply_s_per_v=0.4e-9),
                      seed=9)
    bits = np.random.default_rng(10).integers(0, 2, 10 ** 6)
    errors = int(np.count_nonzero(model.run(bits, CODES) != bits))
    expected = len(bits) * 10 ** model.ber_log10(CODES)["ber_log10"]
    print(f"{errors} errors against {expected:.1f} expected")
    assert expected > 100
    assert abs(errors - expected) <= 4 * np.sqrt(expected)


def test_nibble_draws_the_instant_like_the_long_run():
    pulse = triangle(EVEN_EDGE, 10 * PS)
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, supply_s_per_v=0.8e-9), seed=11)
    stream = np.random.default_rng(12).integers(0, 2, 4 * 20000)
    received = np.array([model.nibble(list(stream[4 * k:4 * k + 4]), True, CODES, False)
                         for k in range(20000)]).reshape(-1)
    lags = [s for s in range(16) if np.mean(received[s + 400:] == stream[400:len(stream) - s]) > 0.9]
    assert len(lags) == 1
    errors = int(np.count_nonzero(received[lags[0] + 400:] != stream[400:len(stream) - lags[0]]))
    decisions = len(stream) - 400 - lags[0]
    expected = decisions * 2 * norm.sf(10 / np.hypot(1.5, 4.0))
    print(f"{errors} errors in {decisions} decisions against {expected:.1f}")
    assert abs(errors - expected) <= 4 * np.sqrt(expected)


def test_eye_edges_keep_their_side():
    # the peak lies 3 ps after the instant, so the eye runs from 7 ps early to 13 ps late
    pulse = triangle(EVEN_EDGE + 3 * PS, 10 * PS)
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}))
    early, late = model.eye("even", CODES)
    print(f"eye {early / PS:.3f} to {late / PS:.3f} ps")
    assert early == pytest.approx(-7 * PS, abs=0.01 * PS)
    assert late == pytest.approx(13 * PS, abs=0.01 * PS)
    grid = model.grid("even", CODES)
    assert grid.shifts[np.argmax(grid.volts[:, grid.taps == 0])] == pytest.approx(3 * PS)

    # an offset of half the peak halves the eye
    offset = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, offset={"even": [0.050] * 64}))
    assert offset.eye_width("even", CODES) == pytest.approx(10 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("narrow", ["even", "odd"])
def test_narrowest_eye_in_either_order(narrow):
    pulses = {"even": triangle(EVEN_EDGE, 10 * PS), "odd": triangle(EVEN_EDGE, 10 * PS)}
    pulses[narrow] = triangle(EVEN_EDGE, 6 * PS)
    widths = LinkModel(aligned(pulse=pulses)).eye_widths(CODES)
    print(widths)
    assert widths[narrow] == pytest.approx(12 * PS, abs=0.01 * PS)
    assert widths["worst"] == widths[narrow]
    assert widths["odd" if narrow == "even" else "even"] == pytest.approx(20 * PS, abs=0.01 * PS)


def test_supply_noise_tolerance_of_a_triangle():
    # 2 Q(14 ps / sigma) is 1e-12 at 1.963 ps of jitter, 1.267 ps beyond the random part
    pulse = triangle(EVEN_EDGE, 14 * PS)
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, supply_s_per_v=0.4e-9))
    sigma = 14 / norm.isf(0.5e-12)
    expected = np.sqrt(sigma ** 2 - 1.5 ** 2) / 0.4 * 1e-3
    tolerance = model.supply_noise_tolerance(CODES)
    print(f"tolerance {tolerance * 1e3:.3f} mV against {expected * 1e3:.3f} mV")
    assert tolerance == pytest.approx(expected, rel=0.01)

    # 10 ps misses 1e-12 on the random jitter alone
    narrow = LinkModel(aligned(pulse={"even": triangle(EVEN_EDGE, 10 * PS), "odd": pulse}))
    assert narrow.supply_noise_tolerance(CODES) == 0.0


# parameter files

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.json"
    model_params.save(model_params.synthetic(), path)
    assert model_params.load(path)["corner"] == "synthetic"


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        model_params.load(tmp_path / "none.json")


@pytest.mark.parametrize("garble", ["truncated", "no_delay", "short_table", "nan_offset", "not_json",
                                    "no_supply_sensitivity", "text_supply_sensitivity",
                                    "negative_supply_sensitivity"])
def test_garbled_parameter_file_fails(tmp_path, garble):
    params = json.loads(json.dumps(model_params.synthetic()))
    text = None
    if garble == "truncated":
        text = json.dumps(params)[:-200]
    elif garble == "no_delay":
        del params["delay"]
    elif garble == "short_table":
        params["delay"]["odd"]["fall"] = params["delay"]["odd"]["fall"][:63]
    elif garble == "nan_offset":
        params["offset"]["even"][5] = "nan"
    elif garble == "no_supply_sensitivity":
        del params["supply_s_per_v"]
    elif garble == "text_supply_sensitivity":
        params["supply_s_per_v"] = "0.7 ps/mV"
    elif garble == "negative_supply_sensitivity":
        params["supply_s_per_v"] = -0.7e-9
    else:
        text = "corner = tt\n"
    path = tmp_path / "params.json"
    path.write_text(text if text is not None else json.dumps(params))
    with pytest.raises(ParamsError):
        model_params.load(path)


def test_long_run_errors_follow_the_estimate():
    # 5 mV on a 1 mV/ps ramp with 2.5 ps of jitter and no amplifier noise: Q(2) of the bits fail
    time = np.arange(round(4 * PERIOD / STEP)) * STEP
    ramp = np.where(np.abs(time - EVEN_EDGE) < 40 * PS, 0.005 + (time - EVEN_EDGE) / PS * 1e-3, 0.0)
    pulse = {"start": 0.0, "step": STEP, "volts": ramp.tolist()}
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, supply_s_per_v=0.4e-9), seed=3)
    bits = np.random.default_rng(4).integers(0, 2, 200_000)
    errors = np.count_nonzero(model.run(bits, CODES) != bits)
    expected = len(bits) * norm.sf(5 / np.hypot(1.5, 2.0))
    print(f"{errors} errors against {expected:.0f} expected")
    assert errors == pytest.approx(expected, rel=0.1)
    assert 10 ** model.ber_log10(CODES)["ber_log10"] == pytest.approx(expected / len(bits), rel=0.01)


def test_pulse_min_takes_the_smaller_amplifier_in_either_order():
    big, small = plateaus(EVEN_EDGE, [0.100]), plateaus(EVEN_EDGE, [0.060])
    bits = prbs7(254)
    first = LinkModel(aligned(pulse={"even": big, "odd": small}))
    second = LinkModel(aligned(pulse={"even": small, "odd": big}))
    assert first.pulse_min(bits, CODES) == pytest.approx(0.060, abs=1e-6)
    assert second.pulse_min(bits, CODES) == pytest.approx(0.060, abs=1e-6)


def test_aperture_matches_the_lane_s_weighting():
    # the lane weights its waveform about edge + centroid with the offsets the model hands it
    from putik.measure import aperture_weighted
    time = np.arange(round(4 * PERIOD / STEP)) * STEP
    ramp = np.where(np.abs(time - EVEN_EDGE) < 40 * PS, 0.100 + (time - EVEN_EDGE) / PS * 1e-3, 0.0)
    pulse = {"start": 0.0, "step": STEP, "volts": ramp.tolist()}
    aperture = {"offsets": [-2 * PS, 4 * PS, 10 * PS, 16 * PS], "weights": [0.1, 0.2, 0.3, 0.4]}
    model = LinkModel(aligned(pulse={"even": pulse, "odd": pulse}, aperture={"even": aperture}))
    handed = model.aperture("even")
    instant = EVEN_EDGE + handed["centroid_s"]
    lane = aperture_weighted(time, ramp, [instant], handed["offsets_s"], handed["weights"])[0]
    path = model.paths(CODES)["even"]
    assert lane == pytest.approx(path.volts[path.taps == 0][0], abs=1e-6)


# cycles that the clock amplifier misses

def received_stream(model, stream, codes, miss_at=None, miss=None):
    """Delivered nibbles in order, with the call of each; miss=(count, lobe) at call miss_at."""
    bits, earlies = [], []
    for k in range(len(stream) // 4):
        if k == miss_at:
            model.miss_cycles(miss[0], lobe=miss[1])
        out = model.receive(list(stream[4 * k:4 * k + 4]), True, codes, False)
        if out is not None:
            bits.extend(out[0])
            earlies.append(out[1])
    return np.array(bits), earlies


def lag_of(received, stream, start, length=120):
    """The lag in bits of a stretch of the received stream behind the sent one."""
    part = received[start:start + length]
    lags = [s for s in range(-64, 256) if 0 <= start - s and start - s + length <= len(stream)
            and np.array_equal(stream[start - s:start - s + length], part)]
    assert len(lags) == 1, lags
    return lags[0]


@pytest.mark.parametrize("count, lobe", [(1, "positive"), (1, "negative"), (3, "positive"), (8, "negative")])
def test_missed_cycles_remove_two_bits_each(count, lobe):
    # A missed lobe loses a whole 4 GHz cycle: one even and one odd decision, so the received
    # stream falls 2 bits a cycle further behind and each amplifier keeps its own bits.
    codes = Codes(12, 9, 31, 30)
    stream = np.random.default_rng(5).integers(0, 2, 4 * 300)
    plain, _ = received_stream(LinkModel(model_params.synthetic(), noise_mv=0), stream, codes)
    missed, earlies = received_stream(LinkModel(model_params.synthetic(), noise_mv=0), stream, codes,
                                      miss_at=150, miss=(count, lobe))
    before = lag_of(plain, stream, 300)
    assert lag_of(missed, stream, 300) == before
    assert lag_of(missed, stream, 700) == before - 2 * count

    # an odd count presents each later word half a ck2_tx period early in its call
    assert earlies[-1] == count % 2 and earlies[0] == 0


def test_missed_cycles_delay_the_later_ck2_rx_toggles():
    model = LinkModel(model_params.synthetic(), noise_mv=0)
    stream = prbs7(4 * 100)
    for k in range(40):
        model.receive(list(stream[4 * k:4 * k + 4]), True, CODES, False)
    assert model.toggle_lags() == (0, 0)
    first = model.miss_cycles(5)
    # falls first to first + 4 are gone, so toggle first rides on fall first + 5
    late = [model.toggle_delay(k) for k in range(first - 8, first + 8)]
    assert late == [0] * 8 + [5] * 8
    edge = model.word_edge(80, 32)
    assert edge - LinkModel(model_params.synthetic(), noise_mv=0).word_edge(80, 32) == pytest.approx(5 * PERIOD)


@pytest.mark.parametrize("count, after, lobe", [(0, 0, "positive"), (2, -1, "positive"), (2, 0, "sideways")])
def test_missed_cycles_refuse_a_garbled_request(count, after, lobe):
    model = LinkModel(model_params.synthetic(), noise_mv=0)
    with pytest.raises(ValueError):
        model.miss_cycles(count, after=after, lobe=lobe)
