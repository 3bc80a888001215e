#!/usr/bin/env python3
"""putik lane bench"""

import argparse
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from putik import measure, spice  # noqa: E402

UI = 125e-12
PERIOD = 2 * UI
EDGE = 15e-12
# a 2 ps step limit moved edges by under 1 ps against 1 ps steps, at half the CPU time
TIME_MAX = "2p"
# rshunt ties the delay line's switched-off load nets and the latches to ground through
# 100 MOhm (7 nA at the supply), without which the whole lane's operating point fails at the
# cold corners; KLU ran the lane about 30 % faster than SPARSE
OPTIONS = ".options method=gear reltol=1e-3 rshunt=1e8 klu"
# reset falls 100 ps after a ck4_in rising edge, inside the serialiser's 40 to 200 ps window
RESET_END = 1.1e-9
SETTLE = 3.0e-9
WORDS = 42
LONE_WORDS, LONE_WORD = 10, 7
WIRE = {"sa": 1.0, "dly": 1.0}
SEED_E, SEED_O, SEED_CLOCK = 101, 102, 103
# driver strengths: both bridges at full strength, since the clock lobes at two of four
# segments fall to the clock amplifier's upper threshold at the slow corners
DATA_SEGMENTS = (1, 1, 1, 1)
CLOCK_SEGMENTS = (1, 1, 1, 1)
SUPPLIES = ["vdd_txck", "vdd_ser", "vdd_pg", "vdd_drv", "vdd_ckdrv",
            "vdd_bias", "vdd_sa_e", "vdd_sa_o", "vdd_dac_e", "vdd_dac_o", "vdd_sr", "vdd_des",
            "vdd_ckbias", "vdd_ckamp", "vdd_dly", "vdd_ckbuf"]
CELLS = ["tx_clkbuf", "ser_4to1", "pulse_gen", "hbridge", "rx_bias", "sa_strongarm", "trim_dac6",
         "sr_latch", "deser_2to4", "clk_hyst_amp", "dly_line", "rx_clkbuf"]


def log(message):
    print(f"# lane: {message}", flush=True)


# set-up

