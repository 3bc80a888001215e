"""Link model parameters"""

import copy
import json
import math
from pathlib import Path

import numpy as np

UI = 125e-12
PERIOD = 2 * UI
CODES = 64
AMPLIFIERS = ("even", "odd")


class ParamsError(ValueError):
    """A parameter set that is missing, short or garbled."""


# Every time is in seconds and every voltage in volts, and the enable's leads are in bits. Pulse times run from the bit's nominal
# launch, which is the ck4_in rising edge of the word's ck2_tx edge plus the bit's place in
# the word times one UI, so they hold the serialiser's and driver's latency. Clock times run
# from the ck4_in edge of their own direction.
REQUIRED = {
    "corner": str,
    "source": str,
    "vdd": float,
    "coupling": float,
    "strength_gain": list,
    "ck2_tx": float,
    "pulse": dict,
    "crosstalk": dict,
    "driven": dict,
    "clock": dict,
    "delay": dict,
    "buffer": dict,
    "aperture": dict,
    "offset": dict,
    "timing": dict,
    "noise_v_rms": float,
    "supply_s_per_v": float,
    "enable": dict,
}

# An enable lead at or beyond a whole word reaches the word before the one it came with.
ENABLE_LEAD_LIMIT = 15


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def _numbers(values, where, length=None):
    if not isinstance(values, (list, tuple, np.ndarray)) or len(values) == 0:
        raise ParamsError(f"{where} must be a list of numbers")
    out = [_number(v, f"{where}[{i}]") for i, v in enumerate(values)]
    if length is not None and len(out) != length:
        raise ParamsError(f"{where} holds {len(out)} values, not {length}")
    return out


def _table(entry, where):
    if not isinstance(entry, dict):
        raise ParamsError(f"{where} must be a table with start, step and volts")
    for key in ("start", "step", "volts"):
        if key not in entry:
            raise ParamsError(f"{where} has no {key}")
    _numbers(entry["volts"], f"{where}.volts")
    _number(entry["start"], f"{where}.start")
    if _number(entry["step"], f"{where}.step") <= 0:
        raise ParamsError(f"{where}.step must be positive")
    if len(entry["volts"]) < 2:
        raise ParamsError(f"{where}.volts needs at least two points")


CLOCK_NUMBERS = ("rise", "fall", "lobe", "peak_positive", "peak_negative", "threshold", "startup_threshold",
                 "settled_share", "startup_share")
MISSED_SIGNS = ("positive", "negative", "both")


def clock_params(clock):
    """Check the clock's arrival, lobe and the clock amplifier's two thresholds."""
    for key in CLOCK_NUMBERS:
        _number(clock.get(key), f"clock.{key}")
    for key in ("lobe", "peak_positive", "peak_negative", "threshold", "startup_threshold"):
        if clock[key] <= 0:
            raise ParamsError(f"clock.{key} must be positive")
    if abs(clock["lobe"] - min(clock["peak_positive"], clock["peak_negative"])) > 1e-6:
        raise ParamsError("clock.lobe must be the smaller of the two peaks")
    for kind in ("settled", "startup"):
        share = clock[f"{kind}_share"]
        if not 0 < share <= 1:
            raise ParamsError(f"clock.{kind}_share must lie above 0 and at most 1, not {share}")
    for key, share in (("threshold", "settled_share"), ("startup_threshold", "startup_share")):
        if abs(clock[key] - clock[share] * clock["lobe"]) > 1e-6:
            raise ParamsError(f"clock.{key} must be clock.{share} times clock.lobe")
    if clock.get("settled_missed_sign") not in MISSED_SIGNS:
        raise ParamsError(f"clock.settled_missed_sign must be one of {', '.join(MISSED_SIGNS)}")


