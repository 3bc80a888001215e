#!/usr/bin/env python3
"""Coil channel bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coil import link  # noqa: E402
from coil.ac import SWEEP, ac_deck, at, read_ac  # noqa: E402
from coil.chosen import ChosenError, read_chosen, spirals  # noqa: E402
from coil.geometry import GeometryError  # noqa: E402
from coil.optimise import figures, netlist_from_record  # noqa: E402
from coil.solver import Stack  # noqa: E402
from putik.spice import ALL_CORNERS, SpiceError, cell_netlists, corner_from_env, header_for, run  # noqa: E402

RECEIVER_CELLS = ("rx_bias", "sa_strongarm", "trim_dac6")

# netlist and solver must agree this closely on |S21| at 4 GHz
AGREEMENT_DB = 0.2


def corner_settings(name):
    if os.environ.get("SIGNOFF_CORNER"):
        return corner_from_env()
    if name not in ALL_CORNERS:
        raise SpiceError(f"unknown corner {name!r}, choose one of {', '.join(ALL_CORNERS)}")
    return dict(ALL_CORNERS[name], name=name)


def corner_header(corner):
    """Corner header, with rscale and cscale as the environment sets them."""
    lines = []
    for line in header_for(corner["name"]).splitlines():
        if line.startswith(".param rscale="):
            line = f".param rscale={corner['rscale']}"
        elif line.startswith(".param cscale="):
            line = f".param cscale={corner['cscale']}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def receiver_cells():
    """Netlists of the receive cells, as built by make, outside signoff."""
    return cell_netlists(RECEIVER_CELLS, ROOT / "build" / "cells")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def receiver_deck(header, cells, netlist_path, vdd):
    """The data coil into its real receiver: bias network, both amplifiers in precharge, their DACs.

    A unit AC current into the receive port gives its impedance, whose first resonance is the
    figure. The transmit coils are terminated in the transmitter's source resistance.
    """
    half = link.TX_SOURCE_OHM / 2
    lines = ["* coil channel into the receiver", header.rstrip(), ".param wire_sa=1", cells.rstrip(),
             f".include {netlist_path}",
             "Xchannel txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n 0 coil_channel",
             f"Vsupply vdd_rx 0 {vdd}",
             "Xbias rxc_p rxc_n vcm vdd_rx 0 rx_bias",
             "Xbiasclock rxk_p rxk_n vcmk vdd_rx 0 rx_bias"]

    # transmit coils in their source resistance
    for coil in ("txc", "txk"):
        for side in "pn":
            lines.append(f"R{coil}{side} {coil}_{side} 0 '{half:g}*rscale'")

    # both amplifiers, clock low, their DACs at code 0
    for name in ("e", "o"):
        lines += [f"Xsa{name} rxc_p rxc_n 0 tp{name} tn{name} outp{name} outn{name} vdd_rx 0 sa_strongarm",
                  f"Xdac{name} 0 0 0 0 0 0 tp{name} tn{name} vdd_rx 0 trim_dac6"]

    # terminal wire loads
    for node in ("rxc_p", "rxc_n", "rxk_p", "rxk_n", "txc_p", "txc_n", "txk_p", "txk_n"):
        lines.append(f"Cterm_{node} {node} 0 '10f*cscale'")
    start, stop, per_decade = SWEEP
    lines += ["Iport rxc_n rxc_p dc 0 ac 1", ".control", f"ac dec {per_decade} {start:g} {stop:g}",
              "let out = v(rxc_p) - v(rxc_n)", "wrdata ac_receiver.txt out", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def receiver_resonance(folder):
    """First resonance of the receive port with the real receiver, from its AC run."""
    path = Path(folder) / "ac_receiver.txt"
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 100:
        raise SpiceError(f"{path}: expected a frequency sweep of three columns, got {table.shape}")
    fsr = link.first_resonance(table[:, 0], table[:, 1] + 1j * table[:, 2])
    if fsr is None:
        raise SpiceError("no self-resonance of the receive coil found with the real receiver")
    return fsr


def bench(corner, chosen_path, folder, header=None, cells=None):
    folder.mkdir(parents=True, exist_ok=True)
    rscale, cscale = corner["rscale"], corner["cscale"]
    print(f"coil bench at {corner['name']}: rscale {rscale}, cscale {cscale}, run folder {folder}", flush=True)

    # solve the chosen pair at the corner
    record = read_chosen(chosen_path)
    stack = Stack(**record["stack"])
    tx, rx = spirals(record)
    uniform_tx, uniform_rx = spirals(record, uniform=True)
    _, solved = figures(tx, rx, uniform_tx, uniform_rx, stack, rscale, cscale)
    print("solver done", flush=True)

    # netlist and AC run
    netlist = folder / "coil_channel.spice"
    netlist_from_record(record, netlist, chosen_path)
    run(ac_deck(corner_header(corner), netlist.name), folder, name="coil_ac")
    freqs, traces = read_ac(folder)
    print("ngspice AC run done", flush=True)

    load_fsr = link.first_resonance(freqs, traces["rx_port"])
    if load_fsr is None:
        raise SpiceError("no self-resonance of the receive coil found in the AC run")

    # the receive port again, into the real receiver cells
    run(receiver_deck(header or corner_header(corner), cells or receiver_cells(), netlist.name, corner["vdd"]),
        folder, name="coil_receiver")
    fsr = receiver_resonance(folder)
    print("ngspice AC run with the receiver done", flush=True)
    s21 = 20 * np.log10(at(freqs, traces["data"], link.NYQUIST_HZ))
    xtalk = 20 * np.log10(at(freqs, traces["clock"], link.NYQUIST_HZ))
    if abs(s21 - solved["s21_db_4g"]) > AGREEMENT_DB:
        raise SpiceError(f"netlist gives {s21:.3f} dB at 4 GHz, solver {solved['s21_db_4g']:.3f} dB")

    return dict(
        rx_fsr_ghz=fsr / 1e9,
        rx_fsr_load_model_ghz=load_fsr / 1e9,
        eta_gain_pct=solved["eta_gain_pct"],
        s21_db_4g=s21,
        xtalk_db_4g=xtalk,
        k_data=solved["k_data"],
        l_tx_nh=solved["l_tx_nh"],
        l_rx_nh=solved["l_rx_nh"],
        rx_fsr_solver_ghz=solved["rx_fsr_ghz"],
        s21_solver_db_4g=solved["s21_db_4g"],
        tx_fsr_solver_ghz=solved["tx_fsr_ghz"],
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coil channel bench: solver and an ngspice AC run.")
    parser.add_argument("--corner", default="tt", help="corner outside signoff (default tt)")
    parser.add_argument("--chosen", default=str(ROOT / "build/coil/chosen.json"))
    parser.add_argument("--dir", help="run folder outside signoff (default build/coil/bench/CORNER)")
    args = parser.parse_args(argv)
    try:
        corner = corner_settings(args.corner)
        folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build/coil/bench" / corner["name"])
        header = cells = None
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        values = bench(corner, Path(args.chosen), folder.resolve(), header, cells)
    except (SpiceError, ChosenError, GeometryError, OSError, ValueError) as exc:
        print(f"coil bench failed: {exc}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
