#!/usr/bin/env python3
"""Summing-node excursions of the settle bench."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.benches import half_level, settle  # noqa: E402
from measure.signals import high_intervals  # noqa: E402
from measure.waves import read_table  # noqa: E402

WORK = ROOT / "build/dev/settle_paths"
COPIED = ["benches", "circuit", "layout", "measure", "model", "rtl", "runs", "signoff", "build/ctrl.vvp",
          "build/layout"]
LOCKED = {"tt", "ss_hot", "ss_cold", "ff_hot"}
PHASE_S = 90e-9

# Diagnostic edits of a private copy: file, old text, new text
SYMMETRIC_OTA = """.subckt ota_symmetric INP INN OUT VBN VBP VCN VCP VNTRI VPTRI VDD VSS
Bgm 0 OUT I = 650u*tanh(4.05*(v(INP)-v(INN)))
Rout OUT INP 2meg
Cout OUT 0 0.1p
.ends ota_symmetric

.control"""
VARIANTS = {
    # Swap OTA2 for a behavioural transconductor that is odd in its input, 250 uA at 0.1 V and 600 uA at 0.4 V
    "symmetric-ota": [("benches/settle.sp", "vntri vptri vdd 0 ota\n", "vntri vptri vdd 0 ota_symmetric\n"),
                      ("benches/settle.sp", ".control", SYMMETRIC_OTA)],
    # Replace the stimulus's signal-side gates with 300 Ohm switches that inject no charge
    "ideal-signal-switches": [
        ("benches/settle.sp", "xsan va p1 left 0 sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58",
         "Ssan va left p1 0 ideal_switch"),
        ("benches/settle.sp", "xsap va p1b left vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58", ""),
        ("benches/settle.sp", "xsbn vb p2 left 0 sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58",
         "Ssbn vb left p2 0 ideal_switch"),
        ("benches/settle.sp", "xsbp vb p2b left vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58", ""),
        ("benches/settle.sp", "\n.control", "\n.model ideal_switch sw vt={vdd/2} vh=0.05 ron=300 roff=1e12\n.control")],
    # Feed the stimulus from 10 Ohm instead of 1 kOhm
    "source-10": [("benches/settle.sp", "Ra vasrc va 1k", "Ra vasrc va 10"),
                  ("benches/settle.sp", "Rb vbsrc vb 1k", "Rb vbsrc vb 10")],
}

# Extra vectors for the deck: the summing node, the stimulus top plate and AG
SAVE_OLD = "save v(p2) v(frz2) v(v2)"
SAVE_NEW = "save v(p2) v(frz2) v(v2) v(vg2) v(right) v(ag) v(left) v(p1) v(p1e) v(p2e)"
WRITE_OLD = "wrdata wave.txt p2 frz2 v2"
WRITE_NEW = ("let vg2 = v(vg2) + 0\nlet right = v(right) + 0\nlet ag = v(ag) + 0\nlet left = v(left) + 0\n"
             "let p1 = v(p1) + 0\nlet p1e = v(p1e) + 0\nlet p2e = v(p2e) + 0\n"
             "wrdata wave.txt p2 frz2 v2 vg2 right ag left p1 p1e p2e")


def say(text):
    print(f"settle_paths: {text}", flush=True)


def edit(folder, changes):
    """Apply a variant's edits, and fail on an edit that finds nothing."""
    for name, old, new in changes:
        path = folder / name
        text = path.read_text()
        if old not in text:
            raise SystemExit(f"settle_paths: {name} has no {old!r}")
        path.write_text(text.replace(old, new, 1))


def prepare(label, corner, source, variants):
    """Copy a tree and make its settle deck write the summing node and the top plate."""
    folder = WORK / f"{label}.{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for item in COPIED:
        path = source / item
        if path.is_dir():
            shutil.copytree(path, folder / item)
        elif path.exists():
            (folder / item).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(path, folder / item)
        else:
            raise SystemExit(f"settle_paths: {source / item} is missing; run make build layout there first")
    deck = folder / "benches/settle.sp"
    text = deck.read_text()
    for old in (SAVE_OLD, WRITE_OLD):
        if old not in text:
            raise SystemExit(f"settle_paths: {deck} has no {old!r}")
    deck.write_text(text.replace(SAVE_OLD, SAVE_NEW).replace(WRITE_OLD, WRITE_NEW))
    for variant in variants:
        edit(folder, VARIANTS[variant])
    return folder


