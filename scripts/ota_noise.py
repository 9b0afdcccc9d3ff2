#!/usr/bin/env python3
"""OTA output noise by device.

Runs .noise at tt on OTA2 in its integrating network, the circuit of the model's OTA block deck
(model/ota_block.sp) with the schematic OTA and bias generator of a circuit folder, and lists
each device's output noise integrated over the model's band. Run it from the project's root:

    python3 scripts/ota_noise.py [--circuit circuit]

It writes a private signoff configuration under build/dev/noise and runs itself through
`signoff sim` as that configuration's command bench (--bench), so the corner's header and
the cells come from signoff as they do for the model. ngspice has no periodic noise analysis,
so these figures are the continuous-time noise of one phase's network, an estimate.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# Import the model's deck renderer from the project's root
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIG_NAME = "noise-dev"
BENCH = "noise"
CORNER = "tt"
TABLE = "ota_noise.md"
OTA_INSTANCE = "xota2"
BIAS_INSTANCE = "xbias"
OUTPUT = "out2"


class NoiseError(Exception):
    """A run that failed or a result that can't be read."""


def say(text):
    print(f"noise: {text}", flush=True)


# Read the netlists

def sections(path, subckt):
    """Each device of a subcircuit with the title of the comment block above it.

    A title is the first line of the last comment block before the device, without a
    parenthesised citation. Returns (name, model, title) in netlist order.
    """
    devices = []
    inside = False
    title = ""
    block = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            block = []
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            block = []
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("*"):
            block.append(line.lstrip("*").strip())
            continue
        if block:
            title = re.sub(r"\s*\([^)]*\)\s*$", "", block[0])
            block = []
        if head[0] in "xm" and len(words) > 5:
            devices.append((words[0], words[5], title))
    return devices


def noisy_devices(path, subckt):
    """The transistors of a subcircuit, the devices that must make noise."""
    found = [(name, title) for name, model, title in sections(path, subckt) if "fet" in model.lower()]
    if not found:
        raise NoiseError(f"{path}: no transistors in subcircuit {subckt}")
    return found


def deck_titles(text):
    """The comment title above each top-level element of a deck, by lower-case name."""
    titles = {}
    title = ""
    block = []
    nested = False
    for raw in text.splitlines():
        line = raw.strip()
        head = line.split()[0].lower() if line else ""
        if head == ".control":
            break
        if not line:
            block = []
            continue
        if line.startswith("*"):
            block.append(line.lstrip("*").strip())
            continue
        if block:
            title = block[0]
            block = []

        # Skip the bodies of the deck's own subcircuits
        if head in (".subckt", ".ends"):
            nested = head == ".subckt"
        elif not nested and not head.startswith("."):
            titles[head] = title
    return titles


# Read ngspice output

