"""Data bridge enable tests"""

import numpy as np
import pytest

from model import blocks
from model.link import LinkModel
from model.params import ParamsError, synthetic, validate
from putik import decks, measure, spice
from putik.measure import MeasureError

UI = 125e-12


# slot peaks

def slot_wave(bits, driven, start=1e-9, peak_one=2.5e-3, peak_zero=3.4e-3, step=1e-12, lag=40e-12):
    """The bridge's current: one pulse a driven slot, lag after its window opens, in the bit's direction."""
    time = np.arange(0, start + (len(bits) + 3) * UI, step)
    current = np.zeros_like(time)
    for k, (bit, on) in enumerate(zip(bits, driven)):
        if on:
            peak = peak_one if bit else -peak_zero
            current += peak * np.exp(-0.5 * ((time - start - k * UI - lag) / 12e-12) ** 2)
    opens = start + UI * np.arange(len(bits))
    return time, current, opens


def test_slot_peaks_read_each_pulse_in_its_bits_direction():
    bits = [1, 0, 1, 1, 0]
    time, current, opens = slot_wave(bits, [1, 1, 0, 1, 1])
    along, either = measure.slot_peaks(time, current, opens, bits, UI)
    print("along mA", np.round(along * 1e3, 3), "either mA", np.round(either * 1e3, 3))
    assert along == pytest.approx([2.5e-3, 3.4e-3, 0.0, 2.5e-3, 3.4e-3], abs=2e-5)
    assert either == pytest.approx([2.5e-3, 3.4e-3, 0.0, 2.5e-3, 3.4e-3], abs=2e-5)


def test_slot_peaks_show_a_pulse_of_the_wrong_sign():
    time, current, opens = slot_wave([1, 1], [1, 1])
    along, either = measure.slot_peaks(time, current, opens, [1, 0], UI)
    assert along[0] == pytest.approx(2.5e-3, abs=1e-6)
    assert along[1] < 1e-6
    assert either[1] == pytest.approx(2.5e-3, abs=1e-6)


@pytest.mark.parametrize("change", ["short", "unordered", "outside", "bits", "nan"])
def test_slot_peaks_reject_garbled_input(change):
    bits = [1, 0, 1]
    time, current, opens = slot_wave(bits, [1, 1, 1])
    if change == "short":
        opens = opens[:2]
    if change == "unordered":
        opens = opens[::-1]
    if change == "outside":
        opens = opens + 1e-9
    if change == "bits":
        bits = [1, 2, 0]
    if change == "nan":
        current[100] = np.nan
    with pytest.raises(MeasureError):
        measure.slot_peaks(time, current, opens, bits, UI)


IDLE_BITS = [1, 1, 0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0]


@pytest.mark.parametrize("lag", [60e-12, 101e-12, 124e-12])
def test_pulse_delay_finds_the_lag_of_the_pulses_behind_their_windows(lag):
    bits = IDLE_BITS + [0] * 8 + [1] * 8
    on = [1] * 16 + [0] * 8 + [1] * 8
    time, current, opens = slot_wave(bits, on, lag=lag)
    delay = measure.pulse_delay(time, current, opens, bits, on, UI)
    print(f"lag {lag * 1e12:.0f} ps, found {delay * 1e12:.0f} ps")
    assert delay == pytest.approx(lag, abs=1.5e-12)


def test_slot_peaks_read_each_pulse_about_its_delay():
    bits = IDLE_BITS + [0] * 8 + [1] * 8
    on = [1] * 16 + [0] * 8 + [1] * 8
    time, current, opens = slot_wave(bits, on, lag=124e-12)
    along, either = measure.slot_peaks(time, current, opens, bits, UI, 124e-12)
    assert np.all(along[np.array(on, dtype=bool)] > 2.4e-3)
    assert np.all(either[~np.array(on, dtype=bool)] < 0.05e-3)
    # read from the window's opening, each slot takes its neighbour's pulse
    along, either = measure.slot_peaks(time, current, opens, bits, UI)
    assert either[16] > 1e-3


