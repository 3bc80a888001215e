#!/usr/bin/env python3
"""Crossed corners runner and summary"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import delay_post  # noqa: E402
from putik import spice  # noqa: E402

CROSSINGS = ("ff_low_hot", "ss_high_cold", "ss_cold_rc_fast", "ss_hot_rc_fast", "ff_cold_rc_slow",
             "ff_hot_rc_slow", "tt_r_high_c_low", "ss_cold_r_high_c_low", "ff_hot_r_high_c_low")
BENCHES = ("coil", "tx", "delay", "sa_offset", "aperture", "r1_gate", "model", "clock_path")
OFFSET_CELLS = ("sa_strongarm", "trim_dac6", "sr_latch")
BIT_RATE = 8e9
# Windows before this time belong to the reset and the first word.
TX_SETTLED = 1.3e-9
TX_WAVES = ("v(ck4_in)", "v(win)", "v(dout)")

# Judged rows of each bench as (figure, kind, bound, label). A label that starts with limit names a
# sign-off row, target a block target from the project's records, stretch a row that gates nothing.
ROWS = {
    "coil": [("rx_fsr_ghz", "min", 20, "limit coil_self_resonance")],
    "tx": [("open_margin_ps", "min", 0, "target window opens after dout settles"),
           ("close_margin_ps", "min", 0, "target window closes before dout moves"),
           ("data_pj_per_bit", "max", 0.25, "target data bridge budget"),
           ("clock_pj_per_bit", "max", 0.35, "target clock bridge budget"),
           ("serialiser_pj_per_bit", "max", 0.12, "target serialiser budget")],
    "delay": [("step_max_ps", "max", 8, "limit delay_step"),
              ("step_min_ps", "min", 0, "limit delay_monotonic"),
              ("range_ps", "min", 130, "limit delay_range"),
              ("step_max_ps", "max", 6, "target largest step"),
              ("range_ps", "min", 185, "target range")],
    "sa_offset": [("trimmed_max_mv", "max", 12, "limit sa_offset_trimmed"),
                  ("samples", "min", 24, "limit sa_samples"),
                  ("dac_step_mv", "max", 2, "target trim DAC step"),
                  ("dac_range_mv", "min", 60, "target trim DAC range")],
    "aperture": [("resolve_ps", "max", 35, "target model resolve time")],
    "r1_gate": [("ck2_edges_min", "equal", 8, "target fewest ck2_rx edges"),
                ("ck2_edges_max", "equal", 8, "target most ck2_rx edges"),
                ("runt_pulses", "equal", 0, "target runt pulses"),
                ("gate_segments_ok", "equal", 8, "target gate segments"),
                ("word_errors", "equal", 0, "target word errors")],
    "model": [("errors", "max", 0, "limit model_errors"),
              ("bits", "min", 1_000_000, "limit model_bits"),
              ("ber_log10", "max", -12, "stretch ber_estimate")],
    "clock_path": [("edges_per_lobe_ok", "equal", 1, "target one edge per lobe"),
                   ("lobe_margin_mv", "min", 0, "target lobe margin"),
                   ("hold_margin_mv", "min", 0, "target hold margin")],
}

# Figures shown in the table beside the judged ones
SHOWN = {
    "coil": ["rx_fsr_ghz", "eta_gain_pct", "s21_db_4g"],
    "tx": ["win_open_ps", "win_width_ps", "win_spacing_ps", "open_margin_ps", "close_margin_ps",
           "vrx_max_mv", "vrx_min_mv", "data_pj_per_bit", "clock_pj_per_bit"],
    "delay": ["step_max_ps", "step_min_ps", "range_ps", "delay_min_ps"],
    "sa_offset": ["raw_max_mv", "trimmed_max_mv", "dac_step_mv", "dac_range_mv"],
    "aperture": ["aperture_centroid_ps", "aperture_width_ps", "resolve_ps"],
    "r1_gate": ["ck2_edges_min", "ck2_edges_max", "ck2_spacing_error_ps", "runt_pulses", "word_errors"],
    "model": ["errors", "bits", "ber_log10", "margin_even_mv", "margin_odd_mv", "code_trim_e", "code_trim_o",
              "code_dly_e", "code_dly_o"],
    "clock_path": ["threshold_upper_mv", "threshold_lower_mv", "lobe_min_mv", "lobe_margin_mv",
                   "hold_margin_mv", "edges_per_lobe_ok", "amp_delay_ps"],
}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CrossingError(RuntimeError):
    """A bench log or a run that gives no trustworthy figure."""


def log(message):
    print(f"crossings: {message}", flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# transmit path deck

def tx_deck(corner):
    """benches/tx.sp with the corner's header in place of its typical one, and its waveforms written."""
    lines = (ROOT / "benches" / "tx.sp").read_text().splitlines()
    out = []
    swapped = False
    for line in lines:
        if re.match(r"^\.include\s+\S*7nm_TT\.pm", line):
            out.append(spice.header_for(corner).rstrip())
            swapped = True
        elif line.startswith(".temp") or re.match(r"^\.param\s+vdd=", line) or "Set the typical corner" in line:
            continue
        elif re.match(r"^\.include\s+build/", line):
            out.append(f".include {ROOT / line.split()[1]}")
        elif line.strip().startswith("pre_osdi"):
            continue
        elif line.strip() == ".endc":
            out += ["set wr_singlescale", "set wr_vecnames", f"wrdata tx_waves.txt {' '.join(TX_WAVES)}", line]
        else:
            out.append(line)
    if not swapped:
        raise CrossingError("benches/tx.sp has no typical model include to swap")
    return "\n".join(out) + "\n"


