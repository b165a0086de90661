import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import loopgain, settle, tc, wrdata  # noqa: E402
from stability import break_loop  # noqa: E402


def write_wrdata(path, columns):
    names = "".join(f" {name:<15}" for name in columns)
    rows = zip(*columns.values())
    path.write_text(names + "\n" + "".join("".join(f" {x: .8e}" for x in row) + " \n" for row in rows))


def run_ngspice(deck, folder):
    shutil.copy(CASES / deck, folder)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def run_script(script, folder, *arguments, **environment):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder), **environment})
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


def two_pole(freq, a0, p1, p2):
    s = 1j * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def two_pole_margin(a0, p1, p2):
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(unity / p1) + np.arctan(unity / p2)), unity


# WRDATA

@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_ngspice("wrdata_rc.sp", folder)
    return folder


def test_wrdata_ac_columns_are_complex(rc_run):
    data = wrdata.read(rc_run / "rc_ac.dat")
    assert list(data) == ["frequency", "v(out)", "vdb(out)", "i(v1)"]
    h = 1 / (1 + 2j * np.pi * data["frequency"] * 1e-3)
    assert np.allclose(data["v(out)"], h, rtol=1e-6)
    assert np.allclose(data["i(v1)"], -(1 - h) / 1e3, rtol=1e-6)
    assert not np.iscomplexobj(data["vdb(out)"])
    assert np.allclose(data["vdb(out)"], 20 * np.log10(abs(h)), atol=1e-6)


def test_wrdata_tran_columns_are_real(rc_run):
    data = wrdata.read(rc_run / "rc_tran.dat")
    assert list(data) == ["time", "v(out)", "v(in)"]
    assert not np.iscomplexobj(data["v(out)"])
    assert data["v(out)"][-1] == pytest.approx(1 - np.exp(-5), abs=1e-3)


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0.0 1.0\n 1.0\n",
    " time v(out)\n 0.0 1.0 2.0\n",
    " time v(out)\n 0.0 abc\n",
    " time v(out)\n 0.0 nan\n",
    " 0.0 1.0\n 1.0 2.0\n",
    " time v(a) v(b) v(a)\n 0 1 2 3\n",
])
def test_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        wrdata.read(path)


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        wrdata.read(tmp_path / "absent.dat")


def test_wrdata_needs_every_named_column(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" time vref\n 0 0.5\n 1 0.5\n")
    assert set(wrdata.read(path, need=("vref",))) == {"time", "vref"}
    with pytest.raises(ValueError, match="iref"):
        wrdata.read(path, need=("vref", "iref"))


# TEMPERATURE COEFFICIENT

def test_box_tc_of_parabola():
    temp = np.arange(-20, 101, dtype=float)
    curvature = 1e-6
    vref = 0.5 * (1 + curvature * (temp - 27) ** 2)
    mean_square = (121**2 - 1) / 12 + (40 - 27) ** 2
    expected = curvature * 73**2 / ((1 + curvature * mean_square) * 120) * 1e6
    assert tc.box_tc_ppm(temp, vref) == pytest.approx(expected, rel=1e-9)


def test_box_tc_of_line_is_its_slope():
    temp = np.linspace(-20, 100, 7)
    assert tc.box_tc_ppm(temp, 1e-6 * (1 - 2e-4 * (temp - 40))) == pytest.approx(200, rel=1e-9)


@pytest.mark.parametrize("temp, value", [
    ([0, 50], [1, 1.1]),
    ([0, 50, 100], [1, 1.1]),
    ([0, np.nan, 100], [1, 1.1, 1.2]),
    ([0, 50, 100], [1, np.nan, 1.2]),
    ([25, 25, 25], [1, 1.1, 1.2]),
    ([0, 50, 100], [-1, 0, 1]),
])
def test_box_tc_rejects_bad_input(temp, value):
    with pytest.raises(ValueError):
        tc.box_tc_ppm(temp, value)


def test_best_code_takes_smallest_in_either_order():
    assert tc.best_code({0: 20.0, 1: 50.0, 2: 35.0}) == 0
    assert tc.best_code({0: 50.0, 1: 20.0, 2: 35.0}) == 1
    assert tc.best_code({0: 50.0, 1: 35.0, 2: 20.0}) == 2


def test_best_code_tie_goes_to_lower_code():
    assert tc.best_code({5: 10.0, 3: 10.0, 1: 30.0}) == 3


@pytest.mark.parametrize("tcs", [{}, {0: 10.0, 1: float("nan")}])
def test_best_code_rejects_bad_input(tcs):
    with pytest.raises(ValueError):
        tc.best_code(tcs)


# SWEEP CONTINUITY
# Real sweeps of the tempco bench: sample 38 at tt, code 4, whose first point came from an
# unsettled 10 us transient fallback (commit f0f3d0c), and the nominal fast_hot sweep of code 7,
# whose bend near 100 C is the largest seen on a real curve.
FIRST_POINT_OFF = CASES / "tempco_first_point_off.dat"
LARGEST_BEND = CASES / "tempco_largest_bend.dat"


def test_bend_of_parabola():
    temp = np.arange(100, -25, -5, dtype=float)
    value = 0.5 - 1e-4 * (temp - 40) - 1e-6 * (temp - 40) ** 2
    assert tc.bend(temp, value) == pytest.approx(2e-6 * 25 / value.mean(), rel=1e-6)


def test_bend_of_line_is_zero():
    temp = np.arange(-20, 105, 5, dtype=float)
    assert tc.bend(temp, 0.5 + 3e-4 * temp) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("offset", [2e-3, -2e-3, 20e-3])
