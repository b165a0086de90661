#!/usr/bin/env python3
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import tc, trim, wrdata  # noqa: E402
from model import fit  # noqa: E402
from model.params import BITS, HINGE_SHIFTS, SHIFTS, Hinges, Leg, Parameters, sigma  # noqa: E402
from model.reference import CODES, Reference, draw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = Path("circuit/havenref.sp")
TEMPCO = Path("benches/tempco.sp")
TOP_INCLUDE = "$ROOT/circuit/havenref.sp"

# SWEEPS
TEMPS = np.arange(100, -25, -5, dtype=float)  # C, in the order of the whole-circuit sweep
# A nested sweep that jumped from the top current of one temperature to the bottom current of
# the next once put the first point near 0.2 uA and -10 C 70 to 80 mV low, a DC-solver artefact
# (the circuit has one equilibrium there). The masters are swept downwards, so each
# temperature starts from the solution at its top current.
MASTER = (0.75e-6, 0.25e-6, -0.05e-6)  # A, both masters
REFERENCE = 0.5e-6  # A, PTAT master while the CTAT master is swept
HOLDS = {  # V, each held leg node at two levels that bracket its operating range
    "ptat_r": (0.10, 0.30),
    "ctat_r": (0.12, 0.45),
    "ptat_tail": (0.30, 0.80),
    "ctat_tail": (0.30, 0.80),
    "vref": (0.34, 0.62),
    "iref": (0.55, 0.65),
}
DRIVE = (0.05, 0.75, 0.025)  # V, resistor tops
OTA_SWEEP = (-0.012, 0.012, 0.0004)  # V, inverting input against the other
IREF_LOAD = 0.6  # V
HINGES = ("hinge1", "hinge2", "hinge3")  # diode nodes of the curvature hinges inside scct_core
RATIO = (1.2, 0.8, -0.01)  # CTAT master over its operating point, in the hinge sweep
# A held hinge node is tied to VDD through this conductance. The sink current then leaves a
# few microvolts across the hinge diode, which keeps it and its copies off.
HINGE_HOLD = 1e-2  # S
# A relative tolerance below 1e-4 sent the PSP devices into gmin and source stepping at most
# points and left some on a wrong solution, so the absolute tolerances are tightened instead.
# With the default gmin of 1e-12 S, points of the nested sweeps near -10 C at slow_cold landed
# up to 22 mV off the same point of a run that differs only in trim code or held drains, so
# gmin is 1e-15 S.
BLOCK_OPTIONS = "method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15"

# MISMATCH
SAMPLES = 24
OTA_SEED_OFFSET = 1000
MISMATCH_TEMPS = (-20.0, 100.0)
WALK = np.arange(100, -40, -20, dtype=float)  # C, down to the lower mismatch temperature
# While the PTAT legs are measured alone, the CTAT master keeps this share of its current,
# because a master at zero current left its gate floating and some samples did not converge.
# It adds about 0.2 % to the PTAT legs of the sample and of the baseline alike, so it cancels
# in the deviations.
TRICKLE = 0.002
MODEL_SAMPLES = 1000
MODEL_SEED = 1
MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

# FIGURES
NOMINAL_CODE = 4
TRIM_TEMP = 27.0  # C, where the trim step error is taken
TC_LIMIT = 150  # ppm/C, VREF TC at the best code in the specification
VREF_RUNNING = (0.3, 0.7)  # V
IREF_RUNNING = (0.3, 3.0)  # uA


class Failure(Exception):
    pass


def grid(start, stop, step):
    return start + step * np.arange(round((stop - start) / step) + 1)


# PORTS

def subckt_ports(text, cell):
    lines = text.split("\n")
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise Failure(f"the netlist has no subcircuit {cell}")


def check_hinges(text):
    """Every hinge node must be a net of scct_core, since a held node that the netlist lacks
    would be a new, unconnected node and hold nothing."""
    body = re.search(r"(?ims)^\.subckt\s+scct_core\b(.*?)^\.ends", text)
    nets = set(body.group(1).lower().split()) if body else set()
    missing = [node for node in HINGES if node not in nets]
    if missing:
        raise Failure(f"scct_core has no hinge node {', '.join(missing)}")


