#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import wrdata

FAILED_US = 1000  # stands for an injector that never releases
ON_DRIVE = 0.1  # V of gate drive below VDD that counts as an injector on
COLUMNS = ("v(vdd)", "v(xdut.xstart.ptat_injb)", "v(xdut.xstart.ctat_injb)")


def longest_on(time, on):
    # Each run of samples with the injector on is timed from its first to its last sample.
    longest = 0.0
    edges = np.flatnonzero(np.diff(np.concatenate(([0], on.astype(int), [0]))))
    for first, after in zip(edges[::2], edges[1::2]):
        longest = max(longest, time[after - 1] - time[first])
    return longest, len(edges) // 2


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "en_level.dat"
    try:
        data = wrdata.read(path, need=COLUMNS)
    except ValueError as error:
        print(f"en_level_post: {error}", file=sys.stderr)
        return 1
    time = next(iter(data.values()))
    supply = data["v(vdd)"]

    longest_us = 0.0
    fires = 0
    for name in COLUMNS[1:]:
        on = supply - data[name] > ON_DRIVE
        longest, count = longest_on(time, on)
        longest_us = max(longest_us, longest * 1e6)
        fires += count
        if on[-1]:
            longest_us = FAILED_US
    print(f"injector_on_us = {longest_us:.6g}")
    print(f"injector_fires = {fires}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
