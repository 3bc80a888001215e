#!/usr/bin/env python3
"""putik lane bench"""

import argparse
import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from putik import measure, spice  # noqa: E402
from putik.decks import (BENCH_LOAD, EDGE, PERIOD, RESET_END, UI, bench_inputs, clock_and_reset, code_bits,  # noqa: E402
                         driven, pwl_bits, with_mismatch)

# Against 1 ps steps, a 2 ps step limit moved edges by under 1 ps at tt, and the amplifiers' clock
# edges by up to 2.1 ps and the odd margin by 3.8 mV at ss_hot, at half the CPU time. The block runs
# step alike, so the model sees the lane's own error.
TIME_MAX = "2p"
# rshunt stays: the receive slice's operating point fails at tt, ss_cold and ff_cold without it,
# even with the delay lines' switched-off loads held by leakers (the cause is not found)
OPTIONS = ".options method=gear reltol=1e-3 rshunt=1e8 klu"
# The lane's operating point fails in direct Newton and in both gmin methods at every corner
# before source stepping finds it, so the lane goes straight to source stepping. That gave the
# same node voltages at all five corners in 1.7 to 4.8 CPU s instead of 10 to 27 (runs/lane.md).
STRAIGHT_TO_SOURCE_STEPPING = ".options noopiter gminsteps=0"
# the clock amplifier's duty-cycle loop moves the receive clock's edges for about 5 ns after the start
SETTLE = 5.5e-9
# 152 bits leave 128 to compare from the settled loop at the fast corners and 132 at tt, at least one
# PRBS7 period
WORDS = 38
WIRE = {"sa": 1.0, "dly": 1.0}
# The run ends this long after the last word changes. Its four bits reached rxd and were
# strobed at most 1.56 ns after that change in run 22 (ss_hot), which leaves 0.4 ns to spare.
LAST_WORD_TAIL = 2.0e-9
LINE_END = 63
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
    parser.add_argument("--code-offset", type=int, default=0,
                        help="move both trained delay codes by this many codes before the transistor run")
    parser.add_argument("--wire-sa", type=float, default=1.0, help="scale of the amplifiers' wire loads")
    parser.add_argument("--wire-dly", type=float, default=1.0, help="scale of the delay lines' wire loads")
    parser.add_argument("--train-corner", default=None, help="train the logic on the model at this corner")
    parser.add_argument("--codes", default=None,
                        help="trim_e,trim_o,dly_e,dly_o in place of the logic's training, for example the "
                             "codes that the drift tracker held")
    parser.add_argument("--coupling", type=float, default=1.0,
                        help="scale of every coupling between the two dies, for the channel and the model")
    args = parser.parse_args()
    if not 0.0 < args.coupling <= 1.25:
        parser.error(f"--coupling {args.coupling} lies outside 0 to 1.25")
    if args.codes is not None:
        args.codes = given_codes(args.codes, parser)
    if args.train_corner is not None and args.train_corner not in spice.ALL_CORNERS:
        parser.error(f"unknown training corner {args.train_corner}")
    WIRE.update(sa=args.wire_sa, dly=args.wire_dly)
    corner, header, cells, channel, folder = bench_inputs(args, CELLS, "lane")
    return args, corner, header, cells, channel, folder


def given_codes(text, parser):
    """Four codes from 'trim_e,trim_o,dly_e,dly_o', each 0 to 63."""
    parts = text.split(",")
    if len(parts) != 4 or not all(part.strip().isdigit() for part in parts):
        parser.error(f"--codes needs four codes trim_e,trim_o,dly_e,dly_o, not {text!r}")
    values = [int(part) for part in parts]
    if any(value > LINE_END for value in values):
        parser.error(f"--codes {text!r} holds a code above {LINE_END}")
    return dict(zip(("trim_e", "trim_o", "dly_e", "dly_o"), values))


# coupling between the dies

