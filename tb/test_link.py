"""putik link cases"""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

from eyes import (PRBS7, centre_near, choice_from_trace, chosen_runs, expected_codes, margin_centres,  # noqa: E402
                  model_bad, rtl_parameter, second_measurements)

EYE_MARGIN_CODES = rtl_parameter("EYE_MARGIN_CODES")
from harness import (FLAGS, HELD_FLAGS, IDLE_WORDS, LOCAL_PS, WORD_PS, Link, flags_of, idle_at_shift, log,  # noqa: E402
                     ring_target, schedule_word, status_wrong, tracker_followed)
from tb.losses import FLAG_CYCLES, judged_wake, loss_recovered  # noqa: E402
from model import params as model_params  # noqa: E402
from model.link import blended  # noqa: E402

DATA_WORDS = 200
SWEEP_STATE, DATA_STATE, SLEEP_STATE, WAKE_STATE, GUARD_STATE = 5, 10, 11, 12, 13




def case_spec():
    return json.loads(os.environ["PUTIK_CASE"])


def load_params(spec):
    if spec.get("params") == "synthetic":
        params = model_params.synthetic()
    else:
        params = model_params.load(spec["params"])
    return model_params.merged(params, spec.get("overrides", {}))


async def words(link, count):
    for _ in range(count):
        await FallingEdge(link.dut.tx.tx_word_clk)


def finish(spec, result):
    Path(spec["out"]).write_text(json.dumps(result, indent=1) + "\n")
    log(f"{spec['name']}: {'pass' if result.get('passed') else 'FAIL'} {result.get('why', '')}")


@cocotb.test()
async def link_case(dut):
    spec = case_spec()
    params = load_params(spec)
    link = Link(dut, params, noise_mv=spec.get("noise_mv"), seed=spec.get("seed", 1),
                extra_bits=spec.get("extra_bits", 0))
    link.verbose = bool(spec.get("verbose"))
    log(f"{spec['name']}: lag {link.model.rx_clock_lag_ps:.1f} ps, clock runs {link.model.clock_runs}")
    result = await CASES[spec["kind"]](link, spec)
    result["name"] = spec["name"]
    if spec.get("trace"):
        link.write_trace(spec["trace"])
        result["trace"] = spec["trace"]
    finish(spec, result)


def trained_result(link, status):
    return {"status": status, "flags": flags_of(status), "trained": bool(status & 1), **link.codes()}


# bring-up alone

async def train(link, spec):
    await link.start(divider_start=spec.get("divider_start", 0))
    status = await link.bring_up()
    result = trained_result(link, status)
    result["passed"] = result["trained"]
    log(f"status {status:#04x}, codes {link.codes()}")
    return result


# bring-up, then data through the scoreboard

async def start_with_data(link, spec):
    await link.start(divider_start=spec.get("divider_start", 0),
                     rx_release_words=spec.get("rx_release_words", 0),
                     local_phase_ps=spec.get("local_phase_ps", 0),
                     local_ps=spec.get("local_ps", LOCAL_PS))
    cocotb.start_soon(link.source())
    cocotb.start_soon(link.sink())
    status = await link.bring_up()
    result = trained_result(link, status)
    if result["trained"]:
        await words(link, spec.get("words", DATA_WORDS))
    return result


async def drain(link, result):
    await Timer(8 * WORD_PS, unit="ps")
    lost = len(link.sent) - len(link.received) - len(link.expected)
    latencies = link.latencies()
    result.update(received=len(link.received), mismatches=link.mismatches, lost=lost,
                  latency_words=max(latencies) if latencies else None)
    return link.mismatches == 0 and lost == 0 and len(link.received) >= 100


async def data(link, spec):
    result = await start_with_data(link, spec)
    clean = await drain(link, result)
    expect = spec.get("expect", "trained")
    if expect == "trained":
        result["passed"] = bool(result["trained"] and clean)
    else:
        flag = expect.split(":")[1]
        result["passed"] = bool(not result["trained"] and result["flags"][flag])
    result["why"] = (f"trained {result['trained']}, status {result['status']:#04x}, {link.mismatches} "
                     f"mismatches, {len(link.received)} words, latency {result['latency_words']}")
    return result


# coupling too weak for the clock amplifier

async def weak(link, spec):
    await link.start()
    status = await link.bring_up()
    result = trained_result(link, status)
    result["weak_coupling_flagged"] = int(result["flags"]["trim_timeout"] and not result["trained"])
    result["passed"] = bool(result["weak_coupling_flagged"] and not link.model.clock_runs)
    result["why"] = f"clock runs {link.model.clock_runs}, status {status:#04x}"
    return result


# receiver-only reset in data mode

async def rx_reset(link, spec):
    result = await start_with_data(link, spec)
    link.source_on = False
    trained_first = result["trained"]
    link.dut.rst_rx_n.value = 0
    await Timer(40 * WORD_PS, unit="ps")
    link.dut.rst_rx_n.value = 1
    link.source_on = True
    status = await link.bring_up()
    result.update(trained_result(link, status))
    result["passed"] = bool(trained_first and result["flags"]["restart"] and not result["trained"])
    result["why"] = f"trained before {trained_first}, status after reset {status:#04x}"
    return result


# all-zero channel offered to the checkers during the sweep

async def zero_channel(link, spec):
    await link.start()
    while int(link.dut.rx.control.control_state.value) != SWEEP_STATE:
        await Timer(16 * WORD_PS, unit="ps")
    link.zero_channel = True
    status = await link.bring_up()
    result = trained_result(link, status)
    checks = [row for row in link.trace if row["step"] == "check"]
    rejected = sum(1 for row in checks if row["errors_e"] and row["errors_o"])
    result["codes_rejected"] = rejected
    result["passed"] = bool(result["flags"]["no_eye"] and not result["trained"] and rejected >= 60)
    result["why"] = f"status {status:#04x}, {rejected} of {len(checks)} codes rejected"
    return result


# eye placement checked against the model's own error-free runs

def placement(link, result, trims, tolerance=2):
    """The chosen codes follow the search rules on the sweep's and the margin checks' own
    counts, and sit within tolerance of the model's own choice by the same rules."""
    rule = choice_from_trace(link.trace, EYE_MARGIN_CODES)
    model = expected_codes(link.model, trims, EYE_MARGIN_CODES)
    result["rule_dly_e"], result["rule_dly_o"] = rule or (None, None)
    result["expected_dly_e"], result["expected_dly_o"] = model or (None, None)
    if rule is None or model is None:
        return False
    chosen = (result["dly_e"], result["dly_o"])
    return chosen == rule and all(abs(c - m) <= tolerance for c, m in zip(chosen, model))


def sweep_trims(link):
    checks = [row for row in link.trace if row["step"] == "check"]
    return (checks[0]["held_e"], checks[0]["held_o"]) if checks else (0, 0)


