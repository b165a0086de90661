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

from meas import compliance, wrdata  # noqa: E402
from test_meas import run_script, write_wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23


# COMPLIANCE WINDOW

def test_window_of_a_sloped_line():
    x = np.linspace(0, 1.2, 121)
    y = 1 - 0.05 * (x - 0.6)
    assert compliance.window(x, y, 0.6, 0.01) == pytest.approx((0.4, 0.8), abs=1e-9)


@pytest.mark.parametrize("flip", [False, True])
def test_window_with_unequal_sides_in_both_orders(flip):
    # 2 %/V on the low side and 10 %/V on the high side: edges 0.5 V and 0.1 V from the centre
    x = np.linspace(0, 1.2, 241)
    slope = np.where(x < 0.6, 0.02, 0.10)
    y = 2e-6 * (1 + slope * np.abs(x - 0.6))
    if flip:
        x, y = 1.2 - x[::-1], y[::-1]
        expected = (0.5, 1.1)
    else:
        expected = (0.1, 0.7)
    assert compliance.window(x, y, 0.6, 0.01) == pytest.approx(expected, abs=1e-9)


def test_window_centre_between_points():
    x = np.arange(0, 1.21, 0.07)
    y = 1 + 0.04 * (x - 0.6)
    assert compliance.window(x, y, 0.6, 0.01) == pytest.approx((0.35, 0.85), abs=1e-9)


def test_window_reaching_the_sweep_end():
    x = np.linspace(0, 1.2, 61)
    y = np.where(x < 1.0, 1.0, 1.0 - 0.5 * (x - 1.0))
    low, high = compliance.window(x, y, 0.6, 0.01)
    assert low == 0
    assert high == pytest.approx(1.02, abs=1e-9)


def test_window_stops_at_the_first_exit():
    # A bump outside the band at 0.9 V ends the window even though the curve comes back.
    x = np.linspace(0, 1.2, 121)
    y = np.where(np.abs(x - 0.9) < 0.045, 1.03, 1.0)
    low, high = compliance.window(x, y, 0.6, 0.01)
    assert low == 0
    assert 0.85 < high < 0.86


@pytest.mark.parametrize("x, y, centre, tol", [
    ([0, 1], [1, 1, 1], 0.5, 0.01),
    ([0], [1], 0, 0.01),
    ([0, np.nan, 1], [1, 1, 1], 0.5, 0.01),
    ([0, 0.5, 1], [1, np.nan, 1], 0.5, 0.01),
    ([0, 1, 0.5], [1, 1, 1], 0.5, 0.01),
    ([0, 0.5, 1], [1, 1, 1], 1.5, 0.01),
    ([0, 0.5, 1], [0, 0, 0], 0.5, 0.01),
    ([0, 0.5, 1], [1, 1, 1], 0.5, 0),
])
def test_window_rejects_bad_input(x, y, centre, tol):
    with pytest.raises(ValueError):
        compliance.window(x, y, centre, tol)


# IREF COMPLIANCE POST

def write_compliance(folder, scale=1.0, names=("v-sweep", "iref", "vref")):
    # A mirror with 2 %/V of channel-length modulation, which drops out 0.3 V below a 1.2 V supply
    load = np.linspace(0, 1.2, 241)
    iref = scale * (1.0 + 0.02 * (0.6 - load)) * np.clip((1.2 - load) / 0.3, 0, 1)
    write_wrdata(folder / "iref_compliance.dat", {names[0]: load, names[1]: iref, names[2]: np.full_like(load, 0.5)})


