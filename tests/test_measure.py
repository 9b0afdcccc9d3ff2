"""Measurement code against signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from measure import __main__ as cli
from measure import benches, signals
from measure.waves import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8
AG = 0.9
PERIOD = 200e-9


def write_wave(path, columns):
    """Write columns in the wrdata layout that the decks use."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def clock_phases(time, gap=10e-9):
    """P1 high in the first half of each period and P2 in the second, with gaps."""
    position = np.mod(time, PERIOD)
    half = PERIOD / 2
    p1 = np.where((position >= gap / 2) & (position < half - gap / 2), VDD, 0.0)
    p2 = np.where((position >= half + gap / 2) & (position < PERIOD - gap / 2), VDD, 0.0)
    return p1, p2


def sampled_filter(time, p2, freq, gain, amplitude=0.15, phase=0.3):
    """VOUT that is right only in the last 4 ns before each fall of P2, and wrong elsewhere.

    It is kicked by 50 mV from the edge on, as the ADC's switch kicks VOUT when it opens.
    """
    edges = signals.crossings(time, p2, VDD / 2, -1)
    vout = np.where(p2 > 0, AG - 0.1, AG - 0.2)
    for edge in edges:
        settled = (time > edge - 4e-9) & (time < edge - 0.5e-9)
        vout[settled] = AG + gain * amplitude * np.sin(2 * np.pi * freq * edge + phase)
        vout[(time >= edge - 0.5e-9) & (time < edge + 5e-9)] = AG + 0.05
    return vout


# Reader
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        read_table(tmp_path / "wave.txt")


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "not a number"),
    ("short_row.txt", "fields"),
    ("no_header.txt", "header"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / name)


def test_missing_column_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", {"time": np.arange(4.0), "vout": np.zeros(4)})
    with pytest.raises(MeasureError, match="missing columns"):
        read_table(path, need=("p2",))


def test_empty_and_backwards_files_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_table(tmp_path / "empty.txt")
    path = write_wave(tmp_path / "back.txt", {"time": np.array([0.0, 2.0, 1.0]), "v": np.zeros(3)})
    with pytest.raises(MeasureError, match="monotonic"):
        read_table(path)


# Sine fit and gain
def test_sine_fit_known_amplitude_and_offset():
    times = np.linspace(0, 50e-6, 250, endpoint=False)
    values = 0.9 + 0.15 * np.sin(2 * np.pi * 20e3 * times + 1.0)
    offset, amplitude, _ = signals.sine_fit(times, values, 20e3)
    assert offset == pytest.approx(0.9, abs=1e-9)
    assert amplitude[0] == pytest.approx(0.15, rel=1e-9)


def test_gain_catches_factor_of_two():
    times = np.linspace(0, 4e-6, 20, endpoint=False)
    vin = AG + 0.15 * np.sin(2 * np.pi * 250e3 * times)
    vout = AG + 0.075 * np.sin(2 * np.pi * 250e3 * times - 1.2)
    assert signals.gain_db(times, vout, vin, 250e3) == pytest.approx(-6.0206, abs=1e-3)
    assert signals.gain_db(times, vin, vout, 250e3) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("bench, freq, gain", [("passband", 20e3, 1.0), ("corner", 250e3, 0.7), ("response", 500e3, 0.25)])
def test_gain_benches_sample_on_falling_edge_of_p2(tmp_path, bench, freq, gain):
    time = np.arange(0, 5e-6 + 52e-6 if bench == "passband" else 10e-6, 0.5e-9)
    p1, p2 = clock_phases(time)
    vin = AG + 0.15 * np.sin(2 * np.pi * freq * time + 0.3)
    vout = sampled_filter(time, p2, freq, gain)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "p2": p2, "vout": vout, "vin": vin})
    figures = benches.measure(bench, path)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.02)


def test_swapped_edge_gives_a_different_answer():
    time = np.arange(0, 10e-6, 0.5e-9)
    _, p2 = clock_phases(time)
    vout = sampled_filter(time, p2, 250e3, 0.7)
    rises = signals.crossings(time, p2, VDD / 2, +1)
    values = signals.sample(time, vout, rises[rises > 5e-6] - benches.VOUT_LEAD_S)
    assert np.ptp(values) < 1e-6


