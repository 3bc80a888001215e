#!/usr/bin/env python3
"""putik coupling margin bench"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import cpu_seconds, report  # noqa: E402
from model.blocks import measure_blocks  # noqa: E402
from model.link import Codes, LinkModel  # noqa: E402
from model.params import save  # noqa: E402
from putik import measure, spice  # noqa: E402
from putik.decks import bench_inputs  # noqa: E402
from tb.run import SimulationError  # noqa: E402
from tb.train import train  # noqa: E402

BITS = 1_000_000
RUN_SEED = 1
# scales are searched in hundredths, from full coupling and a first guess at a failing scale
RESOLUTION = 0.01
FIRST_LOW = 0.5
NO_THRESHOLD = 1e-6
CELLS = ["tx_clkbuf", "ser_4to1", "pulse_gen", "hbridge", "rx_bias", "sa_strongarm", "trim_dac6",
         "sr_latch", "deser_2to4", "clk_hyst_amp", "dly_line", "rx_clkbuf"]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class CouplingError(RuntimeError):
    """A search that cannot give the coupling margin."""


def log(message):
    print(f"# coupling: {message}", flush=True)


# search

def search(passes, low=FIRST_LOW, high=1.0, resolution=RESOLUTION):
    """Lowest passing scale and the highest failing one below it, by bisection on a grid of
    resolution. The link must pass at high; low is halved until it fails, so both ends of the
    bracket are run before it is split."""
    steps = int(round(high / resolution))
    bottom = int(round(low / resolution))
    if not 0 < bottom < steps:
        raise CouplingError(f"the first low scale {low} must lie between 0 and {high}")
    if not passes(steps * resolution):
        raise CouplingError(f"the link fails at a coupling of {high:g}")

    # a proven failing scale below
    while passes(bottom * resolution):
        steps = bottom
        if bottom == 1:
            raise CouplingError(f"the link still passes at a coupling of {resolution:g}")
        bottom //= 2

    # bisection
    while steps - bottom > 1:
        middle = (steps + bottom) // 2
        if passes(middle * resolution):
            steps = middle
        else:
            bottom = middle
    return round(steps * resolution, 6), round(bottom * resolution, 6)


def limit_of(outcome):
    """What stops the link at a failing scale: the clock amplifier when the lobe lies below one
    of its thresholds, or else the data margin."""
    if outcome["passed"]:
        raise CouplingError(f"the scale {outcome['scale']:g} passed, so nothing limits it")
    return "data" if outcome["clock_runs"] else "clock"


# the model at one scale

def at_scale(params, scale):
    return dict(params, coupling=float(scale))


def clock_margins(link):
    """The clock lobe at the model's coupling over the start-up and the settled threshold, in volts."""
    clock_params = link.params["clock"]
    lobe = clock_params["lobe"] * link.gain(link.clock_strength)
    return {"startup": lobe - clock_params["startup_threshold"], "settled": lobe - clock_params["threshold"]}


def clock_scale_min(params):
    """The scale at which the clock lobe meets the higher of the clock amplifier's thresholds."""
    link = LinkModel(at_scale(params, 1.0), noise_mv=0.0)
    full = link.params["clock"]["lobe"] * link.gain(link.clock_strength)
    return 1.0 - min(clock_margins(link).values()) / full


def evaluate(params, scale, folder, bits):
    """Training by the logic on the model at one scale, then the long run on the trained codes."""
    scaled = at_scale(params, scale)
    folder = Path(folder) / f"scale_{scale:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    save(scaled, folder / "params.json")
    link = LinkModel(scaled, seed=RUN_SEED)
    outcome = {"scale": float(scale), "clock_runs": bool(link.clock_runs), "trained": False, "errors": None,
               "codes": None, "cpu_train_s": 0.0, "cpu_run_s": 0.0}

    # training
    start = cpu_seconds()
    trained = train(folder / "params.json", folder / "train")
    outcome.update(trained=bool(trained.get("trained")), status=int(trained.get("status", 0)))
    outcome["cpu_train_s"] = cpu_seconds() - start

    # long run
    if outcome["trained"]:
        start = cpu_seconds()
        codes = Codes(*(int(trained[key]) for key in Codes._fields))
        decisions = link.run(bits, codes)
        outcome.update(codes=codes, errors=int(np.count_nonzero(decisions != bits)))
        outcome["cpu_run_s"] = cpu_seconds() - start
    outcome["passed"] = bool(outcome["clock_runs"] and outcome["trained"] and outcome["errors"] == 0)
    return outcome


