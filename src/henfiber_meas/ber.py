"""Bit comparison, latency search and horizontal eye opening."""

from dataclasses import dataclass

import numpy as np

from .data import MeasurementError
from .waveform import crossings, time_average


@dataclass
class BerResult:
    errors: int
    eye_ui: float
    idd_ma: float
    latency_ns: float
    acquire_ns: float
    lag: int
    first: int
    last: int
    t0: float
    centre: float
    crossing_phases: np.ndarray
    wrong: np.ndarray


def circular_mean_phase(times, ui):
    """Mean phase of times modulo ui, in [0, ui). None when there is nothing to average."""
    if len(times) == 0:
        return None
    angle = 2 * np.pi * np.mod(times, ui) / ui
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return float(np.mod(mean, 2 * np.pi) / (2 * np.pi) * ui)


def sample_bits(time, dout, instants, threshold):
    """Decide each instant by linear interpolation. Instants outside the data come back as -1."""
    decided = np.where(np.interp(instants, time, dout) > threshold, 1, 0)
    decided[(instants < time[0]) | (instants > time[-1])] = -1
    return decided


def sampling_instants(bits, lag, centre, ui, t0):
    """Where each received bit is decided: lag whole UI after it was sent, at the eye centre.
    The received bit spans half a UI either side."""
    return t0 + (bits + lag) * ui + centre


def measure_ber(time, dout, idd, bits, ui, first, last, vdd, max_latency_ui=10, t0=0.0):
    """Bit k of the pattern is sent from t0 + k ui; bits first to last are compared."""
    if ui <= 0:
        raise MeasurementError(f"unit interval {ui} must be positive")
    if not 0 <= first <= last:
        raise MeasurementError(f"compared bits {first} to {last} are not a range")
    if last >= len(bits):
        raise MeasurementError(f"bit {last} compared, {len(bits)} bits transmitted")
    if max_latency_ui < 0:
        raise MeasurementError("maximum latency must not be negative")
    if not np.isfinite(t0) or t0 < 0:
        raise MeasurementError(f"pattern start {t0} s must be a time from 0 on")

    threshold = vdd / 2
    start = t0 + first * ui
    end = t0 + (last + 1) * ui
    sent = np.asarray(bits[first:last + 1])
    index = np.arange(first, last + 1)

    # eye centre from the crossing phase
    edge_times, _ = crossings(time, dout, threshold)
    seen = edge_times[(edge_times >= start) & (edge_times < end)]
    mean_phase = circular_mean_phase(seen - t0, ui)
    centre = ui / 2 if mean_phase is None else float(np.mod(mean_phase + ui / 2, ui))

    # latency search
    best = None
    for lag in range(int(max_latency_ui) + 1):
        instants = sampling_instants(index, lag, centre, ui, t0)
        decided = sample_bits(time, dout, instants, threshold)
        wrong = decided != sent
        count = int(np.count_nonzero(wrong))
        if best is None or count < best[1]:
            best = (lag, count, wrong, instants)
    lag, errors, wrong, instants = best

    # acquisition ends with the last wrong bit as sent, so it is a whole number of UI
    every = np.arange(0, last + 1)
    from_start = sample_bits(time, dout, sampling_instants(every, lag, centre, ui, t0),
                             threshold)
    wrong_from_start = every[from_start != np.asarray(bits[:last + 1])]
    acquire = (wrong_from_start[-1] + 1) * ui if len(wrong_from_start) else 0.0

    # eye over the latency-aligned window
    aligned = edge_times[(edge_times >= instants[0]) & (edge_times <= instants[-1])]
    phases = np.mod(aligned - t0 - centre, ui) - ui / 2
    if errors or len(aligned) < 2:
        eye = 0.0
    else:
        eye = max(0.0, 1.0 - (phases.max() - phases.min()) / ui)

    idd_mean = time_average(time, idd, start, end, "idd")
    if idd_mean < 0:
        raise MeasurementError(
            f"mean idd is {idd_mean:.6g} A, save the supply current as drawn (positive)")

    return BerResult(
        errors=errors,
        eye_ui=eye,
        idd_ma=idd_mean * 1e3,
        latency_ns=(lag * ui + centre - ui / 2) * 1e9,
        acquire_ns=acquire * 1e9,
        lag=lag,
        first=first,
        last=last,
        t0=t0,
        centre=centre,
        crossing_phases=phases,
        wrong=index[wrong],
    )


def flag_delay(time, flag, t0, vdd, rising=True):
    """Time from t0 to the flag's first crossing of vdd/2 in the given direction. The flag must
    start on the other side at t0."""
    if not time[0] <= t0 < time[-1]:
        raise MeasurementError(
            f"the flag covers {time[0]:.6g} to {time[-1]:.6g} s, which does not hold "
            f"t0 = {t0:.6g} s")
    level = vdd / 2
    start = np.interp(t0, time, flag)
    if rising and start > level:
        raise MeasurementError(f"the flag is already above {level:.6g} V at t0 = {t0:.6g} s")
    if not rising and start < level:
        raise MeasurementError(f"the flag is already below {level:.6g} V at t0 = {t0:.6g} s")
    edges, _ = crossings(time, flag, level, direction=1 if rising else -1)
    edges = edges[edges >= t0]
    if len(edges) == 0:
        raise MeasurementError(
            f"the flag never {'rises' if rising else 'falls'} through {level:.6g} V after t0 "
            f"(it ends at {flag[-1]:.6g} V)")
    return float(edges[0] - t0)
