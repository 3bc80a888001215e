#!/usr/bin/env python3
"""Sense-amplifier offset and trim"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.mismatch import apply_mismatch  # noqa: E402
from putik import spice  # noqa: E402

CELLS = ("sa_strongarm", "trim_dac6", "sr_latch")
SEEDS = range(1, 25)
DAC_SEED_BASE = 1000
# the divider of rx_bias
VCM_RATIO = 2 / 3
PERIOD = 250e-12
EDGE = 15e-12
FIRST_EDGE = 20e-12
READ_DELAY = 80e-12
# One decision a step is enough in a noiseless simulator; more make each step a majority vote.
DECISIONS = 1
# A 2 ps step moves a threshold by under 0.1 mV against 1 ps, where 4 ps moved full scale by 0.8 mV.
TIME_STEP = 2e-12
RAW_SPAN = 0.1
RAW_STEPS = 8
TRIM_SPAN = 0.02
TRIM_STEPS = 7
WIDE_STEPS = 10


def log(message):
    print(message, file=sys.stderr, flush=True)


def setting():
    """Corner, header, netlists and run folder, from signoff or from the build."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N seeds only, for quick looks")
    args = parser.parse_args()
    if "SIGNOFF_HEADER" in os.environ:
        corner = spice.corner_from_env()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        if args.corner:
            os.environ["SIGNOFF_CORNER"] = args.corner
        corner = spice.corner_from_env()
        header = spice.header_for(corner["name"])
        missing = [c for c in CELLS if not (ROOT / "build" / "cells" / f"{c}.spice").exists()]
        if missing:
            raise spice.SpiceError(f"no netlist for {', '.join(missing)}; run make cells first")
        cells = "\n".join((ROOT / "build" / "cells" / f"{c}.spice").read_text() for c in CELLS)
        folder = ROOT / "build" / "sa_offset" / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    return args, corner, header, cells, folder


# control script pieces

def decide(tag, first_edge=FIRST_EDGE, read_delay=READ_DELAY):
    """Run one transient and leave the decision (1: inp above threshold) in vote."""
    stop = first_edge + EDGE / 2 + (DECISIONS - 1) * PERIOD + read_delay + 5e-12
    lines = ["reset", f"tran {TIME_STEP:.3e} {stop:.4e}", "let vdiff_q = v(q) - v(q_n)"]
    for k in range(DECISIONS):
        at = first_edge + EDGE / 2 + k * PERIOD + read_delay
        lines.append(f"meas tran q{k} find vdiff_q at={at:.4e}")
    votes = " + ".join(f"(q{k} gt 0)" for k in range(DECISIONS))
    lines += [f"let vote = ({votes}) gt {DECISIONS / 2}",
              f"echo {tag}_vote $&vote"]
    return lines


def search(tag, low, high, steps, **timing):
    """Bisect the input threshold between low and high with a fixed count of steps."""
    lines = [f"set lo = {low}", f"set hi = {high}"]
    lines += [f"repeat {steps}", "let mid = ($lo + $hi) / 2", "set midv = \"$&mid\"",
              "alterparam vin = $midv"]
    lines += decide(tag, **timing)
    lines += ["if vote gt 0", "set hi = \"$midv\"", "else", "set lo = \"$midv\"", "end",
              "destroy all", "end", f"echo {tag}_window $lo $hi"]
    return lines


def set_code(code):
    return [f"alterparam c{bit} = {(code >> bit) & 1}" for bit in range(6)]


def sar():
    """Sign from the zero-code decision, then the magnitude from its MSB down."""
    lines = set_code(0) + ["alterparam vin = 0"] + decide("sar_sign")
    lines += ["set sign = \"$&vote\"", "destroy all", "alterparam c5 = $sign"]
    for bit in range(4, -1, -1):
        lines += [f"alterparam c{bit} = 1"] + decide(f"sar_bit{bit}")
        # keep the bit while the decision still matches the sign, since the trim has not crossed zero
        lines += ["if vote eq $sign", f"set b{bit} = 1", "else", f"set b{bit} = 0", f"alterparam c{bit} = 0",
                  "end", "destroy all"]
    lines.append("echo sar_code $sign $b4 $b3 $b2 $b1 $b0")
    return lines