def instance(name, cell, ports, nets):
    unknown = [port for port in ports[cell] if port.lower() not in nets]
    if unknown:
        raise Failure(f"{cell} has ports {', '.join(unknown)} that the model bench does not connect")
    return f"{name} {' '.join(nets[port.lower()] for port in ports[cell])} {cell}"


# DECKS

def head(title, header, netlist, options=None):
    return f"""{title}
.include "{header}"
.include "{netlist}"
.option {options or BLOCK_OPTIONS}
"""


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def temperature(temps, values):
    """A stimulus that follows the model's operating point through a temperature sweep."""
    pairs = ", ".join(f"{t:g}, {v:.9g}" for t, v in sorted(zip(temps, values)))
    return f"pwl(temper, {pairs})"


def sweep_line(source, values, temps):
    start, stop, step = values
    return f"dc {source} {start:.6g} {stop:.6g} {step:.6g} temp {temps[0]:g} {temps[-1]:g} {temps[1] - temps[0]:g}"


def trim_elements(ports):
    lines = [f"rtrim{bit} trim{bit}x trim{bit} 10k" for bit in BITS]
    nets = {"vdd": "vdd", "vss": "0", "ts0": "ts0", "ts1": "ts1", "ts2": "ts2"}
    nets.update({f"trim{bit}": f"trim{bit}" for bit in BITS})
    lines.append(instance("xtrim", "trim", ports, nets))
    return lines


CORE_NETS = {name: name for name in ("vdd", "ptat_mg", "ctat_mg", "ptat_v", "ctat_v", "ptat_r", "ctat_r",
                                     "ptat_tail", "ctat_tail", "vref", "iref", "ts0", "ts1", "ts2")}
CORE_NETS["vss"] = "0"

VECTORS = """let v_ptat = v(ptat_v)
let v_ctat = v(ctat_v)
let i_vref = i(vvref)
let i_iref = i(viref)
let i_ctat_r = i(vctat_r)"""
PTAT_VECTORS = VECTORS + """
let v_gate = v(ptat_mg)
let i_r = i(vptat_r)
let i_tail = i(vptat_tail)
let v_ts0 = v(ts0)
let v_ts1 = v(ts1)
let v_ts2 = v(ts2)
let v_vdd = v(vdd)"""
PTAT_NAMES = "v_ptat v_ctat v_gate i_r i_tail i_vref i_iref v_ts0 v_ts1 v_ts2 v_vdd"
CTAT_VECTORS = """let v_gate = v(ctat_mg)
let i_r = i(vctat_r)
let i_tail = i(vctat_tail)
let i_vref = i(vvref)
let i_iref = i(viref)"""
CTAT_NAMES = "v_gate i_r i_tail i_vref i_iref"


def core_deck(ports, header, netlist, vdd, loop):
    """scct_core with trim, one master swept against temperature at each trim code and drain level.

    For the PTAT sweep the CTAT master gate is tied to VDD, so that no gate floats. For the
    CTAT sweep the PTAT master runs at REFERENCE, since the NMOS SCCT stalls the solver
    without current, and its share is taken away in the fit. The hinge nodes are held at VDD,
    because with the CTAT master off every hinge would pass its whole sink current into VREF
    and IREF.
    """
    lines = [f"vdd vdd 0 {vdd}", "iptat ptat_mg 0 0"]
    lines += ["vctat_off ctat_mg vdd 0"] if loop == "ptat" else ["ictat ctat_mg 0 0"]
    lines += [f"vtrim{bit} trim{bit}x 0 0" for bit in BITS] + trim_elements(ports)
    lines += [f"v{node} {node} 0 {low}" for node, (low, _) in HOLDS.items()]
    lines.append(instance("xcore", "scct_core", ports, CORE_NETS))
    lines += [f"v{node} xcore.{node} vdd 0" for node in HINGES]

    body = []
    for hold in (0, 1):
        body += [f"alter v{node} dc = {pair[hold]:.6g}" for node, pair in HOLDS.items()]
        if loop == "ptat":
            for code in (0, 1, 2, 4):
                body += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in BITS]
                body += [sweep_line("iptat", MASTER, TEMPS), PTAT_VECTORS,
                         f"wrdata ptat_code{code}_hold{hold}.dat {PTAT_NAMES}"]
        else:
            body += [f"alter iptat dc = {REFERENCE:.6g}", sweep_line("ictat", MASTER, TEMPS), CTAT_VECTORS,
                     f"wrdata ctat_hold{hold}.dat {CTAT_NAMES}"]
    return (head(f"havenref model: scct_core with trim against {loop.upper()} master current and temperature",
                 header, netlist)
            + "\n".join(lines) + "\n\n" + CONTROL.format(body="\n".join(body)))


