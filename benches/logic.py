#!/usr/bin/env python3
"""putik logic bench"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402
from model.link import UI, Codes, LinkModel  # noqa: E402
from tb.eyes import PRBS7, centre_near, choose, model_bad  # noqa: E402
from tb.run import RX_SOURCES, SHARED_SOURCES, build, child_cpu_s, run_case  # noqa: E402

CELLS = ["tx_clkbuf", "ser_4to1", "pulse_gen", "hbridge", "rx_bias", "sa_strongarm", "trim_dac6",
         "sr_latch", "deser_2to4", "clk_hyst_amp", "dly_line", "rx_clkbuf"]
WORKERS = 2
R2_CODES = (0, 1, 31, 62, 63)
SWEEP_STEP_PS = 5
L3_CODES = (9, 54)
RETRIM_CODE = 14
CROSSTALK_V = 8e-3
RESIDUAL_V = 1e-3
DAC_STEP_V = 2e-3
SKEW_PS = 20
# a stop of 100 ns inside a 512 ns window of the drift tracker
TRACKER_STOP_WORDS = 50
# clk_local periods against 2000 ps, each with the clock path drifting slower or faster
LOCAL_DRIFTS = ((1980, 1.03), (2020, 0.97), (1900, 0.97), (2100, 1.03))
# during the sweep: a loss of three 4 GHz cycles, which the monitor cannot see, and a stop of four
# words, which it sees
SWEEP_LOSS_CYCLES = 3
SWEEP_STOP_WORDS = 4
# 20 µs of data with clk_local 500 ppm off, five beats of the two clocks
PPM_WORDS = 10000


def loss(where, cycles, lobe="positive", **extra):
    return dict(where=where, cycles=list(cycles), lobe=lobe, **extra)


# repeated losses of the forwarded clock, in cycles of 4 GHz: two and three in idle and in data,
# lengths off whole words, both lobes, a short miss after long ones, a second stop while the hold
# of the first is released, and stops of about three words at each word of the wake ones
LOSS_SEQUENCES = {
    "idle_40_40": [loss("idle", [40]), loss("idle", [40])],
    "idle_39_40": [loss("idle", [39], wake_at=4), loss("idle", [40], wake_at=1)],
    "idle_40_39": [loss("idle", [40], "negative", wake_at=3), loss("idle", [39], "negative", wake_at=6)],
    "idle_24_56_5": [loss("idle", [24]), loss("idle", [56], "negative", wake_at=5), loss("idle", [5], wake_at=0)],
    "idle_40_40_3": [loss("idle", [40], wake_at=3), loss("idle", [40], wake_at=3), loss("idle", [3], "negative")],
    "idle_40_40_late": [loss("idle", [40], wake_at=12), loss("idle", [40], wake_at=12)],
    "idle_40_40_wake_3": [loss("idle", [40], wake_at=3), loss("idle", [40], wake_at=3),
                          loss("wake", [3], into_ones=2)],
    "idle_release": [loss("idle", [40, 21], "negative"), loss("idle", [40])],
    "data_40_39": [loss("data", [40]), loss("data", [39], "negative")],
    "data_idle_data": [loss("data", [13]), loss("idle", [56], "negative", wake_at=4), loss("data", [27])],
    "data_44_3": [loss("data", [44]), loss("data", [3], "negative")],
    "wake_even_words": [loss("wake", [24], into_ones=word) for word in (0, 2, 4, 6)],
    "wake_odd_words": [loss("wake", [21], "negative", into_ones=word, after=3) for word in (1, 3, 5, 7)],
}

# stops about three words long that end before the start word, on it, or in the guard words after
# it, moved in 4 GHz cycles over a monitor window and more from the third word of the wake ones
GUARD_SEQUENCES = {
    "wake_sweep_positive": [loss("wake", [21], into_ones=2 + at // 8, after=at % 8)
                            for at in (0, 5, 11, 16, 22, 27, 33)],
    "wake_sweep_negative": [loss("wake", [27], "negative", into_ones=2 + at // 8, after=at % 8)
                            for at in (3, 9, 14, 20, 25, 31, 36)],
    "stop_positive": [loss("guard", [19], into_guard=word, after=word % 8) for word in (0, 5, 10, 14)],
    "stop_negative": [loss("guard", [5], "negative", into_guard=2), loss("guard", [45], "negative", into_guard=7),
                      loss("guard", [30], "negative", into_guard=15, after=3)],
}
# clk_local 5 % slow and fast, against which the guard words are sized
GUARD_LOCAL_PS = (1900, 2100)
# words in each run of all-zero and all-one user data
USER_RUN_WORDS = 256
TX_RESETS = [dict(what="reset of 10 word clocks in data", where="data", reset_words=10),
             dict(what="reset of 10 word clocks in idle", where="idle", reset_words=10),
             dict(what="reset of one word clock in data", where="data", reset_words=1)]


def log(message):
    print(f"# logic: {message}", flush=True)


# parameters

def block_params(folder, params_path):
    """The tt parameters: the given file, or the bench's own block runs."""
    if params_path:
        log(f"parameters from {params_path} (no block runs)")
        return model_params.load(params_path), Path(params_path).resolve()
    from model.blocks import measure_blocks
    from putik import spice
    corner = spice.corner_from_env()
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        header = spice.header_for(corner["name"])
        cells = spice.cell_netlists(CELLS, ROOT / "build" / "cells")
    channel = ROOT / "build" / "coil_channel.spice"
    if not channel.exists():
        raise FileNotFoundError("no build/coil_channel.spice: run make channel")
    log(f"block runs for the model at {corner['name']}")
    measure_blocks(header, cells, channel.read_text(), corner, folder / "blocks")
    return model_params.load(folder / "blocks" / "params.json"), folder / "blocks" / "params.json"