def test_pulse_delay_fails_without_a_driven_slot_or_a_whole_record():
    bits = [1, 0, 1, 1]
    time, current, opens = slot_wave(bits, [1, 1, 1, 1])
    with pytest.raises(MeasureError):
        measure.pulse_delay(time, current, opens, bits, [0, 0, 0, 0], UI)
    with pytest.raises(MeasureError):
        measure.pulse_delay(time[time < opens[-1] + UI], current[time < opens[-1] + UI], opens, bits, [1] * 4, UI)
    with pytest.raises(MeasureError):
        measure.pulse_delay(time, current, opens, [1, 0, 2, 1], [1] * 4, UI)


# missed and extra bits

def test_enable_errors_count_each_side_against_half_the_median():
    on = np.array([0, 0, 1, 1, 1, 1, 0, 0], dtype=bool)
    along = np.array([0, 0, 2.4, 1.1, 2.6, 2.5, 0, 0]) * 1e-3
    either = np.array([1.3, 1.2, 2.4, 1.1, 2.6, 2.5, 0.1, 1.3]) * 1e-3
    missed, extra, reference = measure.enable_errors(along, either, on)
    print("reference mA", reference * 1e3, "missed", missed.astype(int), "extra", extra.astype(int))
    assert reference == pytest.approx(2.45e-3)
    assert list(np.nonzero(missed)[0]) == [3]
    assert list(np.nonzero(extra)[0]) == [0, 7]


def test_enable_errors_fail_when_no_driven_slot_reaches_the_floor():
    on = np.array([1, 1, 0], dtype=bool)
    with pytest.raises(MeasureError):
        measure.enable_errors([0.1e-3, 0.2e-3, 0.0], [0.1e-3, 0.2e-3, 0.0], on)


@pytest.mark.parametrize("on", [[1, 1, 1], [0, 0, 0], [1, 0]])
def test_enable_errors_need_both_kinds_of_slot_and_equal_lengths(on):
    with pytest.raises(MeasureError):
        measure.enable_errors([2e-3, 2e-3, 0.0], [2e-3, 2e-3, 0.0], np.array(on, dtype=bool))


# leads at the switches

def schedule_errors(on, lead_on, lead_off):
    """The slots that an enable switching each direction's lead in bits early gets wrong."""
    on = np.array(on, dtype=bool)
    state = np.full(on.size, on[0])
    for switch in range(1, on.size):
        if on[switch] != on[switch - 1]:
            state[max(switch - (lead_on if on[switch] else lead_off), 0):] = on[switch]
    return on & ~state, ~on & state


@pytest.mark.parametrize("lead_on, lead_off", [(0, 0), (5, 5), (2, -3), (-3, 2), (-1, -1)])
def test_enable_leads_recover_the_lead_of_each_direction(lead_on, lead_off):
    on = [0] * 6 + [1] * 16 + [0] * 16 + [1] * 16
    missed, extra = schedule_errors(on, lead_on, lead_off)
    leads = measure.enable_leads(missed, extra, on)
    print(lead_on, lead_off, "->", leads)
    assert set(leads["off"]) == {lead_off}
    assert set(leads["on"]) <= {lead_on} and lead_on in leads["on"]


def test_enable_leads_leave_out_a_lead_that_reaches_the_first_slot():
    on = [0] * 4 + [1] * 16 + [0] * 16 + [1] * 16
    missed, extra = schedule_errors(on, 5, 5)
    assert measure.enable_leads(missed, extra, on) == {"on": [5], "off": [5]}


def test_enable_leads_reject_a_wrong_slot_away_from_the_switches():
    on = np.array([0] * 8 + [1] * 16 + [0] * 8, dtype=bool)
    missed = np.zeros(on.size, dtype=bool)
    missed[15] = True
    with pytest.raises(MeasureError):
        measure.enable_leads(missed, np.zeros_like(missed), on)


