#!/usr/bin/env python3
"""putik replica ring bench"""

import argparse
import re
import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from putik import measure, spice  # noqa: E402
from putik.decks import bench_inputs  # noqa: E402

CELLS = ["ring_osc"]
CONSTRAINTS = ROOT / "flow" / "putik_rx.sdc"
CLOCK = "ring_ck"
# The code-0 run stopped at the end of its 6.7 ns record with a time step too small at ff_cold,
# and ran to the end with the record 13.7 ps longer.
TAIL = 13.7e-12
# At ff_cold the ring's period reads 246.0 ps at the block runs' 2 ps step limit, 240.9 ps at
# 1 ps, 238.5 ps at 0.5 ps and 237.7 ps at 0.25 ps, so the bench steps at 0.5 ps.
STEP = "0.5p"


def log(message):
    print(f"# ring: {message}", flush=True)


def constraint_period(text, clock_name=CLOCK):
    """The period in ps that an SDC file gives one clock, from its single create_clock."""
    found = re.findall(rf"^\s*create_clock\b[^\n]*-name\s+{re.escape(clock_name)}\b[^\n]*", text, re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"the constraints define {clock_name} {len(found)} times, not once")
    period = re.search(r"-period\s+([0-9]+(?:\.[0-9]+)?)(?=\s|$)", found[0])
    if not period or float(period.group(1)) <= 0:
        raise measure.MeasureError(f"no positive period for {clock_name} in: {found[0].strip()}")
    return float(period.group(1))


def main():
    from benches.drift import ring_periods, ring_rises
    from model.blocks import with_wire

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cells", default=str(ROOT / "build" / "cells"), help="cell netlists outside signoff")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    args = parser.parse_args()
    corner, header, cells, _, folder = bench_inputs(args, CELLS, "ring")
    header = with_wire(header, None)
    log(f"corner {corner['name']}, run folder {folder}")

    # the ring at code 0, its fastest
    constraint = constraint_period(CONSTRAINTS.read_text())
    period = ring_periods(ring_rises(header, cells, corner["vdd"], folder, [0], TAIL, STEP), [0])[0] * 1e12
    log(f"ring period {period:.1f} ps at code 0, {CLOCK} timed at {constraint:g} ps")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"ring_period_code0_ps": period, "ring_ck_period_ps": constraint,
               "ring_period_margin_ps": period - constraint,
               "cpu_s": usage.ru_utime + usage.ru_stime + clock.process_time()}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError, KeyError) as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
