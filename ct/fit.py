import math

import numpy as np


class FitError(ValueError):
    pass


def _finite(name, *arrays):
    converted = []
    for array in arrays:
        try:
            array = np.asarray(array, dtype=complex if np.iscomplexobj(array) else float)
        except (TypeError, ValueError) as error:
            raise FitError(f"{name}: data is not numeric: {error}") from None
        if array.ndim != 1:
            raise FitError(f"{name}: data must be one-dimensional")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: data holds values that are not finite")
        converted.append(array)
    if len({len(array) for array in converted}) != 1:
        raise FitError(f"{name}: data of unequal length")
    return converted


def _frequencies(name, freq, count):
    if len(freq) < count:
        raise FitError(f"{name}: {len(freq)} points, at least {count} needed")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError(f"{name}: frequencies must be positive and increasing")


def levenberg(residual, start, iterations=300):
    """Least squares over positive parameters, stepped in their logarithms.

    Returns the parameters and the rms of the residual vector.
    """
    x = np.log(np.asarray(start, dtype=float))

    def evaluate(point):
        values = np.asarray(residual(np.exp(point)), dtype=float)
        if not np.all(np.isfinite(values)):
            raise FitError("the residual is not finite")
        return values

    current = evaluate(x)
    cost = float(current @ current)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(current), len(x)))
        for k in range(len(x)):
            shifted = x.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (evaluate(shifted) - current) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while True:
            scaled = normal + damping * np.diag(np.diag(normal) + 1e-12)
            step = np.linalg.solve(scaled, -gradient)
            # a step that leaves the residual's finite range is rejected like one that costs more
            with np.errstate(over="ignore", invalid="ignore"):
                trial = np.asarray(residual(np.exp(x + step)), dtype=float)
            trial_cost = float(trial @ trial) if np.all(np.isfinite(trial)) else math.inf
            if trial_cost < cost:
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return np.exp(x), math.sqrt(cost / len(current))
        gain = cost - trial_cost
        x, current, cost = x + step, trial, trial_cost
        if gain <= 1e-12 * cost:
            break
    return np.exp(x), math.sqrt(cost / len(current))


def second_order(freq, gain, f0, q):
    s = 1j * np.asarray(freq) / f0
    return gain / (1 + s / q + s * s)


def fit_second_order(freq, response, gain):
    """Natural frequency and Q of gain / (1 + s/(w0 q) + (s/w0)^2) fitted to a response.

    The linear fit of gain/response gives the start, and the complex error relative to the gain
    is then minimised.
    """
    freq, = _finite("second order", freq)
    response, = _finite("second order", response)
    if len(response) != len(freq):
        raise FitError("second order: data of unequal length")
    _frequencies("second order", freq, 4)
    if gain == 0 or not np.isfinite(gain):
        raise FitError("second order: the gain must be finite and not zero")
    if np.any(response == 0):
        raise FitError("second order: the response is zero somewhere")

    omega = 2 * np.pi * freq
    inverse = gain / response
    b = float(np.sum(omega ** 2 * (1 - inverse.real)) / np.sum(omega ** 4))
    a = float(np.sum(omega * inverse.imag) / np.sum(omega ** 2))
    if b <= 0 or a <= 0:
        raise FitError("second order: the response does not fall like a stable second-order low pass")
    start = [1 / (2 * np.pi * math.sqrt(b)), math.sqrt(b) / a]

    def error(parameters):
        difference = (second_order(freq, gain, *parameters) - response) / abs(gain)
        return np.concatenate([difference.real, difference.imag])

    (f0, q), rms = levenberg(error, start)
    return float(f0), float(q), rms


def input_admittance(freq, r, inductance, conductance, capacitance):
    s = 2j * np.pi * np.asarray(freq)
    return s * capacitance + conductance + 1 / (r + s * inductance)


def fit_input(freq, impedance):
    """Zin of a regulated common gate: the loop's r + s l, the device's own conductance and the node
    capacitance, all in parallel.
    """
    freq, impedance = _finite("input", freq, impedance)
    _frequencies("input", freq, 5)
    if np.any(impedance == 0):
        raise FitError("input: the impedance is zero somewhere")
    r0 = float(impedance[0].real)
    middle = len(freq) // 3
    inductance = float(impedance[middle].imag / (2 * np.pi * freq[middle]))
    if r0 <= 0 or inductance <= 0:
        raise FitError("input: the impedance is not resistive and inductive at low frequency")

    def error(parameters):
        relative = 1 / input_admittance(freq, *parameters) / impedance - 1
        return np.concatenate([relative.real, relative.imag])

    peak = float(np.max(np.abs(impedance)))
    start = [r0, inductance, 0.5 / peak, 1 / (2 * np.pi * freq[-1] * peak)]
    (r, inductance, conductance, capacitance), rms = levenberg(error, start)
    return float(r), float(inductance), float(conductance), float(capacitance), rms