def hinge_hold(control):
    """Elements that hold every hinge node at VDD while node control is at 1 V, and leave it free at 0 V."""
    return [f"b{node} xcore.{node} vdd i = {HINGE_HOLD:g} * v({control}) * (v(xcore.{node}) - v(vdd))"
            for node in HINGES]


HINGE_NAMES = "i_vref i_iref"


def hinge_deck(ports, header, netlist, vdd, temps, point):
    """scct_core with trim at the model's operating point, with the hinges free and held.

    Both masters and the resistor legs follow the operating point through the temperature
    sweep, and the CTAT master is swept about its own over RATIO. VREF and IREF sit at both
    of their held levels.
    """
    def follow(values):
        return temperature(temps, values)

    lines = [f"vdd vdd 0 {vdd}", "vratio ratio 0 1", "vhinges held 0 0"]
    lines += [f"vtrim{bit} trim{bit}x 0 0" for bit in BITS] + trim_elements(ports)
    lines += [f"bptat ptat_mg 0 i = {follow(point['ptat_master'])}",
              f"bctat ctat_mg 0 i = v(ratio) * {follow(point['ctat_master'])}"]
    for node in ("ptat_r", "ctat_r"):
        lines += [f"v{node} {node} {node}_held 0", f"b{node} {node}_held 0 v = {follow(point[node])}"]
    for node in ("ptat_tail", "ctat_tail"):
        lines.append(f"v{node} {node} 0 {0.5 * sum(HOLDS[node]):.6g}")
    lines += [f"v{node} {node} 0 {HOLDS[node][0]}" for node in ("vref", "iref")]
    lines.append(instance("xcore", "scct_core", ports, CORE_NETS))
    lines += hinge_hold("held")

    body = []
    for hold in (0, 1):
        body += [f"alter v{node} dc = {HOLDS[node][hold]:.6g}" for node in ("vref", "iref")]
        for state, held in (("free", 0), ("held", 1)):
            body += [f"alter vhinges dc = {held}", sweep_line("vratio", RATIO, TEMPS),
                     "let i_vref = i(vvref)", "let i_iref = i(viref)",
                     f"wrdata hinge_hold{hold}_{state}.dat {HINGE_NAMES}"]
    return (head("havenref model: scct_core hinges against the CTAT master about the operating point",
                 header, netlist)
            + "\n".join(lines) + "\n\n" + CONTROL.format(body="\n".join(body)))


def res_deck(ports, header, netlist):
    lines = ["vtop top 0 0.3"] + [f"vr{n} top r{n} 0" for n in (1, 2, 3)]
    lines.append(instance("xres", "res_bank", ports, {"ptat_r": "r1", "ctat_r": "r3", "vref": "r2", "vss": "0"}))
    body = [sweep_line("vtop", DRIVE, TEMPS), "let i_r1 = i(vr1)", "let i_r2 = i(vr2)", "let i_r3 = i(vr3)",
            "wrdata res.dat i_r1 i_r2 i_r3"]
    return (head("havenref model: res_bank against drive voltage and temperature", header, netlist)
            + "\n".join(lines) + "\n\n" + CONTROL.format(body="\n".join(body)))


