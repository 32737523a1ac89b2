#!/usr/bin/env python3
"""Fits of the column model's parameters from block simulations, and the model's parameter file."""

import math
import re

import numpy as np

BOLTZMANN_EV = 8.617333262e-5
KELVIN = 273.15
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{what}: not a list of numbers")
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise FitError(f"{what}: not a list of finite numbers")
    return array


def thermal_voltage(temp_c):
    return BOLTZMANN_EV * (temp_c + KELVIN)


def saturation_current(is0, xti, eg, temp_c, t0_c=27.0):
    kelvin, kelvin0 = temp_c + KELVIN, t0_c + KELVIN
    return is0 * (kelvin / kelvin0) ** xti * math.exp(eg / BOLTZMANN_EV * (1 / kelvin0 - 1 / kelvin))


def open_circuit(current, n, is0, xti, eg, temp_c, t0_c=27.0):
    return n * thermal_voltage(temp_c) * math.log1p(current / saturation_current(is0, xti, eg, temp_c, t0_c))


def fit_diode(currents, temps_c, volts, t0_c=27.0):
    """n, I_s0, XTI and E_g of V = n (kT/q) ln(1 + I / I_s(T)) over points at one or more temperatures.

    ln(I + I_s) = V / (n kT/q) + ln I_s0 + XTI ln(T/T0) + (E_g/k)(1/T0 - 1/T) is linear in the
    unknowns once I_s is known on the left, so a few passes settle it. With one temperature
    only n and I_s0 are fitted, and XTI and E_g come back as None.
    """
    currents = _finite(currents, "currents")
    temps = _finite(temps_c, "temperatures")
    volts = _finite(volts, "voltages")
    if not len(currents) == len(temps) == len(volts) or len(currents) < 3:
        raise FitError("a diode fit needs three or more points with a current, a temperature and a voltage each")
    if np.any(currents <= 0):
        raise FitError("every photocurrent must be positive")
    kelvin, kelvin0 = temps + KELVIN, t0_c + KELVIN
    several = len(set(np.round(temps, 6))) >= 3
    columns = [volts / (BOLTZMANN_EV * kelvin), np.ones_like(volts)]
    if several:
        columns += [np.log(kelvin / kelvin0), (1 / kelvin0 - 1 / kelvin) / BOLTZMANN_EV]
    matrix = np.column_stack(columns)
    leak = np.zeros_like(currents)
    for _ in range(50):
        solution, _, rank, _ = np.linalg.lstsq(matrix, np.log(currents + leak), rcond=None)
        if rank < matrix.shape[1]:
            raise FitError("the diode points do not fix every parameter")
        if solution[0] <= 0:
            raise FitError("the open-circuit voltage does not rise with the photocurrent")
        previous, leak = leak, np.exp(matrix[:, 1:] @ solution[1:])
        if np.all(np.abs(leak - previous) <= 1e-9 * currents):
            break
    n, is0 = 1 / solution[0], math.exp(solution[1])
    xti, eg = (solution[2], solution[3]) if several else (None, None)
    return n, is0, xti, eg


def fit_polynomial(inputs, outputs, degree):
    """Coefficients of a polynomial, lowest order first, and the largest residual."""
    inputs = _finite(inputs, "inputs")
    outputs = _finite(outputs, "outputs")
    if len(inputs) != len(outputs) or len(inputs) <= degree + 1:
        raise FitError(f"a degree-{degree} fit needs more than {degree + 1} points, got {len(inputs)}")
    if np.ptp(inputs) == 0:
        raise FitError("every input is equal")
    coefficients = np.polynomial.polynomial.polyfit(inputs, outputs, degree)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(inputs, coefficients) - outputs))
    return [float(value) for value in coefficients], float(residual)


def fit_follower(pd, col, pd_max):
    """col = offset + gain pd + curve pd^2 over 0 to pd_max: the follower and select pair with their load."""
    pd = _finite(pd, "pd")
    col = _finite(col, "col")
    if len(pd) != len(col):
        raise FitError("pd and col differ in length")
    inside = (pd >= 0) & (pd <= pd_max)
    (offset, gain, curve), residual = fit_polynomial(pd[inside], col[inside], 2)
    return offset, gain, curve, residual


