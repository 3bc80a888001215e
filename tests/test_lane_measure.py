"""Lane bench measurement tests"""

import numpy as np
import pytest

from benches import lane
from putik.measure import MeasureError

PS = 1e-12


# sampling placement

def linear_delays(step_ps=3.0, start_ps=100.0):
    return (start_ps + step_ps * np.arange(64)) * PS


def pulse_at(peak_ps, width_ps=20.0):
    when = np.arange(0, 4000, 0.5) * PS
    return when, 0.1 * np.exp(-0.5 * ((when - peak_ps * PS) / (width_ps * PS)) ** 2)


def test_place_sample_puts_both_amplifiers_on_the_peak():
    instants = np.arange(1000, 2000, 125) * PS
    owners = np.array(["even", "odd"] * 4)
    when, response = pulse_at(1180)
    code, read = lane.place_sample(instants, owners, when, response, linear_delays(), 32)
    assert code == 50
    assert read["even"] == pytest.approx(0.1, rel=2e-3)
    assert read["odd"] == pytest.approx(0.1, rel=2e-3)


def test_place_sample_splits_a_duty_error_between_the_amplifiers():
    instants = np.array([1000, 1110, 1250, 1360, 1500, 1610]) * PS
    owners = np.array(["even", "odd"] * 3)
    when, response = pulse_at(1180)
    code, read = lane.place_sample(instants, owners, when, response, linear_delays(), 32)
    assert read["even"] == pytest.approx(read["odd"], rel=0.05)
    assert code in (10, 11, 12, 52, 53, 54)
    swapped = np.array(["odd", "even"] * 3)
    code_swapped, read_swapped = lane.place_sample(instants, swapped, when, response, linear_delays(), 32)
    assert read_swapped["even"] == pytest.approx(read_swapped["odd"], rel=0.05)


def test_place_sample_rejects_a_bad_table_or_no_pulse():
    instants = np.arange(1000, 2000, 125) * PS
    owners = np.array(["even", "odd"] * 4)
    when, response = pulse_at(1180)
    with pytest.raises(MeasureError):
        lane.place_sample(instants, owners, when, response, linear_delays()[::-1], 32)
    with pytest.raises(MeasureError):
        lane.place_sample(instants, owners, when, response, linear_delays()[:40], 32)
    with pytest.raises(MeasureError):
        lane.place_sample(instants, owners, when, -response, linear_delays(), 32)


def lone_bit_waves(lead, trail):
    time = np.arange(0, 3000, 0.5) * PS
    baseline = -0.05 * np.abs(np.sin(np.pi * time / (125 * PS)))
    lone = 2 * lead * np.exp(-0.5 * ((time - 2000 * PS) / (15 * PS)) ** 2)
    lone -= 2 * trail * np.exp(-0.5 * ((time - 2060 * PS) / (15 * PS)) ** 2)
    return time, baseline + lone


def test_pulse_response_takes_half_the_step_over_the_baseline():
    time, vdiff = lone_bit_waves(0.08, 0.0)
    waves = {"v(rxc_p)": vdiff, "v(rxc_n)": np.zeros_like(time)}
    when, response = lane.pulse_response(time, waves, 1000 * PS)
    peak = int(np.argmax(response))
    assert response[peak] == pytest.approx(0.08, rel=1e-3)
    assert when[peak] == pytest.approx(2000 * PS, abs=1 * PS)
    flipped = {"v(rxc_p)": np.zeros_like(time), "v(rxc_n)": vdiff}
    when, response = lane.pulse_response(time, flipped, 1000 * PS)
    assert np.interp(2000 * PS, when, response) == pytest.approx(-0.08, rel=1e-3)


def test_pulse_response_ignores_the_trailing_lobe_echo():
    time, vdiff = lone_bit_waves(0.08, 0.1)
    waves = {"v(rxc_p)": vdiff, "v(rxc_n)": np.zeros_like(time)}
    when, response = lane.pulse_response(time, waves, 1000 * PS)
    peak = int(np.argmax(response))
    assert when[peak] == pytest.approx(2000 * PS, abs=1 * PS)
    assert response[peak] == pytest.approx(0.08, rel=2e-2)


def test_pulse_response_needs_a_pulse():
    time = np.arange(0, 3000, 0.5) * PS
    waves = {"v(rxc_p)": np.zeros_like(time), "v(rxc_n)": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        lane.pulse_response(time, waves, 1000 * PS)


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
    pulse, margins, errors = lane.pulse_figures(time, waves, sent, instants, owners,
                                                (np.array([0.0]), np.array([1.0])), {"even": 0.0, "odd": 0.0})
    assert errors == 0
    assert pulse == pytest.approx(0.04)
    assert margins["even"] == pytest.approx(0.06)
    assert margins["odd"] == pytest.approx(0.04)


def test_energies_count_delivered_current_as_positive():
    time = np.linspace(0, 4e-9, 401)
    waves = {f"i(v{supply})": np.full_like(time, -1e-3) for supply in lane.SUPPLIES}
    result = lane.energies(time, waves, 0.7, 1e-9, 2e-9)
    assert result["vdd_drv"] == pytest.approx(0.7e-3 * 1e-9 / 8)
    assert all(value > 0 for value in result.values())
