"""Coil solver, optimiser records and channel netlist"""

import json
import re
import subprocess
import sys
import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import dblquad

from coil import link
from coil.chosen import ChosenError, read_chosen, write_chosen
from coil.geometry import GRID_UM, GeometryError, Rules, Spiral
from coil.netlist import PORTS, write_netlist
from coil.optimise import chosen_record, netlist_from_record
from coil.solver import MU0, Stack, build_channel, fit_ladder, neumann_parallel, skin_ratio
from putik.spice import measures, run

ROOT = Path(__file__).resolve().parent.parent
BUILT_CHOSEN = ROOT / "build/coil/chosen.json"
BUILT_NETLIST = ROOT / "build/coil_channel.spice"
TABLE2 = tomllib.loads((ROOT / "tests/cases/coil_table2.toml").read_text())
PAPER_RULES = Rules(grid_um=0.1, min_width_um=0.5, min_spacing_um=0.5, max_outer_um=400.0)
TX = Spiral(200, 4, 6, 2)
RX = Spiral(180, 2, 4, 3)


def single(spiral):
    return build_channel([("rxc", spiral, (0.0, 0.0), 0.0)], eddy=False)


# geometry
def test_zero_graduation_is_the_uniform_coil():
    graduated = Spiral(200, 4, 5, 2, chi_w=0.0, chi_s=0.0)
    uniform = graduated.uniform()
    assert np.array_equal(graduated.widths, np.full(4, 5.0))
    assert np.array_equal(graduated.spacings, np.full(3, 2.0))
    assert np.array_equal(single(graduated).inductance, single(uniform).inductance)
    print(f"zero graduation: widths {graduated.widths}, spacings {graduated.spacings}")


def test_graduation_follows_equation_5():
    spiral = Spiral(200, 4, 5, 2, chi_w=0.2, chi_s=-0.3, rules=PAPER_RULES)
    assert spiral.widths[-1] - spiral.widths[0] == pytest.approx(4 * 0.2, abs=0.1)
    assert spiral.spacings[-1] - spiral.spacings[0] == pytest.approx(4 * -0.3, abs=0.1)
    assert spiral.inner_um == pytest.approx(Spiral(200, 4, 5, 2, rules=PAPER_RULES).inner_um, abs=1e-9)
    print(f"graduated: widths {spiral.widths}, spacings {spiral.spacings}")


@pytest.mark.parametrize("args, message", [
    ((200, 12, 7.0, 2.0), "self-intersecting"),
    ((98, 10, 4.0, 1.0), "self-intersecting"),
    ((200, 3, 1.2, 2.0), "off the"),
    ((200, 3, 0.5, 2.0), "below"),
    ((250, 3, 5.0, 2.0), "exceeds"),
    ((-200, 3, 5.0, 2.0), "positive"),
    ((200, 0, 5.0, 2.0), "whole number"),
    ((200, 4, 1.0, 2.0, -0.3, 0.0), "below"),
    ((200, 4, 4.0, 1.0, 0.0, 0.3), "below"),
])
def test_impossible_geometry_is_rejected(args, message):
    with pytest.raises(GeometryError, match=message):
        Spiral(*args)
    print(f"rejected {args}: {message}")


