"""Figures of each bench from its waveform file."""

import numpy as np

from .signals import (crossings, gain_db, high_intervals, sample, settling_time,
                      sine_fit, slew_rate, thd_db, worst)
from .waves import MeasureError, read_table

SETTLE_S = 5e-6
SELECT_LEAD_S = 5e-9
VOUT_LEAD_S = 2e-9
FROZEN_S = 1e-6
BUS_READ_S = 2e-6
PAD_START_MIN_V = 1.0
LOGIC_HIGH = 0.75
SELECT_HIGH = 0.9
SETTLE_BAND_V = 1e-3
SETTLE_LIMIT_S = 80e-9
RELEASED_CASE = "loop5"
PLATEAU_SAMPLES = 4
PLATEAU_BAND_V = 1e-3

# Start-up windows at each corner: supply current in uA, lowest and highest VBN in V
# The currents come from `signoff sim signoff/auctra.toml supply --corner CORNER` and the VBN
# levels from `signoff sim signoff/auctra.toml bias --corner CORNER`, both with the extracted OTA,
# its tail replica and the early switches on VSW. VBN may move 30 mV either way,
# about twice the shift that a 20 percent change of IBIAS gives at tt. Rerun and update these
# rows whenever the OTA, the bias generator, the clock generator or the fixture changes.
STARTUP_EXPECTED = {
    "tt": (204.2, 0.693, 0.753),
    "ss_hot": (197.2, 0.687, 0.747),
    "ss_cold": (175.2, 0.735, 0.795),
    "ff_hot": (235.8, 0.658, 0.718),
}
STARTUP_CURRENT_BAND = 0.2
STARTUP_AG_BAND_V = 50e-3

# VSW over AG after start-up, V: one native diode's Vgs, 0.32 to 0.43 V in dev runs of the bias
# generator alone at tt and at ss and ff, -40 and 85 C, with room either side
STARTUP_GATE_WINDOW_V = (0.2, 0.55)


def half_level(signal):
    """Logic threshold of a phase waveform."""
    return 0.5 * (np.max(signal) + np.min(signal))


def p2_falls(table, start=SETTLE_S):
    """Falling edges of P2 after start, where the ADC samples VOUT."""
    p2 = table["p2"]
    edges = crossings(table["time"], p2, half_level(p2), -1)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} falling edges of P2 after {start * 1e6:g} us")
    return edges


def output_samples(table, edges):
    """VOUT just before each falling edge of P2, the value that the ADC takes.

    The ADC's switch kicks VOUT as it opens, and its own charge lands on the ADC's
    capacitor, so both the edge itself and the ADC's held value carry the ADC's error.
    The P2 edge takes about 1.6 ns from 10 to 90 percent, so 2 ns ahead of its midpoint
    the switch is still fully on.
    """
    return sample(table["time"], table["vout"], edges - VOUT_LEAD_S)


def fit_window(edges, freq, periods):
    """Edges covering a whole number of signal periods from the first edge."""
    span = periods / freq
    if edges[-1] - edges[0] < span * (1 - 1e-3) - 1 / freq / len(edges):
        raise MeasureError(f"record covers {(edges[-1] - edges[0]) * freq:.2f} periods, need {periods}")
    return edges[edges < edges[0] + span]


def sine_gain(table, freq, periods):
    """Gain of VOUT against VIN at freq, sampled at each falling edge of P2."""
    edges = fit_window(p2_falls(table), freq, periods)
    vout = output_samples(table, edges)
    vin = sample(table["time"], table["vin"], edges)
    return {"gain_db": gain_db(edges, vout, vin, freq)}


def passband(table):
    return sine_gain(table, 20e3, 1)


def corner(table):
    return sine_gain(table, 250e3, 1)


def response(table):
    return sine_gain(table, 500e3, 2)


