import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from meas import tc, wrdata  # noqa: E402
from model import fit  # noqa: E402
from model.params import LEGS, TERMS, Hinges, Leg, Loop, Parameters  # noqa: E402
from model.reference import CODES, Reference, draw  # noqa: E402
from model.params import GROUPS  # noqa: E402

# benches/model.py shares its name with the package, so it is loaded under another one.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# IDEAL CIRCUIT
# V_PTAT = 0.6 mV/K, V_CTAT falls by 1 mV/K, ideal mirrors and flat resistors. With R1 = 342k
# and R3 = 570k the VREF slope R2 (a 0.6 mV/K / R1 - 2 * 1 mV/K / R3) vanishes for a = 2,
# which is code 3.
TEMP = np.array([-20.0, 0, 20, 40, 60, 80, 100])
MASTER = np.linspace(0.2e-6, 1.2e-6, 11)
UNITS = {
    "ptat": {"r": 2, "tail": 1, "vref": 3.5, "iref": 1.75, "vref_bit0": 1 / 6, "vref_bit1": 1 / 3,
             "vref_bit2": 2 / 3, "iref_bit0": 1 / 12, "iref_bit1": 1 / 6, "iref_bit2": 1 / 3},
    "ctat": {"r": 2, "tail": 1, "vref": 4, "iref": 2},
}
R1, R2, R3 = 342e3, 252e3, 570e3
HOLDS = {"r": (0.1, 0.45), "tail": (0.3, 0.7), "vref": (0.38, 0.62), "iref": (0.55, 0.65)}


def v_ptat(temp):
    return 0.6e-3 * (temp + 273.15)


def v_ctat(temp):
    return 0.30 - 1e-3 * (temp + 20)


# IDEAL HINGES
# Each hinge carries max(0, I_P/2 - c I_C) of the PTAT and CTAT units, and its copies add 2, 1
# and 3 quarters of it into VREF and half of that into IREF. The crossings fall near -11, 25
# and 59 C of the ideal circuit.
CROSSINGS = (0.45, 7 / 12, 0.75)
COPIES = (2 / 4, 1 / 4, 3 / 4)
RATIO = np.linspace(0.8, 1.2, 41)


def hinge_current(ptat_master, ctat_master):
    return sum(copies * np.maximum(0, ptat_master / 4 - c * ctat_master / 2) for c, copies in zip(CROSSINGS, COPIES))


def hinge_table(size=1.0):
    """Hinges of the ideal circuit about its operating point, and size times that into VREF."""
    ptat, ctat = v_ptat(TEMP) / R1, v_ctat(TEMP) / R3
    vref = size * hinge_current(ptat[:, None], ctat[:, None] * RATIO[None, :])
    outputs = {"vref": Leg(HOLDS["vref"], [vref, vref]), "iref": Leg(HOLDS["iref"], [vref / 2, vref / 2])}
    return Hinges(ptat, ctat, RATIO, outputs)


def no_hinges():
    outputs = {name: Leg(HOLDS[name], np.zeros((2, len(TEMP), 3))) for name in ("vref", "iref")}
    return Hinges(np.full(len(TEMP), 0.5e-6), np.full(len(TEMP), 0.5e-6), [1e-3, 1, 1e3], outputs)


def ideal(scale=None, resistors=(R1, R2, R3), error=(0.0, 0.0), log_slope=0.0, conductance=0.0, hinges=None):
    """Parameters of the ideal circuit; scale multiplies named legs, conductance is per volt of drain."""
    scale = scale or {}
    loops = {}
    for loop in ("ptat", "ctat"):
        legs = {}
        for name in LEGS[loop]:
            drain = HOLDS[name.split("_bit")[0]]
            ratio = UNITS[loop][name] / 2 * scale.get(f"{loop}_{name}", 1)
            current = [[ratio * MASTER * (1 - conductance * (v - 0.5)) for _ in TEMP] for v in drain]
            legs[name] = Leg(drain, current)
        loops[loop] = Loop(MASTER, np.full((len(TEMP), len(MASTER)), 0.7), legs)
    shift = log_slope * np.log(MASTER / 0.5e-6)
    drive = np.linspace(0.05, 0.75, 8)
    return Parameters(
        "ideal", TEMP, loops["ptat"], loops["ctat"],
        v_ptat(TEMP)[:, None] + shift[None, :], v_ctat(TEMP)[:, None] + 0 * MASTER[None, :],
        {"ptat": np.full(len(TEMP), error[0]), "ctat": np.full(len(TEMP), error[1])},
        drive, {name: np.full((len(TEMP), len(drive)), value) for name, value in zip(("r1", "r2", "r3"), resistors)},
        0.6, np.zeros((len(TEMP), 3)), hinges or no_hinges())


