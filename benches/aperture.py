#!/usr/bin/env python3
"""Sense-amplifier aperture"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import sa_offset  # noqa: E402
from benches.sa_offset import AMPLIFIER, EDGE, FIRST_EDGE, PERIOD, READ_DELAY, VCM_RATIO, set_code, threshold  # noqa: E402
from putik import spice  # noqa: E402

PULSE = 5e-12
PULSE_EDGE = 1e-12
MID_CODE = 32
BASELINE = 1e-3
OFFSET_SPAN = 0.01
OFFSET_STEPS = 10
LOG_LOW = -8.3
LOG_HIGH = -1.4
LOG_TOLERANCE = 1e-3
AMPLITUDE_STEPS = 8
RESOLVE_INPUT = 5e-3
# the smallest pulse at the sampling instant that the lane must deliver (pulse_at_sample)
LATCH_INPUT = 50e-3
# Pulse delays 2.5 ps apart, each pulse 5 ps wide, so neighbouring pulses overlap. Taking every
# second delay of the 1.25 ps grid moved the model's margins by 0.3 mV or less and its input
# noise by 0.6 % or less at five corners, and halves the sweep's CPU (runs/model.md).
DELAYS = np.arange(-10e-12, 20.1e-12, 2.5e-12)
CELLS = sa_offset.CELLS
MEASURED_EDGE = FIRST_EDGE
# Read the latch 70 ps later than the offset bench does, because the buffers delay the clock by up to 70 ps.
LATCH_READ = READ_DELAY + 70e-12
TIMING = {"first_edge": MEASURED_EDGE, "read_delay": LATCH_READ}


def decide(tag):
    return sa_offset.decide(tag, **TIMING)


def search(tag, low, high, steps):
    return sa_offset.search(tag, low, high, steps, **TIMING)


def log(message):
    print(message, file=sys.stderr, flush=True)


def supply(header):
    hit = re.search(r"^\.param\b[^\n]*?\bvdd\s*=\s*['{]?([0-9.eE+-]+)", header, re.M | re.I)
    if not hit:
        raise spice.SpiceError("the corner header sets no .param vdd")
    return float(hit.group(1))


# A copy of rx_clkbuf's even path (input inverter, gating NAND held open, four inverters and
# the ck_e driver) gives the amplifier the slice's clock edge. The whole rx_clkbuf with its
# divider and retime flops cost ten times the CPU time of every transient here.
REPLICA = """.subckt even_clock_replica ck_in ck_e vdd vss
NI1p ckb1 ck_in vdd vdd pmos_slvt nfin=3 l=20n
NI1n ckb1 ck_in vss vss nmos_slvt nfin=3 l=20n
* the divider's first inverter, as the load that ckb1 carries in rx_clkbuf
NIc1p ckf ckb1 vdd vdd pmos_lvt nfin=2 l=20n
NIc1n ckf ckb1 vss vss nmos_lvt nfin=2 l=20n
NI2ep ck1e ckb1 vdd vdd pmos_slvt nfin=2 l=20n
NI2en ck1e ckb1 vss vss nmos_slvt nfin=2 l=20n
* the capture clock's gating NAND, as the second load on ck1e
NGdpa nd1 ck1e vdd vdd pmos_slvt nfin=2 l=20n
NGdna nd1 ck1e gd_x vss nmos_slvt nfin=2 l=20n
NGdnb gd_x vdd vss vss nmos_slvt nfin=2 l=20n
NGepa ne1 ck1e vdd vdd pmos_slvt nfin=2 l=20n
NGepb ne1 vdd vdd vdd pmos_slvt nfin=2 l=20n
NGena ne1 ck1e ge_x vss nmos_slvt nfin=2 l=20n
NGenb ge_x vdd vss vss nmos_slvt nfin=2 l=20n
NIe1p ne2 ne1 vdd vdd pmos_slvt nfin=1 l=20n
NIe1n ne2 ne1 vss vss nmos_slvt nfin=1 l=20n
NIe2p ne3 ne2 vdd vdd pmos_slvt nfin=1 l=20n
NIe2n ne3 ne2 vss vss nmos_slvt nfin=1 l=20n
NIe3p ne4 ne3 vdd vdd pmos_slvt nfin=1 l=20n
NIe3n ne4 ne3 vss vss nmos_slvt nfin=1 l=20n
NIe4p ne5 ne4 vdd vdd pmos_slvt nfin=2 l=20n
NIe4n ne5 ne4 vss vss nmos_slvt nfin=2 l=20n
NIe5p ck_e ne5 vdd vdd pmos_slvt nfin=5 l=20n
NIe5n ck_e ne5 vss vss nmos_slvt nfin=4 l=20n
Cw1 ckb1 vss '0.15f*cscale'
Cw2 ckf vss '0.15f*cscale'
Cw3 ck1e vss '0.15f*cscale'
Cw4 ne1 vss '0.15f*cscale'
Cw5 ge_x vss '0.15f*cscale'
Cw10 nd1 vss '0.15f*cscale'
Cw11 gd_x vss '0.15f*cscale'
Cw6 ne2 vss '0.15f*cscale'
Cw7 ne3 vss '0.15f*cscale'
Cw8 ne4 vss '0.15f*cscale'
Cw9 ne5 vss '0.15f*cscale'
.ends even_clock_replica
"""

def deck(header, cells, control, vdd, shift=0.0, steps=None):
    """Amplifier at mid code clocked through rx_clkbuf's even path, a DC input and one short pulse at delay tau.

    The pulse sits at the measured source edge plus shift plus tau. Given steps, a list of
    (time, volts), the differential input follows them in place of vin.
    """
    edge_mid = MEASURED_EDGE + EDGE / 2 + shift
    start = f"{{{edge_mid:.4e}+tau-{PULSE / 2:.4e}}}"
    top = f"{{{edge_mid:.4e}+tau-{PULSE / 2 - PULSE_EDGE:.4e}}}"
    back = f"{{{edge_mid:.4e}+tau+{PULSE / 2 - PULSE_EDGE:.4e}}}"
    end = f"{{{edge_mid:.4e}+tau+{PULSE / 2:.4e}}}"

    def source(sign):
        base = f"{{vcm{sign}vdc/2}}"
        peak = f"{{vcm{sign}(vdc+amp)/2}}"
        return f"pwl(0 {base} {start} {base} {top} {peak} {back} {peak} {end} {base})"

    codes = "".join(f"vc{bit} code{bit}_src 0 '{{c{bit}}}*vdd'\nrc{bit} code{bit}_src code{bit} '1k*rscale'\n"
                    for bit in range(6))
    width = PERIOD / 2 - EDGE
    return f"""* sense-amplifier aperture
{header}
{"" if "wire_sa" in header else ".param wire_sa=1"}
.param vcm='{VCM_RATIO:.6f}*vdd' vin=0 vdc=0 amp=0 tau=0
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
{cells}
* supplies, clock and inputs through 1 kohm
vsup vdd_rx 0 {vdd}
vbuf vdd_ckbuf 0 {vdd}
vck ck_src 0 pulse(0 {vdd} {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} {width:.4e} {PERIOD:.4e})
rck ck_src ck_line '1k*rscale'
cck ck_line 0 '1f*cscale'
* receive clock path to the amplifier: rx_clkbuf's even output stages with the gate open
xbuf ck_line ck vdd_ckbuf 0 even_clock_replica
cse ck 0 '3f*cscale'
vinp inp_src 0 {source('+')}
vinn inn_src 0 {source('-')}
* the offset search moves vin, the pulse runs ride on vdc
vsp inp_dc inp_src {stepped(steps, 0.5) if steps else "'vin/2'"}
vsn inn_dc inn_src {stepped(steps, -0.5) if steps else "'-vin/2'"}
rinp inp_dc inp '1k*rscale'
rinn inn_dc inn '1k*rscale'
cinp inp 0 '1f*cscale'
cinn inn 0 '1f*cscale'
{codes}
{REPLICA}
{AMPLIFIER}.control
set noaskquit
{chr(10).join(control)}
quit
.endc
.end
"""


def stepped(steps, share):
    """A PWL source at share of each step's volts, each change taking one clock edge's time."""
    points = []
    for index, (when, volts) in enumerate(steps):
        if index:
            points.append(f"{when:.4e} {share * steps[index - 1][1]:.5f}")
        points.append(f"{when + (EDGE if index else 0.0):.4e} {share * volts:.5f}")
    return f"pwl({' '.join(points)})"


def amplitude_search(tag):
    """Bisect the log of the pulse amplitude that flips the decision, a fixed count of steps.

    While the control variable outside is 1, the largest amplitude that the bisection can try is
    tried first. A delay outside the aperture does not flip there, and its bisection would end in
    the top window without a flip, so that window is taken without the other steps. The first
    delay that flips sets outside to 0.
    """
    bisection = [f"set lo = {LOG_LOW}", f"set hi = {LOG_HIGH}", f"repeat {AMPLITUDE_STEPS}",
                 "let mid = ($lo + $hi) / 2", "let ampv = exp(mid)", "set midv = \"$&mid\"",
                 "set ampset = \"$&ampv\"", "alterparam amp = $ampset"]
    bisection += decide(tag)
    bisection += ["if vote gt 0", "set hi = \"$midv\"", "else", "set lo = \"$midv\"", "end", "destroy all", "end"]

    # top window first while outside
    lines = ["if $outside eq 1", f"set lo = {LOG_LOW}", f"set hi = {LOG_HIGH}", f"repeat {AMPLITUDE_STEPS}",
             "let mid = ($lo + $hi) / 2", "set midv = \"$&mid\"", "set lo = \"$midv\"", "end",
             "let ampv = exp(mid)", "set ampset = \"$&ampv\"", "alterparam amp = $ampset"]
    lines += decide(f"{tag}_top")
    lines += ["if vote gt 0", "set outside = 0", "destroy all"] + bisection + ["else", "destroy all", "end"]
    lines += ["else"] + bisection + ["end", f"echo {tag}_window $lo $hi"]
    return lines


def rising_crossing(time, wave, level, after):
    """First upward crossing of a level after a given time, interpolated."""
    above = np.flatnonzero((wave[1:] >= level) & (wave[:-1] < level) & (time[1:] > after))
    if len(above) == 0:
        raise spice.SpiceError(f"no rising crossing of {level:.3f} V after {after * 1e12:.0f} ps")
    k = above[0] + 1
    return time[k - 1] + (level - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1])


def timing_reference(header, cells, folder, vdd):
    """Delays from the source's clock edge and pulse to the amplifier's own pins, and the clock's rise time.

    Returns (pulse delay, clock delay, 20 to 80 % rise time) in seconds.
    """
    control = set_code(MID_CODE) + ["alterparam amp = 0.05", "alterparam tau = 0", "reset",
                                    f"tran 0.25p {MEASURED_EDGE + EDGE + 100e-12:.4e}",
                                    "wrdata timing.txt v(ck) v(inp) v(inn)"]
    spice.run(deck(header, cells, control, vdd), folder, "aperture_timing")
    time, waves = spice.read_wrdata(Path(folder) / "timing.txt", ["ck", "inp", "inn"])
    edge_source = MEASURED_EDGE + EDGE / 2
    clock_pin = rising_crossing(time, waves["ck"], vdd / 2, MEASURED_EDGE)
    rise = (rising_crossing(time, waves["ck"], 0.8 * vdd, MEASURED_EDGE)
            - rising_crossing(time, waves["ck"], 0.2 * vdd, MEASURED_EDGE))

    # take the pulse's centroid near the source pulse, away from the first edge's kickback
    near = np.abs(time - edge_source) < 25e-12
    pulse = waves["inp"][near] - waves["inn"][near]
    pulse = pulse - pulse[0]
    if pulse.max() < 0.02:
        raise spice.SpiceError("the reference pulse did not reach the amplifier inputs")
    pulse_pin = np.trapezoid(time[near] * pulse, time[near]) / np.trapezoid(pulse, time[near])
    return pulse_pin - edge_source, clock_pin - edge_source, rise


def resolve_time(header, cells, folder):
    """Clock edge to the falling output for a DC input of +-RESOLVE_INPUT, worst side, in seconds."""
    vdd = supply(header)
    edge = MEASURED_EDGE + EDGE / 2
    control = set_code(MID_CODE) + ["alterparam amp = 0"]
    for name, sign, output in (("resolve_n", 1, "outn"), ("resolve_p", -1, "outp")):
        control += [f"alterparam vdc = {sign * RESOLVE_INPUT}", "reset", f"tran 0.25p {edge + 180e-12:.4e}",
                    f"meas tran {name} trig v(ck) val={vdd / 2} rise=1 td={MEASURED_EDGE:.4e} "
                    f"targ v({output}) val={vdd / 2} fall=1 td={MEASURED_EDGE:.4e}",
                    "destroy all"]
    output = spice.run(deck(header, cells, control, vdd), folder, "aperture_resolve")
    values = spice.measures(output)
    if "resolve_n" not in values or "resolve_p" not in values:
        raise spice.SpiceError("no resolve time in the log")
    return max(values["resolve_n"], values["resolve_p"])


def latch_settling(time, ck, q, vdd, edges, signs):
    """Time from each given rising edge of the amplifier's clock to the SR latch's q crossing
    half the supply in the direction of that decision's sign, before the next edge."""
    delays = []
    for edge, sign in zip(edges, signs):
        clock = rising_crossing(time, ck, vdd / 2, edge - 5e-12)
        window = (time > clock) & (time < clock + PERIOD)
        wave = q[window] if sign > 0 else vdd - q[window]
        crossed = np.flatnonzero((wave[1:] >= vdd / 2) & (wave[:-1] < vdd / 2))
        if len(crossed) == 0:
            raise spice.SpiceError(f"the latch does not follow the {'positive' if sign > 0 else 'negative'} "
                                   f"decision of the edge at {edge * 1e12:.0f} ps")
        delays.append(rising_crossing(time[window], wave, vdd / 2, time[window][0]) - clock)
    if not delays:
        raise spice.SpiceError("no clock edge to time the latch against")
    return np.array(delays)


