import numpy as np

from .sweep import checked


def window(x, y, centre, tol):
    """Lowest and highest x of the unbroken range around centre where y stays within tol of y(centre).

    Edges are interpolated between sweep points, and an edge that the sweep never reaches is
    the end of the sweep.
    """
    x, y = checked(x, y, "sweep", "value")
    if not x[0] <= centre <= x[-1]:
        raise ValueError(f"centre {centre:g} lies outside the sweep {x[0]:g} .. {x[-1]:g}")
    if not tol > 0:
        raise ValueError("the tolerance is not positive")

    reference = float(np.interp(centre, x, y))
    if reference == 0:
        raise ValueError("the value at the centre is zero")

    # CENTRE AS A POINT OF ITS OWN
    k = int(np.searchsorted(x, centre))
    if k < len(x) and x[k] == centre:
        points, values = x, y
    else:
        points, values = np.insert(x, k, centre), np.insert(y, k, reference)
    excess = np.abs(values / reference - 1) - tol

    # WALK OUT BOTH WAYS
    low, high = points[0], points[-1]
    for j in range(k - 1, -1, -1):
        if excess[j] > 0:
            low = _crossing(points, excess, j + 1, j)
            break
    for j in range(k + 1, len(points)):
        if excess[j] > 0:
            high = _crossing(points, excess, j - 1, j)
            break
    return float(low), float(high)


def _crossing(points, excess, inside, outside):
    share = excess[inside] / (excess[inside] - excess[outside])
    return points[inside] + share * (points[outside] - points[inside])
