"""Comparator threshold from the duty cycle under a triangle input."""

from dataclasses import dataclass

from .data import MeasurementError
from .waveform import time_above


@dataclass
class OffsetResult:
    offset: float
    duty: float
    periods: int
    start: float


def measure_offset(time, dout, vdd, amplitude, period, t0):
    """Input offset x = A (1 - 2 D), positive when dout switches above the average current."""
    if amplitude <= 0 or period <= 0:
        raise MeasurementError("triangle amplitude and period must be positive")

    # ngspice saves its first point just after tstart
    if time[0] > t0 + period:
        raise MeasurementError(f"data begins at {time[0]:.6g} s, after t0 = {t0:.6g} s")
    start = max(t0, time[0])
    periods = int((time[-1] - start) / period * (1 + 1e-12))
    if periods < 1:
        raise MeasurementError(
            f"no whole triangle period of {period:.6g} s between {start:.6g} and {time[-1]:.6g} s")
    end = min(start + periods * period, time[-1])

    duty = time_above(time, dout, vdd / 2, start, end, "dout") / (end - start)
    return OffsetResult(offset=amplitude * (1 - 2 * duty), duty=duty, periods=periods, start=start)
