"""Tests of the filter model."""

import math

import numpy as np
import pytest

from model import equations
from model.blocks import BlockError, read_columns, read_ota
from model.netlist import NetlistError, network

CLOCK = 5e6
UNIT = 0.1e-12
COUNTS = {"c_in": 5, "c_fb": 5, "c_c": 5, "c_d": 5, "c_a": 23, "c_b": 9}


def plain_caps(**extra):
    caps = {name: count * UNIT for name, count in COUNTS.items()}
    caps.update(c_p1=0.0, c_p2=0.0, c_l1=4.4e-12, c_w1=0.0, c_w2=0.0, c_adc=2e-12)
    caps.update(extra)
    return caps


# Transfer function of the capacitor counts
@pytest.mark.parametrize("freq, expected", [(100e3, -0.11), (250e3, -3.06), (500e3, -12.19)])
def test_ideal_response_of_the_counts(freq, expected):
    gain = 20 * math.log10(abs(equations.ideal_response(freq, plain_caps(), CLOCK)))
    assert gain == pytest.approx(expected, abs=0.005)


def test_ideal_response_has_unity_dc_gain():
    assert abs(equations.ideal_response(1.0, plain_caps(), CLOCK)) == pytest.approx(1, abs=1e-6)


def test_swapped_branches_move_the_corner():
    swapped = plain_caps(c_a=9 * UNIT, c_b=23 * UNIT)
    gain = 20 * math.log10(abs(equations.ideal_response(250e3, swapped, CLOCK)))
    assert abs(gain + 3.06) > 1


# Finite gain and settling
def test_infinite_gain_and_settling_give_the_ideal():
    freq = np.array([20e3, 250e3, 500e3])
    ideal = equations.ideal_response(freq, plain_caps(), CLOCK)
    model = equations.response(freq, plain_caps(), CLOCK, 1e12, (0.0, 0.0))
    assert np.allclose(np.abs(model), np.abs(ideal), rtol=1e-9)


def test_finite_gain_lowers_the_dc_gain():
    low = abs(equations.response([1.0], plain_caps(c_p1=0.1e-12), CLOCK, 100.0, (0.0, 0.0))[0])
    high = abs(equations.response([1.0], plain_caps(c_p1=0.1e-12), CLOCK, 1e4, (0.0, 0.0))[0])
    assert low < high < 1.0001
    assert 1 - low > 5 * (1 - high)


def test_large_gm_simulation_gives_the_ideal_gain():
    inputs = np.linspace(-0.4, 0.4, 81)
    ota = {"drive": (inputs, 1.0 * inputs)}
    timing = {"phase1": 90e-9, "phase2": 90e-9}
    gain = equations.sine_gain_db(250e3, 0.15, plain_caps(), 1e12, timing, ota, CLOCK)
    ideal = 20 * math.log10(abs(equations.ideal_response(250e3, plain_caps(), CLOCK)))
    assert gain == pytest.approx(ideal, abs=0.01)


def test_linear_drive_settles_exponentially():
    inputs = np.linspace(-0.4, 0.4, 81)
    gm, beta, load, duration = 1e-3, 0.7, 3e-12, 10e-9
    value = equations.settle_phase(0.0, 0.1, beta, load, (inputs, gm * inputs), duration)
    error = equations.linear_settling_error(duration, beta, gm, load)
    assert (0.1 - value) / 0.1 == pytest.approx(error, rel=1e-4)


def test_clipped_drive_slews_at_its_current():
    inputs = np.array([-0.4, -0.001, 0.001, 0.4])
    current = 200e-6
    drive = (inputs, np.array([-current, -current, current, current]))
    value = equations.settle_phase(0.0, 0.6, 1.0, 2e-12, drive, 2e-9)
    assert value == pytest.approx(current * 2e-9 / 2e-12, rel=1e-3)
    falling = equations.settle_phase(0.0, -0.6, 1.0, 2e-12, drive, 2e-9)
    assert falling == pytest.approx(-value, rel=1e-6)


# Supply coupling
def test_error_at_the_first_integrator_reaches_the_output_twice():
    system = equations.period_system(plain_caps(), 1e12, (0.0, 0.0))
    total = sum(equations.source_response([1.0], CLOCK, system, name)[0] for name in ("e1_p1", "e1_p2"))
    assert abs(total) == pytest.approx((COUNTS["c_in"] + COUNTS["c_fb"]) / COUNTS["c_fb"], rel=1e-4)


def test_error_at_the_second_integrator_vanishes_at_dc():
    system = equations.period_system(plain_caps(), 1e12, (0.0, 0.0))
    total = sum(equations.source_response([1.0], CLOCK, system, name)[0] for name in ("e2_p1", "e2_p2"))
    assert abs(total) < 1e-4


