"""Tests of the logic bench's pieces"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic  # noqa: E402
from model import params as model_params  # noqa: E402
from tb.eyes import (PRBS7, centre_near, choice_from_trace, choose, chosen_runs, eye_walk,  # noqa: E402
                     first_choice_from_trace, lonely_codes, margin_codes, margin_flags, rtl_parameter,
                     runs_of, second_measurements, sweep_flags, trim_shifted)
from tb.losses import judged_wake, loss_recovered  # noqa: E402
from tb.run import RX_SOURCES, SHARED_SOURCES  # noqa: E402


def sar(offsets, volts=0.0):
    """The receiver's SAR on a table of thresholds: sign from code 0, then each magnitude bit."""
    sign = int(volts > offsets[0])
    code = sign << 5
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        if int(volts > offsets[trial]) == sign:
            code = trial
    return code


def test_prbs7_and_its_decimation():
    bits = PRBS7 * 4
    assert len(PRBS7) == 127 and sum(PRBS7) == 64
    assert "0" * 7 not in "".join(map(str, bits)) and "0" * 6 in "".join(map(str, bits))
    for parity in (0, 1):
        half = bits[parity::2]
        assert all(half[n] == half[n - 6] ^ half[n - 7] for n in range(7, len(half)))


def test_runs_bounded_only_inside_the_line():
    good = [True, True, False, True, True, True, False, False, True]
    assert runs_of(good) == [(0, 1, False), (3, 5, True), (8, 8, False)]
    assert runs_of([False] * 4) == []


def flags(good_runs):
    """Failing-code flags that pass only inside the given (first, last) runs."""
    return [not any(first <= code <= last for first, last in good_runs) for code in range(64)]


def test_choice_takes_centre_and_the_run_further_from_the_ends():
    # a run touching code 0 never qualifies, and equal runs go to the one further from the ends
    assert choose({"even": flags([(0, 20), (30, 40)]), "odd": flags([(31, 41)])}) == (35, 36)
    assert choose({"even": flags([(4, 14), (42, 52)]), "odd": flags([(5, 15), (43, 53)])}) == (47, 48)
    assert choose({"even": flags([(42, 52), (4, 14)]), "odd": flags([(43, 53), (5, 15)])}) == (47, 48)

    # a run under three quarters of the longest is dropped even when further from the ends
    assert choose({"even": flags([(2, 17), (25, 34)]), "odd": flags([(3, 18)])}) == (9, 10)

    # the odd run nearest the even code, in both orders
    assert choose({"even": flags([(25, 35)]), "odd": flags([(5, 15), (28, 38)])}) == (30, 33)
    assert choose({"even": flags([(25, 35)]), "odd": flags([(28, 38), (50, 60)])}) == (30, 33)
    assert choose({"even": flags([(0, 63)]), "odd": flags([(20, 30)])}) is None


def test_centre_of_the_run_nearest_a_code():
    bad = flags([(5, 12), (20, 27), (50, 60)])
    assert centre_near(bad, 25) == 23.5
    assert centre_near(bad, 15) == 8.5
    assert centre_near(bad, 40) == 55.0
    assert centre_near(flags([(0, 10)]), 5) is None


def test_choice_from_a_trace_needs_every_code():
    rows = [{"step": "check", "dly_e": code, "errors_e": int(not 20 <= code <= 30),
             "errors_o": int(not 22 <= code <= 34)} for code in range(64)]
    assert first_choice_from_trace(rows) == (25, 28)
    with pytest.raises(ValueError):
        first_choice_from_trace(rows[:-1])


def test_residual_variants_land_one_millivolt_from_zero():
    residual = 10 * logic.DAC_STEP_V + logic.RESIDUAL_V
    offsets = logic.offsets_with(residual, -residual)
    even, odd = (np.asarray(offsets[name]) for name in ("even", "odd"))
    assert even[sar(even)] == pytest.approx(1e-3, abs=1e-9)
    assert odd[sar(odd)] == pytest.approx(-1e-3, abs=1e-9)
    assert sar(even) >> 5 == 0 and sar(odd) >> 5 == 1