def window_margins(time, ck4_in, win, dout, vdd):
    """Open and close margins of the pulse windows against dout, the smallest over the run."""
    from putik.measure import crossings
    mid = vdd / 2
    rises = crossings(time, win, mid, "rise")
    falls = crossings(time, win, mid, "fall")
    changes = np.sort(np.concatenate([crossings(time, dout, mid, "rise"), crossings(time, dout, mid, "fall")]))
    opens, closes = [], []
    for rise in rises[rises > TX_SETTLED]:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        fall = later[0]
        before = changes[changes < fall]
        after = changes[changes > rise]
        if len(before):
            opens.append(rise - before[-1])
        if len(after):
            closes.append(after[0] - fall)
    if not opens or not closes:
        raise CrossingError("no window with dout changes around it")
    return min(opens), min(closes), len(opens)


def run_tx(corner, folder):
    values = spice.measures(spice.run(tx_deck(corner), folder, "tx"))
    vdd = spice.ALL_CORNERS[corner]["vdd"]
    time, waves = spice.read_table(folder / "tx_waves.txt")
    open_margin, close_margin, windows = window_margins(time, waves["v(ck4_in)"], waves["v(win)"],
                                                       waves["v(dout)"], vdd)
    needed = ("win_open", "win_close", "win_spacing", "vrx_max", "vrx_min", "p_drv_uw", "p_ckdrv_uw",
              "p_ser_uw", "p_txck_uw", "itx_max", "itx_min")
    missing = [name for name in needed if name not in values]
    if missing:
        raise CrossingError(f"tx deck printed no {', '.join(missing)}")
    return {
        "win_open_ps": values["win_open"] * 1e12,
        "win_width_ps": (values["win_close"] - values["win_open"]) * 1e12,
        "win_odd_open_ps": values["win_odd_open"] * 1e12,
        "win_spacing_ps": values["win_spacing"] * 1e12,
        "open_margin_ps": open_margin * 1e12,
        "close_margin_ps": close_margin * 1e12,
        "windows": windows,
        "itx_max_ma": values["itx_max"] * 1e3,
        "itx_min_ma": values["itx_min"] * 1e3,
        "vrx_max_mv": values["vrx_max"] * 1e3,
        "vrx_min_mv": values["vrx_min"] * 1e3,
        "p_drv_uw": values["p_drv_uw"],
        "p_ckdrv_uw": values["p_ckdrv_uw"],
        "p_ser_uw": values["p_ser_uw"],
        "p_txck_uw": values["p_txck_uw"],
        "data_pj_per_bit": values["p_drv_uw"] * 1e-6 / BIT_RATE * 1e12,
        "clock_pj_per_bit": values["p_ckdrv_uw"] * 1e-6 / BIT_RATE * 1e12,
        "serialiser_pj_per_bit": (values["p_ser_uw"] + values["p_txck_uw"]) * 1e-6 / BIT_RATE * 1e12,
    }


# delay line deck

