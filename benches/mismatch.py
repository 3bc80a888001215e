"""Threshold mismatch for ngspice netlists."""

import re

import numpy as np

SIGMA_ONE_FIN = 0.030


class MismatchError(ValueError):
    """A netlist that mismatch cannot be applied to."""


def _size(line):
    fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
    if "delvtrand" in fields:
        raise MismatchError(f"already has delvtrand: {line.strip()}")
    try:
        nfin = int(fields["nfin"])
        fingers = int(fields.get("nf", "1"))
    except (KeyError, ValueError) as exc:
        raise MismatchError(f"no usable nfin or nf on: {line.strip()}") from exc
    if nfin < 1 or fingers < 1:
        raise MismatchError(f"non-positive size on: {line.strip()}")
    return nfin * fingers


def apply_mismatch(text, subckt, seed):
    """Return text with delvtrand appended to every device line of one subcircuit.

    Each draw is Gaussian with sigma = 30 mV / sqrt(nfin x fingers), taken in line order
    from numpy's default_rng(seed).
    """
    rng = np.random.default_rng(seed)
    lines = text.splitlines()
    out = []
    inside = False
    found = False
    touched = 0
    for number, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""

        # track the named subcircuit
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            if found:
                raise MismatchError(f"subcircuit {subckt} defined twice")
            inside = found = True
        elif head == ".ends" and inside:
            inside = False

        # draw one offset per device line
        if inside and head.startswith("n"):
            if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
                raise MismatchError(f"continued device line is not supported: {line.strip()}")
            if len(words) < 6:
                raise MismatchError(f"device line has too few fields: {line.strip()}")
            sigma = SIGMA_ONE_FIN / np.sqrt(_size(line))
            line = f"{line.rstrip()} delvtrand={rng.normal(0.0, sigma):.6e}"
            touched += 1
        out.append(line)

    if not found:
        raise MismatchError(f"no subcircuit {subckt}")
    if inside:
        raise MismatchError(f"subcircuit {subckt} has no .ends")
    if touched == 0:
        raise MismatchError(f"subcircuit {subckt} has no device lines")
    return "\n".join(out) + "\n"
