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
PRBS_UI = 127
SEED = 1
TX_CELLS = ("tx_clkbuf", "pulse_gen", "hbridge", "rx_bias")
AMP = "clk_hyst_amp"
NAMES = ["ck4_in", "vdiff", "ck_out"]
STEP_MV = 3.0
FIRST_STEP = 15
STEPS = 128
BIG_MV = 400.0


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


def sampled(cells, seed, folder, channel=None):
    """Include lines for the cells with the amplifier's mismatch sample of one seed."""
    path = (folder / "cells_mismatch.spice").resolve()
    path.write_text(apply_mismatch(cells, AMP, seed))
    return f".include {path}" + (f"\n.include {channel}" if channel else "")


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


def path_deck(header, cells, bits):
    """Clock bridge and PRBS data bridge through the channel into the bias and the amplifier."""
    start = LEAD_UI * UI
    cycles = (len(bits) + LEAD_UI) // 2 + 1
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
Nlp ld ck_out vdd_rxck vdd_rxck pmos_lvt nfin=2 l=20n
Nln ld ck_out 0 0 nmos_lvt nfin=2 l=20n
Cld ld 0 '1f*cscale'
Nlpo ldo ck_out vdd_rxck vdd_rxck pmos_lvt nfin=2 l=20n
Nlno ldo ck_out 0 0 nmos_lvt nfin=2 l=20n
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
.options rshunt=1e9
.tran 1p {stop:.5e}
.control
run
wrdata clock_path.txt v(ck4_in) v(rxk_p)-v(rxk_n) v(ck_out)
.endc
.end
"""


def threshold_deck(header, cells, shape_t, shape_v):
    """Amplifier alone, fed the measured lobe shape at stepped amplitudes of both signs."""
    slots = []
    for sign in (1, -1):
        slots += [sign * BIG_MV, -sign * BIG_MV]
        for step in range(STEPS):
            slots += [-sign * BIG_MV, sign * STEP_MV * (step + FIRST_STEP)]
    t = np.arange(0, (len(slots) + 2) * UI, 1e-12)
    v = np.zeros_like(t)
    for index, amplitude in enumerate(slots):
        v += amplitude * 1e-3 * np.interp(t - (index + 1) * UI, shape_t, shape_v, left=0, right=0)
    keep = np.concatenate([[0], np.where(np.abs(np.diff(v, 2)) > 1e-6)[0] + 1, [len(t) - 1]])
    plus = " ".join(f"{t[i]:.5e} {0.5 * v[i]:.6f}" for i in keep)
    minus = " ".join(f"{t[i]:.5e} {-0.5 * v[i]:.6f}" for i in keep)
    deck = f"""clock amplifier thresholds
{header}
{cells}
Vrxck vdd_rxck 0 'vdd'
Vcm cm 0 'vdd/2'
Vp sp cm PWL({plus})
Vn sn cm PWL({minus})
Rp sp inp '1k*rscale'
Rn sn inn '1k*rscale'
Cp inp 0 '10f*cscale'
Cn inn 0 '10f*cscale'
Xamp inp inn ck_out vdd_rxck 0 clk_hyst_amp
Nlp ld ck_out vdd_rxck vdd_rxck pmos_lvt nfin=2 l=20n
Nln ld ck_out 0 0 nmos_lvt nfin=2 l=20n
Nlpo ldo ck_out vdd_rxck vdd_rxck pmos_lvt nfin=2 l=20n
Nlno ldo ck_out 0 0 nmos_lvt nfin=2 l=20n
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
    for index, amplitude in enumerate(slots):
        if abs(amplitude) == BIG_MV:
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


def threshold_run(header, cells, seed, folder, grid, shape, mid):
    """Lobe-peak thresholds in mV of one mismatch sample, and the CPU seconds they took."""
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck, slots = threshold_deck(header, sampled(cells, seed, folder), grid + 60e-12, shape)
    run(deck, folder, "thresholds")
    tt, wt = read_wrdata(folder / "thresholds.txt", ["vin", "out"])
    return thresholds(tt, wt["vin"], wt["out"], slots, mid), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began


