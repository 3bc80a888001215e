#!/usr/bin/env python3
"""Eye at the amplifier input from a lane run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from putik import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="lane run folder holding prbs.txt (build/lane/CORNER)")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--centroid-ps", type=float, required=True, help="aperture centroid the run printed")
    parser.add_argument("--label", required=True, help="run named in the title, for example 'lane, tt'")
    parser.add_argument("--out", default=str(ROOT / "doc" / "eye_tt.png"))
    args = parser.parse_args()

    # waveforms and sampling instants of the PRBS run
    time, waves = spice.read_table(Path(args.run) / "prbs.txt")
    vdiff = (waves["v(rxc_p)"] - waves["v(rxc_n)"]) * 1e3
    instants, owners = lane.sampling_instants(time, waves, args.vdd, lane.SETTLE, args.centroid_ps * 1e-12)
    print(f"plotting {len(instants)} sampling instants from {args.run}")

    # fold on two UI, the even amplifier's instant at zero
    reference = instants[owners == "even"][0]
    keep = time > lane.SETTLE
    phase = ((time[keep] - reference + lane.UI) % (2 * lane.UI) - lane.UI) * 1e12
    cut = np.r_[False, np.diff(phase) < 0]
    trace = np.where(cut, np.nan, vdiff[keep])
    odd = np.median(wrap(instants[owners == "odd"] - reference)) * 1e12

    # draw
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(phase, trace, linewidth=0.4, color="tab:blue")
    axis.axvline(0.0, color="tab:red", linewidth=1, label="even sampling instant")
    axis.axvline(odd, color="tab:green", linewidth=1, label="odd sampling instant")
    axis.set_xlabel("time from the even amplifier's instant (ps)")
    axis.set_ylabel("v(inp) - v(inn) (mV)")
    axis.set_title(f"Amplifier input, schematic, {args.label}", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


def wrap(offset):
    return (offset + lane.UI) % (2 * lane.UI) - lane.UI


if __name__ == "__main__":
    main()
