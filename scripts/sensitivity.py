#!/usr/bin/env python3
"""Threshold mismatch sensitivity."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/dev/sensitivity")
CONFIG = Path("signoff/auctra.toml")

# Bias replica devices, by the line that each branch makes
# The previous generator uses the same names, with one finger of each mirror
# stack for VPTRI and VNTRI, so this one table serves both circuits.
REPLICAS = {
    "VCN": ["XMP2", "XMN2C", "XMN2A"],  # source, cascode finger, triode level
    "VCP": ["XMN3", "XMN3C", "XMP3C", "XMP3A"],  # source, cascode, diode stack
    "VPTRI": ["XMN4", "XMN4C", "XMP4C", "XMP4A"],  # source, cascode, mirror fingers
    "VNTRI": ["XMP5", "XMP5C", "XMN5C", "XMN5A"],  # source, cascode, clamp finger, triode level
}

TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
FAST = [
    {"name": "ff_cold", "process": "ff", "vdd": 1.9, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_room", "process": "ff", "vdd": 1.9, "temp": 27, "res": "low", "cap": "low"},
    {"name": "ff_hot", "process": "ff", "vdd": 1.9, "temp": 85, "res": "low", "cap": "low"},
]

# Figures of each bench, and how many values each prints
FIGURES = {
    "settle": {"slew_ratio": 1, "slew_rise_vus": 1, "slew_fall_vus": 1},
    "drive": {"drive_ratio": 2, "drive_up_small_ua": 1, "drive_down_small_ua": 1,
            "drive_up_large_ua": 1, "drive_down_large_ua": 1},
}

# Columns of the tables, by bench: title, where, figure and index
COLUMNS = {
    "settle": [("Slew ratio", "", "slew_ratio", 0)],
    "drive": [("Drive ratio", " at 0.1 V", "drive_ratio", 0), ("Drive ratio", " at 0.4 V", "drive_ratio", 1)],
}

GATE_NODE = "sensitivity_gate"
LEFT_OUT = "not run, since the base run of its bench failed"
MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$", re.IGNORECASE)


def say(text):
    print(f"sensitivity: {text}", flush=True)


def fail(text):
    raise SystemExit(f"sensitivity: {text}")


def mismatch_constants():
    """sw_mm_vth0 of every model, in V um, from the kit."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    path = Path(kit) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        fail(f"no {path}")
    constants = {}
    for match in re.finditer(r"\bsw_mm_vth0_(\w+)\s*=\s*([-+0-9.eE]+)", path.read_text()):
        constants[match.group(1).lower()] = float(match.group(2))
    if not constants:
        fail(f"no sw_mm_vth0 constant in {path}")
    return constants, path


def devices(path):
    """MOS devices of a netlist, by instance name, with the line that each begins on."""
    found = {}
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        tokens = line.split("$", 1)[0].split()
        if len(tokens) < 6 or not tokens[0].upper().startswith("X"):
            continue
        match = MOS_MODEL.match(tokens[5])
        if not match:
            continue

        # Read the size, which must stand on the device's one line
        if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
            fail(f"{path}: {tokens[0]} goes on over a continuation line, which this script does not read")
        parameters = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
        if "w" not in parameters or "l" not in parameters:
            fail(f"{path}: {tokens[0]} has no w or no l")
        multiplier = parameters.get("mult", parameters.get("m", "1"))
        found[tokens[0].upper()] = {
            "name": tokens[0], "line": number, "gate": tokens[2], "model": tokens[5].lower(),
            "channel": match.group(1).lower(), "w": float(parameters["w"]), "l": float(parameters["l"]),
            "mult": float(multiplier),
        }
    return found


def shifted(path, device, sigma):
    """The netlist with one gate source in front of the device's gate."""
    lines = path.read_text().splitlines()
    line = lines[device["line"]]
    tokens = line.split()
    tokens[2] = GATE_NODE

    # Place the inner gate below the net for an NMOS and above it for a PMOS
    if device["channel"] == "n":
        source = f"Vsensitivity {device['gate']} {GATE_NODE} {sigma:.6e}"
    else:
        source = f"Vsensitivity {GATE_NODE} {device['gate']} {sigma:.6e}"
    lines[device["line"]] = " ".join(tokens)
    lines.insert(device["line"] + 1, source)
    return "\n".join(lines) + "\n"