def delay_step_s(params):
    rise = np.asarray(params["delay"]["even"]["rise"])
    return float((rise[-1] - rise[0]) / (len(rise) - 1))


def eye_centre(params):
    """The even amplifier's eye centre in delay codes, from noiseless margins at the best trims."""
    model = LinkModel(params, noise_mv=0)
    trims = [int(np.argmin(np.abs(np.asarray(params["offset"][name])))) for name in ("even", "odd")]
    bits = np.tile(PRBS7, 2)
    margins = [model.margins(bits, (trims[0], trims[1], code, code))["even"] for code in range(64)]
    best = int(np.argmax(margins))
    return best, margins


def eye_moved_to(params, code):
    """Clock overrides that put the even eye centre on the given delay code."""
    centre, _ = eye_centre(params)
    shift = (centre - code) * delay_step_s(params)
    return {"clock": {"rise": params["clock"]["rise"] + shift, "fall": params["clock"]["fall"] + shift}}


def eye_separation(params):
    """Odd eye centre less even eye centre, in seconds, at the trims nearest zero offset."""
    model = LinkModel(params)
    trims = [int(np.argmin(np.abs(np.asarray(params["offset"][name])))) for name in ("even", "odd")]
    bad = model_bad(model, trims)
    chosen = choose(bad)
    if chosen is None:
        raise RuntimeError("the model shows no eye to move")
    even, odd = (centre_near(bad[name], code) for name, code in zip(("even", "odd"), chosen))
    return (odd - even) * delay_step_s(params)


def eyes_apart(params, separation):
    """Overrides that move the odd bits' pulse until the eye centres lie the given time apart."""
    odd = params["pulse"]["odd"]
    shift = separation - eye_separation(params)
    for _ in range(3):
        moved = {"pulse": {"odd": dict(odd, start=odd["start"] + shift)}}
        error = separation - eye_separation(model_params.merged(params, moved))
        if abs(error) < 0.5 * delay_step_s(params):
            break
        shift += error
    return moved


def offsets_with(raw_e, raw_o, step=DAC_STEP_V):
    codes = np.arange(64)
    sign = np.where(codes & 32, 1.0, -1.0)
    return {"even": (raw_e + sign * (codes & 31) * step).tolist(),
            "odd": (raw_o + sign * (codes & 31) * step).tolist()}


def quiet_crosstalk(params):
    entry = params["crosstalk"]
    return {"crosstalk": dict(entry, volts=[0.0] * len(entry["volts"]))}


