"""The committed generated netlist matches its generator."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_res_bank_matches_generator():
    out = subprocess.run([sys.executable, str(ROOT / "circuit/res_bank.py")],
                         check=True, capture_output=True, text=True).stdout
    assert out == (ROOT / "circuit/res_bank.sp").read_text()


def test_res_bank_unit_counts():
    text = (ROOT / "circuit/res_bank.sp").read_text()
    for prefix, units in (("xr1_", 57), ("xr3_", 95), ("xr2_", 42)):
        assert sum(1 for l in text.splitlines() if l.startswith(prefix)) == units