async def eye(link, spec):
    result = await start_with_data(link, spec)
    clean = await drain(link, result)
    placed = result["trained"] and placement(link, result, sweep_trims(link))
    result["passed"] = bool(result["trained"] and clean and placed)
    moved = f"eye moved to code {spec['eye_code']}, " if "eye_code" in spec else ""
    result["why"] = (f"{moved}chosen {result['dly_e']}/{result['dly_o']}, "
                     f"by the rules {result.get('rule_dly_e')}/{result.get('rule_dly_o')}, "
                     f"model {result.get('expected_dly_e')}/{result.get('expected_dly_o')}, "
                     f"{link.mismatches} mismatches")

    # distance of each chosen code from the centre of its error-free run
    if result["trained"] and spec.get("step_ps"):
        bad = model_bad(link.model, sweep_trims(link))
        for name, key in (("even", "dly_e"), ("odd", "dly_o")):
            centre = centre_near(bad[name], result[key])
            if centre is not None:
                result[f"centre_off_{name}_ps"] = (result[key] - centre) * spec["step_ps"]
        result["why"] += (f", off the run's centre by {result.get('centre_off_even_ps', float('nan')):.1f} / "
                          f"{result.get('centre_off_odd_ps', float('nan')):.1f} ps")
    return result


async def skew(link, spec):
    result = await start_with_data(link, spec)
    clean = await drain(link, result)
    trims = sweep_trims(link)
    placed = result["trained"] and placement(link, result, trims)
    step_ps = spec["step_ps"]
    if placed:
        # The chosen codes must lie as far apart as the middles of the model's eyes at the
        # search's margin, within one step.
        runs = chosen_runs(model_bad(link.model, trims))
        centres = margin_centres(link.model, trims, runs, EYE_MARGIN_CODES) if runs else [None]
        if None in centres:
            placed = False
        else:
            # compare in codes, where the half-code centres are exact
            result["eye_separation_ps"] = (centres[1] - centres[0]) * step_ps
            result["chosen_separation_ps"] = (result["dly_o"] - result["dly_e"]) * step_ps
            placed = abs((result["dly_o"] - result["dly_e"]) - (centres[1] - centres[0])) <= 1
    result["passed"] = bool(result["trained"] and clean and placed)
    result["why"] = (f"chosen {result['dly_e']}/{result['dly_o']}, "
                     f"{result.get('chosen_separation_ps', float('nan')):.1f} ps apart against eye centres "
                     f"{result.get('eye_separation_ps', float('nan')):.1f} ps apart, "
                     f"by the rules {result.get('rule_dly_e')}/{result.get('rule_dly_o')}")
    return result


# margin after one and after two trims

async def retrim(link, spec):
    result = await start_with_data(link, spec)
    clean = await drain(link, result)
    watch = [row for row in link.trace if row["step"] == "watch"]
    bits = PRBS7 * 2
    chosen = (result["dly_e"], result["dly_o"])
    if result["trained"] and watch:
        first = (watch[0]["held_e"], watch[0]["held_o"])
        one = link.model.margins(bits, first + chosen)
        two = link.model.margins(bits, (result["trim_e"], result["trim_o"]) + chosen)
        result["margin_one_trim_mv"] = {k: v * 1e3 for k, v in one.items()}
        result["margin_two_trims_mv"] = {k: v * 1e3 for k, v in two.items()}
        gain = min(two.values()) - min(one.values())
        result["passed"] = bool(clean and gain >= spec["min_gain_mv"] * 1e-3)
        result["why"] = (f"smallest margin {min(one.values()) * 1e3:.1f} mV after one trim, "
                         f"{min(two.values()) * 1e3:.1f} mV after two")
    else:
        result["passed"] = False
        result["why"] = f"not trained, status {result['status']:#04x}"
    return result


# idle and wake

async def sleep_count(link, counts):
    """Count entries into sleep and wake."""
    rx = link.dut.rx
    last = int(rx.framing.word_state.value)
    while True:
        await RisingEdge(link.dut.rx_word_clk)
        state = int(rx.framing.word_state.value)
        if state != last:
            if state == SLEEP_STATE:
                counts["sleep"] += 1
            if state == WAKE_STATE:
                counts["wake"] += 1
            if state == DATA_STATE and last == SLEEP_STATE and "schedule" in counts:
                counts["schedule"] += 1
        last = state


async def idles(link, spec):
    result = await start_with_data(link, spec)
    counts = {"sleep": 0, "wake": 0, "schedule": 0}
    cocotb.start_soon(sleep_count(link, counts))
    lengths = spec["idle_lengths"] if result["trained"] else []
    for length in lengths:
        if spec.get("late_sniff"):
            await late_sniff_idle(link, length)
        else:
            await link.idle(length)
        await words(link, spec.get("gap_words", 40))
    clean = await drain(link, result)
    exits = link.exit_words()
    worst = max((e for e in exits if e is not None), default=None)
    result.update(idle_count=len(lengths), sleeps=counts["sleep"], wakes=counts["wake"], exits=exits,
                  idle_exit_words=worst, schedule_exits=counts["schedule"])
    every = bool(exits) and all(e is not None for e in exits)
    result["passed"] = bool(result["trained"] and clean and every and counts["sleep"] == len(lengths)
                            and counts["wake"] == len(lengths) and worst is not None and worst <= 32)
    result["why"] = (f"{len(lengths)} idles, {counts['sleep']} sleeps, {counts['wake']} wakes "
                     f"({counts['schedule']} through the sniff's schedule words), worst exit {worst} words, "
                     f"{link.mismatches} mismatches")
    return result


async def late_sniff_idle(link, length):
    """Idle, then leave it just as a sniff closes, so the wake meets the longest gated span."""
    dut = link.dut
    await link.request_idle()
    while int(dut.rx.framing.word_state.value) != SLEEP_STATE:
        await RisingEdge(dut.rx_word_clk)
    for _ in range(length):
        await RisingEdge(dut.rx_word_clk)
    while not int(dut.gate.value):
        await RisingEdge(dut.rx_word_clk)
    await FallingEdge(dut.tx.tx_word_clk)
    dut.tx_idle.value = 0
    await RisingEdge(dut.tx.tx_word_clk)
    await RisingEdge(dut.tx.tx_word_clk)
    link.wake_times.append(cocotb.utils.get_sim_time("ps"))


def user_patterns(rng, run_words):
    """The idle sequence at each of the 16 bit shifts among random words, then runs of all-zero
    and all-one words."""
    planned = []
    for shift in range(16):
        planned += [rng.getrandbits(16)] + idle_at_shift(shift, rng) + [rng.getrandbits(16)]
    return planned + [0x0000] * run_words + [0xFFFF] * run_words


