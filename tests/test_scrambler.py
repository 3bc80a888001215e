"""Tests of the user word scrambler and the receiver's word criteria"""

import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.harness import IDLE_WORDS, idle_at_shift, schedule_word  # noqa: E402
from tb.scrambler import DEGREE, RESERVED, SEED, masks, period_reached  # noqa: E402


def rtl_masks(tmp_path):
    """The masks that putik_scrambler prints in its Icarus test."""
    image = tmp_path / "scrambler_test.vvp"
    sources = [ROOT / "rtl" / "putik_scrambler.sv", ROOT / "tb" / "scrambler_test.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    words = {name: int(value, 16) for name, value in re.findall(r"^(\w+(?: \d+)?) = ([0-9a-f]{4})$", run.stdout, re.M)}
    print(f"scrambler test printed {len(words)} words")
    return words


def test_sequence_from_one_seed_bit():
    # s[15] alone set: word 0 holds it, word 1 is empty, and word 2 holds s[33] and s[38]
    assert masks(3, seed=1 << 22) == [0x8000, 0x0000, 0x0042]
    # s[0] alone: word 1 holds s[18] and s[23]
    assert masks(2, seed=1 << 7) == [0x0001, 0x0084]


def test_sequence_has_the_full_period():
    assert period_reached() == (1 << DEGREE) - 1


def test_first_words_are_no_reserved_word():
    first = masks(64)
    print("first words " + " ".join(f"{word:04x}" for word in first[:8]))
    assert not set(first) & set(RESERVED)
    assert {0x0000, 0xFFFF, 0x0B3D, 0xD2B4, *IDLE_WORDS} == set(RESERVED)


def test_a_seed_that_starts_on_a_reserved_word_is_caught():
    assert masks(1, seed=0x7FFFFF)[0] in RESERVED
    assert masks(1, seed=0x0B3D << 7)[0] in RESERVED


def test_garbled_seed_is_refused():
    for seed in (0, -1, 1 << DEGREE, None, "0x3A6C5B"):
        with pytest.raises(ValueError):
            masks(4, seed=seed)


def test_rtl_matches_the_reference(tmp_path):
    words = rtl_masks(tmp_path)
    reference = masks(64)
    assert [words[f"mask {k}"] for k in range(64)] == reference
    assert words["held"] == reference[63]
    assert words["restarted"] == reference[0] == SEED >> 7


def test_rtl_test_without_its_words_fails(tmp_path, monkeypatch):
    real = subprocess.run

    def silent(command, **kwargs):
        result = real(command, **kwargs)
        if command[0] == "vvp":
            result.stdout = ""
        return result

    monkeypatch.setattr(subprocess, "run", silent)
    with pytest.raises(KeyError):
        test_rtl_matches_the_reference(tmp_path)


def test_schedule_word_known_answers():
    for word in (0x0000, 0xFFFF, 0xFFF0, 0x8000, 0xFFFE):
        assert not schedule_word(word), hex(word)
    for word in (0x0001, 0x7FFF, 0x0B3D, 0x5555, 0x00F0, 0xFFEF):
        assert schedule_word(word), hex(word)
    # ones then zeros in place of zeros then ones
    assert schedule_word(0x000F) and not schedule_word(0xF000)


def test_schedule_word_refuses_a_garbled_word():
    for word in (-1, 1 << 16, None, "0x0B3D", 1.0, True):
        with pytest.raises(ValueError):
            schedule_word(word)


def test_idle_sequence_at_each_shift():
    sequence = sum(word << 16 * index for index, word in enumerate(IDLE_WORDS))
    for shift in range(16):
        words = idle_at_shift(shift, random.Random(shift))
        stream = sum(word << 16 * index for index, word in enumerate(words))
        assert len(words) == 5 and stream >> shift & (1 << 64) - 1 == sequence
    assert idle_at_shift(0, random.Random(1))[:4] == list(IDLE_WORDS)
    assert idle_at_shift(4, random.Random(1))[0] & 0xFFF0 == IDLE_WORDS[0] << 4 & 0xFFF0


def test_idle_sequence_refuses_a_shift_off_the_word():
    for shift in (-1, 16, None, 2.0):
        with pytest.raises(ValueError):
            idle_at_shift(shift, random.Random(1))