# Inductors by die. The eddy loops stand for the logic die's thinned substrate, which lies under
# the transmit coils, so they stay with the logic die.
LOGIC_DIE = re.compile(r"^L(txc|txk|eddy)\d", re.I)
SRAM_DIE = re.compile(r"^L(rxc|rxk)\d", re.I)


def die_of(inductor):
    if LOGIC_DIE.match(inductor):
        return "logic"
    if SRAM_DIE.match(inductor):
        return "sram"
    raise spice.SpiceError(f"channel inductor {inductor} belongs to neither die")


def coupled_channel(channel, scale):
    """The channel netlist with every coupling between the two dies scaled: data to data, clock
    to clock, and the clock coil into the data coil and back. Couplings within one die (turn to
    turn, data coil to clock coil, coil to eddy loop) are left alone."""
    lines, scaled = [], 0
    for line in channel.splitlines():
        if line[:1] not in ("K", "k"):
            lines.append(line)
            continue
        fields = line.split()
        try:
            value = float(fields[3]) if len(fields) == 4 else None
        except ValueError:
            value = None
        if value is None or not -1.0 < value < 1.0:
            raise spice.SpiceError(f"garbled coupling line in the channel: {line!r}")
        if die_of(fields[1]) != die_of(fields[2]):
            fields[3] = f"{value * scale:.8f}"
            scaled += 1
        lines.append(" ".join(fields))
    if scaled == 0:
        raise spice.SpiceError("the channel holds no coupling between the two dies")
    check_passive(lines)
    return "\n".join(lines) + "\n"


def check_passive(lines):
    """Raise unless the coupled inductors' matrix is positive definite, since a scale above 1 can
    take a channel past what its self-inductances allow."""
    inductance, pairs = {}, []
    for line in lines:
        fields = line.split()
        if line[:1] in ("L", "l") and len(fields) == 4:
            try:
                inductance[fields[0]] = float(fields[3])
            except ValueError:
                raise spice.SpiceError(f"garbled inductor line in the channel: {line!r}") from None
        elif line[:1] in ("K", "k"):
            pairs.append((fields[1], fields[2], float(fields[3])))
    names = sorted({name for first, second, _ in pairs for name in (first, second)})
    missing = [name for name in names if name not in inductance]
    if missing:
        raise spice.SpiceError(f"the channel couples inductors it does not hold: {' '.join(missing)}")
    index = {name: i for i, name in enumerate(names)}
    matrix = np.diag([inductance[name] for name in names])
    for first, second, value in pairs:
        if abs(value) >= 1.0:
            raise spice.SpiceError(f"coupling {value:.4f} between {first} and {second} is not below 1")
        i, j = index[first], index[second]
        matrix[i, j] = matrix[j, i] = value * np.sqrt(inductance[first] * inductance[second])
    try:
        np.linalg.cholesky(matrix)
    except np.linalg.LinAlgError:
        raise spice.SpiceError("the scaled channel's inductance matrix is not positive definite") from None


def with_coupling(params, params_path, scale):
    """The model's parameters at a coupling scale, and a parameter file that holds them."""
    from model.params import load, save
    scaled = dict(params, coupling=float(scale))
    path = Path(params_path).with_name(f"params_coupling_{scale:.3f}.json")
    save(dict(load(params_path), coupling=float(scale)), path)
    return scaled, path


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
    for prefix, code in (("trime", codes["trim_e"]), ("trimo", codes["trim_o"]),
                         ("dlye", codes["dly_e"]), ("dlyo", codes["dly_o"])):
        for bit, value in enumerate(code_bits(code)):
            lines.append(driven(f"{prefix}{bit}", f"{prefix}{bit}", value, vdd))
    return "\n".join(lines) + "\n"


# decks

TX_PORTS = ("txd0 txd1 txd2 txd3 ck4_in rst en cken seg0 seg1 seg2 seg3 ckseg0 ckseg1 ckseg2 ckseg3 "
            "txc_p txc_n txk_p txk_n ck2_tx tx_word_clk vdd_txck vdd_ser vdd_pg vdd_drv vdd_ckdrv 0")
