#!/usr/bin/env python3
"""Training trace of the receive logic"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "step" not in rows[0]:
        raise SystemExit(f"{path} holds no training trace")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace", help="train_trace.csv written by tb/train.py")
    parser.add_argument("--label", required=True, help="run named in the title, for example 'lane, tt'")
    parser.add_argument("--out", default=str(ROOT / "doc" / "training_tt.png"))
    args = parser.parse_args()
    rows = read_trace(args.trace)
    print(f"plotting {len(rows)} calibration steps from {args.trace}")

    # split the trace into trims and the delay sweep
    trims = [row for row in rows if row["step"] == "measure"]
    sweep = [row for row in rows if row["step"] == "check"]
    last = rows[-1]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))

    # trim searches, one point per majority of 64
    for name, marker in (("e", "o"), ("o", "s")):
        top.plot(range(len(trims)), [int(row[f"ones_{name}"]) for row in trims], marker=marker,
                 label=f"{'even' if name == 'e' else 'odd'} amplifier")
    top.axhline(32, color="grey", linewidth=0.8)
    top.set_xlabel("trim step (extreme checks, first SAR, second SAR at the chosen codes)")
    top.set_ylabel("decisions of 1 in 64")
    top.legend(fontsize=8)

    # delay sweep against both checkers
    codes = [int(row["dly_e"]) for row in sweep]
    for name, marker in (("e", "o"), ("o", "s")):
        top_label = "even" if name == "e" else "odd"
        bottom.plot(codes, [int(row[f"errors_{name}"]) for row in sweep], marker=marker, markersize=3,
                    label=f"{top_label} checker, chosen code {last[f'dly_{name}']}")
        bottom.axvline(int(last[f"dly_{name}"]), linestyle="--", linewidth=0.8,
                       color="C0" if name == "e" else "C1")
    bottom.set_xlabel("delay code")
    bottom.set_ylabel("errors in 128 decisions")
    bottom.legend(fontsize=8)

    figure.suptitle(f"Training on the link model ({args.label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
