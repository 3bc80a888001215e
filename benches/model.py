#!/usr/bin/env python3
"""putik model bench"""

import argparse
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from putik import measure, spice  # noqa: E402
from putik.decks import bench_inputs  # noqa: E402

BITS = 1_000_000
RUN_SEED = 1
CELLS = ["tx_clkbuf", "ser_4to1", "pulse_gen", "hbridge", "rx_bias", "sa_strongarm", "trim_dac6",
         "sr_latch", "deser_2to4", "clk_hyst_amp", "dly_line", "rx_clkbuf"]


def log(message):
    print(f"# model: {message}", flush=True)


def setting():
    """Corner, header, cells and run folder, from signoff or from the command line."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--cells", default=str(ROOT / "build" / "cells"), help="cell netlists outside signoff")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when training fails or the long run has errors")
    args = parser.parse_args()
    corner, header, cells, channel, folder = bench_inputs(args, CELLS, "model")
    return args, corner, header, cells, channel, folder


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + clock.process_time()


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


def effective_offset(link, name, codes):
    """What a quiet channel must overcome: the offset at the trim code less the clock crosstalk
    that the amplifier sees at its delay code."""
    return link.offset(name, codes) - link.paths(codes)[name].crosstalk


def main():
    from model.blocks import measure_blocks
    from model.link import Codes, LinkModel
    from tb.train import train

    args, corner, header, cells, channel, folder = setting()
    start = cpu_seconds()
    log(f"corner {corner['name']}, run folder {folder}")

    # block runs
    params = measure_blocks(header, cells, channel, corner, folder / "blocks")
    params_path = folder / "blocks" / "params.json"
    blocks_cpu = cpu_seconds() - start
    log(f"block runs done, {blocks_cpu:.0f} CPU s")

    # the data bridge's enable against the schedule, from its own transistor run
    enable = params["enable"]
    report({"enable_missed_bits": enable["missed_bits"], "enable_extra_bits": enable["extra_bits"],
            "enable_bits": enable["slots"], "enable_on_lead_bits": enable["on_lead_bits"],
            "enable_off_lead_bits": enable["off_lead_bits"]})

    # training by the logic on the model
    trained = train(params_path, folder / "train")
    if not trained.get("trained") and args.strict:
        # a link that the logic cannot train on is a failed check of the circuits, not a crash
        print(f"model check failed: training did not finish, status {trained.get('status')}, "
              f"flags {trained.get('flags')}", flush=True)
        sys.exit(1)
    if not trained.get("trained"):
        raise measure.MeasureError(f"training did not finish: status {trained.get('status')}, "
                                   f"flags {trained.get('flags')}")
    codes = Codes(*(int(trained[key]) for key in Codes._fields))
    train_cpu = cpu_seconds() - start - blocks_cpu
    log("trained codes " + ", ".join(f"{key} {value}" for key, value in codes._asdict().items()))

    # long run with the trained codes
    link = LinkModel(params, seed=RUN_SEED)
    bits = np.random.default_rng(RUN_SEED).integers(0, 2, args.bits)
    decisions = link.run(bits, codes)
    errors = int(np.count_nonzero(decisions != bits))
    log(f"{args.bits} bits, {errors} errors")
    quiet = LinkModel(params, noise_mv=0.0)
    margins = quiet.margins(bits, codes)
    estimate = link.ber_log10(codes)
    timing = link.timing_figures(codes)

    figures = {
        "errors": errors,
        "bits": int(args.bits),
        "ber_log10": estimate["ber_log10"],
        "margin_even_mv": margins["even"] * 1e3,
        "margin_odd_mv": margins["odd"] * 1e3,
        "pulse_min_mv": quiet.pulse_min(bits, codes) * 1e3,
        "noise_mv_rms": estimate["noise_mv_rms"],
        "rj_ps_rms": estimate["rj_ps_rms"],
        "supply_jitter_ps_rms": estimate["supply_jitter_ps_rms"],
        "supply_ps_per_mv": estimate["supply_ps_per_mv"],
        "jitter_ps_rms": estimate["jitter_ps_rms"],
        "ber_log10_even": estimate["ber_log10_even"],
        "ber_log10_odd": estimate["ber_log10_odd"],
        **timing,
        "code_trim_e": codes.trim_e,
        "code_trim_o": codes.trim_o,
        "code_dly_e": codes.dly_e,
        "code_dly_o": codes.dly_o,
        "offset_effective_even_mv": effective_offset(quiet, "even", codes) * 1e3,
        "offset_effective_odd_mv": effective_offset(quiet, "odd", codes) * 1e3,
        "cpu_blocks_s": blocks_cpu,
        "cpu_train_s": train_cpu,
        "cpu_s": cpu_seconds() - start,
    }
    report(figures)
    if args.strict and errors:
        print(f"model check failed: {errors} errors in {args.bits} bits", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError, KeyError, ImportError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
