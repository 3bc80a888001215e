"""putik training on the link model"""

import csv
import json
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb.run import build, child_cpu_s, run_case  # noqa: E402

STEPS = ("scan", "trim", "watch", "sweep", "recheck", "margin", "quiet", "retrim", "align")
FIELDS = ("time_ns", "step", "trim_e", "trim_o", "held_e", "held_o", "dly_e")


def step_ends(rows):
    """The time in ns at which each training step was last answered, from the calibration trace.
    A check at the held trims belongs to the sweep for its first 64 codes and to the second
    measurements after them, and a check at other trims belongs to the margin sweeps."""
    try:
        rows = sorted(({key: row[key] for key in FIELDS} for row in rows), key=lambda row: float(row["time_ns"]))
        for row in rows:
            row["time_ns"] = float(row["time_ns"])
            for key in FIELDS[2:]:
                row[key] = int(row[key])
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"garbled training trace: {exc}") from exc

    # name each row's step
    ends, sweep_codes, quieted = {}, [], False
    for row in rows:
        step = row["step"]
        if step == "measure":
            step = "retrim" if quieted else "trim"
        elif step == "check":
            held = row["trim_e"] == row["held_e"] and row["trim_o"] == row["held_o"]
            if not held:
                step = "margin"
            elif len(sweep_codes) < 64 or sweep_codes[-1] == row["dly_e"]:
                # a code answered twice in a row is one step repeated after a monitor flag
                if not sweep_codes or sweep_codes[-1] != row["dly_e"]:
                    sweep_codes.append(row["dly_e"])
                step = "sweep"
            else:
                step = "recheck"
        quieted |= step == "quiet"
        if step not in STEPS:
            raise ValueError(f"unknown training step {row['step']!r} at {row['time_ns']} ns")
        ends[step] = row["time_ns"]

    # check the order and completeness
    if sweep_codes[:64] != list(range(64)):
        raise ValueError("the trace does not hold a check at each of the 64 codes in order")
    missing = [step for step in STEPS if step not in ends and step != "recheck"]
    if missing:
        raise ValueError(f"the trace holds no {', '.join(missing)} step")
    ends.setdefault("recheck", ends["sweep"])
    order = [ends[step] for step in STEPS]
    if order != sorted(order):
        raise ValueError("the training steps end out of order")
    return ends


def train(params_path, folder, seed=1):
    """Bring the link up in Icarus on the model of params_path and return the codes it found."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = child_cpu_s() + time.process_time()
    build_dir = build(folder)
    spec = {"name": "train", "kind": "train", "params": str(Path(params_path).resolve()), "seed": seed,
            "trace": str(folder / "train_trace.csv")}
    result = run_case(spec, folder / "train", build_dir)
    return {
        "trim_e": result["trim_e"], "trim_o": result["trim_o"],
        "dly_e": result["dly_e"], "dly_o": result["dly_o"],
        "trained": result["trained"], "status": result["status"], "flags": result["flags"],
        "trace": result["trace"], "cpu_s": child_cpu_s() + time.process_time() - start,
    }


def read_trace(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def main():
    from model import params as model_params
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp())
    path = Path(sys.argv[2]) if len(sys.argv) > 2 else folder / "synthetic.json"
    if len(sys.argv) <= 2:
        folder.mkdir(parents=True, exist_ok=True)
        model_params.save(model_params.synthetic(), path)
    result = train(path, folder)
    print(json.dumps(result, indent=1))

    # report when each step ended
    if result["trained"]:
        ends = step_ends(read_trace(result["trace"]))
        for step in STEPS:
            print(f"step_end_{step}_ns = {ends[step]:.1f}")


if __name__ == "__main__":
    main()
