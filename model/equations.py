"""Auctra filter equations."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def ideal_response(freq, caps, clock):
    """H(z) = a_in b z / ((1 + d) z^2 - (2 + d - a_fb b) z + 1), with z = exp(j 2 pi f / fclk).

    a_in = C_in/C_A, a_fb = C_fb/C_A, b = C_c/C_B and d = C_d/C_B, from the unit counts.
    """
    a_in = caps["c_in"] / caps["c_a"]
    a_fb = caps["c_fb"] / caps["c_a"]
    b = caps["c_c"] / caps["c_b"]
    d = caps["c_d"] / caps["c_b"]
    z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) / clock)
    return a_in * b * z / ((1 + d) * z**2 - (2 + d - a_fb * b) * z + 1)


def feedback_factors(caps):
    """Feedback factor of each integrator in its integrating phase.

    beta1 = C_A / (C_A + C_in + C_fb + C_p1) in P1, and
    beta2 = (C_B + C_d) / (C_B + C_d + C_c + C_p2) in P2, since C_d is a second feedback path.
    """
    beta1 = caps["c_a"] / (caps["c_a"] + caps["c_in"] + caps["c_fb"] + caps["c_p1"])
    feedback2 = caps["c_b"] + caps["c_d"]
    beta2 = feedback2 / (feedback2 + caps["c_c"] + caps["c_p2"])
    return beta1, beta2


def effective_loads(caps):
    """Load on each OTA output in its integrating phase.

    C_eff = C_out + C_F (1 - beta), the output load plus the feedback capacitor in series with
    the rest of the summing node. OTA1 drives C_L1 and C_c in P1, OTA2 the ADC in P2.
    """
    beta1, beta2 = feedback_factors(caps)
    load1 = caps["c_l1"] + caps["c_c"] + caps["c_w1"] + caps["c_a"] * (1 - beta1)
    load2 = caps["c_adc"] + caps["c_w2"] + (caps["c_b"] + caps["c_d"]) * (1 - beta2)
    return load1, load2


def linear_settling_error(time, beta, gm, load):
    """Error left after linear settling, eps = exp(-t beta Gm / C_eff)."""
    return math.exp(-time * beta * gm / load)


def finite_gain_update(caps, gain):
    """Charge conservation of both integrators with an OTA of DC gain A.

    Each summing node sits at -V/A. For integrator 1 in P1:
      V1 [C_A (1 + 1/A) + (C_in + C_fb + C_p1)/A] = V1o [C_A (1 + 1/A) + C_p1/A] + C_in u - C_fb V2
    and for integrator 2 in P2:
      V2 [(C_B + C_d)(1 + 1/A) + (C_c + C_p2)/A] = V2o [C_B (1 + 1/A) + C_p2/A] + C_c V1
    Returns (p1, g_in, g_fb, p2, g_c) of V1 = p1 V1o + g_in u - g_fb V2o and V2 = p2 V2o + g_c V1.
    """
    inverse = 1 / gain
    denominator1 = caps["c_a"] * (1 + inverse) + (caps["c_in"] + caps["c_fb"] + caps["c_p1"]) * inverse
    denominator2 = (caps["c_b"] + caps["c_d"]) * (1 + inverse) + (caps["c_c"] + caps["c_p2"]) * inverse
    p1 = (caps["c_a"] * (1 + inverse) + caps["c_p1"] * inverse) / denominator1
    p2 = (caps["c_b"] * (1 + inverse) + caps["c_p2"] * inverse) / denominator2
    return p1, caps["c_in"] / denominator1, caps["c_fb"] / denominator1, p2, caps["c_c"] / denominator2


def period_system(caps, gain, errors):
    """One clock period of both integrators as a linear system on their held charges.

    With each summing node at AG + e (e, an error at the OTA's input: noise or supply), the
    charge that each feedback capacitor holds gives c1 = V1 - e1 and c2 = V2 - e2, and
      c1 = p1 c1o + g_in u - g_fb (c2o + e2 in P1) + (C_in + C_fb + C_p1)/C_A e1(P1) - C_p1/C_A e1(P2 before)
      c2 = p2 c2o + g_c (c1 + e1(P1)) + (C_c + C_p2)/(C_B + C_d) e2(P2) - C_p2/(C_B + C_d) e2(P1)
      VOUT = c2 + e2(P2)
    p1, g_in, g_fb, p2 and g_c carry the finite gain, and every step of a phase is cut by
    (1 - eps) for its linear settling error eps. Returns the matrix M of x = (c1, c2), the input
    vector B and direct term D of each source, and each source's time before the end of P2 in
    clock periods.
    """
    p1, g_in, g_fb, p2, g_c = finite_gain_update(caps, gain)
    eps1, eps2 = errors
    feedback2 = caps["c_b"] + caps["c_d"]

    # Integrate in P1
    row1 = np.array([eps1 + (1 - eps1) * p1, -(1 - eps1) * g_fb])
    first = {
        "u": (1 - eps1) * g_in,
        "e1_p1": (1 - eps1) * (caps["c_in"] + caps["c_fb"] + caps["c_p1"]) / caps["c_a"],
        "e1_p2": -(1 - eps1) * caps["c_p1"] / caps["c_a"],
        "e2_p1": -(1 - eps1) * g_fb,
        "q1": (1 - eps1) / caps["c_a"],
    }

    # Integrate in P2 on the new V1
    share = (1 - eps2) * g_c
    row2 = share * row1 + np.array([0.0, eps2 + (1 - eps2) * p2])
    second = {name: share * value for name, value in first.items()}
    second["e1_p1"] += share
    second["e2_p2"] = (1 - eps2) * (caps["c_c"] + caps["c_p2"]) / feedback2
    second["e2_p1"] += -(1 - eps2) * caps["c_p2"] / feedback2
    second["q2"] = (1 - eps2) / feedback2

    inputs = {name: np.array([first.get(name, 0.0), second.get(name, 0.0)]) for name in second}
    direct = {name: (1.0 if name == "e2_p2" else 0.0) for name in inputs}
    lead = {"u": 1.0, "e1_p1": 0.5, "e1_p2": 1.0, "e2_p1": 0.5, "e2_p2": 0.0, "q1": 0.5, "q2": 0.0}
    return np.vstack([row1, row2]), inputs, direct, lead


def source_response(freq, clock, system, name, timed=True):
    """VOUT at the end of P2 against one source, as a phasor at each frequency.

    With timed, the source is a continuous signal sampled at its own time in the period, so
    it carries exp(-j w t_lead); without, it is a white sequence of its own.
    """
    matrix, inputs, direct, lead = system
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    result = np.empty(freq.size, dtype=complex)
    for index, value in enumerate(freq):
        z_inverse = np.exp(-2j * np.pi * value / clock)
        state = np.linalg.solve(np.eye(2) - matrix * z_inverse, inputs[name])
        delay = np.exp(-2j * np.pi * value / clock * lead[name]) if timed else 1.0
        result[index] = (state[1] + direct[name]) * delay
    return result


def response(freq, caps, clock, gain, errors):
    """Linear response with finite gain and linear settling, V2 against VIN."""
    return source_response(freq, clock, period_system(caps, gain, errors), "u")


def settle_phase(start, target, beta, load, drive, duration, steps=400):
    """Settle one phase through the OTA's large-signal drive.

    C_eff dV/dt = I_out(beta (V_target - V)), where I_out(e) is the output current that the OTA
    delivers at a differential input e (from the OTA's DC drive sweep). Near e = 0 this is
    Gm beta (V_target - V), linear settling. Far from it the OTA slews at its output current.
    Each step decays the error by exp(-dt I_out / (C_eff error)), which is exact for linear
    settling and stays stable however fast the loop is.
    """
    inputs, currents = drive
    step = duration / steps
    error = target - start
    for _ in range(steps):
        if abs(error) < 1e-15:
            break
        rate = np.interp(beta * error, inputs, currents) / (load * error)
        error *= math.exp(-max(rate, 0.0) * step)
    return target - error


def simulate(vin, caps, gain, timing, ota):
    """V2 at the end of every P2 for input samples vin, with slewing.

    Each phase settles from the held value towards the finite-gain target through
    settle_phase, so slewing, linear settling and finite gain all act.
    """
    p1, g_in, g_fb, p2, g_c = finite_gain_update(caps, gain)
    beta1, beta2 = feedback_factors(caps)
    load1, load2 = effective_loads(caps)
    v1 = v2 = 0.0
    output = np.empty(len(vin))
    previous = 0.0
    for index, sample in enumerate(vin):
        target1 = p1 * v1 + g_in * previous - g_fb * v2
        v1 = settle_phase(v1, target1, beta1, load1, ota["drive"], timing["phase1"])
        target2 = p2 * v2 + g_c * v1
        v2 = settle_phase(v2, target2, beta2, load2, ota["drive"], timing["phase2"])
        output[index] = v2
        previous = sample
    return output


def sine_gain_db(freq, amplitude, caps, gain, timing, ota, clock, settle_time=5e-6, periods=1):
    """Gain at freq from a sine fit of simulate() over whole periods after settle_time."""
    count = int(round((settle_time + periods / freq) * clock)) + 1
    times = np.arange(count) / clock
    output = simulate(amplitude * np.sin(2 * np.pi * freq * times), caps, gain, timing, ota)
    window = times >= settle_time
    basis = np.column_stack([np.ones(np.count_nonzero(window)),
                             np.cos(2 * np.pi * freq * times[window]),
                             np.sin(2 * np.pi * freq * times[window])])
    coeff, *_ = np.linalg.lstsq(basis, output[window], rcond=None)
    return 20 * math.log10(math.hypot(coeff[1], coeff[2]) / amplitude)


def mismatch_sigma_db(freq, caps, clock, gain, errors, unit_sigma, counts):
    """Spread of |H| at freq from capacitor mismatch.

    Each capacitor of N units varies by sigma_unit / sqrt(N), with sigma_unit = A_C / sqrt(W L)
    from the kit's MIM matching. sigma_G^2 = sum over capacitors of (dG/d ln C)^2 sigma_C^2.
    """
    nominal = 20 * np.log10(abs(response(freq, caps, clock, gain, errors)[0]))
    total = 0.0
    for name, units in counts.items():
        shifted = dict(caps)
        shifted[name] = caps[name] * (1 + 1e-3)
        moved = 20 * np.log10(abs(response(freq, shifted, clock, gain, errors)[0]))
        sensitivity = (moved - nominal) / 1e-3
        total += (sensitivity * unit_sigma / math.sqrt(units)) ** 2
    return math.sqrt(total)


def supply_response(freq, caps, clock, gain, errors, ota_supply, injection):
    """VOUT ripple per volt of VDD ripple, from both OTAs and the switch charge.

    ota_supply(f) is the OTA's input-referred supply gain from its block simulation, so each
    summing node moves by e = G_dd(f) v_dd, and injection = (q1, q2) is the charge per volt of
    VDD that the early switches leave in each integrator per period, a number or an array over
    freq. Both OTAs see the same VDD, so every term adds as a phasor.
    """
    system = period_system(caps, gain, errors)
    total = np.zeros(len(freq), dtype=complex)
    for name in ("e1_p1", "e1_p2", "e2_p1", "e2_p2"):
        total += source_response(freq, clock, system, name) * ota_supply
    total += source_response(freq, clock, system, "q1") * injection[0]
    total += source_response(freq, clock, system, "q2") * injection[1]
    return total


def switch_charge(cox, summing, ground):
    """Charge per volt of the gate level that one branch's early NMOS leave in its integrator.

    A switch's channel holds Cox W L (V_gate - V - Vth). The summing-node switch draws its channel
    from the integrator when it closes and gives half back when it opens, a net +Cox W L/2, and
    the AG switch leaves -Cox W L/2 on the top plate, which the integrator takes next phase.
    q = Cox (W_s L_s - W_g L_g) / 2 per volt. The PMOS half of a summing switch turns on with its
    gate at VSS, so its channel does not depend on the gate level and adds no term.
    """
    return 0.5 * cox * (summing[0] * summing[1] - ground[0] * ground[1])


def gate_injection(charge, gate_gain):
    """Charge per volt of VDD, q G_sw(f), where G_sw is the gate level's supply gain."""
    return charge * np.asarray(gate_gain)


def ktc_variance(caps, temperature):
    """kT/C noise charge per period into each integrator, in C^2.

    Every branch samples twice a period, once on each plate's switches, so it leaves a charge
    of variance 2 k T C. Integrator 1 collects C_in and C_fb, integrator 2 C_c and C_d.
    """
    kt = BOLTZMANN * (temperature + 273.15)
    return 2 * kt * (caps["c_in"] + caps["c_fb"]), 2 * kt * (caps["c_c"] + caps["c_d"])


def ota_sampled_variance(output_variance, beta):
    """Input-referred OTA noise as each phase samples it, sigma_e^2 = beta^2 integral S_out df.

    S_out is the OTA's output noise in its integrating network from .noise, which the closed
    loop limits in bandwidth. Sampling folds all of it into the band as white noise.
    """
    return output_variance * beta**2


def output_noise(caps, clock, gain, errors, charges, ota_variances, points=4000):
    """Output noise from white sampled sources, summed in power.

    A sampled white source of variance s^2 gives a one-sided density 2 s^2 |H(f)|^2 / fclk at
    VOUT and a variance s^2 mean |H(f)|^2 over 0 to fclk/2 (Parseval). The kT/C charges enter
    the integrators, and each OTA's noise is sampled at the end of both phases, independently.
    Returns (total rms, frequencies, density in V/sqrt(Hz)).
    """
    system = period_system(caps, gain, errors)
    freq = (np.arange(points) + 0.5) * clock / (2 * points)
    sources = {"q1": charges[0], "q2": charges[1],
               "e1_p1": ota_variances[0], "e1_p2": ota_variances[0],
               "e2_p1": ota_variances[1], "e2_p2": ota_variances[1]}
    power = np.zeros(points)
    for name, variance in sources.items():
        if variance:
            power += variance * np.abs(source_response(freq, clock, system, name, timed=False)) ** 2
    return math.sqrt(float(np.mean(power))), freq, np.sqrt(2 * power / clock)