def validate(params):
    """Raise ParamsError unless params hold one whole corner's parameters."""
    if not isinstance(params, dict):
        raise ParamsError("parameters must be a JSON object")
    for key, kind in REQUIRED.items():
        if key not in params:
            raise ParamsError(f"parameters have no {key!r}")
        if kind is float:
            _number(params[key], key)
        elif not isinstance(params[key], kind):
            raise ParamsError(f"{key} must be a {kind.__name__}")

    # drivers and coupling
    gains = _numbers(params["strength_gain"], "strength_gain", 5)
    if gains[0] != 0 or any(b < a for a, b in zip(gains, gains[1:])):
        raise ParamsError("strength_gain must start at 0 and never fall")
    if params["coupling"] < 0:
        raise ParamsError("coupling must not be negative")

    # pulses, crosstalk and clock
    for name in AMPLIFIERS:
        _table(params["pulse"].get(name), f"pulse.{name}")
    for key in ("crosstalk", "driven"):
        _table(params[key], key)
        span = len(params[key]["volts"]) * params[key]["step"]
        if abs(span - PERIOD) > 0.01 * params[key]["step"]:
            raise ParamsError(f"{key} must cover exactly one 4 GHz period, not {span * 1e12:.2f} ps")
    clock_params(params["clock"])

    # receive clock path
    for name in AMPLIFIERS:
        line = params["delay"].get(name)
        if not isinstance(line, dict):
            raise ParamsError(f"delay.{name} must hold rise and fall tables")
        for edge in ("rise", "fall"):
            values = _numbers(line.get(edge), f"delay.{name}.{edge}", CODES)
            if any(v <= 0 for v in values):
                raise ParamsError(f"delay.{name}.{edge} holds a delay that is not positive")
    for key in ("ck_e", "ck_o", "ck_des", "ck2_rx"):
        _number(params["buffer"].get(key), f"buffer.{key}")

    # amplifiers
    for name in AMPLIFIERS:
        aperture = params["aperture"].get(name)
        if not isinstance(aperture, dict):
            raise ParamsError(f"aperture.{name} must hold offsets and weights")
        offsets = _numbers(aperture.get("offsets"), f"aperture.{name}.offsets")
        weights = _numbers(aperture.get("weights"), f"aperture.{name}.weights", len(offsets))
        if any(w < 0 for w in weights) or sum(weights) <= 0:
            raise ParamsError(f"aperture.{name} weights must be non-negative with a positive sum")
        if any(b <= a for a, b in zip(offsets, offsets[1:])):
            raise ParamsError(f"aperture.{name} offsets must rise")
        _numbers(params["offset"].get(name), f"offset.{name}", CODES)
    # The capture's times are measured, so each lies within one 4 GHz period. The setup may be
    # negative, since the deserialiser's flops close a few inverters after ck_des.
    for key, low in (("resolve", 0.0), ("setup", -125e-12), ("clock_to_q", 0.0)):
        value = _number(params["timing"].get(key), f"timing.{key}")
        if not low < value < 250e-12:
            raise ParamsError(f"timing.{key} of {value * 1e12:.1f} ps lies outside {low * 1e12:.0f} to 250 ps")
    # the bridge's enable: bits before its nibble's first bit at which it switches, negative when late
    for key in ("on_lead_bits", "off_lead_bits"):
        lead = params["enable"].get(key)
        if isinstance(lead, bool) or not isinstance(lead, int) or abs(lead) > ENABLE_LEAD_LIMIT:
            raise ParamsError(f"enable.{key} must be a whole count of bits within {ENABLE_LEAD_LIMIT}, not {lead!r}")
    if params["noise_v_rms"] < 0:
        raise ParamsError("noise_v_rms must not be negative")
    if params["supply_s_per_v"] < 0:
        raise ParamsError("supply_s_per_v must not be negative")
    return params


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, dict):
        return {k: _plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(v) for v in value]
    return value


