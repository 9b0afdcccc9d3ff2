#!/usr/bin/env python3
"""Switch resistance across the signal range."""

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
RCNAMES = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}

# Corners: process, supply, temperature, passives
CORNERS = {"tt": ("tt", 1.8, 27, "nom"), "ss_hot": ("ss", 1.7, 85, "high"), "ss_cold": ("ss", 1.7, -40, "high"),
           "ff_hot": ("ff", 1.9, 85, "low"), "ff_1v7_cold_high": ("ff", 1.7, -40, "high")}


def say(text):
    print(f"switch_probe: {text}", flush=True)


def header(process, vdd, temp, passives):
    """The kit's model files for one corner, as signoff includes them."""
    rcname = RCNAMES[passives]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice", f"rescap/{rcname}.spice",
              f"rescap/{rcname}__lin.spice"]
    params = "".join(f".param {name}={value}\n" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1)))
    return "* switch probe\n" + params + "".join(f".include {KIT / name}\n" for name in files) + \
        f".temp {temp}\n.param vdd={vdd}\n"


def probe(corner, signal_pmos_w, summing_pmos_w):
    """VSW, and the 10 mV resistance of a signal-side and a summing-side gate, from 0.3 to 1.5 V."""
    process, vdd, temp, passives = CORNERS[corner]
    deck = header(process, vdd, temp, passives) + f"""
.include {ROOT / "circuit/bias.spice"}
Vdd vdd 0 {vdd}
Vag ag 0 0.9
Ibias vdd ibias 10u
xbias ibias ag vbn vbp vcn vcp vntri vptri vsw vdd 0 bias

* Signal-side gate, phases at VDD and VSS
Vsweep a 0 0.9
Vsignal b a 0.01
xsignal_n a vdd b 0 sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15
xsignal_p a 0 b vdd sky130_fd_pr__pfet_01v8_lvt w={signal_pmos_w} l=0.35

* Summing-side gate, early phases at VSW and VSS, well on VSW
Vsumming c a 0.01
xsumming_n a vsw c 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
xsumming_p a 0 c vsw sky130_fd_pr__pfet_01v8_lvt w={summing_pmos_w} l=0.35

.control
set num_threads=1
op
print v(vsw)
dc Vsweep 0.3 1.5 0.15
let rsignal = 0.01/abs(i(Vsignal))
let rsumming = 0.01/abs(i(Vsumming))
print rsignal rsumming
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "probe.sp"
        path.write_text(deck)
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    found = re.search(r"v\(vsw\) = ([-\d.e+]+)", out)
    rows = re.findall(r"^\d+\s+([-\d.e+]+)\s+([-\d.e+]+)\s+([-\d.e+]+)\s*$", out, re.MULTILINE)
    if not found or len(rows) != 9:
        raise SystemExit(f"switch_probe: {corner}: ngspice gave no sweep\n{out[-2000:]}")
    return float(found.group(1)), [tuple(float(value) for value in row) for row in rows]


def main():
    parser = argparse.ArgumentParser(description="Resistance of the network's gates at each corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--signal-pmos-w", type=float, default=12, help="signal-side PMOS width, um")
    parser.add_argument("--summing-pmos-w", type=float, default=4, help="summing-side PMOS width, um")
    args = parser.parse_args()

    # Probe each corner and print a row a gate
    lines = []
    for corner in args.corners.split(","):
        say(f"{corner}: probing")
        vsw, rows = probe(corner, args.signal_pmos_w, args.summing_pmos_w)
        voltages = [row[0] for row in rows]
        lines.append(f"| {corner} | signal, PMOS {args.signal_pmos_w:g} um | "
                     + " | ".join(f"{row[1] / 1e3:.2f}" for row in rows) + " |")
        lines.append(f"| {corner}, VSW {vsw:.3f} V | summing, PMOS {args.summing_pmos_w:g} um | "
                     + " | ".join(f"{row[2] / 1e3:.2f}" for row in rows) + " |")
    print("| Corner | Gate | " + " | ".join(f"{v:.2f} V" for v in voltages) + " |")
    print("|---|---|" + "---|" * len(voltages))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