RX_PORTS = ("rxc_p rxc_n rxk_p rxk_n gate trime0 trime1 trime2 trime3 trime4 trime5 "
            "trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 dlye0 dlye1 dlye2 dlye3 dlye4 dlye5 "
            "dlyo0 dlyo1 dlyo2 dlyo3 dlyo4 dlyo5 "
            "rxd0 rxd1 rxd2 rxd3 ck2_rx vdd_bias vdd_sa_e vdd_sa_o vdd_dac_e vdd_dac_o vdd_sr vdd_des "
            "vdd_ckbias vdd_ckamp vdd_dly vdd_ckbuf 0")
SAVED = ["v(rxc_p)", "v(rxc_n)", "v(xrx.ck_e)", "v(xrx.ck_o)", "v(ck2_rx)", "v(rxd0)", "v(rxd1)",
         "v(rxd2)", "v(rxd3)", "v(xrx.qe)", "v(xrx.qo)", "v(ck2_tx)", "v(txc_p)", "v(txc_n)"]
CLOCK_PATH = ["v(rxk_p)", "v(rxk_n)", "v(xrx.ck_rx)", "v(xrx.ck_des)", "v(xrx.xckamp.duty_hi)",
              "v(xrx.xckamp.duty_lo)", "v(xrx.xdes.ae)", "v(xrx.xdes.ao)"]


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
    saved = SAVED + CLOCK_PATH + [f"i(v{supply})" for supply in SUPPLIES]
    parts += [
        OPTIONS,
        STRAIGHT_TO_SOURCE_STEPPING,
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
             "xser txd0 txd1 txd2 txd3 en ck4 ck4_b rst ck2_tx tx_word_clk dout dout_en vdd_ser 0 ser_4to1",
             "cw1 ck4 0 '1f*cscale'", "cw2 ck4_b 0 '1f*cscale'", "cw3 dout 0 '1f*cscale'",
             "cw4 ck2_tx 0 '1f*cscale'", "cw5 tx_word_clk 0 '1f*cscale'", "cw6 dout_en 0 '1f*cscale'",
             "xl1 dout vdd_txck 0 bench_load", "xl2 ck2_tx vdd_txck 0 bench_load",
             "xl4 dout_en vdd_txck 0 bench_load",
             "xl3 tx_word_clk vdd_txck 0 bench_load",
             f"vtxck vdd_txck 0 {vdd}", f"vser vdd_ser 0 {vdd}"] + clock_and_reset(vdd)
    for bit in range(4):
        parts.append(driven(f"txd{bit}", f"txd{bit}", 0, vdd))
    parts.append(driven("en", "en", 0, vdd))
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


def clock_start(time, waves, vdd):
    """Time from which ck2_rx runs steadily: its first falling edge after the last gap."""
    strobes = measure.crossings(time, waves["v(ck2_rx)"], vdd / 2, "fall")
    if len(strobes) < 4:
        raise measure.MeasureError("ck2_rx has too few edges in the lane run")
    gaps = np.flatnonzero(np.abs(np.diff(strobes) - 2 * PERIOD) > 0.1 * PERIOD)
    return float(strobes[gaps[-1] + 1] if len(gaps) else strobes[0])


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
    """Smallest pulse, each amplifier's margin, errors, and the span of sent bits that was taken."""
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
    return pulse, margins, errors, (shift, bits)