def screen(header, cells, seeds, folder, grid, shape, mid, lobe, opposite, edges_sign):
    """Thresholds and margins of each seed against the lobes of one path run, and their spread."""
    rows = []
    unbracketed = []
    for seed in seeds:
        try:
            threshold, cpu = threshold_run(header, cells, seed, folder, grid, shape, mid)
        except MeasureError as exc:
            unbracketed.append(seed)
            print(f"seed {seed}: {exc}", flush=True)
            continue
        lobe_margin, hold_margin = margins(lobe, opposite, edges_sign, threshold)
        rows.append((seed, threshold[1], -threshold[-1], lobe_margin, hold_margin))
        print(f"seed {seed}: threshold_upper_mv = {threshold[1]:.1f}, threshold_lower_mv = {-threshold[-1]:.1f}, "
              f"lobe_margin_mv = {lobe_margin:.1f}, hold_margin_mv = {hold_margin:.1f}, cpu_s = {cpu:.1f}", flush=True)
    print(f"seeds_screened = {len(seeds)}")
    print(f"seeds_unbracketed = {len(unbracketed)}")
    if not rows:
        return
    upper = [r[1] for r in rows]
    lower = [r[2] for r in rows]
    worst = min(rows, key=lambda r: min(r[3], r[4]))
    print(f"threshold_upper_mv_range = {min(upper):.1f} to {max(upper):.1f}")
    print(f"threshold_lower_mv_range = {max(lower):.1f} to {min(lower):.1f}")
    print(f"lobe_margin_min_mv = {min(r[3] for r in rows):.1f}")
    print(f"hold_margin_min_mv = {min(r[4] for r in rows):.1f}")
    print(f"worst_seed = {unbracketed[0] if unbracketed else worst[0]}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(ALL_CORNERS), help="corner when run outside signoff")
    parser.add_argument("--seeds", type=parse_seeds,
                        help="screen the thresholds of these mismatch seeds, such as 1-24,103, against one path run")
    args = parser.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = corner_from_env()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "clock_path" / corner["name"]))
    folder.mkdir(parents=True, exist_ok=True)
    header, cells, channel = netlists(corner["name"])
    seeds = args.seeds or [int(os.environ.get("SIGNOFF_SEED", SEED))]
    seed = seeds[0]
    print(f"clock_path: corner {corner['name']}, mismatch seed {seed} on {AMP}, PRBS7 on the data bridge", flush=True)

    # Run the clock path with PRBS data
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run(path_deck(header, sampled(cells, seed, folder, channel), prbs7(PRBS_UI)), folder, "clock_path")
    t, w = read_wrdata(folder / "clock_path.txt", NAMES)
    print("clock_path: transient done", flush=True)

    # Pair each transmit clock edge with its lobe and its output edge
    mid = vdd / 2
    rises, falls = crossings(t, w["ck4_in"], mid, "rise"), crossings(t, w["ck4_in"], mid, "fall")
    edges = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    edges = [e for e in edges if e[0] > LEAD_UI * UI / 2 and e[0] < t[-1] - PERIOD]
    edges_t = np.array([e[0] for e in edges])
    edges_sign = np.array([e[1] for e in edges])
    peaks, lobe, opposite = lobes(t, w["vdiff"], edges_t, edges_sign)
    out_rises, out_falls = crossings(t, w["ck_out"], mid, "rise"), crossings(t, w["ck_out"], mid, "fall")
    ok, matched = edges_per_lobe(t[peaks], edges_sign, out_rises, out_falls)

    # Take the mean shape of the positive lobes
    shape_windows = [p for p, s in zip(peaks, edges_sign) if s > 0]
    grid = np.arange(-60e-12, 60e-12, 1e-12)
    shape = np.mean([np.interp(grid, t - t[p], w["vdiff"]) / w["vdiff"][p] for p in shape_windows], axis=0)
    shape = np.clip(shape, 0, None) * (np.abs(grid) < 60e-12)

    # Screen several seeds when asked
    if args.seeds:
        print(f"path_seed = {seed}")
        print(f"path_edges_per_lobe_ok = {ok}")
        print(f"lobe_min_mv = {np.min(lobe * 1e3):.1f}")
        print(f"opposite_max_mv = {np.max(opposite * 1e3):.1f}", flush=True)
        screen(header, cells, seeds, folder, grid, shape, mid, lobe, opposite, edges_sign)
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began:.1f}")
        return

    # Measure the lobe-peak thresholds of the same sample
    threshold, _ = threshold_run(header, cells, seed, folder, grid, shape, mid)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began

    # Margins against the lobes and the opposite excursions
    lobe_margin, hold_margin = margins(lobe, opposite, edges_sign, threshold)
    lobe_mv, opposite_mv = lobe * 1e3, opposite * 1e3

    print(f"threshold_upper_mv = {threshold[1]:.1f}")
    print(f"threshold_lower_mv = {-threshold[-1]:.1f}")
    print(f"lobe_min_mv = {np.min(lobe_mv):.1f}")
    print(f"lobe_max_mv = {np.max(lobe_mv):.1f}")
    print(f"opposite_max_mv = {np.max(opposite_mv):.1f}")
    print(f"lobe_margin_mv = {lobe_margin:.1f}")
    print(f"hold_margin_mv = {hold_margin:.1f}")
    print(f"lobes_checked = {len(lobe)}")
    print(f"edges_per_lobe_ok = {ok}")
    print(f"amp_delay_ps = {np.median(matched) * 1e12:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MeasureError) as exc:
        print(f"clock_path: {exc}", file=sys.stderr)
        sys.exit(1)