def excursions(table):
    """Peak VG2 and top-plate excursions from AG in the rising and falling measured phases."""
    time_s = table["time"]
    freezes = high_intervals(time_s, table["frz2"], half_level(table["frz2"]))
    phases = high_intervals(time_s, table["p2"], half_level(table["p2"]))
    found = {}
    for frz_start, frz_end in freezes:
        middle = 0.5 * (frz_start + frz_end)
        start = [s for s, e in phases if s < middle < e][0]
        inside = (time_s >= start) & (time_s <= start + PHASE_S)
        ag = float(np.interp(start, time_s, table["ag"]))
        step = float(np.interp(frz_end - 5e-9, time_s, table["v2"]) - np.interp(start, time_s, table["v2"]))
        vg2, right = table["vg2"][inside] - ag, table["right"][inside]
        key = "rise" if step > 0 else "fall"
        found[key] = {"vg2_below_mv": -1e3 * float(vg2.min()), "vg2_above_mv": 1e3 * float(vg2.max()),
                      "right_min_v": float(right.min()), "right_max_v": float(right.max())}
    if set(found) != {"rise", "fall"}:
        raise ValueError("need one rising and one falling measured phase")
    return found


def run(label, corner, source, variants):
    folder = prepare(label, corner, source, variants)
    config = "signoff/auctra.toml" if corner in LOCKED else "signoff/crossings.toml"
    command = ["signoff", "sim", config, "settle", "--corner", corner, "--samples", "0"]
    say(f"{label} at {corner}: started in {folder.relative_to(ROOT)}")
    start = time.time()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    waves = sorted(folder.glob("build/**/settle*/**/wave.txt")) or sorted(folder.glob("build/**/wave.txt"))
    if not waves:
        say(f"{label} at {corner}: no waveform after {time.time() - start:.0f} s, see {folder}/sim.log")
        return label, corner, None
    table = read_table(waves[-1])
    figures = settle(table)
    figures.update({f"{k}_{n}": v for k, d in excursions(table).items() for n, v in d.items()})
    say(f"{label} at {corner}: ratio {figures['slew_ratio']:.3f} after {time.time() - start:.0f} s")
    return label, corner, figures


def main():
    parser = argparse.ArgumentParser(description="VG2 and stimulus top-plate excursions in the settle bench")
    parser.add_argument("--tree", action="append", required=True, metavar="LABEL=PATH",
                        help="a labelled tree to run, repeatable")
    parser.add_argument("--corners", default="tt,ff_1v7_cold_high")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--variant", action="append", default=[], choices=sorted(VARIANTS),
                        help="a diagnostic edit of every copy, repeatable")
    args = parser.parse_args()
    trees = [(label, Path(path).resolve()) for label, path in (item.split("=", 1) for item in args.tree)]
    corners = args.corners.split(",")

    # Run every tree at every corner, one ngspice thread each
    jobs = [(label, corner, path) for label, path in trees for corner in corners]
    say(f"{len(trees)} trees at {len(corners)} corners, {args.jobs} runs at a time"
        + (f", with {', '.join(args.variant)}" if args.variant else ""))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.variant), jobs))

    # Print the table, a row a tree and corner
    print("| Tree | Corner | VG2 below AG, rising, mV | VG2 above AG, falling, mV | Top plate min, rising, V "
          "| Top plate max, falling, V | Rising, V/us | Falling, V/us | Ratio | Settling, ns | Tail, mV |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for label, corner, f in results:
        if f is None:
            print(f"| {label} | {corner} | no figure |" + " |" * 9)
            continue
        print(f"| {label} | {corner} | {f['rise_vg2_below_mv']:.0f} | {f['fall_vg2_above_mv']:.0f} "
              f"| {f['rise_right_min_v']:.3f} | {f['fall_right_max_v']:.3f} | {f['slew_rise_vus']:.1f} "
              f"| {f['slew_fall_vus']:.1f} | {f['slew_ratio']:.3f} | {f['time_ns']:.1f} | {f['tail_mv']:.3f} |")
    if any(f is None for _, _, f in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