def ota_deck(ports, header, netlist, vdd, temps, stimuli, sweep_temps):
    """Both OTAs, with the enable and start-up blocks that hang on their nodes.

    The master gate, the non-inverting input and the tail current follow the model's operating
    point through the temperature sweep, and the inverting input is swept about the other.
    """
    lines = [f"vdd vdd 0 {vdd}", "ren vdd en 10k", "vsweep sweep 0 0"]
    enable = {"vdd": "vdd", "vss": "0", "en": "en", "en_on": "en_on", "en_off": "en_off"}
    enable.update({f"{loop}_{node}": f"{loop}_{node}" for loop in ("ptat", "ctat") for node in ("o1", "cg", "mg")})
    lines.append(instance("xenable", "enable", ports, enable))
    start = {"vdd": "vdd", "vss": "0", "en_on": "en_on", "en_off": "en_off"}
    start.update({f"{loop}_{node}": f"{loop}_{node}" for loop in ("ptat", "ctat") for node in ("mg", "cg")})
    lines.append(instance("xstart", "startup", ports, start))
    for loop in ("ptat", "ctat"):
        def follow(key):
            return temperature(temps, [stimulus[loop][key] for stimulus in stimuli])

        nets = {"mg": f"{loop}_mg", "cg": f"{loop}_cg", "o1": f"{loop}_o1", "inp": f"{loop}_v",
                "inm": f"{loop}_r", "tail": f"{loop}_tail", "en_on": "en_on", "vss": "0"}
        lines.append(instance(f"xota_{loop}", "ota", ports, nets))
        lines += [
            f"v{loop}_mg {loop}_mg {loop}_gate 0",
            f"b{loop}_gate {loop}_gate 0 v = {follow('gate')}",
            f"b{loop}_v {loop}_v 0 v = {follow('v')}",
            f"b{loop}_in {loop}_r sweep v = {follow('v')}",
            f"b{loop}_tail vdd {loop}_tail i = {follow('tail')}",
        ]
    lines.append(f".nodeset v(en_on)={vdd} v(en_off)=0 v(xstart.bias)=0.3")
    body = [sweep_line("vsweep", OTA_SWEEP, sweep_temps), "let stage_ptat = -i(vptat_mg)",
            "let stage_ctat = -i(vctat_mg)", "let v_ptat_tail = v(ptat_tail)", "let v_ctat_tail = v(ctat_tail)",
            "wrdata ota.dat stage_ptat stage_ctat v_ptat_tail v_ctat_tail"]
    return (head("havenref model: both OTAs against the inverting input", header, netlist)
            + "\n".join(lines) + "\n\n" + CONTROL.format(body="\n".join(body)))


# Steps of a mismatch sample: the PTAT master alone at codes 0, 1, 2 and 4, then both masters at
# code 0, with the hinge nodes held at VDD, and last both masters with the hinges free.
STEPS = {"ptat_code0": 0, "ptat_code1": 1, "ptat_code2": 2, "ptat_code4": 4, "both": 0, "hinges": 0}


def mismatch_deck(ports, header, netlist, vdd, ends):
    """scct_core with trim and res_bank at the model's operating point at the two mismatch temperatures.

    A step index sets the trim code, the CTAT master and the hinge hold, and every other
    source follows the operating point through temperature. Each step walks down from 100 C,
    because a fresh operating point at -20 C failed for some samples.
    """
    temps = [end["temp"] for end in ends]

    def follow(values):
        return temperature(temps, values)

    lines = [f"vdd vdd 0 {vdd}", "vstep step 0 0"]
    for bit in BITS:
        step = [s for s, code in enumerate(STEPS.values()) if code >> bit & 1][0]
        lines.append(f"btrim{bit} trim{bit}x 0 v = {vdd} * u(0.5 - abs(v(step) - {step}))")
    lines += trim_elements(ports)
    both = list(STEPS).index("both")
    free = list(STEPS).index("hinges")
    lines += [
        f"bptat ptat_mg 0 i = {follow([end['ptat_master'] for end in ends])}",
        f"bctat ctat_mg 0 i = {follow([end['ctat_master'] for end in ends])}"
        f" * ({TRICKLE} + {1 - TRICKLE} * u(v(step) - {both - 0.5}))",
    ]
    for node in HOLDS:
        lines += [f"v{node} {node} {node}_held 0", f"b{node} {node}_held 0 v = {follow([end['holds'][node] for end in ends])}"]
    lines.append(instance("xcore", "scct_core", ports, CORE_NETS))
    lines += [f"bhinges held 0 v = u({free - 0.5} - v(step))"] + hinge_hold("held")
    for n in (1, 2, 3):
        lines += [f"vr{n} top{n} r{n} 0", f"btop{n} top{n} 0 v = {follow([end['top'][n] for end in ends])}"]
    lines.append(instance("xres", "res_bank", ports, {"ptat_r": "r1", "ctat_r": "r3", "vref": "r2", "vss": "0"}))

    body = [f"dc temp {WALK[0]:g} {WALK[-1]:g} {WALK[1] - WALK[0]:g} vstep 0 {len(STEPS) - 1} 1",
            PTAT_VECTORS, "let i_r1 = i(vr1)", "let i_r2 = i(vr2)", "let i_r3 = i(vr3)",
            f"wrdata blocks.dat {PTAT_NAMES} i_ctat_r i_r1 i_r2 i_r3"]
    return (head("havenref model: one mismatch sample of scct_core, trim and res_bank", header, netlist)
            + "\n".join(lines) + "\n\n" + CONTROL.format(body="\n".join(body)))


