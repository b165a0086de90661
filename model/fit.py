import numpy as np

from .params import BITS, LEGS, OUTPUTS, TERMS, Hinges, Leg, Loop

V_PTAT_AGREEMENT = 1e-4  # V, between runs that differ only in trim code or held drains
SLOPE_SPREAD = 4  # largest over smallest dV/dln(I) of V_PTAT at one temperature
SWEEP_AGREEMENT = 1e-6  # relative, between the sweep column and the values asked for

# Held node of each leg group: the tail legs feed the OTA tails, the rest their own nodes.
DRAIN = {"r": "{loop}_r", "tail": "{loop}_tail", "vref": "vref", "iref": "iref"}


def nested(data, name, inner, outer):
    """A nested DC sweep as a table of (rising outer, rising inner).

    inner and outer hold the values of the two sweeps in the order in which they were swept.
    """
    if name not in data:
        raise ValueError(f"no column {name}")
    scale = next(iter(data.values()))
    rows = len(outer) * len(inner)
    if len(scale) != rows:
        raise ValueError(f"the sweep has {len(scale)} points, not {len(outer)} x {len(inner)}")
    expected = np.tile(inner, len(outer))
    if not np.allclose(scale, expected, rtol=0, atol=SWEEP_AGREEMENT * np.abs(inner).max()):
        raise ValueError("the sweep column differs from the values asked for")
    table = np.asarray(data[name], dtype=float).reshape(len(outer), len(inner))
    return table[np.argsort(outer)][:, np.argsort(inner)]


def leg_drain(loop, name, holds):
    base = name.split("_bit")[0]
    return holds[DRAIN[base].format(loop=loop)]


def core(ptat_runs, ctat_runs, temps, master, ctat_master, holds, reference):
    """PTAT and CTAT loop tables from the sweeps of scct_core with trim.

    master and ctat_master are the swept master currents in the order of the sweeps.
    ptat_runs maps (code, hold) to the sweep of the PTAT master with the CTAT master off, for
    codes 0, 1, 2 and 4 and holds 0 and 1. ctat_runs maps hold to the sweep of the CTAT master
    with the PTAT master at reference, code 0. Each bit's legs are the difference between its
    code and code 0, so the bit carries the drop of its own switch. Every run holds the hinge
    nodes at VDD, so the output legs are linear in the master currents.
    """
    sweep, ctat_sweep = np.asarray(master, dtype=float), np.asarray(ctat_master, dtype=float)
    master, ctat_master = np.sort(sweep), np.sort(ctat_sweep)
    index = np.flatnonzero(np.isclose(master, reference, rtol=SWEEP_AGREEMENT))
    if len(index) != 1:
        raise ValueError(f"the reference PTAT current {reference:g} A is not in the PTAT sweep")

    def table(run, name):
        return nested(run, name, sweep, temps)

    for key in [(code, hold) for code in (0, 1, 2, 4) for hold in (0, 1)]:
        if key not in ptat_runs:
            raise ValueError(f"no PTAT run for code {key[0]}, hold {key[1]}")
    for hold in (0, 1):
        if hold not in ctat_runs:
            raise ValueError(f"no CTAT run for hold {hold}")

    # PTAT
    v_ptat = table(ptat_runs[0, 0], "v_ptat")
    v_ctat = table(ptat_runs[0, 0], "v_ctat")
    for key, run in ptat_runs.items():
        for name, ref in (("v_ptat", v_ptat), ("v_ctat", v_ctat)):
            if np.abs(table(run, name) - ref).max() > V_PTAT_AGREEMENT:
                raise ValueError(f"{name} of the run for code {key[0]}, hold {key[1]} differs from code 0")

    # A point that fell into another state of the SCCT shows as a step against its neighbours.
    slope = np.diff(v_ptat, axis=1) / np.diff(np.log(master))
    if not (slope > 0).all() or (slope.max(axis=1) / slope.min(axis=1) > SLOPE_SPREAD).any():
        raise ValueError("V_PTAT does not rise smoothly with the master current")

    legs = {}
    for name in LEGS["ptat"]:
        drain = leg_drain("ptat", name, holds)
        if "_bit" in name:
            output, bit = name.split("_bit")
            current = [table(ptat_runs[1 << int(bit), h], f"i_{output}") - table(ptat_runs[0, h], f"i_{output}")
                       for h in (0, 1)]
        else:
            current = [table(ptat_runs[0, h], f"i_{name}") for h in (0, 1)]
        legs[name] = Leg(drain, current)
    ptat = Loop(master, table(ptat_runs[0, 0], "v_gate"), legs)

    switch_drop = np.stack([table(ptat_runs[1 << bit, 0], "v_vdd")[:, index[0]]
                            - table(ptat_runs[1 << bit, 0], f"v_ts{bit}")[:, index[0]] for bit in BITS], axis=1)

    # CTAT
    # The PTAT master runs at the reference current, because a dead NMOS SCCT stalls the
    # solver, and its share of VREF and IREF is taken away again.
    legs = {}
    for name in LEGS["ctat"]:
        drain = leg_drain("ctat", name, holds)
        current = []
        for h in (0, 1):
            value = nested(ctat_runs[h], f"i_{name}", ctat_sweep, temps)
            if name in ("vref", "iref"):
                value = value - table(ptat_runs[0, h], f"i_{name}")[:, index[0]][:, None]
            current.append(value)
        legs[name] = Leg(drain, current)
    ctat = Loop(ctat_master, nested(ctat_runs[0], "v_gate", ctat_sweep, temps), legs)
    return ptat, ctat, v_ptat, v_ctat, switch_drop


