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