def cases(circuit, constants):
    """Every case: the base, one per shifted device, and the fast corners."""
    netlists = {cell: devices(circuit / f"{cell}.spice") for cell in ("ota", "bias")}

    # Check the replica table against the bias netlist
    missing = [name for names in REPLICAS.values() for name in names if name.upper() not in netlists["bias"]]
    if missing:
        fail(f"the replica table names {', '.join(missing)}, which {circuit / 'bias.spice'} does not hold; "
             "update REPLICAS at the top of scripts/sensitivity.py")

    if not netlists["ota"]:
        fail(f"{circuit / 'ota.spice'} holds no MOS device")
    chosen = [("ota", name, None) for name in netlists["ota"]]
    chosen += [("bias", name.upper(), net) for net, names in REPLICAS.items() for name in names]

    result = [{"name": "base", "corner": TYPICAL, "device": None}]
    for cell, name, net in chosen:
        device = netlists[cell][name]
        if device["model"] not in constants:
            fail(f"the kit has no sw_mm_vth0_{device['model']} for {cell} {device['name']}")
        sigma = constants[device["model"]] / math.sqrt(device["l"] * device["w"] * device["mult"])
        result.append({"name": f"{cell}-{name.lower()}", "corner": TYPICAL, "cell": cell, "makes": net,
                       "device": device, "sigma": sigma})
    result += [{"name": corner["name"].replace("_", "-"), "corner": corner, "device": None} for corner in FAST]
    for case in result:
        case["figures"], case["failed"] = {}, {}
    return result


def toml_value(value):
    return json.dumps(value)


def run_name(case):
    """The signoff run name, unique to the output folder, so two tables can run at once."""
    return f"sens-{WORK.name}-{case['name']}"


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def freeze(reference):
    """Copy each bench's deck, and the benches that point at the copies."""
    benches = {bench["name"]: dict(bench) for bench in reference.get("bench", [])}
    folder = WORK / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    sources = {}
    for name in FIGURES:
        if name not in benches:
            fail(f"{CONFIG} has no bench {name}")
        source = Path(benches[name]["deck"])
        if not source.is_file():
            fail(f"no {source}, the deck of bench {name}")

        # Copy the deck, since a deck edited during the runs would give the table two benches
        copy = folder / f"{name}.sp"
        shutil.copy(source, copy)
        benches[name]["deck"] = str(copy)
        sources[name] = (source, digest(copy))
    return benches, sources


