#!/usr/bin/env python3
"""Forwarded clock path bench (design review R8)."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.mismatch import apply_mismatch  # noqa: E402
from putik.measure import MeasureError, crossings, prbs7  # noqa: E402
from putik.spice import ALL_CORNERS, SpiceError, corner_from_env, header_for, read_wrdata, run  # noqa: E402

UI = 125e-12
PERIOD = 2 * UI
EDGE = 15e-12
LEAD_UI = 16
SEED = 1
TX_CELLS = ("tx_clkbuf", "pulse_gen", "hbridge", "rx_bias")
AMP = "clk_hyst_amp"
NAMES = ["ck4_in", "vdiff", "ck_out", "duty_hi", "duty_lo"]
LOOP_NODES = ("duty_hi", "duty_lo")
# The duty-cycle loop starts saturated from the operating point. Its filters settle within about
# 3 ns, from where every lobe is checked, but the input gates that hold the thresholds take about
# 6 ns, so the loop's levels are read after that.
SETTLE = 3e-9
LOOP_SETTLE = 6e-9
LEVEL_PERIODS = 6
# test lobes at the pins, 16 to 264 mV
STEP_MV = 8.0
FIRST_STEP = 2
STEPS = 32


def pwl(points, scale="vdd"):
    return " ".join(f"{t:.5e} '{v}*{scale}'" for t, v in points)


def netlists(corner):
    """Corner header, the transmit and bias cells with the amplifier, and the channel."""
    if "SIGNOFF_HEADER" in os.environ:
        header = f".include {os.environ['SIGNOFF_HEADER']}"
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        header = header_for(corner)
        cells = "\n".join((ROOT / "build" / "cells" / f"{c}.spice").read_text() for c in TX_CELLS + (AMP,))
    channel = ROOT / "build" / "coil_channel.spice"
    if not channel.exists():
        raise SpiceError(f"no channel netlist {channel}, run make channel")
    return header, cells, channel


def sampled(cells, seed, folder, channel=None, levels=None):
    """Include lines for the cells with the amplifier's mismatch sample of one seed.

    With levels, the amplifier's duty-cycle loop is held at them.
    """
    text = apply_mismatch(cells, AMP, seed)
    if levels is not None:
        text = held_loop(text, AMP, levels)
    path = (folder / ("cells_held.spice" if levels is not None else "cells_mismatch.spice")).resolve()
    path.write_text(text)
    return f".include {path}" + (f"\n.include {channel}" if channel else "")


def held_loop(text, subckt, levels):
    """The netlist with the loop's filter nodes of one subcircuit held at fixed levels.

    levels maps each filter node to volts. The first capacitor from each node to vss becomes a
    source at its level, and any further one, such as a wire load, is dropped.
    """
    if set(levels) != set(LOOP_NODES) or not all(np.isfinite(levels[n]) for n in LOOP_NODES):
        raise MeasureError(f"the held loop needs a finite level on each of {', '.join(LOOP_NODES)}")
    lines = text.splitlines()
    inside = False
    found = {node: 0 for node in LOOP_NODES}
    for number, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c") and len(words) >= 4 and words[2] == "vss" and words[1] in levels:
            node = words[1]
            lines[number] = f"Vhold_{node} {node} vss {levels[node]:.6f}" if not found[node] else None
            found[node] += 1
    if not all(found.values()):
        raise MeasureError(f"{subckt} has no filter capacitor on a loop node: {found}")
    return "\n".join(line for line in lines if line is not None) + "\n"


def parse_seeds(text):
    """Seeds from a list of numbers and ranges, such as 1-24,103."""
    seeds = []
    for part in text.split(","):
        low, _, high = part.strip().partition("-")
        try:
            first, last = int(low), int(high or low)
        except ValueError as exc:
            raise argparse.ArgumentTypeError(f"bad seed list {text!r}") from exc
        if first < 0 or last < first:
            raise argparse.ArgumentTypeError(f"bad seed range {part!r}")
        seeds += [s for s in range(first, last + 1) if s not in seeds]
    return seeds


def path_cycles():
    return int(np.ceil((LOOP_SETTLE + LEVEL_PERIODS * PERIOD) / PERIOD)) + 1


def path_deck(header, cells, bits):
    """Clock bridge and PRBS data bridge through the channel into the bias and the amplifier."""
    start = LEAD_UI * UI
    cycles = path_cycles()
    clock = [(0, 0)]
    for k in range(cycles):
        t = 50e-12 + k * PERIOD
        clock += [(t, 0), (t + EDGE, 1), (t + UI, 1), (t + UI + EDGE, 0)]
    data = [(0, 0)]
    level = 0
    for index, bit in enumerate(bits):
        t = 50e-12 + start + index * UI + 20e-12
        if bit != level:
            data += [(t, level), (t + EDGE, bit)]
            level = bit
    stop = 50e-12 + cycles * PERIOD
    return f"""clock path bench
{header}
{cells}
Vtxck vdd_txck 0 'vdd'
Vpg vdd_pg 0 'vdd'
Vdrv vdd_drv 0 'vdd'
Vckdrv vdd_ckdrv 0 'vdd'
Vrx vdd_rx 0 'vdd'
Vrxck vdd_rxck 0 'vdd'
Vck ck_src 0 PWL({pwl(clock)})
Rck ck_src ck4_in '1k*rscale'
Vd d_src 0 PWL({pwl(data)})
Rd d_src dout '1k*rscale'
Ven en_src 0 'vdd'
Ren en_src en '1k*rscale'
Xclkbuf ck4_in ck4 ck4_b vdd_txck 0 tx_clkbuf
Xpulse ck4 ck4_b win vdd_pg 0 pulse_gen
Xdrv dout win en en en en en txc_p txc_n vdd_drv 0 hbridge
Xckdrv ck4 vdd_ckdrv en en en en en txk_p txk_n vdd_ckdrv 0 hbridge
Xch txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n 0 coil_channel
Xbiasd rxc_p rxc_n vcm_d vdd_rx 0 rx_bias
Xbiask rxk_p rxk_n vcm_k vdd_rx 0 rx_bias
Xamp rxk_p rxk_n ck_out vdd_rxck 0 clk_hyst_amp
* input stand-ins of the two delay lines
Nlp ld ck_out vdd_rxck vdd_rxck pmos_slvt nfin=2 l=20n
Nln ld ck_out 0 0 nmos_slvt nfin=2 l=20n
Cld ld 0 '1f*cscale'
Nlpo ldo ck_out vdd_rxck vdd_rxck pmos_slvt nfin=2 l=20n
Nlno ldo ck_out 0 0 nmos_slvt nfin=2 l=20n
Cldo ldo 0 '1f*cscale'
* wire and terminal loads
Cck4 ck4_in 0 '1f*cscale'
Cck4a ck4 0 '1f*cscale'
Cck4b ck4_b 0 '1f*cscale'
Cwin win 0 '1f*cscale'
Cdout dout 0 '1f*cscale'
Cen en 0 '1f*cscale'
Ctcp txc_p 0 '10f*cscale'
Ctcn txc_n 0 '10f*cscale'
Ctkp txk_p 0 '10f*cscale'
Ctkn txk_n 0 '10f*cscale'
Crcp rxc_p 0 '10f*cscale'
Crcn rxc_n 0 '10f*cscale'
Crkp rxk_p 0 '10f*cscale'
Crkn rxk_n 0 '10f*cscale'
Cvd vcm_d 0 '1f*cscale'
Cvk vcm_k 0 '1f*cscale'
Cout ck_out 0 '1f*cscale'
* Go straight to source stepping with the model's link-run shunts. Since the bridges' gate drivers
* were slowed, gmin stepping and source stepping with 1e9 shunts both fail here at ss_cold.
.options method=gear reltol=1e-3 rshunt=1e8 klu
.options noopiter gminsteps=0
.tran 1p {stop:.5e} 0 2p
.control
run
wrdata clock_path.txt v(ck4_in) v(rxk_p)-v(rxk_n) v(ck_out) v(xamp.duty_hi) v(xamp.duty_lo)
.endc
.end
"""


def threshold_deck(header, cells, shape_t, shapes, forcing_mv):
    """Amplifier alone, its pins driven with the measured lobe shapes at stepped amplitudes of both
    signs, each test lobe behind a forcing lobe of the other sign.

    shapes and forcing_mv are keyed by sign. The pins are driven directly, because the shapes were
    taken at the pins, and a source resistance would widen each lobe a second time. Each slot is
    (amplitude in mV, whether it is a test lobe).
    """
    slots = []
    for sign in (1, -1):
        slots += [(sign * forcing_mv[sign], False), (-sign * forcing_mv[-sign], False)]
        for step in range(STEPS):
            slots += [(-sign * forcing_mv[-sign], False), (sign * STEP_MV * (step + FIRST_STEP), True)]
    t = np.arange(0, (len(slots) + 2) * UI, 1e-12)
    v = np.zeros_like(t)
    for index, (amplitude, _) in enumerate(slots):
        shape = shapes[1 if amplitude > 0 else -1]
        v += amplitude * 1e-3 * np.interp(t - (index + 1) * UI, shape_t, shape, left=0, right=0)
    keep = np.concatenate([[0], np.where(np.abs(np.diff(v, 2)) > 1e-6)[0] + 1, [len(t) - 1]])
    plus = " ".join(f"{t[i]:.5e} {0.5 * v[i]:.6f}" for i in keep)
    minus = " ".join(f"{t[i]:.5e} {-0.5 * v[i]:.6f}" for i in keep)
    deck = f"""clock amplifier thresholds
{header}
{cells}
Vrxck vdd_rxck 0 'vdd'
Vcm cm 0 'vdd/2'
Vp inp cm PWL({plus})
Vn inn cm PWL({minus})
Xamp inp inn ck_out vdd_rxck 0 clk_hyst_amp
Nlp ld ck_out vdd_rxck vdd_rxck pmos_slvt nfin=2 l=20n
Nln ld ck_out 0 0 nmos_slvt nfin=2 l=20n
Nlpo ldo ck_out vdd_rxck vdd_rxck pmos_slvt nfin=2 l=20n
Nlno ldo ck_out 0 0 nmos_slvt nfin=2 l=20n
Cout ck_out 0 '1f*cscale'
.options rshunt=1e9
.tran 1p {t[-1]:.5e}
.control
run
wrdata thresholds.txt v(inp)-v(inn) v(ck_out)
.endc
.end
"""
    return deck, slots


def checked_wave(t, wave):
    """A waveform as arrays, refused unless finite on a strictly increasing time axis."""
    t, wave = np.asarray(t, dtype=float), np.asarray(wave, dtype=float)
    if t.ndim != 1 or t.size < 2 or wave.shape != t.shape:
        raise MeasureError("a waveform needs two or more points on a time axis of its own length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(wave)) or np.any(np.diff(t) <= 0):
        raise MeasureError("a waveform must be finite on a strictly increasing time axis")
    return t, wave


def checked_edges(times, signs):
    """Edge times and signs as arrays, refused unless finite, in order and of sign 1 or -1."""
    times, signs = np.asarray(times, dtype=float), np.asarray(signs)
    if times.ndim != 1 or times.size == 0 or signs.shape != times.shape:
        raise MeasureError("each edge needs one time and one sign")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    if not np.all(np.isin(signs, (1, -1))):
        raise MeasureError("edge signs must be 1 or -1")
    return times, signs


def lobes(t, vdiff, edges_t, edges_sign):
    """Peak of each clock lobe, and the largest excursion of the other sign in the half UI after it."""
    t, vdiff = checked_wave(t, vdiff)
    edges_t, edges_sign = checked_edges(edges_t, edges_sign)
    peaks = []
    for te, sign in zip(edges_t, edges_sign):
        idx = np.where((t > te) & (t < te + PERIOD / 2 + 50e-12))[0]
        if len(idx) == 0:
            raise MeasureError("no samples after a clock edge")
        peaks.append(idx[np.argmax(sign * vdiff[idx])])
    lobe = np.array([s * vdiff[p] for p, s in zip(peaks, edges_sign)])
    opposite = []
    for peak, sign in zip(peaks, edges_sign):
        span = (t >= t[peak]) & (t <= t[peak] + UI / 2)
        opposite.append(float(np.max(-sign * vdiff[span])))
    return np.array(peaks), lobe, np.array(opposite)


def edges_per_lobe(peak_times, signs, out_rises, out_falls):
    """Whether every lobe gives one output edge of its own sign, and the delays of those edges.

    An output edge belongs to a lobe from 60 ps before its peak to 60 ps before the next peak,
    or to one UI after the last peak.
    """
    peak_times, signs = checked_edges(peak_times, signs)
    out_rises, out_falls = np.asarray(out_rises, dtype=float), np.asarray(out_falls, dtype=float)
    if out_rises.ndim != 1 or out_falls.ndim != 1:
        raise MeasureError("output edges must be lists of times")
    if not np.all(np.isfinite(out_rises)) or not np.all(np.isfinite(out_falls)):
        raise MeasureError("output edge times must be finite")
    out_edges = sorted([(x, 1) for x in out_rises] + [(x, -1) for x in out_falls])
    ok = 1
    matched = []
    for j, (tp, sign) in enumerate(zip(peak_times, signs)):
        until = peak_times[j + 1] if j + 1 < len(peak_times) else tp + UI
        inside = [e for e in out_edges if tp - 60e-12 < e[0] < until - 60e-12]
        if len(inside) != 1 or inside[0][1] != sign:
            ok = 0
        else:
            matched.append(inside[0][0] - tp)
    if not matched:
        raise MeasureError("no output edge matched a lobe")
    return ok, np.array(matched)


def steady_from(peak_times, signs, out_rises, out_falls):
    """The first lobe peak from which every lobe to the end gives one output edge of its own sign.

    Returns infinity when the last lobe misses its edge.
    """
    peak_times, signs = checked_edges(peak_times, signs)
    start = np.inf
    for j in range(len(peak_times) - 1, -1, -1):
        try:
            ok, _ = edges_per_lobe(peak_times[j:], signs[j:], out_rises, out_falls)
        except MeasureError:
            ok = 0
        if not ok:
            break
        start = peak_times[j]
    return float(start)


def loop_level(t, wave, start, stop):
    """Time average of a waveform from start to stop, for the duty-cycle loop's filter nodes."""
    t, wave = checked_wave(t, wave)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the averaging window lies outside the record")
    grid = np.linspace(start, stop, 2001)
    values = np.interp(grid, t, wave)
    return float(np.sum(0.5 * (values[1:] + values[:-1])) / (len(grid) - 1))