def ripple(table):
    """Rejection of a 100 kHz VDD ripple at VOUT over five ripple periods."""
    freq = 100e3
    edges = fit_window(p2_falls(table), freq, 5)
    time = table["time"]
    _, out_amp, _ = sine_fit(edges, output_samples(table, edges), freq)
    _, vdd_amp, _ = sine_fit(edges, sample(time, table["vdd"], edges), freq)
    if out_amp[0] <= 0:
        raise MeasureError("no ripple at VOUT to compare")
    return {"rejection_db": 20 * np.log10(vdd_amp[0] / out_amp[0])}


def thd(table):
    """THD at 50 kHz from harmonics 2 to 5 over two periods."""
    freq = 50e3
    edges = fit_window(p2_falls(table), freq, 2)
    vout = output_samples(table, edges)
    return {"thd_db": thd_db(edges, vout, freq, highest=5)}


def offset(table):
    """Mean of the VOUT samples less AG."""
    edges = p2_falls(table)
    difference = output_samples(table, edges) - sample(table["time"], table["ag"], edges)
    return {"vos_mv": 1e3 * float(np.mean(difference))}


def settle(table):
    """Settling and slew of integrator 2 in each P2 that FRZ2 holds."""
    time, p2, v2 = table["time"], table["p2"], table["v2"]
    freezes = high_intervals(time, table["frz2"], half_level(table["frz2"]))
    phases = high_intervals(time, p2, half_level(p2))
    if len(freezes) != 2:
        raise MeasureError(f"expected 2 frozen P2 phases, found {len(freezes)}")

    rise, fall, tails = [], [], []
    for frz_start, frz_end in freezes:
        # Start at the P2 that the freeze holds high
        middle = 0.5 * (frz_start + frz_end)
        held = [start for start, end in phases if start < middle < end]
        if not held:
            raise MeasureError("no P2 is held high through the freeze")
        start = held[0]
        if frz_end - start < FROZEN_S * 0.9:
            raise MeasureError("frozen P2 is too short for a final value")

        # Take the final value at the end of the frozen phase
        end = frz_end - 5e-9
        step = sample(time, v2, end)[0] - sample(time, v2, start)[0]
        if abs(step) < 0.3:
            raise MeasureError(f"output step of {step:.3f} V is not a full-scale step")
        figures = (settling_time(time, v2, start, end, SETTLE_BAND_V),
                   slew_rate(time, v2, start, end))
        (rise if step > 0 else fall).append(figures)
        tails.append(abs(sample(time, v2, start + SETTLE_LIMIT_S)[0] - sample(time, v2, end)[0]))

    if len(rise) != 1 or len(fall) != 1:
        raise MeasureError("need one rising and one falling step")
    (rise_time, rise_slew), = rise
    (fall_time, fall_slew), = fall
    return {
        "time_ns": 1e9 * worst([rise_time, fall_time], max),
        "slew_rise_vus": 1e-6 * rise_slew,
        "slew_fall_vus": -1e-6 * fall_slew,
        "slew_ratio": rise_slew / -fall_slew,
        "tail_mv": 1e3 * worst(tails, max),
    }


def step_levels(table, threshold):
    """(start, end) of the first two STEP levels of the slew test, high then low.

    The low level may run to the end of the record, which must then hold all of it but
    for one clock period, since the record stops just before STEP's next rise.
    """
    time, step = table["time"], table["step"]
    rises = crossings(time, step, threshold, +1)
    if not rises.size:
        raise MeasureError("STEP never rises")
    falls = crossings(time, step, threshold, -1)
    falls = falls[falls > rises[0]]
    if not falls.size:
        raise MeasureError("STEP never falls after its first rise")
    later = rises[rises > falls[0]]
    end = later[0] if later.size else time[-1]

    # Check that the record holds the whole low level
    edges = p2_falls(table, start=0.0)
    period = float(np.median(np.diff(edges)))
    if end - falls[0] < falls[0] - rises[0] - period:
        raise MeasureError(f"record holds {1e6 * (end - falls[0]):.2f} us of the low STEP level, "
                           f"the high level lasted {1e6 * (falls[0] - rises[0]):.2f} us")
    return [(rises[0], falls[0]), (falls[0], end)]


