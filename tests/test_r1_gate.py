"""Receive clock gate measurements"""

from pathlib import Path

import numpy as np
import pytest

from benches import r1_gate
from putik.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
PERIOD = r1_gate.PERIOD
RAMP = 10e-12
STEP = 1e-12


def knots_wave(knots, stop):
    """Piecewise-linear waveform through (time, fraction of vdd) knots on a 1 ps grid."""
    time = np.arange(0, stop, STEP)
    knot_t, knot_v = zip(*knots)
    return time, VDD * np.interp(time, knot_t, knot_v)


def clock_knots(cycles, high=0.5, changes=None):
    """Knots of a clock with its 50 % crossings at k * PERIOD + 100 ps, some pulses changed.

    changes maps a cycle to (high time in periods, top level in fractions of vdd).
    """
    knots = [(0, 0)]
    for k in range(cycles):
        width, top = (changes or {}).get(k, (high, 1.0))
        rise = 100e-12 + k * PERIOD
        fall = rise + width * PERIOD
        knots += [(rise - RAMP / 2, 0), (rise + RAMP / 2, top), (fall - RAMP / 2, top), (fall + RAMP / 2, 0)]
    return knots


# runt count

def test_clean_clock_has_no_runt():
    print("eight full pulses at 50 % duty")
    time, wave = knots_wave(clock_knots(8), 8 * PERIOD + 200e-12)
    assert r1_gate.runt_count(time, wave, VDD) == 0


def test_runt_short_of_high_rail_counts_once():
    print("one pulse that tops out at 60 % of vdd")
    time, wave = knots_wave(clock_knots(8, changes={3: (0.5, 0.6)}), 8 * PERIOD + 200e-12)
    assert r1_gate.runt_count(time, wave, VDD) == 1


def test_dip_short_of_low_rail_counts_once():
    print("one high pulse that dips to 30 % of vdd and recovers")
    knots = clock_knots(8)
    middle = 100e-12 + 4 * PERIOD + 0.25 * PERIOD
    knots += [(middle - 10e-12, 1.0), (middle, 0.3), (middle + 10e-12, 1.0)]
    time, wave = knots_wave(sorted(knots), 8 * PERIOD + 200e-12)
    assert r1_gate.runt_count(time, wave, VDD) == 1


@pytest.mark.parametrize("width", [0.25, 0.75])
def test_high_time_outside_band_counts(width):
    print(f"one full pulse with a high time of {width} periods")
    time, wave = knots_wave(clock_knots(8, changes={2: (width, 1.0)}), 8 * PERIOD + 200e-12)
    assert r1_gate.runt_count(time, wave, VDD) == 1


def test_high_time_inside_band_is_clean():
    print("full pulses with high times of 0.4 and 0.6 periods")
    time, wave = knots_wave(clock_knots(8, changes={2: (0.4, 1.0), 5: (0.6, 1.0)}), 8 * PERIOD + 200e-12)
    assert r1_gate.runt_count(time, wave, VDD) == 0


def test_runts_toward_both_rails_add_up():
    print("a runt short of the high rail and a dip short of the low rail")
    knots = clock_knots(8, changes={1: (0.5, 0.6)})
    middle = 100e-12 + 5 * PERIOD + 0.25 * PERIOD
    knots += [(middle - 10e-12, 1.0), (middle, 0.3), (middle + 10e-12, 1.0)]
    time, wave = knots_wave(sorted(knots), 8 * PERIOD + 200e-12)
    assert r1_gate.runt_count(time, wave, VDD) == 2


def test_runt_count_rejects_garbled_input():
    print("runt count on a non-finite, mismatched or flat wave, or a zero supply")
    time, wave = knots_wave(clock_knots(4), 4 * PERIOD + 200e-12)
    broken = wave.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError):
        r1_gate.runt_count(time, broken, VDD)
    with pytest.raises(MeasureError):
        r1_gate.runt_count(time, wave[:-1], VDD)
    with pytest.raises(MeasureError):
        r1_gate.runt_count(time, np.zeros_like(time), VDD)
    with pytest.raises(MeasureError):
        r1_gate.runt_count(time, wave, 0.0)


# pulses per cycle

def test_cycles_with_pulse_flags_known_cycles():
    print("rising edges in cycles 0, 1, 2 and 5, one before the start and one after the end")
    start = 100e-12
    rises = [start - 20e-12] + [start + (k + 0.3) * PERIOD for k in (0, 1, 2, 5)] + [start + 8.2 * PERIOD]
    flags = r1_gate.cycles_with_pulse(rises, start, 8)
    assert flags.tolist() == [True, True, True, False, False, True, False, False]


def test_cycles_with_pulse_places_edges_by_period():
    print("one rising edge at 3.9 periods lands in cycle 3")
    flags = r1_gate.cycles_with_pulse([3.9 * PERIOD], 0.0, 8)
    assert np.flatnonzero(flags).tolist() == [3]


@pytest.mark.parametrize("rises, cycles", [([], 8), ([1e-10, np.nan], 8), ([[1e-10]], 8), ([1e-10], 0)])
def test_cycles_with_pulse_rejects_garbled_input(rises, cycles):
    with pytest.raises(MeasureError):
        r1_gate.cycles_with_pulse(rises, 0.0, cycles)


