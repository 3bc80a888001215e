"""Block-run reader tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import lane
from model import blocks
from putik.measure import MeasureError

PS = 1e-12
PERIOD = 250 * PS


def square(time, delay, period=PERIOD):
    return np.where(((time - delay) % period) < period / 2, 0.7, 0.0)


# delay lines

def test_held_delay_pairs_an_edge_longer_than_a_period():
    # a delay of 310 ps, longer than the 250 ps period, must not read as 60 ps
    inputs = np.arange(20) * PERIOD + 10 * PS
    outputs = inputs + 310 * PS
    delay = blocks.held_delay(inputs, outputs, applied=5 * PERIOD - 40 * PS, until=7 * PERIOD)
    assert delay == pytest.approx(310 * PS)


def test_held_delay_rejects_an_edge_that_leaves_after_the_next_code():
    inputs = np.arange(20) * PERIOD + 10 * PS
    outputs = inputs + 310 * PS
    assert blocks.held_delay(inputs, outputs, applied=5 * PERIOD - 40 * PS, until=5 * PERIOD + 200 * PS) is None


def test_weighted_delays_add_each_bit():
    weights = [3.5, 7, 14, 28, 56, 112]
    delay = {(1 << bits) - 1: (140 + sum(weights[:bits])) * PS for bits in range(7)}
    table = blocks.weighted_delays(delay)
    assert table[0] == pytest.approx(140 * PS)
    assert table[5] == pytest.approx(140 * PS + 3.5 * PS + 14 * PS)
    assert table[39] == pytest.approx(140 * PS + (3.5 + 7 + 14 + 112) * PS)
    assert table[63] == pytest.approx(140 * PS + sum(weights) * PS)


def test_weighted_delays_reject_a_bit_that_removes_delay():
    delay = {0: 140 * PS, 1: 143 * PS, 3: 150 * PS, 7: 148 * PS, 15: 170 * PS, 31: 200 * PS, 63: 260 * PS}
    with pytest.raises(MeasureError):
        blocks.weighted_delays(delay)


def test_halves_delays_scale_the_lower_shape_into_the_upper_half():
    # lower half: 140 ps plus binary weights; upper half from 250 ps, twice the lower span
    weights = [3, 6, 12, 24, 48]
    lower = {(1 << bits) - 1: (140 + sum(weights[:bits])) * PS for bits in range(6)}
    delay = {**lower, 32: 250 * PS, 63: (250 + 2 * sum(weights)) * PS}
    table = blocks.halves_delays(delay)
    assert len(table) == 64
    assert table[5] == pytest.approx((140 + 3 + 12) * PS)
    assert table[31] == pytest.approx((140 + 93) * PS)
    assert table[32] == pytest.approx(250 * PS)
    assert table[37] == pytest.approx((250 + 2 * (3 + 12)) * PS)
    assert table[63] == pytest.approx((250 + 186) * PS)


def test_halves_delays_equal_the_weighted_sum_on_a_linear_line():
    weights = [3.5, 7, 14, 28, 56, 112]
    delay = {(1 << bits) - 1: (140 + sum(weights[:bits])) * PS for bits in range(7)}
    delay[32] = (140 + 112) * PS
    assert blocks.halves_delays(delay) == pytest.approx(blocks.weighted_delays(delay))


def test_halves_delays_reject_a_missing_code_or_an_upper_half_without_delay():
    delay = {0: 140 * PS, 1: 143 * PS, 3: 150 * PS, 7: 160 * PS, 15: 180 * PS, 31: 220 * PS, 63: 330 * PS}
    with pytest.raises(MeasureError):
        blocks.halves_delays(delay)
    with pytest.raises(MeasureError):
        blocks.halves_delays({**delay, 32: 335 * PS})


def test_edge_delay_takes_the_median_and_rejects_a_spread():
    sources = np.arange(10) * PERIOD
    assert blocks.edge_delay(sources, sources + 95 * PS, 0, 9 * PERIOD) == pytest.approx(95 * PS)
    jittered = sources + 95 * PS + np.where(np.arange(10) == 4, 20 * PS, 0.0)
    with pytest.raises(MeasureError):
        blocks.edge_delay(sources, jittered, 0, 9 * PERIOD)
    with pytest.raises(MeasureError):
        blocks.edge_delay(sources, np.array([]), 0, 9 * PERIOD)


def step_limit(deck):
    """The largest time step of a deck's transient, in seconds."""
    found = re.findall(r"^tran\s+\S+\s+\S+\s+\S+\s+([0-9.]+)p\s*$", deck, flags=re.M)
    if len(found) != 1:
        raise ValueError("the deck has no single transient with a step limit")
    return float(found[0]) * PS


