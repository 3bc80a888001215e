"""putik link simulation runs"""

import json
import os
import resource
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
# the runner hands sys.path to the simulator's Python, which must find the case module
for path in (ROOT, ROOT / "tb"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

# Icarus reads a package only ahead of the modules that import it.
RX_SOURCES = [ROOT / "rtl" / "putik_rx_pkg.sv"] + sorted(
    path for path in (ROOT / "rtl").glob("putik_rx*.sv") if path.name != "putik_rx_pkg.sv")
# the scrambler that both blocks use
SHARED_SOURCES = [ROOT / "rtl" / "putik_scrambler.sv"]
SOURCES = [*SHARED_SOURCES, ROOT / "rtl" / "putik_tx.sv", *RX_SOURCES, ROOT / "tb" / "tb_top.sv"]


class SimulationError(RuntimeError):
    """A link simulation that did not run to its end."""


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(folder):
    """Compile the testbench top into folder/sim_build."""
    runner = get_runner("icarus")
    folder = Path(folder).resolve()
    runner.build(sources=SOURCES, hdl_toplevel="tb_top", build_dir=folder / "sim_build",
                 build_args=["-g2012"], always=False, log_file=folder / "build.log")
    return folder / "sim_build"


def run_case(spec, folder, build_dir):
    """Run one case in its own folder and return the result the case wrote."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spec = dict(spec, out=str(folder / "result.json"))
    spec.setdefault("trace", str(folder / "trace.csv"))
    out = Path(spec["out"])
    if out.exists():
        out.unlink()
    environment = {"PUTIK_CASE": json.dumps(spec), "PYTHONPATH": os.pathsep.join(
        [str(ROOT), str(ROOT / "tb"), os.environ.get("PYTHONPATH", "")])}

    # The cases hold no assert, so cocotb need not rewrite the modules that the simulator imports,
    # which costs a parse of each at every start when Python writes no bytecode. One BLAS thread
    # keeps idle threads from spinning beside a case that only does small products.
    environment.update(COCOTB_REWRITE_ASSERTION_FILES="", OPENBLAS_NUM_THREADS="1")
    runner = get_runner("icarus")
    runner.test(test_module="test_link", hdl_toplevel="tb_top", hdl_toplevel_lang="verilog", build_dir=build_dir, test_dir=folder,
                extra_env=environment, log_file=folder / "sim.log")
    if not out.exists():
        raise SimulationError(f"case {spec['name']} wrote no result (see {folder / 'sim.log'})")
    return json.loads(out.read_text())
