"""Tests of the code choice in benches/trim.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trim  # noqa: E402


def test_closest_code_wins():
    cutoffs = {code: 1.6 + 0.12 * code for code in range(8)}
    assert trim.choose(cutoffs) == 4  # 2.08 MHz is 0.05 off, 1.96 MHz is 0.07 off


def test_choice_follows_the_values_not_the_order():
    rising = {code: 1.6 + 0.12 * code for code in range(8)}
    falling = {code: 2.44 - 0.12 * code for code in range(8)}
    assert trim.choose(rising) == 4
    assert trim.choose(falling) == 3


def test_a_tie_takes_the_lower_code():
    assert trim.choose({5: 2.08, 2: 1.98}) == 2
    assert trim.choose({2: 1.98, 5: 2.08}) == 2


def test_bits_of_a_code():
    assert trim.bits(4) == ["lo", "lo", "hi"]
    assert trim.bits(1) == ["hi", "lo", "lo"]


def test_no_cutoffs_fails():
    with pytest.raises(ValueError):
        trim.choose({})