def setting():
    """Corner, header, cells and run folder, from signoff or from the command line."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--cells", default=str(ROOT / "build" / "cells"), help="cell netlists outside signoff")
    parser.add_argument("--dir", default=None, help="run folder outside signoff")
    parser.add_argument("--wire-sa", type=float, default=1.0, help="scale of the amplifiers' wire loads")
    parser.add_argument("--wire-dly", type=float, default=1.0, help="scale of the delay line's wire loads")
    args = parser.parse_args()
    WIRE.update(sa=args.wire_sa, dly=args.wire_dly)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_from_env()
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        header = spice.header_for(corner["name"])
        cells = spice.cell_netlists(CELLS, args.cells)
        folder = Path(args.dir) if args.dir else ROOT / "build" / "lane" / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    channel = ROOT / "build" / "coil_channel.spice"
    if not channel.exists():
        raise spice.SpiceError("no build/coil_channel.spice: run make channel")
    return args, corner, header, cells, channel.read_text(), folder


def subckt_copy(cells, name, new_name):
    """The text of one subcircuit under a new name."""
    hit = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", cells, re.S | re.M | re.I)
    if not hit:
        raise spice.SpiceError(f"no subcircuit {name} in the cells' netlist")
    text = re.sub(rf"^(\.subckt\s+){name}\b", rf"\g<1>{new_name}", hit.group(0), flags=re.I | re.M)
    return re.sub(r"^\.ends\b.*$", f".ends {new_name}", text, flags=re.M | re.I)


def with_mismatch(cells):
    """Give each amplifier, its DAC and the clock amplifier their own fixed mismatch sample.

    The amplifiers' draws repeat those of the offset bench for the same seed, so its trim
    search applies unchanged.
    """
    from benches.mismatch import apply_mismatch
    from benches.sa_offset import DAC_SEED_BASE
    extra = []
    for suffix, seed in (("e", SEED_E), ("o", SEED_O)):
        for name, draw in (("sa_strongarm", seed), ("trim_dac6", DAC_SEED_BASE + seed)):
            copy = f"{name}_{suffix}"
            extra.append(apply_mismatch(subckt_copy(cells, name, copy), copy, draw))
    extra.append(apply_mismatch(subckt_copy(cells, "clk_hyst_amp", "clk_hyst_amp_mm"), "clk_hyst_amp_mm",
                                SEED_CLOCK))
    return cells + "\n" + "\n".join(extra) + "\n"


def rx_top(mismatched):
    """The receive slice, with its amplifiers and DACs swapped for their mismatched copies."""
    text = (ROOT / "spice" / "putik_rx.spice").read_text()
    if mismatched:
        for instance, cell, copy in (("xsae", "sa_strongarm", "sa_strongarm_e"),
                                     ("xsao", "sa_strongarm", "sa_strongarm_o"),
                                     ("xdace", "trim_dac6", "trim_dac6_e"),
                                     ("xdaco", "trim_dac6", "trim_dac6_o"),
                                     ("xckamp", "clk_hyst_amp", "clk_hyst_amp_mm")):
            text, count = re.subn(rf"^({instance} .*) {cell}$", rf"\1 {copy}", text, flags=re.M)
            if count != 1:
                raise spice.SpiceError(f"no instance {instance} of {cell} in the receive slice")
    return text


# bench sources

def driven(name, node, value, vdd):
    """A static level driven through a real source impedance."""
    level = vdd if value else 0.0
    return f"v{name} {node}_src 0 {level}\nr{name} {node}_src {node} '1k*rscale'\n"


def pwl_bits(name, node, times, levels, vdd):
    """A data source with 15 ps edges that changes at the given times, through 1 kohm."""
    points = [(0.0, levels[0])]
    for t, level in zip(times, levels):
        if level != points[-1][1]:
            points.append((t, points[-1][1]))
            points.append((t + EDGE, level))
    text = " ".join(f"{t:.4e} {v * vdd:.4f}" for t, v in points)
    return f"v{name} {node}_src 0 pwl({text})\nr{name} {node}_src {node} '1k*rscale'\n"


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def clock_and_reset(vdd):
    """The bench's 4 GHz clock and reset, the same in every deck so the word clock's phase holds."""
    return [f"vck ck4_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
            "rck ck4_src ck4_in '1k*rscale'",
            f"vrst rst_src 0 pwl(0 {vdd} {RESET_END} {vdd} {RESET_END + EDGE} 0)",
            "rrst rst_src rst '1k*rscale'"]


def sources(vdd, codes, words, word_times):
    """Every bench source of the lane: supplies, clock, reset, words and codes."""
    lines = []

    # supplies, one per block
    for supply in SUPPLIES:
        lines.append(f"v{supply} {supply} 0 {vdd}")

    # clock with real edges, and reset
    lines += clock_and_reset(vdd)

    # words, txd0 first on the line
    for bit in range(4):
        levels = [0] + [word[bit] for word in words]
        times = [0.0] + list(word_times)
        lines.append(pwl_bits(f"txd{bit}", f"txd{bit}", times, levels, vdd))

    # enables, strengths and codes
    lines.append(driven("en", "en", 1, vdd))
    lines.append(driven("cken", "cken", 1, vdd))
    for seg in range(4):
        lines.append(driven(f"seg{seg}", f"seg{seg}", DATA_SEGMENTS[seg], vdd))
        lines.append(driven(f"ckseg{seg}", f"ckseg{seg}", CLOCK_SEGMENTS[seg], vdd))
    lines.append(driven("gate", "gate", 0, vdd))
    for prefix, code in (("trime", codes["trim_e"]), ("trimo", codes["trim_o"]), ("dly", codes["delay"])):
        for bit, value in enumerate(code_bits(code)):
            lines.append(driven(f"{prefix}{bit}", f"{prefix}{bit}", value, vdd))
    return "\n".join(lines) + "\n"


# decks

BENCH_LOAD = """
.subckt bench_load a vdd vss
* next-stage stand-in: one small inverter of the logic
Nlp y a vdd vdd pmos_rvt nfin=2 l=20n
Nln y a vss vss nmos_rvt nfin=2 l=20n
Cly y vss '0.15f*cscale'
.ends bench_load
"""

TX_PORTS = ("txd0 txd1 txd2 txd3 ck4_in rst en cken seg0 seg1 seg2 seg3 ckseg0 ckseg1 ckseg2 ckseg3 "
            "txc_p txc_n txk_p txk_n ck2_tx tx_word_clk vdd_txck vdd_ser vdd_pg vdd_drv vdd_ckdrv 0")
RX_PORTS = ("rxc_p rxc_n rxk_p rxk_n gate trime0 trime1 trime2 trime3 trime4 trime5 "
            "trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 dly0 dly1 dly2 dly3 dly4 dly5 "
            "rxd0 rxd1 rxd2 rxd3 ck2_rx vdd_bias vdd_sa_e vdd_sa_o vdd_dac_e vdd_dac_o vdd_sr vdd_des "
            "vdd_ckbias vdd_ckamp vdd_dly vdd_ckbuf 0")
SAVED = ["v(rxc_p)", "v(rxc_n)", "v(xrx.ck_e)", "v(xrx.ck_o)", "v(ck2_rx)", "v(rxd0)", "v(rxd1)",
         "v(rxd2)", "v(rxd3)", "v(xrx.qe)", "v(xrx.qo)", "v(ck2_tx)", "v(txc_p)", "v(txc_n)"]


def lane_deck(header, cells, channel, vdd, codes, words, word_times, stop, mismatched=True):
    """The whole transistor lane: transmit slice, channel and receive slice."""
    parts = [
        "putik lane",
        header,
        cells,
        channel,
        BENCH_LOAD,
        (ROOT / "spice" / "putik_tx.spice").read_text(),
        rx_top(mismatched),
        f"xtx {TX_PORTS} putik_tx",
        "xch txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n 0 coil_channel",
        f"xrx {RX_PORTS} putik_rx",
    ]

    # coil terminals and outputs
    for node in ("txc_p", "txc_n", "txk_p", "txk_n", "rxc_p", "rxc_n", "rxk_p", "rxk_n"):
        parts.append(f"ct_{node} {node} 0 '10f*cscale'")
    for node in ("rxd0", "rxd1", "rxd2", "rxd3", "ck2_rx", "ck2_tx", "tx_word_clk"):
        parts.append(f"cw_{node} {node} 0 '1f*cscale'")
        parts.append(f"xload_{node} {node} vdd_load 0 bench_load")
    parts.append(f"vdd_load vdd_load 0 {vdd}")

    parts.append(sources(vdd, codes, words, word_times))
    saved = SAVED + [f"i(v{supply})" for supply in SUPPLIES]
    parts += [
        OPTIONS,
        ".save " + " ".join(saved),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.4e} 0 {TIME_MAX}",
        f"wrdata lane.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def tx_clock_deck(header, cells, vdd, stop):
    """Transmit clock buffers and serialiser alone, to find the word clock's phase after reset."""
    parts = ["putik lane word clock", header, cells, BENCH_LOAD,
             "xclk ck4_in ck4 ck4_b vdd_txck 0 tx_clkbuf",
             "xser txd0 txd1 txd2 txd3 ck4 ck4_b rst ck2_tx tx_word_clk dout vdd_ser 0 ser_4to1",
             "cw1 ck4 0 '1f*cscale'", "cw2 ck4_b 0 '1f*cscale'", "cw3 dout 0 '1f*cscale'",
             "cw4 ck2_tx 0 '1f*cscale'", "cw5 tx_word_clk 0 '1f*cscale'",
             "xl1 dout vdd_txck 0 bench_load", "xl2 ck2_tx vdd_txck 0 bench_load",
             "xl3 tx_word_clk vdd_txck 0 bench_load",
             f"vtxck vdd_txck 0 {vdd}", f"vser vdd_ser 0 {vdd}"] + clock_and_reset(vdd)
    for bit in range(4):
        parts.append(driven(f"txd{bit}", f"txd{bit}", 0, vdd))
    parts += [OPTIONS, ".save v(ck2_tx) v(tx_word_clk)", ".control",
              "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.4e} 0 {TIME_MAX}",
              "wrdata wordclock.txt v(ck2_tx) v(tx_word_clk)", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def word_clock_edges(header, cells, vdd, folder, stop):
    """Rising edges of ck2_tx after reset, from a short run of the serialiser alone."""
    spice.run(tx_clock_deck(header, cells, vdd, stop), folder, "wordclock")
    time, waves = spice.read_table(folder / "wordclock.txt")
    rises = measure.crossings(time, waves["v(ck2_tx)"], vdd / 2, "rise")
    rises = rises[rises > RESET_END + 2 * PERIOD]
    if len(rises) < 3:
        raise spice.SpiceError("ck2_tx does not run after reset")
    period = np.median(np.diff(rises))
    if abs(period - 2 * PERIOD) > 5e-12:
        raise spice.SpiceError(f"ck2_tx period is {period * 1e12:.1f} ps, not 500 ps")
    return rises[0], period


def prbs_words(count):
    """PRBS7 cut into 4-bit words, txd0 first."""
    bits = measure.prbs7(4 * count)
    return bits.reshape(count, 4), bits


# measurements on the lane's waveforms

def received_bits(time, waves, vdd, start):
    """Received bits from rxd, sampled at ck2_rx falling edges after start."""
    strobes = measure.crossings(time, waves["v(ck2_rx)"], vdd / 2, "fall")
    strobes = strobes[(strobes > start) & (strobes < time[-1] - 20e-12)]
    if len(strobes) < 8:
        raise measure.MeasureError("ck2_rx has too few edges in the lane run")
    words = np.column_stack([measure.digitise(measure.sample(time, waves[f"v(rxd{bit})"], strobes), vdd)
                             for bit in range(4)])
    return measure.words_to_bits(words)


def sampling_instants(time, waves, vdd, start, centroid):
    """Sampling instants of both amplifiers, at their aperture centroid, in time order."""
    rows = []
    for name in ("even", "odd"):
        clock_wave = waves["v(xrx.ck_e)" if name == "even" else "v(xrx.ck_o)"]
        edges = measure.crossings(time, clock_wave, vdd / 2, "rise") + centroid
        edges = edges[(edges > start) & (edges < time[-1] - 30e-12)]
        if len(edges) < 4:
            raise measure.MeasureError(f"the {name} amplifier's clock does not run after {start * 1e12:.0f} ps")
        rows += [(t, name) for t in edges]
    rows.sort()
    return np.array([t for t, _ in rows]), np.array([n for _, n in rows])


def pulse_figures(time, waves, sent, instants, owners, aperture, offsets_v):
    """Smallest pulse and each amplifier's margin at the sampling instants."""
    vdiff = waves["v(rxc_p)"] - waves["v(rxc_n)"]
    samples = measure.sample(time, vdiff, instants)
    errors, bits, shift = measure.align(sent, (samples > 0).astype(int), 64, 64)
    taken = np.arange(bits)
    sent_taken = sent[shift:shift + bits]
    pulse, _ = measure.pulse_at_sample(time, vdiff, instants[taken], sent_taken)
    margins = {}
    for name in ("even", "odd"):
        mine = taken[owners[taken] == name]
        mine_bits = sent_taken[owners[taken] == name]
        margins[name], _ = measure.margin_at_sample(time, vdiff, instants[mine], mine_bits,
                                                    aperture[0], aperture[1], offsets_v[name])
    return pulse, margins, errors


def energies(time, waves, vdd, start, stop):
    """Energy per bit of each supply between start and stop, in joules."""
    bits = (stop - start) / UI
    return {supply: measure.energy_per_bit(time, -waves[f"i(v{supply})"], vdd, start, stop, bits)
            for supply in SUPPLIES}


# one lane run

def run_lane(header, cells, channel, corner, folder, codes, words, name, word_clock):
    """Simulate the lane with the given words and codes; return time and waves."""
    vdd = corner["vdd"]
    first_rise, period = word_clock
    # each word changes half a word clock before the ck2_tx edge that takes it
    word_times = first_rise - period / 2 + period * np.arange(len(words))
    stop = word_times[-1] + period + 2.0e-9
    deck = lane_deck(header, cells, channel, vdd, codes, words, word_times, stop)
    spice.run(deck, folder, name)
    log(f"{name}: {len(words) * 4} bits simulated")
    time, waves = spice.read_table(folder / "lane.txt")
    (folder / "lane.txt").rename(folder / f"{name}.txt")
    return time, waves, word_times, stop


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


# codes from block runs

def trims(header, cells, corner, folder):
    """Trim code and residual offset of each amplifier's own mismatch sample."""
    from benches.sa_offset import measure_seed
    result = {}
    for name, seed in (("even", SEED_E), ("odd", SEED_O)):
        raw, code, trimmed = measure_seed(seed, header, cells, corner, folder / f"trim_{name}")
        log(f"{name} amplifier: raw offset {raw * 1e3:.2f} mV, code {code}, trimmed {trimmed * 1e3:.2f} mV")
        result[name] = {"raw": raw, "code": code, "trimmed": trimmed}
    return result


TABLE_CODES = list(range(0, 64, 8)) + [63]
TABLE_PERIODS = 3


def delay_deck(header, cells, vdd, codes):
    """The delay line with its next stage, its code stepped every few clock periods in one run."""
    dwell = TABLE_PERIODS * PERIOD
    parts = ["putik lane delay table", header, cells, BENCH_LOAD,
             f"vsup vdd_rxck 0 {vdd}",
             f"vck ck_src 0 pulse(0 {vdd} {PERIOD / 4} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "rck ck_src ck_in '1k*rscale'",
             "xdly ck_in dly0 dly1 dly2 dly3 dly4 dly5 ck_out vdd_rxck 0 dly_line",
             "cw ck_out 0 '1f*cscale'",
             "xbuf ck_out 0 ck_e ck_o ck_des ck2_rx vdd_rxck 0 rx_clkbuf",
             "cse ck_e 0 '3f*cscale'", "cso ck_o 0 '3f*cscale'", "csd ck_des 0 '3f*cscale'",
             "cs2 ck2_rx 0 '1f*cscale'"]
    times = [k * dwell for k in range(len(codes))]
    for bit in range(6):
        levels = [(code >> bit) & 1 for code in codes]
        parts.append(pwl_bits(f"dly{bit}", f"dly{bit}", times, levels, vdd))
    stop = len(codes) * dwell + 2 * PERIOD
    parts += [OPTIONS, ".save v(ck_in) v(ck_out)", ".control",
              "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.4e} 0 {TIME_MAX}",
              "wrdata delaytable.txt v(ck_in) v(ck_out)", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def paired_delays(in_edges, out_edges, starts, dwell, first_guess):
    """Delay of the last input edge in each code's dwell, paired with the output edge that follows
    it by about the previous code's delay, so a delay longer than a clock period is still paired.
    """
    in_edges, out_edges = np.asarray(in_edges), np.asarray(out_edges)
    delays = []
    guess = first_guess
    for start in starts:
        mine = in_edges[(in_edges > start) & (in_edges < start + dwell)]
        if len(mine) < 2:
            raise measure.MeasureError(f"too few clock edges in the dwell from {start * 1e12:.0f} ps")
        edge = mine[-1]
        candidates = out_edges[(out_edges > edge + guess - 0.4 * PERIOD) & (out_edges < edge + guess + 0.4 * PERIOD)]
        if len(candidates) != 1:
            raise measure.MeasureError(f"no single output edge pairs with the clock edge at {edge * 1e12:.0f} ps")
        guess = candidates[0] - edge
        delays.append(guess)
    return np.array(delays)


def delay_table(header, cells, folder, vdd):
    """Delay of the delay line at every code, interpolated between measured codes, in seconds."""
    spice.run(delay_deck(header, cells, vdd, TABLE_CODES), folder, "delaytable")
    time, waves = spice.read_table(folder / "delaytable.txt")
    dwell = TABLE_PERIODS * PERIOD
    starts = dwell * np.arange(len(TABLE_CODES))
    measured = []
    for edge in ("rise", "fall"):
        in_edges = measure.crossings(time, waves["v(ck_in)"], vdd / 2, edge)
        out_edges = measure.crossings(time, waves["v(ck_out)"], vdd / 2, edge)
        first = out_edges[out_edges > in_edges[0]][0] - in_edges[0]
        measured.append(paired_delays(in_edges, out_edges, starts, dwell, first))
    measured = 0.5 * (measured[0] + measured[1])
    if np.any(np.diff(measured) <= 0):
        raise measure.MeasureError("the delay line is not monotonic over the table's codes")
    return np.interp(np.arange(64), TABLE_CODES, measured)


def pulse_response(time, waves, lone_after):
    """Pulse response of a lone 1 in a stream of 0s, over the 2 UI from its first rise.

    The all-zero stream repeats every UI, so the waveform 2 UI earlier is the baseline. Past
    2 UI that baseline holds the lone bit itself, whose trailing lobe then shows as a second
    positive peak that can be the larger one, so the response is cut there.
    """
    vdiff = waves["v(rxc_p)"] - waves["v(rxc_n)"]
    keep = time > lone_after
    when = time[keep]
    response = 0.5 * (vdiff[keep] - np.interp(when - 2 * UI, time, vdiff))
    size = np.max(np.abs(response))
    if not np.isfinite(size) or size <= 0:
        raise measure.MeasureError("the one-bit run shows no pulse")
    first = int(np.argmax(np.abs(response) > 0.25 * size))
    inside = (when >= when[first]) & (when < when[first] + 2 * UI)
    return when[inside], response[inside]


def wrapped(offset):
    """An offset folded into one UI about zero."""
    return (np.asarray(offset) + UI / 2) % UI - UI / 2


def place_sample(instants, owners, response_time, response, delays, base_code):
    """Delay code that puts both amplifiers' instants best on the pulse, nearest mid range.

    Each amplifier samples every bit at the same offset from that bit's pulse peak, so the
    pulse response read at both offsets scores a code; the smaller of the two is the score.
    Returns the code and the pulse read by each amplifier at it.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (64,) or np.any(np.diff(delays) < 0):
        raise measure.MeasureError("the delay table must hold 64 rising delays")
    peak_time = response_time[int(np.argmax(response))]
    start = {name: instants[owners == name][0] for name in ("even", "odd")}
    scores = []
    for code in range(64):
        shift = delays[code] - delays[base_code]
        read = {name: float(np.interp(peak_time + wrapped(start[name] + shift - peak_time), response_time,
                                      response)) for name in start}
        scores.append((min(read.values()), -abs(code - 31.5), code, read))
    best, _, code, read = max(scores)
    if best <= 0:
        raise measure.MeasureError("no delay code samples the pulse with both amplifiers")
    return code, read


# main flow

GROUPS = {
    "serialiser": ["vdd_txck", "vdd_ser"],
    "data_driver": ["vdd_pg", "vdd_drv"],
    "clock_driver": ["vdd_ckdrv"],
    "receiver": ["vdd_bias", "vdd_ckbias", "vdd_sa_e", "vdd_sa_o", "vdd_dac_e", "vdd_dac_o", "vdd_sr",
                 "vdd_des"],
    "clock_receiver": ["vdd_ckamp", "vdd_dly", "vdd_ckbuf"],
}


def main():
    args, corner, header, cells, channel, folder = setting()
    vdd = corner["vdd"]

    # wire-load scales reach every deck, the block runs' too, through the header
    header = header.rstrip("\n") + f"\n.param wire_sa={WIRE['sa']:g} wire_dly={WIRE['dly']:g}\n"
    cpu_start = child_cpu_seconds() + clock.process_time()
    log(f"corner {corner['name']}, run folder {folder}")

    # aperture and trims
    from benches.aperture import measure_aperture
    aperture = measure_aperture(header, cells, folder / "aperture")
    centroid = aperture["centroid_ps"] * 1e-12
    offsets = aperture["offsets_ps"] * 1e-12
    log(f"aperture centroid {aperture['centroid_ps']:.1f} ps")
    trimmed = trims(header, cells, corner, folder)
    cells_mm = with_mismatch(cells)

    # word clock and delay table
    word_clock = word_clock_edges(header, cells, vdd, folder, RESET_END + 3e-9)
    log(f"first ck2_tx edge {word_clock[0] * 1e12:.1f} ps")
    delays = delay_table(header, cells, folder, vdd)
    log(f"delay line {delays[0] * 1e12:.1f} to {delays[-1] * 1e12:.1f} ps over 64 codes")

    # one-bit run at mid code: isolated pulse and the sampling instant's place
    codes = {"trim_e": trimmed["even"]["code"], "trim_o": trimmed["odd"]["code"], "delay": 32}
    lone = np.zeros((LONE_WORDS, 4), dtype=int)
    lone[LONE_WORD, 1] = 1
    time1, waves1, _, _ = run_lane(header, cells_mm, channel, corner, folder, codes, lone, "onebit", word_clock)
    response_time, response = pulse_response(time1, waves1, SETTLE)
    peak = int(np.argmax(response))
    instants1, owners1 = sampling_instants(time1, waves1, vdd, SETTLE, centroid)
    codes["delay"], read = place_sample(instants1, owners1, response_time, response, delays, 32)
    isolated = min(read.values())
    log(f"pulse peak {response[peak] * 1e3:.1f} mV; delay code {codes['delay']} samples it at "
        f"{read['even'] * 1e3:.1f} mV (even) and {read['odd'] * 1e3:.1f} mV (odd)")

    # PRBS run
    words, sent = prbs_words(args.words)
    time, waves, word_times, stop = run_lane(header, cells_mm, channel, corner, folder, codes, words, "prbs",
                                             word_clock)
    received = received_bits(time, waves, vdd, SETTLE)
    result = measure.compare_prbs(sent, received)
    instants, owners = sampling_instants(time, waves, vdd, SETTLE, centroid)
    offsets_v = {"even": trimmed["even"]["trimmed"], "odd": trimmed["odd"]["trimmed"]}
    pulse, margins, _ = pulse_figures(time, waves, sent, instants, owners, (offsets, aperture["weights"]),
                                      offsets_v)
    window = (SETTLE, word_times[-1])
    per_supply = energies(time, waves, vdd, *window)

    figures = {
        "errors": result["errors"],
        "bits": result["bits"],
        "bits_simulated": len(sent),
        "pulse_min_mv": pulse * 1e3,
        "isolated_pulse_mv": isolated * 1e3,
        "isolated_peak_mv": response[peak] * 1e3,
        "margin_even_mv": margins["even"] * 1e3,
        "margin_odd_mv": margins["odd"] * 1e3,
        "energy_pj_per_bit": sum(per_supply.values()) * 1e12,
    }
    for group, supplies in GROUPS.items():
        figures[f"energy_{group}_pj"] = sum(per_supply[s] for s in supplies) * 1e12
    figures.update({
        "delay_code": codes["delay"],
        "trim_code_even": codes["trim_e"],
        "trim_code_odd": codes["trim_o"],
        "offset_raw_even_mv": trimmed["even"]["raw"] * 1e3,
        "offset_raw_odd_mv": trimmed["odd"]["raw"] * 1e3,
        "offset_trimmed_even_mv": trimmed["even"]["trimmed"] * 1e3,
        "offset_trimmed_odd_mv": trimmed["odd"]["trimmed"] * 1e3,
        "aperture_centroid_ps": aperture["centroid_ps"],
        "cpu_s": child_cpu_seconds() + clock.process_time() - cpu_start,
    })
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as exc:
        print(f"lane bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
