#!/usr/bin/env python3
"""putik flow bench"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["putik_tx", "putik_rx"]
CORNERS = ["slow", "fast"]
CHECKS = ["setup", "hold"]
SLACK_LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+(-?\d+(?:\.\d+)?)\s+(ps|ns)$")
UNIT_NS = {"ps": 1e-3, "ns": 1.0}


class FlowError(Exception):
    pass


def log(message):
    print(f"# flow: {message}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + clock.process_time()


def report(figures, prefix=""):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.6g}" if isinstance(value, float) else f"{prefix}{key} = {value}", flush=True)


def corner_slack(path):
    """Worst setup and hold slack at each library corner, in ns, from the flow's corner report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no corner slack report {path}")
    slack = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = SLACK_LINE.match(line.strip())
        if not found:
            raise FlowError(f"{path}: unparsed line {line!r}")
        corner, check, value, unit = found.groups()
        if (corner, check) in slack:
            raise FlowError(f"{path}: {corner} {check} given twice")
        slack[corner, check] = float(value) * UNIT_NS[unit]
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def metric(path, key):
    """One figure of a stage's metrics file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error
    if key not in data:
        raise FlowError(f"{path}: no {key}")
    return data[key]


def route_violations(logs):
    """Violations left after detailed routing, from the router's metrics and its own log."""
    count = metric(Path(logs) / "5_2_route.json", "detailedroute__route__drc_errors")
    log_path = Path(logs) / "5_2_route.log"
    if not log_path.is_file():
        raise FlowError(f"no router log {log_path}")
    counts = re.findall(r"Number of violations = (\d+)\.", log_path.read_text())
    if not counts:
        raise FlowError(f"{log_path}: no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"{log_path}: last count {counts[-1]} against {count} in the metrics")
    return int(count)


def block_figures(work, block):
    """The slack at both corners, the violations, cells and area of one block's flow run."""
    base = Path(work) / block
    reports = base / "reports" / "asap7" / block / "base"
    logs = base / "logs" / "asap7" / block / "base"
    slack = corner_slack(reports / "6_corner_slack.rpt")
    figures = {f"{check}_slack_{corner}_ns": slack[corner, check] for corner in CORNERS for check in CHECKS}
    figures["route_violations"] = route_violations(logs)
    figures["cells"] = int(metric(logs / "6_report.json", "finish__design__instance__count__stdcell"))
    figures["area_um2"] = float(metric(logs / "6_report.json", "finish__design__instance__area__stdcell"))
    return figures


def worst(per_block):
    """Least slack and most violations over the blocks."""
    keys = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS]
    figures = {key: min(block[key] for block in per_block.values()) for key in keys}
    figures["route_violations"] = sum(block["route_violations"] for block in per_block.values())
    return figures


def misses(figures):
    """Rows that the figures miss: any negative slack, any violation left."""
    keys = sorted(f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS)
    missed = [f"{key} {figures[key]:.5f} ns" for key in keys if figures[key] < 0]
    if figures["route_violations"] > 0:
        missed.append(f"route_violations {figures['route_violations']}")
    return missed


def run_flow(work, blocks):
    """Each block through the stock flow, side by side."""
    environment = dict(os.environ, FLOW_WORK=str(work))
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), *blocks], env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--read-only", action="store_true", help="read an earlier run's reports")
    parser.add_argument("--blocks", nargs="+", choices=BLOCKS, default=BLOCKS, help="blocks to take through the flow")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when a slack or violation row is missed")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()
    work = folder / "flow"
    start = clock.time()

    try:
        if not args.read_only:
            log(f"stock flow of {' and '.join(args.blocks)} into {work}")
            run_flow(work, args.blocks)
        per_block = {block: block_figures(work, block) for block in args.blocks}
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    for block, figures in per_block.items():
        report(figures, prefix=block.removeprefix("putik_") + "_")
    report(worst(per_block))
    report({"cpu_s": round(cpu_seconds(), 1), "wall_s": round(clock.time() - start, 1)})
    missed = misses(worst(per_block))
    if args.strict and missed:
        print(f"flow check failed: {', '.join(missed)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