AMPLIFIER = """* amplifier, its trim DAC and its SR latch, each net between blocks with 1 fF
xsa inp inn ck tp tn outp outn vdd_rx 0 sa_strongarm
xdac code0 code1 code2 code3 code4 code5 tp tn vdd_rx 0 trim_dac6
xsr outn outp q q_n vdd_rx 0 sr_latch
ctp tp 0 '1f*cscale'
ctn tn 0 '1f*cscale'
cop outp 0 '1f*cscale'
con outn 0 '1f*cscale'
cq q 0 '1f*cscale'
cqn q_n 0 '1f*cscale'
* deserialiser input on q and its dummy on q_n, both as the receive slice has them while the master holds
nlqn q 0 0 0 nmos_lvt nfin=1 l=20n
nlqp q vdd_rx vdd_rx vdd_rx pmos_lvt nfin=1 l=20n
nlqnn q_n 0 0 0 nmos_lvt nfin=1 l=20n
nlqnp q_n vdd_rx vdd_rx vdd_rx pmos_lvt nfin=1 l=20n
* source stepping finds the operating point in a quarter of the iterations of gmin stepping
.options noopiter gminsteps=0
"""


def deck(header, cells, corner, control):
    vdd = corner["vdd"]
    code_sources = "".join(
        f"vc{bit} code{bit}_src 0 '{{c{bit}}}*vdd'\nrc{bit} code{bit}_src code{bit} '1k*rscale'\n" for bit in range(6))
    width = PERIOD / 2 - EDGE
    return f"""* sense-amplifier offset at {corner['name']}
{header}
{"" if "wire_sa" in header else ".param wire_sa=1"}
.param vcm='{VCM_RATIO:.6f}*vdd' vin=0
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
{cells}
* supply, clock and input through 1 kohm
vsup vdd_rx 0 {vdd}
vck ck_src 0 pulse(0 {vdd} {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} {width:.4e} {PERIOD:.4e})
rck ck_src ck '1k*rscale'
vinp inp_src 0 'vcm+vin/2'
vinn inn_src 0 'vcm-vin/2'
rinp inp_src inp '1k*rscale'
rinn inn_src inn '1k*rscale'
cinp inp 0 '1f*cscale'
cinn inn 0 '1f*cscale'
{code_sources}
{AMPLIFIER}.control
set noaskquit
{chr(10).join(control)}
quit
.endc
.end
"""


# log parsing