def high_time(out_rises, out_falls, start, stop):
    """Mean high time of the output between start and stop, from each rising edge to the next falling one."""
    out_rises, out_falls = np.asarray(out_rises, dtype=float), np.asarray(out_falls, dtype=float)
    widths = []
    for rise in out_rises[(out_rises >= start) & (out_rises < stop)]:
        later = out_falls[out_falls > rise]
        if len(later) and later[0] <= stop:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no whole high pulse in the window")
    return float(np.mean(widths))


def thresholds(t, vin, out, slots, mid):
    """Lobe-peak thresholds in mV, keyed by sign, from the stepped-amplitude run.

    Each threshold lies midway between the largest test lobe below the smallest that flips the
    output and that smallest one.
    """
    t, vin = checked_wave(t, vin)
    _, out = checked_wave(t, out)
    if t[0] > UI or t[-1] < (len(slots) + 1) * UI:
        raise MeasureError("the threshold run does not cover every amplitude slot")
    levels = {1: [], -1: []}
    for index, (amplitude, test) in enumerate(slots):
        if not test:
            continue
        sign = 1 if amplitude > 0 else -1
        end = (index + 2) * UI - 2e-12
        flipped = (np.interp(end, t, out) > mid) == (sign > 0)
        window = (t > (index + 1) * UI) & (t < (index + 2) * UI)
        peak = float(np.max(sign * vin[window])) * 1e3
        if peak <= 0:
            raise MeasureError(f"test lobe {index} has no peak of its own sign")
        levels[sign].append((abs(amplitude), peak, flipped))
    threshold = {}
    for sign in (1, -1):
        flips = [peak for _, peak, flipped in levels[sign] if flipped]
        holds = [peak for _, peak, flipped in levels[sign] if not flipped]
        if not flips or not holds:
            raise MeasureError(f"threshold of sign {sign} not bracketed by the amplitude steps")
        threshold[sign] = 0.5 * (min(flips) + max([h for h in holds if h < min(flips)] or [0.0]))
    return threshold


