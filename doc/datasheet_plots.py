#!/usr/bin/env python3
import argparse
import csv
import json
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import settle, summary, tc, wrdata  # noqa: E402

CONFIG = "signoff/havenref.toml"
CORNERS = {"tt": ("tt", "1.2", 27), "slow_cold": ("ss, wcs", "1.0", -20), "fast_hot": ("ff, bcs", "1.32", 100)}
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
NOMINAL_CODE = 4
SPREAD_SAMPLES = 40
SPREAD_VDD = "1.0"
CURVES = ROOT / "doc" / "curves"
RUNS_PAGE = ROOT / "doc" / "datasheet_runs.md"
NETLIST = "SCCT core extracted from its layout, other blocks schematic"
CAPTION_NETLIST = "core extracted"

# RUNS
# Every run covers the three corners. The corner run leaves out the mismatch samples of the
# tempco rows, which the spread run and CI cover.
BENCHES = ("power_up", "power_down", "stability", "tempco", "psr", "wakeup", "line_reg", "iref_compliance",
           "noise", "vref_load", "power_on")
RUNS = {
    "corners": [*BENCHES, "--samples", "0"],
    "spread": ["spread", "--samples", str(SPREAD_SAMPLES), "--at", f"vdd={SPREAD_VDD}"],
    "model": ["model", "--at", f"vdd={SPREAD_VDD}"],
}

# TABLE OF FIGURES
FIGURES = [
    ("power_up", "vref_v", "VREF at the nominal code", "V"),
    ("power_up", "iref_ua", "IREF into 0.6 V", "uA"),
    ("power_up", "idd_ua", "Supply current, EN high", "uA"),
    ("tempco", "best_code", "Best trim code", ""),
    ("tempco", "vref_tc_ppm", "VREF TC at the best code", "ppm/C"),
    ("tempco", "vref_tc_code4_ppm", "VREF TC at the nominal code", "ppm/C"),
    ("tempco", "iref_tc_ppm", "IREF TC at the best code", "ppm/C"),
    ("line_reg", "vref_mv_per_v_nominal", "Line regulation, 1.0 to 1.32 V, nominal code", "mV/V"),
    ("line_reg", "vref_mv_per_v", "Line regulation, 1.0 to 1.32 V, worst code", "mV/V"),
    ("line_reg", "iref_pct_per_v", "IREF change with supply", "%/V"),
    ("psr", "psrr_1k_db", "Supply rejection at 1 kHz", "dB"),
    ("psr", "psrr_100k_db", "Supply rejection at 100 kHz", "dB"),
    ("psr", "psrr_worst_db", "Worst supply rejection, 10 Hz to 10 MHz", "dB"),
    ("wakeup", "settle_us", "Wake-up to 1 % into 10 pF", "us"),
    ("power_on", "settle_us", "Power-on to 1 % with EN tied high", "us"),
    ("stability", "ptat_pm_deg", "PTAT loop phase margin", "deg"),
    ("stability", "ctat_pm_deg", "CTAT loop phase margin", "deg"),
    ("noise", "noise_1k_nv", "VREF noise density at 1 kHz", "nV/rtHz"),
    ("noise", "noise_100k_nv", "VREF noise density at 100 kHz", "nV/rtHz"),
    ("noise", "noise_uv_rms", "VREF noise, 10 Hz to 10 MHz", "uV rms"),
    ("vref_load", "vref_rout_kohm", "VREF output resistance", "kOhm"),
    ("vref_load", "vref_shift_10meg_mv", "VREF shift, 10 MOhm to VSS", "mV"),
    ("vref_load", "vref_shift_1meg_mv", "VREF shift, 1 MOhm to VSS", "mV"),
    ("iref_compliance", "iref_low_v", "IREF within 1 %, lowest load voltage", "V"),
    ("iref_compliance", "iref_high_v", "IREF within 1 %, highest load voltage", "V"),
    ("power_down", "idd_na", "Supply current, EN low, 100 C", "nA"),
    ("power_down", "vref_off_v", "VREF 220 us after EN falls, 100 C", "V"),
]
# The power_down bench runs only at 100 C, where its row stands.
WHERE = {"power_down": " temp=100"}


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def simulate(out, names, jobs, signoff):
    record = {}
    for name in names:
        command = [signoff, "sim", CONFIG, *RUNS[name], "--corner", ",".join(CORNERS), "-j", str(jobs),
                   "--out", str(out / name)]
        print(f"datasheet_plots: {shlex.join(command)}", flush=True)
        version = commit()
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out / f"{name}.txt").write_text(done.stdout + done.stderr)
        # signoff sim exits with 1 when a row misses at a corner that --corner added to it (vref_typical
        # at slow_cold), so only a higher code stops here. A bench that failed has no figures to draw.
        if done.returncode not in (0, 1):
            raise RuntimeError(f"run {name} exited with {done.returncode}; see {out / f'{name}.txt'}")
        record[name] = {"command": shlex.join(command), "commit": version, "seconds": round(time.monotonic() - start)}
    return record


