"""Tests of the replica ring's counter"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def counts(tmp_path):
    """The counts that putik_rx_ring_counter prints in its Icarus test."""
    image = tmp_path / "ring_counter_test.vvp"
    sources = [ROOT / "rtl" / "putik_rx_pkg.sv", ROOT / "rtl" / "putik_rx_ring_counter.sv",
               ROOT / "tb" / "ring_counter_test.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    found = {int(k): int(v) for k, v in re.findall(r"^count (\d+) = (\d+)$", run.stdout, re.M)}
    after = re.search(r"^after clear 23 = (\d+)$", run.stdout, re.M)
    print(f"ring counter test printed {len(found)} counts")
    return found, int(after.group(1)) if after else None


def test_counter_counts_every_edge_through_its_wrap(tmp_path):
    found, after = counts(tmp_path)
    assert len(found) == 4100
    wrong = [(k, v) for k, v in found.items() if v != k % 4096]
    assert wrong == [], f"first wrong counts {wrong[:5]}"
    assert after == 23