async def idle_words(link, spec):
    """User words that hold the idle words and the idle sequence, and runs of zeros and ones,
    carried right across idles, and no idle entered in data."""
    link.planned = []
    filler = [0x1234, 0xABCD, 0x0F0F]
    for word in IDLE_WORDS:
        link.planned += [word] + filler
    link.planned += list(IDLE_WORDS[:3]) + filler + list(IDLE_WORDS[1:]) + filler
    link.planned += list(IDLE_WORDS[:2]) + [IDLE_WORDS[3]] + filler
    link.planned += user_patterns(link.random, spec.get("run_words", 0)) if spec.get("patterns") else []
    repeat = user_patterns(link.random, 0) if spec.get("patterns") else []
    link.planned += repeat
    result = await start_with_data(link, spec)
    counts = {"sleep": 0, "wake": 0}
    cocotb.start_soon(sleep_count(link, counts))
    lengths = spec.get("idle_lengths", []) if result["trained"] else []

    # idle while the repeated patterns are being sent
    while result["trained"] and len(link.planned) > len(repeat) - 20:
        await words(link, 1)
    for length in lengths:
        await link.idle(length)
        await words(link, spec.get("gap_words", 40))
    for _ in range(len(link.planned) if result["trained"] else 0):
        await words(link, 1)
    await words(link, 8)
    clean = await drain(link, result)
    status = link.status()
    result.update(sleeps=counts["sleep"], wakes=counts["wake"], idle_count=len(lengths), status=status)
    result["passed"] = bool(result["trained"] and clean and counts["sleep"] == len(lengths)
                            and counts["wake"] == len(lengths) and not link.planned
                            and not flags_of(status)["idle_shift"])
    result["why"] = (f"{counts['sleep']} entries to idle for {len(lengths)} idles, {link.mismatches} mismatches, "
                     f"{len(link.received)} words, {len(link.planned)} planned words unsent, status {status:#06x}")
    return result


async def false_wake(link, spec):
    result = await start_with_data(link, spec)
    counts = {"sleep": 0, "wake": 0, "schedule": 0}
    cocotb.start_soon(sleep_count(link, counts))
    quiet = spec["idle_words"]
    if result["trained"]:
        await link.request_idle()
        while int(link.dut.rx.framing.word_state.value) != SLEEP_STATE:
            await RisingEdge(link.dut.rx_word_clk)
        await words(link, quiet)
        woke_early = counts["wake"]
        link.dut.tx_idle.value = 0
        await words(link, 60)
    else:
        woke_early = None
    clean = await drain(link, result)
    result.update(false_wakes=woke_early, sleeps=counts["sleep"], wakes=counts["wake"],
                  schedule_exits=counts["schedule"])
    result["passed"] = bool(result["trained"] and clean and woke_early == 0 and counts["wake"] == 1
                            and counts["schedule"] == 0)
    result["why"] = (f"{woke_early} wakes and {counts['schedule']} exits through the sniff's schedule words in "
                     f"{quiet} idle words, {link.mismatches} mismatches")
    return result


# drift of supply and temperature after training, followed by the tracker

async def drift_steps(link, first, second, steps, step_words, log_rows):
    """Move the model from one corner to the other in even steps, a step every step_words."""
    for k in range(1, steps + 1):
        fraction = k / steps
        link.model.move_to(blended(first, second, fraction))
        await words(link, step_words)
        row = {"time_us": round(cocotb.utils.get_sim_time("ps") / 1e6, 3), "fraction": round(fraction, 4),
               "corner": second["corner"], **{key: int(getattr(link.dut, key).value) for key in ("dly_e", "dly_o")}}
        log_rows.append(row)
        if k % 10 == 0 or k == steps:
            log(f"drift to {second['corner']} at {fraction:.2f}: codes {row['dly_e']}/{row['dly_o']}, "
                f"{link.mismatches} mismatches")


async def drift(link, spec):
    result = await start_with_data(link, spec)
    first = link.model.params
    second = model_params.load(spec["drift_params"])
    steps, step_words = spec.get("steps", 40), spec.get("step_words", 1000)
    rows = []
    if result["trained"]:
        result["trained_dly_e"], result["trained_dly_o"] = result["dly_e"], result["dly_o"]

        # let the tracker take its reference at the training corner
        await words(link, spec.get("settle_words", 2000))

        # drift out during data, then hold
        await drift_steps(link, first, second, steps, step_words, rows)
        await words(link, spec.get("hold_words", 2000))
        result["drifted_codes"] = link.codes()

        # drift back while the link idles, then leave idle
        counts = {"sleep": 0, "wake": 0}
        cocotb.start_soon(sleep_count(link, counts))
        back = cocotb.start_soon(drift_steps(link, second, first, steps, step_words, rows))
        await link.idle(steps * step_words + spec.get("hold_words", 2000))
        await back
        await words(link, spec.get("gap_words", 200))
        result["returned_codes"] = link.codes()
        result.update(sleeps=counts["sleep"], wakes=counts["wake"])
    clean = await drain(link, result)
    result["track"] = rows
    exits = link.exit_words()
    result["idle_exit_words"] = exits[0] if exits else None
    woke = bool(exits) and exits[0] is not None and exits[0] <= 32
    result["passed"] = bool(result["trained"] and clean and woke)
    result["why"] = (f"codes {result.get('trained_dly_e')}/{result.get('trained_dly_o')} trained, "
                     f"{result.get('drifted_codes', {}).get('dly_e')}/{result.get('drifted_codes', {}).get('dly_o')} "
                     f"after the drift, {link.mismatches} mismatches, {len(link.received)} words, "
                     f"idle exit {result['idle_exit_words']}")
    return result


# a lost forwarded clock: cycles that the clock amplifier misses

SWEEP_CODE_STATE = 5
FLAG_WAIT_WORDS = 40
RECOVER_WORDS = 32


