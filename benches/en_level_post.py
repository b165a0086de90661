#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import wrdata

FAILED_US = 1000  # stands for an injector that never releases
STOP = 350e-6  # s, the end of the deck's transient
# EN first rises at 5 us and holds 0.7 VDD until 60 us, so both loops must start by injection there.
FIRST_RISE = (5e-6, 60e-6)  # s
ON_CURRENT = 10e-9  # A of injector drain current that counts as on
BRIDGE = 10e-6  # s; pulses closer than this count as one, so a relaxation oscillation counts whole
COLUMNS = ("@n.xdut.xstart.xpinj.nsg13_lv_pmos[ids]", "@n.xdut.xstart.xcinj.nsg13_lv_pmos[ids]")


def pulses(time, on):
    edges = np.flatnonzero(np.diff(np.concatenate(([0], on.astype(int), [0]))))
    found = []
    for first, after in zip(edges[::2], edges[1::2]):
        start, end = time[first], time[after - 1]
        if found and start - found[-1][1] < BRIDGE:
            found[-1][1] = end
        else:
            found.append([start, end])
    return found


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "en_level.dat"
    try:
        data = wrdata.read(path, need=COLUMNS)
    except ValueError as error:
        print(f"en_level_post: {error}", file=sys.stderr)
        return 1
    time = next(iter(data.values()))
    on = {name: np.abs(data[name]) > ON_CURRENT for name in COLUMNS}
    found = {name: pulses(time, on[name]) for name in COLUMNS}

    # RECORD CHECKS
    # A record cut short, or one in which an injector misses the first EN rise, has no run to measure.
    if not np.isclose(time[-1], STOP, rtol=1e-6, atol=0):
        print(f"en_level_post: the record ends at {time[-1] * 1e6:g} us, not at the deck's stop of {STOP * 1e6:g} us",
              file=sys.stderr)
        return 1
    silent = [name for name in COLUMNS if not any(FIRST_RISE[0] <= start < FIRST_RISE[1] for start, _ in found[name])]
    if silent:
        print(f"en_level_post: no pulse of {' or '.join(silent)} after the first EN rise at {FIRST_RISE[0] * 1e6:g} us",
              file=sys.stderr)
        return 1

    on_us = 0.0
    for name in COLUMNS:
        on_us = max(on_us, max(end - start for start, end in found[name]) * 1e6)
        if on[name][-1]:
            on_us = FAILED_US
    print(f"injector_on_us = {on_us:.6g}")
    print(f"injector_fires = {sum(len(runs) for runs in found.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
