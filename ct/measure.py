from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


class HalfPeak(NamedTuple):
    time: float
    sign: int
    peak: float
    peak_time: float
    baseline: float


class PhaseMargin(NamedTuple):
    degrees: float
    crossover: float


def _integral(y, t):
    return np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2


def _trace(t, y):
    try:
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveform is not numeric: {error}") from None
    if t.ndim != 1 or y.shape != t.shape:
        raise MeasureError(f"time and values must be 1-D of equal length, got {t.shape} "
                           f"and {y.shape}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    return t, y


def _window(t, y, t0, t1):
    if not t1 > t0:
        raise MeasureError(f"window [{t0}, {t1}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0}, {t1}] is not inside the data [{t[0]}, {t[-1]}]")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window [{t0}, {t1}] holds fewer than two points")
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return times, values


def window_mean(t, y, t0, t1):
    times, values = _window(*_trace(t, y), t0, t1)
    return float(_integral(values, times) / (t1 - t0))


def window_std(t, y, t0, t1):
    times, values = _window(*_trace(t, y), t0, t1)
    mean = _integral(values, times) / (t1 - t0)
    return float(np.sqrt(_integral((values - mean) ** 2, times) / (t1 - t0)))


def crossings(t, y, level, edge):
    t, y = _trace(t, y)
    if not np.isfinite(level):
        raise MeasureError(f"crossing level {level} is not finite")
    above = y >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) / (y1 - y0) * (t[index + 1] - t[index])


def crossing_slope(t, y, level, after, half_width):
    """First rising crossing of `level` at or after `after`, and the slope there.

    The slope is a central difference over +-half_width around the crossing, which smooths the
    sample-to-sample noise of a simulated record.
    """
    t, y = _trace(t, y)
    if not half_width > 0:
        raise MeasureError(f"half width must be positive, got {half_width}")
    times = crossings(t, y, level, "rise")
    times = times[times >= after]
    if not len(times):
        raise MeasureError(f"no rising crossing of {level} after {after}")
    crossing = float(times[0])
    if crossing - half_width < t[0] or crossing + half_width > t[-1]:
        raise MeasureError(f"the slope window around {crossing} leaves the data")
    rise = np.interp(crossing + half_width, t, y) - np.interp(crossing - half_width, t, y)
    return crossing, float(rise / (2 * half_width))


def rising_edges(t, y, low, high):
    """Times where y goes above `high` after having been below `low`."""
    t, y = _trace(t, y)
    if not (np.isfinite(low) and np.isfinite(high)):
        raise MeasureError(f"hysteresis levels must be finite, got low {low} and high {high}")
    if not high > low:
        raise MeasureError(f"hysteresis needs high > low, got low {low} and high {high}")
    times = []
    armed = False
    for i in range(len(y)):
        if y[i] < low:
            armed = True
        elif armed and y[i] > high:
            fraction = (high - y[i - 1]) / (y[i] - y[i - 1])
            times.append(t[i - 1] + fraction * (t[i] - t[i - 1]))
            armed = False
    return np.array(times)


def half_peak_time(t, y, base_t0, base_t1, after):
    """First time after `after` that a pulse reaches half of its own peak above the baseline.

    The sign of the pulse is that of the larger excursion from the baseline after `after`.
    """
    t, y = _trace(t, y)
    baseline = window_mean(t, y, base_t0, base_t1)
    if not t[0] <= after < t[-1]:
        raise MeasureError(f"search start {after} is not inside the data [{t[0]}, {t[-1]}]")

    later = t > after
    times = np.concatenate([[after], t[later]])
    excursion = np.concatenate([[np.interp(after, t, y)], y[later]]) - baseline
    high, low = excursion.max(), excursion.min()
    sign = 1 if high >= -low else -1
    signed = sign * excursion
    peak_index = int(np.argmax(signed))
    peak = float(signed[peak_index])
    if peak <= 0:
        raise MeasureError("no pulse after the search start")
    if signed[0] >= peak / 2:
        raise MeasureError(f"the pulse is already past half of its peak at {after}")

    i = int(np.argmax(signed >= peak / 2))
    fraction = (peak / 2 - signed[i - 1]) / (signed[i] - signed[i - 1])
    time = times[i - 1] + fraction * (times[i] - times[i - 1])
    return HalfPeak(float(time), sign, sign * peak, float(times[peak_index]), baseline)


def rise_above(t, y, base_t0, base_t1, after):
    t, y = _trace(t, y)
    baseline = window_mean(t, y, base_t0, base_t1)
    if not t[0] <= after < t[-1]:
        raise MeasureError(f"search start {after} is not inside the data [{t[0]}, {t[-1]}]")
    rise = float(np.max(y[t >= after]) - baseline)
    if rise <= 0:
        raise MeasureError("nothing rises above the baseline after the search start")
    return rise


def step_min(values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"step_min got values that are not numeric: {error}") from None
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("step_min needs at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("step_min got values that are not finite")
    return float(np.diff(values).min())


def _response(freq, z):
    try:
        freq = np.asarray(freq, dtype=float)
        z = np.asarray(z, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"response is not numeric: {error}") from None
    if freq.ndim != 1 or z.shape != freq.shape or len(freq) < 2:
        raise MeasureError("frequency and response must be 1-D of equal length, two or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))):
        raise MeasureError("response holds values that are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if np.any(z == 0):
        raise MeasureError("response is zero, so its magnitude has no logarithm")
    return freq, z


def ac_at(freq, z, f0):
    """Complex response at f0, interpolated in log magnitude and unwrapped phase on log f."""
    freq, z = _response(freq, z)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0} Hz is outside the data [{freq[0]}, {freq[-1]}] Hz")
    x = np.log(f0)
    axis = np.log(freq)
    magnitude = np.exp(np.interp(x, axis, np.log(np.abs(z))))
    phase = np.interp(x, axis, np.unwrap(np.angle(z)))
    return complex(magnitude * np.exp(1j * phase))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and crossover frequency of a negative-feedback loop gain T.

    T must be positive real at low frequency. Where |T| passes through 1 more than once, the
    margin is the smallest of 180 degrees plus the unwrapped phase of T over those crossings.
    """
    freq, loop_gain = _response(freq, loop_gain)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| starts at {magnitude[0]:.4g}, not above 1")
    if abs(phase[0]) > 90:
        raise MeasureError(f"T starts at {phase[0]:.1f} degrees instead of near 0, so the loop "
                           "gain has the wrong sign")
    above = magnitude > 1
    passes = np.flatnonzero(above[:-1] != above[1:])
    if not len(passes):
        raise MeasureError(f"|T| never falls through 1 up to {freq[-1]:.4g} Hz")

    margins = []
    for i in passes:
        axis = np.log(freq[i:i + 2])
        level = np.log(magnitude[i:i + 2])
        x = axis[0] - level[0] / (level[1] - level[0]) * (axis[1] - axis[0])
        degrees = 180 + float(np.interp(x, axis, phase[i:i + 2]))
        margins.append(PhaseMargin(degrees, float(np.exp(x))))
    return min(margins, key=lambda margin: margin.degrees)


def peak_deviation(t, y, quiet_t0, quiet_t1, t0, t1):
    t, y = _trace(t, y)
    reference = window_mean(t, y, quiet_t0, quiet_t1)
    _, values = _window(t, y, t0, t1)
    return float(np.max(np.abs(values - reference)))