def read_raw(path):
    """The vectors of an ASCII raw file with one plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no output")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(variables)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None

    # Read point by point: an index and the first value, then one value a line
    fields = " ".join(lines[values:]).split()
    if len(fields) != points * (variables + 1):
        raise NoiseError(f"{path}: {len(fields)} fields for {points} points of {variables} vectors")
    try:
        numbers = [float(field.split(",")[0]) for field in fields]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    table = {name: [] for name in names}
    for point in range(points):
        row = numbers[point * (variables + 1) + 1:(point + 1) * (variables + 1)]
        for name, value in zip(names, row):
            table[name].append(value)
    return table


# Run as the bench, inside signoff

def bench(circuit):
    """Run .noise on OTA2's network at signoff's corner and write the table."""
    import numpy as np

    from model.blocks import render

    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"not set: {', '.join(missing)}; run without --bench")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    corner = os.environ["SIGNOFF_CORNER"]

    # Take the model's deck up to its control block
    template = ROOT / "model" / "ota_block.sp"
    text = render(template, header, netlist)
    circuit_part, _, control = text.partition("\n.control")
    if not control:
        raise NoiseError(f"{template}: no .control block")
    sweep = re.search(rf"^\s*noise\s+v\({OUTPUT}\)\s+(\S+)\s+(dec|oct|lin)\s+(\S+)\s+(\S+)\s+(\S+)\s*$",
                      control, re.IGNORECASE | re.MULTILINE)
    if not sweep:
        raise NoiseError(f"{template}: no noise analysis of v({OUTPUT})")
    source, kind, count, start, stop = sweep.groups()

    # Check that signoff gave both cells, and list the transistors of each
    simulated = netlist.read_text()
    for cell in ("ota", "bias"):
        if not re.search(rf"^\.subckt\s+{cell}\s", simulated, re.IGNORECASE | re.MULTILINE):
            raise NoiseError(f"{netlist}: no subcircuit {cell}")
    ota_devices = noisy_devices(circuit / "ota.spice", "ota")
    bias_devices = noisy_devices(circuit / "bias.spice", "bias")

    # Keep every generator's density, with the model's sweep
    # A summary point count makes ngspice save each generator's density next to the total, and
    # the integrated plot, which comes last, is passed over. The write needs an ASCII raw file.
    analysis = f"noise v({OUTPUT}) {source} {kind} {count} {start} {stop} 1"
    deck = folder / "ota_noise.sp"
    deck.write_text(circuit_part.rstrip() + "\n\n.control\nset num_threads=1\nset filetype=ascii\n"
                    f"echo \"noise: {analysis}\"\n{analysis}\n"
                    "setplot previous\nwrite spectrum.raw all\n"
                    "echo \"noise: done\"\n.endc\n\n.end\n")
    log = folder / "ota_noise.log"
    say(f"running ngspice at {corner}: {analysis}")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text().splitlines()
              if re.match(r"\s*(Error|Fatal)", line) or "aborted" in line]
    if status != 0 or errors:
        raise NoiseError(f"ngspice: {errors[0] if errors else f'exit status {status}'} (see {log})")

    # Note an operating point that needed gmin stepping
    if "gmin stepping" in log.read_text():
        say("the operating point needed gmin stepping (see ota_noise.log)")

    # Read the densities, which ngspice gives in V/sqrt(Hz) for every generator too
    spectrum = read_raw(folder / "spectrum.raw")
    if "frequency" not in spectrum or "onoise_spectrum" not in spectrum:
        raise NoiseError("spectrum.raw: no frequency or onoise_spectrum")
    frequency = np.array(spectrum["frequency"])
    total_density = np.array(spectrum["onoise_spectrum"])
    names = [name for name in spectrum if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    devices = [name for name in names if any(other.startswith((name + ".", name + "_")) for other in names)]
    leaves = [name for name in names if name not in devices]
    orphans = [name for name in leaves if not any(name.startswith((device + ".", device + "_")) for device in devices)]
    if not devices or orphans:
        raise NoiseError(f"spectrum.raw: {len(devices)} devices, generators of no device: {orphans[:3]}")
    say(f"read {len(devices)} noisy devices with {len(leaves)} generators at {frequency.size} "
        f"frequencies, {hertz(frequency[0])} to {hertz(frequency[-1])}")

    # Check that the devices add up to the total in power at every frequency
    power = {name: np.array(spectrum[name]) ** 2 for name in devices}
    summed = sum(power.values())
    mismatch = float(np.max(np.abs(summed - total_density**2) / total_density**2))
    if mismatch > 1e-6:
        raise NoiseError(f"the devices' noise differs from onoise_spectrum by {mismatch:.1e} of its power")

    # Integrate as the model does, trapezoids in linear frequency over the whole sweep
    def integrate(density_squared):
        return float(np.sum(np.diff(frequency) * (density_squared[1:] + density_squared[:-1]) / 2))

    total = integrate(total_density**2)

    # Sum each device's generators by its instance in the deck
    groups = {}
    for name, values in power.items():
        path = re.split(r"[.]", re.sub(r"^onoise[._]", "", name))
        if len(path) > 1 and len(path[0]) == 1:
            path = path[1:]
        if path[0] in (OTA_INSTANCE, BIAS_INSTANCE) and len(path) > 2:
            key = (path[0], path[1])
        elif path[0] in (OTA_INSTANCE, BIAS_INSTANCE):
            raise NoiseError(f"{name}: a generator of {path[0]} that is no device of it")
        else:
            key = ("deck", path[0])
        groups[key] = groups.get(key, 0.0) + integrate(values)

    # Name each row and check that every transistor makes noise
    rows = []
    titles = deck_titles(template.read_text())
    for instance, cell, devices_of in ((OTA_INSTANCE, "OTA2", ota_devices), (BIAS_INSTANCE, "bias", bias_devices)):
        for device, title in devices_of:
            value = groups.pop((instance, device.lower()), 0.0)
            if not value > 0:
                raise NoiseError(f"{cell} {device}: no noise contribution at {OUTPUT}")
            rows.append((f"{cell} {device}", title, value))
    for key in sorted(groups):
        rows.append((f"deck {key[1]}", titles.get(key[1], "bench element"), groups[key]))

    # Check the device sum against the total once more
    listed = sum(row[2] for row in rows)
    if abs(listed - total) > 1e-6 * total:
        raise NoiseError(f"the rows add up to {listed:.4e} V2, the total is {total:.4e} V2")

    # Write the table and the figures
    ota_power, bias_power = write_table(folder / TABLE, rows, total, corner, circuit, frequency)
    say(f"wrote {TABLE} into the run folder")
    print(f"total_uvrms = {total ** 0.5 * 1e6:.3f}")
    print(f"ota_uvrms = {ota_power ** 0.5 * 1e6:.3f}")
    print(f"bias_uvrms = {bias_power ** 0.5 * 1e6:.3f}")
    return 0


def write_table(path, rows, total, corner, circuit, frequency):
    """The markdown table, largest first, with the totals of each block above it."""
    # Sum the rows by block
    ota_power = sum(row[2] for row in rows if row[0].startswith("OTA2 "))
    bias_power = sum(row[2] for row in rows if row[0].startswith("bias "))
    deck_power = total - ota_power - bias_power

    # Write the table, largest first
    rows.sort(key=lambda row: -row[2])
    band = f"{hertz(frequency[0])} to {hertz(frequency[-1])}"
    lines = [f"OTA2's output noise at {OUTPUT.upper()} by device: .noise at {corner} in OTA2's integrating "
             f"network of the model's OTA block deck, with the schematic OTA and bias generator of "
             f"{circuit_name(circuit)}, integrated from {band} as the model integrates it before sampling. "
             "ngspice has no periodic noise analysis, so this is the continuous-time noise of one phase's "
             "network, an estimate.",
             "",
             f"Total: {rms(total)} uVrms; OTA2's devices {rms(ota_power)} uVrms "
             f"({100 * ota_power / total:.1f} %), bias generator {rms(bias_power)} uVrms "
             f"({100 * bias_power / total:.1f} %), rest of the deck {rms(deck_power)} uVrms "
             f"({100 * deck_power / total:.1f} %)",
             "",
             "| Device | Role | Output noise, uVrms | Share of power, % |",
             "|---|---|---|---|"]
    for name, title, value in rows:
        lines.append(f"| {name} | {title} | {rms(value)} | {100 * value / total:.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")
    return ota_power, bias_power


def rms(power):
    """A noise power in V2 as uVrms, two decimals."""
    return f"{power ** 0.5 * 1e6:.2f}"


def hertz(value):
    """A frequency with its SI prefix."""
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g} {prefix}Hz"
    return f"{value:g} Hz"


def circuit_name(circuit):
    """A circuit folder relative to the project's root where it can be."""
    try:
        return str(circuit.relative_to(ROOT)) + "/"
    except ValueError:
        return str(circuit) + "/"


