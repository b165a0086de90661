import math

import numpy as np

# A point that the solver put off the curve by d shows as a second difference of d at the ends of
# the sweep and 2d inside it. The largest honest one in the tempco sweeps (5 C steps) is 3.6e-4
# of the mean, near 100 C at fast_hot, and a point 2 mV off VREF is near 4e-3.
BEND_LIMIT = 1.5e-3  # of the mean value


def checked(temp, value, use):
    """temp and value as arrays of one row each, of equal length, with three points or more and no nan."""
    temp = np.asarray(temp, dtype=float)
    value = np.asarray(value, dtype=float)
    if temp.shape != value.shape or temp.ndim != 1:
        raise ValueError("temperature and value differ in length")
    if len(temp) < 3:
        raise ValueError(f"{len(temp)} points are too few for {use}")
    if np.isnan(temp).any() or np.isnan(value).any():
        raise ValueError("nan among the points")
    return temp, value


def box_tc_ppm(temp, value):
    temp, value = checked(temp, value, "a box TC")
    span = temp.max() - temp.min()
    mean = value.mean()
    if span == 0:
        raise ValueError("the temperature does not vary")
    if mean == 0:
        raise ValueError("the mean value is zero")
    return float((value.max() - value.min()) / (mean * span) * 1e6)


def best_code(tc_by_code):
    if not tc_by_code:
        raise ValueError("no codes")
    if any(math.isnan(tc) for tc in tc_by_code.values()):
        raise ValueError("nan among the TCs")
    return min(sorted(tc_by_code), key=lambda code: tc_by_code[code])


def inside(value, low, high):
    """True when every point lies strictly between low and high."""
    value = np.asarray(value, dtype=float)
    if value.ndim != 1 or len(value) == 0:
        raise ValueError("no points")
    if np.isnan(value).any():
        raise ValueError("nan among the points")
    if not low < high:
        raise ValueError(f"the window {low} to {high} is empty")
    return bool(((value > low) & (value < high)).all())


def bend(temp, value):
    """Largest second difference of an evenly stepped sweep, as a fraction of its mean value."""
    temp, value = checked(temp, value, "a second difference")
    step = np.diff(temp)
    if step[0] == 0 or not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise ValueError("the temperature is not evenly stepped")
    mean = value.mean()
    if mean == 0:
        raise ValueError("the mean value is zero")
    return float(np.abs(np.diff(value, 2)).max() / abs(mean))
