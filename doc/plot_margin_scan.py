#!/usr/bin/env python3
"""Sampling margin against delay code"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.link import Codes, LinkModel  # noqa: E402
from model.params import AMPLIFIERS, CODES  # noqa: E402
from doc.plot_bathtub import RunError, read_run  # noqa: E402

# the model bench draws its long run's bits from this seed, so the trained code's point
# equals the margin that the bench prints
RUN_SEED = 1
BITS = 1_000_000


def margin_scan(link, codes, bits):
    """Each amplifier's noiseless margin over bits at every delay code, both lines on the same
    code and the trims held at their trained codes."""
    scan = {name: np.empty(CODES) for name in AMPLIFIERS}
    for code in range(CODES):
        margins = link.margins(bits, Codes(codes.trim_e, codes.trim_o, code, code))
        for name in AMPLIFIERS:
            scan[name][code] = margins[name]
    return scan


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot each amplifier's sampling margin against its delay code.")
    parser.add_argument("params", nargs="+", help="params.json of each model bench run (RUN/blocks/params.json)")
    parser.add_argument("--label", required=True, help="runs named in the title")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--out", default=str(ROOT / "doc" / "margin_scan.png"))
    args = parser.parse_args(argv)

    try:
        runs = [read_run(path) for path in args.params]
    except RunError as exc:
        print(f"plot_margin_scan: {exc}", file=sys.stderr)
        return 1
    bits = np.random.default_rng(RUN_SEED).integers(0, 2, args.bits)

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    colours = ["tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange"]
    for index, (params, codes) in enumerate(runs):
        corner = params["corner"]
        print(f"{corner}: scanning 64 delay codes over {args.bits} bits", flush=True)
        scan = margin_scan(LinkModel(params, noise_mv=0.0), codes, bits)
        colour = colours[index % len(colours)]

        # one curve an amplifier, its trained code marked
        for name, style, marker in zip(AMPLIFIERS, ("-", "--"), ("o", "s")):
            trained = codes.dly_e if name == "even" else codes.dly_o
            margin = scan[name] * 1e3
            open_codes = np.flatnonzero(margin > 0)
            print(f"{corner} {name}: {margin[trained]:.1f} mV at trained code {trained}, "
                  f"largest {margin.max():.1f} mV at code {int(np.argmax(margin))}, "
                  f"{open_codes.size} codes open", flush=True)
            axis.plot(np.arange(CODES), margin, style, color=colour, linewidth=1.1,
                      label=f"{corner} {name}, trained code {trained}")
            axis.plot([trained], [margin[trained]], marker, color=colour, markersize=6,
                      markerfacecolor="white")

    # draw
    axis.axhline(0.0, color="grey", linewidth=0.8)
    axis.set_xlim(0, CODES - 1)
    axis.set_xlabel("delay code, both lines")
    axis.set_ylabel("sampling margin (mV)")
    axis.set_title(f"Model sampling margin against delay code, trims at their trained codes\n({args.label})",
                   fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90, bbox_inches="tight")
    plt.close(figure)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