def test_enable_leads_reject_errors_on_both_sides_and_a_lead_past_the_next_switch():
    on = np.array([0] * 8 + [1] * 4 + [0] * 8, dtype=bool)
    extra = np.zeros(on.size, dtype=bool)
    missed = np.zeros(on.size, dtype=bool)
    extra[7], missed[8] = True, True
    with pytest.raises(MeasureError):
        measure.enable_leads(missed, extra, on)
    missed[:] = False
    missed[8:12] = True
    with pytest.raises(MeasureError):
        measure.enable_leads(missed, np.zeros_like(missed), on)


def test_enable_leads_reject_a_missed_quiet_slot():
    on = np.array([0, 0, 1, 1], dtype=bool)
    with pytest.raises(MeasureError):
        measure.enable_leads(np.array([1, 0, 0, 0], dtype=bool), np.zeros(4, dtype=bool), on)


# the enable run's deck

def test_enable_nibbles_send_txd0_first_with_each_words_enable():
    nibbles = blocks.enable_nibbles(((0x0E1B, 1), (0x0000, 0)))
    assert nibbles[:blocks.ENABLE_RUN_IN] == [([0, 0, 0, 0], 0)] * blocks.ENABLE_RUN_IN
    words = nibbles[blocks.ENABLE_RUN_IN:]
    assert words[0] == ([1, 1, 0, 1], 1)
    assert words[3] == ([0, 0, 0, 0], 1)
    assert words[4] == ([0, 0, 0, 0], 0)


def test_enable_deck_launches_txd_and_en_from_kit_flops_on_ck2_tx(monkeypatch):
    monkeypatch.setattr(decks, "kit_cells", lambda names: ".subckt DFFHQNx1_ASAP7_75t_R CLK D QN VDD VSS\n.ends\n")
    deck = blocks.enable_deck("", "", "", 0.7)
    for name in ("txd0", "txd1", "txd2", "txd3", "en"):
        assert f"xff_{name} ck2_tx d_{name} {name} vdd_logic 0 DFFHQNx1_ASAP7_75t_R" in deck
    assert "vitx drv_p txc_p 0" in deck
    bridge = next(line for line in deck.splitlines() if line.startswith("xtx "))
    assert " drv_p txc_n " in bridge and " txc_p " not in bridge


def test_kit_cells_rename_devices_and_drop_widths(tmp_path):
    netlist = tmp_path / "cells.cdl"
    netlist.write_text(".SUBCKT INVx1_X A VDD VSS Y\nMM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3\n.ENDS\n")
    text = decks.kit_cells(["INVx1_X"], netlist)
    assert "NM0 Y A VSS VSS nmos_rvt l=20n nfin=3" in text
    assert "w=" not in text
    with pytest.raises(spice.SpiceError):
        decks.kit_cells(["INVx9_X"], netlist)
    with pytest.raises(spice.SpiceError):
        decks.kit_cells(["INVx1_X"], tmp_path / "missing.cdl")


# the model's enable

def driving_after(params, nibbles):
    link = LinkModel(params, noise_mv=0)
    for txd, on in nibbles:
        link.send(txd, on)
    return link.driving[link.pad:link.pad + link.sent].astype(int).tolist()


def test_model_switches_the_bridge_with_its_nibble_at_no_lead():
    nibbles = [([0, 0, 0, 0], 0), ([1, 0, 1, 1], 1), ([0, 1, 0, 0], 1), ([0, 0, 0, 0], 0)]
    assert driving_after(synthetic(), nibbles) == [0] * 4 + [1] * 8 + [0] * 4


@pytest.mark.parametrize("lead_on, lead_off", [(2, 2), (-1, 3), (3, -2)])
def test_model_moves_each_switch_by_its_lead(lead_on, lead_off):
    params = synthetic(enable={"on_lead_bits": lead_on, "off_lead_bits": lead_off})
    nibbles = [([0, 0, 0, 0], 0)] * 2 + [([1, 1, 1, 1], 1)] * 2 + [([0, 0, 0, 0], 0)] * 2 + [([1, 1, 1, 1], 1)]
    driving = driving_after(params, nibbles)
    expected = [0] * (8 - lead_on) + [1] * (8 + lead_on - lead_off) + [0] * (8 + lead_off - lead_on) \
        + [1] * (4 + lead_on)
    print(lead_on, lead_off, driving)
    assert driving == expected[:28]