def test_iref_compliance_post(tmp_path):
    write_compliance(tmp_path)
    done, figures = run_script("iref_compliance_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["iref_low_v"] == pytest.approx(0.1, abs=1e-3)
    # (1 + 0.02 (0.6 - v)) (1.2 - v) / 0.3 falls to 0.99 at v = 0.90120
    assert figures["iref_high_v"] == pytest.approx(0.9012, abs=2e-4)


def test_iref_compliance_post_dead_mirror(tmp_path):
    write_compliance(tmp_path, scale=0.01)
    done, figures = run_script("iref_compliance_post.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"iref_low_v": 0.6, "iref_high_v": 0.6}


@pytest.mark.parametrize("damage", ["missing", "no_column"])
def test_iref_compliance_post_fails_on_bad_file(tmp_path, damage):
    if damage == "no_column":
        write_compliance(tmp_path, names=("v-sweep", "i(viref)", "vref"))
    done, figures = run_script("iref_compliance_post.py", tmp_path)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1
    assert figures == {}


# RPPD NOISE

def test_rppd_makes_thermal_noise(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / "models.sp").write_text(f".lib {kit}/models/cornerRES.lib res_typ\n")
    (tmp_path / ".spiceinit").write_text(f"osdi {kit}/osdi/r3_cmc.osdi\n")
    shutil.copy(CASES / "rppd_noise.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "rppd_noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    ohms = float(next(line for line in done.stdout.splitlines() if line.startswith("r_ohm = ")).split(" = ")[1])
    assert 5e3 < ohms < 7e3
    data = wrdata.read(tmp_path / "rppd_noise.dat", need=("density",))
    thermal = np.sqrt(4 * BOLTZMANN * 300.15 * ohms)
    assert data["frequency"][-1] == pytest.approx(1e6)
    assert data["density"][-1] == pytest.approx(thermal, rel=1e-3)
    assert data["density"][0] > 1.05 * thermal


# DATASHEET PLOTS

sys.path.insert(0, str(ROOT / "doc"))
import datasheet_plots  # noqa: E402


def write_samples(folder, corner, values, text="vref_v              =  {value} from=  6.5e-05 to=  7.0e-05\n"):
    for number, value in values.items():
        run = folder / f"{corner}_vdd_1.0_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("vref_off            =  3.8e-06\n" + text.format(value=value) + "started = 1\n")


def test_sample_values_in_sample_order(tmp_path):
    write_samples(tmp_path, "tt", {10: 0.503, 2: 0.501, 1: 0.507})
    write_samples(tmp_path, "fast_hot", {1: 0.458})
    values = datasheet_plots.sample_values(tmp_path, "vref_v", "tt", "vdd_1.0_")
    assert list(values) == [0.507, 0.501, 0.503]
    assert list(datasheet_plots.sample_values(tmp_path, "vref_v", "fast_hot", "vdd_1.0_")) == [0.458]


@pytest.mark.parametrize("text", ["", "vref_v = {value}\nvref_v = {value}\n", "vref_v = abc\n"])
def test_sample_values_rejects_a_bad_log(tmp_path, text):
    write_samples(tmp_path, "tt", {1: 0.5})
    write_samples(tmp_path, "slow_cold", {1: 0.5}, text=text)
    with pytest.raises(ValueError):
        datasheet_plots.sample_values(tmp_path, "vref_v", "slow_cold", "vdd_1.0_")


def test_sample_values_rejects_no_samples(tmp_path):
    write_samples(tmp_path, "tt", {1: 0.5})
    with pytest.raises(ValueError):
        datasheet_plots.sample_values(tmp_path, "vref_v", "fast_hot", "vdd_1.0_")


def write_model(folder, run, text):
    (folder / run).mkdir(parents=True)
    (folder / run / "model_samples.csv").write_text(text)


def test_model_values_by_corner(tmp_path):
    write_model(tmp_path, "tt", "sample,vref_v\n1,0.507\n2,0.505\n")
    write_model(tmp_path, "fast_hot", "sample,vref_v\n1,0.458\n")
    assert list(datasheet_plots.model_values(tmp_path, "tt")) == [0.507, 0.505]
    assert list(datasheet_plots.model_values(tmp_path, "fast_hot")) == [0.458]


@pytest.mark.parametrize("text", ["sample,vref\n1,0.5\n", "sample,vref_v\n1,abc\n", "sample,vref_v\n1\n", ""])
def test_model_values_rejects_a_bad_file(tmp_path, text):
    write_model(tmp_path, "tt", text)
    with pytest.raises(ValueError):
        datasheet_plots.model_values(tmp_path, "tt")


def test_model_values_rejects_a_missing_corner(tmp_path):
    write_model(tmp_path, "tt", "sample,vref_v\n1,0.507\n")
    with pytest.raises(ValueError):
        datasheet_plots.model_values(tmp_path, "slow_cold")


def test_corner_figures_by_variant(tmp_path):
    (tmp_path / "corners.txt").write_text(
        "power_up tt: vref_v=0.50719..0.50719, idd_ua=7.4636, ptat_vp=0.1716 and 11 more\n"
        "power_up tt temp=-20: vref_v=0.50201, idd_ua=7.231\n"
        "power_down tt temp=100: idd_na=16.809\n")
    assert datasheet_plots.corner_figures(tmp_path, "corners", "power_up", "tt") == {
        "vref_v": 0.50719, "idd_ua": 7.4636, "ptat_vp": 0.1716}
    assert datasheet_plots.corner_figures(tmp_path, "corners", "power_up", "tt temp=-20")["vref_v"] == 0.50201
    with pytest.raises(ValueError):
        datasheet_plots.corner_figures(tmp_path, "corners", "power_down", "tt")


def test_noise_curve_is_small(tmp_path, monkeypatch):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    monkeypatch.setattr(datasheet_plots, "CURVES", tmp_path)
    lines = []
    for corner in datasheet_plots.CORNERS:
        folder = tmp_path / "corners" / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        frequency = np.logspace(1, 7, 121)
        write_wrdata(folder / "noise.dat", {"frequency": frequency, "density": 1e-6 / np.sqrt(frequency / 10)})
        lines.append(f"noise {corner}: noise_1k_nv=1154.1, noise_uv_rms=171.42, running=1")
    (tmp_path / "corners.txt").write_text("\n".join(lines) + "\n")
    record = {"corners": {"commit": "abc1234"}}

    [(name, run, _)] = datasheet_plots.plot_noise(plt, tmp_path, record)
    plt.close("all")
    header = (tmp_path / name).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")) == (600, 400)
    assert (tmp_path / name).stat().st_size < 80e3
    assert run == "corners"