def whole_deck(header, netlist, top):
    """The deck of the tempco bench with the corner's models and cells, so that the model
    meets the very sweep that row vref_tc judges."""
    title, body = TEMPCO.read_text().split("\n", 1)
    if TOP_INCLUDE not in body:
        raise Failure(f"{TEMPCO} no longer includes {TOP_INCLUDE}")
    body = body.replace(TOP_INCLUDE, f'"{top}"')
    body = re.sub(r"\$ROOT/(\S+)", lambda match: f'"{ROOT / match[1]}"', body)
    return f'{title}, against the model\n.include "{header}"\n.include "{netlist}"\n{body}'


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and another seed, as a sampled run has it."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_SECTIONS:
            section = f"{words[2]}_mismatch"
            library = Path(words[1]).read_text(errors="replace")
            if not re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$", library):
                raise Failure(f"{words[1]} has no section {section}")
            line = f".lib {words[1]} {section}"
        elif words[:1] == [".option"] and any(word.startswith("seed=") for word in words):
            line = " ".join(f"seed={seed}" if word.startswith("seed=") else word for word in words)
        lines.append(line)
    if sum(".option seed=" in line for line in lines) != 1:
        raise Failure("the header sets no seed")
    return "\n".join(lines)


# RUNS

class Bench:
    def __init__(self, corner, folder, header, netlist, vdd):
        self.corner = corner
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd

    def run(self, name, deck, folder=None):
        folder = folder or self.folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / f"{name}.log").read_text(errors="replace")
        if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted", text):
            raise Failure(f"ngspice failed on {name}, see {folder / (name + '.log')}")

    def read(self, name, folder=None):
        try:
            return wrdata.read((folder or self.folder) / name)
        except ValueError as error:
            raise Failure(str(error)) from None


# CHARACTERISATION

def characterise(bench, ports):
    master = grid(*MASTER)
    holds = {node: np.array(pair) for node, pair in HOLDS.items()}

    for loop in ("ptat", "ctat"):
        bench.run(f"core_{loop}", core_deck(ports, bench.header, bench.netlist, bench.vdd, loop))
    ptat_runs = {(code, hold): bench.read(f"ptat_code{code}_hold{hold}.dat") for code in (0, 1, 2, 4) for hold in (0, 1)}
    ctat_runs = {hold: bench.read(f"ctat_hold{hold}.dat") for hold in (0, 1)}
    ptat, ctat, v_ptat, v_ctat, switch_drop = fit.core(ptat_runs, ctat_runs, TEMPS, master, master, holds, REFERENCE)

    bench.run("res", res_deck(ports, bench.header, bench.netlist))
    drive = grid(*DRIVE)
    resistors = fit.resistors(bench.read("res.dat"), TEMPS, drive)

    temp = np.sort(TEMPS)
    no_error = {loop: np.zeros(len(temp)) for loop in ("ptat", "ctat")}
    params = Parameters(bench.corner, temp, ptat, ctat, v_ptat, v_ctat, no_error, drive, resistors, IREF_LOAD,
                        switch_drop, no_hinges(temp, master))

    # LOOP ERRORS
    # The OTAs see the operating point of the model without loop errors. The errors move it by
    # well under a percent, which changes the errors themselves by a few microvolts.
    point = Reference(params).solve((NOMINAL_CODE,))
    stimuli = [ota_stimulus(params, point, k) for k in range(len(temp))]
    bench.run("ota", ota_deck(ports, bench.header, bench.netlist, bench.vdd, temp, stimuli, TEMPS))
    error = loop_errors(bench.read("ota.dat"), TEMPS, stimuli, bench.folder)
    params = Parameters(bench.corner, temp, ptat, ctat, v_ptat, v_ctat, error, drive, resistors, IREF_LOAD,
                        switch_drop, no_hinges(temp, master))

    # HINGES
    point = {name: values[0] for name, values in Reference(params).solve((NOMINAL_CODE,)).items()}
    bench.run("hinges", hinge_deck(ports, bench.header, bench.netlist, bench.vdd, temp, point))
    runs = {(hold, state == "free"): bench.read(f"hinge_hold{hold}_{state}.dat")
            for hold in (0, 1) for state in ("free", "held")}
    hinges = fit.hinges(runs, TEMPS, grid(*RATIO), holds, point["ptat_master"], point["ctat_master"])
    return Parameters(bench.corner, temp, ptat, ctat, v_ptat, v_ctat, error, drive, resistors, IREF_LOAD,
                      switch_drop, hinges)


