import numpy as np

from .sweep import checked


def crossing_time(t, v, level, rising=True, last=False):
    t, v = checked(t, v, "time", "signal")
    if rising:
        hits = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    else:
        hits = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    if len(hits) == 0:
        edge = "rises" if rising else "falls"
        raise ValueError(f"the signal never {edge} through {level:g}")
    k = hits[-1] if last else hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def settling_time(t, v, t_start, tol=0.01, final=None, min_hold=None):
    t, v = checked(t, v, "time", "signal")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"start {t_start:g} lies outside the record {t[0]:g} .. {t[-1]:g}")
    if final is None:
        final = v[-1]
    if min_hold is None:
        min_hold = 0.1 * (t[-1] - t_start)
    band = tol * abs(final)

    # WINDOW FROM THE START
    after = np.flatnonzero(t > t_start)
    times = np.concatenate(([t_start], t[after]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[after]))

    outside = np.flatnonzero(np.abs(values - final) > band)
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(values) - 1:
        raise ValueError("the signal ends outside the band")

    # EXIT FROM THE BAND
    edge = final + band if values[k] > final else final - band
    exit_time = times[k] + (edge - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k])
    if t[-1] - exit_time < min_hold:
        raise ValueError(f"the signal holds the band for only {t[-1] - exit_time:g} before the end, less than {min_hold:g}")
    return float(exit_time - t_start)
