"""Delay line figures from the stepped transient."""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("v(vdd_rxck)", "v(ck_in)", "v(ck_out)", "code")
CODES = 64
SETTLE = 40e-12
RAIL_FRACTION = 0.1


class DelayError(RuntimeError):
    """Data that cannot give trustworthy figures."""


def read_data(path):
    """Read the deck's wrdata file into a dict of columns keyed by vector name."""
    path = Path(path)
    if not path.is_file():
        raise DelayError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DelayError(f"{path}: too few lines")
    names = lines[0].split()
    if names[0] != "time" or any(name not in names for name in COLUMNS):
        raise DelayError(f"{path}: header {names!r} lacks {COLUMNS!r}")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise DelayError(f"{path}: unreadable number ({exc})") from exc
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DelayError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise DelayError(f"{path}: non-finite values")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise DelayError(f"{path}: time does not increase")
    return {name: rows[:, i] for i, name in enumerate(names)}


def crossings(time, wave, level, low, high):
    """Times of rising and falling crossings of level, each after a full swing."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size < 2 or wave.shape != time.shape:
        raise DelayError("a waveform needs two or more points on a time axis of its own length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(wave)):
        raise DelayError("a waveform holds a non-finite value")
    rises, falls = [], []
    state = None
    extreme_ok = False
    for i in range(1, len(wave)):
        v0, v1 = wave[i - 1], wave[i]
        if state is None:
            state = "high" if v0 > level else "low"
            extreme_ok = True
        if state == "low":
            extreme_ok = extreme_ok or v0 <= low
        else:
            extreme_ok = extreme_ok or v0 >= high
        if (state == "low" and v1 > level) or (state == "high" and v1 <= level):
            if not extreme_ok:
                raise DelayError(f"swing short of the rail before {time[i] * 1e12:.1f} ps")
            t = time[i - 1] + (level - v0) * (time[i] - time[i - 1]) / (v1 - v0)
            (rises if state == "low" else falls).append(t)
            state = "high" if state == "low" else "low"
            extreme_ok = False
    return np.array(rises), np.array(falls)


def holds(time, code):
    """Start, end and value of every stretch over which the code is constant."""
    value = np.round(code).astype(int)
    change = np.flatnonzero(np.diff(value)) + 1
    starts = np.concatenate([[0], change])
    ends = np.concatenate([change, [len(value)]]) - 1
    return [(time[a], time[b], int(value[a])) for a, b in zip(starts, ends)]


def pair_delays(time, code, t_in, t_out):
    """Delay per code of the last edge that entered and left the line within one hold of the code.

    An edge counts only if the code settled SETTLE before the edge entered the line and held
    until the edge left it. The last such edge is the one furthest from the code change.
    """
    if len(t_out) > len(t_in):
        raise DelayError("more output edges than input edges")
    result = {}
    for start, end, value in holds(time, code):
        for k in range(len(t_out)):
            if t_out[k] <= t_in[k]:
                raise DelayError(f"output edge {k} comes before its input edge")
            if t_in[k] - SETTLE >= start and t_out[k] <= end:
                result[value] = t_out[k] - t_in[k]
    return result


def delays(data):
    """Rising and falling delays per code, each an array of 64, in seconds."""
    time, supply = data["time"], data["v(vdd_rxck)"]
    vdd = float(np.median(supply))
    if vdd <= 0:
        raise DelayError("supply column is not positive")
    level, low, high = vdd / 2, RAIL_FRACTION * vdd, (1 - RAIL_FRACTION) * vdd
    code = data["code"]
    in_rise, in_fall = crossings(time, data["v(ck_in)"], level, low, high)
    out_rise, out_fall = crossings(time, data["v(ck_out)"], level, low, high)
    if (data["v(ck_in)"][0] > level) != (data["v(ck_out)"][0] > level):
        raise DelayError("ck_out does not start at the level of ck_in")
    rise = pair_delays(time, code, in_rise, out_rise)
    fall = pair_delays(time, code, in_fall, out_fall)
    missing = [c for c in range(CODES) if c not in rise or c not in fall]
    if missing:
        raise DelayError(f"no settled edge for codes {missing}")
    period = float(np.median(np.diff(in_rise)))
    return np.array([rise[c] for c in range(CODES)]), np.array([fall[c] for c in range(CODES)]), period


def figures(rise, fall, period):
    """Step, range and duty figures in ps and percent."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.shape != (CODES,) or fall.shape != (CODES,):
        raise DelayError(f"figures need {CODES} rising and {CODES} falling delays")
    if not np.all(np.isfinite(rise)) or not np.all(np.isfinite(fall)) or not (np.isfinite(period) and period > 0):
        raise DelayError("delays must be finite and the period positive")
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    return {
        "step_max_ps": float(np.max(steps)) * 1e12,
        "step_min_ps": float(np.min(steps)) * 1e12,
        "range_ps": float(min(rise[-1] - rise[0], fall[-1] - fall[0])) * 1e12,
        "delay_min_ps": float(min(rise[0], fall[0])) * 1e12,
        "duty_shift_pct": float(np.max(np.abs(fall - rise)) / period) * 100,
    }


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"], "delay.data")
    else:
        print("delay_post: give the data file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        print(f"reading {path}")
        data = read_data(path)
        rise, fall, period = delays(data)
        print(f"paired edges for all {CODES} codes, clock period {period * 1e12:.1f} ps")
        result = figures(rise, fall, period)
    except DelayError as exc:
        print(f"delay_post: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
