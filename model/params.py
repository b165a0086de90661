import json
from pathlib import Path

import numpy as np

LOOPS = ("ptat", "ctat")
BITS = (0, 1, 2)
LEGS = {
    "ptat": ("r", "tail", "vref", "iref",
             "vref_bit0", "vref_bit1", "vref_bit2", "iref_bit0", "iref_bit1", "iref_bit2"),
    "ctat": ("r", "tail", "vref", "iref"),
}
RESISTORS = ("r1", "r2", "r3")
OUTPUTS = ("vref", "iref")

# MISMATCH TERMS
# Voltages shift by volts, currents and resistors scale by exp(deviation).
# Hinge currents shift by the deviation times the PTAT master current, since below its
# crossing a hinge carries almost nothing to scale.
SHIFTS = ("v_ptat", "v_ctat", "e_ptat", "e_ctat")
SCALES = ("ptat_r", "ptat_vref", "ptat_vref_bit0", "ptat_vref_bit1", "ptat_vref_bit2",
          "ptat_iref", "ptat_iref_bit0", "ptat_iref_bit1", "ptat_iref_bit2",
          "ctat_r", "ctat_vref", "ctat_iref", "r1", "r2", "r3")
HINGE_SHIFTS = ("hinge_vref", "hinge_iref")
TERMS = SHIFTS + SCALES + HINGE_SHIFTS

# Terms that share devices. The PTAT master sets the feeds of both SCCTs and every PTAT leg
# at the master current of the block simulations, so those terms move together. Groups hold
# no device in common, apart from the master diodes that the hinges mirror, and are drawn
# independently, since a correlation between them in a few block samples is chance and
# widened the model's spread by about a fifth.
GROUPS = (
    ("v_ptat", "v_ctat", "ptat_r", "ptat_vref", "ptat_vref_bit0", "ptat_vref_bit1", "ptat_vref_bit2",
     "ptat_iref", "ptat_iref_bit0", "ptat_iref_bit1", "ptat_iref_bit2"),
    ("ctat_r", "ctat_vref", "ctat_iref"),
    ("e_ptat",),
    ("e_ctat",),
    RESISTORS,
    HINGE_SHIFTS,
)


class Leg:
    """Current of one group of mirror legs against master current, held at two drain voltages."""

    def __init__(self, drain, current):
        self.drain = _array(drain, "drain", ndim=1)
        self.current = _array(current, "current", ndim=3)
        if self.drain.shape != (2,) or not self.drain[0] < self.drain[1]:
            raise ValueError("a leg needs two rising drain voltages")
        if self.current.shape[0] != 2:
            raise ValueError("a leg needs one current table per drain voltage")


class Loop:
    def __init__(self, master, gate, legs):
        self.master = _array(master, "master", ndim=1)
        self.gate = _array(gate, "gate", ndim=2)
        if len(self.master) < 2 or not (np.diff(self.master) > 0).all() or self.master[0] <= 0:
            raise ValueError("the master currents must be positive and rising")
        self.legs = legs


class Hinges:
    """Current of the curvature hinges into VREF and IREF near the operating point.

    ptat and ctat are the master currents of the operating point at each temperature. The
    table runs over ratio, the CTAT master current over ctat with the PTAT master at ptat,
    and holds each output at two drain voltages, as a Leg does.
    """

    def __init__(self, ptat, ctat, ratio, outputs):
        self.ptat = _array(ptat, "hinge ptat", ndim=1)
        self.ctat = _array(ctat, "hinge ctat", ndim=1)
        self.ratio = _array(ratio, "hinge ratio", ndim=1)
        if set(outputs) != set(OUTPUTS):
            raise ValueError(f"hinge outputs are {sorted(outputs)}, not {sorted(OUTPUTS)}")
        self.outputs = {name: outputs[name] for name in OUTPUTS}
        if not ((self.ptat > 0).all() and (self.ctat > 0).all()):
            raise ValueError("the hinge operating point needs positive master currents")
        if len(self.ratio) < 3 or not (np.diff(self.ratio) > 0).all() or not self.ratio[0] < 1 < self.ratio[-1]:
            raise ValueError("the hinge ratios must rise through 1")


