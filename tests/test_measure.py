import math

import numpy as np
import pytest

from ct.measure import (MeasureError, ac_at, crossing_slope, crossings, half_peak_time, peak_deviation, rise_above,
                        phase_margin, rising_edges, step_min, window_mean, window_std)


def uneven_grid(start, stop, count, seed=7):
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(start, stop, count - 2))
    return np.concatenate([[start], inner, [stop]])


# window mean and standard deviation

def test_sine_mean_and_std_on_uneven_grid():
    t = uneven_grid(0.0, 10.0, 40001)
    y = 0.5 + 2.0 * np.sin(2 * np.pi * t)
    assert window_mean(t, y, 1.0, 9.0) == pytest.approx(0.5, abs=1e-3)
    assert window_std(t, y, 1.0, 9.0) == pytest.approx(2.0 / math.sqrt(2), rel=1e-3)


def test_square_wave_mean_and_std():
    # 25 % duty between 0 and 1 with 1e-6 edges
    edges = []
    for k in range(10):
        edges += [k, k + 1e-6, k + 0.25, k + 0.25 + 1e-6]
    t = np.array(edges + [10.0])
    y = np.array([0.0, 1.0, 1.0, 0.0] * 10 + [0.0])
    assert window_mean(t, y, 0.0, 10.0) == pytest.approx(0.25, abs=1e-5)
    assert window_std(t, y, 0.0, 10.0) == pytest.approx(math.sqrt(0.25 * 0.75), rel=1e-4)


def test_mean_is_time_weighted():
    t = np.array([0.0, 0.1, 10.0])
    y = np.array([0.0, 10.0, 10.0])
    assert window_mean(t, y, 0.0, 10.0) == pytest.approx(9.95)


def test_window_edges_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = 4.0 * t
    assert window_mean(t, y, 0.5, 2.5) == pytest.approx(6.0)
    assert window_mean(t, y, 0.25, 2.0) == pytest.approx(4.5)


def test_constant_has_zero_std():
    t = uneven_grid(0.0, 1.0, 50)
    assert window_std(t, np.full_like(t, 3.0), 0.1, 0.9) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("t0, t1", [(-1.0, 2.0), (1.0, 4.0), (2.0, 1.0), (1.2, 1.8)])
def test_window_outside_or_too_short_fails(t0, t1):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        window_mean(t, t, t0, t1)
    with pytest.raises(MeasureError):
        window_std(t, t, t0, t1)


@pytest.mark.parametrize("t, y", [
    ([0.0, 1.0, 2.0], [1.0, 2.0]),
    ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 3.0]),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], ["1.0", "x", "3.0"]),
])
def test_garbled_waveform_fails(t, y):
    with pytest.raises(MeasureError):
        window_mean(t, y, 0.0, 1.0)


# crossings

def test_triangle_crossings_are_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossings(t, y, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, y, 0.5, "fall") == pytest.approx([1.75, 3.75])


def test_sine_crossings_on_uneven_grid():
    t = uneven_grid(0.0, 3.0, 30001)
    y = np.sin(2 * np.pi * t)
    rise = crossings(t, y, 0.5, "rise")
    fall = crossings(t, y, 0.5, "fall")
    assert rise == pytest.approx(np.arange(3) + 1 / 12, abs=1e-5)
    assert fall == pytest.approx(np.arange(3) + 5 / 12, abs=1e-5)


def test_no_crossing_gives_empty():
    t = np.linspace(0, 1, 11)
    assert crossings(t, t, 2.0, "rise").size == 0


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# rising edges with hysteresis