def test_eye_moves_to_the_code_asked():
    params = model_params.synthetic()
    for code in (12, 45):
        moved = model_params.merged(params, logic.eye_moved_to(params, code))
        _, margins = logic.eye_centre(moved)
        _, before = logic.eye_centre(params)

        # an eye centre sits on the code asked, where none sat before
        assert margins[code] >= 0.95 * max(margins)
        assert before[code] < 0.9 * max(before)


def reset_sources(tmp_path, drop_reset):
    framing = ROOT / "rtl" / "putik_rx_framing.sv"
    rx = framing.read_text()
    if drop_reset:
        line = "      rx_valid    <= 1'b0;\n      gate        <= 1'b0;\n"
        assert line in rx
        rx = rx.replace(line, "      gate        <= 1'b0;\n", 1)
    path = tmp_path / framing.name
    path.write_text(rx)
    sources = [path if source == framing else source for source in RX_SOURCES]
    return [*SHARED_SOURCES, ROOT / "rtl" / "putik_tx.sv", *sources, ROOT / "tb" / "reset_test.sv"]


def test_reset_test_counts_unknown_outputs(tmp_path):
    assert logic.reset_test(tmp_path, reset_sources(tmp_path, drop_reset=False)) == 0
    assert logic.reset_test(tmp_path, reset_sources(tmp_path, drop_reset=True)) == 1


def test_reset_test_without_a_count_fails(tmp_path, monkeypatch):
    real = subprocess.run

    def garbled(command, **kwargs):
        if command[0] == "vvp":
            return subprocess.CompletedProcess(command, 0, stdout="reset_unknown_outputs = \n", stderr="")
        return real(command, **kwargs)

    monkeypatch.setattr(logic.subprocess, "run", garbled)
    with pytest.raises(RuntimeError):
        logic.reset_test(tmp_path)


def test_weak_coupling_times_out_and_flags(tmp_path):
    from tb.run import build, run_case
    params = model_params.synthetic()
    path = tmp_path / "synthetic.json"
    model_params.save(params, path)
    weak = 0.5 * params["clock"]["startup_threshold"] / params["clock"]["lobe"]
    spec = {"name": "weak", "kind": "weak", "params": str(path), "overrides": {"coupling": weak}}
    result = run_case(spec, tmp_path / "weak", build(tmp_path))
    assert result["passed"] and result["weak_coupling_flagged"] == 1
    assert result["flags"]["trim_timeout"] and not result["trained"]


def test_sweep_flags_take_the_second_measurements():
    # codes 20 to 30 pass on both lines, except a lonely failure at 25 on the even line that
    # passes when measured again, and at 27 on the odd line that fails again
    rows = [{"step": "check", "dly_e": code, "errors_e": int(not 20 <= code <= 30 or code == 25),
             "errors_o": int(not 20 <= code <= 30 or code == 27)} for code in range(64)]
    assert lonely_codes(sweep_flags(rows)) == {"even": [25], "odd": [27]}
    rows.append({"step": "check", "dly_e": 25, "errors_e": 0, "errors_o": 3})
    rows.append({"step": "check", "dly_e": 27, "errors_e": 5, "errors_o": 1})
    bad = sweep_flags(rows)
    assert not bad["even"][25] and bad["odd"][27]

    # a line whose code did not fail alone keeps its first flag
    assert not bad["odd"][25] and not bad["even"][27]
    assert first_choice_from_trace(rows) == (25, 23)
    assert second_measurements(rows) == [25, 27]


def test_sweep_flags_keep_the_last_of_a_repeated_step():
    rows = [{"step": "check", "dly_e": code, "errors_e": int(not 20 <= code <= 30),
             "errors_o": int(not 20 <= code <= 30)} for code in range(64)]
    # code 24 was measured during a stop and then again after it
    rows.insert(24, {"step": "check", "dly_e": 24, "errors_e": 40, "errors_o": 40})
    assert not sweep_flags(rows)["even"][24]
    assert second_measurements(rows) == []