def test_block_runs_step_like_the_lane():
    # a 4 ps limit made the line and buffer about 4 ps slower than the lane's 2 ps steps
    lane_step = float(lane.TIME_MAX.rstrip("p")) * PS
    decks = {"delay": blocks.delay_deck("", "", 0.7, 1.0),
             "link": blocks.link_deck("", "", "", 0.7)}
    for name, deck in decks.items():
        print(f"{name}: step limit {step_limit(deck) / PS:.1f} ps, lane {lane_step / PS:.1f} ps")
        assert step_limit(deck) == pytest.approx(lane_step)


def test_step_limit_rejects_a_deck_without_a_transient():
    with pytest.raises(ValueError):
        step_limit("putik model block run\n.end\n")
    assert step_limit("tran 1p 4.0e-09 0 4p\n") == pytest.approx(4 * PS)


# pulses and crosstalk

def lobe(t, at, peak, width=10 * PS):
    return peak * np.exp(-0.5 * ((t - at) / width) ** 2)


def link_wave(even_peak, odd_peak):
    """An all-zero stream that repeats every period, plus one lone bit of each parity."""
    time = np.arange(0, 7e-9, 0.5 * PS)
    base = 0.02 * np.sin(2 * np.pi * time / PERIOD) - lobe(time % PERIOD, 120 * PS, 0.01)
    wave = base.copy()
    for name, peak in (("even", even_peak), ("odd", odd_peak)):
        start = blocks.launch(name)
        shape = lobe(time, start + 360 * PS, peak) - lobe(time, start + 405 * PS, 0.9 * peak)
        wave += 2 * shape
    return time, wave


def test_pulse_response_reads_each_lone_bit_from_its_launch():
    time, wave = link_wave(0.150, 0.120)
    for name, peak in (("even", 0.150), ("odd", 0.120)):
        table = blocks.pulse_response(time, wave, name)
        volts = np.array(table["volts"])
        at = table["start"] + np.argmax(volts) * table["step"]
        print(f"{name}: peak {volts.max() * 1e3:.2f} mV at {at / PS:.1f} ps")
        assert volts.max() == pytest.approx(peak, rel=0.02)
        assert at == pytest.approx(360 * PS, abs=1 * PS)


def test_pulse_response_rejects_a_pulse_of_the_wrong_sign():
    time, wave = link_wave(-0.150, 0.120)
    with pytest.raises(MeasureError):
        blocks.pulse_response(time, wave, "even")


def test_pulse_response_rejects_a_short_record():
    time, wave = link_wave(0.150, 0.120)
    keep = time < blocks.launch("odd")
    with pytest.raises(MeasureError):
        blocks.pulse_response(time[keep], wave[keep], "odd")


def test_crosstalk_folds_one_period_and_rejects_a_drift():
    time = np.arange(0, 3e-9, 0.5 * PS)
    wave = 0.008 * np.sin(2 * np.pi * (time - blocks.FRAME) / PERIOD)
    table = blocks.crosstalk(time, wave)
    volts = np.array(table["volts"])
    assert len(volts) * table["step"] == pytest.approx(PERIOD)
    assert volts[int(round(62.5 * PS / table["step"]))] == pytest.approx(0.008, rel=1e-3)
    drifting = wave * (1 + 3 * (time - blocks.FRAME) / 1e-9)
    with pytest.raises(MeasureError):
        blocks.crosstalk(time, drifting)


# driven level

EVEN_PHASE = 40 * PS


def known_level(phase, sign=1.0):
    """+11 mV at the even phase and -20 mV one UI later, a cosine over the period."""
    return sign * (-0.0045 + 0.0155 * np.cos(2 * np.pi * (phase - EVEN_PHASE) / PERIOD))


def driven_wave(sign=1.0, stop=4.7e-9):
    """Clock crosstalk throughout, then from the frame a driven all-zero stream with one lone 1
    of each parity and a known level."""
    time = np.arange(0, stop, 0.5 * PS)
    wave = 0.008 * np.sin(2 * np.pi * (time - blocks.FRAME) / PERIOD)
    wave += np.where(time >= blocks.FRAME, known_level((time - blocks.FRAME) % PERIOD, sign), 0.0)
    lone = {round(blocks.launch(name) / PS) for name in ("even", "odd")}
    for bit in range(40):
        start = blocks.FRAME + bit * 125 * PS
        peak = 0.150 if bit % 2 == 0 else 0.120
        symbol = 1.0 if round(start / PS) in lone else -1.0
        wave += symbol * (lobe(time, start + 360 * PS, peak) - lobe(time, start + 405 * PS, 0.9 * peak))
    return time, wave


def measured_level(time, wave):
    pulses = {name: blocks.pulse_response(time, wave, name) for name in ("even", "odd")}
    return blocks.driven_level(time, wave, pulses, blocks.crosstalk(time, wave))


