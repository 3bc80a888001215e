"""Bit-by-bit link model"""

import bisect
import itertools
import math
from typing import NamedTuple

import numpy as np

from model.params import AMPLIFIERS, CODES, PERIOD, UI, ParamsError, validate

RJ_RMS = 1.5e-12
SUPPLY_NOISE_RMS = 5e-3
MID_CODE = 32
# taps past this count join the BER estimate as Gaussian variance instead of being enumerated
ENUMERATED_TAPS = 12
# Sampling-instant shifts on which the cursors are held for the jitter, and the widest span of
# the jitter's distribution, in its own sigmas, that the estimate integrates before it takes
# the rest as errors.
SHIFT_STEP = 0.5e-12
SHIFT_SPAN = 100e-12
JITTER_SIGMAS = 14.0


class Codes(NamedTuple):
    trim_e: int
    trim_o: int
    dly_e: int
    dly_o: int


def as_codes(codes):
    if isinstance(codes, dict):
        codes = [codes[name] for name in Codes._fields]
    codes = Codes(*(int(value) for value in codes))
    for name, value in zip(Codes._fields, codes):
        if not 0 <= value < CODES:
            raise ValueError(f"{name} = {value} lies outside 0 to {CODES - 1}")
    return codes


def as_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or bits.size % 2:
        raise ValueError("a bit stream must be one-dimensional with an even count of bits")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(int)


def tail_log(margin, sigma):
    """Natural log of the chance that Gaussian noise of sigma takes a margin below zero."""
    from scipy.special import log_ndtr

    if sigma > 0:
        return log_ndtr(-margin / sigma)
    return np.where(margin > 0, -np.inf, 0.0)


def integral_log(x):
    """Natural log of the integral of the normal CDF from minus infinity to x, x Phi(x) + phi(x)."""
    from scipy.special import erfcx, log_ndtr

    x = np.asarray(x, dtype=float)
    out = np.empty_like(x)
    near = x > -5
    out[near] = np.log(x[near] * np.exp(log_ndtr(x[near])) + np.exp(-0.5 * x[near] ** 2) / np.sqrt(2 * np.pi))

    # far tail: phi(x) (1 - |x| Phi(x) / phi(x)), with the series where the bracket cancels
    u = -x[~near]
    ratio = np.sqrt(np.pi / 2) * erfcx(u / np.sqrt(2))
    bracket = np.where(u < 1e3, 1 - u * np.where(u < 1e3, ratio, 0.0), 1 / u ** 2 - 3 / u ** 4)
    out[~near] = -0.5 * u ** 2 - 0.5 * np.log(2 * np.pi) + np.log(bracket)
    return out


def cell_tail_log(margin_start, margin_end, sigma_start, sigma_end):
    """Natural log of the noise's tail averaged over a cell in which the margin in sigmas runs
    linearly from its start to its end value. With no noise it is the share of the cell in
    which the margin is below zero."""
    from scipy.special import log_ndtr

    margin_start, margin_end = np.broadcast_arrays(margin_start, margin_end)
    quiet = np.broadcast_to(((np.asarray(sigma_start) <= 0) | (np.asarray(sigma_end) <= 0))[:, None],
                            margin_start.shape)
    out = np.empty(margin_start.shape)

    # no noise: the share of the cell below zero
    start, end = margin_start[quiet], margin_end[quiet]
    crossing = np.where(start != end, start / np.where(start != end, start - end, 1.0), 0.0)
    share = np.where((start <= 0) & (end <= 0), 1.0,
                     np.where((start > 0) & (end > 0), 0.0,
                              np.where(start > 0, 1.0 - crossing, crossing)))
    with np.errstate(divide="ignore"):
        out[quiet] = np.log(np.clip(share, 0.0, 1.0))

    # noise: the average of Phi(-a) over a linear run of a is a difference of its integral
    noisy = ~quiet
    if noisy.any():
        scale_start = np.where(np.asarray(sigma_start) > 0, sigma_start, 1.0)[:, None]
        scale_end = np.where(np.asarray(sigma_end) > 0, sigma_end, 1.0)[:, None]
        a = np.broadcast_to(-margin_start / scale_start, margin_start.shape)[noisy]
        b = np.broadcast_to(-margin_end / scale_end, margin_start.shape)[noisy]
        high, low = np.maximum(a, b), np.minimum(a, b)
        width = high - low
        flat = width < 1e-3
        result = log_ndtr(0.5 * (high + low))
        steep = ~flat
        if steep.any():
            top, bottom = integral_log(high[steep]), integral_log(low[steep])
            result[steep] = top + np.log1p(-np.exp(bottom - top)) - np.log(width[steep])
        out[noisy] = result
    return out


def gaussian_mass_log(start, end):
    """Natural log of the standard normal's probability between start and end."""
    from scipy.special import log_ndtr

    start, end = np.asarray(start, dtype=float), np.asarray(end, dtype=float)

    # work on the side of zero where the tail is small, by symmetry
    left = end <= 0
    upper = np.where(left, end, -start)
    lower = np.where(left, start, -end)
    across = (start < 0) & (end > 0)
    with np.errstate(divide="ignore"):
        far = log_ndtr(upper) + np.log1p(-np.exp(log_ndtr(lower) - log_ndtr(upper)))
        middle = np.log(np.exp(log_ndtr(end)) - np.exp(log_ndtr(start)))
    return np.where(across, middle, far)