def test_rising_edges_ignore_a_dip_above_low():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9], dtype=float)
    y = np.array([0, 1.8, 1.8, 1.0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    # the dip to 1.0 stays above low, so only the rises at 0 to 1 and 7 to 8 count
    edges = rising_edges(t, y, 0.6, 1.2)
    assert edges == pytest.approx([1.2 / 1.8, 7 + 1.2 / 1.8])


def test_rising_edges_need_low_first():
    t = np.arange(6, dtype=float)
    y = np.array([1.8, 1.8, 0.0, 1.8, 0.9, 1.8])
    assert rising_edges(t, y, 0.6, 1.2) == pytest.approx([2 + 1.2 / 1.8])


def test_rising_edges_need_high_above_low():
    with pytest.raises(MeasureError):
        rising_edges([0.0, 1.0], [0.0, 1.0], 1.2, 0.6)


# half of own peak

def pulse(baseline, shape):
    t = np.array([0.0, 5.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 30.0])
    return t, baseline + np.array(shape)


def test_half_peak_of_positive_pulse():
    t, y = pulse(0.3, [0, 0, 0, 2.0, 0, -1.0, 0, 0, 0])
    result = half_peak_time(t, y, 0.0, 9.0, 9.0)
    assert result.sign == 1
    assert result.peak == pytest.approx(2.0)
    assert result.baseline == pytest.approx(0.3)
    assert result.time == pytest.approx(11.0)
    assert result.peak_time == pytest.approx(12.0)


def test_half_peak_on_a_curved_rise():
    t = np.array([0.0, 5.0, 10.0, 11.0, 12.0, 13.0, 14.0, 20.0])
    y = np.array([0.0, 0.0, 0.0, 0.2, 1.6, 2.0, 0.0, 0.0])
    result = half_peak_time(t, y, 0.0, 9.0, 9.0)
    assert result.time == pytest.approx(11 + 0.8 / 1.4)
    assert result.peak_time == pytest.approx(13.0)


def test_half_peak_in_a_later_segment_than_a_third():
    t = np.array([0.0, 5.0, 10.0, 11.0, 12.0, 14.0, 20.0])
    y = np.array([0.0, 0.0, 0.0, 0.8, 2.0, 0.0, 0.0])
    assert half_peak_time(t, y, 0.0, 9.0, 9.0).time == pytest.approx(11 + 0.2 / 1.2)


def test_half_peak_of_negative_pulse():
    t, y = pulse(0.3, [0, 0, 0, -2.0, 0, 1.0, 0, 0, 0])
    result = half_peak_time(t, y, 0.0, 9.0, 9.0)
    assert result.sign == -1
    assert result.peak == pytest.approx(-2.0)
    assert result.time == pytest.approx(11.0)


def test_half_peak_takes_larger_excursion_in_either_order():
    # small positive first, larger negative later
    t, y = pulse(0.0, [0, 0, 0, 1.0, 0, -3.0, 0, 0, 0])
    result = half_peak_time(t, y, 0.0, 9.0, 9.0)
    assert (result.sign, result.time) == (-1, pytest.approx(15.0))

    # larger negative first, smaller positive later
    t, y = pulse(0.0, [0, 0, 0, -3.0, 0, 1.0, 0, 0, 0])
    result = half_peak_time(t, y, 0.0, 9.0, 9.0)
    assert (result.sign, result.time) == (-1, pytest.approx(11.0))

    # larger positive later
    t, y = pulse(0.0, [0, 0, 0, -1.0, 0, 3.0, 0, 0, 0])
    result = half_peak_time(t, y, 0.0, 9.0, 9.0)
    assert (result.sign, result.time) == (1, pytest.approx(15.0))


def test_half_peak_search_inside_pulse_fails():
    t, y = pulse(0.0, [0, 0, 0, 2.0, 0, 0, 0, 0, 0])
    with pytest.raises(MeasureError):
        half_peak_time(t, y, 0.0, 9.0, 11.5)


def test_half_peak_without_pulse_or_baseline_fails():
    t, y = pulse(0.0, [0] * 9)
    with pytest.raises(MeasureError):
        half_peak_time(t, y, 0.0, 9.0, 9.0)
    t, y = pulse(0.0, [0, 0, 0, 2.0, 0, 0, 0, 0, 0])
    with pytest.raises(MeasureError):
        half_peak_time(t, y, -5.0, 9.0, 9.0)


# smallest step

def test_step_min_increasing():
    assert step_min([0.15, 0.35, 0.55, 0.75]) == pytest.approx(0.2)


def test_step_min_finds_smallest_at_either_end():
    assert step_min([0.15, 0.25, 0.55, 0.75]) == pytest.approx(0.1)
    assert step_min([0.15, 0.45, 0.65, 0.75]) == pytest.approx(0.1)


def test_step_min_non_monotonic_is_negative():
    assert step_min([0.15, 0.35, 0.30, 0.75]) == pytest.approx(-0.05)
    assert step_min([0.75, 0.55, 0.35, 0.15]) == pytest.approx(-0.2)


@pytest.mark.parametrize("values", [[0.1], [], [0.1, float("nan")], [0.1, "x"]])
def test_step_min_bad_input_fails(values):
    with pytest.raises(MeasureError):
        step_min(values)


# complex response

def test_ac_at_single_pole():
    freq = np.logspace(3, 9, 241)
    pole = 1.234e6
    z = 1000.0 / (1 + 1j * freq / pole)
    value = ac_at(freq, z, pole)
    assert abs(value) == pytest.approx(1000.0 / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-45.0, abs=0.1)


def test_ac_at_across_phase_wrap():
    # the grid points on either side of 1.75 MHz lie either side of -180 degrees
    freq = np.logspace(4, 8, 161)
    z = 1.0 / (1 + 1j * freq / 1e6) ** 3
    f0 = 1.75e6
    expected = 1.0 / (1 + 1j * f0 / 1e6) ** 3
    value = ac_at(freq, z, f0)
    assert abs(value) == pytest.approx(abs(expected), rel=2e-3)
    assert abs(value - expected) < 2e-3 * abs(expected)


@pytest.mark.parametrize("f0", [999.0, 2e9])
def test_ac_at_outside_fails(f0):
    freq = np.logspace(3, 9, 13)
    with pytest.raises(MeasureError):
        ac_at(freq, np.ones(13, dtype=complex), f0)


def test_ac_at_garbled_fails():
    with pytest.raises(MeasureError):
        ac_at([1e3, 1e4, 1e5], [1.0, 0.0, 1.0], 2e4)
    with pytest.raises(MeasureError):
        ac_at([1e3, 1e5, 1e4], [1.0, 1.0, 1.0], 2e4)


# phase margin

def two_pole_loop(a0, f1, f2):
    freq = np.logspace(0, 10, 501)
    s = 1j * freq
    return freq, a0 / ((1 + s / f1) * (1 + s / f2))


def two_pole_answer(a0, f1, f2):
    # (1 + (f/f1)^2)(1 + (f/f2)^2) = a0^2 solved for f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2)), fc


@pytest.mark.parametrize("a0, f1, f2", [(1000.0, 1e3, 1e6), (1000.0, 1e3, 3e5), (20.0, 1e5, 1e8)])
def test_two_pole_phase_margin(a0, f1, f2):
    degrees, fc = two_pole_answer(a0, f1, f2)
    result = phase_margin(*two_pole_loop(a0, f1, f2))
    assert result.degrees == pytest.approx(degrees, abs=0.2)
    assert result.crossover == pytest.approx(fc, rel=5e-3)


def test_three_pole_phase_margin_past_minus_180():
    freq = np.logspace(0, 10, 501)
    s = 1j * freq
    loop = 1e4 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 2e5))
    result = phase_margin(freq, loop)

    # check against a dense direct search
    dense = np.logspace(5, 7, 200001)
    ds = 1j * dense
    dense_loop = 1e4 / ((1 + ds / 1e3) * (1 + ds / 1e5) * (1 + ds / 2e5))
    k = np.argmax(np.abs(dense_loop) < 1)
    expected = 180 + math.degrees(np.unwrap(np.angle(dense_loop))[k])
    assert expected < 0
    assert result.degrees == pytest.approx(expected, abs=0.3)