def level_at(table, phase):
    grid = table["start"] + table["step"] * np.arange(len(table["volts"]))
    return float(np.interp(phase, grid, table["volts"], period=PERIOD))


def test_driven_level_recovers_the_known_level_at_each_phase():
    table = measured_level(*driven_wave())
    assert len(table["volts"]) * table["step"] == pytest.approx(PERIOD)
    for phase, expected in ((EVEN_PHASE, 0.011), (EVEN_PHASE + 125 * PS, -0.020)):
        found = level_at(table, phase)
        print(f"level at {phase / PS:.0f} ps: {found * 1e3:.2f} mV, expected {expected * 1e3:.1f} mV")
        assert found == pytest.approx(expected, abs=0.5e-3)
    grid = np.arange(len(table["volts"])) * table["step"]
    assert np.max(np.abs(np.array(table["volts"]) - known_level(grid))) < 0.5e-3


def test_driven_level_shows_a_swapped_sign():
    table = measured_level(*driven_wave(sign=-1.0))
    assert level_at(table, EVEN_PHASE) == pytest.approx(-0.011, abs=0.5e-3)
    assert level_at(table, EVEN_PHASE + 125 * PS) == pytest.approx(0.020, abs=0.5e-3)


def test_zero_stream_is_minus_the_pulses_of_both_parities():
    # flat pulses of 100 mV (even) and 60 mV (odd), each two UI long, sum to minus 160 mV
    step = 0.5 * PS
    flat = {"start": 200 * PS, "step": step, "volts": [0.0] + [0.1] * 499 + [0.0]}
    odd = {"start": 200 * PS, "step": step, "volts": [0.0] + [0.06] * 499 + [0.0]}
    total = blocks.zero_stream({"even": flat, "odd": odd}, step)
    assert len(total) == round(PERIOD / step)
    assert np.median(total) == pytest.approx(-0.160, abs=1e-6)


def test_driven_level_rejects_a_short_record():
    time, wave = driven_wave()
    keep = time < blocks.FRAME + 1.2e-9
    with pytest.raises(MeasureError):
        measured_level(time[keep], wave[keep])


def test_driven_level_rejects_a_stretch_under_two_periods(monkeypatch):
    time, wave = driven_wave()
    pulses = {name: blocks.pulse_response(time, wave, name) for name in ("even", "odd")}
    undriven = blocks.crosstalk(time, wave)
    monkeypatch.setattr(blocks, "DRIVER_ON", 0.5e-9)
    with pytest.raises(MeasureError):
        blocks.driven_level(time, wave, pulses, undriven)


def test_driven_level_rejects_a_drifting_or_garbled_stretch():
    time, wave = driven_wave()
    pulses = {name: blocks.pulse_response(time, wave, name) for name in ("even", "odd")}
    undriven = blocks.crosstalk(time, wave)

    # a level that grows by 10 mV over the stretch does not repeat
    ramp = np.clip((time - blocks.FRAME - 0.75e-9) / 0.75e-9, 0.0, 1.0) * 0.010
    with pytest.raises(MeasureError):
        blocks.driven_level(time, wave + ramp, pulses, undriven)

    # a hole in the record
    broken = wave.copy()
    broken[np.argmin(np.abs(time - blocks.FRAME - 1.0e-9))] = np.nan
    with pytest.raises(MeasureError):
        blocks.driven_level(time, broken, pulses, undriven)

    # a crosstalk table on another grid
    coarse = {"start": 0.0, "step": 1 * PS, "volts": undriven["volts"][::2]}
    with pytest.raises(MeasureError):
        blocks.driven_level(time, wave, pulses, coarse)


# amplifier

def test_offset_table_adds_the_binary_weights_and_scales_the_other_sign():
    thresholds = {0: 0.020, 31: 0.020 - 0.0019 * 31}
    for bit in range(5):
        thresholds[32 | 1 << bit] = 0.020 + 0.0020 * (1 << bit)
    table = blocks.offset_table(thresholds)
    assert table[0] == pytest.approx(0.020)
    assert table[32 | 13] == pytest.approx(0.020 + 0.0020 * 13)
    assert table[63] == pytest.approx(0.020 + 0.0020 * 31)
    assert table[13] == pytest.approx(0.020 - 0.0019 * 13)
    assert table[31] == pytest.approx(thresholds[31])


def test_offset_table_rejects_a_bit_that_moves_the_wrong_way():
    thresholds = {0: 0.020, 31: 0.020 - 0.0019 * 31}
    for bit in range(5):
        thresholds[32 | 1 << bit] = 0.020 + 0.0020 * (1 << bit)
    thresholds[32 | 4] = 0.020 - 0.008
    with pytest.raises(MeasureError):
        blocks.offset_table(thresholds)


