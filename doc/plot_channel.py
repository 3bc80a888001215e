#!/usr/bin/env python3
"""Channel loss and coil pair plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import PathPatch  # noqa: E402
from matplotlib.path import Path as DrawPath  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coil import link  # noqa: E402
from coil.ac import ac_deck, at, read_ac  # noqa: E402
from coil.chosen import ChosenError, read_chosen, spirals  # noqa: E402
from coil.optimise import netlist_from_record  # noqa: E402
from putik.spice import SpiceError, header_for, run  # noqa: E402

BAND_HZ = (0.1e9, 40e9)


def plot_loss(freqs, traces, record, path, corner):
    keep = (freqs >= BAND_HZ[0] * 0.999) & (freqs <= BAND_HZ[1] * 1.001)
    f = freqs[keep] / 1e9
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for run, label in (("data", "data pair, txc to rxc"), ("clock", "clock coil into data coil, txk to rxc")):
        axes.semilogx(f, 20 * np.log10(np.abs(traces[run][keep])), label=label)

    # mark both traces and their separation at the Nyquist frequency
    nyquist = link.NYQUIST_HZ
    data_db = 20 * np.log10(at(freqs, traces["data"], nyquist))
    clock_db = 20 * np.log10(at(freqs, traces["clock"], nyquist))
    print(f"at {nyquist / 1e9:g} GHz: data {data_db:.2f} dB, clock into data {clock_db:.2f} dB, "
          f"separation {data_db - clock_db:.1f} dB", flush=True)
    axes.axvline(nyquist / 1e9, color="grey", linestyle=":", linewidth=1)
    for value in (data_db, clock_db):
        axes.plot([nyquist / 1e9], [value], "o", color="black", markersize=3)
        axes.annotate(f"{value:.1f} dB", (nyquist / 1e9, value), textcoords="offset points", xytext=(5, 5),
                      fontsize=8)
    axes.annotate("", (nyquist / 1e9 * 0.8, clock_db), (nyquist / 1e9 * 0.8, data_db),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axes.text(nyquist / 1e9 * 0.75, (data_db + clock_db) / 2, f"{data_db - clock_db:.1f} dB",
              ha="right", va="center", fontsize=8)

    figures = record["figures"]
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("receive voltage per source volt (dB)")
    axes.set_title(f"Channel model, AC run of the coil bench deck ({corner})\n"
                   f"{link.TX_SOURCE_OHM:g} ohm source, receiver's load on both receive coils, "
                   f"k data {figures['k_data']:.3f}, k clock to data {figures['k_clock_data']:+.4f}",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def ring_path(spiral, centre_x):
    """Each turn as a square ring, outer edge and inner edge as two sub-paths."""
    vertices, codes = [], []
    for half, width in zip(spiral.half_sides_um, spiral.widths):
        for edge, turn in ((half + width / 2, 1), (half - width / 2, -1)):
            corners = [(-edge, -edge), (edge, -edge), (edge, edge), (-edge, edge)][::turn]
            vertices += [(centre_x + x, y) for x, y in corners] + [(0, 0)]
            codes += [DrawPath.MOVETO] + [DrawPath.LINETO] * 3 + [DrawPath.CLOSEPOLY]
    return DrawPath(vertices, codes)


def sizes(values):
    return ", ".join(f"{value:g}" for value in values)


def plot_pair(record, path):
    tx, rx = spirals(record)
    figure, axes = plt.subplots(figsize=(7, 4.4), dpi=100)
    gap = 40.0
    for spiral, centre, colour, name in ((tx, 0.0, "tab:orange", "transmit (logic die)"),
                                         (rx, max(tx.outer_um, rx.outer_um) + gap, "tab:blue",
                                          "receive (SRAM die)")):
        axes.add_patch(PathPatch(ring_path(spiral, centre), facecolor=colour, edgecolor="none"))
        drawn = spiral.drawn()
        label = [name,
                 f"{spiral.turns} turns, outer {drawn['outer_um']:g} um, inner {drawn['inner_um']:g} um",
                 f"widths {sizes(drawn['widths_um'])} um from the outer turn",
                 f"spaces {sizes(drawn['spacings_um'])} um",
                 f"chi_w {spiral.chi_w:+.1f}, chi_s {spiral.chi_s:+.1f}"]
        axes.text(centre, -spiral.outer_um / 2 - 12, "\n".join(label), ha="center", va="top", fontsize=8)
    span = max(tx.outer_um, rx.outer_um)
    axes.set_xlim(-span / 2 - 10, span * 1.5 + gap + 10)
    axes.set_ylim(-span / 2 - 85, span / 2 + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("Chosen coil pair as drawn on the 0.5 um grid (build/coil/chosen.json)",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the channel's loss and the chosen coil pair.")
    parser.add_argument("--chosen", default=str(ROOT / "build/coil/chosen.json"))
    parser.add_argument("--dir", default=str(ROOT / "build/coil/plot"), help="run folder for the AC run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the two plots")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    out = Path(args.out)
    try:
        record = read_chosen(args.chosen)
        folder.mkdir(parents=True, exist_ok=True)
        netlist_from_record(record, folder / "coil_channel.spice", args.chosen)
        print(f"running the AC deck at {args.corner} in {folder}", flush=True)
        run(ac_deck(header_for(args.corner), "coil_channel.spice"), folder, name="coil_ac")
        freqs, traces = read_ac(folder)
    except (ChosenError, SpiceError, OSError, ValueError) as exc:
        print(f"plot_channel: {exc}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    plot_loss(freqs, traces, record, out / "channel_loss.png", args.corner)
    plot_pair(record, out / "coil_pair.png")
    print(f"wrote {out / 'channel_loss.png'} and {out / 'coil_pair.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