def window(log, tag):
    hit = re.search(rf"^{tag}_window\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if not hit:
        raise spice.SpiceError(f"no {tag} search result in the log")
    low, high = float(hit.group(1)), float(hit.group(2))
    if not low < high:
        raise spice.SpiceError(f"{tag} search ended with an empty window")
    return low, high


def threshold(log, tag, low, high):
    """Centre of the final window; a window on either end means the threshold lies outside."""
    final_low, final_high = window(log, tag)
    # ngspice keeps six digits of a set variable, so the ends are compared with a tolerance
    if final_low <= low + 1e-6 or final_high >= high - 1e-6:
        return None
    return (final_low + final_high) / 2


def sar_code(log):
    hit = re.search(r"^sar_code\s+([01])\s+([01])\s+([01])\s+([01])\s+([01])\s+([01])\s*$", log, re.M)
    if not hit:
        raise spice.SpiceError("no SAR result in the log")
    sign, *magnitude = (int(g) for g in hit.groups())
    return sign << 5 | int("".join(map(str, magnitude)), 2)


# runs

def measure_seed(seed, header, cells, corner, folder):
    """Raw offset, trim code and trimmed offset of one mismatch sample, in volts."""
    text = apply_mismatch(apply_mismatch(cells, "sa_strongarm", seed), "trim_dac6", DAC_SEED_BASE + seed)
    control = set_code(0) + search("raw", -RAW_SPAN, RAW_SPAN, RAW_STEPS) + sar()
    control += search("trimmed", -TRIM_SPAN, TRIM_SPAN, TRIM_STEPS)
    output = spice.run(deck(header, text, corner, control), folder, f"seed{seed}")
    raw = threshold(output, "raw", -RAW_SPAN, RAW_SPAN)
    if raw is None:
        raise spice.SpiceError(f"seed {seed}: raw offset beyond +-{RAW_SPAN * 1e3:.0f} mV")
    code = sar_code(output)
    trimmed = threshold(output, "trimmed", -TRIM_SPAN, TRIM_SPAN)

    # widen the search once when the residual is outside the narrow window
    if trimmed is None:
        log(f"seed {seed}: residual outside +-{TRIM_SPAN * 1e3:.0f} mV, searching again")
        wide = set_code(code) + search("trimmed", -RAW_SPAN, RAW_SPAN, WIDE_STEPS)
        wide_log = spice.run(deck(header, text, corner, wide), folder, f"seed{seed}_wide")
        trimmed = threshold(wide_log, "trimmed", -RAW_SPAN, RAW_SPAN)
        if trimmed is None:
            raise spice.SpiceError(f"seed {seed}: trimmed offset beyond +-{RAW_SPAN * 1e3:.0f} mV")
    return raw, code, trimmed


def measure_dac(header, cells, corner, folder):
    """Step and range of the trim on the amplifier without mismatch, in volts."""
    zero_span = 0.01
    plan = [(0, -zero_span, zero_span, 9), (32, -zero_span, zero_span, 9)]
    plan += [(32 | 1 << bit, -0.005, 0.005 + 0.003 * 2 ** bit, 9) for bit in range(5)]
    plan += [(63, 0.0, RAW_SPAN, 10), (31, -RAW_SPAN, 0.0, 10)]
    control = []
    for code, low, high, steps in plan:
        control += set_code(code) + search(f"code{code}", low, high, steps)
    output = spice.run(deck(header, cells, corner, control), folder, "dac")
    offset = {}
    for code, low, high, _ in plan:
        offset[code] = threshold(output, f"code{code}", low, high)
        if offset[code] is None:
            raise spice.SpiceError(f"DAC code {code}: offset outside {low * 1e3:.1f} to {high * 1e3:.1f} mV")

    step, span = dac_figures(offset)
    return step, span, offset


def dac_figures(offset):
    """Largest code step and the smaller of the two full-scale swings, from offsets by code.

    The steps are those across zero and at each carry on the positive side, taken from the
    binary weights, so the weights are assumed to add.
    """
    needed = [0, 31, 32, 63] + [32 | 1 << bit for bit in range(5)]
    missing = [code for code in needed if offset.get(code) is None]
    if missing:
        raise spice.SpiceError(f"no offset for DAC codes {missing}")
    weights = [offset[32 | 1 << bit] - offset[32] for bit in range(5)]
    steps = [offset[32] - offset[0]] + [weights[bit] - sum(weights[:bit]) for bit in range(5)]
    span = min(offset[63] - offset[0], offset[0] - offset[31])
    if span <= 0:
        raise spice.SpiceError("the trim moves the offset the wrong way at full scale")
    return max(steps), span


def largest_magnitude(values):
    if len(values) == 0:
        raise spice.SpiceError("no offsets to take the worst of")
    return max(abs(v) for v in values)


def main():
    args, corner, header, cells, folder = setting()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"sa_offset at {corner['name']} in {folder}")

    # trim DAC without mismatch
    step, span, offsets = measure_dac(header, cells, corner, folder)
    log(f"DAC step {step * 1e3:.3f} mV, range {span * 1e3:.2f} mV, zero-code offset {offsets[0] * 1e3:.3f} mV")

    # mismatch samples
    raws, trims = [], []
    for seed in list(SEEDS)[:args.seeds]:
        raw, code, trimmed = measure_seed(seed, header, cells, corner, folder)
        raws.append(raw)
        trims.append(trimmed)
        log(f"seed {seed:2d}: raw {raw * 1e3:7.2f} mV, code {code:2d} (sign {code >> 5}, magnitude {code & 31:2d}), "
            f"trimmed {trimmed * 1e3:6.2f} mV")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime - started.ru_utime + used.ru_stime - started.ru_stime
    print(f"raw_max_mv = {largest_magnitude(raws) * 1e3:.3f}")
    print(f"trimmed_max_mv = {largest_magnitude(trims) * 1e3:.3f}")
    print(f"samples = {len(raws)}")
    print(f"dac_step_mv = {step * 1e3:.3f}")
    print(f"dac_range_mv = {span * 1e3:.3f}")
    log(f"ngspice CPU time {cpu:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, OSError, ValueError) as exc:
        log(f"sa_offset failed: {exc}")
        sys.exit(1)