def test_command_line_rejects_self_intersection():
    proc = subprocess.run([sys.executable, "-m", "coil.describe", "--outer", "200", "--turns", "12",
                           "--width", "7", "--spacing", "2"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "self-intersecting" in proc.stderr
    print(proc.stderr.strip())


# inductance against Table II of "Design and Optimization of
# Inductive-Coupling Links for 3-D-ICs"
#
# The segment-pair solver gives the free-space inductance of the drawn coil.
# Against the same paper's current-sheet expression (its equation 6) it lands
# within 8 % on all seven coils. The FEM values of Table II sit 1.36 to 1.56
# times above both, so the match to FEM within 15 % fails on every coil. It
# stays in as a listed miss (strict xfail, and a row of signoff/pending) until
# the cause is found; no factor is applied to the solver.
FEM_TOLERANCE = 0.15
SHEET_TOLERANCE = 0.08
FEM_MISS = ("Table II FEM inductances sit 1.36 to 1.56 times above the segment-pair solver and the "
            "paper's own equation 6; cause not found")


def current_sheet_nh(spiral):
    phi = spiral.fill_factor
    average = (spiral.outer_um + spiral.inner_um) * 1e-6
    return 1.27 * MU0 * spiral.turns**2 * average / 4 * (np.log(2.07 / phi) + 0.18 * phi + 0.13 * phi**2) * 1e9


def table2_solved(case):
    spiral = Spiral(case["outer_um"], case["turns"], case["width_um"], case["spacing_um"], rules=PAPER_RULES)
    return spiral, single(spiral).lumped_inductance("rxc") * 1e9


@pytest.mark.parametrize("case", TABLE2["coil"], ids=[c["label"] for c in TABLE2["coil"]])
def test_table2_current_sheet(case):
    spiral, solved = table2_solved(case)
    sheet = current_sheet_nh(spiral)
    print(f"coil {case['label']}: solver {solved:.2f} nH, equation 6 {sheet:.2f} nH")
    assert solved == pytest.approx(sheet, rel=SHEET_TOLERANCE)


@pytest.mark.xfail(strict=True, reason=FEM_MISS)
@pytest.mark.parametrize("case", TABLE2["coil"], ids=[c["label"] for c in TABLE2["coil"]])
def test_table2_fem(case):
    _, solved = table2_solved(case)
    print(f"coil {case['label']}: solver {solved:.2f} nH, FEM {case['l_fem_nh']} nH")
    assert solved == pytest.approx(case["l_fem_nh"], rel=FEM_TOLERANCE)


# mutual inductance known answers
def test_equal_parallel_filaments_match_grover():
    length, distance = 100e-6, 7e-6
    grover = MU0 * length / (2 * np.pi) * (np.arcsinh(length / distance) - np.sqrt(1 + (distance / length) ** 2)
                                           + distance / length)
    ours = neumann_parallel(0.0, length, 0.0, length, distance)
    print(f"equal filaments: {ours * 1e12:.4f} pH, Grover {grover * 1e12:.4f} pH")
    assert ours == pytest.approx(grover, rel=1e-9)


@pytest.mark.parametrize("lo2, hi2, distance", [(30e-6, 150e-6, 12e-6), (-80e-6, -10e-6, 40e-6)])
def test_offset_filaments_match_the_neumann_integral(lo2, hi2, distance):
    integral, _ = dblquad(lambda x2, x1: 1 / np.hypot(x1 - x2, distance), 0.0, 100e-6, lo2, hi2,
                          epsabs=0, epsrel=1e-10)
    expected = MU0 / (4 * np.pi) * integral
    ours = neumann_parallel(0.0, 100e-6, lo2, hi2, distance)
    print(f"offset filaments: {ours * 1e15:.4f} fH, integral {expected * 1e15:.4f} fH")
    assert ours == pytest.approx(expected, rel=1e-6)


def test_distant_coaxial_loops_match_dipoles():
    side_um, gap_um = 20.0, 1000.0
    loop = Spiral(side_um + 1, 1, 1.0, 1.0, rules=PAPER_RULES)
    channel = build_channel([("a", loop, (0, 0), 0.0), ("b", loop, (0, 0), gap_um)], eddy=False)
    area = (side_um * 1e-6) ** 2
    dipole = MU0 * area * area / (2 * np.pi * (gap_um * 1e-6) ** 3)
    ours = channel.lumped_inductance("a", "b")
    print(f"coaxial loops 1 mm apart: {ours * 1e21:.4f} zH, dipoles {dipole * 1e21:.4f} zH")
    assert ours == pytest.approx(dipole, rel=0.01)


def test_coupling_signs():
    channel = build_channel(link.placements(TX, RX))
    assert 0.2 < channel.coupling("txc", "rxc") < 0.6
    assert -0.05 < channel.coupling("txk", "rxc") < 0
    print(f"k data {channel.coupling('txc', 'rxc'):.4f}, k clock to data {channel.coupling('txk', 'rxc'):.5f}")


# skin ladder, eddy loops and resonance finder
@pytest.mark.parametrize("width_um", [1.0, 5.0, 20.0])
def test_skin_ladder_fit(width_um):
    fractions, error = fit_ladder(width_um, Stack())
    assert len(fractions) <= 3 and np.all(fractions >= 0)
    assert error < 0.02
    assert skin_ratio(width_um, 40e9, Stack()) > 1.05
    print(f"ladder for {width_um} um: fractions {np.round(fractions, 4)}, worst error {100 * error:.2f} %")


def test_eddy_loops_add_loss():
    with_eddy = build_channel([("rxc", TX, (0, 0), 0.0)], eddy=True)
    without = build_channel([("rxc", TX, (0, 0), 0.0)], eddy=False)
    freqs = [2e9, 8e9]
    r_with = link.port_impedance(with_eddy, "rxc", freqs).real
    r_without = link.port_impedance(without, "rxc", freqs).real
    assert np.all(r_with > r_without)
    print(f"eddy loops add {r_with - r_without} ohm at {freqs} Hz")


def test_resonance_finder_on_a_parallel_tank():
    inductance, capacitance = 2e-9, 30e-15
    freqs = np.geomspace(1e9, 100e9, 400)
    omega = 2 * np.pi * freqs
    tank = 1 / (1 / 500 + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    expected = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    found = link.first_resonance(freqs, tank)
    print(f"tank resonance {found / 1e9:.3f} GHz, expected {expected / 1e9:.3f} GHz")
    assert found == pytest.approx(expected, rel=0.002)
    assert link.first_resonance(freqs[:50], tank[:50]) is None


def test_transfer_polarity_in_the_solver():
    channel = build_channel(link.placements(TX, RX))
    phase = np.angle(link.transfer(channel, "txc", "rxc", [1e8])[0], deg=True)
    print(f"data transfer phase at 100 MHz {phase:.1f} deg")
    assert 80 < phase < 100


# netlist
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coil")
    channel = build_channel(link.placements(TX, RX))
    path = folder / "coil_channel.spice"
    write_netlist(channel, path, ["coil_channel generated by tests/test_coil.py"])
    return channel, path


def test_netlist_conventions(netlist):
    channel, path = netlist
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* coil_channel generated by")
    assert f".subckt coil_channel {PORTS}" in lines
    assert PORTS == "txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n vss"
    for line in lines:
        if re.match(r"^R", line):
            assert line.endswith("*rscale'"), line
        if re.match(r"^C", line):
            assert line.endswith("*cscale'"), line
    assert not re.search(r"^\s*[OYP]\w*\s|LTRA|TXL|CPL", text, re.MULTILINE | re.IGNORECASE)
    coupled = len(channel.branch_names)
    assert sum(1 for line in lines if line.startswith("K")) == coupled * (coupled - 1) // 2
    print(f"{coupled} coupled inductors, {coupled * (coupled - 1) // 2} K lines")


def test_netlist_polarity_and_agreement_in_ngspice(netlist, tmp_path):
    channel, path = netlist
    deck = f"""* coil polarity
.param rscale=1 cscale=1
.include {path}
Xchannel txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n 0 coil_channel
Vstep step 0 pwl(0 0 100p 0 115p 0.7)
Rtp step txc_p 50
Rtn txc_n 0 50
Rkp txk_p 0 50
Rkn txk_n 0 50
Rcp rxc_p 0 500
Rcn rxc_n 0 500
Rlp rxk_p 0 500
Rln rxk_n 0 500
.control
tran 0.5p 300p
let out = v(rxc_p) - v(rxc_n)
meas tran peak max out
meas tran trough min out
.endc
.end
"""
    values = measures(run(deck, tmp_path, "polarity"))
    print(f"step into txc_p: peak {values['peak'] * 1e3:.1f} mV, trough {values['trough'] * 1e3:.1f} mV")
    assert values["peak"] > 0.02
    assert values["peak"] > 3 * abs(values["trough"])


# chosen.json
@pytest.fixture(scope="module")
def record():
    _, values = chosen_record(0.5, TX, RX, TX, RX, Stack())
    return values


def test_chosen_round_trip(record, tmp_path):
    path = tmp_path / "chosen.json"
    write_chosen(path, record)
    back = read_chosen(path)
    assert back["tx"] == TX.as_dict() and back["rx"] == RX.as_dict()
    assert back["figures"]["eta_gain_pct"] == pytest.approx(0.0, abs=1e-9)
    netlist_from_record(back, tmp_path / "channel.spice", path)
    assert (tmp_path / "channel.spice").read_text().startswith("* coil_channel generated by")
    print(f"round trip: eta {back['figures']['eta']:.4f}, rx fsr {back['figures']['rx_fsr_ghz']:.2f} GHz")


def test_missing_chosen_fails(tmp_path):
    with pytest.raises(ChosenError, match="no such file"):
        read_chosen(tmp_path / "absent.json")


@pytest.mark.parametrize("damage", ["garbled", "truncated", "no_rx", "bad_figure", "bad_geometry", "list",
                                    "drawn_off_formula", "drawn_short", "drawn_garbled", "no_drawn"])
def test_damaged_chosen_fails(record, tmp_path, damage):
    text = json.dumps(record)
    data = json.loads(text)
    if damage == "garbled":
        text = text.replace('"tx"', '"tx', 1)
    elif damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "no_rx":
        del data["rx"]
        text = json.dumps(data)
    elif damage == "bad_figure":
        data["figures"]["k_data"] = "high"
        text = json.dumps(data)
    elif damage == "bad_geometry":
        data["rx"]["turns"] = 40
        text = json.dumps(data)
    elif damage == "list":
        text = json.dumps([data])
    elif damage == "drawn_off_formula":
        data["tx"]["drawn"]["widths_um"][0] += GRID_UM
        text = json.dumps(data)
    elif damage == "drawn_short":
        data["rx"]["drawn"]["spacings_um"].pop()
        text = json.dumps(data)
    elif damage == "drawn_garbled":
        data["rx"]["drawn"]["inner_um"] = "wide"
        text = json.dumps(data)
    elif damage == "no_drawn":
        del data["uniform"]["rx"]["drawn"]
        text = json.dumps(data)
    path = tmp_path / "chosen.json"
    path.write_text(text)
    with pytest.raises(ChosenError) as info:
        read_chosen(path)
    print(f"{damage}: {info.value}")


# drawn geometry in chosen.json
def graduation_on_grid(mean_um, chi, count, turns):
    """Equation 5 centred on the mean, each offset rounded half away from zero to the grid."""
    drawn = []
    for i in range(count):
        offset = turns * chi * (i / (count - 1) - 0.5) if count > 1 else 0.0
        steps = (Decimal(repr(abs(offset))) / Decimal(repr(GRID_UM))).quantize(Decimal(1), ROUND_HALF_UP)
        drawn.append(mean_um + np.copysign(float(steps) * GRID_UM, offset))
    return drawn


def check_drawn_entry(entry):
    drawn = entry["drawn"]
    turns = entry["turns"]
    widths = graduation_on_grid(entry["width_um"], entry["chi_w"], turns, turns)
    spacings = graduation_on_grid(entry["spacing_um"], entry["chi_s"], turns - 1, turns)

    # every drawn size on the grid
    for value in drawn["widths_um"] + drawn["spacings_um"] + [drawn["outer_um"], drawn["inner_um"]]:
        assert abs(value / GRID_UM - round(value / GRID_UM)) < 1e-9, f"{value} um is off the grid"

    # drawn turns follow the rounded graduation
    assert drawn["widths_um"] == pytest.approx(widths, abs=1e-9)
    assert drawn["spacings_um"] == pytest.approx(spacings, abs=1e-9)
    assert drawn["outer_um"] == entry["outer_um"]
    assert drawn["inner_um"] == pytest.approx(entry["outer_um"] - 2 * (sum(widths) + sum(spacings)), abs=1e-9)


def test_graduation_rounds_to_known_turns():
    tx = Spiral(200, 5, 12, 1.5, chi_w=0.3, chi_s=0.1)
    rx = Spiral(200, 3, 1, 21, chi_w=0.0, chi_s=0.2)
    print(f"tx widths {tx.widths}, spaces {tx.spacings}; rx widths {rx.widths}, spaces {rx.spacings}")
    assert tx.drawn()["widths_um"] == [11.0, 11.5, 12.0, 12.5, 13.0]
    assert tx.drawn()["spacings_um"] == [1.0, 1.5, 1.5, 2.0]
    assert tx.drawn()["inner_um"] == 68.0
    assert rx.drawn()["spacings_um"] == [20.5, 21.5]
    assert rx.drawn()["inner_um"] == 110.0


@pytest.mark.parametrize("args", [(200, 5, 12.0, 1.5, 0.3, 0.1), (200, 3, 1.0, 21.0, 0.0, 0.2),
                                  (200, 4, 5.0, 2.0, -0.2, 0.3), (160, 6, 4.0, 3.0, 0.1, -0.3)])
def test_drawn_turns_follow_the_graduation(args, tmp_path):
    spiral = Spiral(*args)
    _, record = chosen_record(0.5, spiral, RX, spiral.uniform(), RX, Stack())
    path = tmp_path / "chosen.json"
    write_chosen(path, record)
    entry = read_chosen(path)["tx"]
    print(f"{args}: widths {entry['drawn']['widths_um']}, spaces {entry['drawn']['spacings_um']}")
    check_drawn_entry(entry)


def test_built_record_draws_on_the_grid():
    record = read_chosen(BUILT_CHOSEN)
    for entry in (record["tx"], record["rx"], record["uniform"]["tx"], record["uniform"]["rx"]):
        print(f"{entry['turns']} turns: widths {entry['drawn']['widths_um']}, "
              f"spaces {entry['drawn']['spacings_um']}, inner {entry['drawn']['inner_um']} um")
        check_drawn_entry(entry)


# inductance in chosen.json against its netlist
LOW_FREQUENCY_HZ = 1e6


def netlist_inductance(netlist_path, coil, folder):
    """Inductance at a coil's terminals in an ngspice AC run of the netlist, other coils open.

    The capacitors are scaled near zero, because with them each coil's own
    resistance adds -C R^2 to the reactance, a tenth of the receive coil's.
    """
    terminals = "txc_p txc_n txk_p txk_n rxc_p rxc_n rxk_p rxk_n"
    leaks = [f"Rleak_{node} {node} 0 1e9" for node in terminals.split()]
    deck = "\n".join([
        "* coil inductance at low frequency",
        ".param rscale=1 cscale=1e-9",
        f".include {netlist_path}",
        f"Xchannel {terminals} 0 coil_channel",
        *leaks,
        f"Iport {coil}_n {coil}_p dc 0 ac 1",
        ".control",
        f"ac lin 1 {LOW_FREQUENCY_HZ:g} {LOW_FREQUENCY_HZ:g}",
        f"let z = v({coil}_p) - v({coil}_n)",
        f"wrdata z_{coil}.txt z",
        ".endc",
        ".end",
    ]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    run(deck, folder, f"inductance_{coil}")
    table = np.loadtxt(folder / f"z_{coil}.txt", ndmin=2)
    assert table.shape == (1, 3), f"expected one AC point, got {table.shape}"
    assert table[0, 0] == pytest.approx(LOW_FREQUENCY_HZ)
    return table[0, 2] / (2 * np.pi * LOW_FREQUENCY_HZ)


def test_reported_inductance_matches_the_netlist(record, tmp_path):
    path = tmp_path / "chosen.json"
    write_chosen(path, record)
    netlist_from_record(read_chosen(path), tmp_path / "coil_channel.spice", path)
    for coil, key in (("txc", "l_tx_nh"), ("rxc", "l_rx_nh")):
        spice = netlist_inductance(tmp_path / "coil_channel.spice", coil, tmp_path / coil) * 1e9
        without_internal = record["figures"][key] - record["figures"][key.replace("_nh", "_internal_nh")]
        print(f"{coil}: netlist {spice:.4f} nH, record {record['figures'][key]:.4f} nH, "
              f"without the internal part {without_internal:.4f} nH")
        assert record["figures"][key] == pytest.approx(spice, rel=0.01)

        # Check that the test coils' internal parts exceed the tolerance, so
        # a record without them fails here.
        assert without_internal != pytest.approx(spice, rel=0.01)


def test_built_inductance_matches_the_built_netlist(tmp_path):
    record = read_chosen(BUILT_CHOSEN)
    assert BUILT_NETLIST.is_file(), f"no {BUILT_NETLIST} (run make channel)"
    figures = record["figures"]
    for coil, side in (("txc", "tx"), ("rxc", "rx")):
        spice = netlist_inductance(BUILT_NETLIST, coil, tmp_path / coil) * 1e9
        reported = figures[f"l_{side}_nh"]
        without_internal = reported - figures[f"l_{side}_internal_nh"]
        print(f"{coil}: netlist {spice:.4f} nH, record {reported:.4f} nH, "
              f"without the internal part {without_internal:.4f} nH")
        assert reported == pytest.approx(spice, rel=0.01)
        assert 0 < figures[f"l_{side}_internal_nh"] < 0.2 * reported