def test_gain_reads_vout_before_the_kick(tmp_path):
    time = np.arange(0, 10e-6, 0.5e-9)
    _, p2 = clock_phases(time)
    vout = sampled_filter(time, p2, 250e3, 0.7)
    falls = signals.crossings(time, p2, VDD / 2, -1)
    at_edge = signals.sample(time, vout, falls[falls > 5e-6])
    assert np.allclose(at_edge, AG + 0.05)
    vin = AG + 0.15 * np.sin(2 * np.pi * 250e3 * time + 0.3)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "p2": p2, "vout": vout, "vin": vin})
    assert benches.measure("corner", path)["gain_db"] == pytest.approx(20 * np.log10(0.7), abs=0.02)


def test_short_record_fails(tmp_path):
    time = np.arange(0, 7e-6, 0.5e-9)
    _, p2 = clock_phases(time)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "p2": p2, "vout": p2 * 0 + AG, "vin": p2 * 0 + AG})
    with pytest.raises(MeasureError, match="periods"):
        benches.measure("corner", path)


# THD, ripple, offset
def test_thd_of_known_harmonics():
    times = np.linspace(0, 40e-6, 200, endpoint=False)
    omega = 2 * np.pi * 50e3 * times
    values = AG + 0.3 * np.sin(omega) + 0.003 * np.sin(2 * omega) + 0.003 * np.cos(3 * omega)
    assert signals.thd_db(times, values, 50e3) == pytest.approx(20 * np.log10(np.sqrt(2) * 0.01), abs=1e-3)