def plateau(edges, samples, end, name):
    """Mean of the last ADC samples before end, which must have settled."""
    last = samples[edges < end][-PLATEAU_SAMPLES:]
    if last.size < PLATEAU_SAMPLES:
        raise MeasureError(f"{last.size} samples in the {name} plateau, need {PLATEAU_SAMPLES}")
    spread = float(np.ptp(last))
    if spread > PLATEAU_BAND_V:
        raise MeasureError(f"{name} plateau has not settled: its last {PLATEAU_SAMPLES} samples "
                           f"spread {1e3 * spread:.2f} mV, more than {1e3 * PLATEAU_BAND_V:g} mV")
    return float(np.mean(last))


def step_slew(edges, samples, level):
    """20 to 80 percent slew of one step of the sampled VOUT, signed.

    The step runs from the plateau that the ADC samples at the STEP edge to the plateau at
    the end of the level, and its marks are interpolated between the ADC samples. This is
    the rate at which the filter's output carries a full-scale step. A single phase moves
    VOUT by about a tenth of the step, so OTA2 does not slew here, and the settle bench
    holds the OTA's own slew.
    """
    start, end = level
    inside = (edges >= start) & (edges <= end)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("too few ADC samples in the STEP level")
    return slew_rate(edges, samples, start, edges[inside][-1])


def slewtest(table):
    """Output plateaus and slews of the slew test's falling and rising steps.

    VIN is held at AG + 0.3 V, so VOUT falls to its low plateau through STEP's first level
    and rises back to its high plateau through the next. Each plateau is the mean of the
    last four ADC samples before its level ends, which must lie within 1 mV. Each slew is
    the step's 20 to 80 percent rate on the ADC samples (step_slew).
    """
    edges = p2_falls(table, start=0.0)
    samples = output_samples(table, edges)
    high_level, low_level = step_levels(table, half_level(table["p2"]))

    # Take each plateau at the end of its level
    low = plateau(edges, samples, high_level[1], "low")
    high = plateau(edges, samples, low_level[1], "high")
    normal = samples[edges < high_level[0]]
    if not normal.size or normal[-1] <= low:
        raise MeasureError("VOUT does not fall in the first STEP level")
    if high <= low:
        raise MeasureError("VOUT does not rise in the second STEP level")

    # Slew each step on the ADC samples
    fall = step_slew(edges, samples, high_level)
    rise = step_slew(edges, samples, low_level)
    if fall >= 0 or rise <= 0:
        raise MeasureError("a step of the slew test moves the wrong way")
    return {
        "plateau_high_v": high,
        "plateau_low_v": low,
        "step_v": high - low,
        "slew_rise_vus": 1e-6 * rise,
        "slew_fall_vus": -1e-6 * fall,
    }


def held_phases(time, phase, level, shortest):
    """(start, end) of each interval longer than shortest where phase is high.

    An interval still high at the end of the record ends there.
    """
    rises = crossings(time, phase, level, +1)
    falls = crossings(time, phase, level, -1)
    intervals = []
    for start in rises:
        later = falls[falls > start]
        end = later[0] if later.size else time[-1]
        if end - start > shortest:
            intervals.append((start, end))
    return intervals