def test_input_noise_of_white_noise_through_a_rectangular_aperture():
    # 10 nV/rtHz through a 10 ps window integrates over 1 / (2 x 10 ps) = 50 GHz
    frequency = np.logspace(6, 13.5, 4000)
    density = np.full_like(frequency, 10e-9)
    offsets = np.arange(8) * 1.25 * PS
    weights = np.ones(8)
    sigma = blocks.input_noise(frequency, density, offsets, weights)
    assert sigma == pytest.approx(10e-9 * np.sqrt(50e9), rel=0.03)

    # a window twice as long halves the noise power
    wide = blocks.input_noise(frequency, density, np.arange(16) * 1.25 * PS, np.ones(16))
    assert wide == pytest.approx(sigma / np.sqrt(2), rel=0.03)


def test_input_noise_rejects_a_garbled_spectrum():
    frequency = np.logspace(6, 12, 50)
    density = np.full_like(frequency, 10e-9)
    density[7] = np.nan
    with pytest.raises(MeasureError):
        blocks.input_noise(frequency, density, [0.0, 1 * PS], [1.0, 1.0])
    with pytest.raises(MeasureError):
        blocks.input_noise(frequency[:5], density[:5], [0.0, 1 * PS], [1.0, 1.0])


# deserialiser capture

def flop_run(leads, rise, fall, vdd=0.7):
    """A capture run on made-up flops: ck_des rises at 300 ps and every period after, each
    latch changes lead ahead of its edge, the even one toggling and the odd one opposite, and
    each flop takes its latch after the clock to output that rise(lead) or fall(lead) gives,
    None where the capture fails."""
    time = np.arange(0, (len(leads) + 2) * 250, 0.25) * PS
    ramp = 2 * PS

    def wave(changes, start):
        points_t, points_v = [time[0]], [start * vdd]
        for when, level in sorted(changes):
            points_t += [when - ramp / 2, when + ramp / 2]
            points_v += [points_v[-1], level * vdd]
        return np.interp(time, points_t + [time[-1]], points_v + [points_v[-1]])

    edges = 300 * PS + PERIOD * np.arange(len(leads) + 1)
    clock = [(edge, 1) for edge in edges] + [(edge - PERIOD / 2, 0) for edge in edges]
    waves = {"v(ck_des)": wave(clock, 0)}
    for data, output, first in (("v(qe)", "v(xdes.ae)", 1), ("v(qo)", "v(xdes.ao)", 0)):
        flop, held, changes = 1 - first, [], []
        for k, lead in enumerate(leads):
            value = first if k % 2 == 0 else 1 - first
            changes.append((edges[k] - lead, value))
            delay = (rise if value else fall)(lead)
            if delay is not None and value != flop:
                held.append((edges[k] + delay, value))
                flop = value
        waves[data], waves[output] = wave(changes, 1 - first), wave(held, 1 - first)
    return time, waves


LEADS = [60 * PS] + [lead * PS for lead in range(32, -17, -4) for _ in (0, 1)]


def test_capture_setup_takes_the_smallest_lead_captured():
    print("rising data taken down to a 10 ps lead at 30 ps, falling down to 2 ps at 25 ps: setup 12 ps")
    rise = lambda lead: 30 * PS if lead >= 10 * PS else None
    fall = lambda lead: 25 * PS if lead >= 2 * PS else None
    time, waves = flop_run(LEADS, rise, fall)
    setup, clock_to_q = blocks.capture_timing(time, waves, 0.7)
    assert setup == pytest.approx(12 * PS, abs=0.1 * PS)
    assert clock_to_q == pytest.approx(30 * PS, abs=0.1 * PS)


def test_capture_setup_interpolates_the_pushout_of_the_slower_edge():
    print("falling data 30 ps down to 16 ps, 36 ps at 12 ps, then failing: 10 % pushout at 14 ps")
    rise = lambda lead: 25 * PS if lead >= 4 * PS else None
    fall = lambda lead: 30 * PS if lead >= 16 * PS else (36 * PS if lead >= 12 * PS else None)
    time, waves = flop_run(LEADS, rise, fall)
    setup, clock_to_q = blocks.capture_timing(time, waves, 0.7)
    assert setup == pytest.approx(14 * PS, abs=0.1 * PS)
    assert clock_to_q == pytest.approx(30 * PS, abs=0.1 * PS)


def test_capture_setup_may_be_negative():
    print("data taken up to 4 ps after its edge: setup -4 ps")
    rise = lambda lead: 20 * PS if lead >= -4 * PS else None
    fall = lambda lead: 20 * PS if lead >= -8 * PS else None
    time, waves = flop_run(LEADS, rise, fall)
    setup, _ = blocks.capture_timing(time, waves, 0.7)
    assert setup == pytest.approx(-4 * PS, abs=0.1 * PS)


