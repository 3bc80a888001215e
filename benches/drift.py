#!/usr/bin/env python3
"""putik drift bench"""

import argparse
import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from putik import measure, spice  # noqa: E402

BITS = 1_000_000
RUN_SEED = 1
TRAIN_SEED = 1
PULSE_LIMIT_MV = 50.0
LINE_END = 63
CELLS = ["tx_clkbuf", "ser_4to1", "pulse_gen", "hbridge", "rx_bias", "sa_strongarm", "trim_dac6",
         "sr_latch", "deser_2to4", "clk_hyst_amp", "dly_line", "rx_clkbuf", "ring_osc"]

# replica ring run: codes that switch loads on one after the other, each held this long
RING_CODES = [0, 1, 3, 7, 15, 31, 63]
RING_HOLD = 6.5e-9
RING_SETTLE = 1.5e-9
RING_START = 0.2e-9

# tracker case: the drift out in 40 steps of 1,000 words (80 us), slower than the tracker's
# one code in about 1.1 us
DRIFT_STEPS = 40
DRIFT_STEP_WORDS = 1000


def log(message):
    print(f"# drift: {message}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + clock.process_time()


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


# measurements

def peak_time(table):
    """Time of a pulse table's largest positive value, refined by a parabola through its neighbours."""
    volts = np.asarray(table.volts, dtype=float)
    times = np.asarray(table.time, dtype=float)
    if volts.size < 3 or volts.size != times.size or not np.all(np.isfinite(volts)):
        raise measure.MeasureError("the pulse table is short or garbled")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the pulse table's time axis is not rising")
    index = int(np.argmax(volts))
    if volts[index] <= 0:
        raise measure.MeasureError("the pulse has no positive peak")
    if index in (0, volts.size - 1):
        raise measure.MeasureError("the pulse peaks at the end of its table")
    left, middle, right = volts[index - 1:index + 2]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    return float(times[index] + shift * (times[index + 1] - times[index]))


def instant_from_peak(link, name, codes, tap):
    """Sampling instant at the aperture centroid less the peak of bit `tap`'s pulse, in seconds."""
    from model.params import UI
    parity = "even" if tap % 2 == 0 else "odd"
    peak = peak_time(link.pulse[parity]) + (tap + link.extra_bits) * UI
    return link.clock_edge(name, codes) + link.centroid(name) - peak


def drift_figures(trained_link, run_link, codes):
    """Each amplifier's sampling instant against its own main pulse peak at both corners, and the move."""
    out = {}
    for name in ("even", "odd"):
        tap = trained_link.paths(codes)[name].main
        before = instant_from_peak(trained_link, name, codes, tap)
        after = instant_from_peak(run_link, name, codes, tap)
        out[name] = {"train": before, "run": after, "move": after - before}
    return out


def move_parts(trained_link, run_link, codes, name):
    """The move of one amplifier's instant split into the clock's arrival at ck_rx, its delay
    line, its receive buffer, its aperture centroid and, with the sign turned, its pulse peak."""
    from model.params import UI
    tap = trained_link.paths(codes)[name].main
    parity = "even" if tap % 2 == 0 else "odd"
    edge, code, pin = ("rise", codes.dly_e, "ck_e") if name == "even" else ("fall", codes.dly_o, "ck_o")

    def parts(link):
        return {"arrival": link.params["clock"][edge], "line": link.delay[name][edge][code],
                "buffer": link.params["buffer"][pin], "aperture": link.centroid(name),
                "pulse": -(peak_time(link.pulse[parity]) + (tap + link.extra_bits) * UI)}
    before, after = parts(trained_link), parts(run_link)
    return {key: float(after[key] - before[key]) for key in before}


def worst_move(moves):
    """The move of the largest size, its sign kept."""
    if set(moves) != {"even", "odd"}:
        raise measure.MeasureError("a move is needed for the even and the odd amplifier")
    values = {name: float(value) for name, value in moves.items()}
    if not all(np.isfinite(v) for v in values.values()):
        raise measure.MeasureError("a move is not a finite number")
    name = max(sorted(values), key=lambda key: abs(values[key]))
    return name, values[name]


def line_room(code):
    """Codes left between a delay code and the nearer end of its line."""
    if isinstance(code, bool) or int(code) != code or not 0 <= int(code) <= LINE_END:
        raise measure.MeasureError(f"delay code {code} lies outside its line")
    return min(int(code), LINE_END - int(code))


def outcome(errors, pulse_min_mv):
    """Pass when the long run is clean and the pulse holds the specification's 50 mV."""
    if not np.isfinite(pulse_min_mv) or int(errors) < 0:
        raise measure.MeasureError("the crossing's figures are not numbers")
    return int(errors) == 0 and pulse_min_mv >= PULSE_LIMIT_MV


# replica ring

def ring_deck(header, cells, vdd, codes=RING_CODES, tail=0.0, step="2p"):
    """The replica ring enabled after a short hold, its code stepped through codes, the record
    running on for tail after the last hold, at a time step of at most step."""
    from putik.decks import BENCH_LOAD, code_bits, driven, pwl_bits
    stop = RING_START + len(codes) * RING_HOLD + tail
    times = [0.0] + [RING_START + k * RING_HOLD - 0.1e-9 for k in range(1, len(codes))]
    parts = ["putik drift block run: replica ring", header, cells, BENCH_LOAD,
             "xring code0 code1 code2 code3 code4 code5 vdd_ring 0 en ring_ck ring_osc",
             "cw_ring ring_ck 0 '1f*cscale'", "xload ring_ck vdd_ring 0 bench_load",
             f"vvdd_ring vdd_ring 0 {vdd}",
             pwl_bits("en", "en", [0.0, RING_START], [0, 1], vdd)]
    # A one-point PWL source stops the transient at its end with a time step too small.
    for bit in range(6):
        levels = [code_bits(c)[bit] for c in codes]
        if len(set(levels)) == 1:
            parts.append(driven(f"code{bit}", f"code{bit}", levels[0], vdd))
        else:
            parts.append(pwl_bits(f"code{bit}", f"code{bit}", times, levels, vdd))
    parts.append(driven("unused", "unused", 0, vdd))
    parts += [".options method=gear reltol=1e-3 rshunt=1e8 klu", ".save v(ring_ck)", ".control",
              "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.4e} 0 {step}",
              "wrdata ring.txt v(ring_ck)", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def ring_periods(rises, codes=RING_CODES):
    """Median period of the ring in each code's hold, after its settling time."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 4 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise measure.MeasureError("the ring's edges are too few or garbled")
    periods = {}
    for k, code in enumerate(codes):
        start = RING_START + k * RING_HOLD + RING_SETTLE
        inside = rises[(rises > start) & (rises < start - RING_SETTLE + RING_HOLD - 0.15e-9)]
        if inside.size < 4:
            raise measure.MeasureError(f"the ring runs fewer than four periods at code {code}")
        steps = np.diff(inside)
        if np.ptp(steps) > 0.05 * np.median(steps):
            raise measure.MeasureError(f"the ring's period wanders by {np.ptp(steps) * 1e12:.1f} ps at code {code}")
        periods[code] = float(np.median(steps))
    return periods


def ring_table(periods):
    """Period at every code from the binary weights."""
    from model.blocks import weighted_delays
    if set(periods) != set(RING_CODES):
        raise measure.MeasureError("the ring needs a period at each of its weight codes")
    return [float(value) for value in weighted_delays(periods)]


def ring_rises(header, cells, vdd, folder, codes=RING_CODES, tail=0.0, step="2p"):
    """Rising edges of ring_ck in the ring's block run."""
    spice.run(ring_deck(header, cells, vdd, codes, tail, step), folder, "ring")
    time, waves = spice.read_table(Path(folder) / "ring.txt")

    # Drop repeated time points. The solver steps far below the print precision where a code
    # bit switches its loads, and the table then holds equal times.
    keep = np.concatenate(([True], np.diff(time) > 0))
    return measure.crossings(time[keep], waves["v(ring_ck)"][keep], vdd / 2, "rise")


def run_ring(header, cells, vdd, folder):
    return ring_table(ring_periods(ring_rises(header, cells, vdd, folder)))


# set-up

def setting():
    parser = argparse.ArgumentParser()
    parser.add_argument("--train", required=True, help="corner whose block runs train the logic")
    parser.add_argument("--run", required=True, help="corner whose block runs carry the long run")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="block runs at once")
    parser.add_argument("--cells", default=str(ROOT / "build" / "cells"))
    parser.add_argument("--dir", default=None)
    parser.add_argument("--strict", action="store_true", help="exit non-zero when the crossing fails")
    parser.add_argument("--tracker", action="store_true", help="run the logic's drift case with the tracker")
    parser.add_argument("--ring", action="store_true", help="measure the replica ring cell at both corners")
    parser.add_argument("--params-from", default=None,
                        help="a run folder of this bench whose block runs stand in for new ones")
    parser.add_argument("--steps", type=int, default=DRIFT_STEPS)
    parser.add_argument("--step-words", type=int, default=DRIFT_STEP_WORDS)
    args = parser.parse_args()
    for name in (args.train, args.run):
        if name not in spice.ALL_CORNERS:
            parser.error(f"unknown corner {name}")
    if args.train == args.run:
        parser.error("the training and run corners must differ")
    if args.bits < 2 or args.bits % 2:
        parser.error("the bit count must be even")
    suffix = "-tracker" if args.tracker else ""
    folder = Path(args.dir) if args.dir else ROOT / "build" / "drift" / f"{args.train}-to-{args.run}{suffix}"
    if os.environ.get("SIGNOFF_DIR") and not args.dir:
        folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    channel = ROOT / "build" / "coil_channel.spice"
    if not channel.exists():
        raise spice.SpiceError("no build/coil_channel.spice: run make channel")
    return args, folder, channel.read_text()


def corner_blocks(name, cells, channel, folder, ring=False, source=None):
    """The model's block runs at one corner, or those of an earlier run folder, with the replica
    ring's periods added when asked."""
    from model.blocks import measure_blocks
    from model.params import load, save
    corner = dict(spice.ALL_CORNERS[name], name=name)
    if source:
        params = load(Path(source) / name / "blocks" / "params.json")
        (folder / name / "blocks").mkdir(parents=True, exist_ok=True)
        log(f"block runs at {name} taken from {source}")
    else:
        params = measure_blocks(spice.header_for(name), cells, channel, corner, folder / name / "blocks")
    if not ring or "ring" in params:
        if not ring:
            params.pop("ring", None)
        save(params, folder / name / "blocks" / "params.json")
        return params
    header = spice.header_for(name).rstrip("\n") + "\n.param wire_sa=1 wire_dly=1\n"
    params["ring"] = {"period": run_ring(header, cells, corner["vdd"], folder / name / "ring")}
    log(f"ring at {name}: {params['ring']['period'][0] * 1e12:.1f} to {params['ring']['period'][-1] * 1e12:.1f} ps")
    save(params, folder / name / "blocks" / "params.json")
    return params


def main():
    from model.link import Codes, LinkModel
    from tb.train import train

    args, folder, channel = setting()

    # Under signoff the cells come from its netlist, so a planted fault reaches the block runs.
    # The corners are the bench's own two, so signoff's header is not read.
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        cells = spice.cell_netlists(CELLS, args.cells)
    start = cpu_seconds()
    log(f"train at {args.train}, run at {args.run}, run folder {folder}")

    # block runs at both corners
    log(f"block runs at {args.train} and {args.run}, {args.jobs} at once")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {name: pool.submit(corner_blocks, name, cells, channel, folder, args.ring, args.params_from)
                for name in (args.train, args.run)}
        params = {name: job.result() for name, job in jobs.items()}
    blocks_cpu = cpu_seconds() - start
    log(f"block runs done, {blocks_cpu:.0f} CPU s")

    # training on the first corner
    trained = train(folder / args.train / "blocks" / "params.json", folder / "train", seed=TRAIN_SEED)
    if not trained.get("trained"):
        raise measure.MeasureError(f"training at {args.train} did not finish: status {trained.get('status')}, "
                                   f"flags {trained.get('flags')}")
    codes = Codes(*(int(trained[key]) for key in Codes._fields))
    train_cpu = cpu_seconds() - start - blocks_cpu
    log(f"trained at {args.train}: " + ", ".join(f"{key} {value}" for key, value in codes._asdict().items()))

    # long run at the second corner on the trained codes
    link = LinkModel(params[args.run], seed=RUN_SEED)
    bits = np.random.default_rng(RUN_SEED).integers(0, 2, args.bits)
    decisions = link.run(bits, codes)
    errors = int(np.count_nonzero(decisions != bits))
    log(f"{args.bits} bits at {args.run}, {errors} errors")
    quiet = LinkModel(params[args.run], noise_mv=0.0)
    margins = quiet.margins(bits, codes)
    pulse_mv = quiet.pulse_min(bits, codes) * 1e3
    estimate = link.ber_log10(codes)

    # sampling instant against the pulse peak at both corners
    moves = drift_figures(LinkModel(params[args.train], noise_mv=0.0), quiet, codes)
    worst_name, worst_value = worst_move({name: value["move"] for name, value in moves.items()})
    log(f"largest move {worst_value * 1e12:+.1f} ps on the {worst_name} amplifier")

    figures = {
        "errors": errors,
        "bits": int(args.bits),
        "ber_log10": estimate["ber_log10"],
        "margin_even_mv": margins["even"] * 1e3,
        "margin_odd_mv": margins["odd"] * 1e3,
        "pulse_min_mv": pulse_mv,
    }
    for name in ("even", "odd"):
        figures[f"instant_from_peak_train_{name}_ps"] = moves[name]["train"] * 1e12
        figures[f"instant_from_peak_run_{name}_ps"] = moves[name]["run"] * 1e12
        figures[f"move_{name}_ps"] = moves[name]["move"] * 1e12
    figures["move_worst_ps"] = worst_value * 1e12
    for name in ("even", "odd"):
        split = move_parts(LinkModel(params[args.train], noise_mv=0.0), quiet, codes, name)
        for key, value in split.items():
            figures[f"move_{name}_{key}_ps"] = value * 1e12
    figures.update({
        "code_trim_e": codes.trim_e,
        "code_trim_o": codes.trim_o,
        "code_dly_e": codes.dly_e,
        "code_dly_o": codes.dly_o,
        "room_dly_e": line_room(codes.dly_e),
        "room_dly_o": line_room(codes.dly_o),
        "cpu_blocks_s": blocks_cpu,
        "cpu_train_s": train_cpu,
    })
    passed = outcome(errors, pulse_mv)
    log(f"crossing {args.train} to {args.run} on the trained codes {'passes' if passed else 'fails'}")

    # the same drift with the tracker, in the logic's drift case
    if args.tracker:
        figures["ring_from_cell"] = int(args.ring)
        figures.update(tracked_figures(args, folder, params, bits))
        passed = outcome(figures["tracked_errors"], figures["tracked_pulse_min_mv"]) and \
            figures["tracked_case_failures"] == 0
        log(f"crossing {args.train} to {args.run} with the tracker {'passes' if passed else 'fails'}")
    figures["cpu_s"] = cpu_seconds() - start
    report(figures)
    if args.strict and not passed:
        sys.exit(1)


def tracked_figures(args, folder, params, bits):
    """Train at the first corner in the logic's drift case, drift to the second during data and
    back during idle, then run the long run at the second corner on the codes the tracker held."""
    from model.link import Codes, LinkModel
    from tb.run import build, run_case
    start = cpu_seconds()
    case_folder = (folder / "tracker").resolve()
    case_folder.mkdir(parents=True, exist_ok=True)
    spec = {"name": "drift", "kind": "drift", "seed": TRAIN_SEED, "steps": args.steps, "step_words": args.step_words,
            "params": str((folder / args.train / "blocks" / "params.json").resolve()),
            "drift_params": str((folder / args.run / "blocks" / "params.json").resolve())}
    log(f"drift case: {args.steps} steps of {args.step_words} words out during data and back during idle")
    case = run_case(spec, case_folder / "case", build(case_folder))
    if not case.get("trained") or "drifted_codes" not in case:
        raise measure.MeasureError(f"the drift case did not train: status {case.get('status')}")
    held = case["drifted_codes"]
    codes = Codes(*(int(held[key]) for key in Codes._fields))
    log(f"tracker held {codes.dly_e}/{codes.dly_o} at {args.run}, {case['mismatches']} word mismatches")

    link = LinkModel(params[args.run], seed=RUN_SEED + 1)
    errors = int(np.count_nonzero(link.run(bits, codes) != bits))
    quiet = LinkModel(params[args.run], noise_mv=0.0)
    margins = quiet.margins(bits, codes)
    exit_words = case.get("idle_exit_words")
    return {
        "tracked_errors": errors,
        "tracked_bits": int(len(bits)),
        "tracked_margin_even_mv": margins["even"] * 1e3,
        "tracked_margin_odd_mv": margins["odd"] * 1e3,
        "tracked_pulse_min_mv": quiet.pulse_min(bits, codes) * 1e3,
        "tracked_code_dly_e": codes.dly_e,
        "tracked_code_dly_o": codes.dly_o,
        "returned_code_dly_e": int(case["returned_codes"]["dly_e"]),
        "returned_code_dly_o": int(case["returned_codes"]["dly_o"]),
        "tracked_word_mismatches": int(case["mismatches"]) + int(case["lost"]),
        "tracked_words": int(case["received"]),
        "tracked_idle_exit_words": float(exit_words) if exit_words is not None else -1.0,
        "tracked_case_failures": 0 if case.get("passed") else 1,
        "cpu_case_s": cpu_seconds() - start,
    }


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError, KeyError, ImportError) as exc:
        print(f"drift bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