def test_sweep_flags_refuse_a_garbled_trace():
    rows = [{"step": "check", "dly_e": code, "errors_e": 0, "errors_o": 0} for code in range(64)]
    with pytest.raises(ValueError):
        sweep_flags(rows + [{"step": "check", "dly_e": 0, "errors_e": 0, "errors_o": 0}])
    with pytest.raises(ValueError):
        sweep_flags(rows[:30] + rows[31:])


# status clear and the tracker with clk_local off its period

def test_status_wrong_names_each_bit_that_differs():
    from tb.harness import status_wrong
    assert status_wrong(0x0301, {"clock_lost": True, "idle_shift": True, "start_shift": False}) == []
    assert status_wrong(0x0501, {"idle_shift": True, "start_shift": False}) == ["idle_shift", "start_shift"]
    assert status_wrong(0x0001, {"trained": True, "track_discard": False}) == []
    assert status_wrong(0x1000, {"trained": True, "track_discard": False}) == ["trained", "track_discard"]


def test_status_wrong_refuses_a_garbled_read():
    from tb.harness import status_wrong
    for status in (None, -1, 1 << 16, "0x0100"):
        with pytest.raises(ValueError):
            status_wrong(status, {"clock_lost": True})
    with pytest.raises(KeyError):
        status_wrong(0x0100, {"clock_gone": True})


def test_clock_path_scaled_scales_lines_and_buffers():
    params = model_params.synthetic()
    slower = model_params.merged(params, logic.clock_path_scaled(params, 1.03))
    for line in ("even", "odd"):
        for edge in ("rise", "fall"):
            assert np.allclose(slower["delay"][line][edge], 1.03 * np.asarray(params["delay"][line][edge]))
    assert slower["buffer"]["ck_e"] == pytest.approx(1.03 * params["buffer"]["ck_e"])
    assert slower["clock"] == params["clock"]


def test_ring_target_moves_against_the_drift():
    from model.link import LinkModel
    from tb.harness import ring_target
    params = model_params.synthetic()
    model = LinkModel(params, noise_mv=0)
    slower = model_params.merged(params, logic.clock_path_scaled(params, 1.03))
    faster = model_params.merged(params, logic.clock_path_scaled(params, 0.97))
    assert ring_target(model, params, 30) == 30
    down, up = ring_target(model, slower, 30), ring_target(model, faster, 30)
    assert 24 <= down < 30 < up <= 36

    # twice the drift moves the code about twice as far
    further = ring_target(model, model_params.merged(params, logic.clock_path_scaled(params, 1.06)), 30)
    assert abs((30 - further) - 2 * (30 - down)) <= 1
    with pytest.raises(ValueError):
        ring_target(model, slower, 64)


def test_tracker_followed_needs_both_codes_towards_the_target():
    from tb.harness import tracker_followed
    trained = {"dly_e": 34, "dly_o": 33}
    assert tracker_followed(trained, {"dly_e": 32, "dly_o": 31}, 32)
    assert tracker_followed(trained, {"dly_e": 36, "dly_o": 35}, 37)
    assert not tracker_followed(trained, {"dly_e": 34, "dly_o": 33}, 37)
    assert not tracker_followed(trained, {"dly_e": 36, "dly_o": 35}, 32)
    assert not tracker_followed(trained, {"dly_e": 32, "dly_o": 33}, 32)
    assert not tracker_followed(trained, {"dly_e": 35, "dly_o": 34}, 38)
    with pytest.raises(KeyError):
        tracker_followed(trained, {"dly_e": 32}, 32)


def test_case_list_holds_the_status_and_clk_local_cases():
    params = model_params.synthetic()
    names = {case["name"]: case for case in logic.status_and_local_cases(params, {"params": "p.json"})}
    assert {"status_clear_data", "status_clear_shifts", "status_clear_training", "status_clear_tracker",
            "clock_stop_tracker_local_1980ps"} <= set(names)
    periods = sorted(case["local_ps"] for case in names.values() if case["kind"] == "local_drift")
    assert periods == [1900, 1980, 2020, 2100]