def test_ripple_rejection_sign(tmp_path):
    time = np.arange(0, 56e-6, 1e-9)
    _, p2 = clock_phases(time)
    vdd = VDD + 0.025 * np.sin(2 * np.pi * 100e3 * time)
    vout = AG + 0.00025 * np.sin(2 * np.pi * 100e3 * time + 2.0)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "p2": p2, "vout": vout, "vdd": vdd})
    assert benches.measure("ripple", path)["rejection_db"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_offset_sign(tmp_path, shift):
    time = np.arange(0, 9e-6, 1e-9)
    _, p2 = clock_phases(time)
    ag = np.full_like(time, AG)
    path = write_wave(tmp_path / "wave.txt", {"time": time, "p2": p2, "vout": ag + shift, "ag": ag})
    assert benches.measure("offset", path)["vos_mv"] == pytest.approx(1e3 * shift, abs=1e-6)


# Settling and slew
def step_response(time, start, first, final, slew, tau):
    """Slew-limited then exponential step from first to final starting at start."""
    step = final - first
    linear = np.clip((time - start) * slew, 0, None)
    ramp = first + np.sign(step) * np.minimum(linear, abs(step) * 0.9)
    knee = start + abs(step) * 0.9 / slew
    tail = final - 0.1 * step * np.exp(-(time - knee) / tau)
    return np.where(time < knee, ramp, tail)


def test_settling_time_of_exponential():
    time = np.arange(0, 1e-6, 0.05e-9)
    values = 0.6 * (1 - np.exp(-time / 10e-9))
    expected = 10e-9 * np.log(0.6 / 1e-3)
    assert signals.settling_time(time, values, 0.0, 1e-6 - 1e-9, 1e-3) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("direction", [+1, -1])
def test_slew_rate_known_ramp(direction):
    time = np.arange(0, 200e-9, 0.05e-9)
    values = step_response(time, 10e-9, AG - direction * 0.3, AG + direction * 0.3, 80e6, 5e-9)
    assert signals.slew_rate(time, values, 10e-9, 190e-9) == pytest.approx(direction * 80e6, rel=1e-3)


def settle_record(rise_slew, fall_slew, rise_tau, fall_tau, freeze_early=5e-9):
    """Two frozen P2 phases: a rising step then a falling one."""
    time = np.arange(0, 4e-6, 0.1e-9)
    p1, p2 = clock_phases(time)
    frz2 = np.zeros_like(time)
    v2 = np.full_like(time, AG - 0.3)
    starts = [505e-9, 2505e-9]
    for start, first, final, slew, tau in ((starts[0], AG - 0.3, AG + 0.3, rise_slew, rise_tau),
                                           (starts[1], AG + 0.3, AG - 0.3, fall_slew, fall_tau)):
        window = (time >= start) & (time < start + 1.3e-6)
        frz2[(time >= start - freeze_early) & (time < start + 1.2e-6)] = VDD
        p2[window & (time < start + 1.2e-6)] = VDD
        v2[window] = step_response(time[window], start, first, final, slew, tau)
        v2[time >= start + 1.3e-6] = final
    return {"time": time, "p2": p2, "frz2": frz2, "v2": v2}


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_settle_picks_worst_in_both_orders(tmp_path, slow):
    taus = {"rise": 5e-9, "fall": 5e-9}
    taus[slow] = 12e-9
    path = write_wave(tmp_path / "wave.txt", settle_record(100e6, 70e6, taus["rise"], taus["fall"]))
    figures = benches.measure("settle", path)
    slew_time = {"rise": 0.54 / 100e6, "fall": 0.54 / 70e6}[slow]
    expected = slew_time + 12e-9 * np.log(0.06 / 1e-3)
    assert figures["time_ns"] == pytest.approx(1e9 * expected, rel=0.01)
    assert figures["slew_rise_vus"] == pytest.approx(100, rel=1e-3)
    assert figures["slew_fall_vus"] == pytest.approx(70, rel=1e-3)
    assert figures["slew_ratio"] == pytest.approx(100 / 70, rel=1e-3)
    tail = 1e3 * 0.06 * np.exp(-(80e-9 - slew_time) / 12e-9)
    assert figures["tail_mv"] == pytest.approx(tail, rel=0.01)


@pytest.mark.parametrize("freeze_early", [-3e-9, 9e-9])
def test_settle_starts_at_the_held_phase(tmp_path, freeze_early):
    record = settle_record(100e6, 100e6, 5e-9, 5e-9, freeze_early)
    figures = benches.measure("settle", write_wave(tmp_path / "wave.txt", record))
    expected = 0.54 / 100e6 + 5e-9 * np.log(0.06 / 1e-3)
    assert figures["time_ns"] == pytest.approx(1e9 * expected, rel=0.01)


def test_settle_without_freeze_fails(tmp_path):
    record = settle_record(100e6, 100e6, 5e-9, 5e-9)
    record["frz2"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="frozen"):
        benches.measure("settle", write_wave(tmp_path / "wave.txt", record))


# Slew test
STEP_START = 6 * PERIOD + 197e-9
STEP_LEVEL = 32 * PERIOD
STEP_OFFSET = 0.012


def slew_record(fall_move, rise_move, fraction=None, end=STEP_START + 2 * STEP_LEVEL - 50e-9):
    """VOUT of the slew test as a staircase of linear ramps, one in each P2.

    Each P2 moves VOUT by a fixed amount (fall_move, rise_move) towards its level's plateau
    from one period after the STEP edge, or by fraction of its distance to the plateau. The
    ADC kicks VOUT by 50 mV as each P2 falls.
    """
    coarse = np.arange(0, end, 1e-9)
    p2_rises = np.arange(PERIOD / 2 + 5e-9, end, PERIOD)
    fine = (p2_rises[:, None] + np.arange(0, 10e-9, 0.02e-9)).ravel()
    time = np.unique(np.concatenate((coarse, fine[fine < end])))
    _, p2 = clock_phases(time)
    low_end = STEP_START + STEP_LEVEL
    step = np.where((time >= STEP_START) & (time < low_end), VDD, 0.0)

    # Ramp VOUT in each P2 towards its level's plateau
    high, low = AG + 0.3 + STEP_OFFSET, AG - 0.3 + STEP_OFFSET
    vout = np.full_like(time, high)
    value = high
    for rise in p2_rises:
        falling = STEP_START + PERIOD < rise < low_end + PERIOD
        target = low if falling else high
        if fraction is None:
            move = np.clip(target - value, -fall_move, rise_move)
        else:
            move = fraction * (target - value)
        after = time >= rise
        vout[after] = value + np.sign(move) * np.minimum((time[after] - rise) * 100e6, abs(move))
        value += move

    # Kick VOUT as the ADC lets go
    for fall in signals.crossings(time, p2, VDD / 2, -1):
        vout[(time >= fall - 0.5e-9) & (time < fall + 5e-9)] += 0.05
    return {"time": time, "p2": p2, "vout": vout, "step": step}


def measure_slew(tmp_path, record):
    return benches.measure("slewtest", write_wave(tmp_path / "wave.txt", record))


def test_slewtest_plateaus_and_slews(tmp_path):
    figures = measure_slew(tmp_path, slew_record(0.1, 0.075))
    assert figures["plateau_high_v"] == pytest.approx(AG + 0.3 + STEP_OFFSET, abs=1e-4)
    assert figures["plateau_low_v"] == pytest.approx(AG - 0.3 + STEP_OFFSET, abs=1e-4)
    assert figures["step_v"] == pytest.approx(0.6, abs=1e-4)
    # Moves of 0.1 and 0.075 V in each 200 ns period
    assert figures["slew_fall_vus"] == pytest.approx(0.5, rel=1e-3)
    assert figures["slew_rise_vus"] == pytest.approx(0.375, rel=1e-3)


def test_slewtest_keeps_each_step_in_its_own_figure(tmp_path):
    figures = measure_slew(tmp_path, slew_record(0.075, 0.1))
    assert figures["slew_fall_vus"] == pytest.approx(0.375, rel=1e-3)
    assert figures["slew_rise_vus"] == pytest.approx(0.5, rel=1e-3)


def test_slewtest_unsettled_plateau_fails(tmp_path):
    with pytest.raises(MeasureError, match="low plateau has not settled"):
        measure_slew(tmp_path, slew_record(0.1, 0.075, fraction=0.05))


def test_slewtest_without_second_step_fails(tmp_path):
    record = slew_record(0.1, 0.075)
    record["step"] = np.where(record["time"] >= STEP_START, VDD, 0.0)
    with pytest.raises(MeasureError, match="STEP never falls"):
        measure_slew(tmp_path, record)


def test_slewtest_without_output_step_fails(tmp_path):
    record = slew_record(0.1, 0.075)
    record["vout"] = np.full_like(record["time"], AG + 0.3)
    with pytest.raises(MeasureError, match="VOUT does not fall"):
        measure_slew(tmp_path, record)


def test_slewtest_short_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="record holds 3.0. us of the low STEP level"):
        measure_slew(tmp_path, slew_record(0.1, 0.075, end=STEP_START + STEP_LEVEL + 3e-6))


