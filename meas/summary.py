#!/usr/bin/env python3
"""Prints the typical-corner characterisation from `signoff sim` output.

Reads the `power_up tt temp=27.0:` line and the eight `tempco tt only_code=K:` lines of
the one-code runs, and prints VREF, IREF, the best trim code and its TC, and which blocks
were simulated as extracted and which as schematics. A missing line or figure fails.
"""
import re
import sys
import tomllib

WANTED = {
    "power_up": ("vref_v", "iref_ua", "idd_ua", "started"),
    "tempco": ("best_code", "vref_tc_ppm", "iref_tc_ppm"),
}


def items(line, head):
    out = {}
    for item in line[len(head):].split(","):
        key, sep, value = item.strip().partition("=")
        if not sep:
            raise ValueError(f"unparsed item '{item.strip()}' in '{head}' line")
        out[key.strip()] = value.strip()
    return out


def figures(text, bench, corner="tt", variant=""):
    """The figures of the one line `BENCH CORNER[ VARIANT]: k=v, k=v`."""
    head = f"{bench} {corner}{' ' + variant if variant else ''}:"
    lines = [l for l in text.splitlines() if l.startswith(head)]
    if len(lines) != 1:
        raise ValueError(f"expected one '{head}' line, found {len(lines)}")
    return items(lines[0], head)


def code_runs(text, corner="tt"):
    """The figures of each one-code run `tempco CORNER only_code=K: ...`, by code, for codes 0 to 7."""
    runs = {}
    for line in text.splitlines():
        found = re.match(rf"tempco {corner} only_code=([^:\s]+):", line)
        if not found:
            continue
        code = float(found.group(1))
        if code != int(code) or int(code) in runs:
            raise ValueError(f"code {found.group(1)} is not a code or is run twice")
        runs[int(code)] = items(line, found.group(0))
    if sorted(runs) != list(range(8)):
        raise ValueError(f"one-code tempco runs of codes {sorted(runs)}, not 0 to 7")
    return runs


def number(text):
    """A figure, or a range 'a..b' that signoff prints when a deck prints one name twice."""
    low, sep, high = text.partition("..")
    if not sep:
        return float(text)
    low, high = float(low), float(high)
    if abs(high - low) > 1e-4 * max(abs(low), abs(high)):
        raise ValueError(f"figure printed twice with different values: {text}")
    return low


def best_run(runs):
    """The figures of the code with the lowest VREF TC, the lower code on a tie."""
    got = {}
    for code, figs in runs.items():
        for key in WANTED["tempco"]:
            if key not in figs:
                raise ValueError(f"tempco code {code}: no figure {key}")
        got[code] = {key: number(figs[key]) for key in WANTED["tempco"]}
        if got[code]["best_code"] != code:
            raise ValueError(f"the run of code {code} names code {got[code]['best_code']:g}")
    return got[min(sorted(got), key=lambda code: got[code]["vref_tc_ppm"])]


def schematic_blocks(text):
    """The blocks that the closing line of `signoff sim` names as schematics."""
    lines = [l for l in text.splitlines() if l.startswith("Not a sign-off.")]
    if len(lines) != 1:
        raise ValueError(f"expected one 'Not a sign-off.' line, found {len(lines)}")
    found = re.search(r"Schematic of ([^;]+);", lines[0])
    if not found:
        return set()
    return {name.strip() for name in found.group(1).split(",")}


def blocks(cells, power_up_text, tempco_text):
    """(extracted, schematic) block names, once both runs name the same schematics."""
    schematic = schematic_blocks(power_up_text)
    if schematic_blocks(tempco_text) != schematic:
        raise ValueError("power_up and tempco ran different schematic blocks")
    unknown = schematic - set(cells)
    if unknown:
        raise ValueError(f"schematic blocks {sorted(unknown)} are not cells of the configuration")
    return [c for c in cells if c not in schematic], [c for c in cells if c in schematic]


def summary(power_up_text, tempco_text):
    figs = figures(power_up_text, "power_up", variant="temp=27.0")
    got = {}
    for key in WANTED["power_up"]:
        if key not in figs:
            raise ValueError(f"power_up: no figure {key}")
        got[key] = number(figs[key])
    got.update(best_run(code_runs(tempco_text)))
    return got


def main(argv):
    if len(argv) != 4:
        print("usage: summary.py CONFIG POWER_UP_OUTPUT TEMPCO_OUTPUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1], "rb") as config:
            cells = tomllib.load(config)["library"]["cells"]
        with open(argv[2]) as a, open(argv[3]) as b:
            power_up_text, tempco_text = a.read(), b.read()
        got = summary(power_up_text, tempco_text)
        extracted, schematic = blocks(cells, power_up_text, tempco_text)
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print("havenref at tt, 27 C, 1.2 V, nominal (no mismatch)")
    print(f"  extracted   {', '.join(extracted) or 'none'}")
    print(f"  schematic   {', '.join(schematic) or 'none'}")
    print(f"  VREF        {got['vref_v']:.5f} V")
    print(f"  IREF        {got['iref_ua']:.4f} uA")
    print(f"  IDD         {got['idd_ua']:.3f} uA")
    print(f"  started     {int(got['started'])}")
    print(f"  best code   {int(got['best_code'])}")
    print(f"  VREF TC     {got['vref_tc_ppm']:.1f} ppm/C (box, -20 to 100 C)")
    print(f"  IREF TC     {got['iref_tc_ppm']:.1f} ppm/C at that code")
    return 0 if got["started"] == 1 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
