"""putik training on the link model"""

import json
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb.run import build, child_cpu_s, run_case  # noqa: E402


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


def main():
    from model import params as model_params
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp())
    path = Path(sys.argv[2]) if len(sys.argv) > 2 else folder / "synthetic.json"
    if len(sys.argv) <= 2:
        folder.mkdir(parents=True, exist_ok=True)
        model_params.save(model_params.synthetic(), path)
    print(json.dumps(train(path, folder), indent=1))


if __name__ == "__main__":
    main()