def test_slewtest_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        benches.measure("slewtest", CASES / "garbled.txt")
    with pytest.raises(MeasureError, match="no waveform file"):
        benches.measure("slewtest", tmp_path / "wave.txt")
    record = slew_record(0.1, 0.075)
    del record["step"]
    with pytest.raises(MeasureError, match="missing columns"):
        measure_slew(tmp_path, record)


# Test bus
FREEZE2 = (1.105e-6, 4.5e-6)
FREEZE1 = (10.005e-6, 13.5e-6)


def bus_record(error1, error2, short_phase=None, select_delay=(0.2e-6, 0.2e-6), end=14e-6):
    """Freeze in P2 (integrator 1 on the bus) at 1 us, then in P1 (integrator 2) at 10 us."""
    time = np.arange(0, end, 1e-9)
    p1, p2 = clock_phases(time)
    p2[(time >= FREEZE2[0]) & (time < FREEZE2[1])] = VDD
    p1[(time >= FREEZE2[0]) & (time < FREEZE2[1])] = 0
    p1[(time >= FREEZE1[0]) & (time < FREEZE1[1])] = VDD
    p2[(time >= FREEZE1[0]) & (time < FREEZE1[1])] = 0
    if short_phase is not None:
        p1[(time >= 7.005e-6 + short_phase) & (time < 7.1e-6)] = 0
    v1 = AG + 0.1 * np.sin(2 * np.pi * 250e3 * time)
    v2 = AG + 0.1 * np.sin(2 * np.pi * 250e3 * time + 1.0)
    # Hold each node from before its own phase falls
    hold2, hold1 = FREEZE2[0] - 20e-9, FREEZE1[0] - 20e-9
    v1[time >= hold2] = np.interp(hold2, time, v1)
    v2[time >= hold1] = np.interp(hold1, time, v2)
    sel1 = np.where((time > FREEZE2[0] + select_delay[0]) & (time < FREEZE2[1] - 0.2e-6), VDD, 0.0)
    sel2 = np.where((time > FREEZE1[0] + select_delay[1]) & (time < FREEZE1[1] - 0.2e-6), VDD, 0.0)
    tbus = np.where(sel1 > 0, v1 + error1, np.where(sel2 > 0, v2 + error2, AG))
    return {"time": time, "p1": p1, "p2": p2, "v1": v1, "v2": v2, "tbus": tbus, "sel1": sel1, "sel2": sel2}


def measure_bus(tmp_path, record):
    return benches.measure("testbus", write_wave(tmp_path / "wave.txt", record))


@pytest.mark.parametrize("error1, error2", [(0.5e-3, -3e-3), (-3e-3, 0.5e-3)])
def test_bus_error_each_node_against_itself(tmp_path, error1, error2):
    figures = measure_bus(tmp_path, bus_record(error1, error2))
    assert figures["error_mv"] == pytest.approx([1e3 * abs(error1), 1e3 * abs(error2)], abs=1e-4)
    assert figures["phase_min_ns"] == pytest.approx(90, abs=1)


