"""Coil pairs placed in the stack, with source and receiver's load"""

import numpy as np

from coil.solver import Stack, build_channel, solve

# receiver's load on each receive coil
WIRE_F = 10e-15
AMP_F = 2e-15
DAMPING_OHM = 1000.0

# Take the data bridge as 100 ohm differential (two on-switches in series).
# It is the R_L of the efficiency function and sets the best transmit inductance.
TX_SOURCE_OHM = 100.0

NYQUIST_HZ = 4e9
RX_FSR_MIN_HZ = 20e9
SPREAD = 1.2

# Hold the transmit coil's resonance at three times the Nyquist frequency, so
# the bridge's 15 ps edges do not ring it.
TX_FSR_MIN_HZ = 12e9

PAIRS = {"data": ("txc", "rxc"), "clock": ("txk", "rxk")}


def placements(tx, rx, stack=Stack(), clock=True):
    """Transmit coils on the logic die above the receive coils, clock pair one pitch over."""
    coils = [("txc", tx, (0.0, 0.0), stack.gap_um), ("rxc", rx, (0.0, 0.0), 0.0)]
    if clock:
        coils += [("txk", tx, (stack.pitch_um, 0.0), stack.gap_um), ("rxk", rx, (stack.pitch_um, 0.0), 0.0)]
    return coils


def receiver_load(coil):
    """Wire, amplifier input and the 1 kohm differential damping on one receive coil."""
    resistors = [(f"{coil}_p", "vss", DAMPING_OHM / 2), (f"{coil}_n", "vss", DAMPING_OHM / 2)]
    capacitors = [(f"{coil}_{side}", "vss", WIRE_F + AMP_F) for side in "pn"]
    return resistors, capacitors


def source(coil, volts=1.0):
    """Differential source of TX_SOURCE_OHM, as a Norton pair on the coil's terminals."""
    half = TX_SOURCE_OHM / 2
    resistors = [(f"{coil}_p", "vss", half), (f"{coil}_n", "vss", half)]
    return resistors, [(f"{coil}_p", volts / 2 / half), (f"{coil}_n", -volts / 2 / half)]


def terminations(channel, driven=None):
    """Loads on every receive coil and source resistors on every transmit coil."""
    resistors, capacitors, injections = [], [], []
    for coil in channel.coils:
        if coil.name.startswith("rx"):
            r, c = receiver_load(coil.name)
            resistors += r
            capacitors += c
        else:
            r, i = source(coil.name)
            resistors += r
            if coil.name == driven:
                injections += i
    return resistors, capacitors, injections


def transfer(channel, driven, sensed, freqs, rscale=1.0, cscale=1.0):
    """Differential receive voltage per volt of source EMF on the driven coil.

    This is the efficiency V_RL / V_TX of "Design and Optimization of
    Inductive-Coupling Links for 3-D-ICs" (Section III, footnote 1), evaluated
    on the turn-by-turn network rather than on its lumped closed form. The
    transmitter's source resistance plays the part of R_L there.
    """
    resistors, capacitors, injections = terminations(channel, driven)

    # the Norton current follows the source resistance across corners
    injections = [(node, amps / rscale) for node, amps in injections]
    v = solve(channel, freqs, resistors, capacitors, injections, rscale, cscale)
    return v[f"{sensed}_p"] - v[f"{sensed}_n"]


def port_impedance(channel, coil, freqs, rscale=1.0, cscale=1.0):
    """Differential impedance at a coil's terminals with every termination in place."""
    resistors, capacitors, _ = terminations(channel)
    v = solve(channel, freqs, resistors, capacitors, [(f"{coil}_p", 1.0), (f"{coil}_n", -1.0)],
              rscale, cscale)
    return v[f"{coil}_p"] - v[f"{coil}_n"]


def first_resonance(freqs, impedance):
    """Frequency where the reactance first falls through zero, by linear interpolation, or None."""
    x = impedance.imag
    for i in range(len(freqs) - 1):
        if x[i] > 0 >= x[i + 1]:
            return float(freqs[i] + (freqs[i + 1] - freqs[i]) * x[i] / (x[i] - x[i + 1]))
    return None


def self_resonance(channel, coil, rscale=SPREAD, cscale=SPREAD, low=1e9, high=200e9, points=80, refine=2):
    """Self-resonance of one coil with its terminations, searched on a log grid and refined."""
    freqs = np.geomspace(low, high, points)
    for _ in range(refine + 1):
        z = port_impedance(channel, coil, freqs, rscale, cscale)
        found = first_resonance(freqs, z)
        if found is None:
            return None
        i = np.searchsorted(freqs, found)
        freqs = np.linspace(freqs[max(i - 1, 0)], freqs[min(i, len(freqs) - 1)], 12)
    return found


def evaluate(tx, rx, stack=Stack(), clock=False, rscale=1.0, cscale=1.0):
    """Efficiency of a pair at the Nyquist frequency, from the turn-by-turn network."""
    channel = build_channel(placements(tx, rx, stack, clock), stack)
    eta = abs(transfer(channel, "txc", "rxc", [NYQUIST_HZ], rscale, cscale)[0])
    return channel, eta