def test_loss_judged_at_the_wake_whose_start_word_followed_the_flag():
    wakes = [0, 1000, 5000, 9000]

    # the start word of the stopped wake came after the flag, so that wake is judged
    assert judged_wake(wakes, [1, 2], [1800, 5800], seen_ps=1500) == 1

    # the flag came after that start word, so the next wake is judged
    assert judged_wake(wakes, [1, 2], [1800, 5800], seen_ps=2500) == 2

    # a start word of a later wake is no match of an earlier one, in either order of the matches
    assert judged_wake(wakes, [1, 2], [5800], seen_ps=1500) == 2
    assert judged_wake(wakes, [1, 2, 3], [9500, 5800], seen_ps=6000) == 3

    # no start word after the flag at all leaves the last wake
    assert judged_wake(wakes, [1, 2], [], seen_ps=1500) == 2


def test_loss_judgement_refuses_missing_or_garbled_wakes():
    with pytest.raises(ValueError):
        judged_wake([0, 1000], [], [500], seen_ps=0)
    with pytest.raises(IndexError):
        judged_wake([0, 1000], [1, 2], [1500], seen_ps=0)
    with pytest.raises(ValueError):
        judged_wake([0, 5000, 1000], [1, 2], [1500], seen_ps=0)


def test_loss_recovered_needs_right_words_in_time_and_a_flag():
    assert loss_recovered([40], 100, 0, 16.6, 32)
    assert not loss_recovered([40], 100, 0, 32.2, 32)
    assert not loss_recovered([40], 100, 1, 16.6, 32)
    assert not loss_recovered([40], 100, 0, None, 32)

    # a stop of 8 cycles or more needs its flag, a miss of 3 does not
    assert not loss_recovered([40], None, 0, 12.5, 32)
    assert not loss_recovered([3, 8], None, 0, 12.5, 32)
    assert loss_recovered([3], None, 0, 12.5, 32)
    with pytest.raises(ValueError):
        loss_recovered([], 100, 0, 12.5, 32)
    with pytest.raises(ValueError):
        loss_recovered([40], 100, -1, 12.5, 32)


def test_guard_cases_sweep_the_wake_ones_on_both_lobes():
    cases = {case["name"]: case for case in logic.case_list(model_params.synthetic(), "p.json")}
    sweeps = [cases[f"guard_wake_sweep_{lobe}"] for lobe in ("positive", "negative")]
    for sweep in sweeps:
        places = {8 * event["into_ones"] + event.get("after", 0) for event in sweep["events"]}
        assert len(places) >= 6
        assert all(cycles % 8 for event in sweep["events"] for cycles in event["cycles"])
    assert {event["lobe"] for sweep in sweeps for event in sweep["events"]} == {"positive", "negative"}

    # stops inside the guard words, and idles with clk_local 5 % off
    guard = [event for name in ("guard_stop_positive", "guard_stop_negative") for event in cases[name]["events"]]
    assert guard and all(event["where"] == "guard" for event in guard)
    assert {cases[f"idle_local_{ps}ps"]["local_ps"] for ps in (1900, 2100)} == {1900, 2100}


class Signal:
    def __init__(self, value):
        self.value = value


class Garbled:
    def __int__(self):
        raise ValueError("x")


def scoreboard(monkeypatch, sent):
    from tb import harness
    monkeypatch.setattr(harness.cocotb.utils, "get_sim_time", lambda unit="ps": 5000)
    dut = type("Dut", (), {})()
    dut.rx = type("Rx", (), {})()
    dut.rx.framing = type("Framing", (), {})()
    dut.rx.framing.raw_word = Signal(0)
    link = harness.Link(dut, model_params.synthetic())
    link.tolerant = True
    link.expected = [(word, 1000) for word in sent]
    return link, dut