def no_hinges(temp, master):
    """A hinge table without current, for the operating point of the loops, which the hinges do not load."""
    middle = np.full(len(temp), master.mean())
    current = np.zeros((2, len(temp), 3))
    outputs = {output: Leg(HOLDS[output], current) for output in ("vref", "iref")}
    return Hinges(middle, middle, np.array([1e-3, 1.0, 1e3]), outputs)


def loop_errors(data, sweep_temps, stimuli, folder):
    """Input error of each loop at each temperature, from the OTA sweep, in rising temperature."""
    sweep = grid(*OTA_SWEEP)
    error = {}
    for loop in ("ptat", "ctat"):
        try:
            stage = fit.nested(data, f"stage_{loop}", sweep, sweep_temps)
            tail = fit.nested(data, f"v_{loop}_tail", sweep, sweep_temps)
        except ValueError as problem:
            raise Failure(f"{folder}: {problem}") from None
        error[loop] = np.empty(len(stimuli))
        for k, stimulus in enumerate(stimuli):
            try:
                error[loop][k] = fit.loop_error(sweep, stage[k], stimulus[loop]["master"])
            except ValueError as problem:
                raise Failure(f"{folder}: {loop} loop error, point {k}: {problem}") from None
            # The tail leg is taken at the middle of its held range. Its drain term moves the
            # loop error by a few microvolts, but only while the tail stays inside that range.
            low, high = HOLDS[f"{loop}_tail"]
            at = np.interp(error[loop][k], sweep, tail[k])
            if not low <= at <= high:
                raise Failure(f"{folder}: the {loop} OTA tail sits at {at:.3f} V, outside its held {low} to {high} V")
    return error


def ota_stimulus(params, point, k):
    model = Reference(params)
    stimulus = {}
    for loop in ("ptat", "ctat"):
        master = point[f"{loop}_master"][:, k]
        table = params.loops[loop]
        low, high = HOLDS[f"{loop}_tail"]
        stimulus[loop] = {
            "master": float(master[0]),
            "gate": float(np.interp(np.log(master), np.log(table.master), table.gate[k])[0]),
            "v": float(point[f"{loop}_r"][0, k] - params.error[loop][k]),
            "tail": float(model.leg(loop, "tail", k, master, np.array([0.5 * (low + high)]))[0]),
        }
    return stimulus


def mismatch(bench, ports, params):
    point = Reference(params).solve((NOMINAL_CODE,))
    ends = []
    for temp in MISMATCH_TEMPS:
        k = int(np.flatnonzero(params.temp == temp)[0])
        vref = float(point["vref"][0, 0, k])
        holds = {node: 0.5 * (low + high) for node, (low, high) in HOLDS.items()}
        holds.update({"ptat_r": point["ptat_r"][0, k], "ctat_r": point["ctat_r"][0, k], "vref": vref,
                      "iref": IREF_LOAD})
        ends.append({
            "temp": temp, "holds": holds,
            "top": {1: point["ptat_r"][0, k], 2: vref, 3: point["ctat_r"][0, k]},
            "ota": ota_stimulus(params, point, k),
            "ptat_master": point["ptat_master"][0, k], "ctat_master": point["ctat_master"][0, k],
        })

    header = Path(bench.header).read_text()
    sweep_temps = MISMATCH_TEMPS[::-1]
    records = []
    for seed in range(SAMPLES + 1):
        folder = bench.folder / "mismatch" / f"sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        if seed == 0:
            sample_header = ota_header = bench.header
        else:
            sample_header = folder / "header.spice"
            sample_header.write_text(mismatch_header(header, seed))
            # The OTA deck draws from a seed of its own. With the same seed its first devices
            # took the same numbers as the first devices of the core deck.
            ota_header = folder / "ota_header.spice"
            ota_header.write_text(mismatch_header(header, seed + OTA_SEED_OFFSET))
        bench.run("blocks", mismatch_deck(ports, sample_header, bench.netlist, bench.vdd, ends), folder)
        bench.run("ota", ota_deck(ports, ota_header, bench.netlist, bench.vdd, MISMATCH_TEMPS,
                                  [end["ota"] for end in ends], sweep_temps), folder)
        records.append(mismatch_records(bench, folder, ends, sweep_temps))

    deviations = np.stack([fit.deviation(records[0], records[s]) for s in range(1, SAMPLES + 1)])
    return Parameters(params.corner, params.temp, params.loops["ptat"], params.loops["ctat"], params.v_ptat,
                      params.v_ctat, params.error, params.drive, params.resistors, params.iref_load,
                      params.switch_drop, params.hinges, np.array(MISMATCH_TEMPS), deviations)