# ck2_rx edges

def divided_clock(stop, period=2 * PERIOD, duty=0.5):
    """A clock with its first rising 50 % crossing at 50 ps."""
    knots = [(0, 0)]
    rise = 50e-12
    while rise + period < stop:
        fall = rise + duty * period
        knots += [(rise - RAMP / 2, 0), (rise + RAMP / 2, 1), (fall - RAMP / 2, 1), (fall + RAMP / 2, 0)]
        rise += period
    return knots_wave(knots, stop)


def test_clock_edges_take_both_edges_in_order():
    print("a 2 GHz clock gives its rising and falling edges in turn")
    time, wave = divided_clock(1600e-12)
    edges = r1_gate.clock_edges(time, wave, VDD)
    assert edges == pytest.approx([50e-12 + k * PERIOD for k in range(6)], abs=0.01e-12)


def test_edges_per_window_of_half_rate_clock():
    print("a 2 GHz clock gives 8 edges in each window of 8 cycles, a 1 GHz clock 4")
    begins = [0.0, 8 * PERIOD]
    time, wave = divided_clock(18 * PERIOD)
    assert r1_gate.edges_per_window(r1_gate.clock_edges(time, wave, VDD), begins, 8 * PERIOD) == [8, 8]
    time, wave = divided_clock(18 * PERIOD, period=4 * PERIOD)
    assert r1_gate.edges_per_window(r1_gate.clock_edges(time, wave, VDD), begins, 8 * PERIOD) == [4, 4]


def test_edges_per_window_is_half_open():
    print("an edge on a window's begin counts in it, one on its end does not")
    assert r1_gate.edges_per_window([0.0, 1.0, 2.0], [0.0, 2.0], 2.0) == [2, 1]


@pytest.mark.parametrize("shift", [(30e-12, -10e-12), (-10e-12, 30e-12), (-30e-12, 10e-12)])
def test_spacing_error_takes_the_largest_deviation(shift):
    print(f"two edges moved by {shift[0] * 1e12:.0f} and {shift[1] * 1e12:.0f} ps")
    edges = 50e-12 + PERIOD * np.arange(12)
    edges[4] += shift[0]
    edges[8] += shift[1]
    assert r1_gate.spacing_error(edges, 0.0) == pytest.approx(30e-12, abs=1e-16)


def test_spacing_error_of_off_duty_clock():
    print("a 2 GHz clock at 55 % duty is 25 ps off in every spacing")
    time, wave = divided_clock(3000e-12, duty=0.55)
    edges = r1_gate.clock_edges(time, wave, VDD)
    assert r1_gate.spacing_error(edges, 0.0) == pytest.approx(25e-12, abs=0.02e-12)


def test_spacing_error_skips_edges_before_the_start():
    print("an early edge before the start time is left out")
    edges = np.r_[0.0, 300e-12 + PERIOD * np.arange(6)]
    assert r1_gate.spacing_error(edges, 100e-12) == pytest.approx(0.0, abs=1e-16)


def test_ck2_edge_measurements_reject_garbled_input():
    print("ck2_rx edge measurements on a flat or non-finite clock, or too few edges")
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        r1_gate.clock_edges(time, np.zeros_like(time), VDD)
    with pytest.raises(MeasureError):
        r1_gate.clock_edges(time, np.full_like(time, np.nan), VDD)
    with pytest.raises(MeasureError):
        r1_gate.edges_per_window([1e-10, np.nan], [0.0], 8 * PERIOD)
    with pytest.raises(MeasureError):
        r1_gate.edges_per_window([1e-10], [], 8 * PERIOD)
    with pytest.raises(MeasureError):
        r1_gate.edges_per_window([1e-10], [0.0], 0.0)
    with pytest.raises(MeasureError):
        r1_gate.spacing_error([1e-10], 0.0)
    with pytest.raises(MeasureError):
        r1_gate.spacing_error([1e-10, np.nan, 6e-10], 0.0)


# bench wiring

def test_bench_drives_both_lines_with_the_odd_one_late():
    print("the deck clocks ck_in_e and ck_in_o from two sources, the odd one shifted")
    deck = r1_gate.deck("* header", "* cells", 4, 100e-12, [(0, 0)], [(0, 0)], [(0, 0)])
    assert f"Xbuf {r1_gate.BUFFER_PORTS} rx_clkbuf" in deck
    even = next(line for line in deck.splitlines() if line.startswith("Vsrce"))
    odd = next(line for line in deck.splitlines() if line.startswith("Vsrco"))
    first_rise = [float(line.split("PWL(")[1].split()[2]) for line in (even, odd)]
    assert first_rise[1] - first_rise[0] == pytest.approx(r1_gate.ODD_SHIFT, abs=1e-15)
    assert r1_gate.ODD_SHIFT > 0


def test_bench_ports_match_the_netlisted_cell():
    print("rx_clkbuf's netlisted port order against the bench's instance")
    netlist = ROOT / "build" / "cells" / "rx_clkbuf.spice"
    assert netlist.exists(), "run make cells first"
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    bench = r1_gate.BUFFER_PORTS.split()
    assert len(ports) == len(bench)
    assert [p for p in ports if p not in ("vdd_rxck", "vss")] == bench[:-2]
