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
SLOPE_STEP = 0.25e-12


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
        self.cache = {}
        self.slope_cache = {}
        self.driven_slope_cache = {}
        self.shifted_cache = {}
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
        lobe = self.params["clock"]["lobe"] * self.gain(self.clock_strength)
        return bool(lobe >= self.params["clock"]["threshold"])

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
        """ck2_rx rising edge r: the divider toggles on the even line's falling edges."""
        return self.even_line_fall(2 * r + self.divider_phase, dly_e) + self.params["buffer"]["ck2_rx"]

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

    def slopes(self, name, codes):
        """Rate of change of each cursor and of the crosstalk with the sampling instant, in V/s."""
        key = (codes, self.data_strength, self.clock_strength, name)
        if key not in self.slope_cache:
            path = self.paths(codes)[name]
            early, late = self.shifted(name, codes)

            def on_taps(other):
                return np.array([other.volts[other.taps == tap][0] if tap in other.taps else 0.0 for tap in path.taps])
            self.slope_cache[key] = ((on_taps(late) - on_taps(early)) / (2 * SLOPE_STEP),
                                     (late.crosstalk - early.crosstalk) / (2 * SLOPE_STEP))
        return self.slope_cache[key]

    def driven_slope(self, name, codes):
        """Rate of change of the driven level with the sampling instant, in V/s."""
        key = (codes, self.data_strength, name)
        if key not in self.driven_slope_cache:
            early, late = self.shifted(name, codes)
            self.driven_slope_cache[key] = (late.driven - early.driven) / (2 * SLOPE_STEP)
        return self.driven_slope_cache[key]

    def shifted(self, name, codes):
        """Cursors with the sampling instant one slope step early and one late."""
        key = (codes, self.data_strength, self.clock_strength, name)
        if key not in self.shifted_cache:
            self.shifted_cache[key] = (self.cursors(name, codes, shift=-SLOPE_STEP),
                                       self.cursors(name, codes, shift=SLOPE_STEP))
        return self.shifted_cache[key]

    @property
    def supply_jitter(self):
        return float(self.params["supply_s_per_v"] * SUPPLY_NOISE_RMS)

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

    def amplifier_inputs(self, bits, codes, weighted=True, rates=False):
        """For each amplifier: the bits it decides and its input at each, the stream repeating;
        with rates, also the input's rate of change with the sampling instant."""
        bits = as_bits(bits)
        codes = as_codes(codes)
        symbols = 2.0 * bits - 1.0
        out = {}
        for name in AMPLIFIERS:
            path = self.paths(codes)[name] if weighted else self.cursors(name, codes, weighted=False)
            decided = np.arange(path.main % 2, len(bits), 2)
            index = (decided[:, None] - path.main + path.taps[None, :]) % len(bits)
            out[name] = (decided, symbols[index] @ path.volts + path.crosstalk + path.driven)
            if rates:
                slope, crosstalk_slope = self.slopes(name, codes)
                out[name] += (symbols[index] @ slope + crosstalk_slope + self.driven_slope(name, codes),)
        return out

    def run(self, bits, codes):
        """Decisions for each bit of a repeating stream, with the amplifier's noise and the clock
        path's jitter; -1 where neither amplifier takes the bit."""
        codes = as_codes(codes)
        inputs = self.amplifier_inputs(bits, codes, rates=True)
        decisions = np.full(len(bits), -1, dtype=int)
        for name, (decided, volts, rate) in inputs.items():
            if self.random:
                volts = volts + self.noise_v * self.rng.standard_normal(len(volts))
                volts = volts + rate * self.jitter * self.rng.standard_normal(len(volts))
            decisions[decided] = (volts - self.offset(name, codes) > 0).astype(int)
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

    def ber_log10(self, codes):
        # scipy takes a third of a second to load, so only the error rate estimate loads it
        from scipy.special import logsumexp

        codes = as_codes(codes)
        jitter = float(np.hypot(RJ_RMS, self.supply_jitter))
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
            "supply_jitter_ps_rms": self.supply_jitter * 1e12,
            "supply_noise_mv_rms": SUPPLY_NOISE_RMS * 1e3,
            "supply_ps_per_mv": self.params["supply_s_per_v"] * 1e9,
            "jitter_ps_rms": jitter * 1e12,
        }

    def amplifier_error_log(self, name, codes, jitter):
        """Natural log of one amplifier's error probability: Gaussian tails over every ISI pattern."""
        from scipy.special import log_ndtr, logsumexp

        path = self.paths(codes)[name]
        slope, slope_crosstalk = self.slopes(name, codes)
        slope_crosstalk += self.driven_slope(name, codes)

        # enumerate the largest taps, the rest as variance
        main = int(np.argmax(path.volts))
        others = [i for i in np.argsort(-np.abs(path.volts)) if i != main]
        enumerated, folded = others[:ENUMERATED_TAPS], others[ENUMERATED_TAPS:]
        residual = float(np.sum(path.volts[folded] ** 2) + np.sum((slope[folded] * jitter) ** 2))
        patterns = np.array(list(itertools.product((-1.0, 1.0), repeat=len(enumerated))))
        if not enumerated:
            patterns = np.zeros((1, 0))

        # margin and its spread for each pattern and each sent bit
        logs = []
        for sign in (-1.0, 1.0):
            volts = sign * path.volts[main] + patterns @ path.volts[enumerated] + path.crosstalk + path.driven
            margin = sign * (volts - self.offset(name, codes))
            rate = sign * slope[main] + patterns @ slope[enumerated] + slope_crosstalk
            sigma = np.sqrt(self.noise_v ** 2 + (rate * jitter) ** 2 + residual)
            with np.errstate(divide="ignore"):
                logs.append(np.where(sigma > 0, log_ndtr(-margin / np.where(sigma > 0, sigma, 1.0)),
                                     np.where(margin > 0, -np.inf, 0.0)))
        logs = np.concatenate(logs)
        return float(logsumexp(logs) - np.log(len(logs)))

    # bit by bit, one call per ck2_tx rising edge

    def reset_pipeline(self):
        self.calls = 0
        self.pad = 64
        self.symbols = np.zeros(4096)
        self.driving = np.zeros(4096)
        self.sent = 0
        self.next_event = {"even": 0, "odd": 0, "capture": 0}
        self.latch = {"even": 0, "odd": 0}
        self.captured = [0, 0, 0, 0]       # ae, ao, be, bo
        self.word = [0, 0, 0, 0]
        self.gate_times, self.gate_levels = [-1.0], [False]
        self.ungated_from = -1.0
        self.step_codes = None

    def send(self, txd, driver_on):
        """Append one word's symbols, txd0 first; a bridge that is off sends nothing."""
        need = self.pad + self.sent + 4 + 64
        if need > len(self.symbols):
            self.symbols = np.concatenate([self.symbols, np.zeros(len(self.symbols))])
            self.driving = np.concatenate([self.driving, np.zeros(len(self.driving))])
        for bit in txd:
            if bit not in (0, 1):
                raise ValueError(f"txd bits must be 0 or 1, not {txd}")
        start, stop = self.pad + self.sent, self.pad + self.sent + len(txd)
        if driver_on:
            self.symbols[start:stop] = [2.0 * bit - 1.0 for bit in txd]
            self.driving[start:stop] = 1.0
        else:
            self.symbols[start:stop] = 0.0
            self.driving[start:stop] = 0.0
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
                                    "offset": self.offset(name, codes), "slopes": None}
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

    def decide(self, j, amplifier, jitter):
        path, count = amplifier["path"], amplifier["count"]
        start = self.pad + 2 * j + amplifier["first_tap"]
        if start >= 0:
            window = self.symbols[start:start + count]
            driving = self.driving[start:start + count]
        else:
            window = np.concatenate([np.zeros(-start), self.symbols[0:start + count]])
            driving = np.concatenate([np.zeros(-start), self.driving[0:start + count]])
        volts = float(window.dot(path.volts)) + path.crosstalk - amplifier["offset"]

        # add the driven level in the share that the bits about the instant were driven
        # Each bit counts by the size of its cursor, so the level fades in and out with the
        # driver's own pulses rather than stepping on one bit.
        size, size_sum = amplifier["size"], amplifier["size_sum"]
        share = float(driving.dot(size)) / size_sum if size_sum > 0 else 0.0
        volts += share * path.driven

        if self.random:
            if amplifier["slopes"] is None:
                name, codes = amplifier["name"], amplifier["codes"]
                amplifier["slopes"] = self.slopes(name, codes) + (self.driven_slope(name, codes),)
            slope, crosstalk_slope, driven_slope = amplifier["slopes"]
            crosstalk_slope += share * driven_slope
            volts += self.noise_v * self.rng.standard_normal()
            volts += (float(window.dot(slope)) + crosstalk_slope) * jitter * self.rng.standard_normal()
        return 1 if volts > 0 else 0

    def nibble(self, txd, driver_on, codes, gated):
        # check the codes only when they change
        if not (isinstance(codes, tuple) and codes == self.step_codes):
            self.step_codes = as_codes(codes)
        codes = self.step_codes
        timing = self.params["timing"]
        call = self.calls
        self.calls += 1
        self.send(txd, driver_on)
        gate_time = call * 2 * PERIOD + self.params["ck2_tx"]
        self.gate_times.append(gate_time)
        self.gate_levels.append(bool(gated))
        if gated:
            self.ungated_from = math.inf
        elif self.ungated_from == math.inf:
            self.ungated_from = gate_time
        if not self.clock_runs:
            return list(self.word)
        edge = call + self.word_offset
        if edge < 0:
            return list(self.word)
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
                if self.enabled(capture - ck_des, retime["capture"]):
                    ae, ao = self.captured[0], self.captured[1]
                    self.captured = [self.latch["even"], self.latch["odd"], ae, ao]
            elif even_when <= odd_when:
                evens += 1
                if self.enabled(even_edge - ck_e, retime["even"]):
                    self.latch["even"] = self.decide(evens - 1, even, jitter)
            else:
                odds += 1
                if self.enabled(odd_edge - ck_o, retime["odd"]):
                    self.latch["odd"] = self.decide(odds - 1, odd, jitter)
        self.next_event = {"even": evens, "odd": odds, "capture": captures}

        # word register: rxd0 earliest
        ae, ao, be, bo = self.captured
        self.word = [be, bo, ae, ao]
        return list(self.word)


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
