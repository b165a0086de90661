#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import wrdata

FAILED_US = 1000  # stands for an injector that never releases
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

    on_us = 0.0
    fires = 0
    for name in COLUMNS:
        on = np.abs(data[name]) > ON_CURRENT
        found = pulses(time, on)
        fires += len(found)
        if found:
            on_us = max(on_us, max(end - start for start, end in found) * 1e6)
        if on[-1]:
            on_us = FAILED_US
    print(f"injector_on_us = {on_us:.6g}")
    print(f"injector_fires = {fires}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