def save(params, path):
    validate(params)
    Path(path).write_text(json.dumps(_plain(params), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.exists():
        raise ParamsError(f"no parameter file {path}")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ParamsError(f"{path}: unreadable parameters ({exc})") from exc
    return validate(params)


def merged(base, overrides):
    """base with overrides laid over it, dict by dict."""
    out = copy.deepcopy(base)
    for key, value in overrides.items():
        if isinstance(value, dict) and isinstance(out.get(key), dict):
            out[key] = merged(out[key], value)
        else:
            out[key] = copy.deepcopy(value)
    return out


# synthetic shapes

def first_order(wave, step, tau):
    """wave through a single pole of time constant tau."""
    alpha = step / (tau + step)
    out = np.empty_like(wave)
    state = 0.0
    for i, value in enumerate(wave):
        state += alpha * (value - state)
        out[i] = state
    return out


def coil_pulse(time, opens, width, peak, tail):
    """Receive voltage of one window of bridge current: the derivative of the filtered current,
    with a slow tail of the other sign from the thinned silicon's eddy loop."""
    step = time[1] - time[0]
    window = ((time >= opens) & (time < opens + width)).astype(float)
    current = first_order(window, step, 11e-12)
    volts = first_order(np.gradient(current, step), step, 6e-12)
    volts *= peak / volts.max()
    after = time - (opens + width + 30e-12)
    volts += np.where(after > 0, -tail * peak * (1 - np.exp(-after / 15e-12)) * np.exp(-after / 90e-12), 0.0)
    return volts


def synthetic(**overrides):
    """A physical, made-up parameter set near the typical corner."""
    step = 1e-12

    # data pulses, odd bits 2 ps late and 3 % small
    time = 250e-12 + np.arange(round(550e-12 / step)) * step
    pulses = {}
    for name, late, scale in (("even", 0.0, 1.0), ("odd", 2e-12, 0.97)):
        volts = coil_pulse(time, 300e-12 + late, 50e-12, 0.130 * scale, 0.05)
        pulses[name] = {"start": float(time[0]), "step": step, "volts": volts.tolist()}

    # clock crosstalk over one period: a lobe of alternating sign at each edge of the NRZ clock current
    lobe_time = np.arange(round(4 * PERIOD / step)) * step
    lobe = first_order(np.gradient(first_order(np.ones_like(lobe_time), step, 11e-12), step), step, 6e-12)
    period_time = np.arange(round(PERIOD / step)) * step
    crosstalk = np.zeros_like(period_time)
    for k in range(-16, 2):
        crosstalk += (-1) ** k * np.interp(period_time - 60e-12 - k * UI, lobe_time, lobe, left=0.0, right=0.0)
    crosstalk *= 0.008 / np.abs(crosstalk).max()

    # delay lines: about 3.3 ps a code, falling edges a little slower
    codes = np.arange(CODES)
    ripple = 0.4e-12 * np.sin(codes * 1.7)
    rise = 136e-12 + 3.3e-12 * codes + ripple
    delay = {"even": {"rise": rise.tolist(), "fall": (rise + 4e-12).tolist()},
             "odd": {"rise": (rise + 1.5e-12).tolist(), "fall": (rise + 5.5e-12).tolist()}}

    # amplifiers: raw offset plus sign-magnitude trim, sign bit set raises the threshold
    offset = {}
    for name, raw, dac_step in (("even", 0.023, 1.95e-3), ("odd", -0.017, 1.90e-3)):
        sign = np.where(codes & 32, 1.0, -1.0)
        offset[name] = (raw + sign * (codes & 31) * dac_step).tolist()
    offsets = np.arange(-5e-12, 20.1e-12, 1.25e-12)
    weights = np.exp(-0.5 * ((offsets - 8e-12) / 4e-12) ** 2)
    aperture = {name: {"offsets": offsets.tolist(), "weights": (weights / weights.sum()).tolist()}
                for name in AMPLIFIERS}

    params = {
        "corner": "synthetic",
        "source": "synthetic: made-up shapes for tests and early logic work, no simulation",
        "vdd": 0.70,
        "coupling": 1.0,
        "strength_gain": [0.0, 0.28, 0.54, 0.78, 1.0],
        "ck2_tx": 83e-12,
        "pulse": pulses,
        "crosstalk": {"start": 0.0, "step": step, "volts": crosstalk.tolist()},
        # no driven level: the made-up pulses are exact mirrors and the clock does not load the data coil
        "driven": {"start": 0.0, "step": step, "volts": [0.0] * len(period_time)},
        # a settled threshold of 0.41 of the lobe, missing the negative lobe first, and a start-up one of 0.55
        "clock": {"rise": 149e-12, "fall": 143e-12, "lobe": 0.22, "peak_positive": 0.22, "peak_negative": 0.231,
                  "threshold": 0.41 * 0.22, "startup_threshold": 0.55 * 0.22, "settled_share": 0.41,
                  "startup_share": 0.55, "settled_missed_sign": "negative"},
        "delay": delay,
        "buffer": {"ck_e": 40e-12, "ck_o": 42e-12, "ck_des": 22e-12, "ck2_rx": 55e-12},
        "aperture": aperture,
        "offset": offset,
        "timing": {"resolve": 35e-12, "setup": 8e-12, "clock_to_q": 20e-12},
        "noise_v_rms": 0.9e-3,
        "supply_s_per_v": 0.4e-12 / 1e-3,
        # the bridge's enable switching with the first bit of its own nibble
        "enable": {"on_lead_bits": 0, "off_lead_bits": 0},
    }
    return validate(merged(params, overrides))