def crosstalk_against_mid(params, moved):
    """Crosstalk that is +8 mV at the mid-code instant and near -8 mV one half of 125 ps later."""
    merged = model_params.merged(params, moved)
    model = LinkModel(merged, noise_mv=0)
    instant = model.clock_edge("even", Codes(0, 0, 32, 32)) + model.centroid("even")
    entry = params["crosstalk"]
    time_s = entry["start"] + entry["step"] * np.arange(len(entry["volts"]))
    volts = CROSSTALK_V * np.cos(2 * math.pi * (time_s - instant) / UI)
    return {"crosstalk": dict(entry, volts=volts.tolist())}


# cases

def case_list(params, params_path):
    base = {"params": str(params_path)}
    cases = []

    # bring-up and latency over every slip and both divider phases
    for extra in range(16):
        for start in (0, 1):
            cases.append(dict(base, name=f"latency_bits{extra:02d}_divider{start}", kind="data", extra_bits=extra,
                              divider_start=start, local_phase_ps=250 * (extra % 8)))

    # coupling too weak for the clock amplifier to start, as calibration starts from rest
    clock = params["clock"]
    cases.append(dict(base, name="weak_coupling", kind="weak",
                      overrides={"coupling": 0.5 * clock["startup_threshold"] / clock["lobe"]}))

    # receiver released apart from the transmitter
    for words in (-300, 0, 300, 600):
        expect = "flagged:restart" if words >= 600 else "trained"
        cases.append(dict(base, name=f"rx_release_{words:+d}", kind="data", rx_release_words=words, expect=expect))
    cases.append(dict(base, name="rx_reset_in_data", kind="rx_reset"))
    cases.append(dict(base, name="zero_channel", kind="zero_channel"))

    # residuals of opposite sign while waiting for PRBS7
    residual = 10 * DAC_STEP_V + RESIDUAL_V
    cases.append(dict(base, name="residuals_opposite", kind="data", noise_mv=1.0,
                      overrides={"offset": offsets_with(residual, -residual), **quiet_crosstalk(params)}))

    # eye centre across the line
    step_ps = delay_step_s(params) * 1e12
    for code in R2_CODES:
        cases.append(dict(base, name=f"eye_code{code:02d}", kind="eye", eye_code=code,
                          overrides=eye_moved_to(params, code)))
    for code in L3_CODES:
        cases.append(dict(base, name=f"eye_near_end{code:02d}", kind="eye", eye_code=code,
                          overrides=eye_moved_to(params, code)))

    # crosstalk of opposite sign at mid code and at the chosen code
    moved = eye_moved_to(params, RETRIM_CODE)
    cases.append(dict(base, name="crosstalk_retrim", kind="retrim", min_gain_mv=CROSSTALK_V * 1e3,
                      overrides={**moved, **crosstalk_against_mid(params, moved)}))

    # even and odd eyes 20 ps apart
    cases.append(dict(base, name="even_odd_20ps", kind="skew", step_ps=step_ps,
                      overrides=eyes_apart(params, SKEW_PS * 1e-12)))

    # idle and wake
    for phase in range(8):
        cases.append(dict(base, name=f"idle_phase{phase}", kind="idles", extra_bits=2 * phase,
                          idle_lengths=list(range(1, 10))))
    cases.append(dict(base, name="idle_late_sniff", kind="idles", late_sniff=True, idle_lengths=[4, 9, 14, 19]))
    cases.append(dict(base, name="idle_sniff_phases", kind="idles", idle_lengths=list(range(10, 18))))
    cases.append(dict(base, name="idle_words_in_data", kind="idle_words", patterns=True, run_words=USER_RUN_WORDS,
                      idle_lengths=[3, 8]))
    leaning = -(10 * DAC_STEP_V + RESIDUAL_V)
    cases.append(dict(base, name="idle_no_false_wake", kind="false_wake", noise_mv=1.0, idle_words=1000,
                      overrides={"offset": offsets_with(leaning, leaning), **quiet_crosstalk(params)}))

    # a lost forwarded clock: cycles that the clock amplifier misses
    for phase in range(4):
        cases.append(dict(base, name=f"clock_stop_phase{phase}", kind="stops", phase=phase,
                          stop_words=list(range(1, 11))))
    cases.append(dict(base, name="clock_drop_data", kind="drop", where="data", lobe="positive"))
    cases.append(dict(base, name="clock_drop_idle", kind="drop", where="idle", lobe="negative"))
    cases.append(dict(base, name="clock_stop_tracker", kind="track_stop", stop_words=TRACKER_STOP_WORDS,
                      idle_after_return=True))
    centre, _ = eye_centre(params)
    cases.append(dict(base, name="clock_stop_sweep", kind="sweep_stop",
                      hits=[[centre - 2, SWEEP_LOSS_CYCLES], [centre + 2, 8 * SWEEP_STOP_WORDS]]))
    for name, local_ps in (("plus", 1999), ("minus", 2001)):
        cases.append(dict(base, name=f"clock_ppm_{name}500", kind="ppm", local_ps=local_ps, words=PPM_WORDS))

    # repeated losses of the forwarded clock
    for name, events in LOSS_SEQUENCES.items():
        cases.append(dict(base, name=f"loss_{name}", kind="losses", events=events))

    # stops in the wake ones and the guard words after the start word
    for name, events in GUARD_SEQUENCES.items():
        cases.append(dict(base, name=f"guard_{name}", kind="losses", events=events))
    for local_ps in GUARD_LOCAL_PS:
        cases.append(dict(base, name=f"idle_local_{local_ps}ps", kind="idles", local_ps=local_ps,
                          idle_lengths=list(range(1, 10))))

    # a transmitter reset alone: 10 word clocks in data, one in idle, one word clock in data
    cases.append(dict(base, name="tx_reset_alone", kind="tx_resets", events=TX_RESETS))

    cases += status_and_local_cases(params, base)
    return cases


