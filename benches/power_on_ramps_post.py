#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import settle, wrdata

RAMPS = ("1u", "20u", "60u", "1m")
FAILED_US = 1000  # stands for no start-up; far above the 50 us limit
TAIL = 5e-6  # s at the end of each record that give the final values
SUPPLY_LEVEL = 0.95  # share of the final supply that starts the clock


def settle_us(time, vdd, vref):
    tail = time >= time[-1] - TAIL
    start = settle.crossing_time(time, vdd, SUPPLY_LEVEL * float(np.mean(vdd[tail])), rising=True)
    final = float(np.mean(vref[tail]))
    if not 0.3 < final < 0.7:
        return FAILED_US
    try:
        return settle.settling_time(time, vref, start, tol=0.01, final=final) * 1e6
    except ValueError as error:
        print(f"power_on_ramps_post: VREF does not settle: {error}", file=sys.stderr)
        return FAILED_US


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    try:
        for ramp in RAMPS:
            data = wrdata.read(folder / f"power_on_ramp_{ramp}.dat", need=("vdd", "vref"))
            figures[ramp] = settle_us(next(iter(data.values())), data["vdd"], data["vref"])
    except ValueError as error:
        print(f"power_on_ramps_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {max(figures.values()):.6g}")
    for ramp, value in figures.items():
        print(f"settle_ramp_{ramp}_us = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