def configuration(case, folder, reference, benches):
    """The private configuration of one case."""
    library = reference["library"]
    spice = reference.get("spice", {})
    if "set num_threads=1" not in spice.get("init", []):
        fail(f"{CONFIG} sets no num_threads=1 in its [spice] init")
    lines = [
        f"# Sensitivity case {case['name']}",
        'kind = "models"',
        'kit = "sky130"',
        f"name = {toml_value(run_name(case))}",
        "",
        "[models]",
        'no_liberty = "a private run of the mismatch sensitivity tool, which reads figures and judges no row"',
        "",
        "[[corner]]",
    ]
    lines += [f"{key} = {toml_value(value)}" for key, value in case["corner"].items()]

    # Point the library at the private copies, with no layout, so the schematic OTA runs
    lines += ["", "[library]", f"cells = {toml_value(library['cells'])}",
              f"schematic = {toml_value(str(folder / '{cell}.spice'))}", "", "[spice]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in spice.items()]

    # Copy the two benches and add a stretch row for each figure, which puts it in values.csv
    for name in FIGURES:
        lines += ["", "[[bench]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in benches[name].items()]
    for bench, figures in FIGURES.items():
        for figure in figures:
            lines += ["", "[[spec]]", f'name = "{bench}_{figure}"', f'figure = "{bench}.{figure}"',
                      f'about = "{figure} of the {bench} bench"', "stretch = true"]
    return "\n".join(lines) + "\n"


def prepare(case, circuit, reference, benches):
    """Write the case's circuit copies and configuration."""
    folder = WORK / case["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in sorted(circuit.glob("*.spice")):
        shutil.copy(path, folder / path.name)
    if case["device"]:
        path = circuit / f"{case['cell']}.spice"
        (folder / path.name).write_text(shifted(path, case["device"], case["sigma"]))
    config = folder / "signoff.toml"
    config.write_text(configuration(case, folder, reference, benches))
    return config


def read_values(path, bench):
    """The bench's figures from values.csv, in the order printed, or the reason they are unusable."""
    figures = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            figure = row["row"].removeprefix(f"{bench}_")
            try:
                figures.setdefault(figure, []).append(float(row["value"]))
            except ValueError:
                return figures, f"{figure} reads '{row['value']}'"
    for figure, count in FIGURES[bench].items():
        if len(figures.get(figure, [])) != count:
            return figures, f"{figure} has {len(figures.get(figure, []))} values, not {count}"

    # Check the two drive ratios against their currents, which also confirms their order
    if bench == "drive":
        currents = [("drive_up_small_ua", "drive_down_small_ua"), ("drive_up_large_ua", "drive_down_large_ua")]
        for ratio, (up, down) in zip(figures["drive_ratio"], currents):
            if not math.isclose(ratio, figures[up][0] / figures[down][0], rel_tol=1e-4):
                return figures, f"drive_ratio {ratio:.6g} is not {up} over {down}"
    return figures, None


def simulate(case, bench, config, lock, progress):
    """One signoff sim run; returns its figures or the reason it gave none."""
    corner = case["corner"]["name"]
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1"]
    with lock:
        say(f"{case['name']} {bench} started")
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - start
    log = WORK / case["name"] / f"{bench}.log"
    (ROOT / log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)

    # Read the figures that the stretch rows left in values.csv
    values = ROOT / f"build/signoff/{run_name(case)}.sim.{bench}/spec/values.csv"
    figures, problem = {}, None
    if result.returncode != 0:
        problem = f"signoff sim exited with {result.returncode}"
    elif not values.is_file() or values.stat().st_mtime < start:
        problem = f"no fresh {values.relative_to(ROOT)}"
    else:
        figures, problem = read_values(values, bench)
    if problem:
        said = [line.strip() for line in result.stdout.splitlines() if line.startswith(f"{bench} ")]
        problem = ": ".join([problem] + said[:1]) + f" (log {log})"

    with lock:
        progress["done"] += 1
        count = f"{progress['done']} of {progress['total']}"
        if problem:
            say(f"{case['name']} {bench} FAILED after {seconds:.0f} s ({count}): {problem}")
        else:
            shown = ", ".join(f"{name}={'/'.join(f'{number:.6g}' for number in numbers)}"
                              for name, numbers in figures.items())
            say(f"{case['name']} {bench} finished after {seconds:.0f} s ({count}): {shown}")
    return figures, problem


def run(case, benches, configs, jobs, lock, progress):
    """Both benches of one case, with their figures and failures kept in the case."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {bench: pool.submit(simulate, case, bench, configs[case["name"]], lock, progress)
                   for bench in benches}
    for bench, future in futures.items():
        figures, problem = future.result()
        case["figures"][bench] = figures
        if problem:
            case["failed"][bench] = problem


def merge(all_cases, path, benches, circuit):
    """Figures of some benches from an earlier changes.csv of the same circuit."""
    if not path.is_file():
        fail(f"no {path} to merge")

    # Check the earlier run's base copies, since a changed circuit may keep every size
    for cell in ("ota", "bias"):
        copy = path.parent / "base" / f"{cell}.spice"
        if not copy.is_file():
            fail(f"no {copy}, so {path} can't be tied to {circuit}")
        if digest(copy) != digest(circuit / f"{cell}.spice"):
            fail(f"{copy} differs from {circuit / cell}.spice, so {path} was made on another circuit")
    rows = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["bench"] in benches:
                rows.setdefault((row["case"], row["bench"]), []).append(row)
    names = {case["name"] for case in all_cases}
    extra = sorted({name for name, _ in rows} - names)
    if extra:
        fail(f"{path} holds cases that this circuit does not make: {', '.join(extra)}")

    for case in all_cases:
        for bench in benches:
            found = rows.get((case["name"], bench))
            if not found:
                fail(f"{path} holds no {bench} figures of {case['name']}")

            # Check the corner and the shift, which tie the file to this circuit
            for row in found:
                if row["corner"] != case["corner"]["name"]:
                    fail(f"{path}: {case['name']} ran at {row['corner']}, not {case['corner']['name']}")
                if case["device"] and not math.isclose(float(row["sigma_mv"]), 1e3 * case["sigma"], abs_tol=1e-4):
                    fail(f"{path}: {case['name']} was shifted by {row['sigma_mv']} mV, not "
                         f"{1e3 * case['sigma']:.4f} mV, so it was made on another circuit")
            if any(row["value"] == "failed" for row in found):
                case["failed"][bench] = f"failed in the merged {path}"
                continue

            # Keep the values in the order printed
            figures = {}
            for row in found:
                figures.setdefault(row["figure"], []).append(float(row["value"]))
            for figure, count in FIGURES[bench].items():
                if len(figures.get(figure, [])) != count:
                    fail(f"{path}: {case['name']} {figure} has {len(figures.get(figure, []))} values, not {count}")
            case["figures"][bench] = figures


def change(case, base, bench, figure, index=0):
    """Shifted minus base figure, or None where either run failed."""
    if case["failed"].get(bench) or base["failed"].get(bench):
        return None
    return case["figures"][bench][figure][index] - base["figures"][bench][figure][index]


def signed(value):
    return "failed" if value is None else f"{value:+.4f}"


def plain(case, bench, figure, index=0):
    if case["failed"].get(bench):
        return "failed"
    return f"{case['figures'][bench][figure][index]:.4f}"


def tables(all_cases, circuit, cells, shown, merged, decks, notes):
    """The device table at tt and the fast-corner table, as markdown."""
    base = all_cases[0]
    columns = [(bench, (title, suffix), figure, index)
               for bench in shown for title, suffix, figure, index in COLUMNS[bench]]
    rows = []
    for case in all_cases:
        if not case["device"]:
            continue
        device = case["device"]
        changes = [change(case, base, bench, figure, index) for bench, _, figure, index in columns]
        known = [abs(value) for value in changes if value is not None]
        label = f"{case['cell']}.{device['name']}" + (f" ({case['makes']})" if case["makes"] else "")
        rows.append((max(known) if known else -1.0, label, device, case["sigma"], changes))
    rows.sort(key=lambda row: -row[0])

    # Say where each bench's figures come from
    about = [
        f"The circuit is the schematic in {circuit} ({cells}), with no layout, so every figure below is a "
        "schematic figure and not the extracted core's. Each row shifts one device's threshold magnitude up by the "
        "kit's one-sigma mismatch for its size, and a shift in the OTA applies to every OTA of a bench. "
        "Rows are sorted by their largest change."
    ]
    ran = [f"{source} ({bench}, sha256 {code})" for bench, (source, code) in decks.items() if bench not in merged]
    about.append(f"The runs used copies of {' and '.join(ran)}, taken at their start.")
    for bench, path in merged.items():
        copy = path.parent / "decks" / f"{bench}.sp"
        kept = f"which kept its deck as sha256 {digest(copy)}" if copy.is_file() else "which kept no copy of its deck"
        about.append(f"The {bench} figures come from an earlier run on the same circuit, read from {path}, {kept}.")
    for bench in FIGURES:
        if bench not in shown:
            about.append(f"The {bench} bench was not run, so its columns are left out.")
    about += notes

    base_text = ", ".join(f"{title.lower()}{suffix} {plain(base, bench, figure, index)}"
                          for bench, (title, suffix), figure, index in columns)
    lines = ["# Threshold mismatch sensitivity", ""]
    lines += [" ".join(about), "", "## One-sigma threshold shift at tt, 1.8 V, 27 C", "",
              f"Base: {base_text}.", ""]
    lines.append("| Device | Model | W, um | L, um | Sigma, mV | "
                 + " | ".join(f"{title} change{suffix}" for _, (title, suffix), _, _ in columns) + " |")
    lines.append("|---|---|---|---|---|" + "---|" * len(columns))
    for _, label, device, sigma, changes in rows:
        model = device["model"].removeprefix("sky130_fd_pr__")
        lines.append(f"| {label} | {model} | {device['w']:g} | {device['l']:g} | {1e3 * sigma:.2f} | "
                     + " | ".join(signed(value) for value in changes) + " |")

    lines += [
        "",
        "## Unshifted at ff, 1.9 V, resistors and capacitors low",
        "",
        "| Temperature, C | " + " | ".join(title + suffix for _, (title, suffix), _, _ in columns) + " |",
        "|---|" + "---|" * len(columns),
    ]
    for case in all_cases:
        if case["corner"]["process"] == "ff":
            lines.append(f"| {case['corner']['temp']} | "
                         + " | ".join(plain(case, bench, figure, index) for bench, _, figure, index in columns)
                         + " |")

    # List the runs that gave no figure
    failures = [(case["name"], bench, problem) for case in all_cases for bench, problem in case["failed"].items()]
    if failures:
        lines += ["", "## Runs without figures", "", "| Case | Bench | Reason |", "|---|---|---|"]
        lines += [f"| {name} | {bench} | {problem.replace('|', '/')} |" for name, bench, problem in failures]
    return "\n".join(lines) + "\n"


def changes_csv(all_cases, path, shown):
    """Every figure of every case, with its change against the base."""
    base = all_cases[0]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "corner", "sigma_mv", "bench", "figure", "value", "change"])
        for case in all_cases:
            sigma = f"{1e3 * case['sigma']:.4f}" if case["device"] else ""
            for bench in shown:
                for figure, count in FIGURES[bench].items():
                    for index in range(count):
                        if case["failed"].get(bench):
                            writer.writerow([case["name"], case["corner"]["name"], sigma, bench, figure, "failed", ""])
                            continue
                        value = case["figures"][bench][figure][index]
                        difference = change(case, base, bench, figure, index) if case["corner"] is TYPICAL else None
                        writer.writerow([case["name"], case["corner"]["name"], sigma, bench, figure, f"{value:.6g}",
                                         "" if difference is None else f"{difference:.6g}"])


def main():
    global WORK
    parser = argparse.ArgumentParser(prog="scripts/sensitivity.py")
    parser.add_argument("--circuit", default="circuit/", help="folder of the circuit files (default circuit/)")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once (default 2)")
    parser.add_argument("--benches", default=",".join(FIGURES),
                        help=f"benches to run, separated by commas (default {','.join(FIGURES)})")
    parser.add_argument("--merge", type=Path,
                        help="changes.csv of an earlier run on the same circuit, which gives the benches not run")
    parser.add_argument("--out", type=Path, default=WORK, help=f"folder of the cases and tables (default {WORK})")
    parser.add_argument("--note", action="append", default=[], help="a sentence to add to the tables' introduction")
    args = parser.parse_args()
    if args.jobs < 1:
        fail("--jobs must be at least 1")
    benches = [bench for bench in args.benches.split(",") if bench]
    unknown = [bench for bench in benches if bench not in FIGURES]
    if unknown or not benches:
        fail(f"--benches takes {' and '.join(FIGURES)}, not '{args.benches}'")
    benches = [bench for bench in FIGURES if bench in benches]
    others = [bench for bench in FIGURES if bench not in benches]
    if args.merge and not others:
        fail("--merge needs a bench that --benches leaves out")
    os.chdir(ROOT)
    WORK = args.out
    if args.merge and args.merge.resolve() == (WORK / "changes.csv").resolve():
        fail(f"--merge names {args.merge}, which this run overwrites; copy it elsewhere first")
    circuit = Path(args.circuit)
    for cell in ("ota", "bias"):
        if not (circuit / f"{cell}.spice").is_file():
            fail(f"no {circuit / cell}.spice")
    if shutil.which("signoff") is None:
        fail("signoff is not on PATH")

    # Read the kit's constants and the reference configuration
    constants, source = mismatch_constants()
    say(f"{len(constants)} threshold mismatch constants from {source}")
    reference = tomllib.loads(CONFIG.read_text())
    all_cases = cases(circuit, constants)
    shifted_count = sum(1 for case in all_cases if case["device"])
    say(f"{shifted_count} shifted devices, the base and {len(FAST)} fast corners from {circuit}, "
        f"schematic OTA, benches {', '.join(benches)}, {args.jobs} runs at once, cases in {WORK}")

    # Read the other benches' figures before any run
    merged = {}
    if args.merge:
        merge(all_cases, args.merge, others, circuit)
        merged = {bench: args.merge for bench in others}
        say(f"{', '.join(others)} figures of all {len(all_cases)} cases from {args.merge}")
    shown = [bench for bench in FIGURES if bench in benches or bench in merged]

    # Write the deck copies and every case's circuit copies and configuration
    WORK.mkdir(parents=True, exist_ok=True)
    copies, decks = freeze(reference)
    for bench in benches:
        say(f"{bench} runs from a copy of {decks[bench][0]}, sha256 {decks[bench][1]}")
    sums = {cell: digest(circuit / f"{cell}.spice") for cell in ("ota", "bias")}
    configs = {case["name"]: prepare(case, circuit, reference, copies) for case in all_cases}
    if any(digest(circuit / f"{cell}.spice") != code for cell, code in sums.items()):
        fail(f"{circuit} changed while the cases were written; start again")
    cells = ", ".join(f"{cell}.spice sha256 {code}" for cell, code in sums.items())
    say(f"circuit copied: {cells}")

    # Run the base first, because no change can be read without it
    lock = threading.Lock()
    progress = {"done": 0, "total": len(benches) * len(all_cases)}
    start = time.time()
    base = all_cases[0]
    run(base, benches, configs, args.jobs, lock, progress)

    # Run the other cases, leaving out a shifted run whose base failed
    later = all_cases[1:]
    skipped = [bench for bench in benches if base["failed"].get(bench)]
    for bench in skipped:
        say(f"base {bench} gave no figures, so no shifted {bench} run can give a change; "
            f"those {len(later) - len(FAST)} runs are left out and count as failed")
    plans = []
    for case in later:
        chosen = [bench for bench in benches if not case["device"] or bench not in skipped]
        for bench in set(benches) - set(chosen):
            case["failed"][bench] = LEFT_OUT
        plans.append((case, chosen))
    progress["total"] = len(benches) + sum(len(chosen) for _, chosen in plans)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, case, chosen, configs, 1, lock, progress) for case, chosen in plans]
    for future in futures:
        future.result()
    wall = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Write and print the tables
    decks = {bench: decks[bench] for bench in benches}
    text = tables(all_cases, circuit, cells, shown, merged, decks, args.note)
    (WORK / "tables.md").write_text(text)
    changes_csv(all_cases, WORK / "changes.csv", shown)
    print(text, flush=True)
    say(f"tables in {WORK / 'tables.md'}, every figure in {WORK / 'changes.csv'}")
    say(f"{wall / 60:.1f} min of wall time, {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-min")

    # Report a deck or cell that changed during the runs, which the copies kept out
    for bench, (source, code) in decks.items():
        if not source.is_file() or digest(source) != code:
            say(f"{source} changed during the runs; every {bench} run used the copy taken at the start")
    for cell, code in sums.items():
        if digest(circuit / f"{cell}.spice") != code:
            say(f"{circuit / cell}.spice changed during the runs; every run used the copy taken at the start")

    # Fail on every run that gave no figure or was left out
    failed = [f"{case['name']} {bench}" for case in all_cases for bench, problem in case["failed"].items()
              if problem != LEFT_OUT]
    left_out = [case["name"] for case in all_cases for problem in case["failed"].values() if problem == LEFT_OUT]
    if failed:
        say(f"FAILED: {len(failed)} runs gave no figures: {', '.join(failed)}")
    if left_out:
        say(f"FAILED: {len(left_out)} runs were left out after their base failed")
    if failed or left_out:
        return 1
    say(f"all {progress['total']} runs gave their figures"
        + (f", and the merged {', '.join(merged)} figures are complete" if merged else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