# READING THE RUNS

def run_folder(out, run, bench, corner):
    folder = out / run / "spec" / bench / corner
    if not folder.is_dir():
        raise ValueError(f"no run folder {folder}")
    return folder


def corner_figures(out, run, bench, corner):
    # signoff shortens a long line to its first figures and " and N more", which are left out here.
    text = (out / f"{run}.txt").read_text()
    figures = summary.figures(text, bench, corner)
    return {key: summary.number(re.sub(r" and \d+ more$", "", value)) for key, value in figures.items()}


def sample_values(folder, figure, corner, prefix):
    """One printed figure from the log of every mismatch sample of a corner, in sample order."""
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)", re.MULTILINE)
    found = {}
    for run in folder.iterdir():
        head = f"{corner}_{prefix}sample_"
        if not run.name.startswith(head):
            continue
        matches = pattern.findall((run / "run.log").read_text())
        if len(matches) != 1:
            raise ValueError(f"{run / 'run.log'}: {len(matches)} values of {figure}, not one")
        try:
            found[int(run.name[len(head):])] = float(matches[0])
        except ValueError:
            raise ValueError(f"{run / 'run.log'}: {figure} = {matches[0]} is not a number") from None
    if not found:
        raise ValueError(f"no samples of {corner} in {folder}")
    return np.array([found[k] for k in sorted(found)])


def model_values(folder, corner):
    """vref_v of every model sample that the model bench wrote for a corner."""
    runs = [run for run in sorted(folder.iterdir()) if run.name == corner or run.name.startswith(corner + "_")]
    values = []
    for run in runs:
        path = run / "model_samples.csv"
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise ValueError(f"{path}: cannot read: {error.strerror}") from None
        if not rows or "vref_v" not in rows[0]:
            raise ValueError(f"{path}: no column vref_v")
        try:
            values += [float(row["vref_v"]) for row in rows]
        except (TypeError, ValueError):
            raise ValueError(f"{path}: a vref_v that is not a number") from None
    if not values:
        raise ValueError(f"no model samples of {corner} in {folder}")
    return np.array(values)


# PLOTS

def figure(plt, title, note):
    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, note, fontsize=7, color="0.3")
    axes.grid(True, which="both", color="0.9")
    axes.tick_params(labelsize=8)
    return fig, axes


def save(fig, name):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(CURVES / name, dpi=100)
    return name


def label(corner, supply=True, temp=True):
    process, vdd, degrees = CORNERS[corner]
    return ", ".join([process] + [f"{vdd} V"] * supply + [f"{degrees} C"] * temp)


def caption(record, run, bench, corners="tt, slow_cold, fast_hot"):
    return f"Run {run} at commit {record[run]['commit']}, bench {bench} at {corners}, {CAPTION_NETLIST}"


