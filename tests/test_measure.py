"""Lane measurement tests"""

import numpy as np
import pytest

from putik import measure
from putik.measure import MeasureError


# PRBS7 source

def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    runs = np.diff(np.flatnonzero(np.diff(np.r_[-1, bits[:127], -1]) != 0))
    assert runs.max() == 7


def test_prbs7_rejects_zero_seed():
    with pytest.raises(MeasureError):
        measure.prbs7(10, seed=0)


# crossings

def test_crossings_rise_and_fall_differ():
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * (time - 0.1037e-9))
    rise = measure.crossings(time, wave, 0.35, "rise")
    fall = measure.crossings(time, wave, 0.35, "fall")
    assert np.allclose(rise, [0.1037e-9, 1.1037e-9, 2.1037e-9, 3.1037e-9], atol=2e-14)
    assert np.allclose(fall, [0.6037e-9, 1.6037e-9, 2.6037e-9, 3.6037e-9], atol=2e-14)


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1e-12, 2e-12])
    wave = np.array([0.0, 0.0, 1.0])
    assert measure.crossings(time, wave, 0.25, "rise") == pytest.approx([1.25e-12])


@pytest.mark.parametrize("time, wave, edge", [
    ([0.0, 1.0, 1.0], [0, 1, 0], "rise"),
    ([0.0, 1.0, 2.0], [0, 1], "rise"),
    ([0.0, 1.0, 2.0], [0, np.nan, 1], "rise"),
    ([0.0, 1.0, 2.0], [0, 1, 0], "up"),
    ([0.0], [0], "rise"),
])
def test_crossings_reject_garbled_input(time, wave, edge):
    with pytest.raises(MeasureError):
        measure.crossings(time, wave, 0.5, edge)


# words and levels

def test_words_to_bits_puts_rxd0_first():
    words = [[1, 0, 0, 0], [0, 0, 1, 1]]
    assert list(measure.words_to_bits(words)) == [1, 0, 0, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("words", [[[1, 0, 1]], [[1, 0, 2, 0]], []])
def test_words_to_bits_rejects_garbled_words(words):
    with pytest.raises(MeasureError):
        measure.words_to_bits(words)


def test_digitise_rejects_mid_levels():
    assert list(measure.digitise([0.01, 0.69, 0.2], 0.7)) == [0, 1, 0]
    with pytest.raises(MeasureError):
        measure.digitise([0.01, 0.35], 0.7)


# PRBS compare

def test_compare_finds_shift_and_counts_errors():
    sent = measure.prbs7(200)
    received = sent[5:190]
    result = measure.compare_prbs(sent, received)
    assert result == {"errors": 0, "bits": 185, "shift": 5}
    broken = received.copy()
    broken[[20, 60, 150]] ^= 1
    assert measure.compare_prbs(sent, broken)["errors"] == 3


def test_compare_catches_inversion_and_doubled_rate():
    sent = measure.prbs7(300)
    assert measure.compare_prbs(sent, 1 - sent)["errors"] > 50
    doubled = np.repeat(sent, 2)[:300]
    assert measure.compare_prbs(sent, doubled)["errors"] > 50


def test_compare_catches_swapped_even_and_odd_bits():
    sent = measure.prbs7(256)
    swapped = sent.reshape(-1, 2)[:, ::-1].reshape(-1)
    assert measure.compare_prbs(sent, swapped)["errors"] > 20


@pytest.mark.parametrize("received", [np.zeros(200, int), np.ones(200, int), np.array([], int),
                                      measure.prbs7(100)])
def test_compare_rejects_constant_or_short_streams(received):
    with pytest.raises(MeasureError):
        measure.compare_prbs(measure.prbs7(300), received)


# pulse and margin at the sampling instant

def _square_input():
    time = np.linspace(0, 1e-9, 10001)
    vdiff = np.where((time // 125e-12) % 2 == 0, 0.08, -0.06)
    return time, vdiff


def test_pulse_at_sample_takes_the_sign_of_the_sent_bit():
    time, vdiff = _square_input()
    instants = 62.5e-12 + 125e-12 * np.arange(6)
    bits = [1, 0, 1, 0, 1, 0]
    low, values = measure.pulse_at_sample(time, vdiff, instants, bits)
    assert low == pytest.approx(0.06)
    assert values[0] == pytest.approx(0.08)
    wrong, _ = measure.pulse_at_sample(time, vdiff, instants, [0, 1, 0, 1, 0, 1])
    assert wrong == pytest.approx(-0.08)


def test_pulse_at_sample_rejects_mismatched_bits_and_outside_instants():
    time, vdiff = _square_input()
    with pytest.raises(MeasureError):
        measure.pulse_at_sample(time, vdiff, [1e-10, 2e-10], [1])
    with pytest.raises(MeasureError):
        measure.pulse_at_sample(time, vdiff, [2e-9], [1])


def test_aperture_weights_shift_and_normalise():
    time = np.linspace(0, 1e-9, 1001)
    ramp = time * 1e9
    shifted = measure.aperture_weighted(time, ramp, [0.5e-9], [10e-12], [3.0])
    assert shifted[0] == pytest.approx(0.51)
    flat = measure.aperture_weighted(time, np.full_like(time, 0.2), [0.5e-9], [-5e-12, 0, 5e-12], [1, 2, 1])
    assert flat[0] == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        measure.aperture_weighted(time, ramp, [0.5e-9], [0.0, 1e-12], [1.0, -1.0])


def test_margin_takes_the_offset_off_with_its_sign():
    time, vdiff = _square_input()
    instants = 62.5e-12 + 125e-12 * np.arange(4)
    bits = [1, 0, 1, 0]
    low, values = measure.margin_at_sample(time, vdiff, instants, bits, [0.0], [1.0], 0.01)
    assert values[0] == pytest.approx(0.07)
    assert values[1] == pytest.approx(0.07)
    assert low == pytest.approx(0.07)
    low_negative, _ = measure.margin_at_sample(time, vdiff, instants, bits, [0.0], [1.0], -0.01)
    assert low_negative == pytest.approx(0.05)


# energy per bit

def test_energy_of_a_constant_current():
    time = np.linspace(0, 2e-9, 201)
    current = np.full_like(time, 1e-3)
    energy = measure.energy_per_bit(time, current, 0.7, 0.5e-9, 1.5e-9, 8)
    assert energy == pytest.approx(0.7e-3 * 1e-9 / 8)


def test_energy_follows_the_window_edges():
    time = np.linspace(0, 2e-9, 201)
    current = np.where(time < 1e-9, 1e-3, 3e-3)
    energy = measure.energy_per_bit(time, current, 1.0, 0.5e-9, 1.5e-9, 1)
    assert energy == pytest.approx(2e-3 * 1e-9, rel=2e-2)


@pytest.mark.parametrize("start, stop, bits", [(1e-9, 0.5e-9, 8), (0, 3e-9, 8), (0, 1e-9, 0)])
def test_energy_rejects_bad_windows(start, stop, bits):
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, np.ones_like(time), 0.7, start, stop, bits)


# worst of several

def test_worst_in_both_orders():
    assert measure.worst({"even": 0.03, "odd": 0.05}, "min") == ("even", 0.03)
    assert measure.worst({"odd": 0.05, "even": 0.03}, "min") == ("even", 0.03)
    assert measure.worst({"even": 0.03, "odd": 0.05}, "max") == ("odd", 0.05)
    assert measure.worst({"odd": 0.05, "even": 0.03}, "max") == ("odd", 0.05)
    with pytest.raises(MeasureError):
        measure.worst({}, "min")