def hinges(runs, temps, ratio, holds, ptat, ctat):
    """Hinge table from the sweeps of scct_core at the operating point.

    runs maps (hold, free) to the sweep of the CTAT master over ratio times ctat, in the order
    of the sweep, with the PTAT master at ptat and the outputs at their held levels hold 0 or
    1. free is True with the hinge nodes free and False with them held at VDD, and the
    difference is the hinge current. ptat and ctat are in rising temperature.
    """
    for key in [(hold, free) for hold in (0, 1) for free in (True, False)]:
        if key not in runs:
            raise ValueError(f"no hinge run for hold {key[0]} with the hinges {'free' if key[1] else 'held'}")
    outputs = {}
    for output in OUTPUTS:
        current = [nested(runs[h, True], f"i_{output}", ratio, temps)
                   - nested(runs[h, False], f"i_{output}", ratio, temps) for h in (0, 1)]
        outputs[output] = Leg(holds[output], current)
    return Hinges(ptat, ctat, np.sort(ratio), outputs)


def resistors(data, temps, drive):
    """R1, R2 and R3 as (rising temps, drive), each from its chain current with its top at drive."""
    drive = np.asarray(drive, dtype=float)
    values = {}
    for name in ("r1", "r2", "r3"):
        current = nested(data, f"i_{name}", drive, temps)
        if not (current > 0).all():
            raise ValueError(f"{name} carries no current somewhere")
        values[name] = drive / current
    return values


def loop_error(sweep, stage, target):
    """Input error of a loop: the inverting input, against the other, where the stage sinks target.

    stage falls as the inverting input rises. Its logarithm is interpolated, since near the
    crossing it is close to linear in the input.
    """
    sweep = np.asarray(sweep, dtype=float)
    stage = np.asarray(stage, dtype=float)
    if sweep.shape != stage.shape or len(sweep) < 3:
        raise ValueError("the OTA sweep and its stage current differ in length")
    if not target > 0:
        raise ValueError("the master current must be positive")
    if not (stage > 0).all():
        raise ValueError("the NMOS stage carries no current somewhere in the sweep")
    above = stage >= target
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if len(crossings) != 1 or above[1:][~above[:-1]].any():
        raise ValueError("the stage current does not fall once through the master current inside the sweep")
    n = crossings[0]
    low, high = np.log(stage[n]), np.log(stage[n + 1])
    return float(sweep[n] + (np.log(target) - low) / (high - low) * (sweep[n + 1] - sweep[n]))


# MISMATCH

def terms(record):
    """The mismatch terms of one block sample at one temperature.

    record holds the operating points of scct_core with trim at the model's operating point:
    "ptat_code{c}" for c in 0, 1, 2, 4 with the CTAT master off, "both" with both masters
    running at code 0, each with the hinge nodes held at VDD, "hinges" as "both" with the
    hinges free, the PTAT master current "ptat_master", the resistors "r1", "r2", "r3", and
    the loop errors "e_ptat", "e_ctat".
    """
    try:
        ptat = record["ptat_code0"]
        both = record["both"]
        value = {
            "v_ptat": ptat["v_ptat"],
            "v_ctat": ptat["v_ctat"],
            "e_ptat": record["e_ptat"],
            "e_ctat": record["e_ctat"],
            "ptat_r": _log(ptat["i_r"], "ptat_r"),
            "ptat_vref": _log(ptat["i_vref"], "ptat_vref"),
            "ptat_iref": _log(ptat["i_iref"], "ptat_iref"),
            "ctat_r": _log(both["i_ctat_r"], "ctat_r"),
            "ctat_vref": _log(both["i_vref"] - ptat["i_vref"], "ctat_vref"),
            "ctat_iref": _log(both["i_iref"] - ptat["i_iref"], "ctat_iref"),
        }
        for output in OUTPUTS:
            value[f"hinge_{output}"] = (record["hinges"][f"i_{output}"] - both[f"i_{output}"]) / record["ptat_master"]
        for bit in BITS:
            code = record[f"ptat_code{1 << bit}"]
            for output in ("vref", "iref"):
                value[f"ptat_{output}_bit{bit}"] = _log(code[f"i_{output}"] - ptat[f"i_{output}"],
                                                       f"ptat_{output}_bit{bit}")
        for name in ("r1", "r2", "r3"):
            value[name] = _log(record[name], name)
    except KeyError as error:
        raise ValueError(f"the block sample has no {error}") from None
    missing = set(TERMS) - set(value)
    if missing:
        raise ValueError(f"no mismatch term {sorted(missing)}")
    return np.array([float(value[term]) for term in TERMS])


def deviation(base, sample):
    """Deviation of a sample from the sample-free blocks, shape (2, terms), for the two temperatures."""
    if len(base) != 2 or len(sample) != 2:
        raise ValueError("mismatch records come at two temperatures")
    return np.stack([terms(sample[t]) - terms(base[t]) for t in (0, 1)])


def _log(value, name):
    value = float(value)
    if not value > 0:
        raise ValueError(f"{name} is not positive in a block sample")
    return np.log(value)
