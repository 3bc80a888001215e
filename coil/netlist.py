"""SPICE netlist of the coil channel"""

from collections import OrderedDict
from pathlib import Path

import numpy as np

from coil.solver import LADDER_CORNERS_HZ

PORTS = "txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n vss"


def merged_capacitors(channel):
    total = OrderedDict()
    for a, b, c in channel.capacitors:
        key = (a, b) if b == "vss" or a < b else (b, a)
        total[key] = total.get(key, 0.0) + c
    return total


def channel_lines(channel, title_lines):
    """Lines of `.subckt coil_channel`, every R and C scaled by the corner."""
    lines = [f"* {line}" for line in title_lines]
    lines.append(f".subckt coil_channel {PORTS}")
    inductors = []

    # turns: resistance, skin ladder, then the coupled inductance
    for b, name in enumerate(channel.branch_names):
        coil, turn = name.rsplit("_", 1)
        a_node, b_node = channel.node_a[b], channel.node_b[b]
        label = f"{coil}{turn}"
        lines.append(f"* {coil} turn {turn}")
        if a_node == "vss" and b_node == "vss":
            lines.append(f"L{label} vss {label}x {channel.inductance[b, b]:.6e}")
            lines.append(f"R{label} {label}x vss '{channel.resistance[b]:.6g}*rscale'")
            inductors.append(f"L{label}")
            continue
        node = f"{label}r"
        lines.append(f"R{label} {a_node} {node} '{channel.resistance[b]:.6g}*rscale'")
        for k, (r, corner) in enumerate(zip(channel.ladder[b], LADDER_CORNERS_HZ)):
            if r <= 0:
                continue
            after = f"{label}s{k}"
            lines.append(f"R{label}s{k} {node} {after} '{r:.6g}*rscale'")
            lines.append(f"L{label}s{k} {node} {after} {r / (2 * np.pi * corner):.6e}")
            node = after
        lines.append(f"L{label} {node} {b_node} {channel.inductance[b, b]:.6e}")
        inductors.append(f"L{label}")

    # capacitance between turns and to the silicon
    lines.append("* capacitance")
    for i, ((a, b), c) in enumerate(merged_capacitors(channel).items()):
        lines.append(f"C{i + 1} {a} {b} '{c * 1e15:.6g}f*cscale'")

    # every mutual coupling
    lines.append("* coupling")
    diag = np.sqrt(np.diag(channel.inductance))
    for i in range(len(inductors)):
        for j in range(i + 1, len(inductors)):
            k = channel.inductance[i, j] / (diag[i] * diag[j])
            lines.append(f"K{inductors[i][1:]}_{inductors[j][1:]} {inductors[i]} {inductors[j]} {k:.8f}")
    lines.append(".ends coil_channel")
    return lines


def write_netlist(channel, path, title_lines):
    text = "\n".join(channel_lines(channel, title_lines)) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text
