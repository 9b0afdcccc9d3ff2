#!/usr/bin/env python3
"""Merge extracted fingers into multi-finger devices."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SIZES = ("ad", "as", "pd", "ps")


def parse_device(line):
    fields = line.split()
    name, drain, gate, source, body, model = fields[:6]
    params = dict(field.split("=", 1) for field in fields[6:])
    return name, drain, gate, source, body, model, params


def main(source_path, target_path):
    lines = Path(source_path).read_text().splitlines()
    print(f"merge: reading {source_path}")

    # Group fingers with the same model, length, finger width, gate, body and channel nets
    groups = OrderedDict()
    dropped = 0
    others = []
    for line in lines:
        if not re.match(r"^[Xx]\S*\s", line):
            others.append(line)
            continue
        name, drain, gate, source, body, model, params = parse_device(line)
        if "nf" in params or "m" in params or "mult" in params:
            sys.exit(f"merge: {name} already has a finger count or multiplier: {line}")

        # Drop shorted dummies, which carry no current
        if drain == gate == source:
            dropped += 1
            continue
        key = (model, params["l"], params["w"], gate, body, frozenset((drain, source)))
        groups.setdefault(key, []).append((drain, source, params))

    # Sum each group, keeping the first finger's drain and source
    devices = []
    for index, ((model, length, width, gate, body, _), fingers) in enumerate(groups.items()):
        drain, source, _ = fingers[0]
        totals = dict.fromkeys(SIZES, 0.0)
        for finger_drain, _, params in fingers:
            same = finger_drain == drain
            totals["ad"] += float(params["ad" if same else "as"])
            totals["as"] += float(params["as" if same else "ad"])
            totals["pd"] += float(params["pd" if same else "ps"])
            totals["ps"] += float(params["ps" if same else "pd"])
        count = len(fingers)
        sizes = " ".join(f"{name}={totals[name]:.6g}" for name in SIZES)
        devices.append(f"X{index} {drain} {gate} {source} {body} {model} {sizes} "
                       f"w={float(width) * count:.6g} l={length} nf={count}")

    # Write the devices ahead of the first capacitor, in the subcircuit
    end = next(k for k, line in enumerate(others) if line.lower().startswith(".ends"))
    header = [line for line in others[:end] if not line.startswith("C")]
    rest = [line for line in others[:end] if line.startswith("C")]
    header[0:1] = [header[0], "* Fingers merged by layout/merge.py from Magic's extraction; generated, do not edit"]
    text = header + devices + rest + others[end:]
    Path(target_path).write_text("\n".join(text) + "\n")

    fingers = sum(len(group) for group in groups.values())
    print(f"merge: {fingers} fingers into {len(devices)} devices, {dropped} shorted dummies dropped, "
          f"{len(rest)} capacitors kept, written to {target_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
