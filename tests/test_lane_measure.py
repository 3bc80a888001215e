"""Lane bench measurement tests"""

import argparse

import numpy as np
import pytest

from benches import lane
from putik.measure import MeasureError

PS = 1e-12


# clocks and words

def square(time, period, delay, vdd=0.7):
    phase = ((time - delay) % period) / period
    return np.where(phase < 0.5, vdd, 0.0)


def test_sampling_instants_alternate_and_carry_the_centroid():
    time = np.arange(0, 2000, 0.25) * PS
    waves = {"v(xrx.ck_e)": square(time, 250 * PS, 10 * PS), "v(xrx.ck_o)": square(time, 250 * PS, 135 * PS)}
    instants, owners = lane.sampling_instants(time, waves, 0.7, 500 * PS, 12 * PS)
    assert list(owners[:4]) == ["even", "odd", "even", "odd"]
    assert instants[0] / PS == pytest.approx(510 + 12, abs=0.5)
    assert np.allclose(np.diff(instants) / PS, 125, atol=0.5)


def test_sampling_instants_need_both_clocks_running():
    time = np.arange(0, 2000, 0.25) * PS
    waves = {"v(xrx.ck_e)": square(time, 250 * PS, 10 * PS), "v(xrx.ck_o)": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        lane.sampling_instants(time, waves, 0.7, 500 * PS, 12 * PS)


def test_received_bits_read_rxd0_first_at_ck2_falling_edges():
    time = np.arange(0, 5500, 0.5) * PS
    words = [[1, 0, 0, 0], [1, 1, 0, 1], [0, 0, 1, 0], [0, 1, 1, 1], [1, 0, 1, 1], [0, 1, 0, 0],
             [1, 1, 1, 0], [0, 0, 0, 1], [1, 0, 0, 1], [0, 1, 1, 0]]
    # words change at ck2_rx rising edges (every 500 ps from 100 ps) and are read 250 ps later
    index = np.clip(((time - 100 * PS) // (500 * PS)).astype(int), 0, len(words) - 1)
    waves = {"v(ck2_rx)": square(time, 500 * PS, 100 * PS)}
    for bit in range(4):
        waves[f"v(rxd{bit})"] = 0.7 * np.array([words[k][bit] for k in index])
    bits = lane.received_bits(time, waves, 0.7, 0.0)
    assert list(bits[:8]) == [1, 0, 0, 0, 1, 1, 0, 1]
    waves["v(rxd0)"], waves["v(rxd3)"] = waves["v(rxd3)"], waves["v(rxd0)"]
    assert list(lane.received_bits(time, waves, 0.7, 0.0)[:4]) != [1, 0, 0, 0]


def test_clock_start_is_the_edge_after_the_last_gap():
    time = np.arange(0, 8000, 0.5) * PS
    clock = square(time, 500 * PS, 100 * PS)
    clock[(time > 1500 * PS) & (time < 4100 * PS)] = 0.0
    waves = {"v(ck2_rx)": clock}
    assert lane.clock_start(time, waves, 0.7) / PS == pytest.approx(4350, abs=1)
    steady = {"v(ck2_rx)": square(time, 500 * PS, 100 * PS)}
    assert lane.clock_start(time, steady, 0.7) / PS == pytest.approx(350, abs=1)


def test_clock_start_needs_a_running_clock():
    time = np.arange(0, 3000, 0.5) * PS
    with pytest.raises(MeasureError):
        lane.clock_start(time, {"v(ck2_rx)": np.zeros_like(time)}, 0.7)


def test_received_bits_need_a_running_word_clock():
    time = np.arange(0, 3000, 0.5) * PS
    waves = {"v(ck2_rx)": np.zeros_like(time)}
    for bit in range(4):
        waves[f"v(rxd{bit})"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        lane.received_bits(time, waves, 0.7, 0.0)


# margins and energy

def test_pulse_figures_split_even_and_odd_margins():
    time = np.arange(0, 11000, 0.5) * PS
    sent = np.array([1, 0] * 20 + [1, 1, 0, 0] * 10)
    instants = (500 + 125 * np.arange(80)) * PS
    owners = np.array(["even", "odd"] * 40)
    levels = np.where(sent == 1, 0.06, -0.06) + np.where(owners == "odd", -0.02, 0.0)
    vdiff = np.interp(time, instants, levels)
    waves = {"v(rxc_p)": vdiff, "v(rxc_n)": np.zeros_like(time)}
    pulse, margins, errors, span = lane.pulse_figures(time, waves, sent, instants, owners,
                                                (np.array([0.0]), np.array([1.0])), {"even": 0.0, "odd": 0.0})
    assert errors == 0
    assert pulse == pytest.approx(0.04)
    assert margins["even"] == pytest.approx(0.06)
    assert margins["odd"] == pytest.approx(0.04)
    assert span == (0, 80)


def test_margin_error_takes_the_worse_amplifier():
    lane_margins = {"even": 0.100, "odd": 0.050}
    assert lane.margin_error_pct({"even": 0.110, "odd": 0.050}, lane_margins) == pytest.approx(10.0)
    assert lane.margin_error_pct({"even": 0.100, "odd": 0.040}, lane_margins) == pytest.approx(20.0)
    assert lane.margin_error_pct({"even": 0.090, "odd": 0.060}, lane_margins) == pytest.approx(20.0)
    assert lane.margin_error_pct({"even": 0.060, "odd": 0.090}, {"even": 0.090, "odd": 0.060}) == \
        pytest.approx(50.0)


def test_margin_error_is_relative_to_the_transistors():
    assert lane.margin_error_pct({"even": 0.2, "odd": 0.1}, {"even": 0.1, "odd": 0.1}) == pytest.approx(100.0)
    assert lane.margin_error_pct({"even": 0.1, "odd": 0.1}, {"even": 0.2, "odd": 0.1}) == pytest.approx(50.0)
    assert lane.margin_error_pct({"even": 0.05, "odd": 0.1}, {"even": -0.05, "odd": 0.1}) == pytest.approx(200.0)


def test_margin_error_needs_both_amplifiers():
    with pytest.raises(MeasureError):
        lane.margin_error_pct({"even": 0.1}, {"even": 0.1, "odd": 0.1})
    with pytest.raises(MeasureError):
        lane.margin_error_pct({"even": 0.1, "odd": float("nan")}, {"even": 0.1, "odd": 0.1})
    with pytest.raises(MeasureError):
        lane.margin_error_pct({"even": 0.1, "odd": 0.1}, {"even": 0.0, "odd": 0.1})


def test_line_room_counts_to_the_nearer_end():
    assert lane.line_room(2) == 2
    assert lane.line_room(61) == 2
    assert lane.line_room(31) == 31
    assert lane.line_room(0) == 0
    with pytest.raises(MeasureError):
        lane.line_room(64)
    with pytest.raises(MeasureError):
        lane.line_room(-1)


def test_energies_count_delivered_current_as_positive():
    time = np.linspace(0, 4e-9, 401)
    waves = {f"i(v{supply})": np.full_like(time, -1e-3) for supply in lane.SUPPLIES}
    result = lane.energies(time, waves, 0.7, 1e-9, 2e-9)
    assert result["vdd_drv"] == pytest.approx(0.7e-3 * 1e-9 / 8)
    assert all(value > 0 for value in result.values())


# model figures over the lane's span

class FlatLink:
    """A stand-in link: each amplifier reads 100 mV of the bit's sign, 60 mV at one bit."""

    def __init__(self, weak_bit, offsets):
        self.weak_bit = weak_bit
        self.offsets = offsets

    def amplifier_inputs(self, bits, codes, weighted=True):
        symbols = 2.0 * np.asarray(bits) - 1.0
        out = {}
        for parity, name in ((0, "even"), (1, "odd")):
            decided = np.arange(parity, len(bits), 2)
            volts = 0.1 * symbols[decided]
            volts[decided == self.weak_bit] *= 0.6
            out[name] = (decided, volts if weighted else 1.5 * volts)
        return out

    def offset(self, name, codes):
        return self.offsets[name]


def test_model_figures_read_only_the_lanes_span():
    sent = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 10)
    link = FlatLink(weak_bit=16 + 30, offsets={"even": 0.01, "odd": -0.02})
    margins, pulse = lane.model_figures(link, sent, (20, 40), None)
    assert margins["even"] == pytest.approx(0.06 - 0.01)
    assert margins["odd"] == pytest.approx(0.1 - 0.02)
    assert pulse == pytest.approx(0.09)
    margins, pulse = lane.model_figures(link, sent, (40, 30), None)
    assert margins["even"] == pytest.approx(0.1 - 0.01)
    assert pulse == pytest.approx(0.15)


def test_model_figures_take_the_offset_with_its_sign():
    # the lead of zeros is even, so the even amplifier decides only ones inside the span
    sent = np.array([1, 0] * 40)
    link = FlatLink(weak_bit=-1, offsets={"even": 0.03, "odd": 0.0})
    margins, _ = lane.model_figures(link, sent, (0, 80), None)
    assert margins["even"] == pytest.approx(0.07)
    link = FlatLink(weak_bit=-1, offsets={"even": -0.03, "odd": 0.0})
    margins, _ = lane.model_figures(link, sent, (0, 80), None)
    assert margins["even"] == pytest.approx(0.13)
    assert margins["odd"] == pytest.approx(0.1)


def test_model_figures_reject_a_span_outside_the_stream():
    sent = np.array([0, 1] * 20)
    link = FlatLink(weak_bit=-1, offsets={"even": 0.0, "odd": 0.0})
    with pytest.raises(MeasureError):
        lane.model_figures(link, sent, (30, 20), None)
    with pytest.raises(MeasureError):
        lane.model_figures(link, sent, (-1, 10), None)


def test_given_codes_keep_their_order():
    parser = argparse.ArgumentParser()
    assert lane.given_codes("6,1,38,37", parser) == {"trim_e": 6, "trim_o": 1, "dly_e": 38, "dly_o": 37}
    assert lane.given_codes("1,6,37,38", parser) == {"trim_e": 1, "trim_o": 6, "dly_e": 37, "dly_o": 38}


@pytest.mark.parametrize("text", ["6,1,38", "6,1,38,37,2", "6,x,38,37", "6,1,38,64", "", "6,1,-3,37"])
def test_given_codes_refuse_a_garbled_list(text):
    with pytest.raises(SystemExit):
        lane.given_codes(text, argparse.ArgumentParser())


# clock lobes against the clock amplifier's settled thresholds

def lobes(time, positive, negative, period=250 * PS):
    """A clock coil of one positive lobe at 100 ps and one negative lobe at 225 ps each period."""
    vdiff = np.zeros_like(time)
    for k, (high, low) in enumerate(zip(positive, negative)):
        vdiff += high * np.exp(-((time - (100 * PS + k * period)) / (15 * PS)) ** 2)
        vdiff -= low * np.exp(-((time - (225 * PS + k * period)) / (15 * PS)) ** 2)
    return {"v(rxk_p)": 0.35 + vdiff / 2, "v(rxk_n)": 0.35 - vdiff / 2}


SETTLED = {"settled_share": 0.5, "peak_positive": 0.100, "peak_negative": 0.080}


def test_lobe_margin_takes_the_weaker_positive_lobe():
    print("one positive lobe of 70 mV against a threshold of 50 mV: 20 mV, the negative side has 50 mV")
    time = np.arange(0, 3000, 0.5) * PS
    waves = lobes(time, [0.1] * 5 + [0.07] + [0.1] * 6, [0.09] * 12)
    figures = lane.clock_lobe_figures(time, waves, 200 * PS, 2800 * PS, SETTLED)
    assert figures["clock_threshold_positive_mv"] == pytest.approx(50.0)
    assert figures["clock_threshold_negative_mv"] == pytest.approx(40.0)
    assert figures["clock_lobe_min_positive_mv"] == pytest.approx(70.0, abs=0.01)
    assert figures["clock_lobe_margin_positive_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["clock_lobe_margin_negative_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["clock_lobe_margin_mv"] == pytest.approx(20.0, abs=0.01)


def test_lobe_margin_takes_the_weaker_negative_lobe():
    print("one negative lobe of 50 mV against a threshold of 40 mV: 10 mV, the positive side has 50 mV")
    time = np.arange(0, 3000, 0.5) * PS
    waves = lobes(time, [0.1] * 12, [0.09] * 7 + [0.05] + [0.09] * 4)
    figures = lane.clock_lobe_figures(time, waves, 200 * PS, 2800 * PS, SETTLED)
    assert figures["clock_lobe_min_negative_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["clock_lobe_margin_negative_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["clock_lobe_margin_positive_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["clock_lobe_margin_mv"] == pytest.approx(10.0, abs=0.01)


def test_lobe_margin_sees_swapped_coil_terminals():
    print("with the coil's terminals swapped, the weak positive lobe is measured on the negative side")
    time = np.arange(0, 3000, 0.5) * PS
    waves = lobes(time, [0.1] * 5 + [0.07] + [0.1] * 6, [0.09] * 12)
    swapped = {"v(rxk_p)": waves["v(rxk_n)"], "v(rxk_n)": waves["v(rxk_p)"]}
    figures = lane.clock_lobe_figures(time, swapped, 200 * PS, 2800 * PS, SETTLED)
    assert figures["clock_lobe_min_negative_mv"] == pytest.approx(70.0, abs=0.01)
    assert figures["clock_lobe_margin_negative_mv"] == pytest.approx(30.0, abs=0.01)


def test_lobe_margin_reads_a_missing_lobe_as_none():
    print("a lobe that does not come leaves no peak of its sign, so the margin falls below zero")
    time = np.arange(0, 3000, 0.5) * PS
    waves = lobes(time, [0.1] * 4 + [0.0] + [0.1] * 7, [0.09] * 12)
    figures = lane.clock_lobe_figures(time, waves, 200 * PS, 2800 * PS, SETTLED)
    assert figures["clock_lobe_min_positive_mv"] < 1.0
    assert figures["clock_lobe_margin_mv"] < -49.0


@pytest.mark.parametrize("clock", [
    {"peak_positive": 0.1, "peak_negative": 0.08},
    {"settled_share": 0.5, "peak_positive": float("nan"), "peak_negative": 0.08},
    {"settled_share": 0.5, "peak_positive": 0.1, "peak_negative": -0.08},
    {"settled_share": 1.2, "peak_positive": 0.1, "peak_negative": 0.08},
])
def test_lobe_margin_needs_settled_thresholds(clock):
    time = np.arange(0, 3000, 0.5) * PS
    with pytest.raises(MeasureError):
        lane.clock_lobe_figures(time, lobes(time, [0.1] * 12, [0.09] * 12), 200 * PS, 2800 * PS, clock)


def test_lobe_margin_needs_the_coil_and_a_long_stretch():
    time = np.arange(0, 3000, 0.5) * PS
    waves = lobes(time, [0.1] * 12, [0.09] * 12)
    with pytest.raises(MeasureError):
        lane.clock_lobe_figures(time, {"v(rxk_p)": waves["v(rxk_p)"]}, 200 * PS, 2800 * PS, SETTLED)
    with pytest.raises(MeasureError):
        lane.clock_lobe_figures(time, waves, 200 * PS, 600 * PS, SETTLED)
    garbled = dict(waves, **{"v(rxk_n)": np.where(time > 1000 * PS, np.nan, waves["v(rxk_n)"])})
    with pytest.raises(MeasureError):
        lane.clock_lobe_figures(time, garbled, 200 * PS, 2800 * PS, SETTLED)


# capture in the deserialiser

def digital(time, changes, start=0, vdd=0.7, ramp=2 * PS):
    """A logic level from start that moves to each given level, crossing half the supply at its time."""
    points_t, points_v = [time[0]], [start * vdd]
    for when, level in changes:
        points_t += [when - ramp / 2, when + ramp / 2]
        points_v += [points_v[-1], level * vdd]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def capture_waves(time, even_resolve, odd_resolve, even_to_q=20 * PS, odd_to_q=20 * PS):
    """Amplifier clocks, latches and flops: ck_e at 10 ps, ck_o at 135 ps and ck_des at 200 ps
    each period, the latches settling after their own clock and each flop after ck_des.

    Both latches toggle every period, so each period holds one change of each."""
    period = 250 * PS
    count = int(time[-1] // period) - 1
    ck_e = [(10 * PS + k * period, 1) for k in range(count)] + [(135 * PS + k * period, 0) for k in range(count)]
    ck_o = [(135 * PS + k * period, 1) for k in range(count)] + [(260 * PS + k * period, 0) for k in range(count)]
    ck_des = [(200 * PS + k * period, 1) for k in range(count)] + [(75 * PS + k * period, 0) for k in range(count)]
    waves = {"v(xrx.ck_e)": digital(time, sorted(ck_e)), "v(xrx.ck_o)": digital(time, sorted(ck_o)),
             "v(xrx.ck_des)": digital(time, sorted(ck_des))}
    qe = [(10 * PS + k * period + even_resolve[k % len(even_resolve)], (k + 1) % 2) for k in range(count)]
    qo = [(135 * PS + k * period + odd_resolve[k % len(odd_resolve)], (k + 1) % 2) for k in range(count)]
    waves["v(xrx.qe)"], waves["v(xrx.qo)"] = digital(time, qe), digital(time, qo)
    # each flop takes its latch at the next ck_des
    ae = [(200 * PS + k * period + even_to_q, (k + 1) % 2) for k in range(count)]
    ao = [(200 * PS + (k + 1) * period + odd_to_q, (k + 1) % 2) for k in range(count - 1)]
    waves["v(xrx.xdes.ae)"], waves["v(xrx.xdes.ao)"] = digital(time, ae), digital(time, ao)
    return waves


def test_capture_setup_is_the_latest_latch_to_the_next_ck_des():
    print("the odd latch settles 50 ps after ck_o, once 90 ps: setup 15 ps to the ck_des 65 ps after ck_o")
    time = np.arange(0, 3000, 0.25) * PS
    waves = capture_waves(time, [40 * PS], [50 * PS, 50 * PS, 90 * PS, 50 * PS])
    figures = lane.capture_figures(time, waves, 0.7, 300 * PS, 2500 * PS)
    assert figures["capture_setup_ps"] == pytest.approx(15.0, abs=0.1)
    assert figures["capture_setup_even_ps"] == pytest.approx(150.0, abs=0.1)
    assert figures["lane_resolve_odd_ps"] == pytest.approx(90.0, abs=0.1)
    assert figures["lane_resolve_even_ps"] == pytest.approx(40.0, abs=0.1)
    assert figures["lane_clock_to_q_ps"] == pytest.approx(20.0, abs=0.1)


def test_capture_setup_keeps_the_even_and_odd_apart():
    print("the even latch once settles 180 ps after ck_e: its setup 10 ps, the odd one's 65 ps")
    time = np.arange(0, 3000, 0.25) * PS
    waves = capture_waves(time, [40 * PS, 180 * PS, 40 * PS], [0 * PS])
    figures = lane.capture_figures(time, waves, 0.7, 300 * PS, 2500 * PS)
    assert figures["capture_setup_even_ps"] == pytest.approx(10.0, abs=0.1)
    assert figures["capture_setup_ps"] == pytest.approx(65.0, abs=0.1)
    assert figures["lane_resolve_even_ps"] == pytest.approx(180.0, abs=0.1)


def test_capture_clock_to_output_takes_the_slower_flop():
    time = np.arange(0, 3000, 0.25) * PS
    slow_odd = lane.capture_figures(time, capture_waves(time, [40 * PS], [50 * PS], 20 * PS, 31 * PS),
                                    0.7, 300 * PS, 2500 * PS)
    slow_even = lane.capture_figures(time, capture_waves(time, [40 * PS], [50 * PS], 27 * PS, 20 * PS),
                                     0.7, 300 * PS, 2500 * PS)
    assert slow_odd["lane_clock_to_q_ps"] == pytest.approx(31.0, abs=0.1)
    assert slow_even["lane_clock_to_q_ps"] == pytest.approx(27.0, abs=0.1)


def test_capture_setup_counts_to_the_rising_ck_des():
    print("with ck_des inverted its rising edges come 125 ps earlier, so both setups move by 125 ps")
    time = np.arange(0, 3000, 0.25) * PS
    waves = capture_waves(time, [40 * PS], [50 * PS])
    inverted = dict(waves, **{"v(xrx.ck_des)": 0.7 - waves["v(xrx.ck_des)"]})
    figures = lane.capture_figures(time, inverted, 0.7, 300 * PS, 2300 * PS)
    assert figures["capture_setup_ps"] == pytest.approx(140.0, abs=0.1)
    assert figures["capture_setup_even_ps"] == pytest.approx(25.0, abs=0.1)


def test_capture_figures_need_every_node_and_a_change():
    time = np.arange(0, 3000, 0.25) * PS
    waves = capture_waves(time, [40 * PS], [50 * PS])
    for node in ("v(xrx.ck_des)", "v(xrx.qo)", "v(xrx.xdes.ae)"):
        with pytest.raises(MeasureError):
            lane.capture_figures(time, {key: value for key, value in waves.items() if key != node},
                                 0.7, 300 * PS, 2500 * PS)
    still = dict(waves, **{"v(xrx.qo)": np.zeros_like(time)})
    with pytest.raises(MeasureError):
        lane.capture_figures(time, still, 0.7, 300 * PS, 2500 * PS)
    garbled = dict(waves, **{"v(xrx.qe)": waves["v(xrx.qe)"][:-1]})
    with pytest.raises(MeasureError):
        lane.capture_figures(time, garbled, 0.7, 300 * PS, 2500 * PS)


def test_duty_drift_is_the_largest_move_of_the_period_mean():
    time = np.arange(0, 3000, 0.5) * PS
    ripple = 0.02 * np.sin(2 * np.pi * time / (250 * PS))
    waves = {"v(xrx.xckamp.duty_hi)": 0.30 + ripple + 0.004 * (time > 1500 * PS),
             "v(xrx.xckamp.duty_lo)": 0.40 + ripple - 0.001 * time / (3000 * PS)}
    assert lane.duty_figures(time, waves, 500 * PS, 2500 * PS)["duty_drift_mv"] == pytest.approx(4.0, abs=0.05)
    with pytest.raises(MeasureError):
        lane.duty_figures(time, {"v(xrx.xckamp.duty_hi)": waves["v(xrx.xckamp.duty_hi)"]}, 500 * PS, 2500 * PS)


def test_timing_figures_print_the_models_capture_in_ps():
    figures = lane.timing_figures({"timing": {"resolve": 58e-12, "setup": 21e-12, "clock_to_q": 42e-12}})
    assert figures == pytest.approx({"timing_resolve_ps": 58.0, "timing_setup_ps": 21.0,
                                     "timing_clock_to_q_ps": 42.0})


# decks and run length

def lane_run_deck(tmp_path, monkeypatch, first_rise=1863.4 * PS, period=500 * PS):
    """The deck that run_lane hands to ngspice, with ngspice and the table stood in."""
    decks = []
    monkeypatch.setattr(lane.spice, "run", lambda deck, folder, name, progress=None: decks.append(deck))
    monkeypatch.setattr(lane.spice, "read_table", lambda path: (np.zeros(2), {}))
    (tmp_path / "lane.txt").write_text("")
    words, _ = lane.prbs_words(lane.WORDS)
    corner = {"vdd": 0.665}
    _, _, word_times, stop = lane.run_lane("", "", "", corner, tmp_path, {"trim_e": 1, "trim_o": 2, "dly_e": 3,
                                           "dly_o": 4}, words, "prbs", (first_rise, period))
    return decks[0], word_times, stop


def test_lane_goes_straight_to_source_stepping_and_the_word_clock_run_does_not(tmp_path, monkeypatch):
    deck, _, _ = lane_run_deck(tmp_path, monkeypatch)
    assert lane.STRAIGHT_TO_SOURCE_STEPPING in deck.splitlines()
    assert "noopiter" not in lane.tx_clock_deck("", "", 0.7, 4e-9)


def test_lane_run_ends_two_ns_after_its_last_word(tmp_path, monkeypatch):
    deck, word_times, stop = lane_run_deck(tmp_path, monkeypatch)
    print(f"last word at {word_times[-1] / PS:.1f} ps, run ends at {stop / PS:.1f} ps")
    assert len(word_times) == 38
    assert word_times[0] / PS == pytest.approx(1863.4 - 250)
    assert (stop - word_times[-1]) / PS == pytest.approx(2000)
    # run 22's latest strobe of a compared bit, 1.56 ns after the last word, plus 20 ps
    assert stop - word_times[-1] > 1.58e-9
    assert f"tran 1p {stop:.4e} 0 {lane.TIME_MAX}" in deck.splitlines()