def plot_tempco(plt, out, record):
    made = []
    for corner in CORNERS:
        figures = corner_figures(out, "corners", "tempco", corner)
        folder = run_folder(out, "corners", "tempco", corner)
        fig, axes = figure(plt, f"VREF against temperature at every trim code, {label(corner, temp=False)}",
                           caption(record, "corners", "tempco", corner))
        for code in range(8):
            data = wrdata.read(folder / f"tempco_code{code}.dat", need=("vref",))
            tc_ppm = figures[f"vref_tc_code{code}_ppm"]
            axes.plot(data["temp-sweep"], data["vref"] * 1e3, lw=1.5 if code == NOMINAL_CODE else 1,
                      label=f"code {code}, {tc_ppm:.0f} ppm/C")
        axes.set_xlabel("Temperature (C)", fontsize=9)
        axes.set_ylabel("VREF (mV)", fontsize=9)
        axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
        made.append((save(fig, f"vref_temp_{corner}.png"), "corners", f"tempco at {corner}"))
        plt.close(fig)
    return made


def plot_iref_temp(plt, out, record):
    fig, axes = figure(plt, f"IREF into 0.6 V against temperature, code {NOMINAL_CODE}",
                       caption(record, "corners", "tempco"))
    for corner in CORNERS:
        data = wrdata.read(run_folder(out, "corners", "tempco", corner) / f"tempco_code{NOMINAL_CODE}.dat",
                           need=("iref",))
        tc_ppm = tc.box_tc_ppm(data["temp-sweep"], data["iref"])
        axes.plot(data["temp-sweep"], data["iref"], color=COLOURS[corner],
                  label=f"{label(corner, temp=False)}, {tc_ppm:.0f} ppm/C")
    axes.set_xlabel("Temperature (C)", fontsize=9)
    axes.set_ylabel("IREF (uA)", fontsize=9)
    axes.legend(fontsize=7)
    return [(save(fig, "iref_temp.png"), "corners", "tempco at every corner")]


def plot_psr(plt, out, record):
    fig, axes = figure(plt, "VREF supply rejection, 10 pF on VREF", caption(record, "corners", "psr"))
    for corner in CORNERS:
        data = wrdata.read(run_folder(out, "corners", "psr", corner) / "psr.dat", need=("gain_db",))
        axes.semilogx(data["frequency"], data["gain_db"], color=COLOURS[corner], label=label(corner))
    axes.plot([1e3], [-26], "kx", label="specification at 1 kHz")
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel("PSR, VREF over VDD (dB)", fontsize=9)
    axes.legend(fontsize=7)
    return [(save(fig, "psr.png"), "corners", "psr at every corner")]


def plot_wakeup(plt, out, record):
    fig, axes = figure(plt, "Wake-up from EN, 10 pF on VREF", caption(record, "corners", "wakeup"))
    for corner in CORNERS:
        data = wrdata.read(run_folder(out, "corners", "wakeup", corner) / "wakeup.dat", need=("en", "vref"))
        time_s = data["time"]
        enable = settle.crossing_time(time_s, data["en"], float(CORNERS[corner][1]) / 2, rising=True)
        settle_us = corner_figures(out, "corners", "wakeup", corner)["settle_us"]
        shown = time_s >= enable - 5e-6
        axes.plot((time_s[shown] - enable) * 1e6, data["vref"][shown], color=COLOURS[corner],
                  label=f"{label(corner)}, 1 % in {settle_us:.1f} us")
    axes.set_xlim(-5, 60)
    axes.set_xlabel("Time from EN crossing VDD/2 (us)", fontsize=9)
    axes.set_ylabel("VREF (V)", fontsize=9)
    axes.legend(fontsize=7)
    return [(save(fig, "wakeup.png"), "corners", "wakeup at every corner")]


def plot_spread(plt, out, record):
    folder = out / "spread" / "spec" / "spread"
    samples = {corner: sample_values(folder, "vref_v", corner, f"vdd_{SPREAD_VDD}_") * 1e3 for corner in CORNERS}
    count = "/".join(sorted({str(len(vref)) for vref in samples.values()}))
    fig, axes = figure(plt, f"VREF of {count} mismatch samples a corner at {SPREAD_VDD} V, nominal code",
                       caption(record, "spread", "spread", f"tt, slow_cold, fast_hot, {SPREAD_VDD} V"))
    for corner, vref in samples.items():
        spread = 3 * vref.std(ddof=1) / vref.mean() * 100
        axes.hist(vref, bins=12, color=COLOURS[corner], alpha=0.7,
                  label=f"{label(corner, supply=False)}, mean {vref.mean():.1f} mV, 3 sigma {spread:.2f} %")
    axes.set_xlabel("VREF (mV)", fontsize=9)
    axes.set_ylabel("Samples", fontsize=9)
    axes.legend(fontsize=7)
    return [(save(fig, "vref_spread.png"), "spread", "spread at every corner")]