def equation(code, temp=TEMP):
    return R2 * ((3.5 + code / 6) / 2 * v_ptat(temp) / R1 + 2 * v_ctat(temp) / R3)


@pytest.fixture(scope="module")
def solved():
    return Reference(ideal()).solve()


# EQUATIONS

def test_vref_follows_the_ideal_equation_at_every_code(solved):
    for c, code in enumerate(CODES):
        assert np.allclose(solved["vref"][0, c], equation(code), rtol=1e-9)


def test_iref_follows_the_ideal_equation(solved):
    for c, code in enumerate(CODES):
        expected = (1.75 + code / 12) / 2 * v_ptat(TEMP) / R1 + v_ctat(TEMP) / R3
        assert np.allclose(solved["iref"][0, c], expected, rtol=1e-9)


def test_zero_tc_code_is_found(solved):
    by_code = {code: tc.box_tc_ppm(TEMP, solved["vref"][0, c]) for c, code in enumerate(CODES)}
    assert tc.best_code(by_code) == 3
    assert by_code[3] < 0.01
    assert by_code[2] > 30 and by_code[4] > 30


def test_factor_two_in_a_ratio_doubles_its_share(solved):
    doubled = Reference(ideal({"ptat_iref": 2})).solve((0,))["iref"][0, 0]
    assert np.allclose(doubled - solved["iref"][0, 0], 1.75 / 2 * v_ptat(TEMP) / R1, rtol=1e-9)
    doubled = Reference(ideal({"ptat_vref_bit0": 2})).solve((1,))["vref"][0, 0]
    assert np.allclose(doubled - solved["vref"][0, 1], R2 * (1 / 12) * v_ptat(TEMP) / R1, rtol=1e-9)


def test_factor_two_in_r1_halves_the_ptat_loop_current():
    single, double = Reference(ideal()), Reference(ideal(resistors=(2 * R1, R2, R3)))
    for k in range(len(TEMP)):
        assert double.ptat_loop(k)[0] == pytest.approx(single.ptat_loop(k)[0] / 2, rel=1e-9)


def test_loop_current_is_solved_when_v_ptat_follows_it():
    params = ideal(log_slope=0.03)
    point = Reference(params).solve((0,))
    master = point["ptat_master"][0]
    expected = v_ptat(TEMP) + 0.03 * np.log(master / 0.5e-6)
    assert np.allclose(master * R1, expected, rtol=1e-9)
    assert not np.allclose(master * R1, v_ptat(TEMP), rtol=1e-3)


def test_loop_errors_add_to_their_voltages():
    point = Reference(ideal(error=(1e-3, -2e-3))).solve((0,))
    assert np.allclose(point["ptat_r"][0], v_ptat(TEMP) + 1e-3, atol=1e-12)
    assert np.allclose(point["ctat_r"][0], v_ctat(TEMP) - 2e-3, atol=1e-12)


def test_each_leg_takes_its_own_drain_voltage():
    # Leg current falls 10 % per volt. The resistor legs sit near 0.2 to 0.3 V, IREF at 0.6 V and
    # VREF near 0.5 V, so every ratio moves by its own amount.
    point = Reference(ideal(conductance=0.1)).solve((0,))
    ptat = (v_ptat(TEMP)) / R1 / (1 - 0.1 * (v_ptat(TEMP) - 0.5))
    ctat = v_ctat(TEMP) / R3 / (1 - 0.1 * (v_ctat(TEMP) - 0.5))
    assert np.allclose(point["ptat_master"][0], ptat, rtol=1e-9)
    iref = (1.75 / 2 * ptat + ctat) * (1 - 0.1 * (0.6 - 0.5))
    assert np.allclose(point["iref"][0, 0], iref, rtol=1e-9)
    vref = point["vref"][0, 0]
    assert np.allclose(vref, R2 * (1.75 * ptat + 2 * ctat) * (1 - 0.1 * (vref - 0.5)), rtol=1e-9)