def test_capture_timing_needs_a_failure_a_capture_and_every_node():
    always = lambda lead: 20 * PS
    time, waves = flop_run(LEADS, always, always)
    with pytest.raises(MeasureError):
        blocks.capture_timing(time, waves, 0.7)
    never = lambda lead: None
    time, waves = flop_run(LEADS, never, always)
    with pytest.raises(MeasureError):
        blocks.capture_timing(time, waves, 0.7)
    time, waves = flop_run(LEADS, lambda lead: 20 * PS if lead > 0 else None, always)
    with pytest.raises(MeasureError):
        blocks.capture_timing(time, {key: value for key, value in waves.items() if key != "v(xdes.ao)"}, 0.7)
    with pytest.raises(MeasureError):
        blocks.capture_timing(time, dict(waves, **{"v(ck_des)": np.zeros_like(time)}), 0.7)


def test_capture_deck_moves_the_data_later_at_each_edge():
    print("the capture run's latch inputs fall one step later before each ck_des edge")
    deck = blocks.capture_deck("* header", "* cells", 0.7)
    assert "xdes qe qo ck_des ck2_rx rxd0 rxd1 rxd2 rxd3 vdd_rx 0 deser_2to4" in deck
    falls = {}
    for name in ("se_n", "re_n", "so_n", "ro_n"):
        points = re.search(rf"^v{name} {name} 0 pwl\((.*)\)$", deck, re.M).group(1).split()
        times = np.array(points[0::2], dtype=float)
        levels = np.array(points[1::2], dtype=float)
        falls[name] = times[1:][(levels[:-1] > 0.35) & (levels[1:] < 0.35)]
    edges = blocks.CAPTURE_FIRST + blocks.EDGE / 2 + PERIOD * np.arange(len(blocks.CAPTURE_OFFSETS))
    even = np.sort(np.concatenate([falls["se_n"], falls["re_n"]])) - 5 * PS
    assert np.allclose(edges - even, blocks.CAPTURE_OFFSETS, atol=0.01 * PS)
    assert np.allclose(np.sort(np.concatenate([falls["so_n"], falls["ro_n"]])), even + 5 * PS)
    assert len(falls["se_n"]) == len(falls["ro_n"])


def test_params_reject_capture_timing_outside_a_period():
    from model.params import ParamsError, synthetic
    assert synthetic(timing={"resolve": 58e-12, "setup": -3e-12, "clock_to_q": 42e-12})["timing"]["setup"] == -3e-12
    for timing in ({"resolve": 0.0, "setup": 8e-12, "clock_to_q": 20e-12},
                   {"resolve": 35e-12, "setup": 8e-12, "clock_to_q": 300e-12},
                   {"resolve": 35e-12, "setup": -200e-12, "clock_to_q": 20e-12},
                   {"resolve": 35e-12, "setup": "8 ps", "clock_to_q": 20e-12}):
        with pytest.raises(ParamsError):
            synthetic(timing=timing)


# clock amplifier thresholds

def clock_waves(positive=0.220, negative=0.230, drift=0.0, stop=7e-9):
    """Clock coil voltages: a lobe of each sign every period, rising edges at the frame's phase."""
    time = np.arange(0, stop, 0.5 * PS)

    def distance(at):
        return (time - blocks.FRAME - at + PERIOD / 2) % PERIOD - PERIOD / 2

    half = 0.5 * (lobe(distance(95 * PS), 0, positive, 12 * PS) - lobe(distance(220 * PS), 0, negative, 12 * PS))
    half *= 1 + drift * time / stop
    return time, {"v(rxk_p)": 0.45 + half, "v(rxk_n)": 0.45 - half}


def test_clock_peaks_and_period_read_both_signs():
    time, waves = clock_waves()
    positive, negative = blocks.clock_peaks(time, waves)
    period = blocks.clock_period(time, waves)
    half = np.array(period["half"])
    print(f"peaks {positive * 1e3:.1f} / {negative * 1e3:.1f} mV, period {2 * half.max() * 1e3:.1f} / "
          f"{-2 * half.min() * 1e3:.1f} mV")
    assert positive == pytest.approx(0.220, rel=1e-3) and negative == pytest.approx(0.230, rel=1e-3)
    assert len(half) * period["step"] == pytest.approx(PERIOD)
    assert np.argmax(half) * period["step"] == pytest.approx(95 * PS, abs=1 * PS)
    assert -2 * half.min() == pytest.approx(0.230, rel=1e-3)
    assert np.mean(period["mode"]) == pytest.approx(0.45)


def test_clock_period_rejects_a_drift_or_a_short_record():
    with pytest.raises(MeasureError):
        blocks.clock_period(*clock_waves(drift=1.0))
    with pytest.raises(MeasureError):
        blocks.clock_period(*clock_waves(stop=blocks.ARRIVAL_START + 1.5 * PERIOD))
    time, waves = clock_waves()
    waves["v(rxk_p)"][len(time) - 100] = np.nan
    with pytest.raises(MeasureError):
        blocks.clock_peaks(time, waves)