def testbus(table):
    """Each integrator on the bus 2 us after its select rises, against its own value just before."""
    time = table["time"]
    phases = {name: high_intervals(time, table[name], half_level(table[name])) for name in ("p1", "p2")}
    lengths = [end - start for intervals in phases.values() for start, end in intervals]
    if not lengths:
        raise MeasureError("no complete clock phase in the record")

    # Integrator 1 holds in a frozen P2, integrator 2 in a frozen P1
    targets = {"p2": ("v1", "sel1"), "p1": ("v2", "sel2")}
    errors = []
    for phase, (node, select) in targets.items():
        level = half_level(table[phase])
        frozen = held_phases(time, table[phase], level, FROZEN_S)
        if len(frozen) != 1:
            raise MeasureError(f"expected one frozen {phase.upper()}, found {len(frozen)}")
        start, end = frozen[0]

        # Read the bus 2 us after the select joins the node to it
        rises = crossings(time, table[select], level, +1)
        rises = rises[(rises > start) & (rises < end)]
        if rises.size != 1:
            raise MeasureError(f"{select.upper()} rises {rises.size} times in the frozen {phase.upper()}, expected once")
        read = rises[0] + BUS_READ_S
        if read > time[-1]:
            raise MeasureError(f"record ends {1e6 * (read - time[-1]):.3g} us before {select.upper()}'s bus read")
        if read >= end:
            raise MeasureError(f"frozen {phase.upper()} ends before {select.upper()}'s bus read")

        # Check that the select is fully high at the read
        if sample(time, table[select], read)[0] < SELECT_HIGH * np.max(table[phase]):
            raise MeasureError(f"{select.upper()} is not fully high when the bus is read")

        # Take the node's held value just before the bus joins it
        # The switches that close as the frozen phase starts kick the node for some tens of
        # ns, so its value at the phase edge is not the value that the integrator holds.
        if rises[0] - SELECT_LEAD_S <= start:
            raise MeasureError(f"{select.upper()} rises before the frozen {phase.upper()} has settled")
        held = sample(time, table[node], rises[0] - SELECT_LEAD_S)[0]
        bus = sample(time, table["tbus"], read)[0]
        errors.append(1e3 * abs(bus - held))

    return {"error_mv": errors, "phase_min_ns": 1e9 * worst(lengths, min)}


def bus_from_pad(table):
    """One integrator on the bus 2 us after its freeze, from a pad that starts far from the node."""
    time = table["time"]

    # Find the one select that rises and the node that it shows
    # Take a logic high at three quarters of the swing, because the controller's outputs sit
    # at mid-rail while its RTL is still unknown at the start of the record.
    high = LOGIC_HIGH * np.max(table["p1"])
    targets = {"sel1": ("v1", "frz2", "p2"), "sel2": ("v2", "frz1", "p1")}
    joins = {name: crossings(time, table[name], high, +1) for name in targets}
    shown = [name for name, times in joins.items() if times.size]
    if len(shown) != 1 or joins[shown[0]].size != 1:
        counts = ", ".join(f"{name.upper()} {times.size}" for name, times in joins.items())
        raise MeasureError(f"expected one select to rise once, found rises of {counts}")
    select = shown[0]
    node, freeze_name, phase = targets[select]
    join = joins[select][0]

    # Take the freeze as the last rise of its line before the select
    freezes = crossings(time, table[freeze_name], high, +1)
    freezes = freezes[freezes < join]
    if not freezes.size:
        raise MeasureError(f"{freeze_name.upper()} does not rise before {select.upper()}")
    freeze = freezes[-1]

    # Take the node's normal-mode value just before the select joins the pad to it
    # The frozen phase starts as an ordinary hold phase, so the node holds its normal-mode value
    # there. The hold phase before the freeze would do as well once the filter has settled, but
    # at 7 us it still moves by about 0.6 mV a cycle at ff_hot.
    level = half_level(table[phase])
    held = [start for start, end in held_phases(time, table[phase], level, FROZEN_S) if start < join < end]
    if not held:
        raise MeasureError(f"{select.upper()} rises outside a frozen {phase.upper()}")
    if join - SELECT_LEAD_S <= held[0]:
        raise MeasureError(f"{select.upper()} rises before the frozen {phase.upper()} has settled")
    normal = sample(time, table[node], join - SELECT_LEAD_S)[0]

    # Check that the select joins a pad far from the node
    start = abs(sample(time, table["tbus"], join)[0] - sample(time, table[node], join)[0])
    if start < PAD_START_MIN_V:
        raise MeasureError(f"the pad starts {start:.3f} V from {node.upper()}, less than {PAD_START_MIN_V} V")

    # Read the bus 2 us after the freeze
    read = freeze + BUS_READ_S
    if read > time[-1]:
        raise MeasureError(f"record ends {1e6 * (read - time[-1]):.3g} us before the bus read")
    for line in (select, freeze_name, phase):
        if sample(time, table[line], read)[0] < high:
            raise MeasureError(f"{line.upper()} is not high when the bus is read")
    bus = sample(time, table["tbus"], read)[0]
    return {"error_mv": 1e3 * abs(bus - normal)}