def clock_path_scaled(params, factor):
    """Overrides that scale both delay lines and the receive clock buffers, as a change of the
    receive die's supply or temperature would."""
    delay = {line: {edge: (np.asarray(params["delay"][line][edge]) * factor).tolist() for edge in ("rise", "fall")}
             for line in ("even", "odd")}
    return {"delay": delay, "buffer": {name: value * factor for name, value in params["buffer"].items()}}


def status_and_local_cases(params, base):
    """Cases of the status clear and of the tracker with clk_local off its nominal period."""
    cases = [dict(base, name="status_clear_data", kind="status_in_data", stop_words=2),
             dict(base, name="status_clear_shifts", kind="status_shifts"),
             dict(base, name="status_clear_training", kind="status_in_training", stop_words=4,
                  stop_codes=[8, 44]),
             dict(base, name="status_clear_tracker", kind="status_in_tracker", stop_words=TRACKER_STOP_WORDS,
                  idle_after_return=True)]
    for local_ps, factor in LOCAL_DRIFTS:
        cases.append(dict(base, name=f"tracker_local_{local_ps}ps", kind="local_drift", local_ps=local_ps,
                          drift_overrides=clock_path_scaled(params, factor)))
    cases.append(dict(base, name="clock_stop_tracker_local_1980ps", kind="track_stop", local_ps=1980,
                      stop_words=TRACKER_STOP_WORDS, idle_after_return=True))
    cases.append(dict(base, name="clock_stop_tracker_reference_1980ps", kind="track_stop", local_ps=1980,
                      stop_words=TRACKER_STOP_WORDS, idle_after_return=True, track_state=2))
    return cases


def clock_sweep_list(params, params_path):
    """Eye cases with the clock path's fixed delay moved over one UI in 5 ps steps."""
    step_ps = delay_step_s(params) * 1e12
    clock = params["clock"]
    cases = []
    for shift_ps in range(0, int(UI * 1e12), SWEEP_STEP_PS):
        shift = shift_ps * 1e-12
        cases.append({"params": str(params_path), "name": f"clock_shift_{shift_ps:03d}ps", "kind": "eye",
                      "step_ps": step_ps,
                      "overrides": {"clock": {"rise": clock["rise"] + shift, "fall": clock["fall"] + shift}}})
    return cases


