"""Capacitors, switches and kit constants for the filter model."""

import re
from pathlib import Path

EPSILON_OXIDE = 3.9 * 8.854e-12

# Unit-capacitor branches of the network, by the nets that each joins
BRANCHES = {
    ("input_top", "input_bottom"): "c_in",
    ("feedback_top", "feedback_bottom"): "c_fb",
    ("coupling_top", "coupling_bottom"): "c_c",
    ("damping_top", "damping_bottom"): "c_d",
    ("VG1", "V1"): "c_a",
    ("VG2", "V2"): "c_b",
    ("VSS", "V1"): "c_l1",
}

# Wire estimates that sit on each summing node in its integrating phase
SUMMING_WIRES = {
    "c_p1": ("CwVG1", "Cwinput_top", "Cwfeedback_top"),
    "c_p2": ("CwVG2", "Cwcoupling_top", "Cwdamping_top"),
}
OUTPUT_WIRES = {"c_w1": "CwV1", "c_w2": "CwV2"}

# Early switches of each branch, summing side and AG side
EARLY_SWITCHES = {
    "c_in": ("XNINPUT_SUM", "XNINPUT_TOP_AG"),
    "c_fb": ("XNFEEDBACK_SUM", "XNFEEDBACK_TOP_AG"),
    "c_c": ("XNCOUPLING_SUM", "XNCOUPLING_TOP_AG"),
    "c_d": ("XNDAMPING_SUM", "XNDAMPING_TOP_AG"),
}


class NetlistError(Exception):
    """A netlist or kit file that the model cannot read."""


def subcircuit(text, name):
    """Lines of one .subckt, joined across continuation lines."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and not line.startswith("*"):
            lines.append(line)
    raise NetlistError(f"no subcircuit {name}")


def parameters(words):
    """name=value pairs of an instance line, keys in lower case."""
    pairs = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            pairs[key.lower()] = value
    return pairs


def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def network(netlist_text, includes):
    """Capacitors of the network in farads, and their unit counts.

    Every MIM unit is counted by the two nets that it joins, so a branch that loses or gains a
    unit moves the model. Parasitics are the wire estimates on the summing nodes and outputs.
    """
    lines = subcircuit(netlist_text, "scnet")
    counts = {name: 0 for name in BRANCHES.values()}
    wires = {}
    sizes = {}
    unit = None
    for line in lines:
        words = line.split()
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            pairs = parameters(words)
            shape = (spice_number(pairs["w"]), spice_number(pairs["l"]))
            if unit not in (None, shape):
                raise NetlistError(f"unit capacitors differ: {unit} and {shape}")
            unit = shape
            nets = (words[1], words[2])
            name = BRANCHES.get(nets) or BRANCHES.get(nets[::-1])
            if name:
                counts[name] += 1
        elif words[0].lower().startswith("cw"):
            wires[words[0]] = spice_number(words[3])
        elif words[0].startswith("XN"):
            pairs = parameters(words)
            if "w" in pairs and "l" in pairs:
                sizes[words[0]] = (spice_number(pairs["w"]), spice_number(pairs["l"]))

    missing = [name for name, count in counts.items() if count == 0]
    if missing:
        raise NetlistError(f"no unit capacitors found for {missing}")
    unit_farad = mim_unit(includes, *unit)
    caps = {name: count * unit_farad for name, count in counts.items()}
    for name, wire_names in SUMMING_WIRES.items():
        caps[name] = sum(read_wire(wires, wire) for wire in wire_names)
    for name, wire in OUTPUT_WIRES.items():
        caps[name] = read_wire(wires, wire)

    switches = {}
    for branch, (summing, ground) in EARLY_SWITCHES.items():
        if summing not in sizes or ground not in sizes:
            raise NetlistError(f"no early switches {summing} and {ground}")
        switches[branch] = (sizes[summing], sizes[ground])
    return caps, counts, switches, unit


def read_wire(wires, name):
    if name not in wires:
        raise NetlistError(f"no wire estimate {name}")
    return wires[name]


def header_includes(header_text):
    """Paths of the kit files that the corner's header includes."""
    return [Path(line.split()[1]) for line in header_text.splitlines()
            if line.lower().startswith(".include") and len(line.split()) > 1]


def kit_file(includes, name):
    for path in includes:
        if path.name == name or path.name.startswith(name):
            return path
    raise NetlistError(f"the header includes no {name}")


def expression(text, values):
    """Value of a kit parameter expression such as {2e-15+corner_factor*2.3e-16}."""
    braced = re.search(r"\{([^}]*)\}", text)
    body = braced.group(1) if braced else text.split(";")[0].split("+ process_mc_factor")[0]
    for name, value in values.items():
        body = re.sub(rf"\b{name}\b", repr(value), body)
    if not re.fullmatch(r"[\d.eE+\-*/() ]+", body):
        raise NetlistError(f"cannot evaluate {text.strip()!r}")
    return float(eval(body, {"__builtins__": {}}))


def kit_parameter(path, name, values=None):
    """One .param of a kit file, evaluated with the given parameter values."""
    for line in path.read_text().splitlines():
        match = re.match(rf"\s*(?:\.param|\+)\s+{name}\s*=\s*(.*)", line)
        if match:
            return expression(match.group(1), values or {})
    raise NetlistError(f"{path}: no parameter {name}")


def mim_unit(includes, width, length):
    """Capacitance of one MIM unit at the corner, C = Ca (W + dW)(L + dW)."""
    cap_file = next((path for path in includes if path.name.startswith("parameters_cap_")), None)
    if cap_file is None:
        raise NetlistError("the header includes no parameters_cap file")
    area_cap = kit_parameter(cap_file, "sw_cap_mim_ca", {"corner_factor": 1.0})
    width_change = kit_parameter(cap_file, "sw_cap_mim_dw", {"corner_factor": 1.0}) * 1e6
    return area_cap * (width + width_change) * (length + width_change)


def mim_matching(includes, width, length):
    """Sigma of one MIM unit, A_C / sqrt(W L), from the kit's matching constant."""
    global_file = kit_file(includes, "models_global.spice")
    coefficient = kit_parameter(global_file, "sw_mm_cmim")
    return coefficient / (width * length) ** 0.5


def native_oxide(includes):
    """Gate capacitance per area of the native 3.3 V NMOS, Cox = eps_ox / toxe, in F/um^2."""
    fet_file = kit_file(includes, "models_fet.spice")
    text = fet_file.read_text()
    start = text.lower().find(".subckt  sky130_fd_pr__nfet_03v3_nvt")
    if start < 0:
        start = text.lower().find(".subckt sky130_fd_pr__nfet_03v3_nvt")
    match = re.search(r"toxe\s*=\s*([\d.eE+-]+)", text[start:]) if start >= 0 else None
    if not match:
        raise NetlistError(f"{fet_file}: no toxe for sky130_fd_pr__nfet_03v3_nvt")
    return EPSILON_OXIDE / float(match.group(1)) * 1e-12


def adc_capacitor(fixture_text, includes):
    """The fixture's ADC sampling capacitor, one MIM device."""
    for line in fixture_text.splitlines():
        words = line.split()
        if words and words[0].lower() == "xcadc":
            pairs = parameters(words)
            return mim_unit(includes, spice_number(pairs["w"]), spice_number(pairs["l"]))
    raise NetlistError("the fixture has no xcadc")