def test_bend_tells_first_point_off_from_real_curve(offset):
    data = wrdata.read(LARGEST_BEND, need=("vref", "iref"))
    temp, vref = data["temp-sweep"], data["vref"]
    assert 2e-4 < tc.bend(temp, vref) < tc.BEND_LIMIT
    assert 2e-4 < tc.bend(temp, data["iref"]) < tc.BEND_LIMIT
    garbled = vref.copy()
    garbled[0] += offset
    assert tc.bend(temp, garbled) > tc.BEND_LIMIT


def test_bend_catches_real_first_point_off():
    data = wrdata.read(FIRST_POINT_OFF, need=("vref", "iref"))
    temp = data["temp-sweep"]
    assert tc.bend(temp, data["vref"]) > 20 * tc.BEND_LIMIT
    assert tc.bend(temp[1:], data["vref"][1:]) < tc.BEND_LIMIT


def test_bend_takes_largest_in_either_order():
    temp = np.arange(0, 50, 5, dtype=float)
    small, large = np.full(10, 0.5), np.full(10, 0.5)
    small[0] += 1e-3
    small[-1] += 4e-3
    large[0] += 4e-3
    large[-1] += 1e-3
    assert tc.bend(temp, small) == pytest.approx(4e-3 / small.mean(), rel=1e-9)
    assert tc.bend(temp, large) == pytest.approx(4e-3 / large.mean(), rel=1e-9)


@pytest.mark.parametrize("temp, value", [
    ([0, 5], [1, 1.1]),
    ([0, 5, 10], [1, 1.1]),
    ([0, 5, 15], [1, 1.1, 1.2]),
    ([0, 0, 0], [1, 1.1, 1.2]),
    ([0, np.nan, 10], [1, 1.1, 1.2]),
    ([0, 5, 10], [1, np.nan, 1.2]),
    ([0, 5, 10], [-1, 0, 1]),
])
def test_bend_rejects_bad_input(temp, value):
    with pytest.raises(ValueError):
        tc.bend(temp, value)


# SETTLING

def test_crossing_time_by_edge():
    t = np.arange(7.0)
    v = np.array([0, 1, 2, 3, 2, 1, 0], dtype=float)
    assert settle.crossing_time(t, v, 1.5) == pytest.approx(1.5)
    assert settle.crossing_time(t, v, 1.5, rising=False) == pytest.approx(4.5)
    assert settle.crossing_time(t, v, 2.75) == pytest.approx(2.75)


def test_crossing_time_takes_first_of_several():
    t = np.arange(6.0)
    v = np.array([0, 2, 0, 2, 0, 2], dtype=float)
    assert settle.crossing_time(t, v, 1.0) == pytest.approx(0.5)
    assert settle.crossing_time(t, v, 1.0, rising=False) == pytest.approx(1.5)


def test_crossing_time_rejects_no_crossing():
    t = np.arange(5.0)
    with pytest.raises(ValueError):
        settle.crossing_time(t, t, 10)
    with pytest.raises(ValueError):
        settle.crossing_time(t, t, 2, rising=False)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_rc_step(sign):
    tau, start = 2e-6, 1e-6
    t = np.linspace(0, start + 12 * tau, 20001)
    v = 1 - sign * np.where(t > start, np.exp(-(t - start) / tau), 1)
    assert settle.settling_time(t, v, start, final=1.0) == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settling_time_counts_a_late_excursion():
    t = np.arange(11.0)
    v = np.array([1, 1, 1, 1.5, 1, 1, 1, 1, 1, 1, 1])
    assert settle.settling_time(t, v, 0.0) == pytest.approx(3.98)


def test_settling_time_inside_from_start_is_zero():
    t = np.arange(11.0)
    v = 1 + 0.005 * np.cos(t)
    assert settle.settling_time(t, v, 2.5, final=1.0) == 0


def test_settling_time_rejects_too_short_hold():
    t = np.arange(11.0)
    v = np.array([0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1.0])
    with pytest.raises(ValueError):
        settle.settling_time(t, v, 0.0)
    with pytest.raises(ValueError):
        settle.settling_time(t[:-1], np.r_[v[:-2], 1.0], 0.0, min_hold=2.0)


@pytest.mark.parametrize("t, v, start", [
    ([0, 1, 2, 3], [0, 1, 1, 1], 5.0),
    ([0, 1, 2, 3], [0, 1, 1, 1], -1.0),
    ([0, 1, 2, 3], [0, np.nan, 1, 1], 0.0),
    ([0, 2, 1, 3], [0, 1, 1, 1], 0.0),
    ([0, 1, 2, 3], [0, 1, 1], 0.0),
])
def test_settling_time_rejects_bad_input(t, v, start):
    with pytest.raises(ValueError):
        settle.settling_time(t, v, start)


# LOOP GAIN

def test_tian_matches_analytic_loop(tmp_path):
    run_ngspice("tian_loop.sp", tmp_path)
    voltage = wrdata.read(tmp_path / "tian_voltage.dat")
    current = wrdata.read(tmp_path / "tian_current.dat")
    T = loopgain.tian(voltage["v(fb)"], voltage["i(vprobe)"], current["v(fb)"], current["i(vprobe)"])

    s = 2j * np.pi * voltage["frequency"]
    g_top = 1 / 50e3
    y_out = 1 / 100e3 + s * 1e-12
    y_fb = 1 / 50e3 + s * 2e-12 + 1 / 1e6 + s * 0.5e-12
    expected = 1e-3 * g_top / ((y_out + g_top) * (y_fb + g_top) - g_top**2)
    assert T[0].real > 0
    assert np.allclose(T, expected, rtol=1e-5)


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(1, 9, 801)
    a0, p1, p2 = 1000, 2 * np.pi * 1e3, 2 * np.pi * 1e6
    pm, unity = two_pole_margin(a0, p1, p2)
    pm_deg, f_unity = loopgain.phase_margin(freq, two_pole(2 * np.pi * freq, a0, p1, p2))
    assert pm_deg == pytest.approx(pm, abs=0.1)
    assert f_unity == pytest.approx(unity / (2 * np.pi), rel=1e-3)