def describe(outcome):
    words = [f"scale {outcome['scale']:.2f}", f"clock {'runs' if outcome['clock_runs'] else 'stopped'}"]
    words.append(f"trained {','.join(str(v) for v in outcome['codes'])}" if outcome["trained"]
                 else f"not trained, status {outcome.get('status', 0):#04x}")
    if outcome["errors"] is not None:
        words.append(f"{outcome['errors']} errors")
    words.append("pass" if outcome["passed"] else "fail")
    return ", ".join(words)


def figures_at(params, outcome, bits):
    """Stretch estimate and every amplifier's margin at a passing scale."""
    scaled = at_scale(params, outcome["scale"])
    codes = outcome["codes"]
    link = LinkModel(scaled, seed=RUN_SEED)
    quiet = LinkModel(scaled, noise_mv=0.0)
    margins = quiet.margins(bits, codes)
    clock_margin = clock_margins(quiet)
    return {
        "ber_log10": link.ber_log10(codes)["ber_log10"],
        "margin_even_mv": margins["even"] * 1e3,
        "margin_odd_mv": margins["odd"] * 1e3,
        "clock_margin_startup_mv": clock_margin["startup"] * 1e3,
        "clock_margin_settled_mv": clock_margin["settled"] * 1e3,
        "pulse_min_mv": quiet.pulse_min(bits, codes) * 1e3,
        **{f"code_{key}": value for key, value in codes._asdict().items()},
    }


# bench

def setting(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--cells", default=str(ROOT / "build" / "cells"), help="cell netlists outside signoff")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--table", default=None, help="print the table of the corners' outputs in this folder")
    return parser.parse_args(argv)


def margin(params, folder, bits, cpu):
    """The coupling search on the model, with the outcome of every scale tried; adds the search's
    CPU time to cpu."""
    outcomes = {}

    def passes(scale):
        outcome = evaluate(params, scale, folder, bits)
        outcomes[round(scale, 6)] = outcome
        cpu["train"] += outcome["cpu_train_s"]
        cpu["run"] += outcome["cpu_run_s"]
        log(f"{describe(outcome)}, {outcome['cpu_train_s'] + outcome['cpu_run_s']:.0f} CPU s")
        return outcome["passed"]

    lowest, failing = search(passes)
    return lowest, failing, outcomes


def without_clock_limit(params):
    """The parameters with both clock thresholds at a negligible share of the lobe, so the clock
    runs at every scale of the grid. The parameters need a positive share."""
    clock_params = dict(params["clock"])
    for kind, key in (("settled", "threshold"), ("startup", "startup_threshold")):
        clock_params[f"{kind}_share"] = NO_THRESHOLD
        clock_params[key] = NO_THRESHOLD * clock_params["lobe"]
    return dict(params, clock=clock_params)


