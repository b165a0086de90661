#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import loopgain, wrdata

TOP = Path("circuit/havenref.sp")
RUNNING_STATE = Path(__file__).resolve().parent / "running_state.inc"
LOOPS = {"ptat": "xota_ptat", "ctat": "xota_ctat"}
BREAK_PORT = 1  # cg, the NMOS stage gate: the only node that every path of the loop passes
VREF_RUNNING = (0.3, 0.7)  # V
IREF_RUNNING = (0.3e-6, 3e-6)  # A, out of the IREF pin


class Failure(Exception):
    pass


# NET REWRITE

def _element_tokens(lines, first):
    tokens = []
    index = first
    while True:
        for match in re.finditer(r"\S+", lines[index]):
            start, token = match.start(), match.group()
            if token.startswith(("$", ";")):
                break
            if index != first and start == len(lines[index]) - len(lines[index].lstrip()):
                start, token = start + 1, token[1:]
                if not token:
                    continue
            tokens.append((index, start, token))
        index += 1
        while index < len(lines) and (not lines[index].strip() or lines[index].lstrip().startswith("*")):
            index += 1
        if index == len(lines) or not lines[index].lstrip().startswith("+"):
            return tokens


def _instance_line(lines, instance):
    found = [k for k, line in enumerate(lines) if [word.lower() for word in line.split()[:1]] == [instance.lower()]]
    if not found:
        raise ValueError(f"no instance {instance}")
    if len(found) > 1:
        raise ValueError(f"instance {instance} appears {len(found)} times")
    return found[0]


def break_loop(text, instance, port_index, new_net):
    lines = text.split("\n")

    # A parameter may be written "w=1u" or "w = 1u"; the subcircuit name stands before the first.
    tokens = _element_tokens(lines, _instance_line(lines, instance))
    words = [token for _, _, token in tokens]
    end = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if end < len(words) and words[end].startswith("="):
        end -= 1
    nodes = tokens[1:end - 1]
    if not 0 <= port_index < len(nodes):
        raise ValueError(f"instance {instance} has {len(nodes)} nodes, none at index {port_index}")

    line, start, old_net = nodes[port_index]
    lines[line] = lines[line][:start] + new_net + lines[line][start + len(old_net):]
    return "\n".join(lines), old_net


def add_probe(text, instance, net, new_net):
    lines = text.split("\n")
    first = _instance_line(lines, instance)
    ends = next((k for k in range(first, len(lines)) if lines[k].strip().lower().startswith(".ends")), None)
    if ends is None:
        raise ValueError(f"no .ends after instance {instance}")
    probe = [f"vprobe {net} {new_net} dc 0 ac 1", f"iprobe 0 {net} dc 0 ac 0"]
    return "\n".join(lines[:ends] + probe + lines[ends:])


# DECK

def deck(loop, net, copy, header, netlist, running_state, vdd):
    probe = f"v(xdut.{net.lower()}) i(v.xdut.vprobe)"
    return f"""* {loop} loop gain of havenref by Tian's method
.include "{header}"
.include "{netlist}"
.include "{copy}"
.option method=gear reltol=1e-4
.param vdd={vdd}

vdd vdd 0 {vdd}
ren en vdd 10k
rtrim2 t2 vdd 10k
rtrim1 t1 0 10k
rtrim0 t0 0 10k
cvref vref 0 10p
viref iref 0 0.6
xdut vdd 0 en t0 t1 t2 vref iref havenref
.include "{running_state}"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let op_vref = v(vref)
let op_iref = i(viref)
print op_vref op_iref

ac dec 20 10 100meg
wrdata {loop}_voltage.dat {probe}

alter @v.xdut.vprobe[acmag]=0
alter @i.xdut.iprobe[acmag]=1
ac dec 20 10 100meg
wrdata {loop}_current.dat {probe}
.endc
.end
"""


def operating_point(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        raise Failure(f"ngspice printed no {name}")
    return float(match[1])


# LOOPS

def measure(loop, top, folder, header, netlist, running_state, vdd):
    instance = LOOPS[loop]
    new_net = f"{loop}_loop_break"
    text, net = break_loop(top, instance, BREAK_PORT, new_net)
    copy = folder / f"havenref_{loop}.sp"
    copy.write_text(add_probe(text, instance, net, new_net))
    path = folder / f"{loop}.sp"
    path.write_text(deck(loop, net, copy.resolve(), header, netlist, running_state, vdd))

    # Line-buffered, so that a note on stderr (gmin stepping in the AC operating point)
    # cannot land inside a printed figure.
    with open(folder / f"{loop}.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / f"{loop}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise Failure(f"ngspice failed on the {loop} loop, see {folder / (loop + '.log')}")

    vref = operating_point(log, "op_vref")
    iref = operating_point(log, "op_iref")
    if not (VREF_RUNNING[0] < vref < VREF_RUNNING[1] and IREF_RUNNING[0] < iref < IREF_RUNNING[1]):
        print(f"{loop}_pm_deg = 0")
        print("running = 0")
        return

    node, branch = f"v(xdut.{net.lower()})", "i(v.xdut.vprobe)"
    try:
        runs = [wrdata.read(folder / f"{loop}_{kind}.dat", need=(node, branch)) for kind in ("voltage", "current")]
    except ValueError as error:
        raise Failure(str(error)) from None
    freq = next(iter(runs[0].values()))
    T = loopgain.tian(runs[0][node], runs[0][branch], runs[1][node], runs[1][branch])
    dc_gain_db = 20 * np.log10(abs(T[0]))
    if T[0].real < 0:
        print(f"stability: {loop} loop gain is negative at {freq[0]:g} Hz, so that loop feeds back positively there",
              file=sys.stderr)

    # A loop without a unity crossing in the sweep has no margin to report, so it gets the failing 0.
    try:
        pm_deg, f_unity = loopgain.phase_margin(freq, T)
    except ValueError as error:
        print(f"stability: {loop} loop: {error}", file=sys.stderr)
        pm_deg, f_unity = 0.0, 0.0
    print(f"{loop}_pm_deg = {pm_deg:.6g}")
    print(f"{loop}_fu_khz = {f_unity / 1e3:.6g}")
    print(f"{loop}_dc_gain_db = {dc_gain_db:.6g}")


def main():
    # A stand-in top level comes with nodesets of its own nodes.
    top = Path(sys.argv[1]) if len(sys.argv) > 1 else TOP
    running_state = Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else RUNNING_STATE
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = os.environ["SIGNOFF_VDD"]
    try:
        text = top.read_text()
        for loop in LOOPS:
            measure(loop, text, folder, header, netlist, running_state, vdd)
    except (OSError, ValueError, Failure) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
