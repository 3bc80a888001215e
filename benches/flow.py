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
PLACE_REPORT = "3_detailed_place.rpt"
PLACE_RESULT = "3_place.odb"
WORST_LINE = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)$")
PERIOD_LINE = re.compile(r"^(\S+) period_min = (\S+) fmax = (\S+)$")
CORNER_LINE = re.compile(r"^Corner: (\w+)$")
PATH_SLACK_LINE = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")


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


def report_sections(path):
    """The titled sections of one of the flow's stage reports, each as its list of lines."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    sections = {}
    for chunk in re.split(r"^=+$", path.read_text(), flags=re.MULTILINE)[1:]:
        lines = [line.strip() for line in chunk.splitlines()]
        while lines and not lines[0]:
            lines.pop(0)
        if len(lines) < 2 or not re.fullmatch(r"-+", lines[1]):
            raise FlowError(f"{path}: section without a title {lines[:1]}")
        title = lines[0].partition(" report_")[2] or lines[0]
        if title in sections:
            raise FlowError(f"{path}: section {title!r} given twice")
        sections[title] = lines[2:]
    return sections


def section(sections, title, path):
    """One section of a stage report, which must be there."""
    if title not in sections:
        raise FlowError(f"{path}: no section {title!r}")
    return sections[title]


def check_picoseconds(lines, path):
    """The report's times must be in ps: each clock's shortest period times its fmax in MHz is 10^6."""
    products = []
    for line in filter(None, lines):
        found = PERIOD_LINE.match(line)
        if not found:
            raise FlowError(f"{path}: unparsed clock period line {line!r}")
        try:
            period, fmax = float(found.group(2)), float(found.group(3))
        except ValueError as error:
            raise FlowError(f"{path}: {error}") from error
        if period > 0 and fmax > 0:
            products.append(period * fmax)
    if not products:
        raise FlowError(f"{path}: no clock period to check the time unit on")
    if any(abs(product / 1e6 - 1) > 0.01 for product in products):
        raise FlowError(f"{path}: clock periods are not in ps")


def setup_paths(lines, path):
    """Slack and library of each worst setup path that the report lists."""
    paths = []
    corner = None
    for line in lines:
        if line.startswith("Startpoint:"):
            if corner is not None:
                raise FlowError(f"{path}: path without a slack")
            corner = ""
        elif found := CORNER_LINE.match(line):
            if corner != "":
                raise FlowError(f"{path}: library line outside a path")
            corner = found.group(1)
        elif found := PATH_SLACK_LINE.match(line):
            if not corner:
                raise FlowError(f"{path}: slack of a path without a library")
            paths.append((float(found.group(1)), corner))
            corner = None
    if corner is not None:
        raise FlowError(f"{path}: path without a slack")
    if not paths:
        raise FlowError(f"{path}: no setup path")
    return paths


def placement_slack(path):
    """Worst setup slack after placement over both libraries, in ns, and the library of that path."""
    sections = report_sections(path)
    check_picoseconds(section(sections, "clock_min_period", path), path)
    worst_lines = [line for line in section(sections, "worst_slack", path) if line]
    found = WORST_LINE.match(worst_lines[0]) if len(worst_lines) == 1 else None
    if not found:
        raise FlowError(f"{path}: unparsed worst slack {worst_lines!r}")
    worst = float(found.group(1))

    # the worst listed path must carry the same slack
    slack, corner = min(setup_paths(section(sections, "checks -path_delay max", path), path))
    if abs(slack - worst) > 0.006:
        raise FlowError(f"{path}: worst slack {worst} ps against {slack} ps on the worst listed path")
    return worst * UNIT_NS["ps"], corner


def placement_figures(work, block):
    """Setup slack of one block's flow run that stopped after placement."""
    base = Path(work) / block
    result = base / "results" / "asap7" / block / "base" / PLACE_RESULT
    if not result.is_file():
        raise FlowError(f"{block} did not reach the end of placement, no {result}")
    return placement_slack(base / "reports" / "asap7" / block / "base" / PLACE_REPORT)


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


def run_flow(work, blocks, target="all"):
    """Each block through the stock flow, side by side."""
    environment = dict(os.environ, FLOW_WORK=str(work), FLOW_TARGET=target)
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), *blocks], env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {result.returncode}")


def check_placement(work, blocks, start):
    """Fail on a block whose setup slack after placement is negative or cannot be read."""
    try:
        log(f"stock flow of {' and '.join(blocks)} to the end of placement into {work}")
        run_flow(work, blocks, target="place")
        slack = {block: placement_figures(work, block) for block in blocks}
    except FlowError as error:
        print(f"flow check failed: {error}", flush=True)
        return 1

    for block, (value, corner) in slack.items():
        log(f"{block} after placement: worst setup slack {value * 1e3:.2f} ps, on a path at the {corner} library")
        report({"place_setup_slack_ns": value}, prefix=block.removeprefix("putik_") + "_")
    report({"cpu_s": round(cpu_seconds(), 1), "wall_s": round(clock.time() - start, 1)})
    missed = [f"{block} setup slack {value:.5f} ns after placement" for block, (value, _) in slack.items() if value < 0]
    if missed:
        print(f"flow check failed: {', '.join(missed)}", flush=True)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--read-only", action="store_true", help="read an earlier run's reports")
    parser.add_argument("--blocks", nargs="+", choices=BLOCKS, default=BLOCKS, help="blocks to take through the flow")
    parser.add_argument("--strict", action="store_true", help="exit non-zero when a slack or violation row is missed")
    parser.add_argument("--placement", action="store_true",
                        help="stop after placement and fail on a negative setup slack there")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()
    work = folder / "flow"
    start = clock.time()
    if args.placement:
        if args.read_only:
            parser.error("--placement runs the flow")
        return check_placement(work, args.blocks, start)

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