def plot_model_spread(plt, out, record):
    fig, axes = figure(plt, "VREF of the model's mismatch samples, outlines from the transistors",
                       f"Runs model at {record['model']['commit']} and spread at {record['spread']['commit']}, "
                       "benches model and spread at tt, slow_cold, fast_hot")
    for corner in CORNERS:
        model = model_values(out / "model" / "spec" / "model", corner) * 1e3
        vref = sample_values(out / "spread" / "spec" / "spread", "vref_v", corner, f"vdd_{SPREAD_VDD}_") * 1e3
        # Densities, since the model draws 1000 samples against the transistors' 40.
        axes.hist(model, bins=20, density=True, color=COLOURS[corner], alpha=0.5, label=f"{corner}, model")
        axes.hist(vref, bins=8, density=True, color=COLOURS[corner], histtype="step", lw=1.5)
    axes.set_xlabel("VREF (mV)", fontsize=9)
    axes.set_ylabel("Density (1/mV)", fontsize=9)
    axes.legend(fontsize=7)
    return [(save(fig, "vref_spread_model.png"), "model, spread", "model and spread at every corner")]


def plot_line_reg(plt, out, record):
    fig, axes = figure(plt, "VREF change against supply at the nominal code, from its value at 1.0 V",
                       caption(record, "corners", "line_reg"))
    for corner in CORNERS:
        data = wrdata.read(run_folder(out, "corners", "line_reg", corner) / "line_reg.dat", need=("vref",))
        regulation = corner_figures(out, "corners", "line_reg", corner)["vref_mv_per_v_nominal"]
        axes.plot(data["supply"], (data["vref"] - data["vref"][0]) * 1e3, "o-", color=COLOURS[corner],
                  label=f"{label(corner, supply=False)}, {regulation:.2f} mV/V")
    axes.set_xlabel("VDD (V)", fontsize=9)
    axes.set_ylabel("VREF change (mV)", fontsize=9)
    axes.legend(fontsize=7)
    return [(save(fig, "line_reg.png"), "corners", "line_reg at every corner")]


