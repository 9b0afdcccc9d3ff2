#!/usr/bin/env python3
"""Unit capacitors of the switch and MIM capacitor network."""

import pathlib
import sys

NETLIST = pathlib.Path(__file__).with_name("scnet.spice")
BEGIN = "* Unit capacitors, generated"
END = "* End of unit capacitors"
UNIT = "sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07"

# Branch name, instance prefix, units, bottom plate, top plate
BRANCHES = [
    ("C_in", "XCINPUT", 5, "input_bottom", "input_top"),
    ("C_fb", "XCFEEDBACK", 5, "feedback_bottom", "feedback_top"),
    ("C_c", "XCCOUPLING", 5, "coupling_bottom", "coupling_top"),
    ("C_d", "XCDAMPING", 5, "damping_bottom", "damping_top"),
    ("C_A", "XCA", 23, "V1", "VG1"),
    ("C_B", "XCB", 9, "V2", "VG2"),
    ("C_L1", "XCL1", 44, "V1", "VSS"),
    ("C_H", "XCH", 20, "hold_bottom", "VSS"),
]


def unit_lines():
    lines = []
    for name, prefix, count, bottom, top in BRANCHES:
        lines.append(f"* {name}, {count} units")
        # Write top plate (c0) first, then bottom plate (c1)
        for index in range(1, count + 1):
            lines.append(f"{prefix}_{index} {top} {bottom} {UNIT} $ 0.1 pF unit")
    return lines


def main():
    text = NETLIST.read_text().splitlines()

    # Find the generated section
    try:
        start = text.index(BEGIN)
        stop = text.index(END)
    except ValueError:
        sys.exit(f"gen_scnet: markers not found in {NETLIST}")
    if stop <= start:
        sys.exit(f"gen_scnet: markers out of order in {NETLIST}")

    # Replace it
    generated = unit_lines()
    text[start + 1:stop] = generated
    NETLIST.write_text("\n".join(text) + "\n")

    units = sum(branch[2] for branch in BRANCHES)
    print(f"gen_scnet: wrote {units} unit capacitors in {len(BRANCHES)} branches to {NETLIST}")
    for name, _, count, bottom, top in BRANCHES:
        print(f"gen_scnet:   {name:5s} {count:3d} units, bottom {bottom}, top {top}")


if __name__ == "__main__":
    main()