def latch_resolve(header, cells, folder, vdd, offset, clock_delay):
    """Slowest time from the amplifier's clock pin to its SR latch's q settling, for an input of
    LATCH_INPUT either side of the amplifier's threshold, alternating from one decision to the next."""
    signs = [1, -1, 1]
    edges = [MEASURED_EDGE + EDGE / 2 + k * PERIOD + clock_delay for k in range(len(signs))]
    steps = [(0.0, offset + LATCH_INPUT)] + [(edge - PERIOD / 2, offset + sign * LATCH_INPUT)
                                             for edge, sign in zip(edges[1:], signs[1:])]
    # A 1 ps step limit read the settling within 0.1 ps of a 0.25 ps step at ss_hot, at a third of the CPU time.
    control = set_code(MID_CODE) + ["reset", f"tran 1p {edges[-1] + PERIOD / 2:.4e} 0 1p",
                                    "wrdata latch.txt v(ck) v(q)"]
    spice.run(deck(header, cells, control, vdd, steps=steps), folder, "aperture_latch")
    time, waves = spice.read_wrdata(Path(folder) / "latch.txt", ["ck", "q"])
    # the first decision may find the latch already set, so it is not timed
    return float(latch_settling(time, waves["ck"], waves["q"], vdd, edges[1:], signs[1:]).max())