def test_bus_is_read_two_us_after_the_select(tmp_path):
    record = bus_record(0.5e-3, 0.5e-3, select_delay=(0.4e-6, 0.6e-6))
    # Leave a 10 mV error until 1.9 us after each select, which a read 2 us after the freeze would see
    time = record["time"]
    for start, delay in ((FREEZE2[0], 0.4e-6), (FREEZE1[0], 0.6e-6)):
        late = (time > start + delay) & (time < start + delay + 1.9e-6)
        record["tbus"][late] += 10e-3
    figures = measure_bus(tmp_path, record)
    assert figures["error_mv"] == pytest.approx([0.5, 0.5], abs=1e-4)


def test_bus_ignores_the_kick_at_the_freeze(tmp_path):
    record = bus_record(0.5e-3, 0.5e-3)
    time = record["time"]
    kicked = (time >= FREEZE1[0]) & (time < FREEZE1[0] + 50e-9)
    record["v2"][kicked] += 3e-3
    figures = measure_bus(tmp_path, record)
    assert figures["error_mv"] == pytest.approx([0.5, 0.5], abs=1e-4)


def test_bus_reports_shortest_phase(tmp_path):
    figures = measure_bus(tmp_path, bus_record(0, 0, short_phase=40e-9))
    assert figures["phase_min_ns"] == pytest.approx(40, abs=1)


def test_bus_with_swapped_selects_fails(tmp_path):
    record = bus_record(0, 0)
    record["sel1"], record["sel2"] = record["sel2"], record["sel1"]
    with pytest.raises(MeasureError, match="SEL1 rises 0 times in the frozen P2"):
        measure_bus(tmp_path, record)


@pytest.mark.parametrize("select", ["sel1", "sel2"])
def test_bus_with_missing_select_fails(tmp_path, select):
    record = bus_record(0, 0)
    record[select] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match=f"{select.upper()} rises 0 times"):
        measure_bus(tmp_path, record)


def test_bus_read_past_the_end_fails(tmp_path):
    with pytest.raises(MeasureError, match="record ends .* before SEL2's bus read"):
        measure_bus(tmp_path, bus_record(0, 0, end=12.1e-6))


def test_bus_read_after_the_freeze_fails(tmp_path):
    with pytest.raises(MeasureError, match="frozen P1 ends before SEL2's bus read"):
        measure_bus(tmp_path, bus_record(0, 0, select_delay=(0.2e-6, 1.6e-6)))


def test_bus_with_select_not_fully_high_fails(tmp_path):
    record = bus_record(0, 0)
    record["sel1"] *= 0.8
    with pytest.raises(MeasureError, match="SEL1 is not fully high"):
        measure_bus(tmp_path, record)


# Bus from a far pad
PAD_CASES = {
    "sel1": {"node": "v1", "freeze": "frz2", "phase": "p2", "freeze_at": 7.1e-6, "level": AG + 0.3, "pad": 0.0},
    "sel2": {"node": "v2", "freeze": "frz1", "phase": "p1", "freeze_at": 7.2e-6, "level": AG - 0.3, "pad": VDD},
}


def pad_record(select, error, shift=0.0, drift=0.0, end=9.3e-6, join_delay=0.2e-6, pad=None):
    """One integrator frozen in its hold phase and joined to a pad that starts at a rail.

    The node drifts by drift a cycle up to the freeze, moves by shift once the pad joins it,
    and the bus settles to the moved node plus error.
    """
    case = PAD_CASES[select]
    time = np.arange(0, end, 1e-9)
    p1, p2 = clock_phases(time)
    freeze_at = case["freeze_at"]
    held, other = (p2, p1) if case["phase"] == "p2" else (p1, p2)
    held[time >= freeze_at + 5e-9] = VDD
    other[time >= freeze_at + 5e-9] = 0.0
    node = case["level"] + drift * np.floor((time - freeze_at) / PERIOD)
    node[time >= freeze_at] = case["level"]
    join = freeze_at + join_delay
    node[time >= join] += shift
    start = case["pad"] if pad is None else pad
    settle = np.exp(-np.clip(time - join, 0, None) / 50e-9)
    tbus = np.where(time < join, start, node + error + (start - node - error) * settle)
    record = {"time": time, "p1": p1, "p2": p2, "v1": np.full_like(time, AG), "v2": np.full_like(time, AG),
              "tbus": tbus, "frz1": np.zeros_like(time), "frz2": np.zeros_like(time),
              "sel1": np.zeros_like(time), "sel2": np.zeros_like(time)}
    record[case["node"]] = node
    record[case["freeze"]][time >= freeze_at] = VDD
    record[select][time >= join] = VDD
    # Show the controller's unknown outputs at start-up, before its reset is released
    for line in ("frz1", "frz2", "sel1", "sel2"):
        record[line][time < 0.1e-6] = VDD / 2
    record["frz1"][(time > 0.1e-6) & (time < 0.2e-6)] = VDD
    return record