def last_exit(times, values, final, band, origin):
    """Time after origin of the last sample outside band around final."""
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if not outside.size:
        return 0.0
    if outside[-1] >= len(values) - 3:
        raise MeasureError("still moving at the end of the record")
    return max(0.0, times[outside[-1]] - origin)


def period_means(time, values, edges):
    """Time average of values over each interval between successive edges.

    The simulator's time steps crowd around the clock edges, where the supply current
    spikes, so a plain mean of the samples would weigh the spikes far too much.
    """
    means = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < end)
        t = np.concatenate(([start], time[inside], [end]))
        v = np.concatenate((sample(time, values, start), values[inside], sample(time, values, end)))
        means.append(float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))) / (end - start))
    return np.array(means)


def startup(table, corner):
    """Time from the end of the supply ramp until bias, current and both integrators settle.

    The final levels must also lie in absolute windows, so that a filter stuck in a wrong state fails.
    """
    if corner is None:
        raise MeasureError("no corner given for the start-up windows")
    if corner not in STARTUP_EXPECTED:
        raise MeasureError(f"no start-up windows for corner {corner!r}")
    expected_ua, vbn_low, vbn_high = STARTUP_EXPECTED[corner]

    time, supply = table["time"], table["vsupply"]
    ramp_end = crossings(time, supply, 0.999 * supply[-1], +1)
    if not ramp_end.size:
        raise MeasureError("supply never reaches its final value")
    ramp_end = ramp_end[0]
    if time[-1] - ramp_end < 5e-6:
        raise MeasureError("record ends too soon after the ramp")

    # Average the supply current over each clock period
    edges = crossings(time, table["p2"], half_level(table["p2"]), -1)
    edges = edges[edges > ramp_end]
    if edges.size < 20:
        raise MeasureError("clock not running after the ramp")
    idd = period_means(time, table["idd"], edges)

    # Take the final levels
    tail = time >= time[-1] - 1e-6
    vbn = table["vbn"]
    # Read both integrators just before the ADC's switch opens and kicks V2
    v1 = sample(time, table["v1"], edges - VOUT_LEAD_S)
    v2 = sample(time, table["v2"], edges - VOUT_LEAD_S)
    # Read VSW once a period too, because each early-phase edge draws it down for a few ns
    vsw = sample(time, table["vsw"], edges - VOUT_LEAD_S)
    ag = float(np.mean(table["ag"][tail]))
    finals = {
        "v1_offset_mv": 1e3 * (np.mean(v1[-5:]) - ag),
        "v2_offset_mv": 1e3 * (np.mean(v2[-5:]) - ag),
        "vbn_final_v": float(np.mean(vbn[tail])),
        "vsw_over_ag_v": float(np.mean(vsw[-5:])) - ag,
        "idd_final_ua": 1e6 * float(np.mean(idd[-5:])),
    }

    # Hold each final level to its window
    for node in ("v1", "v2"):
        offset = finals[node + "_offset_mv"]
        if abs(offset) > 1e3 * STARTUP_AG_BAND_V:
            raise MeasureError(f"{node.upper()} ends {offset:.1f} mV from AG, outside +/-{1e3 * STARTUP_AG_BAND_V:g} mV")
    if not vbn_low <= finals["vbn_final_v"] <= vbn_high:
        raise MeasureError(f"VBN ends at {finals['vbn_final_v']:.4f} V, outside {vbn_low:g} to {vbn_high:g} V at {corner}")
    gate_low, gate_high = STARTUP_GATE_WINDOW_V
    if not gate_low <= finals["vsw_over_ag_v"] <= gate_high:
        raise MeasureError(f"VSW ends {finals['vsw_over_ag_v']:.4f} V over AG, outside {gate_low:g} to {gate_high:g} V")
    if abs(finals["idd_final_ua"] / expected_ua - 1) > STARTUP_CURRENT_BAND:
        raise MeasureError(f"supply current ends at {finals['idd_final_ua']:.1f} uA, more than "
                           f"{STARTUP_CURRENT_BAND:.0%} from {expected_ua:g} uA at {corner}")

    # Compare each signal with its own final value
    times = [
        last_exit(time, vbn, finals["vbn_final_v"], 0.01 * abs(finals["vbn_final_v"]), ramp_end),
        last_exit(edges, vsw, np.mean(vsw[-5:]), 0.01 * abs(np.mean(vsw[-5:])), ramp_end),
        last_exit(edges[1:], idd, np.mean(idd[-5:]), 0.02 * abs(np.mean(idd[-5:])), ramp_end),
        last_exit(edges, v1, np.mean(v1[-5:]), SETTLE_BAND_V, ramp_end),
        last_exit(edges, v2, np.mean(v2[-5:]), SETTLE_BAND_V, ramp_end),
    ]
    return {"time_us": 1e6 * worst(times, max), **finals}