def mismatch_records(bench, folder, ends, sweep_temps):
    """One record per mismatch temperature, in rising temperature."""
    blocks = bench.read("blocks.dat", folder)
    steps = np.arange(len(STEPS), dtype=float)
    ends_at = [int(np.flatnonzero(np.sort(WALK) == end["temp"])[0]) for end in ends]
    try:
        table = {name: fit.nested(blocks, name, WALK, steps)[:, ends_at] for name in list(blocks)[1:]}
    except ValueError as problem:
        raise Failure(f"{folder}: {problem}") from None
    error = loop_errors(bench.read("ota.dat", folder), sweep_temps, [end["ota"] for end in ends], folder)

    records = []
    for t, end in enumerate(ends):
        record = {step: {name: float(values[s, t]) for name, values in table.items()} for s, step in enumerate(STEPS)}
        for n in (1, 2, 3):
            record[f"r{n}"] = end["top"][n] / record["both"][f"i_r{n}"]
        record["ptat_master"] = end["ptat_master"]
        record["e_ptat"], record["e_ctat"] = error["ptat"][t], error["ctat"][t]
        records.append(record)
    return records


# TRANSISTORS

def transistors(bench):
    bench.run("whole", whole_deck(bench.header, bench.netlist, TOP.resolve()))
    order = np.argsort(TEMPS)
    vref, iref = [], []
    for code in CODES:
        data = bench.read(f"tempco_code{code}.dat")
        temp = next(iter(data.values()))
        if len(temp) != len(TEMPS) or not np.allclose(temp, TEMPS):
            raise Failure(f"the whole-circuit sweep of code {code} stopped early or left the model's grid")
        if not (tc.inside(data["vref"], *VREF_RUNNING) and tc.inside(data["iref"], *IREF_RUNNING)):
            raise Failure(f"the whole circuit does not run at code {code}")
        if max(tc.bend(temp, data["vref"]), tc.bend(temp, data["iref"])) > tc.BEND_LIMIT:
            raise Failure(f"the whole-circuit sweep of code {code} has a point off its curve")
        vref.append(data["vref"][order])
        iref.append(data["iref"][order] * 1e-6)  # the tempco bench writes IREF in uA
    return np.array(vref), np.array(iref)


# FIGURES

def tc_by_code(temp, vref):
    return {code: tc.box_tc_ppm(temp, vref[c]) for c, code in enumerate(CODES)}


def agreement(temp, model, transistors):
    """Best code of the transistors, and the largest model error there and over every code, in V."""
    model, transistors = np.asarray(model), np.asarray(transistors)
    if model.shape != transistors.shape or model.shape != (len(CODES), len(temp)):
        raise ValueError("model and transistor curves differ in shape")
    best = tc.best_code(tc_by_code(temp, transistors))
    c = CODES.index(best)
    return best, float(np.abs(model[c] - transistors[c]).max()), float(np.abs(model - transistors).max())


def trimmed(temp, samples):
    """Best code and its TC for each sample, from VREF of shape (samples, codes, temps)."""
    best, tc_ppm = [], []
    for vref in samples:
        by_code = tc_by_code(temp, vref)
        code = tc.best_code(by_code)
        best.append(code)
        tc_ppm.append(by_code[code])
    return np.array(best), np.array(tc_ppm)


