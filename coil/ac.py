"""AC run of the generated channel with the receiver's load"""

from pathlib import Path

import numpy as np

from coil import link

SWEEP = (1e8, 1e11, 100)
RUNS = ("data", "clock", "rx_port")


def ac_deck(header, netlist_path):
    """Deck of three AC runs: data source on, clock source on, then a current into the receive port.

    The sources are the transmitter's source resistance in halves to each
    terminal. The second half of each differential source starts at 180
    degrees, because `alter` sets a magnitude but keeps the phase.
    """
    half = link.TX_SOURCE_OHM / 2
    load_r = link.DAMPING_OHM / 2
    load_c = (link.WIRE_F + link.AMP_F) * 1e15
    start, stop, per_decade = SWEEP
    lines = [
        "* coil channel AC run",
        header.rstrip(),
        f".include {netlist_path}",
        "Xchannel txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n 0 coil_channel",
    ]

    # sources on the transmit coils
    for coil, magnitude in (("txc", 0.5), ("txk", 0.0)):
        lines += [
            f"V{coil}p s{coil}p 0 dc 0 ac {magnitude}",
            f"V{coil}n s{coil}n 0 dc 0 ac {magnitude} 180",
            f"R{coil}p s{coil}p {coil}_p '{half:g}*rscale'",
            f"R{coil}n s{coil}n {coil}_n '{half:g}*rscale'",
        ]

    # receiver's load on both receive coils
    for coil in ("rxc", "rxk"):
        for side in "pn":
            lines += [
                f"Rload{coil}{side} {coil}_{side} 0 '{load_r:g}*rscale'",
                f"Cload{coil}{side} {coil}_{side} 0 '{load_c:g}f*cscale'",
            ]
    lines.append("Iport rxc_n rxc_p dc 0 ac 0")

    sweep = f"ac dec {per_decade} {start:g} {stop:g}"
    lines += [
        ".control",
        sweep,
        "let out = v(rxc_p) - v(rxc_n)",
        "wrdata ac_data.txt out",
        "alter vtxcp acmag=0",
        "alter vtxcn acmag=0",
        "alter vtxkp acmag=0.5",
        "alter vtxkn acmag=0.5",
        sweep,
        "let out = v(rxc_p) - v(rxc_n)",
        "wrdata ac_clock.txt out",
        "alter vtxkp acmag=0",
        "alter vtxkn acmag=0",
        "alter iport acmag=1",
        sweep,
        "let out = v(rxc_p) - v(rxc_n)",
        "wrdata ac_rx_port.txt out",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_ac(folder):
    """Complex traces of the three runs on one frequency axis; a missing or short file is an error."""
    traces = {}
    freqs = None
    for run in RUNS:
        path = Path(folder) / f"ac_{run}.txt"
        if not path.is_file():
            raise FileNotFoundError(f"ngspice wrote no {path}")
        table = np.loadtxt(path, ndmin=2)
        if table.shape[1] != 3 or table.shape[0] < 100:
            raise ValueError(f"{path}: expected a frequency sweep of three columns, got {table.shape}")
        if freqs is None:
            freqs = table[:, 0]
        elif not np.allclose(freqs, table[:, 0]):
            raise ValueError(f"{path}: frequency axis differs from the first run")
        traces[run] = table[:, 1] + 1j * table[:, 2]
    return freqs, traces


def at(freqs, trace, freq):
    """Magnitude of a trace at one frequency, interpolated on log axes."""
    return float(np.exp(np.interp(np.log(freq), np.log(freqs), np.log(np.abs(trace)))))