def margins(lobe, opposite, signs, threshold):
    """Lobe margin and hold margin in mV, each the worse of both signs.

    lobe and opposite are in volts, as lobes() gives them; threshold is in mV, keyed by sign.
    """
    lobe, opposite = np.asarray(lobe, dtype=float), np.asarray(opposite, dtype=float)
    signs = np.asarray(signs)
    if lobe.ndim != 1 or lobe.shape != opposite.shape or lobe.shape != signs.shape:
        raise MeasureError("each lobe needs one peak, one opposite excursion and one sign")
    if not np.all(np.isfinite(lobe)) or not np.all(np.isfinite(opposite)):
        raise MeasureError("lobe peaks and excursions must be finite")
    if not np.any(signs == 1) or not np.any(signs == -1) or not np.all(np.isin(signs, (1, -1))):
        raise MeasureError("margins need lobes of both signs and no other sign")
    if set(threshold) != {1, -1} or not all(np.isfinite(threshold[s]) for s in (1, -1)):
        raise MeasureError("margins need a finite threshold of each sign")
    lobe_mv, opposite_mv = lobe * 1e3, opposite * 1e3
    lobe_margin = min(np.min(lobe_mv[signs > 0]) - threshold[1], np.min(lobe_mv[signs < 0]) - threshold[-1])
    hold_margin = min(threshold[-1] - np.max(opposite_mv[signs > 0]), threshold[1] - np.max(opposite_mv[signs < 0]))
    return float(lobe_margin), float(hold_margin)


