import numpy as np


class MeasureError(ValueError):
    pass


def crossing(time, wave, level, rising, start, stop=None):
    """First time in [start, stop] at which the wave crosses level in the given direction,
    linearly interpolated between samples."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.size != wave.size or time.size < 2:
        raise MeasureError("a waveform needs matching time and value samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    stop = time[-1] if stop is None else stop
    above = wave >= level if rising else wave <= level
    for i in range(1, time.size):
        if time[i] < start or time[i - 1] > stop:
            continue
        if above[i] and not above[i - 1]:
            t = time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1])
            if start <= t <= stop:
                return float(t)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:g} between {start:g} and {stop:g}")


def value_at(time, wave, t):
    return float(np.interp(t, time, wave))


def integral(time, wave, start, stop):
    """Trapezoidal integral of a piecewise-linear wave over [start, stop]."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([value_at(time, wave, start)], wave[inside], [value_at(time, wave, stop)]))
    return float(np.sum((w[1:] + w[:-1]) * np.diff(t)) / 2)


def edge(time, inp, out, vdd, in_rising, out_rising, start, stop, low=0.2, high=0.8, mid=0.5):
    """Delay from the input's mid crossing to the output's, and the output's low-to-high
    (or high-to-low) threshold time, for one edge inside a window."""
    t_in = crossing(time, inp, mid * vdd, in_rising, start, stop)
    t_out = crossing(time, out, mid * vdd, out_rising, start, stop)
    first, second = (low, high) if out_rising else (high, low)
    t_first = crossing(time, out, first * vdd, out_rising, start, stop)
    t_second = crossing(time, out, second * vdd, out_rising, t_first, stop)
    return t_out - t_in, t_second - t_first


def settled(time, wave, target, vdd, at, tolerance=0.01):
    if abs(value_at(time, wave, at) - target) > tolerance * vdd:
        raise MeasureError(f"the output is {value_at(time, wave, at):.4g} V at {at:g} s, "
                           f"not within {tolerance:.0%} of {target:g} V")
