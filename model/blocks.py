"""Block runs for the link model"""

import multiprocessing
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model.params import AMPLIFIERS, CODES, save, validate
from putik import decks, measure, spice
from putik.decks import BENCH_LOAD, EDGE, PERIOD, UI, clock_and_reset, code_bits, driven, pwl_bits

ROOT = Path(__file__).resolve().parent.parent
OPTIONS = ".options method=gear reltol=1e-3 rshunt=1e8 klu"
TIME_MAX = "2p"
# independent groups of block runs at once: the clock, the delay lines and the enable, the amplifiers
BLOCK_GROUPS = 3

# link run: the frame starts at the ck4_in rising edge before the first ck2_tx edge after reset
FRAME = 1.25e-9 + EDGE / 2
WORD_LEAD = 170e-12
# The serialiser holds the data bridge off in reset and turns it on with the first nibble that it
# takes, so the bridge drives from the frame's first bit.
DRIVER_ON = 0.0
LONE = {"even": (3, 0), "odd": (5, 1)}
LOOKBACK = 2 * PERIOD
RESPONSE = (200e-12, 750e-12)
SUPPLY_STEP = 0.035
STEP_PERIODS = 3
STEP_START = 750e-12
LINE_STEP_PERIODS = 4
# the driven all-zero stretch must repeat within this rms from one period to the next
DRIVEN_REPEAT = 2e-3
# the clock amplifier's duty-cycle loop moves its edges for about 5 ns after the start, so the
# clock's arrival is read after that, once the supply is back at its nominal value
ARRIVAL_START = 5.5e-9
ARRIVAL_PERIODS = 4

# enable run: the last idle word, a quiet word and the first wake word, the D of each nibble's
# gearbox flops set half a period after the ck2_tx edge before the one that launches it
ENABLE_WORDS = ((0x0E1B, 1), (0x0000, 0), (0xFFFF, 1))
ENABLE_RUN_IN = 2
ENABLE_FLOP = "DFFHQNx1_ASAP7_75t_R"
ENABLE_FIRST_D = FRAME + PERIOD
ENABLE_FIRST_WINDOW = 150e-12
ENABLE_TAIL = 0.6e-9
# Against 2 ps, a 3 ps step limit moved the window openings by 0.7 ps or less and the slot
# peaks by 0.07 mA or less, at ff_cold and ss_hot, for 30 % less CPU time (run N11 in
# runs/tx.md). At 4 ps the run stopped with a time step too small at ff_cold.
ENABLE_STEP = "3p"

# delay run: the code changes this long before the edge that measures it enters the line
CODE_LEAD = 40e-12
DELAY_FIRST = 0.5e-9
# a delay table that misses a measured check code by more than this fails the run
SUPERPOSITION_LIMIT = 10e-12
CHECK_CODES = (33, 35, 39)

# capture run: one cycle that sets the flops, then the data moves later before each ck_des edge
CAPTURE_FIRST = 0.25e-9
CAPTURE_OFFSETS = np.concatenate([[60e-12], np.arange(32e-12, -17e-12, -4e-12)])
# the deserialiser's setup is the data lead at which its clock to output grows by this share
CAPTURE_PUSHOUT = 0.10
LATCH_LOW = 80e-12

# amplifier runs
VCM_RATIO = 2 / 3
NOISE_BAND = (1e6, 1e12)

TX_PORTS = ("txd0 txd1 txd2 txd3 ck4_in rst en cken seg0 seg1 seg2 seg3 ckseg0 ckseg1 ckseg2 ckseg3 "
            "txc_p txc_n txk_p txk_n ck2_tx tx_word_clk vdd_txck vdd_ser vdd_pg vdd_drv vdd_ckdrv 0")


def log(message):
    print(f"# blocks: {message}", flush=True)


def with_wire(header, wire):
    """The header with the wire-load scales set once."""
    wire = {"sa": 1.0, "dly": 1.0, **(wire or {})}
    for key in ("sa", "dly"):
        if not re.search(rf"\bwire_{key}\s*=", header):
            header = header.rstrip("\n") + f"\n.param wire_{key}={wire[key]:g}\n"
    return header


def transient(stop, saved, table, max_step=TIME_MAX):
    return [OPTIONS, ".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {stop:.4e} 0 {max_step}", f"wrdata {table} {' '.join(saved)}", ".endc", ".end"]


# driver into channel, with the clock amplifier

def link_deck(header, cells, channel, vdd):
    """Transmit slice, channel, data coil loads and the clock amplifier, with one lone 1 of each parity."""
    parts = ["putik model block run: driver into channel", header, cells, channel, BENCH_LOAD,
             (ROOT / "spice" / "putik_tx.spice").read_text(),
             f"xtx {TX_PORTS} putik_tx",
             "xch txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n 0 coil_channel"]

    # data coil: bias, both amplifiers held in precharge, their DACs at code 0
    parts += ["xbiasd rxc_p rxc_n vcm_data vdd_rx 0 rx_bias",
              "xsae rxc_p rxc_n ck_hold tp_e tn_e oute_p oute_n vdd_rx 0 sa_strongarm_e",
              "xsao rxc_p rxc_n ck_hold tp_o tn_o outo_p outo_n vdd_rx 0 sa_strongarm_o",
              "xdace trim0 trim0 trim0 trim0 trim0 trim0 tp_e tn_e vdd_rx 0 trim_dac6_e",
              "xdaco trim0 trim0 trim0 trim0 trim0 trim0 tp_o tn_o vdd_rx 0 trim_dac6_o",
              driven("hold", "ck_hold", 0, vdd), driven("trim", "trim0", 0, vdd)]
    for node in ("oute_p", "oute_n", "outo_p", "outo_n", "tp_e", "tn_e", "tp_o", "tn_o", "vcm_data", "vcm_clock"):
        parts.append(f"cw_{node} {node} 0 '1f*cscale'")

    # clock coil into the clock amplifier, loaded by two delay-line inputs
    parts += ["xbiask rxk_p rxk_n vcm_clock vdd_rx 0 rx_bias",
              "xckamp rxk_p rxk_n ck_rx vdd_ckamp 0 clk_hyst_amp_mm",
              "cw_ck_rx ck_rx 0 '1f*cscale'",
              "xlde ck_rx vdd_rx 0 bench_load", "xldo ck_rx vdd_rx 0 bench_load"]
    for node in ("txc_p", "txc_n", "txk_p", "txk_n", "rxc_p", "rxc_n", "rxk_p", "rxk_n"):
        parts.append(f"ct_{node} {node} 0 '10f*cscale'")
    parts += ["cw_ck2 ck2_tx 0 '1f*cscale'", "xl2 ck2_tx vdd_rx 0 bench_load",
              "cw_word tx_word_clk 0 '1f*cscale'", "xlw tx_word_clk vdd_rx 0 bench_load"]

    # supplies, the clock amplifier's stepped while the lone bits pass for its supply sensitivity
    for supply in ("vdd_txck", "vdd_ser", "vdd_pg", "vdd_drv", "vdd_ckdrv", "vdd_rx"):
        parts.append(f"v{supply} {supply} 0 {vdd}")
    low, high = vdd - SUPPLY_STEP, vdd + SUPPLY_STEP
    plateau = STEP_PERIODS * PERIOD
    first, second, back = (FRAME + STEP_START + k * plateau for k in (0, 1, 2))
    parts.append(f"vvdd_ckamp vdd_ckamp 0 pwl(0 {vdd} {first:.4e} {vdd} {first + 30e-12:.4e} {low} "
                 f"{second:.4e} {low} {second + 30e-12:.4e} {high} {back:.4e} {high} {back + 30e-12:.4e} {vdd})")

    # clock, reset, enables and words
    parts += clock_and_reset(vdd)
    parts.append(driven("en", "en", 1, vdd))
    parts.append(driven("cken", "cken", 1, vdd))
    for seg in range(4):
        parts.append(driven(f"seg{seg}", f"seg{seg}", 1, vdd))
        parts.append(driven(f"ckseg{seg}", f"ckseg{seg}", 1, vdd))
    words = np.zeros((8, 4), dtype=int)
    for word, bit in LONE.values():
        words[word, bit] = 1
    times = FRAME - WORD_LEAD + 2 * PERIOD * np.arange(len(words))
    for bit in range(4):
        parts.append(pwl_bits(f"txd{bit}", f"txd{bit}", [0.0] + list(times), [0] + list(words[:, bit]), vdd))

    # Go straight to source stepping. Gmin stepping fails on this deck at every corner and took
    # 7 to 14 CPU s before source stepping found the same operating point.
    parts.append(".options noopiter gminsteps=0")

    # end half a period after the arrival window, room for ck_rx to follow the last ck4_in edge
    # read by up to 240 ps (120 ps at ss_hot)
    saved = ["v(ck4_in)", "v(ck2_tx)", "v(rxc_p)", "v(rxc_n)", "v(rxk_p)", "v(rxk_n)", "v(ck_rx)"]
    stop = max(launch("odd") + RESPONSE[1] + 20e-12, ARRIVAL_START + (ARRIVAL_PERIODS + 0.5) * PERIOD)
    return "\n".join(parts + transient(stop, saved, "link.txt")) + "\n"


