#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import compliance, wrdata

LOAD_V = 0.6  # where IREF is specified
TOLERANCE = 0.01
IREF_RUNNING = (0.3, 3.0)  # uA


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "iref_compliance.dat"
    try:
        data = wrdata.read(path, need=("v-sweep", "iref"))
        load, iref = data["v-sweep"], data["iref"]
        nominal = float(np.interp(LOAD_V, load, iref))
        if not IREF_RUNNING[0] < nominal < IREF_RUNNING[1]:
            # A dead mirror gives no compliance range, so the range is printed empty.
            print(f"iref_low_v = {LOAD_V:g}")
            print(f"iref_high_v = {LOAD_V:g}")
            return 0
        low, high = compliance.window(load, iref, LOAD_V, TOLERANCE)
    except ValueError as error:
        print(f"iref_compliance_post: {error}", file=sys.stderr)
        return 1
    print(f"iref_low_v = {low:.4g}")
    print(f"iref_high_v = {high:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
