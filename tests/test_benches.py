import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CIRCUIT = ROOT / "circuit"
sys.path.insert(0, str(BENCHES))

import en_level_post  # noqa: E402
import stability  # noqa: E402
import tempco_post  # noqa: E402
import wakeup_post  # noqa: E402

RUNNING_STATE = BENCHES / "running_state.inc"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    assert match, f"{text} is not a SPICE number"
    return float(match[1]) * SCALE.get(match[2], 1)


def lines(path):
    """The deck's lines with continuations joined and comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def tran_stop(deck):
    found = [line.split() for line in lines(deck) if line.split()[:1] == ["tran"]]
    assert len(found) == 1, f"{deck.name} has {len(found)} tran lines"
    return number(found[0][2])


def subckt_nets(path):
    words = set()
    for line in lines(path):
        words.update(word for word in line.split() if "=" not in word)
    return words


def instance_cell(top, instance):
    for line in lines(top):
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower() == instance:
            return words[-1]
    raise AssertionError(f"no instance {instance} in {top.name}")


# RUNNING STATE

def nodeset_nodes(path):
    return re.findall(r"v\(([^)]+)\)", " ".join(line for line in lines(path) if line.startswith(".nodeset")))


def test_running_state_names_only_nodes_of_the_circuit():
    # ngspice ignores a nodeset on a node that does not exist, so a renamed net would go unseeded.
    top = CIRCUIT / "havenref.sp"
    nodes = nodeset_nodes(RUNNING_STATE)
    assert len(nodes) >= 20
    for node in nodes:
        parts = node.lower().split(".")
        if parts == ["vref"]:
            continue
        assert parts[0] == "xdut", node
        if len(parts) == 2:
            assert parts[1] in {net.lower() for net in subckt_nets(top)}, node
        else:
            assert len(parts) == 3, node
            cell = instance_cell(top, parts[1])
            assert parts[2] in {net.lower() for net in subckt_nets(CIRCUIT / f"{cell}.sp")}, node


def test_running_state_finds_a_missing_node():
    assert "ptat_mg" in subckt_nets(CIRCUIT / "havenref.sp")
    assert "ptat_mgx" not in subckt_nets(CIRCUIT / "havenref.sp")
    assert instance_cell(CIRCUIT / "havenref.sp", "xstart") == "startup"


@pytest.mark.parametrize("deck", ["tempco.sp", "psr.sp"])
def test_dc_decks_take_the_shared_running_state(deck):
    text = lines(BENCHES / deck)
    assert ".include $ROOT/benches/running_state.inc" in text
    assert not [line for line in text if line.startswith(".nodeset")]
    assert any(line.split()[:1] == ["xdut"] and "vref" in line.split() for line in text)


def test_stability_deck_takes_the_shared_running_state():
    assert stability.RUNNING_STATE == RUNNING_STATE
    text = stability.deck("ptat", "ptat_cg", Path("copy.sp"), Path("header.sp"), Path("cells.sp"), RUNNING_STATE, "1.2")
    assert f'.include "{RUNNING_STATE}"' in text
    assert ".param vdd=1.2" in text
    assert ".nodeset" not in text


# LENGTHS AND GRIDS

def test_tempco_grid_is_the_deck_sweep():
    sweeps = [line.split() for line in lines(BENCHES / "tempco.sp") if line.split()[:2] == ["dc", "temp"]]
    assert len(sweeps) == 1
    start, stop, step = (float(word) for word in sweeps[0][2:5])
    assert np.array_equal(tempco_post.GRID, np.arange(start, stop + step / 2, step))


@pytest.mark.parametrize("deck", ["wakeup", "power_on"])
def test_wakeup_post_stops_are_the_deck_stops(deck):
    assert wakeup_post.STOPS[deck] == pytest.approx(tran_stop(BENCHES / f"{deck}.sp"), rel=1e-9)


@pytest.mark.parametrize("config, decks", [("havenref.toml", {"wakeup", "power_on"}),
                                           ("havenref_crossings.toml", {"wakeup"})])
def test_configurations_name_the_deck_to_the_wakeup_post(config, decks):
    text = (ROOT / "signoff" / config).read_text()
    found = re.findall(r'deck = "benches/(\w+)\.sp"\npost = "python3 benches/wakeup_post\.py ?(\w*)"', text)
    assert {deck for deck, _ in found} == decks
    for deck, post in found:
        assert (post or "wakeup") == deck


def test_en_level_stop_is_the_deck_stop():
    deck = BENCHES / "en_level.sp"
    assert en_level_post.STOP == pytest.approx(tran_stop(deck), rel=1e-9)


def test_en_level_averages_well_after_the_last_en_step():
    # Where the rising trip lies above 0.55 VDD the loops restart on the last step at the latest,
    # and VREF needs the 50 us of a wake-up before it is averaged.
    text = lines(BENCHES / "en_level.sp")
    source = next(line for line in text if line.split()[:1] == ["ven"])
    times = [number(word) for word in re.search(r"pwl\((.*)\)", source)[1].split()[0::2]]
    last_step, end = times[-2], times[-1]
    window = next(line for line in text if line.startswith("meas tran vref_back"))
    start, stop = (number(value) for value in re.findall(r"(?:from|to)=(\S+)", window))
    assert start - last_step >= 50e-6
    assert stop == pytest.approx(end) == pytest.approx(tran_stop(BENCHES / "en_level.sp"))


# LINE REGULATION
def run_line_reg(folder, peak, level, netlist=ROOT / "tests" / "cases" / "standin_line_reg.sp"):
    deck = (BENCHES / "line_reg.sp").read_text().replace("$ROOT/circuit/havenref.sp", str(netlist))
    title, rest = deck.split("\n", 1)
    (folder / "line_reg.sp").write_text(f"{title}\n.param vdd=1.2 peak={peak} level={level}\n{rest}")
    done = subprocess.run(["ngspice", "-b", "line_reg.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.e]+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return done, figures


@pytest.mark.parametrize("peak", [4, 0, 7])
def test_line_reg_takes_the_worst_code_in_any_order(tmp_path, peak):
    done, figures = run_line_reg(tmp_path, peak, 0.5)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["vref_mv_per_v"] == pytest.approx(7.0, rel=1e-3)
    assert figures["worst_code"] == peak
    assert figures["vref_mv_per_v_nominal"] == pytest.approx(7.0 if peak == 4 else 4.0, rel=1e-3)
    assert figures["running"] == 1
    supply, vref = np.loadtxt(tmp_path / "line_reg.dat", skiprows=1, unpack=True)
    assert supply == pytest.approx([1.0, 1.08, 1.16, 1.24, 1.32])
    slope = 7e-3 if peak == 4 else 4e-3
    assert vref == pytest.approx(0.5 + slope * (supply - 1), abs=2e-6)


def test_line_reg_fails_a_dead_circuit(tmp_path):
    done, figures = run_line_reg(tmp_path, 7, 0)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["vref_mv_per_v"] == 1000
    assert figures["running"] == 0


def test_line_reg_prints_nothing_without_its_circuit(tmp_path):
    done, figures = run_line_reg(tmp_path, 7, 0.5, netlist=tmp_path / "absent.sp")
    assert done.returncode != 0
    assert "vref_mv_per_v" not in figures
