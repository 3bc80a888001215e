#!/usr/bin/env python3
"""Layout plot of the logic blocks"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

# the stock flow's own picture of the routed block
PICTURE = "final_routing.webp.png"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="the flow's work folder, for example a flow bench run's flow/")
    parser.add_argument("--run", required=True, help="the run that made the layouts, named on the plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "layout.png"))
    args = parser.parse_args()
    work = Path(args.work)

    figure, axes = plt.subplots(1, len(flow.BLOCKS), figsize=(8.0, 4.6), dpi=90)
    for axis, block in zip(axes, flow.BLOCKS):
        picture = work / block / "reports" / "asap7" / block / "base" / PICTURE
        if not picture.is_file():
            sys.exit(f"plot_layout: no {picture}")
        figures = flow.block_figures(work, block)
        axis.imshow(image.imread(picture))
        axis.set_axis_off()
        axis.set_title(f"{block}: {figures['cells']} cells, {figures['area_um2']:.0f} um2 of cells\n"
                       f"setup slack {figures['setup_slack_slow_ns'] * 1e3:.0f} ps slow, "
                       f"hold {figures['hold_slack_fast_ns'] * 1e3:.0f} ps fast", fontsize=8)
        print(f"{block}: {picture}", flush=True)

    figure.suptitle(f"Routed logic from the stock flow, each block scaled to fit ({args.run})", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    figure.savefig(args.out)

    # keep the committed picture small
    with Image.open(args.out) as picture:
        picture.convert("RGB").quantize(colors=64).save(args.out, optimize=True)
    print(f"wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
