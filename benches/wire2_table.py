#!/usr/bin/env python3
"""Doubled wire load tables"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BEGIN = "<!-- wire2 table -->"
END = "<!-- end wire2 table -->"

LANE_FIGURES = ["errors", "bits", "pulse_min_mv", "margin_even_mv", "margin_odd_mv", "model_margin_even_mv",
                "model_margin_odd_mv", "margin_error_pct", "energy_pj_per_bit", "code_trim_e", "code_trim_o",
                "code_dly_e", "code_dly_o", "room_dly_e", "room_dly_o", "offset_trimmed_even_mv",
                "offset_trimmed_odd_mv", "aperture_centroid_ps", "cpu_blocks_s", "cpu_train_s", "cpu_lane_s",
                "cpu_s"]
DELAY_FIGURES = ["delay_step_max_ps", "delay_step_min_ps", "delay_range_ps", "delay_delay_min_ps", "cpu_delay_s"]

# Run 11 at normal wire loads, from the lane's record and the README. Its delay figures were kept
# only at tt and as the worst corner, so the other corners carry none.
RUN11 = {
    "tt": dict(errors=0, bits=158, pulse_min_mv=142.2, margin_even_mv=151.1, margin_odd_mv=140.7,
               model_margin_even_mv=152.6, model_margin_odd_mv=148.1, margin_error_pct=5.2,
               energy_pj_per_bit=0.399, code_trim_e=3, code_trim_o=4, code_dly_e=24, code_dly_o=27,
               delay_step_max_ps=4.73, delay_step_min_ps=1.68, delay_range_ps=216.0),
    "ss_cold": dict(errors=0, bits=157, pulse_min_mv=107.3, margin_even_mv=98.8, margin_odd_mv=103.1,
                    model_margin_even_mv=113.1, model_margin_odd_mv=117.6, margin_error_pct=14.5,
                    energy_pj_per_bit=0.345, code_trim_e=9, code_trim_o=32, code_dly_e=36, code_dly_o=40),
    "ss_hot": dict(errors=0, bits=137, pulse_min_mv=86.4, margin_even_mv=88.6, margin_odd_mv=86.0,
                   model_margin_even_mv=102.2, model_margin_odd_mv=101.5, margin_error_pct=18.0,
                   energy_pj_per_bit=0.334, code_trim_e=11, code_trim_o=33, code_dly_e=29, code_dly_o=33,
                   delay_step_max_ps=5.50),
    "ff_cold": dict(errors=0, bits=158, pulse_min_mv=177.5, margin_even_mv=174.9, margin_odd_mv=174.4,
                    model_margin_even_mv=173.9, model_margin_odd_mv=175.6, margin_error_pct=0.7,
                    energy_pj_per_bit=0.471, code_trim_e=6, code_trim_o=1, code_dly_e=41, code_dly_o=43,
                    delay_step_min_ps=0.93, delay_range_ps=199.3),
    "ff_hot": dict(errors=0, bits=158, pulse_min_mv=135.7, margin_even_mv=165.7, margin_odd_mv=138.5,
                   model_margin_even_mv=168.1, model_margin_odd_mv=164.5, margin_error_pct=18.8,
                   energy_pj_per_bit=0.472, code_trim_e=6, code_trim_o=1, code_dly_e=35, code_dly_o=36),
}


# corners of run 11's worst delay figures, which hold over all five corners
RUN11_WORST_AT = {"Largest delay step (ps)": "ss_hot", "Smallest delay step (ps)": "ff_cold",
                  "Delay range (ps)": "ff_cold"}


def figure(key):
    return lambda figures: figures.get(key)


def lowest(*keys):
    return lambda figures: min(figures[k] for k in keys) if all(k in figures for k in keys) else None


def largest_size(*keys):
    return lambda figures: max(abs(figures[k]) for k in keys) if all(k in figures for k in keys) else None


def room(figures):
    if "code_dly_e" not in figures or "code_dly_o" not in figures:
        return None
    return min(min(figures[k], 63 - figures[k]) for k in ("code_dly_e", "code_dly_o"))


# label, limit, value of one corner, test on the worst value, worst end, corners that count, digits
ROWS = [
    ("PRBS7 errors", "0", figure("errors"), lambda v: v == 0, max, None, 0),
    ("PRBS7 bits compared", "127 or more", figure("bits"), lambda v: v >= 127, min, None, 0),
    ("Pulse at the sampling instant (mV)", "50 or more", figure("pulse_min_mv"), lambda v: v >= 50, min, None, 1),
    ("Sampling margin, both amplifiers (mV)", "", lowest("margin_even_mv", "margin_odd_mv"), None, min, None, 1),
    ("Model against transistors on margin (%)", "20 or less", figure("margin_error_pct"), lambda v: v <= 20, max,
     None, 1),
    ("Offset at the trained trim code (mV)", "", largest_size("offset_trimmed_even_mv", "offset_trimmed_odd_mv"),
     None, max, None, 2),
    ("Delay codes to the line's nearer end", "", room, None, min, None, 0),
    ("Energy per bit, typical (pJ)", "1.2 or less", figure("energy_pj_per_bit"), lambda v: v <= 1.2, max, {"tt"},
     3),
    ("Largest delay step (ps)", "8 or less", figure("delay_step_max_ps"), lambda v: v <= 8, max, None, 2),
    ("Smallest delay step (ps)", "0 or more", figure("delay_step_min_ps"), lambda v: v >= 0, min, None, 2),
    ("Delay range (ps)", "130 or more", figure("delay_range_ps"), lambda v: v >= 130, min, None, 1),
]


class TableError(RuntimeError):
    """Lane output that cannot be read."""


def parse(text):
    """Figures, the failure reason (or None) and the exit status of one lane output."""
    figures, reasons, status = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        exited = re.fullmatch(r"lane exit status (\d+)", line)
        if exited:
            if status is not None:
                raise TableError(f"line {number}: a second exit status")
            status = int(exited.group(1))
            continue
        hit = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line)
        if hit:
            key, value = hit.groups()
            if key in figures:
                raise TableError(f"line {number}: {key} given twice")
            try:
                figures[key] = float(value)
            except ValueError:
                raise TableError(f"line {number}: {key} is not a number ({value!r})") from None
            if not math.isfinite(figures[key]):
                raise TableError(f"line {number}: {key} is not finite")
            continue
        if line.startswith("lane bench failed:"):
            reasons.append(line.split(":", 1)[1].strip())
        elif re.match(r"\w+(Error|Exception)\b", line):
            reasons.append(line)
    return figures, reasons, status


def outcome(text):
    """One corner's figures and its failure reason, None when the lane ran through."""
    figures, reasons, status = parse(text)
    if reasons:
        return figures, reasons[-1]
    if status is None:
        return figures, "the output ends without an exit status"
    if status != 0:
        return figures, f"the lane exited with status {status}"
    missing = [key for key in LANE_FIGURES + DELAY_FIGURES if key not in figures]
    if missing:
        return figures, "no figure " + ", ".join(missing)
    return figures, None


