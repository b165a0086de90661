import numpy as np

from .sweep import checked


# v at the + node of vprobe, where iprobe injects; i is ngspice's i(vprobe), + node to - node through it
def tian(v1, i1, v2, i2):
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    if not v1.shape == i1.shape == v2.shape == i2.shape:
        raise ValueError("the two runs differ in length")
    if any(np.isnan(x).any() for x in (v1, i1, v2, i2)):
        raise ValueError("nan in the probe data")
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, T):
    freq, T = checked(freq, T, "frequency", "loop gain", complex)
    if (freq <= 0).any():
        raise ValueError("a frequency is not positive")

    magnitude_db = 20 * np.log10(np.abs(T))
    if magnitude_db[0] < 0:
        raise ValueError("|T| is below 1 at the lowest frequency")
    crossings = np.flatnonzero((magnitude_db[:-1] >= 0) != (magnitude_db[1:] >= 0))
    if len(crossings) == 0:
        raise ValueError("|T| never crosses 1")

    # PHASE FROM THE LOWEST FREQUENCY
    # Start in (-270, 90] degrees, not at numpy's +180: a loop with positive feedback at DC then
    # starts near -180 and gets a margin at or below 0 instead of one near 360.
    phase = np.degrees(np.unwrap(np.angle(T)))
    if phase[0] > 90:
        phase -= 360

    # CROSSINGS ON LOG FREQUENCY
    log_freq = np.log10(freq)
    margins = []
    for k in crossings:
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        log_unity = log_freq[k] + share * (log_freq[k + 1] - log_freq[k])
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), 10**log_unity))
    pm_deg, f_unity_hz = min(margins)
    return float(pm_deg), float(f_unity_hz)