def model_figures(link, sent, span, codes, lead=16):
    """The model's margins and smallest pulse over the same sent bits as the transistor figures.

    The lane sends zeros before its first word, so the model's stream gets the same lead, and
    only the span that the lane took is read; the model repeats its stream, which the lead keeps
    out of that span.
    """
    first, count = span
    if first < 0 or count < 2 or first + count > len(sent):
        raise measure.MeasureError("the span of compared bits lies outside the sent stream")
    # keep the stream even, so each amplifier holds its parity across the repeat
    lead += (lead + len(sent)) % 2
    stream = np.concatenate([np.zeros(lead, dtype=int), np.asarray(sent, dtype=int)])
    lo, hi = lead + first, lead + first + count
    margins, pulses = {}, []
    for weighted in (True, False):
        for name, (decided, volts) in link.amplifier_inputs(stream, codes, weighted=weighted).items():
            inside = (decided >= lo) & (decided < hi)
            sign = 2 * stream[decided[inside]] - 1
            if weighted:
                margins[name] = float(np.min(sign * (volts[inside] - link.offset(name, codes))))
            else:
                pulses.append(float(np.min(sign * volts[inside])))
    return margins, min(pulses)


def margin_error_pct(model, lane):
    """Worse of the two amplifiers' model margin against the transistor margin, in percent."""
    if set(model) != {"even", "odd"} or set(lane) != {"even", "odd"}:
        raise measure.MeasureError("margins are needed for the even and the odd amplifier")
    errors = []
    for name in ("even", "odd"):
        reference = float(lane[name])
        if not np.isfinite(reference) or not np.isfinite(float(model[name])) or abs(reference) < 1e-6:
            raise measure.MeasureError(f"the {name} amplifier's margin cannot be compared")
        errors.append(100.0 * abs(float(model[name]) - reference) / abs(reference))
    return max(errors)


def line_room(code):
    """Codes left between a chosen delay code and the nearer end of its line."""
    if not 0 <= int(code) <= LINE_END:
        raise measure.MeasureError(f"delay code {code} lies outside its line")
    return min(int(code), LINE_END - int(code))


def energies(time, waves, vdd, start, stop):
    """Energy per bit of each supply between start and stop, in joules."""
    bits = (stop - start) / UI
    return {supply: measure.energy_per_bit(time, -waves[f"i(v{supply})"], vdd, start, stop, bits)
            for supply in SUPPLIES}