def run_one(spec, folder, build_dir):
    start = time.time()
    try:
        result = run_case(spec, folder / spec["name"], build_dir)
    except Exception as error:  # noqa: BLE001
        return {"name": spec["name"], "crashed": str(error)}
    result["wall_s"] = time.time() - start
    return result


# reset test

def reset_test(folder, sources=None):
    """Hold reset, release it, and count the outputs that were X or Z."""
    sources = sources or [*SHARED_SOURCES, ROOT / "rtl" / "putik_tx.sv", *RX_SOURCES, ROOT / "tb" / "reset_test.sv"]
    image = folder / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(run.stdout)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", run.stdout, re.M)
    if not found:
        raise RuntimeError("the reset test printed no count")
    return int(found.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=None, help="a parameter file in place of the block runs")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--only", default=None, help="run the cases whose names hold this text")
    parser.add_argument("--synthetic", action="store_true", help="the model's made-up parameters, no block runs")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when a case fails")
    parser.add_argument("--clock-sweep", action="store_true",
                        help="only the eye cases with the clock path's fixed delay swept over one UI")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    clock = time.time()
    cpu_start = child_cpu_s() + time.process_time()

    # made-up parameters for a quick check of the logic alone
    if args.synthetic:
        args.params = folder / "synthetic.json"
        model_params.save(model_params.synthetic(), args.params)
    params, params_path = block_params(folder, args.params)
    log(f"parameters: {params['source']}")

    # reset test
    unknown = reset_test(folder)
    log(f"reset test: {unknown} unknown outputs")

    # cocotb cases
    build_dir = build(folder)
    cases = clock_sweep_list(params, params_path) if args.clock_sweep else case_list(params, params_path)
    if args.only:
        cases = [case for case in cases if args.only in case["name"]]
    log(f"{len(cases)} cases on {WORKERS} workers")
    results = []
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_one, case, folder, build_dir) for case in cases]
        for future in futures:
            result = future.result()
            results.append(result)
            verdict = "crashed" if "crashed" in result else ("pass" if result.get("passed") else "FAIL")
            log(f"{result['name']}: {verdict} {result.get('why', result.get('crashed', ''))}")
    (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")

    crashed = [r["name"] for r in results if "crashed" in r]
    failures = sum(1 for r in results if not r.get("passed"))
    latency = [r.get("latency_words") for r in results if r["name"].startswith("latency_")]
    exits = [r.get("idle_exit_words") for r in results if r["name"].startswith("idle_") and "exits" in r]
    weak = [r.get("weak_coupling_flagged") for r in results if r["name"] == "weak_coupling"]
    cpu = child_cpu_s() + time.process_time() - cpu_start
    log(f"{len(results)} cases, {failures} failed, {time.time() - clock:.0f} s wall")

    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    if latency and None not in latency:
        print(f"latency_words = {max(latency):.3f}")
    if exits and None not in exits:
        print(f"idle_exit_words = {max(exits):.3f}")
    if weak and weak[0] is not None:
        print(f"weak_coupling_flagged = {weak[0]}")
    print(f"reset_unknown_outputs = {unknown}")
    if args.clock_sweep:
        offsets = [abs(r[key]) for r in results for key in ("centre_off_even_ps", "centre_off_odd_ps") if key in r]
        placed = sum(1 for r in results if "centre_off_even_ps" in r and "centre_off_odd_ps" in r)
        print(f"clock_sweep_cases = {len(results)}")
        print(f"clock_sweep_placed = {placed}")
        if offsets:
            print(f"clock_sweep_worst_centre_off_ps = {max(offsets):.2f}")
    print(f"cpu_s = {cpu:.0f}")

    # a crash or a missing figure fails the bench
    missing = [name for name, values in (("latency_words", latency), ("idle_exit_words", exits),
                                         ("weak_coupling_flagged", weak))
               if not values or None in values]
    if crashed or (missing and not (args.only or args.clock_sweep)):
        log(f"crashed: {crashed}, missing: {missing}")
        return 1
    if args.strict and failures:
        print(f"logic check failed: {failures} of {len(results)} cases", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