def launch(name):
    word, bit = LONE[name]
    return FRAME + word * 2 * PERIOD + bit * UI


def pulse_response(time, vdiff, name, step=0.5e-12):
    """One lone bit's response from its nominal launch: half its difference from the all-zero
    stream one lookback earlier, on a fixed grid."""
    start = launch(name)
    grid = np.arange(round((RESPONSE[1] - RESPONSE[0]) / step)) * step + RESPONSE[0]
    now = measure.sample(time, vdiff, start + grid)
    before = measure.sample(time, vdiff, start + grid - LOOKBACK)
    volts = 0.5 * (now - before)
    size = float(np.max(np.abs(volts)))
    leading = volts[np.argmax(np.abs(volts) > 0.5 * size)]
    if size <= 0 or leading <= 0:
        raise measure.MeasureError(f"the lone {name} bit shows no leading positive lobe")
    ends = np.concatenate([volts[:20], volts[-20:]])
    if np.max(np.abs(ends)) > 0.05 * size:
        raise measure.MeasureError(f"the lone {name} bit's response runs past its window")
    return {"start": RESPONSE[0], "step": step, "volts": volts.tolist()}


def crosstalk(time, vdiff, step=0.5e-12):
    """The clock's crosstalk on the data coil over one period, with the data bridge off."""
    grid = np.arange(round(PERIOD / step)) * step
    folds = [measure.sample(time, vdiff, FRAME + k * PERIOD + grid) for k in (-2, -1)]
    if np.max(np.abs(folds[0] - folds[1])) > 0.2 * np.max(np.abs(folds[0])) + 1e-3:
        raise measure.MeasureError("the clock crosstalk does not repeat from one period to the next")
    return {"start": 0.0, "step": step, "volts": (0.5 * (folds[0] + folds[1])).tolist()}


def zero_stream(pulses, step):
    """The sum of lone-bit pulses that an all-zero stream means over one period, bit 0 launched at 0."""
    grid = np.arange(round(PERIOD / step)) * step
    total = np.zeros_like(grid)
    reach = max(entry["start"] + entry["step"] * len(entry["volts"]) for entry in pulses.values())
    for bit in range(-int(np.ceil(reach / UI)) - 1, 2):
        entry = pulses["even" if bit % 2 == 0 else "odd"]
        table = entry["start"] + entry["step"] * np.arange(len(entry["volts"]))
        total -= np.interp(grid - bit * UI, table, entry["volts"], left=0.0, right=0.0)
    return total


def driven_level(time, vdiff, pulses, crosstalk_table, step=0.5e-12):
    """The data coil's level over one period with the data bridge on, beyond what its lone-bit
    pulses and the clock crosstalk with the bridge off explain, from the all-zero stretch."""
    first = FRAME + DRIVER_ON + RESPONSE[1]
    last = launch("even") + RESPONSE[0]
    periods = range(int(np.ceil((first - FRAME) / PERIOD - 1e-9)), int(np.floor((last - FRAME) / PERIOD + 1e-9)))
    if len(periods) < 2:
        raise measure.MeasureError("the driven all-zero stretch holds fewer than two whole periods")
    if time[-1] < FRAME + (periods[-1] + 1) * PERIOD:
        raise measure.MeasureError("the record ends inside the driven all-zero stretch")

    # fold the stretch and check that it repeats
    grid = np.arange(round(PERIOD / step)) * step
    folds = np.array([measure.sample(time, vdiff, FRAME + k * PERIOD + grid) for k in periods])
    mean = folds.mean(axis=0)
    spread = float(np.sqrt(np.max(np.mean((folds - mean) ** 2, axis=1))))
    if spread > DRIVEN_REPEAT:
        raise measure.MeasureError(f"the driven all-zero stretch does not repeat from one period to the next "
                                   f"({spread * 1e3:.2f} mV rms)")

    # take away the zeros' pulses and the undriven crosstalk
    if abs(crosstalk_table["step"] - step) > 1e-18 or len(crosstalk_table["volts"]) != len(grid):
        raise measure.MeasureError("the crosstalk table is not on the driven level's grid")
    level = mean - zero_stream(pulses, step) - np.asarray(crosstalk_table["volts"])
    return {"start": 0.0, "step": step, "volts": level.tolist()}


