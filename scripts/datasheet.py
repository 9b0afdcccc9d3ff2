"""Auctra datasheet plots."""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.waves import read_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
SETTLE_CORNERS = ["ss_hot", "ff_hot"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange"}
POINTS = {"passband_gain": 20e3, "corner_gain": 250e3, "response_all": 500e3}
SIZE = (6.4, 3.6)


def simulate(bench, corner, work):
    """One signoff sim run in its own folder; a failed run stops the script."""
    folder = work / f"{bench}_{corner}"
    command = ["signoff", "sim", "signoff/auctra.toml", bench, "--corner", corner,
               "--samples", "0", "--out", str(folder)]
    print(f"datasheet: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (work / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    run = folder / "spec" / bench / corner
    if not run.is_dir():
        raise SystemExit(f"datasheet: {bench} at {corner} left no run folder, see {work}/{bench}_{corner}.log")
    return run


def table(path):
    """A plain table with a header line."""
    if not path.is_file():
        raise SystemExit(f"datasheet: no table {path}")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def read_values(path):
    """Figures of a signoff run from its values.csv, by row and corner."""
    if not path.is_file():
        raise SystemExit(f"datasheet: no {path}; run make check first or give --values")
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def caption(axes, text):
    axes.figure.text(0.01, 0.01, text, fontsize=6, color="0.35")


def save(figure, name):
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"datasheet: wrote {path.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(prog="python3 scripts/datasheet.py")
    parser.add_argument("--values", default=str(ROOT / "build/signoff/auctra/spec/values.csv"),
                        help="values.csv of the signoff run whose transistor figures are plotted")
    parser.add_argument("--run", required=True, help="name of that run for the captions, for example 'CI, 1a2b3c4'")
    args = parser.parse_args()
    values = read_values(Path(args.values))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    work = ROOT / "build" / "datasheet"
    work.mkdir(parents=True, exist_ok=True)

    # Run the model at every corner and the settle bench at the two speed corners
    jobs = [("model", corner) for corner in CORNERS] + [("settle", corner) for corner in SETTLE_CORNERS]
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: simulate(*job, work), jobs)))
    model_note = f"model: make datasheet at {commit}; points: transistors, extracted OTA, {args.run}"

    # Plot the magnitude response
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        response = table(runs[("model", corner)] / "model_response.txt")
        axes.semilogx(response["frequency"], response["gain_db"], color=COLOURS[corner], label=corner, lw=1)
        for row, freq in POINTS.items():
            key = (row, corner)
            if key in values:
                axes.plot(freq, values[key], "o", color=COLOURS[corner], ms=4)
    axes.set(xlabel="Frequency, Hz", ylabel="Gain, dB", ylim=(-35, 3), title="Magnitude response, model lines and transistor points")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.subplots_adjust(bottom=0.2)
    caption(axes, model_note)
    save(figure, "datasheet_response.png")

    # Plot the settle steps
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for panel, corner in zip(panels, SETTLE_CORNERS):
        wave = read_table(runs[("settle", corner)] / "wave.txt", need=("time", "p2", "frz2", "v2"))
        time, frz2, v2, p2 = wave["time"], wave["frz2"], wave["v2"], wave["p2"]
        level = 0.5 * (frz2.max() + frz2.min())
        freezes = time[1:][(frz2[:-1] < level) & (frz2[1:] >= level)]
        middle = 0.5 * (p2.max() + p2.min())
        rises = time[1:][(p2[:-1] < middle) & (p2[1:] >= middle)]
        starts = [rises[rises > freeze - 100e-9][0] for freeze in freezes]
        for start, name in zip(starts, ("rising", "falling")):
            window = (time >= start - 20e-9) & (time <= start + 120e-9)
            panel.plot(1e9 * (time[window] - start), v2[window], lw=1, label=name)
        panel.set(xlabel="Time from the start of P2, ns", title=corner)
        panel.grid(True, lw=0.3)
        panel.legend(fontsize=7)
    panels[0].set_ylabel("V2, V")
    figure.subplots_adjust(bottom=0.22)
    caption(panels[0], f"transistors, extracted OTA: signoff sim signoff/auctra.toml settle --corner C at {commit}")
    save(figure, "datasheet_settle.png")

    # Plot the output noise estimate
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        noise = table(runs[("model", corner)] / "model_noise.txt")
        axes.loglog(noise["frequency"], 1e9 * noise["density_v_rthz"], color=COLOURS[corner], label=corner, lw=1)
    axes.set(xlabel="Frequency, Hz", ylabel="nV/sqrt(Hz)", title="Output noise, an estimate from .noise and kT/C")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.subplots_adjust(bottom=0.2)
    caption(axes, f"model: make datasheet at {commit}")
    save(figure, "datasheet_noise.png")

    # Plot the supply rejection
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        supply = table(runs[("model", corner)] / "model_supply.txt")
        axes.semilogx(supply["frequency"], supply["rejection_db"], color=COLOURS[corner], label=corner, lw=1)
        axes.semilogx(supply["frequency"], supply["ota_only_db"], color=COLOURS[corner], lw=0.8, ls="--")
        key = ("ripple_rejection", corner)
        if key in values:
            axes.plot(100e3, values[key], "o", color=COLOURS[corner], ms=4)
    axes.set(xlabel="Frequency, Hz", ylabel="Rejection, dB",
             title="Supply rejection, model (dashed: OTAs alone) and transistor points")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.subplots_adjust(bottom=0.2)
    caption(axes, model_note)
    save(figure, "datasheet_supply.png")

    # Print the model's figures for the datasheet's table
    for corner in CORNERS:
        log = (work / f"model_{corner}.log").read_text().splitlines()
        print(f"datasheet: {log[0]}" if log else f"datasheet: model {corner} printed nothing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
