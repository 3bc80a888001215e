"""putik link cases"""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

from eyes import PRBS7, centre_near, choice_from_trace, expected_codes, model_bad  # noqa: E402
from harness import IDLE_WORDS, WORD_PS, Link, flags_of, log  # noqa: E402
from model import params as model_params  # noqa: E402
from model.link import blended  # noqa: E402

DATA_WORDS = 200
SWEEP_STATE, SLEEP_STATE, WAKE_STATE = 5, 11, 12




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
                     local_phase_ps=spec.get("local_phase_ps", 0))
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
    while int(link.dut.rx.control_state.value) != SWEEP_STATE:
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
    """The chosen codes follow the search rules on the sweep's own counts, and sit within
    tolerance of the model's own choice."""
    rule = choice_from_trace(link.trace)
    model = expected_codes(link.model, trims)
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
        # the chosen codes must lie as far apart as the model's eye centres, within one step
        bad = model_bad(link.model, trims)
        centres = [centre_near(bad[name], result[code]) for name, code in (("even", "dly_e"), ("odd", "dly_o"))]
        if None in centres:
            placed = False
        else:
            result["eye_separation_ps"] = (centres[1] - centres[0]) * step_ps
            result["chosen_separation_ps"] = (result["dly_o"] - result["dly_e"]) * step_ps
            placed = abs(result["chosen_separation_ps"] - result["eye_separation_ps"]) <= step_ps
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
    last = int(rx.word_state.value)
    while True:
        await RisingEdge(link.dut.rx_word_clk)
        state = int(rx.word_state.value)
        if state != last:
            if state == SLEEP_STATE:
                counts["sleep"] += 1
            if state == WAKE_STATE:
                counts["wake"] += 1
        last = state


async def idles(link, spec):
    result = await start_with_data(link, spec)
    counts = {"sleep": 0, "wake": 0}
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
                  idle_exit_words=worst)
    every = bool(exits) and all(e is not None for e in exits)
    result["passed"] = bool(result["trained"] and clean and every and counts["sleep"] == len(lengths)
                            and counts["wake"] == len(lengths) and worst is not None and worst <= 32)
    result["why"] = (f"{len(lengths)} idles, {counts['sleep']} sleeps, {counts['wake']} wakes, "
                     f"worst exit {worst} words, {link.mismatches} mismatches")
    return result


async def late_sniff_idle(link, length):
    """Idle, then leave it just as a sniff closes, so the wake meets the longest gated span."""
    dut = link.dut
    await link.request_idle()
    while int(dut.rx.word_state.value) != SLEEP_STATE:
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


async def idle_words(link, spec):
    link.planned = []
    filler = [0x1234, 0xABCD, 0x0F0F]
    for word in IDLE_WORDS:
        link.planned += [word] + filler
    link.planned += list(IDLE_WORDS[:3]) + filler + list(IDLE_WORDS[1:]) + filler
    link.planned += list(IDLE_WORDS[:2]) + [IDLE_WORDS[3]] + filler
    result = await start_with_data(link, spec)
    counts = {"sleep": 0, "wake": 0}
    cocotb.start_soon(sleep_count(link, counts))
    await words(link, 40)
    clean = await drain(link, result)
    result["sleeps"] = counts["sleep"]
    result["passed"] = bool(result["trained"] and clean and counts["sleep"] == 0 and not link.planned)
    result["why"] = f"{counts['sleep']} entries to idle, {link.mismatches} mismatches"
    return result


async def false_wake(link, spec):
    result = await start_with_data(link, spec)
    counts = {"sleep": 0, "wake": 0}
    cocotb.start_soon(sleep_count(link, counts))
    quiet = spec["idle_words"]
    if result["trained"]:
        await link.request_idle()
        while int(link.dut.rx.word_state.value) != SLEEP_STATE:
            await RisingEdge(link.dut.rx_word_clk)
        await words(link, quiet)
        woke_early = counts["wake"]
        link.dut.tx_idle.value = 0
        await words(link, 60)
    else:
        woke_early = None
    clean = await drain(link, result)
    result.update(false_wakes=woke_early, sleeps=counts["sleep"], wakes=counts["wake"])
    result["passed"] = bool(result["trained"] and clean and woke_early == 0 and counts["wake"] == 1)
    result["why"] = f"{woke_early} wakes in {quiet} idle words, {link.mismatches} mismatches"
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


CASES = {"train": train, "data": data, "weak": weak, "rx_reset": rx_reset, "zero_channel": zero_channel,
         "eye": eye, "skew": skew, "retrim": retrim, "idles": idles, "idle_words": idle_words,
         "false_wake": false_wake, "drift": drift}
