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

FORCING = {1: 221.0, -1: 228.0}


def triangles(grid):
    """A wide triangle lobe for the positive sign and a narrower one for the negative sign."""
    return {1: np.clip(1 - np.abs(grid - 60e-12) / 60e-12, 0, None),
            -1: np.clip(1 - np.abs(grid - 60e-12) / 30e-12, 0, None)}


def stepped_run(upper_mv, lower_mv):
    """The slots of the threshold deck, a triangle lobe in each and a comparator with hysteresis."""
    grid = np.arange(0, 120e-12, STEP)
    shapes = triangles(grid)
    _, slots = clock_path.threshold_deck("", "", grid, shapes, FORCING)
    time = np.arange(0, (len(slots) + 2) * UI, STEP)
    vin = np.zeros_like(time)
    for index, (amplitude, _) in enumerate(slots):
        shape = shapes[1 if amplitude > 0 else -1]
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


@pytest.mark.parametrize("upper, lower, expected_upper, expected_lower", [(190.0, 97.0, 188.0, 100.0),
                                                                          (97.0, 190.0, 100.0, 188.0)])
def test_thresholds_of_known_comparator(upper, lower, expected_upper, expected_lower):
    print(f"comparator flipping above {upper} mV and below -{lower} mV, lobes stepped by 8 mV from 16 mV")
    time, vin, out, slots = stepped_run(upper, lower)
    threshold = clock_path.thresholds(time, vin, out, slots, 0.35)
    assert threshold[1] == pytest.approx(expected_upper, abs=1e-6)
    assert threshold[-1] == pytest.approx(expected_lower, abs=1e-6)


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


# lobes that settle

def test_steady_from_the_first_lobe_that_keeps_its_edge():
    print("lobes 0 to 2 give no output edge, every later lobe gives its own")
    peaks, signs = lobe_peaks()
    rises, falls = output_edges(peaks[3:], signs[3:], np.full(LOBES - 3, 25e-12))
    assert clock_path.steady_from(peaks, signs, rises, falls) == pytest.approx(peaks[3], abs=1e-18)
    rises, falls = output_edges(peaks, signs, np.full(LOBES, 25e-12))
    assert clock_path.steady_from(peaks, signs, rises, falls) == pytest.approx(peaks[0], abs=1e-18)


def test_steady_from_is_infinite_when_the_last_lobe_misses():
    print("the last lobe gives no output edge")
    peaks, signs = lobe_peaks()
    rises, falls = output_edges(peaks[:-1], signs[:-1], np.full(LOBES - 1, 25e-12))
    assert clock_path.steady_from(peaks, signs, rises, falls) == np.inf


def test_steady_from_rejects_garbled_input():
    peaks, signs = lobe_peaks()
    rises, falls = output_edges(peaks, signs, np.full(LOBES, 25e-12))
    with pytest.raises(MeasureError):
        clock_path.steady_from(peaks[::-1], signs, rises, falls)
    with pytest.raises(MeasureError):
        clock_path.steady_from(peaks, signs * 3, rises, falls)


# the duty-cycle loop's levels and the output's high time

def square(duty, periods=10, period=250e-12, high=0.7):
    """A square wave sampled densely near its edges and sparsely between them."""
    time, wave = [], []
    for k in range(periods):
        start = k * period
        for t, v in ((start, high), (start + duty * period - 1e-13, high), (start + duty * period, 0.0),
                     (start + period - 1e-13, 0.0)):
            time.append(t)
            wave.append(v)
        dense = start + duty * period + np.linspace(1e-12, 5e-12, 40)
        time += list(dense)
        wave += [0.0] * len(dense)
    order = np.argsort(time)
    return np.asarray(time)[order], np.asarray(wave)[order]


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_loop_level_is_a_time_average(duty):
    print(f"square wave of duty {duty}, sampled unevenly, averaged over eight whole periods")
    time, wave = square(duty)
    level = clock_path.loop_level(time, wave, 250e-12, 2250e-12)
    assert level == pytest.approx(0.7 * duty, abs=2e-3)


def test_loop_level_rejects_garbled_input():
    print("averaging window outside the record, or a non-finite sample")
    time, wave = square(0.3)
    with pytest.raises(MeasureError):
        clock_path.loop_level(time, wave, 0.0, time[-1] + 1e-12)
    with pytest.raises(MeasureError):
        clock_path.loop_level(time, wave, 500e-12, 250e-12)
    broken = wave.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        clock_path.loop_level(time, broken, 250e-12, 2250e-12)


def test_high_time_of_known_edges():
    print("rising edges every 250 ps, each high for 131 ps")
    rises = 100e-12 + 250e-12 * np.arange(8)
    falls = rises + 131e-12
    assert clock_path.high_time(rises, falls, 0.0, 2.1e-9) == pytest.approx(131e-12, abs=1e-18)
    with pytest.raises(MeasureError):
        clock_path.high_time(rises, falls, 3e-9, 4e-9)


NETLIST = """.subckt clk_hyst_amp inp inn ck_out vdd_rxck vss
Rdh ck_out duty_hi '100k*rscale' m=1
Cdh duty_hi vss '10f*cscale' m=1
Rdl o3 duty_lo '100k*rscale' m=1
Cdl duty_lo vss '10f*cscale' m=1
Cw12 duty_hi vss '0.15f*cscale' m=1
Cw13 gp vss '0.15f*cscale' m=1
.ends
.subckt other a duty_hi vss
Cx duty_hi vss '1f*cscale'
.ends
"""