def measure_aperture(header, cells, folder):
    """Aperture of the amplifier at mid code with its SR latch load, clocked through rx_clkbuf's even path.

    Returns a dict with offsets_ps (pulse time at the input pins less the clock's 50 % crossing
    at the amplifier's ck pin), weights (normalised to a unit sum), centroid_ps and
    width_ps (the span holding the central 80 % of the weight).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = supply(header)
    pulse_delay, clock_delay, rise = timing_reference(header, cells, folder, vdd)
    log(f"amplifier clock {clock_delay * 1e12:.1f} ps after the source edge, 20 to 80 % rise {rise * 1e12:.1f} ps")

    # centre the sweep on the clock edge at the amplifier's pins
    shift = round((clock_delay - pulse_delay) / 0.25e-12) * 0.25e-12

    # find the threshold, then sit the DC input just below it and sweep the pulse
    control = set_code(MID_CODE) + search("offset", -OFFSET_SPAN, OFFSET_SPAN, OFFSET_STEPS)
    control += ["alterparam vin = 0", "let vdcv = ($lo + $hi) / 2 - " + f"{BASELINE:.4e}", "set vdcset = \"$&vdcv\"",
                "alterparam vdc = $vdcset", "alterparam amp = 0"] + decide("baseline")

    # sweep the delays from each end inwards, so that only the tails try the top window first
    middle = len(DELAYS) // 2
    for side in (range(middle), range(len(DELAYS) - 1, middle - 1, -1)):
        control.append("set outside = 1")
        for index in side:
            control += [f"alterparam tau = {DELAYS[index]:.4e}"] + amplitude_search(f"tau{index}")
    output = spice.run(deck(header, cells, control, vdd, shift), folder, "aperture")

    if threshold(output, "offset", -OFFSET_SPAN, OFFSET_SPAN) is None:
        raise spice.SpiceError(f"amplifier offset beyond +-{OFFSET_SPAN * 1e3:.0f} mV")
    if not re.search(r"^baseline_vote 0\s*$", output, re.M):
        raise spice.SpiceError("the DC input below the threshold did not give a 0 decision")

    weights = pulse_weights(output, len(DELAYS))
    step_ps = (DELAYS[1] - DELAYS[0]) * 1e12
    log(f"aperture weights sum to {weights.sum() * step_ps:.3f} of the DC input")
    offsets_ps = (DELAYS + shift + pulse_delay - clock_delay) * 1e12
    result = summarise(offsets_ps, weights)

    # latch settling about the threshold found above
    offset = threshold(output, "offset", -OFFSET_SPAN, OFFSET_SPAN)
    result["latch_resolve_ps"] = latch_resolve(header, cells, folder, vdd, offset, clock_delay) * 1e12
    log(f"latch settles {result['latch_resolve_ps']:.1f} ps after the amplifier's clock")
    return result


def pulse_weights(output, count):
    """Weight per ps of each delay: the DC input that one pulse balances, over its area."""
    weights = []
    for index in range(count):
        hit = re.search(rf"^tau{index}_window\s+(\S+)\s+(\S+)\s*$", output, re.M)
        if not hit:
            raise spice.SpiceError(f"no amplitude result for delay {index}")
        low, high = float(hit.group(1)), float(hit.group(2))
        if not low < high:
            raise spice.SpiceError(f"delay {index}: empty amplitude window")
        if low <= LOG_LOW + LOG_TOLERANCE:
            raise spice.SpiceError(f"delay {index}: the smallest pulse already flips the decision")
        amplitude = np.exp((low + high) / 2)
        weights.append(0.0 if high >= LOG_HIGH - LOG_TOLERANCE else BASELINE / (amplitude * PULSE * 1e12))
    weights = np.array(weights)
    if weights.sum() <= 0:
        raise spice.SpiceError("no pulse delay moved the decision")
    return weights


def summarise(offsets_ps, weights):
    """Unit-sum weights, their centroid and the span of their central 80 %."""
    offsets_ps = np.asarray(offsets_ps, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if offsets_ps.shape != weights.shape or offsets_ps.size < 2 or np.any(np.diff(offsets_ps) <= 0):
        raise spice.SpiceError("aperture delays must rise and match the weights")
    if np.any(weights < 0) or weights.sum() <= 0:
        raise spice.SpiceError("aperture weights must be non-negative with a positive sum")
    weights = weights / weights.sum()
    cumulative = np.cumsum(weights)

    def crossing(level):
        k = int(np.searchsorted(cumulative, level))
        if k == 0:
            return offsets_ps[0]
        share = (level - cumulative[k - 1]) / (cumulative[k] - cumulative[k - 1])
        return offsets_ps[k - 1] + share * (offsets_ps[k] - offsets_ps[k - 1])

    centroid = float(offsets_ps @ weights)
    width = float(crossing(0.9) - crossing(0.1))
    return {"offsets_ps": offsets_ps, "weights": weights, "centroid_ps": centroid, "width_ps": width}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = spice.corner_from_env()
    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"]) / "aperture"
    else:
        header = spice.header_for(corner["name"])
        cells = "\n".join((ROOT / "build" / "cells" / f"{c}.spice").read_text() for c in CELLS)
        folder = ROOT / "build" / "aperture" / corner["name"]
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"aperture at {corner['name']} in {folder}")

    result = measure_aperture(header, cells, folder)
    resolve = resolve_time(header, cells, folder)
    for tau, weight in zip(result["offsets_ps"], result["weights"]):
        log(f"{tau:6.1f} ps  {weight:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice CPU time {used.ru_utime - started.ru_utime + used.ru_stime - started.ru_stime:.1f} s")
    print(f"aperture_centroid_ps = {result['centroid_ps']:.2f}")
    print(f"aperture_width_ps = {result['width_ps']:.2f}")
    print(f"resolve_ps = {resolve * 1e12:.2f}")
    print(f"latch_resolve_ps = {result['latch_resolve_ps']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, OSError, ValueError) as exc:
        log(f"aperture failed: {exc}")
        sys.exit(1)