def test_series_rebuilds_the_period():
    period = blocks.clock_period(*clock_waves())
    text, miss = blocks.series(period["half"])
    print(f"{blocks.HARMONICS} harmonics miss the period by {miss * 1e6:.1f} uV")
    assert miss < 1e-3
    assert text.count("sin(") == blocks.HARMONICS


def edges_wave(peaks, hit, stop, vdd=0.7, delay=25 * PS):
    """An output that starts low and, for each lobe with hit true, moves to its sign 25 ps after its peak."""
    time = np.arange(0, stop, 1 * PS)
    out = np.zeros_like(time)
    state = 0.0
    last = 0.0
    for (at, sign), ok in zip(peaks, hit):
        if ok:
            out[(time >= last)] = state
            last = at + delay
            state = vdd if sign > 0 else 0.0
    out[time >= last] = state
    return time, out


def period_table():
    return blocks.clock_period(*clock_waves())


def test_threshold_deck_goes_straight_to_source_stepping_without_klu():
    envelope, stop, _ = blocks.startup_plan(0.7)
    lines = blocks.threshold_deck("", "", 0.7, period_table(), envelope, stop, "_startup0").splitlines()
    options = [line for line in lines if line.startswith(".options")]
    print(options)
    assert options == [".options rshunt=1e9 noopiter gminsteps=0"]
    assert f"tran 1p {stop:.4e} 0 2p" in lines


def test_lobe_hits_and_missed_sign_in_both_orders():
    period = period_table()
    peaks = blocks.lobe_peaks(period, 1e-9, 3e-9)
    signs = [sign for _, sign in peaks]
    assert signs[0] == 1 and all(a != b for a, b in zip(signs, signs[1:]))
    every = blocks.lobe_hits(*edges_wave(peaks, [True] * len(peaks), 3.2e-9), peaks, 0.7)
    assert every.all() and blocks.missed_sign(peaks, every) is None

    # a negative lobe missed first leaves the next positive lobe without its edge too
    hit = [not (j == 3) for j in range(len(peaks))]
    found = blocks.lobe_hits(*edges_wave(peaks, hit, 3.2e-9), peaks, 0.7)
    assert list(np.nonzero(~found)[0]) == [3, 4]
    assert blocks.missed_sign(peaks, found) == "negative"

    # a positive lobe missed first
    hit = [not (j == 4) for j in range(len(peaks))]
    found = blocks.lobe_hits(*edges_wave(peaks, hit, 3.2e-9), peaks, 0.7)
    assert blocks.missed_sign(peaks, found) == "positive"

    # each sign missed on its own
    hit = [j not in (2, 5) for j in range(len(peaks))]
    found = blocks.lobe_hits(*edges_wave(peaks, hit, 3.2e-9), peaks, 0.7)
    assert blocks.missed_sign(peaks, found) == "both"


def test_lobe_hits_rejects_a_swapped_edge_and_a_garbled_or_short_record():
    period = period_table()
    peaks = blocks.lobe_peaks(period, 1e-9, 3e-9)
    time, out = edges_wave(peaks, [True] * len(peaks), 3.2e-9)
    assert not blocks.lobe_hits(time, 0.7 - out, peaks, 0.7).any()
    garbled = out.copy()
    garbled[1500] = np.nan
    with pytest.raises(MeasureError):
        blocks.lobe_hits(time, garbled, peaks, 0.7)
    keep = time < 2.5e-9
    with pytest.raises(MeasureError):
        blocks.lobe_hits(time[keep], out[keep], peaks, 0.7)


def known_trial(positive, negative, calls):
    """A stand-in run that toggles on a lobe of each sign at or above its own share."""
    def trial(share):
        calls.append(share)
        if share >= max(positive, negative):
            return True, None
        return False, "negative" if negative > positive and share >= positive else (
            "positive" if share >= negative else "both")
    return trial


@pytest.mark.parametrize("positive, negative, sign", [(0.62, 0.733, "negative"), (0.733, 0.62, "positive")])
def test_search_share_places_the_worse_sign_within_the_tolerance(positive, negative, sign):
    calls = []
    share, missed, (low, high) = blocks.search_share(known_trial(positive, negative, calls), "settled")
    print(f"share {share:.4f} from {len(calls)} runs, bracket {low:.4f} to {high:.4f}, {missed} missed first")
    assert share == pytest.approx(0.733, abs=blocks.SHARE_TOLERANCE)
    assert missed == sign
    assert calls[0] == 1.0 and low in calls and high in calls and low < 0.733 <= high
    assert len(calls) <= 7


