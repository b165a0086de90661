import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import trim  # noqa: E402

LSB = 0.01


def ladder(weights):
    codes = np.arange(8)
    return 0.45 + LSB * np.array([sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in codes])


def test_binary_ladder_has_no_step_error():
    assert trim.dnl_lsb(ladder((1, 2, 4))) == pytest.approx(0, abs=1e-9)


def test_half_weight_bit_shows():
    # Bit 1 at half its weight: the step into code 4 is two units against a mean of 6/7 unit.
    assert trim.dnl_lsb(ladder((1, 1, 4))) == pytest.approx(2 * 7 / 6 - 1)


def test_swapped_bits_read_as_large_error():
    # Bits 1 and 2 crossed: the step from code 3 to code 4 falls by 3 LSB.
    assert trim.dnl_lsb(ladder((1, 4, 2))) == pytest.approx(4.0)


def test_falling_ladder_fails():
    assert trim.dnl_lsb(ladder((1, 2, 4))[::-1]) == pytest.approx(2.0)


@pytest.mark.parametrize("where", [0, 6])
def test_one_long_step_in_either_place(where):
    steps = np.full(7, LSB)
    steps[where] = 2 * LSB
    levels = np.concatenate(([0.45], 0.45 + np.cumsum(steps)))
    assert trim.dnl_lsb(levels) == pytest.approx(2 * 7 / 8 - 1)


@pytest.mark.parametrize("levels", [[0.5, 0.51], [[0.5, 0.51, 0.52]], [0.5, np.nan, 0.52], [0.5, 0.6, 0.5]])
def test_garbled_ladder_raises(levels):
    with pytest.raises(ValueError):
        trim.dnl_lsb(levels)
