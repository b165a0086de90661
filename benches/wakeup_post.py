#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import settle, wrdata

STOPS = {"wakeup": 140e-6, "power_on": 250e-6}  # s, the end of each deck's transient
FAILED_US = 1000  # stands for no start-up; far above the 50 us limit
TAIL = 0.02  # share of the record that gives the final value
VREF_OFF = 0.05  # V; VREF must stay below this until EN rises, or the record shows no wake-up


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] not in STOPS):
        print(f"usage: wakeup_post.py [{' | '.join(STOPS)}]", file=sys.stderr)
        return 2
    stop = STOPS[argv[1] if len(argv) == 2 else "wakeup"]
    path = Path(os.environ["SIGNOFF_DIR"]) / "wakeup.dat"
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = wrdata.read(path, need=("en", "vref"))
        time = next(iter(data.values()))
        # A record cut short takes its final value from a VREF that is still settling.
        if not np.isclose(time[-1], stop, rtol=1e-6, atol=0):
            raise ValueError(f"the record ends at {time[-1] * 1e6:g} us, not at the deck's stop of {stop * 1e6:g} us")
        enable = settle.crossing_time(time, data["en"], vdd / 2, rising=True)
        vref = data["vref"]
        before = vref[time <= enable]
        if np.abs(before).max() >= VREF_OFF:
            raise ValueError(f"VREF reaches {np.abs(before).max():.3g} V before EN rises at {enable * 1e6:g} us")
    except ValueError as error:
        print(f"wakeup_post: {error}", file=sys.stderr)
        return 1

    tail = time >= time[-1] - TAIL * (time[-1] - time[0])
    final = float(np.mean(vref[tail]))
    if not 0.3 < final < 0.7:
        print(f"settle_us = {FAILED_US}")
        print("running = 0")
        return 0

    # An EN edge too late in the record or a VREF that never holds still both count as no settling.
    try:
        settle_us = settle.settling_time(time, vref, enable, tol=0.01, final=final) * 1e6
    except ValueError as error:
        print(f"wakeup_post: VREF does not settle: {error}", file=sys.stderr)
        settle_us = FAILED_US
    print(f"settle_us = {settle_us:.6g}")
    print("running = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