def measure_pad(tmp_path, record):
    return benches.measure("buspad", write_wave(tmp_path / "wave.txt", record))


@pytest.mark.parametrize("select, error", [("sel1", 0.5e-3), ("sel1", -3e-3), ("sel2", 3e-3), ("sel2", -0.5e-3)])
def test_pad_error_against_the_node(tmp_path, select, error):
    figures = measure_pad(tmp_path, pad_record(select, error))
    assert figures["error_mv"] == pytest.approx(1e3 * abs(error), abs=1e-4)


@pytest.mark.parametrize("select", ["sel1", "sel2"])
def test_pad_counts_a_node_that_lost_charge(tmp_path, select):
    figures = measure_pad(tmp_path, pad_record(select, 0.0, shift=-4e-3))
    assert figures["error_mv"] == pytest.approx(4.0, abs=1e-4)


def test_pad_ignores_the_settling_before_the_freeze(tmp_path):
    # Drift by 1 mV a cycle until the freeze, which holds the node where the last cycle left it
    figures = measure_pad(tmp_path, pad_record("sel1", 0.3e-3, drift=1e-3))
    assert figures["error_mv"] == pytest.approx(0.3, abs=1e-4)


def test_pad_ignores_the_kick_at_the_freeze(tmp_path):
    record = pad_record("sel2", 0.3e-3)
    time = record["time"]
    kicked = (time >= 7.2e-6) & (time < 7.25e-6)
    record["v2"][kicked] += 3e-3
    figures = measure_pad(tmp_path, record)
    assert figures["error_mv"] == pytest.approx(0.3, abs=1e-4)


def test_pad_select_at_the_phase_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match="SEL1 rises before the frozen P2 has settled"):
        measure_pad(tmp_path, pad_record("sel1", 0.0, join_delay=7e-9))


def test_pad_is_read_two_us_after_the_freeze(tmp_path):
    record = pad_record("sel1", 0.5e-3)
    # Leave a 10 mV error until 2.05 us after the freeze, which a read 2 us after the select would miss
    time = record["time"]
    late = (time > 7.3e-6) & (time < 7.1e-6 + 2.05e-6)
    record["tbus"][late] += 10e-3
    figures = measure_pad(tmp_path, record)
    assert figures["error_mv"] == pytest.approx(10.5, abs=1e-3)


@pytest.mark.parametrize("select", ["sel1", "sel2"])
def test_pad_near_the_node_fails(tmp_path, select):
    record = pad_record(select, 0.0, pad=PAD_CASES[select]["level"] - 0.5)
    with pytest.raises(MeasureError, match=f"the pad starts 0.500 V from {PAD_CASES[select]['node'].upper()}"):
        measure_pad(tmp_path, record)


def test_pad_with_both_selects_fails(tmp_path):
    record = pad_record("sel1", 0.0)
    record["sel2"] = record["sel1"].copy()
    with pytest.raises(MeasureError, match="expected one select to rise once, found rises of SEL1 1, SEL2 1"):
        measure_pad(tmp_path, record)


def test_pad_without_select_fails(tmp_path):
    record = pad_record("sel2", 0.0)
    record["sel2"][:] = 0.0
    with pytest.raises(MeasureError, match="found rises of SEL1 0, SEL2 0"):
        measure_pad(tmp_path, record)


def test_pad_with_swapped_freeze_fails(tmp_path):
    record = pad_record("sel1", 0.0)
    record["frz1"], record["frz2"] = record["frz2"], np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="FRZ2 does not rise before SEL1"):
        measure_pad(tmp_path, record)


def test_pad_read_past_the_end_fails(tmp_path):
    with pytest.raises(MeasureError, match="record ends .* before the bus read"):
        measure_pad(tmp_path, pad_record("sel2", 0.0, end=9.1e-6))


def test_pad_with_select_dropped_before_the_read_fails(tmp_path):
    record = pad_record("sel2", 0.0)
    record["sel2"][record["time"] > 9.0e-6] = 0.0
    with pytest.raises(MeasureError, match="SEL2 is not high when the bus is read"):
        measure_pad(tmp_path, record)


