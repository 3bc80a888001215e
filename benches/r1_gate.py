#!/usr/bin/env python3
"""Receive clock gate bench (design review R1)."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from putik.measure import MeasureError, crossings  # noqa: E402
from putik.spice import ALL_CORNERS, SpiceError, corner_from_env, header_for, read_wrdata, run  # noqa: E402

PERIOD = 250e-12
EDGE = 15e-12
LEAD_CYCLES = 4
SEGMENT_CYCLES = 8
GATE_CYCLES = 2
PHASES = 8
SEED = 7
# The odd line lags the even one, as two delay codes trained on skewed pulses leave it
ODD_SHIFT = 20e-12
BUFFER_PORTS = "ck_in_e ck_in_o gate ck_e ck_o ck_des ck2_rx vdd_rxck 0"
NAMES = ["ck_in_e", "ck_in_o", "gate", "ck_e", "ck_o", "ck_des", "ck2_rx", "rxd0", "rxd1", "rxd2", "rxd3"]

# Bench flop for the SR latch outputs, so that qe and qo follow the gated amplifier clocks
STANDIN = """.subckt bench_dff d ck q vdd vss
Nc1p ckb ck vdd vdd pmos_lvt nfin=1 l=20n
Nc1n ckb ck vss vss nmos_lvt nfin=1 l=20n
Nc2p ckp ckb vdd vdd pmos_lvt nfin=1 l=20n
Nc2n ckp ckb vss vss nmos_lvt nfin=1 l=20n
Nt1n m ckb d vss nmos_lvt nfin=1 l=20n
Nt1p m ckp d vdd pmos_lvt nfin=1 l=20n
Ni1p mb m vdd vdd pmos_lvt nfin=1 l=20n
Ni1n mb m vss vss nmos_lvt nfin=1 l=20n
Nf1p mf mb vdd vdd pmos_lvt nfin=1 l=20n
Nf1n mf mb vss vss nmos_lvt nfin=1 l=20n
Nt2n m ckp mf vss nmos_lvt nfin=1 l=20n
Nt2p m ckb mf vdd pmos_lvt nfin=1 l=20n
Nt3n s ckp mb vss nmos_lvt nfin=1 l=20n
Nt3p s ckb mb vdd pmos_lvt nfin=1 l=20n
Ni2p q s vdd vdd pmos_lvt nfin=2 l=20n
Ni2n q s vss vss nmos_lvt nfin=2 l=20n
Nf2p sf q vdd vdd pmos_lvt nfin=1 l=20n
Nf2n sf q vss vss nmos_lvt nfin=1 l=20n
Nt4n s ckb sf vss nmos_lvt nfin=1 l=20n
Nt4p s ckp sf vdd pmos_lvt nfin=1 l=20n
.ends
"""


def pwl(points):
    return " ".join(f"{t:.5e} '{v}*vdd'" for t, v in points)


def clock_points(cycles, start):
    points = [(0, 0)]
    for k in range(cycles):
        t = start + k * PERIOD
        points += [(t, 0), (t + EDGE, 1), (t + PERIOD / 2, 1), (t + PERIOD / 2 + EDGE, 0)]
    return points


def step_points(values, times):
    points = [(0, values[0])]
    for before, after, t in zip(values[:-1], values[1:], times[1:]):
        if after != before:
            points += [(t, before), (t + EDGE, after)]
    return points


def runt_count(t, v, vdd):
    """Excursions that turn back before the far rail, and full pulses whose high time is off.

    A full pulse runs from the low rail (10 % of vdd) to the high rail (90 %) and back; its high
    time, between the 50 % crossings, must lie within 35 to 65 % of the period.
    """
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply {vdd!r} is not a positive voltage")
    low, mid, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    mid_rises, mid_falls = crossings(t, v, mid, "rise"), crossings(t, v, mid, "fall")
    if not len(mid_rises):
        raise MeasureError("no pulse crosses half the supply")

    # Order the rail crossings in time
    rail = [(x, "low", edge) for edge in ("rise", "fall") for x in crossings(t, v, low, edge)]
    rail += [(x, "high", edge) for edge in ("rise", "fall") for x in crossings(t, v, high, edge)]
    rail.sort()

    # Walk consecutive rail crossings
    count = 0
    rise = None
    for (_, level, edge), (when, next_level, next_edge) in zip(rail[:-1], rail[1:]):
        step = (level, edge, next_level, next_edge)
        if step in (("low", "rise", "low", "fall"), ("high", "fall", "high", "rise")):
            count += 1
        elif step == ("low", "rise", "high", "rise"):
            rise = mid_rises[mid_rises < when][-1]
        elif step == ("high", "fall", "low", "fall") and rise is not None:
            width = mid_falls[mid_falls < when][-1] - rise
            count += int(not 0.35 * PERIOD < width < 0.65 * PERIOD)
            rise = None
    return count


def cycles_with_pulse(rises, start, cycles):
    """Flag each clock cycle (from one ck_in_e rising edge to the next) that holds a rising edge."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size == 0 or not np.all(np.isfinite(rises)):
        raise MeasureError("rising edges must be a non-empty list of finite times")
    if not np.isfinite(start) or cycles < 1:
        raise MeasureError("the cycles need a finite start and a positive count")
    index = np.floor((rises - start) / PERIOD).astype(int)
    flags = np.zeros(cycles, dtype=bool)
    flags[index[(index >= 0) & (index < cycles)]] = True
    return flags


