#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import tc, wrdata

CODES = range(8)
GRID = np.arange(100, -25, -5, dtype=float)  # C, every code's sweep in the deck's order
VREF_RUNNING = (0.3, 0.7)  # V
IREF_RUNNING = (0.3, 3.0)  # uA
# A code whose VREF or IREF leaves its running window anywhere in the sweep has not
# started (or has collapsed), so its flat dead output must not read as a good TC.
DEAD_TC = 1e6  # ppm/C
# A point off its own curve is a state that the solver found apart from its neighbours, such as
# an unsettled fallback at the first point, so no TC of that sample can be trusted.
UNCONFIRMED_CODE = -1


def swept_codes(only_code):
    """The codes that the deck swept: all of them, or the one that only_code names."""
    if only_code is None:
        return list(CODES)
    code = float(only_code)
    if code == -1:
        return list(CODES)
    if not math.isfinite(code) or code != int(code) or int(code) not in CODES:
        raise ValueError(f"only_code {only_code} is not a trim code")
    return [int(code)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref_tc = {}
    iref_tc = {}
    dead = []
    unconfirmed = []
    try:
        codes = swept_codes(os.environ.get("SIGNOFF_ONLY_CODE"))
        for code in codes:
            path = folder / f"tempco_code{code}.dat"
            data = wrdata.read(path, need=("vref", "iref"))
            temp = next(iter(data.values()))
            # A sweep that stopped early, or any other grid, gives a TC over another range.
            if len(temp) != len(GRID) or not np.allclose(temp, GRID, rtol=0, atol=1e-6):
                raise ValueError(f"{path.name} holds {len(temp)} points from {temp[0]:g} to {temp[-1]:g} C, "
                                 f"not the deck's {len(GRID)} from {GRID[0]:g} to {GRID[-1]:g} C in 5 C steps")
            if not (tc.inside(data["vref"], *VREF_RUNNING) and tc.inside(data["iref"], *IREF_RUNNING)):
                dead.append(code)
                vref_tc[code] = iref_tc[code] = DEAD_TC
                continue
            if max(tc.bend(temp, data["vref"]), tc.bend(temp, data["iref"])) > tc.BEND_LIMIT:
                unconfirmed.append(code)
                vref_tc[code] = iref_tc[code] = DEAD_TC
                continue
            vref_tc[code] = tc.box_tc_ppm(temp, data["vref"])
            iref_tc[code] = tc.box_tc_ppm(temp, data["iref"])
        best = tc.best_code(vref_tc)
    except ValueError as error:
        print(f"tempco_post: {error}", file=sys.stderr)
        return 1

    if unconfirmed:
        print(f"vref_tc_ppm = {DEAD_TC:g}")
        print(f"iref_tc_ppm = {DEAD_TC:g}")
        print(f"best_code = {UNCONFIRMED_CODE}")
    else:
        print(f"vref_tc_ppm = {vref_tc[best]:.6g}")
        print(f"iref_tc_ppm = {iref_tc[best]:.6g}")
        print(f"best_code = {best}")
    for code in codes:
        print(f"vref_tc_code{code}_ppm = {vref_tc[code]:.6g}")
    print(f"running = {0 if dead or unconfirmed else 1}")
    if dead:
        print(f"tempco_post: codes {dead} leave the running window; they print {DEAD_TC:g} ppm/C", file=sys.stderr)
    if unconfirmed:
        print(f"tempco_post: codes {unconfirmed} have a point off their curve by more than {tc.BEND_LIMIT:g} of "
              f"the mean, so the sample prints {DEAD_TC:g} ppm/C and best code {UNCONFIRMED_CODE}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