def test_balanced_switches_leave_no_charge():
    assert equations.switch_charge(3e-15, (2, 0.5), (2, 0.5)) == 0
    assert equations.switch_charge(3e-15, (2, 0.5), (4, 0.5)) == pytest.approx(-1.5e-15)


def test_gate_level_scales_the_switch_charge():
    gains = np.array([0.1, 0.02 + 0.01j])
    injected = equations.gate_injection(-1.5e-15, gains)
    assert injected[0] == pytest.approx(-1.5e-16)
    assert injected[1] == pytest.approx(-3e-17 - 1.5e-17j)
    assert equations.gate_injection(-1.5e-15, 1.0) == pytest.approx(-1.5e-15)


# Noise
def test_ktc_of_one_branch_by_hand():
    caps = plain_caps(c_fb=0.0, c_c=0.0, c_d=0.0)
    first, second = equations.ktc_variance(caps, 27.0)
    by_hand = 2 * 1.380649e-23 * 300.15 * 0.5e-12
    assert first == pytest.approx(by_hand, rel=1e-9)
    assert second == 0


def test_ktc_charge_on_c_a_gives_its_own_voltage_at_the_first_sample():
    # A single charge q on C_A moves V1 by q/C_A, and that much reaches V2 through b/(1+d)
    system = equations.period_system(plain_caps(), 1e12, (0.0, 0.0))
    _, inputs, _, _ = system
    assert inputs["q1"][0] == pytest.approx(1 / (23 * UNIT))
    assert inputs["q1"][1] == pytest.approx(1 / (23 * UNIT) * 5 / 14)


def test_output_noise_of_one_branch_against_white_sum():
    caps = plain_caps()
    charges = equations.ktc_variance(caps, 27.0)
    rms, freq, density = equations.output_noise(caps, CLOCK, 1e12, (0.0, 0.0), charges, (0.0, 0.0))
    integrated = math.sqrt(float(np.sum(density**2) * (freq[1] - freq[0])))
    assert integrated == pytest.approx(rms, rel=1e-3)
    assert 50e-6 < rms < 200e-6


# Block outputs that the model must refuse
def test_missing_block_output_fails(tmp_path):
    with pytest.raises(BlockError, match="no output"):
        read_columns(tmp_path / "gm.txt")


def test_garbled_block_output_fails(tmp_path):
    path = tmp_path / "gm.txt"
    path.write_text(" frequency gm gm\n 1.0 2.0 x\n 2.0 2.0 0.0\n 3.0 2.0 0.0\n")
    with pytest.raises(BlockError, match="not a number"):
        read_columns(path)


def test_short_block_row_fails(tmp_path):
    path = tmp_path / "gm.txt"
    path.write_text(" frequency gm gm\n 1.0 2.0\n 2.0 2.0 0.0\n 3.0 2.0 0.0\n")
    with pytest.raises(BlockError):
        read_columns(path)


def test_complex_columns_are_joined(tmp_path):
    path = tmp_path / "gm.txt"
    path.write_text(" frequency gm gm cin\n 1.0 2.0 0.5 3.0\n 2.0 2.0 0.5 3.0\n 3.0 2.0 0.5 3.0\n")
    columns = read_columns(path)
    assert columns["gm"][0] == 2.0 + 0.5j
    assert columns["cin"][0] == 3.0


def write_small_signal_tables(folder):
    """The OTA deck's gm, gout and drive tables, each with a plain, valid answer."""
    for name, header in (("gm.txt", "frequency gm gm cin cin"), ("gout.txt", "frequency gout gout")):
        rows = "\n".join(f" {f} 1e-3 0 1e-13 0" if name == "gm.txt" else f" {f} 1e-6 0" for f in (1, 10, 1e6))
        (folder / name).write_text(f" {header}\n{rows}\n")
    rows = "\n".join(f" {t} {v} {i}" for t, v, i in ((0, -0.4, 1e-4), (1, 0.0, 0.0), (2, 0.4, -1e-4)))
    (folder / "drive.txt").write_text(f" time input drive\n{rows}\n")


def test_supply_table_without_gate_column_fails(tmp_path):
    write_small_signal_tables(tmp_path)
    for name in ("noise1.txt", "noise2.txt"):
        (tmp_path / name).write_text(" frequency onoise_spectrum\n 1 1e-9\n 10 1e-9\n 100 1e-9\n")
    (tmp_path / "supply.txt").write_text(" frequency supply supply\n 1e3 1e-3 0\n 1e4 1e-3 0\n 1e5 1e-3 0\n")
    with pytest.raises(BlockError, match="no gate column"):
        read_ota(tmp_path)


def test_ota_without_noise_tables_fails(tmp_path):
    write_small_signal_tables(tmp_path)
    with pytest.raises(BlockError, match="noise1.txt: no output"):
        read_ota(tmp_path)


# Netlist
def test_network_without_a_branch_fails():
    with pytest.raises(NetlistError, match="no subcircuit scnet"):
        network(".subckt other a b\n.ends other\n", [])