def spread(temp, samples, at):
    """3 sigma over mean of VREF at the nominal code and temperature at, in percent, and those VREF values."""
    curves = np.asarray(samples)[:, CODES.index(NOMINAL_CODE)]
    if not temp[0] <= at <= temp[-1]:
        raise ValueError(f"{at:g} C is outside the sweep")
    vref = np.array([np.interp(at, temp, curve) for curve in curves])
    return 3 * vref.std() / vref.mean() * 100, vref


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    try:
        bench = Bench(os.environ["SIGNOFF_CORNER"], folder, header, netlist, float(os.environ["SIGNOFF_VDD"]))
        text = netlist.read_text()
        ports = {cell: subckt_ports(text, cell) for cell in ("scct_core", "trim", "res_bank", "ota", "enable", "startup")}
        check_hinges(text)

        params = mismatch(bench, ports, characterise(bench, ports))
        params.save(folder / "model_params.json")
        params = Parameters.load(folder / "model_params.json")
        temp = params.temp

        vref_t, iref_t = transistors(bench)
        nominal = Reference(params).solve(CODES)
        vref_m, iref_m = nominal["vref"][0], nominal["iref"][0]
        best, error_v, error_all_v = agreement(temp, vref_m, vref_t)
        model_tc = tc_by_code(temp, vref_m)
        model_best = tc.best_code(model_tc)
        dnl_lsb = trim.dnl_lsb([np.interp(TRIM_TEMP, temp, curve) for curve in vref_m])

        sampled = Reference(params, draw(params, MODEL_SAMPLES, MODEL_SEED)).solve(CODES)["vref"]
        # At the corner temperature, as the spread rows of the transistors are.
        spread_pct, vref_nominal = spread(temp, sampled, float(os.environ["SIGNOFF_TEMP"]))
        sample_best, sample_tc = trimmed(temp, sampled)
        yield_pct = (sample_tc <= TC_LIMIT).mean() * 100

        write_samples(folder / "model_samples.csv", vref_nominal, sample_best, sample_tc)
        write_curves(folder / "model_curves.csv", temp, vref_m, vref_t, iref_m, iref_t)
        write_sigmas(folder / "model_sigmas.csv", params)
    except (OSError, ValueError, KeyError, Failure) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"vref_error_mv = {error_v * 1e3:.6g}")
    print(f"transistor_best_code = {best}")
    print(f"model_best_code = {model_best}")
    print(f"model_vref_tc_ppm = {model_tc[model_best]:.6g}")
    print(f"model_spread_3sigma_pct = {spread_pct:.6g}")
    print(f"model_trim_yield_pct = {yield_pct:.6g}")
    print(f"vref_error_all_codes_mv = {error_all_v * 1e3:.6g}")
    print(f"model_trim_dnl_lsb = {dnl_lsb:.6g}")
    return 0


def write_samples(path, vref, best, tc_ppm):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["sample", "vref_v", "best_code", "vref_tc_ppm"])
        for s in range(len(vref)):
            out.writerow([s + 1, f"{vref[s]:.6f}", best[s], f"{tc_ppm[s]:.4g}"])


def write_curves(path, temp, vref_m, vref_t, iref_m, iref_t):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "temp_c", "model_vref_v", "transistor_vref_v", "model_iref_ua", "transistor_iref_ua"])
        for c, code in enumerate(CODES):
            for k, t in enumerate(temp):
                out.writerow([code, f"{t:g}", f"{vref_m[c, k]:.6f}", f"{vref_t[c, k]:.6f}",
                              f"{iref_m[c, k] * 1e6:.5f}", f"{iref_t[c, k] * 1e6:.5f}"])


def write_sigmas(path, params):
    low, high = MISMATCH_TEMPS
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["term", "unit", f"sigma_{low:g}c", f"sigma_{high:g}c"])
        for term, (at_low, at_high) in sigma(params).items():
            unit = "V" if term in SHIFTS else "PTAT master" if term in HINGE_SHIFTS else "relative"
            out.writerow([term, unit, f"{at_low:.4g}", f"{at_high:.4g}"])


if __name__ == "__main__":
    sys.exit(main())