def piecewise_loop(phases):
    # |T| falls through 1, rises through it and falls again; straight lines in log-log between decades
    freq = np.logspace(3, 8, 6)
    magnitude = np.array([100.0, 10.0, 0.5, 2.0, 0.1, 0.01])
    return freq, magnitude * np.exp(1j * np.radians(phases))


def crossing_answer(f0, m0, m1, p0, p1):
    fraction = math.log(m0) / (math.log(m0) - math.log(m1))
    return 180 + p0 + fraction * (p1 - p0), f0 * 10 ** fraction


@pytest.mark.parametrize("phases, crossing", [
    ([-10, -60, -100, -120, -150, -170], (1e6, 2.0, 0.1, -120, -150)),
    ([-10, -120, -130, -100, -80, -80], (1e4, 10.0, 0.5, -120, -130)),
])
def test_phase_margin_takes_the_worst_of_several_crossings(phases, crossing):
    degrees, crossover = crossing_answer(*crossing)
    result = phase_margin(*piecewise_loop(phases))
    assert result.degrees == pytest.approx(degrees, abs=1e-9)
    assert result.crossover == pytest.approx(crossover, rel=1e-9)


def test_phase_margin_of_inverted_loop_fails():
    freq, loop = two_pole_loop(1000.0, 1e3, 1e6)
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(freq, -loop)


def test_phase_margin_without_crossing_fails():
    freq, loop = two_pole_loop(1000.0, 1e3, 1e6)
    with pytest.raises(MeasureError, match="never"):
        phase_margin(freq[:200], loop[:200])
    with pytest.raises(MeasureError, match="starts"):
        phase_margin(freq, loop / 2000.0)


# peak deviation from a quiet window

def excursion_trace(up, down):
    t = np.array([0.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 20.0, 21.0, 22.0])
    y = 1.0 + np.array([0, 0, up, 0, -down, 0, 0, 0, 5.0, 0])
    return t, y


def test_peak_deviation_larger_negative():
    t, y = excursion_trace(0.3, 0.5)
    assert peak_deviation(t, y, 0.0, 10.0, 10.0, 20.0) == pytest.approx(0.5)


def test_peak_deviation_larger_positive():
    t, y = excursion_trace(0.5, 0.3)
    assert peak_deviation(t, y, 0.0, 10.0, 10.0, 20.0) == pytest.approx(0.5)


def test_peak_deviation_uses_quiet_mean_not_zero():
    t, y = excursion_trace(0.0, 0.0)
    y = y + np.where(t <= 10.0, 0.0, 0.2)
    assert peak_deviation(t, y, 0.0, 10.0, 12.0, 20.0) == pytest.approx(0.2)


