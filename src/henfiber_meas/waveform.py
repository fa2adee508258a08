"""Crossings and time-weighted averages of piecewise-linear waveforms."""

import numpy as np

from .data import MeasurementError


def crossings(time, values, level, direction=0):
    """Interpolated times where values cross level.

    direction is +1 for rising crossings only, -1 for falling only and 0 for both.
    Returns (times, directions).
    """
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    y0 = values[index]
    y1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    times = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
    return times, np.where(above[index + 1], 1, -1)


def window(time, values, start, end, what="data"):
    """Cut a waveform to [start, end], adding interpolated end points."""
    span = time[-1] - time[0]
    slack = 1e-9 * span
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasurementError(
            f"{what} covers {time[0]:.6g} to {time[-1]:.6g} s, "
            f"the measurement needs {start:.6g} to {end:.6g} s")
    if end <= start:
        raise MeasurementError(f"empty window {start:.6g} to {end:.6g} s")
    start = max(start, time[0])
    end = min(end, time[-1])
    inside = (time > start) & (time < end)
    cut_time = np.concatenate(([start], time[inside], [end]))
    cut_values = np.interp(cut_time, time, values)
    return cut_time, cut_values


def time_average(time, values, start, end, what="data"):
    """Trapezoid mean over [start, end]."""
    cut_time, cut_values = window(time, values, start, end, what)
    area = np.sum(0.5 * (cut_values[1:] + cut_values[:-1]) * np.diff(cut_time))
    return area / (cut_time[-1] - cut_time[0])


def time_above(time, values, level, start, end, what="data"):
    """Time that the interpolated waveform spends above level inside [start, end]."""
    cut_time, cut_values = window(time, values, start, end, what)
    steps = np.diff(cut_time)
    y0 = cut_values[:-1] - level
    y1 = cut_values[1:] - level
    fraction = np.where((y0 > 0) & (y1 > 0), 1.0, 0.0)
    mixed = (y0 > 0) != (y1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(y0 > 0, y0, y1) / np.abs(y1 - y0)
    fraction = np.where(mixed, part, fraction)
    return float(np.sum(fraction * steps))
