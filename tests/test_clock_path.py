"""Forwarded clock path measurements"""

import numpy as np
import pytest

from benches import clock_path
from putik.measure import MeasureError

UI = clock_path.UI
STEP = 1e-12
FIRST_EDGE = 1000e-12
LOBES = 8


def gaussian(time, centre, width):
    return np.exp(-0.5 * ((time - centre) / width) ** 2)


def lobe_wave(positive, negative, after_positive, after_negative):
    """Lobes 30 ps after alternating clock edges, each followed 35 ps later by an excursion of the other sign.

    The amplitudes are in volts.
    """
    time = np.arange(0, FIRST_EDGE + (LOBES + 2) * UI, STEP)
    edges = FIRST_EDGE + UI * np.arange(LOBES)
    signs = np.array([1, -1] * (LOBES // 2))
    vdiff = np.zeros_like(time)
    for edge, sign in zip(edges, signs):
        peak, ring = (positive, after_positive) if sign > 0 else (negative, after_negative)
        vdiff += sign * peak * gaussian(time, edge + 30e-12, 6e-12)
        vdiff -= sign * ring * gaussian(time, edge + 65e-12, 5e-12)
    return time, vdiff, edges, signs


# lobe finding

def test_lobes_find_peaks_and_opposite_excursions():
    print("positive lobes of 260 mV, negative of 300 mV, excursions of 28 and 12 mV")
    time, vdiff, edges, signs = lobe_wave(0.26, 0.30, 0.028, 0.012)
    peaks, lobe, opposite = clock_path.lobes(time, vdiff, edges, signs)
    assert time[peaks] == pytest.approx(edges + 30e-12, abs=0.5e-12)
    assert lobe[signs > 0] == pytest.approx(0.26, abs=1e-6)
    assert lobe[signs < 0] == pytest.approx(0.30, abs=1e-6)
    assert opposite[signs > 0] == pytest.approx(0.028, abs=1e-6)
    assert opposite[signs < 0] == pytest.approx(0.012, abs=1e-6)


def test_lobes_without_excursion_give_negative_opposite():
    print("lobes without ringing: the opposite excursion stays below zero")
    time, vdiff, edges, signs = lobe_wave(0.26, 0.30, 0.0, 0.0)
    _, _, opposite = clock_path.lobes(time, vdiff, edges, signs)
    assert np.all(opposite < 0)


def test_lobes_reject_garbled_input():
    print("lobe finding on a non-finite wave, mismatched edges, a bad sign or an edge past the end")
    time, vdiff, edges, signs = lobe_wave(0.26, 0.30, 0.028, 0.012)
    broken = vdiff.copy()
    broken[int((edges[2] + 30e-12) / STEP)] = np.nan
    with pytest.raises(MeasureError):
        clock_path.lobes(time, broken, edges, signs)
    with pytest.raises(MeasureError):
        clock_path.lobes(time, vdiff[:-1], edges, signs)
    with pytest.raises(MeasureError):
        clock_path.lobes(time, vdiff, edges, signs[:-1])
    with pytest.raises(MeasureError):
        clock_path.lobes(time, vdiff, edges, np.where(signs > 0, 1, 0))
    with pytest.raises(MeasureError):
        clock_path.lobes(time, vdiff, [], [])
    with pytest.raises(MeasureError):
        clock_path.lobes(time, vdiff, np.r_[edges, time[-1] + UI], np.r_[signs, 1])


# threshold margins

@pytest.mark.parametrize("positive, negative, expected", [(0.26, 0.30, 172.0), (0.30, 0.26, 163.0)])
def test_lobe_margin_is_worse_sign(positive, negative, expected):
    print(f"lobes {positive * 1e3:.0f} and {negative * 1e3:.0f} mV against thresholds 88 and 97 mV")
    signs = np.array([1, -1, 1, -1])
    lobe = np.where(signs > 0, positive, negative)
    lobe_margin, _ = clock_path.margins(lobe, np.zeros(4), signs, {1: 88.0, -1: 97.0})
    assert lobe_margin == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("after_positive, after_negative, expected", [(0.028, 0.012, 69.0), (0.012, 0.028, 60.0)])
def test_hold_margin_is_worse_sign(after_positive, after_negative, expected):
    print(f"excursions {after_positive * 1e3:.0f} and {after_negative * 1e3:.0f} mV against thresholds 88 and 97 mV")
    signs = np.array([1, -1, 1, -1])
    opposite = np.where(signs > 0, after_positive, after_negative)
    _, hold_margin = clock_path.margins(np.full(4, 0.3), opposite, signs, {1: 88.0, -1: 97.0})
    assert hold_margin == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order", [[0.25, 0.27, 0.29], [0.29, 0.27, 0.25]])
def test_margins_take_the_smallest_lobe_and_largest_excursion(order):
    print(f"positive lobes {order} V with excursions in the same order")
    signs = np.array([1, 1, 1, -1])
    lobe = np.r_[order, 0.4]
    opposite = np.r_[np.array(order) / 10, 0.0]
    lobe_margin, hold_margin = clock_path.margins(lobe, opposite, signs, {1: 90.0, -1: 90.0})
    assert lobe_margin == pytest.approx(160.0, abs=1e-9)
    assert hold_margin == pytest.approx(61.0, abs=1e-9)


def test_margins_of_measured_lobes():
    print("margins from the lobes found on a synthetic wave")
    time, vdiff, edges, signs = lobe_wave(0.26, 0.30, 0.028, 0.012)
    _, lobe, opposite = clock_path.lobes(time, vdiff, edges, signs)
    lobe_margin, hold_margin = clock_path.margins(lobe, opposite, signs, {1: 88.0, -1: 97.0})
    assert lobe_margin == pytest.approx(172.0, abs=1e-3)
    assert hold_margin == pytest.approx(69.0, abs=1e-3)


@pytest.mark.parametrize("lobe, opposite, signs, threshold", [
    ([0.3, 0.3], [0.0, 0.0], [1, 1], {1: 90.0, -1: 90.0}),
    ([0.3, np.nan], [0.0, 0.0], [1, -1], {1: 90.0, -1: 90.0}),
    ([0.3, 0.3], [0.0], [1, -1], {1: 90.0, -1: 90.0}),
    ([0.3, 0.3], [0.0, 0.0], [1, 0], {1: 90.0, -1: 90.0}),
    ([0.3, 0.3], [0.0, 0.0], [1, -1], {1: 90.0}),
    ([0.3, 0.3], [0.0, 0.0], [1, -1], {1: 90.0, -1: np.nan}),
])
def test_margins_reject_garbled_input(lobe, opposite, signs, threshold):
    with pytest.raises(MeasureError):
        clock_path.margins(lobe, opposite, signs, threshold)


# thresholds from the stepped run

def stepped_run(upper_mv, lower_mv):
    """The slots of the threshold deck, a triangle lobe in each and a comparator with hysteresis."""
    grid = np.arange(0, 120e-12, STEP)
    shape = 1 - np.abs(grid - 60e-12) / 60e-12
    _, slots = clock_path.threshold_deck("", "", grid, shape)
    time = np.arange(0, (len(slots) + 2) * UI, STEP)
    vin = np.zeros_like(time)
    for index, amplitude in enumerate(slots):
        vin += amplitude * 1e-3 * np.interp(time - (index + 1) * UI, grid, shape, left=0, right=0)
    out = np.zeros_like(time)
    state = 0.0
    for i, value in enumerate(vin):
        if value > upper_mv * 1e-3:
            state = 0.7
        elif value < -lower_mv * 1e-3:
            state = 0.0
        out[i] = state
    return time, vin, out, slots


@pytest.mark.parametrize("upper, lower", [(88.0, 97.0), (97.0, 88.0)])
def test_thresholds_of_known_comparator(upper, lower):
    print(f"comparator flipping above {upper} mV and below -{lower} mV, lobes stepped by 3 mV")
    time, vin, out, slots = stepped_run(upper, lower)
    threshold = clock_path.thresholds(time, vin, out, slots, 0.35)
    assert threshold[1] == pytest.approx(upper + 0.5, abs=1e-6)
    assert threshold[-1] == pytest.approx(lower + 0.5, abs=1e-6)


def test_thresholds_reject_garbled_input():
    print("thresholds from a stuck output, a missing input, a short record or a non-finite sample")
    time, vin, out, slots = stepped_run(88.0, 97.0)
    with pytest.raises(MeasureError):
        clock_path.thresholds(time, vin, np.zeros_like(out), slots, 0.35)
    with pytest.raises(MeasureError):
        clock_path.thresholds(time, np.zeros_like(vin), out, slots, 0.35)
    half = len(time) // 2
    with pytest.raises(MeasureError):
        clock_path.thresholds(time[:half], vin[:half], out[:half], slots, 0.35)
    broken = out.copy()
    broken[half] = np.nan
    with pytest.raises(MeasureError):
        clock_path.thresholds(time, vin, broken, slots, 0.35)
    with pytest.raises(MeasureError):
        clock_path.thresholds(time, vin, out[:-1], slots, 0.35)


# one output edge per lobe

def lobe_peaks():
    peaks = 100e-12 + UI * np.arange(LOBES)
    signs = np.array([1, -1] * (LOBES // 2))
    return peaks, signs


def output_edges(peaks, signs, delays):
    rises = [p + d for p, s, d in zip(peaks, signs, delays) if s > 0]
    falls = [p + d for p, s, d in zip(peaks, signs, delays) if s < 0]
    return rises, falls


def test_one_edge_per_lobe_and_its_delay():
    print("one output edge of the lobe's sign after each lobe, 20 to 27 ps late")
    peaks, signs = lobe_peaks()
    delays = 20e-12 + 1e-12 * np.arange(LOBES)
    ok, matched = clock_path.edges_per_lobe(peaks, signs, *output_edges(peaks, signs, delays))
    assert ok == 1
    assert matched == pytest.approx(delays, abs=1e-18)


@pytest.mark.parametrize("lobe", [0, LOBES - 1])
def test_swapped_output_edge_fails_the_check(lobe):
    print(f"lobe {lobe} gives an output edge of the wrong sign")
    peaks, signs = lobe_peaks()
    flipped = signs.copy()
    flipped[lobe] = -flipped[lobe]
    rises, falls = output_edges(peaks, flipped, np.full(LOBES, 25e-12))
    ok, matched = clock_path.edges_per_lobe(peaks, signs, rises, falls)
    assert ok == 0
    assert len(matched) == LOBES - 1


@pytest.mark.parametrize("lobe", [0, LOBES - 1])
def test_extra_or_missing_output_edge_fails_the_check(lobe):
    print(f"lobe {lobe} gives two output edges, then none")
    peaks, signs = lobe_peaks()
    rises, falls = output_edges(peaks, signs, np.full(LOBES, 25e-12))
    extra = peaks[lobe] + 40e-12
    ok, _ = clock_path.edges_per_lobe(peaks, signs, rises + [extra], falls + [extra])
    assert ok == 0
    keep = np.arange(LOBES) != lobe
    ok, matched = clock_path.edges_per_lobe(peaks, signs, *output_edges(peaks[keep], signs[keep], np.full(LOBES - 1, 25e-12)))
    assert ok == 0
    assert len(matched) == LOBES - 1


def test_edges_per_lobe_rejects_garbled_input():
    print("edge check with no output edges, a non-finite edge, unordered peaks or a bad sign")
    peaks, signs = lobe_peaks()
    rises, falls = output_edges(peaks, signs, np.full(LOBES, 25e-12))
    with pytest.raises(MeasureError):
        clock_path.edges_per_lobe(peaks, signs, [], [])
    with pytest.raises(MeasureError):
        clock_path.edges_per_lobe(peaks, signs, rises[:-1] + [np.nan], falls)
    with pytest.raises(MeasureError):
        clock_path.edges_per_lobe(peaks[::-1], signs, rises, falls)
    with pytest.raises(MeasureError):
        clock_path.edges_per_lobe(peaks, signs * 2, rises, falls)
    with pytest.raises(MeasureError):
        clock_path.edges_per_lobe(peaks, signs[:-1], rises, falls)
