import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "own_rules.py"

ACTIV, PSD, CONT, NWELL, METAL1, METAL2, TOPMETAL2 = (1, 0), (14, 0), (6, 0), (31, 0), (8, 0), (10, 0), (134, 0)


def draw(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, drawn in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures


def nplus(x1, y1, x2, y2):
    return (ACTIV, x1, y1, x2, y2)


def ptap(x1, y1, x2, y2, contact=True):
    shapes = [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]
    if contact:
        shapes.append((CONT, x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26))
    return shapes


# LU.B

def test_lu_b_tie_at_16_um_passes(tmp_path):
    code, figures = check(draw(tmp_path / "a.gds", [nplus(0, 0, 1, 1), *ptap(17, 0, 18, 1)]))
    assert code == 0
    assert figures["lu_b_worst_um"] == pytest.approx(17.0, abs=0.05)
    assert figures["lu_b_far_um2"] == 0


def test_lu_b_tie_at_25_um_fails(tmp_path):
    code, figures = check(draw(tmp_path / "a.gds", [nplus(0, 0, 1, 1), *ptap(26, 0, 27, 1)]))
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(26.0, abs=0.05)
    assert figures["lu_b_far_um2"] > 0


def test_lu_b_long_diffusion_fails_at_its_far_end(tmp_path):
    # The near end touches the tie; every part of the strip counts, not only the nearest.
    code, figures = check(draw(tmp_path / "a.gds", [nplus(0, 0, 30, 1), *ptap(-2, 0, -1, 1)]))
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(31.0, abs=0.05)


def test_lu_b_diffusion_inside_nwell_is_not_nplus(tmp_path):
    shapes = [nplus(0, 0, 1, 1), (NWELL, -1, -1, 2, 2), nplus(40, 0, 41, 1), *ptap(45, 0, 46, 1)]
    code, figures = check(draw(tmp_path / "a.gds", shapes))
    assert code == 0
    assert figures["lu_b_worst_um"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_reports_the_farthest_area_in_either_order(tmp_path, order):
    areas = [nplus(0, 8, 1, 9), nplus(0, -16, 1, -15)]
    code, figures = check(draw(tmp_path / "a.gds", [*areas[::order], *ptap(-1, 0, 0, 1)]))
    assert code == 0
    assert figures["lu_b_worst_um"] == pytest.approx((16**2 + 1) ** 0.5, abs=0.05)


def test_lu_b_tie_without_contact_ties_nothing(tmp_path):
    code, figures = check(draw(tmp_path / "a.gds", [nplus(0, 0, 1, 1), *ptap(3, 0, 4, 1, contact=False)]))
    assert code == 1
    assert figures["lu_b_worst_um"] == float("inf")


def test_lu_b_without_a_tie_fails(tmp_path):
    code, figures = check(draw(tmp_path / "a.gds", [nplus(0, 0, 1, 1), (METAL1, 0, 0, 1, 1)]))
    assert code == 1
    assert figures["lu_b_worst_um"] == float("inf")


# WIDE METAL

def test_metal1_beside_wide_line_fails_at_0_20_um(tmp_path):
    code, figures = check(draw(tmp_path / "a.gds", [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.7, 5, 0.86)]))
    assert code == 1
    assert figures["m1_e_violations"] == 1
    assert figures["m1_e_least_um"] == pytest.approx(0.20, abs=0.001)


def test_metal1_beside_wide_line_passes_at_0_22_um(tmp_path):
    code, figures = check(draw(tmp_path / "a.gds", [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.72, 5, 0.88)]))
    assert code == 0
    assert figures["m1_e_violations"] == 0


def test_metal1_short_run_and_narrow_lines_pass(tmp_path):
    shapes = [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.7, 0.8, 0.86),      # run of 0.8 um
              (METAL1, 10, 0, 15, 0.2), (METAL1, 10, 0.4, 15, 0.6)]     # both 0.2 um wide
    code, figures = check(draw(tmp_path / "a.gds", shapes))
    assert code == 0
    assert figures["m1_e_violations"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_least_space_in_either_order(tmp_path, order):
    pairs = [[(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.7, 5, 0.86)],
             [(METAL1, 20, 0, 25, 0.5), (METAL1, 20, 0.65, 25, 0.81)]]
    code, figures = check(draw(tmp_path / "a.gds", [shape for pair in pairs[::order] for shape in pair]))
    assert code == 1
    assert figures["m1_e_violations"] == 2
    assert figures["m1_e_least_um"] == pytest.approx(0.15, abs=0.001)


def test_metal2_wide_threshold_is_0_39_um(tmp_path):
    narrow = draw(tmp_path / "narrow.gds", [(METAL2, 0, 0, 5, 0.38), (METAL2, 0, 0.6, 5, 0.8)])
    wide = draw(tmp_path / "wide.gds", [(METAL2, 0, 0, 5, 0.42), (METAL2, 0, 0.64, 5, 0.84)])
    assert check(narrow)[0] == 0
    code, figures = check(wide)
    assert code == 1
    assert figures["m2_e_least_um"] == pytest.approx(0.22, abs=0.001)


def test_metal2_very_wide_line_needs_0_6_um(tmp_path):
    code, figures = check(draw(tmp_path / "a.gds", [(METAL2, 0, 0, 12, 12), (METAL2, 0, 12.5, 12, 12.8)]))
    assert code == 1
    assert figures["m2_e_violations"] == 0
    assert figures["m2_f_violations"] == 1
    assert figures["m2_f_least_um"] == pytest.approx(0.5, abs=0.001)


def test_topmetal2_wide_line_needs_5_um(tmp_path):
    failing = draw(tmp_path / "f.gds", [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 12)])
    passing = draw(tmp_path / "p.gds", [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 11, 60, 13)])
    code, figures = check(failing)
    assert code == 1
    assert figures["tm2_br_least_um"] == pytest.approx(4.0, abs=0.001)
    assert check(passing)[0] == 0


# INPUT

def test_missing_gds_fails(tmp_path):
    code, figures = check(tmp_path / "none.gds")
    assert code == 2
    assert figures == {}


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 this is not a stream file")
    code, figures = check(path)
    assert code == 2
    assert figures == {}