class Table:
    """A sampled waveform, zero outside its span, or repeating when periodic."""

    def __init__(self, entry, periodic=False):
        self.volts = np.asarray(entry["volts"], dtype=float)
        self.time = float(entry["start"]) + float(entry["step"]) * np.arange(len(self.volts))
        self.periodic = periodic
        if periodic and abs(len(self.volts) * float(entry["step"]) - PERIOD) > 0.01 * float(entry["step"]):
            raise ParamsError("the crosstalk table must cover exactly one 4 GHz period")

    def __call__(self, t):
        if self.periodic:
            return np.interp(t, self.time, self.volts, period=PERIOD)
        return np.interp(t, self.time, self.volts, left=0.0, right=0.0)


class Cursors(NamedTuple):
    """Input at one amplifier's instant of period 0 from bit 2j + taps[i], from the clock, and the
    data coil's own level while its driver is on."""
    taps: np.ndarray
    volts: np.ndarray
    crosstalk: float
    driven: float = 0.0

    @property
    def main(self):
        return int(self.taps[int(np.argmax(self.volts))])


class ShiftGrid(NamedTuple):
    """Cursors, crosstalk and driven level of one amplifier on a grid of sampling-instant shifts,
    one row a shift, on one set of taps."""
    shifts: np.ndarray
    taps: np.ndarray
    volts: np.ndarray
    crosstalk: np.ndarray
    driven: np.ndarray

    def at(self, shift):
        """Row index and weight of the next row for each shift, linear between rows."""
        place = (np.asarray(shift, dtype=float) - self.shifts[0]) / SHIFT_STEP
        place = np.clip(place, 0.0, len(self.shifts) - 1.0)
        index = np.minimum(place.astype(int), len(self.shifts) - 2)
        return index, place - index