def test_loop_outside_the_swept_currents_raises():
    with pytest.raises(ValueError, match="PTAT loop current"):
        Reference(ideal(resistors=(R1 / 10, R2, R3))).solve((0,))


def test_vref_outside_its_held_drains_raises():
    with pytest.raises(ValueError, match="VREF"):
        Reference(ideal(resistors=(R1, 2 * R2, R3))).solve((0,))


# HINGES

def test_hinges_add_their_known_current():
    point = Reference(ideal(hinges=hinge_table())).solve((0, 3))
    ptat, ctat = v_ptat(TEMP) / R1, v_ctat(TEMP) / R3
    hinges = hinge_current(ptat, ctat)
    assert hinges[0] == 0 and hinges[-1] > 0.1 * ptat[-1]
    for c, code in enumerate((0, 3)):
        assert np.allclose(point["vref"][0, c], equation(code) + R2 * hinges, rtol=1e-9)
        iref = (1.75 + code / 12) / 2 * ptat + ctat + hinges / 2
        assert np.allclose(point["iref"][0, c], iref, rtol=1e-9)


def test_hinges_follow_the_ratio_of_the_master_currents():
    # A larger R3 takes the CTAT master away from the point where the table was taken.
    point = Reference(ideal(resistors=(R1, R2, 1.05 * R3), hinges=hinge_table())).solve((0,))
    ptat, ctat = v_ptat(TEMP) / R1, v_ctat(TEMP) / (1.05 * R3)
    expected = equation(0) - R2 * 2 * v_ctat(TEMP) * (1 / R3 - 1 / (1.05 * R3)) + R2 * hinge_current(ptat, ctat)
    assert np.allclose(point["vref"][0, 0], expected, rtol=0, atol=2e-6)


def test_factor_two_in_the_hinge_table_shows():
    single = Reference(ideal(hinges=hinge_table())).solve((0,))["vref"][0, 0]
    double = Reference(ideal(hinges=hinge_table(2))).solve((0,))["vref"][0, 0]
    hinges = R2 * hinge_current(v_ptat(TEMP) / R1, v_ctat(TEMP) / R3)
    assert np.allclose(double - single, hinges, rtol=1e-9, atol=1e-12)
    assert (double - single)[-1] > 5e-3


def test_ratio_outside_the_hinge_sweep_raises():
    with pytest.raises(ValueError, match="master current ratio"):
        Reference(ideal(resistors=(R1, R2, 1.3 * R3), hinges=hinge_table())).solve((0,))


def test_hinge_table_from_free_and_held_sweeps():
    ratio = np.linspace(1.1, 0.9, 5)
    held = {"v-sweep": np.tile(ratio, len(TEMP)), "i_vref": np.full(5 * len(TEMP), 2e-6),
            "i_iref": np.full(5 * len(TEMP), 1e-6)}
    free = {**held, "i_vref": held["i_vref"] + 1e-8 * np.tile(ratio, len(TEMP)), "i_iref": held["i_iref"] + 2e-9}
    runs = {(h, state): free if state else held for h in (0, 1) for state in (True, False)}
    holds = {"vref": np.array(HOLDS["vref"]), "iref": np.array(HOLDS["iref"])}
    ones = np.ones(len(TEMP))
    hinges = fit.hinges(runs, TEMP, ratio, holds, 0.5e-6 * ones, 0.4e-6 * ones)
    assert hinges.ratio.tolist() == sorted(ratio)
    assert np.allclose(hinges.outputs["vref"].current[1, 3], 1e-8 * np.sort(ratio), rtol=1e-9)
    assert np.allclose(hinges.outputs["iref"].current, 2e-9, rtol=1e-9)
    del runs[1, False]
    with pytest.raises(ValueError, match="hold 1 with the hinges held"):
        fit.hinges(runs, TEMP, ratio, holds, 0.5e-6 * ones, 0.4e-6 * ones)