def fit_square_law(current, voltage):
    """beta and v_t of current = beta (voltage - v_t)^2, from the line through sqrt(current)."""
    current, voltage = _finite("square law", current, voltage)
    if len(current) < 3:
        raise FitError("square law: at least three points are needed")
    if np.any(current <= 0):
        raise FitError("square law: every current must be positive")
    slope, intercept = np.polyfit(voltage, np.sqrt(current), 1)
    if slope <= 0:
        raise FitError("square law: the current does not rise with the voltage")
    return float(slope ** 2), float(-intercept / slope)


def square_law(voltage, beta, threshold, smooth):
    overdrive = np.asarray(voltage) - threshold
    return beta * (0.5 * (overdrive + np.sqrt(overdrive ** 2 + smooth ** 2))) ** 2


def square_law_gm(voltage, beta, threshold, smooth):
    overdrive = voltage - threshold
    root = math.sqrt(overdrive ** 2 + smooth ** 2)
    return beta * 0.5 * (overdrive + root) * (1 + overdrive / root)


def square_law_voltage(current, beta, threshold, smooth):
    """The voltage at which square_law gives the current, by bisection."""
    if current <= 0 or beta <= 0:
        raise FitError("square law: current and beta must be positive")
    low, high = threshold - 1.0, threshold + 1.0 + math.sqrt(current / beta)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if square_law(middle, beta, threshold, smooth) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_line(x, y):
    """Slope and intercept of the least-squares line, with the largest deviation from it."""
    x, y = _finite("line", x, y)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError("line: at least two distinct abscissas are needed")
    slope, intercept = np.polyfit(x, y, 1)
    deviation = float(np.max(np.abs(y - (slope * x + intercept))))
    return float(slope), float(intercept), deviation


DLED_STATES = ("off", "code0", "code1", "code2", "code3")
DLED_NAMES = ("c_gate", "r_direct", "c_direct", "r_gate", "c_tap0", "c_tap1", "c_tap2", "c_tap3",
              "tau_off", "tau_mirror", "tau_out", "k_direct")
DLED_START = (1e-12, 500.0, 0.5e-12, 500.0, 0.3e-12, 1e-12, 2e-12, 3e-12, 2e-6, 0.2e-9, 0.1e-9, 0.5)


def dled_response(freq, state, parameters, g_d, residual):
    """Current into sum and gate voltage, each per ampere into iin, of the model's DLED network.

    `residual` is k_delayed - k_direct, the low-frequency gain of an enabled state. The disabled
    path is a lag of tau_off that does not load the gate.
    """
    p = dict(zip(DLED_NAMES, parameters))
    s = 2j * np.pi * np.asarray(freq)
    k_delayed = p["k_direct"] + residual
    direct = 1 / (1 + s * p["r_direct"] * p["c_direct"])
    admittance = g_d + s * p["c_gate"] + s * p["c_direct"] * direct
    if state == "off":
        delayed = 1 / (1 + s * p["tau_off"])
    elif state in DLED_STATES:
        c_delay = p[f"c_tap{state[-1]}"]
        delayed = 1 / (1 + s * p["r_gate"] * c_delay)
        admittance = admittance + s * c_delay * delayed
    else:
        raise FitError(f"dled: unknown state {state!r}")
    gate = 1 / admittance
    mirror = 1 / (1 + s * p["tau_mirror"]) ** 2
    current = (k_delayed * g_d * gate * delayed * mirror - p["k_direct"] * g_d * gate * direct)
    return current / (1 + s * p["tau_out"]), gate


def fit_dled(freq, currents, gates, g_d, residual):
    """Parameters of the DLED network fitted jointly to every state's transfer and gate impedance.

    The gate impedance counts with a third of the weight, relative to its own size.
    """
    freq, = _finite("dled", freq)
    _frequencies("dled", freq, 8)
    if sorted(currents) != sorted(DLED_STATES) or sorted(gates) != sorted(DLED_STATES):
        raise FitError(f"dled: the states must be exactly {', '.join(DLED_STATES)}")
    data = {}
    for state in DLED_STATES:
        current, gate = _finite(f"dled {state}", currents[state], gates[state])
        if len(current) != len(freq):
            raise FitError(f"dled {state}: data of unequal length")
        if np.any(gate == 0):
            raise FitError(f"dled {state}: the gate impedance is zero somewhere")
        data[state] = (current, gate)
    if not g_d > 0:
        raise FitError("dled: the diode's transconductance must be positive")

    def error(parameters):
        parts = []
        for state, (current, gate) in data.items():
            model_current, model_gate = dled_response(freq, state, parameters, g_d, residual)
            parts += [(model_current - current).real, (model_current - current).imag]
            relative = (model_gate - gate) / np.abs(gate) / 3
            parts += [relative.real, relative.imag]
        return np.concatenate(parts)

    parameters, rms = levenberg(error, DLED_START)
    return dict(zip(DLED_NAMES, (float(value) for value in parameters))), rms


def release_at_rest(slopes, levels):
    """Release level of a ramp extrapolated to zero slope from two ramps of unequal slope."""
    (s1, s2), (r1, r2) = _finite("release", slopes, levels)
    if s1 == s2:
        raise FitError("release: the two slopes must differ")
    return float(r1 - s1 * (r2 - r1) / (s2 - s1))