async def flag_rise(link, name, since_ps, words=FLAG_WAIT_WORDS):
    """Wait for a status bit to be high, polling on the bench's time (the word clock may be stopped),
    and return the bench time at which it was first seen, or None."""
    for _ in range(4 * words):
        if link.flag(name):
            return cocotb.utils.get_sim_time("ps")
        await Timer(WORD_PS // 4, unit="ps")
    return None


def wrong_between(link, start_ps, end_ps=None):
    return [(t, w) for t, w in link.wrong if t >= start_ps and (end_ps is None or t < end_ps)]


async def recover(link, spec, flag_ps):
    """Idle and wake after a flagged event, and judge the words: none wrong after the flag, and
    valid words again within RECOVER_WORDS word clocks of the wake."""
    idle_index = len(link.wake_times)
    await link.idle(spec.get("idle_words", 6))
    await words(link, spec.get("gap_words", 48))
    exits = link.exit_words()
    exit_words = exits[idle_index] if idle_index < len(exits) else None
    wrong_after = wrong_between(link, flag_ps) if flag_ps is not None else None
    return exit_words, wrong_after


def judge_event(result, row):
    row["passed"] = bool(row["flag_ps"] is not None and row["wrong_after_flag"] == 0
                         and row["exit_words"] is not None and row["exit_words"] <= RECOVER_WORDS)
    result.setdefault("events", []).append(row)
    if "offset_before" in row:
        log(f"{row['what']}: word offset {row['offset_before']} bits before, {row['offset_after']} after the wake")
    log(f"{row['what']}: {'pass' if row['passed'] else 'FAIL'}, nibble count {row.get('nibble_count_at_stop')} at "
        f"the first missed edge, flag {row['flag_latency_ns']} ns after it, "
        f"{row['wrong_before_flag']} wrong words before it and {row['wrong_after_flag']} "
        f"after, {row['lost_words']} words lost, first valid word {row['exit_words']} words after the wake")


async def stop_event(link, spec, result, what, cycles, after, lobe, flag):
    """Miss cycles of the forwarded clock after the next word clock edge, wait for the flag, idle
    and wake, and record the verdict."""
    await RisingEdge(link.dut.rx_word_clk)
    lost_before = link.lost_words
    stop_ps = link.miss_cycles(cycles, after=after, lobe=lobe)
    await Timer(max(0, int(stop_ps - cocotb.utils.get_sim_time("ps"))) + 1, unit="ps")
    nibble = int(link.dut.rx.gearbox.nibble_count.value)
    flag_ps = await flag_rise(link, flag, stop_ps, spec.get("flag_wait_words", FLAG_WAIT_WORDS) + cycles // 8)
    row = {"what": what, "cycles": cycles, "lobe": lobe, "stop_ns": round(stop_ps / 1000, 1),
           "flag_ps": flag_ps, "flag_latency_ns": None if flag_ps is None else round((flag_ps - stop_ps) / 1000, 1),
           "nibble_count_at_stop": nibble}

    # A stop longer than the idle and wake would swallow them whole, and the receiver waits for
    # a wake it can see, so such a case idles once the clock is back.
    if spec.get("idle_after_return"):
        back_ps = stop_ps + cycles * 250 + 2 * WORD_PS
        await Timer(max(0, int(back_ps - cocotb.utils.get_sim_time("ps"))) + 1, unit="ps")
    exit_words, wrong_after = await recover(link, spec, flag_ps)
    row.update(exit_words=exit_words, wrong_after_flag=None if wrong_after is None else len(wrong_after),
               wrong_before_flag=len(wrong_between(link, stop_ps, flag_ps)), lost_words=link.lost_words - lost_before)
    judge_event(result, row)


async def stops(link, spec):
    """Stops of whole words at one nibble phase, each flagged by the monitor and recovered at the
    next wake."""
    link.tolerant = True
    result = await start_with_data(link, spec)
    if result["trained"]:
        for length in spec["stop_words"]:
            await stop_event(link, spec, result, f"stop of {length} words at phase {spec['phase']}", 8 * length,
                             2 * spec["phase"], "positive", "resync")
    return await finish_events(link, result, ["clock_lost"])


async def drop(link, spec):
    """One 4 GHz cycle missed in data or in idle: the framing moves by two bits, and the next
    idle or the wake's start word finds it at its new shift."""
    link.tolerant = True
    result = await start_with_data(link, spec)
    if result["trained"] and spec["where"] == "data":
        # The monitor cannot see one cycle: the words are wrong until the next idle, which is found
        # at the new shift and flagged.
        await RisingEdge(link.dut.rx_word_clk)
        offset_before = int(link.dut.rx.framing.offset.value)
        stop_ps = link.miss_cycles(spec.get("cycles", 1), lobe=spec.get("lobe", "positive"))
        await words(link, spec.get("slipped_words", 20))
        idle = cocotb.start_soon(recover(link, spec, None))
        flag_ps = await flag_rise(link, "idle_shift", stop_ps, 60)
        exit_words, _ = await idle
        row = {"what": "one cycle dropped in data", "cycles": 1, "lobe": spec.get("lobe", "positive"),
               "stop_ns": round(stop_ps / 1000, 1), "flag_ps": flag_ps,
               "flag_latency_ns": None if flag_ps is None else round((flag_ps - stop_ps) / 1000, 1),
               "exit_words": exit_words,
               "wrong_after_flag": None if flag_ps is None else len(wrong_between(link, flag_ps)),
               "wrong_before_flag": len(wrong_between(link, stop_ps, flag_ps)), "lost_words": link.lost_words,
               "offset_before": offset_before, "offset_after": int(link.dut.rx.framing.offset.value)}
        judge_event(result, row)
    elif result["trained"]:
        await link.request_idle()
        while int(link.dut.rx.framing.word_state.value) != SLEEP_STATE:
            await RisingEdge(link.dut.rx_word_clk)
        await words(link, 8)
        idle_index = len(link.wake_times)
        offset_before = int(link.dut.rx.framing.offset.value)
        stop_ps = link.miss_cycles(spec.get("cycles", 1), lobe=spec.get("lobe", "negative"))
        await words(link, 8)
        link.dut.tx_idle.value = 0
        await RisingEdge(link.dut.tx.tx_word_clk)
        await RisingEdge(link.dut.tx.tx_word_clk)
        link.wake_times.append(cocotb.utils.get_sim_time("ps"))
        flag_ps = await flag_rise(link, "start_shift", stop_ps, 60)
        await words(link, spec.get("gap_words", 48))
        exits = link.exit_words()
        row = {"what": "one cycle dropped in idle", "cycles": 1, "lobe": spec.get("lobe", "negative"),
               "stop_ns": round(stop_ps / 1000, 1), "flag_ps": flag_ps,
               "flag_latency_ns": None if flag_ps is None else round((flag_ps - stop_ps) / 1000, 1),
               "exit_words": exits[idle_index] if idle_index < len(exits) else None,
               "wrong_after_flag": len(wrong_between(link, stop_ps)), "wrong_before_flag": 0,
               "lost_words": link.lost_words, "offset_before": offset_before,
               "offset_after": int(link.dut.rx.framing.offset.value)}
        judge_event(result, row)
    flag = "idle_shift" if spec["where"] == "data" else "start_shift"
    return await finish_events(link, result, [flag])


async def finish_events(link, result, flags):
    """Drain, and pass when every event passed, the flags stand, and every word after the last
    event is in order."""
    await Timer(8 * WORD_PS, unit="ps")
    events = result.get("events", [])
    status = link.status()
    result.update(status=status, flags=flags_of(status), received=len(link.received), wrong=len(link.wrong),
                  lost_words=link.lost_words, **link.codes())
    raised = all(result["flags"][name] for name in flags)
    result["passed"] = bool(result["trained"] and events and all(e["passed"] for e in events) and raised
                            and len(link.received) >= 100)
    result["why"] = (f"{sum(e['passed'] for e in events)} of {len(events)} events passed, flags "
                     f"{', '.join(flags)} {'raised' if raised else 'NOT raised'}, status {status:#06x}, "
                     f"{len(link.wrong)} wrong words in all, {len(link.received)} words")
    return result


async def track_stop(link, spec):
    """A stop inside a window of the drift tracker: the window is discarded and the codes stay."""
    link.tolerant = True
    result = await start_with_data(link, spec)
    if result["trained"]:
        rx = link.dut.rx
        # wait for a window to be under way, a quarter of the way in: a measuring window, or the
        # reference window at training
        while not (int(rx.tracker.track_state.value) == spec.get("track_state", 4) and int(rx.ring_en.value)):
            await Timer(16 * WORD_PS, unit="ps")
        await words(link, 64)
        codes = link.codes()
        result["discarded_before_stop"] = link.flag("track_discard")
        await stop_event(link, spec, result, f"stop of {spec['stop_words']} words in a tracker window",
                         8 * spec["stop_words"], 0, "positive", "resync")
        # the tracker steps one code a window and would walk back after a wrong step, so the
        # codes are read on every word from the stop to three windows on
        seen = [dict(codes)]
        for _ in range(3 * 512):
            await FallingEdge(link.dut.tx.tx_word_clk)
            if link.codes() != seen[-1]:
                seen.append(link.codes())
        result["codes_before"], result["codes_after"] = codes, link.codes()
        result["codes_seen"] = seen
        result["events"][-1]["passed"] = bool(result["events"][-1]["passed"] and len(seen) == 1
                                              and not result["discarded_before_stop"])
    result = await finish_events(link, result, ["clock_lost", "track_discard"])
    result["why"] += (f", codes {result.get('codes_before')} before, {len(result.get('codes_seen', [])) - 1} "
                      f"changes after, windows discarded before the stop {result.get('discarded_before_stop')}")
    return result


async def sweep_stop(link, spec):
    """Cycles lost during the phase sweep: a loss the monitor cannot see makes one code fail, which
    is measured again, and a stop that it sees fails the step, which is repeated."""
    await link.start(divider_start=spec.get("divider_start", 0))
    cocotb.start_soon(link.source())
    cocotb.start_soon(link.sink())
    rx = link.dut.rx
    hits = []
    for code, cycles in spec["hits"]:
        while not (int(rx.control.control_state.value) == SWEEP_CODE_STATE and int(rx.control.code.value) == code):
            await Timer(4 * WORD_PS, unit="ps")
        await words(link, 10)
        link.miss_cycles(cycles)
        hits.append({"code": code, "cycles": cycles})
        log(f"{cycles} cycles missed at sweep code {code}")
    status = await link.bring_up()
    result = trained_result(link, status)
    if result["trained"]:
        await words(link, spec.get("words", DATA_WORDS))
    clean = await drain(link, result)
    placed = result["trained"] and placement(link, result, sweep_trims(link))
    rechecked = second_measurements(link.trace)
    result.update(hits=hits, rechecked=rechecked)
    repeated = result["flags"]["step_repeated"]
    result["passed"] = bool(result["trained"] and clean and placed and repeated
                            and all(hit["code"] in rechecked or hit["cycles"] >= 8 for hit in hits))
    result["why"] = (f"chosen {result['dly_e']}/{result['dly_o']}, by the rules {result.get('rule_dly_e')}/"
                     f"{result.get('rule_dly_o')}, model {result.get('expected_dly_e')}/{result.get('expected_dly_o')}, "
                     f"codes measured again {rechecked}, step repeated {repeated}, {link.mismatches} mismatches")
    return result


async def ppm(link, spec):
    """clk_local off the forwarded clock by a given ppm over a long run of data: no flag."""
    result = await start_with_data(link, spec)
    clean = await drain(link, result)
    status = link.status()
    clock_flags = status & 0xFF00
    result.update(status=status, flags=flags_of(status), local_ps=spec["local_ps"])
    result["passed"] = bool(result["trained"] and clean and clock_flags == 0)
    result["why"] = (f"clk_local period {spec['local_ps']} ps, status {status:#06x}, {link.mismatches} mismatches, "
                     f"{len(link.received)} words")
    return result


# status bits that the user clears (findings H3 and A1)

HELD_BITS = sum(1 << FLAGS.index(name) for name in HELD_FLAGS)
# the status block's set requests, one bit for each status bit
RAISED_PATH = ("rx", "status_bits", "raised")


def raised_handle(link):
    """The status block's set requests, or None when the design has none."""
    handle = link.dut
    try:
        for name in RAISED_PATH:
            handle = getattr(handle, name)
    except AttributeError:
        return None
    return handle


def status_step(link, spec, result, what, expect, status=None):
    """Compare status bits with what the step expects, and record and print the step."""
    status = link.status() if status is None else status
    wrong = status_wrong(status, expect)
    result.setdefault("steps", []).append({"what": what, "status": status, "expected": expect, "passed": not wrong})
    log(f"{spec['name']}: {what}: status {status:#06x}, {'pass' if not wrong else 'FAIL on ' + ', '.join(wrong)}")
    return not wrong


async def clear_read(link, spec, result, what):
    """Read status as a user does, clear the held bits that read set, and expect them clear."""
    read = link.status() & HELD_BITS
    await link.clear_status(read)
    status_step(link, spec, result, what, {name: False for name in FLAGS if read >> FLAGS.index(name) & 1})
    return read


async def slip_in_data(link, spec):
    """One 4 GHz cycle missed in data, found at the next idle."""
    await RisingEdge(link.dut.rx_word_clk)
    link.miss_cycles(1, lobe="positive")
    await words(link, spec.get("slipped_words", 20))
    await recover(link, spec, None)


async def slip_in_idle(link, spec):
    """One 4 GHz cycle missed in idle, found at the wake's start word."""
    dut = link.dut
    await link.request_idle()
    while int(dut.rx.framing.word_state.value) != SLEEP_STATE:
        await RisingEdge(dut.rx_word_clk)
    await words(link, 8)
    link.miss_cycles(1, lobe="negative")
    await words(link, 8)
    dut.tx_idle.value = 0
    await RisingEdge(dut.tx.tx_word_clk)
    await RisingEdge(dut.tx.tx_word_clk)
    link.wake_times.append(cocotb.utils.get_sim_time("ps"))
    await words(link, spec.get("gap_words", 48))


async def stop_in_data(link, spec, result, what):
    await stop_event(link, spec, result, what, 8 * spec.get("stop_words", 2), 0, "positive", "resync")


async def clear_in_raising_cycle(link, spec, result, name, event):
    """Clear a bit in the very clk_local cycle whose edge sets it, while event raises it: the set
    wins, so the bit reads set just after that edge and stays set."""
    raised = raised_handle(link)
    if raised is None:
        result.setdefault("steps", []).append({"what": "set requests of the status block", "passed": False})
        log(f"{spec['name']}: the design has no {'.'.join(RAISED_PATH)}: FAIL")
        return
    mask = 1 << FLAGS.index(name)
    clearing = cocotb.start_soon(link.clear_as_raised(mask, raised, 400 * WORD_PS // LOCAL_PS))
    await event
    seen = await clearing
    if seen is None:
        result.setdefault("steps", []).append({"what": f"{name} raised during its clear", "passed": False})
        log(f"{spec['name']}: {name} was never raised while its clear waited: FAIL")
        return
    status_step(link, spec, result, f"{name} raised in its clearing cycle, just after the edge", {name: True},
                status=seen)
    status_step(link, spec, result, f"{name} after the clearing cycle", {name: True})


async def status_in_data(link, spec):
    """clock_lost raised, cleared and raised again, a slip that lands between the read of
    clock_lost and its clear, and a stop in the clearing cycle of clock_lost."""
    link.tolerant = True
    result = await start_with_data(link, spec)
    if not result["trained"]:
        return result

    # a stop, cleared, and a stop again
    await stop_in_data(link, spec, result, "first stop")
    status_step(link, spec, result, "first stop", {"clock_lost": True})
    await clear_read(link, spec, result, "clock_lost cleared")
    await stop_in_data(link, spec, result, "second stop")
    status_step(link, spec, result, "second stop", {"clock_lost": True, "idle_shift": False})

    # The user reads clock_lost, a slip in data crosses in as idle_shift, and the user clears the
    # bits it read: idle_shift stays.
    read = link.status() & HELD_BITS
    await slip_in_data(link, spec)
    await link.clear_status(read)
    status_step(link, spec, result, "slip between the read and the clear of clock_lost",
                {"clock_lost": False, "idle_shift": True})

    # a stop in the clearing cycle of clock_lost
    await clear_in_raising_cycle(link, spec, result, "clock_lost",
                                 stop_in_data(link, spec, result, "stop during a clear"))
    return await finish_status(link, spec, result)


async def status_shifts(link, spec):
    """idle_shift and start_shift each raised, cleared and raised again, the first idle_shift in
    its clearing cycle."""
    link.tolerant = True
    result = await start_with_data(link, spec)
    if not result["trained"]:
        return result

    # a slip in data in the clearing cycle of idle_shift, then cleared, and again
    await clear_in_raising_cycle(link, spec, result, "idle_shift", slip_in_data(link, spec))
    await clear_read(link, spec, result, "idle_shift cleared")
    await slip_in_data(link, spec)
    status_step(link, spec, result, "second slip in data", {"idle_shift": True, "start_shift": False})
    await clear_read(link, spec, result, "idle_shift cleared again")

    # a slip in idle, cleared, and again
    await slip_in_idle(link, spec)
    status_step(link, spec, result, "slip in idle", {"start_shift": True, "idle_shift": False})
    await clear_read(link, spec, result, "start_shift cleared")
    await slip_in_idle(link, spec)
    status_step(link, spec, result, "second slip in idle", {"start_shift": True, "idle_shift": False})
    return await finish_status(link, spec, result)


async def status_in_training(link, spec):
    """step_repeated and clock_lost raised by stops during the sweep, cleared in training and raised
    again; after training a clear of every bit leaves the training bits."""
    link.tolerant = True
    await link.start()
    cocotb.start_soon(link.source())
    cocotb.start_soon(link.sink())
    rx = link.dut.rx
    result = {}
    for index, code in enumerate(spec["stop_codes"]):
        while not (int(rx.control.control_state.value) == SWEEP_CODE_STATE and int(rx.control.code.value) == code):
            await Timer(4 * WORD_PS, unit="ps")
        await words(link, 10)
        stop_ps = link.miss_cycles(8 * spec["stop_words"])
        await flag_rise(link, "step_repeated", stop_ps)
        await words(link, 4)
        status_step(link, spec, result, f"stop {index + 1} at sweep code {code}",
                    {"step_repeated": True, "clock_lost": True, "trained": False})
        await clear_read(link, spec, result, "step_repeated and clock_lost cleared in training")
    status = await link.bring_up()
    result.update(trained_result(link, status))
    if result["trained"]:
        await link.clear_status(0xFFFF)
        status_step(link, spec, result, "every bit written to clear after training",
                    {name: name == "trained" for name in FLAGS})
        await words(link, spec.get("words", DATA_WORDS))
    return await finish_status(link, spec, result)


async def status_in_tracker(link, spec):
    """track_discard and clock_lost raised by a stop in a tracker window, cleared, and raised again
    by a stop in a later window."""
    link.tolerant = True
    result = await start_with_data(link, spec)
    rx = link.dut.rx
    for index in range(2 if result["trained"] else 0):
        while not (int(rx.tracker.track_state.value) == 4 and int(rx.ring_en.value)):
            await Timer(16 * WORD_PS, unit="ps")
        await words(link, 64)
        stop_ps = cocotb.utils.get_sim_time("ps")
        await stop_event(link, spec, result, f"stop {index + 1} in a tracker window", 8 * spec["stop_words"], 0,
                         "positive", "resync")
        await flag_rise(link, "track_discard", stop_ps, 300)
        status_step(link, spec, result, f"stop {index + 1} in a tracker window",
                    {"track_discard": True, "clock_lost": True})
        await clear_read(link, spec, result, "track_discard and clock_lost cleared")
    return await finish_status(link, spec, result)


async def finish_status(link, spec, result):
    await Timer(8 * WORD_PS, unit="ps")
    steps, events = result.get("steps", []), result.get("events", [])
    status = link.status()
    result.update(status=status, received=len(link.received), wrong=len(link.wrong), **link.codes())
    result["passed"] = bool(result.get("trained") and steps and all(step["passed"] for step in steps)
                            and all(event["passed"] for event in events) and len(link.received) >= 100)
    result["why"] = (f"{sum(step['passed'] for step in steps)} of {len(steps)} status steps and "
                     f"{sum(event['passed'] for event in events)} of {len(events)} events passed, status {status:#06x}, "
                     f"{len(link.received)} words")
    return result


# repeated losses of the forwarded clock, in idle, in data and during the wake ones

TX_IDLE_STATE, TX_WAKE_STATE, TX_GUARD_STATE = 6, 7, 9
LOSS_FLAG_WORDS = 16


async def flag_watch(link, since_ps, words=LOSS_FLAG_WORDS):
    """Poll the live resync bit from a missed edge for some words, and return the bench time at which
    it was first seen high, or None."""
    await Timer(max(0, int(since_ps - cocotb.utils.get_sim_time("ps"))) + 1, unit="ps")
    for _ in range(4 * words):
        if link.flag("resync"):
            return cocotb.utils.get_sim_time("ps")
        await Timer(WORD_PS // 4, unit="ps")
    return None


async def until_asleep(link):
    while int(link.dut.rx.framing.word_state.value) != SLEEP_STATE:
        await RisingEdge(link.dut.rx_word_clk)


async def wake(link):
    """Leave idle at a word edge and record the exit."""
    await FallingEdge(link.dut.tx.tx_word_clk)
    link.dut.tx_idle.value = 0
    await RisingEdge(link.dut.tx.tx_word_clk)
    await RisingEdge(link.dut.tx.tx_word_clk)
    link.wake_times.append(cocotb.utils.get_sim_time("ps"))
    return len(link.wake_times) - 1


async def clock_back(link, stop_ps, cycles):
    """Wait until the clock has run again for two words after a stop."""
    back_ps = stop_ps + cycles * 250 + 2 * WORD_PS
    await Timer(max(0, int(back_ps - cocotb.utils.get_sim_time("ps"))) + 1, unit="ps")


async def loss_in_idle(link, event):
    """Miss cycles while the receiver sleeps, and wake a given count of words after the last stop
    began, during it or after it; that wake must bring right words."""
    await link.request_idle()
    await until_asleep(link)
    await words(link, event.get("before", 4))
    stops, watch = [], None
    for number, cycles in enumerate(event["cycles"]):
        stop_ps = link.miss_cycles(cycles, lobe=event["lobe"])
        stops.append(stop_ps)
        watch = watch or cocotb.start_soon(flag_watch(link, stop_ps))
        if number < len(event["cycles"]) - 1:
            await clock_back(link, stop_ps, cycles)
            await words(link, event.get("between", 2))
    wake_ps = stops[-1] + event.get("wake_at", 2) * WORD_PS
    await Timer(max(0, int(wake_ps - cocotb.utils.get_sim_time("ps"))) + 1, unit="ps")
    index = await wake(link)
    return stops[0], await watch, [index]


async def loss_in_data(link, event):
    """Miss cycles in data, then idle and wake; that wake must bring right words."""
    await RisingEdge(link.dut.rx_word_clk)
    stop_ps = link.miss_cycles(event["cycles"][0], lobe=event["lobe"])
    watch = cocotb.start_soon(flag_watch(link, stop_ps))
    await clock_back(link, stop_ps, event["cycles"][0])
    await words(link, event.get("data_words", 12))
    flag_ps = await watch
    await link.request_idle()
    while int(link.dut.tx.state.value) != TX_IDLE_STATE:
        await FallingEdge(link.dut.tx.tx_word_clk)
    await words(link, event.get("idle_words", 6))
    return stop_ps, flag_ps, [await wake(link)]


async def loss_in_wake(link, event, tx_state=TX_WAKE_STATE, into="into_ones"):
    """Miss cycles a given count of words into the wake ones, let the burst run, then idle and wake
    again; the second wake must bring right words whatever the first one did."""
    await link.request_idle()
    await until_asleep(link)
    await words(link, event.get("idle_words", 6))
    first = await wake(link)
    while int(link.dut.tx.state.value) != tx_state:
        await RisingEdge(link.dut.tx.tx_word_clk)
    await words(link, event[into])
    stop_ps = link.miss_cycles(event["cycles"][0], after=event.get("after", 0), lobe=event["lobe"])
    flag_ps = await flag_watch(link, stop_ps)
    await words(link, event.get("burst_words", 32))
    await link.request_idle()
    while int(link.dut.tx.state.value) != TX_IDLE_STATE:
        await FallingEdge(link.dut.tx.tx_word_clk)
    await words(link, event.get("idle_words", 6))
    return stop_ps, flag_ps, [first, await wake(link)]


async def loss_in_guard(link, event):
    """Miss cycles a given count of words into the guard words after the start word, and judge as
    for a loss in the wake ones."""
    return await loss_in_wake(link, event, TX_GUARD_STATE, "into_guard")


async def start_matches(link, times):
    """Record the time of every start word that the receiver matched."""
    state = link.dut.rx.framing.word_state
    last = int(state.value)
    while True:
        # read the state that this edge set, so that the time is the match's own edge
        await RisingEdge(link.dut.rx_word_clk)
        await ReadOnly()
        now = int(state.value)
        if now == GUARD_STATE and last == WAKE_STATE:
            times.append(cocotb.utils.get_sim_time("ps"))
        last = now


LOSS_STEPS = {"idle": loss_in_idle, "data": loss_in_data, "wake": loss_in_wake, "guard": loss_in_guard}


async def losses(link, spec):
    """A sequence of losses, each judged at the first wake whose start word the receiver matched after
    the loss's flag, or after the loss itself when the monitor could not see it: no wrong word valid
    from the flag or that wake on, and right words within RECOVER_WORDS word clocks of the wake."""
    link.tolerant = True
    result = await start_with_data(link, spec)
    matches = []
    cocotb.start_soon(start_matches(link, matches))
    rows = []
    for number, event in enumerate(spec["events"] if result["trained"] else []):
        lost_before, guard_before = link.lost_words, link.guard_valid
        stop_ps, flag_ps, indices = await LOSS_STEPS[event["where"]](link, event)
        await words(link, spec.get("gap_words", 40))
        exits = link.exit_words()
        seen_ps = stop_ps if flag_ps is None else flag_ps
        judged = judged_wake(link.wake_times, indices, matches, seen_ps)
        wake_ps = link.wake_times[judged]
        wrong = len(wrong_between(link, min(seen_ps if flag_ps is not None else wake_ps, wake_ps)))
        flagged = flag_ps is not None
        row = {"what": f"loss {number + 1}: {'+'.join(map(str, event['cycles']))} cycles in {event['where']}",
               "cycles": event["cycles"], "lobe": event["lobe"], "where": event["where"],
               "stop_ns": round(stop_ps / 1000, 1), "flag_ps": flag_ps,
               "flag_latency_ns": round((flag_ps - stop_ps) / 1000, 1) if flagged else None,
               "stop_after_wake_ns": round((stop_ps - link.wake_times[indices[0]]) / 1000, 1),
               "judged_wake": indices.index(judged), "wrong_after": wrong,
               "lost_words": link.lost_words - lost_before, "exit_words": exits[judged],
               "guard_valid": link.guard_valid - guard_before}
        needs_flag = max(event["cycles"]) >= FLAG_CYCLES
        row["passed"] = (loss_recovered(event["cycles"], flag_ps, wrong, row["exit_words"], RECOVER_WORDS)
                         and row["guard_valid"] == 0)
        rows.append(row)
        where = ""
        if len(indices) > 1:
            where = (f", stop {row['stop_after_wake_ns']} ns after the wake began, judged at "
                     f"{'that wake (flag before its start word)' if judged == indices[0] else 'the next wake'}")
        log(f"{row['what']} ({event['lobe']} lobe) at {row['stop_ns']} ns: {'pass' if row['passed'] else 'FAIL'}, "
            f"flag {row['flag_latency_ns']} ns after the first missed edge{' (needed)' if needs_flag else ''}"
            f"{where}, {wrong} wrong valid words from the flag or wake on, {row['guard_valid']} guard words "
            f"valid, {row['lost_words']} words lost, "
            f"right words {row['exit_words']} word clocks after the wake")
    await Timer(8 * WORD_PS, unit="ps")
    status = link.status()
    result.update(status=status, flags=flags_of(status), received=len(link.received), wrong=len(link.wrong),
                  lost_words=link.lost_words, events=rows, **link.codes())
    result["passed"] = bool(result["trained"] and rows and all(row["passed"] for row in rows)
                            and len(link.received) >= 100)
    result["why"] = (f"{sum(row['passed'] for row in rows)} of {len(rows)} losses recovered (no wrong word valid "
                     f"from the flag or wake on, right words within {RECOVER_WORDS} word clocks of the first wake "
                     f"matched after the flag), status {status:#06x}, {len(link.wrong)} wrong words and "
                     f"{link.guard_valid} guard words valid in all, "
                     f"{len(link.received)} words")
    return result


# the drift tracker with clk_local off its nominal period (finding H6)

async def local_drift(link, spec):
    """clk_local at another period while the clock path drifts: the tracker keeps its windows,
    steps both codes to the one that brings the ring back to its reference period, and every word
    arrives right."""
    result = await start_with_data(link, spec)
    first = link.model.params
    second = model_params.merged(first, spec["drift_overrides"])
    rows = []
    if result["trained"]:
        trained = link.codes()
        target = ring_target(link.model, second, trained["dly_e"])
        await words(link, spec.get("settle_words", 800))
        await drift_steps(link, first, second, spec.get("steps", 4), spec.get("step_words", 250), rows)
        await words(link, spec.get("hold_words", 1600))
        result.update(trained_codes=trained, target_dly_e=target)
    clean = await drain(link, result)
    status = link.status()
    result.update(status=status, flags=flags_of(status), local_ps=spec["local_ps"], track=rows, **link.codes())
    followed = result["trained"] and tracker_followed(result["trained_codes"], result, result["target_dly_e"])
    result["passed"] = bool(result["trained"] and clean and followed and status & 0xFF00 == 0)
    result["why"] = (f"clk_local {spec['local_ps']} ps, codes {result.get('trained_codes', {}).get('dly_e')}/"
                     f"{result.get('trained_codes', {}).get('dly_o')} trained, {result['dly_e']}/{result['dly_o']} after "
                     f"the drift against {result.get('target_dly_e')} for the ring's reference period, status "
                     f"{status:#06x}, {link.mismatches} mismatches, {len(link.received)} words")
    return result


# the words that a quiet channel reads in data mode at the trained codes

async def write_register(link, address, value):
    """Write one transmit register for one tx_word_clk cycle."""
    dut = link.dut
    await FallingEdge(dut.tx.tx_word_clk)
    dut.reg_address.value = address
    dut.reg_data.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.tx.tx_word_clk)
    dut.reg_write.value = 0


async def quiet_read(link, spec):
    """Turn the data driver off in data mode, clock left on, and record the raw words read."""
    link.tolerant = True
    result = await start_with_data(link, spec)
    raw = []
    if result["trained"]:
        link.source_on = False
        await write_register(link, 2, 0b10)
        await words(link, 8)
        for _ in range(spec.get("quiet_words", 400)):
            await RisingEdge(link.dut.rx_word_clk)
            await ReadOnly()
            raw.append(int(link.dut.rx.framing.raw_word.value))
    ones = sum(bin(word).count("1") for word in raw)
    zero_or_one = sum(1 for word in raw if word in (0, 0xFFFF))
    edges = sum(1 for word in raw if not schedule_word(word))
    log("quiet words: " + " ".join(f"{word:04x}" for word in raw))
    result.update(quiet_words=len(raw), ones_share=ones / (16 * len(raw)) if raw else None,
                  whole_zero_or_one=zero_or_one, monotone_words=edges, noise_v_rms=link.model.noise_v)
    result["passed"] = bool(raw)
    result["why"] = (f"{len(raw)} quiet words at codes {link.codes()}, ones {result['ones_share']}, "
                     f"{zero_or_one} all zeros or all ones, {edges} with no one below a zero")
    return result


# a transmitter reset alone, in data and in idle (finding H5)

TX_RESTART_WAIT_WORDS = 6000


async def reset_transmitter(link, reset_words):
    """Hold the transmitter's reset for a count of word clocks, and return the bench time of
    its assertion."""
    dut = link.dut
    await FallingEdge(dut.ck2_tx)
    dut.rst_tx_n.value = 0
    dut.tx_idle.value = 0
    reset_ps = cocotb.utils.get_sim_time("ps")
    await Timer(reset_words * WORD_PS, unit="ps")
    await FallingEdge(dut.ck2_tx)
    dut.rst_tx_n.value = 1
    return reset_ps


async def transmitter_reset(link, spec, result, event):
    """Reset the transmitter alone and judge the receiver through the restarted schedule."""
    dut = link.dut
    if event["where"] == "idle":
        await link.request_idle()
        await until_asleep(link)
        await words(link, event.get("before", 20))
    else:
        await words(link, event.get("before", 10))
    wrong_before, guard_before = len(link.wrong), link.guard_valid
    reset_ps = await reset_transmitter(link, event["reset_words"])
    log(f"{event['what']}: transmitter reset for {event['reset_words']} word clocks at {reset_ps / 1000:.1f} ns")

    # the schedule again, then tx_ready, before any new word can arrive
    ready_ps = None
    for _ in range(TX_RESTART_WAIT_WORDS):
        await Timer(WORD_PS, unit="ps")
        if int(dut.tx_ready.value):
            ready_ps = cocotb.utils.get_sim_time("ps")
            break

    # Words taken before the reset never arrive, and a word offered as the reset fell was never
    # taken, so count them lost before judging the order.
    stale = sum(1 for _, taken in link.expected if ready_ps is not None and taken < ready_ps)
    del link.expected[:stale]
    link.lost_words += stale
    lost_before, received_before = link.lost_words, len(link.received)
    await words(link, event.get("after", 220))
    await Timer(8 * WORD_PS, unit="ps")
    status = link.status()
    flags = flags_of(status)
    row = {"what": event["what"], "reset_words": event["reset_words"], "reset_ns": round(reset_ps / 1000, 1),
           "tx_ready_ns": None if ready_ps is None else round(ready_ps / 1000, 1),
           "wrong_after_reset": len(link.wrong) - wrong_before, "guard_valid": link.guard_valid - guard_before,
           "lost_before_relock": stale, "lost_after_relock": link.lost_words - lost_before,
           "right_after_relock": len(link.received) - received_before, "status": status}
    row["passed"] = bool(ready_ps is not None and row["wrong_after_reset"] == 0 and row["guard_valid"] == 0
                         and row["lost_after_relock"] == 0 and row["right_after_relock"] >= 200
                         and flags["tx_restart"] and flags["clock_lost"] and flags["trained"])
    log(f"{event['what']}: {'pass' if row['passed'] else 'FAIL'}, tx_ready back at {row['tx_ready_ns']} ns, "
        f"{row['wrong_after_reset']} wrong words valid, {stale} words lost at the reset, "
        f"{row['right_after_relock']} right words after the relock and {row['lost_after_relock']} lost, "
        f"status {status:#06x}")
    result.setdefault("events", []).append(row)

    # clear the restart's bits for the next event
    await link.clear_status(1 << FLAGS.index("tx_restart") | 1 << FLAGS.index("clock_lost"))


async def tx_resets(link, spec):
    link.tolerant = True
    result = await start_with_data(link, spec)
    for event in spec["events"] if result["trained"] else []:
        await transmitter_reset(link, spec, result, event)
    await Timer(8 * WORD_PS, unit="ps")
    rows = result.get("events", [])
    status = link.status()
    result.update(status=status, flags=flags_of(status), received=len(link.received), wrong=len(link.wrong),
                  lost_words=link.lost_words, **link.codes())
    result["passed"] = bool(result["trained"] and rows and all(row["passed"] for row in rows))
    result["why"] = (f"{sum(row['passed'] for row in rows)} of {len(rows)} transmitter resets recovered, "
                     f"{len(link.wrong)} wrong words valid in all, {len(link.received)} words, status {status:#06x}")
    return result


CASES = {"train": train, "data": data, "weak": weak, "rx_reset": rx_reset, "zero_channel": zero_channel,
         "eye": eye, "skew": skew, "retrim": retrim, "idles": idles, "idle_words": idle_words,
         "false_wake": false_wake, "drift": drift, "stops": stops, "drop": drop, "track_stop": track_stop,
         "sweep_stop": sweep_stop, "ppm": ppm, "losses": losses, "quiet_read": quiet_read,
         "tx_resets": tx_resets}
CASES.update(status_in_data=status_in_data, status_shifts=status_shifts, status_in_training=status_in_training,
             status_in_tracker=status_in_tracker, local_drift=local_drift)