def test_phase_margin_with_positive_feedback_at_dc():
    freq = np.logspace(1, 9, 801)
    a0, p1, p2 = 1000, 2 * np.pi * 1e3, 2 * np.pi * 1e6
    pm, _ = two_pole_margin(a0, p1, p2)
    pm_deg, _ = loopgain.phase_margin(freq, -two_pole(2 * np.pi * freq, a0, p1, p2))
    assert pm_deg <= 0
    assert pm_deg == pytest.approx(pm - 180, abs=0.1)


def three_crossings(phase_at):
    # |T| in dB is piecewise linear in log f and crosses 0 dB at 100 Hz, 3.16 kHz and 100 kHz
    x = np.linspace(1, 6, 337)
    magnitude_db = np.interp(x, [1, 3, 4, 6], [20, -20, 20, -20])
    return 10**x, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_at(x)))


def test_phase_margin_worst_crossing_is_last():
    freq, T = three_crossings(lambda x: -30 * x - 30)
    pm_deg, f_unity = loopgain.phase_margin(freq, T)
    assert pm_deg == pytest.approx(0, abs=1e-6)
    assert f_unity == pytest.approx(1e5, rel=1e-6)


def test_phase_margin_worst_crossing_is_first():
    freq, T = three_crossings(lambda x: 30 * x - 200)
    pm_deg, f_unity = loopgain.phase_margin(freq, T)
    assert pm_deg == pytest.approx(40, abs=1e-6)
    assert f_unity == pytest.approx(1e2, rel=1e-6)


@pytest.mark.parametrize("case", ["below_one", "never_crosses", "nan", "unsorted", "non_positive", "lengths"])
def test_phase_margin_rejects_bad_input(case):
    freq = np.logspace(1, 9, 81)
    T = two_pole(2 * np.pi * freq, 1000, 2 * np.pi * 1e3, 2 * np.pi * 1e6)
    if case == "below_one":
        T = T / 2000
    elif case == "never_crosses":
        T = np.full_like(T, 10)
    elif case == "nan":
        T[40] = np.nan
    elif case == "unsorted":
        freq[[10, 11]] = freq[[11, 10]]
    elif case == "non_positive":
        freq[0] = 0
    else:
        T = T[:-1]
    with pytest.raises(ValueError):
        loopgain.phase_margin(freq, T)


# STABILITY BENCH

TOP = """.subckt havenref VDD VSS EN TRIM0 TRIM1 TRIM2 VREF IREF
xota_ptat VDD VSS EN ref ptat_r ptat_g ota w = 2u
xota_ctat VDD VSS EN ref
* inputs
+ ctat_r  ctat_g
+ota
.ends havenref
"""


def test_break_loop_on_first_line():
    text, net = break_loop(TOP, "xota_ptat", 4, "cut")
    assert net == "ptat_r"
    assert "xota_ptat VDD VSS EN ref cut ptat_g ota w = 2u\n" in text
    assert text.replace("cut", "ptat_r", 1) == TOP


def test_break_loop_on_continued_line():
    text, net = break_loop(TOP, "XOTA_CTAT", 4, "cut")
    assert net == "ctat_r"
    assert "+ cut  ctat_g\n" in text
    assert text.replace("cut", "ctat_r", 1) == TOP


def test_break_loop_rejects_missing_instance_or_port():
    with pytest.raises(ValueError):
        break_loop(TOP, "xota_bias", 4, "cut")
    with pytest.raises(ValueError):
        break_loop(TOP, "xota_ctat", 6, "cut")


def stand_in(folder, vdd, netlist=CASES / "standin_cells.sp"):
    return run_script("stability.py", folder, str(CASES / "standin_havenref.sp"),
                      str(CASES / "standin_running_state.inc"), SIGNOFF_HEADER=str(CASES / "standin_header.sp"),
                      SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=vdd)


def test_stability_bench_on_stand_in(tmp_path):
    done, figures = stand_in(tmp_path, "1.2")
    assert done.returncode == 0, done.stderr
    for loop, (p1, p2) in {"ptat": (1 / (10e6 * 1e-12), 1 / (500e3 * 2e-12)),
                           "ctat": (1 / (5e6 * 2e-12), 1 / (1e6 * 0.5e-12))}.items():
        pm, unity = two_pole_margin(100, p1, p2)
        assert figures[f"{loop}_pm_deg"] == pytest.approx(pm, abs=0.2)
        assert figures[f"{loop}_fu_khz"] == pytest.approx(unity / (2 * np.pi) / 1e3, rel=0.01)
        assert figures[f"{loop}_dc_gain_db"] == pytest.approx(40, abs=0.01)
    assert "running" not in figures


def test_stability_bench_reports_dead_circuit(tmp_path):
    done, figures = stand_in(tmp_path, "0")
    assert done.returncode == 0, done.stderr
    assert figures == {"ptat_pm_deg": 0, "running": 0, "ctat_pm_deg": 0}


def test_stability_bench_fails_without_netlist(tmp_path):
    done, _ = stand_in(tmp_path, "1.2", netlist=tmp_path / "absent.sp")
    assert done.returncode == 1
    assert done.stderr.strip()


# POST SCRIPTS

def write_tempco(folder, skip=None, dead=None, garbled=None):
    temp = np.linspace(100, -20, 25)
    for code in range(8):
        if code == skip:
            continue
        curvature = 1e-6 * (1 + abs(code - 5))
        vref = 0.5 * (1 + curvature * (temp - 40) ** 2)
        if code == dead:
            vref = np.where(temp > 80, 1e-3, vref)
        if code == garbled:
            vref[0] -= 20e-3
        iref = 1.0 * (1 + 3e-4 * (temp - 40)) + 0.01 * code
        write_wrdata(folder / f"tempco_code{code}.dat", {"temp-sweep": temp, "vref": vref, "iref": iref})
    return temp