def test_model_sends_nothing_on_a_switched_off_bit():
    params = synthetic(enable={"on_lead_bits": 0, "off_lead_bits": 2})
    link = LinkModel(params, noise_mv=0)
    link.send([1, 0, 1, 1], True)
    link.send([1, 1, 1, 1], False)
    symbols = link.symbols[link.pad:link.pad + 8].tolist()
    assert symbols == [1, -1, 0, 0, 0, 0, 0, 0]


def test_model_refuses_a_lead_into_bits_already_decided():
    params = synthetic(enable={"on_lead_bits": 0, "off_lead_bits": 6})
    link = LinkModel(params, noise_mv=0)
    link.send([1, 0, 1, 1], True)
    link.send([1, 0, 1, 1], True)
    link.read_upto = link.pad + 3
    with pytest.raises(ParamsError):
        link.send([0, 0, 0, 0], False)


@pytest.mark.parametrize("enable", [{}, {"on_lead_bits": 0}, {"on_lead_bits": 0.5, "off_lead_bits": 0},
                                    {"on_lead_bits": 0, "off_lead_bits": 16}, {"on_lead_bits": True, "off_lead_bits": 0}])
def test_params_reject_a_missing_or_garbled_enable(enable):
    params = synthetic()
    params["enable"] = enable
    with pytest.raises(ParamsError):
        validate(params)


def test_model_takes_a_leading_enable_one_nibble_ahead():
    params = synthetic(enable={"on_lead_bits": 6, "off_lead_bits": 5})
    link = LinkModel(params, noise_mv=0)
    link.send([1, 1, 1, 1], False)
    link.expect(False)
    link.send([1, 1, 1, 1], False)
    link.expect(True)
    link.read_upto = link.pad + 1
    link.send([1, 1, 1, 1], True)
    link.expect(False)
    link.send([0, 0, 0, 0], False)
    driving = link.driving[link.pad:link.pad + link.sent].astype(int).tolist()
    assert driving == [0] * 2 + [1] * 5 + [0] * 9


# the enable run's bit slots

def slot_waves(lag=210e-12, merged=False, count=3):
    """ck2_tx edges every 500 ps and windows 125 ps apart, the first of each nibble lag after the edge."""
    time = np.arange(0, 4e-9, 1e-12)
    edges = 0.3e-9 + 500e-12 * np.arange(count + 2)
    ck2 = ((time[:, None] >= edges) & (time[:, None] < edges + 250e-12)).any(axis=1) * 0.7
    opens = (edges[1:, None] + lag + UI * np.arange(4)).reshape(-1)
    if merged:
        opens = opens[::2]
    width = 2 * UI - 20e-12 if merged else 50e-12
    win = ((time[:, None] >= opens) & (time[:, None] < opens + width)).any(axis=1) * 0.7
    return time, {"v(ck2_tx)": ck2, "v(xtx.win)": win}


@pytest.mark.parametrize("merged", [False, True])
def test_enable_slots_take_each_nibbles_first_window_and_a_ui_after_it(merged):
    time, waves = slot_waves(merged=merged)
    slots = blocks.enable_slots(time, waves, 0.7, 3)
    expected = (0.8e-9 + 500e-12 * np.arange(3)[:, None] + 210e-12 + UI * np.arange(4)).reshape(-1)
    assert slots == pytest.approx(expected, abs=1.5e-12)


def test_enable_slots_fail_on_a_short_record_or_a_wandering_window():
    time, waves = slot_waves()
    with pytest.raises(MeasureError):
        blocks.enable_slots(time, waves, 0.7, 6)
    win = waves["v(xtx.win)"].copy()
    win[(time > 1.3e-9) & (time < 1.55e-9)] = 0.0
    with pytest.raises(MeasureError):
        blocks.enable_slots(time, {**waves, "v(xtx.win)": win}, 0.7, 3)
