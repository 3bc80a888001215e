"""Mismatch helper tests"""

import re

import numpy as np
import pytest

from benches.mismatch import MismatchError, apply_mismatch


def cell(devices, name="amp"):
    lines = [f".subckt {name} a b vdd vss"]
    lines += [f"N{i} b a vss vss nmos_lvt nfin={nfin} l=20n" for i, nfin in enumerate(devices)]
    return "\n".join(lines + [".ends"]) + "\n"


def offsets(text):
    return np.array([float(v) for v in re.findall(r"delvtrand=(\S+)", text)])


# known answer

def test_sigma_of_many_draws():
    values = offsets(apply_mismatch(cell([1] * 4000), "amp", 7))
    print(f"sigma of 4000 one-fin draws: {values.std() * 1e3:.2f} mV")
    assert values.std() == pytest.approx(0.030, rel=0.05)
    assert abs(values.mean()) < 0.003


def test_sigma_scales_with_fins():
    values = offsets(apply_mismatch(cell([4] * 2000 + [16] * 2000), "amp", 3))
    four, sixteen = values[:2000].std(), values[2000:].std()
    print(f"sigma at nfin 4 and 16: {four * 1e3:.2f} and {sixteen * 1e3:.2f} mV")
    assert four == pytest.approx(0.015, rel=0.07)
    assert sixteen == pytest.approx(0.0075, rel=0.07)


def test_fingers_count_like_fins():
    text = ".subckt amp a b vss\n" + "\n".join(f"N{i} b a vss vss nmos_lvt nfin=2 nf=2 l=20n" for i in range(2000)) + "\n.ends\n"
    assert offsets(apply_mismatch(text, "amp", 5)).std() == pytest.approx(0.015, rel=0.07)


def test_fixed_seed_repeats():
    text = cell([2, 3, 4])
    assert apply_mismatch(text, "amp", 11) == apply_mismatch(text, "amp", 11)
    assert apply_mismatch(text, "amp", 11) != apply_mismatch(text, "amp", 12)


# lines touched

def test_every_device_line_touched_once():
    text = cell([2, 2, 2]) + cell([2, 2], name="other") + "N9 x y vss vss nmos_lvt nfin=2 l=20n\n"
    result = apply_mismatch(text, "amp", 1).splitlines()
    amp_lines = result[1:4]
    assert all(line.count("delvtrand=") == 1 for line in amp_lines)
    assert sum(line.count("delvtrand=") for line in result) == 3
    assert len(result) == len(text.splitlines())


def test_subckt_name_is_exact():
    text = cell([2], name="amp_e") + cell([2], name="amp")
    result = apply_mismatch(text, "amp", 1).splitlines()
    assert "delvtrand" not in result[1]
    assert "delvtrand" in result[4]


# bad input

@pytest.mark.parametrize("line", [
    "N1 b a vss vss nmos_lvt l=20n",
    "N1 b a vss vss nmos_lvt nfin=two l=20n",
    "N1 b a vss vss nmos_lvt nfin=0 l=20n",
    "N1 b a",
    "N1 b a vss vss nmos_lvt nfin=2 l=20n delvtrand=0.01",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(MismatchError):
        apply_mismatch(f".subckt amp a b vss\n{line}\n.ends\n", "amp", 1)


def test_missing_subckt_fails():
    with pytest.raises(MismatchError):
        apply_mismatch(cell([2]), "nothere", 1)


def test_unclosed_subckt_fails():
    with pytest.raises(MismatchError):
        apply_mismatch(".subckt amp a b\nN1 b a vss vss nmos_lvt nfin=2 l=20n\n", "amp", 1)