def threshold_run(header, cells, seed, folder, path, mid):
    """Lobe-peak thresholds in mV of one mismatch sample with its loop held at the path run's levels."""
    forcing = {sign: float(np.mean(path["lobe"][path["signs"] == sign]) * 1e3) for sign in (1, -1)}
    deck, slots = threshold_deck(header, sampled(cells, seed, folder, levels=path["levels"]), path["grid"] + 60e-12,
                                 path["shapes"], forcing)
    run(deck, folder, "thresholds")
    tt, wt = read_wrdata(folder / "thresholds.txt", ["vin", "out"])
    return thresholds(tt, wt["vin"], wt["out"], slots, mid)


def path_run(header, cells, channel, seed, folder, mid):
    """The clock path with one mismatch sample: lobes, output edges and the loop's settled levels."""
    run(path_deck(header, sampled(cells, seed, folder, channel), prbs7(2 * path_cycles())), folder, "clock_path")
    t, w = read_wrdata(folder / "clock_path.txt", NAMES)

    # Pair each transmit clock edge with its lobe
    rises, falls = crossings(t, w["ck4_in"], mid, "rise"), crossings(t, w["ck4_in"], mid, "fall")
    edges = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    edges = [e for e in edges if e[0] < t[-1] - PERIOD]
    edges_t = np.array([e[0] for e in edges])
    edges_sign = np.array([e[1] for e in edges])
    peaks, lobe, opposite = lobes(t, w["vdiff"], edges_t, edges_sign)
    out_rises, out_falls = crossings(t, w["ck_out"], mid, "rise"), crossings(t, w["ck_out"], mid, "fall")

    # Check the lobes after the filters have settled, and read the loop's levels once the gates have
    steady = steady_from(t[peaks], edges_sign, out_rises, out_falls)
    checked = t[peaks] > SETTLE
    settled = t[peaks] > LOOP_SETTLE
    if np.sum(settled) < 2 * LEVEL_PERIODS - 2:
        raise MeasureError("too few lobes after the loop's settling time")
    ok, matched = edges_per_lobe(t[peaks][checked], edges_sign[checked], out_rises, out_falls)
    window = (t[peaks][settled][0], t[peaks][settled][-1])
    levels = {node: loop_level(t, w[node], *window) for node in LOOP_NODES}
    high = high_time(out_rises, out_falls, *window) if ok else np.nan

    # Take the mean shape of each sign's settled lobes
    grid = np.arange(-60e-12, 60e-12, 1e-12)
    shapes = {}
    for sign in (1, -1):
        shape = np.mean([np.interp(grid, t - t[p], w["vdiff"]) / w["vdiff"][p]
                         for p, s, c in zip(peaks, edges_sign, settled) if s == sign and c], axis=0)
        shapes[sign] = np.clip(shape, 0, None) * (np.abs(grid) < 60e-12)
    return dict(ok=ok, matched=matched, steady=steady, levels=levels, high=high, grid=grid, shapes=shapes,
                lobe=lobe[checked], opposite=opposite[checked], signs=edges_sign[checked])