def clock_edges(t, v, vdd):
    """Rising and falling 50 % crossings of a clock, in time order."""
    mid = vdd / 2
    edges = np.sort(np.concatenate([crossings(t, v, mid, "rise"), crossings(t, v, mid, "fall")]))
    if not len(edges):
        raise MeasureError("the clock never crosses half the supply")
    return edges


def edges_per_window(edges, begins, length):
    """Edges counted in each window from a begin time over a length."""
    edges, begins = np.asarray(edges, dtype=float), np.asarray(begins, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a list of finite times")
    if begins.ndim != 1 or begins.size == 0 or not np.all(np.isfinite(begins)) or not length > 0:
        raise MeasureError("the windows need finite begin times and a positive length")
    return [int(np.sum((edges >= begin) & (edges < begin + length))) for begin in begins]


def spacing_error(edges, after):
    """Largest deviation from one period of the spacing between edges after a given time."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a list of finite times")
    spacing = np.diff(edges[edges > after])
    if not len(spacing):
        raise MeasureError("fewer than two edges to space")
    return float(np.max(np.abs(spacing - PERIOD)))


def deck(header, netlist, cycles, start, gate, data_e, data_o):
    return f"""r1 gate bench
{header}
{netlist}
{STANDIN}
Vck vdd_rxck 0 'vdd'
Vrx vdd_rx 0 'vdd'
Vsrce cke_src 0 PWL({pwl(clock_points(cycles, start))})
Rcke cke_src ck_in_e '1k*rscale'
Ccke ck_in_e 0 '1f*cscale'
Vsrco cko_src 0 PWL({pwl(clock_points(cycles, start + ODD_SHIFT))})
Rcko cko_src ck_in_o '1k*rscale'
Ccko ck_in_o 0 '1f*cscale'
Vgs gate_src 0 PWL({pwl(gate)})
Rgs gate_src gate '1k*rscale'
Cgs gate 0 '1f*cscale'
Vde de_src 0 PWL({pwl(data_e)})
Rde de_src de '1k*rscale'
Vdo do_src 0 PWL({pwl(data_o)})
Rdo do_src do '1k*rscale'
Xbuf {BUFFER_PORTS} rx_clkbuf
Xdes qe qo ck_des ck2_rx rxd0 rxd1 rxd2 rxd3 vdd_rx 0 deser_2to4
Xlate de ck_e qe vdd_rx 0 bench_dff
Xlato do ck_o qo vdd_rx 0 bench_dff
Cse ck_e 0 '3f*cscale'
Cso ck_o 0 '3f*cscale'
Csd ck_des 0 '3f*cscale'
Cs2 ck2_rx 0 '1f*cscale'
Cqe qe 0 '1f*cscale'
Cqo qo 0 '1f*cscale'
Cr0 rxd0 0 '1f*cscale'
Cr1 rxd1 0 '1f*cscale'
Cr2 rxd2 0 '1f*cscale'
Cr3 rxd3 0 '1f*cscale'
.options rshunt=1e9
.tran 1p {start + cycles * PERIOD:.5e}
.control
run
wrdata r1_gate.txt {' '.join(f'v({n})' for n in NAMES)}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(ALL_CORNERS), help="corner when run outside signoff")
    args = parser.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = corner_from_env()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "r1_gate" / corner["name"]))
    if "SIGNOFF_HEADER" in os.environ:
        header = f".include {os.environ['SIGNOFF_HEADER']}"
        netlist = f".include {os.environ['SIGNOFF_NETLIST']}"
    else:
        header = header_for(corner["name"])
        netlist = "\n".join(f".include {ROOT / 'build' / 'cells' / c}.spice" for c in ("rx_clkbuf", "deser_2to4"))
    print(f"r1_gate: corner {corner['name']}, gate toggled at {PHASES} phases of ck_in_e, "
          f"ck_in_o {ODD_SHIFT * 1e12:.0f} ps behind", flush=True)

    # Build the clock, the gate at eight phases and the bench bits
    start = 100e-12
    cycles = LEAD_CYCLES + PHASES * SEGMENT_CYCLES
    gate_values, gate_times = [0], [0.0]
    segments = []
    for phase in range(PHASES):
        first = LEAD_CYCLES + phase * SEGMENT_CYCLES
        segments.append(first)
        offset = phase * PERIOD / PHASES
        gate_values += [1, 0]
        gate_times += [start + (first + 1) * PERIOD + offset, start + (first + 1 + GATE_CYCLES) * PERIOD + offset]
    bits = np.random.default_rng(SEED).integers(0, 2, 2 * cycles)
    even, odd = list(bits[0::2]), list(bits[1::2])
    data_e = step_points(even, [start + (k - 0.5) * PERIOD for k in range(cycles)])
    data_o = step_points(odd, [start + k * PERIOD for k in range(cycles)])

    # Run the transient
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run(deck(header, netlist, cycles, start, step_points(gate_values, gate_times), data_e, data_o), folder, "r1_gate")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    t, w = read_wrdata(folder / "r1_gate.txt", NAMES)
    mid = vdd / 2
    print(f"r1_gate: simulated {cycles} cycles in {cpu:.0f} CPU s", flush=True)

    # Count ck2_rx edges in each segment window
    ck2_edges = clock_edges(t, w["ck2_rx"], vdd)
    counts = edges_per_window(ck2_edges, [start + first * PERIOD for first in segments], SEGMENT_CYCLES * PERIOD)
    expected = SEGMENT_CYCLES
    spacing = spacing_error(ck2_edges, start + PERIOD)

    # Check that the gated clocks stop and restart cleanly
    runts = sum(runt_count(t, w[n], vdd) for n in ("ck_e", "ck_o", "ck_des"))
    running = {n: cycles_with_pulse(crossings(t, w[n], mid, "rise"), start, cycles) for n in ("ck_e", "ck_o", "ck_des")}
    segments_ok = 0
    for first in segments:
        span = slice(first, first + SEGMENT_CYCLES)
        stopped = all(not np.all(running[n][span]) for n in running)
        restarted = all(np.all(running[n][first + SEGMENT_CYCLES - 2:first + SEGMENT_CYCLES]) for n in running)
        segments_ok += int(stopped and restarted)

    # Check the words against the bench bits at one fixed alignment
    live = running["ck_e"] & running["ck_o"] & running["ck_des"]
    word_times = crossings(t, w["ck2_rx"], mid, "rise")
    samples = [np.array([np.interp(tw + PERIOD / 2, t, w[f"rxd{b}"]) > mid for b in range(4)]) for tw in word_times]
    best = None
    for lag in range(5):
        checked = errors = 0
        for tw, word in zip(word_times, samples):
            k = int(np.floor((tw - start) / PERIOD)) - lag
            if k < 1 or not np.all(live[max(k - 1, 0):k + lag + 1]):
                continue
            expect = np.array([even[k - 1], odd[k - 1], even[k], odd[k]], dtype=bool)
            checked += 1
            errors += int(np.any(word != expect))
        if checked and (best is None or errors < best[2]):
            best = (lag, checked, errors)
    if best is None:
        raise SpiceError("no word could be checked")

    print(f"ck2_edges_expected = {expected}")
    print(f"ck2_edges_min = {min(counts)}")
    print(f"ck2_edges_max = {max(counts)}")
    print(f"ck2_spacing_error_ps = {spacing * 1e12:.2f}")
    print(f"runt_pulses = {runts}")
    print(f"gate_segments_ok = {segments_ok}")
    print(f"words_checked = {best[1]}")
    print(f"word_errors = {best[2]}")
    print(f"word_lag_cycles = {best[0]}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, MeasureError) as exc:
        print(f"r1_gate: {exc}", file=sys.stderr)
        sys.exit(1)
