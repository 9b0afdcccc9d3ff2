#!/usr/bin/env python3
"""Supply ripple paths of the filter."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/dev/ripple_paths"
COPIED = ["benches", "circuit", "layout", "measure", "model", "rtl", "runs", "signoff", "build/ctrl.vvp",
          "build/layout"]
FIGURE = re.compile(r"^ripple \S+: rejection_db=([-\d.eE+]+)", re.MULTILINE)

# Configurations that hold each corner
CONFIGS = {"ss_cold": "signoff/auctra.toml", "ss_hot": "signoff/auctra.toml", "tt": "signoff/auctra.toml",
           "ff_hot": "signoff/auctra.toml"}
CROSSINGS = "runs/crossings.toml"

# Supply paths, each an edit of the analog top or a block: file, old text, new text
# A path moved to the clean rail keeps every other block on the rippling one.
TOP = "circuit/auctra.spice"
PATHS = {
    "as built": [],
    "clock generator": [(TOP, "VBN VDD VSS clkgen", "VBN vclean VSS clkgen")],
    "OTA1": [(TOP, "VNTRI VPTRI VDD VSS ota\nxota2", "VNTRI VPTRI vclean VSS ota\nxota2")],
    "OTA2": [(TOP, "VNTRI VPTRI VDD VSS ota\n\n", "VNTRI VPTRI vclean VSS ota\n\n")],
    "both OTAs": [(TOP, "VNTRI VPTRI VDD VSS ota", "VNTRI VPTRI vclean VSS ota")],
    "bias generator": [(TOP, "VPTRI VDD VSS bias", "VPTRI vclean VSS bias")],
    "switch network": [(TOP, "PAB VDD VSS scnet", "PAB vclean VSS scnet")],
    "test-bus mux": [(TOP, "TBUS VDD VSS testmux", "TBUS vclean VSS testmux")],
}

# Early-phase drivers of the clock generator, found by their output nets
DRIVER = re.compile(r"^(X\S+ (?:P1E|P2E|P1EB|P2EB) \S+) VDD VDD ", re.MULTILINE)


def say(text):
    print(f"ripple_paths: {text}", flush=True)


def edit(folder, changes):
    """Apply one path's edits to a private copy, and fail on an edit that finds nothing."""
    for name, old, new in changes:
        path = folder / name
        text = path.read_text()
        if old not in text:
            raise SystemExit(f"ripple_paths: {name} has no {old!r}")
        path.write_text(text.replace(old, new))


def drivers_only(folder):
    """Move only the early-phase drivers' sources and wells to the clean rail."""
    path = folder / "circuit/clkgen.spice"
    text, count = DRIVER.subn(r"\1 vclean vclean ", path.read_text())
    if count == 0:
        raise SystemExit("ripple_paths: no early-phase drivers found in circuit/clkgen.spice")
    path.write_text(text)


def prepare(name, corner, source):
    """Copy the tree, move one path to a clean rail and give the deck that rail."""
    folder = WORK / f"{corner}.{re.sub(r'[^a-z0-9]+', '_', name.lower())}"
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
            raise SystemExit(f"ripple_paths: {item} is missing; run make build layout first")
    if name == "early-phase drivers":
        drivers_only(folder)
    else:
        edit(folder, PATHS[name])

    # Declare the clean rail, a DC source at the corner's supply
    top = folder / TOP
    top.write_text(".global vclean\n" + top.read_text())
    deck = folder / "benches/ripple.sp"
    deck.write_text(deck.read_text().replace("Vsupply vsup 0", "Vclean vclean 0 {vdd}\nVsupply vsup 0", 1))
    return folder


def run(name, corner, source):
    folder = prepare(name, corner, source)
    config = CONFIGS.get(corner, CROSSINGS)
    command = ["signoff", "sim", config, "ripple", "--corner", corner, "--samples", "0"]
    say(f"{corner}, {name}: started in {folder.relative_to(ROOT)}")
    start = time.time()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    found = FIGURE.search(result.stdout)
    figure = float(found.group(1)) if found else None
    say(f"{corner}, {name}: {figure if figure is not None else 'no figure'} dB after {time.time() - start:.0f} s")
    return corner, name, figure


def main():
    parser = argparse.ArgumentParser(description="Ripple rejection with one supply path at a time on a clean rail")
    parser.add_argument("--corners", default="ss_cold,ss_1v7_cold_low")
    parser.add_argument("--paths", default=",".join(list(PATHS) + ["early-phase drivers"]))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--source", type=Path, default=ROOT, help="tree whose circuits are run (default: this one)")
    args = parser.parse_args()
    corners = args.corners.split(",")
    names = args.paths.split(",")
    for name in names:
        if name not in PATHS and name != "early-phase drivers":
            raise SystemExit(f"ripple_paths: unknown path {name!r}")

    # Run every path at every corner, one ngspice thread each
    say(f"{len(names)} paths at {len(corners)} corners from {args.source}, {args.jobs} runs at a time")
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.source.resolve()), [(n, c) for c in corners for n in names]))

    # Print the table, a row a path
    figures = {(corner, name): figure for corner, name, figure in results}
    print("| Path on a clean supply | " + " | ".join(f"{c}, dB" for c in corners) + " |")
    print("|---|" + "---|" * len(corners))
    for name in names:
        cells = [f"{figures[(c, name)]:.2f}" if figures[(c, name)] is not None else "no figure" for c in corners]
        print(f"| {name} | " + " | ".join(cells) + " |")
    missing = [key for key, value in figures.items() if value is None]
    if missing:
        say(f"{len(missing)} runs gave no figure; their logs are in {WORK.relative_to(ROOT)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