def one_seed(header, cells, channel, seed, folder, mid):
    """Path run and threshold run of one seed: its figures, or the reason it failed."""
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures = {"seed": seed}
    try:
        path = path_run(header, cells, channel, seed, folder, mid)
        figures.update(edges_per_lobe_ok=path["ok"], steady_ns=path["steady"] * 1e9,
                       lobe_min_mv=float(np.min(path["lobe"]) * 1e3), lobe_max_mv=float(np.max(path["lobe"]) * 1e3),
                       opposite_max_mv=float(np.max(path["opposite"]) * 1e3), lobes_checked=len(path["lobe"]),
                       amp_delay_ps=float(np.median(path["matched"]) * 1e12), high_time_ps=path["high"] * 1e12,
                       duty_hi_v=path["levels"]["duty_hi"], duty_lo_v=path["levels"]["duty_lo"])
        threshold = threshold_run(header, cells, seed, folder, path, mid)
        lobe_margin, hold_margin = margins(path["lobe"], path["opposite"], path["signs"], threshold)
        figures.update(threshold_upper_mv=threshold[1], threshold_lower_mv=-threshold[-1],
                       lobe_margin_mv=lobe_margin, hold_margin_mv=hold_margin)
    except (MeasureError, SpiceError) as exc:
        figures["failure"] = str(exc)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    return figures


