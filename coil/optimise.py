"""Staged coil optimiser and channel netlist generator"""

import argparse
import sys
import time

import numpy as np

from coil import link
from coil.chosen import FORMAT, NOTES, write_chosen
from coil.geometry import MAX_OUTER_UM, MIN_SPACING_UM, MIN_WIDTH_UM, GeometryError, Spiral, snap
from coil.netlist import write_netlist
from coil.solver import Stack, build_channel

GENERATOR = "python3 -m coil.optimise"
FILL_FACTORS = np.round(np.arange(0.10, 0.801, 0.05), 3)
MAX_TURNS = 8
TX_OUTER_STEPS_UM = np.arange(MAX_OUTER_UM, 119, -10.0)
MAX_WIDTHS = 24
# smallest first, so a graduation that rounds back to the uniform coil loses the tie
GRADUATIONS = sorted(np.round(np.arange(-0.3, 0.301, 0.1), 1), key=lambda chi: (abs(chi), chi))


def log(message):
    print(message, flush=True)


def pitch_for(outer_um, turns, fill_factor):
    """Track pitch that gives the fill factor phi = (D - d) / (D + d).

    As in Algorithm 1 of "Design and Optimization of Inductive-Coupling Links
    for 3-D-ICs" (Section IV-C), the pitch w + s is D phi / (n (1 + phi)).
    """
    return snap(outer_um * fill_factor / (turns * (1 + fill_factor)))


def candidates(outer_um, turns, fill_factor, width_step=0.5):
    """Drawable uniform spirals at one fill factor, width swept and spacing taking the rest."""
    pitch = pitch_for(outer_um, turns, fill_factor)
    widths = np.arange(MIN_WIDTH_UM, pitch - MIN_SPACING_UM + 1e-9, width_step)[:MAX_WIDTHS]
    for width in widths:
        try:
            yield Spiral(outer_um, turns, float(width), float(pitch - width) if turns > 1 else MIN_SPACING_UM)
        except GeometryError:
            continue


def rx_fsr(rx, stack):
    channel = build_channel([("rxc", rx, (0.0, 0.0), 0.0)], stack)
    return link.self_resonance(channel, "rxc")


def tx_fsr(tx, stack):
    channel = build_channel([("txc", tx, (0.0, 0.0), stack.gap_um)], stack)
    return link.self_resonance(channel, "txc")


def meets_rx(rx, stack):
    fsr = rx_fsr(rx, stack)
    return fsr is not None and fsr >= link.RX_FSR_MIN_HZ


def meets_tx(tx, stack):
    fsr = tx_fsr(tx, stack)
    return fsr is not None and fsr >= link.TX_FSR_MIN_HZ


# stage 1: fill factor
def fill_factor_coils(outer_um, phi):
    """One coil per turn count at the fill factor, track width three quarters of the pitch."""
    for turns in range(1, MAX_TURNS + 1):
        pitch = pitch_for(outer_um, turns, phi)
        width = max(MIN_WIDTH_UM, snap(0.75 * pitch))
        try:
            yield Spiral(outer_um, turns, width, max(MIN_SPACING_UM, pitch - width))
        except GeometryError:
            continue


def search_fill_factor(stack):
    """Efficiency at each fill factor of the most turns the receiver allows, and the best transmitter."""
    best = (0.0, None)
    for phi in FILL_FACTORS:
        receivers = [rx for rx in fill_factor_coils(MAX_OUTER_UM, phi) if meets_rx(rx, stack)]
        phi_best = 0.0
        if receivers:
            rx = receivers[-1]
            for tx in fill_factor_coils(MAX_OUTER_UM, phi):
                _, eta = link.evaluate(tx, rx, stack)
                if eta > phi_best and meets_tx(tx, stack):
                    phi_best = eta
        log(f"  fill factor {phi:.2f}: eta {phi_best:.4f}")
        if phi_best > best[0]:
            best = (phi_best, float(phi))
    if best[1] is None:
        raise GeometryError("no fill factor gives a pair that meets both self-resonance bounds")
    return best[1]


