"""Auctra filter model against the transistors at one corner."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import equations
from .blocks import ROOT, BlockError, filter_gain, ota_parameters
from .netlist import NetlistError, adc_capacitor, header_includes, mim_matching, native_oxide, network

CLOCK = 5e6
CORNER_FREQ = 250e3
CORNER_AMPLITUDE = 0.15
RIPPLE_FREQ = 100e3
RIPPLE_VPP = 50e-3


def environment():
    """The corner's files and folder, as signoff sets them."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))


def write_table(path, header, columns):
    """A plain table with a header line, for the datasheet's plots."""
    rows = np.column_stack(columns)
    np.savetxt(path, rows, header=" ".join(header), comments="", fmt="%.6e")


def main():
    header, netlist, folder, temperature = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    includes = header_includes(header.read_text())

    # Read the network and the kit constants
    caps, counts, switches, unit = network(netlist.read_text(), includes)
    caps["c_adc"] = adc_capacitor((ROOT / "benches" / "lib" / "fixture.sp").read_text(), includes)
    unit_sigma = mim_matching(includes, *unit)
    oxide = native_oxide(includes)
    print(f"model: {corner}, unit capacitor {caps['c_a'] / counts['c_a'] * 1e15:.2f} fF, "
          f"unit sigma {unit_sigma * 100:.3f} percent", flush=True)

    # Simulate the blocks and the whole filter at this corner
    ota = ota_parameters(header, netlist, folder)
    caps["c_p1"] += ota["input_cap"]
    caps["c_p2"] += ota["input_cap"]
    transistor_db, phase = filter_gain(header, netlist, folder)
    print(f"model: OTA gain {20 * math.log10(ota['gain']):.2f} dB, Gm {ota['gm'] * 1e3:.3f} mS, "
          f"input {ota['input_cap'] * 1e15:.1f} fF, phase {phase * 1e9:.1f} ns", flush=True)

    # Settle each phase linearly for the response, and through the drive for the gain
    beta1, beta2 = equations.feedback_factors(caps)
    load1, load2 = equations.effective_loads(caps)
    errors = (equations.linear_settling_error(phase, beta1, ota["gm"], load1),
              equations.linear_settling_error(phase, beta2, ota["gm"], load2))
    timing = {"phase1": phase, "phase2": phase}
    model_db = equations.sine_gain_db(CORNER_FREQ, CORNER_AMPLITUDE, caps, ota["gain"], timing, ota, CLOCK)
    ideal_db = 20 * math.log10(abs(equations.ideal_response(CORNER_FREQ, caps, CLOCK)))

    # Spread the gain by capacitor mismatch
    mismatch_db = equations.mismatch_sigma_db(CORNER_FREQ, caps, CLOCK, ota["gain"], errors, unit_sigma,
                                              {name: counts[name] for name in ("c_in", "c_fb", "c_c", "c_d", "c_a", "c_b")})

    # Couple the supply through both OTAs and the early switches' gate level
    charge = (equations.switch_charge(oxide, *switches["c_in"]) + equations.switch_charge(oxide, *switches["c_fb"]),
              equations.switch_charge(oxide, *switches["c_c"]) + equations.switch_charge(oxide, *switches["c_d"]))
    injection = tuple(equations.gate_injection(q, ota["gate_gain"]) for q in charge)
    gate_db = float(np.interp(np.log(RIPPLE_FREQ), np.log(ota["supply_freq"]), 20 * np.log10(np.abs(ota["gate_gain"]))))
    supply_freq = ota["supply_freq"]
    supply = equations.supply_response(supply_freq, caps, CLOCK, ota["gain"], errors, ota["supply_gain"], injection)
    ota_only = equations.supply_response(supply_freq, caps, CLOCK, ota["gain"], errors, ota["supply_gain"], (0.0, 0.0))
    rejection_db = -20 * np.log10(np.abs(supply))
    at_ripple = float(np.interp(np.log(RIPPLE_FREQ), np.log(supply_freq), rejection_db))

    # Add kT/C and each OTA's sampled noise
    charges = equations.ktc_variance(caps, temperature)
    sampled = (equations.ota_sampled_variance(ota["noise_variance"][0], beta1),
               equations.ota_sampled_variance(ota["noise_variance"][1], beta2))
    noise_rms, noise_freq, noise_density = equations.output_noise(caps, CLOCK, ota["gain"], errors, charges, sampled)
    ktc_rms = equations.output_noise(caps, CLOCK, ota["gain"], errors, charges, (0.0, 0.0))[0]
    ota_rms = equations.output_noise(caps, CLOCK, ota["gain"], errors, (0.0, 0.0), sampled)[0]

    # Write the long records for the datasheet
    response_freq = np.logspace(3, math.log10(2.5e6), 121)
    magnitude = 20 * np.log10(np.abs(equations.response(response_freq, caps, CLOCK, ota["gain"], errors)))
    write_table(folder / "model_response.txt", ["frequency", "gain_db"], [response_freq, magnitude])
    write_table(folder / "model_noise.txt", ["frequency", "density_v_rthz"], [noise_freq, noise_density])
    write_table(folder / "model_supply.txt", ["frequency", "rejection_db", "ota_only_db"],
                [supply_freq, rejection_db, -20 * np.log10(np.abs(ota_only))])

    # Report the terms, then the figures
    print(f"model: ideal {ideal_db:.3f} dB, model {model_db:.3f} dB, transistors {transistor_db:.3f} dB at 250 kHz")
    print(f"model: feedback factors {beta1:.3f} and {beta2:.3f}, settling errors {errors[0]:.2e} and {errors[1]:.2e}")
    print(f"model: output noise, an estimate: kT/C {ktc_rms * 1e6:.1f} uVrms, OTAs {ota_rms * 1e6:.1f} uVrms, "
          f"sampled OTA input noise {math.sqrt(sampled[0]) * 1e6:.1f} and {math.sqrt(sampled[1]) * 1e6:.1f} uVrms")
    print(f"model: ripple rejection {at_ripple:.1f} dB at 100 kHz, switch charge "
          f"{charge[0] * 1e15:.2f} and {charge[1] * 1e15:.2f} fC per volt of VSW, VSW {gate_db:.1f} dB from VDD")
    print(f"gain_error_db = {abs(model_db - transistor_db):.4f}")
    print(f"model_gain_db = {model_db:.4f}")
    print(f"filter_gain_db = {transistor_db:.4f}")
    print(f"mismatch_sigma_db = {mismatch_db:.5f}")
    print(f"ripple_rejection_db = {at_ripple:.2f}")
    print(f"noise_uvrms = {noise_rms * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