def test_scoreboard_counts_a_guard_word_delivered_as_data(monkeypatch):
    from tb.harness import GUARD_WORD

    # a guard word where a user word was due
    link, dut = scoreboard(monkeypatch, [0x1234, GUARD_WORD])
    dut.rx_valid, dut.rx_word = Signal(1), Signal(GUARD_WORD)
    link.check_word(0)
    assert link.guard_valid == 1 and link.lost_words == 1

    # a user word equal to the guard word, in its place, is data
    link, dut = scoreboard(monkeypatch, [GUARD_WORD, 0x1234])
    dut.rx_valid, dut.rx_word = Signal(1), Signal(GUARD_WORD)
    link.check_word(0)
    assert link.guard_valid == 0 and len(link.received) == 1

    # a guard word not valid is no word at all
    link, dut = scoreboard(monkeypatch, [0x1234])
    dut.rx_valid, dut.rx_word = Signal(0), Signal(GUARD_WORD)
    link.check_word(0)
    assert link.guard_valid == 0 and not link.wrong


def test_scoreboard_refuses_an_unknown_word(monkeypatch):
    link, dut = scoreboard(monkeypatch, [0x1234])
    dut.rx_valid, dut.rx_word = Signal(1), Signal(Garbled())
    with pytest.raises(ValueError):
        link.check_word(0)


def test_scoreboard_knows_stale_idle_words_by_the_raw_word(monkeypatch):
    from tb.harness import IDLE_WORDS

    # the first idle words leave descrambled, so only the raw word shows them
    link, dut = scoreboard(monkeypatch, [0x1234])
    dut.rx_valid, dut.rx_word = Signal(1), Signal(0x9C41)
    for run, word in enumerate(IDLE_WORDS[:3]):
        dut.rx.framing.raw_word = Signal(word)
        assert link.check_word(run) == run + 1
    assert link.stale_idle == 3 and not link.wrong

    # an idle word in the descrambled word alone is a wrong word, and a fourth is never stale
    link, dut = scoreboard(monkeypatch, [0x1234])
    dut.rx_valid, dut.rx_word = Signal(1), Signal(IDLE_WORDS[0])
    dut.rx.framing.raw_word = Signal(0x9C41)
    link.check_word(0)
    dut.rx.framing.raw_word = Signal(IDLE_WORDS[3])
    link.check_word(3)
    assert link.stale_idle == 0 and len(link.wrong) == 2


def test_case_list_holds_the_user_data_and_transmitter_reset_cases():
    cases = {case["name"]: case for case in logic.case_list(model_params.synthetic(), "p.json")}
    data = cases["idle_words_in_data"]
    assert data["patterns"] and data["run_words"] >= 200 and len(data["idle_lengths"]) >= 2
    resets = cases["tx_reset_alone"]["events"]
    assert [(event["where"], event["reset_words"]) for event in resets] == [("data", 10), ("idle", 10), ("data", 1)]
    assert len(cases) == 101


def test_trim_shifted_moves_a_sign_magnitude_code_and_saturates():
    # +5 down by 7 is -2, -5 up by 7 is +2, and each end saturates
    assert trim_shifted(5, -7) == 32 | 2
    assert trim_shifted(32 | 5, 7) == 2
    assert trim_shifted(29, 7) == 31 and trim_shifted(32 | 29, -7) == 32 | 31
    assert trim_shifted(0, -15) == 32 | 15
    with pytest.raises(ValueError):
        trim_shifted(64, 1)


def test_margin_is_the_receivers_parameter(tmp_path):
    assert rtl_parameter("EYE_MARGIN_CODES") == 7
    path = tmp_path / "two.sv"
    path.write_text("parameter int EYE_MARGIN_CODES = 7,\n  parameter int EYE_MARGIN_CODES = 5)\n")
    with pytest.raises(ValueError):
        rtl_parameter("EYE_MARGIN_CODES", path)
    with pytest.raises(ValueError):
        rtl_parameter("NO_SUCH_PARAMETER")