def main(argv=None):
    args = setting(argv)
    if args.table:
        text, failed = table(args.table)
        print(text, flush=True)
        if failed:
            raise CouplingError(f"the bench failed at {', '.join(failed)}")
        return
    corner, header, cells, channel, folder = bench_inputs(args, CELLS, "coupling")
    start = cpu_seconds()
    log(f"corner {corner['name']}, run folder {folder}")

    # block runs at full coupling
    params = measure_blocks(header, cells, channel, corner, folder / "blocks")
    blocks_cpu = cpu_seconds() - start
    clock_scale = clock_scale_min(params)
    log(f"block runs done, {blocks_cpu:.0f} CPU s; the model's clock stops below a scale of {clock_scale:.3f}")

    # search on the model
    bits = np.random.default_rng(RUN_SEED).integers(0, 2, args.bits)
    cpu = {"train": 0.0, "run": 0.0}
    lowest, failing, outcomes = margin(params, folder / "search", bits, cpu)
    limit = limit_of(outcomes[failing])
    log(f"lowest passing scale {lowest:.2f}, limited by the {'clock amplifier' if limit == 'clock' else 'data margin'} "
        f"at {failing:.2f}")

    # the data margin alone, when the clock amplifier limits
    data_lowest, data_failing = lowest, failing
    if limit == "clock":
        log("data margin alone, with the clock amplifier's thresholds at a negligible share of the lobe")
        data_lowest, data_failing, _ = margin(without_clock_limit(params), folder / "search_data", bits, cpu)
        log(f"data margin alone: lowest passing scale {data_lowest:.2f}")

    # figures at the lowest passing scale, and the clock's room just below it
    below = clock_margins(LinkModel(at_scale(params, failing), noise_mv=0.0))
    figures = {
        "coupling_min": lowest,
        "coupling_fail": failing,
        "limit": limit,
        "clock_scale_min": clock_scale,
        **figures_at(params, outcomes[lowest], bits),
        "fail_clock_margin_startup_mv": below["startup"] * 1e3,
        "fail_clock_margin_settled_mv": below["settled"] * 1e3,
        "coupling_min_data": data_lowest,
        "coupling_fail_data": data_failing,
        "errors": outcomes[lowest]["errors"],
        "bits": int(args.bits),
        "scales_tried": len(outcomes),
        "cpu_blocks_s": blocks_cpu,
        "cpu_train_s": cpu["train"],
        "cpu_run_s": cpu["run"],
        "cpu_s": cpu_seconds() - start,
    }
    report(figures)
    (folder / "outcomes.json").write_text(json.dumps(
        [{**o, "codes": list(o["codes"]) if o["codes"] else None} for o in outcomes.values()], indent=1) + "\n")


# table of the corners

TABLE_KEYS = ("coupling_min", "limit", "coupling_min_data", "ber_log10", "margin_even_mv", "margin_odd_mv",
              "clock_margin_startup_mv", "clock_margin_settled_mv", "cpu_s")


def read_output(path):
    """Figures and exit status of one corner's output."""
    text = Path(path).read_text()
    status = re.findall(r"^coupling exit status (\d+)$", text, flags=re.M)
    if len(status) != 1:
        raise CouplingError(f"{path} holds no single exit status")
    figures = {}
    for key, value in re.findall(r"^(\w+) = (.*)$", text, flags=re.M):
        if key in figures:
            raise CouplingError(f"{path} gives {key} twice")
        figures[key] = value.strip()
    return int(status[0]), figures


def table_row(corner, status, figures):
    """One corner's row, or None when its bench failed or left a figure out."""
    if status or any(key not in figures for key in TABLE_KEYS):
        return None
    if figures["limit"] not in ("clock", "data"):
        raise CouplingError(f"{corner}: limit {figures['limit']!r} is neither clock nor data")
    value = {}
    for key in TABLE_KEYS:
        if key == "limit":
            continue
        try:
            value[key] = float(figures[key])
        except ValueError:
            value[key] = float("nan")
        if not np.isfinite(value[key]):
            raise CouplingError(f"{corner}: {key} = {figures[key]} is no number")
    return (f"| {corner} | {value['coupling_min']:.2f} | {figures['limit']} | {value['coupling_min_data']:.2f} | "
            f"{value['ber_log10']:.1f} | "
            f"{value['margin_even_mv']:.1f} / {value['margin_odd_mv']:.1f} | "
            f"{value['clock_margin_startup_mv']:.1f} / {value['clock_margin_settled_mv']:.1f} | "
            f"{value['cpu_s']:.0f} |")


def table(folder):
    """The corners' table, and the corners whose bench failed."""
    rows = ["| Corner | Lowest scale | Limit | Data margin alone | ber_log10 | Margin even / odd (mV) | "
            "Clock lobe over start-up / settled threshold (mV) | CPU s |",
            "|---|---|---|---|---|---|---|---|"]
    failed = []
    for corner in CORNERS:
        path = Path(folder) / f"{corner}.txt"
        if not path.exists():
            raise CouplingError(f"no output for {corner} in {folder}")
        row = table_row(corner, *read_output(path))
        if row is None:
            failed.append(corner)
            row = f"| {corner} | failed | | | | | | |"
        rows.append(row)
    return "\n".join(rows), failed


def run():
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, SimulationError, CouplingError, OSError, ValueError,
            KeyError) as exc:
        print(f"coupling bench failed: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run()
