import math

import numpy as np
import pytest

from ct import fit
from ct.fit import FitError

FREQ = np.logspace(6, 9.2, 60)


def test_levenberg_recovers_an_exponential():
    t = np.linspace(0, 5e-9, 50)
    y = 3e-3 * np.exp(-t / 1.2e-9)
    (amplitude, tau), rms = fit.levenberg(lambda p: p[0] * np.exp(-t / p[1]) - y, [1e-3, 3e-9])
    assert amplitude == pytest.approx(3e-3, rel=1e-6)
    assert tau == pytest.approx(1.2e-9, rel=1e-6)
    assert rms < 1e-9


def test_levenberg_fails_on_a_residual_that_is_not_finite():
    with pytest.raises(FitError):
        fit.levenberg(lambda p: np.array([np.nan, 1.0]), [1.0])


def test_levenberg_steps_back_from_a_non_finite_trial():
    # the model overflows for a > 30; the first full step from a = 1 lands near a = 8000
    t = np.linspace(0, 1, 20)
    y = 10.0 * t

    def residual(p):
        with np.errstate(over="ignore"):
            scale = np.where(p[0] > 30, np.exp(1e6 * p[0]), 1.0)
        return p[0] * t * scale - y

    (a,), rms = fit.levenberg(residual, [1.0])
    assert a == pytest.approx(10.0, rel=1e-6)
    assert rms < 1e-9


# second order

@pytest.mark.parametrize("gain, f0, q", [(1.0, 1.8e9, 0.78), (-2570.0, 5.7e8, 0.58), (0.5, 3e8, 1.6)])
def test_second_order_recovers_its_parameters(gain, f0, q):
    found_f0, found_q, rms = fit.fit_second_order(FREQ, fit.second_order(FREQ, gain, f0, q), gain)
    assert found_f0 == pytest.approx(f0, rel=1e-6)
    assert found_q == pytest.approx(q, rel=1e-6)
    assert rms < 1e-8


def test_second_order_natural_frequency_is_in_hertz():
    response = fit.second_order(np.array([1e8]), 1.0, 1e8, 1.0)
    assert response[0] == pytest.approx(-1j)


def test_second_order_refuses_a_rising_response():
    rising = 1 + 1j * FREQ / 1e8
    with pytest.raises(FitError):
        fit.fit_second_order(FREQ, rising, 1.0)


def test_second_order_refuses_garbled_data():
    response = fit.second_order(FREQ, 1.0, 1e9, 0.7)
    response[3] = np.nan
    with pytest.raises(FitError):
        fit.fit_second_order(FREQ, response, 1.0)
    with pytest.raises(FitError):
        fit.fit_second_order(FREQ[:-1], fit.second_order(FREQ, 1.0, 1e9, 0.7), 1.0)
    with pytest.raises(FitError):
        fit.fit_second_order(FREQ, fit.second_order(FREQ, 1.0, 1e9, 0.7), 0.0)


# input impedance

def test_input_recovers_the_loop_and_node():
    truth = (0.38, 25.6e-9, 6.3e-3, 1.44e-12)
    impedance = 1 / fit.input_admittance(FREQ, *truth)
    *found, rms = fit.fit_input(FREQ, impedance)
    assert found == pytest.approx(truth, rel=1e-4)
    assert rms < 1e-6


def test_input_refuses_a_capacitive_start():
    impedance = 1 / (2j * np.pi * FREQ * 1e-12)
    with pytest.raises(FitError):
        fit.fit_input(FREQ, impedance)


def test_input_refuses_a_zero():
    impedance = 1 / fit.input_admittance(FREQ, 0.38, 25e-9, 6e-3, 1e-12)
    impedance[10] = 0
    with pytest.raises(FitError):
        fit.fit_input(FREQ, impedance)


# square law

def test_square_law_recovers_beta_and_threshold():
    voltage = np.linspace(0.8, 1.0, 9)
    current = 0.013 * (voltage - 0.565) ** 2
    beta, threshold = fit.fit_square_law(current, voltage)
    assert beta == pytest.approx(0.013, rel=1e-9)
    assert threshold == pytest.approx(0.565, rel=1e-9)


def test_square_law_refuses_falling_or_negative_currents():
    voltage = np.linspace(0.8, 1.0, 5)
    with pytest.raises(FitError):
        fit.fit_square_law(0.01 * (1.2 - voltage) ** 2, voltage)
    with pytest.raises(FitError):
        fit.fit_square_law([1e-3, -1e-3, 2e-3], [0.8, 0.9, 1.0])
    with pytest.raises(FitError):
        fit.fit_square_law([1e-3, 2e-3], [0.8, 0.9])