def test_search_share_brackets_a_low_threshold_and_fails_without_a_bracket():
    calls = []
    share, missed, _ = blocks.search_share(known_trial(0.13, 0.16, calls), "start-up")
    assert share == pytest.approx(0.16, abs=blocks.SHARE_TOLERANCE) and missed == "negative"
    with pytest.raises(MeasureError):
        blocks.search_share(lambda share: (False, "both"), "settled")
    with pytest.raises(MeasureError):
        blocks.search_share(lambda share: (True, None), "settled")


@pytest.mark.parametrize("positive, negative", [(0.62, 0.733), (0.733, 0.62), (0.13, 0.16), (0.16, 0.13)])
@pytest.mark.parametrize("guess", [0.05, 0.3, 0.6, 0.72, 0.75, 0.8, 0.99, 1.2])
def test_search_share_with_a_guess_ends_on_the_bisections_bracket(positive, negative, guess):
    plain, guessed = [], []
    expected = blocks.search_share(known_trial(positive, negative, plain), "settled")
    found = blocks.search_share(known_trial(positive, negative, guessed), "settled", guess=guess)
    print(f"guess {guess}: {len(guessed)} runs against {len(plain)}, bracket {found[2]}")
    assert found == expected
    assert guessed[0] == 1.0 and found[2][0] in guessed and found[2][1] in guessed


@pytest.mark.parametrize("positive, negative, sign", [(0.62, 0.733, "negative"), (0.733, 0.62, "positive")])
def test_search_share_from_the_bracket_below_runs_three_times(positive, negative, sign):
    calls = []
    share, missed, (low, high) = blocks.search_share(known_trial(positive, negative, calls), "settled",
                                                     guess=0.733 - 0.03125)
    print(f"runs at {calls}")
    assert calls == [1.0, high, low] or calls == [1.0, low, high]
    assert low < 0.733 <= high and high - low == pytest.approx(0.03125) and missed == sign


def test_search_share_with_a_guess_fails_on_a_dead_or_unmoved_amplifier():
    with pytest.raises(MeasureError):
        blocks.search_share(lambda share: (False, "both"), "settled", guess=0.7)
    with pytest.raises(MeasureError):
        blocks.search_share(lambda share: (True, None), "settled", guess=0.7)
    with pytest.raises(MeasureError):
        blocks.search_share(lambda share: (True, None), "settled", guess=0.05)


