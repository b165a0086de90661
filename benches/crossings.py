#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

CONFIG = Path("signoff/havenref.toml")
OUT = Path("build/crossings")
BENCHES = ["power_up", "power_down", "stability", "line_reg", "psr", "wakeup", "power_on_ramps", "tempco", "scct_bias",
           "en_level"]

# name, process, vdd, temp, passives (None keeps the kit's typical resistors and capacitors)
CROSSINGS = [
    ("slow_cold", "ss", 1.0, -20, "wcs"),
    ("ff_bcs_hot_1v0", "ff", 1.0, 100, "bcs"),
    ("ff_bcs_cold", "ff", 1.32, -20, "bcs"),
    ("ss_bcs_cold", "ss", 1.0, -20, "bcs"),
    ("ss_bcs_hot_1v0", "ss", 1.0, 100, "bcs"),
    ("ff_wcs_cold", "ff", 1.32, -20, "wcs"),
    ("ff_wcs_hot", "ff", 1.32, 100, "wcs"),
    ("ff_wcs_hot_1v0", "ff", 1.0, 100, "wcs"),
    ("fs_wcs_cold", "fs", 1.32, -20, "wcs"),
    ("sf_cold", "sf", 1.0, -20, None),
    ("sf_hot", "sf", 1.32, 100, None),
    ("fs_cold", "fs", 1.0, -20, None),
    ("fs_hot", "fs", 1.32, 100, None),
]


def corner_table(name, process, vdd, temp, passives):
    lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if passives:
        lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    text = CONFIG.read_text()
    extra = [corner for corner in CROSSINGS if corner[0] not in ("tt", "slow_cold", "fast_hot")]
    copy = OUT / "havenref.toml"
    copy.write_text(text + "".join(corner_table(*corner) for corner in extra))

    summary = []
    failed = 0
    for name, *_ in CROSSINGS:
        log = OUT / f"{name}.txt"
        done = subprocess.run(["signoff", "sim", str(copy), *BENCHES, "--corner", name, "--samples", "0",
                               "--out", str(OUT / name)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write_text(done.stdout)
        rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
        # signoff sim exits 1 when a row misses, which a crossing is run to show.
        if done.returncode not in (0, 1) or not rows:
            failed += 1
            rows.append(f"signoff sim exited {done.returncode} with {len(rows)} rows, see {log}")
        summary += [f"{name}: {row}" for row in rows]
        print(f"{name}: exit {done.returncode}, {len(rows)} rows", flush=True)
    (OUT / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"crossings: {len(CROSSINGS)} corners, {len(BENCHES)} benches, {failed} corners without rows; "
          f"rows in {OUT / 'summary.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