def edge_delay(sources, outputs, after, before, shortest=50e-12):
    """Median delay from each source edge to the first output edge at least `shortest` later."""
    delays = []
    for edge in sources[(sources > after) & (sources < before)]:
        later = outputs[outputs > edge + shortest]
        if len(later) == 0:
            raise measure.MeasureError(f"no output edge follows the source edge at {edge * 1e12:.0f} ps")
        delays.append(later[0] - edge)
    if len(delays) < 2:
        raise measure.MeasureError("too few edges to measure a delay")
    delays = np.array(delays)
    if np.ptp(delays) > 10e-12:
        raise measure.MeasureError(f"edge delays spread over {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.median(delays))


def clock_arrival(time, waves, vdd):
    """ck_rx after the ck4_in source edges, and the clock amplifier's delay per volt of supply."""
    source = waves["v(ck4_in)"]
    output = waves["v(ck_rx)"]
    arrival = {}
    for edge in ("rise", "fall"):
        src = measure.crossings(time, source, vdd / 2, edge)
        out = measure.crossings(time, output, vdd / 2, edge)
        arrival[edge] = edge_delay(src, out, ARRIVAL_START, ARRIVAL_START + ARRIVAL_PERIODS * PERIOD)

    # rising delay at the low and high supply steps
    src = measure.crossings(time, source, vdd / 2, "rise")
    out = measure.crossings(time, output, vdd / 2, "rise")
    first, plateau = FRAME + STEP_START, STEP_PERIODS * PERIOD
    low = edge_delay(src, out, first + 60e-12, first + plateau - 150e-12)
    high = edge_delay(src, out, first + plateau + 60e-12, first + 2 * plateau - 150e-12)
    return arrival, (low - high) / (2 * SUPPLY_STEP)


def clock_peaks(time, waves):
    """The clock coil's positive and negative differential peaks over the settled stretch after
    the supply steps, the stretch that the threshold runs repeat, in volts."""
    keep = (time >= settled_periods(time)[0] * PERIOD + FRAME)
    vdiff = waves["v(rxk_p)"][keep] - waves["v(rxk_n)"][keep]
    if vdiff.size < 10 or not np.all(np.isfinite(vdiff)):
        raise measure.MeasureError("the clock coil's settled stretch is short or garbled")
    positive, negative = float(vdiff.max()), float(-vdiff.min())
    if positive <= 0 or negative <= 0:
        raise measure.MeasureError("the clock coil shows no lobe of one sign")
    return positive, negative


def settled_periods(time):
    """The first and the one past the last whole clock period of the link run after ARRIVAL_START."""
    first = int(np.ceil((ARRIVAL_START - FRAME) / PERIOD - 1e-9))
    last = int(np.floor((time[-1] - FRAME) / PERIOD + 1e-9))
    if last - first < 2:
        raise measure.MeasureError("the link run holds fewer than two settled clock periods")
    return first, last


def clock_period(time, waves, step=0.5e-12):
    """One period of the clock coil's mode and half difference, folded from the settled stretch
    after the supply steps, from a ck4_in rising edge."""
    first, last = settled_periods(time)
    grid = np.arange(round(PERIOD / step)) * step
    folds = {}
    for name in ("v(rxk_p)", "v(rxk_n)"):
        folds[name] = np.array([measure.sample(time, waves[name], FRAME + k * PERIOD + grid)
                                for k in range(first, last)])
    half = 0.5 * (folds["v(rxk_p)"] - folds["v(rxk_n)"])
    mode = 0.5 * (folds["v(rxk_p)"] + folds["v(rxk_n)"])
    size = 2 * float(np.min([half.mean(axis=0).max(), -half.mean(axis=0).min()]))
    if size <= 0:
        raise measure.MeasureError("the settled clock period shows no lobe of one sign")
    spread = 2 * float(np.max(np.abs(half - half.mean(axis=0))))
    if spread > PERIOD_REPEAT * size:
        raise measure.MeasureError(f"the settled clock period does not repeat: {spread * 1e3:.1f} mV "
                                   f"against a {size * 1e3:.0f} mV lobe")
    return {"step": step, "mode": mode.mean(axis=0).tolist(), "half": half.mean(axis=0).tolist()}


def run_link(header, cells, channel, vdd, folder):
    spice.run(link_deck(header, cells, channel, vdd), folder, "link")
    time, waves = spice.read_table(Path(folder) / "link.txt")
    vdiff = waves["v(rxc_p)"] - waves["v(rxc_n)"]
    pulses = {name: pulse_response(time, vdiff, name) for name in AMPLIFIERS}
    arrival, clock_slope = clock_arrival(time, waves, vdd)
    ck2 = measure.crossings(time, waves["v(ck2_tx)"], vdd / 2, "rise")
    ck2 = ck2[ck2 > FRAME]
    if len(ck2) == 0 or ck2[0] > FRAME + PERIOD:
        raise measure.MeasureError("ck2_tx does not rise within a period of the frame's start")
    undriven = crosstalk(time, vdiff)
    return {"pulse": pulses, "crosstalk": undriven, "driven": driven_level(time, vdiff, pulses, undriven),
            "arrival": arrival,
            "clock_slope": clock_slope, "peaks": clock_peaks(time, waves), "period": clock_period(time, waves),
            "ck2_tx": float(ck2[0] - FRAME), "time": time, "waves": waves}


# the data bridge's enable, launched with the words as the gearbox launches them

def enable_nibbles(words=ENABLE_WORDS):
    """The nibbles of the enable run, txd0 first in each, with the bridge's enable of each."""
    nibbles = [([0, 0, 0, 0], 0)] * ENABLE_RUN_IN
    for word, on in words:
        for nibble in range(4):
            nibbles.append(([word >> (4 * nibble + bit) & 1 for bit in range(4)], on))
    return nibbles


def enable_deck(header, cells, channel, vdd, words=ENABLE_WORDS):
    """Transmit slice into the channel, its txd and en from kit flops on ck2_tx as the gearbox
    launches them, through a quiet word between driven ones."""
    nibbles = enable_nibbles(words)
    parts = ["putik model block run: data bridge enable", header, cells, channel, BENCH_LOAD,
             decks.kit_cells([ENABLE_FLOP]),
             (ROOT / "spice" / "putik_tx.spice").read_text(),
             f"xtx {TX_PORTS.replace('txc_p', 'drv_p', 1)} putik_tx",
             "vitx drv_p txc_p 0",
             "xch txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n 0 coil_channel"]

    # Receive coils on their bias networks. The amplifiers' inputs moved no slot peak by over
    # 0.003 mA, so they are left out (runs/tx.md).
    parts += ["xbiasd rxc_p rxc_n vcm_data vdd_rx 0 rx_bias", "xbiask rxk_p rxk_n vcm_clock vdd_rx 0 rx_bias",
              "cw_vcm_data vcm_data 0 '1f*cscale'", "cw_vcm_clock vcm_clock 0 '1f*cscale'"]
    for node in ("txc_p", "txc_n", "txk_p", "txk_n", "rxc_p", "rxc_n", "rxk_p", "rxk_n"):
        parts.append(f"ct_{node} {node} 0 '10f*cscale'")
    parts += ["cw_ck2 ck2_tx 0 '1f*cscale'", "cw_word tx_word_clk 0 '1f*cscale'",
              "xlw tx_word_clk vdd_rx 0 bench_load"]
    for supply in ("vdd_txck", "vdd_ser", "vdd_pg", "vdd_drv", "vdd_ckdrv", "vdd_rx", "vdd_logic"):
        parts.append(f"v{supply} {supply} 0 {vdd}")

    # gearbox flops on ck2_tx
    # The flops give QN, so each D carries the inverse of the level launched.
    times = [0.0] + [ENABLE_FIRST_D + k * 2 * PERIOD for k in range(len(nibbles) - 1)]
    for index, name in enumerate(("txd0", "txd1", "txd2", "txd3", "en")):
        levels = [1 - (on if name == "en" else bits[index]) for bits, on in nibbles]
        parts.append(pwl_bits(f"d_{name}", f"d_{name}", times, levels, vdd))
        parts.append(f"xff_{name} ck2_tx d_{name} {name} vdd_logic 0 {ENABLE_FLOP}")
        parts.append(f"cw_{name} {name} 0 '1f*cscale'")
        parts.append(f"cw_d_{name} d_{name} 0 '1f*cscale'")

    # clock, reset and both bridges at full strength
    parts += clock_and_reset(vdd)
    parts.append(driven("cken", "cken", 1, vdd))
    for seg in range(4):
        parts.append(driven(f"seg{seg}", f"seg{seg}", 1, vdd))
        parts.append(driven(f"ckseg{seg}", f"ckseg{seg}", 1, vdd))

    # The operating point keeps ngspice's own order of methods. Source stepping alone, as the
    # link run takes it, failed on this deck at ss with 0.735 V and 0 C.

    stop = FRAME + (len(nibbles) + 1) * 2 * PERIOD + ENABLE_TAIL
    saved = ["v(ck2_tx)", "v(xtx.win)", "i(vitx)", "v(rxc_p)", "v(rxc_n)"]
    return "\n".join(parts + transient(stop, saved, "enable.txt", ENABLE_STEP)) + "\n"


def enable_slots(time, waves, vdd, count):
    """The window openings of each nibble's four bits: the serialiser takes a nibble on the
    ck2_tx edge after the one that launched it and drives its first bit in the window that
    opens next after ENABLE_FIRST_WINDOW, and the others follow a UI apart. The first window
    alone is read, since a window that closes late can run into the next."""
    edges = measure.crossings(time, waves["v(ck2_tx)"], vdd / 2, "rise")
    opens = measure.crossings(time, waves["v(xtx.win)"], vdd / 2, "rise")
    if len(edges) < count + 1:
        raise measure.MeasureError(f"ck2_tx rose {len(edges)} times, fewer than the {count + 1} the nibbles need")
    firsts = []
    for nibble in range(count):
        later = opens[opens > edges[nibble + 1] + ENABLE_FIRST_WINDOW]
        if len(later) == 0:
            raise measure.MeasureError(f"the record ends before the windows of nibble {nibble}")
        firsts.append(later[0])
    firsts = np.array(firsts)
    lags = firsts - edges[1:count + 1]
    if np.ptp(lags) > 10e-12:
        raise measure.MeasureError(f"the first window follows its ck2_tx edge by {np.ptp(lags) * 1e12:.1f} ps more "
                                   f"in one nibble than in another")
    return (firsts[:, None] + UI * np.arange(4)[None, :]).reshape(-1)


def run_enable(header, cells, channel, vdd, folder, words=ENABLE_WORDS):
    """Slot by slot counts of the enable run and the enable's lead at each switch, in bits."""
    spice.run(enable_deck(header, cells, channel, vdd, words), folder, "enable")
    time, waves = spice.read_table(Path(folder) / "enable.txt")
    nibbles = enable_nibbles(words)
    opens = enable_slots(time, waves, vdd, len(nibbles))
    bits = np.array([bit for nibble, _ in nibbles for bit in nibble])
    on = np.array([enabled for _, enabled in nibbles for _ in range(4)], dtype=bool)
    # The bridge's current peaks up to about a UI after its window opens, so each slot is read
    # about its own pulse.
    delay = measure.pulse_delay(time, waves["i(vitx)"], opens, bits, on, UI)
    along, either = measure.slot_peaks(time, waves["i(vitx)"], opens, bits, UI, delay)

    # The first nibble follows the flops' power-up state, so its slots are not judged.
    judged = slice(4, None)
    missed, extra, reference = measure.enable_errors(along[judged], either[judged], on[judged])
    leads = measure.enable_leads(missed, extra, on[judged])
    enable = {"missed_bits": int(missed.sum()), "extra_bits": int(extra.sum()), "slots": int(missed.size),
              "reference_a": reference, "pulse_delay_s": delay}
    for direction in ("on", "off"):
        found = sorted(set(leads[direction]))
        if len(found) != 1:
            raise measure.MeasureError(f"the enable's switches {direction} give leads {found}, not one lead")
        enable[f"{direction}_lead_bits"] = found[0]
    return enable


# delay lines and receive clock buffers

def dwell_periods(wire_dly):
    """Periods each code is held: both edges enter after the change and leave before the next."""
    return 3 if wire_dly <= 1 else 4


def code_plan():
    """Codes of the even and odd lines in each dwell. Every change only switches loads on, since
    a load switched off a few hundred picoseconds earlier still weighs more than one long off.
    Both start at 0. The even line climbs the lower half's binary weights; the odd line takes
    the upper half's ends, 32 and 63, and codes 33, 35 and 39, which check the table."""
    even = [0, 1, 3, 7, 15, 31]
    odd = [0, 32, 33, 35, 39, 63]
    return even, odd


def delay_deck(header, cells, vdd, wire_dly):
    """Both delay lines from a buffered bench clock into rx_clkbuf, whose outputs carry the
    amplifiers' and deserialiser's clock inputs, each code changed just before a rising edge
    and held until both edges have left; then the supply stepped at code 32.

    A sweep of all 64 codes held this way cost 131 CPU s at tt, so the lines are measured at
    the lower half's binary weights, at both ends of the upper half and at three codes that
    check the table."""
    dwell = dwell_periods(wire_dly) * PERIOD
    plans = code_plan()
    stop = DELAY_FIRST + len(plans[0]) * dwell
    parts = ["putik model block run: delay lines and receive clock buffers", header, cells,
             f"vck ck_src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "rck ck_src ck_in '1k*rscale'",
             "* the clock amplifier's two output inverters",
             "Nb1p ck_mid ck_in vdd_rx vdd_rx pmos_lvt nfin=2 l=20n",
             "Nb1n ck_mid ck_in 0 0 nmos_lvt nfin=2 l=20n",
             "Nb2p ck_rx ck_mid vdd_rx vdd_rx pmos_lvt nfin=4 l=20n",
             "Nb2n ck_rx ck_mid 0 0 nmos_lvt nfin=4 l=20n",
             "xdlye ck_rx dlye0 dlye1 dlye2 dlye3 dlye4 dlye5 ck_dlye vdd_dly 0 dly_line",
             "xdlyo ck_rx dlyo0 dlyo1 dlyo2 dlyo3 dlyo4 dlyo5 ck_dlyo vdd_dly 0 dly_line",
             "xckbuf ck_dlye ck_dlyo gate ck_e ck_o ck_des ck2_rx vdd_ckbuf 0 rx_clkbuf",
             driven("gate", "gate", 0, vdd)]

    # clock pins of the amplifiers (tail and precharge gates) and the deserialiser's clock inverters
    for pin in ("ck_e", "ck_o"):
        parts += [f"Nt_{pin} 0 {pin} 0 0 nmos_slvt nfin=8 l=20n",
                  f"Np_{pin} vdd_rx {pin} vdd_rx vdd_rx pmos_slvt nfin=8 l=20n"]
    for pin in ("ck_des", "ck2_rx"):
        parts += [f"Nn_{pin} 0 {pin} 0 0 nmos_lvt nfin=2 l=20n",
                  f"Np_{pin} vdd_rx {pin} vdd_rx vdd_rx pmos_lvt nfin=2 l=20n"]
    for node in ("ck_rx", "ck_dlye", "ck_dlyo", "ck2_rx"):
        parts.append(f"cw_{node} {node} 0 '1f*cscale'")
    for node in ("ck_e", "ck_o", "ck_des"):
        parts.append(f"cs_{node} {node} 0 '3f*cscale'")

    # codes, each changed CODE_LEAD before a rising edge, then both at 32 for the supply steps
    times = [DELAY_FIRST + k * dwell - CODE_LEAD for k in range(len(plans[0]))] + [stop - CODE_LEAD]
    for prefix, plan in (("dlye", plans[0]), ("dlyo", plans[1])):
        for bit in range(6):
            levels = [code_bits(code)[bit] for code in plan] + [code_bits(32)[bit]]
            parts.append(pwl_bits(f"{prefix}{bit}", f"{prefix}{bit}", times, levels, vdd))

    # supplies, the lines' and buffers' stepped after the sweep
    parts.append(f"vvdd_rx vdd_rx 0 {vdd}")
    low, high = vdd - SUPPLY_STEP, vdd + SUPPLY_STEP
    first, second, end = (stop + k * LINE_STEP_PERIODS * PERIOD for k in (0, 1, 2))
    for supply in ("vdd_dly", "vdd_ckbuf"):
        parts.append(f"v{supply} {supply} 0 pwl(0 {vdd} {first:.4e} {vdd} {first + 30e-12:.4e} {low} "
                     f"{second:.4e} {low} {second + 30e-12:.4e} {high} {end:.4e} {high})")
    saved = ["v(ck_rx)", "v(ck_dlye)", "v(ck_dlyo)", "v(ck_e)", "v(ck_o)", "v(ck_des)", "v(ck2_rx)"]
    # Keep the lane's 2 ps step limit. A 4 ps limit kept the line's range but made the line and
    # buffer about 4 ps slower than in the lane, which moved every sampling instant late. The run
    # stops a quarter period after the second plateau, because no later edge is read.
    return "\n".join(parts + transient(end + PERIOD / 4, saved, "delay.txt")) + "\n"


def first_after(edges, t):
    later = edges[edges > t]
    if len(later) == 0:
        raise measure.MeasureError(f"no edge after {t * 1e12:.0f} ps")
    return float(later[0])


def held_delay(inputs, outputs, applied, until):
    """Delay of the first input edge after a code change, which must leave the line before the
    next change so that it saw only its own code. Edges pair in order, since a delay can be
    longer than a period."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    outputs = outputs[outputs > inputs[0]]
    later = np.flatnonzero(inputs > applied)
    if len(later) == 0 or later[0] >= len(outputs):
        raise measure.MeasureError(f"no edge enters the line after {applied * 1e12:.0f} ps")
    entered, left = inputs[later[0]], outputs[later[0]]
    if not 0 < left - entered < 3 * PERIOD:
        raise measure.MeasureError(f"the edge at {entered * 1e12:.0f} ps pairs with no output edge")
    if left > until:
        return None
    return float(left - entered)


def swept_delays(edges, line, wire_dly):
    """One line's rising and falling delay in each dwell of the sweep."""
    dwell = dwell_periods(wire_dly) * PERIOD
    count = len(code_plan()[0])
    out = {}
    for edge in ("rise", "fall"):
        values = []
        for k in range(count):
            change = DELAY_FIRST + k * dwell - CODE_LEAD
            value = held_delay(edges["ck_rx"][edge], edges[line][edge], change, change + dwell)
            if value is None:
                raise measure.MeasureError(f"a {edge} edge left {line} after the next code change")
            values.append(value)
        out[edge] = np.array(values)
    return out


def weighted_delays(delay, bits=6):
    """Delay at every code of a bits-wide code from the delays at codes 0, 1, 3, 7, 15, ...,
    each bit's weight being the step that switches its load on."""
    weights = [delay[(2 << bit) - 1] - delay[(1 << bit) - 1] for bit in range(bits)]
    if min(weights) <= 0:
        raise measure.MeasureError("a delay-line bit does not add delay")
    return np.array([delay[0] + sum(w for bit, w in enumerate(weights) if code >> bit & 1)
                     for code in range(1 << bits)])


def halves_delays(delay):
    """Delay at every code from the lower half's binary weights (codes 0, 1, 3, 7, 15 and 31)
    and the upper half's ends (32 and 63).

    The lower half is the weighted sum. The upper half takes the lower half's shape scaled to
    its own span, d(32 + c) = d(32) + (d(63) - d(32)) (d(c) - d(0)) / (d(31) - d(0)), because the
    most significant bit's load weighs less with the lower loads off than with them on: the
    weighted sum of all six bits put codes 32 to 40 up to 6 ps late at the fast corners, against
    the delay bench's 64 codes (doc/failures/model-delay-table-superposition.md)."""
    missing = [code for code in (0, 1, 3, 7, 15, 31, 32, 63) if code not in delay]
    if missing:
        raise measure.MeasureError(f"the delay table needs the line's delay at codes {missing}")
    lower = weighted_delays({code: delay[code] for code in (0, 1, 3, 7, 15, 31)}, bits=5)
    span = lower[-1] - lower[0]
    if delay[63] <= delay[32]:
        raise measure.MeasureError("the line's upper half does not add delay")
    upper = delay[32] + (delay[63] - delay[32]) * (lower - lower[0]) / span
    return np.concatenate([lower, upper])


def delay_tables(time, waves, vdd, wire_dly):
    """Both lines' rising and falling delay at every code from the lower half's binary weights
    and the upper half's ends, and the receive buffers' delays.

    The lines are one schematic with equal loads, so the weights of either line serve both,
    moved by their difference at code 0.
    """
    names = ("ck_rx", "ck_dlye", "ck_dlyo", "ck_e", "ck_o", "ck_des", "ck2_rx")
    edges = {name: {edge: measure.crossings(time, waves[f"v({name})"], vdd / 2, edge) for edge in ("rise", "fall")}
             for name in names}
    measured = {"even": swept_delays(edges, "ck_dlye", wire_dly), "odd": swept_delays(edges, "ck_dlyo", wire_dly)}
    plans = dict(zip(AMPLIFIERS, code_plan()))
    tables, worst = {}, 0.0
    for edge in ("rise", "fall"):
        skew = measured["odd"][edge][0] - measured["even"][edge][0]
        if abs(skew) > 5e-12:
            raise measure.MeasureError(f"the two lines differ by {skew * 1e12:.1f} ps at code 0")

        # delays on the even line's scale, then each bit's weight
        delay = {}
        for name, plan in plans.items():
            for code, value in zip(plan, measured[name][edge]):
                delay.setdefault(code, value - (skew if name == "odd" else 0.0))
        table = halves_delays(delay)
        worst = max(worst, *(abs(table[code] - delay[code]) for code in CHECK_CODES))
        tables.setdefault("even", {})[edge] = table.tolist()
        tables.setdefault("odd", {})[edge] = (table + skew).tolist()
    if worst > SUPERPOSITION_LIMIT:
        raise measure.MeasureError(f"the lines' table misses a check code by {worst * 1e12:.1f} ps")
    for name in AMPLIFIERS:
        for edge in ("rise", "fall"):
            values = np.array(tables[name][edge])
            if np.any(values <= 0) or np.any(np.diff(values) < -2e-12):
                raise measure.MeasureError(f"the {name} line's {edge} delay is not positive and rising")

    # receive buffers over the sweep
    stop = DELAY_FIRST + len(code_plan()[0]) * dwell_periods(wire_dly) * PERIOD
    sweep = (DELAY_FIRST, stop)
    buffer = {"ck_e": edge_delay(edges["ck_dlye"]["rise"], edges["ck_e"]["rise"], *sweep, shortest=5e-12),
              "ck_o": edge_delay(edges["ck_dlyo"]["fall"], edges["ck_o"]["rise"], *sweep, shortest=5e-12),
              "ck_des": edge_delay(edges["ck_dlye"]["rise"], edges["ck_des"]["rise"], *sweep, shortest=5e-12)}
    toggles = edges["ck_dlye"]["fall"]
    rises = edges["ck2_rx"]["rise"]
    rises = rises[(rises > sweep[0]) & (rises < sweep[1])]
    if len(rises) < 4:
        raise measure.MeasureError("ck2_rx does not run in the delay sweep")
    buffer["ck2_rx"] = float(np.median([r - toggles[toggles < r - 5e-12][-1] for r in rises]))

    # line and buffer delay per volt of supply at code 32
    expected = tables["even"]["rise"][32] + buffer["ck_e"]
    sources, outputs = edges["ck_rx"]["rise"], edges["ck_e"]["rise"]
    plateau = LINE_STEP_PERIODS * PERIOD
    low = edge_delay(sources, outputs, stop + 60e-12, stop + plateau - expected, shortest=expected - 100e-12)
    high = edge_delay(sources, outputs, stop + plateau + 60e-12, stop + 2 * plateau - expected,
                      shortest=expected - 100e-12)
    return tables, buffer, (low - high) / (2 * SUPPLY_STEP), worst


def run_delay(header, cells, vdd, wire_dly, folder):
    spice.run(delay_deck(header, cells, vdd, wire_dly), folder, "delay")
    time, waves = spice.read_table(Path(folder) / "delay.txt")
    return delay_tables(time, waves, vdd, wire_dly)


# deserialiser capture

def capture_deck(header, cells, vdd):
    """The deserialiser fed by two SR latches whose decisions move later before each ck_des edge,
    clocked through the drive stage that rx_clkbuf gives ck_des."""
    parts = ["putik model block run: deserialiser capture", header, cells,
             f"vck ck_src 0 pulse(0 {vdd} {CAPTURE_FIRST:.4e} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "rck ck_src ck_in '1k*rscale'",
             "Nc1p nd1 ck_in vdd_rx vdd_rx pmos_slvt nfin=2 l=20n",
             "Nc1n nd1 ck_in 0 0 nmos_slvt nfin=2 l=20n",
             "Nc2p ck_des nd1 vdd_rx vdd_rx pmos_slvt nfin=4 l=20n",
             "Nc2n ck_des nd1 0 0 nmos_slvt nfin=3 l=20n",
             "cs_ck_des ck_des 0 '3f*cscale'",
             "xsre se_n re_n qe qe_n vdd_rx 0 sr_latch",
             "xsro so_n ro_n qo qo_n vdd_rx 0 sr_latch",
             "xdes qe qo ck_des ck2_rx rxd0 rxd1 rxd2 rxd3 vdd_rx 0 deser_2to4",
             driven("ck2", "ck2_rx", 0, vdd), f"vvdd_rx vdd_rx 0 {vdd}"]

    # the slice's dummies and wire loads on the latch outputs
    for node in ("qe_n", "qo_n"):
        parts += [f"Nd_{node} {node} 0 0 0 nmos_lvt nfin=1 l=20n",
                  f"Nu_{node} {node} vdd_rx vdd_rx vdd_rx pmos_lvt nfin=1 l=20n"]
    for node in ("qe", "qo", "qe_n", "qo_n", "nd1", "ck_in"):
        parts.append(f"cw_{node} {node} 0 '1f*cscale'")

    # Each latch input falls like an amplifier's output, LATCH_LOW long. The even latch toggles
    # every cycle and the odd one takes the opposite value, so each lead is tried on both edges.
    inputs = {name: [(0.0, vdd)] for name in ("se_n", "re_n", "so_n", "ro_n")}
    for k, lead in enumerate(CAPTURE_OFFSETS):
        fall = CAPTURE_FIRST + EDGE / 2 + k * PERIOD - lead
        for name in (("se_n", "ro_n") if k % 2 == 0 else ("re_n", "so_n")):
            inputs[name] += [(fall - 5e-12, vdd), (fall + 5e-12, 0.0), (fall + LATCH_LOW, 0.0),
                             (fall + LATCH_LOW + 10e-12, vdd)]
    for name, points in inputs.items():
        parts.append(f"v{name} {name} 0 pwl({' '.join(f'{t:.4e} {v:.4f}' for t, v in points)})")
    stop = CAPTURE_FIRST + len(CAPTURE_OFFSETS) * PERIOD + PERIOD / 2
    saved = ["v(ck_des)", "v(qe)", "v(qo)", "v(xdes.ae)", "v(xdes.ao)"]
    return "\n".join(parts + transient(stop, saved, "capture.txt")) + "\n"


def capture_timing(time, waves, vdd):
    """The deserialiser's setup and clock to output, the slower of the data's two edges.

    Each data crossing is paired with the nearest rising ck_des, so data that comes after its
    edge has a negative lead and is not taken. The clock to output at the largest leads is the
    reference, and the setup is the lead, interpolated, at which it grows by CAPTURE_PUSHOUT,
    or the smallest lead still captured where the capture fails outright.

    A failed capture leaves its flop one value behind, so that flop's next trial, of the other
    edge at a smaller lead, can read as failed too. It always follows a real failure of the
    first edge at a larger lead, so the slower edge's setup, which is returned, stands.
    """
    missing = [name for name in ("v(ck_des)", "v(qe)", "v(qo)", "v(xdes.ae)", "v(xdes.ao)") if name not in waves]
    if missing:
        raise measure.MeasureError(f"the capture run saved no {', '.join(missing)}")
    level = vdd / 2
    edges = measure.crossings(time, waves["v(ck_des)"], level, "rise")
    if len(edges) < 4:
        raise measure.MeasureError("ck_des does not run in the capture run")
    trials = {"rise": [], "fall": []}
    for data, output in (("v(qe)", "v(xdes.ae)"), ("v(qo)", "v(xdes.ao)")):
        for edge in ("rise", "fall"):
            outputs = measure.crossings(time, waves[output], level, edge)
            for change in measure.crossings(time, waves[data], level, edge):
                clock = float(edges[np.argmin(np.abs(edges - change))])
                lead = clock - change
                if abs(lead) > PERIOD / 2 or clock + 0.6 * PERIOD > time[-1]:
                    continue
                taken = outputs[(outputs > clock) & (outputs < clock + 0.6 * PERIOD)]
                trials[edge].append((lead, float(taken[0] - clock) if len(taken) else None))

    setups, delays = [], []
    for edge, rows in trials.items():
        rows.sort(key=lambda row: -row[0])
        if len(rows) < 4 or any(delay is None for _, delay in rows[:2]):
            raise measure.MeasureError(f"the deserialiser does not take the {edge} data at the largest leads")
        reference = float(np.median([delay for _, delay in rows[:2]]))
        limit = (1 + CAPTURE_PUSHOUT) * reference
        passed = None
        for lead, delay in rows:
            if delay is not None and delay <= limit:
                passed = (lead, delay)
                continue
            if passed is None:
                raise measure.MeasureError(f"the {edge} data's clock to output grows at the largest lead")
            if delay is None:
                setups.append(passed[0])
            else:
                setups.append(passed[0] + (limit - passed[1]) * (lead - passed[0]) / (delay - passed[1]))
            break
        else:
            raise measure.MeasureError(f"the {edge} data is taken at every lead tried, down to "
                                       f"{rows[-1][0] * 1e12:.1f} ps")
        delays.append(reference)
    return max(setups), max(delays)


def run_capture(header, cells, vdd, folder):
    spice.run(capture_deck(header, cells, vdd), folder, "capture")
    time, waves = spice.read_table(Path(folder) / "capture.txt")
    return capture_timing(time, waves, vdd)


# amplifier offset against trim code, the DAC at its binary weights

def offset_plan():
    """Codes whose thresholds set the table: magnitude 0, each magnitude bit alone with the sign
    set, and the full negative code as a check on the other sign."""
    return [0] + [32 | 1 << bit for bit in range(5)] + [31]


def run_offsets(header, cells, corner, seed, folder):
    """Offset against trim code of one mismatch sample, which repeats the lane's draw for the seed."""
    from benches import sa_offset
    from benches.mismatch import apply_mismatch
    text = apply_mismatch(apply_mismatch(cells, "sa_strongarm", seed), "trim_dac6", sa_offset.DAC_SEED_BASE + seed)

    # magnitude 0 first, then each code in a window about its expected threshold
    span = (-0.06, 0.06, 9)
    control = sa_offset.set_code(0) + sa_offset.search("code0", *span)
    output = spice.run(sa_offset.deck(header, text, corner, control), folder, f"offset{seed}_zero")
    base = sa_offset.threshold(output, "code0", *span[:2])
    if base is None:
        raise spice.SpiceError(f"seed {seed}: offset at trim code 0 beyond +-60 mV")

    control, windows = [], {}
    for code in offset_plan()[1:]:
        weight = (code & 31) * 2.0e-3
        centre = base + (weight if code & 32 else -weight)
        windows[code] = (centre - 0.5 * weight - 3e-3, centre + 0.5 * weight + 3e-3, 6)
        control += sa_offset.set_code(code) + sa_offset.search(f"code{code}", *windows[code])
    output = spice.run(sa_offset.deck(header, text, corner, control), folder, f"offset{seed}_bits")
    thresholds = {0: base}
    for code, (low, high, _) in windows.items():
        thresholds[code] = sa_offset.threshold(output, f"code{code}", low, high)
        if thresholds[code] is None:
            raise spice.SpiceError(f"seed {seed}: trim code {code} moved the offset outside "
                                   f"{low * 1e3:.1f} to {high * 1e3:.1f} mV")
    return offset_table(thresholds)


def offset_table(thresholds):
    """Offset at every code from the sign-set binary weights. The sign only swaps the DAC's two
    outputs, so the other sign takes the same weights, scaled to meet its measured full code."""
    weights = [thresholds[32 | 1 << bit] - thresholds[0] for bit in range(5)]
    if min(weights) <= 0:
        raise measure.MeasureError("a trim bit with the sign set does not raise the offset")
    scale = (thresholds[0] - thresholds[31]) / sum(weights)
    if not 0.8 < scale < 1.25:
        raise measure.MeasureError(f"the two signs' full codes differ by a factor {scale:.2f}")
    table = []
    for code in range(CODES):
        moved = sum(w for bit, w in enumerate(weights) if code >> bit & 1)
        table.append(thresholds[0] + (moved if code & 32 else -scale * moved))
    return table


# amplifier input noise

def noise_deck(header, cells, vdd):
    """The even amplifier held at the start of its integration for an ngspice .noise run.

    With ck high the precharge devices are off and the input pair's drains would run to
    ground at DC, so each drain is held at the level where the latch pair begins to conduct,
    through a 0 V sense source to one ideal supply. The drains' noise currents then flow in
    the sense sources, and two CCVS turn them into the output. KLU breaks .noise, so the
    sparse solver is used.
    """
    copy = decks.subckt_copy(cells, "sa_strongarm_e", "sa_noise")
    copy = re.sub(r"^(\.subckt\s+sa_noise\b[^\n]*)", r"\1 sense_p sense_n", copy, flags=re.M | re.I)
    held = "\n".join(["vsense_p drain_p hold 0", "vsense_n drain_n hold 0",
                      f"vhold hold vss {0.55 * vdd:.4f}",
                      "hsense_p sense_p vss vsense_p 1k", "hsense_n sense_n vss vsense_n 1k"])
    copy = re.sub(r"^\.ends\b[^\n]*", held + "\n.ends sa_noise", copy, flags=re.M | re.I)
    low, high = NOISE_BAND
    return "\n".join([
        "putik model block run: amplifier input noise", header, cells, copy,
        f"vsup vdd_rx 0 {vdd}", f"vck ck 0 {vdd}",
        f"vinp inp 0 dc {VCM_RATIO * vdd:.4f} ac 1", f"vinn inn 0 {VCM_RATIO * vdd:.4f}",
        "xsa inp inn ck tp tn outp outn vdd_rx 0 sense_p sense_n sa_noise",
        "xdac trim0 trim0 trim0 trim0 trim0 trim0 tp tn vdd_rx 0 trim_dac6_e",
        "vtrim trim0 0 0",
        "cop outp 0 '1f*cscale'", "con outn 0 '1f*cscale'", "ctp tp 0 '1f*cscale'", "ctn tn 0 '1f*cscale'",
        ".options sparse",
        ".control", f"noise v(sense_p, sense_n) vinp dec 20 {low:.3e} {high:.3e}",
        "setplot noise1", "wrdata noise.txt inoise_spectrum", ".endc", ".end"]) + "\n"


def input_noise(frequency, density, offsets, weights):
    """rms input noise of a decision: the input noise density filtered by the aperture."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise measure.MeasureError("the noise spectrum is short or garbled")
    weights = np.asarray(weights, dtype=float) / np.sum(weights)
    offsets = np.asarray(offsets, dtype=float)

    # spread each weight over its own step, so the sampled aperture has no comb response
    step = float(np.median(np.diff(offsets)))
    response = np.abs(np.exp(-2j * np.pi * frequency[:, None] * offsets[None, :]) @ weights)
    response *= np.abs(np.sinc(frequency * step))
    return float(np.sqrt(np.trapezoid(density ** 2 * response ** 2, frequency)))


def run_noise(header, cells, vdd, aperture, folder):
    spice.run(noise_deck(header, cells, vdd), folder, "noise")
    path = Path(folder) / "noise.txt"
    if not path.exists():
        raise spice.SpiceError("the noise run wrote no spectrum")
    data = np.loadtxt(path, ndmin=2)
    return input_noise(data[:, 0], data[:, 1], aperture["offsets"], aperture["weights"])


# clock amplifier thresholds against the lobe

# Each share of the lobe is placed within this, from a bracket whose ends were both run.
SHARE_TOLERANCE = 0.02
SHARE_FIRST_LOW = 0.5
SHARE_FLOOR = 0.1
# The settled share lay one or two brackets above the start-up share at every locked corner in
# run 22, so its search starts one bracket above and moves at most this many brackets from there.
GUESS_MOVES = 3
# the folded clock period must repeat within this share of the lobe
PERIOD_REPEAT = 0.03
HARMONICS = 24
RAMP_PERIODS = 2
SETTLE_TIME = 6e-9
HOLD_TIME = 3e-9
# an output edge belongs to a lobe from this long before its peak to as long before the next peak
EDGE_LEAD = 60e-12
SIGNS = {1: "positive", -1: "negative"}


def series(values, harmonics=HARMONICS):
    """A periodic table as a sum of PERIOD's harmonics in ngspice's expression syntax, and the
    largest miss of that sum on the table."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    spectrum = np.fft.rfft(values) / count
    phase = 2 * np.pi * np.arange(count) / count
    rebuilt = np.full(count, spectrum[0].real)
    terms = [f"{spectrum[0].real:.6g}"]
    for k in range(1, harmonics + 1):
        a, b = 2 * spectrum[k].real, -2 * spectrum[k].imag
        rebuilt += a * np.cos(k * phase) + b * np.sin(k * phase)
        omega = 2 * np.pi * k / PERIOD
        terms.append(f"{a:+.6g}*cos({omega:.6e}*time){b:+.6g}*sin({omega:.6e}*time)")
    return "".join(terms), float(np.max(np.abs(rebuilt - values)))


def lobe_peaks(period, start, stop):
    """(time, sign) of every lobe peak of the repeated period from start to stop."""
    half = np.asarray(period["half"])
    phases = {1: np.argmax(half) * period["step"], -1: np.argmin(half) * period["step"]}
    peaks = []
    for k in range(int(np.floor(start / PERIOD)) - 1, int(np.ceil(stop / PERIOD)) + 1):
        for sign, phase in phases.items():
            at = k * PERIOD + phase
            if start <= at <= stop:
                peaks.append((at, sign))
    return sorted(peaks)


def quiet_phase(period):
    """Phase within the period where the difference is smallest, for a step of the lobe's size."""
    return float(np.argmin(np.abs(period["half"])) * period["step"])


def startup_plan(share):
    """Envelope points, stop time and check time of a start from rest: the lobes ramp up from the
    operating point over RAMP_PERIODS to the share and hold it, and every lobe after SETTLE_TIME
    is checked for at least HOLD_TIME."""
    # From rest the loop starts saturated and may skip lobes for a few ns while it pulls the
    # clock in (at ss_hot 0.8 of the lobe ran steadily only from 3.1 ns). That is harmless,
    # because the first quiet window of the training schedule lasts 512 words, so only a clock
    # that still misses lobes once its loop has settled fails to start.
    ramp = RAMP_PERIODS * PERIOD
    checked = ramp + np.ceil(SETTLE_TIME / PERIOD) * PERIOD
    stop = checked + np.ceil(HOLD_TIME / PERIOD) * PERIOD + UI
    return [(0.0, 0.0), (ramp, share), (stop, share)], stop, checked


def settled_plan(share, period):
    """Envelope points, stop time and step time of a settled run: the full lobe for at least
    SETTLE_TIME after the ramp, then the share from a quiet instant for at least HOLD_TIME."""
    ramp = RAMP_PERIODS * PERIOD
    step = ramp + np.ceil(SETTLE_TIME / PERIOD) * PERIOD + quiet_phase(period)
    stop = step + np.ceil(HOLD_TIME / PERIOD) * PERIOD + UI
    edge = 2e-12
    return [(0.0, 0.0), (ramp, 1.0), (step - edge, 1.0), (step + edge, share), (stop, share)], stop, step


def threshold_deck(header, cells, vdd, period, envelope, stop, index):
    """The clock amplifier alone on the repeated clock coil period, its difference scaled by an envelope."""
    mode, mode_miss = series(period["mode"])
    half, half_miss = series(period["half"])
    size = float(np.max(np.abs(period["half"])))
    if max(mode_miss, half_miss) > 0.01 * size:
        raise measure.MeasureError(f"{HARMONICS} harmonics miss the clock period by "
                                   f"{max(mode_miss, half_miss) * 1e3:.2f} mV")
    points = " ".join(f"{t:.5e} {v:.5f}" for t, v in envelope)

    # The harmonic sums set no breakpoints, where a table of the period would cut the time step
    # at each of its points. The solver options are those of the clock-path bench, since with
    # gear and KLU the operating point failed at ss_hot. Both gmin methods fail here before
    # source stepping finds the operating point, so the run goes straight to source stepping,
    # which left every run's lobes and missed sign as they were at ss_hot and tt.
    return "\n".join([
        "putik model block run: clock amplifier against the lobe", header, cells, BENCH_LOAD,
        f"venv envelope 0 pwl({points})",
        f"bmode mode 0 v = {mode}",
        f"bhalf half 0 v = v(envelope) * ({half})",
        "einp inp mode half 0 1", "einn inn mode half 0 -1",
        f"vsup vdd_ckamp 0 {vdd}",
        "xckamp inp inn ck_rx vdd_ckamp 0 clk_hyst_amp_mm", "cw ck_rx 0 '1f*cscale'",
        "xlde ck_rx vdd_ckamp 0 bench_load", "xldo ck_rx vdd_ckamp 0 bench_load",
        ".options rshunt=1e9 noopiter gminsteps=0", ".control", f"tran 1p {stop:.4e} 0 2p",
        f"wrdata threshold{index}.txt v(ck_rx)", ".endc", ".end"]) + "\n"


def lobe_hits(time, out, peaks, vdd):
    """Whether each lobe gets exactly one output edge of its own sign, rising for a positive lobe."""
    if len(peaks) < 2:
        raise measure.MeasureError("too few lobes to check")
    ends = [at for at, _ in peaks[1:]] + [peaks[-1][0] + UI]
    if time[0] > peaks[0][0] - EDGE_LEAD or time[-1] < ends[-1] - EDGE_LEAD:
        raise measure.MeasureError("the clock amplifier's record does not cover every checked lobe")
    edges = sorted([(t, 1) for t in measure.crossings(time, out, vdd / 2, "rise")]
                   + [(t, -1) for t in measure.crossings(time, out, vdd / 2, "fall")])
    hits = []
    for (at, sign), end in zip(peaks, ends):
        inside = [edge for t, edge in edges if at - EDGE_LEAD < t < end - EDGE_LEAD]
        hits.append(inside == [sign])
    return np.array(hits)


def missed_sign(peaks, hits):
    """The sign of the first lobe that misses its edge, or "both" when lobes of both signs miss
    their own edges, each after the lobe before it got its edge. None when every lobe hits."""
    own = {peaks[j][1] for j in range(len(peaks)) if not hits[j] and (j == 0 or hits[j - 1])}
    if not own:
        return None
    if len(own) == 2:
        return "both"
    first = next(j for j in range(len(peaks)) if not hits[j])
    return SIGNS[peaks[first][1]]


def bracket(runs, what, tolerance, low, floor):
    """The bisection on the lobe's share: (low, high) within twice the tolerance, with runs(low)
    false and runs(high) true, from the full lobe down."""
    high = 1.0

    # halve the lower end until it fails
    while runs(low):
        if low <= floor:
            raise measure.MeasureError(f"the clock amplifier's {what} run still passes at {low:.2f} of the lobe")
        high, low = low, max(floor, 0.5 * low)

    # bisect until the midpoint lies within the tolerance of either end
    while high - low > 2 * tolerance:
        middle = 0.5 * (high + low)
        if runs(middle):
            high = middle
        else:
            low = middle
    return low, high


def search_share(trial, what, tolerance=SHARE_TOLERANCE, low=SHARE_FIRST_LOW, floor=SHARE_FLOOR, guess=None):
    """Smallest share of the lobe at which trial(share) runs, within tolerance.

    trial returns (runs, missed sign). The full lobe must run and a lower share must fail, so
    both ends of the bracket are run. Returns the share, the missed sign just below it and the
    bracket.

    With a guess, the bisection's own bracket about it is run first, and moved up or down by
    one bracket at a time until one end runs and the other fails. The bisection then takes a
    share at or above one that ran as running, and one at or below a failure as failing, as it
    already assumes, so it ends on the same bracket with fewer runs.
    """
    outcomes = {}

    def ran(share):
        if share not in outcomes:
            outcomes[share] = trial(share)
        return outcomes[share]

    def runs(share):
        if share in outcomes:
            return outcomes[share][0]
        if any(result[0] and known <= share for known, result in outcomes.items()):
            return True
        if any(not result[0] and known >= share for known, result in outcomes.items()):
            return False
        return ran(share)[0]

    # prove the upper end at the full lobe
    if not ran(1.0)[0]:
        raise measure.MeasureError(f"the clock amplifier's {what} run fails on the full lobe")

    # try the guess's bracket and its neighbours
    if guess is not None:
        def cell(share):
            return bracket(lambda trial_share: trial_share >= share, what, tolerance, low, floor)
        try:
            lower, upper = cell(guess)
            for _ in range(GUESS_MOVES):
                if not ran(upper)[0]:
                    if upper >= 1.0:
                        break
                    lower, upper = cell(np.nextafter(upper, 2.0))
                elif ran(lower)[0]:
                    lower, upper = cell(lower)
                else:
                    break
        except measure.MeasureError:
            pass

    low, high = bracket(runs, what, tolerance, low, floor)
    return 0.5 * (high + low), ran(low)[1], (low, high)


def share_trial(header, cells, vdd, period, folder, kind, log_line=None):
    """A trial function for search_share: one run of the amplifier at a share of the lobe."""
    count = []

    def trial(share):
        index = f"_{kind}{len(count)}"
        count.append(share)
        if kind == "startup":
            envelope, stop, checked = startup_plan(share)
        else:
            envelope, stop, checked = settled_plan(share, period)
        spice.run(threshold_deck(header, cells, vdd, period, envelope, stop, index), folder, f"threshold{index}")

        # check every lobe from the ramp or the step, the last one's window ending inside the record
        time, out = spice.read_wrdata(Path(folder) / f"threshold{index}.txt", ["ck_rx"])
        peaks = lobe_peaks(period, checked, stop - UI)
        hits = lobe_hits(time, out["ck_rx"], peaks, vdd)
        missed = missed_sign(peaks, hits)
        if log_line:
            log_line(f"{kind} share {share:.3f}: {int(hits.sum())} of {len(hits)} lobes"
                     + (f", {missed} missed first" if missed else ""))
        return missed is None, missed

    return trial


def lobe_thresholds(header, cells, vdd, period, folder):
    """Start-up and settled shares of the lobe, and the sign missed first just below the settled share."""
    startup, _, startup_bracket = search_share(share_trial(header, cells, vdd, period, folder, "startup", log),
                                               "start-up")
    above = startup + startup_bracket[1] - startup_bracket[0]
    settled, missed, settled_bracket = search_share(share_trial(header, cells, vdd, period, folder, "settled", log),
                                                    "settled", guess=above)
    return {"startup_share": startup, "settled_share": settled, "settled_missed_sign": missed,
            "startup_bracket": list(startup_bracket), "settled_bracket": list(settled_bracket)}


# all block runs at one corner

def clock_runs(header, cells, channel, vdd, folder):
    """Link run, then the clock amplifier's two shares of the lobe that it gives."""
    start = spice_cpu()
    link = run_link(header, cells, channel, vdd, folder)
    cpu = {"link": spice_cpu() - start}
    log(f"pulse peaks {max(link['pulse']['even']['volts']) * 1e3:.1f} / "
        f"{max(link['pulse']['odd']['volts']) * 1e3:.1f} mV, ck_rx rises {link['arrival']['rise'] * 1e12:.1f} ps "
        f"after ck4_in, {cpu['link']:.0f} CPU s")

    start = spice_cpu()
    lobe = min(link["peaks"])
    shares = lobe_thresholds(header, cells, vdd, link["period"], folder)
    cpu["threshold"] = spice_cpu() - start
    log(f"clock amplifier starts at {shares['startup_share']:.3f} and keeps running at "
        f"{shares['settled_share']:.3f} of the {lobe * 1e3:.0f} mV lobe ({shares['settled_missed_sign']} "
        f"missed first below), {cpu['threshold']:.0f} CPU s")
    return link, shares, cpu


def line_runs(header, cells, cells_mm, channel, vdd, wire_dly, folder):
    """Delay lines and buffers, then the data bridge's enable, the shortest group's two runs."""
    start = spice_cpu()
    tables, buffer, line_slope, miss = run_delay(header, cells_mm, vdd, wire_dly, folder)
    cpu = {"delay": spice_cpu() - start}
    log(f"even line rises {tables['even']['rise'][0] * 1e12:.1f} to {tables['even']['rise'][-1] * 1e12:.1f} ps, "
        f"table within {miss * 1e12:.2f} ps at codes 33, 35 and 39, {cpu['delay']:.0f} CPU s")
    enable, enable_cpu = enable_runs(header, cells, channel, vdd, folder)
    return tables, buffer, line_slope, miss, enable, {**cpu, **enable_cpu}


def enable_runs(header, cells, channel, vdd, folder):
    """The data bridge's enable against the schedule's words."""
    start = spice_cpu()
    enable = run_enable(header, cells, channel, vdd, folder)
    cpu = {"enable": spice_cpu() - start}
    log(f"enable: {enable['missed_bits']} driven bits missed and {enable['extra_bits']} quiet bits driven "
        f"of {enable['slots']}, leads {enable['on_lead_bits']} on and {enable['off_lead_bits']} off, "
        f"{cpu['enable']:.0f} CPU s")
    return enable, cpu


def amplifier_runs(header, cells, cells_mm, corner, seeds, vdd, folder):
    """Aperture, capture timing, offsets and input noise of the amplifiers."""
    from benches.aperture import measure_aperture

    start = spice_cpu()
    aperture = measure_aperture(header, cells, folder / "aperture")
    shared = {"offsets": (np.asarray(aperture["offsets_ps"]) * 1e-12).tolist(),
              "weights": np.asarray(aperture["weights"]).tolist()}
    cpu = {"aperture": spice_cpu() - start}

    start = spice_cpu()
    setup, clock_to_q = run_capture(header, cells, vdd, folder)
    cpu["capture"] = spice_cpu() - start
    log(f"latch settles {aperture['latch_resolve_ps']:.1f} ps after its clock, deserialiser setup "
        f"{setup * 1e12:.1f} ps and clock to output {clock_to_q * 1e12:.1f} ps, {cpu['capture']:.0f} CPU s")

    start = spice_cpu()
    offsets = {name: run_offsets(header, cells, corner, seeds[name], folder) for name in AMPLIFIERS}
    cpu["offset"] = spice_cpu() - start
    start = spice_cpu()
    noise = run_noise(header, cells_mm, vdd, shared, folder)
    cpu["noise"] = spice_cpu() - start
    log(f"aperture centroid {aperture['centroid_ps']:.1f} ps, noise {noise * 1e3:.2f} mV rms, "
        f"{cpu['aperture']:.0f} + {cpu['offset']:.0f} + {cpu['noise']:.0f} CPU s")
    return aperture, shared, setup, clock_to_q, offsets, noise, cpu


def measure_blocks(header, cells, channel, corner, folder, seeds=None, wire=None):
    """Every block run at one corner; writes folder/params.json and returns the parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(corner["vdd"])
    seeds = {"even": decks.SEED_E, "odd": decks.SEED_O, "clock": decks.SEED_CLOCK, **(seeds or {})}
    header = with_wire(header, wire)
    wire_dly = float(re.search(r"\bwire_dly\s*=\s*([0-9.eE+-]+)", header).group(1))
    cells_mm = decks.with_mismatch(cells, seeds["even"], seeds["odd"], seeds["clock"])

    # Run the three independent groups in processes of their own, one ngspice run each, so that
    # each group's CPU time is its own process's children and the set ends with its longest group.
    # The processes are spawned, not forked, because the drift bench calls this from two threads.
    with ProcessPoolExecutor(BLOCK_GROUPS, mp_context=multiprocessing.get_context("spawn")) as pool:
        clock = pool.submit(clock_runs, header, cells_mm, channel, vdd, folder)
        line = pool.submit(line_runs, header, cells, cells_mm, channel, vdd, wire_dly, folder)
        amplifier = pool.submit(amplifier_runs, header, cells, cells_mm, corner, seeds, vdd, folder)
        link, shares, clock_cpu = clock.result()
        tables, buffer, line_slope, miss, enable, line_cpu = line.result()
        aperture, shared, setup, clock_to_q, offsets, noise, amplifier_cpu = amplifier.result()
    cpu = {**clock_cpu, **line_cpu, **amplifier_cpu}
    positive, negative = link["peaks"]
    lobe = min(positive, negative)

    params = {
        "corner": corner.get("name", "unnamed"),
        "source": "block runs in ngspice on the schematics (model/blocks.py)",
        "vdd": vdd,
        "coupling": 1.0,
        # the bridges' segments are taken as equal current steps; only full strength is simulated
        "strength_gain": [0.0, 0.25, 0.5, 0.75, 1.0],
        "ck2_tx": link["ck2_tx"],
        "pulse": link["pulse"],
        "crosstalk": link["crosstalk"],
        "driven": link["driven"],
        "clock": {"rise": link["arrival"]["rise"], "fall": link["arrival"]["fall"],
                  "lobe": lobe, "peak_positive": positive, "peak_negative": negative,
                  "threshold": shares["settled_share"] * lobe, "startup_threshold": shares["startup_share"] * lobe,
                  "settled_share": shares["settled_share"], "startup_share": shares["startup_share"],
                  "settled_missed_sign": shares["settled_missed_sign"]},
        "delay": tables,
        "buffer": buffer,
        "aperture": {name: shared for name in AMPLIFIERS},
        "offset": offsets,
        # resolve: the amplifier's clock pin to its SR latch's q at half the supply, for 50 mV
        # either side of the threshold (aperture run); setup: the lead of q over ck_des at which
        # the deserialiser's clock to output grows by 10 %; clock_to_q: ck_des to the first
        # flop's output at large leads (capture run); each the slower of the two edges
        "timing": {"resolve": aperture["latch_resolve_ps"] * 1e-12, "setup": setup, "clock_to_q": clock_to_q},
        "noise_v_rms": noise,
        "supply_s_per_v": link["clock_slope"] + line_slope,
        "enable": enable,
        "checks": {"delay_weighted_sum_miss_s": miss},
        "cpu_s": cpu,
    }
    validate(params)
    save(params, folder / "params.json")
    return params


def spice_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