@pytest.mark.parametrize("change", ["drop", "output", "shape", "ratio", "nan"])
def test_garbled_hinge_table_raises(tmp_path, change):
    data = ideal(hinges=hinge_table()).to_dict()
    hinges = data["hinges"]
    if change == "drop":
        del data["hinges"]
    elif change == "output":
        del hinges["outputs"]["iref"]
    elif change == "shape":
        hinges["outputs"]["vref"]["current"][0] = hinges["outputs"]["vref"]["current"][0][:-1]
    elif change == "ratio":
        hinges["ratio"] = hinges["ratio"][::-1]
    else:
        hinges["ctat"][2] = float("nan")
    (tmp_path / "params.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(tmp_path / "params.json")


# MISMATCH

def with_mismatch(params, deviations):
    deviations = np.concatenate([deviations, deviations]) if len(deviations) == 1 else deviations
    return Parameters(params.corner, params.temp, params.loops["ptat"], params.loops["ctat"], params.v_ptat,
                      params.v_ctat, params.error, params.drive, params.resistors, params.iref_load,
                      params.switch_drop, params.hinges, np.array([-20.0, 100.0]), deviations)


def test_deviation_is_linear_between_the_mismatch_temperatures():
    deviations = np.zeros((1, 2, len(TERMS)))
    p = TERMS.index("v_ctat")
    deviations[0, :, p] = (2e-3, -2e-3)
    point = Reference(with_mismatch(ideal(), deviations), deviations).solve((0,))
    assert np.allclose(point["ctat_r"][0], v_ctat(TEMP) + 2e-3 - 4e-3 * (TEMP + 20) / 120, atol=1e-12)


def test_scale_terms_move_only_their_own_legs(solved):
    deviations = np.zeros((1, 2, len(TERMS)))
    deviations[0, :, TERMS.index("ptat_vref_bit2")] = np.log(2)
    point = Reference(with_mismatch(ideal(), deviations), deviations).solve((0, 4))
    assert np.allclose(point["vref"][0, 0], solved["vref"][0, 0], rtol=1e-12)
    bit = R2 * (2 / 3) / 2 * v_ptat(TEMP) / R1
    assert np.allclose(point["vref"][0, 1] - solved["vref"][0, 4], bit, rtol=1e-9)


def test_draw_keeps_the_covariance_of_the_block_samples():
    blocks = np.zeros((2, 2, len(TERMS)))
    p, q = TERMS.index("v_ptat"), TERMS.index("v_ctat")
    blocks[0, :, p] = (1e-3, 3e-3)
    blocks[1, :, q] = (2e-3, 2e-3)
    params = with_mismatch(ideal(), blocks)
    drawn = draw(params, 20000, 7)
    assert np.allclose(drawn[:, :, p].std(axis=0), np.sqrt([0.5e-6, 4.5e-6]), rtol=0.03)
    assert np.corrcoef(drawn[:, 0, p], drawn[:, 1, p])[0, 1] == pytest.approx(1, abs=1e-9)
    assert abs(np.corrcoef(drawn[:, 0, p], drawn[:, 0, q])[0, 1]) < 0.03
    assert np.array_equal(drawn, draw(params, 20000, 7))


def test_deviation_of_a_block_sample():
    def record(scale, shift, hinge=0.0):
        ptat = {"v_ptat": 0.2 + shift, "v_ctat": 0.3, "i_r": 1e-6 * scale, "i_vref": 2e-6, "i_iref": 1e-6}
        codes = {f"ptat_code{1 << bit}": {**ptat, "i_vref": 2e-6 + 1e-7 * (1 << bit),
                                            "i_iref": 1e-6 + 5e-8 * (1 << bit)} for bit in range(3)}
        both = {**ptat, "i_vref": 4e-6, "i_iref": 2e-6, "i_ctat_r": 1e-6}
        hinges = {**both, "i_vref": 4.05e-6 + hinge, "i_iref": 2.025e-6}
        return {"ptat_code0": ptat, **codes, "both": both, "hinges": hinges, "ptat_master": 0.5e-6,
                "r1": 3e5, "r2": 2e5, "r3": 5e5, "e_ptat": 1e-4, "e_ctat": 0.0}

    base = [record(1, 0), record(1, 0)]
    sample = [record(1.01, 1e-3), record(1.02, -1e-3, 1e-9)]
    deviation = fit.deviation(base, sample)
    assert deviation[:, TERMS.index("ptat_r")] == pytest.approx(np.log([1.01, 1.02]))
    assert deviation[:, TERMS.index("v_ptat")] == pytest.approx([1e-3, -1e-3])
    assert not deviation[:, TERMS.index("ctat_vref")].any()
    assert deviation[:, TERMS.index("hinge_vref")] == pytest.approx([0, 2e-3], abs=1e-12)
    assert not deviation[:, TERMS.index("hinge_iref")].any()


def test_block_sample_without_a_point_raises():
    with pytest.raises(ValueError, match="no 'both'"):
        fit.terms({"ptat_code0": {}})


# BLOCK OUTPUTS

def test_nested_sweep_is_sorted_both_ways():
    data = {"v-sweep": np.tile([3.0, 2.0, 1.0], 2), "x": np.array([13.0, 12, 11, 23, 22, 21])}
    table = fit.nested(data, "x", [3.0, 2.0, 1.0], [20.0, 10.0])
    assert table.tolist() == [[21, 22, 23], [11, 12, 13]]


def test_short_sweep_raises():
    data = wrdata.read(CASES / "model_short_sweep.dat")
    with pytest.raises(ValueError, match="points"):
        fit.nested(data, "i_r", MASTER, TEMP)


def test_sweep_of_other_values_raises():
    data = {"i-sweep": np.tile([1.0, 2.0], 2), "x": np.ones(4)}
    with pytest.raises(ValueError, match="differs"):
        fit.nested(data, "x", [1.0, 2.5], [0.0, 1.0])


def test_garbled_block_output_raises():
    with pytest.raises(ValueError):
        wrdata.read(CASES / "model_garbled_sweep.dat")


@pytest.mark.parametrize("order", [1, -1])
def test_loop_error_is_where_the_stage_meets_the_master(order):
    sweep = np.linspace(-0.012, 0.012, 61)
    stage = 0.5e-6 * np.exp(-(sweep - 0.7e-3) / 0.9e-3)
    if order < 0:
        # A master current further along moves the crossing the other way.
        stage = 0.5e-6 * np.exp(-(sweep + 0.7e-3) / 0.9e-3)
    assert fit.loop_error(sweep, stage, 0.5e-6) == pytest.approx(0.7e-3 * order, abs=1e-9)


def test_loop_error_without_a_crossing_raises():
    sweep = np.linspace(-0.012, 0.012, 61)
    with pytest.raises(ValueError, match="does not fall once"):
        fit.loop_error(sweep, 1e-6 * np.exp(-sweep / 1e-3), 1e-12)
    with pytest.raises(ValueError, match="does not fall once"):
        fit.loop_error(sweep, 1e-9 * np.exp(sweep / 1e-3), 1e-9)


def test_core_without_a_run_raises():
    with pytest.raises(ValueError, match="no PTAT run"):
        fit.core({}, {}, TEMP, MASTER, MASTER, {}, 0.5e-6)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    params = ideal()
    params.save(tmp_path / "params.json")
    again = Parameters.load(tmp_path / "params.json")
    assert np.array_equal(Reference(again).solve()["vref"], Reference(params).solve()["vref"])


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        Parameters.load(tmp_path / "none.json")


def test_truncated_parameter_file_raises():
    with pytest.raises(ValueError, match="not a parameter file"):
        Parameters.load(CASES / "model_params_truncated.json")


@pytest.mark.parametrize("change", ["drop", "nan", "shape", "text"])
def test_garbled_parameter_file_raises(tmp_path, change):
    data = ideal().to_dict()
    if change == "drop":
        del data["loops"]["ptat"]["legs"]["vref_bit1"]
    elif change == "nan":
        data["v_ptat"][2][3] = float("nan")
    elif change == "shape":
        data["resistors"]["r2"] = data["resistors"]["r2"][:-1]
    else:
        data["temp"][0] = "cold"
    (tmp_path / "params.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Parameters.load(tmp_path / "params.json")


# BENCH FIGURES

def curves(flat_code):
    slope = np.array([(code - flat_code) * 1e-5 for code in CODES])
    return 0.5 + slope[:, None] * (TEMP - 40)[None, :]


@pytest.mark.parametrize("flat_code", [2, 5])
def test_agreement_is_taken_at_the_transistors_best_code(flat_code):
    transistors = curves(flat_code)
    model = transistors.copy()
    model[flat_code, 0] += 1e-3
    model[7 - flat_code, -1] += 5e-3
    best, error, error_all = bench.agreement(TEMP, model, transistors)
    assert best == flat_code
    assert error == pytest.approx(1e-3)
    assert error_all == pytest.approx(5e-3)


@pytest.mark.parametrize("first", [0, -1])
def test_agreement_takes_the_largest_error_at_either_end(first):
    transistors = curves(3)
    model = transistors.copy()
    model[3, first] -= 2e-3
    model[3, -1 - first] += 1e-3
    assert bench.agreement(TEMP, model, transistors)[1] == pytest.approx(2e-3)


def test_trimmed_picks_each_sample_best_code():
    samples = np.stack([curves(1), curves(6)])
    best, tc_ppm = bench.trimmed(TEMP, samples)
    assert best.tolist() == [1, 6]
    assert tc_ppm == pytest.approx([0, 0], abs=1e-9)


def test_spread_of_known_samples():
    samples = np.stack([curves(3) * (1 + d) for d in (-0.01, 0.01)])
    percent, vref = bench.spread(TEMP, samples, 27)
    assert vref.mean() == pytest.approx(0.5 + (4 - 3) * 1e-5 * (27 - 40))
    assert percent == pytest.approx(3.0, rel=1e-9)


# BENCH DECKS

def test_ports_come_from_the_subcircuit_line():
    text = ".subckt scct_core VDD VSS ptat_mg\n+ ctat_mg ptat_v\n* body\n.ends\n"
    assert bench.subckt_ports(text, "scct_core") == ["VDD", "VSS", "ptat_mg", "ctat_mg", "ptat_v"]
    with pytest.raises(bench.Failure, match="no subcircuit"):
        bench.subckt_ports(text, "ota")


def test_a_new_core_port_must_be_connected():
    ports = {"scct_core": ["VDD", "VSS", "ptat_mg", "out_gate"]}
    with pytest.raises(bench.Failure, match="out_gate"):
        bench.instance("xcore", "scct_core", ports, bench.CORE_NETS)


def test_hinge_nodes_must_be_in_the_core():
    core = ".subckt scct_core VDD VSS\nxmh1d0 hinge1 hinge1 VDD VDD sg13_lv_pmos\nxmh2d0 hinge2 hinge2 VDD VDD sg13_lv_pmos\n"
    bench.check_hinges(core + "xmh3d0 hinge3 hinge3 VDD VDD sg13_lv_pmos\n.ends\n")
    with pytest.raises(bench.Failure, match="hinge3"):
        bench.check_hinges(core + ".ends\n.subckt other a\nr1 hinge3 a 1k\n.ends\n")


def test_mismatch_header_swaps_every_corner_section(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_ss\n.ENDL mos_ss\n.LIB mos_ss_mismatch\n.ENDL mos_ss_mismatch\n")
    header = f"* slow_cold\n.lib {library} mos_ss\n.lib {tmp_path}/cornerDIO.lib dio_ss\n.option seed=1 \n.temp -20\n"
    swapped = bench.mismatch_header(header, 12)
    assert f".lib {library} mos_ss_mismatch" in swapped
    assert "dio_ss\n" in swapped
    assert ".option seed=12" in swapped and "seed=1 " not in swapped


def test_mismatch_header_without_the_section_raises(tmp_path):
    library = tmp_path / "cornerRES.lib"
    library.write_text(".LIB res_wcs\n.ENDL res_wcs\n")
    with pytest.raises(bench.Failure, match="res_wcs_mismatch"):
        bench.mismatch_header(f".lib {library} res_wcs\n.option seed=1\n", 2)


def test_spread_outside_the_sweep_fails():
    samples = np.stack([curves(3) * (1 + d) for d in (-0.01, 0.01)])
    with pytest.raises(ValueError, match="outside the sweep"):
        bench.spread(TEMP, samples, TEMP[-1] + 5)


def test_groups_cover_every_term_once():
    terms = [term for group in GROUPS for term in group]
    assert sorted(terms) == sorted(TERMS)


def test_draw_keeps_a_group_together_and_groups_apart():
    # Two block samples in which v_ptat and ptat_r move together, and so does e_ptat by chance.
    blocks = np.zeros((2, 2, len(TERMS)))
    p, r, e = TERMS.index("v_ptat"), TERMS.index("ptat_r"), TERMS.index("e_ptat")
    blocks[0, :, p], blocks[0, :, r], blocks[0, :, e] = 1e-3, 2e-3, 3e-3
    blocks[1, :, p], blocks[1, :, r], blocks[1, :, e] = -1e-3, -2e-3, 3e-3
    drawn = draw(with_mismatch(ideal(), blocks), 20000, 3)
    assert np.corrcoef(drawn[:, 0, p], drawn[:, 0, r])[0, 1] == pytest.approx(1, abs=1e-9)
    assert abs(np.corrcoef(drawn[:, 0, p], drawn[:, 0, e])[0, 1]) < 0.03
    assert drawn[:, 0, e].std() == pytest.approx(3e-3, rel=0.03)


def test_whole_deck_is_the_tempco_bench(tmp_path, monkeypatch):
    deck = bench.whole_deck(Path("header.spice"), Path("cells.spice"), Path("/top/havenref.sp"))
    assert '.include "/top/havenref.sp"' in deck and "$ROOT" not in deck
    expected = bench.TEMPCO.read_text().split("\n", 1)[1].replace(bench.TOP_INCLUDE, '"/top/havenref.sp"')
    assert expected.replace("$ROOT/benches/running_state.inc", f'"{bench.ROOT}/benches/running_state.inc"') in deck
    assert Path(bench.ROOT / "benches" / "running_state.inc").is_file()
    moved = tmp_path / "tempco.sp"
    moved.write_text("title\n.include elsewhere.sp\n")
    monkeypatch.setattr(bench, "TEMPCO", moved)
    with pytest.raises(bench.Failure, match="no longer includes"):
        bench.whole_deck(Path("header.spice"), Path("cells.spice"), Path("/top/havenref.sp"))


class SweptBench:
    header = Path("header.spice")
    netlist = Path("cells.spice")

    def __init__(self, garbled):
        self.garbled = garbled

    def run(self, name, deck):
        pass

    def read(self, name):
        path = CASES / ("tempco_first_point_off.dat" if name == f"tempco_code{self.garbled}.dat"
                        else "tempco_largest_bend.dat")
        return wrdata.read(path)


def test_transistor_sweeps_are_read_in_temperature_order():
    vref, iref = bench.transistors(SweptBench(garbled=None))
    real = wrdata.read(CASES / "tempco_largest_bend.dat")
    assert vref.shape == iref.shape == (len(CODES), len(bench.TEMPS))
    assert vref[0, 0] == real["vref"][-1] and vref[0, -1] == real["vref"][0]
    assert iref[0, 0] == pytest.approx(real["iref"][-1] * 1e-6, rel=1e-12)


@pytest.mark.parametrize("garbled", [0, 7])
def test_transistor_sweep_with_a_point_off_its_curve_fails(garbled):
    with pytest.raises(bench.Failure, match=f"code {garbled} has a point off"):
        bench.transistors(SweptBench(garbled))


def test_mismatch_header_keeps_the_other_options(tmp_path):
    header = ".option seed=1 reltol=1e-4\n.temp 27\n"
    assert ".option seed=7 reltol=1e-4" in bench.mismatch_header(header, 7)
