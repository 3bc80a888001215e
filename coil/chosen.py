"""Chosen coil values, shared by the netlist and the model"""

import json
import math
from pathlib import Path

from coil.geometry import GeometryError, Spiral

FORMAT = 1
REQUIRED = {
    "format": int,
    "generator": str,
    "stack": dict,
    "tx": dict,
    "rx": dict,
    "uniform": dict,
    "load": dict,
    "tx_source_ohm": (int, float),
    "figures": dict,
}
LOAD_KEYS = ("wire_f", "amp_f", "damping_ohm")
FIGURE_KEYS = ("eta", "eta_uniform", "eta_gain_pct", "l_tx_nh", "l_rx_nh", "k_data", "rx_fsr_ghz")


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

    # check that every coil can be drawn
    try:
        for key in ("tx", "rx"):
            Spiral.from_dict(chosen[key])
            Spiral.from_dict(chosen["uniform"][key])
    except (KeyError, TypeError) as exc:
        raise ChosenError(f"{path}: coil entry incomplete ({exc})") from exc
    except GeometryError as exc:
        raise ChosenError(f"{path}: {exc}") from exc
    return chosen


def spirals(chosen, uniform=False):
    """Transmit and receive spirals of a chosen.json, or of its uniform reference pair."""
    source = chosen["uniform"] if uniform else chosen
    return Spiral.from_dict(source["tx"]), Spiral.from_dict(source["rx"])
