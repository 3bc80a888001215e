#!/usr/bin/env python3
"""Training trace of the receive logic"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb.eyes import check_groups  # noqa: E402

FIELDS = ("time_ns", "step", "trim_e", "trim_o", "dly_e", "dly_o", "ones_e", "ones_o", "errors_e", "errors_o")
AMPLIFIERS = (("e", "even", "o", "C0"), ("o", "odd", "s", "C1"))
PHASES = ("extreme checks", "first trim at code 32", "second trim at the chosen codes")


class TraceError(ValueError):
    """A training trace that is missing, short or garbled."""


def read_trace(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as exc:
        raise TraceError(f"cannot read {path} ({exc})") from exc
    if not rows or any(field not in rows[0] for field in FIELDS):
        raise TraceError(f"{path} holds no training trace")
    try:
        return [{key: row[key] if key == "step" else int(float(row[key])) for key in FIELDS} for row in rows]
    except (TypeError, ValueError) as exc:
        raise TraceError(f"{path}: unreadable row ({exc})") from exc


def threshold_steps(code):
    """A trim code as DAC steps of threshold shift: bit 5 set raises the threshold."""
    magnitude = code & 31
    return magnitude if code & 32 else -magnitude


def trim_steps(rows):
    """The trim measurements in order, each with its phase: the two extreme checks, the first
    SAR at mid delay code, then the second SAR after the quiet window."""
    steps = []
    second = False
    for row in rows:
        if row["step"] == "quiet":
            second = True
        if row["step"] not in ("scan", "measure"):
            continue
        if second:
            phase = 2
        else:
            phase = 0 if row["step"] == "scan" else 1
        steps.append((phase, row))
    if len(steps) < 3 or not any(phase == 2 for phase, _ in steps):
        raise TraceError("the trace holds no second trim, so training did not reach the quiet window")
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the logic's trim searches and delay sweep.")
    parser.add_argument("trace", help="train_trace.csv of a model or lane run (RUN/train/train_trace.csv)")
    parser.add_argument("--label", required=True, help="run named in the title, for example 'model bench, tt'")
    parser.add_argument("--out", default=str(ROOT / "doc" / "training_tt.png"))
    args = parser.parse_args(argv)
    try:
        rows = read_trace(args.trace)
        steps = trim_steps(rows)
    except TraceError as exc:
        print(f"plot_training: {exc}", file=sys.stderr)
        return 1
    # one row a step: a step repeated after a monitor flag counts once, and the checks after the
    # 64 codes are the second measurements of codes that failed between passing ones
    groups = check_groups(rows)
    sweep, second = groups[:64], groups[64:]
    last = rows[-1]
    print(f"plotting {len(steps)} trim steps, {len(sweep)} sweep codes and {len(second)} second measurements "
          f"from {args.trace}")
    if [int(row["dly_e"]) for row in sweep] != list(range(64)):
        print(f"plot_training: the sweep holds {len(sweep)} steps, not one at each of the 64 codes in order",
              file=sys.stderr)
        return 1

    figure, (codes_axis, ones_axis, sweep_axis) = plt.subplots(
        3, 1, figsize=(6.4, 7.2), gridspec_kw={"height_ratios": [1.1, 1, 1.3]})
    index = range(len(steps))

    # shade the three trim phases
    for axis in (codes_axis, ones_axis):
        for phase in range(3):
            members = [i for i, (p, _) in enumerate(steps) if p == phase]
            if members:
                axis.axvspan(members[0] - 0.5, members[-1] + 0.5, color=f"0.{9 - phase}", alpha=0.5, linewidth=0)
    for phase in range(3):
        members = [i for i, (p, _) in enumerate(steps) if p == phase]
        if members:
            codes_axis.text((members[0] + members[-1]) / 2, 36, PHASES[phase], ha="center", fontsize=7)

    # trial codes of each SAR step
    for key, name, marker, colour in AMPLIFIERS:
        shifts = [threshold_steps(row[f"trim_{key}"]) for _, row in steps]
        final = int(last[f"trim_{key}"])
        codes_axis.plot(index, shifts, marker=marker, color=colour, markersize=4, linewidth=1,
                        label=f"{name}, trained code {final} ({threshold_steps(final):+d} steps)")
    codes_axis.set_ylim(-36, 42)
    codes_axis.set_ylabel("trial threshold shift\n(DAC steps)")
    codes_axis.legend(fontsize=7, loc="lower right")

    # decisions of 1 at each step
    for key, name, marker, colour in AMPLIFIERS:
        ones_axis.plot(index, [row[f"ones_{key}"] for _, row in steps], marker=marker, color=colour,
                       markersize=4, linewidth=1, label=f"{name} amplifier")
    ones_axis.axhline(32, color="grey", linewidth=0.8)
    ones_axis.set_xlabel("trim step")
    ones_axis.set_ylabel("decisions of 1\n(of 128 in a scan,\n64 in a trim step)")

    # delay sweep against both checkers
    for key, name, marker, colour in AMPLIFIERS:
        chosen = int(last[f"dly_{key}"])
        sweep_axis.plot([row[f"dly_{key}"] for row in sweep], [row[f"errors_{key}"] for row in sweep],
                        marker=marker, markersize=3, color=colour, linewidth=1,
                        label=f"{name} checker, chosen code {chosen}")
        sweep_axis.axvline(chosen, linestyle="--", linewidth=0.8, color=colour)
        if second:
            sweep_axis.plot([row[f"dly_{key}"] for row in second], [row[f"errors_{key}"] for row in second],
                            linestyle="none", marker="x", markersize=5, color=colour,
                            label=f"{name} checker, measured again")
    sweep_axis.set_xlabel("delay code, both lines")
    sweep_axis.set_ylabel("errors in 128 decisions")
    sweep_axis.legend(fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=2, frameon=False)

    figure.suptitle(f"Training on the link model ({args.label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    plt.close(figure)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
