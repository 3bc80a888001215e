"""Electrical summary of one coil"""

import argparse
import sys

from coil import link
from coil.geometry import GeometryError, Spiral
from coil.solver import Stack, build_channel


def describe(spiral, stack=Stack()):
    channel = build_channel([("rxc", spiral, (0.0, 0.0), 0.0)], stack)
    fsr = link.self_resonance(channel, "rxc", 1.0, 1.0)
    return dict(
        inner_um=spiral.inner_um,
        fill_factor=spiral.fill_factor,
        l_nh=channel.dc_inductance("rxc") * 1e9,
        l_internal_nh=channel.internal_inductance("rxc") * 1e9,
        r_dc_ohm=channel.dc_resistance("rxc"),
        fsr_with_load_ghz=fsr / 1e9 if fsr else 0.0,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Inductance, resistance and self-resonance of one square spiral.")
    parser.add_argument("--outer", type=float, required=True, help="outer size, um")
    parser.add_argument("--turns", type=int, required=True)
    parser.add_argument("--width", type=float, required=True, help="mean track width, um")
    parser.add_argument("--spacing", type=float, required=True, help="mean spacing, um")
    parser.add_argument("--chi-w", type=float, default=0.0, help="width graduation")
    parser.add_argument("--chi-s", type=float, default=0.0, help="spacing graduation")
    args = parser.parse_args(argv)
    try:
        spiral = Spiral(args.outer, args.turns, args.width, args.spacing, args.chi_w, args.chi_s)
    except GeometryError as exc:
        print(f"coil.describe: {exc}", file=sys.stderr)
        return 2
    print("widths_um = " + " ".join(f"{w:g}" for w in spiral.widths))
    print("spacings_um = " + " ".join(f"{s:g}" for s in spiral.spacings))
    for key, value in describe(spiral).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