def test_peak_deviation_bad_windows_fail():
    t, y = excursion_trace(0.3, 0.5)
    with pytest.raises(MeasureError):
        peak_deviation(t, y, -1.0, 10.0, 10.0, 20.0)
    with pytest.raises(MeasureError):
        peak_deviation(t, y, 0.0, 10.0, 15.0, 30.0)


def bipolar(first, second):
    t = np.linspace(0, 40e-9, 4001)
    y = 0.7 + np.where((t > 10e-9) & (t < 12e-9), first, 0.0) + np.where((t > 14e-9) & (t < 18e-9), second, 0.0)
    return t, y


def test_rise_above_takes_the_positive_lobe():
    t, y = bipolar(2e-3, -5e-3)
    assert rise_above(t, y, 5e-9, 9.9e-9, 10e-9) == pytest.approx(2e-3, rel=1e-6)


def test_rise_above_in_the_other_order():
    t, y = bipolar(-5e-3, 2e-3)
    assert rise_above(t, y, 5e-9, 9.9e-9, 10e-9) == pytest.approx(2e-3, rel=1e-6)


def test_rise_above_ignores_what_comes_before_the_search():
    t, y = bipolar(3e-3, 1e-3)
    assert rise_above(t, y, 0.0, 5e-9, 13e-9) == pytest.approx(1e-3, rel=1e-6)


def test_rise_above_fails_without_a_rise():
    t, y = bipolar(-2e-3, -1e-3)
    with pytest.raises(MeasureError):
        rise_above(t, y, 5e-9, 9.9e-9, 10e-9)


@pytest.mark.parametrize("level", [float("nan"), float("inf")])
def test_crossing_level_must_be_finite(level):
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], level, "rise")


@pytest.mark.parametrize("low, high", [(float("nan"), 1.2), (0.6, float("nan")), (-float("inf"), float("inf"))])
def test_rising_edge_levels_must_be_finite(low, high):
    with pytest.raises(MeasureError):
        rising_edges([0.0, 1.0], [0.0, 1.8], low, high)


@pytest.mark.parametrize("after", [float("nan"), -1e-9, 40e-9, 41e-9])
def test_search_start_outside_the_record_fails(after):
    t, y = bipolar(2e-3, -5e-3)
    with pytest.raises(MeasureError):
        rise_above(t, y, 5e-9, 9.9e-9, after)
    with pytest.raises(MeasureError):
        half_peak_time(t, y, 5e-9, 9.9e-9, after)


@pytest.mark.parametrize("function", [rise_above, half_peak_time])
def test_nan_in_a_record_fails(function):
    t, y = bipolar(2e-3, -5e-3)
    y[2000] = float("nan")
    with pytest.raises(MeasureError):
        function(t, y, 5e-9, 9.9e-9, 10e-9)
    with pytest.raises(MeasureError):
        crossings(t, y, 0.701, "rise")
    with pytest.raises(MeasureError):
        rising_edges(t, y, 0.7005, 0.701)


# slope at a crossing

def test_crossing_slope_on_a_ramp():
    t = np.linspace(0.0, 10.0, 101)
    y = np.where(t < 4.0, 0.0, 3.0 * (t - 4.0))
    crossing, slope = crossing_slope(t, y, 6.0, 0.0, 0.5)
    assert crossing == pytest.approx(6.0, rel=1e-9)
    assert slope == pytest.approx(3.0, rel=1e-9)


def test_crossing_slope_takes_the_first_rise_after_the_start():
    t = np.linspace(0.0, 8.0, 801)
    y = np.where(t < 4.0, t % 2.0, 2.0 * (t % 2.0))
    early, early_slope = crossing_slope(t, y, 0.5, 0.0, 0.1)
    late, late_slope = crossing_slope(t, y, 0.5, 3.0, 0.1)
    assert (early, early_slope) == pytest.approx((0.5, 1.0), rel=1e-6)
    assert (late, late_slope) == pytest.approx((4.25, 2.0), rel=1e-6)


@pytest.mark.parametrize("level, after, half_width", [(20.0, 0.0, 0.5), (6.0, 7.0, 0.5),
                                                      (6.0, 0.0, 0.0), (6.0, 0.0, 5.0)])
def test_crossing_slope_fails_without_a_usable_crossing(level, after, half_width):
    t = np.linspace(0.0, 10.0, 101)
    y = np.where(t < 4.0, 0.0, 3.0 * (t - 4.0))
    with pytest.raises(MeasureError):
        crossing_slope(t, y, level, after, half_width)


def test_crossing_slope_fails_on_garbled_data():
    with pytest.raises(MeasureError):
        crossing_slope([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], 1.0, 0.0, 0.1)