class LinkModel:

    def __init__(self, params, noise_mv=None, seed=1, extra_bits=0):
        self.params = validate(params)
        if not 0 <= int(extra_bits) <= 15:
            raise ValueError("extra_bits must lie in 0 to 15")
        self.extra_bits = int(extra_bits)
        self.noise_v = params["noise_v_rms"] if noise_mv is None else float(noise_mv) * 1e-3
        self.random = noise_mv is None or float(noise_mv) != 0
        self.rng = np.random.default_rng(seed)
        self.data_strength = 4
        self.clock_strength = 4
        self.load_tables(self.params)

        self.missed_falls = []

        # word framing: the divider has no reset, so take the phase that puts ck2_rx near the
        # middle of the ck2_tx cycle at mid code; the edge that presents a call keeps its index
        self.divider_phase = 0
        lag = self.word_edge(0, MID_CODE) - self.params["ck2_tx"]
        if not UI <= lag % (2 * PERIOD) < 3 * UI:
            self.divider_phase = 1
            lag += PERIOD
        self.rx_clock_lag_ps = float(lag % (2 * PERIOD)) * 1e12
        self.word_offset = int(round((self.rx_clock_lag_ps * 1e-12 - lag) / (2 * PERIOD)))
        self.reset_pipeline()

    def load_tables(self, params):
        enable = params["enable"]
        self.enable_lead = {True: int(enable["on_lead_bits"]), False: int(enable["off_lead_bits"])}
        self.pulse = {name: Table(params["pulse"][name]) for name in AMPLIFIERS}
        self.crosstalk_table = Table(params["crosstalk"], periodic=True)
        self.driven_table = Table(params["driven"], periodic=True)
        self.delay = {name: {edge: np.asarray(params["delay"][name][edge]) for edge in ("rise", "fall")}
                      for name in AMPLIFIERS}
        self.offset_table = {name: np.asarray(params["offset"][name]) for name in AMPLIFIERS}
        self.apertures = {}
        for name in AMPLIFIERS:
            offsets = np.asarray(params["aperture"][name]["offsets"], dtype=float)
            weights = np.asarray(params["aperture"][name]["weights"], dtype=float)
            self.apertures[name] = (offsets, weights / weights.sum())
        self.clear_caches()

    def clear_caches(self):
        self.cache = {}
        self.grid_cache = {}
        self.error_cache = {}
        self.step_cache = {}

    def move_to(self, params):
        """Take another corner's parameters in the middle of a run, as supply and temperature
        drift. The word framing stays as it was set at the start, as the divider has no reset."""
        self.params = validate(params)
        self.load_tables(self.params)

    def ring_period(self, code):
        """Period of the replica ring at a delay code, from the ring's own block run when the
        parameters hold one, or else from the even line's rising and falling delays and the
        ck_e buffer once for each edge."""
        if not 0 <= int(code) < CODES:
            raise ValueError(f"ring code {code} lies outside 0 to {CODES - 1}")
        ring = self.params.get("ring")
        if ring is not None:
            periods = ring.get("period") if isinstance(ring, dict) else None
            if not isinstance(periods, list) or len(periods) != CODES:
                raise ParamsError("ring.period must hold one period for each code")
            return float(periods[int(code)])
        line = self.delay["even"]
        return float(line["rise"][int(code)] + line["fall"][int(code)] + 2 * self.params["buffer"]["ck_e"])

    # drivers and coupling

    def gain(self, strength):
        if not 0 <= int(strength) <= 4:
            raise ValueError(f"driver strength {strength} lies outside 0 to 4")
        return self.params["coupling"] * self.params["strength_gain"][int(strength)]

    @property
    def clock_runs(self):
        # The clock must start from rest and then keep running once the amplifier's loop has
        # settled, so the lobe must clear both thresholds.
        clock = self.params["clock"]
        lobe = clock["lobe"] * self.gain(self.clock_strength)
        return bool(lobe >= max(clock["threshold"], clock["startup_threshold"]))

    # receive clock path

    def even_line_rise(self, j, dly_e):
        return j * PERIOD + self.params["clock"]["rise"] + self.delay["even"]["rise"][dly_e]

    def even_line_fall(self, j, dly_e):
        return j * PERIOD + UI + self.params["clock"]["fall"] + self.delay["even"]["fall"][dly_e]

    def odd_line_rise(self, j, dly_o):
        return j * PERIOD + self.params["clock"]["rise"] + self.delay["odd"]["rise"][dly_o]

    def odd_line_fall(self, j, dly_o):
        return j * PERIOD + UI + self.params["clock"]["fall"] + self.delay["odd"]["fall"][dly_o]

    def clock_edge(self, name, codes):
        """The amplifier's clock edge at its pin in period 0: ck_e rising, or ck_o rising."""
        buffer = self.params["buffer"]
        if name == "even":
            return self.even_line_rise(0, codes.dly_e) + buffer["ck_e"]
        return self.odd_line_fall(0, codes.dly_o) + buffer["ck_o"]

    def capture_edge(self, j, codes):
        return self.even_line_rise(j, codes.dly_e) + self.params["buffer"]["ck_des"]

    def word_edge(self, r, dly_e):
        """ck2_rx rising edge r: the divider toggles on the even line's falling edges, and only on
        those that the clock amplifier did not miss."""
        return self.even_line_fall(self.surviving_fall(2 * r + self.divider_phase), dly_e) + self.params["buffer"]["ck2_rx"]

    # lobes that the clock amplifier misses

    def surviving_fall(self, k):
        """Index of the clock amplifier's k-th falling edge that was not missed, counted from 0."""
        if not self.missed_falls:
            return k
        fall = k
        while True:
            moved = k + bisect.bisect_right(self.missed_falls, fall)
            if moved == fall:
                return fall
            fall = moved

    def toggle_delay(self, k):
        """Periods that ck2_rx toggle k comes late by, one for each missed falling edge before it."""
        return self.surviving_fall(k) - k

    def first_free_period(self):
        """The first period whose edges neither the decisions taken so far nor the ck2_rx toggles
        already handed to the test bench have used."""
        scheduled = self.surviving_fall(2 * (self.calls + self.word_offset) + self.divider_phase + 1)
        return max(scheduled, *self.next_event.values()) + 2

    def miss_cycles(self, count, after=0, lobe="positive"):
        """Miss count whole cycles of the 4 GHz clock at the clock amplifier, from after periods past
        the first free one. A hysteretic amplifier that misses a lobe also ignores the next, which
        has the sign it already holds, so a missed positive lobe removes a rising edge and the
        falling edge after it, and a missed negative lobe a falling edge and the rising edge after
        it. Return the first period missed."""
        if int(count) < 1 or int(after) < 0:
            raise ValueError("count must be 1 or more and after 0 or more")
        if lobe not in ("positive", "negative"):
            raise ValueError(f"lobe must be positive or negative, not {lobe}")
        first = self.first_free_period() + int(after)
        periods = range(first, first + int(count))
        rises = [j + (lobe == "negative") for j in periods]
        self.missed_rises.update(rises)
        self.missed_fall_set.update(periods)
        self.missed_falls = sorted(self.missed_fall_set)
        return first

    def centroid(self, name):
        offsets, weights = self.apertures[name]
        return float(offsets @ weights)

    # channel

    def bit_pulse(self, tap, t):
        """Input at time t from bit 2j + tap of +1, with the data strength and coupling."""
        parity = "even" if tap % 2 == 0 else "odd"
        return self.gain(self.data_strength) * self.pulse[parity](t - (tap + self.extra_bits) * UI)

    def clock_crosstalk(self, t):
        return self.gain(self.clock_strength) * self.crosstalk_table(t)

    def driven_level(self, t):
        """The data coil's level with its driver on, beyond the pulses and the clock crosstalk."""
        # Scale with the data bridge's gain, since the level is only there with that bridge on.
        # Only full strength is simulated.
        return self.gain(self.data_strength) * self.driven_table(t)

    def taps_near(self, times):
        """Taps whose pulses reach any of the given times."""
        starts = [table.time[0] for table in self.pulse.values()]
        ends = [table.time[-1] for table in self.pulse.values()]
        low = int(np.floor((np.min(times) - max(ends)) / UI)) - self.extra_bits - 1
        high = int(np.ceil((np.max(times) - min(starts)) / UI)) - self.extra_bits + 1
        return np.arange(low, high + 1)

    # amplifier

    def cursors(self, name, codes, weighted=True, shift=0.0):
        """Aperture-weighted cursors, or those at the aperture centroid alone."""
        edge = self.clock_edge(name, codes) + shift
        offsets, weights = self.apertures[name]
        if weighted:
            times = edge + offsets
        else:
            times, weights = np.array([edge + self.centroid(name)]), np.array([1.0])
        taps = self.taps_near(times)
        volts = np.array([self.bit_pulse(tap, times) @ weights for tap in taps])
        keep = np.abs(volts) > 1e-9
        if not keep.any():
            keep[:] = True
        first, last = np.flatnonzero(keep)[[0, -1]]
        return Cursors(taps[first:last + 1], volts[first:last + 1], float(self.clock_crosstalk(times) @ weights),
                       float(self.driven_level(times) @ weights))

    def paths(self, codes):
        key = (codes, self.data_strength, self.clock_strength)
        if key not in self.cache:
            self.cache[key] = {name: self.cursors(name, codes) for name in AMPLIFIERS}
        return self.cache[key]

    def grid(self, name, codes):
        """The amplifier's aperture-weighted cursors with its instant moved over the shift grid."""
        key = (codes, self.data_strength, self.clock_strength, name)
        if key not in self.grid_cache:
            count = int(round(SHIFT_SPAN / SHIFT_STEP))
            shifts = np.arange(-count, count + 1) * SHIFT_STEP
            offsets, weights = self.apertures[name]
            times = self.clock_edge(name, codes) + shifts[:, None] + offsets[None, :]
            taps = self.taps_near(times)
            volts = np.stack([self.bit_pulse(tap, times) @ weights for tap in taps], axis=1)

            # keep the taps that reach the instant at some shift
            keep = np.abs(volts).max(axis=0) > 1e-9
            if not keep.any():
                keep[:] = True
            first, last = np.flatnonzero(keep)[[0, -1]]
            self.grid_cache[key] = ShiftGrid(shifts, taps[first:last + 1], volts[:, first:last + 1],
                                             self.clock_crosstalk(times) @ weights,
                                             self.driven_level(times) @ weights)
        return self.grid_cache[key]

    def supply_jitter_at(self, supply_noise):
        return float(self.params["supply_s_per_v"] * supply_noise)

    @property
    def supply_jitter(self):
        return self.supply_jitter_at(SUPPLY_NOISE_RMS)

    @property
    def jitter(self):
        """rms sampling-time jitter of each decision: random plus the supply noise through the clock path."""
        return float(np.hypot(RJ_RMS, self.supply_jitter)) if self.random else 0.0

    def offset(self, name, codes):
        return self.offset_v(name, codes.trim_e if name == "even" else codes.trim_o)

    def offset_v(self, name, code):
        """The amplifier's input offset at a trim code: it decides 1 above it."""
        if not 0 <= int(code) < CODES:
            raise ValueError(f"trim code {code} lies outside 0 to {CODES - 1}")
        return float(self.offset_table[name][int(code)])

    def aperture(self, name="even"):
        """The aperture for a waveform measurement: offsets_s run from the sampling instant,
        which is the clock edge plus centroid_s, so instant plus offset is the edge's own offset."""
        offsets, weights = self.apertures[name]
        centroid = float(offsets @ weights)
        return {"offsets_s": offsets - centroid, "weights": weights.copy(), "centroid_s": centroid}

    # long runs, driver on and ungated

    def amplifier_inputs(self, bits, codes, weighted=True):
        """For each amplifier: the bits it decides and its input at each, the stream repeating."""
        bits = as_bits(bits)
        codes = as_codes(codes)
        symbols = 2.0 * bits - 1.0
        out = {}
        for name in AMPLIFIERS:
            path = self.paths(codes)[name] if weighted else self.cursors(name, codes, weighted=False)
            decided = np.arange(path.main % 2, len(bits), 2)
            index = (decided[:, None] - path.main + path.taps[None, :]) % len(bits)
            out[name] = (decided, symbols[index] @ path.volts + path.crosstalk + path.driven)
        return out

    def run(self, bits, codes, chunk=65536):
        """Decisions for each bit of a repeating stream, with the amplifier's noise and each
        decision's instant moved by its own draw of the clock path's jitter; -1 where neither
        amplifier takes the bit."""
        codes = as_codes(codes)

        # no receive clock, no decision
        if not self.clock_runs:
            return np.full(len(as_bits(bits)), -1, dtype=int)

        if not self.random:
            decisions = np.full(len(as_bits(bits)), -1, dtype=int)
            for name, (decided, volts) in self.amplifier_inputs(bits, codes).items():
                decisions[decided] = (volts - self.offset(name, codes) > 0).astype(int)
            return decisions

        bits = as_bits(bits)
        symbols = 2.0 * bits - 1.0
        decisions = np.full(len(bits), -1, dtype=int)
        for name in AMPLIFIERS:
            grid = self.grid(name, codes)
            main = self.paths(codes)[name].main
            decided = np.arange(main % 2, len(bits), 2)
            noise = self.noise_v * self.rng.standard_normal(len(decided))
            row, weight = grid.at(self.jitter * self.rng.standard_normal(len(decided)))

            # input at each decision's own instant, a block of decisions at a time
            volts = np.empty(len(decided))
            for first in range(0, len(decided), chunk):
                part = slice(first, first + chunk)
                index = (decided[part, None] - main + grid.taps[None, :]) % len(bits)
                cursors = ((1.0 - weight[part, None]) * grid.volts[row[part]]
                           + weight[part, None] * grid.volts[row[part] + 1])
                volts[part] = np.einsum("ij,ij->i", symbols[index], cursors)
            level = grid.crosstalk + grid.driven
            volts += (1.0 - weight) * level[row] + weight * level[row + 1]
            decisions[decided] = (volts + noise - self.offset(name, codes) > 0).astype(int)
        return decisions

    def margins(self, bits, codes):
        codes = as_codes(codes)
        bits = as_bits(bits)
        result = {}
        for name, (decided, volts) in self.amplifier_inputs(bits, codes).items():
            sign = 2 * bits[decided] - 1
            result[name] = float(np.min(sign * (volts - self.offset(name, codes))))
        return result

    def pulse_min(self, bits, codes):
        bits = as_bits(bits)
        values = [np.min((2 * bits[decided] - 1) * volts)
                  for decided, volts in self.amplifier_inputs(bits, codes, weighted=False).values()]
        return float(min(values))

    # error rate estimate

    def ber_log10(self, codes, supply_noise=SUPPLY_NOISE_RMS):
        # scipy takes a third of a second to load, so only the error rate estimate loads it
        from scipy.special import logsumexp

        codes = as_codes(codes)
        jitter = float(np.hypot(RJ_RMS, self.supply_jitter_at(supply_noise)))
        per_amplifier = {}
        for name in AMPLIFIERS:
            per_amplifier[name] = self.amplifier_error_log(name, codes, jitter)
        total = logsumexp(list(per_amplifier.values())) - np.log(2)
        return {
            "ber_log10": float(total / np.log(10)),
            "ber_log10_even": float(per_amplifier["even"] / np.log(10)),
            "ber_log10_odd": float(per_amplifier["odd"] / np.log(10)),
            "noise_mv_rms": self.noise_v * 1e3,
            "rj_ps_rms": RJ_RMS * 1e12,
            "supply_jitter_ps_rms": self.supply_jitter_at(supply_noise) * 1e12,
            "supply_noise_mv_rms": supply_noise * 1e3,
            "supply_ps_per_mv": self.params["supply_s_per_v"] * 1e9,
            "jitter_ps_rms": jitter * 1e12,
        }

    def amplifier_error_log(self, name, codes, jitter):
        """Natural log of one amplifier's error probability, over every ISI pattern, both sent
        values and the instant's shift by jitter. Between grid rows the margin is linear, as in
        the long run, so each cell's error is the noise's tail averaged over the cell in closed
        form and weighted by the jitter's probability of landing there. Shifts past the
        integrated span count as errors."""
        from scipy.special import log_ndtr, logsumexp

        grid = self.grid(name, codes)
        centre = len(grid.shifts) // 2
        margins, sigma = self.pattern_margins(name, codes)
        if jitter <= 0:
            return float(logsumexp(tail_log(margins[centre], sigma[centre])) - np.log(margins.shape[1]))

        # cells a fraction of the jitter wide, out to the span the jitter can reach
        split = max(1, int(np.ceil(8 * SHIFT_STEP / jitter)))
        reach = min(int(np.ceil(JITTER_SIGMAS * jitter / SHIFT_STEP)), centre)
        rows = np.arange(centre - reach, centre + reach + 1)
        fraction = np.arange(split) / split
        place = (rows[:-1, None] + fraction[None, :]).reshape(-1)
        place = np.append(place, rows[-1])
        low = np.minimum(place.astype(int), len(grid.shifts) - 2)
        weight = (place - low)[:, None]
        fine = (1 - weight) * margins[low] + weight * margins[low + 1]
        fine_sigma = np.sqrt((1 - weight[:, 0]) * sigma[low] ** 2 + weight[:, 0] * sigma[low + 1] ** 2)
        shifts = grid.shifts[0] + place * SHIFT_STEP

        # each cell's error, and the jitter's mass in it
        cell = cell_tail_log(fine[:-1], fine[1:], fine_sigma[:-1], fine_sigma[1:])
        mass = gaussian_mass_log(shifts[:-1] / jitter, shifts[1:] / jitter)
        outside = np.log(2.0) + log_ndtr(-shifts[-1] / jitter)
        inside = logsumexp(cell + mass[:, None]) - np.log(margins.shape[1])
        return float(np.logaddexp(inside, outside))

    def pattern_margins(self, name, codes):
        """Margin of each ISI pattern and sent value at each grid row, and the noise that each
        row's margin sees, the taps past the enumerated ones taken as Gaussian variance."""
        key = (codes, self.data_strength, self.clock_strength, name, self.noise_v)
        if key not in self.error_cache:
            grid = self.grid(name, codes)

            # enumerate the largest taps at the unmoved instant
            centre = grid.volts[len(grid.shifts) // 2]
            main = int(np.argmax(centre))
            others = [i for i in np.argsort(-np.abs(centre)) if i != main]
            enumerated, folded = others[:ENUMERATED_TAPS], others[ENUMERATED_TAPS:]
            patterns = np.array(list(itertools.product((-1.0, 1.0), repeat=len(enumerated))))
            if not enumerated:
                patterns = np.zeros((1, 0))

            isi = grid.volts[:, enumerated] @ patterns.T
            level = (grid.crosstalk + grid.driven - self.offset(name, codes))[:, None]
            main_volts = grid.volts[:, [main]]
            margins = np.concatenate([main_volts - isi - level, main_volts + isi + level], axis=1)
            sigma = np.sqrt(self.noise_v ** 2 + np.sum(grid.volts[:, folded] ** 2, axis=1))
            self.error_cache[key] = (margins, sigma)
        return self.error_cache[key]

    def eye(self, name, codes):
        """The worst-pattern eye about the amplifier's instant, noise and jitter aside: the
        earliest and latest shifts, in seconds, that still leave a margin over its offset."""
        grid = self.grid(name, codes)
        centre = len(grid.shifts) // 2
        main = int(np.argmax(grid.volts[centre]))
        isi = np.abs(grid.volts).sum(axis=1) - np.abs(grid.volts[:, main])
        level = np.abs(grid.crosstalk + grid.driven - self.offset(name, codes))
        margin = grid.volts[:, main] - isi - level
        if margin[centre] <= 0:
            return 0.0, 0.0

        def edge(step):
            row = centre
            while 0 <= row + step < len(margin) and margin[row + step] > 0:
                row += step
            if not 0 <= row + step < len(margin):
                raise ValueError(f"the {name} eye reaches past the shift grid's {SHIFT_SPAN * 1e12:.0f} ps")
            inside, outside = margin[row], margin[row + step]
            return grid.shifts[row] + step * SHIFT_STEP * inside / (inside - outside)

        return float(edge(-1)), float(edge(1))

    def eye_width(self, name, codes):
        early, late = self.eye(name, codes)
        return late - early

    def eye_widths(self, codes):
        """Each amplifier's worst-pattern eye width, and the narrower of the two."""
        codes = as_codes(codes)
        widths = {name: self.eye_width(name, codes) for name in AMPLIFIERS}
        widths["worst"] = min(widths[name] for name in AMPLIFIERS)
        return widths

    def timing_figures(self, codes):
        """Each amplifier's worst-pattern eye about its instant, in ps, and the supply noise in
        mV rms at which the estimate reaches 1e-12."""
        codes = as_codes(codes)
        figures = {}
        for name in AMPLIFIERS:
            early, late = self.eye(name, codes)
            figures[f"eye_early_{name}_ps"] = early * 1e12
            figures[f"eye_late_{name}_ps"] = late * 1e12
            figures[f"eye_width_{name}_ps"] = (late - early) * 1e12
        figures["eye_width_ps"] = min(figures[f"eye_width_{name}_ps"] for name in AMPLIFIERS)
        figures["supply_noise_tolerance_mv"] = self.supply_noise_tolerance(codes) * 1e3
        return figures

    def supply_noise_tolerance(self, codes, target_log10=-12.0, highest=50e-3, steps=40):
        """The supply noise, rms in volts, at which the estimate reaches the target: 0 where it
        misses the target with no supply noise, and highest where it still meets it there."""
        codes = as_codes(codes)

        def excess(supply_noise):
            return self.ber_log10(codes, supply_noise)["ber_log10"] - target_log10

        if excess(0.0) >= 0:
            return 0.0
        if excess(highest) < 0:
            return highest
        low, high = 0.0, highest
        for _ in range(steps):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if excess(middle) < 0 else (low, middle)
        return 0.5 * (low + high)

    # bit by bit, one call per ck2_tx rising edge

    def reset_pipeline(self):
        self.calls = 0
        self.pad = 64
        self.symbols = np.zeros(4096)
        self.driving = np.zeros(4096)
        self.polarity = np.zeros(4096)
        self.sent = 0
        self.bridge_on = False
        self.switch_at = 0
        self.read_upto = -1
        self.next_event = {"even": 0, "odd": 0, "capture": 0}
        self.latch = {"even": 0, "odd": 0}
        self.captured = [0, 0, 0, 0]       # ae, ao, be, bo
        self.word = [0, 0, 0, 0]
        self.gate_times, self.gate_levels = [-1.0], [False]
        self.ungated_from = -1.0
        self.step_codes = None
        self.missed_rises = set()
        self.missed_falls = []
        self.missed_fall_set = set()
        self.next_edge = max(self.word_offset, 0) if hasattr(self, "word_offset") else 0

    def send(self, txd, driver_on):
        """Append one word's symbols, txd0 first. The bridge's enable switches its measured lead
        in bits before the first bit of the nibble that it came with, so a switch may reach back
        into bits sent with earlier calls; a bridge that is off sends nothing."""
        need = self.pad + self.sent + 4 + 64
        if need > len(self.symbols):
            grow = np.zeros(len(self.symbols))
            self.symbols = np.concatenate([self.symbols, grow])
            self.driving = np.concatenate([self.driving, grow])
            self.polarity = np.concatenate([self.polarity, grow])
        for bit in txd:
            if bit not in (0, 1):
                raise ValueError(f"txd bits must be 0 or 1, not {txd}")
        start, stop = self.pad + self.sent, self.pad + self.sent + len(txd)
        self.polarity[start:stop] = [2.0 * bit - 1.0 for bit in txd]

        # move the switch and redo the bits sent since it
        on = bool(driver_on)
        if on != self.bridge_on:
            self.switch(on, start - self.enable_lead[on], start)

        # this word's bits, the old state before a switch that falls inside it
        for index in range(start, stop):
            level = float(self.bridge_on if index >= self.switch_at else not self.bridge_on)
            self.driving[index] = level
            self.symbols[index] = self.polarity[index] * level
        self.sent += len(txd)

    def step_plan(self, codes):
        """What a nibble needs at one set of codes and the present strengths: the clock edges of
        period 0, the edges that retime the gate for each kind of event, and each amplifier's
        cursors with their sizes and offset."""
        key = (codes, self.data_strength, self.clock_strength)
        if key not in self.step_cache:
            # The gate is retimed on ck_in_e rising, then on ck_in_e falling, and for the odd
            # enable once more on ck_in_o rising, so the edges are listed back from the pulse.
            # Times are held as Python floats, which sum and compare faster than numpy scalars
            # and round the same.
            fall, rise = float(self.even_line_fall(0, codes.dly_e)), float(self.even_line_rise(0, codes.dly_e))
            retime = {"capture": (fall, rise), "even": (fall, rise),
                      "odd": (float(self.odd_line_rise(0, codes.dly_o)), fall, rise)}
            amplifiers = {}
            for name, path in self.paths(codes).items():
                size = np.abs(path.volts)
                amplifiers[name] = {"name": name, "codes": codes, "path": path, "first_tap": int(path.taps[0]),
                                    "count": len(path.taps), "size": size, "size_sum": float(size.sum()),
                                    "offset": self.offset(name, codes), "moved": None}
            self.step_cache[key] = {"even": float(self.clock_edge("even", codes)),
                                    "odd": float(self.clock_edge("odd", codes)),
                                    "line_rise": float(self.delay["even"]["rise"][codes.dly_e]), "retime": retime,
                                    "amplifiers": amplifiers, "jitter": self.jitter}
        return self.step_cache[key]

    def enabled(self, source_edge, retime):
        """Whether a gated clock pulse runs: the gate level at its first retiming edge."""
        # The retimings move the instant back by less than one period each, so eight periods
        # after the last gated span the gate is low and the edges need not be worked out.
        if source_edge - 8 * PERIOD >= self.ungated_from:
            return True
        t = source_edge
        for first_edge in retime:
            t = first_edge + math.floor((t - first_edge) / PERIOD - 1e-9) * PERIOD
        return not self.gate_levels[bisect.bisect_right(self.gate_times, t) - 1]

    def window(self, j, first_tap, count):
        """Symbols and driver states of the bits from 2j + first_tap on."""
        start = self.pad + 2 * j + first_tap
        if start + count - 1 > self.read_upto:
            self.read_upto = start + count - 1
        if start >= 0:
            return self.symbols[start:start + count], self.driving[start:start + count]
        return (np.concatenate([np.zeros(-start), self.symbols[0:start + count]]),
                np.concatenate([np.zeros(-start), self.driving[0:start + count]]))

    def moved(self, amplifier):
        """The amplifier's shift grid, laid out for decisions one at a time."""
        if amplifier["moved"] is None:
            grid = self.grid(amplifier["name"], amplifier["codes"])
            size = np.abs(grid.volts[len(grid.shifts) // 2])
            amplifier["moved"] = {"first_tap": int(grid.taps[0]), "count": len(grid.taps), "rows": list(grid.volts),
                                  "size": size, "size_sum": float(size.sum()), "crosstalk": grid.crosstalk.tolist(),
                                  "driven": grid.driven.tolist(), "first_shift": float(grid.shifts[0]),
                                  "last_row": len(grid.shifts) - 2}
        return amplifier["moved"]

    def decide(self, j, amplifier, jitter):
        # Each bit counts by the size of its cursor in the share of the driven level, so the
        # level fades in and out with the driver's own pulses rather than stepping on one bit.
        if not self.random:
            path = amplifier["path"]
            window, driving = self.window(j, amplifier["first_tap"], amplifier["count"])
            size, size_sum = amplifier["size"], amplifier["size_sum"]
            share = float(driving.dot(size)) / size_sum if size_sum > 0 else 0.0
            volts = float(window.dot(path.volts)) + path.crosstalk + share * path.driven - amplifier["offset"]
            return 1 if volts > 0 else 0

        # input at the instant moved by this decision's own jitter
        # The row and weight are ShiftGrid.at's, worked in plain floats for one decision.
        grid = self.moved(amplifier)
        noise = self.noise_v * self.rng.standard_normal()
        place = (jitter * self.rng.standard_normal() - grid["first_shift"]) / SHIFT_STEP
        row = min(max(int(place), 0), grid["last_row"])
        weight = min(max(place - row, 0.0), 1.0)
        window, driving = self.window(j, grid["first_tap"], grid["count"])
        size_sum = grid["size_sum"]
        share = float(driving.dot(grid["size"])) / size_sum if size_sum > 0 else 0.0
        early = float(window.dot(grid["rows"][row])) + grid["crosstalk"][row] + share * grid["driven"][row]
        late = float(window.dot(grid["rows"][row + 1])) + grid["crosstalk"][row + 1] + share * grid["driven"][row + 1]
        volts = early + weight * (late - early) + noise - amplifier["offset"]
        return 1 if volts > 0 else 0

    def expect(self, next_on):
        """Take the enable that comes with the next nibble. One that leads reaches back into the
        bits sent so far, which the receiver has not decided yet."""
        on = bool(next_on)
        start = self.pad + self.sent
        if on != self.bridge_on and self.enable_lead[on] > 0:
            self.switch(on, start - self.enable_lead[on], start)

    def switch(self, on, at, start):
        """Switch the bridge at bit `at` and redo the bits sent since, up to `start`."""
        at = max(at, self.switch_at)
        if at <= self.read_upto:
            raise ParamsError(f"the enable's lead of {self.enable_lead[on]} bits reaches a bit that the "
                              f"receiver has already decided, so the model cannot place it")
        self.bridge_on, self.switch_at = on, at
        if at < start:
            self.driving[at:start] = float(on)
            self.symbols[at:start] = self.polarity[at:start] * float(on)

    def nibble(self, txd, driver_on, codes, gated, next_on=None):
        """The deserialiser's word as it stands after this ck2_tx edge, rxd0 earliest."""
        self.receive(txd, driver_on, codes, gated, next_on)
        return list(self.word)

    def edge_due(self, edge):
        """The call that presents ck2_rx edge `edge`: each missed falling edge before it makes it a
        period late, so an odd count of them presents it half a ck2_tx period early in its call."""
        return edge - self.word_offset + (self.toggle_delay(2 * edge + self.divider_phase) + 1) // 2

    def toggle_lags(self):
        """Periods late of the ck2_rx toggles that follow this call's ck2_tx falling edge: the
        rising one half a ck2_tx period on, and the falling one a whole period on."""
        k = 2 * (self.calls - 1 + self.word_offset) + self.divider_phase
        return self.toggle_delay(k), self.toggle_delay(k + 1)

    def receive(self, txd, driver_on, codes, gated, next_on=None):
        """Take one ck2_tx edge's nibble, and where given the enable of the next one. Return the
        word of the ck2_rx edge that this call presents, with the count of periods (0 or 1) by
        which it comes half a ck2_tx period early, or None where no ck2_rx edge falls due, as
        while the clock amplifier misses."""
        # check the codes only when they change
        if not (isinstance(codes, tuple) and codes == self.step_codes):
            self.step_codes = as_codes(codes)
        codes = self.step_codes
        timing = self.params["timing"]
        call = self.calls
        self.calls += 1
        self.send(txd, driver_on)
        if next_on is not None:
            self.expect(next_on)
        gate_time = call * 2 * PERIOD + self.params["ck2_tx"]
        self.gate_times.append(gate_time)
        self.gate_levels.append(bool(gated))
        if gated:
            self.ungated_from = math.inf
        elif self.ungated_from == math.inf:
            self.ungated_from = gate_time
        if not self.clock_runs:
            return None
        while self.edge_due(self.next_edge) < call:
            self.next_edge += 1
        edge = self.next_edge
        if self.edge_due(edge) > call:
            return None
        self.next_edge += 1
        early = self.toggle_delay(2 * edge + self.divider_phase) % 2
        word_sample = float(self.word_edge(edge, codes.dly_e)) - timing["setup"]

        # edge times summed in the same order as the clock path methods sum them
        plan = self.step_plan(codes)
        even, odd = plan["amplifiers"]["even"], plan["amplifiers"]["odd"]
        retime, jitter = plan["retime"], plan["jitter"]
        rise, line_rise = self.params["clock"]["rise"], plan["line_rise"]
        buffer = self.params["buffer"]
        ck_des, ck_e, ck_o = buffer["ck_des"], buffer["ck_e"], buffer["ck_o"]
        resolve, setup, clock_to_q = timing["resolve"], timing["setup"], timing["clock_to_q"]
        even_first, odd_first = plan["even"], plan["odd"]
        captures, evens, odds = self.next_event["capture"], self.next_event["even"], self.next_event["odd"]
        missed_rises, missed_falls = self.missed_rises, self.missed_fall_set

        # decisions and captures in time order, up to the last capture the word edge sees
        # At equal times the capture goes first, then the even amplifier, as a sort on (time, kind) would.
        while True:
            capture = captures * PERIOD + rise + line_rise + ck_des
            if capture + clock_to_q > word_sample:
                break
            even_edge = even_first + evens * PERIOD
            odd_edge = odd_first + odds * PERIOD
            even_when, odd_when, capture_when = even_edge + resolve, odd_edge + resolve, capture - setup
            if capture_when <= even_when and capture_when <= odd_when:
                captures += 1
                if missed_rises and captures - 1 in missed_rises:
                    continue
                if self.enabled(capture - ck_des, retime["capture"]):
                    ae, ao = self.captured[0], self.captured[1]
                    self.captured = [self.latch["even"], self.latch["odd"], ae, ao]
            elif even_when <= odd_when:
                evens += 1
                if missed_rises and evens - 1 in missed_rises:
                    continue
                if self.enabled(even_edge - ck_e, retime["even"]):
                    self.latch["even"] = self.decide(evens - 1, even, jitter)
            else:
                odds += 1
                if missed_falls and odds - 1 in missed_falls:
                    continue
                if self.enabled(odd_edge - ck_o, retime["odd"]):
                    self.latch["odd"] = self.decide(odds - 1, odd, jitter)
        self.next_event = {"even": evens, "odd": odds, "capture": captures}

        # word register: rxd0 earliest
        ae, ao, be, bo = self.captured
        self.word = [be, bo, ae, ao]
        return list(self.word), early


# drift between two corners

def blended(first, second, fraction):
    """Parameters a fraction of the way from one corner's block runs to another's.

    Delays, offsets and levels move linearly. Each pulse is shifted to the interpolated peak
    time before the two shapes are mixed, because mixing two pulses 16 ps apart would give a
    wide double hump that neither corner has.
    """
    fraction = float(fraction)
    if not 0.0 <= fraction <= 1.0:
        raise ValueError(f"fraction {fraction} lies outside 0 to 1")
    first, second = validate(first), validate(second)

    def mix(a, b, where):
        if isinstance(a, dict):
            if set(a) != set(b):
                raise ParamsError(f"{where} holds different keys at the two corners")
            return {key: mix(a[key], b[key], f"{where}.{key}") for key in a}
        if isinstance(a, (list, tuple)):
            if len(a) != len(b):
                raise ParamsError(f"{where} differs in length at the two corners")
            return [mix(x, y, where) for x, y in zip(a, b)]
        if isinstance(a, bool) or isinstance(a, str) or not isinstance(a, (int, float)):
            return a if fraction < 0.5 else b
        return (1.0 - fraction) * float(a) + fraction * float(b)

    out = {key: mix(first[key], second[key], key) for key in REQUIRED_NUMERIC}
    if "ring" in first and "ring" in second:
        out["ring"] = mix(first["ring"], second["ring"], "ring")
    elif "ring" in first or "ring" in second:
        raise ParamsError("only one of the two corners has the replica ring's periods")
    out = {**first, **out, "corner": f"{first['corner']} to {second['corner']} at {fraction:.3f}"}

    # whole-bit leads, from the nearer corner as other counts are
    out["enable"] = dict(first["enable"] if fraction < 0.5 else second["enable"])

    # The lobe is the smaller peak and each threshold a share of it, so take them again from the
    # blended peaks and shares; blended apart they need not agree.
    clock = out["clock"]
    clock["lobe"] = min(clock["peak_positive"], clock["peak_negative"])
    clock["threshold"] = clock["settled_share"] * clock["lobe"]
    clock["startup_threshold"] = clock["startup_share"] * clock["lobe"]

    # pulses on the first corner's grid, each shape moved to the blended peak
    out["pulse"] = {}
    for name in AMPLIFIERS:
        a, b = Table(first["pulse"][name]), Table(second["pulse"][name])
        shift = b.time[int(np.argmax(b.volts))] - a.time[int(np.argmax(a.volts))]
        grid = a.time
        volts = ((1.0 - fraction) * np.interp(grid - fraction * shift, a.time, a.volts, left=0.0, right=0.0)
                 + fraction * np.interp(grid + (1.0 - fraction) * shift, b.time, b.volts, left=0.0, right=0.0))
        out["pulse"][name] = {"start": float(grid[0]), "step": float(grid[1] - grid[0]), "volts": volts.tolist()}
    return validate(out)


REQUIRED_NUMERIC = ("vdd", "coupling", "strength_gain", "ck2_tx", "crosstalk", "clock", "delay", "buffer",
                    "aperture", "offset", "timing", "noise_v_rms", "supply_s_per_v")
