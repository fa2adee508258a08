"""Sleep current, sleep and wake times, and the outputs while asleep."""

from dataclasses import dataclass

import numpy as np

from .ber import flag_delay, sampling_instants
from .data import MeasurementError
from .waveform import crossings, time_above, time_average, window


@dataclass
class WakeResult:
    sleep_ua: float
    asleep_us: float
    wake_ns: float
    dout_edges_asleep: int
    valid_asleep_ns: float
    valid_low_bits: int


def high_spans(time, line, level):
    """Start and end of every stretch above level. A stretch open at either end of the data
    is cut there."""
    edges, directions = crossings(time, line, level)
    starts = list(edges[directions > 0])
    ends = list(edges[directions < 0])
    if line[0] > level:
        starts.insert(0, time[0])
    if line[-1] > level:
        ends.append(time[-1])
    return list(zip(starts, ends))


def sleep_current(time, sleep, idd, level, start, end):
    """Mean idd over start to end, all of which the sleep line must hold high."""
    _, held = window(time, sleep, start, end, "the sleep line")
    if not np.all(held > level):
        raise MeasurementError(
            f"the sleep line is not high over the whole of {start:.6g} to {end:.6g} s")
    return time_average(time, idd, start, end, "idd")


def asleep_time(time, sleep, level, t0):
    """Time high before t0 in the sleep line's last stretch that began before t0."""
    rises, _ = crossings(time, sleep, level, direction=1)
    rises = rises[rises < t0]
    if len(rises) == 0:
        raise MeasurementError(f"the sleep line never rises before t0 = {t0:.6g} s")
    falls, _ = crossings(time, sleep, level, direction=-1)
    falls = falls[falls > rises[-1]]
    end = min(t0, falls[0]) if len(falls) else t0
    return end - rises[-1]


def edges_inside(time, line, level, spans):
    edges, _ = crossings(time, line, level)
    return sum(int(np.count_nonzero((edges >= start) & (edges <= end))) for start, end in spans)


def time_high_inside(time, line, level, spans):
    return sum((time_above(time, line, level, start, end) for start, end in spans), 0.0)


def bits_with_low(time, line, level, starts, ui):
    """Bits in which the line is anywhere at or below level."""
    return sum(1 for start in starts
               if not np.all(window(time, line, start, start + ui, "valid")[1] > level))


def measure_wake(time, sleep, dout, valid, idd, vdd, ber, ui, sleep_from, sleep_to):
    """ber is the bit comparison of the same run, whose t0 is when the light arrives."""
    level = vdd / 2
    asleep = asleep_time(time, sleep, level, ber.t0)
    try:
        wake = flag_delay(time, sleep, ber.t0, vdd, rising=False)
    except MeasurementError as error:
        raise MeasurementError(f"sleep line: {error}") from None
    spans = high_spans(time, sleep, level)
    compared = np.arange(ber.first, ber.last + 1)
    bit_starts = sampling_instants(compared, ber.lag, ber.centre, ui, ber.t0) - ui / 2
    return WakeResult(
        sleep_ua=sleep_current(time, sleep, idd, level, sleep_from, sleep_to) * 1e6,
        asleep_us=asleep * 1e6,
        wake_ns=wake * 1e9,
        dout_edges_asleep=edges_inside(time, dout, level, spans),
        valid_asleep_ns=time_high_inside(time, valid, level, spans) * 1e9,
        valid_low_bits=bits_with_low(time, valid, level, bit_starts, ui),
    )
