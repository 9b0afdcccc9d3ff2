"""Block simulations for the filter model."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.benches import corner as corner_gain
from measure.waves import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent


class BlockError(Exception):
    """A block simulation that failed or left no readable result."""


def render(template, header, netlist):
    """Deck text with the corner's header, the netlist and the project's root filled in."""
    text = Path(template).read_text()
    return (text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
            .replace("@ROOT@", str(ROOT)))


def run_deck(name, text, folder):
    """Run one deck in folder with ngspice; a non-zero exit or an error line fails it."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text)
    print(f"model: running {name}", flush=True)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text().splitlines()
              if re.match(r"\s*(Error|Fatal)", line) or "aborted" in line]
    if status != 0 or errors:
        shown = errors[0] if errors else f"exit status {status}"
        raise BlockError(f"{name}: {shown} (see {log})")


def read_columns(path):
    """A wrdata table with named columns; a name given twice is a complex column."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no output")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"{path}: {len(lines)} lines, too short")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: rows do not match the header {names}")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def at_frequency(columns, name, freq):
    """A column interpolated on log frequency."""
    frequency = np.real(columns["frequency"])
    value = columns[name]
    if not frequency[0] <= freq <= frequency[-1]:
        raise BlockError(f"{freq:g} Hz is outside the run's {frequency[0]:g} to {frequency[-1]:g} Hz")
    where = np.log(freq)
    return np.interp(where, np.log(frequency), np.real(value)) + \
        1j * np.interp(where, np.log(frequency), np.imag(value))


def ota_parameters(header, netlist, folder):
    """Gain, Gm, input capacitance, drive, supply gain and noise of the OTA at the corner."""
    template = ROOT / "model" / "ota_block.sp"
    run_deck("ota", render(template, header, netlist), folder)
    return read_ota(folder)


def read_ota(folder):
    """The OTA's figures from the tables that its block deck wrote."""
    folder = Path(folder)

    # Read the small-signal figures at 10 Hz and 1 MHz
    gm_table = read_columns(folder / "gm.txt")
    out_table = read_columns(folder / "gout.txt")
    gm = abs(at_frequency(gm_table, "gm", 10.0))
    conductance = abs(at_frequency(out_table, "gout", 10.0))
    if gm <= 0 or conductance <= 0:
        raise BlockError("OTA transconductance or output conductance is not positive")
    input_cap = float(np.real(at_frequency(gm_table, "cin", 1e6)))

    # Read the drive curve as output current against INP - INN
    drive_table = read_columns(folder / "drive.txt")
    inputs = -np.real(drive_table["input"])
    currents = np.real(drive_table["drive"])
    order = np.argsort(inputs)
    inputs, currents = inputs[order], currents[order]
    if inputs[0] > -0.39 or inputs[-1] < 0.39:
        raise BlockError(f"drive sweep covers {inputs[0]:.3f} to {inputs[-1]:.3f} V, not -0.4 to 0.4 V")

    # Centre the curve on its zero crossing
    # The OTA's own offset only shifts the integrators' levels, and a curve that delivers
    # current at zero error would stop the settling equation short of its target.
    if not currents[0] < 0 < currents[-1]:
        raise BlockError("drive current does not rise through zero over the sweep")
    offset = float(np.interp(0.0, currents, inputs))
    inputs = inputs - offset

    # Integrate each noise spectrum over its whole range, since sampling folds all of it
    noise = []
    for name in ("noise1.txt", "noise2.txt"):
        table = read_columns(folder / name)
        frequency = np.real(table["frequency"])
        density = np.real(table["onoise_spectrum"])
        power = density**2
        noise.append(float(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))

    supply = read_columns(folder / "supply.txt")
    if "gate" not in supply:
        raise BlockError(f"{folder / 'supply.txt'}: no gate column")
    return {
        "gm": gm,
        "gain": gm / conductance,
        "input_cap": input_cap,
        "drive": (inputs, currents),
        "supply_freq": np.real(supply["frequency"]),
        "supply_gain": supply["supply"],
        "gate_gain": supply["gate"],
        "noise_variance": noise,
    }


def filter_gain(header, netlist, folder):
    """The whole transistor filter at 250 kHz, as the corner bench runs it."""
    deck = (ROOT / "benches" / "corner.sp").read_text()

    # Include the kit and the cells, and take every other file from the project
    lines = deck.splitlines()
    body = [f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            body.append(f".include {ROOT / words[1]}")
        else:
            body.append(line)
    # Give the controller's compiled RTL a name of this run's own
    # A run that loaded the shared build/ctrl.vvp by its path hung at the first time step while
    # other runs loaded it too, so each run links it under its own name, as signoff does.
    link = Path(folder) / f"cosim_model_{os.getpid()}"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build" / "ctrl.vvp")
    controller = (ROOT / "benches" / "lib" / "controller.sp").read_text().replace(
        "$ROOT/build/ctrl.vvp", f"./{link.name}")
    text = "\n".join([lines[0], *body]).replace(f".include {ROOT / 'benches/lib/controller.sp'}", controller)
    run_deck("corner", text + "\n", folder)

    try:
        table = read_table(Path(folder) / "wave.txt", need=("time", "p2", "vout", "vin"))
        figures = corner_gain(table)
    except MeasureError as error:
        raise BlockError(f"corner: {error}") from None

    # Measure the phase widths that the clock generator gives at this corner
    time, p2 = table["time"], table["p2"]
    level = 0.5 * (p2.max() + p2.min())
    rising = time[1:][(p2[:-1] < level) & (p2[1:] >= level)]
    falling = time[1:][(p2[:-1] >= level) & (p2[1:] < level)]
    falling = falling[falling > rising[0]]
    if rising.size < 3 or falling.size < 3:
        raise BlockError("corner: too few P2 edges to time the phases")
    high = float(np.median(falling[: rising.size] - rising[: falling.size]))
    return figures["gain_db"], high