# formatting

def number(value, digits=1):
    if value is None:
        return ""
    if digits == 0:
        return f"{value:,.0f}"
    return f"{value:.{digits}f}"


def pair(figures, first, second, digits=1):
    a, b = figures.get(first), figures.get(second)
    if a is None and b is None:
        return ""
    return f"{number(a, digits)} / {number(b, digits)}"


def both(reference, doubled, key, digits=1):
    """Run 11's figure, then the doubled loads' figure."""
    a, b = reference.get(key), doubled.get(key)
    if a is None:
        return number(b, digits)
    return f"{number(a, digits)} → {number(b, digits)}"


def link_table(results):
    lines = ["| Corner | Outcome | errors / bits | Pulse (mV) | Margin even (mV) | Margin odd (mV) | "
             "Model margin even / odd (mV) | Model error (%) | Energy (pJ/bit) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, (figures, reason) in results.items():
        reference = RUN11[corner]
        state = "exited 0" if reason is None else f"failed: {reason}"
        errors = pair(figures, "errors", "bits", 0)
        lines.append(f"| {corner} | {state} | {errors} | {both(reference, figures, 'pulse_min_mv')} | "
                     f"{both(reference, figures, 'margin_even_mv')} | {both(reference, figures, 'margin_odd_mv')} | "
                     f"{pair(figures, 'model_margin_even_mv', 'model_margin_odd_mv')} | "
                     f"{both(reference, figures, 'margin_error_pct')} | "
                     f"{both(reference, figures, 'energy_pj_per_bit', 3)} |")
    return lines


def code_table(results):
    lines = ["| Corner | Trim even / odd | Delay even / odd | Room even / odd | Offset at trim even / odd (mV) | "
             "Largest step (ps) | Smallest step (ps) | Range (ps) | Delay at code 0 (ps) | "
             "CPU s (blocks, train, lane, delay) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, (figures, _) in results.items():
        reference = RUN11[corner]
        run11_room = {side: min(reference[f"code_dly_{side}"], 63 - reference[f"code_dly_{side}"]) for side in "eo"}
        trims = " → ".join(pair(source, "code_trim_e", "code_trim_o", 0) for source in (reference, figures))
        delays = " → ".join(pair(source, "code_dly_e", "code_dly_o", 0) for source in (reference, figures))
        parts = [figures.get(key) for key in ("cpu_blocks_s", "cpu_train_s", "cpu_lane_s", "cpu_delay_s")]
        cpu = ", ".join(number(value, 0) for value in parts) if any(v is not None for v in parts) else ""
        rooms = f"{pair(run11_room, 'e', 'o', 0)} → {pair(figures, 'room_dly_e', 'room_dly_o', 0)}"
        lines.append(f"| {corner} | {trims} | {delays} | {rooms} | "
                     f"{pair(figures, 'offset_trimmed_even_mv', 'offset_trimmed_odd_mv', 2)} | "
                     f"{both(reference, figures, 'delay_step_max_ps', 2)} | "
                     f"{both(reference, figures, 'delay_step_min_ps', 2)} | "
                     f"{both(reference, figures, 'delay_range_ps')} | "
                     f"{number(figures.get('delay_delay_min_ps'))} | {cpu} |")
    return lines


def worst(values, pick):
    if not values:
        return None, None
    corner = pick(values, key=values.get)
    return values[corner], corner


def worst_table(results):
    """Each row's worst over the corners whose lane ran through, against run 11 over the same corners."""
    good = {corner: figures for corner, (figures, reason) in results.items() if reason is None}
    lines = ["| Row | Limit | Run 11 | Doubled loads | Corner | Met |", "|---|---|---|---|---|---|"]
    for label, limit, value, test, pick, only, digits in ROWS:
        counted = [corner for corner in good if only is None or corner in only]
        known = {c: value(RUN11[c]) for c in counted if value(RUN11[c]) is not None}
        before, _ = worst(known, pick)
        if len(known) < len(counted) and RUN11_WORST_AT.get(label) not in known:
            before = None
        after, corner = worst({c: value(good[c]) for c in counted if value(good[c]) is not None}, pick)
        if after is None:
            met = "no"
        else:
            met = "" if test is None else ("yes" if test(after) else "no")
        lines.append(f"| {label} | {limit} | {number(before, digits)} | "
                     f"{number(after, digits) if after is not None else 'no corner ran through'} | "
                     f"{corner or ''} | {met} |")
    failed = [corner for corner, (_, reason) in results.items() if reason is not None]
    if failed:
        lines.append(f"| Corners whose lane failed | none | | {', '.join(failed)} | | no |")
    return lines


def tables(results):
    return "\n".join(["Each cell with an arrow gives run 11's figure at normal loads, then the figure at "
                      "doubled loads. Where run 11 kept no figure for the corner, the cell holds the doubled "
                      "loads' figure alone.", "", *link_table(results), "", *code_table(results), "",
                      *worst_table(results)]) + "\n"


def read_results(folder, corners):
    results = {}
    for corner in corners:
        if corner not in RUN11:
            raise TableError(f"unknown corner {corner}")
        path = Path(folder) / f"{corner}.txt"
        if not path.is_file():
            raise TableError(f"no lane output {path}")
        results[corner] = outcome(path.read_text())
        print(f"# wire2_table: {corner} {'ran through' if results[corner][1] is None else 'failed'}",
              file=sys.stderr)
    return results


def update(document, text):
    """Replace the generated block of a record between its two markers."""
    page = Path(document).read_text()
    head, begin, rest = page.partition(BEGIN)
    _, end, tail = rest.partition(END)
    if not begin or not end:
        raise TableError(f"{document} lacks the markers {BEGIN} and {END}")
    Path(document).write_text(f"{head}{BEGIN}\n{text}{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder of CORNER.txt lane outputs")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--update", help="record whose generated block is replaced")
    args = parser.parse_args(argv)
    try:
        text = tables(read_results(args.folder, args.corners))
        if args.update:
            update(args.update, text)
            print(f"# wire2_table: wrote the tables into {args.update}", file=sys.stderr)
        else:
            print(text, end="")
    except (TableError, OSError) as exc:
        print(f"wire2_table failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
