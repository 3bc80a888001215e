"""Offset and aperture bench tests"""

from pathlib import Path

import numpy as np
import pytest

from benches import aperture, sa_offset
from putik.spice import SpiceError


# offset search results

def test_threshold_is_window_centre():
    log = "raw_vote 1\nraw_window -0.0031 -0.0029\n"
    assert sa_offset.threshold(log, "raw", -0.1, 0.1) == pytest.approx(-0.003)


def test_threshold_on_window_end_is_none():
    assert sa_offset.threshold("raw_window 0.0999 0.1\n", "raw", -0.1, 0.1) is None
    assert sa_offset.threshold("raw_window -0.1 -0.0999\n", "raw", -0.1, 0.1) is None


@pytest.mark.parametrize("log", ["", "raw_window 0.01\n", "raw_window 0.02 0.01\n", "raw_window a b\n"])
def test_missing_or_garbled_window_fails(log):
    with pytest.raises((SpiceError, ValueError)):
        sa_offset.threshold(log, "raw", -0.1, 0.1)


def test_sar_code_sign_and_magnitude():
    assert sa_offset.sar_code("sar_code 1 0 1 1 0 1\n") == 32 + 13
    assert sa_offset.sar_code("sar_code 0 1 0 0 0 0\n") == 16


def test_garbled_sar_code_fails():
    with pytest.raises(SpiceError):
        sa_offset.sar_code("sar_code 1 0 1 2 0 1\n")


def test_largest_magnitude_either_sign_and_order():
    assert sa_offset.largest_magnitude([0.004, -0.009, 0.002]) == pytest.approx(0.009)
    assert sa_offset.largest_magnitude([0.002, 0.009, -0.004]) == pytest.approx(0.009)
    with pytest.raises(SpiceError):
        sa_offset.largest_magnitude([])


def linear_dac(step, zero=0.0):
    offset = {0: zero, 32: zero, 63: zero + 31 * step, 31: zero - 31 * step}
    offset.update({32 | 1 << bit: zero + step * 2 ** bit for bit in range(5)})
    return offset


def test_dac_figures_of_ideal_dac():
    step, span = sa_offset.dac_figures(linear_dac(0.002, zero=-0.0003))
    print(f"ideal DAC: step {step * 1e3:.3f} mV, range {span * 1e3:.2f} mV")
    assert step == pytest.approx(0.002)
    assert span == pytest.approx(0.062)


def test_dac_figures_see_a_large_carry_step():
    offset = linear_dac(0.002)
    offset[32 | 16] = 0.002 * 18
    assert sa_offset.dac_figures(offset)[0] == pytest.approx(0.002 * 3)


def test_dac_figures_take_the_weaker_end():
    offset = linear_dac(0.002)
    offset[31] = -0.050
    assert sa_offset.dac_figures(offset)[1] == pytest.approx(0.050)
    offset = linear_dac(0.002)
    offset[63] = 0.050
    assert sa_offset.dac_figures(offset)[1] == pytest.approx(0.050)


def test_dac_figures_reversed_or_missing_fail():
    with pytest.raises(SpiceError):
        sa_offset.dac_figures(linear_dac(-0.002))
    offset = linear_dac(0.002)
    del offset[63]
    with pytest.raises(SpiceError):
        sa_offset.dac_figures(offset)


# aperture

def test_centroid_and_width_of_known_aperture():
    offsets = np.arange(-20.0, 40.0, 0.5)
    weights = np.exp(-0.5 * ((offsets - 6.0) / 3.0) ** 2)
    result = aperture.summarise(offsets, weights)
    print(f"gaussian aperture: centroid {result['centroid_ps']:.2f} ps, width {result['width_ps']:.2f} ps")
    assert result["centroid_ps"] == pytest.approx(6.0, abs=0.01)
    assert result["width_ps"] == pytest.approx(2 * 1.2816 * 3.0, rel=0.03)
    assert result["weights"].sum() == pytest.approx(1.0)


def test_centroid_follows_a_late_tail():
    offsets = np.arange(0.0, 10.0, 1.0)
    early = aperture.summarise(offsets, [0, 4, 3, 2, 1, 0, 0, 0, 0, 0])["centroid_ps"]
    late = aperture.summarise(offsets, [0, 1, 2, 3, 4, 0, 0, 0, 0, 0])["centroid_ps"]
    assert early == pytest.approx(2.0)
    assert late == pytest.approx(3.0)


def test_pulse_weights_from_log():
    high = aperture.LOG_HIGH
    small = np.log(2e-3)
    log = (f"tau0_window {high - 0.01} {high}\n"
           f"tau1_window {small - 0.01:.5f} {small + 0.01:.5f}\n"
           f"tau2_window {high - 0.2} {high}\n")
    weights = aperture.pulse_weights(log, 3)
    assert weights[0] == 0 and weights[2] == 0
    assert weights[1] == pytest.approx(aperture.BASELINE / (2e-3 * 5.0), rel=1e-3)


@pytest.mark.parametrize("log", [
    "tau0_window -5 -4\n",
    "tau0_window -5 -4\ntau1_window -3 -4\n",
    f"tau0_window -5 -4\ntau1_window {aperture.LOG_LOW} -8\n",
    "tau0_window -1.5 -1.4\ntau1_window -1.5 -1.4\n",
])
def test_missing_or_garbled_pulse_weights_fail(log):
    with pytest.raises(SpiceError):
        aperture.pulse_weights(log, 2)


def test_summarise_rejects_bad_input():
    with pytest.raises(SpiceError):
        aperture.summarise([0, 1, 2], [0, 1])
    with pytest.raises(SpiceError):
        aperture.summarise([0, 2, 1], [1, 1, 1])
    with pytest.raises(SpiceError):
        aperture.summarise([0, 1, 2], [0, 0, 0])


