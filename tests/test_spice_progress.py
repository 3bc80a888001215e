"""ngspice runs reporting their simulated time."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from putik import spice  # noqa: E402

DECK = """progress test
r1 a 0 1k
c1 a 0 1p
v1 b 0 sin(0 1 1g)
r2 b a 1k
.control
tran 1p 200n
print v(a)[100]
.endc
.end
"""


def without_progress(log):
    return [line for line in log.splitlines() if "Reference value" not in line]


def test_progress_rises_to_the_stop_time(tmp_path):
    times = []
    log = spice.run(DECK, tmp_path / "streamed", "rc", progress=times.append)
    assert times, "ngspice reported no simulated time"
    assert times == sorted(times)
    assert 0 < times[-1] <= 200e-9
    plain = spice.run(DECK, tmp_path / "plain", "rc")
    assert without_progress(log) == without_progress(plain)


def test_progress_run_still_fails_on_a_bad_deck(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(DECK.replace("r2 b a 1k", "x2 b a nosuch"), tmp_path / "bad", "rc", progress=lambda time: None)
