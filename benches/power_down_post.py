#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import settle, wrdata

FAILED_NA = 1e6  # stands for a circuit that never ran, so its power-down proves nothing
RUN_WINDOW = 10e-6  # s before EN falls where the running circuit is checked
AVERAGE = 4e-6  # s at the end of each code's run that give its currents
RAIL = 0.01  # share of VDD within which a pin source counts as low or high
CODES = range(8)
PINS = {"vdd": "i(vdd)", "en": "i(ven)", "trim0": "i(vt0)", "trim1": "i(vt1)", "trim2": "i(vt2)", "iref": "i(vload)"}
BITS = ("t0x", "t1x", "t2x")
CLAMPS = {
    "ptat_master_clamp_na": "@n.xdut.xenable.xcpp.nsg13_lv_pmos[ids]",
    "ctat_master_clamp_na": "@n.xdut.xenable.xccp.nsg13_lv_pmos[ids]",
    "ptat_gate_clamp_na": "@n.xdut.xenable.xcpn.nsg13_lv_nmos[ids]",
    "ctat_gate_clamp_na": "@n.xdut.xenable.xccn.nsg13_lv_nmos[ids]",
}
COLUMNS = ("enx", "vref", *BITS, *PINS.values(), *CLAMPS.values())


def average(time, value, start, end):
    """Time-weighted mean of value from start to end, over the samples inside."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start:g} to {end:g} s")
    t, v = time[inside], value[inside]
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def code_windows(time, data, vdd, start):
    """(start, end) of the run of each trim code after start, read from the pin sources.

    A sample with any pin source off its rails belongs to an edge and to no code, so the large
    currents of a pin edge never enter a code's window.
    """
    levels = np.array([data[name] for name in BITS]) / vdd
    at_rails = np.all((np.abs(levels) < RAIL) | (np.abs(levels - 1) < RAIL), axis=0) & (time >= start)
    code = np.sum((levels > 0.5).astype(int) << np.arange(len(BITS))[:, None], axis=0)
    code[~at_rails] = -1
    changes = np.flatnonzero(np.diff(code)) + 1
    windows = {}
    for first, after in zip(np.concatenate(([0], changes)), np.concatenate((changes, [len(code)]))):
        held = int(code[first])
        if held < 0:
            continue
        if held in windows:
            raise ValueError(f"code {held} is held more than once after EN falls")
        windows[held] = (time[first], time[after - 1])
    missing = [code for code in CODES if code not in windows]
    if missing:
        raise ValueError(f"code {', '.join(map(str, missing))} never held after EN falls")
    return windows


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "power_down.dat"
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = wrdata.read(path, need=COLUMNS)
        time = data["time"]
        en_off = settle.crossing_time(time, data["enx"], vdd / 2, rising=False)
        windows = code_windows(time, data, vdd, en_off)
        vref_on = average(time, data["vref"], en_off - RUN_WINDOW, en_off)
        iref_on = average(time, data["i(vload)"], en_off - RUN_WINDOW, en_off)
    except ValueError as error:
        print(f"power_down_post: {error}", file=sys.stderr)
        return 1
    ran = 0.3 < vref_on < 0.7 and 0.3e-6 < iref_on < 3e-6

    # EVERY SOURCE AT EVERY CODE
    # Magnitudes add up, so a current that returns through another pin is counted twice, never lost.
    # The span before the averaged one shows whether the currents had settled.
    pins, totals, drift = {}, {}, 0.0
    for code, (start, end) in windows.items():
        if end - 2 * AVERAGE < start:
            print(f"power_down_post: code {code} is held for {(end - start) * 1e6:.3g} us, under "
                  f"{2 * AVERAGE * 1e6:.3g} us", file=sys.stderr)
            return 1
        pins[code] = {pin: abs(average(time, data[name], end - AVERAGE, end)) for pin, name in PINS.items()}
        totals[code] = sum(pins[code].values())
        earlier = sum(abs(average(time, data[name], end - 2 * AVERAGE, end - AVERAGE)) for name in PINS.values())
        drift = max(drift, abs(totals[code] - earlier))
    worst = max(CODES, key=lambda code: totals[code])
    end = windows[worst][1]

    for code in CODES:
        print(f"idd_code{code}_na = {totals[code] * 1e9:.6g}")
    print(f"idd_na = {totals[worst] * 1e9 if ran else FAILED_NA:.6g}")
    print(f"worst_code = {worst}")
    for pin, current in pins[worst].items():
        print(f"{pin}_na = {current * 1e9:.6g}")
    print(f"idd_drift_na = {drift * 1e9:.6g}")
    for figure, name in CLAMPS.items():
        print(f"{figure} = {average(time, data[name], end - AVERAGE, end) * 1e9:.6g}")
    print(f"vref_off_v = {data['vref'][-1]:.6g}")
    print(f"ran = {int(ran)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