class Parameters:
    """Every number the model uses, fitted from block simulations at one corner."""

    def __init__(self, corner, temp, ptat, ctat, v_ptat, v_ctat, error, drive, resistors, iref_load,
                 switch_drop, hinges, mismatch_temp=None, deviations=None):
        self.corner = str(corner)
        self.temp = _array(temp, "temp", ndim=1)
        self.loops = {"ptat": ptat, "ctat": ctat}
        self.v_ptat = _array(v_ptat, "v_ptat", ndim=2)
        self.v_ctat = _array(v_ctat, "v_ctat", ndim=2)
        self.error = {loop: _array(error[loop], f"error {loop}", ndim=1) for loop in LOOPS}
        self.drive = _array(drive, "drive", ndim=1)
        self.resistors = {name: _array(resistors[name], name, ndim=2) for name in RESISTORS}
        self.iref_load = float(iref_load)
        self.switch_drop = _array(switch_drop, "switch_drop", ndim=2)
        if not isinstance(hinges, Hinges):
            raise ValueError("the hinge table is missing")
        self.hinges = hinges
        self.mismatch_temp = None if mismatch_temp is None else _array(mismatch_temp, "mismatch_temp", ndim=1)
        self.deviations = None if deviations is None else _array(deviations, "deviations", ndim=3)
        self._check()

    def _check(self):
        k = len(self.temp)
        if k < 3 or not (np.diff(self.temp) > 0).all():
            raise ValueError("the temperatures must rise over at least three points")
        for name, loop in self.loops.items():
            j = len(loop.master)
            if loop.gate.shape != (k, j):
                raise ValueError(f"{name} gate table is {loop.gate.shape}, not {(k, j)}")
            if set(loop.legs) != set(LEGS[name]):
                raise ValueError(f"{name} legs are {sorted(loop.legs)}, not {sorted(LEGS[name])}")
            for leg_name, leg in loop.legs.items():
                if leg.current.shape != (2, k, j):
                    raise ValueError(f"{name} leg {leg_name} table is {leg.current.shape}, not {(2, k, j)}")
                if not (leg.current > 0).all():
                    raise ValueError(f"{name} leg {leg_name} carries no current somewhere")
        j = len(self.loops["ptat"].master)
        for name, table in (("v_ptat", self.v_ptat), ("v_ctat", self.v_ctat)):
            if table.shape != (k, j):
                raise ValueError(f"{name} table is {table.shape}, not {(k, j)}")
            if not (table > 0).all():
                raise ValueError(f"{name} is not positive everywhere")
        for loop in LOOPS:
            if self.error[loop].shape != (k,):
                raise ValueError(f"{loop} loop error has {self.error[loop].shape}, not {(k,)}")
        if len(self.drive) < 2 or not (np.diff(self.drive) > 0).all():
            raise ValueError("the resistor drive voltages must rise")
        for name, table in self.resistors.items():
            if table.shape != (k, len(self.drive)) or not (table > 0).all():
                raise ValueError(f"resistor {name} table is wrong or not positive")
        if self.switch_drop.shape != (k, len(BITS)):
            raise ValueError("the switch drop needs one column per trim bit")
        hinges = self.hinges
        if hinges.ptat.shape != (k,) or hinges.ctat.shape != (k,):
            raise ValueError(f"the hinge operating point needs {k} temperatures")
        for name, leg in hinges.outputs.items():
            if leg.current.shape != (2, k, len(hinges.ratio)):
                raise ValueError(f"hinge table of {name} is {leg.current.shape}, not {(2, k, len(hinges.ratio))}")
        if (self.mismatch_temp is None) != (self.deviations is None):
            raise ValueError("mismatch temperatures and deviations come together")
        if self.deviations is not None:
            if self.mismatch_temp.shape != (2,) or not self.mismatch_temp[0] < self.mismatch_temp[1]:
                raise ValueError("mismatch deviations need two rising temperatures")
            if self.deviations.shape[1:] != (2, len(TERMS)) or self.deviations.shape[0] < 2:
                raise ValueError(f"deviations are {self.deviations.shape}, not (samples, 2, {len(TERMS)})")

    # FILE

    def to_dict(self):
        loops = {}
        for name, loop in self.loops.items():
            loops[name] = {"master": loop.master.tolist(), "gate": loop.gate.tolist(),
                           "legs": {leg_name: {"drain": leg.drain.tolist(), "current": leg.current.tolist()}
                                    for leg_name, leg in loop.legs.items()}}
        return {
            "corner": self.corner, "temp": self.temp.tolist(), "loops": loops,
            "v_ptat": self.v_ptat.tolist(), "v_ctat": self.v_ctat.tolist(),
            "error": {loop: self.error[loop].tolist() for loop in LOOPS},
            "drive": self.drive.tolist(), "resistors": {name: self.resistors[name].tolist() for name in RESISTORS},
            "iref_load": self.iref_load, "switch_drop": self.switch_drop.tolist(),
            "hinges": {"ptat": self.hinges.ptat.tolist(), "ctat": self.hinges.ctat.tolist(),
                       "ratio": self.hinges.ratio.tolist(),
                       "outputs": {name: {"drain": leg.drain.tolist(), "current": leg.current.tolist()}
                                   for name, leg in self.hinges.outputs.items()}},
            "mismatch_temp": None if self.mismatch_temp is None else self.mismatch_temp.tolist(),
            "terms": list(TERMS),
            "deviations": None if self.deviations is None else self.deviations.tolist(),
        }

    @classmethod
    def from_dict(cls, data):
        try:
            if data.get("deviations") is not None and data["terms"] != list(TERMS):
                raise ValueError("the mismatch terms differ from this model's")
            loops = {}
            for name in LOOPS:
                entry = data["loops"][name]
                legs = {leg_name: Leg(leg["drain"], leg["current"]) for leg_name, leg in entry["legs"].items()}
                loops[name] = Loop(entry["master"], entry["gate"], legs)
            entry = data["hinges"]
            hinges = Hinges(entry["ptat"], entry["ctat"], entry["ratio"],
                            {name: Leg(leg["drain"], leg["current"]) for name, leg in entry["outputs"].items()})
            return cls(data["corner"], data["temp"], loops["ptat"], loops["ctat"], data["v_ptat"], data["v_ctat"],
                       data["error"], data["drive"], data["resistors"], data["iref_load"], data["switch_drop"],
                       hinges, data["mismatch_temp"], data["deviations"])
        except (KeyError, TypeError, AttributeError) as error:
            raise ValueError(f"parameters are incomplete: {error!r}") from None

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict()))

    @classmethod
    def load(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ValueError(f"{path}: cannot read: {error.strerror}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a parameter file: {error}") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path}: not a parameter file")
        return cls.from_dict(data)


def _array(value, name, ndim):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds something that is not a number") from None
    if array.ndim != ndim:
        raise ValueError(f"{name} has {array.ndim} dimensions, not {ndim}")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds nan or inf")
    return array


def sigma(params):
    """RMS deviation of every mismatch term at both temperatures, as {term: (low, high)}."""
    if params.deviations is None:
        raise ValueError("the parameters hold no mismatch samples")
    rms = np.sqrt((params.deviations ** 2).mean(axis=0))
    return {term: (float(rms[0, p]), float(rms[1, p])) for p, term in enumerate(TERMS)}