def fit_readout(signals, outs):
    """out = level - gain s - curve s^2, for s the signal above the dark level on col."""
    (level, slope, bend), residual = fit_polynomial(signals, outs, 2)
    return level, -slope, -bend, residual


def reset_resistance(current, volt):
    if not current > 0 or not math.isfinite(volt) or volt <= 0:
        raise FitError(f"a reset drop of {volt!r} V at {current!r} A gives no resistance")
    return volt / current


def pd_capacitance(current, rise_v, rise_s):
    """Capacitance charged by a photocurrent well below the diode's knee, from its rise over a time."""
    if not current > 0 or not rise_s > 0 or not math.isfinite(rise_v) or rise_v <= 0:
        raise FitError(f"a rise of {rise_v!r} V in {rise_s!r} s gives no capacitance")
    return current * rise_s / rise_v


def kick_amplitude(kick_read_v, current, phi1_s, n, temp_c, is_corner, capacitance):
    """Lift of pd at selection that leaves kick_read_v at the end of phi1.

    Above the open-circuit level the diode drains x = V - V_oc as
    exp(-x / n V_T) = 1 + (exp(-x0 / n V_T) - 1) exp(-t / tau), tau = n V_T C / (I + I_s),
    which is x0 exp(-t / tau) for a lift small against n V_T.
    """
    slope = n * thermal_voltage(temp_c)
    tau = slope * capacitance / (current + is_corner)
    inner = 1 + (math.exp(-kick_read_v / slope) - 1) * math.exp(phi1_s / tau)
    if not inner > 0:
        raise FitError(f"a kick of {kick_read_v * 1e3:.3f} mV after {phi1_s:g} s has no start within the diode law")
    return -slope * math.log(inner)


def fit_settling(times, volts, start, end):
    """Slew rate and time constant of an evaluation step between start and end.

    The step runs from the value at start to the last value. The slew rate is the mean slope
    from 10% to 50% of the way, and the time constant comes from the log of the distance to
    the final value while it shrinks from a third of the step to a fiftieth.
    """
    times = _finite(times, "times")
    volts = _finite(volts, "volts")
    if len(times) != len(volts):
        raise FitError("times and volts differ in length")
    inside = (times >= start) & (times <= end)
    times, volts = times[inside], volts[inside]
    if len(times) < 10 or np.any(np.diff(times) <= 0):
        raise FitError("too few rising sample times in the evaluation window")
    final = volts[-1]
    step = final - volts[0]
    if abs(step) < 1e-3:
        raise FitError("the evaluation step is under 1 mV")
    fraction = (volts - volts[0]) / step
    if not np.any(fraction >= 0.5):
        raise FitError("the evaluation step never goes half of the way")
    early = times[np.argmax(fraction >= 0.1)]
    late = times[np.argmax(fraction >= 0.5)]
    if late <= early:
        raise FitError("the evaluation step jumps from 10% to 50% between two samples")
    slew = 0.4 * abs(step) / (late - early)
    distance = np.abs(volts - final)
    tail = (times > late) & (distance < abs(step) / 3) & (distance > abs(step) / 50)
    if np.count_nonzero(tail) < 3:
        raise FitError("the evaluation step has no exponential tail to fit")
    slope = np.polyfit(times[tail], np.log(distance[tail]), 1)[0]
    if slope >= 0:
        raise FitError("the evaluation step does not settle")
    return float(slew), float(-1 / slope)


def largest_error(model, transistor):
    """Largest |model - transistor| over points keyed alike, with its key."""
    if not model or set(model) != set(transistor):
        raise FitError("the model and transistor points differ in their keys")
    for key in model:
        if not (math.isfinite(model[key]) and math.isfinite(transistor[key])):
            raise FitError(f"point {key} is not a finite number")
    worst = max(sorted(model), key=lambda key: abs(model[key] - transistor[key]))
    return abs(model[worst] - transistor[worst]), worst


def write_params(path, params, title):
    lines = [f"# {title}"]
    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 2 or not re.fullmatch(NUMBER, words[1]):
                raise FitError(f"{path}:{number}: not a name and a number: {line.strip()!r}")
            if words[0] in params:
                raise FitError(f"{path}:{number}: {words[0]} given twice")
            params[words[0]] = float(words[1])
    return params