def test_held_loop_replaces_only_the_filter_capacitors():
    print("filter nodes of clk_hyst_amp held at 0.31 and 0.35 V, its wire load on one dropped, the other cell untouched")
    text = clock_path.held_loop(NETLIST, "clk_hyst_amp", {"duty_hi": 0.31, "duty_lo": 0.35})
    lines = text.splitlines()
    assert "Vhold_duty_hi duty_hi vss 0.310000" in lines
    assert "Vhold_duty_lo duty_lo vss 0.350000" in lines
    assert not any(line.startswith(("Cdh", "Cdl", "Cw12")) for line in lines)
    assert "Cw13 gp vss '0.15f*cscale' m=1" in lines
    assert "Cx duty_hi vss '1f*cscale'" in lines
    assert "Rdh ck_out duty_hi '100k*rscale' m=1" in lines


def test_held_loop_rejects_a_missing_capacitor_or_level():
    print("a cell without its filter capacitor, a missing level and a non-finite level")
    levels = {"duty_hi": 0.31, "duty_lo": 0.35}
    with pytest.raises(MeasureError):
        clock_path.held_loop(NETLIST.replace("Cdl duty_lo", "Cdl duty_x"), "clk_hyst_amp", levels)
    with pytest.raises(MeasureError):
        clock_path.held_loop(NETLIST, "clk_hyst_amp", {"duty_hi": 0.31})
    with pytest.raises(MeasureError):
        clock_path.held_loop(NETLIST, "clk_hyst_amp", {"duty_hi": 0.31, "duty_lo": np.nan})
    with pytest.raises(MeasureError):
        clock_path.held_loop(NETLIST, "no_such_cell", levels)


# summary over seeds

def seed_row(seed, lobe_margin, hold_margin, ok=1):
    return {"seed": seed, "edges_per_lobe_ok": ok, "lobe_margin_mv": lobe_margin, "hold_margin_mv": hold_margin}


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_summary_picks_the_seed_with_the_smallest_margin(order):
    print(f"three seeds in the order {order}: the worst has the smallest hold margin, not the smallest lobe margin")
    rows = [seed_row(3, 90.0, 60.0), seed_row(7, 120.0, 41.0), seed_row(9, 80.0, 55.0)]
    figures = clock_path.summary([rows[i] for i in order])
    assert figures["worst_seed"] == 7
    assert figures["lobe_margin_min_mv"] == pytest.approx(80.0)
    assert figures["hold_margin_min_mv"] == pytest.approx(41.0)
    assert figures["seeds_failed"] == 0 and figures["seeds_stuck"] == 0


def test_summary_counts_failed_and_stuck_seeds():
    print("one seed stuck in its path run, one missing an edge, one with a negative hold margin")
    rows = [seed_row(1, 90.0, 60.0), {"seed": 2, "failure": "no output edge matched a lobe"},
            seed_row(3, 100.0, 50.0, ok=0), seed_row(4, 95.0, -1.5),
            {"seed": 5, "edges_per_lobe_ok": 1, "failure": "threshold of sign 1 not bracketed by the amplitude steps"}]
    figures = clock_path.summary(rows)
    assert figures["seeds_run"] == 5
    assert figures["seeds_failed"] == 4
    assert figures["seeds_stuck"] == 2
    assert figures["worst_seed"] == 4


# threshold deck

def test_threshold_deck_drives_the_pins_with_each_sign_behind_a_real_forcing_lobe():
    grid = np.arange(0, 120e-12, STEP)
    deck, slots = clock_path.threshold_deck("", "", grid, triangles(grid), FORCING)
    print(f"{len(slots)} slots, test lobes {min(a for a, t in slots if t):.0f} to {max(a for a, t in slots if t):.0f} mV")
    assert "Vp inp cm PWL(" in deck and "Vn inn cm PWL(" in deck
    assert not any(line.split()[0].lower().startswith(("rp", "rn")) for line in deck.splitlines() if line.strip())
    tests = [amplitude for amplitude, test in slots if test]
    assert sorted(a for a in tests if a > 0) == pytest.approx(clock_path.STEP_MV * (np.arange(clock_path.STEPS)
                                                                                     + clock_path.FIRST_STEP))
    for (before, forcing), (amplitude, test) in zip(slots, slots[1:]):
        if test:
            assert not forcing and before == pytest.approx(-np.sign(amplitude) * FORCING[-int(np.sign(amplitude))])


def test_threshold_deck_gives_each_sign_its_own_shape():
    grid = np.arange(0, 120e-12, STEP)
    deck, slots = clock_path.threshold_deck("", "", grid, triangles(grid), FORCING)
    line = next(line for line in deck.splitlines() if line.startswith("Vp inp cm PWL("))
    points = np.array(line[len("Vp inp cm PWL("):-1].split(), dtype=float).reshape(-1, 2)
    for index, (amplitude, _) in enumerate(slots[:4]):
        peak = (index + 1) * UI + 60e-12
        at_peak, early = np.interp([peak, peak - 20e-12], points[:, 0], 2 * points[:, 1]) * 1e3
        print(f"slot {index}: {amplitude:.0f} mV, {at_peak:.1f} mV at the peak, {early:.1f} mV 20 ps before")
        assert at_peak == pytest.approx(amplitude, abs=0.1)
        assert early == pytest.approx(amplitude * (2 / 3 if amplitude > 0 else 1 / 3), abs=0.1)


def test_path_run_reads_the_loop_after_its_gates_settle():
    # the input gates take about 6 ns from the operating point; a 4.8 ns run held the loop 15 mV short
    stop = clock_path.path_cycles() * clock_path.PERIOD
    print(f"path run {stop * 1e9:.2f} ns, levels from {clock_path.LOOP_SETTLE * 1e9:.1f} ns")
    assert clock_path.LOOP_SETTLE >= 6e-9
    assert stop >= clock_path.LOOP_SETTLE + clock_path.LEVEL_PERIODS * clock_path.PERIOD
