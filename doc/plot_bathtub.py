#!/usr/bin/env python3
"""Bathtub curves from the link model"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402
from model.link import RJ_RMS, SUPPLY_NOISE_RMS, Codes, LinkModel  # noqa: E402
from model.params import AMPLIFIERS  # noqa: E402

PS = 1e-12
FLOOR_LOG10 = -12.0
SWEEP_STEP = 0.5 * PS


class RunError(ValueError):
    """A model run folder that lacks its parameters or its trained codes."""


class PhaseLink(LinkModel):
    """The link model with one amplifier's clock edge moved by a set time."""

    moved = None
    shift = 0.0

    def clock_edge(self, name, codes):
        edge = super().clock_edge(name, codes)
        return edge + self.shift if name == self.moved else edge

    def error_log10(self, name, codes, shift):
        """log10 of the amplifier's error rate with its sampling instant moved by shift."""
        self.moved, self.shift = name, float(shift)
        self.clear_caches()
        jitter = float(np.hypot(RJ_RMS, self.supply_jitter))
        return self.amplifier_error_log(name, codes, jitter) / np.log(10)


def read_run(params_path, codes=None):
    """Parameters of a model bench run and the codes its training found.

    The bench writes RUN/blocks/params.json and the training result in RUN/train/train/result.json.
    """
    params_path = Path(params_path)
    try:
        params = model_params.load(params_path)
    except model_params.ParamsError as exc:
        raise RunError(str(exc)) from exc
    if codes is not None:
        return params, Codes(*(int(value) for value in codes))
    result_path = params_path.parent.parent / "train" / "train" / "result.json"
    if not result_path.is_file():
        raise RunError(f"no training result at {result_path}; give the codes with --codes")
    try:
        result = json.loads(result_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise RunError(f"{result_path}: unreadable training result ({exc})") from exc
    if not result.get("trained"):
        raise RunError(f"{result_path}: the logic did not train (status {result.get('status')})")
    try:
        return params, Codes(*(int(result[name]) for name in Codes._fields))
    except (KeyError, TypeError, ValueError) as exc:
        raise RunError(f"{result_path}: no trained codes ({exc})") from exc


def bathtub(link, name, codes, shifts):
    curve = np.array([link.error_log10(name, codes, shift) for shift in shifts])

    # put the instant back for later estimates
    link.moved = None
    link.clear_caches()
    return curve


def eye_width(shifts, log_ber, floor=FLOOR_LOG10):
    """Width of the span around the lowest point where the rate stays at or below floor,
    with each edge interpolated between sweep points."""
    shifts = np.asarray(shifts, dtype=float)
    log_ber = np.asarray(log_ber, dtype=float)
    if shifts.size != log_ber.size or shifts.size < 3 or not np.all(np.diff(shifts) > 0):
        raise ValueError("a bathtub needs rising shifts and one rate for each")
    if not np.all(np.isfinite(log_ber)):
        raise ValueError("the bathtub holds a rate that is not finite")
    best = int(np.argmin(log_ber))
    if log_ber[best] > floor:
        return 0.0
    low, high = best, best
    while low > 0 and log_ber[low - 1] <= floor:
        low -= 1
    while high < shifts.size - 1 and log_ber[high + 1] <= floor:
        high += 1
    if low == 0 or high == shifts.size - 1:
        raise ValueError("the eye is still open at the end of the sweep")

    # interpolate each crossing of the floor
    def crossing(inside, outside):
        fraction = (floor - log_ber[inside]) / (log_ber[outside] - log_ber[inside])
        return shifts[inside] + fraction * (shifts[outside] - shifts[inside])
    return float(crossing(high, high + 1) - crossing(low, low - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's BER estimate against sampling phase.")
    parser.add_argument("params", nargs="+", help="params.json of each model bench run (RUN/blocks/params.json)")
    parser.add_argument("--label", required=True, help="runs named in the title")
    parser.add_argument("--span-ps", type=float, default=40.0, help="sweep either side of the trained instant")
    parser.add_argument("--out", default=str(ROOT / "doc" / "bathtub.png"))
    args = parser.parse_args(argv)

    # read every run first, so a bad one stops the plot before any work
    try:
        runs = [read_run(path) for path in args.params]
    except RunError as exc:
        print(f"plot_bathtub: {exc}", file=sys.stderr)
        return 1
    shifts = np.arange(-args.span_ps * PS, args.span_ps * PS + SWEEP_STEP / 2, SWEEP_STEP)

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    colours = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]
    notes = []
    for index, (params, codes) in enumerate(runs):
        corner = params["corner"]
        link = PhaseLink(params)
        estimate = link.ber_log10(codes)
        print(f"{corner}: codes {tuple(codes)}, ber_log10 {estimate['ber_log10']:.2f} at the trained instants",
              flush=True)
        colour = colours[index % len(colours)]

        # sweep each amplifier's instant
        for name, style in zip(AMPLIFIERS, ("-", "--")):
            curve = bathtub(link, name, codes, shifts)
            try:
                width = eye_width(shifts, curve) / PS
            except ValueError as exc:
                print(f"plot_bathtub: {corner} {name}: {exc}", file=sys.stderr)
                return 1
            trained = curve[np.argmin(np.abs(shifts))]
            print(f"{corner} {name}: log10 BER {trained:.1f} at the trained instant, lowest {curve.min():.1f} "
                  f"at {shifts[np.argmin(curve)] / PS:+.1f} ps, {width:.1f} ps open at 1e-12", flush=True)
            axis.plot(shifts / PS, np.maximum(curve, -40.0), style, color=colour, linewidth=1.2,
                      label=f"{corner} {name}, {width:.1f} ps at 1e-12")
        notes.append(f"{corner}: {estimate['noise_mv_rms']:.2f} mV, {estimate['jitter_ps_rms']:.2f} ps")

    # draw
    axis.axhline(FLOOR_LOG10, color="grey", linewidth=0.8, linestyle=":")
    axis.axvline(0.0, color="black", linewidth=0.6)
    axis.set_ylim(-40, 0.5)
    axis.set_xlabel("sampling instant from the trained one (ps)")
    axis.set_ylabel("log10 BER estimate")
    axis.set_title(f"Model BER estimate against sampling phase ({args.label})\n"
                   f"{RJ_RMS / PS:g} ps rms random jitter, {SUPPLY_NOISE_RMS * 1e3:g} mV rms supply noise "
                   f"through the clock path", fontsize=9)
    axis.text(0.02, 0.03, "\n".join(["rms noise, rms jitter"] + notes), transform=axis.transAxes, fontsize=7,
              va="bottom")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    plt.close(figure)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