def test_square_law_inverse_and_slope():
    beta, threshold = 0.013, 0.565
    voltage = fit.square_law_voltage(1.42e-3, beta, threshold, 0.01)
    assert fit.square_law(voltage, beta, threshold, 0.01) == pytest.approx(1.42e-3, rel=1e-9)
    step = 1e-6
    slope = (fit.square_law(voltage + step, beta, threshold, 0.01)
             - fit.square_law(voltage - step, beta, threshold, 0.01)) / (2 * step)
    assert fit.square_law_gm(voltage, beta, threshold, 0.01) == pytest.approx(slope, rel=1e-6)
    assert fit.square_law_gm(voltage, beta, threshold, 0.01) == pytest.approx(
        2 * math.sqrt(beta * 1.42e-3), rel=0.01)


def test_square_law_inverse_refuses_no_current():
    with pytest.raises(FitError):
        fit.square_law_voltage(0.0, 0.013, 0.565, 0.01)


# line

def test_line_slope_intercept_and_deviation():
    codes = np.arange(64)
    currents = 1e-6 * codes - 12e-6
    currents[40] += 0.2e-6
    slope, intercept, deviation = fit.fit_line(codes, currents)
    assert slope == pytest.approx(1e-6, rel=1e-3)
    assert intercept == pytest.approx(-12e-6, rel=1e-3)
    assert deviation == pytest.approx(0.2e-6, rel=0.05)


def test_line_refuses_one_abscissa():
    with pytest.raises(FitError):
        fit.fit_line([3, 3, 3], [1, 2, 3])


# dled network

DLED_TRUTH = (0.57e-12, 415.0, 0.80e-12, 410.0, 0.40e-12, 1.19e-12, 2.47e-12, 3.17e-12, 2.4e-6,
              0.18e-9, 0.08e-9, 0.485)


def dled_data(parameters, freq, g_d=8.6e-3, residual=0.0125):
    currents, gates = {}, {}
    for state in fit.DLED_STATES:
        currents[state], gates[state] = fit.dled_response(freq, state, parameters, g_d, residual)
    return currents, gates


def test_dled_recovers_the_network():
    freq = np.logspace(4, 9.08, 80)
    currents, gates = dled_data(DLED_TRUTH, freq)
    found, rms = fit.fit_dled(freq, currents, gates, 8.6e-3, 0.0125)
    assert rms < 1e-6
    for name, value in zip(fit.DLED_NAMES, DLED_TRUTH):
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_dled_transfer_signs():
    # the direct copy sinks from sum, the delayed copy sources into it
    freq = np.array([1e3, 1e7])
    current, gate = fit.dled_response(freq, "off", DLED_TRUTH, 8.6e-3, 0.0125)
    assert current[1].real < -0.4
    assert gate[0].real == pytest.approx(1 / 8.6e-3, rel=1e-3)
    current, _ = fit.dled_response(freq, "code3", DLED_TRUTH, 8.6e-3, 0.0125)
    assert current[0].real == pytest.approx(0.0125, rel=1e-3)


def test_dled_refuses_a_missing_state():
    freq = np.logspace(4, 9, 40)
    currents, gates = dled_data(DLED_TRUTH, freq)
    del currents["code1"]
    with pytest.raises(FitError):
        fit.fit_dled(freq, currents, gates, 8.6e-3, 0.0125)


def test_dled_refuses_garbled_data():
    freq = np.logspace(4, 9, 40)
    currents, gates = dled_data(DLED_TRUTH, freq)
    currents["code2"] = currents["code2"][:-1]
    with pytest.raises(FitError):
        fit.fit_dled(freq, currents, gates, 8.6e-3, 0.0125)
    with pytest.raises(FitError):
        fit.dled_response(freq, "code4", DLED_TRUTH, 8.6e-3, 0.0125)


# discriminator

def test_release_at_rest_in_both_orders():
    # falling ramps release late by slope times 0.8 ns
    levels = [-0.034 - 0.8e-9 * 2e6, -0.034 - 0.8e-9 * 4e6]
    assert fit.release_at_rest((2e6, 4e6), levels) == pytest.approx(-0.034)
    assert fit.release_at_rest((4e6, 2e6), levels[::-1]) == pytest.approx(-0.034)


def test_release_at_rest_refuses_equal_slopes():
    with pytest.raises(FitError):
        fit.release_at_rest((2e6, 2e6), (-0.03, -0.04))


def delays_of(tau, width, overdrives, start):
    result = []
    for overdrive in overdrives:
        target = 0.5 * (1 + math.tanh(overdrive / width))
        first = 0.5 * (1 + math.tanh(start / width))
        result.append(tau * math.log((target - first) / (target - 0.5)))
    return result


@pytest.mark.parametrize("tau, width", [(1.5e-9, 4e-3), (0.4e-9, 1e-3), (3e-9, 8e-3)])
def test_disc_constants_recover_tau_and_width(tau, width):
    delays = delays_of(tau, width, (2e-3, 10e-3), -30e-3)
    found_tau, found_width = fit.disc_constants((2e-3, 10e-3), delays, -30e-3)
    assert found_tau == pytest.approx(tau, rel=1e-6)
    assert found_width == pytest.approx(width, rel=1e-6)