def phase_margin(freq, real, imag):
    """Phase margin and crossover of loop gain T = real + j imag."""
    loop = real + 1j * imag
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if not below.size:
        raise MeasureError("loop gain never falls below 1")
    k = below[0]
    # Interpolate the crossover on log axes
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    crossing_phase = phase[k - 1] + (x - x0) * (phase[k] - phase[k - 1]) / (x1 - x0)
    return 180.0 + crossing_phase, 10 ** x


def stability(table):
    """Phase margin of each loop case, and of OTA2 in the gap after P2 falls."""
    cases = sorted({name.split("_")[0] for name in table if name.startswith("loop")})
    if not cases:
        raise MeasureError("no loop-gain columns")
    margins, crossovers = [], []
    for case in cases:
        pm, fc = phase_margin(table["frequency"], table[case + "_re"], table[case + "_im"])
        margins.append(pm)
        crossovers.append(fc / 1e6)
    figures = {"pm_deg": margins, "crossover_mhz": crossovers}
    if RELEASED_CASE in cases:
        figures["pm_released_deg"] = margins[cases.index(RELEASED_CASE)]

    # Keep the gap case out of pm_deg, which holds the phases only
    pm, fc = phase_margin(table["frequency"], table["gap_re"], table["gap_im"])
    figures["pm_gap_deg"] = pm
    figures["crossover_gap_mhz"] = fc / 1e6
    return figures


COLUMNS = {
    "passband": ("p2", "vout", "vin"),
    "corner": ("p2", "vout", "vin"),
    "response": ("p2", "vout", "vin"),
    "thd": ("p2", "vout"),
    "ripple": ("p2", "vout", "vdd"),
    "offset": ("p2", "vout", "ag"),
    "settle": ("p2", "frz2", "v2"),
    "slewtest": ("p2", "vout", "step"),
    "testbus": ("p1", "p2", "v1", "v2", "tbus", "sel1", "sel2"),
    "buspad": ("p1", "p2", "v1", "v2", "tbus", "frz1", "frz2", "sel1", "sel2"),
    "startup": ("vsupply", "p2", "idd", "vbn", "v1", "v2", "ag"),
    "stability": ("frequency", "gap_re", "gap_im"),
}

HANDLERS = {
    "passband": passband, "corner": corner, "response": response, "thd": thd,
    "ripple": ripple, "offset": offset, "settle": settle, "slewtest": slewtest,
    "testbus": testbus, "buspad": bus_from_pad, "stability": stability,
}

CORNER_HANDLERS = {"startup": startup}


def measure(bench, path, corner=None):
    """Figures of one bench from the waveform file at path, at the named corner."""
    if bench not in HANDLERS and bench not in CORNER_HANDLERS:
        raise MeasureError(f"no measurement for bench {bench!r}")
    table = read_table(path, need=COLUMNS[bench])
    if bench in CORNER_HANDLERS:
        return CORNER_HANDLERS[bench](table, corner)
    return HANDLERS[bench](table)