def test_eye_walk_takes_the_later_middle_of_the_longest_stretch():
    # run 20 to 30 visits 19 to 31; a stretch of 22 to 27 (six codes) has middles 24 and 25
    passing = [19 < code < 28 and code >= 22 for code in margin_codes((20, 30))]
    assert eye_walk([(20, 30), (20, 30)], [passing, passing]) == (25, 25)

    # an odd stretch has one middle, and the first of two equal stretches is kept, in both orders
    odd = [22 <= code <= 26 for code in margin_codes((20, 30))]
    assert eye_walk([(20, 30), (20, 30)], [odd, odd]) == (24, 24)
    early_first = [code in (21, 22, 23, 27, 28, 29) for code in margin_codes((20, 30))]
    late_first = [code in (21, 22, 23, 25, 26, 27) for code in margin_codes((20, 30))]
    assert eye_walk([(20, 30), (20, 30)], [early_first, late_first]) == (22, 22)

    # no passing code keeps the first choice; a flag list of the wrong length fails
    assert eye_walk([(20, 30), (10, 17)], [[False] * 13, [False] * 10]) == (25, 13)
    with pytest.raises(ValueError):
        eye_walk([(20, 30), (20, 30)], [[True] * 12, [True] * 13])


def margin_rows(runs, held, failing, margin=7, repeat=None):
    """Trace rows of the margin checks: both lines from one code before each run to one code after
    it, a line past its end holding its last code, and a step failing for a line where its code
    is in failing[line][pass] (pass 0 towards deciding 0, pass 1 towards deciding 1)."""
    rows = []
    visited = [margin_codes(run) for run in runs]
    count = max(len(codes) for codes in visited)
    for side, shift in enumerate((-margin, margin)):
        trims = [trim_shifted(code, shift) for code in held]
        for index in range(count):
            codes = [c[min(index, len(c) - 1)] for c in visited]
            row = {"step": "check", "trim_e": trims[0], "trim_o": trims[1], "held_e": held[0], "held_o": held[1],
                   "dly_e": codes[0], "dly_o": codes[1],
                   "errors_e": int(index >= len(visited[0]) or codes[0] in failing[0][side]),
                   "errors_o": int(index >= len(visited[1]) or codes[1] in failing[1][side])}
            if repeat == (side, index):
                rows.append(dict(row, errors_e=50, errors_o=50))
            rows.append(row)
    return rows


def sweep_rows(even_run, odd_run, held):
    return [{"step": "check", "trim_e": held[0], "trim_o": held[1], "held_e": held[0], "held_o": held[1],
             "dly_e": code, "dly_o": code, "errors_e": int(not even_run[0] <= code <= even_run[1]),
             "errors_o": int(not odd_run[0] <= code <= odd_run[1])} for code in range(64)]


def test_choice_from_trace_follows_the_margin_checks():
    held = (3, 32 | 4)
    runs = ((20, 30), (22, 34))
    rows = sweep_rows(*runs, held)
    assert first_choice_from_trace(rows) == (25, 28)

    # towards 0 the even line fails early, towards 1 the odd line fails late
    failing = [[set(range(19, 24)), {31}], [{21, 35}, set(range(31, 36))]]
    trace = rows + margin_rows(runs, held, failing)
    assert chosen_runs(sweep_flags(trace)) == runs
    assert margin_flags(trace, runs, 7)[0] == [19 < c < 31 and c >= 24 for c in margin_codes(runs[0])]
    assert choice_from_trace(trace, 7) == (27, 26)

    # a step measured again after a monitor flag counts once, by its last row
    assert choice_from_trace(rows + margin_rows(runs, held, failing, repeat=(0, 6)), 7) == (27, 26)


def test_choice_from_trace_refuses_garbled_margin_checks():
    held = (3, 32 | 4)
    runs = ((20, 30), (22, 34))
    rows = sweep_rows(*runs, held)
    checks = margin_rows(runs, held, [[set(), set()], [set(), set()]])
    with pytest.raises(ValueError):
        choice_from_trace(rows, 7)
    with pytest.raises(ValueError):
        choice_from_trace(rows + checks[:-1], 7)
    with pytest.raises(ValueError):
        choice_from_trace(rows + checks, 6)
    skipped = [dict(row, dly_e=row["dly_e"] + 1) if index == 3 else row for index, row in enumerate(checks)]
    with pytest.raises(ValueError):
        choice_from_trace(rows + skipped, 7)