# stage 2: receive coil
def size_receiver(phi, stack):
    """Largest receive inductance at the fill factor under the self-resonance bound."""
    best = (0.0, None)
    for turns in range(1, MAX_TURNS + 1):
        for rx in candidates(MAX_OUTER_UM, turns, phi):
            channel = build_channel([("rxc", rx, (0.0, 0.0), 0.0)], stack, eddy=False)
            inductance = channel.dc_inductance("rxc")
            if inductance <= best[0]:
                continue
            if meets_rx(rx, stack):
                best = (inductance, rx)
    if best[1] is None:
        raise GeometryError(f"no receive coil meets the self-resonance bound at fill factor {phi}")
    return best[1]


# stage 3: transmit coil
def size_transmitter(phi, rx, stack):
    """Transmit coil of the best efficiency into the receiver, outer size swept down from the limit."""
    best = (0.0, None)
    for outer in TX_OUTER_STEPS_UM:
        for turns in range(1, MAX_TURNS + 1):
            for tx in candidates(float(outer), turns, phi, width_step=1.0):
                _, eta = link.evaluate(tx, rx, stack)
                if eta > best[0] and meets_tx(tx, stack):
                    best = (eta, tx)
    if best[1] is None:
        raise GeometryError("no transmit coil meets its self-resonance bound")
    return best[1]


# stage 4: graduation
def graduate_pair(tx, rx, stack):
    """Sweep each coil's width and spacing graduation, receiver first, keeping both bounds."""
    _, best_eta = link.evaluate(tx, rx, stack)
    for side in ("rx", "tx"):
        base = rx if side == "rx" else tx
        for chi_w in GRADUATIONS:
            for chi_s in GRADUATIONS:
                try:
                    trial = Spiral(base.outer_um, base.turns, base.width_um, base.spacing_um,
                                   float(chi_w), float(chi_s))
                except GeometryError:
                    continue
                pair = (tx, trial) if side == "rx" else (trial, rx)
                _, eta = link.evaluate(*pair, stack)
                if eta <= best_eta * (1 + 1e-9):
                    continue
                if side == "rx" and not meets_rx(trial, stack):
                    continue
                if side == "tx" and not meets_tx(trial, stack):
                    continue
                best_eta = eta
                tx, rx = pair
        log(f"  {side}: chi_w {(rx if side == 'rx' else tx).chi_w:+.1f}, "
            f"chi_s {(rx if side == 'rx' else tx).chi_s:+.1f}, eta {best_eta:.4f}")
    return tx, rx


def figures(tx, rx, uniform_tx, uniform_rx, stack, rscale=1.0, cscale=1.0):
    """Figures of the chosen pair with the clock pair beside it."""
    channel = build_channel(link.placements(tx, rx, stack), stack)
    eta = abs(link.transfer(channel, "txc", "rxc", [link.NYQUIST_HZ], rscale, cscale)[0])
    xtalk = abs(link.transfer(channel, "txk", "rxc", [link.NYQUIST_HZ], rscale, cscale)[0])
    reference = build_channel(link.placements(uniform_tx, uniform_rx, stack), stack)
    eta_uniform = abs(link.transfer(reference, "txc", "rxc", [link.NYQUIST_HZ], rscale, cscale)[0])
    fsr_rx = link.self_resonance(channel, "rxc", rscale, cscale)
    fsr_tx = link.self_resonance(channel, "txc", rscale, cscale)
    result = dict(
        eta=eta,
        eta_uniform=eta_uniform,
        eta_gain_pct=100 * (eta / eta_uniform - 1),
        s21_db_4g=20 * np.log10(eta),
        xtalk_db_4g=20 * np.log10(xtalk),
        k_data=channel.coupling("txc", "rxc"),
        k_clock_data=channel.coupling("txk", "rxc"),
        l_tx_nh=channel.dc_inductance("txc") * 1e9,
        l_rx_nh=channel.dc_inductance("rxc") * 1e9,
        l_tx_internal_nh=channel.internal_inductance("txc") * 1e9,
        l_rx_internal_nh=channel.internal_inductance("rxc") * 1e9,
        m_data_nh=channel.lumped_inductance("txc", "rxc") * 1e9,
        r_tx_ohm=channel.dc_resistance("txc") * rscale,
        r_rx_ohm=channel.dc_resistance("rxc") * rscale,
        rx_fsr_ghz=fsr_rx / 1e9 if fsr_rx else 0.0,
        tx_fsr_ghz=fsr_tx / 1e9 if fsr_tx else 0.0,
        ladder_error_pct=100 * channel.ladder_error,
    )
    return channel, {key: float(value) for key, value in result.items()}