def needed(waves, names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise measure.MeasureError(f"the lane run saved no {', '.join(missing)}")


def clock_lobe_figures(time, waves, start, stop, clock):
    """The clock coil's smallest lobes against the clock amplifier's settled thresholds, in mV."""
    needed(waves, ["v(rxk_p)", "v(rxk_n)"])
    missing = [key for key in ("settled_share", "peak_positive", "peak_negative") if key not in clock]
    if missing:
        raise measure.MeasureError(f"the block runs give no settled clock threshold ({', '.join(missing)})")
    vdiff = waves["v(rxk_p)"] - waves["v(rxk_n)"]
    positive, negative = measure.lobe_peaks(time, vdiff, start, stop, PERIOD)
    result = measure.lobe_margin(positive, negative, clock["settled_share"], clock["peak_positive"],
                                 clock["peak_negative"])
    return {
        "clock_lobe_margin_mv": result["margin"] * 1e3,
        "clock_lobe_margin_positive_mv": result["margins"]["positive"] * 1e3,
        "clock_lobe_margin_negative_mv": result["margins"]["negative"] * 1e3,
        "clock_lobe_min_positive_mv": result["smallest"]["positive"] * 1e3,
        "clock_lobe_min_negative_mv": result["smallest"]["negative"] * 1e3,
        "clock_threshold_positive_mv": result["thresholds"]["positive"] * 1e3,
        "clock_threshold_negative_mv": result["thresholds"]["negative"] * 1e3,
        "clock_lobes": len(positive) + len(negative),
    }


def capture_figures(time, waves, vdd, start, stop):
    """Each latch's settling after its amplifier's clock, the deserialiser's setup to the next
    rising ck_des, and its clock to output, over the decisions between start and stop, in ps."""
    needed(waves, ["v(xrx.ck_des)", "v(xrx.qe)", "v(xrx.qo)", "v(xrx.ck_e)", "v(xrx.ck_o)", "v(xrx.xdes.ae)",
                   "v(xrx.xdes.ao)"])
    level = vdd / 2
    ck_des = waves["v(xrx.ck_des)"]
    figures = {}
    for name, latch, clock_name, stage in (("even", "v(xrx.qe)", "v(xrx.ck_e)", "v(xrx.xdes.ae)"),
                                           ("odd", "v(xrx.qo)", "v(xrx.ck_o)", "v(xrx.xdes.ao)")):
        resolve = measure.output_delays(time, waves[clock_name], waves[latch], level, start, stop)
        setup = measure.setup_times(time, waves[latch], ck_des, level, start, stop)
        clock_to_q = measure.output_delays(time, ck_des, waves[stage], level, start, stop)
        figures[name] = {"resolve": resolve.max(), "setup": setup.min(), "clock_to_q": clock_to_q.max(),
                         "changes": len(setup)}
    return {
        "capture_setup_ps": figures["odd"]["setup"] * 1e12,
        "capture_setup_even_ps": figures["even"]["setup"] * 1e12,
        "capture_changes_odd": figures["odd"]["changes"],
        "capture_changes_even": figures["even"]["changes"],
        "lane_resolve_even_ps": figures["even"]["resolve"] * 1e12,
        "lane_resolve_odd_ps": figures["odd"]["resolve"] * 1e12,
        "lane_clock_to_q_ps": max(figures[name]["clock_to_q"] for name in ("even", "odd")) * 1e12,
    }


def duty_figures(time, waves, start, stop):
    """The duty-cycle loop's largest move over the settled stretch, in mV."""
    needed(waves, ["v(xrx.xckamp.duty_hi)", "v(xrx.xckamp.duty_lo)"])
    drift = [measure.period_mean_drift(time, waves[node], start, stop, PERIOD)
             for node in ("v(xrx.xckamp.duty_hi)", "v(xrx.xckamp.duty_lo)")]
    return {"duty_drift_mv": max(drift) * 1e3}


def timing_figures(params):
    """The model's capture timing from the block runs, in ps."""
    timing = params["timing"]
    return {f"timing_{key}_ps": float(timing[key]) * 1e12 for key in ("resolve", "setup", "clock_to_q")}


# one lane run

def simulated_time(name, stop, share=0.1):
    """A progress report for a transient, one line each time another share of it is done."""
    reached = [0.0]

    def report(time):
        if time >= reached[0] + share * stop:
            reached[0] = time
            log(f"{name}: {time * 1e9:.1f} of {stop * 1e9:.1f} ns simulated")
    return report


def run_lane(header, cells, channel, corner, folder, codes, words, name, word_clock):
    """Simulate the lane with the given words and codes; return time and waves."""
    vdd = corner["vdd"]
    first_rise, period = word_clock
    # each word changes half a word clock before the ck2_tx edge that takes it
    word_times = first_rise - period / 2 + period * np.arange(len(words))
    stop = word_times[-1] + LAST_WORD_TAIL
    deck = lane_deck(header, cells, channel, vdd, codes, words, word_times, stop)
    spice.run(deck, folder, name, progress=simulated_time(name, stop))
    log(f"{name}: {len(words) * 4} bits simulated")
    time, waves = spice.read_table(folder / "lane.txt")
    (folder / "lane.txt").rename(folder / f"{name}.txt")
    return time, waves, word_times, stop


def delay_sweep(header, cells, folder):
    """All 64 codes of one delay line at the lane's wire loads, on the delay bench's own deck."""
    from benches import delay_post
    title, _, body = (ROOT / "benches" / "delay.sp").read_text().partition("\n")
    body, count = re.subn(r"^\.param wire_dly=\S+$", f".param wire_dly={WIRE['dly']:g}", body, flags=re.M)
    if count != 1:
        raise spice.SpiceError("the delay deck sets no single .param wire_dly")
    spice.run("\n".join([title, header, cells, body]), folder, "delay")
    try:
        rise, fall, period = delay_post.delays(delay_post.read_data(folder / "delay.data"))
        return delay_post.figures(rise, fall, period)
    except delay_post.DelayError as exc:
        raise measure.MeasureError(f"delay sweep: {exc}") from exc


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    return child_cpu_seconds() + clock.process_time()


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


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
    from model.blocks import measure_blocks
    from model.link import Codes, LinkModel
    from tb.train import train

    args, corner, header, cells, channel, folder = setting()
    vdd = corner["vdd"]
    cpu = {"start": cpu_seconds()}

    # wire-load scales reach every deck, the block runs' too, through the header
    header = header.rstrip("\n") + f"\n.param wire_sa={WIRE['sa']:g} wire_dly={WIRE['dly']:g}\n"
    log(f"corner {corner['name']}, run folder {folder}, clock amplifier seed {sys.modules['putik.decks'].SEED_CLOCK}")

    # block runs for the model
    log("block runs for the model")
    params = measure_blocks(header, cells, channel, corner, folder / "blocks")
    params_path = folder / "blocks" / "params.json"

    # Train on another corner's block runs when asked. The comparison keeps the lane corner's
    # own block runs, so the model and the transistors see the same devices.
    if args.train_corner and args.train_corner != corner["name"]:
        log(f"block runs at {args.train_corner} for training")
        train_corner = dict(spice.ALL_CORNERS[args.train_corner], name=args.train_corner)
        train_header = spice.header_for(args.train_corner).rstrip("\n") + \
            f"\n.param wire_sa={WIRE['sa']:g} wire_dly={WIRE['dly']:g}\n"
        measure_blocks(train_header, cells, channel, train_corner, folder / "train_blocks")
        params_path = folder / "train_blocks" / "params.json"
    cpu["blocks"] = cpu_seconds()

    # The block runs stay at full coupling, as the model's own scale takes them down.
    if args.coupling != 1.0:
        log(f"couplings between the dies scaled by {args.coupling:g}, in the channel and the model")
        channel = coupled_channel(channel, args.coupling)
        params, params_path = with_coupling(params, params_path, args.coupling)

    # training by the logic on the model
    if args.codes is not None:
        codes = dict(args.codes)
        log("codes given, no training: " + ", ".join(f"{key} {value}" for key, value in codes.items()))
    else:
        log("training putik_tx and putik_rx in Icarus on the model")
        trained = train(params_path, folder / "train")
        if not trained["trained"]:
            raise measure.MeasureError(f"training did not finish: status {trained['status']:#04x}, "
                                       f"flags {trained['flags']}")
        codes = {key: int(trained[key]) for key in ("trim_e", "trim_o", "dly_e", "dly_o")}
        log("trained codes " + ", ".join(f"{key} {value}" for key, value in codes.items()))

    # move the delay codes off the trained ones when asked, to place the model's code among its neighbours
    if args.code_offset:
        for key in ("dly_e", "dly_o"):
            codes[key] = int(codes[key]) + args.code_offset
            line_room(codes[key])
        log(f"delay codes moved by {args.code_offset:+d} to {codes['dly_e']} / {codes['dly_o']}")
    cpu["train"] = cpu_seconds()

    # PRBS run on the transistors
    cells_mm = with_mismatch(cells)
    word_clock = word_clock_edges(header, cells, vdd, folder, RESET_END + 3e-9)
    log(f"first ck2_tx edge {word_clock[0] * 1e12:.1f} ps")
    words, sent = prbs_words(args.words)
    time, waves, word_times, stop = run_lane(header, cells_mm, channel, corner, folder, codes, words, "prbs",
                                             word_clock)
    cpu["lane"] = cpu_seconds()

    # comparison and figures
    link = LinkModel(params, noise_mv=0.0)
    model_codes = Codes(**codes)
    aperture = link.aperture()
    offsets_v = {name: link.offset_v(name, codes[f"trim_{name[0]}"]) for name in ("even", "odd")}
    # Compare from the first word whose four bits were all decided after the receive clock runs
    # steadily. A word leaves up to 670 ps after its oldest decision, so the words read in the
    # first three clock periods can still hold a decision from before a gap.
    started = clock_start(time, waves, vdd)
    window = max(SETTLE, started + 3 * PERIOD)
    received = received_bits(time, waves, vdd, window)
    result = measure.compare_prbs(sent, received)

    # take sampling instants from the same steady start, so no edge inside a gap is read as a bit
    instants, owners = sampling_instants(time, waves, vdd, max(SETTLE, started), aperture["centroid_s"])
    pulse, margins, _, span = pulse_figures(time, waves, sent, instants, owners,
                                            (aperture["offsets_s"], aperture["weights"]), offsets_v)
    model_margins, model_pulse = model_figures(link, sent, span, model_codes)
    timing = LinkModel(params).timing_figures(model_codes)
    per_supply = energies(time, waves, vdd, SETTLE, word_times[-1])

    figures = {
        "errors": result["errors"],
        "bits": result["bits"],
        "bits_simulated": len(sent),
        "rx_clock_start_ns": started * 1e9,
        "compare_from_ns": window * 1e9,
        "pulse_min_mv": pulse * 1e3,
        "margin_even_mv": margins["even"] * 1e3,
        "margin_odd_mv": margins["odd"] * 1e3,
        "model_margin_even_mv": model_margins["even"] * 1e3,
        "model_margin_odd_mv": model_margins["odd"] * 1e3,
        "margin_error_pct": margin_error_pct(model_margins, margins),
        "model_pulse_min_mv": model_pulse * 1e3,
        "energy_pj_per_bit": sum(per_supply.values()) * 1e12,
        **timing,
    }
    for group, supplies in GROUPS.items():
        figures[f"energy_{group}_pj"] = sum(per_supply[s] for s in supplies) * 1e12
    for key, value in codes.items():
        figures[f"code_{key}"] = value
    figures["room_dly_e"] = line_room(codes["dly_e"])
    figures["room_dly_o"] = line_room(codes["dly_o"])
    figures["code_offset"] = args.code_offset
    figures.update({
        "offset_trimmed_even_mv": offsets_v["even"] * 1e3,
        "offset_trimmed_odd_mv": offsets_v["odd"] * 1e3,
        "aperture_centroid_ps": aperture["centroid_s"] * 1e12,
        "cpu_blocks_s": cpu["blocks"] - cpu["start"],
        "cpu_train_s": cpu["train"] - cpu["blocks"],
        "cpu_lane_s": cpu["lane"] - cpu["train"],
        "cpu_s": cpu_seconds() - cpu["start"],
    })
    report(figures)

    # clock path and capture over the settled stretch
    decided = (instants[0] - PERIOD / 2, instants[span[1] - 1] + PERIOD)
    report({**capture_figures(time, waves, vdd, *decided), **timing_figures(params),
            **duty_figures(time, waves, window, word_times[-1])})
    report(clock_lobe_figures(time, waves, window, word_times[-1], params["clock"]))

    # Sweep the delay line's 64 codes when its wire loads differ from the delay bench's own, so
    # the step and range are printed at the loads that the lane ran on. The lane's figures are
    # printed first, so a failed sweep still leaves them in the log.
    if WIRE["dly"] != 1.0:
        log(f"delay line over all 64 codes at wire_dly {WIRE['dly']:g}")
        start = cpu_seconds()
        sweep = delay_sweep(header, cells, folder / "delay")
        report({**{f"delay_{key}": value for key, value in sweep.items()},
                "cpu_delay_s": cpu_seconds() - start})


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError, KeyError) as exc:
        print(f"lane bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
