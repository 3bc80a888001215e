"""Lane measurements: PRBS compare, pulse and margin at the sampling instant, energy per bit."""

import numpy as np


class MeasureError(ValueError):
    """A measurement whose input is missing, short or garbled."""


def prbs7(count, seed=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), the first bit first."""
    if not 1 <= seed <= 0x7F:
        raise MeasureError("PRBS7 seed must be a nonzero 7-bit value")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def _check_wave(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must be finite and strictly increasing")
    out = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError("a waveform and its time axis differ in length")
        if not np.all(np.isfinite(wave)):
            raise MeasureError("a waveform holds a non-finite value")
        out.append(wave)
    return time, out


def crossings(time, wave, level, edge):
    """Times at which wave crosses level, rising ('rise') or falling ('fall'), interpolated."""
    time, (wave,) = _check_wave(time, wave)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = wave > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = wave[idx], wave[idx + 1]
    return time[idx] + (level - v0) / (v1 - v0) * (time[idx + 1] - time[idx])


def sample(time, wave, instants):
    """Wave at given instants, linearly interpolated; instants must lie inside the record."""
    time, (wave,) = _check_wave(time, wave)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, wave)


def words_to_bits(words):
    """Serial bits from 4-bit words given as rows (rxd0, rxd1, rxd2, rxd3), rxd0 first."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 4:
        raise MeasureError("words must be rows of four bits")
    if not np.isin(words, (0, 1)).all():
        raise MeasureError("word bits must be 0 or 1")
    return words.reshape(-1).astype(int)


def digitise(levels, vdd):
    """Logic values of sampled levels; a level between 30 % and 70 % of vdd is an error."""
    levels = np.asarray(levels, dtype=float)
    if np.any((levels > 0.3 * vdd) & (levels < 0.7 * vdd)):
        raise MeasureError("a sampled logic level lies between 30 % and 70 % of the supply")
    return (levels >= 0.5 * vdd).astype(int)


def align(sent, received, max_shift, min_bits):
    """Best alignment of received against sent: received[i] is taken to carry sent[i + shift].

    The received stream starts later than the sent one, so shift is never negative.
    Returns (errors, bits, shift) over the overlap, at the shift with the fewest errors.
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    best = None
    for shift in range(0, max_shift + 1):
        overlap = min(len(received), len(sent) - shift)
        if overlap < min_bits:
            continue
        errors = int(np.count_nonzero(received[:overlap] != sent[shift:shift + overlap]))
        if best is None or errors < best[0]:
            best = (errors, overlap, shift)
    if best is None:
        raise MeasureError(f"fewer than {min_bits} received bits overlap the sent ones")
    return best


def compare_prbs(sent, received, max_shift=64, min_bits=127):
    """Errors and bits compared between a sent and a received stream, after alignment.

    A received stream that never toggles is rejected, since it carries no data to align.
    """
    received = np.asarray(received, dtype=int)
    if received.size == 0:
        raise MeasureError("no received bits")
    if np.all(received == received[0]):
        raise MeasureError("the received stream is constant")
    errors, bits, shift = align(sent, received, max_shift, min_bits)
    return {"errors": errors, "bits": bits, "shift": shift}


def pulse_at_sample(time, vdiff, instants, bits):
    """Smallest value of the sent bit's sign times the differential input at each instant."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) != len(instants) or len(bits) == 0:
        raise MeasureError("one sent bit is needed for each sampling instant")
    sign = 2 * bits - 1
    values = sign * sample(time, vdiff, instants)
    return float(values.min()), values


