"""Replica ring bench tests"""

import numpy as np
import pytest

from benches import drift, ring
from putik.measure import MeasureError

PS = 1e-12


def test_constraint_period_reads_the_named_clock_alone():
    text = ("create_clock -name ck2_rx -period 500 [get_ports ck2_rx]\n"
            "create_clock -name clk_local -period 2000 [get_ports clk_local]\n"
            "create_clock -name ring_ck -period 227.5 [get_ports ring_ck]\n")
    assert ring.constraint_period(text) == pytest.approx(227.5)
    assert ring.constraint_period(text, "ck2_rx") == pytest.approx(500)


@pytest.mark.parametrize("text", [
    "create_clock -name ck2_rx -period 500 [get_ports ck2_rx]\n",
    "create_clock -name ring_ck -period 250 [get_ports ring_ck]\ncreate_clock -name ring_ck -period 225 [get_ports ring_ck]\n",
    "create_clock -name ring_ck -period abc [get_ports ring_ck]\n",
    "create_clock -name ring_ck -period 0 [get_ports ring_ck]\n",
    "create_clock -name ring_ck [get_ports ring_ck]\n",
    "# create_clock -name ring_ck -period 225 [get_ports ring_ck]\n",
])
def test_constraint_period_fails_on_a_missing_repeated_or_garbled_clock(text):
    with pytest.raises(MeasureError):
        ring.constraint_period(text)


def test_ring_periods_at_code_0_alone():
    edges = drift.RING_START + 0.3e-9 + 241.3 * PS * np.arange(int(drift.RING_HOLD / (241.3 * PS)) - 2)
    found = drift.ring_periods(edges, [0])
    assert list(found) == [0]
    assert found[0] / PS == pytest.approx(241.3, abs=0.01)


def test_project_constraints_give_the_ring_clock_once():
    assert ring.constraint_period(ring.CONSTRAINTS.read_text()) > 0
