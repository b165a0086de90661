#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import settle, wrdata

# record file prefix, cases, figure prefix
RECORDS = {
    "ramps": ("power_on_ramp", ("1u", "20u", "60u", "1m"), "settle_ramp"),
    "dips": ("supply_dip", ("0v_1u", "0v_10u", "0v2_10u"), "settle_dip"),
}
FAILED_US = 1000  # stands for no start-up; far above the 50 us limit
TAIL = 5e-6  # s at the end of each record that give the final values
SUPPLY_LEVEL = 0.95  # share of the final supply that starts the clock


def settle_us(time, vdd, vref):
    tail = time >= time[-1] - TAIL
    # The clock starts when the supply last rises through its level, after a dip as after a ramp.
    start = settle.crossing_time(time, vdd, SUPPLY_LEVEL * float(np.mean(vdd[tail])), rising=True, last=True)
    final = float(np.mean(vref[tail]))
    if not 0.3 < final < 0.7:
        return FAILED_US
    try:
        return settle.settling_time(time, vref, start, tol=0.01, final=final) * 1e6
    except ValueError as error:
        print(f"power_on_ramps_post: VREF does not settle: {error}", file=sys.stderr)
        return FAILED_US


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] not in RECORDS):
        print(f"usage: power_on_ramps_post.py [{' | '.join(RECORDS)}]", file=sys.stderr)
        return 2
    prefix, cases, figure = RECORDS[argv[1] if len(argv) == 2 else "ramps"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    try:
        for case in cases:
            data = wrdata.read(folder / f"{prefix}_{case}.dat", need=("vdd", "vref"))
            figures[case] = settle_us(next(iter(data.values())), data["vdd"], data["vref"])
    except ValueError as error:
        print(f"power_on_ramps_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {max(figures.values()):.6g}")
    for case, value in figures.items():
        print(f"{figure}_{case}_us = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