def aperture_weighted(time, vdiff, instants, offsets, weights):
    """Input weighted by the amplifier's aperture around each instant.

    offsets are times relative to the instant and weights their aperture weights; the
    weights are normalised to a unit sum, so a constant input reads as itself.
    """
    offsets = np.asarray(offsets, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if offsets.shape != weights.shape or offsets.size == 0:
        raise MeasureError("aperture offsets and weights differ in length or are empty")
    total = weights.sum()
    if not np.isfinite(total) or total <= 0:
        raise MeasureError("aperture weights must have a positive sum")
    weights = weights / total
    instants = np.asarray(instants, dtype=float)
    grid = instants[:, None] + offsets[None, :]
    values = sample(time, vdiff, grid.reshape(-1)).reshape(grid.shape)
    return values @ weights


def margin_at_sample(time, vdiff, instants, bits, offsets, weights, offset_v):
    """Smallest sampling margin: sign times (aperture-weighted input less the offset)."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) != len(instants) or len(bits) == 0:
        raise MeasureError("one sent bit is needed for each sampling instant")
    weighted = aperture_weighted(time, vdiff, instants, offsets, weights)
    values = (2 * bits - 1) * (weighted - offset_v)
    return float(values.min()), values


def energy_per_bit(time, current, volts, start, stop, bits):
    """Energy drawn from one supply between start and stop, per bit, in joules.

    current is the current delivered by the supply (positive when it powers the block).
    """
    time, (current,) = _check_wave(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the energy window lies outside the waveform")
    if bits <= 0:
        raise MeasureError("the energy window must hold at least one bit")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    charge = np.trapezoid(i, t) if hasattr(np, "trapezoid") else np.trapz(i, t)
    return float(volts * charge / bits)


def worst(values, pick):
    """The worst of named values: pick 'min' or 'max'; returns (name, value)."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    if pick not in ("min", "max"):
        raise MeasureError(f"pick must be 'min' or 'max', not {pick!r}")
    chooser = min if pick == "min" else max
    name = chooser(values, key=lambda key: values[key])
    return name, values[name]


def lobe_peaks(time, vdiff, start, stop, period):
    """Each lobe's peak of either sign between start and stop, one of each sign every period.

    A window of half a period is centred on each expected peak, stepped by the period from the
    first stretch's largest value of that sign, so a weak or missing lobe reads low rather than
    being skipped. Returns (positive peaks, negative peaks as magnitudes).
    """
    time, (vdiff,) = _check_wave(time, vdiff)
    if period <= 0 or not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the lobe stretch lies outside the waveform")
    if stop - start < 3 * period:
        raise MeasureError("the lobe stretch holds fewer than three periods")
    peaks = []
    for sign in (1.0, -1.0):
        signed = sign * vdiff
        first = (time >= start + period / 4) & (time < start + 5 * period / 4)
        anchor = time[first][int(np.argmax(signed[first]))]
        centres = anchor + period * np.arange(-int((anchor - start) // period), int((stop - anchor) // period) + 1)
        centres = centres[(centres - period / 4 >= start) & (centres + period / 4 <= stop)]
        values = []
        for centre in centres:
            inside = (time >= centre - period / 4) & (time <= centre + period / 4)
            values.append(float(signed[inside].max()))
        peaks.append(np.array(values))
    return peaks[0], peaks[1]


def lobe_margin(positive, negative, share, peak_positive, peak_negative):
    """Margin of the smallest lobe of each sign over the amplifier's settled threshold of that
    sign (share times the block run's peak of the sign), and the smaller of the two, in volts."""
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.size == 0 or negative.size == 0:
        raise MeasureError("no lobe of one sign to compare with its threshold")
    for name, value in (("settled share", share), ("positive peak", peak_positive),
                        ("negative peak", peak_negative)):
        if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise MeasureError(f"the clock amplifier's {name} must be a positive number, not {value!r}")
    if share >= 1:
        raise MeasureError(f"the settled share {share} is not below the lobe")
    thresholds = {"positive": share * peak_positive, "negative": share * peak_negative}
    smallest = {"positive": float(positive.min()), "negative": float(negative.min())}
    margins = {sign: smallest[sign] - thresholds[sign] for sign in ("positive", "negative")}
    return {"margin": min(margins.values()), "margins": margins, "smallest": smallest, "thresholds": thresholds}


def setup_times(time, data, clock, level, start, stop):
    """Time from each data crossing between start and stop to the next rising clock edge."""
    time, (data, clock) = _check_wave(time, data, clock)
    changes = np.sort(np.concatenate([crossings(time, data, level, "rise"), crossings(time, data, level, "fall")]))
    changes = changes[(changes > start) & (changes < stop)]
    if changes.size == 0:
        raise MeasureError("the data input does not change in the stretch")
    edges = crossings(time, clock, level, "rise")
    index = np.searchsorted(edges, changes)
    if index[-1] >= len(edges):
        raise MeasureError("a data change has no rising clock edge after it")
    return edges[index] - changes


def output_delays(time, clock, output, level, start, stop):
    """Time from the last rising clock edge before each output crossing between start and stop
    to that crossing."""
    time, (clock, output) = _check_wave(time, clock, output)
    changes = np.sort(np.concatenate([crossings(time, output, level, "rise"),
                                      crossings(time, output, level, "fall")]))
    changes = changes[(changes > start) & (changes < stop)]
    if changes.size == 0:
        raise MeasureError("the output does not change in the stretch")
    edges = crossings(time, clock, level, "rise")
    index = np.searchsorted(edges, changes) - 1
    if index[0] < 0:
        raise MeasureError("an output change has no rising clock edge before it")
    return changes - edges[index]


def period_mean_drift(time, wave, start, stop, period):
    """Largest move of the wave's mean over one period from its first period in the stretch."""
    time, (wave,) = _check_wave(time, wave)
    count = int((stop - start) // period)
    if count < 2 or not (time[0] <= start and start + count * period <= time[-1]):
        raise MeasureError("the stretch holds fewer than two whole periods of the waveform")
    grid = np.linspace(0.0, period, 64, endpoint=False)
    means = [float(np.interp(start + k * period + grid, time, wave).mean()) for k in range(count)]
    return float(max(abs(value - means[0]) for value in means))


def pulse_delay(time, current, opens, bits, on, span, step=1e-12):
    """The delay from a window's opening to its bit's current pulse: of the delays 0 to one and
    a half spans, the one at which the current sampled a delay after each driven slot's opening agrees
    best with the signs of their bits."""
    time, (current,) = _check_wave(time, current)
    opens = np.asarray(opens, dtype=float)
    bits, on = np.asarray(bits), np.asarray(on, dtype=bool)
    if opens.ndim != 1 or opens.shape != bits.shape or on.shape != bits.shape or not on.any():
        raise MeasureError("every slot needs one window opening, one bit and its enable, and one slot must be driven")
    if not np.isin(bits, (0, 1)).all():
        raise MeasureError("slot bits must be 0 or 1")
    if span <= 0 or opens[0] < time[0] or opens[on][-1] + 1.5 * span > time[-1]:
        raise MeasureError("a slot's pulse lies outside the waveform")
    delays = np.arange(0.0, 1.5 * span, step)
    signs = np.where(bits[on] == 1, 1.0, -1.0)
    agreement = [float(signs @ np.interp(opens[on] + delay, time, current)) for delay in delays]
    return float(delays[int(np.argmax(agreement))])


def slot_peaks(time, current, opens, bits, span, delay=None):
    """Each bit slot's peak current over span centred a delay after its window's opening, half a
    span when none is given: in the direction of its bit (a 1 drives positive current, a 0
    negative) and of either sign."""
    time, (current,) = _check_wave(time, current)
    opens = np.asarray(opens, dtype=float)
    bits = np.asarray(bits)
    delay = 0.5 * span if delay is None else float(delay)
    if opens.ndim != 1 or opens.shape != bits.shape or opens.size == 0:
        raise MeasureError("every slot needs one window opening and one bit")
    if not np.isin(bits, (0, 1)).all():
        raise MeasureError("slot bits must be 0 or 1")
    if span <= 0 or np.any(np.diff(opens) < span * 0.5):
        raise MeasureError("the slots overlap or are out of order")
    starts = opens + delay - 0.5 * span
    if starts[0] < time[0] or starts[-1] + span > time[-1]:
        raise MeasureError("a slot lies outside the waveform")
    along, either = [], []
    for start, bit in zip(starts, bits):
        inside = (time >= start) & (time < start + span)
        if np.count_nonzero(inside) < 3:
            raise MeasureError("a slot holds fewer than three time points")
        signed = current[inside] if bit else -current[inside]
        along.append(float(signed.max()))
        either.append(float(np.abs(current[inside]).max()))
    return np.array(along), np.array(either)


def enable_errors(along, either, on, share=0.5, floor=0.5e-3):
    """Driven slots whose current in their bit's direction stays under share of the median
    driven slot's, and quiet slots whose current of either sign reaches it."""
    along, either = np.asarray(along, dtype=float), np.asarray(either, dtype=float)
    on = np.asarray(on, dtype=bool)
    if along.shape != on.shape or either.shape != on.shape or on.ndim != 1:
        raise MeasureError("every slot needs its two peaks and its enable")
    if not np.all(np.isfinite(along)) or not np.all(np.isfinite(either)):
        raise MeasureError("a slot peak is not finite")
    if not on.any() or on.all():
        raise MeasureError("the schedule needs driven and quiet slots")
    reference = float(np.median(along[on]))
    if reference < floor:
        raise MeasureError(f"the median driven slot peaks at {reference * 1e3:.3f} mA, "
                           f"under the {floor * 1e3:.3f} mA that a driven bit must reach")
    missed = on & (along < share * reference)
    extra = ~on & (either >= share * reference)
    return missed, extra, reference


def enable_leads(missed, extra, on):
    """The enable's lead at each switch of the schedule, in bits, positive when early: at a
    switch on, quiet slots driven before it are early and driven slots missed after it late;
    at a switch off, driven slots missed before it are early and quiet slots driven after it
    late. Returns {'on': [...], 'off': [...]}. An early run that reaches the first slot leaves
    that switch's lead unknown, and it is left out; a wrong slot that no switch explains, or a
    lead that reaches the next switch, is an error."""
    missed, extra, on = (np.asarray(a, dtype=bool) for a in (missed, extra, on))
    if not (missed.shape == extra.shape == on.shape) or on.ndim != 1:
        raise MeasureError("missed, extra and enable must be slot arrays of one length")
    if np.any(missed & ~on) or np.any(extra & on):
        raise MeasureError("a missed slot must be driven and an extra slot quiet")
    wrong = missed | extra
    switches = [index for index in range(1, on.size) if on[index] != on[index - 1]]
    if not switches:
        raise MeasureError("the schedule never switches the enable")
    bounds = [0] + switches + [on.size]
    explained = np.zeros(on.size, dtype=bool)
    leads = {"on": [], "off": []}
    for number, switch in enumerate(switches):
        before_start, after_stop = bounds[number], bounds[number + 2]
        early = 0
        while switch - early - 1 >= before_start and wrong[switch - early - 1]:
            early += 1
        late = 0
        while switch + late < after_stop and wrong[switch + late]:
            late += 1
        if early and late:
            raise MeasureError(f"slots on both sides of the switch at slot {switch} are wrong")
        explained[switch - early:switch + late] = True
        if switch - early == 0:
            continue
        if switch - early <= before_start or switch + late >= after_stop:
            raise MeasureError(f"the enable's lead at slot {switch} reaches the next switch")
        leads["on" if on[switch] else "off"].append(early - late)
    if np.any(wrong & ~explained):
        first = int(np.nonzero(wrong & ~explained)[0][0])
        raise MeasureError(f"slot {first} is wrong away from every switch of the enable")
    return leads