def number(key, value):
    if not isinstance(value, float):
        return str(value)
    return f"{value:.4f}" if key.endswith("_v") else f"{value:.1f}"


def passed(figures):
    return ("failure" not in figures and figures.get("edges_per_lobe_ok") == 1
            and figures.get("lobe_margin_mv", 0) > 0 and figures.get("hold_margin_mv", 0) > 0)


def summary(rows):
    """Counts over the seeds, the smallest margins and the seed with the smallest margin of either kind."""
    done = [r for r in rows if "lobe_margin_mv" in r and "hold_margin_mv" in r]
    figures = {"seeds_run": len(rows), "seeds_failed": sum(not passed(r) for r in rows),
               "seeds_stuck": sum(r.get("edges_per_lobe_ok") != 1 for r in rows)}
    if done:
        worst = min(done, key=lambda r: min(r["lobe_margin_mv"], r["hold_margin_mv"]))
        figures.update(lobe_margin_min_mv=min(r["lobe_margin_mv"] for r in done),
                       hold_margin_min_mv=min(r["hold_margin_mv"] for r in done), worst_seed=worst["seed"])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(ALL_CORNERS), help="corner when run outside signoff")
    parser.add_argument("--seeds", type=parse_seeds, help="run each of these mismatch seeds, such as 1-24")
    args = parser.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = corner_from_env()
    mid = corner["vdd"] / 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "clock_path" / corner["name"]))
    folder.mkdir(parents=True, exist_ok=True)
    header, cells, channel = netlists(corner["name"])
    seeds = args.seeds or [int(os.environ.get("SIGNOFF_SEED", SEED))]
    print(f"clock_path: corner {corner['name']}, {AMP} seeds {', '.join(map(str, seeds))}, "
          f"PRBS7 on the data bridge", flush=True)

    # Run each seed in its own folder
    rows = []
    for seed in seeds:
        seed_folder = folder / f"seed{seed}" if len(seeds) > 1 else folder
        seed_folder.mkdir(parents=True, exist_ok=True)
        figures = one_seed(header, cells, channel, seed, seed_folder, mid)
        rows.append(figures)
        if len(seeds) > 1:
            text = ", ".join(f"{k} = {number(k, v)}" for k, v in figures.items() if k != "seed")
            print(f"seed {seed}: {text}", flush=True)

    # Print one seed's figures
    if len(seeds) == 1:
        figures = rows[0]
        for key, value in figures.items():
            if key not in ("seed", "failure"):
                print(f"{key} = {number(key, value)}")
        if "failure" in figures:
            raise MeasureError(figures["failure"])
        return

    # Summarise the seeds
    for key, value in summary(rows).items():
        print(f"{key} = {number(key, value)}")
    print(f"cpu_s = {sum(r['cpu_s'] for r in rows):.1f}")
    if any(not passed(r) for r in rows):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MeasureError) as exc:
        print(f"clock_path: {exc}", file=sys.stderr)
        sys.exit(1)
