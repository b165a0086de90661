import numpy as np

from .params import BITS, GROUPS, SCALES, TERMS

CODES = tuple(range(8))
BISECTIONS = 60
VREF_ITERATIONS = 50
VREF_TOLERANCE = 1e-10  # V


class Reference:
    """VREF and IREF of havenref at every temperature of the block simulations.

    The PTAT loop forces V_PTAT plus its loop error across R1, so its master current I_p
    is the fixed point of I_r(I_p) = (V_PTAT(I_p) + e_p) / R1. The CTAT loop does the same
    with V_CTAT, which is set by a PTAT unit, across R3. The output legs then give
    VREF = R2 (a(code) I_r,ptat + b I_r,ctat + H_vref) and
    IREF = c(code) I_r,ptat + d I_r,ctat + H_iref, where every ratio carries the drain
    voltage of its own legs and H is the current of the curvature hinges, which do not
    feed back into either loop.

    deviations holds one row of mismatch terms per sample, at the two mismatch
    temperatures of the parameters, shape (samples, 2, terms).
    """

    def __init__(self, params, deviations=None):
        self.params = params
        self.temp = params.temp
        if deviations is None:
            deviations = np.zeros((1, 2, len(TERMS)))
        deviations = np.asarray(deviations, dtype=float)
        if deviations.ndim != 3 or deviations.shape[1:] != (2, len(TERMS)):
            raise ValueError(f"deviations are {deviations.shape}, not (samples, 2, {len(TERMS)})")
        if deviations.any() and params.mismatch_temp is None:
            raise ValueError("deviations need the mismatch temperatures of the parameters")
        self.deviations = deviations
        self.samples = len(deviations)

    # MISMATCH
    # A deviation is linear in temperature between its values at the two mismatch temperatures.

    def deviation(self, term, k):
        p = TERMS.index(term)
        low, high = self.deviations[:, 0, p], self.deviations[:, 1, p]
        if not (low.any() or high.any()):
            return np.zeros(self.samples)
        t_low, t_high = self.params.mismatch_temp
        return low + (high - low) * (self.temp[k] - t_low) / (t_high - t_low)

    # ELEMENTS

    def leg(self, loop, name, k, master, drain):
        """Current of a leg group at master current master and drain voltage drain."""
        table = self.params.loops[loop]
        leg = table.legs[name]
        grid = table.master
        held = [np.interp(master, grid, leg.current[h, k] / grid) * master for h in (0, 1)]
        current = _at_drain(leg, held, drain)
        term = f"{loop}_{name}"
        if term in SCALES:
            current = current * np.exp(self.deviation(term, k))
        return current

    def hinge(self, output, k, ptat_master, ctat_master, drain):
        """Current of the hinges into an output.

        Each hinge carries the excess of a PTAT share over a CTAT share, so its current is
        the PTAT master current times a function of the ratio of the two masters. The table
        is read at that ratio, relative to the operating point where it was taken.
        """
        hinges = self.params.hinges
        scale = ptat_master / hinges.ptat[k]
        ratio = ctat_master / hinges.ctat[k] / scale
        if ratio.min() < hinges.ratio[0] or ratio.max() > hinges.ratio[-1]:
            raise ValueError(f"the master current ratio reaches {ratio.min():.4g} to {ratio.max():.4g} of its "
                             f"operating point at {self.temp[k]:g} C, outside the swept {hinges.ratio[0]:.4g} "
                             f"to {hinges.ratio[-1]:.4g}")
        leg = hinges.outputs[output]
        held = [np.interp(ratio, hinges.ratio, leg.current[h, k]) * scale for h in (0, 1)]
        current = _at_drain(leg, held, drain)
        return current + self.deviation(f"hinge_{output}", k) * ptat_master

    def v_ptat(self, k, master):
        grid = np.log(self.params.loops["ptat"].master)
        return np.interp(np.log(master), grid, self.params.v_ptat[k]) + self.deviation("v_ptat", k)

    def v_ctat(self, k, ptat_master):
        grid = np.log(self.params.loops["ptat"].master)
        return np.interp(np.log(ptat_master), grid, self.params.v_ctat[k]) + self.deviation("v_ctat", k)

    def error(self, loop, k):
        return self.params.error[loop][k] + self.deviation(f"e_{loop}", k)

    def resistor(self, name, k, voltage):
        value = np.interp(voltage, self.params.drive, self.params.resistors[name][k])
        return value * np.exp(self.deviation(name, k))

    # LOOPS

    def ptat_loop(self, k):
        def excess(master):
            v_r = self.v_ptat(k, master) + self.error("ptat", k)
            return self.leg("ptat", "r", k, master, v_r) - v_r / self.resistor("r1", k, v_r)

        master = _bisect(excess, self.params.loops["ptat"].master, self.samples, "PTAT loop current")
        return master, self.v_ptat(k, master) + self.error("ptat", k)

    def ctat_loop(self, k, ptat_master):
        v_r = self.v_ctat(k, ptat_master) + self.error("ctat", k)
        target = v_r / self.resistor("r3", k, v_r)

        def excess(master):
            return self.leg("ctat", "r", k, master, v_r) - target

        master = _bisect(excess, self.params.loops["ctat"].master, self.samples, "CTAT loop current")
        return master, v_r

    # OUTPUTS

    def output_current(self, output, k, code, ptat_master, ctat_master, drain):
        current = self.leg("ptat", output, k, ptat_master, drain) + self.leg("ctat", output, k, ctat_master, drain)
        current = current + self.hinge(output, k, ptat_master, ctat_master, drain)
        for bit in BITS:
            if code >> bit & 1:
                current = current + self.leg("ptat", f"{output}_bit{bit}", k, ptat_master, drain)
        return current

    def solve(self, codes=CODES):
        """Operating point at every temperature, and VREF and IREF for each code, shape (samples, codes, temps)."""
        shape = (self.samples, len(codes), len(self.temp))
        vref = np.empty(shape)
        iref = np.empty(shape)
        loop_shape = (self.samples, len(self.temp))
        point = {name: np.empty(loop_shape) for name in ("ptat_master", "ptat_r", "ctat_master", "ctat_r")}
        load = self.params.iref_load

        for k in range(len(self.temp)):
            ptat_master, v_p = self.ptat_loop(k)
            ctat_master, v_c = self.ctat_loop(k, ptat_master)
            point["ptat_master"][:, k], point["ptat_r"][:, k] = ptat_master, v_p
            point["ctat_master"][:, k], point["ctat_r"][:, k] = ctat_master, v_c

            for c, code in enumerate(codes):
                # R2 and the output legs both depend on VREF, so VREF is iterated.
                v = np.full(self.samples, 0.5)
                for _ in range(VREF_ITERATIONS):
                    current = self.output_current("vref", k, code, ptat_master, ctat_master, v)
                    update = self.resistor("r2", k, v) * current
                    step = np.abs(update - v).max()
                    v = update
                    if step < VREF_TOLERANCE:
                        break
                else:
                    raise ValueError(f"VREF did not settle at {self.temp[k]:g} C, code {code}")
                vref[:, c, k] = v
                iref[:, c, k] = self.output_current("iref", k, code, ptat_master, ctat_master, np.full(self.samples, load))

        self._check_range(point, vref)
        point["vref"], point["iref"] = vref, iref
        return point

    def _check_range(self, point, vref):
        loops = self.params.loops
        spans = [
            ("ptat_r", point["ptat_r"], loops["ptat"].legs["r"].drain),
            ("ctat_r", point["ctat_r"], loops["ctat"].legs["r"].drain),
            ("VREF", vref, loops["ptat"].legs["vref"].drain),
            ("VREF", vref, loops["ctat"].legs["vref"].drain),
            ("IREF", np.array([self.params.iref_load]), loops["ptat"].legs["iref"].drain),
            ("VREF", vref, self.params.hinges.outputs["vref"].drain),
            ("IREF", np.array([self.params.iref_load]), self.params.hinges.outputs["iref"].drain),
            ("R1 drive", point["ptat_r"], self.params.drive),
            ("R3 drive", point["ctat_r"], self.params.drive),
            ("R2 drive", vref, self.params.drive),
        ]
        for name, value, held in spans:
            if value.min() < held[0] or value.max() > held[-1]:
                raise ValueError(f"{name} reaches {value.min():.4g} to {value.max():.4g} V, outside the "
                                 f"{held[0]:.4g} to {held[-1]:.4g} V of its block simulation")


