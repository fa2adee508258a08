"""Start-up time of a bias current after a supply ramp or an enable edge."""

from dataclasses import dataclass

import numpy as np

from .data import MeasurementError
from .waveform import crossings, time_average


@dataclass
class SettleResult:
    trigger: float
    settle: float
    settled: bool


def parse_trigger(text):
    """NAME:LEVEL, for example v(vdd):0.9. The name itself may hold colons."""
    name, colon, level = text.rpartition(":")
    if not colon or not name:
        raise MeasurementError(f"trigger {text!r} is not NAME:LEVEL")
    try:
        fraction = float(level)
    except ValueError:
        raise MeasurementError(f"trigger {text!r}: {level!r} is not a number") from None
    if not 0 < fraction <= 1:
        raise MeasurementError(f"trigger {text!r}: level must be a fraction in (0, 1]")
    return name, fraction


def reference_level(time, signal):
    """Time-weighted mean over the last tenth of the run."""
    start = time[-1] - 0.1 * (time[-1] - time[0])
    value = time_average(time, signal, start, time[-1], "reference")
    if value == 0:
        raise MeasurementError("reference signal averages to zero")
    return value


def trigger_instant(time, values, fraction, what="trigger"):
    """First instant the column reaches fraction of its final value."""
    final = values[-1]
    if final == 0:
        raise MeasurementError(f"{what} ends at zero, so no fraction of it can be reached")
    level = fraction * final
    direction = 1 if final > 0 else -1
    if direction * (values[0] - level) >= 0:
        raise MeasurementError(f"{what} already at {level:.6g} at the first sample")
    found, _ = crossings(time, values, level, direction)
    if len(found) == 0:
        raise MeasurementError(f"{what} never reaches {level:.6g}")
    return float(found[0])


def settle_time(time, signal, reference, tolerance, trigger):
    """Time from trigger until signal last leaves reference (1 +- tolerance)."""
    band = abs(reference) * tolerance
    low = reference - band
    high = reference + band
    outside = (signal < low) | (signal > high)
    if outside[-1]:
        return SettleResult(trigger, time[-1] - trigger, False)
    if not np.any(outside):
        return SettleResult(trigger, 0.0, True)

    # interpolate where the last excursion re-enters the band
    last = int(np.flatnonzero(outside)[-1])
    edge = low if signal[last] < low else high
    t0, t1 = time[last], time[last + 1]
    y0, y1 = signal[last], signal[last + 1]
    leave = t0 + (edge - y0) * (t1 - t0) / (y1 - y0)
    return SettleResult(trigger, max(0.0, leave - trigger), True)