def test_supply_from_header_forms():
    assert aperture.supply(".include x.pm\n.param vdd=0.665\n") == pytest.approx(0.665)
    assert aperture.supply(".param vdd=0.735 rscale=0.8 cscale=0.8\n") == pytest.approx(0.735)
    with pytest.raises(SpiceError):
        aperture.supply(".param vddx=0.7\n")


def test_rising_crossing_after_a_time():
    print("a clock with two rising edges: the crossing after 300 ps is the second one")
    time = np.arange(0, 600e-12, 1e-12)
    wave = 0.7 * (((time > 100e-12) & (time < 200e-12)) | (time > 400e-12))
    wave = np.convolve(wave, np.ones(10) / 10, mode="same")
    first = aperture.rising_crossing(time, wave, 0.35, 0.0)
    second = aperture.rising_crossing(time, wave, 0.35, 300e-12)
    assert first == pytest.approx(100e-12, abs=1.5e-12)
    assert second == pytest.approx(400e-12, abs=1.5e-12)
    assert aperture.rising_crossing(time, wave, 0.56, 300e-12) > second
    with pytest.raises(SpiceError):
        aperture.rising_crossing(time, wave, 0.35, 450e-12)


def test_aperture_deck_clocks_through_the_buffers():
    print("the amplifier's ck comes from the copy of rx_clkbuf's even path, and the pulse follows the shift")
    deck = aperture.deck("* header", "* cells", ["echo"], 0.7, shift=50e-12)
    assert "xbuf ck_line ck vdd_ckbuf 0 even_clock_replica" in deck
    assert ".subckt even_clock_replica ck_in ck_e vdd vss" in deck
    assert "NIe5p ck_e ne5 vdd vdd pmos_slvt nfin=5 l=20n" in deck
    assert "xsa inp inn ck " in deck
    centre = aperture.MEASURED_EDGE + aperture.EDGE / 2 + 50e-12
    assert f"{centre:.4e}+tau-" in deck


def test_aperture_clock_copy_matches_rx_clkbuf():
    print("each device of the copied even clock path has the model and size it has in rx_clkbuf")
    netlist = Path(__file__).resolve().parents[1] / "build" / "cells" / "rx_clkbuf.spice"
    cell = {line.split()[0]: line.split() for line in netlist.read_text().splitlines() if line.startswith("N")}
    copied = [line.split() for line in aperture.REPLICA.splitlines() if line.startswith("N")]
    assert len(copied) >= 16
    for device in copied:
        name = device[0]
        assert name in cell, name
        assert device[5:] == cell[name][5:], name


# latch settling after the amplifier's clock

def latch_waves(settle, vdd=0.7):
    """The amplifier's clock rising at 100 ps and every 250 ps, and q following +, -, + decisions
    settle[k] after each rise; q starts high, so the first decision leaves it there."""
    time = np.arange(0, 1000, 0.25) * 1e-12
    clock = vdd * (((time - 100e-12) % 250e-12) < 125e-12) * (time >= 100e-12)
    clock = np.convolve(clock, np.ones(8) / 8, mode="same")
    q_points = [(0.0, vdd)]
    for k, (delay, level) in enumerate(zip(settle, (0.0, vdd))):
        when = 100e-12 + (k + 1) * 250e-12 + delay
        q_points += [(when - 2e-12, q_points[-1][1]), (when + 2e-12, level)]
    q_points.append((time[-1], q_points[-1][1]))
    q = np.interp(time, [t for t, _ in q_points], [v for _, v in q_points])
    return time, clock, q


def test_latch_settling_times_each_decision_from_its_clock():
    print("q falls 50 ps and rises 62 ps after the clock: both read, the slower one is 62 ps")
    time, clock, q = latch_waves([50e-12, 62e-12])
    edges = [350e-12, 600e-12]
    delays = aperture.latch_settling(time, clock, q, 0.7, edges, [-1, 1])
    assert delays[0] == pytest.approx(50e-12, abs=0.6e-12)
    assert delays[1] == pytest.approx(62e-12, abs=0.6e-12)
    time, clock, q = latch_waves([70e-12, 40e-12])
    delays = aperture.latch_settling(time, clock, q, 0.7, edges, [-1, 1])
    assert delays.max() == pytest.approx(70e-12, abs=0.6e-12)


def test_latch_settling_fails_on_the_wrong_sign_or_no_change():
    time, clock, q = latch_waves([50e-12, 62e-12])
    with pytest.raises(SpiceError):
        aperture.latch_settling(time, clock, q, 0.7, [350e-12, 600e-12], [1, -1])
    with pytest.raises(SpiceError):
        aperture.latch_settling(time, clock, np.full_like(q, 0.7), 0.7, [350e-12], [-1])
    with pytest.raises(SpiceError):
        aperture.latch_settling(time, clock, q, 0.7, [], [])


def test_stepped_input_changes_in_one_edge():
    print("the differential steps reach each pin at half their size, each change taking one clock edge")
    text = aperture.stepped([(0.0, 0.05), (200e-12, -0.05)], 0.5)
    assert text == f"pwl(0.0000e+00 0.02500 2.0000e-10 0.02500 {200e-12 + aperture.EDGE:.4e} -0.02500)"
    deck = aperture.deck("* header", "* cells", ["echo"], 0.7, steps=[(0.0, 0.05), (200e-12, -0.05)])
    assert "vsp inp_dc inp_src pwl(0.0000e+00 0.02500" in deck
    assert "vsn inn_dc inn_src pwl(0.0000e+00 -0.02500" in deck
    assert "vsp inp_dc inp_src 'vin/2'" in aperture.deck("* header", "* cells", ["echo"], 0.7)