def test_disc_constants_refuse_a_delay_that_does_not_fall():
    with pytest.raises(FitError):
        fit.disc_constants((2e-3, 10e-3), (1e-9, 1.2e-9), -30e-3)
    with pytest.raises(FitError):
        fit.disc_constants((10e-3, 2e-3), (2e-9, 1e-9), -30e-3)
    with pytest.raises(FitError):
        fit.disc_constants((2e-3, 10e-3), (2e-9, 1e-9), 10e-3)


# shunt knee

KNEE = (75e-6, 0.295, 0.094, 2.78)


def test_knee_recovers_its_parameters():
    voltage = np.linspace(-0.47, 0.08, 111)
    found = fit.fit_knee(voltage, fit.knee_current(voltage, *KNEE))
    assert found[:4] == pytest.approx(KNEE, rel=1e-5)
    assert found[4] < 1e-8


def test_knee_recovers_the_square_law():
    voltage = np.linspace(-0.47, 0.08, 111)
    square = (0.196e-3, 0.231, 0.077, 2.0)
    assert fit.fit_knee(voltage, fit.knee_current(voltage, *square))[:4] == pytest.approx(square, rel=1e-5)


def test_knee_slope_is_the_derivative():
    step = 1e-6
    for voltage in (-0.37, -0.2, 0.0):
        slope = (fit.knee_current(voltage + step, *KNEE) - fit.knee_current(voltage - step, *KNEE)) / (2 * step)
        assert fit.knee_slope(voltage, *KNEE) == pytest.approx(slope, rel=1e-6)


def test_knee_is_exponential_below_and_a_power_above():
    # far below the knee the current rises e-fold in v_slope / power, far above as (x / v_slope)^power
    low = fit.knee_current(np.array([-1.5, -1.5 + KNEE[2] / KNEE[3]]), *KNEE)
    assert low[1] / low[0] == pytest.approx(math.e, rel=1e-3)
    high = fit.knee_current(np.array([1.5 - KNEE[1]]), *KNEE)[0]
    assert high == pytest.approx(KNEE[0] * (1.5 / KNEE[2]) ** KNEE[3], rel=1e-6)


def refused(function, *cases):
    for arguments in cases:
        with pytest.raises(FitError):
            function(*arguments)


def test_knee_refuses_garbled_or_short_data():
    voltage = np.linspace(-0.47, 0.08, 111)
    current = fit.knee_current(voltage, *KNEE)
    garbled = current.copy()
    garbled[40] = np.nan
    refused(fit.fit_knee, (voltage, garbled), (voltage[:9], current[:9]), (voltage, current[:-1]),
            (voltage[::-1], current[::-1]), (voltage, -current))


def test_knee_refuses_a_current_that_does_not_rise_or_a_knee_above_in():
    voltage = np.linspace(-0.47, 0.08, 111)
    wide = np.linspace(-0.2, 0.6, 81)
    refused(fit.fit_knee, (voltage, np.full(111, 1e-6)),
            (wide, fit.knee_current(wide, 0.196e-3, -0.2, 0.077, 2.0)))


# mean loop admittance

MEAN = (360.0, 2.1e-4, 0.69e-12)


def test_mean_admittance_recovers_rate_conductance_and_capacitance():
    freq = np.logspace(5, 8.5, 50)
    *found, rms = fit.fit_mean_admittance(freq, fit.mean_admittance(freq, *MEAN))
    assert found == pytest.approx(MEAN, rel=1e-6)
    assert rms < 1e-8


def test_mean_admittance_is_inductive_below_and_capacitive_above():
    low, high = fit.mean_admittance(np.array([1e3, 1e9]), *MEAN)
    assert low.imag == pytest.approx(-360.0 / (2 * np.pi * 1e3))
    assert high.imag == pytest.approx(2 * np.pi * 1e9 * 0.69e-12, rel=1e-3)
    assert low.real == high.real == pytest.approx(2.1e-4)


def test_mean_admittance_refuses_garbled_or_missing_data():
    freq = np.logspace(5, 8.5, 50)
    admittance = fit.mean_admittance(freq, *MEAN)
    garbled = admittance.copy()
    garbled[7] = np.inf
    refused(fit.fit_mean_admittance, (freq, garbled), (freq[:-1], admittance), (freq[:3], admittance[:3]),
            ([], []))


def test_mean_admittance_refuses_a_node_without_the_loop():
    freq = np.logspace(5, 8.5, 50)
    with pytest.raises(FitError):
        fit.fit_mean_admittance(freq, 2.1e-4 + 2j * np.pi * freq * 0.69e-12)
