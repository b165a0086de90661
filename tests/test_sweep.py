import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import sweep  # noqa: E402


def test_good_sweep_comes_back_as_arrays():
    x, y = sweep.checked([1, 2, 3], [1 + 1j, 2, 3], "frequency", "gain", complex)
    assert x.dtype == float and y.dtype == complex
    assert y[0] == 1 + 1j


@pytest.mark.parametrize("x, y, words", [
    ([1, 2, 3], [1, 2], "differ in length"),
    ([[1, 2]], [[1, 2]], "differ in length"),
    ([1], [1], "fewer than two"),
    ([1, np.nan], [1, 2], "nan"),
    ([1, 2], [np.nan, 2], "nan"),
    ([2, 1], [1, 2], "not strictly increasing"),
    ([1, 1], [1, 2], "not strictly increasing"),
])
def test_garbled_sweep_raises(x, y, words):
    with pytest.raises(ValueError, match=words):
        sweep.checked(x, y, "time", "signal")