def _half_time(overdrive, width, start):
    target = 0.5 * (1 + math.tanh(overdrive / width))
    if target <= 0.5:
        return math.inf
    return math.log((target - start) / (target - 0.5))


def disc_constants(overdrives, delays, start_overdrive):
    """tau and tanh width of the model's discriminator from delays at two overdrives.

    The state follows tau ds/dt = T(x) - s with T(x) = (1 + tanh(x / width)) / 2 and starts at
    T(start_overdrive), so its delay to s = 1/2 is tau ln((T - s0) / (T - 1/2)).
    """
    (small, large), (slow, fast) = _finite("disc delay", overdrives, delays)
    if not (0 < small < large):
        raise FitError("disc delay: the overdrives must be positive and the first the smaller")
    if not (slow > 0 and fast > 0):
        raise FitError("disc delay: the delays must be positive")
    if not start_overdrive < 0:
        raise FitError("disc delay: the start must lie below the trip point")
    ratio = slow / fast
    if ratio <= 1:
        raise FitError(f"disc delay: the delay does not fall with overdrive ({slow:.3g} s at "
                       f"{small:.3g} V, {fast:.3g} s at {large:.3g} V)")

    def ratio_at(width):
        start = 0.5 * (1 + math.tanh(start_overdrive / width))
        return _half_time(small, width, start) / _half_time(large, width, start)

    # the ratio rises with the width only while the start stays clear of the transition
    low, high = math.log(1e-6), math.log(-start_overdrive / 2.5)
    if not ratio_at(math.exp(low)) < ratio < ratio_at(math.exp(high)):
        raise FitError(f"disc delay: a delay ratio of {ratio:.4g} is out of the model's reach")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ratio_at(math.exp(middle)) < ratio:
            low = middle
        else:
            high = middle
    width = math.exp(0.5 * (low + high))
    start = 0.5 * (1 + math.tanh(start_overdrive / width))
    return fast / _half_time(large, width, start), width


def _softplus(u):
    return np.maximum(u, 0) + np.log1p(np.exp(-np.abs(u)))


def knee_current(voltage, i_knee, v_knee, v_slope, power):
    """Shunt current at `voltage` (iout over in) of a knee that sits v_knee under in."""
    return i_knee * _softplus((np.asarray(voltage) + v_knee) / v_slope) ** power


def knee_slope(voltage, i_knee, v_knee, v_slope, power):
    u = (voltage + v_knee) / v_slope
    return float(i_knee * power * _softplus(u) ** (power - 1) * 0.5 * (1 + math.tanh(u / 2)) / v_slope)


def fit_knee(voltage, current):
    """i_knee, v_knee, v_slope and power of the shunt's soft knee, relative error, with its rms.

    The start is the square law (power 2), with v_slope from the exponential at the low end and the
    knee from the line through the square root of the current at the high end.
    """
    voltage, current = _finite("knee", voltage, current)
    if len(voltage) < 10:
        raise FitError(f"knee: {len(voltage)} points, at least 10 needed")
    if np.any(np.diff(voltage) <= 0):
        raise FitError("knee: the voltages must increase")
    if np.any(current <= 0):
        raise FitError("knee: every current must be positive")
    if np.any(np.diff(current) <= 0):
        raise FitError("knee: the current does not rise with the voltage")

    rise = np.polyfit(voltage[:5], np.log(current[:5]), 1)[0]
    slope, intercept = np.polyfit(voltage[-5:], np.sqrt(current[-5:]), 1)
    v_slope = 2 / rise
    v_knee = intercept / slope
    if v_knee <= 0:
        raise FitError(f"knee: the knee lies {-v_knee:.3g} V above in, not under it")
    start = [(slope * v_slope) ** 2, v_knee, v_slope, 2.0]
    parameters, rms = levenberg(lambda p: knee_current(voltage, *p) / current - 1, start)
    return (*(float(value) for value in parameters), rms)


def mean_admittance(freq, rate, conductance, capacitance):
    s = 2j * np.pi * np.asarray(freq)
    return rate / s + conductance + s * capacitance


def fit_mean_admittance(freq, admittance):
    """rate, conductance and capacitance of rate / s + g + s c, the mean loop's admittance at iout.

    The rate is the sink's current per second per volt on iout, the loop's integrator seen from
    outside. The error is relative to the admittance.
    """
    freq, admittance = _finite("mean admittance", freq, admittance)
    _frequencies("mean admittance", freq, 5)
    omega = 2 * np.pi * freq
    rate = float(-admittance[0].imag * omega[0])
    capacitance = float(admittance[-1].imag / omega[-1])
    conductance = float(np.median(admittance.real))
    if not (rate > 0 and capacitance > 0 and conductance > 0):
        raise FitError("mean admittance: the data is not inductive at the low end, capacitive at the "
                       "high end and lossy between")

    def error(parameters):
        relative = mean_admittance(freq, *parameters) / admittance - 1
        return np.concatenate([relative.real, relative.imag])

    (rate, conductance, capacitance), rms = levenberg(error, [rate, conductance, capacitance])
    return float(rate), float(conductance), float(capacitance), rms