def stand_in_amplifier(folder, positive, negative, vdd, period, write=True, garble=False):
    """A stand-in for ngspice on the threshold decks: ck_rx follows each lobe whose envelope is at or
    above its sign's share, read from the deck's envelope source and stop time."""
    def run(deck, run_folder, name):
        points = re.search(r"^venv envelope 0 pwl\((.*)\)$", deck, flags=re.M).group(1).split()
        envelope = np.array(points, dtype=float).reshape(-1, 2)
        stop = float(re.search(r"^tran 1p (\S+) 0 2p$", deck, flags=re.M).group(1))
        table = re.search(r"^wrdata (\S+) v\(ck_rx\)$", deck, flags=re.M).group(1)
        peaks = blocks.lobe_peaks(period, 0.0, stop)
        share = np.interp([at for at, _ in peaks], envelope[:, 0], envelope[:, 1])
        hit = [level >= (positive if sign > 0 else negative) - 1e-9 for (_, sign), level in zip(peaks, share)]
        time, out = edges_wave(peaks, hit, stop, vdd)
        if garble:
            out[len(out) // 2] = np.nan
        Path(run_folder).mkdir(parents=True, exist_ok=True)
        if write:
            np.savetxt(Path(run_folder) / table, np.column_stack([time, out]))
        return ""
    return run


@pytest.mark.parametrize("positive, negative, sign", [(0.55, 0.71, "negative"), (0.71, 0.55, "positive")])
def test_lobe_thresholds_on_a_stand_in_amplifier(tmp_path, monkeypatch, positive, negative, sign):
    period = period_table()
    monkeypatch.setattr(blocks.spice, "run", stand_in_amplifier(tmp_path, positive, negative, 0.7, period))
    shares = blocks.lobe_thresholds("", "", 0.7, period, tmp_path)
    print(shares)
    assert shares["settled_share"] == pytest.approx(0.71, abs=blocks.SHARE_TOLERANCE)
    assert shares["startup_share"] == pytest.approx(0.71, abs=blocks.SHARE_TOLERANCE)
    assert shares["settled_missed_sign"] == sign


def test_lobe_thresholds_fail_on_a_missing_or_garbled_output_or_a_dead_amplifier(tmp_path, monkeypatch):
    from putik.spice import SpiceError
    period = period_table()
    monkeypatch.setattr(blocks.spice, "run", stand_in_amplifier(tmp_path, 0.5, 0.5, 0.7, period, write=False))
    with pytest.raises(SpiceError):
        blocks.lobe_thresholds("", "", 0.7, period, tmp_path / "missing")
    monkeypatch.setattr(blocks.spice, "run", stand_in_amplifier(tmp_path, 0.5, 0.5, 0.7, period, garble=True))
    with pytest.raises(MeasureError):
        blocks.lobe_thresholds("", "", 0.7, period, tmp_path / "garbled")
    monkeypatch.setattr(blocks.spice, "run", stand_in_amplifier(tmp_path, 1.2, 0.5, 0.7, period))
    with pytest.raises(MeasureError):
        blocks.lobe_thresholds("", "", 0.7, period, tmp_path / "dead")


def test_plans_settle_hold_and_check_every_lobe():
    period = period_table()
    envelope, stop, checked = blocks.startup_plan(0.7)
    ramp = blocks.RAMP_PERIODS * PERIOD
    peaks = blocks.lobe_peaks(period, checked, stop - blocks.UI)
    print(f"start-up: {len(peaks)} lobes from {checked * 1e9:.3f} ns")
    assert checked - ramp >= 6e-9 and len(peaks) == round(2 * 3e-9 / PERIOD)
    assert np.interp(ramp / 2, *np.array(envelope).T) == pytest.approx(0.35)

    envelope, stop, step = blocks.settled_plan(0.7, period)
    peaks = blocks.lobe_peaks(period, step, stop - blocks.UI)
    print(f"settled: step at {step * 1e9:.3f} ns, {len(peaks)} lobes after it")
    assert step - blocks.RAMP_PERIODS * PERIOD >= 6e-9 and stop - step >= 3e-9
    assert len(peaks) == round(2 * 3e-9 / PERIOD)
    times, levels = np.array(envelope).T
    assert np.interp(step - 5 * PS, times, levels) == 1.0 and np.interp(step + 5 * PS, times, levels) == 0.7
    assert abs(np.interp(step % PERIOD, np.arange(len(period["half"])) * period["step"], period["half"])) < 0.01


def test_startup_plan_checks_only_after_the_loop_has_settled():
    envelope, stop, checked = blocks.startup_plan(0.6)
    assert envelope[0] == (0.0, 0.0) and envelope[1][1] == 0.6 and envelope[-1] == (stop, 0.6)
    assert checked >= blocks.RAMP_PERIODS * PERIOD + blocks.SETTLE_TIME
    assert stop - checked >= blocks.HOLD_TIME


def slow_start_amplifier(folder, share_now, share_late, start_late, vdd, period):
    """A stand-in that runs at once on lobes at or above share_now, and on lobes at or above
    share_late only after start_late, as a loop that pulls a weak clock in from rest."""
    def run(deck, run_folder, name):
        points = re.search(r"^venv envelope 0 pwl\((.*)\)$", deck, flags=re.M).group(1).split()
        envelope = np.array(points, dtype=float).reshape(-1, 2)
        stop = float(re.search(r"^tran 1p (\S+) 0 2p$", deck, flags=re.M).group(1))
        table = re.search(r"^wrdata (\S+) v\(ck_rx\)$", deck, flags=re.M).group(1)
        peaks = blocks.lobe_peaks(period, 0.0, stop)
        level = np.interp([at for at, _ in peaks], envelope[:, 0], envelope[:, 1])
        hit = [value >= share_now - 1e-9 or (value >= share_late - 1e-9 and at > start_late)
               for (at, _), value in zip(peaks, level)]
        time, out = edges_wave(peaks, hit, stop, vdd)
        Path(run_folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(run_folder) / table, np.column_stack([time, out]))
        return ""
    return run


def test_startup_share_counts_a_clock_that_starts_late_from_rest(tmp_path, monkeypatch):
    period = period_table()
    run = slow_start_amplifier(tmp_path, 0.98, 0.62, 3.1e-9, 0.7, period)
    monkeypatch.setattr(blocks.spice, "run", run)
    trial = blocks.share_trial("", "", 0.7, period, tmp_path, "startup")
    assert trial(0.8)[0]
    assert not trial(0.55)[0]
    share, _, _ = blocks.search_share(trial, "start-up")
    print(f"start-up share {share:.3f} against 0.62")
    assert share == pytest.approx(0.62, abs=blocks.SHARE_TOLERANCE)

    # a clock that only runs on the full lobe from rest is still placed at the full lobe
    monkeypatch.setattr(blocks.spice, "run", slow_start_amplifier(tmp_path, 0.98, 0.98, 0.0, 0.7, period))
    share, _, _ = blocks.search_share(blocks.share_trial("", "", 0.7, period, tmp_path / "full", "startup"),
                                      "start-up")
    assert share == pytest.approx(0.98, abs=blocks.SHARE_TOLERANCE)