def test_tempco_post_picks_best_code(tmp_path):
    temp = write_tempco(tmp_path)
    done, figures = run_script("tempco_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["best_code"] == 5

    mean_square = np.mean((temp - 40) ** 2)
    for code in range(8):
        curvature = 1e-6 * (1 + abs(code - 5))
        expected = curvature * 60**2 / ((1 + curvature * mean_square) * 120) * 1e6
        assert figures[f"vref_tc_code{code}_ppm"] == pytest.approx(expected, rel=1e-5)
    assert figures["vref_tc_ppm"] == figures["vref_tc_code5_ppm"]
    assert figures["iref_tc_ppm"] == pytest.approx(3e-4 * 120 / (1.05 * 120) * 1e6, rel=1e-5)
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["vref_tc_ppm", "iref_tc_ppm", "best_code", *(f"vref_tc_code{code}_ppm" for code in range(8)),
                     "running"]
    assert figures["running"] == 1


@pytest.mark.parametrize("dead", [5, 2])
def test_tempco_post_marks_a_dead_code(tmp_path, dead):
    write_tempco(tmp_path, dead=dead)
    done, figures = run_script("tempco_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["running"] == 0
    assert figures[f"vref_tc_code{dead}_ppm"] == 1e6
    assert figures["best_code"] == (4 if dead == 5 else 5)


@pytest.mark.parametrize("garbled", [5, 2])
def test_tempco_post_fails_a_sample_with_a_point_off_its_curve(tmp_path, garbled):
    write_tempco(tmp_path, garbled=garbled)
    done, figures = run_script("tempco_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vref_tc_ppm"] == 1e6
    assert figures["iref_tc_ppm"] == 1e6
    assert figures["best_code"] == -1
    assert figures["running"] == 0
    assert figures[f"vref_tc_code{garbled}_ppm"] == 1e6
    assert figures[f"vref_tc_code{7 - garbled}_ppm"] < 1e3
    assert f"codes [{garbled}]" in done.stderr


def test_tempco_post_passes_the_largest_real_bend(tmp_path):
    for code in range(8):
        shutil.copy(LARGEST_BEND, tmp_path / f"tempco_code{code}.dat")
    done, figures = run_script("tempco_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["running"] == 1
    assert figures["best_code"] == 0
    assert figures["vref_tc_ppm"] == pytest.approx(204.1, abs=0.05)


@pytest.mark.parametrize("code", [2, 6])
def test_tempco_post_reads_one_code_when_only_code_names_it(tmp_path, code):
    write_tempco(tmp_path, skip=7 - code)
    done, figures = run_script("tempco_post.py", tmp_path, SIGNOFF_ONLY_CODE=f"{code}.0")
    assert done.returncode == 0, done.stderr
    assert figures["best_code"] == code
    assert set(figures) == {"vref_tc_ppm", "iref_tc_ppm", "best_code", f"vref_tc_code{code}_ppm", "running"}
    assert figures["vref_tc_ppm"] == figures[f"vref_tc_code{code}_ppm"]
    mean_square = np.mean((np.linspace(100, -20, 25) - 40) ** 2)
    curvature = 1e-6 * (1 + abs(code - 5))
    assert figures["vref_tc_ppm"] == pytest.approx(curvature * 60**2 / ((1 + curvature * mean_square) * 120) * 1e6,
                                                   rel=1e-5)


def test_tempco_post_reads_every_code_for_the_default_only_code(tmp_path):
    write_tempco(tmp_path)
    done, figures = run_script("tempco_post.py", tmp_path, SIGNOFF_ONLY_CODE="-1")
    assert done.returncode == 0, done.stderr
    assert figures["best_code"] == 5
    assert all(f"vref_tc_code{code}_ppm" in figures for code in range(8))


@pytest.mark.parametrize("only", ["8", "2.5", "two", "inf", ""])
def test_tempco_post_fails_on_a_code_it_cannot_read(tmp_path, only):
    write_tempco(tmp_path)
    done, figures = run_script("tempco_post.py", tmp_path, SIGNOFF_ONLY_CODE=only)
    assert done.returncode == 1
    assert figures == {}


def test_tempco_post_fails_when_the_named_code_was_not_swept(tmp_path):
    write_tempco(tmp_path, skip=4)
    done, figures = run_script("tempco_post.py", tmp_path, SIGNOFF_ONLY_CODE="4")
    assert done.returncode == 1
    assert figures == {}


def test_inside_window():
    assert tc.inside([0.4, 0.5, 0.6], 0.3, 0.7)
    assert not tc.inside([0.4, 0.5, 0.71], 0.3, 0.7)
    assert not tc.inside([0.29, 0.5, 0.6], 0.3, 0.7)


@pytest.mark.parametrize("value, low, high", [([], 0, 1), ([0.5, float("nan")], 0, 1), ([0.5], 1, 0)])
def test_inside_rejects_bad_input(value, low, high):
    with pytest.raises(ValueError):
        tc.inside(value, low, high)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_tempco_post_fails_on_bad_file(tmp_path, damage):
    write_tempco(tmp_path, skip=3 if damage == "missing" else None)
    if damage == "garbled":
        (tmp_path / "tempco_code6.dat").write_text(" temp-sweep vref iref\n 1 2\n")
    done, figures = run_script("tempco_post.py", tmp_path)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1
    assert figures == {}


# Code 4 of the nominal run at slow_cold: 105.6 ppm/C from -20 to 100 C, and 43.9 ppm/C if the sweep
# had stopped at 20 C.
SLOW_COLD_CODE4 = CASES / "tempco_slow_cold_code4.dat"


def write_slow_cold(folder, change=None, codes=range(8)):
    data = wrdata.read(SLOW_COLD_CODE4)
    for code in range(8):
        columns = dict(data)
        if code in codes and change:
            columns = change(columns)
        write_wrdata(folder / f"tempco_code{code}.dat", columns)


def cut_at_20_c(columns):
    kept = columns["temp-sweep"] >= 20
    return {name: values[kept] for name, values in columns.items()}


def test_tempco_post_reads_the_whole_slow_cold_sweep(tmp_path):
    write_slow_cold(tmp_path)
    done, figures = run_script("tempco_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vref_tc_ppm"] == pytest.approx(105.6, abs=0.05)
    assert figures["running"] == 1


@pytest.mark.parametrize("codes", [[4], range(8)])
def test_tempco_post_fails_a_sweep_cut_at_20_c(tmp_path, codes):
    write_slow_cold(tmp_path, cut_at_20_c, codes)
    done, figures = run_script("tempco_post.py", tmp_path)
    assert done.returncode == 1
    assert "17 points from 100 to 20 C" in done.stderr
    assert figures == {}


@pytest.mark.parametrize("grid", ["4 C steps", "shifted", "point missing", "point repeated", "rising"])
def test_tempco_post_fails_a_sweep_off_the_deck_grid(tmp_path, grid):
    def change(columns):
        temp = columns["temp-sweep"].copy()
        if grid == "4 C steps":
            temp = np.linspace(100, 4, 25)
        elif grid == "shifted":
            temp = temp + 1
        elif grid == "point missing":
            return {name: np.delete(values, 12) for name, values in columns.items()}
        elif grid == "point repeated":
            temp[12] = temp[11]
        else:
            return {name: values[::-1] for name, values in columns.items()}
        return columns | {"temp-sweep": temp}

    write_slow_cold(tmp_path, change, [6])
    done, figures = run_script("tempco_post.py", tmp_path)
    assert done.returncode == 1
    assert "tempco_code6.dat" in done.stderr
    assert figures == {}


def write_wakeup(folder, level=0.5, names=("en", "vref"), stop=140e-6, early=0.0):
    """A wake-up record: EN rises at 20 us as in the deck, and VREF follows 0.5 us later with a 2 us
    time constant. early is VREF before EN rises."""
    tau = 2e-6
    time = np.linspace(0, stop, int(round(stop / 20e-9)) + 1)
    en = np.clip((time - 20e-6) / 0.1e-6, 0, 1) * 1.2
    vref = np.where(time < 20.5e-6, early, level * (1 - np.exp(-np.clip(time - 20.5e-6, 0, None) / tau)))
    write_wrdata(folder / "wakeup.dat", {"time": time, names[0]: en, names[1]: vref})
    return tau


def expected_settling(tau):
    """From EN at half the supply (20.05 us) to VREF within 1 % (20.5 us + tau ln 100)."""
    return (0.45e-6 + tau * np.log(100)) * 1e6


def test_wakeup_post_settling(tmp_path):
    tau = write_wakeup(tmp_path)
    done, figures = run_script("wakeup_post.py", tmp_path, SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    assert figures["settle_us"] == pytest.approx(expected_settling(tau), rel=2e-3)
    assert figures["running"] == 1


def test_wakeup_post_takes_the_power_on_stop_when_named(tmp_path):
    tau = write_wakeup(tmp_path, stop=250e-6)
    done, figures = run_script("wakeup_post.py", tmp_path, "power_on", SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    assert figures["settle_us"] == pytest.approx(expected_settling(tau), rel=2e-3)
    done, figures = run_script("wakeup_post.py", tmp_path, SIGNOFF_VDD="1.2")
    assert done.returncode == 1
    assert "not at the deck's stop of 140 us" in done.stderr


def test_wakeup_post_dead_circuit(tmp_path):
    write_wakeup(tmp_path, level=0.0)
    done, figures = run_script("wakeup_post.py", tmp_path, SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    assert figures == {"settle_us": 1000, "running": 0}


@pytest.mark.parametrize("stop", [30e-6, 40e-6, 139e-6, 250e-6])
def test_wakeup_post_fails_a_record_of_another_length(tmp_path, stop):
    write_wakeup(tmp_path, stop=stop)
    done, figures = run_script("wakeup_post.py", tmp_path, SIGNOFF_VDD="1.2")
    assert done.returncode == 1
    assert f"ends at {stop * 1e6:g} us" in done.stderr
    assert figures == {}


@pytest.mark.parametrize("early", [0.5, -0.5, 0.06])
def test_wakeup_post_fails_vref_up_before_en_rises(tmp_path, early):
    write_wakeup(tmp_path, early=early)
    done, figures = run_script("wakeup_post.py", tmp_path, SIGNOFF_VDD="1.2")
    assert done.returncode == 1
    assert "before EN rises" in done.stderr
    assert figures == {}


def test_wakeup_post_passes_vref_just_off_zero_before_en_rises(tmp_path):
    tau = write_wakeup(tmp_path, early=0.04)
    done, figures = run_script("wakeup_post.py", tmp_path, SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    assert figures["settle_us"] == pytest.approx(expected_settling(tau), rel=2e-3)


@pytest.mark.parametrize("damage", ["missing", "no_column", "no_edge", "unknown_deck"])
def test_wakeup_post_fails_on_bad_file(tmp_path, damage):
    if damage == "no_column":
        write_wakeup(tmp_path, names=("en", "out"))
    elif damage in ("no_edge", "unknown_deck"):
        write_wakeup(tmp_path)
    arguments = ["power_up"] if damage == "unknown_deck" else []
    done, figures = run_script("wakeup_post.py", tmp_path, *arguments,
                               SIGNOFF_VDD="3.3" if damage == "no_edge" else "1.2")
    assert done.returncode == (2 if damage == "unknown_deck" else 1)
    assert len(done.stderr.strip().splitlines()) == 1
    assert figures == {}


INJECTORS = ("@n.xdut.xstart.xpinj.nsg13_lv_pmos[ids]", "@n.xdut.xstart.xcinj.nsg13_lv_pmos[ids]")


def injector_current(time, windows):
    """Injector drain current, -2 uA inside each (start, end) window in seconds and -1 pA elsewhere."""
    current = np.full_like(time, -1e-12)
    for start, end in windows:
        current[(time >= start) & (time <= end)] = -2e-6
    return current


def write_en_level(folder, ptat, ctat, names=INJECTORS, stop=350e-6):
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    write_wrdata(folder / "en_level.dat",
                 {"time": time, names[0]: injector_current(time, ptat), names[1]: injector_current(time, ctat)})


@pytest.mark.parametrize("order", [1, -1])
def test_en_level_post_takes_longest_injector_in_either_order(tmp_path, order):
    windows = [[(5e-6, 8e-6)], [(5e-6, 6e-6), (60e-6, 61e-6)]]
    write_en_level(tmp_path, *windows[::order])
    done, figures = run_script("en_level_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["injector_on_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["injector_fires"] == 3


def test_en_level_post_joins_pulses_closer_than_10_us(tmp_path):
    # Three 1 us pulses 4 us apart read as one run of 11 us, as a relaxation oscillation would.
    write_en_level(tmp_path, [(5e-6, 6e-6), (100e-6, 101e-6), (105e-6, 106e-6), (110e-6, 111e-6)], [(5e-6, 6e-6)])
    done, figures = run_script("en_level_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["injector_on_us"] == pytest.approx(11.0, abs=0.02)
    assert figures["injector_fires"] == 3


def test_en_level_post_injector_on_at_the_end_fails(tmp_path):
    write_en_level(tmp_path, [(5e-6, 6e-6)], [(5e-6, 6e-6), (300e-6, 350e-6)])
    done, figures = run_script("en_level_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["injector_on_us"] == 1000


@pytest.mark.parametrize("order", [1, -1])
def test_en_level_post_voids_a_run_without_a_pulse_at_the_first_rise(tmp_path, order):
    # One injector fires only on the later steps, in either loop.
    windows = [[(5e-6, 7e-6), (250e-6, 252e-6)], [(250e-6, 252e-6)]]
    write_en_level(tmp_path, *windows[::order])
    done, figures = run_script("en_level_post.py", tmp_path)
    silent, firing = INJECTORS[::order][::-1]
    assert done.returncode == 1
    assert silent in done.stderr and firing not in done.stderr
    assert figures == {}


def test_en_level_post_voids_a_run_in_which_no_injector_fires(tmp_path):
    write_en_level(tmp_path, [], [])
    done, figures = run_script("en_level_post.py", tmp_path)
    assert done.returncode == 1
    assert "after the first EN rise at 5 us" in done.stderr
    assert figures == {}


@pytest.mark.parametrize("stop", [30e-6, 300e-6, 400e-6])
def test_en_level_post_voids_a_record_of_another_length(tmp_path, stop):
    write_en_level(tmp_path, [(5e-6, 6.8e-6)], [(5e-6, 6e-6)], stop=stop)
    done, figures = run_script("en_level_post.py", tmp_path)
    assert done.returncode == 1
    assert f"ends at {stop * 1e6:g} us" in done.stderr
    assert figures == {}


@pytest.mark.parametrize("damage", ["missing", "no_column"])
def test_en_level_post_fails_on_bad_file(tmp_path, damage):
    if damage == "no_column":
        write_en_level(tmp_path, [(5e-6, 6e-6)], [(5e-6, 6e-6)], names=(INJECTORS[0], "v(vref)"))
    done, figures = run_script("en_level_post.py", tmp_path)
    assert done.returncode == 1
    assert figures == {}


# POWER DOWN

POWER_DOWN_VDD = 1.2
POWER_DOWN_ORDER = (4, 5, 6, 7, 0, 1, 2, 3)
POWER_DOWN_CLAMPS = ("@n.xdut.xenable.xcpp.nsg13_lv_pmos[ids]", "@n.xdut.xenable.xccp.nsg13_lv_pmos[ids]",
                     "@n.xdut.xenable.xcpn.nsg13_lv_nmos[ids]", "@n.xdut.xenable.xccn.nsg13_lv_nmos[ids]")


def pin_currents(code, worst):
    """Settled source currents in A with EN low, signed as ngspice gives them, and their sum of magnitudes."""
    currents = {"i(vdd)": -(40e-9 + 2e-9 * code + (30e-9 if code == worst else 0)), "i(ven)": 0.5e-9,
                "i(vload)": 0.6e-9}
    for bit in range(3):
        currents[f"i(vt{bit})"] = -3e-9 if code >> bit & 1 else 0.2e-9
    return currents, sum(abs(value) for value in currents.values())


def write_power_down(folder, worst=7, order=POWER_DOWN_ORDER, running=True, drift=0.0, drop=()):
    """A power-down record as the deck writes it.

    EN falls at 150 us, the first code holds for 150 us and every other for 10 us. Each pin edge takes
    0.2 us and draws 5 uA from VDD meanwhile. Each code's currents settle from 50 nA above, with a time
    constant of 16 us after EN falls and 0.2 us after a code change. drift (A/s) keeps the worst
    code's VDD current rising to the end of its run.
    """
    edge = 0.2e-6
    starts = np.round([150e-6] + [300e-6 + 10e-6 * k for k in range(len(order) - 1)], 12)
    time = np.round(np.arange(0, starts[-1] + 10e-6, 0.05e-6), 12)
    columns = {"time": time, "enx": POWER_DOWN_VDD * np.clip((150e-6 + edge - time) / edge, 0, 1),
               "vref": np.where(time < 150e-6, 0.5 if running else 0.0, 0.0)}

    # PIN SOURCES
    for bit in range(3):
        points, levels = [0.0], [4 >> bit & 1]
        for before, code, start in zip(order, order[1:], starts[1:]):
            points += [start, start + edge]
            levels += [before >> bit & 1, code >> bit & 1]
        columns[f"t{bit}x"] = POWER_DOWN_VDD * np.interp(time, points, levels)

    # SOURCE CURRENTS
    columns["i(vdd)"] = np.full_like(time, -7e-6 if running else -1e-9)
    columns["i(vload)"] = np.full_like(time, 1e-6 if running else 0.0)
    for name in ("i(ven)", "i(vt0)", "i(vt1)", "i(vt2)"):
        columns[name] = np.zeros_like(time)
    for k, (code, start) in enumerate(zip(order, starts)):
        held = time > start
        currents, _ = pin_currents(code, worst)
        for name, value in currents.items():
            columns[name][held] = value
        since = np.clip(time[held] - start - edge, 0, None)
        tau = 16e-6 if k == 0 else 0.2e-6
        columns["i(vdd)"][held] -= 50e-9 * np.exp(-since / tau) + drift * since * (code == worst)
        if k > 0:
            columns["i(vdd)"][(time > start) & (time < start + edge)] = -5e-6

    for name, value in zip(POWER_DOWN_CLAMPS, (4e-9, 3e-9, 0.6e-9, 0.5e-9)):
        columns[name] = np.full_like(time, value)
    for name in drop:
        del columns[name]
    write_wrdata(folder / "power_down.dat", columns)


def run_power_down(folder):
    return run_script("power_down_post.py", folder, SIGNOFF_VDD=str(POWER_DOWN_VDD))


@pytest.mark.parametrize("worst", [4, 3, 7])
def test_power_down_post_takes_worst_code_wherever_it_is_held(tmp_path, worst):
    # Code 4 is held first, right after EN falls, and code 3 last.
    write_power_down(tmp_path, worst=worst)
    done, figures = run_power_down(tmp_path)
    assert done.returncode == 0, done.stderr
    currents, total = pin_currents(worst, worst)
    assert figures["worst_code"] == worst
    assert figures["idd_na"] == pytest.approx(total * 1e9, rel=1e-4)
    for code in range(8):
        assert figures[f"idd_code{code}_na"] == pytest.approx(pin_currents(code, worst)[1] * 1e9, rel=1e-4)
    for pin, name in (("vdd", "i(vdd)"), ("en", "i(ven)"), ("trim0", "i(vt0)"), ("trim1", "i(vt1)"),
                      ("trim2", "i(vt2)"), ("iref", "i(vload)")):
        assert figures[f"{pin}_na"] == pytest.approx(abs(currents[name]) * 1e9, rel=1e-4)
    assert figures["idd_drift_na"] < 0.01
    assert figures["ptat_master_clamp_na"] == pytest.approx(4.0)
    assert figures["ctat_gate_clamp_na"] == pytest.approx(0.5)
    assert figures["ran"] == 1


def test_power_down_post_counts_pins_by_magnitude():
    # A high trim pin draws current (negative in ngspice) and a low one gives it back; both add.
    currents, total = pin_currents(7, 7)
    assert total == pytest.approx(40e-9 + 14e-9 + 30e-9 + 0.5e-9 + 0.6e-9 + 9e-9)


def test_power_down_post_shows_unsettled_current(tmp_path):
    # 1 nA/us still rising at the end of the last code reads 4 nA between its last two 4 us spans.
    write_power_down(tmp_path, worst=5, order=(4, 6, 7, 0, 1, 2, 3, 5), drift=1e-9 / 1e-6)
    done, figures = run_power_down(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["worst_code"] == 5
    assert figures["idd_drift_na"] == pytest.approx(4.0, rel=0.02)


def test_power_down_post_dead_circuit_fails_the_row(tmp_path):
    write_power_down(tmp_path, running=False)
    done, figures = run_power_down(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["ran"] == 0
    assert figures["idd_na"] == 1e6


@pytest.mark.parametrize("damage", ["missing", "no_column", "code_missing", "code_twice", "short_code", "no_en_edge"])
def test_power_down_post_fails_on_bad_file(tmp_path, damage):
    if damage == "no_column":
        write_power_down(tmp_path, drop=("i(vt1)",))
    elif damage == "code_missing":
        write_power_down(tmp_path, order=(4, 5, 6, 7, 0, 1, 2))
    elif damage == "code_twice":
        write_power_down(tmp_path, order=(4, 5, 6, 7, 0, 1, 2, 3, 5))
    elif damage == "no_en_edge":
        write_power_down(tmp_path)
        data = wrdata.read(tmp_path / "power_down.dat")
        data["enx"][:] = POWER_DOWN_VDD
        write_wrdata(tmp_path / "power_down.dat", data)
    elif damage == "short_code":
        write_power_down(tmp_path)
        data = wrdata.read(tmp_path / "power_down.dat")
        write_wrdata(tmp_path / "power_down.dat", {name: values[data["time"] < 370e-6 - 4e-6]
                                                    for name, values in data.items()})
    done, figures = run_power_down(tmp_path)

RAMPS = {"1u": 1e-6, "20u": 20e-6, "60u": 60e-6, "1m": 1e-3}


def write_power_on_ramps(folder, delays, tau=2e-6, skip=None, level=0.5, ripple=0.0):
    """One record per ramp: VDD ramps to 1.2 V, VREF starts the given delay after VDD reaches 95 %."""
    for name, ramp in RAMPS.items():
        if name == skip:
            continue
        time = np.arange(0, ramp + 150e-6, 0.1e-6)
        vdd = np.clip(time / ramp, 0, 1) * 1.2
        start = 0.95 * ramp + delays[name]
        vref = level * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
        vref = vref * (1 + ripple * np.sin(2 * np.pi * time / 5e-6))
        write_wrdata(folder / f"power_on_ramp_{name}.dat", {"time": time, "vdd": vdd, "vref": vref})


@pytest.mark.parametrize("slowest", ["20u", "1m"])
def test_power_on_ramps_post_takes_slowest_ramp(tmp_path, slowest):
    delays = {"1u": 3e-6, "20u": 5e-6, "60u": 1e-6, "1m": 0.0}
    delays[slowest] = 20e-6
    write_power_on_ramps(tmp_path, delays)
    done, figures = run_script("power_on_ramps_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    rc = 2e-6 * np.log(100)
    for name, delay in delays.items():
        assert figures[f"settle_ramp_{name}_us"] == pytest.approx((delay + rc) * 1e6, abs=0.02)
    assert figures["settle_us"] == figures[f"settle_ramp_{slowest}_us"]
    assert figures["settle_us"] == pytest.approx((20e-6 + rc) * 1e6, abs=0.02)


@pytest.mark.parametrize("level, ripple", [(0.0, 0.0), (0.5, 0.05)])
def test_power_on_ramps_post_never_settling(tmp_path, level, ripple):
    delays = dict.fromkeys(RAMPS, 1e-6)
    write_power_on_ramps(tmp_path, delays)
    time = np.arange(0, 210e-6, 0.1e-6)
    vdd = np.clip(time / 60e-6, 0, 1) * 1.2
    vref = level * (1 + ripple * np.sin(2 * np.pi * time / 5e-6))
    write_wrdata(tmp_path / "power_on_ramp_60u.dat", {"time": time, "vdd": vdd, "vref": vref})
    done, figures = run_script("power_on_ramps_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["settle_ramp_60u_us"] == 1000
    assert figures["settle_us"] == 1000


DIPS = {"0v_1u": (0.0, 1e-6), "0v_10u": (0.0, 10e-6), "0v2_10u": (0.2, 10e-6)}


def write_supply_dips(folder, delays, tau=2e-6, skip=None):
    """One record per dip: VDD up at 20 us, down at 150 us, back up over 20 us, and VREF restarting
    the given delay after VDD is back at 95 %. VREF also settles after the first ramp, which must
    not start the clock."""
    for name, (level, hold) in DIPS.items():
        if name == skip:
            continue
        time = np.arange(0, 400e-6, 0.1e-6)
        vdd = np.interp(time, [0, 20e-6, 150e-6, 151e-6, 151e-6 + hold, 171e-6 + hold],
                        [0, 1.2, 1.2, level, level, 1.2])
        back = 151e-6 + hold + (0.95 * 1.2 - level) / (1.2 - level) * 20e-6
        vref = np.where(time < 150e-6, 0.5 * (1 - np.exp(-np.clip(time - 25e-6, 0, None) / tau)), 0.0)
        vref = vref + np.where(time >= back + delays[name],
                               0.5 * (1 - np.exp(-np.clip(time - back - delays[name], 0, None) / tau)), 0.0)
        write_wrdata(folder / f"supply_dip_{name}.dat", {"time": time, "vdd": vdd, "vref": vref})


@pytest.mark.parametrize("slowest", ["0v_1u", "0v2_10u"])
def test_supply_dips_start_the_clock_at_the_last_supply_edge(tmp_path, slowest):
    delays = {"0v_1u": 2e-6, "0v_10u": 4e-6, "0v2_10u": 1e-6}
    delays[slowest] = 15e-6
    write_supply_dips(tmp_path, delays)
    done, figures = run_script("power_on_ramps_post.py", tmp_path, "dips")
    assert done.returncode == 0, done.stderr
    rc = 2e-6 * np.log(100)
    for name, delay in delays.items():
        assert figures[f"settle_dip_{name}_us"] == pytest.approx((delay + rc) * 1e6, abs=0.05)
    assert figures["settle_us"] == pytest.approx((15e-6 + rc) * 1e6, abs=0.05)
    assert set(figures) == {"settle_us", *(f"settle_dip_{name}_us" for name in DIPS)}


def test_supply_dips_fail_on_a_missing_record(tmp_path):
    write_supply_dips(tmp_path, dict.fromkeys(DIPS, 1e-6), skip="0v_10u")
    done, figures = run_script("power_on_ramps_post.py", tmp_path, "dips")
    assert done.returncode == 1
    assert figures == {}


def test_post_rejects_an_unknown_record_set(tmp_path):
    write_supply_dips(tmp_path, dict.fromkeys(DIPS, 1e-6))
    done, figures = run_script("power_on_ramps_post.py", tmp_path, "steps")
    assert done.returncode == 2
    assert figures == {}


def test_crossing_time_first_and_last():
    time = np.linspace(0, 4, 401)
    signal = np.where(time < 2, time, time - 2)
    assert settle.crossing_time(time, signal, 0.5) == pytest.approx(0.5, abs=1e-9)
    assert settle.crossing_time(time, signal, 0.5, last=True) == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_column", "no_supply_edge"])
def test_power_on_ramps_post_fails_on_bad_record(tmp_path, damage):
    write_power_on_ramps(tmp_path, dict.fromkeys(RAMPS, 1e-6), skip="20u" if damage == "missing" else None)
    record = tmp_path / "power_on_ramp_20u.dat"
    if damage == "garbled":
        record.write_text(" time vdd vref\n 0 0 0\n 1e-6 0.1\n")
    elif damage == "no_column":
        time = np.arange(0, 170e-6, 0.1e-6)
        write_wrdata(record, {"time": time, "vdd": np.clip(time / 20e-6, 0, 1) * 1.2, "out": 0.5 + 0 * time})
    elif damage == "no_supply_edge":
        time = np.arange(0, 170e-6, 0.1e-6)
        write_wrdata(record, {"time": time, "vdd": 0.5 + 0 * time, "vref": 0.5 + 0 * time})
    done, figures = run_script("power_on_ramps_post.py", tmp_path)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1
    assert figures == {}