def delay_deck(corner):
    """The delay deck as signoff assembles it: title, corner header, the line's netlist, the body."""
    title, *body = (ROOT / "benches" / "delay.sp").read_text().splitlines()
    cell = (ROOT / "build" / "cells" / "dly_line.spice").read_text()
    return "\n".join([title, spice.header_for(corner).rstrip(), cell.rstrip(), *body]) + "\n"


def run_delay(corner, folder):
    spice.run(delay_deck(corner), folder, "delay")
    try:
        rise, fall, period = delay_post.delays(delay_post.read_data(folder / "delay.data"))
        return delay_post.figures(rise, fall, period)
    except delay_post.DelayError as exc:
        raise CrossingError(f"delay post-processing: {exc}") from exc


# bench commands

def bench_command(bench, corner, folder):
    """Command and extra environment of one bench at one crossing."""
    python = sys.executable
    env = {}
    if bench == "coil":
        return [python, "benches/coil.py", "--corner", corner, "--dir", str(folder)], env
    if bench == "model":
        return [python, "benches/model.py", "--corner", corner, "--dir", str(folder)], env
    if bench in ("r1_gate", "clock_path"):
        env["SIGNOFF_DIR"] = str(folder)
        return [python, f"benches/{bench}.py", "--corner", corner], env
    if bench in ("sa_offset", "aperture"):
        # Feed the header and netlist as files, the only way these benches take a run folder.
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        netlist = folder / "cells.spice"
        header.write_text(spice.header_for(corner))
        netlist.write_text(spice.cell_netlists(OFFSET_CELLS, ROOT / "build" / "cells"))
        env.update(SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                   SIGNOFF_NETLIST=str(netlist))
        return [python, f"benches/{bench}.py"], env
    if bench in ("tx", "delay"):
        return [python, "benches/crossings.py", f"deck-{bench}", "--corner", corner, "--dir", str(folder)], env
    raise CrossingError(f"unknown bench {bench!r}")