def chosen_record(phi, tx, rx, uniform_tx, uniform_rx, stack):
    channel, values = figures(tx, rx, uniform_tx, uniform_rx, stack)
    record = dict(
        format=FORMAT,
        generator=GENERATOR,
        notes=NOTES,
        stack=stack.as_dict(),
        fill_factor=phi,
        tx=tx.as_dict(),
        rx=rx.as_dict(),
        uniform=dict(tx=uniform_tx.as_dict(), rx=uniform_rx.as_dict()),
        load=dict(wire_f=link.WIRE_F, amp_f=link.AMP_F, damping_ohm=link.DAMPING_OHM),
        tx_source_ohm=link.TX_SOURCE_OHM,
        bounds=dict(rx_fsr_min_ghz=link.RX_FSR_MIN_HZ / 1e9, tx_fsr_min_ghz=link.TX_FSR_MIN_HZ / 1e9,
                    spread=link.SPREAD),
        figures=values,
    )
    return channel, record


def sizes(values):
    return " ".join(f"{value:g}" for value in values)


def title_lines(record, source):
    figures = record["figures"]
    lines = [
        f"coil_channel generated by `{GENERATOR}` from {source}; do not edit, rerun `make channel`",
        "Data pair txc to rxc, clock pair txk to rxk one pitch over, eddy loops in the thinned silicon.",
        "Rising current into txc_p gives a positive v(rxc_p) - v(rxc_n); likewise txk to rxk.",
    ]

    # mean sizes, graduation and the drawn turns
    for side in ("tx", "rx"):
        coil = Spiral.from_dict(record[side])
        lines += [
            f"{side}: {coil.outer_um:g} um, {coil.turns} turns, mean w {coil.width_um:g} um, "
            f"mean s {coil.spacing_um:g} um, chi_w {coil.chi_w:+.1f}, chi_s {coil.chi_s:+.1f}",
            f"{side} drawn: widths {sizes(coil.widths)} um, spaces {sizes(coil.spacings)} um "
            f"(outer turn first), inner size {coil.inner_um:g} um",
        ]

    lines += [
        f"Low-frequency L with the internal part in the skin ladders: tx {figures['l_tx_nh']:.4f} nH, "
        f"rx {figures['l_rx_nh']:.4f} nH",
        "Needs .param rscale and cscale from the corner header.",
    ]
    return lines


def netlist_from_record(record, spice_path, source):
    tx = Spiral.from_dict(record["tx"])
    rx = Spiral.from_dict(record["rx"])
    stack = Stack(**record["stack"])
    channel = build_channel(link.placements(tx, rx, stack), stack)
    write_netlist(channel, spice_path, title_lines(record, source))
    return channel


def optimise(stack=Stack()):
    start = time.process_time()
    log("stage 1: fill factor")
    phi = search_fill_factor(stack)
    log(f"  chosen fill factor {phi:.2f}")

    log("stage 2: receive coil")
    rx = size_receiver(phi, stack)
    log(f"  rx {rx.as_dict()}, fsr {rx_fsr(rx, stack) / 1e9:.2f} GHz with C and R 20 % high")

    log("stage 3: transmit coil")
    tx = size_transmitter(phi, rx, stack)
    log(f"  tx {tx.as_dict()}")

    log("stage 4: graduation")
    graduated_tx, graduated_rx = graduate_pair(tx, rx, stack)
    log(f"optimiser took {time.process_time() - start:.1f} CPU s")
    return phi, graduated_tx, graduated_rx, tx, rx


def main(argv=None):
    parser = argparse.ArgumentParser(description="Optimise the coil pair and write the channel netlist.")
    parser.add_argument("--out", required=True, help="chosen.json to write")
    parser.add_argument("--spice", required=True, help="channel netlist to write")
    args = parser.parse_args(argv)
    try:
        stack = Stack()
        phi, tx, rx, uniform_tx, uniform_rx = optimise(stack)
        _, record = chosen_record(phi, tx, rx, uniform_tx, uniform_rx, stack)
        write_chosen(args.out, record)
        netlist_from_record(record, args.spice, args.out)
    except (GeometryError, ValueError, OSError) as exc:
        print(f"coil.optimise: {exc}", file=sys.stderr)
        return 1
    for key, value in record["figures"].items():
        log(f"{key} = {value:.6g}")
    log(f"wrote {args.out} and {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
