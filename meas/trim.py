import numpy as np


def dnl_lsb(levels):
    """Largest step error of a trim ladder, in LSB, for levels given in code order.

    The LSB is the mean step from the first code to the last. The ladder must rise with the
    code, so a step that falls reads as an error of more than one LSB.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise ValueError("a trim ladder needs three or more codes in one row")
    if np.isnan(levels).any():
        raise ValueError("nan among the levels")

    lsb = abs(levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise ValueError("the first and last codes give the same level")
    return float(np.max(np.abs(np.diff(levels) / lsb - 1)))