def run_bench(bench, corner, folder):
    """Run one bench at one crossing, keep its log, and add the exit code and CPU seconds."""
    folder = Path(folder).resolve()
    run_folder = folder / bench
    command, env = bench_command(bench, corner, run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{bench}.log"
    log(f"{bench} at {corner}, log {log_path}")
    before = children_cpu()
    with log_path.open("w") as handle:
        handle.write(f"# command: {' '.join(command)}\n")
        handle.flush()
        proc = subprocess.run(command, cwd=ROOT, env={**os.environ, **env}, stdout=handle,
                              stderr=subprocess.STDOUT, text=True)
    cpu = children_cpu() - before
    with log_path.open("a") as handle:
        handle.write(f"crossing_exit = {proc.returncode}\ncrossing_cpu_s = {cpu:.1f}\n")
    log(f"{bench} at {corner} exited {proc.returncode} after {cpu:.0f} CPU s")
    return proc.returncode


# summary

def read_log(text):
    """Figures of one bench log; a figure line whose value is no number is an error."""
    values = {}
    for line in text.splitlines():
        hit = FIGURE_LINE.match(line.strip())
        if not hit:
            continue
        name, value = hit.groups()
        if not NUMBER.match(value.strip()):
            raise CrossingError(f"unreadable figure line {line.strip()!r}")
        values[name] = float(value)
    if "crossing_exit" not in values or "crossing_cpu_s" not in values:
        raise CrossingError("the log has no exit code or CPU seconds, so the run did not finish")
    return values


def judge(bench, values):
    """Pass, or the list of rows that fail, for one bench's figures."""
    if values.get("crossing_exit") != 0:
        return [f"bench exited {values.get('crossing_exit'):.0f}"]
    misses = []
    for figure, kind, bound, label in ROWS[bench]:
        if figure not in values:
            misses.append(f"no {figure}")
            continue
        value = values[figure]
        ok = {"min": value >= bound, "max": value <= bound, "equal": value == bound}[kind]
        if not ok:
            misses.append(f"{label}: {figure} {value:g}")
    return misses


def failing(misses):
    """Whether a bench run fails: any miss but that of a stretch row."""
    return any(not miss.startswith("stretch") for miss in misses)


def verdict(misses):
    if failing(misses):
        return "FAIL: " + "; ".join(misses)
    return "pass" if not misses else "pass, " + "; ".join(misses)


def worst(entries, kind):
    """Worst (crossing, value) pair of a row over crossings, whatever their order."""
    entries = [(name, value) for name, value in entries if value is not None]
    if not entries:
        raise CrossingError("no value to take the worst of")
    if kind == "min":
        return min(entries, key=lambda entry: entry[1])
    if kind == "max":
        return max(entries, key=lambda entry: entry[1])
    raise CrossingError(f"no worst for a row of kind {kind!r}")


def collect(root, crossings=CROSSINGS, benches=BENCHES):
    """Figures and judgement of every bench at every crossing; a missing or garbled log fails."""
    results = {}
    for corner in crossings:
        for bench in benches:
            path = Path(root) / corner / f"{bench}.log"
            try:
                values = read_log(path.read_text())
                misses = judge(bench, values)
            except FileNotFoundError:
                values, misses = {}, ["no log, the bench did not run"]
            except (OSError, CrossingError) as exc:
                values, misses = {}, [f"cannot read: {exc}"]
            results[(corner, bench)] = (values, misses)
    return results


def format_value(value):
    if value is None:
        return "-"
    if float(value).is_integer() and abs(value) < 1e7:
        return f"{value:.0f}"
    if abs(value) < 10:
        return f"{value:.3f}"
    return f"{value:.1f}" if abs(value) < 1000 else f"{value:.4g}"


def summary_table(results, crossings=CROSSINGS, benches=BENCHES):
    """Markdown tables: one for each bench over the crossings, then the worst of each row."""
    lines = []
    for bench in benches:
        shown = SHOWN[bench]
        lines += [f"### {bench}", "", "| Crossing | " + " | ".join(shown) + " | CPU s | Result |",
                  "|---" * (len(shown) + 3) + "|"]
        for corner in crossings:
            values, misses = results[(corner, bench)]
            cells = [format_value(values.get(name)) for name in shown]
            cpu = values.get("crossing_cpu_s")
            lines.append(f"| {corner} | " + " | ".join(cells) + f" | {'-' if cpu is None else f'{cpu:.0f}'} "
                         f"| {verdict(misses)} |")
        lines.append("")
    lines += ["### Worst over the crossings", "", "| Bench | Row | Bound | Worst | At |", "|---|---|---|---|---|"]
    for bench in benches:
        for figure, kind, bound, label in ROWS[bench]:
            entries = [(corner, results[(corner, bench)][0].get(figure)) for corner in crossings]
            if kind == "equal":
                off = [(corner, value) for corner, value in entries if value is not None and value != bound]
                corner, value = off[0] if off else next(((c, v) for c, v in entries if v is not None), ("-", None))
            else:
                try:
                    corner, value = worst(entries, "max" if kind == "max" else "min")
                except CrossingError:
                    corner, value = "-", None
            sign = {"min": ">=", "max": "<=", "equal": "="}[kind]
            lines.append(f"| {bench} | {label} | {sign} {bound:g} | {format_value(value)} | {corner} |")
    total = sum(values.get("crossing_cpu_s", 0.0) for values, _ in results.values())
    lines += ["", f"CPU seconds over every bench and crossing: {total:.0f}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Benches at the crossed corners and their summary.")
    parser.add_argument("action", choices=["run", "summary", "deck-tx", "deck-delay"])
    parser.add_argument("--corner", choices=sorted(spice.ALL_CORNERS))
    parser.add_argument("--bench", choices=BENCHES)
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossings"))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        # run one bench of the loop
        if args.action == "run":
            if not (args.corner and args.bench):
                raise CrossingError("run needs --corner and --bench")
            return 1 if run_bench(args.bench, args.corner, folder) else 0

        # run one of the two decks
        if args.action in ("deck-tx", "deck-delay"):
            if not args.corner:
                raise CrossingError(f"{args.action} needs --corner")
            began = children_cpu()
            log(f"{args.action} at {args.corner} in {folder}")
            figures = (run_tx if args.action == "deck-tx" else run_delay)(args.corner, folder.resolve())
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            print(f"cpu_s = {children_cpu() - began:.1f}")
            return 0

        # write the summary
        results = collect(folder)
        table = summary_table(results)
        (folder / "summary.md").write_text(table)
        print(table)
        failed = [f"{bench} at {corner}" for (corner, bench), (_, misses) in results.items() if failing(misses)]
        log(f"summary in {folder / 'summary.md'}, {len(failed)} of {len(results)} bench runs fail")
        return 1 if failed else 0
    except (CrossingError, spice.SpiceError, OSError, ValueError) as exc:
        print(f"crossings failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
