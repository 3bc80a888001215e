"""Chosen coil values, shared by the netlist and the model"""

import json
import math
from pathlib import Path

from coil.geometry import GeometryError, Spiral

FORMAT = 2
REQUIRED = {
    "format": int,
    "generator": str,
    "notes": dict,
    "stack": dict,
    "tx": dict,
    "rx": dict,
    "uniform": dict,
    "load": dict,
    "tx_source_ohm": (int, float),
    "figures": dict,
}
LOAD_KEYS = ("wire_f", "amp_f", "damping_ohm")
FIGURE_KEYS = ("eta", "eta_uniform", "eta_gain_pct", "l_tx_nh", "l_rx_nh", "l_tx_internal_nh",
               "l_rx_internal_nh", "m_data_nh", "k_data", "rx_fsr_ghz")
DRAWN_TOLERANCE_UM = 1e-6

# key to the figures, written into every record
NOTES = {
    "width_um, spacing_um": "Mean track width and spacing before graduation, on the grid.",
    "chi_w, chi_s": "Graduation coefficients. The turns spread linearly about the mean, "
                    "the ends turns * chi apart before each offset is rounded to the grid.",
    "drawn": "The coil as drawn on the grid. widths_um and spacings_um give each turn and each space, "
             "outer turn first, and outer_um and inner_um the outer and inner sizes.",
    "uniform": "Ungraduated pair of the same mean width and spacing, the reference for eta_gain_pct.",
    "eta, eta_uniform": "Differential receive voltage per volt of source EMF at 4 GHz, "
                        "graduated and uniform pair.",
    "eta_gain_pct": "Graduated pair's eta over the uniform pair's, in percent.",
    "s21_db_4g": "eta in dB.",
    "xtalk_db_4g": "Clock transmit coil into the data receive coil at 4 GHz, per volt of source EMF, in dB.",
    "l_tx_nh, l_rx_nh": "Low-frequency inductance of each coil with its internal part, "
                        "as the channel netlist presents it.",
    "l_tx_internal_nh, l_rx_internal_nh": "Internal part of l_tx_nh and l_rx_nh, held in the skin ladders "
                                          "and removed by the skin effect towards high frequency.",
    "m_data_nh": "Mutual inductance of the data pair, transmit to receive coil.",
    "k_data, k_clock_data": "Coupling at low frequency, the mutual inductance over the root of the "
                            "two inductances with their internal parts.",
    "r_tx_ohm, r_rx_ohm": "DC resistance of each coil.",
    "rx_fsr_ghz, tx_fsr_ghz": "First self-resonance of each coil with its terminations, R and C 20 % high.",
    "ladder_error_pct": "Worst error of the skin ladders against the strip's R(f)/R(0), 0.1 to 40 GHz.",
}


class ChosenError(ValueError):
    """A chosen.json that is missing, garbled or incomplete."""


def write_chosen(path, chosen):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(chosen, indent=2, sort_keys=True) + "\n")


def read_chosen(path):
    """Read and check chosen.json; every fault raises ChosenError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise ChosenError(f"{path}: no such file (run `make channel`)")
    try:
        chosen = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ChosenError(f"{path}: not valid JSON ({exc})") from exc
    if not isinstance(chosen, dict):
        raise ChosenError(f"{path}: top level is not an object")

    # check keys and types
    for key, kind in REQUIRED.items():
        if key not in chosen:
            raise ChosenError(f"{path}: missing key {key!r}")
        if not isinstance(chosen[key], kind) or isinstance(chosen[key], bool):
            raise ChosenError(f"{path}: key {key!r} has the wrong type")
    if chosen["format"] != FORMAT:
        raise ChosenError(f"{path}: format {chosen['format']}, expected {FORMAT}")
    for group, keys in (("load", LOAD_KEYS), ("figures", FIGURE_KEYS)):
        for key in keys:
            value = chosen[group].get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ChosenError(f"{path}: {group}.{key} is missing or not a number")

    # check that every coil can be drawn as the record says
    try:
        for entry in (chosen["tx"], chosen["rx"], chosen["uniform"]["tx"], chosen["uniform"]["rx"]):
            check_drawn(entry, Spiral.from_dict(entry))
    except GeometryError as exc:
        raise ChosenError(f"{path}: {exc}") from exc
    except (KeyError, TypeError, ValueError) as exc:
        raise ChosenError(f"{path}: coil entry incomplete or garbled ({exc})") from exc
    return chosen


def check_drawn(entry, spiral):
    """Compare a coil entry's drawn sizes with those its mean and graduation give."""
    drawn = entry["drawn"]
    expected = spiral.drawn()
    for key in ("outer_um", "inner_um"):
        if abs(float(drawn[key]) - expected[key]) > DRAWN_TOLERANCE_UM:
            raise GeometryError(f"drawn {key} {drawn[key]} does not match {expected[key]} from the graduation")
    for key in ("widths_um", "spacings_um"):
        values = [float(v) for v in drawn[key]]
        if len(values) != len(expected[key]) or any(
                abs(a - b) > DRAWN_TOLERANCE_UM for a, b in zip(values, expected[key])):
            raise GeometryError(f"drawn {key} {values} do not match {expected[key]} from the graduation")


def spirals(chosen, uniform=False):
    """Transmit and receive spirals of a chosen.json, or of its uniform reference pair."""
    source = chosen["uniform"] if uniform else chosen
    return Spiral.from_dict(source["tx"]), Spiral.from_dict(source["rx"])