# Stability
def loop_columns(freq, poles, gain=1e3):
    loop = gain / np.prod([1 + 1j * freq / pole for pole in poles], axis=0)
    return loop.real, loop.imag


def test_phase_margin_single_and_two_pole():
    freq = np.logspace(2, 10, 801)
    pm, fc = signals_pm(freq, [1e4])
    assert pm == pytest.approx(90, abs=0.2)
    assert fc == pytest.approx(1e7, rel=0.01)
    pm, _ = signals_pm(freq, [1e4, 1e7])
    assert pm == pytest.approx(51.8, abs=0.3)


def signals_pm(freq, poles):
    real, imag = loop_columns(freq, poles)
    return benches.phase_margin(freq, real, imag)


def test_stability_keeps_case_order_and_values(tmp_path):
    freq = np.logspace(2, 10, 801)
    columns = {"frequency": freq}
    for case, poles in (("loop1", [1e4, 1e7]), ("loop2", [1e4]), ("loop5", [1e4, 3e7]), ("gap", [1e4])):
        columns[case + "_re"], columns[case + "_im"] = loop_columns(freq, poles)
    figures = benches.measure("stability", write_wave(tmp_path / "wave.txt", columns))
    assert len(figures["pm_deg"]) == 3
    assert figures["pm_deg"][0] == pytest.approx(51.8, abs=0.3)
    assert figures["pm_deg"][1] == pytest.approx(90, abs=0.2)
    assert figures["pm_released_deg"] == figures["pm_deg"][2]
    # Solve |T| = 1 by fixed-point iteration, then take the two pole phases
    crossover = 1e7
    for _ in range(20):
        crossover = np.sqrt((1e7 ** 2 - 1e4 ** 2) / (1 + (crossover / 3e7) ** 2))
    expected = 180 - np.degrees(np.arctan(crossover / 1e4) + np.arctan(crossover / 3e7))
    assert figures["pm_released_deg"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("loop_poles, gap_poles", [([1e4], [1e4, 1e7]), ([1e4, 1e7], [1e4])])
def test_stability_keeps_the_gap_apart(tmp_path, loop_poles, gap_poles):
    freq = np.logspace(2, 10, 801)
    columns = {"frequency": freq}
    columns["loop1_re"], columns["loop1_im"] = loop_columns(freq, loop_poles)
    columns["gap_re"], columns["gap_im"] = loop_columns(freq, gap_poles)
    figures = benches.measure("stability", write_wave(tmp_path / "wave.txt", columns))
    margins = {1: 90, 2: 51.8}
    assert figures["pm_deg"] == [pytest.approx(margins[len(loop_poles)], abs=0.3)]
    assert figures["pm_gap_deg"] == pytest.approx(margins[len(gap_poles)], abs=0.3)


def test_stability_without_gap_case_fails(tmp_path):
    freq = np.logspace(2, 10, 801)
    columns = {"frequency": freq}
    columns["loop1_re"], columns["loop1_im"] = loop_columns(freq, [1e4])
    with pytest.raises(MeasureError, match="missing columns"):
        benches.measure("stability", write_wave(tmp_path / "wave.txt", columns))


def test_stability_without_crossover_fails():
    freq = np.logspace(2, 4, 50)
    real, imag = loop_columns(freq, [1e9])
    with pytest.raises(MeasureError, match="never falls below 1"):
        benches.phase_margin(freq, real, imag)


# Start-up
EXPECTED_UA, VBN_LOW, VBN_HIGH = benches.STARTUP_EXPECTED["tt"]


def startup_record(slow_node, finals=None):
    """A start-up whose signals each step once to a final level, the slow one later."""
    time = np.arange(0, 30e-6, 2e-9)
    _, p2 = clock_phases(time)
    supply = np.clip(time / 10e-6, 0, 1) * VDD
    settle = {"vbn": 12e-6, "vsw": 12e-6, "idd": 12e-6, "v1": 12e-6, "v2": 12e-6}
    settle[slow_node] = 18e-6
    levels = {"vbn": 0.5 * (VBN_LOW + VBN_HIGH), "vsw": AG + 0.35, "idd": 1e-6 * EXPECTED_UA, "v1": AG + 0.004,
              "v2": AG - 0.008}
    levels.update(finals or {})
    columns = {"time": time, "vsupply": supply, "p2": p2, "ag": np.full_like(time, AG)}
    for node, level in levels.items():
        columns[node] = np.where(time < settle[node], 1.2 * level, level)
    return columns


def measure_startup(tmp_path, record, corner="tt"):
    return benches.measure("startup", write_wave(tmp_path / "wave.txt", record), corner)


@pytest.mark.parametrize("slow_node", ["vbn", "vsw", "v2"])
def test_startup_picks_slowest(tmp_path, slow_node):
    figures = measure_startup(tmp_path, startup_record(slow_node))
    assert figures["time_us"] == pytest.approx(8.0, abs=0.25)


def test_startup_reports_final_levels(tmp_path):
    figures = measure_startup(tmp_path, startup_record("v1"))
    assert figures["v1_offset_mv"] == pytest.approx(4, abs=1e-6)
    assert figures["v2_offset_mv"] == pytest.approx(-8, abs=1e-6)
    assert figures["vbn_final_v"] == pytest.approx(0.5 * (VBN_LOW + VBN_HIGH), abs=1e-9)
    assert figures["idd_final_ua"] == pytest.approx(EXPECTED_UA, rel=1e-6)
    assert figures["vsw_over_ag_v"] == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("node, level", [("v2", VDD), ("v2", 0.0), ("v1", AG + 0.06), ("v1", AG - 0.06)])
def test_startup_stuck_integrator_fails(tmp_path, node, level):
    with pytest.raises(MeasureError, match=f"{node.upper()} ends .* from AG"):
        measure_startup(tmp_path, startup_record("vbn", {node: level}))


@pytest.mark.parametrize("scale", [0.75, 1.25, 0.5, 2.0])
def test_startup_wrong_supply_current_fails(tmp_path, scale):
    with pytest.raises(MeasureError, match="supply current ends"):
        measure_startup(tmp_path, startup_record("vbn", {"idd": 1e-6 * EXPECTED_UA * scale}))


@pytest.mark.parametrize("level", [VBN_LOW - 0.01, VBN_HIGH + 0.01, 0.0])
def test_startup_vbn_out_of_range_fails(tmp_path, level):
    with pytest.raises(MeasureError, match="VBN ends"):
        measure_startup(tmp_path, startup_record("v1", {"vbn": level}))


@pytest.mark.parametrize("level", [AG + 0.19, AG + 0.56, 0.0, VDD])
def test_startup_gate_level_out_of_range_fails(tmp_path, level):
    with pytest.raises(MeasureError, match="VSW ends"):
        measure_startup(tmp_path, startup_record("v1", {"vsw": level}))


@pytest.mark.parametrize("corner, message", [(None, "no corner"), ("xx_warm", "no start-up windows")])
def test_startup_without_known_corner_fails(tmp_path, corner, message):
    with pytest.raises(MeasureError, match=message):
        measure_startup(tmp_path, startup_record("v1"), corner)


def test_startup_windows_cover_every_corner():
    assert set(benches.STARTUP_EXPECTED) == {"tt", "ss_hot", "ss_cold", "ff_hot"}
    for expected_ua, low, high in benches.STARTUP_EXPECTED.values():
        assert 0 < low < high < VDD and expected_ua > 0


# Command line
def test_cli_prints_figures(tmp_path, capsys):
    write_wave(tmp_path / "wave.txt", bus_record(1e-3, 0.2e-3))
    assert cli.main(["testbus", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines[:2]]
    values = [float(line.split(" = ")[1]) for line in lines[:2]]
    assert names == ["error_mv", "error_mv"]
    assert values == pytest.approx([1, 0.2], abs=1e-4)


def test_cli_fails_on_missing_file(tmp_path):
    assert cli.main(["corner", "--dir", str(tmp_path)]) == 1


def test_cli_fails_on_unknown_bench(tmp_path):
    assert cli.main(["nobench", "--dir", str(tmp_path)]) == 1


def test_period_means_weigh_time_not_samples():
    # A 1 ns spike of 1 mA on 100 uA, sampled 100 times inside the spike and 10 times outside
    quiet = np.linspace(0, 199e-9, 10)
    spike = np.linspace(199.5e-9, 200.5e-9, 100)
    tail = np.linspace(201e-9, 400e-9, 10)
    time = np.concatenate((quiet, spike, tail))
    current = np.where(np.abs(time - 200e-9) <= 0.5e-9, 1e-3, 100e-6)
    means = benches.period_means(time, current, np.array([0.0, 400e-9]))
    assert means[0] == pytest.approx(100e-6 + 0.9e-3 * 1e-9 / 400e-9, rel=0.02)
    assert np.mean(current) > 5 * means[0]