def _at_drain(leg, held, drain):
    """Current at drain voltage drain, linear between its values at the leg's two held drains."""
    low, high = leg.drain
    return held[0] + (held[1] - held[0]) * (drain - low) / (high - low)


def _bisect(excess, grid, samples, what):
    low = np.full(samples, grid[0])
    high = np.full(samples, grid[-1])
    if not ((excess(low) < 0) & (excess(high) > 0)).all():
        raise ValueError(f"the {what} lies outside the swept {grid[0]:.3g} to {grid[-1]:.3g} A")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        below = excess(middle) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return 0.5 * (low + high)


def draw(params, count, seed):
    """Mismatch deviations of count model samples, shape (count, 2, terms).

    Within a group of terms that share devices, a model sample is a normal combination of
    the block samples' deviations, so the group keeps the covariance that the block samples
    show, between its terms and between the two temperatures. Each group has weights of its
    own. A device's mismatch is one draw at every temperature, and the block samples measure
    how its effect moves with temperature.
    """
    if params.deviations is None:
        raise ValueError("the parameters hold no mismatch samples")
    blocks = params.deviations
    rng = np.random.default_rng(seed)
    drawn = np.zeros((count, 2, len(TERMS)))
    for group in GROUPS:
        columns = [TERMS.index(term) for term in group]
        weights = rng.standard_normal((count, len(blocks)))
        drawn[:, :, columns] = np.einsum("ns,stp->ntp", weights, blocks[:, :, columns]) / np.sqrt(len(blocks))
    return drawn
