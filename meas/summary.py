#!/usr/bin/env python3
"""Prints the typical-corner characterisation from `signoff sim` output.

Reads the `power_up tt:` and `tempco tt:` lines (the plain 27 C runs) and prints
VREF, IREF, the best trim code and its TC, and which blocks were simulated as
extracted and which as schematics. A missing line or figure fails.
"""
import re
import sys
import tomllib

WANTED = {
    "power_up": ("vref_v", "iref_ua", "idd_ua", "started"),
    "tempco": ("best_code", "vref_tc_ppm", "iref_tc_ppm"),
}


def figures(text, bench, corner="tt"):
    """The figures of the one line `BENCH CORNER: k=v, k=v` (no temp= or other variant)."""
    head = f"{bench} {corner}:"
    lines = [l for l in text.splitlines() if l.startswith(head)]
    if len(lines) != 1:
        raise ValueError(f"expected one '{head}' line, found {len(lines)}")
    out = {}
    for item in lines[0][len(head):].split(","):
        key, sep, value = item.strip().partition("=")
        if not sep:
            raise ValueError(f"unparsed item '{item.strip()}' in '{head}' line")
        out[key.strip()] = value.strip()
    return out


def number(text):
    """A figure, or a range 'a..b' that signoff prints when a deck prints one name twice."""
    low, sep, high = text.partition("..")
    if not sep:
        return float(text)
    low, high = float(low), float(high)
    if abs(high - low) > 1e-4 * max(abs(low), abs(high)):
        raise ValueError(f"figure printed twice with different values: {text}")
    return low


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
    got = {}
    for bench, text in (("power_up", power_up_text), ("tempco", tempco_text)):
        figs = figures(text, bench)
        for key in WANTED[bench]:
            if key not in figs:
                raise ValueError(f"{bench}: no figure {key}")
            got[key] = number(figs[key])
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
