import numpy as np


def checked(x, y, x_name, y_name, y_type=float):
    """x and y as arrays, once they hold one row each of equal length, at least two points,
    no nan, and x strictly increasing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=y_type)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError(f"{x_name} and {y_name} differ in length")
    if len(x) < 2:
        raise ValueError(f"fewer than two {x_name} points")
    if np.isnan(x).any() or np.isnan(y).any():
        raise ValueError(f"nan in the {x_name} or the {y_name}")
    if (np.diff(x) <= 0).any():
        raise ValueError(f"{x_name} is not strictly increasing")
    return x, y