def plot_compliance(plt, out, record):
    fig, axes = figure(plt, "IREF against the voltage of its load", caption(record, "corners", "iref_compliance"))
    for corner in CORNERS:
        data = wrdata.read(run_folder(out, "corners", "iref_compliance", corner) / "iref_compliance.dat",
                           need=("v-sweep", "iref"))
        figures = corner_figures(out, "corners", "iref_compliance", corner)
        window = f"{figures['iref_low_v']:.2f} to {figures['iref_high_v']:.2f} V"
        axes.plot(data["v-sweep"], data["iref"], color=COLOURS[corner], label=f"{label(corner)}, within 1 % {window}")
        axes.axvline(figures["iref_high_v"], color=COLOURS[corner], ls=":", lw=1)
    axes.axvline(0.6, color="0.5", ls="--", lw=1)
    axes.set_ylim(0, 1.4)
    axes.set_xlabel("IREF load voltage (V)", fontsize=9)
    axes.set_ylabel("IREF (uA)", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    return [(save(fig, "iref_compliance.png"), "corners", "iref_compliance at every corner")]


def plot_noise(plt, out, record):
    fig, axes = figure(plt, "VREF output noise density, 10 pF on VREF", caption(record, "corners", "noise"))
    for corner in CORNERS:
        data = wrdata.read(run_folder(out, "corners", "noise", corner) / "noise.dat", need=("density",))
        total = corner_figures(out, "corners", "noise", corner)["noise_uv_rms"]
        axes.loglog(data["frequency"], data["density"] * 1e9, color=COLOURS[corner],
                    label=f"{label(corner)}, {total:.0f} uV rms to 10 MHz")
    axes.set_xlabel("Frequency (Hz)", fontsize=9)
    axes.set_ylabel("Noise density (nV/rtHz)", fontsize=9)
    axes.legend(fontsize=7)
    return [(save(fig, "noise.png"), "corners", "noise at every corner")]


def draw(out, record, with_model):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    CURVES.mkdir(exist_ok=True)
    made = []
    for plot in (plot_tempco, plot_iref_temp, plot_psr, plot_wakeup, plot_spread, plot_line_reg,
                 plot_compliance, plot_noise):
        made += plot(plt, out, record)
        plt.close("all")
    if with_model:
        made += plot_model_spread(plt, out, record)
        plt.close("all")
    return made


# RUN PAGE

def spread_figures(out):
    folder = out / "spread" / "spec" / "spread"
    rows = {}
    for corner in CORNERS:
        vref = sample_values(folder, "vref_v", corner, f"vdd_{SPREAD_VDD}_")
        rows[corner] = (vref.mean(), 3 * vref.std(ddof=1) / vref.mean() * 100, len(vref))
    return rows


def runs_page(out, record, made):
    lines = ["Generated by `doc/datasheet_plots.py` (`make datasheet_plots`); edit the script, not this page.", "",
             "# Datasheet runs", "",
             f"Every run simulates the {NETLIST.replace(', other', ', and the other')}, "
             "and was started from the project's root.", "",
             "| Run | Commit | Command | Time (s) |", "|---|---|---|---|"]
    for name, run in record.items():
        lines.append(f"| {name} | {run['commit']} | `{run['command']}` | {run['seconds']} |")
    lines += ["", "| Curve | Run | Benches |", "|---|---|---|"]
    lines += [f"| `doc/curves/{name}` | {run} | {benches} |" for name, run, benches in made]

    lines += ["", "## Figures of the corner run", "", "| Figure | Bench | " + " | ".join(CORNERS) + " |",
              "|---|---|" + "---|" * len(CORNERS)]
    for bench, name, title, unit in FIGURES:
        values = [corner_figures(out, "corners", bench, corner + WHERE.get(bench, "")).get(name)
                  for corner in CORNERS]
        cells = ["not printed" if value is None else f"{value:.4g}" for value in values]
        lines.append(f"| {title}{f' ({unit})' if unit else ''} | {bench}.{name} | " + " | ".join(cells) + " |")

    spread = spread_figures(out)
    lines += ["", f"## Figures of the spread run, {SPREAD_VDD} V", "",
              "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines.append("| Samples | " + " | ".join(str(spread[c][2]) for c in CORNERS) + " |")
    lines.append("| Mean VREF (V) | " + " | ".join(f"{spread[c][0]:.4f}" for c in CORNERS) + " |")
    lines.append("| 3 sigma over mean (%) | " + " | ".join(f"{spread[c][1]:.2f}" for c in CORNERS) + " |")
    RUNS_PAGE.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Runs the datasheet benches and draws the datasheet curves.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet", help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--model", action="store_true",
                        help="also run the model bench and draw the histogram of its samples")
    parser.add_argument("--no-sim", action="store_true", help="redraw from the runs already in --out")
    parser.add_argument("--only", action="append", choices=sorted(RUNS), default=[],
                        help="simulate only this run and take the others from --out")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    out = args.out.resolve()
    names = ["corners", "spread"] + (["model"] if args.model else [])
    try:
        if args.no_sim or args.only:
            record = json.loads((out / "runs.json").read_text())
            record.update(simulate(out, args.only, args.jobs, args.signoff))
            (out / "runs.json").write_text(json.dumps(record, indent=1) + "\n")
            missing = [name for name in names if name not in record]
            if missing:
                raise ValueError(f"{out / 'runs.json'} holds no run {', '.join(missing)}")
            record = {name: record[name] for name in names}
        else:
            out.mkdir(parents=True, exist_ok=True)
            record = simulate(out, names, args.jobs, args.signoff)
            (out / "runs.json").write_text(json.dumps(record, indent=1) + "\n")
        made = draw(out, record, args.model)
        runs_page(out, record, made)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for name, _, _ in made:
        print(f"datasheet_plots: doc/curves/{name}, {(CURVES / name).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