# Drive signoff, from the project's root

def toml_value(value):
    """A TOML scalar or list of scalars."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_configuration(circuit, folder):
    """A private configuration with the tt corner and the solver settings of the filter's."""
    limits = tomllib.loads((ROOT / "signoff" / "auctra.limits.toml").read_text())
    filter_config = tomllib.loads((ROOT / "signoff" / "auctra.toml").read_text())
    corner = next((entry for entry in limits.get("corner", []) if entry.get("name") == CORNER), None)
    if corner is None:
        raise NoiseError(f"signoff/auctra.limits.toml: no corner {CORNER}")
    spice = filter_config.get("spice", {})

    lines = ["# OTA noise by device, a development configuration written by scripts/ota_noise.py",
             f'name = "{CONFIG_NAME}"', f'kind = {toml_value(limits["kind"])}', f'kit = {toml_value(limits["kit"])}',
             "", "[models]", 'no_liberty = "a development run of the OTA\'s noise, judged by no row"',
             "", "[[corner]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
    lines += ["", "[library]", 'cells = ["ota", "bias"]',
              f"schematic = {toml_value(circuit_name(circuit) + '{cell}.spice')}", "", "[spice]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in spice.items()]
    lines += ["", "[[bench]]", f'name = "{BENCH}"',
              f"command = {toml_value(f'python3 scripts/ota_noise.py --bench --circuit {circuit_name(circuit)}')}",
              'cell = ["ota", "bias"]', ""]
    path = folder / "noise.toml"
    path.write_text("\n".join(lines))
    return path


def drive(circuit):
    """Write the configuration, run it through signoff sim and print the table."""
    for cell in ("ota", "bias"):
        if not (circuit / f"{cell}.spice").is_file():
            raise NoiseError(f"{circuit / cell}.spice: no such file")
    folder = ROOT / "build" / "dev" / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    config = write_configuration(circuit, folder)
    say(f"schematic OTA and bias generator from {circuit_name(circuit)}, corner {CORNER}")
    say(f"wrote {config.relative_to(ROOT)}")

    # Run the bench through signoff, one core
    run = folder / "run"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), BENCH, "--corner", CORNER, "--schematic",
               "--samples", "0", "-j", "1", "--out", str(run.relative_to(ROOT))]
    say("running " + " ".join(command))
    status = subprocess.run(command, cwd=ROOT).returncode
    if status != 0:
        raise NoiseError(f"signoff sim exited with status {status}")

    # Check the bench's own log, since signoff sim passes a command that printed no figure
    bench_folder = run / "spec" / BENCH / CORNER
    log = bench_folder / "command.log"
    if not log.is_file():
        raise NoiseError(f"{log}: no log of the bench")
    text = log.read_text()
    print(text, end="")
    table = bench_folder / TABLE
    if "noise: FAILED" in text or "total_uvrms = " not in text or not table.is_file():
        raise NoiseError(f"the bench failed (see {log})")
    copy = folder / TABLE
    copy.write_text(table.read_text())
    say(f"table in {copy.relative_to(ROOT)}")
    print()
    print(copy.read_text(), end="")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--circuit", default="circuit", help="folder of ota.spice and bias.spice (default circuit)")
    parser.add_argument("--bench", action="store_true", help="run as the command bench, inside signoff")
    arguments = parser.parse_args()
    circuit = (ROOT / arguments.circuit).resolve()
    if arguments.bench:
        return bench(circuit)
    return drive(circuit)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NoiseError as error:
        print(f"noise: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
